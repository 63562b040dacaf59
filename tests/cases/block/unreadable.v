// A module whose body holds a statement that is neither a declaration nor an instance.
module comparator16(a, b, gt, eq, lt);
  input [15:0] a;
  input [15:0] b;
  output gt;
  output eq;
  output lt;
  we_nand2_1 _0_ (.A(a[0]), .B(b[0]), .Y(gt));
  always @(a) gt_reg <= a;
endmodule
