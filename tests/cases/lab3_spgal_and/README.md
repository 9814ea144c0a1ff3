# Lab 3: SPGAL AND/NAND with a discharge input

Grade a candidate with `make grade LAB=3 CANDIDATE=path/to/cell.mag` (or a generator `.cpp`
that defines `void draw_candidate(wcl::Cell&)` on our core). `make grade LAB=3` grades the
reference, `wcl__spgal_and2_1` (9 sites). Reports land in
`build/grade/lab3/<run-id>/report.{md,json}`.

## Where the circuit comes from

Section III of the WCS-QuAL paper (`../shared/references/000_89f0599a935411cf.txt`) lists four
shortcomings of SPGAL and EE-SPFAL; read together with Fig. 1(a) they fix the gate:

- Both styles are based on PFAL and share one RC model (Fig. 1(c)): pMOS latch transistors with
  their sources on the power-clock, nMOS evaluation networks from the power-clock to each rail
  in parallel with that rail's pMOS. For AND/NAND that is A and B in series to OUT and A_B and
  B_B in parallel to OUT_B, so the two rails never charge the same capacitance.
- Both need a **discharge input**, active only in the idle phase, that joins both rails to
  ground before the next evaluation (one nMOS per rail, gated by DIS).
- SPGAL has **no cross-coupled pull-down**: the third shortcoming is that its structure is
  unstable because the complement node, with nothing holding it, couples to the node that
  follows the power-clock through evaluation, hold and recovery and can rise above V_tn; the
  fourth is that near V_tn it may lose its function altogether (Fig. 2(a) and section V's PVT
  and supply-scaling runs, where SPGAL fails at several corners and below 0.6 V).

So SPGAL here is lab 2's EE-SPFAL without N1 and N2: the eight transistors of
`wcl__spgal_and2_1.cdl` (D G S, bodies on VPB/VNB):

| device | drain | gate | source | role |
|---|---|---|---|---|
| P1 (pfet) | OUT | OUT_B | PC | latch: charges and recovers OUT |
| P2 (pfet) | OUT_B | OUT | PC | latch: charges and recovers OUT_B |
| NA | PC | A | x | true network, power-clock side |
| NB | x | B | OUT | true network, rail side |
| NAB | PC | A_B | OUT_B | complement network |
| NBB | PC | B_B | OUT_B | complement network |
| ND1 | OUT | DIS | VGND | discharge of OUT |
| ND2 | OUT_B | DIS | VGND | discharge of OUT_B |

OUT = A & B (AND), OUT_B = !(A & B) (NAND), every device at the kit minimum (W = 0.42 um,
L = 0.15 um), as in labs 1 and 2.

## Phases and the discharge input

As lab 2 (see its README for the waveforms): the inputs rise in idle and fall in hold; DIS is
high in the first half of idle (T/16 to 3T/16 on the bench) and empties both rails; in evaluate
the selected network and its pMOS carry the rising clock onto one rail; in hold the pMOS latch
keeps the high rail; in recover its charge returns to the clock until the pMOS turns off. The
difference from lab 2 is the low rail: from the end of the DIS pulse to the next one no conducting
path reaches it from ground or the clock, so it floats and is pulled up by
coupling from the rail that follows the clock. DIS is what brings it back to ground each cycle.

The Verilog model keeps DIS as a port and does not use it (both rails are 0 while PC is low).

## The layout (`cells/common/pfal.hpp`, shared with lab 2)

```
n: PC | A | x | B | OUT | DIS | GND | DIS | OUT_B | A_B | PC | B_B | OUT_B
p:                  OUT | P1  | PC  | P2  | OUT_B
```

The same plan as lab 2 with the latch nfets' place taken by the two discharge nfets, so the
tail is gone. P1 and P2 get poly of their own, reaching down to the rows where the
cross-couplings run (P1's pad on row d with OUT_B, P2's on row c with OUT); the discharge
gates' pads sit on row a, DIS's pin over the ground contact between them. The inputs' pins are
placed as in lab 2 (see its README); the chain starts at the edge margin so DIS's and A_B's pins
land on tracks, and the cell is 9 sites, one more than the chain needs, to hold A_B's pin one
track right of B_B's.

