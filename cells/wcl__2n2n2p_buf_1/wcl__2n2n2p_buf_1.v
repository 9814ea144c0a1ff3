// Behavioural model of wcl__2n2n2p_buf_1: 2N-2N2P dual-rail NOT/BUF (lab 5), OUT = A, OUT_B = !A.
// The trapezoidal power-clock is represented digitally: PC = 1 from the middle of evaluate
// to the middle of recover, 0 otherwise. The gate samples its dual-rail input at posedge PC;
// both rails equal (or X/Z) is not a valid dual-rail value and gives X on both outputs.
// While PC is 1 the outputs hold the evaluated value; while PC is 0 both rails are recovered (0).
// (A recovered rail rests near |Vtp|, about 0.74 V, until the next idle empties it: below the
// 50 % threshold, so 0 here; lab 5 README, "Phases".)
// VPWR, VGND, VPB and VNB are kept as ports for netlist compatibility and are not modelled.
`timescale 1ns/1ps
`celldefine
module wcl__2n2n2p_buf_1 (A, A_B, OUT, OUT_B, PC, VPWR, VGND, VPB, VNB);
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
    $setup(A, posedge PC, 7.03125);
    $hold(posedge PC, A, 14.8438);
    $setup(A_B, posedge PC, 7.03125);
    $hold(posedge PC, A_B, 14.8438);
    (posedge PC => (OUT : 1'b1)) = (2.4315, 2.4315);
    (negedge PC => (OUT : 1'b0)) = (1.225, 1.225);
    (posedge PC => (OUT_B : 1'b1)) = (2.52963, 2.52963);
    (negedge PC => (OUT_B : 1'b0)) = (1.22707, 1.22707);
    // WCL-SPECIFY-END
  endspecify
endmodule
`endcelldefine
