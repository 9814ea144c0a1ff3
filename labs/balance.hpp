// Why a layout is unbalanced, from its extracted netlist alone (no simulation). For every
// input state, the capacitance the power-clock must charge in evaluate: the cut between the
// nodes it reaches (itself, the rail that rises, the internal nodes on the way) and every other
// node. An input that is high sits across that cut too: it falls during hold while the rail is
// held at the clock, which refills that coupling. States that charge different capacitance
// spend different energy; the nets behind the difference are named. It informs; the NED bound
// decides pass or fail.
//
// Not every fF costs the same. Measured on the lab-1 reference (tt, 10 MHz, 1.8 V, 10 fF per
// rail, 0.1 fF added between OUT and one net): a coupling to the high input adds 0.37 fJ to the
// states where that input is high (the clock refills it in hold at full swing, about C V^2);
// one to ground, the substrate or the low input 0.046 fJ (charged and recovered with the rail);
// one to a 1.8 V supply (VPWR, VPB) the same 0.046 fJ, and it also moves 0.13 fJ between
// consecutive cycles, because the bench counts each supply's charge per cycle. So the table
// weighs the refilled part 1 and the rest kRechargedWeight, and lists the 1.8 V part apart.
// Drain and source diffusion, which the extraction carries only as device area (ad/pd, as/ps),
// counts as a capacitor to the device's body at the kit's zero-bias junction values
// (tech/junction.hpp): an enlarged drain on one rail shows.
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
  double refill_ff = 0;                    // of it, to high inputs (refilled in hold)
  double supply_ff = 0;                    // of it, to the power pins (1.8 V: VPWR, VPB)
  double weighted_ff = 0;                  // refill_ff + kRechargedWeight * the rest
  // By role pair ("rising rail~high input", "PC~VGND" ...): fF, and the nets behind it.
  std::map<std::string, double> by_role;
  std::map<std::string, std::set<std::string>> names;
};

// The energy a fF charged and recovered with the rail costs, against one refilled in hold
// (0.046 against 0.37 fJ per 0.1 fF on the lab-1 reference, see above).
constexpr double kRechargedWeight = 0.125;
// fJ per fF of weighted capacitance at 1.8 V, 10 MHz (0.37 fJ per 0.1 fF refilled).
constexpr double kRefillFjPerFf = 3.7;

struct Balance {
  std::vector<std::string> inputs;         // the true rails, in the spec's order
  std::vector<BalanceRow> rows;
  double spread_ff = 0, spread_pct = 0;    // max - min, and (max - min) / max
  double weighted_spread_ff = 0;           // max - min of weighted_ff
  double supply_spread_ff = 0;             // max - min of supply_ff
  // Role pairs that differ most (weighted) between the dearest and the cheapest state (by
  // weighted_ff), with their nets.
  std::vector<std::string> difference;
};

// A net's name without Magic's sub-node suffix (OUT.t3, OUT.n0 -> OUT).
std::string base_net(const std::string& node);

// Throws wcl::Error when the subckt is missing or a device line cannot be read.
Balance balance_from_netlist(const std::string& netlist_text, const std::string& subckt, const LabSpec& spec);

// The table for a report (Markdown).
std::string balance_markdown(const Balance& b);

}  // namespace wcl::labs
