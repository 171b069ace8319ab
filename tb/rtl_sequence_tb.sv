// Control logic sequence testbench
`timescale 1ns / 1fs

module rtl_sequence_tb;

    // Tank frequency against band and control voltage, band 0 highest
    localparam real BAND0_HZ     = 2.62e9;
    localparam real BAND_STEP_HZ = 25.0e6;
    localparam real KVCO_HZ_V    = 45.0e6;
    localparam real VCTRL_MIN    = 0.4;
    localparam real VCTRL_MAX    = 1.3;

    localparam logic [3:0] OFF = 4'd0, STARTUP = 4'd1, BAND = 4'd2, KVCO = 4'd3, TRIM = 4'd4,
                           ACQUIRE = 4'd5, LOCKED = 4'd6, ERROR = 4'd7, WAIT_REF = 4'd8;

    logic        refclk = 1'b0;
    logic        fb = 1'b0;
    logic        ck = 1'b0;
    logic        rst_n = 1'b0;
    logic        late = 1'b0;
    logic [3:0]  calq = '0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic        force_on;
    logic [2:0]  tap;
    logic [2:0]  p;
    logic        win, bias_en, cal_en, cal_clr, lock, cal_err;

    pll_ctrl dut (
        .refclk(refclk), .fb(fb), .rst_n(rst_n), .late(late), .calq(calq),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .band(band), .trim(trim), .force_on(force_on), .tap(tap), .p(p), .win(win),
        .bias_en(bias_en), .cal_en(cal_en), .cal_clr(cal_clr), .lock(lock), .cal_err(cal_err)
    );

    int failures = 0;
    int calibrations = 0;
    bit ref_run = 1'b1;
    real n_target = 12.0;

    task automatic check(input bit ok, input string what);
        if (ok) $display("  pass: %s", what);
        else begin
            failures++;
            $display("  FAIL: %s", what);
        end
    endtask

    // Environment: the loop settles at once wherever the control range reaches N
    function automatic real tank_hz(input int code, input real volts);
        return BAND0_HZ - code * BAND_STEP_HZ + KVCO_HZ_V * (volts - 0.85);
    endfunction

    function automatic real needed_volts(input int code, input real n);
        return 0.85 + (2.0 * n * 100e6 - tank_hz(code, 0.85)) / KVCO_HZ_V;
    endfunction

    real vctrl;
    bit  settled;

    always @* begin
        if (force_on) begin
            vctrl = 0.55 + 0.15 * tap;
            settled = 1'b0;
        end else if (!ref_run) begin
            vctrl = VCTRL_MIN;
            settled = 1'b0;
        end else begin
            vctrl = needed_volts(band, n_target);
            settled = vctrl >= VCTRL_MIN && vctrl <= VCTRL_MAX;
            if (vctrl < VCTRL_MIN) vctrl = VCTRL_MIN;
            if (vctrl > VCTRL_MAX) vctrl = VCTRL_MAX;
        end
    end

    // Reference, which can stop
    always begin
        #5 refclk = 1'b0;
        if (!ref_run) wait (ref_run);
        #5 refclk = 1'b1;
    end

    // CK from the tank, and calcnt on it
    always begin
        #(0.5e9 / (tank_hz(band, vctrl) / 2.0));
        ck = ~ck;
    end

    always @(posedge ck or posedge cal_clr) begin
        if (cal_clr) calq <= '0;
        else if (cal_en) calq <= calq + 4'd1;
    end

    // Feedback follows the reference when settled and runs free otherwise. In fractional mode
    // its edges fall alternately 0.2 ns after and 0.6 ns before the reference edges, as the
    // modulator moves them.
    always begin
        if (settled && win) begin
            @(posedge refclk);
            #0.2 fb = 1'b1;
            #4 fb = 1'b0;
            #5.2 fb = 1'b1;
            @(posedge refclk);
            #4 fb = 1'b0;
        end else if (settled) begin
            @(posedge refclk);
            #0.2 fb = 1'b1;
            #5 fb = 1'b0;
        end else begin
            #(0.5e9 * n_target / (tank_hz(band, vctrl) / 2.0)) fb = ~fb;
        end
    end

    always @(posedge refclk) late <= settled ? 1'b0 : ~late;

    // Count calibrations and check the clear against every window
    logic [3:0] state_last = OFF;
    real clear_fall_ns = 0.0;
    int  clear_misses = 0;
    always @(posedge refclk) begin
        if (dut.state == BAND && state_last != BAND) calibrations++;
        state_last <= dut.state;
    end
    int evaluations = 0;
    always @(posedge refclk) if (dut.evaluate) evaluations++;
    always @(negedge cal_clr) clear_fall_ns = $realtime;
    always @(posedge cal_en) if (cal_clr || $realtime - clear_fall_ns < 9.99) clear_misses++;

    // Check each count window against the tank frequency
    int  window_misses = 0;
    int  windows = 0;
    real window_open_ns;
    real window_hz;
    always @(posedge cal_en) begin
        window_open_ns = $realtime;
        window_hz = tank_hz(band, vctrl) / 2.0;
    end
    always @(posedge dut.window.done) begin
        real expected;
        windows++;
        expected = window_hz * (dut.window.long_q ? 10.24e-6 : 1.28e-6);
        if (dut.window.count > expected + 1.0 || dut.window.count < expected - 1.0) window_misses++;
    end

    // Register access
    task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
        @(negedge refclk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge refclk);
        reg_we = 1'b0;

        // Give the commit, the sequencer and the band decision time to act
        repeat (4) @(posedge refclk);
    endtask

    // Let the register block take a commit after the bus goes quiet
    task automatic wait_commit;
        repeat (40) @(posedge refclk);
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
        @(negedge refclk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input real limit_us, output real waited_us);
        real start_ns;
        start_ns = $realtime;
        while (dut.state != wanted && $realtime - start_ns < limit_us * 1000.0) @(posedge refclk);
        waited_us = ($realtime - start_ns) / 1000.0;
    endtask

    task automatic wait_lock(input real limit_us, output real waited_us);
        real start_ns;
        start_ns = $realtime;
        while (lock !== 1'b1 && cal_err !== 1'b1 && $realtime - start_ns < limit_us * 1000.0) @(posedge refclk);
        waited_us = ($realtime - start_ns) / 1000.0;
    endtask

    // The band whose point is nearest vtap2
    function automatic int nearest_band(input real n);
        int best = 0;
        for (int c = 1; c < 16; c++)
            if ((needed_volts(c, n) - 0.85) ** 2 < (needed_volts(best, n) - 0.85) ** 2) best = c;
        return best;
    endfunction

    function automatic logic [15:0] frac_word(input real n);
        return 16'($rtoi((n - $floor(n)) * 65536.0 + 0.5));
    endfunction

    task automatic reset_and_start(input real n, input logic [15:0] flags, output real lock_us);
        ref_run = 1'b1;
        n_target = n;
        rst_n = 1'b0;
        repeat (5) @(posedge refclk);
        rst_n = 1'b1;
        repeat (4) @(posedge refclk);
        write_reg(4'd1, 16'($rtoi($floor(n))));
        write_reg(4'd2, frac_word(n));
        write_reg(4'd0, 16'h0003 | flags | (frac_word(n) != 0 ? 16'h0004 : 16'h0000));
        wait_lock(60.0, lock_us);
    endtask

    initial begin
        real lock_us, waited_us, expected_difference;
        logic [15:0] word, band_before, trim_before, kvco_before;
        int calibrations_before, expected_band, expected_trim;

        $display("control logic sequence test");

        // Cold start at N = 12
        $display("cold start at N = 12");
        windows = 0;
        reset_and_start(12.0, 16'h0000, lock_us);
        expected_band = nearest_band(12.0);
        expected_difference = KVCO_HZ_V / 2.0 * 0.45 * 10.24e-6;
        expected_trim = $rtoi(244.0 * 12.0 / expected_difference + 0.5) - 16;
        read_reg(4'd6, word);
        check(lock === 1'b1 && lock_us < 50.0, $sformatf("lock %.2f us after the start command", lock_us));
        check(band == expected_band, $sformatf("band %0d, nearest to vtap2 %0d", band, expected_band));
        check(word >= expected_difference - 2 && word <= expected_difference + 2,
              $sformatf("KVCO %0d counts, %.1f expected", word, expected_difference));
        check(trim >= expected_trim - 1 && trim <= expected_trim + 1, $sformatf("trim %0d, %0d expected", trim, expected_trim));
        check(windows >= 6 && window_misses == 0, $sformatf("%0d windows, %0d off by more than a count", windows, window_misses));
        check(clear_misses == 0, "clear falls a refclk cycle before every window");

        // A reference lost in lock comes back without a calibration
        $display("reference stopped for 5 us in lock");
        read_reg(4'd3, band_before);
        read_reg(4'd4, trim_before);
        calibrations_before = calibrations;
        @(posedge refclk);
        ref_run = 1'b0;
        begin
            real stop_ns;
            stop_ns = $realtime;
            while (lock === 1'b1 && $realtime - stop_ns < 1000.0) #1;
            check(lock === 1'b0 && $realtime - stop_ns < 200.0,
                  $sformatf("lock falls %.0f ns after the last edge", $realtime - stop_ns));
            #(5000.0 - ($realtime - stop_ns));
        end
        ref_run = 1'b1;
        wait_lock(20.0, waited_us);
        read_reg(4'd5, word);
        check(lock === 1'b1 && waited_us < 10.0, $sformatf("lock back %.2f us after the reference", waited_us));
        check(calibrations == calibrations_before, "no calibration");
        check(word[2], "STATUS keeps ref_lost");
        check(band == band_before && trim == trim_before, "band and trim kept");
        write_reg(4'd5, 16'h0004);

        // A reference lost in the Kvco windows restarts the calibration
        $display("reference stopped in a Kvco window");
        read_reg(4'd6, kvco_before);
        write_reg(4'd0, 16'h0003);
        wait_state(KVCO, 20.0, waited_us);
        repeat (600) @(posedge refclk);
        ref_run = 1'b0;
        #5000;
        ref_run = 1'b1;
        wait_state(BAND, 1.0, waited_us);
        check(dut.state == BAND, "band search runs again when the reference returns");
        wait_lock(60.0, waited_us);
        read_reg(4'd6, word);
        check(lock === 1'b1 && band == band_before && trim == trim_before,
              $sformatf("lock with band %0d and trim %0d", band, trim));
        check(word >= kvco_before - 2 && word <= kvco_before + 2, $sformatf("KVCO %0d against %0d", word, kvco_before));

        // A fraction step that leaves the band moves one band and keeps the trim
        $display("fraction step past the band window");
        begin
            real n_step;
            n_step = 12.0;
            while (needed_volts(band, n_step) < 1.25) n_step += 0.001;
            calibrations_before = calibrations;
            band_before = band;
            trim_before = trim;
            n_target = n_step;
            write_reg(4'd1, 16'd12);
            write_reg(4'd2, frac_word(n_step));
            write_reg(4'd0, 16'h0005);
            wait_commit();
            wait_lock(20.0, waited_us);
            check(lock === 1'b1 && band == band_before - 1 && trim == trim_before && calibrations == calibrations_before,
                  $sformatf("N %.3f: band %0d to %0d, trim %0d, %0d calibrations, lock %.2f us",
                            n_step, band_before, band, trim, calibrations - calibrations_before, waited_us));
            check(win === 1'b1, "wide late window in fractional mode");

            // Hold lock for 50 us with the feedback edges moving
            begin
                int drops;
                drops = 0;
                repeat (5000) begin
                    @(posedge refclk);
                    if (lock !== 1'b1) drops++;
                end
                check(drops == 0, $sformatf("lock held for 50 us in fractional mode, %0d cycles without it", drops));
            end

            // A burst of word writes runs one prediction, and two writes 0.4 us apart run two
            $display("register burst and slow writes in lock");
            evaluations = 0;
            n_target = n_step - 0.002;
            write_reg(4'd1, 16'd12);
            write_reg(4'd2, frac_word(n_target));
            write_reg(4'd0, 16'h0005);
            wait_commit();
            check(evaluations == 1 && dut.n_eff == {4'd12, frac_word(n_target)},
                  $sformatf("NINT, FRAC and CTRL back to back: %0d prediction(s)", evaluations));
            evaluations = 0;
            n_target = n_step;
            write_reg(4'd2, frac_word(n_step - 0.001));
            wait_commit();
            write_reg(4'd2, frac_word(n_step));
            wait_commit();
            wait_lock(20.0, waited_us);
            check(evaluations == 2 && lock === 1'b1 && band == band_before - 1 && calibrations == calibrations_before,
                  $sformatf("two FRAC writes 0.4 us apart: %0d prediction(s), band %0d, %0d calibrations",
                            evaluations, band, calibrations - calibrations_before));
        end

        // Back to integer mode, NINT first
        $display("back to N = 12 in integer mode");
        n_target = 12.0;
        write_reg(4'd1, 16'd12);
        check(dut.n_eff == {4'd12, dut.frac}, "NINT write waits while frac_en is set");
        write_reg(4'd0, 16'h0001);
        wait_commit();
        wait_lock(60.0, waited_us);
        check(lock === 1'b1 && win === 1'b0, $sformatf("lock at band %0d", band));
        write_reg(4'd0, 16'h0003);
        wait_lock(60.0, waited_us);
        check(lock === 1'b1 && band == nearest_band(12.0), $sformatf("lock at band %0d after a start command", band));

        // A step of three bands calibrates again
        $display("fraction step from 12 to 12.3");
        calibrations_before = calibrations;
        n_target = 12.3;
        write_reg(4'd2, frac_word(12.3));
        write_reg(4'd0, 16'h0005);
        wait_commit();
        wait_lock(60.0, waited_us);
        check(lock === 1'b1 && calibrations == calibrations_before + 1 && band == nearest_band(12.3),
              $sformatf("band %0d after %0d calibration(s)", band, calibrations - calibrations_before));

        // Leave 12.3 for 12, NINT first, then clear frac_en
        $display("from 12.3 back to N = 12");
        calibrations_before = calibrations;
        n_target = 12.0;
        write_reg(4'd1, 16'd12);
        write_reg(4'd0, 16'h0001);
        wait_commit();
        wait_lock(60.0, waited_us);
        check(lock === 1'b1 && win === 1'b0 && band == nearest_band(12.0) && calibrations == calibrations_before + 1,
              $sformatf("lock at band %0d after %0d calibration(s)", band, calibrations - calibrations_before));

        // Loss of lock lasting 20 us recalibrates with auto_recal
        $display("loss of lock with auto_recal");
        write_reg(4'd0, 16'h0021);
        write_reg(4'd3, 16'(nearest_band(12.0) - 4));
        calibrations_before = calibrations;
        write_reg(4'd0, 16'h0029);
        wait_state(ACQUIRE, 1.0, waited_us);
        wait_state(BAND, 30.0, waited_us);
        check(calibrations == calibrations_before + 1 && waited_us > 19.5 && waited_us < 20.5,
              $sformatf("calibration %.2f us after lock fell", waited_us));
        write_reg(4'd0, 16'h0021);
        wait_lock(60.0, waited_us);
        check(lock === 1'b1, "lock after the override is removed");

        // A target out of range sets cal_err and stays there
        $display("N = 15, out of range");
        n_target = 15.0;
        write_reg(4'd1, 16'd15);
        wait_state(ERROR, 60.0, waited_us);
        calibrations_before = calibrations;
        repeat (10000) @(posedge refclk);
        read_reg(4'd5, word);
        check(cal_err === 1'b1 && lock === 1'b0 && word[1] && word[7:4] == ERROR, $sformatf("cal_err, STATUS 0x%04h", word));
        check(calibrations == calibrations_before, "no calibration for 100 us after cal_err");

        // A start command clears cal_err and calibrates
        $display("start command after cal_err");
        n_target = 12.0;
        write_reg(4'd1, 16'd12);
        write_reg(4'd0, 16'h0023);
        wait_lock(60.0, waited_us);
        check(lock === 1'b1 && cal_err === 1'b0, $sformatf("lock %.2f us after start", waited_us));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "control logic sequence test failed");
        $finish;
    end

    initial begin
        #2ms;
        $display("failures = %0d", failures + 1);
        $fatal(1, "control logic sequence test ran out of time");
    end

endmodule
