# Lab 7 (capstone): a GF(2^4) bit-parallel multiplier of WCS-QuAL cells

Grade a candidate with `make grade LAB=7 CANDIDATE=path/to/netlist.v`; `make grade LAB=7`
grades the reference. Each run writes `build/grade/lab7/<run-id>/report.md` (a new folder per
run) beside the routed block, its GDS and picture. `make capstone` runs the reference through
the same checks into `build/capstone/` and prints a summary.

The WCS-QuAL paper proves its logic on this circuit (`../shared/references/000_89f0599a935411cf.txt`,
section V, "Case study: GF (2^4) bit parallel Multiplier", Tables III-V). Here it becomes a
real block: your netlist of our cells, placed and routed on our template with the four
power-clocks as nets of their own, clean in both DRC decks and LVS, and correct after
extraction.

## The function

`c = a * b` in GF(2^4) = GF(2)[x] / (x^4 + x + 1); bit i of a, b, c is the coefficient of x^i.
The paper does not name its polynomial; x^4 + x + 1 is the usual one: irreducible and
primitive (x generates all 15 non-zero elements), and a trinomial, so the reduction costs the
fewest XORs. Bit-parallel: the 16 partial products a_i & b_j, summed (XOR) by degree i + j into
d_0 .. d_6, then reduced with x^4 = x + 1, x^5 = x^2 + x, x^6 = x^3 + x^2:

```
c0 = a0b0 ^ a1b3 ^ a2b2 ^ a3b1                    (d0 ^ d4)
c1 = a0b1 ^ a1b0 ^ a1b3 ^ a2b2 ^ a3b1 ^ a2b3 ^ a3b2  (d1 ^ d4 ^ d5)
c2 = a0b2 ^ a1b1 ^ a2b0 ^ a2b3 ^ a3b2 ^ a3b3        (d2 ^ d5 ^ d6)
c3 = a0b3 ^ a1b2 ^ a2b1 ^ a3b0 ^ a3b3               (d3 ^ d6)
```

The model is `flow/designs/wcl_gf16/gf16_mul.v`; the test `capstone.gf16_model` checks it on
all 256 pairs against its own shift-and-reduce reference.

## What you submit

One flat structural Verilog module `wcl_gf16` of our cells, every pin connected by name:

| port | width | what |
|---|---|---|
| `pc` | 4 | the four trapezoidal power-clocks, a quarter period apart (pc[k] lags pc[k-1] by T/4) |
| `a`, `a_b` | 4 each | operand a, dual rail (a_b[i] = !a[i]), from a stage on pc[3] |
| `b`, `b_b` | 4 each | operand b, dual rail |
| `c`, `c_b` | 4 each | the product, dual rail, leaving on pc[3] for a next stage on pc[0] |

Cells (labs 1 and 4): `wcl__wcs_buf_1` (BUF/NOT), `wcl__wcs_and2_1` (AND/NAND),
`wcl__wcs_or2_1` (OR/NOR), `wcl__wcs_xor2_1` (XOR/XNOR). A dual-rail gate inverts by exchanging
rails: NAND is the AND with OUT and OUT_B swapped, NOT the BUF so. Supply pins (VPWR, VGND,
VPB, VNB) may be left out: the flow connects them. Spec: `lab.txt`.

## The rules (checked in this order; the first failure ends the grade)

1. **library cells**: only the cells above; ports exactly as in the table.
2. **power-clocks**: every PC pin on a block input `pc[k]`, nothing else on them. A power-clock
   is the supply of the gates on it: a cell between the input and a PC pin (a buffer, a gate
   "deriving" a clock) would carry the gates' charge through logic and recover none of it.
   Such a netlist is rejected before routing.
3. **dual rail**: each input pair of a gate (A/A_B, B/B_B) and each output pair (c/c_b) comes
   from one source's pair: one gate's OUT/OUT_B (either order) or one operand's a[i]/a_b[i].
4. **phase**: a gate on pc[k] reads only gates on pc[k-1] (operands count as pc[3]); the
   result comes from gates on pc[3]. A gate reads its inputs while they are held: the stage
   before is in its hold phase exactly while this one evaluates, and in no other phase.
