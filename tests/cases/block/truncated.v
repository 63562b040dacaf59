// A netlist cut off inside an instance, as a write that stopped part way leaves it.
module comparator16(a, b, gt, eq, lt);
  input [15:0] a;
  input [15:0] b;
  output gt;
  output eq;
  output lt;
  we_nand2_1 _0_ (
    .A(a[0]),
    .B(b[0
