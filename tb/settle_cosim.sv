// MASH 1-1 on the fitted feedback divider
`timescale 1ns / 1ps

module settle_cosim (
    input  logic       clk,
    input  logic       rst_in,
    input  logic       step,
    output logic [2:0] p
);

    logic frac_en;

    // Take the step at a feedback edge, as a FRAC write commits it
    always_ff @(posedge clk or negedge rst_in)
        if (!rst_in) frac_en <= 1'b0;
        else frac_en <= step;

    // 12 + 3932/65536 once stepped
    mash11 modulator (
        .clk(clk),
        .rst_n(rst_in),
        .n_int(4'd12),
        .frac(16'd3932),
        .frac_en(frac_en),
        .p(p)
    );

endmodule
