rr: whole macro, reads back to back at the bench period, each of the opposite word
* Two words of opposite data are written and read back to back, then a chain of reads goes
* alternately to another row of the same column and to the next column over the rw preset, so
* every read starts from the amplifier, data lines and chain that the read before left.

.param clk_duty=0.3
.param tclk_ns=5.0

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
.include $ROOT/tests/cases/rr_stimulus.inc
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

.tran 100p {20*tclk_ns*1n} 0 1n
* rw's tolerances, solver and bypass (rw.sp)
.options chgtol=2.5e-14 klu noopiter bypass=1

.control
set num_threads=1
save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.xtiming.chain) v(xdut.xtiming.xctrl.cd3)
foreach bit 0 1 2 3
  save v(xdut.so$bit) v(xdut.sob$bit)
  save v(xdut.xbit{$bit}.xslice.rdl) v(xdut.xbit{$bit}.xslice.rdlb)
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xbit{$bit}.xslice.xcol0_xc{$row}_q)
    foreach column 1 2 3
      save v(xdut.xbit{$bit}.xcol{$column}.xc{$row}.q)
    end
  end
end
run
rusage all
write rr.raw
.endc
.end
