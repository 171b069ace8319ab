// Pump trim unit testbench
`timescale 1ns / 1ps

// Golden copy of the trim that takes its numerator in the start cycle
module trim_calc_golden #(
    parameter int unsigned TRIM_GAIN = 244
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic [19:0] n_eff,
    input  logic [15:0] difference,
    output logic [4:0]  trim,
    output logic        done
);

    localparam int QUOTIENT_BITS = 7;

    logic        dividing, finishing;
    logic [2:0]  bit_index;
    logic [38:0] remainder;
    logic [38:0] divisor;
    logic [38:0] shifted_divisor;
    logic [38:0] numerator;
    logic [QUOTIENT_BITS-1:0] quotient;
    logic        overflow;

    // Round to nearest by adding half the divisor
    assign numerator       = 39'(TRIM_GAIN) * 39'(n_eff) + ({23'd0, difference} << 15);
    assign divisor         = {7'd0, difference, 16'd0};
    assign shifted_divisor = divisor << bit_index;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dividing  <= 1'b0;
            finishing <= 1'b0;
            bit_index <= '0;
            remainder <= '0;
            quotient  <= '0;
            overflow  <= 1'b0;
            trim      <= 5'd16;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                dividing  <= 1'b1;
                finishing <= 1'b0;
                bit_index <= 3'(QUOTIENT_BITS - 1);
                remainder <= numerator;
                quotient  <= '0;
                overflow  <= numerator >= (divisor << QUOTIENT_BITS);
            end else if (clear) begin
                dividing  <= 1'b0;
                finishing <= 1'b0;
            end else if (dividing) begin
                // Find one quotient bit a cycle
                if (remainder >= shifted_divisor) begin
                    remainder           <= remainder - shifted_divisor;
                    quotient[bit_index] <= 1'b1;
                end
                if (bit_index == 3'd0) begin
                    dividing  <= 1'b0;
                    finishing <= 1'b1;
                end else begin
                    bit_index <= bit_index - 3'd1;
                end
            end else if (finishing) begin
                // Clamp 16 + trim to the pump's 16 to 47 units
                if (overflow || quotient > 7'd47) trim <= 5'd31;
                else if (quotient < 7'd16) trim <= 5'd0;
                else trim <= 5'(quotient - 7'd16);
                finishing <= 1'b0;
                done      <= 1'b1;
            end
        end
    end

endmodule

module trim_calc_unit_tb;

    // Cycles by which the division starts later than in the golden copy
    localparam int LATENCY = 2;
    localparam int TRIALS = 20000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        start = 1'b0;
    logic [19:0] n_eff = '0;
    logic [15:0] difference = '0;
    logic [4:0]  trim, golden_trim;
    logic        done, golden_done;

    int passed = 0;
    int failed = 0;
    int clamped_low = 0;
    int clamped_high = 0;

    trim_calc dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .start(start), .n_eff(n_eff),
        .difference(difference), .trim(trim), .done(done)
    );

    trim_calc_golden golden (
        .clk(clk), .rst_n(rst_n), .clear(clear), .start(start), .n_eff(n_eff),
        .difference(difference), .trim(golden_trim), .done(golden_done)
    );

    always #5 clk = ~clk;

    // The rule itself in real numbers, which a division bug shared by both copies cannot pass
    function automatic logic [4:0] rounded_trim(input logic [19:0] n_word, input logic [15:0] divisor_word);
        real units;
        if (divisor_word == 16'd0) return 5'd31;
        units = $floor(real'(dut.TRIM_GAIN) * real'(n_word) / 65536.0 / real'(divisor_word) + 0.5);
        if (units > 47.0) return 5'd31;
        if (units < 16.0) return 5'd0;
        return 5'($rtoi(units) - 16);
    endfunction

    task automatic check_that(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 10) $display("FAIL: %s", what);
        end
    endtask

    // Start one division, then check its timing, the golden copy and the rule
    task automatic run_pair(input logic [19:0] n_word, input logic [15:0] divisor_word);
        int golden_cycles;
        int cycles;
        n_eff = n_word;
        difference = divisor_word;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // Move N away at once, so that only the registered numerator gives the answer
        n_eff = ~n_eff;
        golden_cycles = -1;
        cycles = -1;
        for (int k = 1; k <= 20; k++) begin
            @(negedge clk);
            if (golden_done) golden_cycles = k;
            if (done) cycles = k;
        end
        check_that(golden_cycles > 0 && cycles - golden_cycles == LATENCY,
                   $sformatf("done %0d cycles after the golden copy", cycles - golden_cycles));
        check_that(trim === golden_trim,
                   $sformatf("trim %0d against %0d at N %0d, difference %0d", trim, golden_trim,
                             n_word, divisor_word));
        check_that(trim === rounded_trim(n_word, divisor_word),
                   $sformatf("trim %0d against the rule's %0d at N %0d, difference %0d", trim,
                             rounded_trim(n_word, divisor_word), n_word, divisor_word));
        if (golden_trim == 5'd0) clamped_low++;
        if (golden_trim == 5'd31) clamped_high++;
    endtask

    initial begin
        $display("trim_calc: %0d trials against the golden copy and the rounded rule", TRIALS);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Draw operand pairs near lock most of the time
        for (int trial = 0; trial < TRIALS; trial++) begin
            run_pair($urandom_range(3) == 0 ? 20'($urandom) : 20'((11 << 16) + $urandom_range(5 << 16)),
                     $urandom_range(3) == 0 ? 16'($urandom) : 16'(20 + $urandom_range(300)));
        end

        // Run exact ties, where a rounding or compare slip shows at once. With TRIM_GAIN = 4 * 61 and
        // the difference 61 * t, N = t * odd / 8 gives 16 + trim = odd / 2 exactly.
        if (dut.TRIM_GAIN == 244) begin
            int ties;
            ties = 0;
            for (int t = 1; t <= 3; t++) begin
                for (int odd = 29; odd <= 97; odd += 2) begin
                    if (t * odd * 8192 < (1 << 20)) begin
                        run_pair(20'(t * odd * 8192), 16'(61 * t));
                        ties++;
                    end
                end
            end
            $display("trim_calc: %0d exact ties", ties);
        end else begin
            check_that(1'b0, "the exact ties are written for TRIM_GAIN = 244");
        end

        $display("trim_calc: %0d trims clamped to 0, %0d to 31", clamped_low, clamped_high);
        check_that(clamped_low > 100 && clamped_high > 100, "both clamps were taken");
        $display("trim_calc: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "trim_calc testbench failed");
        $finish(0);
    end

endmodule
