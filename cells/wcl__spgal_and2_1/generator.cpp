// SPGAL AND/NAND with a discharge input (lab 3 reference), 9 sites: OUT = A & B,
// OUT_B = !(A & B) while the power-clock PC holds; DIS empties both rails in the idle phase.
// Eight devices: the latch pfets P1 and P2 only (no cross-coupled pull-down, so the low rail
// floats after the idle phase), the evaluation networks from PC (A and B in series to OUT,
// A_B and B_B in parallel to OUT_B) and the discharge nfets. Plan: cells/common/pfal.hpp.
#include "cells/common/pfal.hpp"

namespace wcl {

void draw_spgal_and2_1(Cell& c) { pfal::draw_and2(c, pfal::Latch::PfetsOnly); }

}  // namespace wcl
