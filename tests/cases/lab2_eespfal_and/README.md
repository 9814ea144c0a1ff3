# Lab 2: EE-SPFAL AND/NAND with a discharge input

Grade a candidate with `make grade LAB=2 CANDIDATE=path/to/cell.mag` (or a generator `.cpp`
that defines `void draw_candidate(wcl::Cell&)` on our core). `make grade LAB=2` grades the
reference, `wcl__eespfal_and2_1` (10 sites). Reports land in
`build/grade/lab2/<run-id>/report.{md,json}`.

## Where the circuit comes from

The WCS-QuAL paper (`../shared/references/000_89f0599a935411cf.txt`) does not redraw EE-SPFAL
in words; it compares against it. Section III and Fig. 1(b) give what we need:

- EE-SPFAL is built on **PFAL**: a latch of two pMOS with their sources on the power-clock and
  two nMOS to ground, all four gates cross-coupled to the opposite rail, and nMOS evaluation
  networks from the power-clock to each rail, in parallel with that rail's pMOS. The paper's
  PVT discussion (section V) says that EE-SPFAL's latch is made of two pMOS and two nMOS, and
  that the cross-coupled nMOS hold the low rail at ground through evaluation, hold and part of
  recovery.
- For AND/NAND the true rail's network is the AND of the true inputs (A and B in series) and
  the complement rail's is the OR of the complement inputs (A_B and B_B in parallel). The two
  rails therefore never see the same network: Fig. 1(c) of the paper draws the RC model of the
  four input cases and points out that in none of them do the two outputs charge the same
  capacitance. That asymmetry is the circuit's, and this lab keeps it.
- **A discharge input**. The paper's first criticism of SPGAL and EE-SPFAL is that each needs an
  extra input that joins both output rails to ground before the next evaluation, active only in
  the idle phase of the power-clock; in a four-phase system that means four more phases of a
  signal to generate and route. Here it is one nMOS from each rail to ground, both gated by DIS.

That gives the ten transistors of `wcl__eespfal_and2_1.cdl` (D G S, all bodies on VPB/VNB):

| device | drain | gate | source | role |
|---|---|---|---|---|
| P1 (pfet) | OUT | OUT_B | PC | latch: charges and recovers OUT |
| P2 (pfet) | OUT_B | OUT | PC | latch: charges and recovers OUT_B |
| N1 | OUT | OUT_B | VGND | latch: holds OUT low while OUT_B is high |
| N2 | OUT_B | OUT | VGND | latch: holds OUT_B low while OUT is high |
| NA | PC | A | x | true network, power-clock side |
| NB | x | B | OUT | true network, rail side |
| NAB | PC | A_B | OUT_B | complement network |
| NBB | PC | B_B | OUT_B | complement network |
| ND1 | OUT | DIS | VGND | discharge of OUT |
| ND2 | OUT_B | DIS | VGND | discharge of OUT_B |

OUT = A & B (AND), OUT_B = !(A & B) (NAND). Every device is the kit minimum,
`sky130_fd_pr__nfet_01v8` / `pfet_01v8` at W = 0.42 um, L = 0.15 um, as the paper draws every
device at its technology's minimum and as lab 1 does.

## Phases and the discharge input

The gate runs on one of four trapezoidal power-clocks; its inputs come from the stage one
quarter period earlier, so they rise in this gate's idle phase and fall in its hold phase.

```
           | idle      | evaluate  | hold      | recover   |
PC         |___________/¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\___________|
DIS        |__/¯¯¯¯¯\__|___________|___________|___________|   first half of idle only
A, B (=1)  /¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\_______________________|
OUT        |___________/¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\___________|   follows PC through NA-NB and P1
OUT_B      \__|________|_______________________|___________|   emptied by ND2, then held by N2
```

- idle: PC = 0. DIS pulses high and ND1/ND2 empty both rails of what recovery left (a
  recovered rail stops near |V_tp|, where P1 or P2 turns off). The new inputs arrive.
- evaluate: PC ramps up. With A = B = 1 the series pair NA-NB and P1 form a transmission pair
  to OUT; OUT rising turns N2 on and P2 off, so OUT_B stays at ground. With either input 0, NAB
  or NBB (with P2) charges OUT_B instead and N1 holds OUT.
- hold: PC stays high while the inputs fall; the latch (P1/N2 or P2/N1) keeps the rails. The
  next stage samples here.
- recover: PC ramps down and the high rail's charge returns to the clock through its pMOS
  until the pMOS turns off; the next idle phase's DIS pulse clears the rest.

DIS is not part of the dual-rail data: it is the same for every input value. The bench drives
it high from T/16 to 3T/16 of every cycle (inside idle, with T/16 ramps), and its energy is
counted with the clock's. The Verilog model keeps DIS as a port and does not use it: in the
model both rails are already 0 while PC is low, and the hold phase holds the value sampled at
the rising PC edge.

## The layout (`cells/common/pfal.hpp`, shared with lab 3)

One n chain holds every nfet, the two latch pfets sit above its middle:

```
n: PC | A | x | B | OUT | N1 | GND | N2 | OUT_B | A_B | PC | B_B | OUT_B | DIS | GND | DIS | OUT
p:                  OUT | P1 | PC  | P2 | OUT_B
```

