// Damage that only the extraction with parasitics sees on a lab reference.
#pragma once
#include <string>

#include "core/cell.hpp"

namespace wcl::damage {

// OUT's pin label stretched down past the end of its li1, so that the label's lower-left
// corner lies on no li1. Magic takes that corner as the net's drive point; its extresist then
// prints "Couldn't find wire at ..." and "Error in extracting node OUT" and writes the netlist
// without OUT's resistor network. LVS (no extresist) and every other check are unchanged.
std::string out_label_off_its_wire(Cell& c);

}  // namespace wcl::damage
