#include "lab_neutral_mutants.hpp"

#include <cstdio>
#include <cstdlib>

#include "core/connect.hpp"
#include "core/error.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::damage {
namespace {

constexpr Coord kStretch = 400;  // the case: an input's li1 0.4 um longer
const char* const kInputs[] = {"A", "B", "A_B", "B_B"};  // tried in this order

bool has_pin(const Cell& c, const std::string& pin) {
  for (const Label& l : c.labels())
    if (l.text == pin && l.is_port() && l.layer == Layer::Li1Drawing) return true;
  return false;
}

Label& input_label(Cell& c, const std::string& pin) {
  for (Label& l : c.labels())
    if (l.text == pin && l.is_port() && l.layer == Layer::Li1Drawing) return l;
  throw Error("cell " + c.name() + ": layer li1.drawing: no pin " + pin);
}

// The li1 piece the pin's label sits on.
Region pin_piece(const Cell& c, const Label& l) {
  const Region piece = pieces_under(c.shapes(Layer::Li1Drawing), Region(l.box));
  if (piece.empty()) throw Error("cell " + c.name() + ": layer li1.drawing: pin " + l.text + " has no li1");
  return piece;
}

}  // namespace

std::vector<InputStretch> input_stretches(Cell& c, Coord by) {
  std::vector<InputStretch> out;
  const Region li = c.shapes(Layer::Li1Drawing);
  const Box inside = c.boundary();
  // Half a li1 space from the left and right edges, as every cell keeps for its neighbours.
  const Box allowed{inside.x0 + rule::kLiSpace / 2, inside.y0, inside.x1 - rule::kLiSpace / 2, inside.y1};
  for (const char* pin : {"A", "B", "A_B", "B_B", "DIS"}) {
    if (!has_pin(c, pin)) continue;
    const Region piece = pin_piece(c, input_label(c, pin));
    const Region keep_off = (li - piece).sized(rule::kLiSpace - 1);
    for (int dir = 0; dir < 4; ++dir) {
      Region swept;
      for (const Box& b : piece.boxes()) {
        Box e = b;
        if (dir == 0) e.x0 -= by;
        if (dir == 1) e.x1 += by;
        if (dir == 2) e.y0 -= by;
        if (dir == 3) e.y1 += by;
        swept.add(e);
      }
      for (const PolygonWithHoles& p : (swept - piece).polygons()) {
        Region r;
        r.add(p.outer);
        const Box e = r.bbox();
        const bool horizontal = dir < 2;
        const Coord deep = horizontal ? e.width() : e.height(), across = horizontal ? e.height() : e.width();
        if (r.area() != e.width() * e.height() || deep != by || across < rule::kLiWidth) continue;
        if (e.x0 < allowed.x0 || e.x1 > allowed.x1 || e.y0 < allowed.y0 || e.y1 > allowed.y1) continue;
        if (!(r & keep_off).empty()) continue;
        out.push_back({pin, dir, e, across});
      }
    }
  }
  return out;
}

std::string describe(const InputStretch& s, Coord by) {
  static const char* side[] = {"left", "right", "down", "up"};
  const Box& b = s.added;
  return s.pin + "'s li1 stretched " + um(by) + " um " + side[s.dir] + " (" + um(b.x0) + ".." + um(b.x1) + " x " +
         um(b.y0) + ".." + um(b.y1) + " um added)";
}

std::string neutral_fill_right(Cell& c) {
  const Coord w = c.boundary().width();
  Cell ext("ext");
  draw::frame(ext, 1);
  for (const LayerInfo& li : layer_table())
    if (!ext.shapes(li.id).empty()) c.add(li.id, ext.shapes(li.id).transformed(Orient::N, w, 0));
  c.set_boundary({0, 0, w + tmpl::kSiteWidth, tmpl::kRowHeight});
  return "one fill site added at the right edge (" + um(w) + " -> " + um(w + tmpl::kSiteWidth) + " um)";
}

