hold: input latches and predecode with their loads, hold and setup by bisection, kit flop CLK to Q
* Group R is the row address into one hs_predec (A5, A4), group C the inputs latched in hs_ctrl
* (EN, WE, A1, A0, D). Each input changes at its own offset from both rising edges, 00 to 11 after
* edge 1 and back after edge 2. A kit flop on the same CLK net drives A3 of the other hs_predec.
* A last search takes WE rising ahead of a write at edge 2 that follows a read at edge 1, and a
* last run puts WE there at the datasheet's set-up of EN and WE for the corner (setup_table_ns),
* and D at its set-up ahead of both edges (setup_table_d_ns), as tests/cases/setup_table.txt
* gives them through benches/kit_layout_run.tcl.
* CLK comes from a kit clkbuf_8 (bench_clock), the sharp edge of a clock tree's last stage; the
* input latches close when the internal clock gates switch, which on a slower edge comes later
* after the pin's 50 % point and would make every set-up look shorter than a clock tree gives.
* The kit's cells are simulated as extracted from the kit's layout, with their junction areas and
* wiring (benches/kit_layout_run.tcl); the kit's SPICE netlists carry neither.
* CLK carries every gate and wire that holdsense hangs on it: hs_ctrl, hs_pdctl, and through
* SCLK the sequencer's clock tree.

.param t_edge1=1.7n
.param t_edge2=6.7n
.param t_never=100n
.param offset_r=100n
.param offset_c=100n
* the datasheet's set-up of EN and WE, and of D, at the corner, in ns; 0 where it gives none
.param setup_table_ns=0
.param setup_table_d_ns=0

.include $ROOT/netlist/hs_timing.spice
.include $ROOT/netlist/hs_wake_seq_cells.spice
.include $ROOT/benches/bench_io.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clock, 1.5 ns high
vs_clk s_clk 0 pwl(0 0 {t_edge1} 0 {t_edge1+0.1n} {vdd} {t_edge1+1.5n} {vdd} {t_edge1+1.6n} 0
+ {t_edge2} 0 {t_edge2+0.1n} {vdd} {t_edge2+1.5n} {vdd} {t_edge2+1.6n} 0)

* the clamp clears the cycle latch, which has no defined operating point
vs_clamp_n s_clamp_n 0 pwl(0 0 {t_edge1-1.5n} 0 {t_edge1-1.4n} {vdd})

* group R rises, then falls
vs_r s_r 0 pwl(0 0 {t_edge1+offset_r} 0 {t_edge1+offset_r+0.1n} {vdd}
+ {t_edge2+offset_r} {vdd} {t_edge2+offset_r+0.1n} 0)

* group C: a read (EN 1, WE 0, A1 A0 00, D 0000), then idle with every other input inverted
vs_en s_en 0 pwl(0 {vdd} {t_edge1+offset_c} {vdd} {t_edge1+offset_c+0.1n} 0
+ {t_edge2+offset_c} 0 {t_edge2+offset_c+0.1n} {vdd})
vs_we s_we 0 pwl(0 0 {t_edge1+offset_c} 0 {t_edge1+offset_c+0.1n} {vdd}
+ {t_edge2+offset_c} {vdd} {t_edge2+offset_c+0.1n} 0)
vs_a1 s_a1 0 pwl(0 0 {t_edge1+offset_c} 0 {t_edge1+offset_c+0.1n} {vdd}
+ {t_edge2+offset_c} {vdd} {t_edge2+offset_c+0.1n} 0)
vs_a0 s_a0 0 pwl(0 0 {t_edge1+offset_c} 0 {t_edge1+offset_c+0.1n} {vdd}
+ {t_edge2+offset_c} {vdd} {t_edge2+offset_c+0.1n} 0)
vs_d s_d 0 pwl(0 0 {t_edge1+offset_c} 0 {t_edge1+offset_c+0.1n} {vdd}
+ {t_edge2+offset_c} {vdd} {t_edge2+offset_c+0.1n} 0)

* flop data, changed in the low phase before each edge
vs_flop s_flop 0 pwl(0 0 {t_edge1-1.5n} 0 {t_edge1-1.4n} {vdd} {t_edge2-2n} {vdd} {t_edge2-1.9n} 0)
vs_low s_low 0 0
vs_rst_n s_rst_n 0 pwl(0 0 {t_edge1-1.5n} 0 {t_edge1-1.4n} {vdd})

