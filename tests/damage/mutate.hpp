// Damage for tests: each mutation breaks one rule or one connection in a copy of a cell.
#pragma once
#include <string>

#include "core/cell.hpp"

namespace wcl::damage {

// Finds the narrowest horizontal gap between two separate pieces of `l` that is at least
// `rule` wide and widens one piece into it, leaving `left` nm. Returns what it did.
std::string narrow_gap(Cell& c, Layer l, Coord rule, Coord left);

// Removes the licon of a poly contact that is its poly's only contact. Returns what it did.
std::string remove_lone_poly_contact(Cell& c);

// Zero-bias junction capacitance (fF) of added drain diffusion of an n or p fet (the kit's
// nfet_01v8/pfet_01v8 tt cjs and cjsws; reverse bias lowers it); its area in um2 goes to area_um2.
double junction_ff(const Region& added, bool pfet, double* area_um2);

// Removes every licon over the n+ taps (the nwell's only ties). Returns what it did.
std::string remove_ntap_contacts(Cell& c);

}  // namespace wcl::damage
