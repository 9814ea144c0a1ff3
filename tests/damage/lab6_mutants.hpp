// Damaged copies of the lab-6 reference (ADCL NAND2) that the grader must reject.
#pragma once
#include <string>

#include "core/cell.hpp"

namespace wcl::damage {

// Pin labels A and Y exchanged (the single-rail counterpart of the dual-rail labs' swapped
// input rails): a function error the functional sampling must catch, not LVS alone. (B's nfet
// bridged instead was tried: the pull-up wins the fight and every sample still reads right.)
std::string swap_a_y_adcl(Cell& c);
// B's nfet removed from the pull-down (diffusion cut, gate pulled back): Y never discharges.
std::string remove_nb_adcl(Cell& c);

}  // namespace wcl::damage
