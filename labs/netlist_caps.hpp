// Capacitance on a node of an extracted SPICE netlist, for balanced-rail evidence.
#pragma once
#include <string>

namespace wcl::labs {
// A SPICE value with an engineering suffix (0.5f, 1.2meg), in SI units.
double spice_value(const std::string& v);
// Sum of every capacitor touching `node` or its sub-nodes (node.t0 ...), in fF.
double node_capacitance_ff(const std::string& netlist_path, const std::string& node);
}  // namespace wcl::labs
