#include "cells/common/pfal.hpp"

#include <algorithm>
#include <vector>

#include "cells/common/adiabatic.hpp"
#include "core/error.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::pfal {
namespace {

using namespace adiabatic;
using draw::Fet;

constexpr Coord kHalf = rule::kMconSize / 2;

// Pads above the li1 rows: A and B_B's pins on track 6, A_B's pad and pin on track 7. B_B's
// pad stays one poly space below A_B's run along track 7.
constexpr Coord kRowUpper = tmpl::track_y(6), kRowTop = tmpl::track_y(tmpl::kPowerClockTrack);
constexpr Coord kRowBB = kRowTop - 2 * (kHalf + rule::kPolyEncLicon) - rule::kPolySpace;

// The vertical li1 track nearest to x (pins hold an mcon at a track crossing).
Coord nearest_track_x(Coord x) {
  const Coord k = (x - tmpl::kTrackOffsetX + tmpl::kTrackPitchX / 2) / tmpl::kTrackPitchX;
  return tmpl::track_x(int(k));
}

Coord track_at_or_right_of(Coord x) {
  const Coord k = (x - tmpl::kTrackOffsetX + tmpl::kTrackPitchX - 1) / tmpl::kTrackPitchX;
  return tmpl::track_x(int(k));
}

// A poly contact's centre whose li1 pad (80 nm past the cut) keeps one li1 space from an li1
// column of another net centred at x (a contact column, or the PC strip's end).
Coord cut_past_li_column(Coord x) { return x + kHalf + rule::kLiSpace + rule::kLiEncLiconEnd + kHalf; }

// npc from the band over rows a..d up over pads at gates g0..g1 on a higher row, so no npc
// gap narrower than npc.2 is left between them.
void upper_npc(Cell& c, Coord g0, Coord g1, Coord row) {
  const Coord e = kHalf + rule::kNpcEncLicon;
  c.add(Layer::NpcDrawing, Box{g0 - e, kRowD, g1 + e, row + e});
}

}  // namespace

Plan and2_plan(Latch latch) {
  const bool nfets = latch == Latch::WithNfets;
  const int contacts = nfets ? kOutTail + 1 : kOutB2 + 1;  // the tail, or not
  const Coord span = kPitch * (contacts - 1);
  const Coord need = span + 2 * (kDiffPastContact + tmpl::kDiffEdgeMargin);
  Plan p;
  p.sites = int((need + tmpl::kSiteWidth - 1) / tmpl::kSiteWidth);
  // The first contact where the met1-free windows over node x (A, B), over the ground contact
  // that DIS's pads flank, and right of the inner PC column (A_B, B_B) each hold a kit via
  // on a routing track: centred in EE-SPFAL's 10 sites, at the edge margin in SPGAL.
  const Coord c0 = nfets ? (p.sites * tmpl::kSiteWidth - span) / 2 : tmpl::kDiffEdgeMargin + kDiffPastContact;
  for (int i = 0; i < contacts; ++i) p.c.push_back(c0 + kPitch * i);
  for (int i = 0; i + 1 < contacts; ++i) p.g.push_back(p.c[i] + kPitch / 2);
  // A_B's poly rises past the p strip's OUT_B end: one poly-to-diffusion space from it.
  p.g[kGAB] = p.c[kOutB] + kDiffPastContact + rule::kPolyToDiff + rule::kFetMinL / 2 + kMfgGrid;
  // B_B's pin on the first track whose via keeps met1 spacing to the inner PC column, A_B's on
  // the next, so the two take their met2 on different tracks; the cell grows to hold A_B's via
  // half a met1 space inside its edge.
  const Coord via_half = kHalf + rule::kMet1EncMconEnd;
  p.pin_bb = track_at_or_right_of(p.c[kPcInner] + kHalf + rule::kMet1EncMcon + rule::kMet1Space + via_half);
  p.pin_ab = p.pin_bb + tmpl::kTrackPitchX;
  const Coord width = p.pin_ab + via_half + rule::kMet1Space / 2;
  p.sites = std::max(p.sites, int((width + tmpl::kSiteWidth - 1) / tmpl::kSiteWidth));
  return p;
}