* pin drivers
xin_clk s_clk clk vddb 0 bench_clock
xin_clamp_n s_clamp_n clamp_n vddb 0 bench_driver
xin_a5 s_r a5 vddb 0 bench_driver
xin_a4 s_r a4 vddb 0 bench_driver
xin_en s_en en vddb 0 bench_driver
xin_we s_we we vddb 0 bench_driver
xin_a1 s_a1 a1 vddb 0 bench_driver
xin_a0 s_a0 a0 vddb 0 bench_driver
xin_d3 s_d d3 vddb 0 bench_driver
xin_d2 s_d d2 vddb 0 bench_driver
xin_d1 s_d d1 vddb 0 bench_driver
xin_d0 s_d d0 vddb 0 bench_driver
xin_pd s_low pd vddb 0 bench_driver
xin_rst_n s_rst_n rst_n vddb 0 bench_driver
xin_wk s_low wk vddb 0 bench_driver
xin_a2 s_low a2 vddb 0 bench_driver
xin_clamp s_low clamp vddb 0 bench_driver
xin_flop s_flop flop_d vddb 0 bench_driver
xflop clk flop_d 0 0 vddb vddb a3 sky130_fd_sc_hd__dfxtp_1

* control, predecode and wordline drivers, as wired in holdsense
xtiming clk en we a1 a0 d3 d2 d1 d0 clamp_n lck busy wlen_n pre_n rsel_n0 rsel_n1 rsel_n2
+ rsel_n3 wsel0 wsel1 wsel2 wsel3 wden sae ole dl3 dl2 dl1 dl0 0 0 vdd 0 hs_timing
xpa a5 a4 lck pa0_n pa1_n pa2_n pa3_n vdd 0 hs_predec
xpb a3 a2 lck pb0_n pb1_n pb2_n pb3_n vdd 0 hs_predec
xwl0 pa0_n pb0_n wlen_n clamp wl0 vdd 0 hs_wldrv
xwl1 pa0_n pb1_n wlen_n clamp wl1 vdd 0 hs_wldrv
xwl2 pa0_n pb2_n wlen_n clamp wl2 vdd 0 hs_wldrv
xwl3 pa0_n pb3_n wlen_n clamp wl3 vdd 0 hs_wldrv
xwl4 pa1_n pb0_n wlen_n clamp wl4 vdd 0 hs_wldrv
xwl5 pa1_n pb1_n wlen_n clamp wl5 vdd 0 hs_wldrv
xwl6 pa1_n pb2_n wlen_n clamp wl6 vdd 0 hs_wldrv
xwl7 pa1_n pb3_n wlen_n clamp wl7 vdd 0 hs_wldrv
xwl8 pa2_n pb0_n wlen_n clamp wl8 vdd 0 hs_wldrv
xwl9 pa2_n pb1_n wlen_n clamp wl9 vdd 0 hs_wldrv
xwl10 pa2_n pb2_n wlen_n clamp wl10 vdd 0 hs_wldrv
xwl11 pa2_n pb3_n wlen_n clamp wl11 vdd 0 hs_wldrv
xwl12 pa3_n pb0_n wlen_n clamp wl12 vdd 0 hs_wldrv
xwl13 pa3_n pb1_n wlen_n clamp wl13 vdd 0 hs_wldrv
xwl14 pa3_n pb2_n wlen_n clamp wl14 vdd 0 hs_wldrv
xwl15 pa3_n pb3_n wlen_n clamp wl15 vdd 0 hs_wldrv

* the rest of the macro's CLK load: the power-down control, the sequencer behind SCLK, and the
* CLK wire from the pin to hs_ctrl and hs_pdctl, 50 um of met2 (holdsense carries no CLK wire)
xpdctl clk pd vdd hdr_g clamp_pd clamp_n_pd hold_n_pd sclk vdd 0 hs_pdctl
xseq sclk pd rst_n wk wk ready vdd 0 hs_wake_seq
cready ready 0 10f
cclk clk 0 10f

* wire loads as in holdsense, and the 32 access gates of each wordline
cpa0 pa0_n 0 9f
cpa1 pa1_n 0 9f
cpa2 pa2_n 0 9f
cpa3 pa3_n 0 9f
cpb0 pb0_n 0 9f
cpb1 pb1_n 0 9f
cpb2 pb2_n 0 9f
cpb3 pb3_n 0 9f
cwlen wlen_n 0 10f
cpre pre_n 0 13f
crsel0 rsel_n0 0 14f
crsel1 rsel_n1 0 14f
crsel2 rsel_n2 0 14f
crsel3 rsel_n3 0 14f
cwsel0 wsel0 0 14f
cwsel1 wsel1 0 14f
cwsel2 wsel2 0 14f
cwsel3 wsel3 0 14f
csae sae 0 14f
cwden wden 0 14f
cole ole 0 14f
cwl0 wl0 0 45f
cwl2 wl2 0 45f
cwl12 wl12 0 45f
cwl14 wl14 0 45f

