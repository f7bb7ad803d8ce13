// Reset test: no output of the holdsense model may be X or Z once RST_N has been asserted

`timescale 1ns / 1ps

module hs_reset_tb;

    localparam real PERIOD_NS = 5.0;
    localparam real LAUNCH_NS = 0.5;

    logic       CLK = 1'b0;
    logic       EN = 1'b0;
    logic       WE = 1'b0;
    logic       PD = 1'b0;
    logic       RST_N;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    logic [1:0] WK = 2'd1;
    logic [3:0] Q;
    logic       READY;

    holdsense dut (.*);

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // Outputs are sampled at every clock edge and halfway between edges.
    int  unknowns = 0;
    int  samples = 0;
    bit  sampling = 1'b0;

    initial forever begin
        #(PERIOD_NS / 4.0);
        if (sampling) begin
            samples++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if ($isunknown(Q[bit_index]))
                    unknowns++;
            if ($isunknown(READY))
                unknowns++;
        end
    end

    task automatic cycle(input logic enable, input logic write, input logic [5:0] address,
                         input logic [3:0] data);
        EN = enable;
        WE = write;
        A = address;
        D = data;
        @(posedge CLK);
        #(LAUNCH_NS);
        EN = 1'b0;
    endtask

    initial begin
        // RST_N starts unknown, so its fall is an event the sequencer sees.
        #1.0;
        RST_N = 1'b0;
        @(posedge CLK);
        sampling = 1'b1;
        #(LAUNCH_NS);
        repeat (2) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        RST_N = 1'b1;
        repeat (3) cycle(1'b0, 1'b0, 6'd0, 4'd0);

        // writes and reads of written words only
        cycle(1'b1, 1'b1, 6'd9, 4'b1100);
        cycle(1'b1, 1'b1, 6'd40, 4'b0011);
        cycle(1'b1, 1'b0, 6'd9, 4'd0);
        cycle(1'b1, 1'b0, 6'd40, 4'd0);

        // power-down, wake-up and a read
        PD = 1'b1;
        repeat (4) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        PD = 1'b0;
        repeat (3) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        cycle(1'b1, 1'b0, 6'd9, 4'd0);

        // reset again in the low phase
        @(negedge CLK);
        #0.7;
        RST_N = 1'b0;
        repeat (2) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        RST_N = 1'b1;
        repeat (3) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        cycle(1'b1, 1'b0, 6'd40, 4'd0);
        repeat (2) cycle(1'b0, 1'b0, 6'd0, 4'd0);

        $display("outputs sampled %0d times", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
