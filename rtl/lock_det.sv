// Lock detector
`timescale 1ns / 1ps

module lock_det (
    input  logic refclk,
    input  logic rst_n,
    input  logic enable,
    input  logic late,
    input  logic frac_en,
    input  logic fb,
    input  logic fb_rst_n,
    output logic lock_q
);

    localparam int CLEAN_CYCLES  = 64;
    localparam int LOSS_SAMPLES  = 4;
    localparam logic [9:0] WINDOW_EDGES = 10'd256;

    logic [9:0]  fb_count, fb_gray;
    logic [9:0]  gray_capture, gray_sync;
    logic [9:0]  fb_binary, fb_now, fb_previous, fb_edges;
    logic [7:0]  window_timer;
    logic        window_started, window_match;
    logic [6:0]  clean_run;
    logic [15:0] late_history;
    logic [4:0]  late_count;
    logic        count_match;

    // Count fb edges in Gray code
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count + 10'd1;
            fb_gray  <= (fb_count + 10'd1) ^ ((fb_count + 10'd1) >> 1);
        end
    end

    // Sample the Gray count on the falling refclk edge, half a period from fb in lock, so that
    // an fb edge next to the reference edge never lands in the window of the first flop.
    always_ff @(negedge refclk or negedge rst_n) begin
        if (!rst_n) gray_capture <= '0;
        else gray_capture <= fb_gray;
    end

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) gray_sync <= '0;
        else gray_sync <= gray_capture;
    end

    // Convert back to binary, and register the result to keep the XOR chain out of the compare
    for (genvar i = 0; i < 10; i++) begin : gray_to_binary
        assign fb_binary[i] = ^gray_sync[9:i];
    end

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) fb_now <= '0;
        else fb_now <= fb_binary;
    end

    // Compare fb edges with 256 reference cycles, allowing one either way in fractional mode
    assign fb_edges    = fb_now - fb_previous;
    assign count_match = fb_edges == WINDOW_EDGES
                      || (frac_en && (fb_edges == WINDOW_EDGES - 10'd1 || fb_edges == WINDOW_EDGES + 10'd1));

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            fb_previous    <= '0;
            window_timer   <= '0;
            window_started <= 1'b0;
            window_match   <= 1'b0;
            clean_run      <= '0;
            late_history   <= '0;
            late_count     <= '0;
            lock_q         <= 1'b0;
        end else if (!enable) begin
            fb_previous    <= fb_now;
            window_timer   <= '0;
            window_started <= 1'b0;
            window_match   <= 1'b0;
            clean_run      <= '0;
            late_history   <= '0;
            late_count     <= '0;
            lock_q         <= 1'b0;
        end else begin
            // Count windows of 256 reference cycles
            window_timer <= window_timer + 8'd1;
            if (window_timer == 8'd255) begin
                fb_previous    <= fb_now;
                window_started <= 1'b1;
                window_match   <= count_match;
            end

            // Track clean cycles and the late samples of the last 16 cycles, counted as they
            // enter and leave the history
            late_history <= {late_history[14:0], late};
            late_count   <= late_count + 5'(late) - 5'(late_history[15]);
            if (late) clean_run <= '0;
            else if (clean_run != 7'(CLEAN_CYCLES)) clean_run <= clean_run + 7'd1;

            // Declare and drop lock
            if (!lock_q && window_started && window_match && clean_run == 7'(CLEAN_CYCLES))
                lock_q <= 1'b1;
            else if (lock_q && late_count >= 5'(LOSS_SAMPLES)) begin
                // Drop the last count result as well, so that lock can return only on a window that ends after the loss
                lock_q         <= 1'b0;
                window_started <= 1'b0;
                window_match   <= 1'b0;
            end
        end
    end

endmodule
