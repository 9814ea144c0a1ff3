# Lab 4: WCS-QuAL 2-input gates (AND/NAND, OR/NOR, XOR/XNOR)

Three specs share this page: `lab4_wcs_and` (this folder), `lab4_wcs_or` and `lab4_wcs_xor`.
Grade a candidate with

```
build/bin/grade --lab 4 --gate wcs_and --candidate path/to/cell.mag   # or wcs_or, wcs_xor
build/bin/grade --lab 4 --gate wcs_and --candidate reference          # the reference, score 1.00
```

(a generator `.cpp` defining `void draw_candidate(wcl::Cell&)` works too, as in lab 1).
Reports land in `build/grade/lab4/<run-id>/report.{md,json}`.

## Where the circuit comes from

Section IV of the WCS-QuAL paper (`shared/references/000_89f0599a935411cf.txt`) builds every
gate from the lab-1 buffer: the same latch on the two output rails, an evaluation network from
the power-clock PC to the rails, and a second evaluation network from the rails to ground that
empties the rail which must end low while PC is still in its idle phase. For the 2-input gates
it shows the AND/NAND (Fig. 4) and says two things we build on: "the two output nodes are
balanced for each input combination" and "all 2-input gates using proposed logic have the same
structure". Fig. 4 itself is not in our copy of the text, so the networks below are our own
derivation from those two statements.

**The network to the power-clock** is a two-level tree. The first level splits PC on the first
input: one nfet gated by A (or A_B) leads to an internal node n1, one gated by the other rail of
A leads to n2. The second level hangs two nfets on each internal node, one gated by B and one by
B_B, and each of the four leads to OUT or OUT_B as the function requires. Exactly one device of
each level conducts in every input state, so PC reaches exactly one rail through exactly two
devices in series, whatever the inputs. The tree is *fully connected*: every internal node has
both a B and a B_B branch, so in every state each internal node also hangs on some rail (the one
its conducting branch leads to) and is never left floating. Only the gate signals and the
destinations change between the three functions:

| gate | PC - n1 | PC - n2 | n1 -[B]- | n1 -[B_B]- | n2 -[B]- | n2 -[B_B]- |
|---|---|---|---|---|---|---|
| AND, OUT = A&B | A | A_B | OUT | OUT_B | OUT_B | OUT_B |
| OR, OUT = A\|B | A_B | A | OUT | OUT_B | OUT | OUT |
| XOR, OUT = A^B | A | A_B | OUT_B | OUT | OUT | OUT_B |

**The network to ground** is the same tree with PC replaced by VGND and OUT and OUT_B exchanged
(internal nodes m1, m2). The input state that charges one rail from PC therefore connects the
other rail to ground; since the inputs rise while PC is low (see the phases below), the rail that
must end low is emptied of what the previous cycle left on it before evaluation starts, with no
discharge input. For lab 1's buffer (a one-level tree: PC-[A]-OUT, PC-[A_B]-OUT_B) the same rule
gives N5 and N6 exactly.

The paper counts eight power-clock-side devices for its XOR/XNOR. We use the six-device fully
connected tree for all three gates instead, so they share one structure and one layout plan
(`cells/common/wcs2.hpp`), and every output path is two devices long in every gate.

**Sixteen devices**, all at the kit minimum W = 0.42 um, L = 0.15 um as in lab 1 (the paper uses
its technology minimum), listed D G S in the hand-written `wcl__wcs_and2_1.cdl`:

