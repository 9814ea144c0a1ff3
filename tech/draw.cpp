#include "draw.hpp"

#include "core/error.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::draw {
namespace {

Error cell_error(const Cell& c, Layer l, const std::string& what) {
  return Error("cell " + c.name() + ": layer " + layer_info(l).name + ": " + what);
}

}  // namespace

Coord cell_width(const Cell& c) { return c.boundary().width(); }

void frame(Cell& c, int sites, Implants imp) {
  if (sites < 1) throw cell_error(c, Layer::PrBoundary, "width of " + std::to_string(sites) + " sites");
  const Coord w = sites * tmpl::kSiteWidth, h = tmpl::kRowHeight;
  c.set_boundary({0, 0, w, h});
  c.add(Layer::AreaidSc, Box{0, 0, w, h});
  c.add(Layer::NwellDrawing, Box{-tmpl::kNwellOverhang, tmpl::kNwellBottom, w + tmpl::kNwellOverhang, h});
  if (imp == Implants::Logic) {
    c.add(Layer::NsdmDrawing, Box{0, 0, w, tmpl::kImplantSplit});
    c.add(Layer::PsdmDrawing, Box{0, tmpl::kImplantSplit, w, h});
  } else {
    c.add(Layer::PsdmDrawing, Box{0, 0, w, tmpl::kTapPsdmTop});
    c.add(Layer::NsdmDrawing, Box{0, tmpl::kTapPsdmTop, w, h});
  }
  for (Coord y : {Coord(0), h}) {
    c.add(Layer::Met1Drawing, Box{0, y - tmpl::kRailWidth / 2, w, y + tmpl::kRailWidth / 2});
    c.add(Layer::Li1Drawing, Box{0, y - tmpl::kLiRailWidth / 2, w, y + tmpl::kLiRailWidth / 2});
    for (int k = 0; k < sites; ++k)
      c.add(Layer::MconDrawing, Box::from_center(tmpl::track_x(k), y, rule::kMconSize, rule::kMconSize));
  }
  c.add_pin("VGND", Layer::Met1Drawing, Box{0, -tmpl::kRailWidth / 2, w, tmpl::kRailWidth / 2},
            PinDir::Inout, PinUse::Ground);
  c.add_pin("VPWR", Layer::Met1Drawing, Box{0, h - tmpl::kRailWidth / 2, w, h + tmpl::kRailWidth / 2},
            PinDir::Inout, PinUse::Power);
}

void diffusion(Cell& c, Fet f, Coord x0, Coord x1, Coord y0, Coord y1) {
  const Coord min_w = f == Fet::N ? rule::kNfetMinW : rule::kPfetMinW;
  if (y1 - y0 < min_w)
    throw cell_error(c, Layer::DiffDrawing, std::string(f == Fet::N ? "nfet" : "pfet") +
                                                " width " + std::to_string(y1 - y0) +
                                                " nm below the minimum " + std::to_string(min_w) + " nm");
  const Coord lo = f == Fet::N ? tmpl::kNdiffMin : tmpl::kPdiffMin;
  const Coord hi = f == Fet::N ? tmpl::kNdiffMax : tmpl::kPdiffMax;
  if (y0 < lo || y1 > hi)
    throw cell_error(c, Layer::DiffDrawing, "strip y " + um(y0) + ".." + um(y1) +
                                                " um leaves the template's band " + um(lo) + ".." + um(hi));
  if (x0 < tmpl::kDiffEdgeMargin || x1 > cell_width(c) - tmpl::kDiffEdgeMargin)
    throw cell_error(c, Layer::DiffDrawing, "strip x " + um(x0) + ".." + um(x1) +
                                                " um is closer than " + um(tmpl::kDiffEdgeMargin) +
                                                " um to a cell edge");
  c.add(Layer::DiffDrawing, Box{x0, y0, x1, y1});
}

void gate(Cell& c, Coord x0, Coord x1, Coord y0, Coord y1) {
  if (x1 - x0 < rule::kFetMinL)
    throw cell_error(c, Layer::PolyDrawing, "gate length " + std::to_string(x1 - x0) +
                                                " nm below the minimum " + std::to_string(rule::kFetMinL) + " nm");
  c.add(Layer::PolyDrawing, Box{x0, y0 - rule::kPolyEndcap, x1, y1 + rule::kPolyEndcap});
}

