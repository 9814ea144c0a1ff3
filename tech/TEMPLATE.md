# The row template

The numbers live in `tech/template.hpp` (and the rule values generators draw to in
`tech/rules.hpp`); generators, writers and checks read them from there. This page states them.

| item | value | why |
|---|---|---|
| row height | 3.33 um | 9 horizontal tracks at 0.37 um, offset 0.185 um (as sky130hs) |
| site | `wcl_site`, 0.48 x 3.33 um, CLASS CORE | our own name; width = vertical li1 track pitch |
| vertical li1 tracks | x = 0.24 + 0.48 k | one per site, centred |
| horizontal li1/met1 tracks | y = 0.185 + 0.37 k, k = 0..8 | tracks 0 and 8 lie under the rails |
| met1 rails | **0.48 um wide**, centred on the bottom (VGND) and top (VPWR) edges | flipped rows share them; 0.48 um is the sky130hs flow's met1 follow-pin width, so the PDN straps coincide with the rails; tracks 1-7 stay free (0.245 um from the rail edge to a minimum wire on track 1) |
| li1 under the rails | 0.17 um, mcon on every site | rails are stitched li1-to-met1 so any column can strap to a rail in li1 |
| nwell | y = 1.48 um to the top edge, 0.19 um past the left and right edges | abutting cells merge; a row's end cell still encloses its n+ tap by 0.18 um |
| implants (logic) | nsdm y < 1.48 um, psdm above, whole width | bands continue across every abutment |
| implants (tap) | psdm y < 1.10 um, nsdm above | one implant space (0.38 um) from the logic split, so tap and neighbour implants never meet corner to corner; rows sharing a rail must not hold taps exactly one tap width apart (the flow staggers taps by half their 14 um pitch) |
| n diffusion band | y = 0.135 .. 1.02 um | 0.27 um to the mirrored row's diffusion; 0.19 um below the lower poly contacts |
| p diffusion band | y = 1.985 .. 3.195 um | 0.235 um above the upper poly contacts (licon.9 + psdm.5a) |
| diffusion to left/right edge | >= 0.135 um | 0.27 um between abutting cells |
| poly contact rows | on tracks 3 (y = 1.295) and 4 (y = 1.665) | two rows so a pad and a crossing li1 route can both fit |
| power-clock pin | li1 on track 7 (y = 2.775 um), USE CLOCK, never a rail | beside the p devices whose sources it feeds; 0.385 um clear of the VPWR rail's li1 |
| pins | li1 shapes holding a whole mcon at a track intersection | a router reaches any pin with one mcon from met1 |
| marker | areaid.sc (81/4) over the whole cell; prBoundary (235/4) | Magic types devices as standard-cell devices; LEF SIZE |
| devices | sky130_fd_pr__nfet_01v8 / pfet_01v8 only, W >= 0.42 um, L >= 0.15 um | generators stop with an error below it |
| taps | only in `wcl__tap_1`; at most 14 um apart | the flow's tap pitch; Magic's latch-up rules need 15 um |

## Adiabatic cells (`cells/common/adiabatic.hpp`)

Dual-rail gates use the same frame with a plan of their own between the rails:

| item | value | why |
|---|---|---|
| n strip | y = 0.235 .. 0.655 um (W = 0.42) | minimum devices, as the paper; 0.105 um endcap room to the row edge |
| p strip | y = 2.27 .. 2.69 um (W = 0.42) | the latch pfets only; 0.235 um above the top poly row |
| contact pitch | 0.52 um (licon, 0.1, gate, 0.1, licon) | room for poly pads on neighbouring gates in any rows |
| poly/li1 rows | licon centres at y = 0.93, 1.27, 1.61, 1.95 um | four li1 rows 0.34 apart between the strips |
| rail joins | met1 columns from n drain to p drain | li1 rows cross them freely |
| power-clock | li1 strip on track 7 along the cell, fed from the p sources; met1 columns bring it to the n chains | the clock pin never touches a rail and stays 0.175 um inside the cell edge, so neighbours on other phases never short |
| balance | the layout is a mirror image about the cell centre (true rail left, complement right); in labs 2-4 nets that must cross swap rows once at the centre | equal wiring on both rails |
| balance, lab 1 | no crossings: one shared n chain, every net on one li1 row (A, OUT, OUT_B, A_B bottom to top, a half-turn image of itself), every input stripe up to the top row, nwell brought down to 1.15 um between 0.64 um from each edge, and one measured trim (`cells/wcl__wcs_buf_1/plan.hpp`) | a crossing hop cannot be a mirror image of its twin; the hops were the whole 4 % NED of the 9-site plan (lab 1 README, "Balance") |
| balance, lab 4 | the mirror plan plus five li1 trims per gate (`wcs2.hpp`, `Trim`): the g-pair's lower row and the B-pair's upper row continued outward, the internal nodes' joins shortened, OUT's row continued past its latch column; fitted on extracted netlists, checked by simulation at tt and ss | the internal nodes (0.70 fJ/fF) and the rails' couplings to the high inputs (3.76 fJ/fF) must be even over the four input states (lab 4 README, "Balance trims") |
| nwell extension (lab 1) | nwell down to y = 1.15 um for x = 0.64 .. w - 0.64 um | both rail rows over the 1.8 V well alike; 0.495 um from the n strip (diff/tap.9 0.34); two abutting extensions 1.28 um apart (nwell.2a 1.27) |

