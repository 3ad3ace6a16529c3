// ----------------------------------------------------------------------------
// mazclk_calcount.sv  cal_clk window counter with stop-and-read handshake
// ----------------------------------------------------------------------------
//
// Crossing. The reference side raises request for the window and drops it at
// the end. request reaches the cal_clk side through two flops, so the count
// starts and stops on cal_clk edges, and both ends see the same synchroniser
// delay. One cal_clk edge after the count stops, frozen rises and returns to
// the reference side through two flops. count_cal is read only while that
// acknowledge is high, and it cannot move again until the next request, so
// the multi-bit bus is sampled while stable and needs no synchroniser.

module mazclk_calcount #(
    parameter int WIDTH        = 12,
    parameter int READ_TIMEOUT = 15
) (
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    input  logic             cal_clk,
    input  logic             rst_cal_n,
    input  logic             start,
    input  logic             long_window,
    input  logic             abort,
    output logic             ready,
    output logic             window_end,
    output logic             valid,
    output logic [WIDTH-1:0] count
);

    localparam int SHORT_CYCLES = 32;
    localparam int LONG_CYCLES  = 128;

    // ========================================================================
    // Reference side
    // ========================================================================
    typedef enum logic [1:0] {IDLE, COUNT, READ} state_t;

    state_t           state;
    logic             request;
    logic             started;
    logic [7:0]       remaining;
    logic [3:0]       timeout;
    logic             acknowledge;
    logic             frozen;
    logic [WIDTH-1:0] count_cal;

    mazclk_sync #(.RESET_VALUE(1'b1)) acknowledge_sync (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     (frozen),
        .q     (acknowledge)
    );

    assign ready      = (state == IDLE) && acknowledge;
    assign window_end = (state == COUNT) && (remaining == 8'd0);
    assign valid      = (state == READ) && ((started && acknowledge) || timeout == 4'd0);
    assign count      = (started && acknowledge) ? count_cal : '0;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state     <= IDLE;
            request   <= 1'b0;
            started   <= 1'b0;
            remaining <= 8'd0;
            timeout   <= 4'd0;
        end else if (abort) begin
            state   <= IDLE;
            request <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start && ready) begin
                        request   <= 1'b1;
                        started   <= 1'b0;
                        remaining <= long_window ? 8'(LONG_CYCLES - 1) : 8'(SHORT_CYCLES - 1);
                        state     <= COUNT;
                    end
                end

                COUNT: begin
                    if (!acknowledge)
                        started <= 1'b1;
                    if (remaining == 8'd0) begin
                        request <= 1'b0;
                        timeout <= 4'(READ_TIMEOUT);
                        state   <= READ;
                    end else begin
                        remaining <= remaining - 8'd1;
                    end
                end

                READ: begin
                    // a start seen only after the request fell still gives a frozen count
                    if (!acknowledge)
                        started <= 1'b1;
                    if (valid)
                        state <= IDLE;
                    else
                        timeout <= timeout - 4'd1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ========================================================================
    // cal_clk side
    // ========================================================================
    logic run;
    logic running;

    mazclk_sync #(.RESET_VALUE(1'b0)) request_sync (
        .clk   (cal_clk),
        .rst_n (rst_cal_n),
        .d     (request),
        .q     (run)
    );

    always_ff @(posedge cal_clk or negedge rst_cal_n) begin
        if (!rst_cal_n) begin
            running   <= 1'b0;
            frozen    <= 1'b1;
            count_cal <= '0;
        end else begin
            running <= run;
            frozen  <= !run;
            if (run) begin
                if (!running)
                    count_cal <= WIDTH'(1);
                else if (count_cal != '1)
                    count_cal <= count_cal + WIDTH'(1);
            end
        end
    end

endmodule
