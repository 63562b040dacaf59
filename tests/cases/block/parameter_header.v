// A module header with a parameter list, which the masters check does not read.
module comparator16 #(parameter WIDTH = 16) (a, b, gt, eq, lt);
  input [15:0] a;
  input [15:0] b;
  output gt;
  output eq;
  output lt;
  we_nand2_1 _0_ (.A(a[0]), .B(b[0]), .Y(gt));
  assign eq = gt;
  assign lt = gt;
endmodule
