# Lab 6: the single-rail ADCL NAND2

Grade a candidate with `make grade LAB=6 CANDIDATE=path/to/wcl__adcl_nand2_1.mag` (or a
generator `.cpp` that defines `void draw_candidate(wcl::Cell&)` on our core). `make grade LAB=6`
grades the reference, `wcl__adcl_nand2_1` (9 sites). Reports land in
`build/grade/lab6/<run-id>/report.{md,json}`.

Every lab so far was dual-rail (each signal and its complement, on a trapezoidal four-phase
power-clock). This one is single-rail: one wire per signal, one sinusoidal power-clock.

## Where the circuit comes from

Takahashi, Sekine and Yokoyama (`../shared/references/001_014efb493b043e12.txt`, section II.B,
Fig. 4 and Table I) compare adiabatic NAND2 gates as a countermeasure to power analysis. Of ADCL
(adiabatic dynamic CMOS logic) they say: it has the structure of static CMOS logic, its output is
synchronised with the power supply voltage Vp (a sinusoid), and it loses
E = 2 C_L (Vp - 2 Vd) Vd per cycle, Vd being a diode's turn-on voltage. Reading that as a
circuit:

- Start from a static CMOS NAND2: two pfets in parallel from a supply node to Y, two nfets in
  series from Y to a return node. Y = !(A & B).
