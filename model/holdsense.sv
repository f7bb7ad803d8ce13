// Real-number model of the holdsense macro: a 64 x 4 array with the macro's own pins, its access
// time written as the sum of its stages, and its supply energy counted per cycle. The real
// hs_wake_seq runs inside it on CLK OR PD, and an access launched while READY is low is dropped
// and counted. VDDP ramps up after PD falls, and an access before it is up leaves X behind.

`timescale 1ns / 1ps

module holdsense #(
    // Defaults are the model bench's fit at tt_025C_1v80, typed from its output (signoff sim of
    // the bench model on commit ac74981); the datasheet's model table gives the same figures.
    parameter real VDD_V         = 1.80,
    parameter real T_CLK_WL_NS   = 0.4802,
    parameter real T_WL_SAE_NS   = 0.4058,
    parameter real T_RESOLVE_NS  = 0.2219,
    parameter real T_OUT_RISE_NS = 0.1177,
    parameter real T_OUT_FALL_NS = 0.1277,
    // PD falling to VDDP at 95 %
    parameter real T_RAMP_NS     = 1.3816,
    parameter real E_READ_PJ     = 7.3975,
    parameter real E_WRITE_PJ    = 5.3610,
    parameter real E_IDLE_PJ     = 0.3647,
    parameter real I_PD_UA       = 0.0086
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       WE,
    input  logic       PD,
    input  logic       RST_N,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic [1:0] WK,
    output logic [3:0] Q,
    output logic       READY
);

    localparam real T_SENSE_NS = T_CLK_WL_NS + T_WL_SAE_NS + T_RESOLVE_NS;
    localparam real T_ACCESS_RISE_NS = T_SENSE_NS + T_OUT_RISE_NS;
    localparam real T_ACCESS_FALL_NS = T_SENSE_NS + T_OUT_FALL_NS;
    localparam real T_ACCESS_MAX_NS = T_ACCESS_RISE_NS > T_ACCESS_FALL_NS ?
                                      T_ACCESS_RISE_NS : T_ACCESS_FALL_NS;

    // VDDP follows 1 - exp(-t/tau) and reaches 95 % at T_RAMP_NS
    localparam real RAMP_TAU_NS = T_RAMP_NS / 2.995732;

    logic [3:0] memory [64];

    int  blocked_accesses;
    int  corrupted_accesses;
    int  reads;
    int  writes;
    real vddp;

    real cycle_energy_pj;
    real pd_energy_pj;
    real energy_start_ns;
    real pd_rise_ns;
    real pd_fall_ns;

    // sequencer
    logic sclk;

    assign sclk = CLK | PD;

    hs_wake_seq sequencer (
        .sclk (sclk),
        .pd   (PD),
        .rst_n(RST_N),
        .wk   (WK),
        .ready(READY)
    );

    // power-on state
    // Q starts at 0 by choice: the output latch powers up at either level in transistors.
    initial begin
        for (int word = 0; word < 64; word++)
            memory[word] = 4'bxxxx;
        Q = 4'b0000;
        blocked_accesses = 0;
        corrupted_accesses = 0;
        reads = 0;
        writes = 0;
        cycle_energy_pj = 0.0;
        pd_energy_pj = 0.0;
        energy_start_ns = 0.0;
        pd_rise_ns = 0.0;
        pd_fall_ns = -1.0e9;
        vddp = VDD_V;
    end

    // periphery supply
    // VDDP is taken as 0 V through power-down, the case after a long sleep, and ramps from there.
    function automatic real vddp_now();
        if (PD)
            return 0.0;
        return VDD_V * (1.0 - $exp(-($realtime - pd_fall_ns) / RAMP_TAU_NS));
    endfunction

    always @(posedge PD) begin
        pd_rise_ns = $realtime;
        vddp = 0.0;
    end

    always @(negedge PD) begin
        if ($realtime > 0.0) begin
            pd_energy_pj += pd_energy_since(later(pd_rise_ns, energy_start_ns));
            pd_fall_ns = $realtime;
        end
    end

    initial forever begin
        #(T_RAMP_NS / 20.0);
        vddp = vddp_now();
    end

    // energy and power
    function automatic real later(real first_ns, real second_ns);
        return first_ns > second_ns ? first_ns : second_ns;
    endfunction

    function automatic real pd_energy_since(real start_ns);
        return I_PD_UA * VDD_V * ($realtime - start_ns) * 1.0e-3;
    endfunction

    function automatic real energy_pj();
        real total;
        total = cycle_energy_pj + pd_energy_pj;
        if (PD)
            total += pd_energy_since(later(pd_rise_ns, energy_start_ns));
        return total;
    endfunction

    function automatic real average_power_mw();
        if ($realtime <= energy_start_ns)
            return 0.0;
        return energy_pj() / ($realtime - energy_start_ns);
    endfunction

    task automatic clear_energy();
        cycle_energy_pj = 0.0;
        pd_energy_pj = 0.0;
        energy_start_ns = $realtime;
    endtask

    // accesses
    // Each bit of Q changes at the access time of its own edge.
    task automatic drive_q(input logic [3:0] data);
        logic [3:0] rising;
        logic [3:0] falling;
        logic [3:0] unknown;

        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            rising[bit_index] = data[bit_index] === 1'b1 && Q[bit_index] !== 1'b1;
            falling[bit_index] = data[bit_index] === 1'b0 && Q[bit_index] !== 1'b0;
            unknown[bit_index] = data[bit_index] !== 1'b1 && data[bit_index] !== 1'b0;
        end

        fork
            begin
                #(T_ACCESS_RISE_NS);
                Q = Q | rising;
            end
            begin
                #(T_ACCESS_FALL_NS);
                Q = Q & ~falling;
            end
            begin
                #(T_ACCESS_MAX_NS);
                for (int bit_index = 0; bit_index < 4; bit_index++)
                    if (unknown[bit_index])
                        Q[bit_index] = 1'bx;
            end
        join_none
    endtask

    always @(posedge CLK) begin
        if (PD) begin
            if (EN !== 1'b0) begin
                blocked_accesses++;
                $warning("holdsense: access at %0.3f ns in power-down, not performed", $realtime);
            end
        end else if (EN !== 1'b0 && READY !== 1'b1) begin
            blocked_accesses++;
            cycle_energy_pj += E_IDLE_PJ;
            $warning("holdsense: access at %0.3f ns with READY low, not performed", $realtime);
        end else if (EN === 1'b1) begin
            if (vddp_now() < 0.95 * VDD_V) begin
                corrupted_accesses++;
                $warning("holdsense: access at %0.3f ns before VDDP is up", $realtime);
            end

            if (WE === 1'b1) begin
                writes++;
                cycle_energy_pj += E_WRITE_PJ;
                memory[A] = vddp_now() < 0.95 * VDD_V ? 4'bxxxx : D;
            end else begin
                reads++;
                cycle_energy_pj += E_READ_PJ;
                drive_q(vddp_now() < 0.95 * VDD_V ? 4'bxxxx : memory[A]);
            end
        end else begin
            cycle_energy_pj += E_IDLE_PJ;
        end
    end

endmodule
