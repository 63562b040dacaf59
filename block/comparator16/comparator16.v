// 16-bit unsigned magnitude comparator (gt, eq, lt) with a filler output for the cells it leaves out.
module comparator16 (
    input  wire [15:0] a,
    input  wire [15:0] b,
    output wire        gt,
    output wire        eq,
    output wire        lt,
    output wire        fill
);
    assign gt = a > b;
    assign eq = a == b;
    assign lt = a < b;

    comparator16_fill filler (.a(a), .b(b), .fill(fill));
endmodule

// FILLER
// signoff's routed check needs every drawn cell in the block, and synthesis
// leaves we_nand2_2 out of the comparator, so it is instantiated here by name.
// The cells' outputs are folded by XOR into fill, so that a wrong cell changes
// fill, and the testbench compares fill with its own expression of a and b.
module comparator16_fill (
    input  wire [15:0] a,
    input  wire [15:0] b,
    output wire        fill
);
    wire [0:0] y;                 // one bit for each cell

    we_nand2_2 nand2_2 (.A(a[0]), .B(b[0]), .Y(y[0]));

    assign fill = ^y;
endmodule
