`timescale 1ns / 1ps

module pll_track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       lock,
    input  logic       wlo,
    input  logic       whi,
    input  logic [5:0] band,
    output logic       faster,
    output logic       slower,
    output logic       limit,
    output logic [7:0] steps
);

    localparam logic [3:0] HELD_CYCLES = 4'd15;
    localparam logic [6:0] PAUSE_CYCLES = 7'd127;

    logic [3:0] high_run;
    logic [3:0] low_run;
    logic [6:0] pause;
    logic       lock_last;
    logic       high_due;
    logic       low_due;

    assign high_due = active && pause == '0 && whi && !wlo && high_run == HELD_CYCLES;
    assign low_due  = active && pause == '0 && wlo && !whi && low_run == HELD_CYCLES;

    assign faster = high_due && band != 6'd0;
    assign slower = low_due && band != 6'd63;
    assign limit  = (high_due && band == 6'd0) || (low_due && band == 6'd63);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_run <= '0;
            low_run  <= '0;
            pause    <= '0;
        end else if (!active) begin
            high_run <= '0;
            low_run  <= '0;
            pause    <= '0;
        end else if (high_due || low_due) begin
            high_run <= '0;
            low_run  <= '0;
            pause    <= PAUSE_CYCLES;
        end else begin
            if (pause != '0) begin
                pause <= pause - 7'd1;
            end
            high_run <= (whi && !wlo && high_run != HELD_CYCLES) ? high_run + 4'd1 : (whi && !wlo ? high_run : 4'd0);
            low_run  <= (wlo && !whi && low_run != HELD_CYCLES) ? low_run + 4'd1 : (wlo && !whi ? low_run : 4'd0);
        end
    end

    // steps since lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_last <= 1'b0;
            steps     <= '0;
        end else begin
            lock_last <= lock;
            if (lock && !lock_last) begin
                steps <= '0;
            end else if ((faster || slower) && steps != 8'hff) begin
                steps <= steps + 8'd1;
            end
        end
    end

endmodule
