// Control and status registers
`timescale 1ns / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic        start,
    output logic        band_ovr_en,
    output logic        trim_ovr_en,
    output logic        auto_recal,
    output logic [3:0]  band_ovr,
    output logic [4:0]  trim_ovr,

    output logic        commit,
    output logic [3:0]  n_int,
    output logic [15:0] frac,
    output logic        frac_en,

    input  logic [3:0]  band,
    input  logic [4:0]  trim,
    input  logic [3:0]  state,
    input  logic        ref_lost,
    input  logic        cal_err,
    input  logic        lock,
    input  logic [15:0] kvco_difference
);

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_NINT   = 4'd1;
    localparam logic [3:0] ADDR_FRAC   = 4'd2;
    localparam logic [3:0] ADDR_BAND   = 4'd3;
    localparam logic [3:0] ADDR_TRIM   = 4'd4;
    localparam logic [3:0] ADDR_STATUS = 4'd5;
    localparam logic [3:0] ADDR_KVCO   = 4'd6;

    logic        frac_en_reg;
    logic [3:0]  n_int_shadow;
    logic [15:0] frac_reg;
    logic        ref_lost_seen;

    // Hold an armed commit until the bus has been quiet for 32 refclk cycles (0.32 us), so that
    // NINT, FRAC and CTRL written back to back land as one word. The wait is short against the
    // 10 us relock and long against the spacing of writes in one burst.
    localparam int QUIET_CYCLES = 32;

    logic        write_ctrl, write_nint, write_frac, write_status;
    logic        word_write;
    logic        start_command;
    logic        arm;
    logic        pending;
    logic [4:0]  quiet_count;
    logic        commit_now;

    assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    assign write_nint   = reg_we && reg_addr == ADDR_NINT;
    assign write_frac   = reg_we && reg_addr == ADDR_FRAC;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    // Decide whether this write arms a commit of N
    assign word_write    = write_ctrl || write_nint || write_frac;
    assign start_command = write_ctrl && reg_wdata[1];
    assign arm           = write_frac
                        || (write_ctrl && reg_wdata[2] != frac_en_reg)
                        || (write_nint && !frac_en_reg);

    // Time the quiet bus
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending     <= 1'b0;
            quiet_count <= '0;
        end else if (start_command || commit_now) begin
            pending     <= 1'b0;
            quiet_count <= '0;
        end else if (word_write) begin
            pending     <= pending || arm;
            quiet_count <= '0;
        end else if (pending) begin
            quiet_count <= quiet_count + 5'd1;
        end
    end

    // Commit a start command at once, and an armed word once the bus is quiet
    assign commit_now = start_command || (pending && !word_write && quiet_count == 5'(QUIET_CYCLES - 1));

    // Settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b1;
            frac_en_reg  <= 1'b0;
            band_ovr_en  <= 1'b0;
            trim_ovr_en  <= 1'b0;
            auto_recal   <= 1'b0;
            n_int_shadow <= 4'd12;
            frac_reg     <= '0;
            band_ovr     <= '0;
            trim_ovr     <= '0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    enable      <= reg_wdata[0];
                    frac_en_reg <= reg_wdata[2];
                    band_ovr_en <= reg_wdata[3];
                    trim_ovr_en <= reg_wdata[4];
                    auto_recal  <= reg_wdata[5];
                end
                ADDR_NINT: n_int_shadow <= reg_wdata[3:0];
                ADDR_FRAC: frac_reg     <= reg_wdata;
                ADDR_BAND: band_ovr     <= reg_wdata[3:0];
                ADDR_TRIM: trim_ovr     <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    // Committed word and the start pulse
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start   <= 1'b0;
            commit  <= 1'b0;
            n_int   <= 4'd12;
            frac    <= '0;
            frac_en <= 1'b0;
        end else begin
            start  <= start_command;
            commit <= commit_now;
            if (start_command) begin
                n_int   <= n_int_shadow;
                frac    <= reg_wdata[2] ? frac_reg : 16'd0;
                frac_en <= reg_wdata[2];
            end else if (commit_now) begin
                n_int   <= n_int_shadow;
                frac    <= frac_en_reg ? frac_reg : 16'd0;
                frac_en <= frac_en_reg;
            end
        end
    end

    // Keep a lost reference visible after it returns, because the bus is dead while it is away
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ref_lost_seen <= 1'b0;
        else if (ref_lost) ref_lost_seen <= 1'b1;
        else if (write_status && reg_wdata[2]) ref_lost_seen <= 1'b0;
    end

    // Read back
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {10'd0, auto_recal, trim_ovr_en, band_ovr_en, frac_en_reg, 1'b0, enable};
            ADDR_NINT:   reg_rdata = {12'd0, n_int_shadow};
            ADDR_FRAC:   reg_rdata = frac_reg;
            ADDR_BAND:   reg_rdata = {12'd0, band};
            ADDR_TRIM:   reg_rdata = {11'd0, trim};
            ADDR_STATUS: reg_rdata = {8'd0, state, 1'b0, ref_lost_seen, cal_err, lock};
            ADDR_KVCO:   reg_rdata = kvco_difference;
            default:     reg_rdata = 16'd0;
        endcase
    end

endmodule
