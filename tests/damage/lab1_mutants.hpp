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

// The same two damages on any cell of the lab-1 plan (lab 5's inverters too): the n drain whose
// contact column is at x_d, at the right edge, grown into `sites` sites added there; and the nfet
// between the n contact columns x_left and x_right, under the gate at g, removed.
std::string load_edge_drain(Cell& c, Coord x_d, int sites);
std::string remove_nfet(Cell& c, const std::string& name, Coord x_left, Coord x_right, Coord g);

}  // namespace wcl::damage
