// MASH 1-1 modulator testbench
`timescale 1ns / 1ps

module mash11_tb;

    localparam int PERIOD = 65536;

    // Cosimulation window on the MMD bench, counted from reset release
    localparam int WINDOW_START = 8;
    localparam int WINDOW_LENGTH = 200;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  n_int = 4'd12;
    logic [15:0] frac = 16'd0;
    logic        frac_en = 1'b0;
    logic [2:0]  p;

    int passed = 0;
    int failed = 0;

    mash11 dut (
        .clk(clk),
        .rst_n(rst_n),
        .n_int(n_int),
        .frac(frac),
        .frac_en(frac_en),
        .p(p)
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

    // Reset between cases, so the next negative edge samples N of the first cycle
    task automatic restart(input logic [3:0] n, input logic [15:0] f, input logic enable);
        @(negedge clk);
        rst_n = 1'b0;
        n_int = n;
        frac = f;
        frac_en = enable;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Mean, range and unknowns of N over one accumulator period
    task automatic run_fraction(input logic [3:0] n, input logic [15:0] f);
        longint sum = 0;
        longint window = 0;
        int minimum = 99;
        int maximum = 0;
        int unknown = 0;
        int ratio;
        real mean;
        real window_mean;
        restart(n, f, 1'b1);
        for (int k = 0; k < PERIOD; k++) begin
            @(negedge clk);
            if ($isunknown(p)) unknown++;
            ratio = 8 + p;
            sum += ratio;
            if (k >= WINDOW_START && k < WINDOW_START + WINDOW_LENGTH) window += ratio;
            if (ratio < minimum) minimum = ratio;
            if (ratio > maximum) maximum = ratio;
        end
        mean = real'(sum) / PERIOD;
        window_mean = real'(window) / WINDOW_LENGTH;
        $display("n_int = %0d, frac = %0d: mean %.9f, N %0d to %0d, cycles %0d to %0d give %.6f",
                 n, f, mean, minimum, maximum, WINDOW_START, WINDOW_START + WINDOW_LENGTH - 1,
                 window_mean);
        check(unknown == 0, $sformatf("no unknown p at %0d + %0d/65536", n, f));
        check(sum == longint'(n) * PERIOD + f, $sformatf("mean exact at %0d + %0d/65536", n, f));
        check(minimum >= 8 && maximum <= 15, $sformatf("N inside 8 to 15 at %0d + %0d/65536", n, f));
        check(f == 0 ? (minimum == n && maximum == n) : (minimum >= n - 1 && maximum <= n + 2),
              $sformatf("N swing at %0d + %0d/65536", n, f));
    endtask

    initial begin
        int minimum;
        int maximum;
        int unknown;

        // Reset with the clock running
        n_int = 4'd11;
        frac = 16'd45875;
        frac_en = 1'b1;
        #1 rst_n = 1'b0;
        #1;
        check(p === 3'd4, "p at N = 12 during reset");
        repeat (4) @(posedge clk);
        check(p === 3'd4, "p held through clock edges in reset");
        #1 rst_n = 1'b1;
        unknown = 0;
        repeat (100) begin
            @(negedge clk);
            if ($isunknown(p)) unknown++;
        end
        check(unknown == 0, "no unknown p after reset");

        // Fractions over one period each
        run_fraction(4'd11, 16'd45875);
        run_fraction(4'd12, 16'd19661);
        run_fraction(4'd12, 16'd0);
        run_fraction(4'd10, 16'd1);
        run_fraction(4'd12, 16'd32768);
        run_fraction(4'd13, 16'd65535);

        // Swing at the two margin points
        restart(4'd11, 16'd45875, 1'b1);
        minimum = 99;
        maximum = 0;
        repeat (PERIOD) begin
            @(negedge clk);
            minimum = (8 + p < minimum) ? 8 + p : minimum;
            maximum = (8 + p > maximum) ? 8 + p : maximum;
        end
        check(minimum == 10 && maximum == 13, $sformatf("11.7 swings over 10 to 13 (got %0d to %0d)", minimum, maximum));
        restart(4'd12, 16'd19661, 1'b1);
        minimum = 99;
        maximum = 0;
        repeat (PERIOD) begin
            @(negedge clk);
            minimum = (8 + p < minimum) ? 8 + p : minimum;
            maximum = (8 + p > maximum) ? 8 + p : maximum;
        end
        check(minimum == 11 && maximum == 14, $sformatf("12.3 swings over 11 to 14 (got %0d to %0d)", minimum, maximum));

        // Integer mode for every n_int
        for (int n = 0; n < 16; n++) begin
            int expected;
            int wrong;
            restart(4'(n), 16'd45875, 1'b0);
            expected = n < 8 ? 8 : n;
            wrong = 0;
            repeat (200) begin
                @(negedge clk);
                if (8 + p !== expected) wrong++;
            end
            check(wrong == 0, $sformatf("frac_en low gives N = %0d at n_int = %0d", expected, n));
        end

        // Drop frac_en in the middle of a sequence
        restart(4'd12, 16'd19661, 1'b1);
        repeat (1001) @(negedge clk);
        frac_en = 1'b0;
        @(posedge clk);
        #1;
        check(8 + p == 12 && dut.residue1 == 0 && dut.residue2 == 0,
              "frac_en low clears the accumulators on the next edge");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "mash11 testbench failed");
        $finish(0);
    end

endmodule
