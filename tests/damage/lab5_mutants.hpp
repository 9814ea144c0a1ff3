// Damaged copies of the lab-5 references (ECRL and 2N-2N2P NOT/BUF) that the grader must reject,
// each for one reason; the input rails swapped is the lab-1 one (swap_input_rails).
#pragma once
#include <string>

#include "core/cell.hpp"

namespace wcl::damage {

// About 2 fF of n diffusion on OUT_B only: N6's drain at the right edge grown into three sites.
std::string load_outb_latch_buf(Cell& c);
// N5, the evaluation nfet of OUT (gate A_B), removed (diffusion cut, gate pulled back).
std::string remove_n5_latch_buf(Cell& c);

}  // namespace wcl::damage
