// WCS-QuAL NOT/BUF, 8 sites: OUT = A, OUT_B = !A while the power-clock PC holds. The plan
// (one shared n chain, two latch p strips, one li1 row per net and no crossings) is in plan.hpp.
#include "cells/wcl__wcs_buf_1/plan.hpp"
#include "tech/draw.hpp"

namespace wcl {

void draw_wcs_buf_1(Cell& c) {
  using namespace draw;
  using namespace adiabatic;
  using namespace wcs_buf;
  frame(c, kSites);
  auto x = [](int col) { return col_x(col); };
  auto g = [](int col) { return gate_x(col); };

  diffusion(c, Fet::N, x(kOutEdge) - kDiffPastContact, x(kOutbEdge) + kDiffPastContact, kNdiff0, kNdiff1);
  diffusion(c, Fet::P, x(kGndLeft) - kDiffPastContact, x(kOutColumn) + kDiffPastContact, kPdiff0, kPdiff1);
  diffusion(c, Fet::P, x(kOutbColumn) - kDiffPastContact, x(kGndRight) + kDiffPastContact, kPdiff0, kPdiff1);
  full_stripe(c, g(1));  // N1/P1, gate OUT_B
  full_stripe(c, g(4));  // N2/P2, gate OUT
  for (int i : {0, 2, 3, 5}) n_stripe(c, g(i), kRowD);  // N5, N3, N4, N6: all up to row d

  // n contacts; the edge ones (OUT, OUT_B) widen to hold their pins on tracks 0 and 7.
  const Box out_pin = n_contact(c, x(kOutEdge), tmpl::track_x(0) - x(kOutEdge));
  const Box outb_pin = n_contact(c, x(kOutbEdge), tmpl::track_x(7) - x(kOutbEdge));
  for (int i : {kGndLeft, kGndRight}) strap_to_rail(c, n_contact(c, x(i)), false);
  for (int i : {kOutColumn, kPc, kOutbColumn}) n_contact(c, x(i));
  for (int i : {kOutEdge, kOutColumn, kPc, kOutbColumn, kOutbEdge}) n_mcon(c, x(i));
  n_level_met1(c, x(kOutEdge), x(kOutColumn));
  n_level_met1(c, x(kOutbColumn), x(kOutbEdge));
  n_level_met1(c, x(kPc), x(kPc));  // the clock column's foot (m1.5 end enclosure)
  for (int i : {kOutColumn, kOutbColumn}) {
    p_contact(c, x(i), true);
    column_met1(c, x(i));
  }
  // The p strips' power-clock sources sit over the ground columns of the n chain.
  for (int i : {kGndLeft, kGndRight}) p_contact(c, x(i), false);

  // Inputs: A on row a from N3 to N6, A_B on row d from N5 to N4.
  const Box a_l = pad(c, g(2), kRowA), a_r = pad(c, g(5), kRowA);
  const Box ab_l = pad(c, g(0), kRowD), ab_r = pad(c, g(3), kRowD);
  const Box a_run{a_l.x0, a_l.y0, a_r.x1, a_l.y1}, ab_run{ab_l.x0, ab_l.y0, ab_r.x1, ab_l.y1};
  li_run(c, a_run.x0, a_run.x1, kRowA);
  li_run(c, ab_run.x0, ab_run.x1, kRowD);
  // Rails: OUT on row b from its column to the N2/P2 gate (and on, the balance trim), OUT_B on
  // row c from the N1/P1 gate to its column.
  const Box out_gate = pad(c, g(4), kRowB);
  cross_couple(c, out_gate, x(kOutColumn), kRowB);
  li_run(c, out_gate.x1, out_gate.x1 + kOutRowTrim, kRowB);
  cross_couple(c, pad(c, g(1), kRowC), x(kOutbColumn), kRowC);
  c.add(Layer::NwellDrawing, Box{kNwellInset, kNwellFloor, kWidth - kNwellInset, tmpl::kNwellBottom});

  const Box pc = power_clock(c, {x(kGndLeft), x(kGndRight)}, x(kPc));
  npc_band(c, g(0), g(5));

  li_pin(c, "A", input_pin(c, a_run, tmpl::track_x(6), tmpl::track_y(2)), PinDir::Input);
  li_pin(c, "A_B", input_pin(c, ab_run, tmpl::track_x(1), tmpl::track_y(5)), PinDir::Input);
  li_pin(c, "OUT", out_pin, PinDir::Output);
  li_pin(c, "OUT_B", outb_pin, PinDir::Output);
  li_pin(c, "PC", pc, PinDir::Input, PinUse::Clock);
  body_pins(c);
}

}  // namespace wcl