## What the grader checks

As lab 2, against `wcl__spgal_and2_1.cdl` and `cells/wcl__spgal_and2_1/ned_bound.txt`; the area
score is the candidate's width in sites over the reference's 9.

## Reference results (10 MHz, 10 fF, extracted R and C)

| corner | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | %NSD | bound |
|---|---|---|---|---|---|---|
| tt | 7.588 | 5.717 | 6.908 | 24.66 | 9.92 | 25.98 |
| ss | 8.642 | 6.818 | 7.974 | 21.11 | 8.27 | 22.34 |

The floating low rail is visible in the hold samples: 0.05 to 0.13 V where lab 2's latch gives
0.00 V, far from the 30 % (0.54 V) the functional check allows, so the reference passes at tt
and ss at 1.8 V (and, on the same bench, at ff, sf and fs). The paper's failures come from
cascades (a raised zero passed on to the next stage's evaluation nfets) and from supplies near
V_tn, neither of which this single-gate 1.8 V bench exercises. The schematic alone gives 22.9 %
at tt: the spread is the circuit's. The paper reports 7.7 % for SPGAL AND/NAND at 10 MHz in its
180 nm process (Table I), with its own input shapes and without counting the discharge input.

## Known weakness of the bound at tt

The 2 fF load on one rail (`dmg_lab3_loaded`) gives 23.61 % at tt, below the reference's own
24.66 %: at tt the extra load happens to even out the SPGAL spread rather than widen it, so no
%NED bound that the reference itself passes can reject it at tt. It is rejected at ss
(24.52 % against 22.34 %). Neutral learner changes (`neutrals.txt`) move the reference by up to
1.07 points, which is what the bound's rule now allows for.

## Corners and supply (make corners, make sweep)

After R+C extraction, every input transition, 10 fF per rail (`build/corners/corners.md`, `build/sweep/sweep.md`; measured December 2026). Corners: the WCS-QuAL paper's Table III choices at 10 MHz; the paper's figures are its GF(2^4) multiplier of the same style (180 nm), so they compare in trend only.

| gate | corner | Eav (fJ) | %NED | %NSD | functional | paper Eav (fJ) | paper %NED | paper %NSD |
|---|---|---|---|---|---|---|---|---|
| AND | FF (1.98 V, 100 C) | 6.19 | 32.1 | 13.3 | PASS | FAIL | FAIL | FAIL |
| AND | SS (1.62 V, 0 C) | 8.36 | 16 | 6.02 | PASS | 164.69 | 2.941 | 1.192 |
| AND | SF (1.62 V, 100 C) | 6.45 | 23.2 | 9.18 | PASS | FAIL | FAIL | FAIL |
| AND | FS (1.98 V, 0 C) | 6.51 | 28.8 | 11.9 | PASS | 284.99 | 2.139 | 1.110 |
| AND | TT (1.8 V, 27 C) | 6.91 | 24.7 | 9.92 | PASS | 218.38 | 2.061 | 0.678 |

Supply (every supply, the power-clock and the input swing scaled together; tt, 27 C). The paper (Table IV, its multiplier at 10 MHz): SPGAL works down to 0.6 V, fails at 0.5 V.

| gate | rate | lowest working supply | there: Eav (fJ), %NED | first failure below it | lowest supply with %NED < 1 |
|---|---|---|---|---|---|
| AND | 10 MHz | 0.75 V | 5.74, 3.88 | 0.7 V: cycle 0: OUT_B at 0.42 V, wanted high | none |
| AND | 1 MHz | 0.6 V | 3.75, 8.34 | 0.55 V: cycle 0: OUT_B at 0.29 V, wanted high | none |

On one gate with ideal input rails SPGAL passes at FF and SF, where the paper's multiplier
fails: its failure is a floating output rail coupled to 0.8-1 V that the next stage reads as a
one, which a single gate driven by ideal rails cannot show (a cascade bench can).
