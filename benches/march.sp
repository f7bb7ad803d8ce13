march: whole macro, March C- over every word with solid (checker=0) or checkerboard (checker=1) data
* Outside CI: 643 cycles a run. The cells start where the operating point leaves them, since the
* first element writes every word.

.param clk_duty=0.3
.param tclk_ns=5.0
.param checker=0

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_slice.spice
.include $ROOT/netlist/hs_bit.spice
.include $ROOT/netlist/hs_timing.spice
.include $ROOT/netlist/hs_wake_seq.spice
.include $ROOT/netlist/holdsense.spice
.include $ROOT/benches/bench_io.spice

* supplies: the macro alone on vdd, bench drivers and loads on vddb
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clock and inputs, 100 ps edges
vs_clk s_clk 0 pulse(0 {vdd} {tclk_ns*1n} 100p 100p {clk_duty*tclk_ns*1n-100p} {tclk_ns*1n})
.include $ROOT/tests/cases/march_stimulus.inc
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

.tran 100p {644*tclk_ns*1n} 0 1n
* the charge tolerance of rw and wake (design notes, time points of rw and wake)
* KLU and gmin stepping from the start, as in rw (design notes, cost of the testbenches)
.options chgtol=2e-14 klu noopiter

.control
set num_threads=1
save v(clk) v(vdd) i(vdd) v(q0) v(q1) v(q2) v(q3)
run
write march.raw
.endc
.end
