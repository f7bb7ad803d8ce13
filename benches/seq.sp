hs_wake_seq in d_cosim: READY edge for WK = 0 to 3 and after an RST_N pulse

.csparam tclk = {tclk_ns}
.csparam vhalf = {vdd/2}
.param period = {tclk_ns*1n}

* The wrapper is included here, not listed as a cell, because signoff substitutes $ROOT and links
* the d_cosim file only in text that the deck reaches.
.include $ROOT/netlist/hs_wake_seq.spice

* supply
Vsupply vdd 0 {vdd}

* sources, 100 ps edges
* PD is held high across three edges in every ten while WK steps from 0 to 3. RST_N is then
* pulsed low with WK = 2. PD changes and RST_N rises 0.5 ns after an edge, as if launched from
* the CLK domain, and RST_N falls between edges.
Vclk clk_src 0 pulse(0 {vdd} {period} 100p 100p {period/2-100p} {period})
Vpd pd_src 0 pwl(0 {vdd} {3*period+0.5n} {vdd} {3*period+0.6n} 0
+ {10*period+0.5n} 0 {10*period+0.6n} {vdd} {13*period+0.5n} {vdd} {13*period+0.6n} 0
+ {20*period+0.5n} 0 {20*period+0.6n} {vdd} {23*period+0.5n} {vdd} {23*period+0.6n} 0
+ {30*period+0.5n} 0 {30*period+0.6n} {vdd} {33*period+0.5n} {vdd} {33*period+0.6n} 0)
Vrst rst_src 0 pwl(0 0 {period+0.5n} 0 {period+0.6n} {vdd}
+ {40.6*period} {vdd} {40.6*period+0.1n} 0 {43*period+0.5n} 0 {43*period+0.6n} {vdd})
Vwk1 wk1_src 0 pwl(0 0 {21.25*period} 0 {21.25*period+0.1n} {vdd})
Vwk0 wk0_src 0 pwl(0 0 {11.25*period} 0 {11.25*period+0.1n} {vdd} {21.25*period} {vdd} {21.25*period+0.1n} 0
+ {31.25*period} 0 {31.25*period+0.1n} {vdd} {41.25*period} {vdd} {41.25*period+0.1n} 0)

* The gated clock is made here as CLK OR PD, as the always-on gate in the macro makes it.
Bsclk sclk_src 0 v = max(v(clk_src), v(pd_src))

* input buffers
Xbuf_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xbuf_sclk sclk_src 0 0 vdd vdd sclk sky130_fd_sc_hd__buf_2
Xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xbuf_rst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbuf_wk1 wk1_src 0 0 vdd vdd wk1 sky130_fd_sc_hd__buf_2
Xbuf_wk0 wk0_src 0 0 vdd vdd wk0 sky130_fd_sc_hd__buf_2

* sequencer
Xdut sclk pd rst_n wk1 wk0 ready vdd 0 hs_wake_seq

* READY load: wire and a kit flop
Cready ready 0 10f
Xload clk ready 0 0 vdd vdd ready_q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(ready) v(sclk)
let tstop = 50.5 * tclk * 1e-9
tran 10p $&tstop

* delay from SCLK to READY at the WK = 0 edge
let tdelay = 3.5 * tclk * 1e-9
meas tran ready_delay_s trig v(sclk) val=$&vhalf rise=1 td=$&tdelay targ v(ready) val=$&vhalf rise=1 td=$&tdelay
let ready_delay_ns = ready_delay_s * 1e9
echo "ready_delay_ns = $&ready_delay_ns"

* READY level on a 10 ps grid
linearize v(ready)
let level = v(ready) gt vhalf
let samples = length(level)
let change = level[1,samples-1] - level[0,samples-2]
let ready_rises = floor(mean(change gt 0) * length(change) + 0.5)
let ready_falls = floor(mean(change lt 0) * length(change) + 0.5)

* level after each edge against the expected sequence
* READY is sampled 0.4 of a period after each of the 50 edges. The count also takes the level
* before the first edge, the level 1 ns after RST_N falls, and every READY transition beyond the
* five rises and four falls of the sequence.
let wrong = abs(ready_rises - 5) + abs(ready_falls - 4)
let got = level[floor(0.4 * tclk * 100 + 0.5)]
let wrong = wrong + got
let got = level[floor((40.6 * tclk + 1) * 100 + 0.5)]
let wrong = wrong + got
let n = 1
while n <= 50
  let k = floor(n / 10)
  let m = n - 10 * k
  if k < 4
    let expect = m ge (4 + k)
  else
    let expect = (n eq 40) + (n ge 46)
  end
  let got = level[floor((n + 0.4) * tclk * 100 + 0.5)]
  let wrong = wrong + abs(got - expect)
  let n = n + 1
end

* edge at which READY rose, counted from the edge that PD or RST_N followed
compose release values 3 13 23 33 43
compose limit values 10 20 30 40 51
let rose = vector(5) * 0 - 1
let s = 0
while s < 5
  let n = release[s] + 1
  while n < limit[s]
    let got = level[floor((n + 0.4) * tclk * 100 + 0.5)]
    if got
      if rose[s] lt 0
        let rose[s] = n - release[s]
      end
    end
    let n = n + 1
  end
  let s = s + 1
end

let edge_wk0 = rose[0]
let edge_wk1 = rose[1]
let edge_wk2 = rose[2]
let edge_wk3 = rose[3]
let edge_reset = rose[4]
echo "ready_edge_wk0 = $&edge_wk0"
echo "ready_edge_wk1 = $&edge_wk1"
echo "ready_edge_wk2 = $&edge_wk2"
echo "ready_edge_wk3 = $&edge_wk3"
echo "ready_edge_reset = $&edge_reset"
echo "ready_rises = $&ready_rises"
echo "ready_falls = $&ready_falls"
echo "wrong_edges = $&wrong"
.endc

.end
