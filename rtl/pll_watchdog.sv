`timescale 1ns / 1ps

module pll_watchdog (
    input  logic clk,
    input  logic rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    input  logic run,
    output logic ref_lost
);

    localparam logic [1:0] QUIET_EDGES = 2'd3;
    localparam logic [4:0] RETURN_EDGES = 5'd31;

    logic toggle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle <= 1'b0;
        end else begin
            toggle <= !toggle;
        end
    end

    // In lock the rising REF edge sits on the rising FB edge, so the first stage
    // samples on the falling FB edge, half a period clear of it.
    logic toggle_first;

    always_ff @(negedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_first <= 1'b0;
        end else begin
            toggle_first <= toggle;
        end
    end

    logic       toggle_sync;
    logic       toggle_last;
    logic [1:0] run_sync;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            run_sync    <= '0;
        end else begin
            toggle_sync <= toggle_first;
            toggle_last <= toggle_sync;
            run_sync    <= {run_sync[0], run};
        end
    end

    // The decision flops also take the falling edge, half a period after the
    // rising edge has shown whether the synchronised toggle moved, so REF_LOST
    // comes half a period sooner for the same limit.
    logic       armed;
    logic [1:0] quiet;
    logic [4:0] returned;
    logic       change;
    logic       silent;

    // three rising edges in a row without a change, four FB periods since the last
    assign change = toggle_sync != toggle_last;
    assign silent = !change && quiet == QUIET_EDGES - 2'd1;

    // armed in RUN from the first toggle seen
    always_ff @(negedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            armed    <= 1'b0;
            quiet    <= '0;
            returned <= '0;
            ref_lost <= 1'b0;
        end else if (!run_sync[1]) begin
            armed    <= 1'b0;
            quiet    <= '0;
            returned <= '0;
            ref_lost <= 1'b0;
        end else if (!armed) begin
            armed <= change;
        end else begin
            if (change) begin
                quiet <= '0;
            end else if (quiet != QUIET_EDGES) begin
                quiet <= quiet + 2'd1;
            end

            if (silent) begin
                ref_lost <= 1'b1;
                returned <= '0;
            end else if (ref_lost && change) begin
                returned <= returned + 5'd1;
                if (returned == RETURN_EDGES) begin
                    ref_lost <= 1'b0;
                end
            end
        end
    end

endmodule
