// MASH 1-1 modulator testbench
`timescale 1ns / 1ps

// Golden copy of the unpipelined modulator
module mash11_golden (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic        frac_en,
    output logic [2:0]  p
);

    logic [15:0] residue1, residue2;
    logic        carry2_last;
    logic [16:0] sum1, sum2;
    logic signed [2:0] step;
    logic signed [5:0] ratio;
    logic [3:0]  ratio_clamped;

    assign sum1  = {1'b0, residue1} + {1'b0, frac};
    assign sum2  = {1'b0, residue2} + {1'b0, sum1[15:0]};
    assign step  = frac_en ? $signed({2'b00, sum1[16]}) + $signed({2'b00, sum2[16]})
                             - $signed({2'b00, carry2_last}) : 3'sd0;
    assign ratio = $signed({2'b00, n_int}) + step;
    assign ratio_clamped = (ratio < 6'sd8) ? 4'd8 : (ratio > 6'sd15) ? 4'd15 : ratio[3:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue1    <= '0;
            residue2    <= '0;
            carry2_last <= 1'b0;
            p           <= 3'd4;
        end else begin
            residue1    <= frac_en ? sum1[15:0] : '0;
            residue2    <= frac_en ? sum2[15:0] : '0;
            carry2_last <= frac_en & sum2[16];
            p           <= ratio_clamped[2:0];
        end
    end

endmodule

module mash11_tb;

    localparam int PERIOD = 65536;

    // fb cycles from the word to p, against the golden copy
    localparam int LATENCY = 3;

    // Cosimulation window on the MMD bench, counted from reset release
    localparam int WINDOW_START = 8;
    localparam int WINDOW_LENGTH = 200;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  n_int = 4'd12;
    logic [15:0] frac = 16'd0;
    logic        frac_en = 1'b0;
    logic [2:0]  p;
    logic [2:0]  golden_p;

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

    mash11_golden golden (
        .clk(clk),
        .rst_n(rst_n),
        .n_int(n_int),
        .frac(frac),
        .frac_en(frac_en),
        .p(golden_p)
    );

    always #5 clk = ~clk;

    // Keep the golden sequence, newest first
    logic [2:0] golden_history [0:LATENCY];
    int         cycles_since_reset = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles_since_reset <= 0;
            for (int k = 0; k <= LATENCY; k++) golden_history[k] <= 3'd4;
        end else begin
            cycles_since_reset <= cycles_since_reset + 1;
        end
    end

    always @(negedge clk) begin
        for (int k = LATENCY; k > 0; k--) golden_history[k] = golden_history[k - 1];
        golden_history[0] = golden_p;
    end

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("pass: %s", what);
        end else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // Reset between cases, and skip the pipeline so the next negative edge samples N of the first cycle
    task automatic restart(input logic [3:0] n, input logic [15:0] f, input logic enable);
        @(negedge clk);
        rst_n = 1'b0;
        n_int = n;
        frac = f;
        frac_en = enable;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (LATENCY) @(negedge clk);
    endtask

    // Compare p with the golden sequence LATENCY cycles earlier, and with N = 12 while the pipeline fills
    task automatic compare_golden(input int cycles, inout int wrong);
        repeat (cycles) begin
            @(negedge clk);
            #1;
            if (cycles_since_reset < LATENCY ? p !== 3'd4 : p !== golden_history[LATENCY]) begin
                if (wrong < 5)
                    $display("p %0d, golden %0d cycles earlier %0d, at cycle %0d after reset",
                             p, LATENCY, golden_history[LATENCY], cycles_since_reset);
                wrong++;
            end
        end
    endtask

    // Run from reset against the golden copy
    task automatic golden_run(input logic [3:0] n, input logic [15:0] f, input logic enable,
                              input int cycles, input string what);
        int wrong = 0;
        @(negedge clk);
        rst_n = 1'b0;
        n_int = n;
        frac = f;
        frac_en = enable;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        compare_golden(cycles, wrong);
        check(wrong == 0, $sformatf("%s equals the golden sequence %0d cycles late (%0d wrong)",
                                    what, LATENCY, wrong));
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
        repeat (LATENCY + 1) @(posedge clk);
        #1;
        check(8 + p == 12 && dut.residue1_low == 0 && dut.residue1_high == 0
              && dut.residue2_low == 0 && dut.residue2_high == 0,
              "frac_en low clears the accumulators and gives N = 12 after the pipeline");

        // Sequence equality with the golden copy
        golden_run(4'd11, 16'd45875, 1'b1, PERIOD + 16, "11.7");
        golden_run(4'd12, 16'd0, 1'b1, 4096, "12.0 with frac_en");
        golden_run(4'd12, 16'd0, 1'b0, 4096, "12.0 in integer mode");
        golden_run(4'd12, 16'd19661, 1'b1, PERIOD + 16, "12.3");
        golden_run(4'd13, 16'd65535, 1'b1, 4096, "13 + 65535/65536");
        golden_run(4'd7, 16'd1, 1'b1, 4096, "7 + 1/65536, clamped");

        // Change the word on every phase of the pipeline, as word_sync does on an fb edge
        begin
            int wrong;
            wrong = 0;
            golden_run(4'd11, 16'd45875, 1'b1, 997, "11.7 before the changes");
            for (int change = 0; change < 24; change++) begin
                case (change % 6)
                    0: begin n_int = 4'd12; frac = 16'd19661; frac_en = 1'b1; end
                    1: begin n_int = 4'd11; frac = 16'd45875; frac_en = 1'b1; end
                    2: begin n_int = 4'd12; frac = 16'd0;     frac_en = 1'b0; end
                    3: begin n_int = 4'd12; frac = 16'd19661; frac_en = 1'b1; end
                    4: begin n_int = 4'd15; frac = 16'd40000; frac_en = 1'b1; end
                    default: begin n_int = 4'd8; frac = 16'd3932; frac_en = 1'b1; end
                endcase
                compare_golden(1 + (change * 7) % 13, wrong);
                compare_golden(1000, wrong);
            end
            check(wrong == 0, $sformatf("word changes give the golden sequence %0d cycles late (%0d wrong)",
                                        LATENCY, wrong));
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "mash11 testbench failed");
        $finish(0);
    end

endmodule
