// Behavioural model of wcl__adcl_nand2_1: ADCL single-rail NAND2 (lab 6), Y = !(A & B).
// The sinusoidal power-clock is represented digitally: PC = 1 around its peak, 0 around its
// trough. The gate evaluates as PC rises (Y charged through D1 when the pull-up conducts,
// discharged through D2 at the trough when the pull-down does) and keeps its value while PC
// falls: an ADCL output is not recovered to 0 every cycle, it floats at its level. So the
// model samples A and B at posedge PC and holds; an X or Z input gives X.
// VPWR, VGND, VPB and VNB are kept as ports for netlist compatibility and are not modelled.
`timescale 1ns/1ps
`celldefine
module wcl__adcl_nand2_1 (A, B, PC, Y, VPWR, VGND, VPB, VNB);
  input  A;
  input  B;
  input  PC;
  output Y;
  inout  VPWR;
  inout  VGND;
  inout  VPB;
  inout  VNB;

  // Value evaluated at the last rising edge of PC (x until the first evaluation).
  reg held;
  initial held = 1'bx;
  always @(posedge PC)
    held <= ((A === 1'b0 || A === 1'b1) && (B === 1'b0 || B === 1'b1)) ? ~(A & B) : 1'bx;

  // A primitive driver so the specify paths end on a gate output.
  buf (Y, held);

  // Timing is generated from characterization; edit only via the generator, between the markers.
  specify
    // WCL-SPECIFY-BEGIN
    $setup(A, posedge PC, 21.625);
    $hold(posedge PC, A, 35.4062);
    $setup(B, posedge PC, 21.625);
    $hold(posedge PC, B, 35.4062);
    (posedge PC => (Y : 1'b1)) = (16.7125, 16.7125);
    (negedge PC => (Y : 1'b0)) = (15.85, 15.85);
    // WCL-SPECIFY-END
  endspecify
endmodule
`endcelldefine
