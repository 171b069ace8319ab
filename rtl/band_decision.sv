// Band decision on a new N
`timescale 1ns / 1ps

module band_decision (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [3:0]  load_band,
    input  logic [11:0] load_count,
    input  logic [11:0] load_step,
    input  logic        evaluate,
    input  logic [19:0] n_eff,
    input  logic [15:0] difference,

    output logic [3:0]  band,
    output logic        faster,
    output logic        in_range,
    output logic        recalibrate
);

    logic [11:0] band_count, band_step;
    logic [11:0] neighbour_count;
    logic [3:0]  neighbour_band;
    logic        neighbour_exists;

    logic signed [23:0] error, neighbour_error;
    logic        [23:0] error_size;
    logic        [31:0] high_limit, low_limit;
    logic        [27:0] range_limit;
    logic               in_window, neighbour_fits;

    // Error of the lock point from vtap2 in units of 1/512 count of a 128-cycle window.
    // A point d volts from vtap2 gives error = 64 * difference * d / 0.45 V.
    assign error      = $signed({4'd0, n_eff}) - $signed({3'd0, band_count, 9'd0});
    assign error_size = error < 0 ? 24'(-error) : 24'(error);
    assign faster     = error > 0;

    // Keep a band while its predicted point lies within the band search's selection window,
    // 0.56 to 1.15 V (0.29 V below and 0.30 V above vtap2): the prediction is a straight line
    // through the measured taps, and the tuning curve bends by up to 24 mV over the 0.05 V left
    // to 0.5..1.2 V (tuning fits at tt, ss and ff). 45 * error <= 1920 * difference is 0.30 V.
    assign high_limit   = 32'(difference) * 32'd1920;
    assign low_limit    = 32'(difference) * 32'd1856;
    function automatic logic fits(input logic signed [23:0] point_error,
                                  input logic [31:0] low, input logic [31:0] high);
        logic [23:0] size;
        size = point_error < 0 ? 24'(-point_error) : 24'(point_error);
        return 32'(size) * 32'd45 <= (point_error < 0 ? low : high);
    endfunction
    assign in_window    = fits(error, low_limit, high_limit);
    // Bound the point to the 0.4..1.3 V control range
    assign range_limit  = 28'(difference) << 6;
    assign in_range     = 28'(error_size) <= range_limit;

    // Try the neighbouring band, a band step away in count
    assign neighbour_exists     = faster ? band != 4'd0 : band != 4'd15;
    assign neighbour_band       = faster ? band - 4'd1 : band + 4'd1;
    assign neighbour_count      = faster ? band_count + band_step : band_count - band_step;
    assign neighbour_error      = $signed({4'd0, n_eff}) - $signed({3'd0, neighbour_count, 9'd0});
    assign neighbour_fits       = neighbour_exists && fits(neighbour_error, low_limit, high_limit);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band        <= 4'd8;
            band_count  <= '0;
            band_step   <= '0;
            recalibrate <= 1'b0;
        end else begin
            recalibrate <= 1'b0;
            if (load) begin
                band       <= load_band;
                band_count <= load_count;
                band_step  <= load_step;
            end else if (evaluate && !in_window) begin
                // Move one band keeping the trim, or ask for a full calibration
                if (neighbour_fits) begin
                    band       <= neighbour_band;
                    band_count <= neighbour_count;
                end else begin
                    recalibrate <= 1'b1;
                end
            end
        end
    end

endmodule
