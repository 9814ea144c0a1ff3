# Lab 5: ECRL and 2N-2N2P NOT/BUF

Two gates, one page: the two classic dual-rail adiabatic families, each as a NOT/BUF
(OUT = A, OUT_B = !A while the power-clock PC holds).

```
make grade LAB=5 GATE=ecrl_buf                                # the ECRL reference (score 1.00)
make grade LAB=5 GATE=2n2n2p_buf CANDIDATE=path/to/cell.mag   # or a generator .cpp
```

A `.mag` candidate is named after its cell: `wcl__ecrl_buf_1.mag` or `wcl__2n2n2p_buf_1.mag`.
Reports land in `build/grade/lab5/<run-id>/`. The grader, its checks and the bench are lab 1's
(`../lab1_wcs_buf/README.md`, "What the grader checks"); the area score is over 7 sites.

## Where the circuits come from

Neither family's own paper is among `../shared/references/`; this is the circuit as the
literature states it (ECRL: Moon and Jeong, IEEE JSSC 1996; 2N-2N2P: Kramer, Denker, Flower and
Moroney, ISLPED 1995, reference [14] of the WCS-QuAL paper `000_89f0599a935411cf.txt`), in our
words and with the WCS-QuAL paper's section IV for the behaviour the three share.

**ECRL** (efficient charge-recovery logic) keeps only what a dual-rail gate cannot do without:

- *A pMOS pair cross-coupled on the rails, sources on the power-clock.* P1 joins PC to OUT and
  is gated by OUT_B; P2 joins PC to OUT_B and is gated by OUT. Whichever rail is held low turns
  on the pfet of the other rail, and that rail follows the clock up and back down: this is
  where the charge goes out and comes back.
- *An nMOS evaluation network from each rail to ground.* For a buffer, N6 (gate A) joins OUT_B
  to ground and N5 (gate A_B) joins OUT to ground: the true input pulls OUT_B low, its
  complement pulls OUT low. For another function the two networks are the function and its
  dual, as in any dual-rail logic.

That is four transistors (`wcl__ecrl_buf_1.cdl`). While PC is low the new input arrives and
its nfet pulls one rail to ground. As PC rises both pfets see their gates at 0, but the one
whose drain is held by a fully-on nfet (gate at 1.8 V against a pfet barely past threshold)
cannot lift it, so the other rail rises, and as it rises it turns its partner's pfet off. The
gate has no device that fights another for long, so no device needs more than the minimum.

**2N-2N2P** adds one thing: *an nMOS pair cross-coupled from the rails to ground* (N1: OUT to
GND, gate OUT_B; N2: OUT_B to GND, gate OUT), under the same gates as P1 and P2. The rail that
is high holds its partner at ground through N1 or N2, so the low rail is driven for the whole
time the high rail is above V_tn, not only while the input is high. Six transistors
(`wcl__2n2n2p_buf_1.cdl`). The name counts the devices of a gate: 2N (the evaluation nfets),
2N (the latch nfets), 2P (the latch pfets).

Both are the lab-1 WCS-QuAL BUF with devices taken away: WCS-QuAL adds the nfets N3/N4 from PC
to the rails (gated by the inputs), which carry each rail all the way down to 0 V with the
clock; 2N-2N2P lacks them; ECRL lacks N1/N2 as well. Sizing: every device at the kit minimum,
W = 0.42 um, L = 0.15 um, as lab 1.

## Phases

The four-phase power-clock and the input timing are lab 1's (the input rises in this gate's
idle and falls in its hold). For A = 1 following a cycle with A = 0:

```
           | idle      | evaluate  | hold      | recover   |
PC         |___________/¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\___________|
A (=1)     /¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\_______________________|   rises in idle, falls in hold
A_B (=0)   |_______________________________________________|
OUT        |_____________/¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\___,,,,,,,|   follows PC once PC > |V_tp|; stops near |V_tp|
OUT_B      \___________|_____________|~ ~ ~ ~ ~|___________|   emptied by N6 in idle (from |V_tp|, the last cycle's rest)
                                        ECRL: floats in hold (N6 off, P2 off); 2N-2N2P: held by N2
```

- idle: PC = 0. N6 turns on and empties OUT_B. A rail left high by the last cycle stopped near
  |V_tp| when its pfet turned off in recover; it is dumped to ground here, its charge lost.