namespace {

// The narrowest of the pin's stretches in that direction (a wire's end before a pad's side).
std::string stretch_input(Cell& c, const std::string& pin, int dir) {
  const InputStretch* best = nullptr;
  const std::vector<InputStretch> all = input_stretches(c, kStretch);
  for (const InputStretch& s : all)
    if (s.pin == pin && s.dir == dir && (!best || s.across < best->across)) best = &s;
  if (!best) throw Error("cell " + c.name() + ": layer li1.drawing: " + pin + "'s li1 takes no " + um(kStretch) + " um stretch that way");
  c.add(Layer::Li1Drawing, best->added);
  return describe(*best, kStretch);
}

}  // namespace

std::string neutral_stretch_a_down(Cell& c) { return stretch_input(c, "A", 2); }
std::string neutral_stretch_a_left(Cell& c) { return stretch_input(c, "A", 0); }
std::string neutral_stretch_ab_left(Cell& c) { return stretch_input(c, "A_B", 0); }
std::string neutral_stretch_ab_right(Cell& c) { return stretch_input(c, "A_B", 1); }
std::string neutral_stretch_b_right(Cell& c) { return stretch_input(c, "B", 1); }

std::string neutral_combined_a_down(Cell& c) {
  return neutral_fill_right(c) + "; " + neutral_stretch_a_down(c) + "; " + neutral_move_input_pin(c);
}
std::string neutral_combined_a_left(Cell& c) { return neutral_fill_right(c) + "; " + neutral_stretch_a_left(c); }
std::string neutral_combined_ab_left(Cell& c) { return neutral_fill_right(c) + "; " + neutral_stretch_ab_left(c); }
std::string neutral_combined_fill_ab_right(Cell& c) { return neutral_fill_right(c) + "; " + neutral_stretch_ab_right(c); }
std::string neutral_combined_b_right(Cell& c) { return neutral_fill_right(c) + "; " + neutral_stretch_b_right(c); }
std::string neutral_combined_ab_right(Cell& c) {
  return neutral_fill_right(c) + "; " + neutral_stretch_ab_right(c) + "; " + neutral_move_input_pin(c);
}

std::string neutral_move_input_pin(Cell& c) {
  const Region li = c.shapes(Layer::Li1Drawing);
  for (const char* pin : kInputs) {
    if (!has_pin(c, pin)) continue;
    Label& l = input_label(c, pin);
    const Region piece = pin_piece(c, l), keep_off = (li - piece).sized(rule::kLiSpace - 1);
    const Coord cx = (l.box.x0 + l.box.x1) / 2, cy = (l.box.y0 + l.box.y1) / 2;
    const Box bb = piece.bbox();
    Box best;
    Coord best_d = -1;
    for (int kx = 0; tmpl::track_x(kx) <= bb.x1; ++kx)
      for (int ky = 0; ky < tmpl::kTracksPerRow; ++ky) {
        const Box cut = Box::from_center(tmpl::track_x(kx), tmpl::track_y(ky), rule::kMconSize, rule::kMconSize);
        // Mostly on the wire already; what sticks out (a run drawn a few nm off its track, as the
        // reference's own pins are) is added as li1 if it keeps li1 spacing.
        const Region out = Region(cut) - piece;
        if (2 * out.area() > Region(cut).area() || !(out & keep_off).empty()) continue;
        if ((Region(cut) - Region(l.box)).empty()) continue;  // where the pin already is
        const Coord d = std::abs(tmpl::track_x(kx) - cx) + std::abs(tmpl::track_y(ky) - cy);
        if (d > best_d) best_d = d, best = cut;
      }
    if (best_d < 0) continue;
    const Region added = Region(best) - piece;
    if (!added.empty()) c.add(Layer::Li1Drawing, added);
    const std::string from = um(l.box.x0) + "," + um(l.box.y0) + ".." + um(l.box.x1) + "," + um(l.box.y1);
    l.box = best;
    char extra[96] = "";
    if (!added.empty()) std::snprintf(extra, sizeof extra, " (%lld nm2 of li1 added under it)", (long long)added.area());
    return std::string("pin ") + pin + " moved along its li1 from " + from + " to the track crossing " +
           um((best.x0 + best.x1) / 2) + "," + um((best.y0 + best.y1) / 2) + " um" + extra;
  }
  throw Error("cell " + c.name() + ": layer li1.drawing: no input pin's li1 holds a second track crossing");
}

}  // namespace wcl::damage
