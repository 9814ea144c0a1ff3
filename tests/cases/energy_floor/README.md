# Where the WCS-QuAL references' energy goes after extraction

`bash tests/cases/energy_floor/run.sh` (after `make cells`, about 2.5 minutes on one core) runs
each lab-1 and lab-4 reference on the lab bench (tt, 10 MHz, 10 fF per rail, every transition,
pfet bodies on VPB) with four netlists. Each step between columns is one kind of parasitic:

| cell | schematic fJ | junctions fJ | no inputs fJ | extracted fJ (%NED) |
|---|---|---|---|---|
| wcl__wcs_buf_1 | 4.85 | 5.10 | 6.04 | 7.23 (0.047) |
| wcl__wcs_and2_1 | 6.66 | 7.67 | 12.40 | 14.25 (0.097) |
| wcl__wcs_or2_1 | 6.66 | 7.67 | 12.13 | 13.86 (0.148) |
| wcl__wcs_xor2_1 | 6.66 | 7.67 | 12.35 | 14.09 (0.133) |

(measured 2026-12-16 on the references of commit a7f1d20)

- **junctions** (the extracted devices' drain and source diffusion, no capacitor): what any
  layout of these minimum devices costs. BUF 5.10 fJ, 2-input gates 7.67 fJ: both below their
  targets (6.0 and 10.0 fJ), so the targets are not out of reach for this schematic and body tie.
- **no inputs** adds the rails' and internal nodes' wiring. In the 2-input gates this is the
  largest share, 4.7 fJ: each rail carries about 4.2 fF to the substrate and 1.35 fF to the other
  rail (Magic's extraction), because the 26-site plan puts all fourteen nfets in one strip and
  runs each rail across the whole 12.5 um in li1 rows. In the 8-site BUF it is 0.94 fJ.
- **extracted** adds the couplings of the rails to the inputs. A coupling from a rail to the
  input that falls while that rail is held costs most: the power-clock refills it. In the BUF
  C(A, OUT) = 0.26 fF and C(A_B, OUT_B) = 0.24 fF cost 0.9 fJ of its 1.2 fJ here.

What it says for the targets on FIGURES.tsv (e_wcs_*): the BUF needs its input couplings and
rail wiring cut by about 60 % together; the 2-input gates need a plan whose rails are a few
microns long (for example two stacked nfet strips in a cell of about half today's width), not a
trim of today's plan.
