// Routed comparator against its RTL. The upper UPPER bits of a and b run
// through every pair; for each pair the lower bits take LOWER draws from a
// fixed seed: random pairs, equal halves and neighbours that differ by one.
`timescale 1ns / 1ps

module comparator16_tb;
    parameter UPPER = 5;
    parameter LOWER = 8;
    parameter SEED = 20261220;

    reg  [15:0] a, b;
    wire gt, eq, lt;
    wire gt_rtl, eq_rtl, lt_rtl;
    integer seed, i, j, k, vectors, misses;
    reg [15:0] low_a, low_b;

    comparator16 routed (.a(a), .b(b), .gt(gt), .eq(eq), .lt(lt));
    comparator16_rtl rtl (.a(a), .b(b), .gt(gt_rtl), .eq(eq_rtl), .lt(lt_rtl));

    // ONE VECTOR
    task apply(input [15:0] va, input [15:0] vb);
        begin
            a = va;
            b = vb;
            #10;
            vectors = vectors + 1;
            if ({gt, eq, lt} !== {gt_rtl, eq_rtl, lt_rtl}) begin
                misses = misses + 1;
                if (misses <= 10)
                    $display("MISS a=%h b=%h routed gt=%b eq=%b lt=%b rtl gt=%b eq=%b lt=%b",
                             a, b, gt, eq, lt, gt_rtl, eq_rtl, lt_rtl);
            end
        end
    endtask

    initial begin
        seed = SEED;
        vectors = 0;
        misses = 0;
        for (i = 0; i < (1 << UPPER); i = i + 1) begin
            for (j = 0; j < (1 << UPPER); j = j + 1) begin
                for (k = 0; k < LOWER; k = k + 1) begin
                    low_a = $random(seed);
                    low_b = $random(seed);
                    // Lower halves: random, equal, b one above, b one below
                    case (k % 4)
                        1: low_b = low_a;
                        2: low_b = low_a + 1;
                        3: low_b = low_a - 1;
                        default: ;
                    endcase
                    apply({i[UPPER-1:0], low_a[15-UPPER:0]}, {j[UPPER-1:0], low_b[15-UPPER:0]});
                end
            end
        end
        // Corners of the range
        apply(16'h0000, 16'h0000);
        apply(16'hffff, 16'hffff);
        apply(16'h0000, 16'hffff);
        apply(16'hffff, 16'h0000);
        if (misses == 0)
            $display("PASS %0d vectors, upper %0d bits exhaustive, seed %0d", vectors, UPPER, SEED);
        else
            $display("FAIL %0d of %0d vectors miss", misses, vectors);
        $finish;
    end
endmodule
