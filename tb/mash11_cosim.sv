// MASH 1-1 pair for the MMD cosimulation
`timescale 1ns / 1ps

module mash11_cosim (
    input  logic       clk_11p7,
    input  logic       clk_12p3,
    input  logic       rst_in,
    output logic [2:0] p_11p7,
    output logic [2:0] p_12p3
);

    logic [1:0] sync_11p7, sync_12p3;
    int log_file;

    // Reset synchronizers, one per divider
    always_ff @(posedge clk_11p7 or negedge rst_in)
        if (!rst_in) sync_11p7 <= '0;
        else sync_11p7 <= {sync_11p7[0], 1'b1};

    always_ff @(posedge clk_12p3 or negedge rst_in)
        if (!rst_in) sync_12p3 <= '0;
        else sync_12p3 <= {sync_12p3[0], 1'b1};

    // Modulators at 11 + 45875/65536 and 12 + 19661/65536
    mash11 mash_11p7 (
        .clk(clk_11p7),
        .rst_n(sync_11p7[1]),
        .n_int(4'd11),
        .frac(16'd45875),
        .frac_en(1'b1),
        .p(p_11p7)
    );

    mash11 mash_12p3 (
        .clk(clk_12p3),
        .rst_n(sync_12p3[1]),
        .n_int(4'd12),
        .frac(16'd19661),
        .frac_en(1'b1),
        .p(p_12p3)
    );

    // Log p once a period for the edge counter
    initial log_file = $fopen("mash_ratios.txt", "w");

    // Flush every line because the plug-in is still open when the counter reads the log
    always @(negedge clk_11p7) begin
        $fdisplay(log_file, "11p7 %.3f %0b %0d", $realtime, sync_11p7[1], p_11p7);
        $fflush(log_file);
    end

    always @(negedge clk_12p3) begin
        $fdisplay(log_file, "12p3 %.3f %0b %0d", $realtime, sync_12p3[1], p_12p3);
        $fflush(log_file);
    end

endmodule