| device | AND | OR | XOR |
|---|---|---|---|
| P1, P2 (latch pfets, sources on PC) | OUT OUT_B PC / OUT_B OUT PC | same | same |
| N1, N2 (latch nfets, sources on VGND) | OUT OUT_B VGND / OUT_B OUT VGND | same | same |
| N3, N4 (PC to n1, n2) | n1 A PC / n2 A_B PC | n1 A_B PC / n2 A PC | n1 A PC / n2 A_B PC |
| N5, N6 (from n1) | OUT B n1 / OUT_B B_B n1 | OUT B n1 / OUT_B B_B n1 | OUT_B B n1 / OUT B_B n1 |
| N7, N8 (from n2) | OUT_B B n2 / OUT_B B_B n2 | OUT B n2 / OUT B_B n2 | OUT B n2 / OUT_B B_B n2 |
| N9, N10 (VGND to m1, m2) | m1 A VGND / m2 A_B VGND | m1 A_B VGND / m2 A VGND | m1 A VGND / m2 A_B VGND |
| N11..N14 (from m1, m2) | N5..N8 with OUT and OUT_B exchanged | same rule | same rule |

**What the power-clock charges.** In every state PC charges one rail and two internal nodes
(the one its conducting first-level device feeds, and one more that hangs on the rising rail):
for the AND, state A B = 11 charges OUT, n1 and m2; 10 and 00 charge OUT_B, n1 and n2; 01 charges
OUT_B, n2 and m1. With the four internal nodes equal, every state charges the same capacitance,
which is the paper's balance. On the schematic alone (ngspice, tt, 10 MHz, 10 fF per rail, all
16 transitions) %NED is 0.006 for the AND and OR and 0.001 for the XOR.

## Phases

As in lab 1 (`../lab1_wcs_buf/README.md`): four trapezoidal power-clocks a quarter period apart;
each input rail is high exactly while this gate's clock is in evaluate, rising in idle and
falling in hold.

- idle: PC = 0. The new inputs turn on one first-level and one second-level device in each
  network; the ground network empties the rail that must end low (and the internal nodes that
  hang on it); the PC network's path is open but PC is 0.
- evaluate: PC ramps up; the chosen rail follows it through two nfets in series and the latch
  pfet (a transmission pair, as in lab 1); the latch holds the other rail low.
- hold: PC stays high while the inputs fall; the evaluation devices turn off and the latch
  keeps the rails. The next stage samples here.
- recover: PC ramps down and the high rail's charge flows back through the latch pfet until it
  turns off near |V_tp|; the next idle phase clears the rest.

The Verilog models (`cells/wcl__wcs_{and2,or2,xor2}_1/*.v`) say the same digitally: both rails 0
while PC is low, the function of the inputs sampled at the rising PC edge while PC is high, X for
an invalid dual-rail input.

## The layout and its balance

One plan draws all three cells (`cells/common/wcs2.*`, 26 sites, 12.48 um). The geometry is a
mirror image about the cell centre; only the heights of the four drain columns in each half
(which rail each drain reaches) depend on the function.

- **Halves.** The left half holds the PC network, the right half the ground network, each beside
  a latch nfet/pfet pair at the cell edge whose drain is that half's *own* rail (OUT on the left,
  OUT_B on the right) and whose shared gate is the other rail. A right-half drain is the
  complement of its left twin, so it reaches the right half's own rail exactly when the twin
  reaches OUT: both rails get the same number of short and tall columns whatever the function.
  The ground network is turned about its VGND column before mirroring, so the gate next to the
  latch is B on the left and B_B on the right.
- **Rows.** Between the strips, seven li1 rows bottom to top: own rail, other rail, the n1/n2
  joins, the A pair, the B pair. The rails swap rows once at the centre (OUT jogs in li1, OUT_B
  hops in met1), so each rail spends half its length on each row. The joins fill their row from
  the latch to the centre and shield the rails from the input rows; the drain columns stop at
  the rail rows and never cross an input. Each input pair swaps rows once at the centre with a
  poly hop (a met1 hop there coupled its input to the power-clock line and to the rails' hop;
  on the AND it cost 1.6 points of %NED).
- **Power-clock.** A met1 line above all rows joins both latch pfets' sources and the PC
  network's source column; the PC pin is li1 on track 7 at the left edge.

