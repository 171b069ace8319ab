// Calibration count window
`timescale 1ns / 1ps

module cal_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic        long_window,
    input  logic        settle,
    input  logic [11:0] extension,
    input  logic [3:0]  calq,
    output logic        cal_en,
    output logic        cal_clr,
    output logic        done,
    output logic [15:0] count
);

    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] WAIT  = 3'd1;
    localparam logic [2:0] GAP   = 3'd2;
    localparam logic [2:0] OPEN  = 3'd3;
    localparam logic [2:0] DRAIN = 3'd4;

    localparam int SHORT_CYCLES  = 128;
    localparam int LONG_CYCLES   = 1024;
    localparam int SETTLE_CYCLES = 100;
    localparam int CLEAR_CYCLES  = 2;
    localparam int DRAIN_CYCLES  = 2;

    logic [2:0]  phase;
    logic [10:0] timer;
    logic        long_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            timer   <= '0;
            long_q  <= 1'b0;
            cal_en  <= 1'b0;
            cal_clr <= 1'b1;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                // Keep the clear up through settling, so the gap cycle always follows at least two cleared ones
                phase   <= WAIT;
                timer   <= settle ? 11'(SETTLE_CYCLES - 2) : 11'(CLEAR_CYCLES - 1);
                long_q  <= long_window;
                cal_en  <= 1'b0;
                cal_clr <= 1'b1;
            end else if (clear) begin
                phase   <= IDLE;
                cal_en  <= 1'b0;
                cal_clr <= 1'b1;
            end else begin
                case (phase)
                    WAIT: begin
                        if (timer == 0) begin
                            phase   <= GAP;
                            cal_clr <= 1'b0;
                        end else begin
                            timer <= timer - 11'd1;
                        end
                    end

                    // Release the clear one refclk cycle before the enable rises
                    GAP: begin
                        phase  <= OPEN;
                        cal_en <= 1'b1;
                        timer  <= long_q ? 11'(LONG_CYCLES - 1) : 11'(SHORT_CYCLES - 1);
                    end

                    OPEN: begin
                        if (timer == 0) begin
                            phase  <= DRAIN;
                            cal_en <= 1'b0;
                            timer  <= 11'(DRAIN_CYCLES - 1);
                        end else begin
                            timer <= timer - 11'd1;
                        end
                    end

                    // Let the ripple counter settle before the count is read
                    DRAIN: begin
                        if (timer == 0) begin
                            phase   <= IDLE;
                            cal_clr <= 1'b1;
                            done    <= 1'b1;
                            count   <= {extension, calq};
                        end else begin
                            timer <= timer - 11'd1;
                        end
                    end

                    default: begin
                        cal_en  <= 1'b0;
                        cal_clr <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
