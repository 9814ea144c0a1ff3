* Body-tie study (tests/cases/bodytie/README.md): the lab-1 schematic with the latch pfets'
* body on the power-clock PC instead of VPB; nothing else changed.
* WCS-QuAL NOT/BUF (lab 1). Hand-written from section IV of the WCS-QuAL paper
* (shared/references/000_89f0599a935411cf.txt), re-sized for SKY130: every device at the
* kit minimum W = 0.42 um, L = 0.15 um, as the paper uses its technology minimum.
* OUT = A (BUF), OUT_B = !A (NOT). Devices: D G S B.
.SUBCKT wcl__wcs_buf_1 A A_B OUT OUT_B PC VGND VNB VPB VPWR
* cross-coupled latch: pMOS sources on the power-clock, nMOS sources to ground
XP1 OUT OUT_B PC PC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 OUT_B OUT PC PC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 OUT OUT_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 OUT_B OUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* evaluation network to the power-clock, gated by the inputs
XN3 PC A OUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 PC A_B OUT_B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* evaluation network to ground, gated by the complementary inputs: discharges the low
* rail in the idle phase, so no discharge input is needed
XN5 OUT A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 OUT_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