What limits %NED is coupling that the mirror cannot cancel, because the mirror exchanges OUT and
OUT_B while an input stays itself. The extracted couplings of the AND (aF) show it:

| | A | A_B | B | B_B |
|---|---|---|---|---|
| OUT | 29 | 40 | 75 | 98 |
| OUT_B | 41 | 32 | 97 | 76 |
| PC | 82 | 78 | 282 | 282 |

The largest term is the latch's gate stripe (a rail) facing the first network gate across
0.9 um of field: it couples about 25 aF more than the latch's drain side, and it falls to B on
one side and to B_B on the other. The rest is OUT_B's met1 hop at the centre (OUT_B carries
about 0.1 fF more than OUT) and the power-clock column standing in the left half only. A test
netlist puts the exchange rate at about 2.7 % of %NED per 50 aF of rail-to-input coupling and
0.3 % per 50 aF of rail capacitance. (That table and these rates are of the untrimmed plan.)

### Balance trims (issue 12)

The untrimmed plan gave AND 1.68/1.55, OR 0.93/0.84, XOR 0.73/0.74 %NED (tt/ss). Measured on the
extracted AND at tt, 10 MHz (0.1 fF added to the extracted netlist, every transition): an
internal node costs 0.070 fJ per 0.1 fF in every state that charges it, whatever the inputs do
(Magic's `extresist` lumps all of an internal node's couplings, about 1.2 fF, to the substrate
in the R+C netlist, so only its total counts); a rail costs 0.052 fJ per 0.1 fF to ground and
0.376 fJ per 0.1 fF to the input that is high while it rises. In every state PC charges one rail
and two internal nodes (for the AND: 11 charges OUT, n1, m2; 10 and 00 OUT_B, n1, n2; 01
OUT_B, n2, m1), so the four nodes must carry the same total and each rail the same couplings to
its high inputs. The untrimmed AND had n1 1.186, n2 1.265, m1 1.210, m2 1.151 fF (n2 and m1
lie under the g-pair's lower row along their whole join, n1 and m2 under a third of it), OUT
0.11 fF below OUT_B, and the latch stripes' 22 aF to B/B_B; with those weights the extracted
netlist predicts each state's energy within about 0.01 fJ of the simulation (state 11: -0.135
predicted, -0.14 simulated).

Five li1 trims per gate (`wcs2.hpp`, `Trim`; each half its own value) move those terms, each
by a known amount per nm:

| trim | what it draws | what it moves |
|---|---|---|
| `p0_reach` | the g-pair's lower row continued outward past its pin (up to 2 um: under the latch column) | the outer node (n1/m2) and, past 1.5 um, the own rail's coupling to that input |
| `outer_cut`, `inner_cut` | the outer / inner node's join shortened at its end | that node's total |
| `q1_reach` | the B-pair's upper row continued outward (up to 0.3 um) | B_B (left) or B (right) against the latch: the B-states against the B_B-states |
| `out_reach` | OUT's own row continued past its latch column toward the edge (up to 0.61 um) | OUT's capacitance |

