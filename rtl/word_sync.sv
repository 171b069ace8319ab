// Word transfer between clock domains
`timescale 1ns / 1ps

module word_sync #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] source_word,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_word
);

    logic [WIDTH-1:0] held_word;
    logic             request, pending;
    logic [1:0]       acknowledge_sync;
    logic [2:0]       request_sync;
    logic             acknowledge;
    logic             busy;

    assign busy = request != acknowledge_sync[1];

    // Hold the word still until the target has taken it
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held_word        <= RESET_WORD;
            request          <= 1'b0;
            pending          <= 1'b0;
            acknowledge_sync <= '0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            if (!busy && (send || pending)) begin
                held_word <= source_word;
                request   <= ~request;
                pending   <= 1'b0;
            end else if (send) begin
                pending <= 1'b1;
            end
        end
    end

    // Load on a request toggle and answer with the same level
    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            request_sync <= '0;
            acknowledge  <= 1'b0;
            target_word  <= RESET_WORD;
        end else begin
            request_sync <= {request_sync[1:0], request};
            if (request_sync[2] != request_sync[1]) target_word <= held_word;
            acknowledge <= request_sync[1];
        end
    end

endmodule
