// gf16_mul: multiplication in GF(2^4) = GF(2)[x] / (x^4 + x + 1), bit-parallel, as a plain
// combinational function: the model the pipelined dual-rail multiplier (wcl_gf16) and every
// lab-7 candidate are compared with.
// Why x^4 + x + 1: it is irreducible and primitive (x generates all 15 non-zero elements), the
// usual choice for GF(2^4), and a trinomial: reducing x^4..x^6 costs the fewest XORs.
// a, b, c: bit i is the coefficient of x^i.
module gf16_mul (input [3:0] a, input [3:0] b, output [3:0] c);
  // The 16 partial products a_i & b_j, summed (XOR) by the degree i + j of x^(i+j).
  wire [6:0] d;
  assign d[0] = a[0] & b[0];
  assign d[1] = (a[0] & b[1]) ^ (a[1] & b[0]);
  assign d[2] = (a[0] & b[2]) ^ (a[1] & b[1]) ^ (a[2] & b[0]);
  assign d[3] = (a[0] & b[3]) ^ (a[1] & b[2]) ^ (a[2] & b[1]) ^ (a[3] & b[0]);
  assign d[4] = (a[1] & b[3]) ^ (a[2] & b[2]) ^ (a[3] & b[1]);
  assign d[5] = (a[2] & b[3]) ^ (a[3] & b[2]);
  assign d[6] = a[3] & b[3];
  // Reduction: x^4 = x + 1, x^5 = x^2 + x, x^6 = x^3 + x^2.
  assign c[0] = d[0] ^ d[4];
  assign c[1] = d[1] ^ d[4] ^ d[5];
  assign c[2] = d[2] ^ d[5] ^ d[6];
  assign c[3] = d[3] ^ d[6];
endmodule
