// The plan shared by the lab-5 dual-rail inverters, ECRL and 2N-2N2P (7 sites): the lab-1
// BUF's latch and ground-side evaluation without its power-clock-side evaluation pair, so the
// two n chains no longer need the clock's contact between them and close up by two sites.
// All values in nm.
//
//   n:  OUT | N5 A_B | GND [| N1 OUT_B | OUT]    [OUT_B | N2 OUT |] GND | N6 A | OUT_B
//   p:              PC  | P1 OUT_B | OUT          OUT_B | P2 OUT | PC
// ECRL has no n latch (N1, N2 in brackets): its P1/P2 gates start at their pads. 2N-2N2P adds
// N1/N2 under the pfets' gates. The rows are the lab-1 BUF's, a half-turn image of themselves
// (x -> w - x, row a <-> row d, A <-> A_B, OUT <-> OUT_B): A (row a, at N6), OUT (row b, from
// its column to the P2 gate), OUT_B (row c, from the P1 gate to its column), A_B (row d, at N5).
#pragma once
#include "cells/common/adiabatic.hpp"
#include "core/cell.hpp"
#include "tech/template.hpp"

namespace wcl::latch_buf {

constexpr int kSites = 7;
constexpr Coord kWidth = kSites * tmpl::kSiteWidth;

enum Col { kOutEdge = 0, kGndLeft, kOutColumn, kOutbColumn, kGndRight, kOutbEdge, kCols };
// Two mirrored chains 520 nm apart at the centre (a diffusion space of 270, difftap.3).
constexpr Coord col_x(int col) {
  return col < kOutbColumn ? kWidth / 2 - adiabatic::kPitch / 2 - (kOutColumn - col) * adiabatic::kPitch
                           : kWidth / 2 + adiabatic::kPitch / 2 + (col - kOutbColumn) * adiabatic::kPitch;
}
// Gate right of a contact column: kOutEdge N5 (A_B), kGndLeft N1/P1 (OUT_B), kOutbColumn
// N2/P2 (OUT), kGndRight N6 (A).
constexpr Coord gate_x(int col) { return col_x(col) + adiabatic::kPitch / 2; }
static_assert(col_x(kOutEdge) - adiabatic::kDiffPastContact >= tmpl::kDiffEdgeMargin, "chain wider than the cell");
static_assert(col_x(kOutbColumn) - col_x(kOutColumn) - 2 * adiabatic::kDiffPastContact >= 270, "difftap.3");

// As in the lab-1 BUF: nwell brought down under both rail rows (its plan.hpp gives the why).
constexpr Coord kNwellFloor = 1150;
constexpr Coord kNwellInset = 640;

enum class Family { Ecrl, TwoN2N2P };
// Draws the whole cell (frame, devices, wiring, pins) of the given family.
void draw(Cell& c, Family f);

}  // namespace wcl::latch_buf
