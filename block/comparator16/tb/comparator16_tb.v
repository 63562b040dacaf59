// Routed comparator against its RTL on exhaustive upper bits and shared-prefix pairs.
`timescale 1ns / 1ps

module comparator16_tb;
    parameter UPPER = 5;          // upper bits run through every pair
    parameter LOWER = 8;          // lower halves drawn for each upper pair
    parameter PAIRS = 64;         // pairs for each shared-prefix length
    parameter SEED = 20261220;

    reg  [15:0] a, b;
    wire gt, eq, lt, fill;
    wire gt_rtl, eq_rtl, lt_rtl;
    wire fill_expected;
    integer seed, i, j, k, vectors, misses;
    reg [15:0] low_a, low_b, upper_mask, lower_mask, pair_a, pair_b;

    comparator16 routed (.a(a), .b(b), .gt(gt), .eq(eq), .lt(lt), .fill(fill));
    comparator16_rtl rtl (.a(a), .b(b), .gt(gt_rtl), .eq(eq_rtl), .lt(lt_rtl), .fill());

    // FILLER OUTPUT
    // Written from the filler's cell functions rather than taken from the
    // RTL, whose filler runs on the same cell models as the routed netlist.
    assign fill_expected = ~(a[0] & b[0]);

    // ONE VECTOR
    task apply(input [15:0] va, input [15:0] vb);
        begin
            a = va;
            b = vb;
            #10;
            vectors = vectors + 1;
            if ({gt, eq, lt, fill} !== {gt_rtl, eq_rtl, lt_rtl, fill_expected}) begin
                misses = misses + 1;
                if (misses <= 10)
                    $display("MISS a=%h b=%h routed gt=%b eq=%b lt=%b fill=%b expected gt=%b eq=%b lt=%b fill=%b",
                             a, b, gt, eq, lt, fill, gt_rtl, eq_rtl, lt_rtl, fill_expected);
            end
        end
    endtask

    initial begin
        seed = SEED;
        vectors = 0;
        misses = 0;

        // EXHAUSTIVE UPPER BITS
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

        // SHARED PREFIXES
        // The words share their upper k bits, a holds 1 and b holds 0 at bit
        // 15-k, and k = 16 gives equal words. Below that bit even pairs draw
        // a and b apart, and odd pairs keep them equal, so that the words
        // differ in bit 15-k alone and every lower bit must compare as equal.
        for (k = 0; k <= 16; k = k + 1) begin
            upper_mask = ~(16'hffff >> k);
            lower_mask = 16'hffff >> (k + 1);
            for (i = 0; i < PAIRS; i = i + 1) begin
                low_a = $random(seed);
                low_b = $random(seed);
                if (i % 2)
                    low_b = low_a;
                pair_a = (low_a & (upper_mask | lower_mask)) | (16'h8000 >> k);
                pair_b = (low_a & upper_mask) | (low_b & lower_mask);
                apply(pair_a, pair_b);
                apply(pair_b, pair_a);
            end
        end

        // CORNERS OF THE RANGE
        apply(16'h0000, 16'h0000);
        apply(16'hffff, 16'hffff);
        apply(16'h0000, 16'hffff);
        apply(16'hffff, 16'h0000);

        if (misses == 0)
            $display("PASS %0d vectors, upper %0d bits exhaustive, %0d pairs per shared prefix, seed %0d",
                     vectors, UPPER, PAIRS, SEED);
        else
            $display("FAIL %0d of %0d vectors miss", misses, vectors);
        $finish;
    end
endmodule
