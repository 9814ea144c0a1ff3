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
| nwell extension (lab 1) | nwell down to y = 1.15 um for x = 0.64 .. w - 0.64 um | both rail rows over the 1.8 V well alike; 0.495 um from the n strip (diff/tap.9 0.34); two abutting extensions 1.28 um apart (nwell.2a 1.27) |

