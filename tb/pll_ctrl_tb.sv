// Calibration logic around the loop model
`timescale 1ns / 1fs

`ifndef CTRL
`define CTRL dut.ctrl
`endif
`ifndef COUNT
`define COUNT `CTRL.window.count
`endif
`ifndef COUNT_DONE
`define COUNT_DONE `CTRL.window.done
`endif

module pll_ctrl_tb;

    localparam real F_REF_HZ = 100e6;
    localparam real LOCK_US = 50.0;
    localparam int  FRAC_ONE = 65536;

    // CTRL bits
    localparam logic [15:0] ENABLE     = 16'h0001;
    localparam logic [15:0] START      = 16'h0002;
    localparam logic [15:0] FRAC_EN    = 16'h0004;
    localparam logic [15:0] BAND_OVR   = 16'h0008;
    localparam logic [15:0] TRIM_OVR   = 16'h0010;
    localparam logic [15:0] AUTO_RECAL = 16'h0020;

    // Register addresses
    localparam logic [3:0] CTRL_REG   = 4'd0;
    localparam logic [3:0] NINT_REG   = 4'd1;
    localparam logic [3:0] FRAC_REG   = 4'd2;
    localparam logic [3:0] BAND_REG   = 4'd3;
    localparam logic [3:0] TRIM_REG   = 4'd4;
    localparam logic [3:0] STATUS_REG = 4'd5;
    localparam logic [3:0] KVCO_REG   = 4'd6;

    logic        ref_in = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        ck, ck90, lock, cal_err;

    pll_model dut (
        .ref_in(ref_in),
        .rst_n(rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .ck(ck),
        .ck90(ck90),
        .lock(lock),
        .cal_err(cal_err),
        .reg_rdata(reg_rdata)
    );

    // Reference source
    real ref_period = 1e9 / F_REF_HZ;
    real ref_shift = 0.0;
    bit  ref_run = 1'b1;

    initial begin
        forever begin
            if (!ref_run) begin
                ref_in = 1'b0;
                wait (ref_run);
            end
            ref_in = 1'b1;
            #(ref_period / 2.0);
            ref_in = 1'b0;
            #(ref_period / 2.0 + ref_shift);
            ref_shift = 0.0;
        end
    end

    // Calibration and lock monitors
    int  calibrations = 0;
    int  lock_rises = 0;
    int  lock_falls = 0;
    int  search_windows = 0;
    int  kvco_windows = 0;
    real lock_rise_ns = 0.0;
    real lock_fall_ns = 0.0;
    real kvco_start_ns = -1.0;

    always @(posedge lock) begin
        lock_rises++;
        lock_rise_ns = $realtime;
    end

    always @(negedge lock) begin
        lock_falls++;
        lock_fall_ns = $realtime;
    end

    // Band frequencies at the middle tap, as seen by the search windows
    real band_hz [16];
    bit  band_seen [16];
    real window_open_ns = 0.0;

    // Counts of every window against frequency times duration
    int  window_index = 0;
    int  window_misses = 0;
    int  window_worst = 0;
    int  first_window_seen = 0;
    bit  first_of_reset = 1'b0;
    int  first_window_error = 0;
    int  first_window_count = 0;
    real first_window_expected = 0.0;

    // Frequencies at the Kvco taps of the last calibration
    real kvco_tap_hz [5];
    int  kvco_low_tap = -1;
    int  kvco_high_tap = -1;

    // Count a calibration at a search window after a Kvco window or a pause
    real window_close_ns = -1.0e9;
    bit  last_was_kvco = 1'b1;

    always @(posedge `CTRL.cal_en) begin
        window_open_ns = $realtime;
        if (`CTRL.tap == 3'd2) begin
            search_windows++;
            if (last_was_kvco || $realtime - window_close_ns > 500.0) calibrations++;
            last_was_kvco = 1'b0;
        end else begin
            kvco_windows++;
            last_was_kvco = 1'b1;
            if (kvco_start_ns < 0.0) kvco_start_ns = $realtime;
        end
    end

    // Count CK edges inside each window from the model's phase
    longint window_start_edges = 0;

    always @(posedge `CTRL.cal_en) window_start_edges = dut.ck_count();

    int  closed_edges = 0;
    real closed_expected = 0.0;

    always @(negedge `CTRL.cal_en) begin
        window_close_ns = $realtime;
        closed_edges = dut.ck_count() - window_start_edges;
        closed_expected = dut.f_ck_hz * ($realtime - window_open_ns) * 1e-9;
        if (`CTRL.tap == 3'd2 && `CTRL.force_on && !$isunknown(`CTRL.band)) begin
            band_hz[`CTRL.band] = dut.f_ck_hz;
            band_seen[`CTRL.band] = 1'b1;
        end
        if (`CTRL.tap != 3'd2 && `CTRL.force_on && !$isunknown(`CTRL.tap)) begin
            kvco_tap_hz[`CTRL.tap] = dut.f_ck_hz;
            if (`CTRL.tap < 3'd2) kvco_low_tap = `CTRL.tap;
            else kvco_high_tap = `CTRL.tap;
        end
    end

    // Compare the logic's count when the window hands it over
    always @(posedge `COUNT_DONE) begin
        int error;
        #0.001;
        error = int'(`COUNT) - closed_edges;
        if (error > window_worst || -error > window_worst) window_worst = error < 0 ? -error : error;
        if (error > 1 || error < -1) window_misses++;
        if (first_of_reset) begin
            first_of_reset = 1'b0;
            first_window_seen = 1;
            first_window_error = error;
            first_window_expected = closed_expected;
            first_window_count = `COUNT;
        end
        window_index++;
    end

    // Register bus
    task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_in);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_in);
        reg_we = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_in);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    task automatic set_n(input int nint, input int frac);
        write_reg(NINT_REG, 16'(nint));
        write_reg(FRAC_REG, 16'(frac));
    endtask

    // Checks and case bookkeeping
    int    failures = 0;
    int    misses = 0;
    int    case_failures = 0;
    int    case_misses = 0;
    string case_name;
    string case_reason;
    string figures;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("    failed: %s", what);
        end
    endtask

    // Known limits of the design and of the measurement, by case and check
    //
    // Compare the key with if rather than case, because Icarus 13 can't match strings in a
    // case statement.
    function automatic string listed_reason(input string name, input string label);
        string key;
        key = {name, " ", label};
        if (key == "band_sweep nearest")
            return {"near-tie of two bands inside the two counts' resolution (1.56 MHz of CK) ",
                    "of two 128-cycle windows, which the 8 us band search can't resolve"};
        if (key == "ref_lost_kvco band" || key == "writes_in_search band" || key == "writes_in_kvco band")
            return {"near-tie of two bands at the middle tap, under one count (0.78 MHz of CK) of a ",
                    "128-cycle window, so a second search may take either band"};
        if (key == "edge_step_down start band" || key == "edge_step_up start band")
            return {"the start lies 0.3 MHz from the midpoint of two bands, under one count (0.78 MHz of CK) ",
                    "of a 128-cycle window, so the search may take either band"};
        if (key == "ref_lost_kvco trim" || key == "writes_in_search trim" || key == "writes_in_kvco trim")
            return {"the Kvco count sits on a rounding edge of the trim, ",
                    "so one count of difference moves the trim by one code"};
        return "";
    endfunction

    // Keep a strict check, and count it as a miss where it is a listed limit
    task automatic check_strict(input bit ok, input string label, input string what);
        string reason;
        if (ok) return;
        reason = listed_reason(case_name, label);
        if (reason == "") begin
            check(1'b0, what);
            return;
        end
        misses++;
        case_misses++;
        case_reason = reason;
        $display("    missed: %s", what);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        case_misses = 0;
        case_reason = "";
        figures = "";
        $display("  %s (t %.1f us)", name, $realtime / 1000.0);
    endtask

    task automatic note(input string text);
        if (figures.len() == 0) figures = text;
        else figures = {figures, ", ", text};
    endtask

    task automatic end_case;
        if (case_failures > 0) $display("FAIL %s: %s", case_name, figures);
        else if (case_misses > 0) $display("MISS %s: %s", case_name, case_reason);
        else $display("PASS %s: %s", case_name, figures);
        if (case_failures == 0 && case_misses > 0) $display("    figures: %s", figures);
        $fflush();
    endtask

    // Reset the logic with the reference running
    task automatic cold_reset;
        ref_period = 1e9 / F_REF_HZ;
        ref_run = 1'b1;
        rst_n = 1'b0;
        repeat (10) @(posedge ref_in);
        rst_n = 1'b1;

        // Let the reset synchronizer release before any write
        repeat (4) @(posedge ref_in);
    endtask

    // Wait for lock or a calibration error, at most the time given
    task automatic wait_outcome(input real limit_us, output real waited_us);
        real start_ns;
        start_ns = $realtime;
        while (lock !== 1'b1 && cal_err !== 1'b1 && $realtime - start_ns < limit_us * 1000.0) #10;
        waited_us = ($realtime - start_ns) / 1000.0;
    endtask

    task automatic wait_lock(input real limit_us, output real waited_us);
        real start_ns;
        start_ns = $realtime;
        while (lock !== 1'b1 && $realtime - start_ns < limit_us * 1000.0) #10;
        waited_us = ($realtime - start_ns) / 1000.0;
    endtask

    task automatic wait_unlock(input real limit_us, output real waited_us);
        real start_ns;
        start_ns = $realtime;
        while (lock !== 1'b0 && $realtime - start_ns < limit_us * 1000.0) #1;
        waited_us = ($realtime - start_ns) / 1000.0;
    endtask

    task automatic wait_kvco(input real limit_us);
        real start_ns;
        start_ns = $realtime;
        while (kvco_start_ns < 0.0 && $realtime - start_ns < limit_us * 1000.0) #100;
    endtask

    task automatic wait_window(input real limit_us);
        real start_ns;
        start_ns = $realtime;
        while (`CTRL.cal_en !== 1'b1 && $realtime - start_ns < limit_us * 1000.0) #10;
    endtask

    // Count CK edges over whole reference cycles and compare with N
    task automatic check_ratio(input real n, input int cycles, input string what);
        longint start_edges;
        int  edges;
        real expected;
        @(posedge ref_in);
        start_edges = dut.ck_count();
        repeat (cycles) @(posedge ref_in);
        edges = dut.ck_count() - start_edges;
        expected = n * cycles * (1e9 / F_REF_HZ) / ref_period;
        note($sformatf("CK %.1f ppm over %0d cycles", (edges / expected - 1.0) * 1e6, cycles));
        check(edges - expected <= 3.0 && expected - edges <= 3.0,
              $sformatf("%s: %0d CK edges in %0d reference cycles, %.1f expected",
                        what, edges, cycles, expected));
    endtask

    // Average vctrl over 64 reference cycles, 20 samples a cycle
    //
    // Take the mean rather than one sample, because in fractional mode each pump pulse steps
    // vctrl by a few tenths of a volt and a single sample reads the ripple. Each sample advances
    // the model first, because vctrl is only updated at its events.
    task automatic mean_vctrl(output real v);
        real sum;
        sum = 0.0;
        @(posedge ref_in);
        repeat (64 * 20) begin
            void'(dut.ck_count());
            sum += dut.vctrl;
            #(ref_period / 20.0);
        end
        v = sum / (64 * 20);
    endtask

    // Split a division ratio into NINT and FRAC
    function automatic int nint_of(input real n);
        return $rtoi(n);
    endfunction

    function automatic int frac_of(input real n);
        return $rtoi((n - $rtoi(n)) * FRAC_ONE + 0.5);
    endfunction

    function automatic real ratio_of(input int nint, input int frac);
        return nint + real'(frac) / FRAC_ONE;
    endfunction

    // Cold start at a ratio and wait for lock
    task automatic start_at(input real n, input logic [15:0] flags, output real lock_us);
        bit fractional;
        fractional = (frac_of(n) != 0);
        cold_reset();
        if (fractional || nint_of(n) != 12 || flags != 16'h0) begin
            write_reg(NINT_REG, 16'(nint_of(n)));
            write_reg(FRAC_REG, 16'(frac_of(n)));
            write_reg(CTRL_REG, ENABLE | START | flags | (fractional ? FRAC_EN : 16'h0));
        end
        wait_outcome(LOCK_US, lock_us);
    endtask

    // Name what ended a wait for lock
    function automatic string outcome(input real waited_us);
        if (lock === 1'b1) return $sformatf("lock %.2f us", waited_us);
        if (cal_err === 1'b1) return $sformatf("cal_err %.2f us", waited_us);
        return $sformatf("neither lock nor cal_err in %.0f us", waited_us);
    endfunction

    // Cases
    integer band_ref = -1;
    integer trim_ref;
    integer kvco_ref;
    logic [15:0] word;
    real elapsed;
    real wait_us;
    real vctrl_mean;

    // Keep the band and trim of an undisturbed start at N = 12
    task automatic record_reference;
        read_reg(BAND_REG, word);
        band_ref = word[3:0];
        read_reg(TRIM_REG, word);
        trim_ref = word[4:0];
        read_reg(KVCO_REG, word);
        kvco_ref = $signed(word);
    endtask

    // Compare band and trim with the undisturbed run
    task automatic check_against_reference;
        int trim, kvco;
        bit same_band;
        read_reg(BAND_REG, word);
        note($sformatf("band %0d of %0d", word[3:0], band_ref));
        same_band = word[3:0] == band_ref[3:0];
        check_strict(same_band, "band", "band differs from the undisturbed run");
        check(int'(word[3:0]) - int'(band_ref) <= 1 && int'(band_ref) - int'(word[3:0]) <= 1,
              "band more than one code from the undisturbed run");
        read_reg(TRIM_REG, word);
        trim = word[4:0];
        read_reg(KVCO_REG, word);
        kvco = $signed(word);
        note($sformatf("trim %0d of %0d, Kvco count %0d of %0d", trim, trim_ref, kvco, kvco_ref));
        check_strict(trim == trim_ref, "trim", "trim differs from the undisturbed run");

        // Allow one count at each Kvco window, which moves the trim by one code at most. Another
        // band has a Kvco of its own, so its count is held to the same bounds as a listed check.
        if (same_band) begin
            check(kvco - kvco_ref <= 2 && kvco_ref - kvco <= 2,
                  $sformatf("Kvco count %0d more than 2 from %0d", kvco, kvco_ref));
            check(trim - trim_ref <= 1 && trim_ref - trim <= 1,
                  $sformatf("trim %0d more than one code from %0d", trim, trim_ref));
        end else begin
            check_strict(kvco - kvco_ref <= 2 && kvco_ref - kvco <= 2 && trim - trim_ref <= 1 && trim_ref - trim <= 1,
                         "band", $sformatf("Kvco count %0d of %0d and trim %0d of %0d on another band",
                                           kvco, kvco_ref, trim, trim_ref));
        end
    endtask

    task automatic need_reference;
        if (band_ref < 0) begin
            start_at(12.0, 16'h0, elapsed);
            check(lock === 1'b1, "no lock in the undisturbed start at N = 12");
            record_reference();
        end
    endtask

    task automatic case_cold(input real n, input string name);
        begin_case(name);
        start_at(n, 16'h0, elapsed);
        note(outcome(elapsed));
        check(lock === 1'b1 && elapsed <= LOCK_US, $sformatf("no lock within %.0f us", LOCK_US));
        check(cal_err === 1'b0, "cal_err set");
        read_reg(STATUS_REG, word);
        check(word[0] === lock && word[1] === cal_err,
              $sformatf("STATUS 0x%04h disagrees with the lock and cal_err pins", word));
        read_reg(BAND_REG, word);
        note($sformatf("band %0d", word[3:0]));
        read_reg(TRIM_REG, word);
        note($sformatf("trim %0d", word[4:0]));
        mean_vctrl(vctrl_mean);
        note($sformatf("vctrl %.3f V", vctrl_mean));
        if (lock === 1'b1) check_ratio(n, 1024, "CK in lock");
        end_case();
    endtask

    task automatic case_first_window;
        begin_case("first_window");
        cold_reset();
        first_window_seen = 0;
        first_of_reset = 1'b1;
        wait_outcome(LOCK_US, elapsed);
        note($sformatf("%0d windows, first %0d counts for f*T %.1f, worst %0d from the CK edges",
                       window_index, first_window_count, first_window_expected, window_worst));
        check(first_window_seen == 1, "no count window after reset");
        check(first_window_error <= 1 && first_window_error >= -1,
              $sformatf("first window off by %0d counts", first_window_error));
        check(first_window_count - first_window_expected <= 1.0
              && first_window_expected - first_window_count <= 1.0,
              "first window more than one count from f*T");
        check(window_misses == 0, $sformatf("%0d windows off by more than one count", window_misses));
        check(lock === 1'b1 && cal_err === 1'b0, "no clean lock after the windows");
        end_case();
    endtask

    task automatic case_ref_lost_lock;
        int calibrations_before;
        logic [15:0] band_before, trim_before;
        begin_case("ref_lost_lock");
        start_at(12.0, AUTO_RECAL, elapsed);
        check(lock === 1'b1, "no lock before the reference stops");
        #(5000);
        read_reg(BAND_REG, band_before);
        read_reg(TRIM_REG, trim_before);
        calibrations_before = calibrations;

        // Stop the reference for 5 us
        @(posedge ref_in);
        ref_run = 1'b0;
        wait_unlock(1.0, wait_us);
        note($sformatf("lock fell %.3f us after the last edge", wait_us));
        check(lock === 1'b0 && wait_us <= 0.2, "lock did not fall within 0.2 us");
        #(5000 - wait_us * 1000.0);
        ref_run = 1'b1;

        wait_lock(20.0, wait_us);
        note($sformatf("back %.2f us after the reference", wait_us));
        check(lock === 1'b1 && wait_us <= 10.0, "lock not back within 10 us of the reference");
        check(calibrations == calibrations_before,
              $sformatf("%0d recalibrations", calibrations - calibrations_before));
        read_reg(BAND_REG, word);
        check(word == band_before, $sformatf("band moved from %0d to %0d", band_before, word));
        read_reg(TRIM_REG, word);
        check(word == trim_before, $sformatf("trim moved from %0d to %0d", trim_before, word));
        check(cal_err === 1'b0, "cal_err set");
        end_case();
    endtask

    task automatic case_ref_lost_kvco;
        int searches_before;
        begin_case("ref_lost_kvco");
        need_reference();
        cold_reset();
        kvco_start_ns = -1.0;
        wait_kvco(60.0);
        check(kvco_start_ns >= 0.0, "no Kvco window");

        // Stop the reference 2 us into the Kvco window
        #(2000);
        ref_run = 1'b0;
        check(lock === 1'b0, "lock high during calibration");
        #(5000);
        searches_before = search_windows;
        ref_run = 1'b1;

        wait_outcome(LOCK_US, elapsed);
        note($sformatf("%s after the reference", outcome(elapsed)));
        note($sformatf("%0d search windows after it", search_windows - searches_before));
        check(search_windows - searches_before >= 4, "calibration did not restart from the band search");
        check(lock === 1'b1 && elapsed <= LOCK_US, "no lock within 50 us of the reference");
        check(cal_err === 1'b0, "cal_err set");
        check_against_reference();
        end_case();
    endtask

    task automatic case_out_of_range(input int nint, input string name);
        int calibrations_after;
        begin_case(name);
        start_at(real'(nint), AUTO_RECAL, elapsed);
        note(outcome(elapsed));
        check(cal_err === 1'b1, "cal_err not set within 50 us");
        check(lock === 1'b0, "lock asserted at an unreachable ratio");
        calibrations_after = calibrations;

        // Watch for a recalibration loop for longer than the 20 us of auto_recal
        #(30000);
        note($sformatf("%0d calibrations in the next 30 us", calibrations - calibrations_after));
        check(calibrations == calibrations_after, "recalibrated after cal_err");
        check(cal_err === 1'b1, "cal_err cleared by itself");
        check(lock_rise_ns < $realtime - 30000.0 || lock_rises == 0, "lock asserted after cal_err");
        read_reg(STATUS_REG, word);
        check(word[1] === 1'b1 && word[0] === 1'b0, $sformatf("STATUS 0x%04h", word));
        end_case();
    endtask

    // Band sweep by the reference frequency, 1 MHz of VCO a step
    int  sweep_band [$];
    real sweep_hz [$];
    real sweep_point_v [$];
    int  sweep_errors;

    // Span both edges of the band chosen at N = 12, 3 MHz beyond each
    task automatic sweep_limits(output int low_mhz, output int high_mhz);
        real spacing, fast_hz, slow_hz;
        int  c, pairs;
        c = band_ref;
        if (c < 0 || c > 15 || !band_seen[c]) begin
            low_mhz = 2370;
            high_mhz = 2430;
            return;
        end
        spacing = 0.0;
        pairs = 0;
        for (int b = 1; b < 16; b++)
            if (band_seen[b] && band_seen[b - 1]) begin
                spacing += band_hz[b - 1] - band_hz[b];
                pairs++;
            end
        spacing = pairs > 0 ? spacing / pairs : 13.0e6;
        fast_hz = (c > 0 && band_seen[c - 1]) ? band_hz[c - 1] : band_hz[c] + spacing;
        slow_hz = (c < 15 && band_seen[c + 1]) ? band_hz[c + 1] : band_hz[c] - spacing;
        low_mhz = $rtoi((band_hz[c] + slow_hz) / 1e6) - 3;
        high_mhz = $rtoi((band_hz[c] + fast_hz) / 1e6) + 4;
    endtask

    // Predict the lock point from the band's count at vtap2 and the slope between the Kvco taps
    function automatic real predicted_point(input int band, input real target_hz);
        real slope;
        if (kvco_low_tap < 0 || kvco_high_tap < 0 || !band_seen[band]) return -1.0;
        slope = (kvco_tap_hz[kvco_high_tap] - kvco_tap_hz[kvco_low_tap])
                / (dut.vtap[kvco_high_tap] - dut.vtap[kvco_low_tap]);
        if (slope <= 0.0) return -1.0;
        return dut.vtap[2] + (target_hz - band_hz[band]) / slope;
    endfunction

    task automatic case_band_sweep;
        real target_hz;
        real point_ns;
        int  low_mhz, high_mhz;
        int  edges;
        int  direction_misses;
        int  choice_misses;
        int  tie_misses;
        int  outside_window;
        int  unmeasured;
        real count_hz, lowest_v, highest_v;
        begin_case("band_sweep");
        sweep_band.delete();
        sweep_hz.delete();
        sweep_point_v.delete();
        sweep_errors = 0;
        sweep_limits(low_mhz, high_mhz);
        note($sformatf("VCO %0d to %0d MHz", low_mhz, high_mhz));
        for (int vco_mhz = low_mhz; vco_mhz <= high_mhz; vco_mhz++) begin
            target_hz = vco_mhz * 1e6 / 2.0;
            rst_n = 1'b0;
            ref_period = 12.0e9 / target_hz;
            repeat (10) @(posedge ref_in);
            rst_n = 1'b1;
            kvco_start_ns = -1.0;
            kvco_low_tap = -1;
            kvco_high_tap = -1;

            // End each point when calibration releases the force or fails
            point_ns = $realtime;
            while (`CTRL.force_on !== 1'b1 && $realtime - point_ns < 1000.0) #10;
            while (`CTRL.force_on === 1'b1 && cal_err !== 1'b1 && $realtime - point_ns < 45000.0) #100;
            check(`CTRL.force_on === 1'b0 || cal_err === 1'b1,
                  $sformatf("calibration at %.1f MHz did not end within 45 us", target_hz / 1e6));
            if (cal_err === 1'b1) sweep_errors++;
            sweep_band.push_back(`CTRL.band);
            sweep_hz.push_back(target_hz);
            sweep_point_v.push_back(predicted_point(`CTRL.band, target_hz));
        end
        ref_period = 1e9 / F_REF_HZ;

        // Judge each choice against the measured band frequencies
        edges = 0;
        direction_misses = 0;
        choice_misses = 0;
        tie_misses = 0;
        outside_window = 0;
        unmeasured = 0;
        lowest_v = 10.0;
        highest_v = -10.0;
        for (int k = 0; k < sweep_band.size(); k++) begin
            int c;
            real miss, v;
            c = sweep_band[k];
            count_hz = sweep_hz[k] / 12.0 / 128.0;
            if (k > 0 && c != sweep_band[k - 1]) begin
                edges++;
                if (c > sweep_band[k - 1]) direction_misses++;
            end
            if (!band_seen[c]) begin
                unmeasured++;
                continue;
            end

            // Keep the predicted lock point inside the window the band decision holds
            v = sweep_point_v[k];
            if (v < 0.0) begin
                unmeasured++;
                continue;
            end
            if (v < lowest_v) lowest_v = v;
            if (v > highest_v) highest_v = v;
            if (v < 0.5 || v > 1.2) begin
                outside_window++;
                $display("    band %0d for %.2f MHz predicts a lock point at %.3f V",
                         c, sweep_hz[k] / 1e6, v);
            end

            miss = band_hz[c] - sweep_hz[k];
            if (miss < 0.0) miss = -miss;
            for (int other = c - 1; other <= c + 1; other += 2) begin
                real other_miss;
                if (other < 0 || other > 15) continue;
                if (!band_seen[other]) continue;
                other_miss = band_hz[other] - sweep_hz[k];
                if (other_miss < 0.0) other_miss = -other_miss;

                // Allow one count of one window as the strict limit and two counts as the requirement
                if (miss > other_miss + count_hz) begin
                    choice_misses++;
                    if (miss > other_miss + 2.0 * count_hz) tie_misses++;
                    $display("    band %0d (%.2f MHz) chosen for %.2f MHz, band %0d (%.2f MHz) %.2f MHz nearer",
                             c, band_hz[c] / 1e6, sweep_hz[k] / 1e6, other, band_hz[other] / 1e6,
                             (miss - other_miss) / 1e6);
                end
            end
        end
        note($sformatf("%0d points, bands %0d to %0d, %0d edges crossed",
                       sweep_band.size(), sweep_band[0], sweep_band[sweep_band.size() - 1], edges));
        if (lowest_v <= highest_v) note($sformatf("lock points %.3f to %.3f V", lowest_v, highest_v));
        else note("no lock point predicted");
        note($sformatf("%0d not nearest, %0d beyond two counts, %0d cal_err",
                       choice_misses, tie_misses, sweep_errors));
        check(edges >= 2, "fewer than two band edges crossed");
        check(direction_misses == 0, $sformatf("%0d steps moved to a slower band as the target rose",
                                               direction_misses));
        check_strict(choice_misses == 0, "nearest",
                     $sformatf("%0d choices not the nearer band within one count", choice_misses));
        check(tie_misses == 0,
              $sformatf("%0d choices farther than the other band by over two counts", tie_misses));
        check(outside_window == 0, $sformatf("%0d lock points outside 0.5 to 1.2 V", outside_window));
        check(unmeasured == 0, $sformatf("%0d chosen bands never counted", unmeasured));
        check(sweep_errors == 0, $sformatf("cal_err at %0d reachable targets", sweep_errors));
        end_case();
    endtask

    task automatic case_frac_hold(input real n, input string name);
        int rises_before, falls_before, calibrations_before;
        begin_case(name);
        start_at(n, AUTO_RECAL, elapsed);
        note(outcome(elapsed));
        check(lock === 1'b1 && elapsed <= LOCK_US, "no lock within 50 us");
        check(cal_err === 1'b0, "cal_err set");
        write_reg(STATUS_REG, 16'h0004);
        rises_before = lock_rises;
        falls_before = lock_falls;
        calibrations_before = calibrations;

        // Hold for 200 us and count CK over the whole time
        check_ratio(real'(nint_of(n)) + real'(frac_of(n)) / FRAC_ONE, 20000, "CK over 200 us");
        note($sformatf("%0d drops, %0d calibrations", lock_falls - falls_before,
                       calibrations - calibrations_before));
        check(lock_falls == falls_before && lock === 1'b1, "lock dropped");
        check(lock_rises == rises_before, "lock asserted again");
        check(calibrations == calibrations_before, "recalibrated");
        read_reg(STATUS_REG, word);
        check(word[2] === 1'b0, "ref_lost seen with the reference running");
        end_case();
    endtask

    // Fraction step of 0.5% from next to a band edge
    task automatic case_edge_step(input bit upward, input real inside_hz, input string name);
        int  slow, fast, first, expected_band;
        int  calibrations_before;
        real edge_hz, n0, n1;
        logic [15:0] trim_before;
        begin_case(name);

        // Find the band edge nearest 1.2 GHz among the counted bands
        slow = -1;
        for (int b = 1; b < 16; b++) begin
            if (band_seen[b] && band_seen[b - 1]) begin
                edge_hz = (band_hz[b] + band_hz[b - 1]) / 2.0;
                if (slow < 0 || (edge_hz - 1.2e9) ** 2 < ((band_hz[slow] + band_hz[slow - 1]) / 2.0 - 1.2e9) ** 2)
                    slow = b;
            end
        end
        if (slow < 0) begin
            check(1'b0, "no two neighbouring bands counted");
            end_case();
            return;
        end
        fast = slow - 1;
        edge_hz = (band_hz[slow] + band_hz[fast]) / 2.0;

        // Start inside the edge and step away across it
        n0 = (upward ? edge_hz - inside_hz : edge_hz + inside_hz) / F_REF_HZ;
        n1 = upward ? n0 * 1.005 : n0 / 1.005;
        first = upward ? slow : fast;
        expected_band = upward ? fast : slow;
        start_at(n0, 16'h0, elapsed);
        check(lock === 1'b1, "no lock before the step");
        read_reg(BAND_REG, word);
        note($sformatf("N %.4f to %.4f, band %0d", n0, n1, word[3:0]));
        check_strict(word[3:0] == first[3:0], "start band", $sformatf("started in band %0d, not %0d", word[3:0], first));
        read_reg(TRIM_REG, trim_before);
        mean_vctrl(vctrl_mean);
        note($sformatf("vctrl %.3f V", vctrl_mean));
        calibrations_before = calibrations;

        set_n(nint_of(n1), frac_of(n1));
        #(10000);
        read_reg(BAND_REG, word);
        mean_vctrl(vctrl_mean);
        note($sformatf("band %0d, vctrl %.3f V after 10 us", word[3:0], vctrl_mean));
        check(word[3:0] == expected_band[3:0], $sformatf("band %0d after the step, %0d expected",
                                                         word[3:0], expected_band));
        check(lock === 1'b1, "not locked 10 us after the step");
        check(vctrl_mean >= 0.5 && vctrl_mean <= 1.2, "vctrl outside 0.5 to 1.2 V");
        read_reg(TRIM_REG, word);
        check(word == trim_before, "trim changed");
        check(calibrations == calibrations_before, "full calibration for a one-band step");
        end_case();
    endtask

    // Write sequence from lock, then expect lock at the final ratio
    task automatic case_sequence(input real n0, input logic [15:0] flags, input real n1,
                                 input string order, input string name, input bit full_calibration);
        int calibrations_before;
        begin_case(name);
        start_at(n0, flags, elapsed);
        check(lock === 1'b1, "no lock before the writes");
        calibrations_before = calibrations;

        // Write NINT, FRAC and CTRL in the order given
        for (int k = 0; k < order.len(); k++) begin
            case (order[k])
                "n": write_reg(NINT_REG, 16'(nint_of(n1)));
                "f": write_reg(FRAC_REG, 16'(frac_of(n1)));
                default: write_reg(CTRL_REG, ENABLE | (frac_of(n1) != 0 ? FRAC_EN : 16'h0));
            endcase
        end
        // Wait past the 0.32 us quiet count that commits the word
        #(500);

        wait_outcome(LOCK_US, elapsed);
        note($sformatf("%s after the last write, %0d calibrations", outcome(elapsed),
                       calibrations - calibrations_before));
        check(lock === 1'b1 && elapsed <= LOCK_US, "no lock within 50 us of the last write");
        check(cal_err === 1'b0, "cal_err set");
        if (full_calibration)
            check(calibrations > calibrations_before, "no full calibration");
        if (lock === 1'b1) check_ratio(n1, 1024, "CK after the writes");
        mean_vctrl(vctrl_mean);
        note($sformatf("vctrl %.3f V", vctrl_mean));
        check(vctrl_mean >= 0.5 && vctrl_mean <= 1.2, "vctrl outside 0.5 to 1.2 V");
        end_case();
    endtask

    task automatic case_writes_in_calibration(input bit in_kvco, input string name);
        begin_case(name);
        need_reference();
        cold_reset();
        kvco_start_ns = -1.0;
        if (in_kvco) wait_kvco(60.0);
        else wait_window(60.0);
        check(`CTRL.cal_en === 1'b1, "no window open");

        // Write every register that must leave the calibration alone
        write_reg(BAND_REG, 16'd0);
        write_reg(TRIM_REG, 16'd31);
        write_reg(STATUS_REG, 16'hffff);
        write_reg(KVCO_REG, 16'h0000);
        write_reg(CTRL_REG, ENABLE);
        wait_outcome(LOCK_US, elapsed);
        note($sformatf("%s after the writes", outcome(elapsed)));
        check(lock === 1'b1 && cal_err === 1'b0, "no clean lock after the writes");
        check_against_reference();

        // Commit a new ratio in the middle of the next calibration
        write_reg(CTRL_REG, ENABLE | START);
        wait_window(10.0);
        #(1000);
        set_n(12, 6554);
        write_reg(CTRL_REG, ENABLE | FRAC_EN);
        wait_outcome(LOCK_US, elapsed);
        note($sformatf("%s after the ratio write", outcome(elapsed)));
        check(lock === 1'b1 && cal_err === 1'b0, "no clean lock after the ratio write");
        if (lock === 1'b1) check_ratio(ratio_of(12, 6554), 1024, "CK after the ratio write");
        end_case();
    endtask

    task automatic case_mode_switch;
        int falls_before, calibrations_before;
        begin_case("mode_switch");
        start_at(12.0, 16'h0, elapsed);
        check(lock === 1'b1, "no lock in integer mode");
        falls_before = lock_falls;
        calibrations_before = calibrations;

        // Switch to fractional mode at the same ratio and back
        write_reg(FRAC_REG, 16'd0);
        write_reg(CTRL_REG, ENABLE | FRAC_EN);
        // Wait past the 0.32 us quiet count that commits the word
        #(500);
        check(`CTRL.win === 1'b1, "late window not widened in fractional mode");
        check_ratio(12.0, 512, "CK in fractional mode");
        write_reg(CTRL_REG, ENABLE);
        // Wait past the 0.32 us quiet count that commits the word
        #(500);
        check(`CTRL.win === 1'b0, "late window not narrowed in integer mode");
        check_ratio(12.0, 512, "CK back in integer mode");
        note($sformatf("%0d drops", lock_falls - falls_before));
        check(lock_falls == falls_before, "lock dropped at a switch that keeps the ratio");

        // Switch to 12.06 from integer mode
        write_reg(FRAC_REG, 16'(frac_of(12.06)));
        write_reg(CTRL_REG, ENABLE | FRAC_EN);
        // Wait past the 0.32 us quiet count that commits the word
        #(500);
        wait_lock(10.0, elapsed);
        note($sformatf("%s after 12.06", outcome(elapsed)));
        check(lock === 1'b1, "no lock within 10 us of the switch to 12.06");
        check(calibrations == calibrations_before, "calibration for a 0.5% switch");
        if (lock === 1'b1) check_ratio(ratio_of(12, frac_of(12.06)), 1024, "CK at 12.06");

        // Back to integer 12
        write_reg(CTRL_REG, ENABLE);
        // Wait past the 0.32 us quiet count that commits the word
        #(500);
        wait_lock(10.0, elapsed);
        note($sformatf("%s after integer 12", outcome(elapsed)));
        check(lock === 1'b1, "no lock within 10 us of the switch back");
        end_case();
    endtask

    task automatic case_phase_step(input real shift_ns, input string name);
        int calibrations_before;
        begin_case(name);
        start_at(12.0, 16'h0, elapsed);
        check(lock === 1'b1, "no lock before the step");
        #(2000);
        calibrations_before = calibrations;
        @(posedge ref_in);
        ref_shift = shift_ns;
        @(posedge ref_in);
        wait_unlock(2.0, wait_us);
        note($sformatf("lock fell %.3f us after the step", wait_us));
        check(lock === 1'b0, "lock held through a 2 ns phase step");
        wait_lock(20.0, elapsed);
        note($sformatf("back %.2f us later", elapsed));
        check(lock === 1'b1, "lock not back within 20 us");
        check(calibrations == calibrations_before, "recalibrated");
        end_case();
    endtask

    task automatic case_band_override;
        logic [15:0] chosen;
        int calibrations_before;
        int nint;
        begin_case("band_override_fast");

        // Lock at N = 12, or at 11 where the band chosen at 12 has no code four faster
        nint = 12;
        start_at(12.0, 16'h0, elapsed);
        read_reg(BAND_REG, chosen);
        if (lock === 1'b1 && chosen < 4) begin
            note($sformatf("band %0d at N = 12", chosen));
            nint = 11;
            start_at(11.0, 16'h0, elapsed);
            read_reg(BAND_REG, chosen);
        end
        note($sformatf("N = %0d", nint));
        check(lock === 1'b1, "no lock before the override");
        calibrations_before = calibrations;
        if (chosen < 4) begin
            check(1'b0, $sformatf("band %0d at N = %0d has no code four faster", chosen, nint));
            end_case();
            return;
        end
        write_reg(BAND_REG, chosen - 4);
        write_reg(CTRL_REG, ENABLE | BAND_OVR);
        wait_unlock(2.0, wait_us);
        note($sformatf("band %0d to %0d, lock fell %.3f us after", chosen, chosen - 4, wait_us));
        check(lock === 1'b0, "lock held with the band four codes fast");
        check(`CTRL.band == chosen - 4, "override not applied");
        #(5000);
        mean_vctrl(vctrl_mean);
        note($sformatf("vctrl %.3f V after 5 us", vctrl_mean));
        check(lock === 1'b0, "lock asserted with the band four codes fast");

        // Release the override
        write_reg(CTRL_REG, ENABLE);
        wait_lock(20.0, elapsed);
        note($sformatf("%s after release", outcome(elapsed)));
        check(lock === 1'b1, "no lock after the override was released");
        check(calibrations == calibrations_before, "recalibrated");
        end_case();
    endtask

    // Watch the lock pin and the detector's phase error for a while
    task automatic watch_lock(input real duration_us, output real worst_ps, output int drops);
        real start_ns, error_ps;
        int  falls_before;
        falls_before = lock_falls;
        worst_ps = 0.0;
        start_ns = $realtime;
        while ($realtime - start_ns < duration_us * 1000.0) begin
            @(negedge ref_in);
            error_ps = dut.phase_err_s * 1e12;
            if (error_ps > worst_ps) worst_ps = error_ps;
            if (-error_ps > worst_ps) worst_ps = -error_ps;
        end
        drops = lock_falls - falls_before;
    endtask

    // TRIM override written in lock and released, 16 codes each way as in bench cp_trim
    //
    // The model's pump takes the new current at once and has no bias-line transient, so this
    // case judges the logic and the loop, and bench cp_trim holds the pump's own settling.
    task automatic case_trim_write;
        int calibrated, written, drops, calibrations_before;
        real before_ps, worst_ps;
        begin_case("trim_write_lock");
        start_at(12.0, 16'h0, elapsed);
        check(lock === 1'b1, "no lock before the write");
        #(2000);
        calibrated = `CTRL.trim;
        written = calibrated < 16 ? calibrated + 16 : calibrated - 16;
        watch_lock(2.0, before_ps, drops);
        calibrations_before = calibrations;

        // Override the trim
        write_reg(TRIM_REG, 16'(written));
        write_reg(CTRL_REG, ENABLE | TRIM_OVR);
        repeat (2) @(posedge ref_in);
        note($sformatf("trim %0d to %0d, %.1f ps before", calibrated, written, before_ps));
        check(`CTRL.trim == written[4:0], $sformatf("trim pins at %0d, %0d written", `CTRL.trim, written));
        read_reg(TRIM_REG, word);
        note($sformatf("TRIM reads %0d", word[4:0]));
        check(lock === 1'b1, "lock fell at the override");
        watch_lock(20.0, worst_ps, drops);
        note($sformatf("%.1f ps worst over 20 us", worst_ps));
        check(drops == 0 && lock === 1'b1, $sformatf("lock dropped %0d times after the override", drops));
        check(worst_ps <= 20.0, $sformatf("phase error reached %.1f ps after the override", worst_ps));

        // Release the override back to the calibrated trim
        write_reg(CTRL_REG, ENABLE);
        repeat (2) @(posedge ref_in);
        check(`CTRL.trim == calibrated[4:0], $sformatf("trim pins at %0d after the release, %0d calibrated",
                                                       `CTRL.trim, calibrated));
        watch_lock(20.0, worst_ps, drops);
        note($sformatf("%.1f ps worst over 20 us after the release", worst_ps));
        check(drops == 0 && lock === 1'b1, $sformatf("lock dropped %0d times after the release", drops));
        check(worst_ps <= 20.0, $sformatf("phase error reached %.1f ps after the release", worst_ps));
        check(calibrations == calibrations_before, "recalibrated");
        check(cal_err === 1'b0, "cal_err set");
        end_case();
    endtask

    // Sequence of cases
    string params;
    string only;
    string orders [6] = '{"nfc", "ncf", "fnc", "fcn", "cnf", "cfn"};

    // Print time and vctrl every microsecond with +heartbeat
    initial
        if ($test$plusargs("heartbeat"))
            forever begin
                #(1000);
                $display("    t %.1f us, vctrl %.3f V, band %0d, tap %0d, state %0d, lock %b, cal_err %b",
                         $realtime / 1000.0, dut.vctrl, `CTRL.band, `CTRL.tap, `CTRL.state, lock, cal_err);
                $fflush();
            end

    // Stop a run that hangs, and count it
    real limit_us;

    initial begin
        #1;
        #(limit_us * 1000.0);
        $display("FAIL watchdog: the run passed %.0f us in case %s", limit_us, case_name);
        $display("failures = %0d", failures + 1);
        $display("misses = %0d", misses);
        $finish;
    end

    // Match a group against the comma-separated +case list
    function automatic bit selected(input string name);
        string list;
        if (only == "") return 1'b1;
        list = {",", only, ","};
        for (int k = 0; k + name.len() + 2 <= list.len(); k++)
            if (list.substr(k, k + name.len() + 1) == {",", name, ","}) return 1'b1;
        return 1'b0;
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params)) begin
            $display("error: no +params=FILE");
            $display("failures = 1");
            $display("misses = 0");
            $finish;
        end
        if (!$value$plusargs("case=%s", only)) only = "";
        if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 30000.0;
        $display("logic bench with %s", params);

        if (selected("first_window")) begin
            case_first_window();
            case_cold(11.8, "cold_11p8");
        end
        if (selected("cold")) begin
            case_cold(11.7, "cold_11p7");
            case_cold(12.3, "cold_12p3");
            case_cold(12.0, "cold_12");
            record_reference();
        end
        if (selected("ref_lost")) begin
            case_ref_lost_lock();
            case_ref_lost_kvco();
        end
        if (selected("range")) begin
            case_out_of_range(8, "range_n8");
            case_out_of_range(15, "range_n15");
        end
        if (selected("sweep")) case_band_sweep();
        if (selected("frac")) begin
            case_frac_hold(11.7, "frac_11p7");
            case_frac_hold(11.94, "frac_11p94");
            case_frac_hold(12.06, "frac_12p06");
            case_frac_hold(12.3, "frac_12p3");
        end
        if (selected("edge")) begin
            case_edge_step(1'b1, 0.3e6, "edge_step_up");
            case_edge_step(1'b0, 0.3e6, "edge_step_down");
            case_edge_step(1'b1, 1.6e6, "edge_step_up_deep");
            case_edge_step(1'b0, 1.6e6, "edge_step_down_deep");
        end
        if (selected("steps")) begin
            case_sequence(12.0, 16'h0, 12.3, "fc", "step_12_to_12p3", 1'b1);
            case_sequence(12.3, 16'h0, 11.7, "nf", "step_12p3_to_11p7", 1'b1);
            case_sequence(12.0, FRAC_EN, 11.94, "nf", "nint_first_11p94", 1'b0);
            case_sequence(12.0, FRAC_EN, 11.94, "fn", "frac_first_11p94", 1'b0);
        end
        if (selected("leave")) begin
            foreach (orders[k]) begin
                case_sequence(11.7, 16'h0, 12.0, orders[k], {"leave_11p7_", orders[k]}, 1'b0);
                case_sequence(12.3, 16'h0, 12.0, orders[k], {"leave_12p3_", orders[k]}, 1'b0);
            end
        end
        if (selected("writes")) begin
            case_writes_in_calibration(1'b0, "writes_in_search");
            case_writes_in_calibration(1'b1, "writes_in_kvco");
        end
        if (selected("switch")) case_mode_switch();
        if (selected("phase")) begin
            case_phase_step(-2.0, "phase_step_late");
            case_phase_step(2.0, "phase_step_early");
        end
        if (selected("override")) case_band_override();
        if (selected("trim_write")) case_trim_write();

        // Judge every count window of the run
        begin_case("count_windows");
        note($sformatf("%0d windows, worst %0d counts from the CK edges", window_index, window_worst));
        check(window_index > 0, "no count window in the run");
        check(window_misses == 0, $sformatf("%0d windows off by more than one count", window_misses));
        end_case();

        $display("failures = %0d", failures);
        $display("misses = %0d", misses);
        $finish;
    end

endmodule
