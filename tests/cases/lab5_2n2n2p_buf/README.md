# Lab 5: 2N-2N2P NOT/BUF

OUT = A, OUT_B = !A while the power-clock PC holds. Grade a candidate with
`make grade LAB=5 GATE=2n2n2p_buf CANDIDATE=path/to/wcl__2n2n2p_buf_1.mag` (or without
`CANDIDATE` for the reference).

The two lab-5 gates share one page: the derivation of ECRL and 2N-2N2P, the phases, why their
energy depends on the data, the layout plan, the rejects and the reference results are in
[`../lab5_ecrl_buf/README.md`](../lab5_ecrl_buf/README.md). This gate's hand-written schematic is
`wcl__2n2n2p_buf_1.cdl`, its reference `cells/wcl__2n2n2p_buf_1` (7 sites), its %NED bound
`cells/wcl__2n2n2p_buf_1/ned_bound.txt`, its damaged copies `rejects.txt` and its neutral copies
`neutrals.txt`.
