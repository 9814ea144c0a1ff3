#include "cells/common/latch_buf.hpp"

#include "tech/draw.hpp"

namespace wcl::latch_buf {

void draw(Cell& c, Family f) {
  using namespace draw;
  using namespace adiabatic;
  const bool n_latch = f == Family::TwoN2N2P;
  frame(c, kSites);
  auto x = [](int col) { return col_x(col); };
  auto g = [](int col) { return gate_x(col); };

  // n: N5 (and N1) on the left chain, (N2 and) N6 on the right; p: P1 left, P2 right.
  diffusion(c, Fet::N, x(kOutEdge) - kDiffPastContact, x(n_latch ? kOutColumn : kGndLeft) + kDiffPastContact,
            kNdiff0, kNdiff1);
  diffusion(c, Fet::N, x(n_latch ? kOutbColumn : kGndRight) - kDiffPastContact, x(kOutbEdge) + kDiffPastContact,
            kNdiff0, kNdiff1);
  diffusion(c, Fet::P, x(kGndLeft) - kDiffPastContact, x(kOutColumn) + kDiffPastContact, kPdiff0, kPdiff1);
  diffusion(c, Fet::P, x(kOutbColumn) - kDiffPastContact, x(kGndRight) + kDiffPastContact, kPdiff0, kPdiff1);
  // Latch gates: P1 (gate OUT_B, pad on row c) and P2 (gate OUT, pad on row b), shared with
  // N1/N2 in 2N-2N2P. The input gates run up to row d, as in the lab-1 BUF.
  if (n_latch) {
    full_stripe(c, g(kGndLeft));
    full_stripe(c, g(kOutbColumn));
  } else {
    p_stripe(c, g(kGndLeft), kRowC);
    p_stripe(c, g(kOutbColumn), kRowB);
  }
  for (int i : {kOutEdge, kGndRight}) n_stripe(c, g(i), kRowD);

  // n contacts; the edge ones (OUT, OUT_B) widen to hold their pins on the first and last track.
  const Box out_pin = n_contact(c, x(kOutEdge), tmpl::track_x(0) - x(kOutEdge));
  const Box outb_pin = n_contact(c, x(kOutbEdge), tmpl::track_x(kSites - 1) - x(kOutbEdge));
  for (int i : {kGndLeft, kGndRight}) strap_to_rail(c, n_contact(c, x(i)), false);
  for (int i : {kOutEdge, kOutbEdge}) n_mcon(c, x(i));
  if (n_latch)
    for (int i : {kOutColumn, kOutbColumn}) {
      n_contact(c, x(i));
      n_mcon(c, x(i));
    }
  // Each rail: met1 from its edge drain to its column, up to the pfet drain.
  n_level_met1(c, x(kOutEdge), x(kOutColumn));
  n_level_met1(c, x(kOutbColumn), x(kOutbEdge));
  for (int i : {kOutColumn, kOutbColumn}) {
    p_contact(c, x(i), true);
    column_met1(c, x(i));
  }
  for (int i : {kGndLeft, kGndRight}) p_contact(c, x(i), false);  // the pfets' clock sources

  // Inputs: A on row a at N6, A_B on row d at N5.
  const Box a = pad(c, g(kGndRight), kRowA), ab = pad(c, g(kOutEdge), kRowD);
  // Rails: OUT on row b from its column to the P2 gate, OUT_B on row c from the P1 gate to its column.
  cross_couple(c, pad(c, g(kOutbColumn), kRowB), x(kOutColumn), kRowB);
  cross_couple(c, pad(c, g(kGndLeft), kRowC), x(kOutbColumn), kRowC);
  c.add(Layer::NwellDrawing, Box{kNwellInset, kNwellFloor, kWidth - kNwellInset, tmpl::kNwellBottom});

  const Box pc = power_clock(c, {x(kGndLeft), x(kGndRight)});
  npc_band(c, g(kOutEdge), g(kGndRight));

  li_pin(c, "A", input_pin(c, a, tmpl::track_x(kSites - 2), tmpl::track_y(2)), PinDir::Input);
  li_pin(c, "A_B", input_pin(c, ab, tmpl::track_x(1), tmpl::track_y(5)), PinDir::Input);
  li_pin(c, "OUT", out_pin, PinDir::Output);
  li_pin(c, "OUT_B", outb_pin, PinDir::Output);
  li_pin(c, "PC", pc, PinDir::Input, PinUse::Clock);
  body_pins(c);
}

}  // namespace wcl::latch_buf
