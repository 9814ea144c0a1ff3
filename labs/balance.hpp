// Why a layout is unbalanced, from its extracted netlist alone (no simulation). For every
// input state, the capacitance the power-clock must charge in evaluate: the cut between the
// nodes it reaches (itself, the rail that rises, the internal nodes on the way) and every other
// node. An input that is high sits across that cut too: it falls during hold while the rail is
// held at the clock, which refills that coupling. States that charge different capacitance
// spend different energy; the nets behind the difference are named. It informs; the NED bound
// decides pass or fail.
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "labs/spec.hpp"

namespace wcl::labs {

struct BalanceRow {
  std::vector<int> inputs;                 // in the spec's input-pair order
  std::vector<std::string> rising;         // output rails that rise
  std::vector<std::string> internal;       // other nodes the clock reaches (internal nets)
  double cap_ff = 0;                       // capacitance across the cut
  // By role pair ("rising rail~high input", "PC~VGND" ...): fF, and the nets behind it.
  std::map<std::string, double> by_role;
  std::map<std::string, std::set<std::string>> names;
};

struct Balance {
  std::vector<std::string> inputs;         // the true rails, in the spec's order
  std::vector<BalanceRow> rows;
  double spread_ff = 0, spread_pct = 0;    // max - min, and (max - min) / max
  // Role pairs that differ most between the dearest and the cheapest state, with their nets.
  std::vector<std::string> difference;
};

// A net's name without Magic's sub-node suffix (OUT.t3, OUT.n0 -> OUT).
std::string base_net(const std::string& node);

// Throws wcl::Error when the subckt is missing or a device line cannot be read.
Balance balance_from_netlist(const std::string& netlist_text, const std::string& subckt, const LabSpec& spec);

// The table for a report (Markdown).
std::string balance_markdown(const Balance& b);

}  // namespace wcl::labs
