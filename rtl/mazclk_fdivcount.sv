// ----------------------------------------------------------------------------
// mazclk_fdivcount.sv  fdiv cycle count carried into the reference domain
// ----------------------------------------------------------------------------
//
// Crossing. The count runs in Gray code on fdiv, so it moves one bit at a
// time and any sample is either the old or the new value. It is sampled on
// the falling reference edge, which in lock sits half a reference period from
// the fdiv edges that the detector aligns with the rising edge, and then
// passes a second falling-edge flop against metastability when out of lock.
// The rising-edge logic reads the binary value half a cycle later.

module mazclk_fdivcount #(
    parameter int WIDTH = 8
) (
    input  logic             fdiv,
    input  logic             rst_fdiv_n,
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    output logic [WIDTH-1:0] count
);

    // ========================================================================
    // fdiv side
    // ========================================================================
    logic [WIDTH-1:0] binary_fdiv;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray_fdiv;

    assign binary_next = binary_fdiv + WIDTH'(1);

    always_ff @(posedge fdiv or negedge rst_fdiv_n) begin
        if (!rst_fdiv_n) begin
            binary_fdiv <= '0;
            gray_fdiv   <= '0;
        end else begin
            binary_fdiv <= binary_next;
            gray_fdiv   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ========================================================================
    // Reference side, falling edge
    // ========================================================================
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_ref;

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= '0;
            gray_ref  <= '0;
        end else begin
            gray_meta <= gray_fdiv;
            gray_ref  <= gray_meta;
        end
    end

    // Gray to binary
    always_comb
        for (int i = 0; i < WIDTH; i++)
            count[i] = ^(gray_ref >> i);

endmodule
