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

    // The division starts two cycles after start, once the numerator has passed two register
    // stages, with TRIM_GAIN * N split as (TRIM_GAIN - 4) * N + 4 * N
    logic        start_1, start_2;
    logic [27:0] product_1;
    logic [31:0] rest_1;
    logic [31:0] numerator_2;
    logic [15:0] difference_1, difference_2;

    // The product and the numerator fit their registers while TRIM_GAIN stays below 256
    assign numerator = 39'(numerator_2);
    assign divisor   = {7'd0, difference_2, 16'd0};

    // Numerator pipeline
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_1      <= 1'b0;
            start_2      <= 1'b0;
            product_1    <= '0;
            rest_1       <= '0;
            numerator_2  <= '0;
            difference_1 <= '0;
            difference_2 <= '0;
        end else begin
            start_1      <= start;
            start_2      <= start_1;
            // Round to nearest by adding half the divisor
            product_1    <= 28'(TRIM_GAIN - 4) * 28'(n_eff);
            rest_1       <= (32'(n_eff) << 2) + (32'(difference) << 15);
            difference_1 <= difference;
            numerator_2  <= 32'(product_1) + rest_1;
            difference_2 <= difference_1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dividing        <= 1'b0;
            finishing       <= 1'b0;
            bit_index       <= '0;
            shifted_divisor <= '0;
            remainder       <= '0;
            quotient        <= '0;
            overflow        <= 1'b0;
            trim            <= 5'd16;
            done            <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start_2) begin
                dividing        <= 1'b1;
                finishing       <= 1'b0;
                bit_index       <= 3'(QUOTIENT_BITS - 1);
                shifted_divisor <= divisor << (QUOTIENT_BITS - 1);
                remainder       <= numerator;
                quotient        <= '0;
                overflow        <= numerator >= (divisor << QUOTIENT_BITS);
            end else if (clear) begin
                dividing  <= 1'b0;
                finishing <= 1'b0;
            end else if (dividing) begin
                // Find one quotient bit a cycle, shifting the divisor down one bit each time
                if (remainder >= shifted_divisor) begin
                    remainder           <= remainder - shifted_divisor;
                    quotient[bit_index] <= 1'b1;
                end
                if (bit_index == 3'd0) begin
                    dividing  <= 1'b0;
                    finishing <= 1'b1;
                end else begin
                    bit_index       <= bit_index - 3'd1;
                    shifted_divisor <= shifted_divisor >> 1;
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
