// ----------------------------------------------------------------------------
// mazclk_bandsearch.sv  binary band search with a neighbour window
// ----------------------------------------------------------------------------

module mazclk_bandsearch #(
    parameter int WIDTH  = 12,
    parameter int TARGET = 112
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             search_begin,
    input  logic             result,
    input  logic [WIDTH-1:0] count,
    output logic [3:0]       code
);

    localparam logic [3:0] START_CODE = 4'd8;

    logic [2:0]       trial;
    logic [3:0]       search_code;
    logic [WIDTH-1:0] kept_count;
    logic [WIDTH-1:0] above_count;
    logic             reached;
    logic [3:0]       bit_mask;
    logic [3:0]       code_after_bit;
    logic [WIDTH-1:0] kept_distance;
    logic [WIDTH-1:0] above_distance;

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
        return (value >= WIDTH'(TARGET)) ? value - WIDTH'(TARGET) : WIDTH'(TARGET) - value;
    endfunction

    // A count that reaches the target means the band is fast enough, so the bit stays set
    assign reached        = (count >= WIDTH'(TARGET));
    assign bit_mask       = 4'b1000 >> trial;
    assign code_after_bit = reached ? code : (code & ~bit_mask);

    // Neighbour choice, with the fresh count in place of the stored one
    assign kept_distance  = distance((code == search_code) ? count : kept_count);
    assign above_distance = distance((code == search_code) ? above_count : count);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= START_CODE;
            trial       <= 3'd0;
            search_code <= START_CODE;
            kept_count  <= '0;
            above_count <= '0;
        end else if (search_begin) begin
            code        <= START_CODE;
            trial       <= 3'd0;
            search_code <= START_CODE;
        end else if (result && trial < 3'd4) begin
            // successive approximation, bit 3 down to bit 0
            if (reached)
                kept_count <= count;
            else
                above_count <= count;
            trial <= trial + 3'd1;
            if (trial < 3'd3) begin
                code <= code_after_bit | (bit_mask >> 1);
            end else begin
                // The code above the result was always a failed trial, so its count is
                // known. The extra window counts it afresh, or counts the result itself
                // where that was never a trial (code 0) or has no neighbour (code 15).
                search_code <= code_after_bit;
                if (code_after_bit == 4'd0 || code_after_bit == 4'd15)
                    code <= code_after_bit;
                else
                    code <= code_after_bit + 4'd1;
            end
        end else if (result && trial == 3'd4) begin
            trial <= 3'd5;
            if (search_code == 4'd15)
                code <= 4'd15;
            else if (above_distance < kept_distance)
                code <= search_code + 4'd1;
            else
                code <= search_code;
        end
    end

endmodule
