// Lab 7 function bench: the candidate wcl_gf16 on the cells' Verilog models, all 256 operand
// pairs, one pair per power-clock cycle, against the spec's model gf16_mul.
//   iverilog -g2012 -P function_tb.LAT=<cycles> function_tb.v gf16_mul.v CANDIDATE.v cells/*/*.v
// Power-clocks as the cell models read them: pc[k] is 1 from k*T/4 to k*T/4 + T/2 (middle of
// evaluate to middle of recover). Operands arrive as from a stage on pc[3]: valid dual-rail from
// n*T - T/4 to n*T + T/4, both rails 0 (recovered) otherwise, so a gate on the wrong phase reads
// nothing valid. Result n is sampled at (n + LAT)*T, the middle of its hold phase on pc[3].
// Prints "GF16_PIPELINE mismatches N of 256 (latency LAT cycles)".
`timescale 1ns/1ps
module function_tb;
  parameter LAT = 1;
  localparam real T = 100.0;  // 10 MHz
  reg [3:0] pc = 4'b1000;
  reg [3:0] a = 0, a_b = 0, b = 0, b_b = 0, opa = 0, opb = 0;
  wire [3:0] c, c_b, refc;
  wcl_gf16 dut (.pc(pc), .a(a), .a_b(a_b), .b(b), .b_b(b_b), .c(c), .c_b(c_b));
  gf16_mul ref_model (.a(opa), .b(opb), .c(refc));

  reg [3:0] want [0:255];
  integer q, n, bad = 0, checked = 0;
  task load(input integer k);  // operands of pair k on the input rails, its model result kept
    begin
      opa = k[7:4]; opb = k[3:0];
      a = opa; a_b = ~opa; b = opb; b_b = ~opb;
      #0.5 want[k] = refc;
    end
  endtask
  initial begin
    load(0);  // pair 0 is read at t = 0, as from pc[3]'s hold
    for (q = 0; q < 4 * (256 + LAT + 1); q = q + 1) begin
      #(q == 0 ? 0.0 : T / 4 - 1.5);
      pc[q % 4] = 1'b1;
      pc[(q + 2) % 4] = 1'b0;
      #1;
      // Result n in the middle of its hold phase.
      n = q / 4 - LAT;
      if (q % 4 == 0 && n >= 0 && n < 256) begin
        checked = checked + 1;
        if (c !== want[n] || c_b !== ~want[n]) begin
          bad = bad + 1;
          if (bad <= 5) $display("mismatch: %h x %h: c %b c_b %b, model %h", n[7:4], n[3:0], c, c_b, want[n]);
        end
      end
      // The next pair from the middle of pc[3]'s evaluate; recovered after its hold.
      if (q % 4 == 3 && q / 4 + 1 < 256) load(q / 4 + 1);
      else #0.5;
      if (q % 4 == 1) begin a = 0; a_b = 0; b = 0; b_b = 0; end
    end
    $display("GF16_PIPELINE mismatches %0d of %0d (latency %0d cycles)", bad, checked, LAT);
    $finish;
  end
endmodule
