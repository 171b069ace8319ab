// VCO band search
`timescale 1ns / 1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic        settle,
    input  logic [19:0] n_eff,

    output logic        window_start,
    output logic        window_settle,
    input  logic        window_done,
    input  logic [15:0] window_count,

    output logic [3:0]  band,
    output logic [11:0] best_count,
    output logic [11:0] band_step,
    output logic        done
);

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] MEASURE  = 3'd1;
    localparam logic [2:0] FIFTH    = 3'd2;
    localparam logic [2:0] DISTANCE = 3'd3;
    localparam logic [2:0] SELECT   = 3'd4;

    logic [2:0]  phase;
    logic [1:0]  bit_index;
    logic [3:0]  result;
    logic        any_pass;

    // Counts of the last passing trial (code result), the one before it, and the last failing
    // trial, which is always code result + 1
    logic [11:0] pass_count, earlier_pass_count, fail_count;
    logic [11:0] count_clipped;
    logic        trial_pass;

    logic [21:0] target, scaled_pass, scaled_fail;
    logic [21:0] distance_pass, distance_fail;
    logic [21:0] distance_pass_q, distance_fail_q;
    logic        take_upper;

    // Clip the window count, because 128 cycles never need more than 12 bits
    assign count_clipped = |window_count[15:12] ? 12'hfff : window_count[11:0];

    // Compare with 128 * N in units of 1/512 count
    assign target     = {2'd0, n_eff};
    assign trial_pass = {1'b0, count_clipped, 9'd0} >= target;

    // Pick the nearer of the two bracketing codes, with the distances registered a cycle before
    assign scaled_pass   = {1'b0, pass_count, 9'd0};
    assign scaled_fail   = {1'b0, fail_count, 9'd0};
    assign distance_pass = scaled_pass >= target ? scaled_pass - target : target - scaled_pass;
    assign distance_fail = scaled_fail >= target ? scaled_fail - target : target - scaled_fail;
    assign take_upper    = result != 4'd15 && distance_fail_q < distance_pass_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase              <= IDLE;
            bit_index          <= '0;
            result             <= '0;
            any_pass           <= 1'b0;
            pass_count         <= '0;
            earlier_pass_count <= '0;
            fail_count         <= '0;
            distance_pass_q    <= '0;
            distance_fail_q    <= '0;
            band               <= 4'd8;
            best_count         <= '0;
            band_step          <= '0;
            done               <= 1'b0;
            window_start       <= 1'b0;
            window_settle      <= 1'b0;
        end else begin
            done          <= 1'b0;
            window_start  <= 1'b0;
            window_settle <= 1'b0;

            if (start) begin
                // Try the top bit first
                phase         <= MEASURE;
                bit_index     <= 2'd3;
                result        <= '0;
                any_pass      <= 1'b0;
                band          <= 4'd8;
                window_start  <= 1'b1;
                window_settle <= settle;
            end else if (clear) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    MEASURE: if (window_done) begin
                        if (trial_pass) begin
                            result             <= band;
                            any_pass           <= 1'b1;
                            pass_count         <= count_clipped;
                            earlier_pass_count <= pass_count;
                        end else begin
                            fail_count <= count_clipped;
                        end

                        if (bit_index != 2'd0) begin
                            bit_index    <= bit_index - 2'd1;
                            band         <= (trial_pass ? band : result) | (4'd1 << (bit_index - 2'd1));
                            window_start <= 1'b1;
                        end else if (!trial_pass && !any_pass) begin
                            // Count code 0 in a fifth window, since no trial has measured it
                            phase        <= FIFTH;
                            band         <= 4'd0;
                            window_start <= 1'b1;
                        end else begin
                            phase <= DISTANCE;
                        end
                    end

                    FIFTH: if (window_done) begin
                        pass_count <= count_clipped;
                        phase      <= DISTANCE;
                    end

                    DISTANCE: begin
                        distance_pass_q <= distance_pass;
                        distance_fail_q <= distance_fail;
                        phase           <= SELECT;
                    end

                    // Take the band step from two adjacent codes that were both counted
                    SELECT: begin
                        band       <= take_upper ? result + 4'd1 : result;
                        best_count <= take_upper ? fail_count : pass_count;
                        band_step  <= result == 4'd15 ? earlier_pass_count - pass_count : pass_count - fail_count;
                        phase      <= IDLE;
                        done       <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
