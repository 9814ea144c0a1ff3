#include "lab1_mutants.hpp"

#include "mutate.hpp"

#include "cells/common/adiabatic.hpp"
#include "core/error.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::damage {

std::string swap_input_rails(Cell& c) {
  int swapped = 0;
  for (Label& l : c.labels()) {
    if (l.text == "A") l.text = "A_B", ++swapped;
    else if (l.text == "A_B") l.text = "A", ++swapped;
  }
  if (swapped != 2) throw Error("cell " + c.name() + ": expected one A and one A_B label");
  return "pin labels A and A_B exchanged";
}

std::string load_one_rail(Cell& c) {
  using namespace adiabatic;
  const Coord w = c.boundary().width(), extra = 4 * tmpl::kSiteWidth;
  const Coord outb_p = mirrored_chains(c, 4).second.c[1];  // OUT_B's latch pfet drain, before widening
  // Continue the template over four more sites (rails, wells, implants, marker).
  Cell ext("ext");
  draw::frame(ext, 4);
  for (const LayerInfo& li : layer_table())
    if (!ext.shapes(li.id).empty()) c.add(li.id, ext.shapes(li.id).transformed(Orient::N, w, 0));
  c.set_boundary({0, 0, w + extra, tmpl::kRowHeight});
  // Magic carries diffusion capacitance on device terminals only, so the load is the OUT_B
  // drain of P2 made longer: its p strip runs on to the right and widens in the new sites.
  const Region more = Region(Box{outb_p, kPdiff0, w + extra - 135, kPdiff1}) |
                      Region(Box{w, 2030, w + extra - 135, 3050});
  const Region added = more - c.shapes(Layer::DiffDrawing);
  c.add(Layer::DiffDrawing, more);
  double area_um2 = 0;
  const double cap = junction_ff(added, true, &area_um2);
  char buf[160];
  std::snprintf(buf, sizeof buf, "OUT_B's pfet drain enlarged by %.2f um2 (about %.1f fF at zero bias), four sites added",
                area_um2, cap);
  return buf;
}

std::string remove_ground_side_nfet(Cell& c) {
  using namespace adiabatic;
  const auto [L, R] = mirrored_chains(c, 4);
  // N5 sits between L.c[2] (GND) and L.c[3] (OUT) under gate L.g[2].
  const Coord x0 = L.c[2] + kDiffPastContact, x1 = L.c[3] - kDiffPastContact;
  c.remove(Layer::DiffDrawing, Region(Box{x0, kNdiff0, x1, kNdiff1}));
  c.remove(Layer::PolyDrawing, Region(Box{L.g[2] - 75, 0, L.g[2] + 75, kNdiff1 + 75}));
  return "N5 removed: diffusion cut " + um(x0) + ".." + um(x1) + " um, gate pulled back";
}

}  // namespace wcl::damage
