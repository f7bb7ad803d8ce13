// The wake-up sequencer holds READY low for a pin-set number of clock edges after power-down or
// reset. PD high or RST_N low clears it at once. Once both are released, each rising edge of the
// gated clock (CLK OR PD, held high through power-down) advances a two-bit count, and the
// (WK+1)-th such edge raises READY, which then stays high until the next clear.

`timescale 1ns / 1ps

module hs_wake_seq (
    input  logic       sclk,
    input  logic       pd,
    input  logic       rst_n,
    input  logic [1:0] wk,
    output logic       ready
);

    logic [1:0] count;
    logic       clear_n;

    assign clear_n = rst_n & ~pd;

    always_ff @(posedge sclk or negedge clear_n) begin
        if (!clear_n) begin
            count <= 2'd0;
            ready <= 1'b0;
        end else if (!ready) begin
            if (count >= wk)
                ready <= 1'b1;
            else
                count <= count + 2'd1;
        end
    end

endmodule
