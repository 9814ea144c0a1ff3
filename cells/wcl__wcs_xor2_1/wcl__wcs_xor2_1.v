// Behavioural model of wcl__wcs_xor2_1: WCS-QuAL dual-rail XOR/XNOR (lab 4), OUT = A ^ B, OUT_B = !(A ^ B).
// The trapezoidal power-clock is represented digitally: PC = 1 from the middle of evaluate
// to the middle of recover, 0 otherwise. The gate samples its dual-rail inputs at posedge PC;
// a pair with both rails equal (or X/Z) is not a valid dual-rail value and gives X on both outputs.
// While PC is 1 the outputs hold the evaluated value; while PC is 0 both rails are recovered (0).
// VPWR, VGND, VPB and VNB are kept as ports for netlist compatibility and are not modelled.
`timescale 1ns/1ps
`celldefine
module wcl__wcs_xor2_1 (A, A_B, B, B_B, OUT, OUT_B, PC, VPWR, VGND, VPB, VNB);
  input  A;
  input  A_B;
  input  B;
  input  B_B;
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

  wire a_ok = (A === 1'b0 && A_B === 1'b1) || (A === 1'b1 && A_B === 1'b0);
  wire b_ok = (B === 1'b0 && B_B === 1'b1) || (B === 1'b1 && B_B === 1'b0);
  always @(posedge PC)
    held <= (a_ok && b_ok) ? (A ^ B) : 1'bx;

  // PC = 0: recovered rails; PC = 1: hold value; PC unknown: outputs unknown.
  wire out_t = (PC === 1'b1) ? held  : (PC === 1'b0) ? 1'b0 : 1'bx;
  wire out_f = (PC === 1'b1) ? ~held : (PC === 1'b0) ? 1'b0 : 1'bx;
  // Primitive drivers so the specify paths end on gate outputs.
  buf (OUT, out_t);
  buf (OUT_B, out_f);

  // Timing is generated from characterization; edit only via the generator, between the markers.
  specify
    // WCL-SPECIFY-BEGIN
    $setup(B, posedge PC, 14.0625);
    $hold(posedge PC, B, 20.3125);
    $setup(B_B, posedge PC, 14.0625);
    $hold(posedge PC, B_B, 20.3125);
    $setup(A, posedge PC, 14.0625);
    $hold(posedge PC, A, 20.3125);
    $setup(A_B, posedge PC, 14.0625);
    $hold(posedge PC, A_B, 20.3125);
    (posedge PC => (OUT : 1'b1)) = (0.94125, 0.94125);
    (negedge PC => (OUT : 1'b0)) = (1.6475, 1.6475);
    (posedge PC => (OUT_B : 1'b1)) = (0.948056, 0.948056);
    (negedge PC => (OUT_B : 1'b0)) = (1.64884, 1.64884);
    // WCL-SPECIFY-END
  endspecify
endmodule
`endcelldefine