Box contact_column(Cell& c, Layer on, Coord x, Coord y0, Coord y1, Coord side_enc) {
  const Coord pitch = rule::kLiconSize + rule::kLiconSpace;
  const int n = int((y1 - y0 - rule::kLiconSize) / pitch) + 1;
  if (y1 - y0 < rule::kLiconSize)
    throw cell_error(c, Layer::Licon1Drawing, "no room for a contact in y " + um(y0) + ".." + um(y1));
  // Centre the stack in the range, snapped to the 5 nm grid.
  const Coord used = (n - 1) * pitch + rule::kLiconSize;
  const Coord first = y0 + ((y1 - y0 - used) / 2) / kMfgGrid * kMfgGrid;
  for (int i = 0; i < n; ++i) {
    Box b = Box::from_center(x, first + i * pitch + rule::kLiconSize / 2, rule::kLiconSize, rule::kLiconSize);
    const Box need{b.x0 - side_enc, b.y0, b.x1 + side_enc, b.y1};
    if (!(Region(need) - c.shapes(on)).empty())
      throw cell_error(c, on, "contact at " + um(x) + "," + um(b.y0) + " um not enclosed by " +
                                  std::to_string(side_enc) + " nm");
    c.add(Layer::Licon1Drawing, b);
  }
  Box li{x - rule::kLiWidth / 2, first - rule::kLiEncLiconEnd, x - rule::kLiWidth / 2 + rule::kLiWidth,
         first + (n - 1) * pitch + rule::kLiconSize + rule::kLiEncLiconEnd};
  c.add(Layer::Li1Drawing, li);
  return li;
}

Box poly_contact(Cell& c, Coord x, Coord y, LiReach reach, PolyReach poly) {
  const Box cut = Box::from_center(x, y, rule::kLiconSize, rule::kLiconSize);
  c.add(Layer::Licon1Drawing, cut);
  const bool v = poly == PolyReach::Vertical;
  const Coord ex = v ? rule::kPolyEncLicon : rule::kPolyEncLiconEnd, ey = v ? rule::kPolyEncLiconEnd : rule::kPolyEncLicon;
  c.add(Layer::PolyDrawing, Box{cut.x0 - ex, cut.y0 - ey, cut.x1 + ex, cut.y1 + ey});
  c.add(Layer::NpcDrawing, cut.grown(rule::kNpcEncLicon));
  const Coord e = rule::kLiEncLiconEnd;
  Box li = reach == LiReach::Horizontal ? Box{cut.x0 - e, cut.y0, cut.x1 + e, cut.y1}
                                        : Box{cut.x0, cut.y0 - e, cut.x1, cut.y1 + e};
  c.add(Layer::Li1Drawing, li);
  return li;
}

void merge_npc(Cell& c) {
  const Box b = c.shapes(Layer::NpcDrawing).bbox();
  if (!b.empty()) c.add(Layer::NpcDrawing, b);
}

void strap_to_rail(Cell& c, const Box& li, bool to_vpwr) {
  if (to_vpwr)
    c.add(Layer::Li1Drawing, Box{li.x0, li.y0, li.x1, tmpl::kRowHeight});
  else
    c.add(Layer::Li1Drawing, Box{li.x0, 0, li.x1, li.y1});
}

void li_pin(Cell& c, const std::string& name, const Box& li, PinDir d, PinUse u) {
  if (!(Region(li) - c.shapes(Layer::Li1Drawing)).empty())
    throw cell_error(c, Layer::Li1Pin, "pin " + name + " box is not all li1");
  bool on_track = false;
  for (int kx = 0; tmpl::track_x(kx) < li.x1; ++kx)
    for (int ky = 0; ky < tmpl::kTracksPerRow; ++ky) {
      Box m = Box::from_center(tmpl::track_x(kx), tmpl::track_y(ky), rule::kMconSize, rule::kMconSize);
      on_track = on_track || li.contains(m);
    }
  if (!on_track)
    throw cell_error(c, Layer::Li1Pin, "pin " + name + " at " + um(li.x0) + "," + um(li.y0) +
                                           " um holds no mcon-sized square on a track intersection");
  c.add_pin(name, Layer::Li1Drawing, li, d, u);
}

void body_pins(Cell& c) {
  const Region ndiff = c.shapes(Layer::DiffDrawing) & c.shapes(Layer::NsdmDrawing);
  const Region nwell = c.shapes(Layer::NwellDrawing);
  if (ndiff.empty() || nwell.empty())
    throw cell_error(c, Layer::PwellLabel, "body pins need n diffusion and an nwell");
  c.add_pin("VPB", Layer::NwellDrawing, nwell.boxes().front(), PinDir::Inout, PinUse::Power);
  c.add_pin("VNB", Layer::PwellLabel, ndiff.boxes().front(), PinDir::Inout, PinUse::Ground);
}

}  // namespace wcl::draw
