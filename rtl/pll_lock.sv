`timescale 1ns / 1ps

module pll_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       arm,
    input  logic [3:0] code,
    input  logic [7:0] fb_gray,
    output logic       lock,
    output logic       lost
);

    // code is {fb, fb retimed, fbq, fbq retimed} as sampled on the reference
    // edge. fbq follows fb by 5 ns and each retimed copy follows its source by
    // 2.5 ns, so from the rising fb edge the code runs 1000, 1100, 1110, 1111,
    // 0111, 0011, 0001, 0000 in steps of 2.5 ns. position p means the reference
    // edge came 2.5p to 2.5(p+1) ns after the rising fb edge. the phase
    // detector compares the same rising fb edge, so zero phase error is the
    // boundary between positions 7 and 0. positions 6, 7, 0 and 1 lie within
    // 5 ns, positions 3 and 4 beyond 7.5 ns.
    logic       valid;
    logic [2:0] position;

    always_comb begin
        valid    = 1'b1;
        position = 3'd0;
        case (code)
            4'b1000: position = 3'd0;
            4'b1100: position = 3'd1;
            4'b1110: position = 3'd2;
            4'b1111: position = 3'd3;
            4'b0111: position = 3'd4;
            4'b0011: position = 3'd5;
            4'b0001: position = 3'd6;
            4'b0000: position = 3'd7;
            default: valid = 1'b0;
        endcase
    end

    logic       near;
    logic       far;
    logic [2:0] position_last;
    logic       valid_last;
    logic [2:0] move;
    logic       jump;

    assign near = valid && (position == 3'd6 || position == 3'd7 || position == 3'd0 || position == 3'd1);
    assign far  = !valid || position == 3'd3 || position == 3'd4;
    assign move = position - position_last;
    assign jump = valid && valid_last && move >= 3'd3 && move <= 3'd5;

    // FB edges over the 32 cycles of the phase test, from the free-running count
    // taken where the run starts; both readings lag by the same synchroniser
    logic [7:0] fb_total;
    logic [7:0] fb_start;
    logic [7:0] fb_edges;
    logic       counted;

    assign fb_total = fb_gray ^ (fb_gray >> 1) ^ (fb_gray >> 2) ^ (fb_gray >> 3) ^ (fb_gray >> 4)
                    ^ (fb_gray >> 5) ^ (fb_gray >> 6) ^ (fb_gray >> 7);

    assign fb_edges = fb_total - fb_start;
    assign counted  = fb_edges >= 8'd31 && fb_edges <= 8'd33;

    // slip record over the last 32 cycles
    logic [31:0] history;
    logic [5:0]  far_total;
    logic [5:0]  far_total_next;
    logic [2:0]  far_run;
    logic [5:0]  near_run;
    logic [1:0]  armed;

    assign far_total_next = far_total + {5'd0, far} - {5'd0, history[31]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position_last <= '0;
            valid_last    <= 1'b0;
            history       <= '0;
            far_total     <= '0;
        end else begin
            position_last <= position;
            valid_last    <= valid;
            history       <= {history[30:0], far};
            far_total     <= far_total_next;
        end
    end

    // loss of lock
    always_comb begin
        lost = 1'b0;
        if (lock) begin
            if (far && far_run == 3'd3) begin
                lost = 1'b1;
            end
            if (far_total_next >= 6'd4) begin
                lost = 1'b1;
            end
            if (jump) begin
                lost = 1'b1;
            end
        end
    end

    // the synchronisers hold two samples from before arming
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed <= '0;
        end else begin
            armed <= {armed[0], arm};
        end
    end

    // a run that ends with the wrong count starts again, as at a harmonic
    logic restart;

    assign restart = !near || lost || (near_run == 6'd31 && !counted);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            far_run  <= '0;
            near_run <= '0;
            fb_start <= '0;
            lock     <= 1'b0;
        end else if (!arm || !armed[1]) begin
            far_run  <= '0;
            near_run <= '0;
            fb_start <= fb_total;
            lock     <= 1'b0;
        end else begin
            if (!far) begin
                far_run <= '0;
            end else if (far_run != 3'd7) begin
                far_run <= far_run + 3'd1;
            end

            if (restart) begin
                near_run <= '0;
                fb_start <= fb_total;
            end else if (near_run != 6'd32) begin
                near_run <= near_run + 6'd1;
            end

            if (lost) begin
                lock <= 1'b0;
            end else if (near && near_run == 6'd31 && counted) begin
                lock <= 1'b1;
            end
        end
    end

endmodule
