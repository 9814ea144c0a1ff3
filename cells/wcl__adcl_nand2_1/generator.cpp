// ADCL NAND2 (lab 6 reference), 9 sites: Y = !(A & B), single-rail, one sinusoidal power-clock
// PC. A static CMOS NAND2 whose pull-up is fed from PC through diode D1 and whose pull-down
// returns to PC through diode D2 (Takahashi et al., shared/references/001_014efb493b043e12.txt,
// section II.B). Diodes are diode-connected minimum fets in parallel, D1 two and D2 four (why:
// the lab 6 README, "Diodes"): D1 pfets (source PC, gate and drain PS), whose body (VPB, 1.8 V)
// costs no body effect near the clock's peak; D2 nfets (drain and gate NS, source PC), whose
// body (VNB) sits at their source near the clock's trough.
// Columns (plan.hpp):
//   p: PC | D1 | PS | A | Y | B | PS | D1 | PC                         (columns 0..4)
//   n:           Y  | A | x | B | NS | D2 | PC | D2 | NS | D2 | PC | D2 | NS   (columns 1..7)
// A and B are full stripes shared by their nfet and pfet, as in a static NAND2; column 3's
// gates are D1 above and D2 below. Y joins its n and p drains on met1 (n level, then up column
// 2); PS's p contacts and D1's gates join on li1 row d, NS's n contacts and D2's gates on row a;
// PC's n contacts rise on met1 columns to the clock strip.
// A's and B's pads sit on row b, their pins on the tracks that keep a router's via clear of
// Y's and PC's met1 columns. All values in nm.
#include "cells/common/adiabatic.hpp"
#include "cells/wcl__adcl_nand2_1/plan.hpp"
#include "tech/draw.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

namespace wcl {

void draw_adcl_nand2_1(Cell& c) {
  using namespace adiabatic;
  using draw::Fet;
  Coord x[adcl::kColumns], g[adcl::kGates];
  for (int i = 0; i < adcl::kColumns; ++i) x[i] = adcl::col_x(i);
  for (int i = 0; i < adcl::kGates; ++i) g[i] = adcl::gate_x(i);

  draw::frame(c, adcl::kSites);
  draw::diffusion(c, Fet::P, x[0] - kDiffPastContact, x[4] + kDiffPastContact, kPdiff0, kPdiff1);
  draw::diffusion(c, Fet::N, x[1] - kDiffPastContact, x[7] + kDiffPastContact, kNdiff0, kNdiff1);

  // Gates: D1 (p only, pads on row d), A and B (both strips), D2 (n only, pads on row a).
  p_stripe(c, g[0], kRowD);
  full_stripe(c, g[1]);
  full_stripe(c, g[2]);
  p_stripe(c, g[3], kRowD);
  for (int i = 3; i < adcl::kGates; ++i) n_stripe(c, g[i], kRowA);

  // Y: n drain (column 1) along met1 to column 2 and up to the p drain between A and B; its
  // pin on the n drain's li1, widened to the track at its left.
  const Box y_pin = n_contact(c, x[1], tmpl::track_x(1) - x[1]);
  n_mcon(c, x[1]);
  n_level_met1(c, x[1], x[2]);
  p_contact(c, x[2], true);
  column_met1(c, x[2]);

  // PS: both p sources down to row d (the jogs stop inside the contacts' li1, one li1 space
  // below the clock strip), joined there with D1's gate pads.
  constexpr Coord kHalf = rule::kLiconSize / 2;
  pad(c, g[0], kRowD);
  pad(c, g[3], kRowD);
  for (int i : {1, 3}) {
    p_contact(c, x[i], false);
    li_jog(c, x[i], kRowD, kPdiff0 + kHalf);
  }
  li_run(c, g[0], g[3], kRowD);

  // NS: D2's n drains up to row a, joined there with D2's gate pads.
  for (int i = 3; i < adcl::kGates; ++i) pad(c, g[i], kRowA);
  for (int i : {3, 5, 7}) {
    n_contact(c, x[i]);
    li_jog(c, x[i], kNdiff1, kRowA);
  }
  li_run(c, x[3], x[7], kRowA);

  // Inputs: pads on row b, A's pin left on track 1 (x 0.72 um), B's on track 3 (1.68 um).
  const Coord pin_y = tmpl::track_y(tmpl::kPolyRowLower);
  const Box a_pad = pad(c, g[1], kRowB);
  const Box b_pad = pad(c, g[2], kRowB);
  const Coord a_track = tmpl::track_x(1), b_track = tmpl::track_x(3);
  li_run(c, a_track, g[1], kRowB);
  const Box a_pin = input_pin(c, a_pad, a_track, pin_y);
  const Box b_pin = input_pin(c, b_pad, b_track, pin_y);

  // The power-clock: D1's sources up to the clock track; D2's sources up met1 columns, the
  // outer one to the strip, the inner one to the p source above it.
  for (int i : {4, 6}) {
    n_contact(c, x[i]);
    n_mcon(c, x[i]);
    n_level_met1(c, x[i], x[i]);
  }
  p_contact(c, x[0], false);
  p_contact(c, x[4], true);
  column_met1(c, x[4]);
  const Box pc = power_clock(c, {x[0], x[4]}, x[6]);
  npc_band(c, g[0], g[adcl::kGates - 1]);

  using draw::li_pin;
  li_pin(c, "A", a_pin, PinDir::Input);
  li_pin(c, "B", b_pin, PinDir::Input);
  li_pin(c, "Y", y_pin, PinDir::Output);
  li_pin(c, "PC", pc, PinDir::Input, PinUse::Clock);
  draw::body_pins(c);
}

}  // namespace wcl
