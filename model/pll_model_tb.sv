// Loop model testbench
`timescale 1ns/1fs

module pll_model_tb;

    logic        ref_in = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    wire         ck, ck90, lock, cal_err;
    wire  [15:0] reg_rdata;

    pll_model dut (
        .ref_in(ref_in), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .ck(ck), .ck90(ck90), .lock(lock), .cal_err(cal_err),
        .reg_rdata(reg_rdata)
    );

    // Reference at 100 MHz
    always #5 ref_in = ~ref_in;

    int  cycles, nint, frac, frac_en, step_frac, step_nint, csv, cycle;
    real step_after_lock_us;
    bit  stepped, locked_once;

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge dut.refclk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge dut.refclk);
        reg_we = 1'b0;
        $display("tb: register %0d <= 0x%04h at %.3f us", address, data, $realtime / 1000.0);
    endtask

    // Log each reference cycle
    always @(posedge dut.refclk)
        if (csv != 0) begin
            $fdisplay(csv, "%.12e,%.6e,%.6f,%.3f,%0d", $realtime * 1.0e-9, dut.phase_err_s,
                      dut.vctrl, dut.f_ck_hz, lock === 1'b1);
            cycle++;
            if (cycle % 1000 == 0)
                $display("tb: %.1f us, vctrl %.4f V, phase error %.2f ps, lock %b", $realtime / 1000.0,
                         dut.vctrl, dut.phase_err_s * 1.0e12, lock);
        end

    always @(posedge lock) $display("tb: lock asserted at %.3f us", $realtime / 1000.0);
    always @(negedge lock) if (locked_once) $display("tb: lock released at %.3f us", $realtime / 1000.0);
    always @(posedge lock) locked_once = 1;
    always @(posedge cal_err) $display("tb: cal_err asserted at %.3f us", $realtime / 1000.0);

    initial begin
        string path;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 5000;
        if (!$value$plusargs("csv=%s", path)) path = "model.csv";
        if (!$value$plusargs("nint=%d", nint)) nint = 12;
        if (!$value$plusargs("frac=%d", frac)) frac = 0;
        if (!$value$plusargs("frac_en=%d", frac_en)) frac_en = 0;
        if (!$value$plusargs("step_after_lock_us=%f", step_after_lock_us)) step_after_lock_us = -1.0;
        if (!$value$plusargs("step_frac=%d", step_frac)) step_frac = frac;
        if (!$value$plusargs("step_nint=%d", step_nint)) step_nint = nint;
        csv = $fopen(path, "w");
        if (csv == 0) $fatal(1, "tb: cannot write %s", path);
        $fdisplay(csv, "t_s,phase_err_s,vctrl_v,f_ck_hz,lock");

        // Release reset, then set the divider and restart if it is not the default
        #100 rst_n = 1'b1;
        $display("tb: reset released at %.3f us", $realtime / 1000.0);
        $display("tb: sequencer start at %.3f us", $realtime / 1000.0);
        // The logic's reset synchronizer holds the registers for two more reference cycles
        if (nint != 12 || frac_en != 0) begin
            repeat (4) @(posedge dut.refclk);
            write_register(4'd1, nint);
            write_register(4'd2, frac);
            write_register(4'd0, 16'h0003 | (frac_en << 2));
            $display("tb: sequencer start at %.3f us", $realtime / 1000.0);
        end

        // Step the fraction once the loop has held lock for a while
        if (step_after_lock_us >= 0.0) begin
            wait (lock === 1'b1);
            #(step_after_lock_us * 1000.0);
            if (step_nint != nint) write_register(4'd1, step_nint);
            write_register(4'd2, step_frac);
            $display("tb: fraction step at %.3f us", $realtime / 1000.0);
        end
    end

    initial begin
        wait (cycles > 0);
        #(cycles * 10.0 + 100.0);
        $fclose(csv);
        $display("tb: done at %.3f us", $realtime / 1000.0);
        $finish;
    end

endmodule
