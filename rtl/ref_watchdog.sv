// Reference watchdog
`timescale 1ns / 1ps

module ref_watchdog (
    input  logic refclk,
    input  logic ref_rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    output logic ref_lost_q
);

    localparam logic [3:0] LOST_CYCLES = 4'd8;

    logic [1:0] ref_count, ref_gray;
    logic [1:0] gray_sync [3];
    logic [3:0] quiet_cycles;

    // Step a two-bit Gray count on every reference edge. A single toggle would alias, because
    // fb runs near the reference rate and can see the same level for many cycles once its
    // edges fall alternately before and after the reference edges.
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 2'd1;
            ref_gray  <= (ref_count + 2'd1) ^ ((ref_count + 2'd1) >> 1);
        end
    end

    // Count fb cycles without a change of the count
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_sync[0] <= '0;
            gray_sync[1] <= '0;
            gray_sync[2] <= '0;
            quiet_cycles <= '0;
            ref_lost_q   <= 1'b0;
        end else begin
            gray_sync[0] <= ref_gray;
            gray_sync[1] <= gray_sync[0];
            gray_sync[2] <= gray_sync[1];
            if (gray_sync[2] != gray_sync[1]) begin
                quiet_cycles <= '0;
                ref_lost_q   <= 1'b0;
            end else if (quiet_cycles == LOST_CYCLES - 4'd1) begin
                ref_lost_q <= 1'b1;
            end else begin
                quiet_cycles <= quiet_cycles + 4'd1;
            end
        end
    end

endmodule
