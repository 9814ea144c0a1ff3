// The ADCL NAND2's columns, shared by its generator and its lab's damaged copies. All in nm.
//   p: PC | D1 | PS | A | Y | B | PS | D1 | PC                         (columns 0..4)
//   n:           Y  | A | x | B | NS | D2 | PC | D2 | NS | D2 | PC | D2 | NS   (columns 1..7)
#pragma once
#include "cells/common/adiabatic.hpp"
#include "tech/template.hpp"

namespace wcl::adcl {

constexpr int kSites = 9;
// Contact column i (0..7) and gate i (0..6, between columns i and i+1); the p strip starts at
// the left edge margin.
constexpr Coord col_x(int i) { return tmpl::kDiffEdgeMargin + adiabatic::kDiffPastContact + adiabatic::kPitch * i; }
constexpr Coord gate_x(int i) { return col_x(i) + adiabatic::kPitch / 2; }
enum Col { kPcLeft = 0, kYn = 1, kX = 2, kNs = 3, kPcMid = 4, kPcEnd = 6, kNsEnd = 7 };  // n roles; p: PC PS Y PS PC
constexpr int kColumns = 8;
enum Gate { kD1a = 0, kGA = 1, kGB = 2, kD12 = 3 };  // kD12: D1's second finger above, D2's first below; 4..6 D2
constexpr int kGates = 7;

}  // namespace wcl::adcl