The series node x has no contact. N1/P1 and N2/P2 share their poly stripes. The inputs stay off
rows c and d, so the two rails' cross-couplings have those rows to themselves:
OUT runs in li1 on row c from its latch drain over P2's pad to the tail's OUT contact, OUT_B on
row d from P1's pad over its latch drain to its second contact; the n and p drains of each rail
join on met1 columns and the power-clock reaches the two n PC contacts by met1 columns from the
track-7 strip. Nothing crosses, so no net hops in met1. The circuit is not balanced and the plan
does not try to be.

Every rail and PC contact's met1 column crosses the li1 rows 0.52 um from the next, too close
for a router's via (0.23 um of met1, 0.14 um from each column) between them. So each input pin
sits where no column is near, on a routing track: B on row a over the contact-free node x, DIS
on row a over the tail's ground contact; A's gate rises through node x's window to a pad on
track 6; A_B's gate rises beside the p strip's OUT_B end and runs along track 7 to a pad right
of the inner PC column, and B_B's gate rises to a pad below it, where no met1 reaches above
row d. Their pins (track 7 and track 6) are one track apart so each takes its own met2 track.
`python3 flow/checks/pin_access.py LEF` lists where each pin takes a via.

## What the grader checks, in order

1. the layout can be read; 2. template (3.33 um high, whole sites, exactly the spec's pins -
   A, A_B, B, B_B, DIS, OUT, OUT_B on li1 track crossings, PC on track 7, rails and bodies)
   and pin access (a router's via fits on every signal and clock pin; `dmg_lab2_sealed_b`,
   B's window covered by OUT's met1, is clean in DRC and LVS and fails here);
3. Magic DRC (full) and 4. KLayout DRC with the candidate between two taps;
5. LVS against `wcl__eespfal_and2_1.cdl` (no property error, every pin matched, as in lab 1);
6. device models and minimum W/L;
7. extraction with parasitics (no error line in Magic's log, as in lab 1);
8. the energy bench at tt and ss (10 MHz, 10 fF per rail, every ordered pair of the four input
   values in one ngspice session, 16 transitions): %NED against
   `cells/wcl__eespfal_and2_1/ned_bound.txt`;
9. hold-phase samples of both rails against the Verilog model, at tt and ss.

The area score is the candidate's width in sites over the reference's (10 sites).

## Reference results (10 MHz, 10 fF, extracted R and C)

| corner | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | %NSD | bound |
|---|---|---|---|---|---|---|
| tt | 8.060 | 6.933 | 7.617 | 13.99 | 5.47 | 15.48 |
| ss | 9.220 | 8.143 | 8.797 | 11.68 | 4.42 | 13.05 |

The cheapest cycles end in A = 0, B = 1 (one complement nfet charges OUT_B and the series node
x sits with OUT at ground through NB), the dearest in A = 1, B = 0 (OUT_B charged, and x is
charged from the clock through NA as well). The schematic alone gives 15.0 % at tt, so the
spread is the circuit's; the paper reports 5.0 % for EE-SPFAL AND/NAND at 10 MHz in its 180 nm
process (Table I), with its own input shapes and without counting the discharge input.

## Corners and supply (make corners, make sweep)

After R+C extraction, every input transition, 10 fF per rail (`build/corners/corners.md`, `build/sweep/sweep.md`; measured December 2026). Corners: the WCS-QuAL paper's Table III choices at 10 MHz; the paper's figures are its GF(2^4) multiplier of the same style (180 nm), so they compare in trend only.

| gate | corner | Eav (fJ) | %NED | %NSD | functional | paper Eav (fJ) | paper %NED | paper %NSD |
|---|---|---|---|---|---|---|---|---|
| AND | FF (1.98 V, 100 C) | 6.71 | 20.7 | 8.48 | PASS | 189.83 | 2.227 | 1.067 |
| AND | SS (1.62 V, 0 C) | 9.31 | 8.3 | 3.21 | PASS | 106.90 | 1.421 | 0.620 |
| AND | SF (1.62 V, 100 C) | 7.13 | 13 | 5.01 | PASS | 97.299 | 2.784 | 1.454 |
| AND | FS (1.98 V, 0 C) | 7.11 | 16.9 | 6.94 | PASS | 148.00 | 1.688 | 0.613 |
| AND | TT (1.8 V, 27 C) | 7.62 | 14 | 5.47 | PASS | 119.41 | 1.615 | 0.470 |

Supply (every supply, the power-clock and the input swing scaled together; tt, 27 C). The paper (Table IV, its multiplier at 10 MHz): EE-SPFAL works from 1.8 V down to 0.5 V.

| gate | rate | lowest working supply | there: Eav (fJ), %NED | first failure below it | lowest supply with %NED < 1 |
|---|---|---|---|---|---|
| AND | 10 MHz | 0.8 V | 6.55, 6.99 | 0.75 V: cycle 6: OUT at 0.45 V, wanted high | none |
| AND | 1 MHz | 0.65 V | 4.15, 9.34 | 0.6 V: cycle 6: OUT at 0.35 V, wanted high | none |
