// Candidate for lab 1 (issue 12 part 3): WCS-QuAL NOT/BUF with the latch pfets P1/P2 in an
// nwell island of their own, tied to the power-clock PC by an n-tap inside the cell, and no
// connection of that island to VPB. 11 sites (the reference of the time: 9; today's: 8). A
// measured study (README.md here), not a reference: graded against wcl__wcs_buf_1_pcbody.cdl.
//
// Why the plan differs from the reference (all numbers nm, from Magic's sky130A deck):
//  - nwell.2a: 1270 between nwells that do not touch (Magic does not know potentials).
//  - The flipped row above shares our top edge and its VPB nwell starts there (y = 3330), so
//    the island must end at or below 3330 - 1270 = 2060: the template's p band (2270..2690)
//    is out of reach; the p strip moves down to 1175..1595 (island 995..1835).
//  - diff/tap.9: n diffusion 340 from any nwell: island bottom >= 655 + 340 = 995.
//  - diff/tap.8/.10: nwell encloses p diffusion and the n-tap by 180.
//  - Left/right neighbours' nwell reaches 190 into this cell for y >= 1480: island x0 >= 190 +
//    1270 = 1460 (and mirrored): with a 2250-wide island that needs 5170 -> 11 sites.
//  - licon.14 + psdm.5a: poly contacts 235 from p diffusion: the latch gates are contacted above
//    the island (rows D 1990, E 2370); only one li1 row (a, 930) runs between the strips under
//    the island, so input A crosses on row a and A_B crosses in met1 above the island.
//  - The n-tap butts both p diffusions at the centre (diff/tap.4: 290 butting length; the nsdm
//    beyond a butting edge 400 wide, diff/tap.5) so it shares the PC li1 bar with the sources.
// Layout, left half (right half mirrored, OUT_B for OUT):
//   n: PC c0 | N3 A g0 | OUT c1 | N5 A_B g1 | GND c2 | N1 OUT_B g2 | OUT c3
//   p (island):                    OUT | P1 OUT_B g2 | PC  [n-tap PC]  PC | P2 OUT | OUT_B
#include "cells/common/adiabatic.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

using namespace wcl;

namespace {
constexpr Coord kHalf = 85, kSide = 115, kEnd = 145;  // licon/mcon half, met1 half-widths
constexpr Coord kP0 = 1175, kP1 = 1595;                // p strip (W = 420)
constexpr Coord kIsl0 = 995, kIsl1 = 1835;             // island nwell (nwell.1: 840 tall)
constexpr Coord kPY = (kP0 + kP1) / 2;                 // p licon centre 1385
constexpr Coord kYa = 930, kYb = 1270, kYd = 1990, kYe = 2370;
constexpr Coord kTrack7 = tmpl::track_y(tmpl::kPowerClockTrack);  // 2775
constexpr Coord kNLevel0 = 380;
// Which of rows D/E carries each rail's cross-coupling (OUT to the N2/P2 gate pad, OUT_B to the
// N1/P1 one). Row E runs 175 nm under A_B's met1 lane; WCL_SWAP_ROWS puts OUT_B there.
#ifdef WCL_SWAP_ROWS
constexpr Coord kYout = 1990, kYoutb = 2370;
#else
constexpr Coord kYout = 2370, kYoutb = 1990;
#endif                        // n-level met1 bottom (mcon 410 - 30)

Box sq(Coord x, Coord y) { return Box::from_center(x, y, rule::kLiconSize, rule::kLiconSize); }
void mcon(Cell& c, Coord x, Coord y) { c.add(Layer::MconDrawing, sq(x, y)); }
// met1 wire between two mcon centres (one of x or y equal), enclosing both (30 side, 60 end).
void m1(Cell& c, Coord x0, Coord y0, Coord x1, Coord y1) {
  if (x0 == x1) c.add(Layer::Met1Drawing, Box{x0 - kSide, std::min(y0, y1) - kEnd, x0 + kSide, std::max(y0, y1) + kEnd});
  else c.add(Layer::Met1Drawing, Box{std::min(x0, x1) - kEnd, y0 - kSide, std::max(x0, x1) + kEnd, y0 + kSide});
}
// p diffusion contact at x on the lowered strip; li1 reaching 80 up and down (licon.5/li.5).
Box p_contact(Cell& c, Coord x) {
  c.add(Layer::Licon1Drawing, sq(x, kPY));
  const Box li{x - kHalf, kPY - kHalf - rule::kLiEncLiconEnd, x + kHalf, kPY + kHalf + rule::kLiEncLiconEnd};
  c.add(Layer::Li1Drawing, li);
  return li;
}
}  // namespace

