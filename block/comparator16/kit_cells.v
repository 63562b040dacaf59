// The kit's cells under the names of ours, for the filler of the kit variant.
module we_nand2_2 (
    input  wire A,
    input  wire B,
    output wire Y
);
    sky130_fd_sc_hd__nand2_2 cell (.A(A), .B(B), .Y(Y));
endmodule
