// ----------------------------------------------------------------------------
// ctrl_tb.sv  controller bench around a behavioural loop
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module ctrl_tb;

    // ========================================================================
    // Design constants
    // ========================================================================
    localparam real VCAL_LO     = 0.25;
    localparam real VCAL_MID    = 0.325;
    localparam real VCAL_HI     = 0.40;
    localparam real TRIM_UNIT   = 1.5e-6;
    localparam real GAIN_ICP    = 50e-6;
    localparam real GAIN_KVCO   = 3.5e9;
    localparam real GAIN_N      = 30.0;
    localparam int  TRIM_M      = 1045;
    localparam int  TRIM_BASE   = 12;
    localparam int  COLD_CYCLES = 512;
    localparam int  LOSS_LIMIT  = 300;

    // ========================================================================
    // Loop model settings, set by each case
    // ========================================================================
    real ref_hz        = 250e6;
    real ring_top_hz   = 11.3e9;   // code 0 at vcal_mid
    real ring_ratio    = 0.94;     // frequency ratio of one band step
    real kvco          = -4.0e9;   // Hz/V, every band
    real rail_lo       = 0.10;     // pump output compliance
    real rail_hi       = 0.60;
    real tau_loop_ps   = 20000.0;  // settling of vctrl once released
    real tau_force_ps  = 4000.0;   // settling through the force switches
    real phase_pull    = 0.04;     // fraction of frequency per cycle of phase error

    // ========================================================================
    // Controller
    // ========================================================================
    logic       clk_ref     = 1'b0;
    logic       rst_n       = 1'b1;
    logic       fdiv        = 1'b0;
    logic       cal_clk     = 1'b0;
    logic       reg_write   = 1'b0;
    logic [2:0] reg_address = 3'd0;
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

    // ========================================================================
    // Behavioural loop
    // ========================================================================
    real    vctrl         = VCAL_MID;
    logic   railed        = 1'b0;
    int     cycle         = 0;
    real    ref_edge_ps   = 0.0;
    int     fdiv_edges    = 0;
    real    fdiv_edge_ps  = 0.0;
    real    phase_offset  = 0.0;
    logic   released      = 1'b0;

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // N as the swallow counter takes it; an unknown s before reset reads as 0
    function automatic int divide_ratio();
        return 28 + int'(s);
    endfunction

    function automatic real ring_hz(input int code, input real v);
        real f;
        f = ring_top_hz * (ring_ratio ** code) + kvco * (v - VCAL_MID);
        return (f < 1e8) ? 1e8 : f;
    endfunction

    function automatic real force_volts(input logic [1:0] level);
        case (level)
            2'b01:   return VCAL_LO;
            2'b10:   return VCAL_MID;
            default: return VCAL_HI;
        endcase
    endfunction

    // fdiv phase minus reference phase, in cycles
    function automatic real phase_error();
        real fdiv_phase;
        real ref_phase;
        fdiv_phase = fdiv_edges + ($realtime - fdiv_edge_ps) * 1e-12 * ring_hz(band, vctrl) / divide_ratio();
        ref_phase  = cycle + ($realtime - ref_edge_ps) * 1e-12 * ref_hz;
        return fdiv_phase - ref_phase;
    endfunction

    initial forever #(0.5e12 / ref_hz) clk_ref = ~clk_ref;

    always @(posedge clk_ref) begin
        cycle       <= cycle + 1;
        ref_edge_ps <= $realtime;
    end

    always @(posedge fdiv) begin
        fdiv_edges   <= fdiv_edges + 1;
        fdiv_edge_ps <= $realtime;
    end

    // fdiv = fvco/N, cal_clk = fvco 7/(2N), both from the ring at the time of the edge
    initial forever #(0.5e12 * divide_ratio() / ring_hz(band, vctrl)) fdiv = ~fdiv;
    initial forever #(1e12 * divide_ratio() / (7.0 * ring_hz(band, vctrl))) cal_clk = ~cal_clk;

    // The model moves on the falling edge, where the controller's words are steady.
    // Once released, vctrl settles to the value that gives N fref, pulled by the
    // phase error as a detector would, and stops at the pump's rails.
    always @(negedge clk_ref) begin
        real phase;
        real goal_hz;
        real goal_v;
        real step;

        step = 1.0 - $exp(-1e12 / ref_hz / ((force_level == 2'b00) ? tau_loop_ps : tau_force_ps));
        if (force_level != 2'b00) begin
            released = 1'b0;
            railed   = 1'b0;
            vctrl    = vctrl + (force_volts(force_level) - vctrl) * step;
        end else begin
            if (!released) begin
                released     = 1'b1;
                phase_offset = $floor(phase_error() + 0.5);
            end
            phase = phase_error() - phase_offset;
            if (phase > 1.0)  phase = 1.0;
            if (phase < -1.0) phase = -1.0;
            goal_hz = divide_ratio() * ref_hz * (1.0 - phase_pull * phase);
            goal_v  = VCAL_MID + (goal_hz - ring_top_hz * (ring_ratio ** band)) / kvco;
            vctrl   = vctrl + (goal_v - vctrl) * step;
            railed  = 1'b0;
            if (vctrl <= rail_lo) begin vctrl = rail_lo; railed = 1'b1; end
            if (vctrl >= rail_hi) begin vctrl = rail_hi; railed = 1'b1; end
        end
    end

    // ========================================================================
    // Expected results from the model's own counts
    // ========================================================================
    function automatic real ideal_count(input int code, input real v, input int n, input int cycles);
        return cycles * 7.0 * ring_hz(code, v) / (2.0 * n * ref_hz);
    endfunction

    // Successive approximation and the neighbour window, on noiseless counts
    function automatic int expected_band(input int n);
        int  code;
        real count;
        code = 8;
        for (int b = 3; b >= 0; b--) begin
            count = ideal_count(code, VCAL_MID, n, 32);
            if (count < 112.0) code = code & ~(1 << b);
            if (b > 0) code = code | (1 << (b - 1));
        end
        if (code < 15 && magnitude(ideal_count(code + 1, VCAL_MID, n, 32) - 112.0) <
                         magnitude(ideal_count(code, VCAL_MID, n, 32) - 112.0))
            code = code + 1;
        return code;
    endfunction

    // A band within two counts of the best distance to the target is accepted,
    // because each window count is one count coarse.
    function automatic logic band_acceptable(input int code, input int n);
        real best;
        real got;
        best = magnitude(ideal_count(expected_band(n), VCAL_MID, n, 32) - 112.0);
        got  = magnitude(ideal_count(code, VCAL_MID, n, 32) - 112.0);
        return got <= best + 2.0;
    endfunction

    function automatic int trim_law(input real delta);
        int value;
        value = $rtoi($floor(TRIM_M / delta + 0.5)) - TRIM_BASE;
        return (value < 0) ? 0 : (value > 31) ? 31 : value;
    endfunction

    function automatic real trim_delta(input int code, input int n);
        return ideal_count(code, VCAL_LO, n, 128) - ideal_count(code, VCAL_HI, n, 128);
    endfunction

    function automatic int expected_trim(input int code, input int n);
        return trim_law(trim_delta(code, n));
    endfunction

    // Each of the two counts is one count coarse, so the difference may be two counts off
    function automatic logic trim_acceptable(input int trim_code, input int code, input int n);
        return trim_code >= trim_law(trim_delta(code, n) + 2.0) &&
               trim_code <= trim_law(trim_delta(code, n) - 2.0);
    endfunction

    function automatic real gain_error(input int code, input int n);
        real nominal;
        nominal = GAIN_ICP * GAIN_KVCO / GAIN_N;
        return TRIM_UNIT * (TRIM_BASE + code) * magnitude(kvco) / n / nominal - 1.0;
    endfunction

    // ========================================================================
    // Channel writes against the calibration's own counts
    // ========================================================================
    localparam int COUNT_TOP   = 4095;
    localparam int LONG_TARGET = 448;

    int cal_lo = 0;
    int cal_hi = 0;
    int cal_n  = 30;

    // Taken on the same edges as the trim takes them
    always @(posedge clk_ref) begin
        if (dut.trim_begin)      cal_n  = 28 + int'(dut.channel);
        if (dut.trim_capture_lo) cal_lo = int'(dut.count);
        if (dut.trim_capture_hi) cal_hi = int'(dut.count);
    end

    function automatic int scaled_count(input int value, input int from, input int to);
        int result;
        result = (value * from + to / 2) / to;
        return (result > COUNT_TOP) ? COUNT_TOP : result;
    endfunction

    // One write from the calibration to N: the law's code and whether it restarts
    task automatic single_write(input int n, output int code, output logic restart);
        int lo, hi, delta, rounded;
        lo      = scaled_count(cal_lo, cal_n, n);
        hi      = scaled_count(cal_hi, cal_n, n);
        delta   = lo - hi;
        restart = (delta <= 0) || (3 * hi - delta > 3 * LONG_TARGET) ||
                  (3 * lo + delta < 3 * LONG_TARGET);
        rounded = (delta > 0) ? (2 * TRIM_M + delta) / (2 * delta) - TRIM_BASE : 0;
        code    = (rounded < 0) ? 0 : (rounded > 31) ? 31 : rounded;
    endtask

    // s must move only on a falling reference edge
    int s_changes       = 0;
    int s_rising_launch = 0;

    always @(s) begin
        if (rst_n && $realtime > 0) begin
            s_changes++;
            if (clk_ref !== 1'b0) s_rising_launch++;
        end
    end

    // ========================================================================
    // Case bookkeeping
    // ========================================================================
    int    passed = 0;
    int    failed = 0;
    string notes;
    logic  case_ok;

    task automatic expect_true(input logic condition, input string what);
        if (!condition) begin
            case_ok = 1'b0;
            notes   = {notes, " [", what, "]"};
        end
    endtask

    task automatic finish_case(input string name, input string figures);
        if (case_ok) passed++;
        else         failed++;
        $display("%-28s %s  %s%s", name, case_ok ? "pass" : "FAIL", figures, notes);
    endtask

    task automatic configure(input real reference, input real top, input real kvco_hz_per_v);
        ref_hz      = reference;
        ring_top_hz = top;
        ring_ratio  = 0.94;
        kvco        = kvco_hz_per_v;
        rail_lo     = 0.10;
        rail_hi     = 0.60;
        case_ok     = 1'b1;
        notes       = "";
    endtask

    task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_write   = 1'b1;
        reg_address = address;
        reg_wdata   = data;
        @(negedge clk_ref);
        reg_write   = 1'b0;
    endtask

    task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
        @(negedge clk_ref);
        reg_address = address;
        #1;
        data = reg_rdata;
    endtask

    // Reset with calibration held off, channel set, then enable; returns the enable cycle
    task automatic power_up(input int channel, output int start_cycle);
        rst_n = 1'b0;
        vctrl = VCAL_MID;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        write_reg(3'd1, 8'h00);
        write_reg(3'd0, 8'(channel));
        write_reg(3'd1, 8'h01);
        while (!bias_en) @(negedge clk_ref);
        start_cycle = cycle;
    endtask

    // Loops end on a flag rather than break, which Icarus 12 does not take
    task automatic wait_release(input int limit, output int release_cycle);
        int waited;
        release_cycle = -1;
        waited        = 0;
        while (release_cycle < 0 && !cal_fail && waited < limit) begin
            @(negedge clk_ref);
            waited++;
            if (force_level == 2'b00 && cal_done) release_cycle = cycle;
        end
    endtask

    task automatic wait_lock(input int limit, output int lock_cycle);
        int waited;
        lock_cycle = -1;
        waited     = 0;
        while (lock_cycle < 0 && waited < limit) begin
            @(negedge clk_ref);
            waited++;
            if (lock) lock_cycle = cycle;
        end
    endtask

    task automatic wait_lol(input int limit, output int lol_cycle);
        int waited;
        lol_cycle = -1;
        waited    = 0;
        while (lol_cycle < 0 && waited < limit) begin
            @(negedge clk_ref);
            waited++;
            if (lol) lol_cycle = cycle;
        end
    endtask

    // Cold lock on one channel and the checks that every locked case shares
    task automatic cold_lock(input int channel, output int start_cycle, output int release_cycle,
                             output int lock_cycle);
        int n;
        n = 28 + channel;
        power_up(channel, start_cycle);
        wait_release(COLD_CYCLES + 20, release_cycle);
        expect_true(release_cycle - start_cycle == COLD_CYCLES, "release not at 512 cycles");
        expect_true(!cal_fail, "cal_fail");
        wait_lock(1000, lock_cycle);
        expect_true(lock_cycle > 0, "no lock");
        expect_true(s == channel, "s");
        expect_true(band_acceptable(band, n), $sformatf("band %0d, expected %0d", band, expected_band(n)));
        expect_true(trim_acceptable(trim, band, n),
                    $sformatf("trim %0d, expected %0d", trim, expected_trim(band, n)));
        expect_true(magnitude(gain_error(trim, n)) <= 0.20, "loop gain outside 20%");
        expect_true(vctrl >= 0.20 && vctrl <= 0.45, "lock vctrl outside 0.20 to 0.45 V");
    endtask

    function automatic string lock_figures(input int start_cycle, input int release_cycle,
                                           input int lock_cycle, input int n);
        return $sformatf("release %0d, lock %0d, band %0d, trim %0d (law %0d), gain %.1f%%, vctrl %.3f V",
                         release_cycle - start_cycle, lock_cycle - start_cycle, band, trim,
                         expected_trim(band, n), 100.0 * gain_error(trim, n), vctrl);
    endfunction

    // ========================================================================
    // Cases
    // ========================================================================
    task automatic case_cold_lock(input int channel);
        int start_cycle, release_cycle, lock_cycle;
        configure(250e6, 11.3e9, -4.0e9);
        cold_lock(channel, start_cycle, release_cycle, lock_cycle);
        finish_case($sformatf("cold_lock_ch%0d", channel),
                    lock_figures(start_cycle, release_cycle, lock_cycle, 28 + channel));
    endtask

    task automatic case_far_reference(input string name, input real reference);
        int start_cycle, release_cycle;
        configure(reference, 11.3e9, -4.0e9);
        power_up(2, start_cycle);
        wait_release(COLD_CYCLES + 20, release_cycle);
        repeat (50) @(negedge clk_ref);
        expect_true(cal_done && cal_fail, "no cal_fail");
        expect_true(force_level != 2'b00, "loop released");
        expect_true(!lock, "lock");
        finish_case(name, $sformatf("reference %.0f MHz, band %0d, cal_done %0d, cal_fail %0d",
                                    reference / 1e6, band, cal_done, cal_fail));
    endtask

    task automatic case_write_during_trim();
        int start_cycle, release_cycle, lock_cycle, write_cycle;
        configure(250e6, 11.3e9, -4.0e9);
        power_up(2, start_cycle);
        while (cycle < start_cycle + 300) @(negedge clk_ref);
        expect_true(force_level == 2'b01, "not in the vcal_lo trim window");
        write_reg(3'd0, 8'd3);
        write_cycle = cycle;
        repeat (3) @(negedge clk_ref);
        expect_true(force_level == 2'b10 && !cal_done, "calibration not restarted");
        wait_release(COLD_CYCLES + 20, release_cycle);
        wait_lock(1000, lock_cycle);
        expect_true(release_cycle - write_cycle == COLD_CYCLES + 1, "restart not a whole calibration");
        expect_true(lock_cycle > 0 && !cal_fail, "no lock");
        expect_true(s == 3'd3, "s");
        expect_true(band_acceptable(band, 31), "band");
        expect_true(trim_acceptable(trim, band, 31), "trim not from N = 31");
        finish_case("write_during_trim", $sformatf("release %0d after the write, band %0d, trim %0d (law %0d)",
                                                   release_cycle - write_cycle, band, trim,
                                                   expected_trim(band, 31)));
    endtask

    task automatic case_write_inside_reach();
        int start_cycle, release_cycle, lock_cycle;
        int band_before;
        logic restarted, dropped;
        configure(250e6, 11.3e9, -4.0e9);
        cold_lock(1, start_cycle, release_cycle, lock_cycle);
        band_before = band;
        write_reg(3'd0, 8'd2);
        restarted = 1'b0;
        dropped   = 1'b0;
        repeat (600) begin
            @(negedge clk_ref);
            if (force_level != 2'b00 || !cal_done) restarted = 1'b1;
            if (!lock || lol) dropped = 1'b1;
        end
        expect_true(!restarted, "calibration restarted");
        expect_true(!dropped, "lock dropped");
        expect_true(band == band_before, "band changed");
        expect_true(s == 3'd2, "s");
        expect_true(trim_acceptable(trim, band, 30), "trim not rederived for N = 30");
        expect_true(magnitude(gain_error(trim, 30)) <= 0.20, "loop gain outside 20%");
        finish_case("write_inside_reach", $sformatf("band %0d kept, trim %0d (law %0d), gain %.1f%%, vctrl %.3f V",
                                                    band, trim, expected_trim(band, 30),
                                                    100.0 * gain_error(trim, 30), vctrl));
    endtask

    // A second write while the first is being scaled must be scaled in turn
    task automatic case_two_writes();
        int start_cycle, release_cycle, lock_cycle;
        int band_before;
        logic restarted, dropped;
        configure(250e6, 11.3e9, -4.0e9);
        cold_lock(1, start_cycle, release_cycle, lock_cycle);
        band_before = band;
        write_reg(3'd0, 8'd2);
        write_reg(3'd0, 8'd3);
        restarted = 1'b0;
        dropped   = 1'b0;
        repeat (600) begin
            @(negedge clk_ref);
            if (force_level != 2'b00 || !cal_done) restarted = 1'b1;
            if (!lock || lol) dropped = 1'b1;
        end
        expect_true(!restarted, "calibration restarted");
        expect_true(!dropped, "lock dropped");
        expect_true(band == band_before && s == 3'd3, "band or s");
        expect_true(trim_acceptable(trim, band, 31), "trim not rederived for N = 31");
        expect_true(magnitude(gain_error(trim, 31)) <= 0.20, "loop gain outside 20%");
        finish_case("two_writes", $sformatf("band %0d kept, trim %0d (law %0d), gain %.1f%%, vctrl %.3f V",
                                            band, trim, expected_trim(band, 31),
                                            100.0 * gain_error(trim, 31), vctrl));
    endtask

    // Every write of a chain must match one write from the calibration, and a
    // write to channel 4 leaves the reach, so the chain goes on from N = 32
    task automatic case_write_chain();
        int start_cycle, release_cycle, lock_cycle;
        int channels [11] = '{0, 3, 2, 3, 0, 1, 2, 4, 2, 3, 4};
        int expected_code;
        logic expected_restart, restarted, dropped;
        string figures;
        configure(250e6, 11.3e9, -4.0e9);
        cold_lock(2, start_cycle, release_cycle, lock_cycle);
        figures = $sformatf("N 30 (%0d, %0d) trim %0d", cal_lo, cal_hi, trim);

        foreach (channels[i]) begin
            single_write(28 + channels[i], expected_code, expected_restart);
            write_reg(3'd0, 8'(channels[i]));

            restarted = 1'b0;
            repeat (40) begin
                @(negedge clk_ref);
                if (force_level != 2'b00 || !cal_done) restarted = 1'b1;
            end
            expect_true(restarted == expected_restart,
                        $sformatf("write %0d to N = %0d %s", i + 1, 28 + channels[i],
                                  restarted ? "restarted" : "kept the band"));

            if (restarted) begin
                wait_release(COLD_CYCLES + 20, release_cycle);
                wait_lock(1000, lock_cycle);
                expect_true(lock_cycle > 0 && !cal_fail, $sformatf("no lock after write %0d", i + 1));
                figures = {figures, $sformatf(", N %0d restart (%0d, %0d) trim %0d",
                                              28 + channels[i], cal_lo, cal_hi, trim)};
            end else begin
                expect_true(trim == expected_code,
                            $sformatf("write %0d to N = %0d: trim %0d, one write gives %0d",
                                      i + 1, 28 + channels[i], trim, expected_code));
                dropped = 1'b0;
                repeat (200) begin
                    @(negedge clk_ref);
                    if (!lock || lol || force_level != 2'b00) dropped = 1'b1;
                end
                expect_true(!dropped, $sformatf("lock dropped after write %0d", i + 1));
                figures = {figures, $sformatf(", N %0d trim %0d", 28 + channels[i], trim)};
            end
        end
        finish_case("write_chain", figures);
    endtask

    task automatic case_write_outside_reach();
        int start_cycle, release_cycle, lock_cycle, write_cycle;
        int band_before;
        configure(250e6, 11.3e9, -4.0e9);
        cold_lock(0, start_cycle, release_cycle, lock_cycle);
        band_before = band;
        write_reg(3'd0, 8'd4);
        write_cycle = cycle;
        repeat (40) @(negedge clk_ref);
        expect_true(force_level == 2'b10 || force_level == 2'b11 || force_level == 2'b01,
                    "calibration not restarted");
        wait_release(COLD_CYCLES + 60, release_cycle);
        wait_lock(1000, lock_cycle);
        expect_true(lock_cycle > 0 && !cal_fail, "no lock");
        expect_true(band != band_before && band_acceptable(band, 32), "band");
        expect_true(magnitude(gain_error(trim, 32)) <= 0.20, "loop gain outside 20%");
        finish_case("write_outside_reach", $sformatf("band %0d to %0d, release %0d after the write, trim %0d (law %0d)",
                                                     band_before, band, release_cycle - write_cycle,
                                                     trim, expected_trim(band, 32)));
    endtask

    // The pump's rail moves after lock so that the ring stops 0.8% short of the target
    task automatic case_loss_of_lock();
        int start_cycle, release_cycle, lock_cycle, fault_cycle, lol_cycle, relock_cycle;
        real short_v;
        configure(250e6, 11.3e9, -4.0e9);
        cold_lock(2, start_cycle, release_cycle, lock_cycle);
        repeat (100) @(negedge clk_ref);
        short_v = VCAL_MID + (0.992 * 30 * ref_hz - ring_top_hz * (ring_ratio ** band)) / kvco;
        rail_lo = short_v;
        fault_cycle = cycle;
        wait_lol(2 * LOSS_LIMIT, lol_cycle);
        expect_true(lol_cycle > 0 && lol_cycle - fault_cycle <= LOSS_LIMIT, "lol not within 300 cycles");
        repeat (3) @(negedge clk_ref);
        expect_true(force_level == 2'b10 && !lock, "no recalibration after lol");
        rail_lo = 0.10;
        wait_release(COLD_CYCLES + 20, release_cycle);
        wait_lock(1000, relock_cycle);
        repeat (2) @(negedge clk_ref);
        expect_true(relock_cycle > 0 && lock && !lol, "no relock after recalibration");
        finish_case("loss_of_lock_0p8pct", $sformatf("rail %.3f V, lol %0d cycles after the fault, relock %0d",
                                                    short_v, lol_cycle - fault_cycle,
                                                    relock_cycle - lol_cycle));
    endtask

    // A channel write inside the band's estimated reach, with the pump railed 0.8% short
    task automatic case_loss_after_write();
        int start_cycle, release_cycle, lock_cycle, write_cycle, clamp_cycle, lol_cycle, relock_cycle;
        int band_before;
        real rail_v;
        logic restarted_early;
        configure(250e6, 11.3e9, -4.0e9);
        rail_v  = VCAL_MID + (0.992 * 29 * ref_hz - ring_top_hz * (ring_ratio ** 8)) / kvco;
        rail_lo = rail_v;
        cold_lock(0, start_cycle, release_cycle, lock_cycle);
        band_before = band;
        expect_true(band_before == 8, "setup expects band 8");
        write_reg(3'd0, 8'd1);
        write_cycle = cycle;
        clamp_cycle = -1;
        lol_cycle   = -1;
        restarted_early = 1'b0;
        while (lol_cycle < 0 && cycle - write_cycle < 2 * LOSS_LIMIT) begin
            @(negedge clk_ref);
            if (railed && clamp_cycle < 0) clamp_cycle = cycle;
            if (lol) lol_cycle = cycle;
            if (force_level != 2'b00 && !lol) restarted_early = 1'b1;
        end
        expect_true(!restarted_early, "restarted before lol, target was in reach");
        expect_true(clamp_cycle > 0 && clamp_cycle < lol_cycle, "vctrl not at the rail before lol");
        expect_true(lol_cycle > 0 && lol_cycle - write_cycle <= LOSS_LIMIT, "lol not within 300 cycles");
        wait_release(COLD_CYCLES + 20, release_cycle);
        wait_lock(1000, relock_cycle);
        expect_true(relock_cycle > 0, "no relock after recalibration");
        expect_true(band != band_before && band_acceptable(band, 29), "band after recalibration");
        finish_case("loss_after_write", $sformatf("rail %.3f V, clamp %0d, lol %0d cycles after the write, band %0d to %0d",
                                                 rail_v, clamp_cycle - write_cycle, lol_cycle - write_cycle,
                                                 band_before, band));
    endtask

    task automatic case_trim(input real kvco_hz_per_v, input int channel);
        int start_cycle, release_cycle, lock_cycle;
        configure(250e6, 11.3e9, kvco_hz_per_v);
        cold_lock(channel, start_cycle, release_cycle, lock_cycle);
        finish_case($sformatf("trim_kvco%.1f_n%0d", -kvco_hz_per_v / 1e9, 28 + channel),
                    lock_figures(start_cycle, release_cycle, lock_cycle, 28 + channel));
    endtask

    // Ring moved so that channel 2 sits a fraction above or below the boundary of codes 6 and 7
    task automatic case_band_boundary(input string name, input real offset);
        int start_cycle, release_cycle, lock_cycle;
        real boundary_hz;
        int  nearer;
        boundary_hz = 11.3e9 * (0.94 ** 6) * (1.0 + 0.94) / 2.0;
        configure(250e6, 11.3e9 * 7.5e9 / (boundary_hz * (1.0 + offset)), -4.0e9);
        nearer = (offset > 0.0) ? 6 : 7;
        cold_lock(2, start_cycle, release_cycle, lock_cycle);
        expect_true(band == nearer, $sformatf("kept %0d, nearer %0d", band, nearer));
        finish_case(name, lock_figures(start_cycle, release_cycle, lock_cycle, 30));
    endtask

    // Slow ring: channel 4 lies in the upper half of code 0, above its vcal_lo count,
    // so only the reach extended to 0.20 V holds it
    task automatic case_code0_upper_half();
        int start_cycle, release_cycle, lock_cycle;
        configure(250e6, 7.6e9, -4.0e9);
        cold_lock(4, start_cycle, release_cycle, lock_cycle);
        expect_true(band == 0, "band 0 not kept");
        finish_case("code0_upper_half", lock_figures(start_cycle, release_cycle, lock_cycle, 32));
    endtask

    task automatic case_registers();
        int start_cycle, release_cycle, lock_cycle;
        logic [7:0] value;
        configure(250e6, 11.3e9, -4.0e9);
        cold_lock(2, start_cycle, release_cycle, lock_cycle);

        // QEN set first, so that every write below must leave it alone
        expect_true(qen === 1'b0, "qen not low after reset");
        read_reg(3'd5, value);
        expect_true(value === 8'h00, $sformatf("OUTPUT %b after reset", value));
        write_reg(3'd5, 8'hff);
        read_reg(3'd5, value);
        expect_true(value === 8'h01 && qen === 1'b1, $sformatf("OUTPUT %b, unused bits must read 0", value));

        write_reg(3'd0, 8'd5);
        read_reg(3'd0, value);
        expect_true(value == 8'd2 && s == 3'd2, "channel write above 4 taken");

        read_reg(3'd4, value);
        expect_true(value == 8'b0101, $sformatf("status %b", value));

        write_reg(3'd1, 8'h03);
        repeat (2) @(negedge clk_ref);
        expect_true(force_level == 2'b10 && !cal_done && !lock, "start did not restart calibration");
        read_reg(3'd1, value);
        expect_true(value == 8'h01, "start bit not self-clearing");

        // overrides with the sequencer held off, so the loop does not react
        write_reg(3'd2, 8'd3);
        write_reg(3'd3, 8'd27);
        write_reg(3'd1, 8'h0c);
        @(negedge clk_ref);
        expect_true(band == 4'd3 && trim == 5'd27, "override not on the outputs");
        read_reg(3'd2, value);
        expect_true(value == 8'd3, "BAND does not read the band in use");
        read_reg(3'd3, value);
        expect_true(value == 8'd27, "TRIM does not read the trim in use");
        read_reg(3'd1, value);
        expect_true(value == 8'h0c, "CTRL");
        expect_true(!bias_en && force_level == 2'b00, "disable");
        read_reg(3'd5, value);
        expect_true(value === 8'h01 && qen === 1'b1, "QEN moved by a write of another register");
        finish_case("registers", "override, channel limit, status, start, output");
    endtask

    // QEN set in lock and cleared again. qen must follow each write on the
    // edge that takes it, lock must hold through both, and no other output moves.
    task automatic case_output_mode();
        int start_cycle, release_cycle, lock_cycle;
        logic [7:0]  value;
        logic [17:0] others;
        logic        dropped, moved, followed;
        configure(250e6, 11.3e9, -4.0e9);
        cold_lock(3, start_cycle, release_cycle, lock_cycle);
        expect_true(qen === 1'b0, "qen not low after reset");
        others = {band, trim, s, force_level, bias_en, cal_done, cal_fail, lol};

        for (int setting = 1; setting >= 0; setting--) begin
            @(negedge clk_ref);
            reg_write   = 1'b1;
            reg_address = 3'd5;
            reg_wdata   = 8'(setting);
            followed    = (qen === 1'(1 - setting));
            @(negedge clk_ref);
            reg_write   = 1'b0;
            followed    = followed && (qen === 1'(setting));
            expect_true(followed, $sformatf("qen did not follow the write of %0d on its edge", setting));

            dropped = 1'b0;
            moved   = 1'b0;
            repeat (LOSS_LIMIT) begin
                @(negedge clk_ref);
                if (lock !== 1'b1 || lol !== 1'b0) dropped = 1'b1;
                if ({band, trim, s, force_level, bias_en, cal_done, cal_fail, lol} !== others ||
                    qen !== 1'(setting))
                    moved = 1'b1;
            end
            expect_true(!dropped, $sformatf("lock dropped after QEN = %0d", setting));
            expect_true(!moved, $sformatf("an output moved after QEN = %0d", setting));
            read_reg(3'd5, value);
            expect_true(value === 8'(setting), $sformatf("OUTPUT reads %0d after QEN = %0d", value, setting));
        end
        finish_case("output_mode", $sformatf("band %0d, trim %0d, s %0d, lock held %0d cycles at each QEN, vctrl %.3f V",
                                             band, trim, s, LOSS_LIMIT, vctrl));
    endtask

    task automatic case_channel_launch();
        case_ok = 1'b1;
        notes   = "";
        expect_true(s_changes > 0, "s never moved");
        expect_true(s_rising_launch == 0, "s moved off the falling edge");
        finish_case("channel_launch", $sformatf("%0d changes of s, %0d off the falling edge",
                                                s_changes, s_rising_launch));
    endtask

    // ========================================================================
    // Run
    // ========================================================================
    initial begin
        for (int channel = 0; channel <= 4; channel++)
            case_cold_lock(channel);
        case_far_reference("far_reference_low", 100e6);
        case_far_reference("far_reference_high", 450e6);
        case_write_during_trim();
        case_write_inside_reach();
        case_two_writes();
        case_write_chain();
        case_write_outside_reach();
        case_loss_of_lock();
        case_loss_after_write();
        case_trim(-3.1e9, 0);
        case_trim(-3.1e9, 4);
        case_trim(-6.0e9, 0);
        case_trim(-6.0e9, 4);
        case_band_boundary("band_boundary_above", 0.02);
        case_band_boundary("band_boundary_below", -0.02);
        case_code0_upper_half();
        case_output_mode();
        case_registers();
        case_channel_launch();
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // A hung case must end the run as a failure
    initial begin
        #400_000_000;
        $display("time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
