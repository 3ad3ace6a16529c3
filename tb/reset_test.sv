// ----------------------------------------------------------------------------
// reset_test.sv  unknown controller outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_test;

    localparam int         RESET_CYCLES = 4;
    localparam int         CHECK_CYCLES = 64;
    localparam logic [2:0] STATUS       = 3'd4;
    localparam logic [2:0] OUTPUT       = 3'd5;

    logic       clk_ref     = 1'b0;
    logic       rst_n       = 1'b1;
    logic       fdiv        = 1'b0;
    logic       cal_clk     = 1'b0;
    logic       reg_write   = 1'b0;
    logic [2:0] reg_address = STATUS;
    logic [7:0] reg_wdata   = 8'd0;
    logic [7:0] reg_rdata;
    logic       bias_en;
    logic [3:0] band;
    logic [4:0] trim;
    logic [2:0] s;
    logic [1:0] force_level;
    logic       lock;
    logic       lol;
    logic       cal_done;
    logic       cal_fail;
    logic       qen;

    mazclk_ctrl dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .fdiv        (fdiv),
        .cal_clk     (cal_clk),
        .reg_write   (reg_write),
        .reg_address (reg_address),
        .reg_wdata   (reg_wdata),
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

    // reference 250 MHz, cal_clk 875 MHz, fdiv 250 MHz with an offset phase
    always #2000 clk_ref = ~clk_ref;
    always #571  cal_clk = ~cal_clk;
    initial begin
        #700;
        forever #2000 fdiv = ~fdiv;
    end

    logic [43:0] outputs;
    logic [43:0] unknown    = '0;
    int          wrong_qen  = 0;
    int          wrong_read = 0;

    assign outputs = {reg_rdata, bias_en, band, trim, s, force_level, lock, lol, cal_done, cal_fail, qen};

    initial begin
        #100 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;

        // every output bit that is ever x or z after release, with STATUS and
        // OUTPUT read on alternate cycles
        for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
            @(negedge clk_ref);
            reg_address = (cycle % 2) ? OUTPUT : STATUS;
            #1;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;

            // reset values of qen and OUTPUT, which nothing writes here
            if (qen !== 1'b0)
                wrong_qen++;
            if (reg_address == OUTPUT && reg_rdata !== 8'd0)
                wrong_read++;
        end

        $display("reset_unknowns = %0d", $countones(unknown));
        $display("reset_values_wrong = %0d", wrong_qen + wrong_read);
        $finish;
    end

endmodule
