// ECRL NOT/BUF (lab 5), 7 sites: OUT = A, OUT_B = !A while the power-clock PC holds. Two
// cross-coupled pfets from PC and one evaluation nfet per rail to ground; nothing holds the
// low rail once the input falls in hold. Plan: cells/common/latch_buf.hpp.
#include "cells/common/latch_buf.hpp"

namespace wcl {

void draw_ecrl_buf_1(Cell& c) { latch_buf::draw(c, latch_buf::Family::Ecrl); }

}  // namespace wcl
