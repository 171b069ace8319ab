// Calibration sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hold_n,
    input  logic       enable,
    input  logic       start,
    input  logic       auto_recal,
    input  logic       commit,
    input  logic       lock_q,

    output logic       search_start,
    output logic       search_settle,
    input  logic       search_done,
    output logic       kvco_start,
    input  logic       kvco_done,
    input  logic       kvco_error,
    input  logic       in_range,
    output logic       trim_start,
    input  logic       trim_done,
    output logic       evaluate,
    input  logic       recalibrate,

    output logic [3:0] state,
    output logic       force_on,
    output logic       bias_en,
    output logic       lock_enable,
    output logic       cal_err
);

    localparam logic [3:0] OFF      = 4'd0;
    localparam logic [3:0] STARTUP  = 4'd1;
    localparam logic [3:0] BAND     = 4'd2;
    localparam logic [3:0] KVCO     = 4'd3;
    localparam logic [3:0] TRIM     = 4'd4;
    localparam logic [3:0] ACQUIRE  = 4'd5;
    localparam logic [3:0] LOCKED   = 4'd6;
    localparam logic [3:0] ERROR    = 4'd7;
    localparam logic [3:0] WAIT_REF = 4'd8;

    localparam logic [11:0] STARTUP_CYCLES = 12'd200;
    localparam logic [11:0] UNLOCK_CYCLES  = 12'd2000;

    logic [3:0]  next_state;
    logic [11:0] timer;
    logic        resume_calibration, next_resume;
    logic        next_search, next_settle, next_kvco, next_trim, next_evaluate;
    logic        next_cal_err;
    logic        calibrating;

    assign calibrating = state == STARTUP || state == BAND || state == KVCO || state == TRIM;

    // Next state
    always_comb begin
        next_state    = state;
        next_resume   = resume_calibration;
        next_search   = 1'b0;
        next_settle   = 1'b1;
        next_kvco     = 1'b0;
        next_trim     = 1'b0;
        next_evaluate = 1'b0;
        next_cal_err  = cal_err;

        if (!enable) begin
            next_state   = OFF;
            next_cal_err = 1'b0;
        end else if (!hold_n) begin
            // Park while the reference is away, and remember whether a calibration was cut short
            if (state != OFF && state != ERROR && state != WAIT_REF) begin
                next_state  = WAIT_REF;
                next_resume = calibrating;
            end
        end else if (state == OFF) begin
            next_state = STARTUP;
        end else if (start) begin
            next_state   = BAND;
            next_search  = 1'b1;
            next_cal_err = 1'b0;
        end else begin
            case (state)
                STARTUP: begin
                    if (timer == STARTUP_CYCLES - 12'd1) begin
                        next_state  = BAND;
                        next_search = 1'b1;
                        next_settle = 1'b0;
                    end
                end

                BAND: begin
                    if (commit) begin
                        next_search = 1'b1;
                        next_settle = 1'b0;
                    end else if (search_done) begin
                        next_state = KVCO;
                        next_kvco  = 1'b1;
                    end
                end

                KVCO: begin
                    if (commit) begin
                        next_state  = BAND;
                        next_search = 1'b1;
                    end else if (kvco_done) begin
                        if (kvco_error || !in_range) begin
                            next_state   = ERROR;
                            next_cal_err = 1'b1;
                        end else begin
                            next_state = TRIM;
                            next_trim  = 1'b1;
                        end
                    end
                end

                TRIM: begin
                    if (commit) begin
                        next_state  = BAND;
                        next_search = 1'b1;
                    end else if (trim_done) begin
                        next_state = ACQUIRE;
                    end
                end

                ACQUIRE, LOCKED: begin
                    if (recalibrate || (auto_recal && timer == UNLOCK_CYCLES - 12'd1)) begin
                        next_state  = BAND;
                        next_search = 1'b1;
                    end else begin
                        next_evaluate = commit;
                        next_state    = lock_q ? LOCKED : ACQUIRE;
                    end
                end

                WAIT_REF: begin
                    if (resume_calibration) begin
                        next_state  = BAND;
                        next_search = 1'b1;
                    end else begin
                        next_state = ACQUIRE;
                    end
                end

                default: ;
            endcase
        end
    end

    // State, timer and registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= OFF;
            timer              <= '0;
            resume_calibration <= 1'b0;
            search_start       <= 1'b0;
            search_settle      <= 1'b0;
            kvco_start         <= 1'b0;
            trim_start         <= 1'b0;
            evaluate           <= 1'b0;
            force_on           <= 1'b0;
            bias_en            <= 1'b0;
            lock_enable        <= 1'b0;
            cal_err            <= 1'b0;
        end else begin
            state              <= next_state;
            resume_calibration <= next_resume;
            search_start       <= next_search;
            search_settle      <= next_settle;
            kvco_start         <= next_kvco;
            trim_start         <= next_trim;
            evaluate           <= next_evaluate;
            cal_err            <= next_cal_err;

            // Time the start-up and how long lock has been missing
            if (next_state != state || next_search || (next_state == LOCKED))
                timer <= '0;
            else if (timer != 12'hfff)
                timer <= timer + 12'd1;

            force_on    <= next_state == STARTUP || next_state == BAND || next_state == KVCO
                        || next_state == TRIM || next_state == ERROR
                        || (next_state == WAIT_REF && next_resume);
            bias_en     <= next_state != OFF;
            lock_enable <= next_state == ACQUIRE || next_state == LOCKED;
        end
    end

endmodule
