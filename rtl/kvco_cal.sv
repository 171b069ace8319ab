// Kvco measurement
`timescale 1ns / 1ps

module kvco_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic        upper_taps,

    output logic        window_start,
    input  logic        window_done,
    input  logic [15:0] window_count,

    output logic [2:0]  tap,
    output logic [15:0] difference,
    output logic        error,
    output logic        done
);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] LOWER = 2'd1;
    localparam logic [1:0] UPPER = 2'd2;

    localparam logic [2:0] CENTRE_TAP = 3'd2;

    logic [1:0]  phase;
    logic [15:0] lower_count;
    logic [16:0] raw_difference;
    logic        upper_q;

    assign raw_difference = {1'b0, window_count} - {1'b0, lower_count};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            lower_count  <= '0;
            upper_q      <= 1'b0;
            tap          <= CENTRE_TAP;
            difference   <= '0;
            error        <= 1'b0;
            done         <= 1'b0;
            window_start <= 1'b0;
        end else begin
            done         <= 1'b0;
            window_start <= 1'b0;

            if (start) begin
                // Straddle the predicted lock point with taps 0.45 V apart
                phase        <= LOWER;
                upper_q      <= upper_taps;
                tap          <= upper_taps ? 3'd1 : 3'd0;
                error        <= 1'b0;
                window_start <= 1'b1;
            end else if (clear) begin
                phase <= IDLE;
                tap   <= CENTRE_TAP;
            end else if (window_done) begin
                case (phase)
                    LOWER: begin
                        lower_count  <= window_count;
                        tap          <= upper_q ? 3'd4 : 3'd3;
                        window_start <= 1'b1;
                        phase        <= UPPER;
                    end

                    // Flag a difference that is zero, negative or beyond the register
                    UPPER: begin
                        difference <= raw_difference[15:0];
                        error      <= raw_difference[16] || raw_difference[15] || raw_difference == '0;
                        tap        <= CENTRE_TAP;
                        phase      <= IDLE;
                        done       <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