- Replace the DC supply by the power-clock PC, through a diode **D1** pointing into the
  pull-up (anode PC, cathode PS, the pfets' sources): charge can only come in from PC, and only
  while PC stands more than Vd above PS.
- Replace ground by PC too, through a diode **D2** pointing out of the pull-down (anode NS, the
  series stack's foot; cathode PC): charge can only leave into PC, and only while PC stands
  more than Vd below NS.
- So as PC rises, a conducting pull-up lets Y follow it up, one diode drop below; as PC falls,
  a conducting pull-down lets Y follow it down, one diode drop above. The current flows while
  the clock moves slowly, so the voltage across each channel stays small (adiabatic), except
  for the diode's own Vd: that is the loss the paper writes, Vd times the charge C_L (Vp - 2 Vd)
  moved in and again moved out.
- Y is not recovered every cycle, unlike the dual-rail gates: while the inputs keep the output
  at its value, no diode conducts and nothing moves. A high Y floats at about Vp - Vd, a low Y
  at about Vd: the swing is Vp - 2 Vd, not Vp.

Diodes here are diode-connected kit transistors (the lab allows nothing else):

| device | drain | gate | source | body | role |
|---|---|---|---|---|---|
| D1A, D1B (pfet) | PS | PS | PC | VPB | charge diode: PC to the pull-up |
| PA, PB (pfet) | Y | A / B | PS | VPB | pull-up, in parallel |
| NA, NB | Y / x | A / B | x / NS | VNB | pull-down, in series |
| D2A..D2D | NS | NS | PC | VNB | discharge diode: the pull-down to PC |

Every device is the kit minimum, W = 0.42 um, L = 0.15 um (the paper uses one size for every
device, 0.6/0.18 um in its process). VPWR and VGND carry no device.

### Diodes: which kind, how many

- **Kind.** D1 conducts when PC is high, with its source on PC: a pfet, whose body (the row's
  1.8 V well) then sits at its source and adds no body effect. D2 conducts when PC is low, with
  its source on PC: an nfet, whose body (substrate, 0 V) then sits at its source. The other
  choice in each place has 1.2 V of reverse body bias when it matters and a diode drop
  0.2-0.3 V larger.
- **How many.** With one minimum diode each, Y's low level after extraction was 0.727 V at ss
  (1.8 V, 27 C), outside the 0.72 V band below (the first reference had that and failed
  functional sampling). Two D1 and two D2 gave 0.689 V there, but 0.645 V at the Liberty ss
  corner (1.60 V, 100 C), outside its 40 % (0.64 V) band, so characterization refused it. Four
  D2 give 0.671 V (lab ss) and 0.61 V (Liberty ss); two D1 keep Y's high level at 1.14 V (ss)
  or more. The low level is set by D2's threshold at the clock's trough, and only falls with the
  logarithm of its width: each doubling bought 30-40 mV.

## Power-clock, inputs and sampling

The bench (`char/bench.cpp`, `ClockShape::Sine`) drives PC with one sinusoid, as the paper
does, and the inputs with CMOS-compatible rectangular pulses (edges of T/200):

```
           0         T/4        T/2        3T/4        T
PC       vdd/2 \___ trough ___/ vdd/2 \¯¯¯ peak ¯¯¯/ vdd/2 \        (vdd/2 (1 - sin(2 pi t/T)))
A, B     X=== new value, held for the whole cycle ==============X
Y (1->0) ¯¯¯¯\_________ follows PC down, Vd above it ____________   falls in the clock's fall
Y (0->1) ______________ follows PC up, Vd below it /¯¯¯¯¯¯¯¯¯¯¯¯¯   rises in the clock's rise
                                                         ^ sampled at 7T/8
```

The inputs switch at the cycle's start, where PC is at vdd/2 and falling. A Y that must fall
follows the clock down to its trough; one that must rise follows it up to its peak; both
movements are adiabatic, and at 7T/8 (after the peak, PC falling, every diode off) Y holds the
value of this cycle's inputs. The first version switched the inputs at the trough: Y's fall
then had only the trough's few nanoseconds, through a diode barely conducting, and at ss it
stopped at 0.94 V.

**Sampling band.** Y is 0 below 40 % and 1 above 60 % of the supply (`sample_levels 0.4 0.6`
in `spec.txt`), not the dual-rail labs' 30/70 %: ADCL's output never comes within a diode drop
of either rail. Measured at 10 MHz after extraction: tt high >= 1.234 V, low <= 0.593 V; ss
high >= 1.138 V, low <= 0.671 V (limits 1.08 and 0.72 V).

The Verilog model (`cells/wcl__adcl_nand2_1/wcl__adcl_nand2_1.v`) takes A and B at the rising
PC and holds Y; the functional check compares it with the analog Y at 7T/8 of every cycle.

## The layout (`cells/wcl__adcl_nand2_1/`, plan in `plan.hpp`)

```
p strip:  PC | D1 | PS | A | Y | B | PS | D1 | PC                          columns 0..4
n strip:            Y | A | x | B | NS | D2 | PC | D2 | NS | D2 | PC | D2 | NS   columns 1..7
```

A and B are single poly stripes shared by their pfet and nfet, as in a static NAND2; column 3
carries D1's second finger above and D2's first below. Y joins its n drain (column 1) and p
drain (column 2) on met1; PS's p contacts and D1's gate pads join on li1 row d; NS's n contacts
and D2's gate pads on row a; the PC contacts rise to the clock strip on track 7 (li1 from the
p side, met1 from the n side). A's and B's pads sit on row b; their pins are on the tracks
(x = 0.72 and 1.68 um) where a router's via clears Y's and PC's met1 columns by a met1 space.
Y's pin is its n drain's li1, widened to the track at x = 0.72 um.

## What the grader checks

The same checks, in the same order, as labs 1-4: template, pin access, Magic and KLayout DRC
between taps, LVS against `wcl__adcl_nand2_1.cdl` (no property error: netgen merges D1's two
and D2's four parallel fets and compares their count, M, as well as W and L; every pin
matched), devices, extraction, the energy and %NED
bound (`cells/wcl__adcl_nand2_1/ned_bound.txt`), functional sampling (16 transitions, tt and
ss).

**%NED above 100 %.** The bench charges each cycle with the energy the clock and the supplies
deliver. A dual-rail gate charges and recovers a rail every cycle, so every cycle costs
something. ADCL's cycles differ in sign: one in which Y rises draws 13.8-16.0 fJ from PC (tt),
one in which Y falls hands 1.7-2.7 fJ back to it, one in which Y stays costs about 0-1 fJ.
%NED = (Emax - Emin) / Emax is therefore 117 % (tt) and 114 % (ss): a measure of how far the
charging and the discharging cycles lie apart. The bound is set by the labs' rule all the same
(reference, plus the largest rise each neutral change caused, plus 0.25 points).

## Rejects

Stated in `rejects.txt`, each graded in every test run:

- `dmg_lab6_swapped`: pin labels A and Y exchanged. LVS rejects it, but so must the functional
  sampling (a function error LVS must not be the only catch for): the bench then drives Y's node
  and reads A's gate. (Bridging B's nfet with li1 was tried first: the pull-up wins the fight
  with the remaining pull-down and every sample still reads right, so it is no such reject.)
