#include "lab_lvs_mutants.hpp"

#include <limits>

#include "core/error.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::damage {

constexpr Coord kLonger = 180;  // the damaged gate's L, nm

std::string lengthen_first_nfet_gate(Cell& c) {
  const Region gates = c.shapes(Layer::PolyDrawing) & c.shapes(Layer::DiffDrawing) &
                       Region(Box{0, 0, c.boundary().x1, tmpl::kNwellBottom});
  Box first;
  first.x0 = std::numeric_limits<Coord>::max();
  for (const PolygonWithHoles& p : gates.polygons()) {
    Region r;
    r.add(p.outer);
    const Box b = r.bbox();
    if (b.x0 < first.x0) first = b;
  }
  if (gates.empty()) throw Error("cell " + c.name() + ": no nfet gate below the nwell");
  if (first.width() != rule::kFetMinL)
    throw Error("cell " + c.name() + ": its first nfet gate is " + um(first.width()) + " um long, not 0.15");
  const Coord grow = (kLonger - rule::kFetMinL) / 2;
  c.add(Layer::PolyDrawing, Box{first.x0 - grow, first.y0 - rule::kPolyEndcap, first.x1 + grow,
                                first.y1 + rule::kPolyEndcap});
  return "nfet gate at x " + um(first.x0) + ".." + um(first.x1) + " um lengthened to L = " + um(kLonger) + " um";
}

std::string short_pc_to_vpwr(Cell& c) {
  const Label* pc = nullptr;
  for (const Label& l : c.labels())
    if (l.text == "PC" && l.layer == Layer::Li1Drawing) pc = &l;
  if (!pc) throw Error("cell " + c.name() + ": no PC label on li1");
  const Coord x = (pc->box.x0 + pc->box.x1) / 2, half = rule::kLiWidth / 2;
  const Box column{x - half, pc->box.y1 - rule::kLiWidth, x + half, tmpl::kRowHeight};
  // The column must meet nothing on li1 between the strip and the rail but those two.
  const Region between = c.shapes(Layer::Li1Drawing) &
                         Region(Box{x - half - rule::kLiSpace, pc->box.y1 + 1, x + half + rule::kLiSpace,
                                    tmpl::kRowHeight - tmpl::kLiRailWidth / 2 - 1});
  if (!between.empty()) throw Error("cell " + c.name() + ": li1 between PC's strip and the VPWR rail at x " + um(x));
  c.add(Layer::Li1Drawing, column);
  return "li1 from PC's strip up to the VPWR rail at x " + um(x) + " um";
}

}  // namespace wcl::damage
