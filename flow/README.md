# flow/: wcl_block through OpenROAD-flow-scripts

```
make block                 # = bash flow/run_block.sh build   (BUILD=build-flow for another folder)
ctest -L flow              # test flow.block, the same script
```

`run_block.sh BUILD` writes everything under `BUILD/flow/` and only reads `$FLOW_HOME` and `$PDK_ROOT`:

| step | what | where |
|---|---|---|
| cells | `gen_cells` into the flow's own folder | `BUILD/flow/cells` |
| platform | `platform/make_platform.sh`: the kit's sky130hs tech LEF, tracks, RC, PDN, FastRoute and KLayout files linked from `$FLOW_HOME`; our SITE and LEF, our GDS, one Liberty per corner (tt for synthesis; tt, ss and ff for STA) joined from the committed `cells/<cell>/<cell>__{tt,ss,ff}.lib` (a cell with tt but without ss or ff stops the platform; a cell without tt goes in as a LEF/Verilog blackbox and is listed); our taps (`platform/tapcell.tcl`), fills, ties; `platform/wcl_lefdef.map` for the GDS merge | `BUILD/flow/platform` |
| design | `designs/wcl_block/wcl_block.v` (conventional logic, ports) and the adiabatic pipeline generated from the catalog by `gen_chain.tcl` (stage k on `pc[k % 4]`) | `BUILD/flow/design` |
| ORFS | `make finish` with `designs/wcl_block/config.mk`, `WORK_HOME=BUILD/flow/work` | `.../results/wcl/wcl_block/base/6_final.gds` |
| checks | Magic DRC (full, flattened) and extraction of `6_final.gds` (`checks/magic_gds.tcl`), the kit's KLayout deck (`../checks/klayout_drc.sh`), netgen LVS against `6_final.v` turned into SPICE with each cell's CDL (`checks/v2spice.tcl`), OpenSTA at tt, ss and ff with the routed parasitics (`checks/sta.tcl`; the platform joins one Liberty per corner), a PNG | `BUILD/flow/checks`, `BUILD/flow/wcl_block.png` |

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
