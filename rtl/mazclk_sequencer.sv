// ----------------------------------------------------------------------------
// mazclk_sequencer.sv  calibration sequence, release, lock wait, restarts
// ----------------------------------------------------------------------------

module mazclk_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    // registers
    input  logic       enable,
    input  logic       start,
    input  logic       channel_write,

    // calibration counter
    input  logic       count_ready,
    input  logic       count_end,
    input  logic       count_valid,
    output logic       count_start,
    output logic       count_long,
    output logic       count_abort,

    // band search and trim
    output logic       search_begin,
    output logic       search_result,
    output logic       trim_begin,
    output logic       trim_capture_lo,
    output logic       trim_capture_hi,
    output logic       trim_rescale,
    input  logic       trim_busy,
    input  logic       trim_fail,
    input  logic       rescale_done,
    input  logic       rescale_restart,

    // lock detector
    output logic       lock_enable,
    input  logic       lock,
    input  logic       loss,

    // analog controls and status
    output logic       bias_en,
    output logic [1:0] force_level,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       lol
);

    // ========================================================================
    // Timing, in reference cycles
    // ========================================================================
    localparam int BIAS_CYCLES = 32;
    localparam int GAP_CYCLES  = 8;
    localparam int SETTLE_MIN  = 4;

    // Windows 0 to 4 are the band search (32 cycles), 5 and 6 the trim (128 cycles)
    localparam logic [2:0] LAST_SEARCH = 3'd4;
    localparam logic [2:0] TRIM_LO     = 3'd5;
    localparam logic [2:0] TRIM_HI     = 3'd6;
    localparam logic [2:0] MID_GAP     = 3'd7;

    localparam logic [1:0] RELEASED = 2'b00;
    localparam logic [1:0] VCAL_LO  = 2'b01;
    localparam logic [1:0] VCAL_MID = 2'b10;
    localparam logic [1:0] VCAL_HI  = 2'b11;

    typedef enum logic [2:0] {IDLE, CALIBRATE, RUN, RESCALE, FAIL} state_t;

    state_t     state;
    logic [5:0] timer;
    logic [5:0] timer_next;
    logic [2:0] window;
    logic [2:0] result_window;
    logic       counting;
    logic       pending;
    logic       rescale_again;
    logic       result;
    logic       restart;

    // ========================================================================
    // Result routing
    // ========================================================================
    assign result          = (state == CALIBRATE) && pending && count_valid;
    assign search_result   = result && (result_window <= LAST_SEARCH);
    assign trim_capture_lo = result && (result_window == TRIM_LO);
    assign trim_capture_hi = result && (result_window == TRIM_HI);
    assign lock_enable     = (state == RUN) || (state == RESCALE);

    // Calibration starts again on a start write, on a channel write while it runs
    // or after it failed, on loss of lock, and when a new channel leaves the band.
    always_comb begin
        restart = start;
        case (state)
            CALIBRATE, FAIL: restart = restart || channel_write;
            RUN:             restart = restart || loss;
            RESCALE:         restart = restart || loss || (rescale_done && rescale_restart);
            default:         restart = 1'b0;
        endcase
    end

    // The band code moves with a band result, so the next window keeps SETTLE_MIN cycles after it
    always_comb begin
        timer_next = (timer != 6'd0) ? timer - 6'd1 : 6'd0;
        if (search_result && timer_next < 6'(SETTLE_MIN - 2))
            timer_next = 6'(SETTLE_MIN - 2);
    end

    // ========================================================================
    // Sequence
    // ========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= 6'd0;
            window        <= 3'd0;
            result_window <= 3'd0;
            counting      <= 1'b0;
            pending       <= 1'b0;
            rescale_again <= 1'b0;
            count_start   <= 1'b0;
            count_long    <= 1'b0;
            count_abort   <= 1'b0;
            search_begin  <= 1'b0;
            trim_begin    <= 1'b0;
            trim_rescale  <= 1'b0;
            bias_en       <= 1'b0;
            force_level   <= RELEASED;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            lol           <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            count_abort  <= 1'b0;
            search_begin <= 1'b0;
            trim_begin   <= 1'b0;
            trim_rescale <= 1'b0;

            if (loss)
                lol <= 1'b1;
            else if (lock)
                lol <= 1'b0;

            if (!enable) begin
                state       <= IDLE;
                counting    <= 1'b0;
                pending     <= 1'b0;
                count_abort <= (state != IDLE);
                bias_en     <= 1'b0;
                force_level <= RELEASED;
                cal_done    <= 1'b0;
                cal_fail    <= 1'b0;
                lol         <= 1'b0;
            end else if (state == IDLE || restart) begin
                // bias settling at vcal_mid, then the first window's gap
                state         <= CALIBRATE;
                timer         <= 6'(BIAS_CYCLES + GAP_CYCLES - 2);
                window        <= 3'd0;
                counting      <= 1'b0;
                pending       <= 1'b0;
                rescale_again <= 1'b0;
                count_abort   <= 1'b1;
                search_begin  <= 1'b1;
                trim_begin    <= 1'b1;
                bias_en       <= 1'b1;
                force_level   <= VCAL_MID;
                cal_done      <= 1'b0;
                cal_fail      <= 1'b0;
            end else begin
                case (state)
                    CALIBRATE: begin
                        if (counting) begin
                            if (count_end) begin
                                counting      <= 1'b0;
                                pending       <= 1'b1;
                                result_window <= window;
                                window        <= window + 3'd1;
                                timer         <= (window == TRIM_HI) ? 6'(GAP_CYCLES - 1)
                                                                     : 6'(GAP_CYCLES - 2);
                                case (window)
                                    LAST_SEARCH: force_level <= VCAL_LO;
                                    TRIM_LO:     force_level <= VCAL_HI;
                                    TRIM_HI:     force_level <= VCAL_MID;
                                    default:     ;
                                endcase
                            end
                        end else begin
                            timer <= timer_next;
                            if (result)
                                pending <= 1'b0;
                            if (timer == 6'd0 && !pending) begin
                                if (window != MID_GAP) begin
                                    if (count_ready) begin
                                        count_start <= 1'b1;
                                        count_long  <= (window >= TRIM_LO);
                                        counting    <= 1'b1;
                                    end
                                end else if (!trim_busy) begin
                                    cal_done <= 1'b1;
                                    if (trim_fail) begin
                                        state    <= FAIL;
                                        cal_fail <= 1'b1;
                                    end else begin
                                        state       <= RUN;
                                        force_level <= RELEASED;
                                    end
                                end
                            end
                        end
                    end

                    RUN: begin
                        if (channel_write) begin
                            state        <= RESCALE;
                            trim_rescale <= 1'b1;
                        end
                    end

                    RESCALE: begin
                        if (channel_write)
                            rescale_again <= 1'b1;
                        if (rescale_done) begin
                            rescale_again <= 1'b0;
                            if (rescale_again || channel_write)
                                trim_rescale <= 1'b1;
                            else
                                state <= RUN;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