- evaluate: OUT stays where it is until PC passes |V_tp| (the pfet's gate is at 0 V), then
  follows PC through P1.
- hold: A falls; the next stage samples. In ECRL nothing drives OUT_B any more: it floats at
  the level evaluation left it. In 2N-2N2P, N2 (gate OUT, at 1.8 V) holds it at ground.
- recover: OUT returns its charge to PC through P1 until P1 turns off near |V_tp| (0.67 V for
  the extracted ECRL reference at tt, 0.74 V for 2N-2N2P, measured at the end of recover); it
  stays there until the next idle.

The Verilog models (`cells/wcl__*_buf_1/*.v`) say it digitally, as lab 1's: both rails 0 while
PC is low, the value sampled at the rising PC edge while PC is high.

## Why the energy depends on the data

Both families' energy per cycle depends on whether the output changes, and the cause is in the
circuit, not the layout. Bench of each hand-written schematic (10 MHz, 10 fF, tt): ECRL 1.86 fJ
in a cycle that keeps its output and 10.74 fJ in one that changes it (%NED 82.7); 2N-2N2P
2.08 and 10.52 fJ (%NED 80.2); WCS-QuAL 4.85 fJ in every cycle (%NED 0.001). A cycle that keeps
its output starts its high rail from the |V_tp| the last recovery left there, and the rail
that stays low was already low. A cycle that changes it pays twice: the rail that was high is
dumped to ground from |V_tp| by its evaluation nfet, and the new high rail starts from 0 V
behind a pfet that conducts only once the clock is a threshold above it. WCS-QuAL's nfets from
PC take each rail down to 0 V with the clock and up from 0 V with it, which is what removes
both. That data dependence is what a power-analysis attack reads (the Hamming distance of
consecutive outputs), and why the secure families of labs 1-4 exist.

After extraction the layout adds almost nothing to it (tt, 10 MHz, fJ):

| gate | 0->0 | 0->1 | 1->1 | 1->0 | %NED tt / ss |
|---|---|---|---|---|---|
| ECRL | 2.513 | 15.564 | 2.528 | 15.574 | 83.86 / 85.32 |
| 2N-2N2P | 2.937 | 14.397 | 2.900 | 14.403 | 79.86 / 82.15 |

The two cycles that keep the output differ by 0.015 and 0.036 fJ, the two that change it by
0.010 and 0.006 fJ: the wiring is balanced as lab 1's is; the rest is the circuit's.

## Layout (7 sites, `cells/common/latch_buf.hpp`)

The lab-1 BUF's plan without its clock-side evaluation pair, so the two n chains no longer need
the clock's contact between them and close up to one diffusion space:

```
n:  OUT | N5 A_B | GND [| N1 OUT_B | OUT]    [OUT_B | N2 OUT |] GND | N6 A | OUT_B
p:              PC  | P1 OUT_B | OUT          OUT_B | P2 OUT | PC
```

The bracketed n latch is 2N-2N2P's only difference (ECRL's P1/P2 gates start at their pads).
Every net keeps lab 1's li1 row, and the rows are a half-turn image of themselves (x -> w - x,
A <-> A_B, OUT <-> OUT_B); the nwell comes down under both rail rows as lab 1's does. The clock
reaches the two pfet sources on track 7 in li1; nothing else touches it.

## Rejects (`rejects.txt`, made by `tests/damage/lab5_mutants.cpp` and `lab_lvs_mutants.cpp`)

- `dmg_lab5_*_swapped`: the A and A_B pin labels exchanged. LVS cannot tell (the swap is a
  relabelling of a symmetric circuit); functional sampling sees NOT where the spec asks BUF.
- `dmg_lab5_*_loaded`: about 1.9 fF of n diffusion on OUT_B only (N6's drain grown into three
  sites added at the right). LVS and function pass; %NED rises past the bound (ECRL 85.43/86.95
  against 84.14/85.60, 2N-2N2P 82.27/84.50 against 80.30/82.55, tt/ss). Lab 1's load takes four
  sites; here four made Magic's extresist put -14 fF on one of OUT_B's sub-nodes of the ECRL
  copy and ngspice then crept on femtosecond steps for minutes.
- `dmg_lab5_*_no_n5`: N5, OUT's evaluation nfet, removed. DRC clean; LVS fails.
- `dmg_lab5_*_long_gate`: N5's gate drawn at L = 0.18 um where the schematic has 0.15. DRC
  clean; LVS fails on the property error (netgen still reports "Circuits match uniquely").

## NED bound and neutral copies

By the rule every lab uses (`cells/wcl__*_buf_1/ned_bound.txt`, with every measurement): the
reference's own %NED, plus the largest rise each kind of neutral change caused, plus 0.25
points. No input pin here holds a second track crossing, so there is no pin move; the fill site
moves neither gate. The 0.4 um input stretches move ECRL by at most +0.02 points (A left) and
2N-2N2P by +0.18 (A_B right): ECRL 84.14 / 85.60 and 2N-2N2P 80.30 / 82.55 (tt / ss).
`neutrals.txt` lists the copies graded in every run (fill, the worst stretch, both together).

## Reference results

10 MHz, 10 fF, extracted R and C (tt / ss): ECRL Eav 9.05 / 10.33 fJ, %NED 83.86 / 85.32;
2N-2N2P Eav 8.66 / 10.03 fJ, %NED 79.86 / 82.15. The labs table (`make labs-table`,
`build/labs.md`) has both at 1, 10 and 100 MHz beside the WCS-QuAL BUF, which takes 7.23 fJ in
every cycle at 10 MHz: cheaper on average than either, and without the 13 fJ swing.

How low the low rail stays in hold (labs table, last column: the lowest and highest any rail
that should be low reaches over every hold phase): ECRL -0.009 .. 0.000 V at 10 MHz and -0.013 ..
0.005 V at 100 MHz (ss); 2N-2N2P within 0.005 V. ECRL's floating rail does not drift here
because nothing moves during hold except the falling input, whose coupling (N6's gate overlap
lies on OUT_B) can only pull it a few millivolts below ground; the clock that would couple it up (SPGAL's case in the
WCS-QuAL paper, 0.12 V in our SPGAL) is flat in hold. ECRL's weakness is the one above: energy,
not level.

## Views, and one doubtful figure

Both cells have LEF, Verilog with specify, Liberty at tt and ss from our own runs
(`cells/wcl__*_buf_1/`) and a datasheet beside the kit's `sky130_fd_sc_hd__inv_1`
(`make views`); both sit in the routed block (`make block`: DRC 0, LVS match).

ECRL's setup and hold (24.2 ns at tt) are bounded by a shifted run ngspice could not finish, not
by the gate: the search's run with the inputs 1.56 ns late stops with "timestep too small" at the
last clock corner (the Liberty header says so), and the same deck run with gear integration
matches the nominal run within 2.6 % in every cycle, where the search allows 5 %, with every
rail on its side in hold. The constraint is therefore pessimistic by at
least 0.78 ns, one search step, which is all the routed block's one negative slack is (-0.17 ns,
`wcs_xor2` into `ecrl_buf`). 2N-2N2P's search ends on the gate's own behaviour (7.0 ns).
