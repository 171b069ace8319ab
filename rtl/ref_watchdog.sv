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

    logic       ref_toggle;
    logic [2:0] toggle_sync;
    logic [3:0] quiet_cycles;

    // Toggle on every reference edge
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) ref_toggle <= 1'b0;
        else ref_toggle <= ~ref_toggle;
    end

    // Count fb cycles without a toggle
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_sync  <= '0;
            quiet_cycles <= '0;
            ref_lost_q   <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            if (toggle_sync[2] != toggle_sync[1]) begin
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
