model_macro: whole macro, reads of both values on every Q bit, one write and two idle cycles
* The model bench writes the stimulus and the cell presets into the run folder beside this deck.

.param clk_duty=0.3
.param tclk_ns=5.0

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_bit.spice
.include $ROOT/netlist/hs_timing.spice
.include $ROOT/netlist/hs_wake_seq.spice
.include $ROOT/netlist/holdsense.spice
.include $ROOT/benches/bench_io.spice

* supplies: the macro alone on vdd, bench drivers and loads on vddb
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

vs_clk s_clk 0 pulse(0 {vdd} {tclk_ns*1n} 100p 100p {clk_duty*tclk_ns*1n-100p} {tclk_ns*1n})
.include model_macro_stimulus.inc
vs_pd s_pd 0 0
vs_rst_n s_rst_n 0 {vdd}
vs_wk1 s_wk1 0 0
vs_wk0 s_wk0 0 0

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
xin_pd s_pd pd vddb 0 bench_driver
xin_rst_n s_rst_n rst_n vddb 0 bench_driver
xin_wk1 s_wk1 wk1 vddb 0 bench_driver
xin_wk0 s_wk0 wk0 vddb 0 bench_driver

xdut clk en we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 pd wk1 wk0 rst_n ready vdd 0 holdsense

xload_q3 q3 clk vddb 0 bench_load
xload_q2 q2 clk vddb 0 bench_load
xload_q1 q1 clk vddb 0 bench_load
xload_q0 q0 clk vddb 0 bench_load
xload_ready ready clk vddb 0 bench_load

* the run ends 0.3 periods past the last cycle's end, so that cycle's edge and window are whole
.tran 100p {(model_cycles+1.3)*tclk_ns*1n} 0 1n
* same charge tolerance as rw, so both read the macro alike
* KLU and gmin stepping from the start, as in rw (design notes, cost of the testbenches)
.options chgtol=2e-14 klu noopiter

.control
set num_threads=1
save v(clk) v(vdd) i(vdd) v(q0) v(q1) v(q2) v(q3) v(xdut.vddp)
save v(xdut.wl0) v(xdut.sae) v(xdut.so0) v(xdut.sob0)
run
write model_macro.raw
.endc
.end