## Single-rail cells (ADCL, `cells/wcl__adcl_nand2_1/plan.hpp`)

The lab-6 NAND2 uses the adiabatic strips, rows and contact pitch above, without the mirror:

| item | value | why |
|---|---|---|
| plan | p: PC, D1, PS, A, Y, B, PS, D1, PC; n: Y, A, x, B, NS, then four D2 fingers between NS and PC contacts | a static NAND2 (A and B shared by nfet and pfet) with its supply and return diodes on the power-clock |
| diodes | diode-connected minimum fets in parallel: two pfets (D1), four nfets (D2) | the output's levels at ss (lab 6 README, "Diodes") |
| power-clock | li1 strip on track 7 from the p sources; met1 columns from the n PC contacts | as the dual-rail cells |
| pins | A, B on row b at x 0.72 / 1.68 um; Y on its n drain at x 0.72 um | a via there clears Y's and PC's met1 columns |

## Body tie of the latch pfets (measured, issue 12)

The latch pfets' sources are on the power-clock. Their body could be the row's nwell (VPB,
1.8 V, as drawn) or an nwell island of their own tied to PC. Measured on 2026-12-16, 10 MHz,
10 fF per rail, 1.8 V, every transition, the lab bench (`tests/cases/bodytie/` reproduces it):

| netlist | body of P1/P2 | sites | tt Eav (fJ) | tt %NED | ss Eav (fJ) | ss %NED |
|---|---|---|---|---|---|---|
| schematic (lab 1 CDL) | VPB | - | 4.85 | 0.001 | 5.67 | 0.000 |
| schematic | PC | - | 3.42 | 0.000 | 3.93 | 0.000 |
| extracted, 9-site reference of the time | VPB | 9 | 7.23 | 4.02 | 8.44 | 3.55 |
| extracted, PC-well candidate | PC island | 11 | 5.63 | 13.3 | 6.34 | 11.5 |
| extracted, 8-site reference (today) | VPB | 8 | 7.23 | 0.047 | 8.37 | 0.062 |

What the PC well costs:

- Area: Magic applies nwell.2a (1.27 um) between any two nwells. The flipped row's VPB well
  starts at our top edge, so the island must end 1.27 um below it (at 2.06 um), which moves the
  p strip to 1.175 .. 1.595 um and leaves one li1 row between the strips; the neighbours' well
  (0.19 um past their edge) keeps the island 1.46 um from each side. Two p strips, a butted
  n-tap and enclosure make the island 2.25 um wide: 11 sites against 9 (+22 %).
- Abutment: any template cell may sit beside it (islands of two such cells stand 3.03 um
  apart), but the row's VPB well is broken there, so tap insertion must treat the cell as a
  well break; the p strip and the nwell leave the template's bands.
- Forward bias: at the end of recover the rail stays near |Vtp| while PC reaches 0 V, so the
  p+ drain / nwell junction is forward-biased by 0.50 V (tt) and 0.55 V (ss) every cycle; with
  the body on VPB the largest V(rail) - 1.8 V is -0.07 mV.
- Balance: with one li1 row between the strips the inputs must cross differently (one in li1,
  one in met1), and the candidate's %NED is 13.3 % at tt.

**Choice: VPB.** The PC body saves 22-31 % of the energy (energy x area 61.9 against 65.1 at
tt) but costs 2 sites, a well break, a forward-biased junction every cycle and, in the only
plan that fits, the balance these cells exist for. The energy targets stay open on the
figures list with this as their limit: the 8-site reference's 7.23 fJ is 4.85 fJ of schematic
plus about 2.9 fF of extracted wiring per rail (the 9-site plan had 3.5).