void draw_candidate(Cell& c) {
  using namespace draw;
  using namespace adiabatic;
  const int sites = 11;
  frame(c, sites);
  const Coord W = c.boundary().width(), mid = W / 2, H = tmpl::kRowHeight;
  // Wells: no VPB nwell over the cell except the template's 190 nm edge strips (they lie inside
  // the neighbours' own overhang, carry the VPB pin and merge with the neighbours' wells).
  const Coord ov = tmpl::kNwellOverhang;
  c.replace(Layer::NwellDrawing, Region(Box{-ov, tmpl::kNwellBottom, ov, H}));
  const Box vpb_left{-ov, tmpl::kNwellBottom, ov, H};
  c.add(Layer::NwellDrawing, Box{W - ov, tmpl::kNwellBottom, W + ov, H});

  // Chains (left; right = mirror): the latch gate g2 innermost, one extra 145 nm before it so
  // the row-b pad on g1 stays 235 from the p strip.
  const Coord g2 = mid - 600, c3 = mid - 340, c2 = g2 - 260, g1 = g2 - 665, c1 = g1 - 260, g0 = c1 - 260, c0 = g0 - 260;
  const Coord pout = g2 - 220, ppc = g2 + 220;           // P1 drain (OUT) and source (PC) licons
  const Coord pdx0 = pout - kHalf - rule::kDiffEncLicon;  // p strip left end
  const Coord pdx1 = g2 + rule::kFetMinL / 2 + 300;      // butts the n-tap here (poly.6: 300 from the gate)
  auto mx = [&](Coord x) { return W - x; };

  // Implants: template bands, except psdm over the p strips and nsdm over the tap.
  const Box tapN{pdx1, kP0 - 125, mx(pdx1), kP1 + 125};
  const Box psL{pdx0 - 125, kP0 - 125, pdx1, kP1 + 125}, psR{mx(pdx1), psL.y0, mx(pdx0 - 125), psL.y1};
  Region ps = c.shapes(Layer::PsdmDrawing) - Region(tapN);
  ps.add(psL);
  ps.add(psR);
  Region ns = c.shapes(Layer::NsdmDrawing) - Region(psL) - Region(psR);
  ns.add(tapN);
  c.replace(Layer::PsdmDrawing, ps);
  c.replace(Layer::NsdmDrawing, ns);

  // Island nwell, p strips, tap.
  c.add(Layer::NwellDrawing, Box{pdx0 - 180, kIsl0, mx(pdx0 - 180), kIsl1});
  c.add(Layer::DiffDrawing, Box{pdx0, kP0, pdx1, kP1});
  c.add(Layer::DiffDrawing, Box{mx(pdx1), kP0, mx(pdx0), kP1});
  c.add(Layer::TapDrawing, Box{pdx1, kP0, mx(pdx1), kP1});
  contact_column(c, Layer::TapDrawing, mid, kPY - kHalf, kPY + kHalf, 0);

  for (int side = 0; side < 2; ++side) {
    auto X = [&](Coord x) { return side ? mx(x) : x; };
    diffusion(c, Fet::N, std::min(X(c0), X(c3)) - kDiffPastContact, std::max(X(c0), X(c3)) + kDiffPastContact, kNdiff0, kNdiff1);
    n_stripe(c, X(g0), side ? kYb : kYa);          // N3 (A, row a) left, N4 (A_B, row b) right
    n_stripe(c, X(g1), side ? kYa : kYb);          // N5 (A_B, row b) left, N6 (A, row a) right
    c.add(Layer::PolyDrawing, Box{X(g2) - 75, kNdiff0 - rule::kPolyEndcap, X(g2) + 75, side ? kYout : kYoutb});  // latch
    strap_to_rail(c, n_contact(c, X(c2)), false);    // GND
    n_contact(c, X(c0));
    n_contact(c, X(c3));
    n_mcon(c, X(c0));
    n_mcon(c, X(c3));
    n_mcon(c, X(c1));
    n_level_met1(c, std::min(X(c1), X(c3)), std::max(X(c1), X(c3)));
    n_level_met1(c, X(c0), X(c0));  // the PC column's landing, 60 past its mcon sideways (m1.5)
    p_contact(c, X(pout));
    p_contact(c, X(ppc));
    mcon(c, X(pout), kPY);
    // npc over both input pads of this side.
    const Coord e = kHalf + rule::kPolyEncLicon + rule::kNpcEncLicon;
    c.add(Layer::NpcDrawing, Box{std::min(X(g0), X(g1)) - e, kYa - kHalf - rule::kNpcEncLicon,
                                 std::max(X(g0), X(g1)) + e, kYb + kHalf + rule::kNpcEncLicon});
    // PC: met1 column from the n contact at c0 up to the track-7 strip.
    mcon(c, X(c0), kTrack7);
    c.add(Layer::Met1Drawing, Box{X(c0) - kSide, kNLevel0, X(c0) + kSide, kTrack7 + kEnd});
  }
  // Output pins: the c1 stubs widened to hold an mcon on track 1 (x tracks 2 and 8).
  const Box out_pin = n_contact(c, c1, tmpl::track_x(2) - c1);
  const Box outb_pin = n_contact(c, mx(c1), tmpl::track_x(sites - 3) - mx(c1));

  // PC: li1 bar over both p sources and the tap, li1 riser at the centre up to row E; from the
  // riser li1 runs out on row E to the left PC column and on row D to the right one (each under
  // its own rail's met1 cross-coupling, so PC couples to OUT and OUT_B alike). The pin is a li1
  // stub on track 7 at the left column (its twin on the right keeps the halves alike); nothing
  // of PC lies under A_B's met1 lane.
  c.add(Layer::Li1Drawing, Box{ppc - kHalf, kPY - kHalf - 80, mx(ppc) + kHalf, kPY + kHalf + 80});
  c.add(Layer::Li1Drawing, Box{mid - kHalf, kPY - kHalf - 80, mid + kHalf, kYe + kHalf});
  li_run(c, c0 - kHalf, mid + kHalf, kYout);
  li_run(c, mid - kHalf, mx(c0) + kHalf, kYoutb);
  mcon(c, c0, kYout);
  mcon(c, mx(c0), kYoutb);
  const Box pc{c0 - kHalf, kTrack7 - kHalf, tmpl::track_x(1) + kHalf + 45, kTrack7 + kHalf};  // li.6 area
  c.add(Layer::Li1Drawing, pc);
  c.add(Layer::Li1Drawing, Box{mx(pc.x1), pc.y0, mx(pc.x0), pc.y1});

  // Cross-couplings above the island: OUT_B (right) to the N1/P1 gate pad on row D, OUT (left)
  // to the N2/P2 gate pad on row E; each reaches its pad's li1 by an mcon 200 nm from the centre.
  const Box gl = pad(c, g2, kYoutb), gr = pad(c, mx(g2), kYout);
  li_run(c, gl.x0, mid - 315, kYoutb);
  li_run(c, mid + 315, gr.x1, kYout);
  mcon(c, mid - 400, kYoutb);
  mcon(c, mid + 400, kYout);
  // OUT_B column: n level -> p drain -> row D, then left; OUT column: to row E, then right.
  c.add(Layer::Met1Drawing, Box{mx(pout) - kSide, kNLevel0, mx(pout) + kSide, kYoutb + kSide});
  m1(c, mx(pout), kYoutb, mid - 400, kYoutb);
  c.add(Layer::Met1Drawing, Box{pout - kSide, kNLevel0, pout + kSide, kYout + kSide});
  m1(c, pout, kYout, mid + 400, kYout);

  // Inputs. A: pads on g0 (left) and mx(g1) (right), both on row a, one li1 run under the island.
  const Box a_l = pad(c, g0, kYa), a_r = pad(c, mx(g1), kYa);
  li_run(c, a_l.x0, a_r.x1, kYa);
  // A_B: pads on g1 (left) and mx(g0) (right) on row b; the right pad's li1 runs in to mx(g1)
  // so the two met1 risers are mirror images; joined in met1 over the island (track 7 height).
  const Box ab_l = pad(c, g1, kYb), ab_r = pad(c, mx(g0), kYb);
  li_run(c, mx(g1) - kHalf, ab_r.x1, kYb);
  mcon(c, g1, kYb);
  mcon(c, mx(g1), kYb);
  m1(c, g1, kYb, g1, kTrack7);
  m1(c, g1, kTrack7, mx(g1), kTrack7);
  m1(c, mx(g1), kTrack7, mx(g1), kYb);

  li_pin(c, "A", input_pin(c, Box{a_l.x0, kYa - kHalf, a_r.x1, kYa + kHalf}, tmpl::track_x(sites / 2), tmpl::track_y(2)),
         PinDir::Input);
  li_pin(c, "A_B", input_pin(c, ab_l, tmpl::track_x(2), tmpl::track_y(3)), PinDir::Input);
  li_pin(c, "OUT", out_pin, PinDir::Output);
  li_pin(c, "OUT_B", outb_pin, PinDir::Output);
  li_pin(c, "PC", pc, PinDir::Input, PinUse::Clock);
  c.add_pin("VPB", Layer::NwellDrawing, vpb_left, PinDir::Inout, PinUse::Power);
  const Region ndiff = c.shapes(Layer::DiffDrawing) & c.shapes(Layer::NsdmDrawing);
  c.add_pin("VNB", Layer::PwellLabel, ndiff.boxes().front(), PinDir::Inout, PinUse::Ground);
}
