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
// The last of the four parallel D2 nfets removed (diffusion cut between its PC and NS contacts,
// its gate pulled back above the strip): three D2 where the schematic has four. Every net keeps
// its connections, so only a count of the parallel devices tells it from the reference.
std::string remove_last_d2_adcl(Cell& c);

}  // namespace wcl::damage
