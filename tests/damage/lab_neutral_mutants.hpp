// Neutral copies of each lab's reference: changes a learner would plausibly make that keep the
// circuit, its rules and its wiring's character, so the grader must still PASS them (a grader
// that rejects an honest layout is as wrong as one that accepts a bad one). Each lab's spec
// folder lists them, with the checks that must pass, in neutrals.txt.
#pragma once
#include <string>
#include <vector>

#include "core/cell.hpp"

namespace wcl::damage {

// One way to make an input's li1 `by` nm longer: a rectangle exactly `by` deep past one edge of
// the pin's li1 (dir 0..3: left, right, down, up), at least one li1 width across, one li1 space
// from every other net's li1 and half of it from the left and right cell edges.
struct InputStretch {
  std::string pin;
  int dir = -1;
  Box added;
  Coord across = 0;
};
// Every such stretch of A, B, A_B, B_B and DIS (those the cell has), in that order, then by
// direction; nothing is drawn.
std::vector<InputStretch> input_stretches(Cell& c, Coord by);
std::string describe(const InputStretch& s, Coord by);

// One empty template site (rails, wells, implants, marker: a fill) added at the right edge.
std::string neutral_fill_right(Cell& c);
// One input's li1 continued by 0.4 um (the known false reject: lab 2's input li1 stretched
// 0.4 um) at its narrowest free end in one direction. Each lab takes the stretch that raised its
// %NED most among all of input_stretches() (see each cell's ned_bound.txt): A_B right in lab 1,
// A down in labs 2 and 3, A left in the AND and XOR of lab 4, A_B left in its OR; A left in
// lab 5's ECRL, A_B right in its 2N-2N2P.
std::string neutral_stretch_a_down(Cell& c);
std::string neutral_stretch_a_left(Cell& c);
std::string neutral_stretch_ab_left(Cell& c);
std::string neutral_stretch_ab_right(Cell& c);
std::string neutral_stretch_b_right(Cell& c);
// The first input pin (A, B, A_B, B_B) whose li1 holds a second track crossing: its label moved
// along that li1 to the farthest such crossing where an mcon fits; where the run lies a few nm
// off the track (as the reference's own pins do) that sliver of li1 is added under the new pin.
std::string neutral_move_input_pin(Cell& c);
// The changes above together on one copy (fill site, then the lab's stretch, then the pin move
// where the lab has one): the bound rule adds up their worst shifts, so the sum must hold.
std::string neutral_combined_a_down(Cell& c);   // fill + A down + pin move (labs 2, 3)
std::string neutral_combined_a_left(Cell& c);   // fill + A left (lab 4 AND, XOR)
std::string neutral_combined_ab_left(Cell& c);  // fill + A_B left (lab 4 OR)
std::string neutral_combined_ab_right(Cell& c);  // fill + A_B right + pin move (lab 1)
std::string neutral_combined_fill_ab_right(Cell& c);  // fill + A_B right, no pin move (lab 5 2N-2N2P)
std::string neutral_combined_b_right(Cell& c);   // fill + B right (lab 6)

}  // namespace wcl::damage
