// WCS-QuAL XOR/XNOR (lab 4), 26 sites: OUT = A ^ B, OUT_B = !(A ^ B) while the power-clock PC
// holds. The AND/NAND structure with other drains: A picks n1, A_B picks n2, and both nodes
// steer to the rail that B decides. Plan and balance: cells/common/wcs2.hpp.
#include "cells/common/wcs2.hpp"

namespace wcl {

void draw_wcs_xor2_1(Cell& c) {
  // n1 (A = 1): B -> OUT_B, B_B -> OUT; n2 (A = 0): B -> OUT, B_B -> OUT_B.
  // Balance trims (p0_reach, outer_cut, inner_cut, q1_reach per half; out_reach), fitted on
  // extracted netlists and checked by simulation at tt and ss: wcs2.hpp, Trim.
  wcs2::draw(c, wcs2::Gates{"A", "A_B", {{/*B_B*/ true, /*B*/ false}, {false, true}}, wcs2::Trim{{1500, 800}, {360, 600}, {130, 110}, {300, 5}, 610}});
}

}  // namespace wcl
