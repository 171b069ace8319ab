// Ratios of the settling run's modulator after the step
`timescale 1ns / 1ps

module settle_ratios;

    logic       clk = 1'b0;
    logic       rst_in = 1'b1;
    logic       step = 1'b0;
    logic [2:0] p;
    int         cycles;

    settle_cosim modulator (.clk(clk), .rst_in(rst_in), .step(step), .p(p));

    // Print p after every feedback edge from the one that takes the step
    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "settle_ratios: +cycles is missing");
        #1 rst_in = 1'b0;
        #1 rst_in = 1'b1;
        #3 step = 1'b1;
        repeat (cycles) begin
            #5 clk = 1'b1;
            #1 $display("p %0d", p);
            #4 clk = 1'b0;
        end
        $finish;
    end

endmodule
