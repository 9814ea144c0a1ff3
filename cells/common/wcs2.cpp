#include "cells/common/wcs2.hpp"

#include <algorithm>

#include "cells/common/adiabatic.hpp"
#include "core/error.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::wcs2 {
namespace {

using namespace adiabatic;
using draw::Fet;

constexpr Coord kHalf = rule::kLiconSize / 2;
constexpr Coord kPadReach = kHalf + rule::kLiEncLiconEnd;  // a poly pad's li1 left and right of its gate
constexpr Coord kRowPitch = kRowB - kRowA;                  // li1 width + space
constexpr Coord kMet1Space = 140;                           // m1.2
constexpr Coord kMet1Side = 30;                             // m1.4: mcon inside met1 on the long sides

// Rows bottom to top. The own rail lies lowest so its drain columns stay short, the joins keep
// both rails a row away from every input run, and the B/B_B pair (four pads a half) goes on top,
// where its stripes are longest but only inputs and the VPWR rail are its neighbours.
constexpr Coord kRowOwn = kRowA, kRowOther = kRowB, kRowJoin = kRowC;
constexpr Coord kRowP0 = kRowD, kRowP1 = kRowD + kRowPitch;               // g1/g2
constexpr Coord kRowQ0 = kRowP1 + kRowPitch, kRowQ1 = kRowQ0 + kRowPitch;  // B/B_B
static_assert(kRowQ1 + kHalf + rule::kLiSpace <= tmpl::kRowHeight - tmpl::kLiRailWidth / 2,
              "top row too close to the VPWR rail's li1");

// The power-clock's met1 line above every row: as high as the VPWR rail allows, which leaves it
// 160 nm above the latch columns (p contact mcon + 60 nm end).
constexpr Coord kPcLineTop = tmpl::kRowHeight - tmpl::kRailWidth / 2 - kMet1Space;
constexpr Coord kPcMconY = kPcLineTop - kMet1Side - kHalf;
constexpr Coord kPcLineBot = kPcMconY - kHalf - kMet1Side;

// Input pins: the lower row of each pair reaches down to a track at a column where the row
// under it has not started yet (pairs swap at the centre, so each half pins the other member).
constexpr int kPinQTrackX = 3, kPinQTrackY = 6;  // B/B_B pair, under its lower row
constexpr int kPinPTrackX = 5, kPinPTrackY = 5;  // g1/g2 pair, over its lower row
// The poly hop of the B/B_B swap sits this far from the centre: its pad's li1 (reaching 165 nm)
// must stay one li1 space from the other net's jog there.
constexpr Coord kPolyHop = kHalf + rule::kLiSpace + kPadReach;
// Where the rows start (left half): rails at the latch, B/B_B at the first gate's pad, g1/g2's
// lower row at its pin, its upper row at g1's pad (both rows from there on both sides).
constexpr Coord kRailStart = col_x(kLatchOut) - kHalf;
constexpr Coord kQStart = gate_x(kD1) - kPadReach;
constexpr Coord kP0Start = tmpl::track_x(kPinPTrackX) - kHalf;
constexpr Coord kP1Start = gate_x(kN1b) - kPadReach;

// The n contact's mcon with met1 reaching 60 nm past it left and right (m1.5 wants 60 nm on
// both ends of one direction; a column above only gives it at the top).
void column_foot(Cell& c, Coord x) {
  n_mcon(c, x);
  n_level_met1(c, x, x);
}

struct Half {
  Cell& c;
  bool right;
  Coord w;
  Coord x(Coord v) const { return right ? w - v : v; }
  // A box given in left-half coordinates.
  Box box(Coord x0, Coord y0, Coord x1, Coord y1) const {
    return Box{std::min(x(x0), x(x1)), y0, std::max(x(x0), x(x1)), y1};
  }
};

void diffusion_between(const Half& h, Fet f, int c0, int c1, Coord y0, Coord y1) {
  const Box b = h.box(col_x(c0) - kDiffPastContact, y0, col_x(c1) + kDiffPastContact, y1);
  draw::diffusion(h.c, f, b.x0, b.x1, y0, y1);
}

// met1 from the n contact's mcon up to an mcon on a li1 row.
void rise_to(const Half& h, int col, Coord row) {
  column_foot(h.c, h.x(col_x(col)));
  riser_met1(h.c, h.x(col_x(col)), row);
}

// A pair swapping rows at the centre with a poly hop (mcons and met1 there would couple the
// hopping input to the power-clock line above and to the rails' hop below). X runs on row_x
// left of the centre and on the other row right of it, hopping under Y in poly along row_run;
// Y jogs in li1 at the centre. x_left/x_right are where both rows start.
void swap_rows_poly(Cell& c, Coord mid, Coord row_x, Coord row_y, Coord row_run, Coord x_left, Coord x_right) {
  const Coord xl = mid - kPolyHop, xr = mid + kPolyHop;
  li_run(c, x_left, xl, row_x);
  li_run(c, xr, x_right, row_y);
  li_run(c, x_left, mid + kHalf, row_y);
  li_jog(c, mid, row_x, row_y);
  li_run(c, mid - kHalf, x_right, row_x);
  pad(c, xl, row_x);
  pad(c, xr, row_y);
  // An L of minimum-width poly: a pad-wide vertical at the end not on row_run (no notch under
  // the pad), and the run along row_run.
  const Coord g = rule::kFetMinL / 2, pad_half = kHalf + rule::kPolyEncLicon;
  const Coord xv = row_run == row_x ? xr : xl, yv = row_run == row_x ? row_y : row_x;
  c.add(Layer::PolyDrawing, Box{xl, row_run - g, xr, row_run + g});
  c.add(Layer::PolyDrawing, Box{xv - pad_half, std::min(yv, row_run - g), xv + pad_half, std::max(yv, row_run + g)});
}

void check_gates(const Cell& c, const Gates& t) {
  const bool ok = (t.g1 == "A" && t.g2 == "A_B") || (t.g1 == "A_B" && t.g2 == "A");
  if (!ok)
    throw Error("cell " + c.name() + ": layer poly.drawing: gates g1 '" + t.g1 + "' and g2 '" + t.g2 +
                "' must be A and A_B in some order");
  auto in_range = [&](Coord v, Coord max, const char* what) {
    if (v < 0 || v > max)
      throw Error("cell " + c.name() + ": layer li1.drawing: balance trim " + what + " " + um(v) +
                  " um outside 0.." + um(max) + " um");
  };
  for (int s : {0, 1}) {
    in_range(t.trim.p0_reach[s], kMaxP0Reach, "p0_reach");
    in_range(t.trim.outer_cut[s], kMaxCut, "outer_cut");
    in_range(t.trim.inner_cut[s], kMaxCut, "inner_cut");
    in_range(t.trim.q1_reach[s], kMaxQ1Reach, "q1_reach");
  }
  in_range(t.trim.out_reach, kMaxOutReach, "out_reach");
}

// Devices, contacts, gates and the half's own wiring; row runs toward the centre are drawn by
// the centre swaps.
void draw_half(const Half& h, const Gates& t) {
  Cell& c = h.c;
  const std::string own = h.right ? "OUT_B" : "OUT";
  // Row of each input net in this half: the pairs swap at the centre.
  const std::string p0 = h.right ? t.g2 : t.g1, p1 = h.right ? t.g1 : t.g2;
  const std::string q0 = h.right ? "B_B" : "B", q1 = h.right ? "B" : "B_B";
  auto row_of = [&](const std::string& net) {
    if (net == p0) return kRowP0;
    if (net == p1) return kRowP1;
    return net == q0 ? kRowQ0 : kRowQ1;
  };

  diffusion_between(h, Fet::N, kLatchSrc, kLatchOut, kNdiff0, kNdiff1);
  diffusion_between(h, Fet::P, kLatchSrc, kLatchOut, kPdiff0, kPdiff1);
  diffusion_between(h, Fet::N, kD1, kD2, kNdiff0, kNdiff1);
  diffusion_between(h, Fet::N, kN1b, kN2a, kNdiff0, kNdiff1);
  diffusion_between(h, Fet::N, kD3, kD4, kNdiff0, kNdiff1);

  // Latch: N1 and P1 (N2 and P2 on the right) share a gate, the other rail, padded on its row.
  full_stripe(c, h.x(gate_x(kLatchSrc)));
  pad(c, h.x(gate_x(kLatchSrc)), kRowOther);
  draw::strap_to_rail(c, n_contact(c, h.x(col_x(kLatchSrc))), false);
  const Coord out_x = h.x(col_x(kLatchOut));
  const Coord out_pin_x = h.x(tmpl::track_x(1));
  const Box out_pin = n_contact(c, out_x, out_pin_x - out_x);
  column_foot(c, out_x);
  p_contact(c, out_x, true);
  column_met1(c, out_x);
  c.add(Layer::MconDrawing, Box::from_center(out_x, kRowOwn, rule::kMconSize, rule::kMconSize));
  draw::li_pin(c, own, out_pin, PinDir::Output);

  // Power-clock at the latch pfet's source: li1 up to track 7 and along it both ways, out to the
  // first track column (the pin: a via lands there clear of the latch column, whose top keeps
  // the next column out) and in to an mcon onto the met1 line.
  const Coord src_x = h.x(col_x(kLatchSrc)), pc_x = h.x(tmpl::track_x(1));
  const Box src = p_contact(c, src_x, false);
  const Coord t7 = tmpl::track_y(tmpl::kPowerClockTrack);
  c.add(Layer::Li1Drawing, Box{src_x - kHalf, src.y0, src_x + kHalf, t7 + kHalf});
  const Box pc_pin = h.box(tmpl::track_x(0) - kHalf, t7 - kHalf, tmpl::track_x(1) + kHalf, t7 + kHalf);
  c.add(Layer::Li1Drawing, pc_pin);
  c.add(Layer::Li1Drawing, Box{pc_x - kHalf, t7 - kHalf, pc_x + kHalf, kPcMconY + kHalf});
  c.add(Layer::MconDrawing, Box::from_center(pc_x, kPcMconY, rule::kMconSize, rule::kMconSize));
  if (!h.right) draw::li_pin(c, "PC", pc_pin, PinDir::Input, PinUse::Clock);

  Box stub[kCols];
  for (int col = kD1; col < kCols; ++col) stub[col] = n_contact(c, h.x(col_x(col)));

  // Drains to their rail. The right half holds the ground network laid out as the left one
  // turned about the PC column (d1<->d4, d2<->d3, B<->B_B, g1<->g2, n1<->n2), so the stripe next
  // to the latch is B on the left and B_B on the right. Its drains are the complements of the
  // left ones: a drain goes to the own rail (OUT_B) exactly when its left twin goes to OUT, so
  // both rails get the same number of short and tall columns.
  const int d_cols[4] = {kD1, kD2, kD3, kD4};
  const bool d_out_left[4] = {t.out[0][1], t.out[0][0], t.out[1][1], t.out[1][0]};
  for (int i = 0; i < 4; ++i) rise_to(h, d_cols[i], d_out_left[h.right ? 3 - i : i] ? kRowOwn : kRowOther);
  // n1 and n2 (m1, m2 on the right) have two contacts each, joined on their row. The joins fill
  // the row from the latch to the centre, mirror images of each other about the PC column, so
  // no rail row sees an input row past them and both nodes carry the same wiring.
  for (int col : {kN1a, kN1b, kN2a, kN2b}) rise_to(h, col, kRowJoin);
  const int side = h.right ? 1 : 0;
  const Coord mid = h.w / 2, n2_end = mid - rule::kLiSpace / 2 - t.trim.inner_cut[side];
  const Coord n1_start = 2 * col_x(kPc) - (mid - rule::kLiSpace / 2) + t.trim.outer_cut[side];
  const Coord gap = rule::kLiSpace / 2;
  li_run(c, h.x(n1_start), h.x(col_x(kPc) - gap), kRowJoin);
  li_run(c, h.x(col_x(kPc) + gap), h.x(n2_end), kRowJoin);
  // The network's source: PC on the left (met1 up to the power-clock line), ground on the right.
  const Coord s_x = h.x(col_x(kPc));
  if (h.right) {
    draw::strap_to_rail(c, stub[kPc], false);
  } else {
    column_foot(c, s_x);
    column_met1(c, s_x);
    c.add(Layer::Met1Drawing, Box{s_x - kHalf - kMet1Side, kPdiff0, s_x + kHalf + kMet1Side, kPcLineTop});
  }

  // Evaluation gates, each padded on its net's row (the right half turned, as for the drains).
  const std::string b = h.right ? "B_B" : "B", bb = h.right ? "B" : "B_B";
  const std::string g1 = h.right ? t.g2 : t.g1, g2 = h.right ? t.g1 : t.g2;
  const std::pair<int, std::string> gates[6] = {{kD1, b}, {kN1a, bb}, {kN1b, g1}, {kPc, g2}, {kD3, b}, {kN2b, bb}};
  for (const auto& [col, net] : gates) {
    const Coord gx = h.x(gate_x(col)), row = row_of(net);
    n_stripe(c, gx, row);
    pad(c, gx, row);
    // g1's and g2's stripes end at the same height whichever row holds their pad, so both see
    // the same power-clock column between them.
    if (row == kRowP0)
      c.add(Layer::PolyDrawing, Box{gx - rule::kFetMinL / 2, row, gx + rule::kFetMinL / 2,
                                    kRowP1 + kHalf + rule::kPolyEncLiconEnd});
  }

  // Rows from their outer ends to where the centre swaps take over.
  li_run(c, h.x(gate_x(kLatchSrc) - kPadReach), h.x(kRailStart), kRowOther);
  li_run(c, h.x(kP0Start - t.trim.p0_reach[side]), h.x(kP1Start), kRowP0);
  // Balance trims (wcs2.hpp, Trim): OUT's own row past its latch column, the B pair's upper row
  // toward the latch.
  if (!h.right && t.trim.out_reach > 0) li_run(c, kRailStart - t.trim.out_reach, kRailStart + kHalf, kRowOwn);
  if (t.trim.q1_reach[side] > 0) li_run(c, h.x(kQStart - t.trim.q1_reach[side]), h.x(kQStart + kHalf), kRowQ1);

  // Input pins: the lower row of each pair, reaching a track where nothing else is.
  const Coord qx = tmpl::track_x(kPinQTrackX), qy = tmpl::track_y(kPinQTrackY);
  const Box q_pin = h.box(qx - kHalf, qy - kHalf, qx + kHalf, kRowQ0 + kHalf);
  c.add(Layer::Li1Drawing, q_pin);
  draw::li_pin(c, q0, q_pin, PinDir::Input);
  const Coord px = tmpl::track_x(kPinPTrackX), py = tmpl::track_y(kPinPTrackY);
  const Box p_pin = h.box(px - kHalf, kRowP0 - kHalf, px + kHalf, py + kHalf);
  c.add(Layer::Li1Drawing, p_pin);
  draw::li_pin(c, p0, p_pin, PinDir::Input);
}

}  // namespace

