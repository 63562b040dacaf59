// 16-bit unsigned magnitude comparator: gt, eq and lt of a against b
module comparator16 (
    input  wire [15:0] a,
    input  wire [15:0] b,
    output wire        gt,
    output wire        eq,
    output wire        lt
);
    assign gt = a > b;
    assign eq = a == b;
    assign lt = a < b;
endmodule