void draw_and2(Cell& c, Latch latch) {
  const bool nfets = latch == Latch::WithNfets;
  const Plan p = and2_plan(latch);
  draw::frame(c, p.sites);
  const auto& x = p.c;
  const auto& g = p.g;
  if (x.front() - kDiffPastContact < tmpl::kDiffEdgeMargin)
    throw Error("cell " + c.name() + ": layer diff.drawing: chain starts at " + um(x.front()) + " um, too near the edge");

  draw::diffusion(c, Fet::N, x.front() - kDiffPastContact, x.back() + kDiffPastContact, kNdiff0, kNdiff1);
  draw::diffusion(c, Fet::P, x[kOut] - kDiffPastContact, x[kOutB] + kDiffPastContact, kPdiff0, kPdiff1);

  // Gates. Input pads sit on row a or above the p strip's rows (see Inputs), so rows c and d
  // stay free for the rails' cross-couplings: OUT on row c (to P2's gate), OUT_B on row d.
  n_stripe(c, g[kGB], kRowA);
  const int dis0 = nfets ? kGDis0 : kG2, dis1 = nfets ? kGDis1 : kG3;
  n_stripe(c, g[dis0], kRowA);
  n_stripe(c, g[dis1], kRowA);
  if (nfets) {
    full_stripe(c, g[kG2]);  // N1/P1, gate OUT_B
    full_stripe(c, g[kG3]);  // N2/P2, gate OUT
  } else {
    p_stripe(c, g[kG2], kRowD);  // P1, gate OUT_B
    p_stripe(c, g[kG3], kRowC);  // P2, gate OUT
  }

  // n contacts: ground straps, and mcons for the met1 that joins each rail's pieces.
  draw::strap_to_rail(c, n_contact(c, x[kMid]), false);
  if (nfets) draw::strap_to_rail(c, n_contact(c, x[kGndTail]), false);
  std::vector<int> joined{kOut, kOutB, kPcInner, kOutB2};
  if (nfets) joined.push_back(kOutTail);
  for (int i : joined) {
    n_mcon(c, x[i]);
    n_level_met1(c, x[i], x[i]);  // met1 60 nm past the mcon left and right (m1.5)
  }
  n_contact(c, x[kPcEdge]);
  n_contact(c, x[kOutB]);
  n_contact(c, x[kPcInner]);
  // Output pins: a stub of each rail widened to the nearest vertical track (mcon on track 1).
  const Coord out_x = nfets ? x[kOutTail] : x[kOut];
  const Box out_pin = n_contact(c, out_x, nearest_track_x(out_x) - out_x);
  if (nfets) n_contact(c, x[kOut]);
  const Box outb_pin = n_contact(c, x[kOutB2], nearest_track_x(x[kOutB2]) - x[kOutB2]);

  // p strip: rails' drains up the met1 columns, the shared source to the clock track.
  p_contact(c, x[kOut], true);
  p_contact(c, x[kMid], false);
  p_contact(c, x[kOutB], true);
  column_met1(c, x[kOut]);
  column_met1(c, x[kOutB]);

  // Cross-couplings. OUT: row c from its column to P2's pad (and on to the tail's OUT
  // contact); OUT_B: row d from P1's pad over its column to its second n contact.
  const Box p2_pad = pad(c, g[kG3], kRowC);
  cross_couple(c, p2_pad, x[kOut], kRowC);
  if (nfets) {
    cross_couple(c, p2_pad, x[kOutTail], kRowC);
    riser_met1(c, x[kOutTail], kRowC);  // the mcon again: the same square
  }
  const Box p1_pad = pad(c, g[kG2], kRowD);
  cross_couple(c, p1_pad, x[kOutB2], kRowD);
  riser_met1(c, x[kOutB2], kRowD);  // draws the mcon at x[kOutB2] again: the same square
  c.add(Layer::MconDrawing, Box::from_center(x[kOutB], kRowD, rule::kMconSize, rule::kMconSize));

  // Inputs. The rails' met1 columns cross row a, so a pin there needs a window wide enough
  // for a via (0.23 um of met1 and 0.14 um each side): left of node x's OUT column (no met1
  // from the cell edge) and over the ground contacts. B and DIS take those on row a; A's gate
  // rises in the left window to a pad on track 6; A_B's and B_B's gates rise right of the
  // inner PC column, where no met1 reaches above row d, to pads on tracks 7 and 6.
  const Coord ty = tmpl::track_y(2);  // row a's track
  const Coord left_track = tmpl::track_x(1);
  const Box b_pad = pad(c, g[kGB], kRowA);
  li_run(c, left_track, b_pad.x0, kRowA);
  const Box b_pin = input_pin(c, b_pad, left_track, ty);
  // A's pad sits right of its gate, one li1 space from the edge PC contact's li1 column.
  const Coord a_cut = cut_past_li_column(x[kPcEdge]);
  n_stripe(c, g[kGA], kRowUpper);
  const Box a_pin = draw::poly_contact(c, a_cut, kRowUpper, draw::LiReach::Horizontal);
  if (a_pin.x0 > left_track - kHalf || a_pin.x1 < left_track + kHalf)
    throw Error("cell " + c.name() + ": layer li1.drawing: A's pad misses its track at " + um(left_track) + " um");
  upper_npc(c, g[kGA], a_cut, kRowUpper);
  // A_B: up beside the p strip's OUT_B end, then along track 7 under the PC strip to a pad
  // one li1 space past that strip's end. B_B: straight up to a pad one poly space below.
  // Both pads take licon.8a's longer poly end left and right so the two fit between row d
  // and track 7.
  const Coord half_l = rule::kFetMinL / 2;
  const Coord ab_cut = cut_past_li_column(x[kPcInner]);
  c.add(Layer::PolyDrawing, Box{g[kGAB] - half_l, kNdiff0 - rule::kPolyEndcap, g[kGAB] + half_l, kRowTop + half_l});
  c.add(Layer::PolyDrawing, Box{g[kGAB] - half_l, kRowTop - half_l, ab_cut, kRowTop + half_l});
  const Box ab_pad = draw::poly_contact(c, ab_cut, kRowTop, draw::LiReach::Horizontal, draw::PolyReach::Horizontal);
  li_run(c, ab_cut, p.pin_ab, kRowTop);
  const Box ab_pin = input_pin(c, ab_pad, p.pin_ab, kRowTop);
  n_stripe(c, g[kGBB], kRowBB);
  const Box bb_pad = draw::poly_contact(c, g[kGBB], kRowBB, draw::LiReach::Horizontal, draw::PolyReach::Horizontal);
  li_run(c, g[kGBB], p.pin_bb, kRowBB);
  const Box bb_pin = input_pin(c, bb_pad, p.pin_bb, kRowUpper);
  upper_npc(c, g[kGBB], ab_cut, kRowTop);
  // DIS: the two discharge gates' pads joined along row a; the pin on the track nearest one
  // of them, inside the window over the ground contact between them (EE-SPFAL's tail) or
  // beside them (SPGAL).
  pad(c, g[dis0], kRowA);
  pad(c, g[dis1], kRowA);
  li_run(c, g[dis0], g[dis1], kRowA);
  const int dis_pin_gate = nfets ? dis1 : dis0;
  const Box dis_pin = input_pin(c, pad(c, g[dis_pin_gate], kRowA), nearest_track_x(g[dis_pin_gate]), ty);

  // The power-clock: the p source up to track 7, a met1 column down to the inner n PC contact
  // and an li1 column down the cell's edge to the outer one. No met1 there leaves the window
  // over node x open to the left, so A's and B's vias there have room for their wires; the
  // li1 column adds about 0.2 kOhm in series with the A-B stack's few kOhm.
  power_clock(c, {x[kMid]}, x[kPcInner]);
  const Coord y7 = tmpl::track_y(tmpl::kPowerClockTrack);
  li_run(c, x[kPcEdge], x[kMid], y7);
  li_jog(c, x[kPcEdge], kNdiff1, y7);
  const Box pc{x[kPcEdge] - kHalf, y7 - kHalf, x[kPcInner] + kHalf, y7 + kHalf};
  npc_band(c, g.front(), g.back());

  using draw::li_pin;
  li_pin(c, "A", a_pin, PinDir::Input);
  li_pin(c, "A_B", ab_pin, PinDir::Input);
  li_pin(c, "B", b_pin, PinDir::Input);
  li_pin(c, "B_B", bb_pin, PinDir::Input);
  li_pin(c, "DIS", dis_pin, PinDir::Input);
  li_pin(c, "OUT", out_pin, PinDir::Output);
  li_pin(c, "OUT_B", outb_pin, PinDir::Output);
  li_pin(c, "PC", pc, PinDir::Input, PinUse::Clock);
  draw::body_pins(c);
}

}  // namespace wcl::pfal
