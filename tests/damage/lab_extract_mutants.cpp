#include "lab_extract_mutants.hpp"

#include "core/error.hpp"

namespace wcl::damage {

constexpr Coord kStep = 5;     // the grid
constexpr Coord kPast = 40;    // how far below the end of the li1 the corner lands

std::string out_label_off_its_wire(Cell& c) {
  const Region& li = c.shapes(Layer::Li1Drawing);
  for (Label& l : c.labels()) {
    if (l.text != "OUT" || l.layer != Layer::Li1Drawing) continue;
    const auto on_li = [&](Coord x, Coord y) { return !(li & Region(Box{x, y, x + kStep, y + kStep})).empty(); };
    Coord y = l.box.y0;
    while (y > 0 && on_li(l.box.x0, y - kStep)) y -= kStep;
    const Coord y0 = y - kPast;
    if (y0 < 0 || on_li(l.box.x0, y0)) throw Error("cell " + c.name() + ": no room below OUT's li1 at x " + um(l.box.x0));
    const Coord from = l.box.y0;
    l.box.y0 = y0;
    return "OUT's label stretched down from y " + um(from) + " to " + um(y0) + " um, " + um(kPast) +
           " um past its li1: its lower-left corner is on no wire";
  }
  throw Error("cell " + c.name() + ": no OUT label on li1");
}

}  // namespace wcl::damage
