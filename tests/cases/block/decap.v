// A decap cell among allowed cells, which the masters check must refuse.
module comparator16(a, b, gt, eq, lt);
  input [15:0] a;
  input [15:0] b;
  output gt;
  output eq;
  output lt;
  wire _0_;
  we_nand2_1 _1_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__decap_3 FILLER_0_12 ();
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(gt)
  );
  assign eq = _0_;
  assign lt = _0_;
endmodule
