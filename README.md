# waveclock-cell-labs

```
make         # main job: build every cell and view, sign-off table, Liberty and datasheets, grade the lab references (the multiplier of lab 7 routed), route the block
make test    # tests: unit, sign-off, views, labs, routed block, read-back and damage tests; ends with CTest's summary
```

`make test` takes about 21 minutes on 6 cores and 52 on 2 (measured in clean clones with labs 1-7, `make corners`, `make sweep` and the capstone in it, December 2026: 1227 s with `taskset -c 2-7`, 3104 s with `taskset -c 0,1`); `make` took 13 minutes on 8 cores and 38 on 2 before labs 5-7 and the capstone joined it (not measured since; the capstone alone is about 5 minutes). `JOBS=N`
sets how many builds and tests run at once (default: every core, `nproc`). The checkout needs
`../shared` beside it (the papers in `../shared/references/` are cited by the lab pages).

Both run `make deps` first (idempotent: installs GoogleTest from Debian's packages if
missing, and stops with a message if magic, netgen, klayout, ngspice, iverilog, ImageMagick's magick or the kit
under `$PDK_ROOT` cannot be found). Everything is written under `build/`.

Graded layout labs for charge-recovery (adiabatic) secure logic on SKY130, with a library
of our own cells drawn by C++ generators on our own geometry core.

## Layout of the tree

| folder | what it holds |
|---|---|
| `core/` | integer-nm geometry, Boost.Polygon regions, the one layer table, cells, GDSII and Magic writers |
| `tech/` | the row template and rule numbers (`TEMPLATE.md`), drawing steps, test assemblies |
| `cells/<name>/` | one folder per cell: generator and hand-written CDL |
| `checks/` | Magic DRC, KLayout DRC, netgen LVS, kit XOR, pictures, the sign-off table |
| `char/` | the ngspice bench for adiabatic cells and the energy metrics (%NED, %NSD) |
| `labs/` | lab specs' reader, template checks, the grader and its reports |
| `flow/` | the OpenROAD-flow-scripts platform, the block that uses every cell, its DRC/LVS/STA checks (`make block`) |
| `tests/` | unit tests, read-back tests, damage tests, lab tests; `tests/cases/` holds inputs we write |
| `tools/` | `gen_cells`, `grade`, `characterize`, `datasheet`, `labs_table`, `extract`, `adiabatic_bench`, `release.sh`, `export_mag.sh`, `deps.sh`; each answers `--help` |

## Labs

A lab is a spec in `tests/cases/lab<N>_*/` (truth table, phase, pins, a hand-written CDL),
a reference cell and the shared grader (`labs/`, `tools/grade.cpp`):

```
make grade LAB=1                              # grade the reference (score 1.00)
make grade LAB=1 CANDIDATE=path/to/cell.mag   # or a generator .cpp defining draw_candidate(wcl::Cell&)
```

Each run writes `build/grade/lab<N>/<run-id>/report.md`, `report.json` and a picture of the
candidate, `candidate.png` (a new folder per run; nothing is overwritten), and prints each
check as it starts and ends.

Starting a candidate: `make mag` copies every lab reference's layout to `build/mag/` (a copy
you have edited is kept). A `.mag` file uses `magscale 1 2` (one unit is 5 nm) and its file
name is its cell name: a lab-1 candidate must be `wcl__wcs_buf_1.mag`, or the grade fails
its "cell name" check at once. A generator `.cpp` may have any name.

The result: PASS only when every check passes (template, pin access, Magic and KLayout DRC
between taps, LVS against the spec's schematic, devices, extraction, the energy and %NED
bound, functional sampling). LVS passes only when netgen matches the circuits with no property
error (W, L, and the count of parallel devices it merges) and every pin matched
(`checks/lvs_report.sh`, the rule of every LVS here, routed blocks included); the extraction
fails on any error line in Magic's log, naming the node (`checks/extract_errors.sh`). Only a passing candidate gets an area score: its width in sites
divided by the reference's, so 1.00 is the reference and lower wins. A failing one shows "no
score". `grade` exits 0 on PASS, 1 when a check failed, 2 on bad usage (`grade --help`). Labs with more than one gate take `GATE=` (`make grade LAB=4 GATE=wcs_xor`). Each lab's
derivation is in its spec folder: `tests/cases/lab1_wcs_buf/`, `lab2_eespfal_and/`,
`lab3_spgal_and/`, `lab4_wcs_and/` (the page for all three lab-4 gates), `lab5_ecrl_buf/` (the
page for both lab-5 gates, ECRL and 2N-2N2P: `make grade LAB=5 GATE=ecrl_buf` or `GATE=2n2n2p_buf`),
`lab6_adcl_nand2/` (the single-rail ADCL NAND2 on one sinusoidal power-clock).

