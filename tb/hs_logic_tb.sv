// Self-checking testbench of the wake-up protocol around the holdsense model

`timescale 1ns / 1ps

module hs_logic_tb;

    // Inputs change this long after the edge, as from a flop on the same clock.
    localparam real LAUNCH_NS = 0.5;

    logic       CLK = 1'b0;
    logic       EN = 1'b0;
    logic       WE = 1'b0;
    logic       PD = 1'b0;
    logic       RST_N = 1'b1;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    logic [1:0] WK = 2'd0;
    logic [3:0] Q;
    logic       READY;

    holdsense dut (.*);

    // clock
    real period_ns = 5.0;
    bit  clock_running = 1'b1;

    initial forever begin
        #(period_ns / 2.0);
        if (clock_running)
            CLK = ~CLK;
    end

    real edge_ns = 0.0;
    real ready_rise_ns = -1.0;

    initial forever begin
        @(posedge CLK);
        edge_ns = $realtime;
    end

    initial forever begin
        @(posedge READY);
        ready_rise_ns = $realtime;
    end

    int failures = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // cycles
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

    task automatic idle(input int cycles);
        repeat (cycles) cycle(1'b0, 1'b0, 6'd0, 4'd0);
    endtask

    task automatic write_word(input logic [5:0] address, input logic [3:0] data);
        cycle(1'b1, 1'b1, address, data);
    endtask

    // Q is compared just before the next edge.
    task automatic read_word(input logic [5:0] address, input logic [3:0] expected,
                             input string what);
        cycle(1'b1, 1'b0, address, 4'd0);
        #(period_ns - LAUNCH_NS - 0.1);
        check(Q === expected, $sformatf("%s: word %0d read %b, expected %b", what, address, Q,
                                        expected));
        #0.1;
        #(LAUNCH_NS);
    endtask

    task automatic power_down(input int cycles);
        PD = 1'b1;
        idle(cycles);
    endtask

    // READY must stay low after edges 1 to WK that sample PD low and rise at edge WK+1.
    task automatic check_ready_count(input string what);
        ready_rise_ns = -1.0;
        for (int count = 1; count <= int'(WK) + 1; count++) begin
            idle(1);
            if (count <= int'(WK))
                check(READY === 1'b0, $sformatf("%s: READY high after edge %0d, WK %0d", what,
                                                count, WK));
        end
        check(READY === 1'b1, $sformatf("%s: READY low after edge %0d, WK %0d", what,
                                        int'(WK) + 1, WK));
        check(ready_rise_ns == edge_ns,
              $sformatf("%s: READY rose at %0.3f ns, edge %0d at %0.3f ns", what,
                        ready_rise_ns, int'(WK) + 1, edge_ns));
    endtask

    function automatic logic [3:0] pattern(input int word);
        return 4'(word) ^ 4'(word >> 4) ^ 4'b0110;
    endfunction

    initial begin
        int blocked;
        logic [3:0] held_q;

        // reset released after an edge
        RST_N = 1'b0;
        idle(2);
        RST_N = 1'b1;
        check(READY === 1'b0, "READY high in the cycle that releases RST_N");
        check_ready_count("reset release");

        write_word(6'd5, 4'b1001);
        write_word(6'd6, 4'b0110);
        read_word(6'd5, 4'b1001, "first read");

        // READY edge for every WK at 5 ns and 4 ns
        for (int period = 5; period >= 4; period--) begin
            for (int count = 0; count < 4; count++) begin
                power_down(2);
                period_ns = real'(period);
                WK = 2'(count);
                idle(2);
                check(READY === 1'b0, "READY high in power-down");
                PD = 1'b0;
                check_ready_count($sformatf("wake at %0d ns", period));
                read_word(6'd6, 4'b0110, $sformatf("first read at %0d ns, WK %0d", period,
                                                   count));
                read_word(6'd5, 4'b1001, "second read");
            end
        end
        period_ns = 5.0;
        WK = 2'd1;
        idle(2);

        // reset asserted with the clock stopped
        @(posedge CLK);
        #(LAUNCH_NS);
        clock_running = 1'b0;
        #1.3;
        RST_N = 1'b0;
        #0.001;
        check(READY === 1'b0, "READY high just after RST_N fell with no clock");
        #7.0;
        check(READY === 1'b0, "READY high in reset with no clock");
        clock_running = 1'b1;
        idle(3);
        check(READY === 1'b0, "READY high in reset with the clock running");
        RST_N = 1'b1;
        check_ready_count("reset with the clock stopped");

        // reset asserted in the low phase while the clock runs
        @(negedge CLK);
        #0.7;
        RST_N = 1'b0;
        #0.001;
        check(READY === 1'b0, "READY high just after RST_N fell in the low phase");
        @(posedge CLK);
        #(LAUNCH_NS);
        RST_N = 1'b1;
        check_ready_count("reset in the low phase");

        // PD raised again during the wake count, which restarts it
        WK = 2'd3;
        power_down(2);
        PD = 1'b0;
        idle(2);
        check(READY === 1'b0, "READY high two edges into the wake count");
        power_down(2);
        check(READY === 1'b0, "READY high after PD was raised again");
        PD = 1'b0;
        check_ready_count("wake count restarted");

        // one-cycle PD pulse
        WK = 2'd0;
        held_q = Q;
        PD = 1'b1;
        #0.001;
        check(READY === 1'b0, "READY high just after PD rose");
        idle(1);
        PD = 1'b0;
        check(Q === held_q, "Q changed in a one-cycle power-down");
        check_ready_count("one-cycle PD pulse");
        read_word(6'd6, 4'b0110, "read after a one-cycle power-down");

        // accesses before READY are not performed, the second at the edge that raises READY
        WK = 2'd1;
        power_down(2);
        PD = 1'b0;
        held_q = Q;
        blocked = dut.blocked_accesses;
        write_word(6'd5, 4'b0000);
        cycle(1'b1, 1'b0, 6'd5, 4'd0);
        check(dut.blocked_accesses == blocked + 2,
              $sformatf("%0d of 2 accesses before READY counted as not performed",
                        dut.blocked_accesses - blocked));
        check(READY === 1'b1, "READY low after edge WK+1 with accesses refused");
        check(Q === held_q, "Q changed by a read before READY");
        read_word(6'd5, 4'b1001, "word written before READY");
        blocked = dut.blocked_accesses;

        // every word through a power-down
        WK = 2'd0;
        for (int word = 0; word < 64; word++)
            write_word(6'(word), pattern(word));
        read_word(6'd63, pattern(63), "last word before power-down");
        held_q = Q;
        power_down(20);
        check(Q === held_q, "Q not held through power-down");
        PD = 1'b0;
        check_ready_count("wake before the full read");
        for (int word = 0; word < 64; word++)
            read_word(6'(word), pattern(word), "full read after wake-up");
        check(dut.blocked_accesses == blocked, "accesses refused after READY rose");
        check(dut.corrupted_accesses == 0, "access before VDDP was up");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