The values were fitted on extracted netlists (a change of one trim at a time gives each state's
energy shift; the fit evens the four states), then corrected once on the simulated residual
(the mean of tt and ss; the XOR twice, its last step OUT's row alone) and checked by the grader at
tt and ss:

| gate | p0_reach | outer_cut | inner_cut | q1_reach | out_reach |
|---|---|---|---|---|---|
| AND | 2000, 2000 | 60, 100 | 420, 340 | 15, 125 | 400 |
| OR | 1500, 800 | 0, 150 | 95, 165 | 0, 300 | 210 |
| XOR | 1500, 800 | 360, 600 | 130, 110 | 300, 5 | 610 |

(nm; left, right.) What is left is of two kinds: about 0.01-0.02 fJ between the four states that
the fit's linear model does not see, and the spread between transitions into the same state
(0.002 to 0.014 fJ, the previous cycle's charge on the internal nodes and the 1.8 V supplies),
which no trim of the states can remove.

The cell is wider than half the 14 um tap pitch: it fits between two taps with one site to
spare, so in a placed row it only ever abuts taps and 1-site cells. `gen_cells`' abutment array
pairs every two catalog cells between taps 14 um apart and cannot hold it (see the report).

## Rejects

`rejects.txt` lists the damaged copies (`tests/damage/lab4_mutants.cpp`,
`lab_lvs_mutants.cpp`): the A rails' labels exchanged (functional sampling fails), about 2 fF
more drain diffusion on OUT_B only (the %NED bound fails, LVS passes), N3 removed (LVS fails,
DRC stays clean), and N1's gate drawn at L = 0.18 um where the schematic has 0.15 (DRC clean;
LVS fails on the property error "l 0.18 in the layout, 0.15 in the schematic", which netgen
reports beside "Circuits match uniquely").

## Reference results (10 MHz, 10 fF, extracted R and C)

| gate | corner | Emax fJ | Emin fJ | Eav fJ | %NED | %NSD | C(OUT), C(OUT_B) fF |
|---|---|---|---|---|---|---|---|
| AND | tt | 14.260 | 14.246 | 14.254 | 0.097 | 0.031 | 6.625, 6.667 |
| AND | ss | 15.899 | 15.886 | 15.894 | 0.084 | 0.026 | |
| OR | tt | 13.875 | 13.855 | 13.863 | 0.148 | 0.042 | 6.102, 6.193 |
| OR | ss | 15.454 | 15.429 | 15.438 | 0.164 | 0.047 | |
| XOR | tt | 14.098 | 14.079 | 14.090 | 0.134 | 0.039 | 6.726, 6.714 |
| XOR | ss | 15.759 | 15.737 | 15.746 | 0.135 | 0.041 | |

Untrimmed (before issue 12): AND 1.681/1.552, OR 0.932/0.840, XOR 0.728/0.738 %NED (tt/ss) at
14.04, 13.76 and 14.02 fJ (tt); the trims cost 0.21, 0.10 and 0.07 fJ.

The bounds in each cell's `ned_bound.txt` were restated by their rule on the trimmed
references, with every 0.4 um input stretch `input_stretches()` admits graded: AND 1.15/1.06,
OR 1.14/0.99, XOR 1.10/1.07 (tt/ss; were 1.94/1.81, 1.43/1.31, 1.17/1.16). The stretch that
moves each gate most is an A-pair row continued at its outer end (A left in the AND and XOR,
0.90 and 0.81 % at tt; A_B left in the OR, 0.88 %): 0.4 um more of it beside the rails adds
refilled coupling to one state only, so it now moves %NED by 0.7-0.8 points, several times the
trimmed references' own %NED. The neutral copies graded in every run are that stretch, a fill
site, and both together; the loaded rejects give 22.4-23.0 %.

Lab 1's buffer gives 0.047 % at tt on 8 sites (4.02 % on the 9-site plan before issue 12). The bounds in each cell's `ned_bound.txt` follow
the rule stated there (own %NED, plus the largest rise of each kind of neutral change a learner
makes, plus 0.25 points; the neutral copies are in `neutrals.txt`).

## Corners and supply (make corners, make sweep)

After R+C extraction, every input transition, 10 fF per rail (`build/corners/corners.md`, `build/sweep/sweep.md`; measured December 2026). Corners: the WCS-QuAL paper's Table III choices at 10 MHz; the paper's figures are its GF(2^4) multiplier of the same style (180 nm), so they compare in trend only.

| gate | corner | Eav (fJ) | %NED | %NSD | functional | paper Eav (fJ) | paper %NED | paper %NSD |
|---|---|---|---|---|---|---|---|---|
| AND | FF (1.98 V, 100 C) | 14.35 | 0.389 | 0.128 | PASS | 280.13 | 0.853 | 0.334 |
| AND | SS (1.62 V, 0 C) | 15.69 | 0.171 | 0.0499 | PASS | 173.25 | 0.455 | 0.240 |
| AND | SF (1.62 V, 100 C) | 13.28 | 0.196 | 0.0613 | PASS | 183.32 | 0.587 | 0.304 |
| AND | FS (1.98 V, 0 C) | 14.08 | 0.142 | 0.0441 | PASS | 241.14 | 0.657 | 0.340 |
| AND | TT (1.8 V, 27 C) | 14.25 | 0.097 | 0.0305 | PASS | 189.50 | 0.250 | 0.129 |
| OR | FF (1.98 V, 100 C) | 14.01 | 0.4 | 0.134 | PASS | 280.13 | 0.853 | 0.334 |
| OR | SS (1.62 V, 0 C) | 15.22 | 0.281 | 0.0857 | PASS | 173.25 | 0.455 | 0.240 |
| OR | SF (1.62 V, 100 C) | 12.91 | 0.16 | 0.0455 | PASS | 183.32 | 0.587 | 0.304 |
| OR | FS (1.98 V, 0 C) | 13.71 | 0.228 | 0.0619 | PASS | 241.14 | 0.657 | 0.340 |
| OR | TT (1.8 V, 27 C) | 13.86 | 0.148 | 0.0425 | PASS | 189.50 | 0.250 | 0.129 |
| XOR | FF (1.98 V, 100 C) | 14.11 | 0.334 | 0.131 | PASS | 280.13 | 0.853 | 0.334 |
| XOR | SS (1.62 V, 0 C) | 15.59 | 0.156 | 0.049 | PASS | 173.25 | 0.455 | 0.240 |
| XOR | SF (1.62 V, 100 C) | 13.14 | 0.241 | 0.0848 | PASS | 183.32 | 0.587 | 0.304 |
| XOR | FS (1.98 V, 0 C) | 13.89 | 0.176 | 0.0563 | PASS | 241.14 | 0.657 | 0.340 |
| XOR | TT (1.8 V, 27 C) | 14.09 | 0.134 | 0.0389 | PASS | 189.50 | 0.250 | 0.129 |

Supply (every supply, the power-clock and the input swing scaled together; tt, 27 C). The paper (Table IV, its multiplier at 10 MHz): WCS-QuAL works from 1.8 V down to 0.5 V.

| gate | rate | lowest working supply | there: Eav (fJ), %NED | first failure below it | lowest supply with %NED < 1 |
|---|---|---|---|---|---|
| AND | 10 MHz | 0.8 V | 7.28, 45.2 | 0.75 V: cycle 0: OUT_B at 0.52 V, wanted high | 1 V |
| AND | 1 MHz | 0.65 V | 4.46, 51.7 | 0.6 V: cycle 6: OUT at 0.14 V, wanted high | 0.8 V |
| OR | 10 MHz | 0.8 V | 7.11, 44.1 | 0.75 V: cycle 2: OUT at 0.50 V, wanted high | 1 V |
| OR | 1 MHz | 0.65 V | 4.34, 50.9 | 0.6 V: cycle 2: OUT at 0.15 V, wanted high | 0.8 V |
| XOR | 10 MHz | 0.8 V | 7.91, 44.3 | 0.75 V: cycle 0: OUT_B at 0.51 V, wanted high | 1 V |
| XOR | 1 MHz | 0.65 V | 4.92, 50.8 | 0.6 V: cycle 2: OUT at 0.15 V, wanted high | 0.8 V |

Below the supply where %NED stays under 1 % the gate still switches, but its energy follows
the data: at the lowest working supply %NED is tens of percent. Our sky130 gates stop at
0.75-0.8 V (10 MHz) and 0.6-0.65 V (1 MHz), not at the paper's 0.5 V (180 nm): with every
supply scaled, the outputs no longer reach 0.7 of the supply mid-hold (the failures name the
rail and level).