- `dmg_lab6_no_nb`: B's nfet removed (diffusion cut, gate pulled back). LVS rejects it, and Y
  never falls: functional sampling rejects it too, and the energy bound (%NED 197 %).
- `dmg_lab6_long_gate`: A's nfet drawn at L = 0.18 um where the schematic has 0.15. DRC clean;
  LVS rejects it on the property error, which netgen reports beside "Circuits match uniquely".
- `dmg_lab6_three_d2`: the fourth D2 nfet removed (`tests/damage/lab6_mutants.cpp`). Every net
  keeps its connections; netgen merges the parallel D2 fets of each side into one device, and
  LVS rejects the copy on its count: "M ... 3 in the layout, 4 in the schematic"
  (`checks/netgen_setup.tcl`; with the kit's setup alone the merged device differs only in W,
  1.26 against 1.68 um, and three wider fets would match).
- `dmg_lab6_pc_vpwr`: PC's strip joined to the VPWR rail by li1. LVS rejects it: the top cell
  fails pin matching (VPWR has no pin of its own in the layout), and Magic's warning that ports
  PC and VPWR are shorted is quoted.
- **Not a reject: a 2 fF load.** The issue asks for a 2 fF load on one internal or output node
  that breaks the %NED bound. On ADCL none does: a load on Y scales the charging and the
  discharging cycles alike, and a load on an internal node moves the bound's %NED by less than
  its margin. Measured on the earlier 7-site reference (two D2; 2 fF added to its extracted
  netlist, tt, reference 115.6 %): on Y 114.3 %, on the series node x 115.7 %, on NS 114.9 %, on
  PS 115.3 %. A 2.13 um2 drain load on NS drawn as labs 2-3 draw theirs (the n strip continued
  into seven added sites) graded 114.5 % (tt) and 112.5 % (ss) there, inside that reference's
  bound (115.98 / 113.06), and passed every check. A load does raise the energy
  (on Y: Eav 2.65 -> 3.03 fJ, +14 %), which no check of this grader bounds; whether lab 6 should
  bound Eav, or the spread of the per-pattern currents, is left open.

## Reference results (extracted R and C, 10 fF on Y, 1.8 V)

| MHz | corner | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | Y high >= (V) | Y low <= (V) |
|---|---|---|---|---|---|---|---|
| 10 | tt | 15.97 | -2.73 | 2.648 | 117.1 | 1.234 | 0.593 |
| 10 | ss | 12.91 | -1.87 | 2.182 | 114.5 | 1.138 | 0.671 |

The labs table (`make labs-table`, `build/labs.md`) adds 13.56 MHz, the paper's rate, and the
power-clock's current per input pattern beside the paper's Table I
(`tests/cases/paper_adcl_table1.tsv`).

### Rates

The issue's rates are the lab standard (10 MHz) and the paper's (13.56 MHz); the labs table
runs those two (`table_mhz`). Measured on the same bench (tt / ss, worst levels against the
1.08/0.72 V band): 1 MHz passes (Y >= 1.396 / 1.311 V high, <= 0.506 / 0.580 V low); 13.56 MHz
passes (>= 1.210 / 1.109, <= 0.606 / 0.691); 100 MHz fails (>= 0.993 / 0.914, <= 0.781 /
1.121): in a 5 ns half-period the diodes cannot bring Y within the band.
