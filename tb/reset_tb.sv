// Reset test of the control logic
`timescale 1ns / 1ps

module reset_tb;

    localparam int RUN_CYCLES = 4000;

    logic        refclk = 1'b0;
    logic        fb = 1'b0;
    logic        ck = 1'b0;
    logic        rst_n = 1'b1;
    logic        late = 1'b0;
    logic [3:0]  calq = '0;
    logic [3:0]  reg_addr = 4'd5;
    logic [15:0] reg_wdata = 16'h0001;
    logic        reg_we = 1'b0;

    logic [15:0] reg_rdata;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic        force_on;
    logic [2:0]  tap;
    logic [2:0]  p;
    logic        win, bias_en, cal_en, cal_clr, lock, cal_err;

    int unknown_samples = 0;
    int samples = 0;

    pll_ctrl dut (
        .refclk(refclk), .fb(fb), .rst_n(rst_n), .late(late), .calq(calq),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .band(band), .trim(trim), .force_on(force_on), .tap(tap), .p(p), .win(win),
        .bias_en(bias_en), .cal_en(cal_en), .cal_clr(cal_clr), .lock(lock), .cal_err(cal_err)
    );

    // Reference, MMD output and CK at unrelated phases
    always #5 refclk = ~refclk;
    always #5.013 fb = ~fb;
    always #0.4167 ck = ~ck;

    // Behave as calcnt does
    always @(posedge ck or posedge cal_clr) begin
        if (cal_clr) calq <= '0;
        else if (cal_en) calq <= calq + 4'd1;
    end

    // Vary late and the bus every cycle
    always @(negedge refclk) begin
        late <= $urandom_range(0, 7) == 0;
        reg_addr <= 4'($urandom_range(0, 7));
    end

    logic [37:0] outputs;

    assign outputs = {reg_rdata, band, trim, force_on, tap, p, win, bias_en, cal_en, cal_clr, lock, cal_err};

    task automatic sample_outputs(input string phase);
        samples++;
        if ($isunknown(outputs)) begin
            unknown_samples++;
            if (unknown_samples <= 10)
                $display("unknown output %s at %.1f ns: rdata %h band %h trim %h force %b tap %h p %h win %b bias %b en %b clr %b lock %b err %b",
                         phase, $realtime, reg_rdata, band, trim, force_on, tap, p, win, bias_en,
                         cal_en, cal_clr, lock, cal_err);
        end
    endtask

    task automatic hold_reset(input string phase);
        rst_n = 1'b0;
        #1;
        sample_outputs({phase, ", reset asserted"});
        repeat (10) begin
            @(negedge refclk);
            sample_outputs({phase, ", in reset"});
        end
        rst_n = 1'b1;
        for (int i = 0; i < RUN_CYCLES; i++) begin
            @(negedge refclk);
            sample_outputs({phase, ", after reset"});
        end
        $display("%s: %0d samples, %0d unknown so far, state %0d, band %0d", phase, samples,
                 unknown_samples, dut.state, band);
    endtask

    initial begin
        $display("reset test of pll_ctrl");

        // Power-up reset, then a second one in the middle of the band search
        hold_reset("power-up");
        @(negedge refclk);
        hold_reset("reset during calibration");

        // Reset while a fraction is set and the register bus is writing
        @(negedge refclk);
        reg_we = 1'b1;
        reg_addr = 4'd2;
        reg_wdata = 16'd45875;
        @(negedge refclk);
        reg_addr = 4'd0;
        reg_wdata = 16'h0025;
        @(negedge refclk);
        hold_reset("reset while writing");
        reg_we = 1'b0;

        $display("reset_x = %0d", unknown_samples);
        if (unknown_samples != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
