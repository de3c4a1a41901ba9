`timescale 1ns / 1ps

module pll_ctrl_cosim (
    input  logic [13:0] in,
    output logic [10:0] out
);

    logic [15:0] status;
    logic [5:0]  band;
    logic        hold;
    logic        cp_en;
    logic        bias_en;
    logic        lock;

    // the bus reads STATUS throughout, so LOL comes from the register itself
    pll_ctrl logic_core (
        .clk      (in[13]),
        .rst_n    (in[12]),
        .fb       (in[11]),
        .fbq      (in[10]),
        .q4       (in[9]),
        .wlo      (in[8]),
        .whi      (in[7]),
        .addr     (4'd1),
        .wdata    (16'd0),
        .we       (1'b0),
        .re       (1'b1),
        .rdata    (status),
        .warm     (in[6]),
        .band_init(in[5:0]),
        .band     (band),
        .hold     (hold),
        .cp_en    (cp_en),
        .bias_en  (bias_en),
        .lock     (lock)
    );

    // d_cosim holds every output at zero until its first event, which the analog
    // operating point would take for the outputs. Each output therefore leaves as
    // its difference from the warm-start value, and the deck inverts back the bits
    // whose warm-start value is one.
    assign out = {band ^ in[5:0], hold, !cp_en, !bias_en, lock, status[4]};

endmodule