.csparam supply = {vdd}
.csparam edge1 = {t_edge1}
.csparam edge2 = {t_edge2}
.csparam never = {t_never}
.csparam finish = {t_edge2+1.6n}
.csparam finish_write = {t_edge2+2.8n}
.csparam setup_table = {setup_table_ns*1e-9}
.csparam setup_table_d = {setup_table_d_ns*1e-9}

* The kit flop's slave latch has no defined operating point either, so Q starts low by .ic.
.ic v(xflop.a_1059_315#)={vdd} v(xflop.a_891_413#)=0

* measured nodes only
.save v(clk) v(a5) v(we) v(en) v(a1) v(a0) v(d0) v(a3) v(wl0) v(wl2) v(wl12) v(wl14)
.save v(pa0_n) v(pa1_n) v(pa2_n) v(pa3_n) v(pb0_n) v(pb1_n) v(pb2_n) v(pb3_n)
.save v(xtiming.xctrl.en_l) v(xtiming.xctrl.we_l) v(xtiming.xctrl.a1_l) v(xtiming.xctrl.a0_l)
.save v(dl3) v(dl2) v(dl1) v(dl0) v(rsel_n0) v(rsel_n3)

* At ss every operating point failed its direct Newton iterations and ended in gmin stepping,
* so it starts there. KLU is left out: it took a fifth longer a time point than the default here.
* Device bypass took 10 to 15 % off the transients, with every figure within 0.02 ps and the
* glitch within 0.1 mV at tt_025C_1v80 and ss_000C_1v62 (design notes, cost of the testbenches).
.options noopiter bypass=1

.control
set num_threads=1
let half = supply / 2
let fraction = 0.1
let window = 1.4e-9

* Vectors made after a tran live in its plot and are gone after the next one, so every vector
* that a later run reads is made here, in the constant plot. Index 0 is group R, then EN, WE,
* A1, A0 and D; the set-up search of group C takes EN and WE together, since both start the read.
let low_h = 0 * vector(6)
let high_h = 0 * vector(6)
let middle_h = 0 * vector(6)
let hold_pin = 0 * vector(6)
let setup_pin = 0 * vector(4)
let low_s = 0 * vector(4)
let high_s = 0 * vector(4)
let middle_s = 0 * vector(4)
let worst = 0
let late = 0
let late_en_we = 0
let late_a = 0
let late_d = 0
let step = 0
let index = 0
let t_from = 0
let t_to = 0
let t_check = 0
let expect = 0
let reference12 = 0
let reference2 = 0
let reference_select = 0
let low = 0
let high = 0
let middle = 0
let setup_row = 0
let setup_write = 0
let reference_write = 0
let late_write = 0
let we_delay = 0
let clk_reference = 0
let table_fails = 0
let table_setup = 0
let table_d_fails = 0
let table_d_setup = 0
let d_delay_rise = 0
let d_delay_fall = 0
let clk_reference1 = 0
let clk_edge = 0
let clk_start_level = 0
let d_fall_from = 0
let d_fall_to = 0
let table_d_run = 0
let clk_q = 0
let flop_glitch = 0
let points = 0
let pin = 0

* group edges at no offset as PWL pairs, and the times that an offset moves
let rising = vector(10)
compose rising values 0 0 $&edge1 0 $&edge1 $&supply $&edge2 $&supply $&edge2 0
let falling = vector(10)
compose falling values 0 $&supply $&edge1 $&supply $&edge1 0 $&edge2 0 $&edge2 $&supply
let ramp = vector(10)
compose ramp values 0 0 0 0 0.1e-9 0 0 0 0.1e-9 0
let rising = rising + ramp
let falling = falling + ramp
let shift = vector(10)
compose shift values 0 0 1 0 1 0 1 0 1 0

* latched nodes of each input, whose swing after an edge must stay under 10 % of VDD
set nodes_0 = ( pa0_n pa1_n pa2_n pa3_n )
set nodes_1 = ( xtiming.xctrl.en_l )
set nodes_2 = ( xtiming.xctrl.we_l )
set nodes_3 = ( xtiming.xctrl.a1_l )
set nodes_4 = ( xtiming.xctrl.a0_l )
set nodes_5 = ( dl3 dl2 dl1 dl0 )
set flop_nodes = ( pb0_n pb1_n pb2_n pb3_n )

* control nodes that go high after edge 1 and low after edge 2, and EN's the other way
set rising_a = ( xtiming.xctrl.a1_l xtiming.xctrl.a0_l )
set rising_d = ( dl3 dl2 dl1 dl0 )

* Each run moves the input edges with alter, since alterparam needs a reset, which builds the
* circuit again.

* hold of every input
* The searches share their runs: each latched node sees only its own input. The row latches close
* on LCK, which CLK keeps high through both windows whatever group C does.
let low_h = low_h - 0.3e-9
let high_h = high_h + 1.2e-9
let step = 0
while step < 9
  let middle_h = (low_h + high_h) / 2
  let points = rising + middle_h[0] * shift
  alter @vs_r[pwl] = [ $&points ]
  let points = falling + middle_h[1] * shift
  alter @vs_en[pwl] = [ $&points ]
  let points = rising + middle_h[2] * shift
  alter @vs_we[pwl] = [ $&points ]
  let points = rising + middle_h[3] * shift
  alter @vs_a1[pwl] = [ $&points ]
  let points = rising + middle_h[4] * shift
  alter @vs_a0[pwl] = [ $&points ]
  let points = rising + middle_h[5] * shift
  alter @vs_d[pwl] = [ $&points ]
  tran 10p $&finish 0 20p

  let worst = 0
  foreach node $nodes_0
    foreach start $&edge1 $&edge2
      let t_from = $start + 0.05e-9
      let t_to = t_from + window
      meas tran top max v($node) from=$&t_from to=$&t_to
      meas tran bottom min v($node) from=$&t_from to=$&t_to
      if top - bottom > worst
        let worst = top - bottom
      end
    end
  end
  if worst > fraction * supply
    let low_h[0] = middle_h[0]
  else
    let high_h[0] = middle_h[0]
  end

  let worst = 0
  foreach node $nodes_1
    foreach start $&edge1 $&edge2
      let t_from = $start + 0.05e-9
      let t_to = t_from + window
      meas tran top max v($node) from=$&t_from to=$&t_to
      meas tran bottom min v($node) from=$&t_from to=$&t_to
      if top - bottom > worst
        let worst = top - bottom
      end
    end
  end
  if worst > fraction * supply
    let low_h[1] = middle_h[1]
  else
    let high_h[1] = middle_h[1]
  end

  let worst = 0
  foreach node $nodes_2
    foreach start $&edge1 $&edge2
      let t_from = $start + 0.05e-9
      let t_to = t_from + window
      meas tran top max v($node) from=$&t_from to=$&t_to
      meas tran bottom min v($node) from=$&t_from to=$&t_to
      if top - bottom > worst
        let worst = top - bottom
      end
    end
  end
  if worst > fraction * supply
    let low_h[2] = middle_h[2]
  else
    let high_h[2] = middle_h[2]
  end

  let worst = 0
  foreach node $nodes_3
    foreach start $&edge1 $&edge2
      let t_from = $start + 0.05e-9
      let t_to = t_from + window
      meas tran top max v($node) from=$&t_from to=$&t_to
      meas tran bottom min v($node) from=$&t_from to=$&t_to
      if top - bottom > worst
        let worst = top - bottom
      end
    end
  end
  if worst > fraction * supply
    let low_h[3] = middle_h[3]
  else
    let high_h[3] = middle_h[3]
  end

  let worst = 0
  foreach node $nodes_4
    foreach start $&edge1 $&edge2
      let t_from = $start + 0.05e-9
      let t_to = t_from + window
      meas tran top max v($node) from=$&t_from to=$&t_to
      meas tran bottom min v($node) from=$&t_from to=$&t_to
      if top - bottom > worst
        let worst = top - bottom
      end
    end
  end
  if worst > fraction * supply
    let low_h[4] = middle_h[4]
  else
    let high_h[4] = middle_h[4]
  end

  let worst = 0
  foreach node $nodes_5
    foreach start $&edge1 $&edge2
      let t_from = $start + 0.05e-9
      let t_to = t_from + window
      meas tran top max v($node) from=$&t_from to=$&t_to
      meas tran bottom min v($node) from=$&t_from to=$&t_to
      if top - bottom > worst
        let worst = top - bottom
      end
    end
  end
  if worst > fraction * supply
    let low_h[5] = middle_h[5]
  else
    let high_h[5] = middle_h[5]
  end
  let step = step + 1
end

* pin times of the passing offsets, and the flop's own CLK to Q
let points = rising + high_h[0] * shift
alter @vs_r[pwl] = [ $&points ]
let points = falling + high_h[1] * shift
alter @vs_en[pwl] = [ $&points ]
let points = rising + high_h[2] * shift
alter @vs_we[pwl] = [ $&points ]
let points = rising + high_h[3] * shift
alter @vs_a1[pwl] = [ $&points ]
let points = rising + high_h[4] * shift
alter @vs_a0[pwl] = [ $&points ]
let points = rising + high_h[5] * shift
alter @vs_d[pwl] = [ $&points ]
tran 10p $&finish 0 20p
meas tran clk1 when v(clk)=$&half rise=1
meas tran clk2 when v(clk)=$&half rise=2
* the CLK pin's edge from 10 % to 50 %, the slower of the two
let clk_start_level = fraction * supply
meas tran clk1_start when v(clk)=$&clk_start_level rise=1
meas tran clk2_start when v(clk)=$&clk_start_level rise=2
let clk_edge = clk1 - clk1_start
if clk2 - clk2_start > clk_edge
  let clk_edge = clk2 - clk2_start
end
let index = 0
foreach input a5 en we a1 a0 d0
  meas tran pin_rise when v($input)=$&half rise=1
  meas tran pin_fall when v($input)=$&half fall=1
  if index = 1
    let pin = pin_fall - clk1
    if pin_rise - clk2 > pin
      let pin = pin_rise - clk2
    end
  else
    let pin = pin_rise - clk1
    if pin_fall - clk2 > pin
      let pin = pin_fall - clk2
    end
  end
  let hold_pin[$&index] = pin
  let index = index + 1
end
meas tran q_rise when v(a3)=$&half rise=1 from=$&clk1
meas tran q_fall when v(a3)=$&half fall=1 from=$&clk2
let clk_q = q_rise - clk1
if q_fall - clk2 < clk_q
  let clk_q = q_fall - clk2
end

* the flop-launched A3 must not reach the other predecoder
let flop_glitch = 0
foreach node $flop_nodes
  foreach start $&edge1 $&edge2
    let t_from = $start + 0.05e-9
    let t_to = t_from + window
    meas tran top max v($node) from=$&t_from to=$&t_to
    meas tran bottom min v($node) from=$&t_from to=$&t_to
    if top - bottom > flop_glitch
      let flop_glitch = top - bottom
    end
  end
end

* setup of group R: the new row rises no more than 50 ps later than with 1.5 ns of setup,
* and the old row stays under 10 % of VDD; pin times are taken from the latest passing run.
* One offset moves an input's rising edge before edge 1 and its falling edge before edge 2, whose
* drivers differ by up to about 60 ps, and either edge may be the one that sets the boundary, so
* each set-up is the largest of the input's edges at the passing offset: each edge passed there
* with that much or less at the pin. (The hold, likewise, is the latest of its edges.)
let points = rising + never * shift
alter @vs_we[pwl] = [ $&points ]
alter @vs_a1[pwl] = [ $&points ]
alter @vs_a0[pwl] = [ $&points ]
alter @vs_d[pwl] = [ $&points ]
let points = falling + never * shift
alter @vs_en[pwl] = [ $&points ]
let low = -1.5e-9
let high = 0.3e-9
let step = -1
while step < 9
  if step < 0
    let middle = low
  else
    let middle = (low + high) / 2
  end
  let points = rising + middle * shift
  alter @vs_r[pwl] = [ $&points ]
  tran 10p $&finish 0 20p
  if step < 0
    meas tran wl12_ref when v(wl12)=$&half rise=1
    meas tran wl2_ref when v(wl2)=$&half rise=1
    let reference12 = wl12_ref
    let reference2 = wl2_ref
  end
  let late = 0
  if step > -1
    meas tran wl12_top max v(wl12) from=$&edge1 to=$&edge2
    meas tran wl2_top max v(wl2) from=$&edge2 to=$&finish
    meas tran wl0_top max v(wl0) from=$&edge1 to=$&edge2
    meas tran wl14_top max v(wl14) from=$&edge2 to=$&finish
    if wl12_top < half
      let late = 1
    else
      meas tran wl12_at when v(wl12)=$&half rise=1
      if wl12_at > reference12 + 50e-12
        let late = 1
      end
    end
    if wl2_top < half
      let late = 1
    else
      meas tran wl2_at when v(wl2)=$&half rise=1
      if wl2_at > reference2 + 50e-12
        let late = 1
      end
    end
    if wl0_top > fraction * supply
      let late = 1
    end
    if wl14_top > fraction * supply
      let late = 1
    end
  end
  if late > 0
    let high = middle
  else
    let low = middle
    meas tran clk1 when v(clk)=$&half rise=1
    meas tran clk2 when v(clk)=$&half rise=2
    meas tran a5_rise when v(a5)=$&half rise=1
    meas tran a5_fall when v(a5)=$&half fall=1
    let setup_row = clk1 - a5_rise
    if clk2 - a5_fall > setup_row
      let setup_row = clk2 - a5_fall
    end
  end
  let step = step + 1
end

* setup of group C, with its three searches sharing their runs
* EN and WE: no access at edge 1, where EN falls ahead of it, the read at edge 2 raises its row
* no more than 50 ps later than with 1.5 ns of setup, and EN_L and WE_L hold their new levels
* 1 ns after each edge. A[1:0]: the read at edge 2 selects column 0 no more than 50 ps later
* than with 1.5 ns of setup, column 3 stays deselected, and A1_L and A0_L hold their new levels
* 1 ns after each edge. D: DL holds its new level then.
let points = rising + never * shift
alter @vs_r[pwl] = [ $&points ]
let low_s = low_s - 1.5e-9
let high_s = high_s + 0.3e-9
let step = -1
while step < 9
  if step < 0
    let middle_s = low_s
  else
    let middle_s = (low_s + high_s) / 2
  end
  let points = falling + middle_s[1] * shift
  alter @vs_en[pwl] = [ $&points ]
  let points = rising + middle_s[1] * shift
  alter @vs_we[pwl] = [ $&points ]
  let points = rising + middle_s[2] * shift
  alter @vs_a1[pwl] = [ $&points ]
  alter @vs_a0[pwl] = [ $&points ]
  let points = rising + middle_s[3] * shift
  alter @vs_d[pwl] = [ $&points ]
  tran 10p $&finish 0 20p
  if step < 0
    meas tran wl2_ref when v(wl2)=$&half rise=1
    meas tran select_ref when v(rsel_n0)=$&half fall=1 from=$&edge2
    let reference2 = wl2_ref
    let reference_select = select_ref
    * D's driver delay from its source's mid-point, rising and falling, for the table's run below
    meas tran d_ref_rise when v(d0)=$&half rise=1
    meas tran d_ref_fall when v(d0)=$&half fall=1
    let d_delay_rise = d_ref_rise - (edge1 + middle_s[3] + 0.05e-9)
    let d_delay_fall = d_ref_fall - (edge2 + middle_s[3] + 0.05e-9)
  end
  let late_en_we = 0
  let late_a = 0
  let late_d = 0
  if step > -1
    meas tran wl2_top max v(wl2) from=$&edge2 to=$&finish
    meas tran wl0_top max v(wl0) from=$&edge1 to=$&edge2
    if wl2_top < half
      let late_en_we = 1
    else
      meas tran wl2_at when v(wl2)=$&half rise=1
      if wl2_at > reference2 + 50e-12
        let late_en_we = 1
      end
    end
    if wl0_top > fraction * supply
      let late_en_we = 1
    end
    meas tran select_low min v(rsel_n0) from=$&edge2 to=$&finish
    meas tran other_low min v(rsel_n3) from=$&edge2 to=$&finish
    if select_low > half
      let late_a = 1
    else
      meas tran select_at when v(rsel_n0)=$&half fall=1 from=$&edge2
      if select_at > reference_select + 50e-12
        let late_a = 1
      end
    end
    if other_low < (1 - fraction) * supply
      let late_a = 1
    end
    foreach start $&edge1 $&edge2
      let t_check = $start + 1e-9
      let expect = 1
      if $start > edge1
        let expect = 0
      end
      meas tran settled find v(xtiming.xctrl.we_l) at=$&t_check
      if (settled > half) ne (expect > 0)
        let late_en_we = 1
      end
      meas tran settled find v(xtiming.xctrl.en_l) at=$&t_check
      if (settled < half) ne (expect > 0)
        let late_en_we = 1
      end
      foreach node $rising_a
        meas tran settled find v($node) at=$&t_check
        if (settled > half) ne (expect > 0)
          let late_a = 1
        end
      end
      foreach node $rising_d
        meas tran settled find v($node) at=$&t_check
        if (settled > half) ne (expect > 0)
          let late_d = 1
        end
      end
    end
  end
  meas tran clk1 when v(clk)=$&half rise=1
  meas tran clk2 when v(clk)=$&half rise=2
  if late_en_we > 0
    let high_s[1] = middle_s[1]
  else
    let low_s[1] = middle_s[1]
    meas tran we_rise when v(we)=$&half rise=1
    meas tran we_fall when v(we)=$&half fall=1
    meas tran en_fall when v(en)=$&half fall=1
    meas tran en_rise when v(en)=$&half rise=1
    let setup_pin[1] = clk1 - we_rise
    if clk2 - we_fall > setup_pin[1]
      let setup_pin[1] = clk2 - we_fall
    end
    if clk1 - en_fall > setup_pin[1]
      let setup_pin[1] = clk1 - en_fall
    end
    if clk2 - en_rise > setup_pin[1]
      let setup_pin[1] = clk2 - en_rise
    end
  end
  if late_a > 0
    let high_s[2] = middle_s[2]
  else
    let low_s[2] = middle_s[2]
    meas tran pin_rise when v(a1)=$&half rise=1
    meas tran pin_fall when v(a1)=$&half fall=1
    let setup_pin[2] = clk1 - pin_rise
    if clk2 - pin_fall > setup_pin[2]
      let setup_pin[2] = clk2 - pin_fall
    end
  end
  if late_d > 0
    let high_s[3] = middle_s[3]
  else
    let low_s[3] = middle_s[3]
    meas tran pin_rise when v(d0)=$&half rise=1
    meas tran pin_fall when v(d0)=$&half fall=1
    let setup_pin[3] = clk1 - pin_rise
    if clk2 - pin_fall > setup_pin[3]
      let setup_pin[3] = clk2 - pin_fall
    end
  end
  let step = step + 1
end

* setup of WE for a write after a read: EN stays high, WE is low at edge 1, a read, and rises
* ahead of edge 2, a write. A WE_L that has not risen at edge 2 lets the edge start a read's
* wordline and read select ahead of the write. The write must raise its row within 50 ps of its
* time with 2.5 ns of setup, open no read select, and have WE_L high 1 ns after the edge. With the
* kit's cells from their layout it needs up to about 1.5 ns at ss_000C_1v62, so the search starts
* from 2.5 ns, still after the read at edge 1 has latched WE low.
let points = falling + never * shift
alter @vs_en[pwl] = [ $&points ]
let points = rising + never * shift
alter @vs_a1[pwl] = [ $&points ]
alter @vs_a0[pwl] = [ $&points ]
alter @vs_d[pwl] = [ $&points ]
let low = -2.5e-9
let high = 0.3e-9
let step = -1
while step < 8
  if step < 0
    let middle = low
  else
    let middle = (low + high) / 2
  end
  let t_from = edge2 + middle
  let t_to = t_from + 0.1e-9
  compose points values 0 0 $&t_from 0 $&t_to $&supply $&finish_write $&supply
  alter @vs_we[pwl] = [ $&points ]
  tran 10p $&finish_write 0 20p
  if step < 0
    meas tran wl2_ref when v(wl2)=$&half rise=1 from=$&edge2
    let reference_write = wl2_ref
    * WE's driver delay from its source's mid-point, and CLK's edge at the pin, so that the table's
    * run below can put WE's pin edge at a given set-up
    meas tran we_ref when v(we)=$&half rise=1
    meas tran clk_ref when v(clk)=$&half rise=2
    meas tran clk_ref1 when v(clk)=$&half rise=1
    let we_delay = we_ref - (t_from + 0.05e-9)
    let clk_reference = clk_ref
    let clk_reference1 = clk_ref1
  end
  let late_write = 0
  if step > -1
    meas tran wl2_top max v(wl2) from=$&edge2 to=$&finish_write
    if wl2_top < half
      let late_write = 1
    else
      meas tran wl2_at when v(wl2)=$&half rise=1 from=$&edge2
      if abs(wl2_at - reference_write) > 50e-12
        let late_write = 1
      end
    end
    meas tran select_low min v(rsel_n0) from=$&edge2 to=$&finish_write
    if select_low < (1 - fraction) * supply
      let late_write = 1
    end
    let t_check = edge2 + 1e-9
    meas tran settled find v(xtiming.xctrl.we_l) at=$&t_check
    if settled < half
      let late_write = 1
    end
  end
  if late_write > 0
    let high = middle
  else
    let low = middle
    meas tran clk2 when v(clk)=$&half rise=2
    meas tran we_rise when v(we)=$&half rise=1
    let setup_write = clk2 - we_rise
  end
  let step = step + 1
end

* the same write after a read with WE at the datasheet's set-up of EN and WE, judged as above;
* aimed 10 ps short of it, since WE's driver delay differs by up to 5 ps from the reference run's,
* so that WE's pin edge comes no earlier than the table's set-up (table_we_write_setup_ns).
* In the same run D rises ahead of edge 1 and falls ahead of the write at edge 2 at the table's
* set-up of D, aimed the same way (table_d_setup_ns), and DL must hold each new level 1 ns after
* its edge; D reaches only its own latches, so it leaves the write's judgement as it is.
if setup_table > 0
  let t_from = clk_reference - setup_table - we_delay - 0.05e-9 + 10e-12
  let t_to = t_from + 0.1e-9
  compose points values 0 0 $&t_from 0 $&t_to $&supply $&finish_write $&supply
  alter @vs_we[pwl] = [ $&points ]
  if setup_table_d > 0
    let table_d_run = 1
    let t_from = clk_reference1 - setup_table_d - d_delay_rise - 0.05e-9 + 10e-12
    let t_to = t_from + 0.1e-9
    let d_fall_from = clk_reference - setup_table_d - d_delay_fall - 0.05e-9 + 10e-12
    let d_fall_to = d_fall_from + 0.1e-9
    compose points values 0 0 $&t_from 0 $&t_to $&supply $&d_fall_from $&supply $&d_fall_to 0
    alter @vs_d[pwl] = [ $&points ]
  end
  tran 10p $&finish_write 0 20p
  meas tran clk2 when v(clk)=$&half rise=2
  meas tran we_rise when v(we)=$&half rise=1
  let table_setup = clk2 - we_rise
  meas tran wl2_top max v(wl2) from=$&edge2 to=$&finish_write
  if wl2_top < half
    let table_fails = 1
  else
    meas tran wl2_at when v(wl2)=$&half rise=1 from=$&edge2
    if abs(wl2_at - reference_write) > 50e-12
      let table_fails = 1
    end
  end
  meas tran select_low min v(rsel_n0) from=$&edge2 to=$&finish_write
  if select_low < (1 - fraction) * supply
    let table_fails = 1
  end
  let t_check = edge2 + 1e-9
  meas tran settled find v(xtiming.xctrl.we_l) at=$&t_check
  if settled < half
    let table_fails = 1
  end
  if table_d_run > 0
    meas tran clk1 when v(clk)=$&half rise=1
    meas tran pin_rise when v(d0)=$&half rise=1
    meas tran pin_fall when v(d0)=$&half fall=1
    let table_d_setup = clk1 - pin_rise
    if clk2 - pin_fall < table_d_setup
      let table_d_setup = clk2 - pin_fall
    end
    foreach start $&edge1 $&edge2
      let t_check = $start + 1e-9
      foreach node $rising_d
        meas tran settled find v($node) at=$&t_check
        if (settled > half) ne ($start < edge2)
          let table_d_fails = 1
        end
      end
    end
  end
end

let hold_row_ns = 1e9 * hold_pin[0]
let hold_en_ns = 1e9 * hold_pin[1]
let hold_we_ns = 1e9 * hold_pin[2]
let hold_a1_ns = 1e9 * hold_pin[3]
let hold_a0_ns = 1e9 * hold_pin[4]
let hold_d_ns = 1e9 * hold_pin[5]
let hold_ctrl_ns = 1e9 * vecmax(hold_pin[1,5])
let hold_ns = 1e9 * vecmax(hold_pin)
let flop_clk_q_ns = 1e9 * clk_q
let hold_margin_ns = flop_clk_q_ns - hold_ns
let setup_row_ns = 1e9 * setup_row
let setup_en_we_ns = 1e9 * setup_pin[1]
let setup_a_ns = 1e9 * setup_pin[2]
let setup_d_ns = 1e9 * setup_pin[3]
let setup_we_write_ns = 1e9 * setup_write
let setup_ctrl_ns = 1e9 * vecmax(setup_pin[1,3])
if setup_we_write_ns > setup_ctrl_ns
  let setup_ctrl_ns = setup_we_write_ns
end
let setup_ns = setup_row_ns
if setup_ctrl_ns > setup_ns
  let setup_ns = setup_ctrl_ns
end
let flop_glitch_mv = 1000 * flop_glitch
let table_we_write_setup_ns = 1e9 * table_setup
let table_d_setup_ns = 1e9 * table_d_setup
let clk_edge_ns = 1e9 * clk_edge
echo "hold_row_ns = $&hold_row_ns"
echo "hold_en_ns = $&hold_en_ns"
echo "hold_we_ns = $&hold_we_ns"
echo "hold_a1_ns = $&hold_a1_ns"
echo "hold_a0_ns = $&hold_a0_ns"
echo "hold_d_ns = $&hold_d_ns"
echo "hold_ctrl_ns = $&hold_ctrl_ns"
echo "hold_ns = $&hold_ns"
echo "flop_clk_q_ns = $&flop_clk_q_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "setup_row_ns = $&setup_row_ns"
echo "setup_en_we_ns = $&setup_en_we_ns"
echo "setup_we_write_ns = $&setup_we_write_ns"
echo "setup_a_ns = $&setup_a_ns"
echo "setup_d_ns = $&setup_d_ns"
echo "setup_ctrl_ns = $&setup_ctrl_ns"
echo "setup_ns = $&setup_ns"
echo "flop_glitch_mv = $&flop_glitch_mv"
echo "clk_edge_ns = $&clk_edge_ns"
if setup_table > 0
  echo "table_we_write_setup_ns = $&table_we_write_setup_ns"
  echo "table_we_write_fails = $&table_fails"
else
  echo "no set-up in the datasheet at this corner: the write after a read at the table's set-up was not run"
end
if table_d_run > 0
  echo "table_d_setup_ns = $&table_d_setup_ns"
  echo "table_d_fails = $&table_d_fails"
else
  echo "no set-up of D in the datasheet at this corner: D at the table's set-up was not run"
end
rusage all
.endc
.end
