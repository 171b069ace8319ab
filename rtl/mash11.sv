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

    logic [15:0] residue1, residue2;
    logic        carry2_last;
    logic [16:0] sum1, sum2;
    logic        carry1, carry2;
    logic signed [2:0] step;
    logic signed [5:0] ratio;
    logic [3:0]  ratio_clamped;

    // First stage on the fraction, second on its residue
    assign sum1   = {1'b0, residue1} + {1'b0, frac};
    assign carry1 = sum1[16];
    assign sum2   = {1'b0, residue2} + {1'b0, sum1[15:0]};
    assign carry2 = sum2[16];

    // Recombine the carries
    assign step  = frac_en ? $signed({2'b00, carry1}) + $signed({2'b00, carry2})
                             - $signed({2'b00, carry2_last}) : 3'sd0;
    assign ratio = $signed({2'b00, n_int}) + step;

    // Clamp to the divider range
    assign ratio_clamped = (ratio < 6'sd8)  ? 4'd8
                         : (ratio > 6'sd15) ? 4'd15
                         : ratio[3:0];

    // Accumulators and output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue1    <= '0;
            residue2    <= '0;
            carry2_last <= 1'b0;
            // The reset value must be a constant, so p holds N = 12 (integer mode) whatever n_int is.
            p           <= 3'd4;
        end else begin
            residue1    <= frac_en ? sum1[15:0] : '0;
            residue2    <= frac_en ? sum2[15:0] : '0;
            carry2_last <= frac_en & carry2;
            p           <= ratio_clamped[2:0];
        end
    end

endmodule
