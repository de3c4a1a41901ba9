`timescale 1ns / 1ps

module reset_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb = 1'b0;
    logic        fbq = 1'b0;
    logic        q4 = 1'b0;
    logic        wlo = 1'b0;
    logic        whi = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic        re = 1'b0;
    logic        warm = 1'b0;
    logic [5:0]  band_init = 6'd21;
    logic [15:0] rdata;
    logic [5:0]  band;
    logic        hold;
    logic        cp_en;
    logic        bias_en;
    logic        lock;

    pll_ctrl dut (.*);

    // 50 mhz reference, divider states of an 800 mhz oscillator
    always #10 clk = !clk;
    always #2.5 q4 = !q4;
    always @(posedge q4) begin
        fb  <= !fbq;
        fbq <= fb;
    end

    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int total = 0;
        for (int i = 0; i < width; i++) begin
            if ($isunknown(value[i])) total++;
        end
        return total;
    endfunction

    task automatic count_unknown(output int total);
        total = unknown_bits({10'd0, band}, 6) + unknown_bits({15'd0, hold}, 1)
              + unknown_bits({15'd0, cp_en}, 1) + unknown_bits({15'd0, bias_en}, 1)
              + unknown_bits({15'd0, lock}, 1);
        re = 1'b1;
        for (int a = 0; a < 16; a++) begin
            addr = a[3:0];
            #0.1;
            total += unknown_bits(rdata, 16);
        end
        re = 1'b0;
        addr = '0;
        #0.1;
        total += unknown_bits(rdata, 16);
    endtask

    // reset with the clocks running, synchronous release, then read every
    // output at once, after the reset synchronisers, and once the lock
    // detector has run its first 32 cycles on the FB count
    task automatic run_reset(input logic warm_start, output int total);
        int first;
        int later;
        int settled;
        warm = warm_start;
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        count_unknown(first);
        repeat (3) @(posedge clk);
        #1 count_unknown(later);
        repeat (40) @(posedge clk);
        #1 count_unknown(settled);
        total = first + later + settled;
    endtask

    int cold;
    int hot;

    initial begin
        run_reset(1'b0, cold);
        run_reset(1'b1, hot);
        $display("reset_unknown_cold = %0d", cold);
        $display("reset_unknown_warm = %0d", hot);
        $display("reset_unknown = %0d", cold + hot);
        $finish;
    end

endmodule
