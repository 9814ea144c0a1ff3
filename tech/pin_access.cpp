#include "tech/pin_access.hpp"

#include <algorithm>
#include <cmath>

#include "core/connect.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::tmpl {
namespace {

// Euclidean spacing between two boxes (0 when they touch or overlap).
double spacing(const Box& a, const Box& b) {
  const double dx = std::max<Coord>({b.x0 - a.x1, a.x0 - b.x1, 0});
  const double dy = std::max<Coord>({b.y0 - a.y1, a.y0 - b.y1, 0});
  return std::hypot(dx, dy);
}

}  // namespace

std::vector<Point> pin_access_points(const PinLayers& c, const Box& label, Coord only_track_y) {
  const NetShapes net = net_through_mcon(c.li1, c.mcon, c.met1, {pieces_under(c.li1, Region(label)), {}});
  const std::vector<Box> others = (c.met1 - net.met1).boxes();
  const Box reach = (net.li1 | net.met1).bbox();
  std::vector<Point> out;
  if (net.li1.empty()) return out;
  for (int kx = 0; track_x(kx) <= reach.x1; ++kx)
    for (int ky = 0; ky < kTracksPerRow; ++ky) {
      const Point p{track_x(kx), track_y(ky)};
      if (only_track_y >= 0 && p.y != only_track_y) continue;
      // The kit's via from li1 (mcon in the pin's li1) or, onto an output's own met1 column, via1;
      // either way its met1 pad, turned whichever way fits, must clear every other net's met1.
      const auto lands = [&](const Region& own, Coord cut, Coord enc, Coord enc_end) {
        const Coord h = cut / 2;
        if (!(Region(Box::from_center(p.x, p.y, cut, cut)) - own).empty()) return false;
        for (const Box& pad : {Box{p.x - h - enc_end, p.y - h - enc, p.x + h + enc_end, p.y + h + enc},
                               Box{p.x - h - enc, p.y - h - enc_end, p.x + h + enc, p.y + h + enc_end}})
          if (std::all_of(others.begin(), others.end(),
                          [&](const Box& o) { return spacing(pad, o) >= rule::kMet1Space; }))
            return true;
        return false;
      };
      if (lands(net.li1, rule::kMconSize, rule::kMet1EncMcon, rule::kMet1EncMconEnd) ||
          lands(net.met1, rule::kVia1Size, rule::kMet1EncVia1, rule::kMet1EncVia1End))
        out.push_back(p);
    }
  return out;
}

bool takes_via_anywhere(const PinLayers& c, const Box& label) {
  const NetShapes net = net_through_mcon(c.li1, c.mcon, c.met1, {pieces_under(c.li1, Region(label)), {}});
  // Where an mcon's centre may go with the whole cut on the pin's li1 (1 nm short of the cut's
  // half, so a minimum-width li1 keeps its centre line as a sliver of area).
  const Region centres = net.li1.sized(-(rule::kMconSize / 2 - 1));
  const std::vector<Box> others = (c.met1 - net.met1).boxes();
  const Coord side = rule::kMconSize / 2 + rule::kMet1EncMcon, end = rule::kMconSize / 2 + rule::kMet1EncMconEnd;
  for (const auto& [hx, hy] : {std::pair{end, side}, std::pair{side, end}}) {
    // A pad of half sizes hx, hy centred outside each other-net box grown by spacing + half size.
    Region blocked;
    const Coord gx = rule::kMet1Space + hx - 1, gy = rule::kMet1Space + hy - 1;
    for (const Box& o : others) blocked.add(Box{o.x0 - gx, o.y0 - gy, o.x1 + gx, o.y1 + gy});
    if ((centres - blocked).area() > 0) return true;
  }
  return false;
}

}  // namespace wcl::tmpl
