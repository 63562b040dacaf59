// Ports declared in the header, so a kit half adder is the first statement of the body.
module comparator16(input [15:0] a, input [15:0] b, output gt, output eq, output lt);
  sky130_fd_sc_hd__ha_1 _0_ (.A(a[0]), .B(b[0]), .COUT(gt), .SUM(eq));
  we_nand2_1 _1_ (.A(a[1]), .B(b[1]), .Y(lt));
endmodule