void draw(Cell& c, const Gates& t) {
  check_gates(c, t);
  draw::frame(c, kSites);
  const Coord w = c.boundary().width(), mid = w / 2;
  if (mid - col_x(kD4) < kPolyHop + kPadReach + rule::kLiSpace)
    throw Error("cell " + c.name() + ": layer li1.drawing: centre " + um(mid - col_x(kD4)) +
                " um from the last contact leaves no room for the row swaps");
  for (bool right : {false, true}) draw_half(Half{c, right, w}, t);

  // Centre: every pair swaps rows once, so each member spends half its length on each row.
  // Rails: OUT (own row left, other row right) jogs in li1, OUT_B hops over it in met1.
  // The hop runs low (vertical first, then along the own row), away from the g1/g2 pair.
  swap_rows(c, mid, kRowOwn, kRowOther, kRailStart, w - kRailStart, /*OUT jogs*/ true, /*vertical first*/ true);
  // Inputs hop in poly: g1 under g2 along the pair's lower row, B under B_B along the top row.
  // Both hops use the same columns with their pads 350 nm apart on every side. (Of the
  // DRC-clean choices of who hops, this one gave both members of each pair the same coupling to
  // the power-clock line; a met1 hop here coupled its input to the PC line and the rails' hop.)
  swap_rows_poly(c, mid, kRowP0, kRowP1, kRowP0, kP1Start, w - kP1Start);
  swap_rows_poly(c, mid, kRowQ0, kRowQ1, kRowQ1, kQStart, w - kQStart);

  // Power-clock line joining both latch pfets' sources and the network's source column.
  const Coord pc_x = tmpl::track_x(1);
  c.add(Layer::Met1Drawing, Box{pc_x - kHalf - rule::kMet1EncMconEnd, kPcLineBot,
                                w - pc_x + kHalf + rule::kMet1EncMconEnd, kPcLineTop});

  // One npc over every poly contact of the input rows (npc.2 would otherwise need 270 nm).
  const Coord npc_x0 = gate_x(kD1) - kHalf - rule::kNpcEncLicon;
  c.add(Layer::NpcDrawing, Box{npc_x0, kRowP0 - kHalf - rule::kNpcEncLicon, w - npc_x0,
                               kRowQ1 + kHalf + rule::kNpcEncLicon});
  draw::body_pins(c);
}

}  // namespace wcl::wcs2
