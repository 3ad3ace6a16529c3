// ----------------------------------------------------------------------------
// mazclk_trim.sv  pump trim from the vcal_lo and vcal_hi counts
// ----------------------------------------------------------------------------

module mazclk_trim #(
    parameter int WIDTH  = 12,
    parameter int TRIM_M = 1045,
    parameter int TARGET = 448
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             calibration_begin,
    input  logic [2:0]       channel,
    input  logic             capture_lo,
    input  logic             capture_hi,
    input  logic [WIDTH-1:0] count,
    input  logic             rescale_start,
    output logic             busy,
    output logic             fail,
    output logic             rescale_done,
    output logic             rescale_restart,
    output logic [4:0]       code
);

    localparam logic [4:0] RESET_CODE = 5'd16;

    typedef enum logic [1:0] {IDLE, LAW, SCALE, SCALE_LAW} state_t;

    state_t           state;
    logic [WIDTH-1:0] count_lo;
    logic [WIDTH-1:0] count_hi;
    logic [WIDTH-1:0] write_lo;
    logic [WIDTH-1:0] write_hi;
    logic             written;
    logic [WIDTH-1:0] law_lo;
    logic [WIDTH-1:0] law_hi;
    logic [5:0]       n_now;
    logic [5:0]       n_counts;
    logic [4:0]       law_code;
    logic             delta_bad;
    logic             code_bad;
    logic             reach_bad;
    logic             scale_lo_busy;
    logic             scale_hi_busy;
    logic [WIDTH-1:0] scaled_lo;
    logic [WIDTH-1:0] scaled_hi;

    assign n_now = 6'd28 + {3'd0, channel};
    assign busy  = (state != IDLE);

    // Law on the calibration counts, or on their scaled pair after a write
    assign law_lo = written ? write_lo : count_lo;
    assign law_hi = written ? write_hi : count_hi;

    mazclk_trimlaw #(.WIDTH(WIDTH), .TRIM_M(TRIM_M), .TARGET(TARGET)) law (
        .count_lo  (law_lo),
        .count_hi  (law_hi),
        .code      (law_code),
        .delta_bad (delta_bad),
        .code_bad  (code_bad),
        .reach_bad (reach_bad)
    );

    // ========================================================================
    // Channel change: calibration counts scaled by Ncal/Nnew
    // ========================================================================
    mazclk_rescale #(.WIDTH(WIDTH)) scale_lo (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (rescale_start),
        .count  (count_lo),
        .n_old  (n_counts),
        .n_new  (n_now),
        .busy   (scale_lo_busy),
        .result (scaled_lo)
    );

    mazclk_rescale #(.WIDTH(WIDTH)) scale_hi (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (rescale_start),
        .count  (count_hi),
        .n_old  (n_counts),
        .n_new  (n_now),
        .busy   (scale_hi_busy),
        .result (scaled_hi)
    );

    // ========================================================================
    // Counts, law and code
    // ========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            count_lo        <= '0;
            count_hi        <= '0;
            write_lo        <= '0;
            write_hi        <= '0;
            written         <= 1'b0;
            n_counts        <= 6'd30;
            fail            <= 1'b0;
            rescale_done    <= 1'b0;
            rescale_restart <= 1'b0;
            code            <= RESET_CODE;
        end else begin
            rescale_done    <= 1'b0;
            rescale_restart <= 1'b0;

            if (calibration_begin) begin
                state    <= IDLE;
                n_counts <= n_now;
                written  <= 1'b0;
                fail     <= 1'b0;
            end else if (capture_lo) begin
                count_lo <= count;
            end else if (capture_hi) begin
                count_hi <= count;
                state    <= LAW;
            end else if (rescale_start) begin
                state <= SCALE;
            end else begin
                case (state)
                    LAW: begin
                        code  <= law_code;
                        fail  <= delta_bad || code_bad || reach_bad;
                        state <= IDLE;
                    end

                    // Calibration counts and n_counts stay as taken, so every write
                    // is scaled once from them and rounding does not add up over writes.
                    SCALE: begin
                        if (!scale_lo_busy && !scale_hi_busy) begin
                            write_lo <= scaled_lo;
                            write_hi <= scaled_hi;
                            written  <= 1'b1;
                            state    <= SCALE_LAW;
                        end
                    end

                    // After a channel change only the reach decides a restart; the code is clamped
                    SCALE_LAW: begin
                        rescale_done <= 1'b1;
                        if (delta_bad || reach_bad)
                            rescale_restart <= 1'b1;
                        else
                            code <= law_code;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
