// MASH 1-1 modulator
`timescale 1ns / 1ps

module mash11 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic        frac_en,
    output logic [2:0]  p
);

    // Each accumulator adds its low byte one fb cycle and its high byte the next, and the second
    // accumulator runs one cycle behind the first, so p follows the word three fb cycles late.
    // The word travels down the pipeline with its sample. N is clamped for each step a cycle
    // before the carries pick one.
    logic [7:0]  residue1_low, residue1_high, residue2_low, residue2_high;
    logic        carry1_low, carry2_low;
    logic [8:0]  sum1_low, sum1_high, sum2_low, sum2_high;

    logic [7:0]  frac_high_1;
    logic [3:0]  n_int_1;
    logic        frac_en_1, frac_en_2;
    logic        carry1_2;
    logic        carry2_3;
    logic [2:0]  p_step_2 [0:3];
    logic [2:0]  p_without_carry, p_with_carry;
    logic [1:0]  level;

    // First accumulator, low byte then high byte
    assign sum1_low  = {1'b0, residue1_low} + {1'b0, frac[7:0]};
    assign sum1_high = {1'b0, residue1_high} + {1'b0, frac_high_1} + {8'd0, carry1_low};

    // Second accumulator on the first one's residue, a cycle later
    assign sum2_low  = {1'b0, residue2_low} + {1'b0, residue1_low};
    assign sum2_high = {1'b0, residue2_high} + {1'b0, residue1_high} + {8'd0, carry2_low};

    // Clamp N - 1 + k to the divider range
    function automatic logic [2:0] clamped(input logic [3:0] n, input logic [1:0] k);
        logic [4:0] above;
        above = {1'b0, n} + {3'd0, k};
        return above < 5'd9 ? 3'd0 : above > 5'd16 ? 3'd7 : 3'(above - 5'd1);
    endfunction

    // Step of the first carry against the last second carry, which carry2_3 still holds
    assign level = !frac_en_2 ? 2'd1 : carry1_2 ? (carry2_3 ? 2'd1 : 2'd2) : (carry2_3 ? 2'd0 : 2'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue1_low  <= '0;
            residue1_high <= '0;
            residue2_low  <= '0;
            residue2_high <= '0;
            carry1_low    <= 1'b0;
            carry2_low    <= 1'b0;
            frac_high_1   <= '0;
            // Start the word pipeline at N = 12 in integer mode, so that p stays at its reset
            // value until the first sample comes out.
            n_int_1       <= 4'd12;
            frac_en_1     <= 1'b0;
            frac_en_2     <= 1'b0;
            carry1_2      <= 1'b0;
            carry2_3      <= 1'b0;
            p_step_2[0]     <= 3'd3;
            p_step_2[1]     <= 3'd4;
            p_step_2[2]     <= 3'd5;
            p_step_2[3]     <= 3'd6;
            p_without_carry <= 3'd4;
            p_with_carry    <= 3'd4;
            // The reset value must be a constant, so p holds N = 12 (integer mode) whatever n_int is.
            p             <= 3'd4;
        end else begin
            // Stage 1: low byte of the first accumulator
            residue1_low <= frac_en ? sum1_low[7:0] : '0;
            carry1_low   <= frac_en & sum1_low[8];
            frac_high_1  <= frac[15:8];
            n_int_1      <= n_int;
            frac_en_1    <= frac_en;

            // Stage 2: high byte of the first, low byte of the second
            residue1_high <= frac_en_1 ? sum1_high[7:0] : '0;
            carry1_2      <= frac_en_1 & sum1_high[8];
            residue2_low  <= frac_en_1 ? sum2_low[7:0] : '0;
            carry2_low    <= frac_en_1 & sum2_low[8];
            frac_en_2     <= frac_en_1;
            for (int k = 0; k < 4; k++) p_step_2[k] <= clamped(n_int_1, 2'(k));

            // Stage 3: high byte of the second, and the ratio for either carry
            residue2_high   <= frac_en_2 ? sum2_high[7:0] : '0;
            carry2_3        <= frac_en_2 & sum2_high[8];
            p_without_carry <= p_step_2[level];
            p_with_carry    <= p_step_2[level + 2'd1];

            // Stage 4: pick by the second carry
            p <= carry2_3 ? p_with_carry : p_without_carry;
        end
    end

endmodule
