// ----------------------------------------------------------------------------
// mazclk_lockdet.sv  lock and loss-of-lock detector
// ----------------------------------------------------------------------------

module mazclk_lockdet #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] fdiv_count,
    output logic             lock,
    output logic             loss
);

    localparam int WINDOW_CYCLES   = 32;
    localparam int LOCK_WINDOWS    = 4;
    localparam int LOSS_DIFFERENCE = 2;

    logic [4:0]       cycle;
    logic [2:0]       equal_windows;
    logic [WIDTH-1:0] window_base;
    logic [WIDTH-1:0] window_fdiv;
    logic [WIDTH-1:0] expected;
    logic [WIDTH-1:0] difference;
    logic             difference_lost;

    assign window_fdiv = fdiv_count - window_base;

    // Reference cycles minus fdiv cycles since lock, modulo the counter width.
    // It is read as signed, which holds while it stays far inside half the range.
    assign difference      = expected - fdiv_count;
    assign difference_lost = ($signed(difference) >= $signed(WIDTH'(LOSS_DIFFERENCE))) ||
                             ($signed(difference) <= $signed(-WIDTH'(LOSS_DIFFERENCE)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock          <= 1'b0;
            loss          <= 1'b0;
            cycle         <= 5'd0;
            equal_windows <= 3'd0;
            window_base   <= '0;
            expected      <= '0;
        end else if (!enable || (lock && difference_lost)) begin
            lock          <= 1'b0;
            loss          <= enable;
            cycle         <= 5'd0;
            equal_windows <= 3'd0;
            window_base   <= fdiv_count;
            expected      <= fdiv_count;
        end else if (!lock) begin
            // acquisition on consecutive equal windows
            loss  <= 1'b0;
            cycle <= cycle + 5'd1;
            if (cycle == 5'(WINDOW_CYCLES - 1)) begin
                window_base <= fdiv_count;
                if (window_fdiv != WIDTH'(WINDOW_CYCLES)) begin
                    equal_windows <= 3'd0;
                end else if (equal_windows == 3'(LOCK_WINDOWS - 1)) begin
                    lock     <= 1'b1;
                    expected <= fdiv_count + WIDTH'(1);
                end else begin
                    equal_windows <= equal_windows + 3'd1;
                end
            end
        end else begin
            // running difference
            loss     <= 1'b0;
            expected <= expected + WIDTH'(1);
        end
    end

endmodule
