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
    input  logic        check,
    input  logic [19:0] n_eff,
    input  logic [15:0] difference,

    output logic [3:0]  band,
    output logic        faster,
    output logic        in_range,
    output logic        checked,
    output logic        recalibrate
);

    // The arithmetic runs in four register stages, and every stage carries the operands of its
    // own sample. An evaluate acts, and a check answers with checked and in_range, four cycles
    // after it arrives, on the operands of the cycle in which it arrived.

    logic [11:0] band_count, band_step;

    // Stage 1: error and the neighbour counts
    logic signed [21:0] error_1;
    logic        [10:0] n_high_1;
    logic        [11:0] up_count_1, down_count_1;
    logic        [3:0]  band_1;
    logic        [15:0] difference_1;
    logic               evaluate_1, check_1;

    // Stage 2: five times the error, the neighbour error, limits and the range test
    logic signed [24:0] error_five_2;
    logic signed [21:0] neighbour_error_2;
    logic signed [27:0] high_limit_2, low_limit_2;
    logic        [11:0] neighbour_count_2;
    logic        [3:0]  neighbour_band_2;
    logic               neighbour_exists_2;
    logic               in_range_2;
    logic               evaluate_2, check_2;

    // Stage 3: window test, five times the neighbour error
    logic               in_window_3;
    logic signed [24:0] neighbour_five_3;
    logic signed [27:0] high_limit_3, low_limit_3;
    logic        [11:0] neighbour_count_3;
    logic        [3:0]  neighbour_band_3;
    logic               neighbour_exists_3;
    logic               in_range_3;
    logic               evaluate_3, check_3;

    // Stage 4: neighbour test
    logic               in_window_4;
    logic               neighbour_fits_4;
    logic        [11:0] neighbour_count_4;
    logic        [3:0]  neighbour_band_4;
    logic               evaluate_4;

    logic signed [21:0] error;
    logic signed [23:0] range_limit;
    logic               faster_1;
    logic        [11:0] neighbour_count;

    // Error of the lock point from vtap2 in units of 1/512 count of a 128-cycle window.
    // A point d volts from vtap2 gives error = 64 * difference * d / 0.45 V.
    assign error  = $signed({2'd0, n_eff}) - $signed({1'd0, band_count, 9'd0});
    assign faster = {1'b0, n_eff} > {band_count, 9'd0};

    // Keep a band while its predicted point lies within the band search's selection window,
    // 0.56 to 1.15 V (0.29 V below and 0.30 V above vtap2): the prediction is a straight line
    // through the measured taps, and the tuning curve bends by up to 24 mV over the 0.05 V left
    // to 0.5..1.2 V (tuning fits at tt, ss and ff). 45 * error <= 1920 * difference is 0.30 V
    // above, and -45 * error <= 1856 * difference is 0.29 V below. The factor 45 is applied as
    // 5, then 9, one stage each.
    function automatic logic fits(input logic signed [24:0] five_error,
                                  input logic signed [27:0] low, input logic signed [27:0] high);
        logic signed [27:0] scaled;
        scaled = (28'(five_error) <<< 3) + 28'(five_error);
        return scaled >= -low && scaled <= high;
    endfunction

    // Bound the point to the 0.4..1.3 V control range
    assign range_limit = 24'(difference_1) << 6;

    // Take the neighbouring band, a band step away in count
    assign faster_1        = error_1 > 0;
    assign neighbour_count = faster_1 ? up_count_1 : down_count_1;

    // Pipeline
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_1            <= '0;
            n_high_1           <= '0;
            up_count_1         <= '0;
            down_count_1       <= '0;
            band_1             <= '0;
            difference_1       <= '0;
            evaluate_1         <= 1'b0;
            check_1            <= 1'b0;
            error_five_2       <= '0;
            neighbour_error_2  <= '0;
            high_limit_2       <= '0;
            low_limit_2        <= '0;
            neighbour_count_2  <= '0;
            neighbour_band_2   <= '0;
            neighbour_exists_2 <= 1'b0;
            in_range_2         <= 1'b0;
            evaluate_2         <= 1'b0;
            check_2            <= 1'b0;
            in_window_3        <= 1'b0;
            neighbour_five_3   <= '0;
            high_limit_3       <= '0;
            low_limit_3        <= '0;
            neighbour_count_3  <= '0;
            neighbour_band_3   <= '0;
            neighbour_exists_3 <= 1'b0;
            in_range_3         <= 1'b0;
            evaluate_3         <= 1'b0;
            check_3            <= 1'b0;
            in_window_4        <= 1'b0;
            neighbour_fits_4   <= 1'b0;
            neighbour_count_4  <= '0;
            neighbour_band_4   <= '0;
            evaluate_4         <= 1'b0;
            in_range           <= 1'b0;
            checked            <= 1'b0;
        end else begin
            // Register the error and both neighbour counts
            error_1      <= error;
            n_high_1     <= n_eff[19:9];
            up_count_1   <= band_count + band_step;
            down_count_1 <= band_count - band_step;
            band_1       <= band;
            difference_1 <= difference;
            evaluate_1   <= evaluate;
            check_1      <= check;

            // Scale the error and the limits, and pick the neighbour
            error_five_2       <= (25'(error_1) <<< 2) + 25'(error_1);
            neighbour_error_2  <= $signed({2'd0, n_high_1, error_1[8:0]})
                                - $signed({1'd0, neighbour_count, 9'd0});
            high_limit_2       <= $signed(28'(difference_1) * 28'd1920);
            low_limit_2        <= $signed(28'(difference_1) * 28'd1856);
            in_range_2         <= 24'(error_1) >= -range_limit && 24'(error_1) <= range_limit;
            neighbour_count_2  <= neighbour_count;
            neighbour_band_2   <= faster_1 ? band_1 - 4'd1 : band_1 + 4'd1;
            neighbour_exists_2 <= faster_1 ? band_1 != 4'd0 : band_1 != 4'd15;
            evaluate_2         <= evaluate_1;
            check_2            <= check_1;

            // Test the window
            in_window_3        <= fits(error_five_2, low_limit_2, high_limit_2);
            neighbour_five_3   <= (25'(neighbour_error_2) <<< 2) + 25'(neighbour_error_2);
            high_limit_3       <= high_limit_2;
            low_limit_3        <= low_limit_2;
            neighbour_count_3  <= neighbour_count_2;
            neighbour_band_3   <= neighbour_band_2;
            neighbour_exists_3 <= neighbour_exists_2;
            in_range_3         <= in_range_2;
            evaluate_3         <= evaluate_2;
            check_3            <= check_2;

            // Test the neighbour
            in_window_4       <= in_window_3;
            neighbour_fits_4  <= neighbour_exists_3 && fits(neighbour_five_3, low_limit_3, high_limit_3);
            neighbour_count_4 <= neighbour_count_3;
            neighbour_band_4  <= neighbour_band_3;
            evaluate_4        <= evaluate_3;
            in_range          <= in_range_3;
            checked           <= check_3;
        end
    end

    // Band and its count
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
            end else if (evaluate_4 && !in_window_4) begin
                // Move one band keeping the trim, or ask for a full calibration
                if (neighbour_fits_4) begin
                    band       <= neighbour_band_4;
                    band_count <= neighbour_count_4;
                end else begin
                    recalibrate <= 1'b1;
                end
            end
        end
    end

endmodule
