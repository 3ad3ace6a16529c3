// ----------------------------------------------------------------------------
// mazclk_ctrl.sv  mazclk controller: band, pump trim and lock
// ----------------------------------------------------------------------------

// force is a keyword, so that port is written as an escaped identifier
module mazclk_ctrl #(
    parameter int TRIM_M = 1045
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       cal_clk,
    input  logic       reg_write,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic [2:0] s,
    output logic [1:0] \force ,
    output logic       lock,
    output logic       lol,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       qen
);

    localparam int COUNT_WIDTH  = 12;
    localparam int FDIV_WIDTH   = 8;
    localparam int SHORT_TARGET = 112;
    localparam int LONG_TARGET  = 448;

    // ========================================================================
    // Resets, one for each clock
    // ========================================================================
    logic rst_ref_n;
    logic rst_cal_n;
    logic rst_fdiv_n;

    mazclk_reset_sync reset_ref  (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    mazclk_reset_sync reset_cal  (.clk(cal_clk), .rst_n(rst_n), .rst_sync_n(rst_cal_n));
    mazclk_reset_sync reset_fdiv (.clk(fdiv),    .rst_n(rst_n), .rst_sync_n(rst_fdiv_n));

    // ========================================================================
    // Registers
    // ========================================================================
    logic [2:0] channel;
    logic       channel_write;
    logic       enable;
    logic       start;
    logic [3:0] band_cal;
    logic [4:0] trim_cal;

    mazclk_regs regs (
        .clk           (clk_ref),
        .rst_n         (rst_ref_n),
        .write         (reg_write),
        .address       (reg_address),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .band_cal      (band_cal),
        .trim_cal      (trim_cal),
        .lock          (lock),
        .lol           (lol),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .channel       (channel),
        .channel_write (channel_write),
        .enable        (enable),
        .start         (start),
        .band          (band),
        .trim          (trim),
        .s             (s),
        .qen           (qen)
    );

    // ========================================================================
    // Calibration counter on cal_clk
    // ========================================================================
    logic                   count_start;
    logic                   count_long;
    logic                   count_abort;
    logic                   count_ready;
    logic                   count_end;
    logic                   count_valid;
    logic [COUNT_WIDTH-1:0] count;

    mazclk_calcount #(.WIDTH(COUNT_WIDTH)) calcount (
        .clk_ref     (clk_ref),
        .rst_ref_n   (rst_ref_n),
        .cal_clk     (cal_clk),
        .rst_cal_n   (rst_cal_n),
        .start       (count_start),
        .long_window (count_long),
        .abort       (count_abort),
        .ready       (count_ready),
        .window_end  (count_end),
        .valid       (count_valid),
        .count       (count)
    );

    // ========================================================================
    // Sequencer
    // ========================================================================
    logic search_begin;
    logic search_result;
    logic trim_begin;
    logic trim_capture_lo;
    logic trim_capture_hi;
    logic trim_rescale;
    logic trim_busy;
    logic trim_fail;
    logic rescale_done;
    logic rescale_restart;
    logic lock_enable;
    logic loss;

    mazclk_sequencer sequencer (
        .clk             (clk_ref),
        .rst_n           (rst_ref_n),
        .enable          (enable),
        .start           (start),
        .channel_write   (channel_write),
        .count_ready     (count_ready),
        .count_end       (count_end),
        .count_valid     (count_valid),
        .count_start     (count_start),
        .count_long      (count_long),
        .count_abort     (count_abort),
        .search_begin    (search_begin),
        .search_result   (search_result),
        .trim_begin      (trim_begin),
        .trim_capture_lo (trim_capture_lo),
        .trim_capture_hi (trim_capture_hi),
        .trim_rescale    (trim_rescale),
        .trim_busy       (trim_busy),
        .trim_fail       (trim_fail),
        .rescale_done    (rescale_done),
        .rescale_restart (rescale_restart),
        .lock_enable     (lock_enable),
        .lock            (lock),
        .loss            (loss),
        .bias_en         (bias_en),
        .force_level     (\force ),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .lol             (lol)
    );

    // ========================================================================
    // Band search and trim
    // ========================================================================
    mazclk_bandsearch #(.WIDTH(COUNT_WIDTH), .TARGET(SHORT_TARGET)) bandsearch (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .search_begin (search_begin),
        .result       (search_result),
        .count        (count),
        .code         (band_cal)
    );

    mazclk_trim #(.WIDTH(COUNT_WIDTH), .TRIM_M(TRIM_M), .TARGET(LONG_TARGET)) trimmer (
        .clk               (clk_ref),
        .rst_n             (rst_ref_n),
        .calibration_begin (trim_begin),
        .channel           (channel),
        .capture_lo        (trim_capture_lo),
        .capture_hi        (trim_capture_hi),
        .count             (count),
        .rescale_start     (trim_rescale),
        .busy              (trim_busy),
        .fail              (trim_fail),
        .rescale_done      (rescale_done),
        .rescale_restart   (rescale_restart),
        .code              (trim_cal)
    );

    // ========================================================================
    // Lock detector on the fdiv count
    // ========================================================================
    logic [FDIV_WIDTH-1:0] fdiv_count;

    mazclk_fdivcount #(.WIDTH(FDIV_WIDTH)) fdivcount (
        .fdiv       (fdiv),
        .rst_fdiv_n (rst_fdiv_n),
        .clk_ref    (clk_ref),
        .rst_ref_n  (rst_ref_n),
        .count      (fdiv_count)
    );

    mazclk_lockdet #(.WIDTH(FDIV_WIDTH)) lockdet (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .enable     (lock_enable),
        .fdiv_count (fdiv_count),
        .lock       (lock),
        .loss       (loss)
    );

endmodule
