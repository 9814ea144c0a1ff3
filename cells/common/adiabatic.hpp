// The layout plan shared by the adiabatic (dual-rail, power-clocked) cells: one n strip of
// minimum-width nfets, p strips for the latch pfets (sharing gates with the latch nfets),
// and four li1 rows between them for input runs and the latch cross-couplings. n and p
// drains of a rail join on met1 columns, so the li1 rows cross them freely. All values in nm.
#pragma once
#include <vector>

#include "core/cell.hpp"

namespace wcl::adiabatic {

constexpr Coord kPitch = 520;  // contact to contact: licon, 100, gate, 100, licon
constexpr Coord kDiffPastContact = 125;  // licon half width + 40 nm enclosure
constexpr Coord kNdiff0 = 235, kNdiff1 = 655;   // W = 0.42; 105 nm endcap room to the row edge
constexpr Coord kPdiff0 = 2270, kPdiff1 = 2690;
// Poly-contact rows (licon centres), 340 nm apart (li1 width + space). Row a is 190 nm above
// n diffusion (licon.14), row d 235 nm below p diffusion (licon.9 + psdm.5a).
constexpr Coord kRowA = 930, kRowB = 1270, kRowC = 1610, kRowD = 1950;
constexpr Coord kPinReach = 120;  // an output stub widened toward the edge to hold its pin

struct Chain {
  std::vector<Coord> c, g;  // contact column and gate centres
};
// Two chains of `contacts` columns each, mirror images about the cell centre, split by one
// diffusion space; left.c[contacts-1] and right.c[contacts-1] face each other.
std::pair<Chain, Chain> mirrored_chains(const Cell& cell, int contacts);

// A gate stripe from the n strip to the centre of a poly row (its pad covers the rest), and
// one crossing both strips (a latch gate shared by an nfet and a pfet).
void n_stripe(Cell& c, Coord g, Coord row);
void full_stripe(Cell& c, Coord g);
// A gate stripe from the centre of a poly row up across the p strip: a pfet whose gate is not
// shared with an nfet below it.
void p_stripe(Cell& c, Coord g, Coord row);
// A pad on gate g in a row; returns its li1 (reaching 80 nm left and right).
Box pad(Cell& c, Coord g, Coord row);
// li1 along a row from a pad to a met1 column at x, with the mcon there.
void cross_couple(Cell& c, const Box& pad_li, Coord x, Coord row);
// li1 along a row between x0 and x1, and a li1 jog at x from one row to another.
void li_run(Cell& c, Coord x0, Coord x1, Coord row);
void li_jog(Cell& c, Coord x, Coord row_a, Coord row_b);
// Two nets swapping rows at the cell centre `mid`: X runs from x_left (row_lo) to x_right
// (row_hi), Y from x_left (row_hi) to x_right (row_lo). One of them jogs rows in li1 at mid;
// the other hops over it in met1 between mid -/+ kHop. Returns nothing: all shapes are drawn.
constexpr Coord kHop = 340;  // li1 jog, one li1 space, then the hopping net's mcon
void swap_rows(Cell& c, Coord mid, Coord row_lo, Coord row_hi, Coord x_left, Coord x_right, bool x_jogs,
               bool vertical_first);
// A met1 hop over li1: mcons at (x0, row0) and (x1, row1) joined by an L of met1, vertical
// first (at x0) or horizontal first (along row0).
void met1_hop(Cell& c, Coord x0, Coord row0, Coord x1, Coord row1, bool vertical_first);

// n contact with its li1 stub; reach widens the stub left (<0) or right (>0) and lifts its
// top so it holds an mcon on track 1 (an output pin). Returns the stub.
Box n_contact(Cell& c, Coord x, Coord reach = 0);
void n_mcon(Cell& c, Coord x);
// p contact with li1 reaching 80 nm left and right, and an mcon for a met1 column if asked.
Box p_contact(Cell& c, Coord x, bool with_mcon);
// met1 joining the n mcons of columns xa..xb, and a met1 column from n mcon to p mcon.
void n_level_met1(Cell& c, Coord xa, Coord xb);
void column_met1(Cell& c, Coord x);
// met1 from the n mcon at x up to an mcon (drawn here) on a poly/li1 row: a rail reaching a
// li1 run without a full column.
void riser_met1(Cell& c, Coord x, Coord row);
// The power-clock: li1 from each p contact in p_columns up to the clock track, a strip
// along the track joining them (the pin), and a met1 column from the n contact at n_column.
Box power_clock(Cell& c, const std::vector<Coord>& p_columns, Coord n_column);
// The same without an n contact on the clock (cells whose nfets never touch it).
Box power_clock(Cell& c, const std::vector<Coord>& p_columns);
// One npc over every poly contact between the first and last gate (npc.2 merges them anyway).
void npc_band(Cell& c, Coord g_first, Coord g_last);
// li1 holding an mcon at (tx, ty) joined to an input run; returns the pin box.
Box input_pin(Cell& c, const Box& run, Coord tx, Coord ty);

}  // namespace wcl::adiabatic
