// Short run of the holdsense model at 200 MHz that prints the model's own figures

`timescale 1ns / 1ps

module hs_model_run #(
    // 1: the model as a chip team instantiates it, with its own defaults. The model bench runs it
    // so, and again with 0 and every stage, energy and current below fitted at its corner.
    parameter bit  AS_SHIPPED    = 1'b1,
    // supply of this run's power-down current, and the model's in the fitted run
    parameter real VDD_V         = 1.80,
    parameter real T_CLK_WL_NS   = 0.0,
    parameter real T_WL_SAE_NS   = 0.0,
    parameter real T_RESOLVE_NS  = 0.0,
    parameter real T_OUT_RISE_NS = 0.0,
    parameter real T_OUT_FALL_NS = 0.0,
    parameter real T_RAMP_NS     = 0.0,
    parameter real E_READ_PJ     = 0.0,
    parameter real E_WRITE_PJ    = 0.0,
    parameter real E_IDLE_PJ     = 0.0,
    parameter real I_PD_UA       = 0.0
);

    localparam real PERIOD_NS = 5.0;

    // Inputs change this long after the edge, as from a flop on the same clock.
    localparam real LAUNCH_NS = 0.5;

    logic       CLK = 1'b0;
    logic       EN = 1'b0;
    logic       WE = 1'b0;
    logic       PD = 1'b0;
    logic       RST_N = 1'b0;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    logic [1:0] WK = 2'd0;
    logic [3:0] Q;
    logic       READY;

    if (AS_SHIPPED) begin : model
        holdsense dut (.*);
    end else begin : model
        holdsense #(
            .VDD_V        (VDD_V),
            .T_CLK_WL_NS  (T_CLK_WL_NS),
            .T_WL_SAE_NS  (T_WL_SAE_NS),
            .T_RESOLVE_NS (T_RESOLVE_NS),
            .T_OUT_RISE_NS(T_OUT_RISE_NS),
            .T_OUT_FALL_NS(T_OUT_FALL_NS),
            .T_RAMP_NS    (T_RAMP_NS),
            .E_READ_PJ    (E_READ_PJ),
            .E_WRITE_PJ   (E_WRITE_PJ),
            .E_IDLE_PJ    (E_IDLE_PJ),
            .I_PD_UA      (I_PD_UA)
        ) dut (.*);
    end

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    real last_q_change_ns = -1.0;

    // A plain always @(Q) here is turned into combinational logic by Verilator and misses
    // changes, so the process waits on Q explicitly.
    initial forever begin
        @(Q);
        last_q_change_ns = $realtime;
    end

    int  errors = 0;
    int  checked_reads = 0;
    real access_ns = -1.0;
    real wake_ns = -1.0;
    real power_mw = -1.0;
    real pd_current_ua = -1.0;
    real pd_fall_ns;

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

    // Q is checked just before the next edge, and its last change before then is the access.
    task automatic check_read(input real edge_ns, input logic [3:0] expected, input bit wake);
        real q_valid_ns;
        #(PERIOD_NS - 0.1);
        checked_reads++;
        if (Q !== expected) begin
            errors++;
            $display("read at %0.3f ns: Q = %b, expected %b", edge_ns, Q, expected);
        end else if (last_q_change_ns > edge_ns) begin
            q_valid_ns = last_q_change_ns;
            if (q_valid_ns - edge_ns > access_ns)
                access_ns = q_valid_ns - edge_ns;
            if (wake && wake_ns < 0.0)
                wake_ns = q_valid_ns - pd_fall_ns;
        end
    endtask

    task automatic read(input logic [5:0] address, input logic [3:0] expected,
                        input bit wake = 1'b0);
        EN = 1'b1;
        WE = 1'b0;
        A = address;
        @(posedge CLK);
        fork
            check_read($realtime, expected, wake);
        join_none
        #(LAUNCH_NS);
        EN = 1'b0;
    endtask

    // Every Q bit rises and falls over these four words.
    localparam logic [15:0] PATTERN = 16'b0000_1111_0101_1010;

    function automatic logic [3:0] pattern(input int word);
        return PATTERN[word * 4 +: 4];
    endfunction

    initial begin
        real energy_start_pj;
        real pd_start_ns;

        // reset, released after an edge
        repeat (2) @(posedge CLK);
        #(LAUNCH_NS);
        RST_N = 1'b1;
        while (READY !== 1'b1)
            cycle(1'b0, 1'b0, 6'd0, 4'd0);

        // writes and reads
        model.dut.clear_energy();
        for (int word = 0; word < 4; word++)
            cycle(1'b1, 1'b1, 6'(word * 17), pattern(word));
        for (int word = 0; word < 4; word++)
            read(6'(word * 17), pattern(word));
        read(6'd0, pattern(0));
        power_mw = model.dut.average_power_mw();

        // power-down
        cycle(1'b0, 1'b0, 6'd0, 4'd0);
        PD = 1'b1;
        repeat (2) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        energy_start_pj = model.dut.energy_pj();
        pd_start_ns = $realtime;
        repeat (20) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        pd_current_ua = (model.dut.energy_pj() - energy_start_pj) / ($realtime - pd_start_ns)
                        / VDD_V * 1.0e3;

        // wake-up with WK = 0, first read at the edge after READY rises
        PD = 1'b0;
        pd_fall_ns = $realtime;
        do
            cycle(1'b0, 1'b0, 6'd0, 4'd0);
        while (READY !== 1'b1);
        read(6'd17, pattern(1), 1'b1);
        for (int word = 0; word < 4; word++)
            read(6'(word * 17), pattern(word));
        repeat (2) cycle(1'b0, 1'b0, 6'd0, 4'd0);

        if (access_ns > 0.0)
            $display("model_access_ns = %0.4f", access_ns);
        if (wake_ns > 0.0)
            $display("model_wake_ns = %0.4f", wake_ns);
        if (power_mw > 0.0)
            $display("model_power_mw = %0.4f", power_mw);
        if (pd_current_ua >= 0.0)
            $display("model_pd_current_ua = %0.4f", pd_current_ua);
        $display("model_errors = %0d", errors);

        if (errors != 0 || checked_reads != 10 || access_ns <= 0.0 || wake_ns <= 0.0
            || power_mw <= 0.0 || pd_current_ua < 0.0 || model.dut.blocked_accesses != 0
            || model.dut.corrupted_accesses != 0)
            $fatal(1, "model run failed");
        $finish(0);
    end

endmodule
