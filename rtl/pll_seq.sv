`timescale 1ns / 1ps

module pll_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       warm,
    input  logic [5:0] band_init,
    input  logic       enable,
    input  logic       restart,
    input  logic       manual,
    input  logic [5:0] manual_band,
    input  logic [7:0] nref,
    input  logic       counting,
    input  logic [7:0] count_fb,
    input  logic       step_faster,
    input  logic       step_slower,
    output logic [1:0] state,
    output logic [5:0] band,
    output logic       gate,
    output logic [7:0] count,
    output logic       cal_fail,
    output logic       hold,
    output logic       cp_en,
    output logic       bias_en
);

    localparam logic [1:0] OFF = 2'd0;
    localparam logic [1:0] BIAS = 2'd1;
    localparam logic [1:0] SEARCH = 2'd2;
    localparam logic [1:0] RUN = 2'd3;

    localparam logic [1:0] SETTLE = 2'd0;
    localparam logic [1:0] WINDOW = 2'd1;
    localparam logic [1:0] DRAIN = 2'd2;

    localparam logic [7:0] BIAS_CYCLES = 8'd64;
    localparam logic [7:0] SETTLE_CYCLES = 8'd8;
    localparam logic [7:0] DRAIN_CYCLES = 8'd8;

    logic       booted;
    logic       settled;
    logic       warm_pending;
    logic [5:0] band_q;
    logic       hold_q;
    logic       cp_en_q;
    logic       bias_en_q;
    logic [1:0] phase;
    logic [2:0] bit_index;
    logic [7:0] timer;
    logic       seen;
    logic [7:0] nref_q;
    logic [1:0] state_next;

    logic       start;
    logic       warm_start;
    logic [7:0] result;
    logic       keep;
    logic [8:0] error;

    // a level, so a start can't be missed however the reset release falls
    assign start      = enable && (state == OFF || restart);
    assign warm_start = start && !booted && warm;

    // a window in which the counter never started reads as no edges at all
    assign result = seen ? count_fb : 8'd0;
    assign keep   = result > nref_q;
    assign error  = (result > nref_q) ? {1'b0, result} - {1'b0, nref_q} : {1'b0, nref_q} - {1'b0, result};

    always_comb begin
        state_next = state;
        if (!enable) begin
            state_next = OFF;
        end else if (warm_start) begin
            state_next = RUN;
        end else if (start) begin
            state_next = BIAS;
        end else if (state == BIAS && timer == BIAS_CYCLES - 8'd1) begin
            state_next = manual ? RUN : SEARCH;
        end else if (state == SEARCH && phase == DRAIN && timer == DRAIN_CYCLES - 8'd1 && bit_index == 3'd0) begin
            state_next = RUN;
        end
    end

    // outputs are flops so the analog side sees no decode glitches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= OFF;
            hold_q    <= 1'b1;
            cp_en_q   <= 1'b0;
            bias_en_q <= 1'b0;
        end else begin
            state     <= state_next;
            hold_q    <= state_next != RUN;
            cp_en_q   <= state_next == RUN;
            bias_en_q <= state_next != OFF;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            booted  <= 1'b0;
            settled <= 1'b0;
        end else begin
            booted  <= 1'b1;
            settled <= booted;
        end
    end

    // A warm start must not disturb a running loop, so the warm strap drives the
    // outputs through reset until the flops carry the same values one cycle later.
    assign warm_pending = warm && !settled;
    assign band         = warm_pending ? band_init : band_q;
    assign hold         = warm_pending ? 1'b0 : hold_q;
    assign cp_en        = warm_pending ? 1'b1 : cp_en_q;
    assign bias_en      = warm_pending ? 1'b1 : bias_en_q;

    // timer and search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_q    <= '0;
            nref_q    <= 8'd64;
            phase     <= SETTLE;
            bit_index <= 3'd5;
            timer     <= '0;
            gate      <= 1'b0;
            seen      <= 1'b0;
            count     <= '0;
            cal_fail  <= 1'b0;
        end else if (!enable) begin
            phase <= SETTLE;
            timer <= '0;
            gate  <= 1'b0;
        end else if (warm_start) begin
            band_q <= band_init;
            gate <= 1'b0;
        end else if (start) begin
            phase  <= SETTLE;
            timer  <= '0;
            gate   <= 1'b0;
            nref_q <= nref;
        end else begin
            case (state)
                BIAS: begin
                    timer <= timer + 8'd1;
                    if (timer == BIAS_CYCLES - 8'd1) begin
                        timer <= '0;
                        if (manual) begin
                            band_q <= manual_band;
                        end else begin
                            band_q    <= 6'b100000;
                            bit_index <= 3'd5;
                            phase     <= SETTLE;
                            cal_fail  <= 1'b0;
                        end
                    end
                end

                SEARCH: begin
                    timer <= timer + 8'd1;
                    case (phase)
                        SETTLE: begin
                            seen <= 1'b0;
                            if (timer == SETTLE_CYCLES - 8'd1) begin
                                timer <= '0;
                                gate  <= 1'b1;
                                phase <= WINDOW;
                            end
                        end

                        WINDOW: begin
                            seen <= seen || counting;
                            if (timer == nref_q - 8'd1) begin
                                timer <= '0;
                                gate  <= 1'b0;
                                phase <= DRAIN;
                            end
                        end

                        default: begin
                            seen <= seen || counting;
                            if (timer == DRAIN_CYCLES - 8'd1) begin
                                timer <= '0;
                                phase <= SETTLE;
                                count <= result;
                                if (!keep) begin
                                    band_q[bit_index] <= 1'b0;
                                end
                                if (bit_index == 3'd0) begin
                                    cal_fail <= error > 9'd3;
                                end else begin
                                    band_q[bit_index-3'd1] <= 1'b1;
                                    bit_index <= bit_index - 3'd1;
                                end
                            end
                        end
                    endcase
                end

                RUN: begin
                    if (manual) begin
                        band_q <= manual_band;
                    end else if (step_faster && band_q != 6'd0) begin
                        band_q <= band_q - 6'd1;
                    end else if (step_slower && band_q != 6'd63) begin
                        band_q <= band_q + 6'd1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
