`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        fbq,
    input  logic        q4,
    input  logic        wlo,
    input  logic        whi,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,
    input  logic        warm,
    input  logic [5:0]  band_init,
    output logic [5:0]  band,
    output logic        hold,
    output logic        cp_en,
    output logic        bias_en,
    output logic        lock
);

    logic       ref_rst_n;
    logic       fb_rst_n;
    logic       fb_late;
    logic       fbq_late;
    logic [3:0] code;
    logic       wlo_sync;
    logic       whi_sync;
    logic       gate;
    logic       counting_fb;
    logic       counting;
    logic [7:0] count_fb;
    logic [7:0] fb_gray;
    logic [7:0] fb_gray_sync;
    logic       ref_lost;
    logic       ref_lost_sync;
    logic       lock_held;
    logic       lock_ref;

    logic       enable;
    logic       restart;
    logic       track_enable;
    logic       manual;
    logic [5:0] manual_band;
    logic [7:0] nref;

    logic [1:0] seq_state;
    logic [2:0] state;
    logic [7:0] count;
    logic       cal_fail;
    logic       lost;
    logic       faster;
    logic       slower;
    logic       limit;
    logic [7:0] steps;

    // each clock domain leaves reset through its own two flops
    pll_reset ref_reset (
        .clk       (clk),
        .rst_n     (rst_n),
        .rst_sync_n(ref_rst_n)
    );

    pll_reset fb_reset (
        .clk       (fb),
        .rst_n     (rst_n),
        .rst_sync_n(fb_rst_n)
    );

    pll_retime retime (
        .q4      (q4),
        .rst_n   (rst_n),
        .fb      (fb),
        .fbq     (fbq),
        .fb_late (fb_late),
        .fbq_late(fbq_late)
    );

    pll_sync #(.WIDTH(4)) divider_sync (
        .clk  (clk),
        .rst_n(ref_rst_n),
        .in   ({fb, fb_late, fbq, fbq_late}),
        .out  (code)
    );

    pll_sync #(.WIDTH(2)) window_sync (
        .clk  (clk),
        .rst_n(ref_rst_n),
        .in   ({wlo, whi}),
        .out  ({wlo_sync, whi_sync})
    );

    pll_count counter (
        .fb      (fb),
        .rst_n   (fb_rst_n),
        .gate    (gate),
        .counting(counting_fb),
        .count   (count_fb)
    );

    pll_sync #(.WIDTH(1)) counting_sync (
        .clk  (clk),
        .rst_n(ref_rst_n),
        .in   (counting_fb),
        .out  (counting)
    );

    pll_seq sequencer (
        .clk        (clk),
        .rst_n      (ref_rst_n),
        .warm       (warm),
        .band_init  (band_init),
        .enable     (enable),
        .restart    (restart),
        .manual     (manual),
        .manual_band(manual_band),
        .nref       (nref),
        .counting   (counting),
        .count_fb   (count_fb),
        .step_faster(faster),
        .step_slower(slower),
        .state      (seq_state),
        .band       (band),
        .gate       (gate),
        .count      (count),
        .cal_fail   (cal_fail),
        .hold       (hold),
        .cp_en      (cp_en),
        .bias_en    (bias_en)
    );

    pll_gray fb_counter (
        .fb   (fb),
        .rst_n(fb_rst_n),
        .gray (fb_gray)
    );

    pll_sync #(.WIDTH(8)) fb_gray_sync_stage (
        .clk  (clk),
        .rst_n(ref_rst_n),
        .in   (fb_gray),
        .out  (fb_gray_sync)
    );

    pll_lock detector (
        .clk    (clk),
        .rst_n  (ref_rst_n),
        .arm    (cp_en && !ref_lost_sync),
        .code   (code),
        .fb_gray(fb_gray_sync),
        .lock   (lock_held),
        .lost   (lost)
    );

    pll_watchdog watchdog (
        .clk     (clk),
        .rst_n   (ref_rst_n),
        .fb      (fb),
        .fb_rst_n(fb_rst_n),
        .run     (cp_en),
        .ref_lost(ref_lost)
    );

    pll_sync #(.WIDTH(1)) ref_lost_sync_stage (
        .clk  (clk),
        .rst_n(ref_rst_n),
        .in   (ref_lost),
        .out  (ref_lost_sync)
    );

    // LOCK drops at once with REF gone, since the REF-clocked flops have stopped
    assign lock     = lock_held && !ref_lost;
    assign lock_ref = lock_held && !ref_lost_sync;

    pll_track tracker (
        .clk   (clk),
        .rst_n (ref_rst_n),
        .active(lock_ref && track_enable && !manual),
        .lock  (lock_ref),
        .wlo   (wlo_sync),
        .whi   (whi_sync),
        .band  (band),
        .faster(faster),
        .slower(slower),
        .limit (limit),
        .steps (steps)
    );

    // locked running reads as state 4
    assign state = (seq_state == 2'd3 && lock) ? 3'd4 : {1'b0, seq_state};

    pll_regs registers (
        .clk          (clk),
        .rst_n        (ref_rst_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .re           (re),
        .rdata        (rdata),
        .state        (state),
        .lock         (lock),
        .lost         (lost),
        .ref_lost     (ref_lost),
        .ref_lost_sync(ref_lost_sync),
        .cal_fail     (cal_fail),
        .limit        (limit),
        .band         (band),
        .count        (count),
        .steps        (steps),
        .enable       (enable),
        .restart      (restart),
        .track_enable (track_enable),
        .manual       (manual),
        .manual_band  (manual_band),
        .nref         (nref)
    );

endmodule
