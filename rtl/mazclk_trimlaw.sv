// ----------------------------------------------------------------------------
// mazclk_trimlaw.sv  pump trim law and band reach from two counts
// ----------------------------------------------------------------------------

module mazclk_trimlaw #(
    parameter int WIDTH  = 12,
    parameter int TRIM_M = 1045,
    parameter int TARGET = 448,
    parameter int BASE   = 12
) (
    input  logic [WIDTH-1:0] count_lo,
    input  logic [WIDTH-1:0] count_hi,
    output logic [4:0]       code,
    output logic             delta_bad,
    output logic             code_bad,
    output logic             reach_bad
);

    localparam int W = WIDTH + 8;

    logic signed [W-1:0] delta;
    logic signed [W-1:0] lo;
    logic signed [W-1:0] hi;
    logic signed [W-1:0] numerator;
    logic signed [W-1:0] remainder [6];
    logic [4:0]          quotient;

    assign lo    = W'(count_lo);
    assign hi    = W'(count_hi);
    assign delta = lo - hi;

    // Reach. The counts extended outward by delta/3 estimate 0.45 and 0.20 V; the
    // comparison is made at three times scale, so it is exact.
    assign delta_bad = (delta <= W'(0));
    assign reach_bad = (W'(3) * hi - delta > W'(3 * TARGET)) ||
                       (W'(3) * lo + delta < W'(3 * TARGET));

    // code = round(M / delta) - BASE, rounded half up, which is
    // floor((2M - (2 BASE - 1) delta) / (2 delta)); five restoring steps give the 5 bits.
    assign numerator    = W'(2 * TRIM_M) - W'(2 * BASE - 1) * delta;
    assign remainder[5] = numerator;

    for (genvar b = 4; b >= 0; b--) begin : restoring
        logic signed [W-1:0] step;
        assign step        = (W'(2) * delta) <<< b;
        assign quotient[b] = (remainder[b+1] >= step);
        assign remainder[b] = quotient[b] ? remainder[b+1] - step : remainder[b+1];
    end

    always_comb begin
        code     = quotient;
        code_bad = 1'b0;
        if (delta_bad) begin
            code     = 5'd0;
            code_bad = 1'b1;
        end else if (numerator < W'(0)) begin
            code     = 5'd0;
            code_bad = 1'b1;
        end else if (numerator >= W'(64) * delta) begin
            code     = 5'd31;
            code_bad = 1'b1;
        end
    end

endmodule