Lab 7, the capstone, is a netlist lab: a candidate is a structural Verilog netlist of the lab
cells forming a GF(2^4) multiplier, `make grade LAB=7 CANDIDATE=netlist.v`
(`tools/grade_netlist.sh`; the page is `tests/cases/lab7_gf16/README.md`). Its checks run in
order - library cells, power-clocks, dual rail, phase, balance, function in Icarus, then place
and route, both DRC decks, LVS and the extracted simulation - and the score is the routed core
area over the reference's.

`make` grades every reference and writes `build/labs.md`: each reference gate after extraction
at 1, 10 and 100 MHz (lab 6: 10 and 13.56 MHz), tt and ss, set beside the paper's Table I row for
the same gate; lab 6 also with its power-clock current per input pattern beside the ADCL paper's
Table I (`tests/cases/paper_adcl_table1.tsv`). A run that breaks its truth table is written as a
FAIL row with the cause, and `labs_table` then exits 1 naming that row (the table is still written).

## Corners and supply sweep

```
make corners   # build/corners/corners.tsv and corners.md: every lab reference at the paper's five corners
make sweep     # build/sweep/sweep.tsv, sweep.md, sweep.png: every lab reference from 1.8 V down to 0.5 V
```

Both run every spec in `tests/cases/lab*/` (a new lab joins by its spec alone) after R+C
extraction, every input transition, 10 fF on each output rail, and write one row per gate and
point with the columns `style gate corner V temp_C MHz Emax_fJ Emin_fJ Eav_fJ NED_pct NSD_pct
functional`; a row whose rails mid-hold break the truth table (high below 0.7 V<sub>DD</sub>,
low above 0.3 V<sub>DD</sub>) is `FAIL: cycle K: RAIL at V V, wanted high|low`.
`make corners` takes the WCS-QuAL paper's Table III corners at 10 MHz (FF 1.98 V 100 C, SS
1.62 V 0 C, SF 1.62 V 100 C, FS 1.98 V 0 C, TT 1.8 V 27 C; the kit's model sections of those
names). `make sweep` scales the power-clock, the input swing and the supplies together to 1.8,
1.5, 1.2, 1.0, 0.8, 0.7, 0.6 and 0.5 V at 10 and 1 MHz (tt, 27 C), then every 50 mV between
the lowest supply that works and the next one down that fails, and states the lowest working
supply per gate and rate (every supply above it works too).

