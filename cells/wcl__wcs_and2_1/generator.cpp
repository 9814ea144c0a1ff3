// WCS-QuAL AND/NAND (lab 4 reference), 26 sites: OUT = A & B, OUT_B = !(A & B) while the
// power-clock PC holds. Sixteen minimum devices: the lab-1 latch and a fully connected two-level
// network from PC (A picks n1, A_B picks n2; B or B_B then picks the rail) with its mirror to
// ground. Plan and balance: cells/common/wcs2.hpp.
#include "cells/common/wcs2.hpp"

namespace wcl {

void draw_wcs_and2_1(Cell& c) {
  // n1 (A = 1): B -> OUT, B_B -> OUT_B; n2 (A = 0): both -> OUT_B.
  // Balance trims (p0_reach, outer_cut, inner_cut, q1_reach per half; out_reach), fitted on
  // extracted netlists and checked by simulation at tt and ss: wcs2.hpp, Trim.
  wcs2::draw(c, wcs2::Gates{"A", "A_B", {{/*B_B*/ false, /*B*/ true}, {false, false}}, wcs2::Trim{{2000, 2000}, {60, 100}, {420, 340}, {15, 125}, 400}});
}

}  // namespace wcl
