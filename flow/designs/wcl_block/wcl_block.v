// wcl_block: a small block that uses every cell of our library.
//  - Conventional logic, mapped by synthesis onto wcl__inv_1 / wcl__buf_1 (the only logic
//    cells) and wcl__tieh_1 / wcl__tiel_1 (constants through hilomap):
//      y_n = !x (inverter), y = x (pass-through, a buffer from insbuf),
//      dis = !dis_n (the discharge inputs of the adiabatic gates, one per phase, also brought
//      out as dis_q so every port is used whichever phases hold a gate with DIS), one / zero.
//  - The adiabatic gates as a dual-rail pipeline (module wcl_pc_chain, generated from the
//    catalog by gen_chain.tcl), stage k on power-clock pc[k % 4].
//  - The single-rail ADCL NAND2 (wcl__adcl_nand2_1) on its own sinusoidal power-clock pc_sine,
//    fed by CMOS-compatible inputs c, d as its paper drives it: nand_y = !(c & d). It takes
//    no part in the four-phase pipeline (a single-rail output is not a dual-rail pair).
//  - Tap and fill cells are placed by the flow (tapcell, filler_placement).
// pc[3:0] are the four trapezoidal power-clocks: block inputs that carry the gates' supply
// current, routed straight to the PC pins (no buffer, no tree, never a VPWR/VGND rail); so is
// pc_sine.
module wcl_block (
  input  [3:0] pc,
  input        pc_sine,
  input        c, d,
  output       nand_y,
  input        a, a_b, b, b_b,
  input  [3:0] dis_n,
  input        x,
  output       out, out_b,
  output       y, y_n,
  output       one, zero,
  output [3:0] dis_q
);
  wire [3:0] dis = ~dis_n;
  assign dis_q = dis;
  assign y_n = ~x;
  assign y = x;
  assign one = 1'b1;
  assign zero = 1'b0;
  wcl__adcl_nand2_1 adcl (.PC(pc_sine), .A(c), .B(d), .Y(nand_y));
  wcl_pc_chain chain (.pc(pc), .a(a), .a_b(a_b), .b(b), .b_b(b_b), .dis(dis), .out(out), .out_b(out_b));
endmodule
