// Behavioural model of wcl__ecrl_buf_1: ECRL dual-rail NOT/BUF (lab 5), OUT = A, OUT_B = !A.
// The trapezoidal power-clock is represented digitally: PC = 1 from the middle of evaluate
// to the middle of recover, 0 otherwise. The gate samples its dual-rail input at posedge PC;
// both rails equal (or X/Z) is not a valid dual-rail value and gives X on both outputs.
// While PC is 1 the outputs hold the evaluated value; while PC is 0 both rails are recovered (0).
// (A recovered rail rests near |Vtp|, about 0.67 V, until the next idle empties it: below the
// 50 % threshold, so 0 here; lab 5 README, "Phases".)
// VPWR, VGND, VPB and VNB are kept as ports for netlist compatibility and are not modelled.
`timescale 1ns/1ps
`celldefine
module wcl__ecrl_buf_1 (A, A_B, OUT, OUT_B, PC, VPWR, VGND, VPB, VNB);
  input  A;
  input  A_B;
  output OUT;
  output OUT_B;
  input  PC;
  inout  VPWR;
  inout  VGND;
  inout  VPB;
  inout  VNB;

  // Value evaluated at the last rising edge of PC (x until the first evaluation).
  reg held;
  initial held = 1'bx;

  always @(posedge PC)
    held <= ((A === 1'b0 && A_B === 1'b1) || (A === 1'b1 && A_B === 1'b0)) ? A : 1'bx;

  // PC = 0: recovered rails; PC = 1: hold value; PC unknown: outputs unknown.
  wire out_t = (PC === 1'b1) ? held  : (PC === 1'b0) ? 1'b0 : 1'bx;
  wire out_f = (PC === 1'b1) ? ~held : (PC === 1'b0) ? 1'b0 : 1'bx;
  // Primitive drivers so the specify paths end on gate outputs.
  buf (OUT, out_t);
  buf (OUT_B, out_f);

  // Timing is generated from characterization; edit only via the generator, between the markers.
  specify
    // WCL-SPECIFY-BEGIN
    $setup(A, posedge PC, 24.2188);
    $hold(posedge PC, A, 24.2187);
    $setup(A_B, posedge PC, 24.2188);
    $hold(posedge PC, A_B, 24.2187);
    (posedge PC => (OUT : 1'b1)) = (2.444, 2.444);
    (negedge PC => (OUT : 1'b0)) = (0.69, 0.69);
    (posedge PC => (OUT_B : 1'b1)) = (2.14393, 2.14393);
    (negedge PC => (OUT_B : 1'b0)) = (0.690033, 0.690033);
    // WCL-SPECIFY-END
  endspecify
endmodule
`endcelldefine
