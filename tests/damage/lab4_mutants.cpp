#include "lab4_mutants.hpp"

#include "mutate.hpp"

#include <cstdio>
#include <cstdlib>

#include "cells/common/adiabatic.hpp"
#include "cells/common/wcs2.hpp"
#include "core/error.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::damage {
namespace {

constexpr int kExtraSites = 4;
constexpr Coord kDiffSpace = 270;  // difftap.3: the new diffusion keeps this from P2's source
constexpr Coord kNwellEncPdiff = 180;  // difftap.8: the nwell ends at the cell's top edge between taps

}  // namespace

std::string load_outb_wcs2(Cell& c) {
  using namespace adiabatic;
  const Coord w = c.boundary().width(), extra = kExtraSites * tmpl::kSiteWidth;
  if (w != wcs2::kSites * tmpl::kSiteWidth) throw Error("cell " + c.name() + ": not a " + std::to_string(wcs2::kSites) + "-site WCS-QuAL gate");
  // Continue the template over the added sites (rails, wells, implants, marker).
  Cell ext("ext");
  draw::frame(ext, kExtraSites);
  for (const LayerInfo& li : layer_table())
    if (!ext.shapes(li.id).empty()) c.add(li.id, ext.shapes(li.id).transformed(Orient::N, w, 0));
  c.set_boundary({0, 0, w + extra, tmpl::kRowHeight});
  // P2 (right latch): drain between x_d0 and its gate, power-clock source between the gate and
  // the old edge. Magic carries diffusion capacitance on device terminals only, so the load is
  // P2's drain made larger: up beside its gate, over the gate's end and the source, and into the
  // new sites.
  const Coord gate = w - wcs2::gate_x(wcs2::kLatchSrc), x_d0 = w - wcs2::col_x(wcs2::kLatchOut) - kDiffPastContact;
  const Coord band0 = kPdiff1 + kDiffSpace, top = tmpl::kRowHeight - kNwellEncPdiff;
  const Coord edge = w + extra - tmpl::kDiffEdgeMargin, block0 = w - tmpl::kDiffEdgeMargin + kDiffSpace;
  const Region more = Region(Box{x_d0, kPdiff1, gate - rule::kFetMinL / 2 - rule::kPolyToDiff, top}) |
                      Region(Box{x_d0, band0, edge, top}) | Region(Box{block0, tmpl::kPdiffMin, edge, top});
  const Region added = more - c.shapes(Layer::DiffDrawing);
  c.add(Layer::DiffDrawing, more);
  double area = 0;
  const double cap = junction_ff(added, true, &area);
  char buf[200];
  std::snprintf(buf, sizeof buf,
                "OUT_B's pfet drain enlarged by %.2f um2 (about %.1f fF at zero bias), %d sites added", area, cap,
                kExtraSites);
  return buf;
}

std::string remove_pc_side_nfet_wcs2(Cell& c) {
  using namespace adiabatic;
  // N3 sits between n1's inner contact and the PC contact, under g1's gate.
  const Coord x0 = wcs2::col_x(wcs2::kN1b) + kDiffPastContact, x1 = wcs2::col_x(wcs2::kPc) - kDiffPastContact;
  const Coord g = wcs2::gate_x(wcs2::kN1b), half = rule::kFetMinL / 2;
  c.remove(Layer::DiffDrawing, Region(Box{x0, kNdiff0, x1, kNdiff1}));
  c.remove(Layer::PolyDrawing, Region(Box{g - half, 0, g + half, kNdiff1 + rule::kPolyToDiff}));
  return "N3 (PC-[g1]-n1) removed: diffusion cut " + um(x0) + ".." + um(x1) + " um, gate pulled back";
}

}  // namespace wcl::damage
