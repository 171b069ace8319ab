// PLL control logic
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        refclk,
    input  logic        fb,
    input  logic        rst_n,
    input  logic        late,
    input  logic [3:0]  calq,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        force_on,
    output logic [2:0]  tap,
    output logic [2:0]  p,
    output logic        win,
    output logic        bias_en,
    output logic        cal_en,
    output logic        cal_clr,
    output logic        lock,
    output logic        cal_err
);

    localparam logic [3:0] STATE_OFF  = 4'd0;
    localparam logic [3:0] STATE_BAND = 4'd2;
    localparam logic [3:0] STATE_KVCO = 4'd3;
    localparam logic [3:0] STATE_TRIM = 4'd4;

    logic ref_rst_n, fb_rst_n, hold_n;
    logic ref_lost_q;
    logic [1:0] hold_sync;
    logic hold_q;
    logic reference_missing;

    logic enable, start, band_ovr_en, trim_ovr_en, auto_recal;
    logic [3:0]  band_ovr;
    logic [4:0]  trim_ovr;
    logic        commit;
    logic [3:0]  n_int;
    logic [15:0] frac;
    logic        frac_en;
    logic [19:0] n_eff;
    logic [20:0] fb_word;

    logic [3:0]  state;
    logic        lock_q, lock_enable;
    logic        search_start, search_settle, search_done;
    logic        kvco_start, kvco_done, kvco_error;
    logic        trim_start, trim_done;
    logic        evaluate, recalibrate;
    logic        in_range, faster, range_checked;

    logic        search_window_start, search_window_settle;
    logic        kvco_window_start;
    logic        window_start, window_clear, window_done, window_cal_en;
    logic [15:0] window_count;
    logic [11:0] extension;

    logic [3:0]  search_band, decided_band, band_logic;
    logic [11:0] best_count, band_step;
    logic [15:0] kvco_difference;
    logic [4:0]  trim_logic;

    // Reset synchronizers
    reset_sync ref_reset (.clk(refclk), .arst_n(rst_n), .rst_n(ref_rst_n));
    reset_sync fb_reset (.clk(fb), .arst_n(rst_n), .rst_n(fb_rst_n));

    // Hold the reference-side logic while the watchdog sees no reference
    reset_sync ref_hold (.clk(refclk), .arst_n(rst_n & ~ref_lost_q), .rst_n(hold_n));

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) hold_sync <= '0;
        else hold_sync <= {hold_sync[0], hold_n};
    end
    assign hold_q = hold_sync[1];

    // Ignore the hold that follows reset, when the sequencer is still off
    assign reference_missing = !hold_q && state != STATE_OFF;

    ref_watchdog watchdog (
        .refclk(refclk), .ref_rst_n(ref_rst_n),
        .fb(fb), .fb_rst_n(fb_rst_n),
        .ref_lost_q(ref_lost_q)
    );

    // Registers
    regs registers (
        .clk(refclk), .rst_n(ref_rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .enable(enable), .start(start), .band_ovr_en(band_ovr_en), .trim_ovr_en(trim_ovr_en),
        .auto_recal(auto_recal), .band_ovr(band_ovr), .trim_ovr(trim_ovr),
        .commit(commit), .n_int(n_int), .frac(frac), .frac_en(frac_en),
        .band(band_logic), .trim(trim_logic), .state(state), .ref_lost(reference_missing),
        .cal_err(cal_err), .lock(lock), .kvco_difference(kvco_difference)
    );

    assign n_eff = {n_int, frac};
    assign win   = frac_en;

    // Modulator on the MMD output
    word_sync #(.WIDTH(21), .RESET_WORD({4'd12, 16'd0, 1'b0})) n_transfer (
        .source_clk(refclk), .source_rst_n(ref_rst_n), .send(commit),
        .source_word({n_int, frac, frac_en}),
        .target_clk(fb), .target_rst_n(fb_rst_n), .target_word(fb_word)
    );

    mash11 modulator (
        .clk(fb), .rst_n(fb_rst_n),
        .n_int(fb_word[20:17]), .frac(fb_word[16:1]), .frac_en(fb_word[0]),
        .p(p)
    );

    // Sequencer, which takes the end of the Kvco measurement from the band decision once the
    // range test has passed its pipeline
    sequencer control (
        .clk(refclk), .rst_n(ref_rst_n), .hold_n(hold_q),
        .enable(enable), .start(start), .auto_recal(auto_recal), .commit(commit), .lock_q(lock_q),
        .search_start(search_start), .search_settle(search_settle), .search_done(search_done),
        .kvco_start(kvco_start), .kvco_done(range_checked), .kvco_error(kvco_error), .in_range(in_range),
        .trim_start(trim_start), .trim_done(trim_done),
        .evaluate(evaluate), .recalibrate(recalibrate),
        .state(state), .force_on(force_on), .bias_en(bias_en), .lock_enable(lock_enable),
        .cal_err(cal_err)
    );

    // Count windows and their extension
    assign window_start = search_window_start | kvco_window_start;
    assign window_clear = !(state == STATE_BAND || state == STATE_KVCO);

    count_ext count_extension (.msb(calq[3]), .clear(cal_clr), .extension(extension));

    cal_window window (
        .clk(refclk), .rst_n(ref_rst_n), .clear(window_clear),
        .start(window_start), .long_window(kvco_window_start), .settle(search_window_settle | kvco_window_start),
        .extension(extension), .calq(calq),
        .cal_en(window_cal_en), .cal_clr(cal_clr), .done(window_done), .count(window_count)
    );

    // Close the window at once when the reference stops, so calcnt can't wrap
    assign cal_en = window_cal_en & hold_n;

    // Band search, Kvco and trim
    band_search search (
        .clk(refclk), .rst_n(ref_rst_n), .clear(state != STATE_BAND),
        .start(search_start), .settle(search_settle), .n_eff(n_eff),
        .window_start(search_window_start), .window_settle(search_window_settle),
        .window_done(window_done), .window_count(window_count),
        .band(search_band), .best_count(best_count), .band_step(band_step), .done(search_done)
    );

    kvco_cal kvco (
        .clk(refclk), .rst_n(ref_rst_n), .clear(state != STATE_KVCO),
        .start(kvco_start), .upper_taps(faster),
        .window_start(kvco_window_start), .window_done(window_done), .window_count(window_count),
        .tap(tap), .difference(kvco_difference), .error(kvco_error), .done(kvco_done)
    );

    trim_calc trimming (
        .clk(refclk), .rst_n(ref_rst_n), .clear(state != STATE_TRIM),
        .start(trim_start), .n_eff(n_eff), .difference(kvco_difference),
        .trim(trim_logic), .done(trim_done)
    );

    band_decision decision (
        .clk(refclk), .rst_n(ref_rst_n),
        .load(search_done), .load_band(search_band), .load_count(best_count), .load_step(band_step),
        .evaluate(evaluate), .check(kvco_done), .n_eff(n_eff), .difference(kvco_difference),
        .band(decided_band), .faster(faster), .in_range(in_range), .checked(range_checked),
        .recalibrate(recalibrate)
    );

    // Lock
    lock_det detector (
        .refclk(refclk), .rst_n(hold_n), .enable(lock_enable), .late(late), .frac_en(frac_en),
        .fb(fb), .fb_rst_n(fb_rst_n), .lock_q(lock_q)
    );

    assign lock = lock_q & ~ref_lost_q;

    // Pins, with the overrides applied directly
    assign band_logic = state == STATE_BAND ? search_band : decided_band;
    assign band       = band_ovr_en ? band_ovr : band_logic;
    assign trim       = trim_ovr_en ? trim_ovr : trim_logic;

endmodule
