// Damaged copies of the lab-1 reference that the grader must reject, each for one reason.
#pragma once
#include <string>

#include "core/cell.hpp"

namespace wcl::damage {

// The input rails' pin labels exchanged (A <-> A_B): the cell now computes NOT where the
// spec asks BUF. Returns what it did.
std::string swap_input_rails(Cell& c);
// About 2 fF of n diffusion on OUT_B only: its edge drain grown into four sites added at the right.
std::string load_one_rail(Cell& c);
// N5, the ground-side evaluation nfet of OUT, removed (diffusion cut, gate pulled back).
std::string remove_ground_side_nfet(Cell& c);

}  // namespace wcl::damage
