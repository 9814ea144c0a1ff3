# Lab 1: WCS-QuAL NOT/BUF

Grade a candidate with `make grade LAB=1 CANDIDATE=path/to/cell.mag` (or a generator `.cpp`
that defines `void draw_candidate(wcl::Cell&)` on our core). `make grade LAB=1` grades the
reference. Reports land in `build/grade/lab1/<run-id>/report.{md,json}`.

## Where the circuit comes from

Section IV of the WCS-QuAL paper (`../shared/references/000_89f0599a935411cf.txt`, "Proposed
logic without charge sharing") describes the gate in words and in its timing diagram:

- **A latch on the two output rails.** Two pMOS have their sources on the power-clock and
  their gates cross-coupled to the opposite rail (P1: PC to OUT, gate OUT_B; P2: PC to
  OUT_B, gate OUT). Two nMOS hold the low rail to ground, also cross-coupled (N1: OUT to
  GND, gate OUT_B; N2: OUT_B to GND, gate OUT). In the hold phase these four keep the rails
  where evaluation left them after the input has gone away.
- **An evaluation network to the power-clock.** nMOS N3 joins PC to OUT and is gated by A;
  N4 joins PC to OUT_B and is gated by A_B. With A high, the rising power-clock charges OUT
  through N3 and P1 together, a transmission pair, so the charge follows the ramp without
  the non-adiabatic step a lone nMOS would leave (V_tn below the clock).
- **An evaluation network to ground, gated by the complementary input.** N6 joins OUT_B to
  GND and is gated by A; N5 joins OUT to GND and is gated by A_B. The paper's key point:
  the input rises while the power-clock is still low (its idle phase), so N6 discharges
  the rail that must end low *before* evaluation starts. The charge the previous cycle left
  on that rail (the recovered rail stops near |V_tp|) is removed with no separate discharge
  input, which is what SPGAL and EE-SPFAL need.

That gives the eight transistors of `wcl__wcs_buf_1.cdl`. NOT and BUF are the same cell:
OUT = A is the buffer, OUT_B = !A the inverter.

**Sizing for SKY130.** The paper draws every device at its technology minimum (W = 220 nm,
L = 180 nm in 180 nm CMOS) to keep the internal capacitance low. We do the same with the
kit's minimum for `sky130_fd_pr__nfet_01v8` and `pfet_01v8`: W = 0.42 um, L = 0.15 um. The
latch does not ratio against anything (the clock supplies the charge through the evaluation
transistors), so no device needs to be wider.

## Phases

The gate runs on one of four trapezoidal power-clocks, each a quarter period behind the last.
Its inputs come from the stage one quarter period earlier, so an input rail is high exactly
while this gate's clock is in evaluate and rises and falls in this gate's idle and hold:

```
           | idle      | evaluate  | hold      | recover   |
PC         |___________/¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\___________|
A (=1)     /¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\_______________________|   rises in idle, falls in hold
A_B (=0)   |_______________________________________________|
OUT        |___________/¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\___________|   follows PC through N3+P1
OUT_B      \___________|_______________________|___________|   pulled to 0 by N6 in idle
```

- idle: PC = 0. The new input turns on N6 (for A = 1), which empties OUT_B; N3 is on but
  PC is 0, so nothing flows into OUT yet.
- evaluate: PC ramps up; OUT follows it through N3 and P1; the latch holds OUT_B low.
- hold: PC stays high while the input falls; N3 turns off and the latch keeps OUT high,
  OUT_B low. The next stage samples here.
- recover: PC ramps down and OUT's charge flows back into the clock through P1 until P1
  turns off near |V_tp|; the next idle phase clears what is left.

The Verilog model (`cells/wcl__wcs_buf_1/wcl__wcs_buf_1.v`) says the same digitally: both
rails 0 while PC is low, the value sampled at the rising PC edge while PC is high.

## What the grader checks, in order

1. the layout can be read (Magic .mag, or a generator that compiles and runs);
2. template: 3.33 um high, whole 0.48 um sites, exactly the spec's pins, signal pins holding
   an mcon at a li1 track crossing, PC on track 7, only standard-cell device types;
   pin access: on every signal and clock pin a router's li1-to-met1 via fits somewhere,
   0.14 um from the met1 of the cell's other nets (else the router stops with DRT-0073);
3. Magic DRC (full) and 4. KLayout DRC (the kit's deck) with the candidate between two taps;
5. LVS against `wcl__wcs_buf_1.cdl`: netgen must match the circuits with no property error
   (every device's W and L, and the count of parallel devices it merges) and every pin
   matched, or the check names the device and property with both values, or the pin;
6. device models and minimum W/L in the extraction;
7. extraction with parasitics (R and C where Magic's extresist runs, else C); an error line in
   Magic's log ("Error in extracting node OUT": a net left out of the netlist Magic still
   writes) fails it, naming the node;
8. the energy bench at tt and ss (10 MHz, 10 fF on each rail, every input transition in one
   ngspice session): %NED against the reference's committed bound
   (`cells/wcl__wcs_buf_1/ned_bound.txt`, with its rule);
9. hold-phase samples of both rails against the Verilog model in Icarus, at tt and ss.

The area score is the candidate's width in sites over the reference's (8 sites); lower wins
once every check passes.

## Reference results (10 MHz, 10 fF, extracted R and C)

See `build/grade/lab1/*-reference/report.md` after `make`. At the time of writing: tt Eav
7.23 fJ, %NED 0.047; ss Eav 8.37 fJ, %NED 0.062 (the schematic alone: %NED 0.001). The
previous 9-site reference gave 4.02 and 3.55.

## Balance: what makes the energy depend on the data after extraction

The schematic spends the same energy in every cycle; after extraction the wiring decides.
Adding 0.1 fF between OUT and one net of the extracted reference and re-running the bench
(tt, 10 MHz) shows that not every femtofarad costs the same:

| 0.1 fF from OUT to | 0->0 | 0->1 | 1->1 | 1->0 | why |
|---|---|---|---|---|---|
| A (high when OUT rises) | 0 | +0.370 | +0.370 | 0 | A falls in hold while the latch holds OUT at PC: the clock refills the coupling at full swing (C V^2 = 0.32 fJ) |
| A_B, VGND or VNB | 0 | +0.046 | +0.046 | 0 | charged and recovered with the rail (adiabatic) |
| VPWR or VPB (1.8 V) | 0 | -0.087 | +0.046 | +0.133 | as above, and the bench counts each supply's charge per cycle: the 1.8 V supply's share moves between consecutive cycles |

So a layout is balanced when, for every net, the rising rail's coupling to it equals its
mirror rail's coupling to the mirror net, and the couplings to the high input and to the
1.8 V supplies matter most. The 9-site reference was a mirror image about the cell centre in
which both pairs (A/A_B and the latch cross-couplings) swapped rows at the centre, one net of
each pair hopping over the other in met1. Those hops were the whole imbalance: OUT_B~A_B
0.235 fF against OUT~A 0.158 fF, OUT_B~VPWR 0.066 against OUT~VPWR 0.032. No choice of who
hops, which way the hop turns or where it sits (560 variants, extracted) brought the
weighted difference below about 0.5 %.

The 8-site reference has no crossings at all (`cells/wcl__wcs_buf_1/plan.hpp`):

- one n chain, a mirror image about the power-clock's shared contact in the middle:
  `OUT | N5 A_B | GND | N1 | OUT | N3 A | PC | N4 A_B | OUT_B | N2 | GND | N6 A | OUT_B`;
- every net on one li1 row, bottom to top A (N3 to N6), OUT (its column to the N2/P2 gate),
  OUT_B (the N1/P1 gate to its column), A_B (N5 to N4). The rows are a half-turn image of
  themselves (x -> w - x with A <-> A_B, OUT <-> OUT_B), so each rail has its own high input
  on the neighbouring row over the same length, and the other input two rows away;
- every input gate stripe runs up to the top row, so each crosses the rail rows as its twin;
- the nwell comes down to 1.15 um inside the cell, so both rail rows lie over it and couple
  alike to the 1.8 V well (OUT's row is below the template's nwell edge, OUT_B's above it);
- the devices themselves are not a half-turn image (n below, p with the clock's sources
  above), which leaves A_B 0.035 fF closer to PC than A and A 0.015 fF further from OUT than
  A_B from OUT_B, both refilled in hold. OUT's row runs 0.425 um past its pad along A's row to
  even them; the trim was chosen on extracted netlists and checked at tt and ss.

How well the grader's balance table (weighted spread x 3.7 fJ/fF, from the extracted netlist
alone) predicts the simulated spread between the dearest and the cheapest cycle (tt, 10 MHz):

| copy | weighted spread (fF) | predicted (fJ) | simulated Emax - Emin (fJ) | %NED |
|---|---|---|---|---|
| reference | 0.0002 | 0.001 | 0.003 | 0.047 |
| pin A moved along its li1 | 0.0000 | 0.000 | 0.003 | 0.037 |
| fill site at the right | 0.0005 | 0.002 | 0.004 | 0.052 |
| A's li1 stretched 0.4 um left | 0.0416 | 0.154 | 0.152 | 2.06 |
| A_B's li1 stretched 0.4 um right | 0.0446 | 0.165 | 0.175 | 2.36 |
| fill, A_B stretch and pin move | 0.0448 | 0.166 | 0.169 | 2.28 |
| about 2 fF of drain on OUT_B (reject) | 0.3251 | 1.203 | 0.969 | 11.83 |

The rank is right in every case and the size within 25 % wherever the spread is above the
bench's own resolution (a few aJ); the reject is caught because drain diffusion now counts at
its zero-bias junction value (without it the table saw 0.078 fJ there).

The extracted netlist after the trim: OUT~A 0.264 / OUT_B~A_B 0.235 fF, PC~A 0.041 / PC~A_B
0.080 fF (together balanced), OUT~VPB 0.169 / OUT_B~VPB 0.171 fF, OUT~VPWR 0.043 / OUT_B~VPWR
0.040 fF. The grader's balance table weighs the refilled part and the rest as the table above
measures (1 and 0.125) and lists the 1.8 V part apart.

A learner's layout moves easily: the neutral copies show an input's li1 stretched 0.4 um
beside the rail rows raising %NED by about 2 points (2.36 % for A_B stretched right), which is
why this lab's bound is 2.62 % at tt (the rule in `ned_bound.txt`), while 2 fF on one rail
gives 11.8 %.

## Corners and supply (make corners, make sweep)

After R+C extraction, every input transition, 10 fF per rail (`build/corners/corners.md`, `build/sweep/sweep.md`; measured December 2026). Corners: the WCS-QuAL paper's Table III choices at 10 MHz; the paper's figures are its GF(2^4) multiplier of the same style (180 nm), so they compare in trend only.

| gate | corner | Eav (fJ) | %NED | %NSD | functional | paper Eav (fJ) | paper %NED | paper %NSD |
|---|---|---|---|---|---|---|---|---|
| BUF | FF (1.98 V, 100 C) | 6.26 | 0.358 | 0.173 | PASS | 280.13 | 0.853 | 0.334 |
| BUF | SS (1.62 V, 0 C) | 8.79 | 0.194 | 0.0947 | PASS | 173.25 | 0.455 | 0.240 |
| BUF | SF (1.62 V, 100 C) | 6.76 | 0.0692 | 0.0316 | PASS | 183.32 | 0.587 | 0.304 |
| BUF | FS (1.98 V, 0 C) | 6.72 | 0.263 | 0.123 | PASS | 241.14 | 0.657 | 0.340 |
| BUF | TT (1.8 V, 27 C) | 7.23 | 0.0466 | 0.0202 | PASS | 189.50 | 0.250 | 0.129 |

Supply (every supply, the power-clock and the input swing scaled together; tt, 27 C). The paper (Table IV, its multiplier at 10 MHz): WCS-QuAL works from 1.8 V down to 0.5 V.

| gate | rate | lowest working supply | there: Eav (fJ), %NED | first failure below it | lowest supply with %NED < 1 |
|---|---|---|---|---|---|
| BUF | 10 MHz | 0.75 V | 5.30, 26.9 | 0.7 V: cycle 0: OUT_B at 0.43 V, wanted high | 1 V |
| BUF | 1 MHz | 0.6 V | 2.99, 46.7 | 0.55 V: cycle 2: OUT at 0.14 V, wanted high | 0.7 V |

Below the supply where %NED stays under 1 % the gate still switches, but its energy follows
the data: at the lowest working supply %NED is tens of percent. Our sky130 gates stop at
0.75-0.8 V (10 MHz) and 0.6-0.65 V (1 MHz), not at the paper's 0.5 V (180 nm): with every
supply scaled, the outputs no longer reach 0.7 of the supply mid-hold (the failures name the
rail and level).
