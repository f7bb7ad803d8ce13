model_pd: whole macro in the settled power-down state, then PD released and VDDP ramped up
* Power-down current is averaged over edges 4 to 8 as in the leak testbench. PD falls 0.5 ns after
* edge 8, and the ramp runs from VDDP at 0 V, its slowest start. The sequencer is its routed kit
* cells, as in the leak testbench, so its current is counted.

.param tclk_ns=5.0

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_bit.spice
.include $ROOT/netlist/hs_timing.spice
.include $ROOT/netlist/hs_wake_seq_cells.spice
.include $ROOT/netlist/holdsense.spice
.include $ROOT/benches/bench_io.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

vs_clk s_clk 0 pulse(0 {vdd} {tclk_ns*1n} 100p 100p {0.5*tclk_ns*1n-100p} {tclk_ns*1n})
* the source falls 0.4 ns after edge 8, so the driven pin crosses about 0.5 ns after it
vs_pd s_pd 0 pwl(0 {vdd} {8*tclk_ns*1n+0.4n} {vdd} {8*tclk_ns*1n+0.5n} 0)
vs_rst_n s_rst_n 0 {vdd}
vs_low s_low 0 0

xin_clk s_clk clk vddb 0 bench_driver
xin_pd s_pd pd vddb 0 bench_driver
xin_rst_n s_rst_n rst_n vddb 0 bench_driver
xin_low s_low low vddb 0 bench_driver

xdut clk low low low low low low low low low low low low q3 q2 q1 q0 pd low low rst_n ready vdd 0 holdsense

xload_q3 q3 clk vddb 0 bench_load
xload_q2 q2 clk vddb 0 bench_load
xload_q1 q1 clk vddb 0 bench_load
xload_q0 q0 clk vddb 0 bench_load
xload_ready ready clk vddb 0 bench_load

.include $ROOT/tests/cases/pd_state.inc

.tran 100p {11*tclk_ns*1n} 0 200p
* KLU and gmin stepping from the start, as in rw (design notes, cost of the testbenches)
.options klu noopiter

.control
set num_threads=1
save v(clk) v(vdd) i(vdd) v(pd) v(xdut.vddp)
run
write model_pd.raw
.endc
.end
