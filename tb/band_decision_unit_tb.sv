// Band decision unit testbench
`timescale 1ns / 1ps

// Golden copy of the single-cycle decision
module band_decision_golden (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [3:0]  load_band,
    input  logic [11:0] load_count,
    input  logic [11:0] load_step,
    input  logic        evaluate,
    input  logic [19:0] n_eff,
    input  logic [15:0] difference,
    output logic [3:0]  band,
    output logic        faster,
    output logic        in_range,
    output logic        recalibrate
);

    logic [11:0] band_count, band_step, neighbour_count;
    logic [3:0]  neighbour_band;
    logic        neighbour_exists, in_window, neighbour_fits;
    logic signed [23:0] error, neighbour_error;
    logic        [23:0] error_size;
    logic        [31:0] high_limit, low_limit;

    function automatic logic fits(input logic signed [23:0] point_error,
                                  input logic [31:0] low, input logic [31:0] high);
        logic [23:0] size;
        size = point_error < 0 ? 24'(-point_error) : 24'(point_error);
        return 32'(size) * 32'd45 <= (point_error < 0 ? low : high);
    endfunction

    assign error            = $signed({4'd0, n_eff}) - $signed({3'd0, band_count, 9'd0});
    assign error_size       = error < 0 ? 24'(-error) : 24'(error);
    assign faster           = error > 0;
    assign high_limit       = 32'(difference) * 32'd1920;
    assign low_limit        = 32'(difference) * 32'd1856;
    assign in_window        = fits(error, low_limit, high_limit);
    assign in_range         = 28'(error_size) <= (28'(difference) << 6);
    assign neighbour_exists = faster ? band != 4'd0 : band != 4'd15;
    assign neighbour_band   = faster ? band - 4'd1 : band + 4'd1;
    assign neighbour_count  = faster ? band_count + band_step : band_count - band_step;
    assign neighbour_error  = $signed({4'd0, n_eff}) - $signed({3'd0, neighbour_count, 9'd0});
    assign neighbour_fits   = neighbour_exists && fits(neighbour_error, low_limit, high_limit);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band        <= 4'd8;
            band_count  <= '0;
            band_step   <= '0;
            recalibrate <= 1'b0;
        end else begin
            recalibrate <= 1'b0;
            if (load) begin
                band       <= load_band;
                band_count <= load_count;
                band_step  <= load_step;
            end else if (evaluate && !in_window) begin
                if (neighbour_fits) begin
                    band       <= neighbour_band;
                    band_count <= neighbour_count;
                end else begin
                    recalibrate <= 1'b1;
                end
            end
        end
    end

endmodule

module band_decision_unit_tb;

    // Cycles from evaluate or check to the action, or to the cycle in which the sequencer reads the answer
    localparam int LATENCY = 4;
    localparam int TRIALS = 20000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [3:0]  load_band = '0;
    logic [11:0] load_count = '0;
    logic [11:0] load_step = '0;
    logic        evaluate = 1'b0;
    logic        check = 1'b0;
    logic [19:0] n_eff = '0;
    logic [15:0] difference = '0;

    logic [3:0]  band, golden_band;
    logic        faster, golden_faster;
    logic        in_range, golden_in_range;
    logic        checked;
    logic        recalibrate, golden_recalibrate;

    int passed = 0;
    int failed = 0;
    int moves = 0;
    int recalibrations = 0;
    int out_of_range = 0;

    band_decision dut (
        .clk(clk), .rst_n(rst_n),
        .load(load), .load_band(load_band), .load_count(load_count), .load_step(load_step),
        .evaluate(evaluate), .check(check), .n_eff(n_eff), .difference(difference),
        .band(band), .faster(faster), .in_range(in_range), .checked(checked),
        .recalibrate(recalibrate)
    );

    band_decision_golden golden (
        .clk(clk), .rst_n(rst_n),
        .load(load), .load_band(load_band), .load_count(load_count), .load_step(load_step),
        .evaluate(evaluate), .n_eff(n_eff), .difference(difference),
        .band(golden_band), .faster(golden_faster), .in_range(golden_in_range),
        .recalibrate(golden_recalibrate)
    );

    always #5 clk = ~clk;

    task automatic check_that(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 10) $display("FAIL: %s", what);
        end
    endtask

    // Pick operands near a real calibration most of the time, and anywhere otherwise
    task automatic pick_load;
        load_band  = 4'($urandom);
        load_count = $urandom_range(3) == 0 ? 12'($urandom) : 12'(1400 + $urandom_range(400));
        load_step  = $urandom_range(3) == 0 ? 12'($urandom) : 12'(20 + $urandom_range(80));
    endtask

    task automatic pick_word;
        n_eff      = $urandom_range(3) == 0 ? 20'($urandom)
                   : 20'(((1536 + $urandom_range(255) - 128) << 9) | $urandom_range(511));
        difference = $urandom_range(4) == 0 ? 16'($urandom) : 16'(50 + $urandom_range(200));
    endtask

    initial begin
        logic [3:0] band_before;
        logic       range_expected;
        logic       recalibrate_expected;
        int         wait_cycles;

        $display("band_decision: %0d trials against the golden copy, %0d cycles late", TRIALS, LATENCY);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        for (int trial = 0; trial < TRIALS; trial++) begin
            // Load a search result
            pick_load();
            load = 1'b1;
            @(negedge clk);
            load = 1'b0;

            // Change the word, then evaluate or check in the next cycle
            pick_word();
            @(negedge clk);
            check_that(faster === golden_faster, $sformatf("faster at n_eff %0d", n_eff));
            range_expected = golden_in_range;
            band_before = band;
            if ($urandom_range(1)) evaluate = 1'b1;
            else check = 1'b1;
            @(negedge clk);
            recalibrate_expected = golden_recalibrate;
            evaluate = 1'b0;

            // Move the word at once to one that gives the other answer, so that only the carried
            // operands can give the expected one. A difference of 0 fails the window and the
            // range, and 65535 passes both.
            n_eff = ~n_eff;
            if (check) difference = range_expected ? 16'd0 : 16'hffff;
            else difference = (golden_band === band_before && !recalibrate_expected) ? 16'd0 : 16'hffff;
            if (check) begin
                check = 1'b0;
                repeat (LATENCY - 1) @(negedge clk);
                check_that(checked === 1'b1 && in_range === range_expected,
                           $sformatf("in_range %0b against %0b after a check", in_range, range_expected));
                if (!range_expected) out_of_range++;
            end else begin
                check_that(band === band_before && recalibrate === 1'b0, "no action before the latency");
                repeat (LATENCY - 1) @(negedge clk);
                check_that(band === band_before && recalibrate === 1'b0, "no action before the latency");
                @(negedge clk);
                check_that(band === golden_band && recalibrate === recalibrate_expected,
                           $sformatf("band %0d and recalibrate %0b against %0d and %0b after an evaluate",
                                     band, recalibrate, golden_band, recalibrate_expected));
                if (band !== band_before) moves++;
                if (recalibrate_expected) recalibrations++;
            end
            check_that(checked === 1'b0 || !$isunknown(in_range), "no unknown in_range");
        end

        $display("band_decision: %0d moves, %0d recalibrations, %0d checks out of range", moves,
                 recalibrations, out_of_range);
        check_that(moves > 100 && recalibrations > 100 && out_of_range > 100, "every outcome was taken");
        $display("band_decision: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "band_decision testbench failed");
        $finish(0);
    end

endmodule
