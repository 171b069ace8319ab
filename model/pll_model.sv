// Real-number loop model
`timescale 1ns/1fs

module pll_model (
    input  logic        ref_in,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic        ck,
    output logic        ck90,
    output logic        lock,
    output logic        cal_err,
    output logic [15:0] reg_rdata
);

    localparam int POINTS = 16;
    localparam int BANDS = 16;
    localparam int TRIMS = 32;
    localparam real NS = 1.0e-9;

    // Parameters of the corner
    real vco_vctrl [POINTS];
    real vco_freq [BANDS][POINTS];
    real vco_slope [BANDS][POINTS];
    bit  band_fitted [BANDS];
    int  vco_points;
    real vctrl_cap, vctrl_res;
    real icp_up [TRIMS];
    real icp_dn [TRIMS];
    real cp_vctrl [POINTS];
    real cp_up_shape [POINTS];
    real cp_dn_shape [POINTS];
    int  cp_points;
    real cp_leak;
    real pfd_phase [POINTS];
    real pfd_excess [POINTS];
    int  pfd_points;
    real pfd_current, pfd_reset;
    real window [2];
    real rz, c1, c2;
    real force_tau;
    real delay_refbuf, delay_div2, delay_ckbuf, delay_mmd;
    real vtap [5] = '{0.55, 0.70, 0.85, 1.00, 1.15};
    string corner;
    bit  have_vco, have_cp, have_pfd, have_filter, have_force, have_delay;

    bit  started;
    bit  detector_on;
    bit  preset;

    // Figures the testbench reads
    real vctrl;
    real phase_err_s;
    real f_ck_hz;
    real n_effective;

    // Controls from the logic
    logic       refclk, fb, late;
    logic [3:0] calq;
    logic [3:0] ctrl_band;
    logic [4:0] ctrl_trim;
    logic       ctrl_force;
    logic [2:0] tap;
    logic [2:0] ctrl_p;
    logic       win, bias_en, cal_en, cal_clr;

    pll_ctrl ctrl (
        .refclk(refclk), .fb(fb), .rst_n(rst_n), .late(late), .calq(calq),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .band(ctrl_band), .trim(ctrl_trim), .force_on(ctrl_force), .tap(tap), .p(ctrl_p), .win(win),
        .bias_en(bias_en), .cal_en(cal_en), .cal_clr(cal_clr), .lock(lock), .cal_err(cal_err)
    );

    // Preset band, trim and divider for a run that starts in lock
    logic [3:0]  preset_band;
    logic [4:0]  preset_trim;
    logic [3:0]  preset_nint;
    logic [15:0] preset_frac;
    logic        preset_frac_en;
    logic [2:0]  preset_p;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic        force_on;
    logic [2:0]  p;

    mash11 preset_modulator (
        .clk(fb), .rst_n(rst_n), .n_int(preset_nint), .frac(preset_frac),
        .frac_en(preset_frac_en), .p(preset_p)
    );

    assign band = preset ? preset_band : ctrl_band;
    assign trim = preset ? preset_trim : ctrl_trim;
    assign force_on = preset ? 1'b0 : ctrl_force;
    assign p = preset ? preset_p : ctrl_p;

    // Read the parameter file
    task automatic store(string name, int index, real value);
        int band_code;
        if ($sscanf(name, "vco_band_%d", band_code) == 1) begin
            vco_freq[band_code][index] = value;
            band_fitted[band_code] = 1;
        end
        else if ($sscanf(name, "vco_slope_%d", band_code) == 1) vco_slope[band_code][index] = value;
        else if (name == "vco_vctrl") begin
            vco_vctrl[index] = value;
            vco_points = index + 1;
            have_vco = 1;
        end
        else if (name == "vctrl_cap") vctrl_cap = value;
        else if (name == "vctrl_res") vctrl_res = value;
        else if (name == "cp_icp_up") begin
            icp_up[index] = value;
            have_cp = 1;
        end
        else if (name == "cp_icp_dn") icp_dn[index] = value;
        else if (name == "cp_vctrl") begin
            cp_vctrl[index] = value;
            cp_points = index + 1;
        end
        else if (name == "cp_up_shape") cp_up_shape[index] = value;
        else if (name == "cp_dn_shape") cp_dn_shape[index] = value;
        else if (name == "cp_leak") cp_leak = value;
        else if (name == "pfd_phase") begin
            pfd_phase[index] = value;
            pfd_points = index + 1;
            have_pfd = 1;
        end
        else if (name == "pfd_excess") pfd_excess[index] = value;
        else if (name == "pfd_current") pfd_current = value;
        else if (name == "pfd_reset") pfd_reset = value;
        else if (name == "pfd_window") window[index] = value;
        else if (name == "rz") begin
            rz = value;
            have_filter = 1;
        end
        else if (name == "c1") c1 = value;
        else if (name == "c2") c2 = value;
        else if (name == "force_tau") begin
            force_tau = value;
            have_force = 1;
        end
        else if (name == "delay_refbuf") begin
            delay_refbuf = value;
            have_delay = 1;
        end
        else if (name == "delay_div2") delay_div2 = value;
        else if (name == "delay_ckbuf") delay_ckbuf = value;
        else if (name == "delay_mmd") delay_mmd = value;
    endtask

    task automatic read_params();
        string path, name, rest, text, first;
        int fd, code, count;
        real value;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "pll_model: no +params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "pll_model: cannot open %s", path);
        while ($fscanf(fd, "%s", name) == 1) begin
            first = name.substr(0, 0);
            if (first == "#") begin
                code = $fgets(rest, fd);
                continue;
            end
            if ($fscanf(fd, "%d", count) != 1 || count < 1 || count > POINTS * 2)
                $fatal(1, "pll_model: %s: bad value count after %s", path, name);
            if (name == "corner") begin
                code = $fscanf(fd, "%s", text);
                corner = text;
                continue;
            end
            for (int i = 0; i < count; i++) begin
                if ($fscanf(fd, "%f", value) != 1)
                    $fatal(1, "pll_model: %s: %s holds a value that is not a number", path, name);
                if (i < TRIMS) store(name, i, value);
            end
        end
        $fclose(fd);
        if (!(have_vco && have_cp && have_pfd && have_filter && have_force && have_delay))
            $fatal(1, "pll_model: %s lacks a section the loop needs (vco %0d cp %0d pfd %0d filter %0d force %0d delay %0d)",
                   path, have_vco, have_cp, have_pfd, have_filter, have_force, have_delay);
        $display("pll_model: corner %s from %s", corner, path);
    endtask

    // Straight-line lookup in one of the measured tables
    typedef enum {UP_SHAPE, DOWN_SHAPE, DETECTOR_EXCESS} table_name;

    function automatic real lookup(input table_name which, input real at);
        real x0, x1, y0, y1;
        int n, k;
        n = (which == DETECTOR_EXCESS) ? pfd_points : cp_points;
        k = 0;
        while (k < n - 2 && at > abscissa(which, k + 1)) k++;
        x0 = abscissa(which, k);
        x1 = abscissa(which, k + 1);
        y0 = ordinate(which, k);
        y1 = ordinate(which, k + 1);
        if (at <= x0) return y0;
        if (at >= x1) return y1;
        return y0 + (y1 - y0) * (at - x0) / (x1 - x0);
    endfunction

    function automatic real abscissa(input table_name which, input int k);
        return (which == DETECTOR_EXCESS) ? pfd_phase[k] : cp_vctrl[k];
    endfunction

    function automatic real ordinate(input table_name which, input int k);
        case (which)
            UP_SHAPE:   return cp_up_shape[k];
            DOWN_SHAPE: return cp_dn_shape[k];
            default:    return pfd_excess[k];
        endcase
    endfunction

    // Tuning curve as a monotone piecewise cubic, straight beyond the end points
    function automatic real tank_frequency(input int code, input real v);
        int k, last;
        real h, t, s, f0, f1, d0, d1;
        if (!band_fitted[code])
            $fatal(1, "pll_model: band %0d has no tuning fit at this corner", code);
        last = vco_points - 1;
        if (v <= vco_vctrl[0])
            return vco_freq[code][0] + vco_slope[code][0] * (v - vco_vctrl[0]);
        if (v >= vco_vctrl[last])
            return vco_freq[code][last] + vco_slope[code][last] * (v - vco_vctrl[last]);
        k = 0;
        while (v > vco_vctrl[k + 1]) k++;
        h = vco_vctrl[k + 1] - vco_vctrl[k];
        t = (v - vco_vctrl[k]) / h;
        s = 1.0 - t;
        f0 = vco_freq[code][k];
        f1 = vco_freq[code][k + 1];
        d0 = vco_slope[code][k] * h;
        d1 = vco_slope[code][k + 1] * h;
        return s * s * ((1.0 + 2.0 * t) * f0 + t * d0) + t * t * ((3.0 - 2.0 * t) * f1 - s * d1);
    endfunction

    // Filter state: vctrl on C2 and the VCO's own capacitance, and the node between Rz and C1
    real v2, v1;
    real filter_time;
    real pump_current;
    bit  forced;
    real force_target;
    real solved_v2, solved_v1;
    event filter_changed;

    function automatic real expm1(input real x);
        if (x > -1.0e-5 && x < 1.0e-5) return x + x * x / 2.0 + x * x * x / 6.0;
        return $exp(x) - 1.0;
    endfunction

    // Solve the filter exactly over dt with a constant pump current
    function automatic void filter_solution(input real dt);
        real c2_total, a11, a12, a21, a22, trace, det, l1, l2, e1, e2, p1, p2, b1;
        real m11, m12, m21, m22;
        if (dt <= 0.0) begin
            solved_v2 = v2;
            solved_v1 = v1;
            return;
        end
        if (forced) begin
            solved_v2 = force_target + (v2 - force_target) * $exp(-dt / force_tau);
            solved_v1 = solved_v2;
            return;
        end
        c2_total = c2 + vctrl_cap;
        a11 = -(1.0 / rz + 1.0 / vctrl_res) / c2_total;
        a12 = 1.0 / (rz * c2_total);
        a21 = 1.0 / (rz * c1);
        a22 = -1.0 / (rz * c1);
        trace = a11 + a22;
        det = a11 * a22 - a12 * a21;
        l1 = trace / 2.0 - $sqrt(trace * trace / 4.0 - det);
        l2 = det / l1;
        e1 = $exp(l1 * dt);
        e2 = $exp(l2 * dt);
        p1 = expm1(l1 * dt) / l1;
        p2 = expm1(l2 * dt) / l2;
        b1 = (pump_current - cp_leak) / c2_total;

        // Sylvester's formula for exp(A dt) and its integral
        m11 = ((a11 - l2) * e1 - (a11 - l1) * e2) / (l1 - l2);
        m12 = (a12 * e1 - a12 * e2) / (l1 - l2);
        m21 = (a21 * e1 - a21 * e2) / (l1 - l2);
        m22 = ((a22 - l2) * e1 - (a22 - l1) * e2) / (l1 - l2);
        solved_v2 = m11 * v2 + m12 * v1 + ((a11 - l2) * p1 - (a11 - l1) * p2) / (l1 - l2) * b1;
        solved_v1 = m21 * v2 + m22 * v1 + (a21 * p1 - a21 * p2) / (l1 - l2) * b1;
    endfunction

    function automatic real vctrl_at(input real t);
        filter_solution(t - filter_time);
        return solved_v2;
    endfunction

    task automatic filter_commit(input real t);
        filter_solution(t - filter_time);
        v2 = solved_v2;
        v1 = solved_v1;
        filter_time = t;
        vctrl = v2;
    endtask

    // Oscillator phase in tank half periods
    real half_phase;
    real vco_time;
    int  band_used;
    longint half_periods;
    logic tank;

    function automatic real now_s();
        return $realtime * NS;
    endfunction

    task automatic vco_advance(input real t);
        real middle;
        if (t <= vco_time) return;
        middle = vctrl_at(0.5 * (vco_time + t));
        half_phase += 2.0 * (t - vco_time) * tank_frequency(band_used, middle);
        vco_time = t;
    endtask

    // Pump current from the measured legs
    logic up, dn;
    real  up_extra, dn_extra;

    function automatic real leg_current();
        real current;
        if (forced) return 0.0;
        current = 0.0;
        if (up) current += icp_up[trim] * lookup(UP_SHAPE, v2);
        if (dn) current -= icp_dn[trim] * lookup(DOWN_SHAPE, v2);
        return current;
    endfunction

    // Apply a change of pump, force or tap at the present time
    task automatic filter_update();
        real t;
        t = now_s();
        vco_advance(t);
        filter_commit(t);
        if (force_on === 1'b1 && !forced) begin
            v2 = (c1 * v1 + (c2 + vctrl_cap) * v2) / (c1 + c2 + vctrl_cap);
            v1 = v2;
            forced = 1;
        end else if (force_on !== 1'b1 && forced) begin
            forced = 0;
        end
        if (forced) begin
            if (tap > 3'd4)
                $fatal(1, "pll_model: tap %0d selects no ladder voltage", tap);
            force_target = vtap[tap];
        end
        pump_current = leg_current();
        vctrl = v2;
        -> filter_changed;
    endtask

    always @(up or dn or force_on or tap or trim)
        if (started) filter_update();

    initial begin
        wait (started);
        filter_update();
    end

    // Follow vctrl during a pump pulse, because each leg's current depends on it
    logic pump_active;
    assign pump_active = (up | dn) & ~force_on;

    always @(posedge pump_active)
        while (pump_active) begin
            #0.02;
            if (pump_active) filter_update();
        end

    // Oscillator with a toggle per half period

    always @(band)
        if (started && ^band !== 1'bx) begin
            vco_advance(now_s());
            band_used = band;
            -> filter_changed;
        end

    // Schedule each toggle and drop the ones that a filter change has overtaken
    int toggle_number, toggle_due;
    real tank_now;

    task automatic schedule_toggle();
        real wait_s;
        wait_s = (1.0 - half_phase) * 0.5 / tank_now;
        tank_now = tank_frequency(band_used, vctrl_at(now_s() + 0.5 * wait_s));
        wait_s = (1.0 - half_phase) * 0.5 / tank_now;
        if (wait_s < 0.0) wait_s = 0.0;
        toggle_number++;
        toggle_due <= #(wait_s / NS) toggle_number;
    endtask

    always @(filter_changed) schedule_toggle();

    // Take a toggle that no filter change has overtaken as exactly half a period
    always @(toggle_due)
        if (toggle_due == toggle_number) begin
            half_phase = 0.0;
            vco_time = now_s();
            tank = ~tank;
            half_periods++;
            schedule_toggle();
        end

    // Divide by two, CK on the tank's rising edges and CK90 on its falling ones
    logic fbclk;

    always @(posedge tank) ck <= #((delay_div2 + delay_ckbuf) / NS) ~ck;
    always @(negedge tank) ck90 <= #((delay_div2 + delay_ckbuf) / NS) ~ck90;
    assign fbclk = ck;

    // Multi-modulus divider, p read 3 ns into each output cycle
    int  mmd_count;
    int  modulus;
    int  modulus_next;
    logic fb_out;

    always @(posedge fbclk) begin
        mmd_count++;
        if (mmd_count == 4)
            if (^p !== 1'bx) modulus_next = 8 + p;
        if (mmd_count == modulus / 2)
            fb_out <= #(delay_mmd / NS) 1'b0;
        if (mmd_count >= modulus) begin
            mmd_count = 0;
            fb_out <= #(delay_mmd / NS) 1'b1;
            divided(modulus);
            modulus = modulus_next;
        end
    end
    assign fb = fb_out;

    // Calibration counter, cleared by cal_clr and counting while cal_en
    always @(posedge fbclk or posedge cal_clr)
        if (cal_clr) calq <= 4'd0;
        else if (cal_en) calq <= calq + 4'd1;

    // Reference receiver
    always @(ref_in) refclk <= #(delay_refbuf / NS) ref_in;

    // Tri-state detector with its reset pulse
    real ref_time, fb_time;
    bit  reset_pending;

    function automatic real excess_charge(input real phase);
        return lookup(DETECTOR_EXCESS, phase)
               * 0.5 * (icp_up[trim] + icp_dn[trim]) / pfd_current;
    endfunction

    task automatic both_set();
        real phase, charge;
        phase = fb_time - ref_time;
        charge = excess_charge(phase);
        up_extra = 0.0;
        dn_extra = 0.0;
        if (charge > 0.0) up_extra = charge / icp_up[trim];
        else dn_extra = -charge / icp_dn[trim];
        reset_pending = 1;
        pair_done(ref_time, fb_time);
        up <= #((pfd_reset + up_extra) / NS) 1'b0;
        dn <= #((pfd_reset + dn_extra) / NS) 1'b0;
        #((pfd_reset + (up_extra > dn_extra ? up_extra : dn_extra)) / NS);
        reset_pending = 0;
    endtask

    always @(posedge refclk)
        if (detector_on && !reset_pending && !up) begin
            ref_time = now_s();
            up = 1'b1;
            if (dn) both_set();
        end

    always @(posedge fb)
        if (detector_on && !reset_pending && !dn) begin
            fb_time = now_s();
            dn = 1'b1;
            if (up) both_set();
        end

    // Late samples, each held until the next edge of its own side
    logic late_ref, late_fb;

    always @(posedge refclk) begin : sample_reference
        #(window[win === 1'b1] / NS);
        late_ref = up | dn;
    end

    always @(posedge fb) begin : sample_feedback
        #(window[win === 1'b1] / NS);
        late_fb = up | dn;
    end

    assign late = late_ref | late_fb;

    // Effective N committed by the register writes
    logic [3:0]  nint_shadow;
    logic [15:0] frac_word;
    logic        frac_mode;

    always @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            nint_shadow = 4'd12;
            frac_word = 16'd0;
            frac_mode = 1'b0;
            n_effective = 12.0;
        end else if (reg_we) begin
            case (reg_addr)
                4'd0: begin
                    if (reg_wdata[2] != frac_mode || reg_wdata[1]) begin
                        frac_mode = reg_wdata[2];
                        commit();
                    end
                    frac_mode = reg_wdata[2];
                end
                4'd1: begin
                    nint_shadow = reg_wdata[3:0];
                    if (!frac_mode) commit();
                end
                4'd2: begin
                    frac_word = reg_wdata;
                    commit();
                end
                default: ;
            endcase
        end

    function automatic void commit();
        n_effective = nint_shadow + (frac_mode ? frac_word / 65536.0 : 0.0);
    endfunction

    // Modulator error of each feedback cycle against the committed N
    localparam int HISTORY = 256;
    real modulator_error;
    real error_history [HISTORY];
    real error_sum;
    int  history_index, history_fill;

    function automatic void divided(input int used);
        modulator_error += used - n_effective;
        error_sum += modulator_error - error_history[history_index];
        error_history[history_index] = modulator_error;
        history_index = (history_index + 1) % HISTORY;
        if (history_fill < HISTORY) history_fill++;
    endfunction

    // CK phase error of each detector pair with the modulator's share taken out
    real ref_period, last_ref_time, last_phase_time;

    function automatic void pair_done(input real reference, input real feedback);
        real f_ideal, centred;
        f_ideal = n_effective / ref_period;
        centred = modulator_error - (history_fill > 0 ? error_sum / history_fill : 0.0);
        phase_err_s = (feedback - reference) - centred / f_ideal;
    endfunction

    // CK frequency over each reference cycle
    always @(posedge refclk) begin
        real t, phase;
        t = now_s();
        vco_advance(t);
        phase = (half_periods + half_phase) / 4.0;
        if (last_ref_time > 0.0) begin
            ref_period = t - last_ref_time;
            f_ck_hz = (phase - last_phase_time) / ref_period;
        end
        last_ref_time = t;
        last_phase_time = phase;
    end

    // Split a real N into the modulator's integer and fraction
    task automatic preset_divider(input real n);
        preset_nint = $floor(n);
        preset_frac = $rtoi((n - $floor(n)) * 65536.0 + 0.5);
        preset_frac_en = preset_frac != 0;
        n_effective = preset_nint + preset_frac / 65536.0;
    endtask

    // Start in lock from preset codes, then step N
    task automatic start_preset();
        int code;
        real n_start, n_step, step_s, t_ref, f_tank, start_s, delay_s;
        if (!$value$plusargs("trim0=%d", code)) $fatal(1, "pll_model: +preset needs +trim0");
        preset_trim = code;
        if (!$value$plusargs("n0=%f", n_start)) $fatal(1, "pll_model: +preset needs +n0");
        if (!$value$plusargs("n1=%f", n_step)) n_step = n_start;
        if (!$value$plusargs("step_us=%f", step_s)) step_s = 1.0e6;
        step_s = step_s * 1.0e-6;
        preset_divider(n_start);
        modulus = $rtoi(n_start + 0.5);
        modulus_next = modulus;

        // Place the first feedback edge on the second reference edge
        @(posedge refclk);
        t_ref = now_s();
        f_tank = tank_frequency(band_used, vctrl);
        delay_s = delay_div2 + delay_ckbuf + delay_mmd;
        start_s = t_ref + 2.0 * ref_period - 0.5 / f_tank - (modulus - 1) * 2.0 / f_tank - delay_s;
        #((start_s - now_s()) / NS);
        vco_time = now_s();
        filter_time = now_s();
        started = 1;
        #((t_ref + 1.5 * ref_period - now_s()) / NS);
        detector_on = 1;

        // Step N on a feedback edge
        #((t_ref + step_s - now_s()) / NS);
        @(posedge fb);
        preset_divider(n_step);
        $display("pll_model: N stepped from %.6f to %.6f at %.3f us", n_start, n_effective, now_s() * 1.0e6);
    endtask

    // Start at time zero
    initial begin
        int start_band;
        real start_vctrl;
        ck = 0;
        ck90 = 0;
        tank = 0;
        up = 0;
        dn = 0;
        late_ref = 0;
        late_fb = 0;
        fb_out = 0;
        refclk = 0;
        mmd_count = 0;
        modulus = 12;
        modulus_next = 12;
        ref_period = 10.0e-9;
        n_effective = 12.0;
        preset = $test$plusargs("preset");
        read_params();
        if (!$value$plusargs("vctrl0=%f", start_vctrl)) start_vctrl = 0.85;
        if (!$value$plusargs("band0=%d", start_band)) start_band = 8;
        preset_band = start_band;
        v2 = start_vctrl;
        v1 = start_vctrl;
        vctrl = start_vctrl;
        band_used = start_band;
        tank_now = tank_frequency(band_used, vctrl);
        f_ck_hz = tank_now / 2.0;
        if (preset) begin
            start_preset();
        end else begin
            started = 1;
            detector_on = 1;
        end
    end

endmodule
