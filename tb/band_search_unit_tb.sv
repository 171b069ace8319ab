// Band search unit testbench
`timescale 1ns / 1ps

module band_search_unit_tb;

    // Tank frequency of each band code, code 0 highest, steps near 21.6 MHz that shrink with code,
    // and code 7 at 2.420 GHz
    localparam real CODE7_HZ = 2.420e9;
    localparam real STEP_HZ  = 21.6e6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        start = 1'b0;
    logic        settle = 1'b0;
    logic [19:0] n_eff = {4'd12, 16'd0};
    logic        window_start, window_settle;
    logic        window_done = 1'b0;
    logic [15:0] window_count = '0;
    logic [3:0]  band;
    logic [11:0] best_count, band_step;
    logic        done;

    int passed = 0;
    int failed = 0;
    int windows;
    int settled_windows;
    int count_table [16];

    band_search dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .start(start), .settle(settle), .n_eff(n_eff),
        .window_start(window_start), .window_settle(window_settle),
        .window_done(window_done), .window_count(window_count),
        .band(band), .best_count(best_count), .band_step(band_step), .done(done)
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

    // Count CK (half the tank) over 128 reference cycles, as calcnt would
    function automatic int window_of(input real tank_hz);
        return $rtoi(tank_hz / 2.0 * 128 * 10e-9);
    endfunction

    // Stand in for the count window engine
    always @(posedge clk) begin
        if (window_start) begin
            windows++;
            if (window_settle) settled_windows++;
            fork
                begin
                    repeat (8) @(posedge clk);
                    #1;
                    window_count = 16'(count_table[band]);
                    window_done  = 1'b1;
                    @(posedge clk);
                    #1 window_done = 1'b0;
                end
            join_none
        end
    end

    task automatic run_search(input logic [19:0] n, input bit with_settle, output int cycles);
        n_eff = n;
        settle = with_settle;
        windows = 0;
        settled_windows = 0;
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        cycles = 0;
        while (!done && cycles < 1000) begin
            @(posedge clk);
            #1;
            cycles++;
        end
    endtask

    // The nearest count to 128 N over every code
    function automatic int nearest_code(input logic [19:0] n);
        real target, best_distance, distance;
        int code;
        target = 128.0 * real'(n) / 65536.0;
        code = 0;
        best_distance = 1.0e9;
        for (int c = 0; c < 16; c++) begin
            distance = count_table[c] > target ? count_table[c] - target : target - count_table[c];
            if (distance < best_distance) begin
                best_distance = distance;
                code = c;
            end
        end
        return code;
    endfunction

    // Lower code of the bracket, the last code at or above the target
    function automatic int bracket_code(input logic [19:0] n);
        int code = 0;
        for (int c = 0; c < 16; c++) if (count_table[c] * 512 >= n) code = c;
        return code;
    endfunction

    task automatic search_case(input logic [19:0] n, input bit with_settle, input bit verbose);
        int cycles, expected, expected_windows, step_code;
        bit ok;
        string name;
        name = $sformatf("N %.5f", real'(n) / 65536.0);
        run_search(n, with_settle, cycles);
        expected = nearest_code(n);
        expected_windows = count_table[1] * 512 < n ? 5 : 4;
        step_code = bracket_code(n) == 15 ? 14 : bracket_code(n);
        ok = done && band == expected && best_count == count_table[expected]
          && windows == expected_windows && settled_windows == (with_settle ? 1 : 0)
          && band_step == count_table[step_code] - count_table[step_code + 1];
        if (verbose || !ok) begin
            check(done, $sformatf("%s: search ends after %0d cycles", name, cycles));
            check(band == expected, $sformatf("%s: band %0d, nearest %0d", name, band, expected));
            check(best_count == count_table[expected], $sformatf("%s: best count %0d", name, best_count));
            check(windows == expected_windows, $sformatf("%s: %0d windows", name, windows));
            check(settled_windows == (with_settle ? 1 : 0), $sformatf("%s: %0d settled windows", name, settled_windows));
            check(band_step == count_table[step_code] - count_table[step_code + 1],
                  $sformatf("%s: band step %0d", name, band_step));
        end else begin
            passed++;
        end
    endtask

    initial begin
        int sweep_failed;
        int cycles;
        $display("band_search unit test");
        for (int c = 0; c < 16; c++) count_table[c] = window_of(CODE7_HZ - (c - 7) * STEP_HZ * (1.0 - 0.03 * (c - 7)));
        $write("counts by code:");
        for (int c = 0; c < 16; c++) $write(" %0d", count_table[c]);
        $write("\n");

        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        check(band == 8, "reset band 8");

        // A code 12.8 counts above the target loses to the next one 2 below it
        $display("nearer of the bracketing codes");
        search_case({4'd12, 16'd0}, 1'b0, 1'b1);
        check(band == 8, "N 12 picks code 8 over code 7 at 2.420 GHz");
        search_case({4'd12, 16'd0} + 20'd3000, 1'b1, 1'b1);
        search_case({4'd11, 16'd45875}, 1'b0, 1'b1);
        search_case({4'd12, 16'd19661}, 1'b0, 1'b1);

        // Ends of the bank and beyond
        $display("ends of the bank");
        search_case({4'd12, 16'd60000}, 1'b0, 1'b1);
        search_case({4'd13, 16'd0}, 1'b0, 1'b1);
        check(band == 0, "N 13 ends at code 0");
        search_case({4'd8, 16'd0}, 1'b0, 1'b1);
        check(band == 15, "N 8 ends at code 15");
        search_case({4'd11, 16'd0}, 1'b0, 1'b1);

        // Sweep the target over the bank in steps of about 1 MHz of tank frequency
        $display("sweep of N from 11.0 to 13.0");
        sweep_failed = failed;
        for (int k = 0; k <= 400; k++) search_case(20'(11 * 65536 + k * 328), k % 2, 1'b0);
        check(failed == sweep_failed, "sweep of 401 targets");

        // Clear stops a search and a new start runs from the top
        $display("clear and restart");
        n_eff = {4'd12, 16'd0};
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        repeat (20) @(posedge clk);
        #1 clear = 1'b1;
        repeat (40) @(posedge clk);
        check(!done, "no result after clear");
        #1 clear = 1'b0;
        search_case({4'd12, 16'd0}, 1'b0, 1'b1);

        $display("band_search: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "band_search unit test failed");
        $finish;
    end

    initial begin
        #5ms;
        $fatal(1, "band_search unit test timed out");
    end

endmodule
