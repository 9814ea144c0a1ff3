#include "cells/common/adiabatic.hpp"

#include <algorithm>

#include "core/error.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl::adiabatic {
namespace {

constexpr Coord kHalf = rule::kLiconSize / 2;
constexpr Coord kGateHalf = rule::kFetMinL / 2;
constexpr Coord kNLicon0 = 360, kNLicon1 = 530;   // centred in the n strip
constexpr Coord kNStub0 = kNLicon0 - rule::kLiEncLiconEnd, kNStub1 = kNLicon1 + rule::kLiEncLiconEnd;
constexpr Coord kNMcon0 = 410;   // met1 landing 30 nm below it stays 140 nm clear of the rail
constexpr Coord kPLicon0 = 2330, kPLicon1 = 2500;  // 60 nm above the strip's bottom edge
constexpr Coord kMet1Top = kPLicon1 + rule::kMet1EncMconEnd;
constexpr Coord kMet1Side = 30;  // m1.4: mcon inside met1 by 30 nm; 60 nm on the other pair

Box square(Coord x, Coord y) { return Box::from_center(x, y, rule::kLiconSize, rule::kLiconSize); }

}  // namespace

std::pair<Chain, Chain> mirrored_chains(const Cell& cell, int contacts) {
  const Coord w = cell.boundary().width(), half_gap = kDiffPastContact + tmpl::kDiffEdgeMargin;
  Chain l, r;
  for (int i = 0; i < contacts; ++i) l.c.push_back(w / 2 - half_gap - kPitch * (contacts - 1 - i));
  if (l.c.front() - kDiffPastContact < tmpl::kDiffEdgeMargin)
    throw Error("cell " + cell.name() + ": two chains of " + std::to_string(contacts) + " contacts do not fit " +
                um(w) + " um");
  for (int i = 0; i + 1 < contacts; ++i) l.g.push_back(l.c[i] + kPitch / 2);
  for (Coord x : l.c) r.c.push_back(w - x);
  for (Coord x : l.g) r.g.push_back(w - x);
  return {l, r};
}

void li_run(Cell& c, Coord x0, Coord x1, Coord row) {
  c.add(Layer::Li1Drawing, Box{std::min(x0, x1), row - kHalf, std::max(x0, x1), row + kHalf});
}

void li_jog(Cell& c, Coord x, Coord row_a, Coord row_b) {
  c.add(Layer::Li1Drawing, Box{x - kHalf, std::min(row_a, row_b) - kHalf, x + kHalf, std::max(row_a, row_b) + kHalf});
}

void met1_hop(Cell& c, Coord x0, Coord row0, Coord x1, Coord row1, bool vertical_first) {
  c.add(Layer::MconDrawing, square(x0, row0));
  c.add(Layer::MconDrawing, square(x1, row1));
  // Every segment reaches 60 nm past an mcon along its length and 30 nm beside it (m1.4/m1.5).
  const Coord side = kHalf + kMet1Side, end = kHalf + rule::kMet1EncMconEnd;
  const Coord vx = vertical_first ? x0 : x1, hy = vertical_first ? row1 : row0;
  c.add(Layer::Met1Drawing, Box{vx - side, std::min(row0, row1) - end, vx + side, std::max(row0, row1) + end});
  c.add(Layer::Met1Drawing, Box{std::min(x0, x1) - end, hy - side, std::max(x0, x1) + end, hy + side});
}

void swap_rows(Cell& c, Coord mid, Coord row_lo, Coord row_hi, Coord x_left, Coord x_right, bool x_jogs,
               bool vertical_first) {
  // The jogging net: left part on its left row up to the jog, right part from it.
  const Coord jog_left_row = x_jogs ? row_lo : row_hi, jog_right_row = x_jogs ? row_hi : row_lo;
  li_run(c, x_left, mid + kHalf, jog_left_row);
  li_jog(c, mid, row_lo, row_hi);
  li_run(c, mid - kHalf, x_right, jog_right_row);
  // The hopping net: its left part ends at mid - kHop, its right part starts at mid + kHop.
  li_run(c, x_left, mid - kHop + kHalf, jog_right_row);
  li_run(c, mid + kHop - kHalf, x_right, jog_left_row);
  met1_hop(c, mid - kHop, jog_right_row, mid + kHop, jog_left_row, vertical_first);
}

void n_stripe(Cell& c, Coord g, Coord row) {
  c.add(Layer::PolyDrawing, Box{g - kGateHalf, kNdiff0 - rule::kPolyEndcap, g + kGateHalf, row});
}

void full_stripe(Cell& c, Coord g) {
  c.add(Layer::PolyDrawing, Box{g - kGateHalf, kNdiff0 - rule::kPolyEndcap, g + kGateHalf, kPdiff1 + rule::kPolyEndcap});
}

void p_stripe(Cell& c, Coord g, Coord row) {
  c.add(Layer::PolyDrawing, Box{g - kGateHalf, row, g + kGateHalf, kPdiff1 + rule::kPolyEndcap});
}

