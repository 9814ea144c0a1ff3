* ADCL NAND2 (lab 6), single-rail: Y = !(A&B). Hand-written from section II.B of Takahashi,
* Sekine, Yokoyama (shared/references/001_014efb493b043e12.txt): a static CMOS NAND2 whose
* pull-up is fed from the power-clock through a diode and whose pull-down returns to it
* through a diode. Diodes are diode-connected kit fets: D1 pfets (source PC, gate = drain =
* PS), D2 nfets (gate = drain = NS, source PC): two D1 and four D2 in parallel (lab 6 README,
* "Diodes": fewer leave Y's low level outside its band at ss). Every device at the kit minimum
* W = 0.42 um, L = 0.15 um (the paper uses one size, 0.6/0.18 um, for every device). VPWR and
* VGND carry no device: the cell draws all its energy from PC; they pass the rows' rails through.
* Devices: D G S B.
.SUBCKT wcl__adcl_nand2_1 A B PC Y VGND VNB VPB VPWR
* charge path: PC -> D1 -> PS -> A or B pfet -> Y
XD1A PS PS PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD1B PS PS PC VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA Y A PS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B PS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* discharge path: Y -> A and B nfets in series -> NS -> D2 -> PC
XNA Y A x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB x B NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2A NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2B NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2C NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2D NS NS PC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
