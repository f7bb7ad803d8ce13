leak: whole macro in the settled power-down state, CLK running, supply current
* The array, VDDP at 0 V and the power-down state are set by .ic. VDDP at 0 V puts the full
* supply across the header, which is its largest off current. The sequencer is its routed kit
* cells, held cleared by PD with SCLK high.

.param tclk_ns=5.0

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_slice.spice
.include $ROOT/netlist/hs_bit.spice
.include $ROOT/netlist/hs_timing.spice
.include $ROOT/netlist/hs_wake_seq_cells.spice
.include $ROOT/netlist/holdsense.spice
.include $ROOT/benches/bench_io.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

vs_clk s_clk 0 pulse(0 {vdd} {tclk_ns*1n} 100p 100p {0.5*tclk_ns*1n-100p} {tclk_ns*1n})
vs_pd s_pd 0 {vdd}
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

.tran 100p {8*tclk_ns*1n} 0 200p
* KLU and gmin stepping from the start, as in rw (design notes, cost of the testbenches)
.options klu noopiter
.csparam tclk = {tclk_ns}

.control
set num_threads=1
save i(vdd) v(xdut.vddp) v(clk) v(xdut.sclk) v(ready)
run
rusage all
let t_from = 4 * tclk * 1e-9
let t_to = 8 * tclk * 1e-9
meas tran i_supply avg i(vdd) from=$&t_from to=$&t_to
meas tran sclk_min min v(xdut.sclk) from=$&t_from to=$&t_to
meas tran ready_max max v(ready) from=$&t_from to=$&t_to
let i_macro_ua = -1e6 * i_supply
echo "i_macro_ua = $&i_macro_ua"
echo "sclk_min_v = $&sclk_min"
echo "ready_max_v = $&ready_max"
.endc
.end
