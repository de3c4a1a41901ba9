`timescale 1ns / 1ps

module pll_gray (
    input  logic       fb,
    input  logic       rst_n,
    output logic [7:0] gray
);

    logic [7:0] total;
    logic [7:0] total_next;

    assign total_next = total + 8'd1;

    // one bit changes an edge, so a sample taken on the reference is a value the counter held
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            total <= '0;
            gray  <= '0;
        end else begin
            total <= total_next;
            gray  <= total_next ^ (total_next >> 1);
        end
    end

endmodule
