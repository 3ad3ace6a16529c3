// ----------------------------------------------------------------------------
// mazclk_rescale.sv  count scaled by Nold/Nnew, one quotient bit a cycle
// ----------------------------------------------------------------------------

module mazclk_rescale #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] count,
    input  logic [5:0]       n_old,
    input  logic [5:0]       n_new,
    output logic             busy,
    output logic [WIDTH-1:0] result
);

    localparam int NUMERATOR_WIDTH = WIDTH + 6;

    logic [NUMERATOR_WIDTH-1:0] numerator;
    logic [NUMERATOR_WIDTH-1:0] quotient;
    logic [5:0]                 divisor;
    logic [5:0]                 remainder;
    logic [6:0]                 trial;
    logic [4:0]                 steps;

    assign trial  = {remainder, numerator[NUMERATOR_WIDTH-1]};
    assign result = (quotient > NUMERATOR_WIDTH'({WIDTH{1'b1}})) ? '1 : quotient[WIDTH-1:0];

    // Rounded to nearest, half up: (count Nold + floor(Nnew/2)) / Nnew
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            numerator <= '0;
            quotient  <= '0;
            divisor   <= 6'd1;
            remainder <= 6'd0;
            steps     <= 5'd0;
            busy      <= 1'b0;
        end else if (start) begin
            numerator <= NUMERATOR_WIDTH'(count) * NUMERATOR_WIDTH'(n_old)
                       + NUMERATOR_WIDTH'(n_new >> 1);
            quotient  <= '0;
            divisor   <= n_new;
            remainder <= 6'd0;
            steps     <= 5'(NUMERATOR_WIDTH);
            busy      <= 1'b1;
        end else if (busy) begin
            numerator <= numerator << 1;
            if (trial >= {1'b0, divisor}) begin
                remainder <= 6'(trial - {1'b0, divisor});
                quotient  <= {quotient[NUMERATOR_WIDTH-2:0], 1'b1};
            end else begin
                remainder <= trial[5:0];
                quotient  <= {quotient[NUMERATOR_WIDTH-2:0], 1'b0};
            end
            steps <= steps - 5'd1;
            busy  <= (steps != 5'd1);
        end
    end

endmodule
