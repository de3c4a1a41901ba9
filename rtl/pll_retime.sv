`timescale 1ns / 1ps

module pll_retime (
    input  logic q4,
    input  logic rst_n,
    input  logic fb,
    input  logic fbq,
    output logic fb_late,
    output logic fbq_late
);

    // fb and fbq change on the rising q4 edge, so the falling edge samples them
    // half a q4 period after each change
    always_ff @(negedge q4 or negedge rst_n) begin
        if (!rst_n) begin
            fb_late  <= 1'b0;
            fbq_late <= 1'b0;
        end else begin
            fb_late  <= fb;
            fbq_late <= fbq;
        end
    end

endmodule
