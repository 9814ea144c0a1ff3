// All 256 operand pairs of gf16_mul against a reference written here without its equations:
// shift-and-add multiplication, reducing by x^4 + x + 1 (0x13) whenever the shifted operand
// reaches degree 4. Prints "GF16_MODEL mismatches N of 256".
`timescale 1ns/1ps
module model_exhaustive;
  reg [3:0] a, b;
  wire [3:0] c;
  gf16_mul dut (.a(a), .b(b), .c(c));

  function [3:0] shift_and_reduce(input [3:0] x, input [3:0] y);
    reg [4:0] acc, sh;
    integer k;
    begin
      acc = 0; sh = {1'b0, x};
      for (k = 0; k < 4; k = k + 1) begin
        if (y[k]) acc = acc ^ sh;
        sh = sh << 1;
        if (sh[4]) sh = sh ^ 5'h13;
      end
      shift_and_reduce = acc[3:0];
    end
  endfunction

  integer i, bad = 0, checked = 0;
  initial begin
    for (i = 0; i < 256; i = i + 1) begin
      a = i[7:4]; b = i[3:0];
      #1;
      checked = checked + 1;
      if (c !== shift_and_reduce(a, b)) begin
        bad = bad + 1;
        if (bad <= 5) $display("mismatch: %h x %h = %h, reference %h", a, b, c, shift_and_reduce(a, b));
      end
    end
    $display("GF16_MODEL mismatches %0d of %0d", bad, checked);
    $finish;
  end
endmodule