Cost: the reference is extracted once per run; each gate's points of one model corner run in
one ngspice session (`alter` of the sources and `option temp` between transient runs; the
model load, 4 s, is paid once per session, and each point's numbers equal a run of its own:
`char.session_equals_runs`). Switching the model corner is a full model load, so the corners
run one session per gate and corner. A session whose deck (the netlist's text hashed into it)
is unchanged and whose log is finished is read back, not run: a second `make corners` after
no change takes 2 s (the extraction). Points that the labs table, `make corners` and `make
sweep` have in common (tt, 1.8 V, 27 C at 1 and 10 MHz: 18 of the 174 they run) are simulated once: each finished
point is kept in `build/bench_points/` under a name made of its deck's text and its netlist's
text, and the others read it back (`WCL_BENCH_POINTS` names the folder; make and the tests set it). Times, measured in a clean clone from an empty point store (December 2026, every lab 1-6
reference): `make corners` 47 s on 8 cores (`JOBS=8`), 55 s on 6 (`taskset -c 2-7`, 319 CPU s)
and 168 s on 2 (`taskset -c 2,3 make corners JOBS=2`); `make sweep` 206 s on 8 and on 6 cores
(about 1160-1280 CPU s; the longest session, a lab-4 gate's sweep at 1 MHz, bounds it) and
588 s on 2. `make test` runs both in full (`labs.corners`, `labs.sweep`).

Results (December 2026; the pages hold every row, the lab pages each gate's):

| style | gate | corners PASS (ours / paper's multiplier) | %NED over the five corners | lowest working supply, 10 MHz / 1 MHz | %NED < 1 down to, 10 / 1 MHz | paper, Table IV (multiplier, 10 MHz) |
|---|---|---|---|---|---|---|
| WCS-QuAL | wcl__wcs_buf_1 | 5 of 5 / 5 of 5 | 0.047-0.36 | 0.75 V / 0.6 V | 1.0 V / 0.7 V | works down to 0.5 V |
| EE-SPFAL | wcl__eespfal_and2_1 | 5 of 5 / 5 of 5 | 8.3-20.7 | 0.8 V / 0.65 V | none | works down to 0.5 V |
| SPGAL | wcl__spgal_and2_1 | 5 of 5 / 3 of 5 (FAIL at FF, SF) | 16.0-32.1 | 0.75 V / 0.6 V | none | works down to 0.6 V, FAIL at 0.5 V |
| WCS-QuAL | wcl__wcs_and2_1 | 5 of 5 / 5 of 5 | 0.097-0.39 | 0.8 V / 0.65 V | 1.0 V / 0.8 V | works down to 0.5 V |
| WCS-QuAL | wcl__wcs_or2_1 | 5 of 5 / 5 of 5 | 0.15-0.40 | 0.8 V / 0.65 V | 1.0 V / 0.8 V | works down to 0.5 V |
| WCS-QuAL | wcl__wcs_xor2_1 | 5 of 5 / 5 of 5 | 0.13-0.33 | 0.8 V / 0.65 V | 1.0 V / 0.8 V | works down to 0.5 V |
| ECRL | wcl__ecrl_buf_1 | 5 of 5 / - | 73.9-86.9 | 0.75 V / 0.6 V | none | not in the paper |
| 2N-2N2P | wcl__2n2n2p_buf_1 | 5 of 5 / - | 66.0-84.7 | 0.8 V / 0.6 V | none | not in the paper |
| ADCL | wcl__adcl_nand2_1 | 4 of 5 (SS: Y at 0.94 V in cycle 6, wanted low) / - | 112-128 | 1.55 V / 1.3 V | none | not in the paper |

As in Table III, WCS-QuAL keeps the lowest %NED at every corner (0.05-0.40 % against 8-32 % for
EE-SPFAL and SPGAL); unlike the paper's multiplier, a single SPGAL gate with ideal input rails
works at FF and SF (the paper's failure needs a cascade: a floating zero rail read as a one
by the next stage). No style of ours works at 0.5 V: on sky130 every gate stops at 0.75-0.8 V
at 10 MHz and 0.6-0.65 V at 1 MHz, where the outputs no longer reach 0.7 of the supply
mid-hold; WCS-QuAL's energy stays balanced (%NED < 1) only down to 1.0 V at 10 MHz and 0.7-0.8 V at 1 MHz.

## Views of every cell

Beside each cell in `cells/<name>/`: the generator, the hand-written CDL, the LEF
(`<name>.lef`, written from the layout), the Verilog model (`<name>.v`, specify blocks
generated from the Liberty; `flow/platform/blackbox.awk` derives a blackbox from it) and the Liberty at tt (25 C,
1.80 V), ss (100 C, 1.60 V) and ff (-40 C, 1.95 V) from our own ngspice runs on Magic's R+C
extraction (`<name>__{tt,ss,ff}.lib`). The corners and library names are the kit's
(`tt_025C_1v80`, `ss_100C_1v60`, `ff_n40C_1v95`, as `sky130_fd_sc_hd__*.lib`), not the WCS-QuAL
paper's FF (1.98 V, 100 C): Liberty serves timing, and the kit's fast corner (fast devices,
highest supply, coldest) gives the shortest delays for hold checks, while the paper's FF is
its worst-energy choice (measured by `make corners`). At ff a fast cell with a slow input and
almost no load crosses 50 % before its input does: negative delays, as in the kit's own ff
library. `make test` regenerates LEF and the tt and ss Liberty and compares them with the
committed copies (ff is not regenerated there: it costs about 10 CPU minutes), re-simulates one arc per
cell at tt, picked at random from the fixed seed 1 so that every run checks the same arcs (the seed
is in the log; `characterize --verify ... --seed N`, or a fifth argument N to
`tests/liberty/resimulate.sh`, picks others) and checks that OpenSTA reads every file of the three
corners and OpenROAD every LEF; the routed block's STA reports tt, ss and ff. `make liberty`
regenerates the committed Liberty of every cell at the three corners (after a layout change;
commit the result). `make views` writes the Liberty, the
merged per-corner libraries (`build/views/wcl_{tt,ss,ff}.lib`) and one datasheet per cell
(`build/views/datasheets/`), each set beside the kit's `sky130_fd_sc_hd__inv_1` measured by
the same bench on the kit cell's own extraction.

Re-characterize after a layout change with `make liberty` (that is
`build/bin/characterize --cells build/cells --work build/liberty_run --corner tt --corner ss --corner ff --out cells --cell-dirs`),
then regenerate the specify blocks with `build/bin/characterize --specify LIB --verilog FILE`.

## Figures and releases

`FIGURES.tsv` is the one list of target figures the project has committed to (what is
measured, the target, where the value comes from, why), and of every row, cell and fault of
the specification not built yet (source `not built`, with what it needs). `bash .ci/run`
measures every row from its own outputs (the labs table of the test run, its own wall time)
with `tests/figures/figures.py`, prints the table and every row not yet met (the rows not built
among them), and writes `build/figures.md`. A row is "met" only when this run measured it from
a row of the labs table that passed and it meets its target; a FAIL row gives "not measured"
with its cause. The CI-time row is measured only on a 2-core run (`taskset -c 0,1 bash .ci/run`).
An unmet figure does not fail CI; a list or labs table that cannot be read does (a malformed
row, two rows for one gate, MHz and corner, or an id of the list's git history missing: a row
never leaves the list, a met figure stays and is measured on every run).

`make release VERSION=x.y.z` builds `build/release/wcl-x.y.z/` and its `.tar.gz` (every
cell's GDS, LEF, Liberty at tt, ss and ff, Verilog, CDL, datasheet and picture, the labs table,
the figures table, release notes) from the last `bash .ci/run`. It refuses (exit 1, the open
rows printed) while a test failed, a figure is not met or a row is not built, never overwrites a release
(exit 2), and tags nothing.

## Extraction is reproducible

Every Magic run goes through `checks/magic_sealed.sh`: a run folder of fixed length under
/tmp with copies of the inputs, an environment of only PATH, HOME and PDK_ROOT, and fixed
addresses (`setarch -R`). Magic's extraction orders its sub-nodes by heap address, and the
heap moved with the environment's size and the checkout's path, so the same layout gave
different R+C netlists in different folders. `build/bin/extract --mag DIR --script
checks/extract.tcl --work DIR CELL...` extracts as the benches do; the test
`repro.extract_two_folders` extracts every cell from two folders and environments and
requires byte-identical netlists.

## Other targets

- `make pictures` – PNG of every cell and check layout in `build/pictures/`, each with a title (name and sites), pin names, a scale bar in um and a legend of the kit's layers.
- `make capstone` – lab 7's reference, the GF(2^4) multiplier of WCS-QuAL cells, generated, checked, placed and routed, signed off (DRC both decks, LVS) and simulated after extraction, into `build/capstone/` with a summary (`tests/cases/lab7_gf16/README.md`, `flow/README.md`).
- `make mag` – every lab reference's `.mag` in `build/mag/`.
- `make damage` – the damage tests alone, printing what each caught.
- `make drc-magic`, `make drc-klayout`, `make lvs`, `make kit-xor` – one check family.

## Cells

| cell | sites | function |
|---|---|---|
| wcl__inv_1 | 2 | Y = !A |
| wcl__buf_1 | 4 | Y = A |
| wcl__tieh_1 / wcl__tiel_1 | 2 | HI = 1 / LO = 0 (gate never on a rail) |
| wcl__tap_1 | 1 | nwell and substrate ties (the only cell with taps) |
| wcl__fill_1/2/4/8 | 1-8 | rails and wells |
| wcl__wcs_buf_1 | 8 | WCS-QuAL NOT/BUF (lab 1 reference): OUT = A, OUT_B = !A, power-clock PC |
| wcl__eespfal_and2_1 | 10 | EE-SPFAL AND/NAND with discharge input DIS (lab 2 reference) |
| wcl__spgal_and2_1 | 9 | SPGAL AND/NAND with discharge input DIS (lab 3 reference) |
| wcl__wcs_and2_1 | 26 | WCS-QuAL AND/NAND, balanced dual-rail wiring (lab 4 reference) |
| wcl__wcs_or2_1 | 26 | WCS-QuAL OR/NOR, same plan as the AND (lab 4 reference) |
| wcl__wcs_xor2_1 | 26 | WCS-QuAL XOR/XNOR, same plan as the AND (lab 4 reference) |
| wcl__ecrl_buf_1 | 7 | ECRL NOT/BUF: OUT = A, OUT_B = !A, power-clock PC (lab 5 reference) |
| wcl__2n2n2p_buf_1 | 7 | 2N-2N2P NOT/BUF, the ECRL cell plus an nfet latch (lab 5 reference) |
| wcl__adcl_nand2_1 | 9 | ADCL NAND2, single-rail: Y = !(A & B) on one sinusoidal power-clock PC (lab 6 reference) |

Tap and fill cells have no devices; LVS proves them in a bench
(`tests/cases/lvs_bench/`): the tap alone must bias an inverter, a fill must carry the
wells and rails from a tap to an inverter.
