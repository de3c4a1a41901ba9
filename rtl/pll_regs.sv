`timescale 1ns / 1ps

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        lost,
    input  logic        ref_lost,
    input  logic        ref_lost_sync,
    input  logic        cal_fail,
    input  logic        limit,
    input  logic [5:0]  band,
    input  logic [7:0]  count,
    input  logic [7:0]  steps,
    output logic        enable,
    output logic        restart,
    output logic        track_enable,
    output logic        manual,
    output logic [5:0]  manual_band,
    output logic [7:0]  nref
);

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [3:0] BAND = 4'd2;
    localparam logic [3:0] COUNT = 4'd3;
    localparam logic [3:0] NREF = 4'd4;
    localparam logic [3:0] STEPS = 4'd5;
    localparam logic [3:0] REFCNT = 4'd6;

    logic        lol;
    logic        drift_limit;
    logic [15:0] refcnt;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b1;
            restart      <= 1'b0;
            track_enable <= 1'b1;
            manual       <= 1'b0;
            manual_band  <= 6'd32;
            nref         <= 8'd64;
        end else begin
            restart <= 1'b0;
            if (we && addr == CTRL) begin
                enable       <= wdata[0];
                restart      <= wdata[1];
                track_enable <= wdata[2];
                manual       <= wdata[3];
            end
            if (we && addr == BAND) begin
                manual_band <= wdata[5:0];
            end
            // the whole word is checked, since the search counter saturates at 255
            if (we && addr == NREF && wdata >= 16'd8 && wdata <= 16'd127) begin
                nref <= wdata[7:0];
            end
        end
    end

    // sticky flags, an event wins over a clear in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lol         <= 1'b0;
            drift_limit <= 1'b0;
        end else begin
            if (lost || ref_lost_sync) begin
                lol <= 1'b1;
            end else if (we && addr == STATUS && wdata[4]) begin
                lol <= 1'b0;
            end
            if (limit) begin
                drift_limit <= 1'b1;
            end else if (we && addr == STATUS && wdata[6]) begin
                drift_limit <= 1'b0;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            refcnt <= '0;
        end else begin
            refcnt <= refcnt + 16'd1;
        end
    end

    // LOL shows REF_LOST at once, since the LOL flop stops with REF
    always_comb begin
        rdata = '0;
        if (re) begin
            case (addr)
                CTRL:    rdata = {12'd0, manual, track_enable, 1'b0, enable};
                STATUS:  rdata = {8'd0, ref_lost, drift_limit, cal_fail, lol || ref_lost, lock, state};
                BAND:    rdata = {10'd0, band};
                COUNT:   rdata = {8'd0, count};
                NREF:    rdata = {8'd0, nref};
                STEPS:   rdata = {8'd0, steps};
                REFCNT:  rdata = refcnt;
                default: rdata = '0;
            endcase
        end
    end

endmodule
