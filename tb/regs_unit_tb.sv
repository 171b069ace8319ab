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
    localparam int QUIET_CYCLES = 32;

    int starts = 0;
    int cycle = 0;
    int last_write_cycle = 0;
    int last_commit_cycle = 0;
    logic [20:0] committed_words[$];
    string pair_orders[2] = '{"NF", "FN"};
    string leave_orders[2] = '{"NC", "CN"};
    string triple_orders[6] = '{"NFC", "NCF", "FNC", "FCN", "CNF", "CFN"};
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

    always @(posedge clk) if (start) starts++;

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

    // Stamp each write and commit at the edge that samples it
    // A commit is seen one edge after it is taken, so a start command shows 1 and a quiet commit 33.
    always @(posedge clk) begin
        cycle++;
        if (reg_we) last_write_cycle = cycle;
        if (commit) begin
            last_commit_cycle = cycle;
            committed_words.push_back({n_int, frac, frac_en});
        end
    end

    // Write with a chosen spacing in refclk cycles to the next write
    task automatic write_spaced(input logic [3:0] address, input logic [15:0] data, input int spacing);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;
        repeat (spacing - 2) @(negedge clk);
    endtask

    // Let an armed commit go through
    task automatic wait_quiet;
        repeat (QUIET_CYCLES + 8) @(negedge clk);
    endtask

    // Check the commits since the last check against the word expected at the end
    task automatic expect_word(input string name, input int new_commits,
                               input logic [3:0] n, input logic [15:0] f, input logic mode);
        int odd_words;
        wait_quiet();
        odd_words = 0;
        foreach (committed_words[i]) if (committed_words[i] != {n, f, mode}) odd_words++;
        check(committed_words.size() == new_commits && odd_words == 0
              && n_int == n && frac == f && frac_en == mode,
              $sformatf("%s: %0d commit(s), %0d other word(s), N word %0d + %0d/65536, frac_en %0d",
                        name, committed_words.size(), odd_words, n_int, frac, frac_en));
        committed_words.delete();
    endtask

    // Put the block at a known committed word
    task automatic set_word(input logic [3:0] n, input logic [15:0] f, input logic mode);
        write(4'd1, 16'(n));
        write(4'd2, f);
        write(4'd0, mode ? 16'h0005 : 16'h0001);
        wait_quiet();
        check(n_int == n && frac == (mode ? f : 16'd0) && frac_en == mode,
              $sformatf("start at N word %0d + %0d/65536, frac_en %0d", n_int, frac, frac_en));
        committed_words.delete();
    endtask

    // Write NINT (N), FRAC (F) and CTRL (C) back to back in the order given
    task automatic write_order(input string order, input logic [3:0] n, input logic [15:0] f,
                               input logic [15:0] control);
        for (int i = 0; i < order.len(); i++) begin
            case (order[i])
                "N": write(4'd1, 16'(n));
                "F": write(4'd2, f);
                "C": write(4'd0, control);
                default: $fatal(1, "unknown register letter in %s", order);
            endcase
        end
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

        // One NINT write in integer mode commits on its own after the quiet count
        $display("single writes");
        committed_words.delete();
        write(4'd1, 16'd11);
        begin
            int written;
            written = last_write_cycle;
            expect_word("NINT 11, frac_en clear", 1, 4'd11, 16'd0, 1'b0);
            check(last_commit_cycle - written == QUIET_CYCLES + 1,
                  $sformatf("commit %0d cycles after the write", last_commit_cycle - written));
        end
        write(4'd2, 16'd45875);
        expect_word("FRAC 45875, frac_en clear", 1, 4'd11, 16'd0, 1'b0);
        write(4'd0, 16'h0005);
        expect_word("CTRL sets frac_en", 1, 4'd11, 16'd45875, 1'b1);
        write(4'd0, 16'h0025);
        expect_word("CTRL rewrite, frac_en unchanged", 0, 4'd11, 16'd45875, 1'b1);
        check(auto_recal && enable, "auto_recal and enable set");
        write(4'd1, 16'd12);
        expect_word("NINT 12 alone while frac_en set", 0, 4'd11, 16'd45875, 1'b1);
        read(4'd1, value);
        check(value == 16'd12, "NINT reads the shadow");

        // Any later word write restarts the quiet count
        $display("quiet count");
        set_word(4'd12, 16'd0, 1'b0);
        write_spaced(4'd1, 16'd11, 20);
        write_spaced(4'd0, 16'h0001, 2);
        begin
            int written;
            written = last_write_cycle;
            expect_word("NINT 11, then CTRL 20 cycles later", 1, 4'd11, 16'd0, 1'b0);
            check(last_commit_cycle - written == QUIET_CYCLES + 1,
                  $sformatf("commit %0d cycles after the CTRL write", last_commit_cycle - written));
        end
        write_spaced(4'd1, 16'd12, 20);
        write_spaced(4'd3, 16'd4, 2);
        begin
            int written;
            written = last_write_cycle;
            expect_word("NINT 12, then BAND 20 cycles later", 1, 4'd12, 16'd0, 1'b0);
            check(last_commit_cycle - written == QUIET_CYCLES + 1 - 20,
                  $sformatf("BAND write leaves the count running, commit %0d cycles after it",
                            last_commit_cycle - written));
        end

        // Move 12.0 to 11.94 in fractional mode, both orders
        $display("12.0 to 11.94 in fractional mode");
        foreach (pair_orders[k]) begin
            set_word(4'd12, 16'd0, 1'b1);
            write_order(pair_orders[k], 4'd11, 16'd61604, 16'h0005);
            expect_word({"NINT and FRAC as ", pair_orders[k]}, 1, 4'd11, 16'd61604, 1'b1);
        end

        // Move 12.0 to 11.94 from integer mode, every order
        $display("12.0 integer to 11.94 fractional");
        foreach (triple_orders[k]) begin
            set_word(4'd12, 16'd0, 1'b0);
            write_order(triple_orders[k], 4'd11, 16'd61604, 16'h0005);
            expect_word({"NINT, FRAC and CTRL as ", triple_orders[k]}, 1, 4'd11, 16'd61604, 1'b1);
        end

        // Leave fractional mode from 11.7 and 12.3 for 12, every order
        $display("from 11.7 and 12.3 back to 12");
        foreach (triple_orders[k]) begin
            set_word(4'd11, 16'd45875, 1'b1);
            write_order(triple_orders[k], 4'd12, 16'd0, 16'h0001);
            expect_word({"11.7 to 12 as ", triple_orders[k]}, 1, 4'd12, 16'd0, 1'b0);
            set_word(4'd12, 16'd19661, 1'b1);
            write_order(triple_orders[k], 4'd12, 16'd0, 16'h0001);
            expect_word({"12.3 to 12 as ", triple_orders[k]}, 1, 4'd12, 16'd0, 1'b0);
        end
        foreach (leave_orders[k]) begin
            set_word(4'd11, 16'd45875, 1'b1);
            write_order(leave_orders[k], 4'd12, 16'd0, 16'h0001);
            expect_word({"11.7 to 12 as ", leave_orders[k]}, 1, 4'd12, 16'd0, 1'b0);
            set_word(4'd12, 16'd19661, 1'b1);
            write_order(leave_orders[k], 4'd12, 16'd0, 16'h0001);
            expect_word({"12.3 to 12 as ", leave_orders[k]}, 1, 4'd12, 16'd0, 1'b0);
        end

        // Writes farther apart than the quiet count commit one by one
        $display("slow writes");
        set_word(4'd12, 16'd0, 1'b0);
        write_spaced(4'd1, 16'd11, QUIET_CYCLES + 1);
        write_spaced(4'd1, 16'd12, 2);
        wait_quiet();
        check(committed_words.size() == 2 && committed_words[0] == {4'd11, 16'd0, 1'b0}
              && committed_words[1] == {4'd12, 16'd0, 1'b0},
              $sformatf("NINT 11 and 12, %0d cycles apart: %0d commit(s), 11 then 12",
                        QUIET_CYCLES + 1, committed_words.size()));
        committed_words.delete();
        write_spaced(4'd1, 16'd11, QUIET_CYCLES);
        write_spaced(4'd1, 16'd12, 2);
        expect_word($sformatf("NINT 11 and 12, %0d cycles apart", QUIET_CYCLES), 1, 4'd12, 16'd0, 1'b0);
        set_word(4'd12, 16'd0, 1'b1);
        write_spaced(4'd2, 16'd61604, QUIET_CYCLES + 1);
        write_spaced(4'd2, 16'd3932, 2);
        wait_quiet();
        check(committed_words.size() == 2 && committed_words[0] == {4'd12, 16'd61604, 1'b1}
              && committed_words[1] == {4'd12, 16'd3932, 1'b1},
              $sformatf("FRAC 61604 and 3932, %0d cycles apart: %0d commit(s), in order",
                        QUIET_CYCLES + 1, committed_words.size()));
        committed_words.delete();

        // A start command commits at once, with anything armed before it
        $display("start command");
        begin
            int starts_before;
            set_word(4'd12, 16'd0, 1'b0);
            starts_before = starts;
            write(4'd1, 16'd11);
            write(4'd2, 16'd61604);
            write(4'd0, 16'h0027);
            check(committed_words.size() == 1 && last_commit_cycle == last_write_cycle + 1
                  && n_int == 4'd11 && frac == 16'd61604 && frac_en,
                  $sformatf("start: %0d commit(s) on the cycle after the write, N word %0d + %0d/65536",
                            committed_words.size(), n_int, frac));
            expect_word("nothing left armed after start", 1, 4'd11, 16'd61604, 1'b1);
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
