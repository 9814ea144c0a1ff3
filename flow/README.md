# flow/: wcl_block through OpenROAD-flow-scripts

```
make block                 # = bash flow/run_block.sh build   (BUILD=build-flow for another folder)
ctest -L flow              # test flow.block, the same script
```

`run_block.sh BUILD [DESIGN OUT]` routes `designs/DESIGN` (default `wcl_block`, into
`BUILD/flow/`; `wcl_gf16`, the capstone multiplier, below) and only reads `$FLOW_HOME` and
`$PDK_ROOT`. Each design folder holds its ORFS `config.mk`, its SDC and `prepare.sh`, which
writes the design's Verilog (and, for wcl_block, `expect_cells.txt`: cells that must all be in
the routed block):

| step | what | where |
|---|---|---|
| cells | `gen_cells` into the flow's own folder | `BUILD/flow/cells` |
| platform | `platform/make_platform.sh`: the kit's sky130hs tech LEF, tracks, RC, PDN, FastRoute and KLayout files linked from `$FLOW_HOME`; our SITE and LEF, our GDS, one Liberty per corner (tt for synthesis; tt, ss and ff for STA) joined from the committed `cells/<cell>/<cell>__{tt,ss,ff}.lib` (a cell with tt but without ss or ff stops the platform; a cell without tt goes in as a LEF/Verilog blackbox and is listed); our taps (`platform/tapcell.tcl`), fills, ties; `platform/wcl_lefdef.map` for the GDS merge | `BUILD/flow/platform` |
| design | `designs/wcl_block/wcl_block.v` (conventional logic, ports) and the adiabatic pipeline generated from the catalog by `gen_chain.tcl` (stage k on `pc[k % 4]`) | `BUILD/flow/design` |
| ORFS | `make finish` with `designs/wcl_block/config.mk`, `WORK_HOME=BUILD/flow/work` | `.../results/wcl/wcl_block/base/6_final.gds` |
| checks | Magic DRC (full, flattened) and extraction of `6_final.gds` (`checks/magic_gds.tcl`), the kit's KLayout deck (`../checks/klayout_drc.sh`), netgen LVS against `6_final.v` turned into SPICE with each cell's CDL (`checks/v2spice.tcl`; run and judged as a single cell's, `../checks/netgen_lvs.sh`: no property error, every pin matched; an error line in Magic's extraction log stops it, `../checks/extract_errors.sh`), OpenSTA at tt, ss and ff with the routed parasitics (`checks/sta.tcl`; the platform joins one Liberty per corner), a PNG | `BUILD/flow/checks`, `BUILD/flow/wcl_block.png` |

Power-clocks `pc[3:0]` (`designs/wcl_block/pc_nets.tcl`): CLOCK nets, dont_touch, non-default
rule `pc_wide` (met1/met2 0.28 um, met3/met4 0.60 um, double spacing), no clock tree
(`pre_cts.tcl`), checked bare after CTS (`post_cts.tcl`). The dual-rail nets between the
adiabatic gates are dont_touch too.

`checks/pin_access.py LEF` lists, per pin, where one mcon with the kit's via can land on the
pin's li1 while keeping met1 spacing to the macro's met1 — the first thing to run when the router
reports `DRT-0073 No access point`.

## Status (2026-12-16)

Part of `make` and `make test` (CTest `flow.block`, label `flow`). On this 8-core machine the
block routes with every catalog cell (122 instances, 920.7 um2 core), ORFS in about 70 s, and
the merged `6_final.gds` has 0 Magic and 0 KLayout DRC errors and matches its final netlist in
netgen LVS. `.ci/run` prints `BUILD/flow/summary.txt`.

What it took (for the next cell that will not route):
- `DRT-0073 No access point`: an input pad between two of a cell's met1 columns 0.52 um apart
  takes no via (0.23 um of met1, 0.14 um each side). `checks/pin_access.py LEF` lists, per pin,
  the track crossings where one mcon with the kit's via can land; the lab 2/3 gates now have
  every input on such a crossing (see `tests/cases/lab2_eespfal_and/README.md`).
- Two pins stacked on one x track 0.37 um apart share one met2 track: give them different x.
- A pin wedged between met1 columns has one way out (met2 at one x); a met1 column at the
  cell's edge also bars the neighbour's horizontal met1. The lab 2/3 edge PC contact reaches
  its clock strip in li1 instead.
- LEF pins and OBS carry the cells' mcon cuts, or the router drops its own mcon a few nm off
  ours (mcon.1 in the merged GDS).

## wcl_gf16: the capstone multiplier (`make capstone`, lab 7)

`designs/wcl_gf16/`: `gf16_mul.v` (the function over x^4 + x + 1), `gen_gf16.py` (the reference
four-phase dual-rail pipeline from the polynomial: 16 AND, 16 XOR, 5 pad BUF, depth 4, latency
1 cycle), `config.mk` (core at 40 % utilization, square; the power-clock scripts of wcl_block),
`constraint.sdc`, `prepare.sh` (the reference, or the lab-7 candidate named by `WCL_NETLIST`).
`make capstone` = `run_capstone.sh BUILD`: `tools/grade_netlist.sh` on the reference, so it
passes exactly the checks a learner's netlist must pass, into `BUILD/capstone/`:

| step | what | where |
|---|---|---|
| static | `checks/pipeline_check.py` (library cells, power-clocks, dual rail, phase, balance; reads the netlist with `checks/netlist.py`, the spec with `checks/lab_spec.py`) | `static.txt` |
| function | `checks/check_netlist.sh`: `tests/cases/lab7_gf16/function_tb.v`, all 256 pairs in Icarus on the cells' models | `static/` |
| flow | `run_block.sh BUILD wcl_gf16 BUILD/capstone`: ORFS, Magic and KLayout DRC, LVS, STA, PNG | `summary.txt`, `wcl_gf16.gds`, `wcl_gf16.png` |
| extracted sim | Magic extraction with R and C (`checks/magic_gds.tcl`, mode rcx), `checks/extracted_sim.py`: ngspice at 10 MHz, tt, the four corner cases and 10 random pairs from seed 1 (`WCL_SIM_SEED=N` draws others; the seed is in the report), results read mid-hold, compared with the model run in Icarus | `sim/` |

Measured on this 8-core machine shared with other runs (December 2026): the flow 84-119 s,
Magic DRC 2 s, KLayout 5 s, LVS 15-17 s, R+C extraction 14 s, ngspice about 160 s on one thread
(0.5 ns steps; C alone takes 46 s, and on the C netlist 0.1 ns steps gave the same hold values
within 0.05 mV in 205 s); 0 DRC errors in both decks, LVS match, 0 of 14 mismatches after
extraction, rails in hold at 1.799 V and 0.000 V.

In `make test` (label `capstone`): `capstone.reference` (`make capstone`, 280-300 s here, about
300 CPU-s), `capstone.extracted_sim_damage` (the extraction with c[1]'s rails exchanged must
mismatch; about 65 s), `capstone.gf16_model`, `capstone.gf16_netlist` and `lab7_gf16.reject_*`
(about 1 s each). The 15-XOR netlist of `tests/cases/lab7_gf16/neutral_15xor.v` passes every
lab-7 check with score 0.93 (core 3094.5 um2), measured once with `make grade LAB=7`.
