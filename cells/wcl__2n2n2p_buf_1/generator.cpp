// 2N-2N2P NOT/BUF (lab 5), 7 sites: OUT = A, OUT_B = !A while the power-clock PC holds. The
// ECRL cell plus a cross-coupled nfet pair from the rails to ground, which holds the low rail
// through hold. Plan: cells/common/latch_buf.hpp.
#include "cells/common/latch_buf.hpp"

namespace wcl {

void draw_2n2n2p_buf_1(Cell& c) { latch_buf::draw(c, latch_buf::Family::TwoN2N2P); }

}  // namespace wcl
