// A comparator whose eq ignores bit 9, so that it errs only on words that differ in bit 9 alone.
module comparator16(a, b, gt, eq, lt, fill);
  input [15:0] a;
  input [15:0] b;
  output gt;
  output eq;
  output lt;
  output fill;
  assign gt = a > b;
  assign lt = a < b;
  assign eq = {a[15:10], a[8:0]} == {b[15:10], b[8:0]};
  assign fill = ~(a[0] & b[0]);
endmodule
