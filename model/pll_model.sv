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

    // Integration limits
    localparam real QUIET_STEP_S = 10.0e-9;
    localparam real TRAPEZOID_STEP_S = 1.0e-9;
    localparam real PUMP_STEP_V = 0.02;
    localparam real PRECISE_WINDOW_S = 1.0e-9;
    localparam real BOUND_MARGIN_V = 0.2;

    // Parameters of the corner
    real vco_vctrl [POINTS];
    real vco_freq [BANDS][POINTS];
    real vco_slope [BANDS][POINTS];
    real tune_c2 [BANDS][POINTS];
    real tune_c3 [BANDS][POINTS];
    real band_bound [BANDS];
    bit  band_fitted [BANDS];
    int  vco_points;
    real vctrl_cap, vctrl_res, filter_leak;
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
    real supply;
    real vtap [5] = '{0.55, 0.70, 0.85, 1.00, 1.15};
    string corner;
    bit  have_vco, have_cp, have_pfd, have_filter, have_force, have_delay;

    bit  started;
    bit  detector_on;
    bit  preset;
    bit  pins_on, quadrature;

    // Figures the testbench reads
    real vctrl;
    real phase_err_s;
    real f_ck_hz;
    real n_effective;
    real n_previous, n_changed_s;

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

    // Configuration that holds until the next event
    logic up, dn;
    bit  cfg_up, cfg_dn, cfg_forced;
    int  cfg_trim, cfg_band;
    real cfg_target;
    real pump_slope;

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
        else if (name == "filter_leak") filter_leak = value;
        else if (name == "vdd") supply = value;
        else if (name == "vtap" && index < 5) vtap[index] = value;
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
        if (supply <= 0.0)
            $fatal(1, "pll_model: %s gives no supply voltage", path);
        $display("pll_model: corner %s from %s", corner, path);
    endtask

    // Straight-line lookup of the detector's excess charge
    function real excess_lookup(input real at);
        int k;
        k = 0;
        while (k < pfd_points - 2 && at > pfd_phase[k + 1]) k++;
        if (at <= pfd_phase[k]) return pfd_excess[k];
        if (at >= pfd_phase[k + 1]) return pfd_excess[k + 1];
        return pfd_excess[k] + (pfd_excess[k + 1] - pfd_excess[k]) * (at - pfd_phase[k])
               / (pfd_phase[k + 1] - pfd_phase[k]);
    endfunction

    // Tuning curve as a monotone piecewise cubic, straight beyond the end points
    task automatic prepare_tuning();
        real h, secant;
        for (int b = 0; b < BANDS; b++) begin
            if (!band_fitted[b]) continue;
            for (int k = 0; k < vco_points - 1; k++) begin
                h = vco_vctrl[k + 1] - vco_vctrl[k];
                secant = (vco_freq[b][k + 1] - vco_freq[b][k]) / h;
                tune_c2[b][k] = (3.0 * secant - 2.0 * vco_slope[b][k] - vco_slope[b][k + 1]) / h;
                tune_c3[b][k] = (vco_slope[b][k] + vco_slope[b][k + 1] - 2.0 * secant) / (h * h);
            end
            band_bound[b] = vco_freq[b][vco_points - 1]
                            + vco_slope[b][vco_points - 1] * (supply + BOUND_MARGIN_V - vco_vctrl[vco_points - 1]);
        end
    endtask

    // Keep the present band's segment in scalars, because array reads dominate in Icarus
    int  segment_band;
    real segment_low, segment_high, segment_x, segment_f, segment_d, segment_c2, segment_c3;

    function void load_segment(input real v);
        int k, last;
        last = vco_points - 1;
        segment_band = cfg_band;
        segment_c2 = 0.0;
        segment_c3 = 0.0;
        if (v < vco_vctrl[0]) begin
            segment_low = -1.0e9;
            segment_high = vco_vctrl[0];
            k = 0;
        end else if (v >= vco_vctrl[last]) begin
            segment_low = vco_vctrl[last];
            segment_high = 1.0e9;
            k = last;
        end else begin
            k = 0;
            while (v >= vco_vctrl[k + 1]) k++;
            segment_low = vco_vctrl[k];
            segment_high = vco_vctrl[k + 1];
            segment_c2 = tune_c2[cfg_band][k];
            segment_c3 = tune_c3[cfg_band][k];
        end
        segment_x = vco_vctrl[k];
        segment_f = vco_freq[cfg_band][k];
        segment_d = vco_slope[cfg_band][k];
    endfunction

    function real tuning(input real v);
        real u;
        if (segment_band != cfg_band || v < segment_low || v >= segment_high) load_segment(v);
        u = v - segment_x;
        return segment_f + u * (segment_d + u * (segment_c2 + u * segment_c3));
    endfunction

    // Pump legs from the measured table, rolled off to the rails
    //
    // The table covers 0.3 to 1.4 V only. Below its first point the sink falls in a straight line
    // to zero at 0 V, as its cascode leaves saturation. The source is taken to leave saturation
    // at the same headroom, so it keeps its end value up to that far below the supply and then
    // falls in a straight line to zero at the supply. Each leg keeps its end value towards the
    // far rail.
    real leg_slope, source_knee;

    function real leg_shape(input bit source, input real v);
        int k, last;
        real y0, y1;
        last = cp_points - 1;
        if (!source && v < cp_vctrl[0]) begin
            if (v <= 0.0) begin
                leg_slope = 0.0;
                return 0.0;
            end
            leg_slope = cp_dn_shape[0] / cp_vctrl[0];
            return leg_slope * v;
        end
        if (source && v >= source_knee) begin
            if (v >= supply) begin
                leg_slope = 0.0;
                return 0.0;
            end
            leg_slope = -cp_up_shape[last] / (supply - source_knee);
            return cp_up_shape[last] * (supply - v) / (supply - source_knee);
        end
        if (v < cp_vctrl[0]) begin
            leg_slope = 0.0;
            return cp_up_shape[0];
        end
        if (v >= cp_vctrl[last]) begin
            leg_slope = 0.0;
            return source ? cp_up_shape[last] : cp_dn_shape[last];
        end
        k = 0;
        while (v >= cp_vctrl[k + 1]) k++;
        y0 = source ? cp_up_shape[k] : cp_dn_shape[k];
        y1 = source ? cp_up_shape[k + 1] : cp_dn_shape[k + 1];
        leg_slope = (y1 - y0) / (cp_vctrl[k + 1] - cp_vctrl[k]);
        return y0 + leg_slope * (v - cp_vctrl[k]);
    endfunction

    // Keep the net pump current of the present legs and segment as a straight line
    int  pump_key;
    real pump_low, pump_high, pump_offset;

    function void load_pump(input real v);
        int k, last;
        real current;
        last = cp_points - 1;
        pump_key = cfg_trim * 4 + cfg_up * 2 + cfg_dn;
        if (v < 0.0) begin
            pump_low = -1.0e9;
            pump_high = 0.0;
        end else if (v < cp_vctrl[0]) begin
            pump_low = 0.0;
            pump_high = cp_vctrl[0];
        end else if (v >= supply) begin
            pump_low = supply;
            pump_high = 1.0e9;
        end else if (v >= source_knee) begin
            pump_low = source_knee;
            pump_high = supply;
        end else if (v >= cp_vctrl[last]) begin
            pump_low = cp_vctrl[last];
            pump_high = source_knee;
        end else begin
            k = 0;
            while (v >= cp_vctrl[k + 1]) k++;
            pump_low = cp_vctrl[k];
            pump_high = cp_vctrl[k + 1];
        end
        current = -cp_leak;
        pump_slope = 0.0;
        if (cfg_up) begin
            current += icp_up[cfg_trim] * leg_shape(1'b1, v);
            pump_slope += icp_up[cfg_trim] * leg_slope;
        end
        if (cfg_dn) begin
            current -= icp_dn[cfg_trim] * leg_shape(1'b0, v);
            pump_slope -= icp_dn[cfg_trim] * leg_slope;
        end
        pump_offset = current - pump_slope * v;
    endfunction

    function real pump_current(input real v);
        if (pump_key != cfg_trim * 4 + cfg_up * 2 + cfg_dn || v < pump_low || v >= pump_high) load_pump(v);
        return pump_offset + pump_slope * v;
    endfunction

    // Filter in its two modes
    //
    // With x = [vctrl, C1 node] and dx/dt = A x + [I / C2, 0], the eigenvectors
    // [lambda - a22, a21] split the filter into two modes that each decay on their own, so a
    // sub-step at constant current needs one exponential. The slow mode's exponent stays under
    // 1e-2 over a reference period and is taken from its series.
    real c2_total, a11, a12, a21, a22, l1, l2;
    real mode_k1, mode_k2, mode_gain;

    task automatic prepare_filter();
        real trace, det;
        c2_total = c2 + vctrl_cap;
        a11 = -(1.0 / rz + 1.0 / vctrl_res + filter_leak) / c2_total;
        a12 = 1.0 / (rz * c2_total);
        a21 = 1.0 / (rz * c1);
        a22 = -1.0 / (rz * c1);
        trace = a11 + a22;
        det = a11 * a22 - a12 * a21;
        l1 = trace / 2.0 - $sqrt(trace * trace / 4.0 - det);
        l2 = det / l1;
        if (l2 * QUIET_STEP_S < -1.0e-2)
            $fatal(1, "pll_model: the filter's slow mode decays too fast for its series (%g /s)", l2);
        mode_k1 = l1 - a22;
        mode_k2 = l2 - a22;
        mode_gain = 1.0 / (c2_total * (l1 - l2));
    endtask

    // Mode amplitudes from the node voltages and back
    real s_z1, s_z2;

    function void set_modes(input real v2, input real v1);
        s_z1 = (a21 * v2 - mode_k2 * v1) / (a21 * (l1 - l2));
        s_z2 = (mode_k1 * v1 - a21 * v2) / (a21 * (l1 - l2));
    endfunction

    function real c1_node();
        return a21 * (s_z1 + s_z2);
    endfunction

    // Step both modes over h at constant current
    real step_length, step_e1, step_e2, step_p1, step_p2;

    function void set_step(input real h);
        real x;
        if (h == step_length) return;
        step_length = h;
        x = l1 * h;
        if (x > -1.0e-3) begin
            step_e1 = 1.0 + x * (1.0 + x * (0.5 + x / 6.0));
            step_p1 = h * (1.0 + x * (0.5 + x * (1.0 / 6.0 + x / 24.0)));
        end else begin
            step_e1 = $exp(x);
            step_p1 = (step_e1 - 1.0) / l1;
        end
        x = l2 * h;
        step_e2 = 1.0 + x * (1.0 + x * (0.5 + x * (1.0 / 6.0 + x / 24.0)));
        step_p2 = h * (1.0 + x * (0.5 + x * (1.0 / 6.0 + x * (1.0 / 24.0 + x / 120.0))));
    endfunction

    // State: time in s, vctrl, CK phase in cycles and tank frequency, beside the filter modes
    real s_time, s_v2, s_phase, s_f;
    real saved_time, saved_v2, saved_z1, saved_z2, saved_phase, saved_f;

    // Advance over dt, with the CK phase by Simpson's rule on each sub-step
    //
    // A sub-step is at most one reference period. While a pump leg conducts it moves C2 by at
    // most 20 mV and stays under half the time constant of the pump's own slope, so the
    // rolled-off legs at the rails stay stable, and the current is taken at its midpoint.
    // Sub-steps under 1 ns use the trapezoid rule, whose error stays below 1e-4 cycles even with
    // a full volt across Rz after a long pump pulse. The filter step and the tuning lookup are
    // written out in the loop, because function calls dominate the cost in Icarus.
    function void propagate(input real dt);
        real left, h, current, rate, f_middle, f_end, decay, u, drive;
        bit pumping;
        left = dt;
        pumping = (cfg_up || cfg_dn) && !cfg_forced;
        while (left > 0.0) begin
            h = left < QUIET_STEP_S ? left : QUIET_STEP_S;
            if (cfg_forced) begin
                decay = $exp(-0.5 * h / force_tau);
                s_v2 = cfg_target + (s_v2 - cfg_target) * decay;
                f_middle = tuning(s_v2);
                s_v2 = cfg_target + (s_v2 - cfg_target) * decay;
                set_modes(s_v2, s_v2);
                f_end = tuning(s_v2);
                s_phase += h * (s_f + 4.0 * f_middle + f_end) / 12.0;
            end else begin
                current = -cp_leak;
                if (pumping) begin
                    current = pump_current(s_v2);
                    rate = current > 0.0 ? current : -current;
                    if (h * rate > PUMP_STEP_V * c2_total) h = PUMP_STEP_V * c2_total / rate;
                    if (h * -pump_slope > 0.5 * c2_total) h = 0.5 * c2_total / -pump_slope;
                    if (h * pump_slope > 0.5 * c2_total) h = 0.5 * c2_total / pump_slope;
                    current += pump_slope * 0.5 * h * (mode_k1 * l1 * s_z1 + mode_k2 * l2 * s_z2 + current / c2_total);
                end
                if (h <= TRAPEZOID_STEP_S) begin
                    set_step(h);
                    drive = mode_gain * current;
                    s_z1 = step_e1 * s_z1 + drive * step_p1;
                    s_z2 = step_e2 * s_z2 - drive * step_p2;
                    s_v2 = mode_k1 * s_z1 + mode_k2 * s_z2;
                    if (segment_band != cfg_band || s_v2 < segment_low || s_v2 >= segment_high) load_segment(s_v2);
                    u = s_v2 - segment_x;
                    f_end = segment_f + u * (segment_d + u * (segment_c2 + u * segment_c3));
                    s_phase += h * (s_f + f_end) / 4.0;
                end else begin
                    set_step(0.5 * h);
                    drive = mode_gain * current;
                    s_z1 = step_e1 * s_z1 + drive * step_p1;
                    s_z2 = step_e2 * s_z2 - drive * step_p2;
                    s_v2 = mode_k1 * s_z1 + mode_k2 * s_z2;
                    if (segment_band != cfg_band || s_v2 < segment_low || s_v2 >= segment_high) load_segment(s_v2);
                    u = s_v2 - segment_x;
                    f_middle = segment_f + u * (segment_d + u * (segment_c2 + u * segment_c3));
                    s_z1 = step_e1 * s_z1 + drive * step_p1;
                    s_z2 = step_e2 * s_z2 - drive * step_p2;
                    s_v2 = mode_k1 * s_z1 + mode_k2 * s_z2;
                    if (segment_band != cfg_band || s_v2 < segment_low || s_v2 >= segment_high) load_segment(s_v2);
                    u = s_v2 - segment_x;
                    f_end = segment_f + u * (segment_d + u * (segment_c2 + u * segment_c3));
                    s_phase += h * (s_f + 4.0 * f_middle + f_end) / 12.0;
                end
            end
            s_f = f_end;
            left -= h;
        end
        s_time += dt;
    endfunction

    function real now_s();
        return $realtime * NS;
    endfunction

    function void advance(input real t);
        if (t <= s_time) return;
        propagate(t - s_time);
        s_time = t;
        vctrl = s_v2;
    endfunction

    // Keep the state aside while a crossing is solved ahead of time
    function void save_state();
        saved_time = s_time;
        saved_v2 = s_v2;
        saved_z1 = s_z1;
        saved_z2 = s_z2;
        saved_phase = s_phase;
        saved_f = s_f;
    endfunction

    function void restore_state();
        s_time = saved_time;
        s_v2 = saved_v2;
        s_z1 = saved_z1;
        s_z2 = saved_z2;
        s_phase = saved_phase;
        s_f = saved_f;
    endfunction

    // CK phase at the pins and at fbclk, behind the tank by the divider and CK buffer
    //
    // The phase is extrapolated from the last commit at its frequency. Counts advance the state
    // first, so they extrapolate only over the buffer delay. The pin bursts extrapolate over up
    // to two reference periods, which is exact to well under a cycle in lock, and during
    // acquisition a pin edge can be a fraction of a cycle off until the next feedback edge.
    function real pin_phase(input real t);
        return s_phase + 0.5 * s_f * (t - s_time - delay_div2 - delay_ckbuf);
    endfunction

    // Count CK rising edges at the pins from the exact phase, for a bench run with +no_ck
    function longint ck_count();
        advance(now_s());
        return $rtoi($floor(pin_phase(s_time)));
    endfunction

    // Multi-modulus divider as a count of CK cycles
    //
    // The next output edge is due where the CK phase reaches the next boundary, a modulus further
    // on. A first check is placed where the phase could reach the boundary at the band's top
    // frequency, so it can never be late, and from within 1 ns of the edge the exact crossing is
    // solved and the edge scheduled. A change of pump, force or band before the crossing solves
    // it again.
    int  modulus, modulus_next;
    real fb_boundary;
    int  fb_stage;
    int  fb_serial, fb_due;
    real fb_cross_s;
    bit  first_boundary;
    logic fb_out;

    localparam int FB_IDLE = 0;
    localparam int FB_CHECK = 1;
    localparam int FB_EDGE = 2;

    task fb_schedule(input real at, input int stage);
        real wait_s;
        wait_s = at - now_s();
        if (wait_s < 0.0) wait_s = 0.0;
        fb_stage = stage;
        fb_serial++;
        fb_due <= #(wait_s / NS) fb_serial;
    endtask

    task fb_solve();
        real delta, error;
        save_state();
        delta = (fb_boundary - s_phase) / (0.5 * s_f);
        if (delta < 0.0) delta = 0.0;
        propagate(delta);
        for (int i = 0; i < 4; i++) begin
            error = (fb_boundary - s_phase) / (0.5 * s_f);
            if (error <= 1.0e-14) break;
            propagate(error);
            delta += error;
        end
        error = (fb_boundary - s_phase) / (0.5 * s_f);
        if (error < 0.0) delta += error;
        if (delta < 0.0) delta = 0.0;
        restore_state();
        fb_cross_s = s_time + delta;
        fb_schedule(fb_cross_s + delay_div2 + delay_ckbuf + delay_mmd, FB_EDGE);
    endtask

    task fb_plan();
        real remaining;
        remaining = fb_boundary - s_phase;
        if (remaining <= 0.0 || remaining < 0.5 * s_f * PRECISE_WINDOW_S)
            fb_solve();
        else
            fb_schedule(s_time + remaining / (0.5 * band_bound[cfg_band]), FB_CHECK);
    endtask

    always @(fb_due)
        if (fb_due == fb_serial) begin
            advance(now_s());
            if (fb_stage == FB_CHECK) begin
                fb_plan();
            end else if (fb_stage == FB_EDGE) begin
                fb_out = 1'b1;
                // Charge the finished cycle to the N that held at its boundary, which the edge trails
                if (!first_boundary) divided(modulus, fb_cross_s >= n_changed_s ? n_effective : n_previous);
                first_boundary = 0;
                modulus = modulus_next;
                fb_out <= #((modulus / 2) / (0.5 * s_f) / NS) 1'b0;
                fb_boundary += modulus;
                fb_plan();
                if (pins_on) disable pin_burst;
            end
        end

    // Read p at mid-cycle, well after the flops on fb have moved it
    always @(negedge fb_out)
        if (^p !== 1'bx) modulus_next = 8 + p;

    assign fb = fb_out;

    // Apply a change of pump, force, tap, trim or band at the present time
    task configure();
        advance(now_s());
        if (force_on === 1'b1 && !cfg_forced) begin
            s_v2 = (c1 * c1_node() + c2_total * s_v2) / (c1 + c2_total);
            set_modes(s_v2, s_v2);
            s_f = tuning(s_v2);
            cfg_forced = 1;
        end else if (force_on !== 1'b1 && cfg_forced) begin
            cfg_forced = 0;
        end
        if (cfg_forced) begin
            if (tap > 3'd4)
                $fatal(1, "pll_model: tap %0d selects no ladder voltage", tap);
            cfg_target = vtap[tap];
        end
        cfg_up = up === 1'b1;
        cfg_dn = dn === 1'b1;
        if (^trim !== 1'bx) cfg_trim = trim;
        if (^band !== 1'bx && band != cfg_band) begin
            if (!band_fitted[band])
                $fatal(1, "pll_model: band %0d has no tuning fit at this corner", band);
            cfg_band = band;
            if (fb_stage == FB_CHECK) fb_stage = FB_IDLE;
            s_f = tuning(s_v2);
        end
        vctrl = s_v2;
        if (started && s_phase < fb_boundary && fb_stage != FB_CHECK) fb_plan();
    endtask

    always @(up or dn or force_on or tap or trim or band)
        if (started) configure();

    // CK pins in bursts of edges spaced at the present frequency
    //
    // The pins serve edge counting only. Every feedback edge starts a new burst from the exact
    // phase, and a burst runs on at most two reference periods. The pin edges and a testbench's
    // counters on them take about a sixth of a logic bench run, so with +no_ck the pins stay low
    // and ck_count() gives the count instead. CK90 follows CK a quarter period later only with
    // +quadrature, because no check reads it.
    localparam int PIN_BURST = 48;
    real ck_first_ns, ck_half_ns;

    function void ck_resync();
        real phase, target;
        phase = pin_phase(now_s());
        if (ck === 1'b1) target = $floor(phase + 0.25) + 0.5;
        else target = $floor(phase + 0.75);
        ck_half_ns = 1.0 / s_f / NS;
        ck_first_ns = 2.0 * (target - phase) * ck_half_ns;
        if (ck_first_ns < 0.0) ck_first_ns = 0.0;
    endfunction

    initial begin
        wait (started);
        if (pins_on)
            forever begin : pin_burst
                ck_resync();
                #(ck_first_ns) ck = ~ck;
                repeat (PIN_BURST - 1) #(ck_half_ns) ck = ~ck;
            end
    end

    initial begin
        wait (started);
        if (quadrature)
            forever @(ck) ck90 <= #(0.5 * ck_half_ns) ck;
    end

    // Calibration counter on the CK phase
    //
    // While cal_en is high and cal_clr low, q counts fbclk rising edges. Only the edges of q[3]
    // are emitted as events, every 8 CK cycles, for the count extension. q[2:0] reads zero while
    // the window is open and holds the exact count from the phase once cal_en falls, which is
    // when the logic reads it.
    bit    counting;
    real   count_base;
    int    count_toggles;
    int    calq_serial, calq_due;

    task calq_next();
        real wait_s;
        wait_s = (count_base + 8.0 * (count_toggles + 1) - pin_phase(now_s())) / (0.5 * s_f);
        if (wait_s < 0.0) wait_s = 0.0;
        calq_serial++;
        calq_due <= #(wait_s / NS) calq_serial;
    endtask

    always @(calq_due)
        if (calq_due == calq_serial && counting) begin
            count_toggles++;
            calq = {count_toggles[0], 3'b000};
            calq_next();
        end

    always @(cal_en or cal_clr)
        if (cal_clr === 1'b1 || cal_clr === 1'bx) begin
            counting = 0;
            calq_serial++;
            calq = 4'd0;
        end else if (cal_en === 1'b1 && !counting && started) begin
            advance(now_s());
            count_base = $floor(pin_phase(now_s()));
            count_toggles = 0;
            counting = 1;
            calq_next();
        end else if (cal_en !== 1'b1 && counting) begin : freeze
            int edges, remainder;
            advance(now_s());
            counting = 0;
            calq_serial++;
            edges = $rtoi($floor(pin_phase(now_s())) - count_base);

            // Emit the q[3] edges that fell due before cal_en closed
            while (edges >= 8 * (count_toggles + 1)) begin
                count_toggles++;
                calq[3] = count_toggles[0];
                #0;
            end
            remainder = edges - 8 * count_toggles;
            if (remainder < 0) remainder = 0;
            if (remainder > 7) remainder = 7;
            calq = {count_toggles[0], remainder[2:0]};
        end

    // Reference receiver
    always @(ref_in) refclk <= #(delay_refbuf / NS) ref_in;

    // Tri-state detector with its reset pulse
    real ref_time, fb_time;
    bit  reset_pending;
    real up_extra, dn_extra;

    function real excess_charge(input real phase);
        return excess_lookup(phase) * 0.5 * (icp_up[cfg_trim] + icp_dn[cfg_trim]) / pfd_current;
    endfunction

    task automatic both_set();
        real phase, charge;
        phase = fb_time - ref_time;
        charge = excess_charge(phase);
        up_extra = 0.0;
        dn_extra = 0.0;
        if (charge > 0.0) up_extra = charge / icp_up[cfg_trim];
        else dn_extra = -charge / icp_dn[cfg_trim];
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

    // Effective N as the logic has committed it, and the value before its last change
    always @(ctrl.n_int or ctrl.frac or ctrl.frac_en)
        if (!preset && ^{ctrl.n_int, ctrl.frac, ctrl.frac_en} !== 1'bx) begin
            n_previous = n_effective;
            n_changed_s = now_s();
            n_effective = ctrl.n_int + (ctrl.frac_en ? ctrl.frac / 65536.0 : 0.0);
        end

    // Modulator error of each feedback cycle against the committed N
    localparam int HISTORY = 256;
    real modulator_error;
    real error_history [HISTORY];
    real error_sum;
    int  history_index, history_fill;

    function void divided(input int used, input real n);
        modulator_error += used - n;
        error_sum += modulator_error - error_history[history_index];
        error_history[history_index] = modulator_error;
        history_index = (history_index + 1) % HISTORY;
        if (history_fill < HISTORY) history_fill++;
    endfunction

    // CK phase error of each detector pair with the modulator's share taken out
    real ref_period, last_ref_time, last_phase;

    function void pair_done(input real reference, input real feedback);
        real f_ideal, centred;
        f_ideal = n_effective / ref_period;
        centred = modulator_error - (history_fill > 0 ? error_sum / history_fill : 0.0);
        phase_err_s = (feedback - reference) - centred / f_ideal;
    endfunction

    // CK frequency over each reference cycle
    //
    // Publish it on the falling reference edge, so a testbench that samples on the rising edge
    // reads the last whole cycle whatever the order of the processes.
    real f_measured;

    always @(posedge refclk)
        if (started) begin
            advance(now_s());
            if (last_ref_time > 0.0) begin
                ref_period = s_time - last_ref_time;
                f_measured = (s_phase - last_phase) / ref_period;
            end
            last_ref_time = s_time;
            last_phase = s_phase;
        end

    always @(negedge refclk)
        if (last_ref_time > 0.0) f_ck_hz = f_measured;

    // Split a real N into the modulator's integer and fraction
    task automatic preset_divider(input real n);
        preset_nint = $floor(n);
        preset_frac = $rtoi((n - $floor(n)) * 65536.0 + 0.5);
        preset_frac_en = preset_frac != 0;
        n_previous = n_effective;
        n_changed_s = now_s();
        n_effective = preset_nint + preset_frac / 65536.0;
    endtask

    // Start in lock from preset codes, then step N
    task automatic start_preset();
        int code;
        real n_start, n_step, step_s, t_ref, first_cross;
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
        first_cross = t_ref + 2.0 * ref_period - (delay_div2 + delay_ckbuf + delay_mmd);
        cfg_trim = preset_trim;
        s_time = t_ref;
        s_phase = -0.5 * s_f * (first_cross - t_ref);
        fb_boundary = 0.0;
        first_boundary = 1;
        started = 1;
        configure();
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
        up = 0;
        dn = 0;
        late_ref = 0;
        late_fb = 0;
        fb_out = 0;
        refclk = 0;
        calq = 4'd0;
        modulus = 12;
        modulus_next = 12;
        ref_period = 10.0e-9;
        n_effective = 12.0;
        n_previous = 12.0;
        step_length = -1.0;
        segment_band = -1;
        pump_key = -1;
        preset = $test$plusargs("preset");
        pins_on = !$test$plusargs("no_ck");
        quadrature = $test$plusargs("quadrature");
        read_params();
        prepare_tuning();
        prepare_filter();
        source_knee = supply - cp_vctrl[0];
        if (source_knee < cp_vctrl[cp_points - 1]) source_knee = cp_vctrl[cp_points - 1];
        if (!$value$plusargs("vctrl0=%f", start_vctrl)) start_vctrl = 0.85;
        if (!$value$plusargs("band0=%d", start_band)) start_band = 8;
        if (start_band < 0 || start_band >= BANDS || !band_fitted[start_band])
            $fatal(1, "pll_model: band %0d has no tuning fit at this corner", start_band);
        preset_band = start_band;
        cfg_band = start_band;
        cfg_trim = 16;
        s_v2 = start_vctrl;
        set_modes(start_vctrl, start_vctrl);
        s_time = 0.0;
        s_phase = 0.0;
        s_f = tuning(s_v2);
        vctrl = start_vctrl;
        f_ck_hz = s_f / 2.0;
        if (preset) begin
            start_preset();
        end else begin
            fb_boundary = modulus;
            started = 1;
            detector_on = 1;
            configure();
        end
    end

endmodule
