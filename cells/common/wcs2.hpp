// The layout plan shared by the WCS-QuAL 2-input gates (lab 4): the lab-1 latch, a fully
// connected two-level evaluation network to the power-clock and its mirror to ground. Only the
// gate table changes between AND, OR and XOR; every coordinate is the same.
//
// The cell's geometry is a mirror image about its centre; only the heights of the drain columns
// (which rail each drain reaches) depend on the function. The left half holds the power-clock
// network (nodes n1 n2), the right half the ground network (m1 m2), each beside the latch
// nfet/pfet pair whose drain is that half's "own" rail (OUT on the left, OUT_B on the right):
//   n, left half:  GND|N1|OUT  d1 B n1 B_B d2 | n1 g1 PC g2 n2 | d3 B n2 B_B d4   (centre)
//   p, left half:  PC |P1|OUT
// The right half is the ground network turned about its GND column before mirroring (d4 B_B m2
// B d3 | m2 g2 GND g1 m1 | d2 B_B m1 B d1 from its edge), so the gate next to each latch is B on
// one side and B_B on the other: the latch's gate stripe couples to that gate across the field.
// A right drain is the complement of its left twin, so it reaches the right half's own rail
// exactly when the twin reaches OUT, and both rails get the same wiring whatever the function.
// Between the strips, seven li1 rows bottom to top: own rail, other rail (they swap at the
// centre), the n1/n2 joins (filling their row, a shield between rails and inputs), the g1/g2
// pair and the B/B_B pair (each pair swaps at the centre, so both members see the same
// neighbours). The power-clock runs in met1 above the rows. All values in nm.
#pragma once
#include <string>

#include "cells/common/adiabatic.hpp"
#include "core/cell.hpp"
#include "tech/template.hpp"

namespace wcl::wcs2 {

// One gate's evaluation network to the power-clock: PC-[g1]-n1, PC-[g2]-n2, and from each node
// one device gated by B and one by B_B; out[node][b] says whether that device's drain is OUT
// (else OUT_B), with node 0 = n1, 1 = n2 and b 1 = the B device, 0 = the B_B device.
// Balance trims of one gate (nm, each >= 0; index 0 = left half, OUT's, the power-clock network;
// 1 = right half, OUT_B's, the ground network, mirrored). The plan is a mirror image, but the
// mirror exchanges OUT and OUT_B while an input stays itself, and PC and VGND are not alike, so
// after R+C extraction the four input states charge different capacitance: the internal nodes
// (about 1.2 fF each; in the extracted netlist all of it lumped to substrate, 0.70 fJ per fF
// charged, measured), the rails (0.52 fJ/fF) and the rails' couplings to the high inputs, which
// the clock refills in hold (3.76 fJ/fF). Each trim moves a few of those by a known amount; the
// values of each gate were fitted on extracted netlists and checked by simulation at tt and ss
// (lab 4 README, "Balance trims").
struct Trim {
  Coord p0_reach[2] = {0, 0};  // the g-pair's lower row continued outward past its pin
  Coord outer_cut[2] = {0, 0}; // the outer node's join (n1 / m2) shortened at its outer end
  Coord inner_cut[2] = {0, 0}; // the inner node's join (n2 / m1) shortened at the centre
  Coord q1_reach[2] = {0, 0};  // the B-pair's upper row continued outward past the first pad
  Coord out_reach = 0;         // OUT's own row continued past its latch column toward the edge
};
constexpr Coord kMaxP0Reach = 2000, kMaxCut = 1100, kMaxQ1Reach = 300, kMaxOutReach = 610;

struct Gates {
  std::string g1, g2;  // "A" or "A_B"
  bool out[2][2];
  Trim trim = {};
};

constexpr int kSites = 26;  // 11 contacts a half at the 520 nm pitch and a 1.56 um centre for the swaps

// Contact columns of the left half, left to right (the right half is their mirror image).
enum Col { kLatchSrc = 0, kLatchOut, kD1, kN1a, kD2, kN1b, kPc, kN2a, kD3, kN2b, kD4, kCols };
constexpr Coord col_x(int col) {  // left half
  return tmpl::kDiffEdgeMargin + adiabatic::kDiffPastContact + adiabatic::kPitch * col;
}
constexpr Coord gate_x(int col) { return col_x(col) + adiabatic::kPitch / 2; }  // between col and col + 1

// Draws the whole gate (frame, devices, wiring, pins) into an empty cell.
void draw(Cell& c, const Gates& t);

}  // namespace wcl::wcs2
