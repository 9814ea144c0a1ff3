// WCS-QuAL OR/NOR (lab 4), 26 sites: OUT = A | B, OUT_B = !(A | B) while the power-clock PC
// holds. The AND/NAND structure with other gate signals and drains: A_B picks n1, A picks n2.
// Plan and balance: cells/common/wcs2.hpp.
#include "cells/common/wcs2.hpp"

namespace wcl {

void draw_wcs_or2_1(Cell& c) {
  // n1 (A = 0): B -> OUT, B_B -> OUT_B; n2 (A = 1): both -> OUT.
  // Balance trims (p0_reach, outer_cut, inner_cut, q1_reach per half; out_reach), fitted on
  // extracted netlists and checked by simulation at tt and ss: wcs2.hpp, Trim.
  wcs2::draw(c, wcs2::Gates{"A_B", "A", {{/*B_B*/ false, /*B*/ true}, {true, true}}, wcs2::Trim{{1500, 800}, {0, 150}, {95, 165}, {0, 300}, 210}});
}

}  // namespace wcl
