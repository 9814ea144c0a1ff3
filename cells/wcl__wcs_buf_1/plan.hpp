// The plan of the lab-1 WCS-QuAL NOT/BUF (8 sites), shared by its generator and the damaged
// copies the tests make of it. All values in nm.
//
// One n chain of seven contact columns, a mirror image about the cell centre, with the
// power-clock's n contact shared in the middle:
//   n:  OUT | N5 A_B | GND | N1 OUT_B | OUT | N3 A | PC | N4 A_B | OUT_B | N2 OUT | GND | N6 A | OUT_B
//   p:              PC  | P1 OUT_B | OUT             OUT_B | P2 OUT | PC
// Every net runs on one li1 row and nothing crosses: rows bottom to top hold A (N3 to N6),
// OUT (its column to the N2/P2 gate), OUT_B (the N1/P1 gate to its column) and A_B (N5 to N4).
// The rows are a half-turn image of themselves (x -> w - x, row a <-> row d, A <-> A_B,
// OUT <-> OUT_B), so each rail meets its own high input (the coupling the clock refills in
// hold) on one neighbouring row over the same length, and the other input two rows away.
// Every input gate stripe runs up to row d, so each crosses the rail rows as its mirror twin.
#pragma once
#include "cells/common/adiabatic.hpp"
#include "tech/template.hpp"

namespace wcl::wcs_buf {

constexpr int kSites = 8;
constexpr Coord kWidth = kSites * tmpl::kSiteWidth;

enum Col { kOutEdge = 0, kGndLeft, kOutColumn, kPc, kOutbColumn, kGndRight, kOutbEdge, kCols };
constexpr Coord col_x(int col) { return kWidth / 2 + (col - kPc) * adiabatic::kPitch; }
// Gate between col and col + 1: 0 N5 (A_B), 1 N1/P1 (OUT_B), 2 N3 (A), 3 N4 (A_B), 4 N2/P2
// (OUT), 5 N6 (A).
constexpr Coord gate_x(int col) { return col_x(col) + adiabatic::kPitch / 2; }
static_assert(col_x(kOutEdge) - adiabatic::kDiffPastContact >= tmpl::kDiffEdgeMargin, "chain wider than the cell");

// The layout is not a perfect half-turn image: the n strip lies under row a and the p strips
// (with the power-clock's sources) over row d. Measured after R+C extraction, that leaves the
// power-clock 0.035 fF closer to A_B than to A and A 0.015 fF further from OUT than A_B from
// OUT_B - both refilled in hold when the input falls. OUT's row therefore runs on past its
// pad along A's row by this much, which evens the two states' energy at tt and ss (lab 1
// README, "Balance").
constexpr Coord kOutRowTrim = 425;
// nwell brought down under both rail rows, so OUT's row (under the template's nwell edge)
// and OUT_B's (over it) both lie over the well: the couplings to the 1.8 V well then match.
// 0.495 um clear of the n strip (diff/tap.9 asks 0.34) and 0.64 um inside each cell edge, so
// the extensions of two abutting BUFs stand 1.28 um apart (nwell.2a: 1.27 um, the notch between
// them) and a neighbour's n diffusion stays far from it.
constexpr Coord kNwellFloor = 1150;
constexpr Coord kNwellInset = 640;

}  // namespace wcl::wcs_buf