Box pad(Cell& c, Coord g, Coord row) { return draw::poly_contact(c, g, row, draw::LiReach::Horizontal); }

void cross_couple(Cell& c, const Box& pad_li, Coord x, Coord row) {
  c.add(Layer::Li1Drawing, Box{std::min(x - kHalf, pad_li.x0), row - kHalf, std::max(x + kHalf, pad_li.x1), row + kHalf});
  c.add(Layer::MconDrawing, square(x, row));
}

Box n_contact(Cell& c, Coord x, Coord reach) {
  c.add(Layer::Licon1Drawing, Box{x - kHalf, kNLicon0, x + kHalf, kNLicon1});
  const Coord top = reach ? tmpl::track_y(1) + kHalf : kNStub1;
  const Box li{x - kHalf + std::min<Coord>(reach, 0), kNStub0, x + kHalf + std::max<Coord>(reach, 0), top};
  c.add(Layer::Li1Drawing, li);
  return li;
}

void n_mcon(Cell& c, Coord x) {
  c.add(Layer::MconDrawing, Box{x - kHalf, kNMcon0, x + kHalf, kNMcon0 + rule::kMconSize});
}

Box p_contact(Cell& c, Coord x, bool with_mcon) {
  const Box cut{x - kHalf, kPLicon0, x + kHalf, kPLicon1};
  c.add(Layer::Licon1Drawing, cut);
  const Box li{cut.x0 - rule::kLiEncLiconEnd, cut.y0, cut.x1 + rule::kLiEncLiconEnd, cut.y1};
  c.add(Layer::Li1Drawing, li);
  if (with_mcon) c.add(Layer::MconDrawing, cut);
  return li;
}

void n_level_met1(Cell& c, Coord xa, Coord xb) {
  const Coord e = rule::kMet1EncMconEnd;
  c.add(Layer::Met1Drawing, Box{xa - kHalf - e, kNMcon0 - kMet1Side, xb + kHalf + e,
                                kNMcon0 + rule::kMconSize + kMet1Side});
}

void column_met1(Cell& c, Coord x) {
  c.add(Layer::Met1Drawing, Box{x - kHalf - kMet1Side, kNMcon0 - kMet1Side, x + kHalf + kMet1Side, kMet1Top});
}

void riser_met1(Cell& c, Coord x, Coord row) {
  c.add(Layer::MconDrawing, square(x, row));
  c.add(Layer::Met1Drawing, Box{x - kHalf - kMet1Side, kNMcon0 - kMet1Side, x + kHalf + kMet1Side,
                                row + kHalf + rule::kMet1EncMconEnd});
}

Box power_clock(Cell& c, const std::vector<Coord>& p_columns, Coord n_column) {
  const Coord y = tmpl::track_y(tmpl::kPowerClockTrack);
  const auto [lo, hi] = std::minmax_element(p_columns.begin(), p_columns.end());
  for (Coord x : p_columns) c.add(Layer::Li1Drawing, Box{x - kHalf, kPLicon0, x + kHalf, y + kHalf});
  const Box strip{std::min(*lo, n_column) - kHalf, y - kHalf, std::max(*hi, n_column) + kHalf, y + kHalf};
  c.add(Layer::Li1Drawing, strip);
  // met1 from the n contact's mcon up to an mcon on the strip.
  c.add(Layer::MconDrawing, square(n_column, y));
  c.add(Layer::Met1Drawing, Box{n_column - kHalf - kMet1Side, kNMcon0 - kMet1Side, n_column + kHalf + kMet1Side,
                                y + kHalf + rule::kMet1EncMconEnd});
  return strip;
}

Box power_clock(Cell& c, const std::vector<Coord>& p_columns) {
  const Coord y = tmpl::track_y(tmpl::kPowerClockTrack);
  const auto [lo, hi] = std::minmax_element(p_columns.begin(), p_columns.end());
  for (Coord x : p_columns) c.add(Layer::Li1Drawing, Box{x - kHalf, kPLicon0, x + kHalf, y + kHalf});
  const Box strip{*lo - kHalf, y - kHalf, *hi + kHalf, y + kHalf};
  c.add(Layer::Li1Drawing, strip);
  return strip;
}

void npc_band(Cell& c, Coord g_first, Coord g_last) {
  const Coord e = kHalf + rule::kPolyEncLicon + rule::kNpcEncLicon;
  c.add(Layer::NpcDrawing, Box{g_first - e, kRowA - kHalf - rule::kNpcEncLicon, g_last + e,
                               kRowD + kHalf + rule::kNpcEncLicon});
}

Box input_pin(Cell& c, const Box& run, Coord tx, Coord ty) {
  const Box pin{tx - kHalf, std::min(ty - kHalf, run.y0), tx + kHalf, std::max(ty + kHalf, run.y1)};
  c.add(Layer::Li1Drawing, pin);
  return pin;
}

}  // namespace wcl::adiabatic
