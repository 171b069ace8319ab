// Pump current trim
`timescale 1ns / 1ps

module trim_calc #(
    // The trim sets the crossover Icp * Rz * Kvco / (2 * pi * 2N) to 2 MHz. With
    // Icp = Iu * (16 + trim) and Kvco = 2 * difference / (0.45 V * 10.24 us), that gives
    // 16 + trim = TRIM_GAIN * N / difference, TRIM_GAIN = 2 * pi * 2 MHz * 0.45 V * 10.24 us / (Iu * Rz).
    // Iu = 10.3 uA (one pump leg) and Rz = 23 kOhm (filter zero resistor) give 244.4.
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
