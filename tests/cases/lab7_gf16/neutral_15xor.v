// A second correct multiplier, written for the tests (not generated): 15 XORs where the reference
// has 16, by sharing d4 = a1b3 ^ a2b2 ^ a3b1 whole between c0 and c1 (c0 = d0 ^ d4,
// c1 = (d1 ^ d5) ^ d4), at the same depth 4 with 6 pad BUFs. The lab-7 checks must pass it: a
// grader that rejects an honest different netlist is as wrong as one that passes a bad one.
module wcl_gf16 (pc, a, a_b, b, b_b, c, c_b);
  input [3:0] pc;
  input [3:0] a, a_b, b, b_b;
  output [3:0] c, c_b;
  wcl__wcs_and2_1 g0 (.PC(pc[0]), .A(a[0]), .A_B(a_b[0]), .B(b[0]), .B_B(b_b[0]), .OUT(p00), .OUT_B(p00_b));
  wcl__wcs_and2_1 g1 (.PC(pc[0]), .A(a[0]), .A_B(a_b[0]), .B(b[1]), .B_B(b_b[1]), .OUT(p01), .OUT_B(p01_b));
  wcl__wcs_and2_1 g2 (.PC(pc[0]), .A(a[0]), .A_B(a_b[0]), .B(b[2]), .B_B(b_b[2]), .OUT(p02), .OUT_B(p02_b));
  wcl__wcs_and2_1 g3 (.PC(pc[0]), .A(a[0]), .A_B(a_b[0]), .B(b[3]), .B_B(b_b[3]), .OUT(p03), .OUT_B(p03_b));
  wcl__wcs_and2_1 g4 (.PC(pc[0]), .A(a[1]), .A_B(a_b[1]), .B(b[0]), .B_B(b_b[0]), .OUT(p10), .OUT_B(p10_b));
  wcl__wcs_and2_1 g5 (.PC(pc[0]), .A(a[1]), .A_B(a_b[1]), .B(b[1]), .B_B(b_b[1]), .OUT(p11), .OUT_B(p11_b));
  wcl__wcs_and2_1 g6 (.PC(pc[0]), .A(a[1]), .A_B(a_b[1]), .B(b[2]), .B_B(b_b[2]), .OUT(p12), .OUT_B(p12_b));
  wcl__wcs_and2_1 g7 (.PC(pc[0]), .A(a[1]), .A_B(a_b[1]), .B(b[3]), .B_B(b_b[3]), .OUT(p13), .OUT_B(p13_b));
  wcl__wcs_and2_1 g8 (.PC(pc[0]), .A(a[2]), .A_B(a_b[2]), .B(b[0]), .B_B(b_b[0]), .OUT(p20), .OUT_B(p20_b));
  wcl__wcs_and2_1 g9 (.PC(pc[0]), .A(a[2]), .A_B(a_b[2]), .B(b[1]), .B_B(b_b[1]), .OUT(p21), .OUT_B(p21_b));
  wcl__wcs_and2_1 g10 (.PC(pc[0]), .A(a[2]), .A_B(a_b[2]), .B(b[2]), .B_B(b_b[2]), .OUT(p22), .OUT_B(p22_b));
  wcl__wcs_and2_1 g11 (.PC(pc[0]), .A(a[2]), .A_B(a_b[2]), .B(b[3]), .B_B(b_b[3]), .OUT(p23), .OUT_B(p23_b));
  wcl__wcs_and2_1 g12 (.PC(pc[0]), .A(a[3]), .A_B(a_b[3]), .B(b[0]), .B_B(b_b[0]), .OUT(p30), .OUT_B(p30_b));
  wcl__wcs_and2_1 g13 (.PC(pc[0]), .A(a[3]), .A_B(a_b[3]), .B(b[1]), .B_B(b_b[1]), .OUT(p31), .OUT_B(p31_b));
  wcl__wcs_and2_1 g14 (.PC(pc[0]), .A(a[3]), .A_B(a_b[3]), .B(b[2]), .B_B(b_b[2]), .OUT(p32), .OUT_B(p32_b));
  wcl__wcs_and2_1 g15 (.PC(pc[0]), .A(a[3]), .A_B(a_b[3]), .B(b[3]), .B_B(b_b[3]), .OUT(p33), .OUT_B(p33_b));
  wcl__wcs_xor2_1 g16 (.PC(pc[1]), .A(p01), .A_B(p01_b), .B(p10), .B_B(p10_b), .OUT(d1), .OUT_B(d1_b));
  wcl__wcs_xor2_1 g17 (.PC(pc[1]), .A(p02), .A_B(p02_b), .B(p11), .B_B(p11_b), .OUT(d2a), .OUT_B(d2a_b));
  wcl__wcs_buf_1 g18 (.PC(pc[1]), .A(p20), .A_B(p20_b), .OUT(p20q), .OUT_B(p20q_b));
  wcl__wcs_xor2_1 g19 (.PC(pc[1]), .A(p03), .A_B(p03_b), .B(p12), .B_B(p12_b), .OUT(d3a), .OUT_B(d3a_b));
  wcl__wcs_xor2_1 g20 (.PC(pc[1]), .A(p21), .A_B(p21_b), .B(p30), .B_B(p30_b), .OUT(d3b), .OUT_B(d3b_b));
  wcl__wcs_xor2_1 g21 (.PC(pc[1]), .A(p13), .A_B(p13_b), .B(p22), .B_B(p22_b), .OUT(d4a), .OUT_B(d4a_b));
  wcl__wcs_buf_1 g22 (.PC(pc[1]), .A(p31), .A_B(p31_b), .OUT(p31q), .OUT_B(p31q_b));
  wcl__wcs_xor2_1 g23 (.PC(pc[1]), .A(p23), .A_B(p23_b), .B(p32), .B_B(p32_b), .OUT(d5), .OUT_B(d5_b));
  wcl__wcs_buf_1 g24 (.PC(pc[1]), .A(p00), .A_B(p00_b), .OUT(p00q), .OUT_B(p00q_b));
  wcl__wcs_buf_1 g25 (.PC(pc[1]), .A(p33), .A_B(p33_b), .OUT(p33q), .OUT_B(p33q_b));
  wcl__wcs_xor2_1 g26 (.PC(pc[2]), .A(d2a), .A_B(d2a_b), .B(p20q), .B_B(p20q_b), .OUT(d2), .OUT_B(d2_b));
  wcl__wcs_xor2_1 g27 (.PC(pc[2]), .A(d3a), .A_B(d3a_b), .B(d3b), .B_B(d3b_b), .OUT(d3), .OUT_B(d3_b));
  wcl__wcs_xor2_1 g28 (.PC(pc[2]), .A(d4a), .A_B(d4a_b), .B(p31q), .B_B(p31q_b), .OUT(d4), .OUT_B(d4_b));
  wcl__wcs_xor2_1 g29 (.PC(pc[2]), .A(d1), .A_B(d1_b), .B(d5), .B_B(d5_b), .OUT(c1a), .OUT_B(c1a_b));
  wcl__wcs_xor2_1 g30 (.PC(pc[2]), .A(d5), .A_B(d5_b), .B(p33q), .B_B(p33q_b), .OUT(c2a), .OUT_B(c2a_b));
  wcl__wcs_buf_1 g31 (.PC(pc[2]), .A(p00q), .A_B(p00q_b), .OUT(p00qq), .OUT_B(p00qq_b));
  wcl__wcs_buf_1 g32 (.PC(pc[2]), .A(p33q), .A_B(p33q_b), .OUT(p33qq), .OUT_B(p33qq_b));
  wcl__wcs_xor2_1 g33 (.PC(pc[3]), .A(p00qq), .A_B(p00qq_b), .B(d4), .B_B(d4_b), .OUT(c[0]), .OUT_B(c_b[0]));
  wcl__wcs_xor2_1 g34 (.PC(pc[3]), .A(c1a), .A_B(c1a_b), .B(d4), .B_B(d4_b), .OUT(c[1]), .OUT_B(c_b[1]));
  wcl__wcs_xor2_1 g35 (.PC(pc[3]), .A(d2), .A_B(d2_b), .B(c2a), .B_B(c2a_b), .OUT(c[2]), .OUT_B(c_b[2]));
  wcl__wcs_xor2_1 g36 (.PC(pc[3]), .A(d3), .A_B(d3_b), .B(p33qq), .B_B(p33qq_b), .OUT(c[3]), .OUT_B(c_b[3]));
endmodule
