* ECRL NOT/BUF (lab 5). Hand-written from the derivation in tests/cases/lab5_ecrl_buf/README.md
* (efficient charge-recovery logic, Moon and Jeong 1996): two cross-coupled pMOS with their
* sources on the power-clock and one evaluation nMOS per rail to ground. Every device at the
* kit minimum W = 0.42 um, L = 0.15 um. OUT = A (BUF), OUT_B = !A (NOT). Devices: D G S B.
.SUBCKT wcl__ecrl_buf_1 A A_B OUT OUT_B PC VGND VNB VPB VPWR
* cross-coupled pMOS: the rail whose partner is low follows the power-clock
XP1 OUT OUT_B PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 OUT_B OUT PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* evaluation network to ground: the true input pulls OUT_B low, its complement OUT
XN5 OUT A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 OUT_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
