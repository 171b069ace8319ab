// Kvco measurement and trim unit testbench
`timescale 1ns / 1ps

module kvco_cal_unit_tb;

    localparam int TRIM_GAIN = 244;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        start = 1'b0;
    logic        upper_taps = 1'b0;
    logic        window_start;
    logic        window_done = 1'b0;
    logic [15:0] window_count = '0;
    logic [2:0]  tap;
    logic [15:0] difference;
    logic        error, done;

    logic        trim_start = 1'b0;
    logic [19:0] n_eff = {4'd12, 16'd0};
    logic [4:0]  trim;
    logic        trim_done;

    int passed = 0;
    int failed = 0;

    kvco_cal dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .start(start), .upper_taps(upper_taps),
        .window_start(window_start), .window_done(window_done), .window_count(window_count),
        .tap(tap), .difference(difference), .error(error), .done(done)
    );

    trim_calc #(.TRIM_GAIN(TRIM_GAIN)) trimming (
        .clk(clk), .rst_n(rst_n), .clear(clear), .start(trim_start),
        .n_eff(n_eff), .difference(difference), .trim(trim), .done(trim_done)
    );

    always #5 clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("pass: %s", what);
        end else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // Answer one window request with a count, after a short wait
    task automatic answer(input int count, output int tap_seen);
        int cycles = 0;
        while (!window_start && cycles < 100) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        tap_seen = tap;
        repeat (20) @(posedge clk);
        #1;
        window_count = 16'(count);
        window_done  = 1'b1;
        @(posedge clk);
        #1;
        window_done = 1'b0;
    endtask

    // Run both windows, then the trim when the difference is good
    task automatic measure(input int lower, input int upper, input bit use_upper,
                           input logic [19:0] n, input string name,
                           output bit error_seen, output int trim_seen, output int difference_seen);
        int lower_tap, upper_tap;
        int cycles = 0;
        n_eff = n;
        upper_taps = use_upper;
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        answer(lower, lower_tap);
        answer(upper, upper_tap);
        while (!done && cycles < 50) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(done, $sformatf("%s: measurement ends", name));
        check(lower_tap == (use_upper ? 1 : 0) && upper_tap == (use_upper ? 4 : 3),
              $sformatf("%s: taps %0d then %0d", name, lower_tap, upper_tap));
        @(posedge clk);
        #1;
        check(tap == 2, $sformatf("%s: tap back to 2", name));
        error_seen = error;
        difference_seen = $signed(difference);
        trim_seen = -1;
        if (!error) begin
            trim_start = 1'b1;
            @(posedge clk);
            #1 trim_start = 1'b0;
            cycles = 0;
            while (!trim_done && cycles < 20) begin
                @(posedge clk);
                #1;
                cycles++;
            end
            check(trim_done && cycles <= 10, $sformatf("%s: trim within 0.1 us (%0d cycles)", name, cycles + 1));
            trim_seen = trim;
        end
    endtask

    // Expected trim from real arithmetic
    function automatic int expected_trim(input logic [19:0] n, input int counts);
        real units;
        int rounded;
        units = TRIM_GAIN * (real'(n) / 65536.0) / counts;
        rounded = $rtoi(units + 0.5);
        if (rounded < 16) return 0;
        if (rounded > 47) return 31;
        return rounded - 16;
    endfunction

    task automatic good_case(input int lower, input int upper, input bit use_upper,
                             input logic [19:0] n);
        bit error_seen;
        int trim_seen, difference_seen;
        string name;
        name = $sformatf("counts %0d, %0d at N %.5f", lower, upper, real'(n) / 65536.0);
        measure(lower, upper, use_upper, n, name, error_seen, trim_seen, difference_seen);
        check(!error_seen, $sformatf("%s: no error", name));
        check(difference_seen == upper - lower, $sformatf("%s: difference %0d", name, difference_seen));
        check(trim_seen == expected_trim(n, upper - lower),
              $sformatf("%s: trim %0d, expected %0d", name, trim_seen, expected_trim(n, upper - lower)));
    endtask

    task automatic bad_case(input int lower, input int upper, input bit use_upper);
        bit error_seen;
        int trim_seen, difference_seen;
        string name;
        name = $sformatf("counts %0d, %0d", lower, upper);
        measure(lower, upper, use_upper, {4'd12, 16'd0}, name, error_seen, trim_seen, difference_seen);
        check(error_seen, $sformatf("%s: error flagged", name));
        check(difference_seen == upper - lower, $sformatf("%s: difference %0d kept", name, difference_seen));
    endtask

    initial begin
        $display("kvco_cal unit test");
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        check(tap == 2 && trim == 16, "reset values tap 2 and trim 16");

        // Difference of 28 with each count one edge off, both ways
        $display("difference 28 +-2, both orders");
        good_case(12000, 12028, 1'b0, {4'd12, 16'd0});
        good_case(12001, 12027, 1'b1, {4'd12, 16'd0});
        good_case(11999, 12029, 1'b0, {4'd12, 16'd0});
        bad_case(12028, 12000, 1'b0);
        bad_case(12027, 12001, 1'b1);
        bad_case(12029, 11999, 1'b0);
        bad_case(12000, 12000, 1'b1);

        // Trims inside the range, which a factor of 2 or a lost fraction would move
        $display("trims across the Kvco range");
        good_case(12250, 12342, 1'b1, {4'd12, 16'd0});
        good_case(12250, 12319, 1'b0, {4'd12, 16'd0});
        good_case(12250, 12365, 1'b1, {4'd12, 16'd0});
        good_case(12250, 12340, 1'b0, {4'd12, 16'd0});
        good_case(12250, 12344, 1'b0, {4'd12, 16'd0});
        good_case(12600, 12692, 1'b1, {4'd12, 16'd19661});
        good_case(11950, 12042, 1'b0, {4'd11, 16'd45875});
        good_case(12250, 12434, 1'b1, {4'd12, 16'd0});
        good_case(12250, 12450, 1'b1, {4'd12, 16'd0});
        good_case(12250, 12296, 1'b0, {4'd12, 16'd0});

        $display("kvco_cal: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "kvco_cal unit test failed");
        $finish;
    end

    initial begin
        #2ms;
        $fatal(1, "kvco_cal unit test timed out");
    end

endmodule
