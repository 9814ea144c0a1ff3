// Damage that only LVS sees on a lab reference: a device of the wrong size or a port shorted to
// a rail. The circuit's connections elsewhere stay as they were, so a grader that reads only
// netgen's "Circuits match uniquely" and the kit minimums would pass these copies.
#pragma once
#include <string>

#include "core/cell.hpp"

namespace wcl::damage {

// The leftmost nfet gate of the n strip drawn at L = 0.18 um instead of 0.15 (its poly widened
// 15 nm on each side over the diffusion and the poly.8 endcaps). Still DRC-clean: 85 nm of the
// 100 between a gate and its contacts remain (licon.11 asks 55).
std::string lengthen_first_nfet_gate(Cell& c);
// The power-clock PC's li1 strip joined to the VPWR rail's li1 by a li1 column above the strip.
std::string short_pc_to_vpwr(Cell& c);

}  // namespace wcl::damage
