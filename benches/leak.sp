leak: whole macro in the settled power-down state, CLK running, supply current
* The array, VDDP at 0 V and the power-down state are set by .ic. VDDP at 0 V puts the full
* supply across the header, which is its largest off current. The sequencer is its routed kit
* cells, held cleared by PD with SCLK high.
* Each always-on block's share is measured on a copy beside the macro, fed from its own supply
* with the macro's own node voltages on its inputs and preset to the same state. The array's
* share is summed over the pull-ups of the twelve schematic columns at the last time point and
* scaled to sixteen, since the drawn slice's devices carry extraction names. What is left over
* is charge that VDDP's rise from 0 V couples back through the gates on HOLD_N and CLAMP.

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

* copies of the always-on blocks, whose every input is a copy too, so no net of the macro or
* the bench carries more load than before
vdd_header vdd_header 0 {vdd}
vdd_pdctl vdd_pdctl 0 {vdd}
vdd_seq vdd_seq 0 {vdd}
vdd_out vdd_out 0 {vdd}

ecopy_clk copy_clk 0 clk 0 1
ecopy_pd copy_pd 0 pd 0 1
ecopy_rst_n copy_rst_n 0 rst_n 0 1
ecopy_low copy_low 0 low 0 1
ecopy_vddp copy_vddp 0 xdut.vddp 0 1
ecopy_hdr_g copy_hdr_g 0 xdut.hdr_g 0 1
ecopy_sclk copy_sclk 0 xdut.sclk 0 1
ecopy_ole copy_ole 0 xdut.ole 0 1
ecopy_clamp_n copy_clamp_n 0 xdut.clamp_n 0 1
ecopy_so0 copy_so0 0 xdut.so0 0 1
ecopy_sob0 copy_sob0 0 xdut.sob0 0 1
ecopy_so1 copy_so1 0 xdut.so1 0 1
ecopy_sob1 copy_sob1 0 xdut.sob1 0 1
ecopy_so2 copy_so2 0 xdut.so2 0 1
ecopy_sob2 copy_sob2 0 xdut.sob2 0 1
ecopy_so3 copy_so3 0 xdut.so3 0 1
ecopy_sob3 copy_sob3 0 xdut.sob3 0 1

xcopy_header copy_hdr_g copy_vddp vdd_header hs_header
xcopy_pdctl copy_clk copy_pd copy_vddp copy_hdr_g_out copy_clamp copy_clamp_n_out copy_hold_n copy_sclk_out
+ vdd_pdctl 0 hs_pdctl
xcopy_seq copy_sclk copy_pd copy_rst_n copy_low copy_low copy_ready vdd_seq 0 hs_wake_seq
xcopy_out0 copy_so0 copy_sob0 copy_ole copy_clamp_n copy_q0 vdd_out 0 hs_out
xcopy_out1 copy_so1 copy_sob1 copy_ole copy_clamp_n copy_q1 vdd_out 0 hs_out
xcopy_out2 copy_so2 copy_sob2 copy_ole copy_clamp_n copy_q2 vdd_out 0 hs_out
xcopy_out3 copy_so3 copy_sob3 copy_ole copy_clamp_n copy_q3 vdd_out 0 hs_out
ccopy_q3 copy_q3 0 10f
ccopy_q2 copy_q2 0 10f
ccopy_q1 copy_q1 0 10f
ccopy_q0 copy_q0 0 10f
ccopy_ready copy_ready 0 10f

* copies start in the macro's power-down state (benches/pd_state.inc)
xpreset_copy_pds xcopy_pdctl.pds vddb bench_preset
xpreset_copy_x2_a_448_47_ xcopy_pdctl.x2.a_448_47# 0 bench_preset
xpreset_copy_x2_a_543_47_ xcopy_pdctl.x2.a_543_47# 0 bench_preset
xpreset_copy_x2_a_761_289_ xcopy_pdctl.x2.a_761_289# vddb bench_preset
xpreset_copy_x2_a_1108_47_ xcopy_pdctl.x2.a_1108_47# vddb bench_preset
xpreset_copy_x2_a_1283_21_ xcopy_pdctl.x2.a_1283_21# 0 bench_preset
xpreset_copy_out0_x xcopy_out0.x vddb bench_preset
xpreset_copy_out1_x xcopy_out1.x 0 bench_preset
xpreset_copy_out2_x xcopy_out2.x vddb bench_preset
xpreset_copy_out3_x xcopy_out3.x 0 bench_preset

.tran 100p {8*tclk_ns*1n} 0 200p
* KLU and gmin stepping from the start, as in rw (design notes, cost of the testbenches)
.options klu noopiter
.csparam tclk = {tclk_ns}

.control
set num_threads=1
save i(vdd) i(vdd_header) i(vdd_pdctl) i(vdd_seq) i(vdd_out) v(xdut.vddp) v(clk) v(xdut.sclk) v(ready)
save v(xdut.xout0.x) v(xcopy_out0.x) v(xdut.xout1.x) v(xcopy_out1.x) v(xdut.xout2.x) v(xcopy_out2.x)
save v(xdut.xout3.x) v(xcopy_out3.x) v(xdut.xpdctl.pds) v(xcopy_pdctl.pds)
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

* shares, and how far each copy's state strays from the macro's
meas tran i_header avg i(vdd_header) from=$&t_from to=$&t_to
meas tran i_pdctl avg i(vdd_pdctl) from=$&t_from to=$&t_to
meas tran i_seq avg i(vdd_seq) from=$&t_from to=$&t_to
meas tran i_out avg i(vdd_out) from=$&t_from to=$&t_to
let i_header_ua = -1e6 * i_header
let i_pdctl_ua = -1e6 * i_pdctl
let i_seq_ua = -1e6 * i_seq
let i_out_ua = -1e6 * i_out
let pull_ups = 0
foreach bit 0 1 2 3
  foreach column 1 2 3
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach side q qb
        let pull_ups = pull_ups + abs(@m.xdut.xbit{$bit}.xcol{$column}.xc{$row}.xmpull_up_{$side}.msky130_fd_pr__pfet_01v8[id])
      end
    end
  end
end
let i_array_ua = 1e6 * pull_ups * 16 / 12
let i_other_ua = i_macro_ua - i_header_ua - i_pdctl_ua - i_seq_ua - i_out_ua - i_array_ua
let stray = abs(v(xdut.xout0.x) - v(xcopy_out0.x)) + abs(v(xdut.xout1.x) - v(xcopy_out1.x))
let stray = stray + abs(v(xdut.xout2.x) - v(xcopy_out2.x)) + abs(v(xdut.xout3.x) - v(xcopy_out3.x))
let stray = stray + abs(v(xdut.xpdctl.pds) - v(xcopy_pdctl.pds))
meas tran copy_stray max stray from=$&t_from to=$&t_to
echo "i_header_ua = $&i_header_ua"
echo "i_pdctl_ua = $&i_pdctl_ua"
echo "i_seq_ua = $&i_seq_ua"
echo "i_out_ua = $&i_out_ua"
echo "i_array_ua = $&i_array_ua"
echo "i_other_ua = $&i_other_ua"
echo "copy_stray_v = $&copy_stray"
.endc
.end
