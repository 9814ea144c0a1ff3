#include "lab23_mutants.hpp"

#include "mutate.hpp"

#include <cstdio>
#include <cstdlib>

#include "cells/common/adiabatic.hpp"
#include "cells/common/pfal.hpp"
#include "core/connect.hpp"
#include "core/error.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::damage {
namespace {

using pfal::Latch;

constexpr int kAddedSites = 7;  // room for the load island (n diffusion is lower than lab 1's p island)
// The island in the added sites spans the template's n diffusion heights; its width is chosen
// so that the whole addition is lab 1's area (2.13 um2), so the labs' load damages compare.
constexpr int64_t kLoadAreaNm2 = 2130000;

// The rail whose n drain ends the chain gets the load: OUT (the discharge tail) in EE-SPFAL,
// OUT_B in SPGAL. Every other drain is boxed in by gates that rise past it to their pads.
std::string load_last_rail(Cell& c, Latch latch) {
  using namespace adiabatic;
  const Coord w = c.boundary().width(), extra = kAddedSites * tmpl::kSiteWidth;
  const pfal::Plan plan = pfal::and2_plan(latch);
  const Coord drain = plan.c.back();
  const char* rail = latch == Latch::WithNfets ? "OUT" : "OUT_B";
  // Continue the template over the added sites (rails, wells, implants, marker).
  Cell ext("ext");
  draw::frame(ext, kAddedSites);
  for (const LayerInfo& li : layer_table())
    if (!ext.shapes(li.id).empty()) c.add(li.id, ext.shapes(li.id).transformed(Orient::N, w, 0));
  c.set_boundary({0, 0, w + extra, tmpl::kRowHeight});
  // Magic carries diffusion capacitance on device terminals only, so the load is that drain
  // made longer: the n strip runs on to the right and widens in the new sites.
  const Coord end = w + extra - tmpl::kDiffEdgeMargin;
  const Region strip = Region(Box{drain, kNdiff0, end, kNdiff1}) - c.shapes(Layer::DiffDrawing);
  const int64_t rest = kLoadAreaNm2 - strip.area();
  const Coord wing = (tmpl::kNdiffMax - tmpl::kNdiffMin) - (kNdiff1 - kNdiff0);  // island beyond the strip
  const Coord island = rest / wing / kMfgGrid * kMfgGrid;
  if (rest <= 0 || end - island < w)
    throw Error("cell " + c.name() + ": layer diff.drawing: a load of " + std::to_string(kLoadAreaNm2) +
                " nm2 does not fit the added sites (strip alone " + std::to_string(strip.area()) + " nm2)");
  const Region more = Region(Box{drain, kNdiff0, end, kNdiff1}) |
                      Region(Box{end - island, tmpl::kNdiffMin, end, tmpl::kNdiffMax});
  const Region added = more - c.shapes(Layer::DiffDrawing);
  c.add(Layer::DiffDrawing, more);
  double area_um2 = 0;
  const double cap = junction_ff(added, false, &area_um2);
  char buf[160];
  std::snprintf(buf, sizeof buf, "%s's nfet drain enlarged by %.2f um2 (about %.1f fF at zero bias), %d sites added",
                rail, area_um2, cap, kAddedSites);
  return buf;
}

std::string remove_nbb(Cell& c, Latch latch) {
  using namespace adiabatic;
  const pfal::Plan p = pfal::and2_plan(latch);
  const Coord x0 = p.c[pfal::kPcInner] + kDiffPastContact, x1 = p.c[pfal::kOutB2] - kDiffPastContact;
  const Coord g = p.g[pfal::kGBB], half = rule::kFetMinL / 2;
  c.remove(Layer::DiffDrawing, Region(Box{x0, kNdiff0, x1, kNdiff1}));
  // The stripe stays from one poly-to-diffusion space above the strip up to its pad.
  c.remove(Layer::PolyDrawing, Region(Box{g - half, 0, g + half, kNdiff1 + rule::kPolyToDiff}));
  return "NBB removed: diffusion cut " + um(x0) + ".." + um(x1) + " um, gate pulled back";
}

// B's pin sealed in met1: OUT's column widened left over B's window on row a, so every via
// position on B's li1 is within met1 spacing of another net. DRC and LVS stay clean; only a
// router (and the pin-access check) can tell.
std::string seal_b(Cell& c, Latch latch) {
  using namespace adiabatic;
  const pfal::Plan p = pfal::and2_plan(latch);
  // From the bottom of OUT's column (its n-level landing) so the plate leaves no notch.
  const Box column = pieces_under(c.shapes(Layer::Met1Drawing), Region(Box::from_center(p.c[pfal::kOut], kRowA, 2, 2))).bbox();
  const Box plate{tmpl::track_x(1) - 220, column.y0, column.x1, kRowA + 230};
  c.add(Layer::Met1Drawing, plate);
  return "OUT's met1 widened over B's pin: " + um(plate.x0) + ".." + um(plate.x1) + " x " + um(plate.y0) + ".." +
         um(plate.y1) + " um";
}

}  // namespace

std::string load_out_eespfal(Cell& c) { return load_last_rail(c, Latch::WithNfets); }
std::string load_outb_spgal(Cell& c) { return load_last_rail(c, Latch::PfetsOnly); }
std::string seal_b_eespfal(Cell& c) { return seal_b(c, Latch::WithNfets); }
std::string seal_b_spgal(Cell& c) { return seal_b(c, Latch::PfetsOnly); }
std::string remove_nbb_eespfal(Cell& c) { return remove_nbb(c, Latch::WithNfets); }
std::string remove_nbb_spgal(Cell& c) { return remove_nbb(c, Latch::PfetsOnly); }

}  // namespace wcl::damage
