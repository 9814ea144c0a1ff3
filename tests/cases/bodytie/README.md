# Body tie of the latch pfets: the measured study

Issue 12 asked whether the WCS-QuAL latch pfets (sources on the power-clock) should sit in an
nwell of their own tied to PC instead of the row's VPB well. The numbers, the costs and the
choice (VPB) are in `tech/TEMPLATE.md`, "Body tie of the latch pfets". This folder holds what
reproduces them:

- `wcl__wcs_buf_1_pcbody.cdl`: the lab-1 schematic with the pfets' body on PC;
- `wcs_buf_pcwell.cpp`: an 11-site layout with the pfets in a PC-tied island (a generator
  candidate on our core, not a library cell);
- `run.sh`: from the repository root after `make bin`, the lab bench on both schematics (tt,
  ss) and the candidate graded against a spec copy whose CDL has the PC body (under
  `build/bodytie/`). The candidate passes DRC and LVS there and fails the lab's %NED bound.
