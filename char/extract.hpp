// Magic extraction for the benches: a netlist with parasitics whose element order does not
// depend on the run, so the same layout always simulates to the same numbers.
#pragma once
#include <string>

namespace wcl::charz {

// Magic extraction of `cell` from magdir into workdir with checks/extract.tcl at `script`:
// R+C (extresist) when it yields the subckt, else C only. Returns the path of the sorted
// netlist and sets *mode to "rcx" or "pex". Throws wcl::Error when neither yields the subckt,
// and when Magic's log of a mode holds an error line (checks/extract_errors.sh beside the
// script), naming the nodes: Magic still writes a netlist then, without those nets' networks.
// With `gds`, the cell is read from that GDS library (a kit cell, for comparison).
std::string extract_netlist(const std::string& cell, const std::string& magdir, const std::string& script,
                            const std::string& workdir, std::string* mode, const std::string& gds = "");

// The subckt's elements sorted by their text after the name and renamed in that order.
std::string canonical_netlist(const std::string& text);

}  // namespace wcl::charz
