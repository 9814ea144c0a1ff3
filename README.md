# waveclock-cell-labs

```
make         # main job: build every cell and view, sign-off table, Liberty and datasheets, grade the lab references, route the block
make test    # tests: unit, sign-off, views, labs, routed block, read-back and damage tests; ends with CTest's summary
```

`make test` takes about 13 minutes on 8 cores and 50 on 2 (48 and 51 measured in clean clones, December 2026); `make` about 13 on 8 cores and 38 on 2 (measured in a clean clone, December 2026). `JOBS=N`
sets how many builds and tests run at once (default: every core, `nproc`). The checkout needs
`../shared` beside it (the papers in `../shared/references/` are cited by the lab pages).

Both run `make deps` first (idempotent: installs GoogleTest from Debian's packages if
missing, and stops with a message if magic, netgen, klayout, ngspice, iverilog or the kit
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
bound, functional sampling). Only a passing candidate gets an area score: its width in sites
divided by the reference's, so 1.00 is the reference and lower wins. A failing one shows "no
score". `grade` exits 0 on PASS, 1 when a check failed, 2 on bad usage (`grade --help`). Labs with more than one gate take `GATE=` (`make grade LAB=4 GATE=wcs_xor`). Each lab's
derivation is in its spec folder: `tests/cases/lab1_wcs_buf/`, `lab2_eespfal_and/`,
`lab3_spgal_and/`, `lab4_wcs_and/` (the page for all three lab-4 gates).

Lab 7, the capstone, is a netlist lab: a candidate is a structural Verilog netlist of the lab
cells forming a GF(2^4) multiplier, `make grade LAB=7 CANDIDATE=netlist.v`
(`tools/grade_netlist.sh`; the page is `tests/cases/lab7_gf16/README.md`). Its checks run in
order - library cells, power-clocks, dual rail, phase, balance, function in Icarus, then place
and route, both DRC decks, LVS and the extracted simulation - and the score is the routed core
area over the reference's.

`make` grades every reference and writes `build/labs.md`: each reference gate after extraction
at 1, 10 and 100 MHz, tt and ss, set beside the paper's Table I row for the same gate.

## Views of every cell

Beside each cell in `cells/<name>/`: the generator, the hand-written CDL, the LEF
(`<name>.lef`, written from the layout), the Verilog model (`<name>.v`, specify blocks
generated from the Liberty; `flow/platform/blackbox.awk` derives a blackbox from it) and the Liberty at tt (25 C,
1.80 V) and ss (100 C, 1.60 V) from our own ngspice runs on Magic's R+C extraction
(`<name>__{tt,ss}.lib`). `make test` regenerates LEF and Liberty and compares them with the
committed copies, re-simulates one random arc per cell (the seed is in the log) and checks
that OpenSTA reads every file and OpenROAD every LEF. `make views` writes the Liberty, the
merged per-corner libraries (`build/views/wcl_{tt,ss}.lib`) and one datasheet per cell
(`build/views/datasheets/`), each set beside the kit's `sky130_fd_sc_hd__inv_1` measured by
the same bench on the kit cell's own extraction.

Re-characterize after a layout change with
`build/bin/characterize --cells build/cells --work build/char --corner tt --corner ss --out cells --cell-dirs`,
then regenerate the specify blocks with `build/bin/characterize --specify LIB --verilog FILE`.

## Figures and releases

`FIGURES.tsv` is the one list of target figures the project has committed to (what is
measured, the target, where the value comes from, why). `bash .ci/run` measures every row
from its own outputs (the labs table of the test run, its own wall time) with
`tests/figures/figures.py`, prints the table and the figures not yet met, and writes
`build/figures.md`. A row is "met" only when this run measured it and it meets its target;
the CI-time row is measured only on a 2-core run (`taskset -c 0,1 bash .ci/run`).

`make release VERSION=x.y.z` builds `build/release/wcl-x.y.z/` and its `.tar.gz` (every
cell's GDS, LEF, Liberty at tt and ss, Verilog, CDL, datasheet and picture, the labs table,
the figures table, release notes) from the last `bash .ci/run`. It refuses (exit 1, the open
figures printed) while a test failed or a figure is not met, never overwrites a release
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

Tap and fill cells have no devices; LVS proves them in a bench
(`tests/cases/lvs_bench/`): the tap alone must bias an inverter, a fill must carry the
wells and rails from a tap to an inverter.
