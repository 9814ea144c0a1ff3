// The layout plan shared by the PFAL-based AND/NAND gates with a discharge input (EE-SPFAL,
// and SPGAL, which is EE-SPFAL without the latch nfets). One n chain holds every nfet, one
// p strip the two latch pfets above its middle; the rest reuses cells/common/adiabatic.hpp.
//   n: PC | A | x | B | OUT | g2 | GND | g3 | OUT_B | A_B | PC | B_B | OUT_B [| DIS | GND | DIS | OUT]
//   p:                  OUT | P1 | PC  | P2 | OUT_B
// With the latch nfets, g2/g3 are N1 (gate OUT_B) and N2 (gate OUT), sharing their poly with P1
// and P2, and the bracketed tail holds the discharge nfets. Without them, g2/g3 are the
// discharge nfets (gate DIS) and P1/P2 get poly of their own from the rows above.
// Every rail and PC contact carries a met1 column across the li1 rows, so an input pin can take
// a router's via only where no column is near: B and DIS on row a over the contact-free node x
// and a ground contact, A on track 6 above node x, A_B and B_B on tracks 7 and 6 right of the
// inner PC column (their gates rise there past the p strip).
// The circuits are asymmetric on purpose (series A-B network to OUT, parallel A_B/B_B to OUT_B);
// the plan does not try to balance them. All values in nm.
#pragma once
#include <vector>

#include "core/cell.hpp"

namespace wcl::pfal {

enum class Latch { PfetsOnly, WithNfets };  // SPGAL, EE-SPFAL

// Contact columns of the n chain by role (index into Plan::c); kSeries (node x) has no contact.
// kMid is ground for the n chain and the pfets' shared PC source above it.
enum Col { kPcEdge = 0, kSeries = 1, kOut = 2, kMid = 3, kOutB = 4, kPcInner = 5, kOutB2 = 6, kGndTail = 7, kOutTail = 8 };
// Gates by role (index into Plan::g): kG2/kG3 are N1-P1/N2-P2 with the latch nfets, else the
// discharge nfets below separate P1/P2 poly; kGDis0/kGDis1 exist only with the latch nfets.
enum Gate { kGA = 0, kGB = 1, kG2 = 2, kG3 = 3, kGAB = 4, kGBB = 5, kGDis0 = 6, kGDis1 = 7 };

// Contact column and gate centres of the n chain.
struct Plan {
  std::vector<Coord> c, g;
  Coord pin_bb = 0, pin_ab = 0;  // the x tracks of B_B's and A_B's pins
  int sites = 0;
};
// The chain for a latch style, centred in the fewest whole sites that hold it.
Plan and2_plan(Latch latch);
// Draws the whole gate (frame, devices, wiring, pins) into an empty cell.
void draw_and2(Cell& c, Latch latch);

}  // namespace wcl::pfal