5. **balance**: every path from an operand to a result bit passes through equally many gates;
   a short path is padded with BUFs. (With rule 4 this holds whenever each gate reads the phase
   before; it is checked on its own so a loop or a dangling gate is named.)
6. **function**: all 256 operand pairs, one per power-clock cycle, in Icarus on the cells'
   Verilog models, against the model, read in the result's hold phase after the latency.
7. **place and route** (OpenROAD-flow-scripts, our platform, the core sized at 40 %
   utilization), **Magic DRC** (full) and the **kit's KLayout deck** on the merged GDS with zero
   errors, **LVS** (netgen) of Magic's extraction against the routed netlist with each cell's CDL,
   by the cells' rule (no property error, every pin matched; `checks/lvs_report.sh`).
8. **extracted simulation**: the routed block extracted by Magic with R and C (wires' resistance
   and every parasitic capacitance; about 9400 resistors for the reference; an error line in
   Magic's log fails the check, naming the nodes), simulated in ngspice at 10 MHz, tt, 27 C, with the four trapezoidal power-clocks,
   dual-rail operands and 10 fF on each result rail: the corner cases 0 x 0, 0 x F, F x F,
   1 x 1 and 10 random pairs from seed 1, the same on every grade (the seed is in the report;
   `WCL_SIM_SEED=N make grade LAB=7 ...` draws others), every result read in the
   middle of its hold phase; no mismatch with the model, both rails on the right side of 0.9 V.

Score, only when everything passes: your routed core area over the reference's (3315.1 um2,
`lab.txt`), so 1.00 is the reference and lower wins. Fewer or smaller cells give a smaller core.

## The reference (`flow/designs/wcl_gf16/gen_gf16.py`)

Generated from the polynomial: stage 0 (pc[0]) forms the 16 partial products with AND gates;
each later stage pairs every result bit's signals into XORs, taking first the pairs that
several bits share (a1b3 ^ a2b2 for c0 and c1, a2b3 ^ a3b2 for c1 and c2), and passes an odd
one through a BUF. c1 has 7 terms, so 3 XOR levels: depth 4, one stage per power-clock, and the
result leaves on pc[3].

| | |
|---|---|
| depth | 4 gates (AND, then 3 XOR levels) on pc[0], pc[1], pc[2], pc[3] |
| latency | 1 power-clock cycle (an operand pair read at pc[0]'s evaluate is held on c in pc[3]'s hold) |
| gates | 16 AND, 16 XOR, 5 BUF (416 + 416 + 40 = 872 sites of cells) |
| routed | 329 instances with taps and fills, core 58.56 x 56.61 um = 3315.1 um2 |

The reference is not the smallest: its greedy pairing splits d4 = a1b3 ^ a2b2 ^ a3b1 between
c0 and c1. Sharing d4 whole gives 15 XORs and 6 BUFs at the same depth (854 sites), a score
below 1.00; `neutral_15xor.v` is that netlist, kept for the tests (a grader must pass an honest
different netlist), so try it yourself before you read it.

## The rejects the grader must catch (`rejects.txt`, made by `tests/gf16/make_rejects.py`)

The first three are the issue's; the last two show the other static checks failing.


| copy | change | rejected by |
|---|---|---|
| `xnor` | one XOR's OUT and OUT_B exchanged: an XNOR | function (all 256 pairs wrong in c0) |
| `missing_buf` | a pad BUF removed, its reader wired to the BUF's input | phase (a pc[3] gate reads pc[1]) |
| `pc_from_logic` | a gate's PC pin on another gate's OUT | power-clocks, before routing |
| `mixed_rails` | a gate's A_B from another gate than its A | dual rail |
| `foreign_cell` | a pad BUF replaced by the static CMOS `wcl__buf_1` | library cells |

Each is made from the freshly generated reference in the test run and graded as
`make grade LAB=7 CANDIDATE=<copy>.v` would (tests `lab7_gf16.reject_*`): it must fail at its
check, every earlier check passing, with no score and nothing routed. The reference passes the
same grader in `capstone.reference`, the rejects' fixture. `capstone.extracted_sim_damage`
shows the last check can fail too: the reference's extraction with c[1]'s two rails exchanged
mismatches on all four corner cases.
