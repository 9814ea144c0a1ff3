* Parallel fets for the count test (tests/damage/damage_lvs_count.sh): one diode-connected nfet
* bank, D G S B, as lab 6's D2 (four minimum nfets from NS to PC). "four" is the schematic; the
* others stand for layout netlists: the same four, three of the same size (W adds up to 1.26 um,
* not 1.68), and three at W = 0.56 um, whose widths add up to the schematic's 1.68 um.
.SUBCKT four NS PC VNB
XD2A NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2B NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2C NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2D NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
.SUBCKT four_again NS PC VNB
X0 PC NS NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 PC NS NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
.SUBCKT three NS PC VNB
X0 NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 PC NS NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
.SUBCKT three_wide NS PC VNB
X0 NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
X1 PC NS NS VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
X2 NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
.ENDS
