// Calibration count extension
`timescale 1ns / 1ps

module count_ext (
    input  logic        msb,
    input  logic        clear,
    output logic [11:0] extension
);

    logic clear_n;

    assign clear_n = ~clear;

    // Count falling edges of the prescaler MSB, 16 fbclk edges each. The clear comes from
    // refclk and is released a full refclk cycle before the window opens, while msb is still,
    // so this domain needs no reset synchronizer.
    always_ff @(negedge msb or negedge clear_n) begin
        if (!clear_n) extension <= '0;
        else extension <= extension + 12'd1;
    end

endmodule
