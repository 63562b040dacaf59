// The shape that the platform's adder map gives: a kit half adder instantiated
// by name among allowed cells. The masters check must refuse it.
module comparator16(a, b, gt, eq, lt);
  input [15:0] a;
  input [15:0] b;
  output gt;
  output eq;
  output lt;
  wire _0_;
  wire _1_;
  sky130_fd_sc_hd__ha_1 _2_ (
    .A(a[0]),
    .B(b[0]),
    .COUT(_0_),
    .SUM(_1_)
  );
  we_nand2_1 _3_ (
    .A(_0_),
    .B(_1_),
    .Y(gt)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(_1_),
    .Y(eq)
  );
  assign lt = _0_;
endmodule
