#include "mutate.hpp"

#include "tech/junction.hpp"

#include <cstdlib>
#include <limits>

#include "core/error.hpp"

namespace wcl::damage {

std::string narrow_gap(Cell& c, Layer l, Coord rule, Coord left) {
  const auto pieces = [&] {
    std::vector<std::vector<Box>> out;
    for (const PolygonWithHoles& p : c.shapes(l).polygons()) {
      Region r;
      r.add(p.outer);
      out.push_back(r.boxes());
    }
    return out;
  }();
  Coord best = std::numeric_limits<Coord>::max();
  Box fill;
  for (size_t i = 0; i < pieces.size(); ++i)
    for (size_t j = 0; j < pieces.size(); ++j) {
      if (i == j) continue;
      for (const Box& a : pieces[i])
        for (const Box& b : pieces[j]) {
          const Coord y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
          const Coord gap = b.x0 - a.x1;
          if (y1 - y0 >= rule && gap >= rule && gap < best) {
            best = gap;
            fill = {a.x1, y0, b.x0 - left, y1};
          }
        }
    }
  if (fill.empty()) throw Error("cell " + c.name() + ": no gap on " + layer_info(l).name + " to narrow");
  c.add(l, fill);
  return "widened " + std::string(layer_info(l).name) + " at x " + um(fill.x0) + " y " + um(fill.y0) +
         " um: gap " + um(best) + " -> " + um(left) + " um";
}

std::string remove_lone_poly_contact(Cell& c) {
  const Region poly = c.shapes(Layer::PolyDrawing), licon = c.shapes(Layer::Licon1Drawing);
  for (const PolygonWithHoles& p : poly.polygons()) {
    Region piece;
    piece.add(p.outer);
    const Region cuts = licon & piece;
    if (cuts.polygon_count() == 1) {
      c.remove(Layer::Licon1Drawing, cuts);
      const Box b = cuts.bbox();
      return "removed the only poly contact of a gate at " + um(b.x0) + "," + um(b.y0) + " um";
    }
  }
  throw Error("cell " + c.name() + ": no poly with a single contact");
}

std::string remove_ntap_contacts(Cell& c) {
  const Region cuts = c.shapes(Layer::Licon1Drawing) & c.shapes(Layer::TapDrawing) &
                      c.shapes(Layer::NsdmDrawing);
  if (cuts.empty()) throw Error("cell " + c.name() + ": no contact on an n+ tap");
  c.remove(Layer::Licon1Drawing, cuts);
  return "removed " + std::to_string(cuts.polygon_count()) + " n+ tap contacts";
}

double junction_ff(const Region& added, bool pfet, double* area_um2) {
  int64_t perim = 0;
  for (const PolygonWithHoles& p : added.polygons())
    for (size_t i = 0; i < p.outer.pts.size(); ++i) {
      const Point a = p.outer.pts[i], b = p.outer.pts[(i + 1) % p.outer.pts.size()];
      perim += std::abs(a.x - b.x) + std::abs(a.y - b.y);
    }
  *area_um2 = added.area() / 1e6;
  return junction::ff(pfet, *area_um2, perim / 1e3);
}

}  // namespace wcl::damage
