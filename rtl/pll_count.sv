`timescale 1ns / 1ps

module pll_count (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       gate,
    output logic       counting,
    output logic [7:0] count
);

    logic gate_first;
    logic counting_last;

    // gate comes from the reference domain
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gate_first    <= 1'b0;
            counting      <= 1'b0;
            counting_last <= 1'b0;
        end else begin
            gate_first    <= gate;
            counting      <= gate_first;
            counting_last <= counting;
        end
    end

    // restart on the first counted edge, hold once the gate has closed
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (counting && !counting_last) begin
            count <= 8'd1;
        end else if (counting && count != 8'hff) begin
            count <= count + 8'd1;
        end
    end

endmodule
