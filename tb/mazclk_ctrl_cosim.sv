// ----------------------------------------------------------------------------
// mazclk_ctrl_cosim.sv  controller in one vector each way for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// The first node of each list on the d_cosim instance is the most significant bit
module mazclk_ctrl_cosim (
    input  logic [15:0] in,
    output logic [19:0] out
);

    logic [3:0] band;
    logic [4:0] trim;
    logic [2:0] s;
    logic [1:0] force_level;
    logic       bias_en;
    logic       lock;
    logic       lol;
    logic       cal_done;
    logic       cal_fail;
    logic       qen;
    logic [7:0] reg_rdata;

    mazclk_ctrl ctrl (
        .clk_ref     (in[15]),
        .rst_n       (in[14]),
        .fdiv        (in[13]),
        .cal_clk     (in[12]),
        .reg_write   (in[11]),
        .reg_address (in[10:8]),
        .reg_wdata   (in[7:0]),
        .reg_rdata   (reg_rdata),
        .bias_en     (bias_en),
        .band        (band),
        .trim        (trim),
        .s           (s),
        .\force      (force_level),
        .lock        (lock),
        .lol         (lol),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .qen         (qen)
    );

    assign out = {bias_en, band, trim, s, force_level, lock, lol, cal_done, cal_fail, qen};

endmodule
