// ----------------------------------------------------------------------------
// datapath_test.sv  trim law and count scaling against real arithmetic
// ----------------------------------------------------------------------------

`timescale 1ns/1ns

module datapath_test;

    localparam int  TRIM_M = 1045;
    localparam int  TRIM_BASE = 12;
    localparam real TARGET = 448.0;

    int passed = 0;
    int failed = 0;

    // ========================================================================
    // Trim law
    // ========================================================================
    logic [11:0] count_lo;
    logic [11:0] count_hi;
    logic [4:0]  code;
    logic        delta_bad;
    logic        code_bad;
    logic        reach_bad;

    mazclk_trimlaw law (
        .count_lo  (count_lo),
        .count_hi  (count_hi),
        .code      (code),
        .delta_bad (delta_bad),
        .code_bad  (code_bad),
        .reach_bad (reach_bad)
    );

    task automatic check_law(input int lo, input int hi);
        real  delta;
        int   rounded;
        logic expect_code_bad;
        logic expect_reach_bad;
        int   expect_code;

        count_lo = 12'(lo);
        count_hi = 12'(hi);
        #1;
        delta            = lo - hi;
        expect_reach_bad = (hi - delta / 3.0 > TARGET) || (lo + delta / 3.0 < TARGET);
        if (delta <= 0.0) begin
            expect_code_bad = 1'b1;
            expect_code     = code;
        end else begin
            rounded         = $rtoi($floor(TRIM_M / delta + 0.5)) - TRIM_BASE;
            expect_code_bad = (rounded < 0 || rounded > 31);
            expect_code     = (rounded < 0) ? 0 : (rounded > 31) ? 31 : rounded;
        end

        if (delta_bad === (delta <= 0.0) && code_bad === expect_code_bad &&
            reach_bad === expect_reach_bad && code === 5'(expect_code)) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 10)
                $display("law lo %0d hi %0d: code %0d bad %b%b%b, expected %0d %b%b%b", lo, hi,
                         code, delta_bad, code_bad, reach_bad, expect_code, delta <= 0.0,
                         expect_code_bad, expect_reach_bad);
        end
    endtask

    // ========================================================================
    // Count scaling
    // ========================================================================
    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        busy;
    logic [11:0] count;
    logic [5:0]  n_old;
    logic [5:0]  n_new;
    logic [11:0] result;

    mazclk_rescale scale (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .count  (count),
        .n_old  (n_old),
        .n_new  (n_new),
        .busy   (busy),
        .result (result)
    );

    always #1 clk = ~clk;

    task automatic check_scale(input int value, input int from, input int to);
        int expected;
        @(negedge clk);
        count = 12'(value);
        n_old = 6'(from);
        n_new = 6'(to);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (busy) @(negedge clk);

        // nearest, halves up, saturated at the counter's top
        expected = (value * from + to / 2) / to;
        if (expected > 4095) expected = 4095;
        if (result === 12'(expected)) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 10)
                $display("scale %0d x %0d/%0d: %0d, expected %0d", value, from, to, result, expected);
        end
    endtask

    // ========================================================================
    // Run
    // ========================================================================
    initial begin
        // trim law over a grid of counts, and differences from negative to large
        for (int lo = 0; lo < 4096; lo += 31)
            for (int delta = -40; delta <= 120; delta++)
                if (lo - delta >= 0 && lo - delta < 4096)
                    check_law(lo, lo - delta);
        for (int delta = 1; delta <= 100; delta++)
            check_law(448 + delta / 2, 448 + delta / 2 - delta);
        check_law(4095, 0);
        check_law(0, 4095);

        // scaling over every pair of N
        #4 rst_n = 1'b1;
        for (int value = 0; value < 4096; value += 7)
            for (int from = 28; from <= 32; from++)
                for (int to = 28; to <= 32; to++)
                    check_scale(value, from, to);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
