wake: whole macro from a 1 us power-down with VDDP and bitlines at 0 V, sequencer in d_cosim
* The array starts at its pattern and Q at an old word by .ic. After the long power-down, reads
* cover every column and both values. A write and then a read are each launched at the edge
* that a short power-down follows, and both must come back right after wake-up.

.param clk_duty=0.5
.param tclk_ns=5.0
.param wk=0

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_slice.spice
.include $ROOT/netlist/hs_bit.spice
.include $ROOT/netlist/hs_timing.spice
.include $ROOT/netlist/hs_wake_seq.spice
.include $ROOT/netlist/holdsense.spice
.include $ROOT/benches/bench_io.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* CLK is held low until a few edges before the long power-down ends. The clock reaches only the
* always-on gates in power-down, and the leak testbench runs that state with CLK toggling, so
* the idle periods before would cost most of this run's time points for nothing.
.param clock_start={e_wake-4}
vs_clk s_clk 0 pulse(0 {vdd} {clock_start*tclk_ns*1n} 100p 100p {clk_duty*tclk_ns*1n-100p} {tclk_ns*1n})
.include $ROOT/tests/cases/wake_stimulus.inc
vs_rst_n s_rst_n 0 {vdd}
vs_wk1 s_wk1 0 {vdd*floor(wk/2)}
vs_wk0 s_wk0 0 {vdd*(wk-2*floor(wk/2))}

xin_clk s_clk clk vddb 0 bench_driver
xin_en s_en clk en vddb 0 bench_launch
xin_we s_we clk we vddb 0 bench_launch
xin_a5 s_a5 clk a5 vddb 0 bench_launch
xin_a4 s_a4 clk a4 vddb 0 bench_launch
xin_a3 s_a3 clk a3 vddb 0 bench_launch
xin_a2 s_a2 clk a2 vddb 0 bench_launch
xin_a1 s_a1 clk a1 vddb 0 bench_launch
xin_a0 s_a0 clk a0 vddb 0 bench_launch
xin_d3 s_d3 clk d3 vddb 0 bench_launch
xin_d2 s_d2 clk d2 vddb 0 bench_launch
xin_d1 s_d1 clk d1 vddb 0 bench_launch
xin_d0 s_d0 clk d0 vddb 0 bench_launch
xin_pd s_pd clk pd vddb 0 bench_launch
xin_rst_n s_rst_n rst_n vddb 0 bench_driver
xin_wk1 s_wk1 wk1 vddb 0 bench_driver
xin_wk0 s_wk0 wk0 vddb 0 bench_driver

xdut clk en we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 pd wk1 wk0 rst_n ready vdd 0 holdsense

xload_q3 q3 clk vddb 0 bench_load
xload_q2 q2 clk vddb 0 bench_load
xload_q1 q1 clk vddb 0 bench_load
xload_q0 q0 clk vddb 0 bench_load
xload_ready ready clk vddb 0 bench_load

.include $ROOT/tests/cases/pd_state.inc

* A largest step of 5 ns lets the microsecond of power-down go in 200 points. Against 1 ns it
* took 8 % of the iterations off and moved the wake time and the clamp release by 2 ps or less
* at tt_025C_1v80 and ss_000C_1v62 (design notes, cost of the testbenches).
.tran 100p {t_stop} 0 5n
* As in rw, a charge tolerance of 2e-14 C: at tt_025C_1v80 it took 20 % of the time points off
* and moved the wake time by 0.5 ps and the clamp release by 8 ps (design notes).
* KLU, gmin stepping from the start and device bypass, as in rw (design notes, cost of the
* testbenches)
.options chgtol=2e-14 klu noopiter bypass=1

.control
set num_threads=1
save v(clk) v(pd) v(ready) v(q0) v(q1) v(q2) v(q3) v(xdut.clamp) v(xdut.vddp) i(vdd)
foreach bit 0 1 2 3
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xbit{$bit}.xslice.xcol0_xc{$row}_q)
    foreach column 1 2 3
      save v(xdut.xbit{$bit}.xcol{$column}.xc{$row}.q)
    end
  end
end
run
rusage all
write wake.raw
.endc
.end
