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
5. LVS against `wcl__wcs_buf_1.cdl`; 6. device models and minimum W/L in the extraction;
7. extraction with parasitics (R and C where Magic's extresist runs, else C);
8. the energy bench at tt and ss (10 MHz, 10 fF on each rail, every input transition in one
   ngspice session): %NED against the reference's committed bound
   (`cells/wcl__wcs_buf_1/ned_bound.txt`, with its rule);
9. hold-phase samples of both rails against the Verilog model in Icarus, at tt and ss.

The area score is the candidate's width in sites over the reference's (9 sites); lower wins
once every check passes.

## Reference results (10 MHz, 10 fF, extracted R and C)

See `build/grade/lab1/*-reference/report.md` after `make`; at the time of writing tt gives
Eav 7.23 fJ and %NED 4.02, ss Eav 8.44 fJ and %NED 3.55. The schematic alone gives %NED
0.001: what remains after extraction is wiring. Both rails' inputs and cross-couplings must
cross once at the cell centre, and the net that hops over the other in met1 there picks up
a little more coupling to the outputs than its mirror image; input-to-output coupling is what
turns into data-dependent clock energy when the input falls in the hold phase.
