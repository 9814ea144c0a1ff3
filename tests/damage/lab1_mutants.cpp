#include "lab1_mutants.hpp"

#include "mutate.hpp"

#include "cells/common/adiabatic.hpp"
#include "cells/wcl__wcs_buf_1/plan.hpp"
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
  if (c.boundary().width() != wcs_buf::kWidth)
    throw Error("cell " + c.name() + ": not the " + std::to_string(wcs_buf::kSites) + "-site BUF");
  return load_edge_drain(c, wcs_buf::col_x(wcs_buf::kOutbEdge), 4);
}

std::string load_edge_drain(Cell& c, Coord x_d, int sites) {
  using namespace adiabatic;
  const Coord w = c.boundary().width(), extra = sites * tmpl::kSiteWidth;
  // Continue the template over the added sites (rails, wells, implants, marker).
  Cell ext("ext");
  draw::frame(ext, sites);
  for (const LayerInfo& li : layer_table())
    if (!ext.shapes(li.id).empty()) c.add(li.id, ext.shapes(li.id).transformed(Orient::N, w, 0));
  c.set_boundary({0, 0, w + extra, tmpl::kRowHeight});
  // Magic carries diffusion capacitance on device terminals only, so the load is the OUT_B
  // drain at the right edge made larger: the n strip runs on into the new sites and widens
  // there to the template's n band.
  const Coord far = w + extra - tmpl::kDiffEdgeMargin;
  const Region more = Region(Box{x_d, kNdiff0, far, kNdiff1}) |
                      Region(Box{w, tmpl::kNdiffMin, far, tmpl::kNdiffMax});
  const Region added = more - c.shapes(Layer::DiffDrawing);
  c.add(Layer::DiffDrawing, more);
  double area_um2 = 0;
  const double cap = junction_ff(added, false, &area_um2);
  static const char* const kCount[] = {"no", "one", "two", "three", "four", "five", "six", "seven", "eight"};
  char buf[160];
  std::snprintf(buf, sizeof buf, "OUT_B's nfet drain enlarged by %.2f um2 (about %.1f fF at zero bias), %s sites added",
                area_um2, cap, sites >= 0 && sites <= 8 ? kCount[sites] : std::to_string(sites).c_str());
  return buf;
}

std::string remove_ground_side_nfet(Cell& c) {
  // N5 sits between the OUT edge column and the left GND column under gate 0.
  return remove_nfet(c, "N5", wcs_buf::col_x(wcs_buf::kOutEdge), wcs_buf::col_x(wcs_buf::kGndLeft),
                     wcs_buf::gate_x(wcs_buf::kOutEdge));
}

std::string remove_nfet(Cell& c, const std::string& name, Coord x_left, Coord x_right, Coord g) {
  using namespace adiabatic;
  const Coord x0 = x_left + kDiffPastContact, x1 = x_right - kDiffPastContact;
  c.remove(Layer::DiffDrawing, Region(Box{x0, kNdiff0, x1, kNdiff1}));
  c.remove(Layer::PolyDrawing, Region(Box{g - 75, 0, g + 75, kNdiff1 + 75}));
  return name + " removed: diffusion cut " + um(x0) + ".." + um(x1) + " um, gate pulled back";
}

}  // namespace wcl::damage
