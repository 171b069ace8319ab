// Register block unit testbench
`timescale 1ns / 1ps

module regs_unit_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;

    logic        enable, start, band_ovr_en, trim_ovr_en, auto_recal;
    logic [3:0]  band_ovr;
    logic [4:0]  trim_ovr;
    logic        commit;
    logic [3:0]  n_int;
    logic [15:0] frac;
    logic        frac_en;

    logic        ref_lost = 1'b0;
    int commits = 0;
    int starts = 0;
    int passed = 0;
    int failed = 0;

    regs dut (
        .clk(clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .enable(enable), .start(start), .band_ovr_en(band_ovr_en), .trim_ovr_en(trim_ovr_en),
        .auto_recal(auto_recal), .band_ovr(band_ovr), .trim_ovr(trim_ovr),
        .commit(commit), .n_int(n_int), .frac(frac), .frac_en(frac_en),
        .band(4'd9), .trim(5'd21), .state(4'd6), .ref_lost(ref_lost),
        .cal_err(1'b1), .lock(1'b0), .kvco_difference(16'hff9c)
    );

    always #5 clk = ~clk;

    always @(posedge clk) begin
        if (commit) commits++;
        if (start) starts++;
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

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] data);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // Write and check the committed word and the number of commits
    task automatic apply(input string name, input logic [3:0] address, input logic [15:0] data,
                        input int new_commits, input logic [3:0] n, input logic [15:0] f, input logic mode);
        int commits_before;
        commits_before = commits;
        write(address, data);
        check(commits - commits_before == new_commits && n_int == n && frac == f && frac_en == mode,
              $sformatf("%s: %0d commit(s), N word %0d + %0d/65536, frac_en %0d",
                        name, commits - commits_before, n_int, frac, frac_en));
    endtask

    initial begin
        logic [15:0] value;
        $display("regs unit test");
        reg_we = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);

        // Reset values and read back
        $display("reset values");
        read(4'd0, value);
        check(value == 16'h0001, "CTRL resets to 0x0001");
        read(4'd1, value);
        check(value == 16'd12, "NINT resets to 12");
        read(4'd2, value);
        check(value == 16'd0, "FRAC resets to 0");
        check(n_int == 4'd12 && frac == 16'd0 && !frac_en, "committed word is N = 12 integer");
        read(4'd3, value);
        check(value == 16'd9, "BAND reads the chosen band");
        read(4'd4, value);
        check(value == 16'd21, "TRIM reads the chosen trim");
        read(4'd5, value);
        check(value == 16'h0062, $sformatf("STATUS reads 0x%04h", value));
        read(4'd6, value);
        check(value == 16'hff9c, "KVCO reads the difference");
        read(4'd7, value);
        check(value == 16'd0, "unused address reads 0");

        // Integer mode commits a NINT write at once
        $display("integer mode");
        apply("NINT 11, frac_en clear", 4'd1, 16'd11, 1, 4'd11, 16'd0, 1'b0);
        apply("FRAC 45875, frac_en clear", 4'd2, 16'd45875, 1, 4'd11, 16'd0, 1'b0);
        apply("CTRL sets frac_en", 4'd0, 16'h0005, 1, 4'd11, 16'd45875, 1'b1);
        apply("CTRL rewrite, frac_en unchanged", 4'd0, 16'h0025, 0, 4'd11, 16'd45875, 1'b1);
        check(auto_recal && enable, "auto_recal and enable set");

        // Leaving 11.7 for DDR4-2400: NINT is held until frac_en clears
        $display("from 11.7 back to 12");
        apply("NINT 12 while frac_en set", 4'd1, 16'd12, 0, 4'd11, 16'd45875, 1'b1);
        read(4'd1, value);
        check(value == 16'd12, "NINT reads the shadow");
        apply("CTRL clears frac_en", 4'd0, 16'h0021, 1, 4'd12, 16'd0, 1'b0);

        // Up to 12.3 and back the same way
        $display("from 12 to 12.3 and back");
        apply("CTRL sets frac_en at 12", 4'd0, 16'h0025, 1, 4'd12, 16'd45875, 1'b1);
        apply("FRAC 19661", 4'd2, 16'd19661, 1, 4'd12, 16'd19661, 1'b1);
        apply("NINT 12 again while frac_en set", 4'd1, 16'd12, 0, 4'd12, 16'd19661, 1'b1);
        apply("CTRL clears frac_en", 4'd0, 16'h0021, 1, 4'd12, 16'd0, 1'b0);

        // Fractional moves: NINT first, then FRAC carries both
        $display("12.0 to 11.94 in fractional mode");
        apply("FRAC 0", 4'd2, 16'd0, 1, 4'd12, 16'd0, 1'b0);
        apply("CTRL sets frac_en", 4'd0, 16'h0025, 1, 4'd12, 16'd0, 1'b1);
        apply("NINT 11", 4'd1, 16'd11, 0, 4'd12, 16'd0, 1'b1);
        apply("FRAC 61604", 4'd2, 16'd61604, 1, 4'd11, 16'd61604, 1'b1);

        // The other order commits the old NINT with the new FRAC
        $display("12.0 to 11.94, FRAC written first");
        apply("NINT 12", 4'd1, 16'd12, 0, 4'd11, 16'd61604, 1'b1);
        apply("FRAC 0", 4'd2, 16'd0, 1, 4'd12, 16'd0, 1'b1);
        apply("FRAC 61604 before NINT", 4'd2, 16'd61604, 1, 4'd12, 16'd61604, 1'b1);
        apply("NINT 11 after FRAC", 4'd1, 16'd11, 0, 4'd12, 16'd61604, 1'b1);

        // A start command commits whatever is held
        $display("start command");
        begin
            int starts_before;
            starts_before = starts;
            apply("start", 4'd0, 16'h0027, 1, 4'd11, 16'd61604, 1'b1);
            check(starts - starts_before == 1, "one start pulse");
            read(4'd0, value);
            check(value == 16'h0025, "start reads back 0");
        end

        // Overrides and sticky reference loss
        $display("overrides and status");
        write(4'd3, 16'hfff5);
        write(4'd4, 16'hffea);
        check(band_ovr == 4'd5 && trim_ovr == 5'd10, "override codes keep their own bits");
        write(4'd0, 16'h001d);
        check(band_ovr_en && trim_ovr_en && !auto_recal, "override enables");
        @(negedge clk);
        ref_lost = 1'b1;
        @(negedge clk);
        ref_lost = 1'b0;
        repeat (3) @(negedge clk);
        read(4'd5, value);
        check(value[2], "ref_lost stays set after the reference returns");
        write(4'd5, 16'h0000);
        read(4'd5, value);
        check(value[2], "writing 0 leaves ref_lost set");
        write(4'd5, 16'h0004);
        read(4'd5, value);
        check(!value[2], "writing 1 clears ref_lost");

        $display("regs: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "regs unit test failed");
        $finish;
    end

endmodule
