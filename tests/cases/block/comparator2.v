// A two-bit comparator in our cells and the kit's inverters, buffer and tap,
// written as the flow writes 6_final.v, for the planted-fault rule.
module comparator2 (eq,
    gt,
    lt,
    a,
    b);
 output eq;
 output gt;
 output lt;
 input [1:0] a;
 input [1:0] b;

 wire _0_;
 wire _1_;
 wire _2_;
 wire _3_;
 wire _4_;
 wire _5_;
 wire _6_;
 wire _7_;
 wire _8_;
 wire _9_;
 wire \eq_n ;

 sky130_fd_sc_hd__inv_1 _10_ (.A(a[1]),
    .Y(_0_));
 sky130_fd_sc_hd__inv_1 _11_ (.A(b[1]),
    .Y(_1_));
 sky130_fd_sc_hd__inv_1 _12_ (.A(a[0]),
    .Y(_2_));
 sky130_fd_sc_hd__inv_1 _13_ (.A(b[0]),
    .Y(_3_));
 // bit 1 decides
 we_nor2_1 _14_ (.A(_0_),
    .B(b[1]),
    .Y(_4_));
 we_nand2_1 _15_ (.A(a[1]),
    .B(_1_),
    .Y(_5_));
 we_nor2_1 _16_ (.A(a[1]),
    .B(_1_),
    .Y(_6_));
 we_nand2_1 _17_ (.A(_0_),
    .B(b[1]),
    .Y(_7_));
 // bit 0 decides where bit 1 is equal
 we_nand2_1 _18_ (.A(a[0]),
    .B(_3_),
    .Y(_8_));
 we_nand2_1 _19_ (.A(_2_),
    .B(b[0]),
    .Y(_9_));
 we_oai21_1 _20_ (.A1(_6_),
    .A2(_8_),
    .B1(_5_),
    .Y(gt));
 we_aoi21_1 _21_ (.A1(_7_),
    .A2(_9_),
    .B1(_4_),
    .Y(lt));
 we_nor2_1 _22_ (.A(gt),
    .B(lt),
    .Y(\eq_n ));
 sky130_fd_sc_hd__buf_1 _23_ (.A(\eq_n ),
    .X(eq));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
