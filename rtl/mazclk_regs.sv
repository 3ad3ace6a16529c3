// ----------------------------------------------------------------------------
// mazclk_regs.sv  register block, override muxes and the channel launch
// ----------------------------------------------------------------------------

module mazclk_regs (
    input  logic       clk,
    input  logic       rst_n,

    // register port
    input  logic       write,
    input  logic [2:0] address,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    // calibration results and status
    input  logic [3:0] band_cal,
    input  logic [4:0] trim_cal,
    input  logic       lock,
    input  logic       lol,
    input  logic       cal_done,
    input  logic       cal_fail,

    // control
    output logic [2:0] channel,
    output logic       channel_write,
    output logic       enable,
    output logic       start,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic [2:0] s,

    // Straight from its flip-flop with no gate after it, because the
    // quarter-rate latches are held in reset while it is low
    output logic       qen
);

    // ========================================================================
    // Map
    // ========================================================================
    localparam logic [2:0] CHANNEL = 3'd0;
    localparam logic [2:0] CTRL    = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] TRIM    = 3'd3;
    localparam logic [2:0] STATUS  = 3'd4;
    localparam logic [2:0] OUTPUT  = 3'd5;

    localparam logic [2:0] CHANNEL_RESET = 3'd2;
    localparam logic [7:0] CHANNEL_LAST  = 8'd4;
    localparam logic [3:0] BAND_RESET    = 4'd8;
    localparam logic [4:0] TRIM_RESET    = 5'd16;

    logic       band_override;
    logic       trim_override;
    logic [3:0] band_value;
    logic [4:0] trim_value;

    // ========================================================================
    // Writes
    // ========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            channel       <= CHANNEL_RESET;
            channel_write <= 1'b0;
            enable        <= 1'b1;
            start         <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            band_value    <= BAND_RESET;
            trim_value    <= TRIM_RESET;
            qen           <= 1'b0;
        end else begin
            channel_write <= 1'b0;
            start         <= 1'b0;
            if (write) begin
                case (address)
                    CHANNEL: begin
                        if (wdata <= CHANNEL_LAST) begin
                            channel       <= wdata[2:0];
                            channel_write <= 1'b1;
                        end
                    end
                    CTRL: begin
                        enable        <= wdata[0];
                        start         <= wdata[1];
                        band_override <= wdata[2];
                        trim_override <= wdata[3];
                    end
                    BAND:    band_value <= wdata[3:0];
                    TRIM:    trim_value <= wdata[4:0];
                    OUTPUT:  qen        <= wdata[0];
                    default: ;
                endcase
            end
        end
    end

    // Swallow count launched on the falling edge, so that in lock the counters'
    // reload near the rising edge never takes a partial value
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            s <= CHANNEL_RESET;
        else
            s <= channel;
    end

    // ========================================================================
    // Outputs and reads
    // ========================================================================
    assign band = band_override ? band_value : band_cal;
    assign trim = trim_override ? trim_value : trim_cal;

    always_comb begin
        case (address)
            CHANNEL: rdata = {5'd0, channel};
            CTRL:    rdata = {4'd0, trim_override, band_override, 1'b0, enable};
            BAND:    rdata = {4'd0, band};
            TRIM:    rdata = {3'd0, trim};
            STATUS:  rdata = {4'd0, cal_fail, cal_done, lol, lock};
            OUTPUT:  rdata = {7'd0, qen};
            default: rdata = 8'd0;
        endcase
    end

endmodule
