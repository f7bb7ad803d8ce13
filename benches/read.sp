read: short read path, 4-sigma weak cell in column 1 of row 0, write and read both values, idle, read both again
* Edges 1 to 13: W0 R W1 R, three idle, R W0, three idle, R. Each read after an idle
* starts from the data lines' idle level with precharge held on for several periods.

.param clk_duty=0.3
.param tclk_ns=5.0

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_slice.spice
.include $ROOT/netlist/hs_timing.spice
.include $ROOT/benches/read_weak.spice
.include $ROOT/benches/bench_io.spice

* supplies: the periphery straight from vdd with no header, bench drivers and loads on vddb
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clock, 100 ps edges
vs_clk s_clk 0 pulse(0 {vdd} {tclk_ns*1n} 100p 100p {clk_duty*tclk_ns*1n-100p} {tclk_ns*1n})

* Inputs change 0.17 ns after the edge (50 % to 50 %), a kit dfxtp_1's CLK to Q at ff_100C_1v95,
* so no corner gets more hold than a kit flop would give it.
.param tin=0.17n
vs_en s_en 0 pwl(0 {vdd}
+ {4*tclk_ns*1n+tin} {vdd} {4*tclk_ns*1n+tin+100p} 0
+ {7*tclk_ns*1n+tin} 0 {7*tclk_ns*1n+tin+100p} {vdd}
+ {9*tclk_ns*1n+tin} {vdd} {9*tclk_ns*1n+tin+100p} 0
+ {12*tclk_ns*1n+tin} 0 {12*tclk_ns*1n+tin+100p} {vdd})
vs_we s_we 0 pwl(0 {vdd}
+ {1*tclk_ns*1n+tin} {vdd} {1*tclk_ns*1n+tin+100p} 0
+ {2*tclk_ns*1n+tin} 0 {2*tclk_ns*1n+tin+100p} {vdd}
+ {3*tclk_ns*1n+tin} {vdd} {3*tclk_ns*1n+tin+100p} 0
+ {8*tclk_ns*1n+tin} 0 {8*tclk_ns*1n+tin+100p} {vdd}
+ {9*tclk_ns*1n+tin} {vdd} {9*tclk_ns*1n+tin+100p} 0)
vs_d s_d 0 pwl(0 0
+ {2*tclk_ns*1n+tin} 0 {2*tclk_ns*1n+tin+100p} {vdd}
+ {8*tclk_ns*1n+tin} {vdd} {8*tclk_ns*1n+tin+100p} 0)
vs_low s_low 0 0
vs_high s_high 0 {vdd}

xin_clk s_clk clk vddb 0 bench_driver
xin_en s_en en vddb 0 bench_driver
xin_we s_we we vddb 0 bench_driver
xin_d s_d d vddb 0 bench_driver

* row 0 (A5 to A2 = 0), column 1 (A1 = 0, A0 = 1) throughout
xin_a5 s_low a5 vddb 0 bench_driver
xin_a4 s_low a4 vddb 0 bench_driver
xin_a3 s_low a3 vddb 0 bench_driver
xin_a2 s_low a2 vddb 0 bench_driver
xin_a1 s_low a1 vddb 0 bench_driver
xin_a0 s_high a0 vddb 0 bench_driver

* power-down control idle, as hs_pdctl holds it between power-downs
xin_clamp s_low clamp vddb 0 bench_driver
xin_clamp_n s_high clamp_n vddb 0 bench_driver
xin_hold_n s_low hold_n vddb 0 bench_driver

* control and sense chain
xtiming clk en we a1 a0 d d d d clamp_n lck busy wlen_n pre_n rsel_n0 rsel_n1 rsel_n2
+ rsel_n3 wsel0 wsel1 wsel2 wsel3 wden sae ole dl3 dl2 dl1 dl0 so sob vdd 0 hs_timing

* row predecode and the row 0 wordline driver; the other rows stay low
xpa a5 a4 lck pa0_n pa1_n pa2_n pa3_n vdd 0 hs_predec
xpb a3 a2 lck pb0_n pb1_n pb2_n pb3_n vdd 0 hs_predec
xwl0 pa0_n pb0_n wlen_n clamp wl0 vdd 0 hs_wldrv

* one bit, weak cell in column 1 of row 0
xbit wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n hold_n
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 sae wden dl1 so sob vdd vdd 0 hs_bit_weak

* output latch and Q
xout so sob ole clamp_n q vdd 0 hs_out
xload_q q clk vddb 0 bench_load

* Gate loads of the three bits and fifteen wordline drivers that the bench leaves out, one device
* per line and polarity with their summed width. Source and drain sit where the devices' own do
* between accesses, so each line sees about the charge that it moves in the macro.
* wl0: 12 cells, 24 access devices, half with q low
xlwl_on wl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xlwl_off vdd wl0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* the three schematic columns' wire in the other three bits, as in hs_bit
cwl_other wl0 0 13.5f
* wlen_n: 15 drivers, one PMOS and one NMOS gate each
xlwlen_p vdd wlen_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=18.9 nf=1 ad=5.481 as=5.481 pd=38.38 ps=38.38
xlwlen_n 0 wlen_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
* pa0_n and pb0_n: three more drivers each, on 46 um of met2
xlpa_p vdd pa0_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
xlpa_n 0 pa0_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlpb_p vdd pb0_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
xlpb_n 0 pb0_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cpa0 pa0_n 0 9f
cpb0 pb0_n 0 9f
* pre_n: 12 column front ends, 2.42 um of PMOS each
xlpre vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=29.04 nf=1 ad=8.4216 as=8.4216 pd=58.66 ps=58.66
* rsel_n0 to rsel_n3: three read pass pairs each
xlrsel0 vdd rsel_n0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xlrsel1 vdd rsel_n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xlrsel2 vdd rsel_n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xlrsel3 vdd rsel_n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* wsel0 to wsel3: three write pass pairs each, data and bitlines high between writes
xlwsel0 vdd wsel0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlwsel1 vdd wsel1 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlwsel2 vdd wsel2 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlwsel3 vdd wsel3 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sae: three latch tails and equalizers
xlsae_tail 0 sae 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlsae_eq vdd sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* wden: three write drivers
xlwden_n 0 wden 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.0 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlwden_p vdd wden vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ole: three output latches
xlole_p vdd ole vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlole_n 0 ole 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* wiring of the other three bits' slices on the lines that the bits share, three times what
* the extracted hs_slice carries on each (as the model bench read them, commit 650fdb8)
cslices_wl0 wl0 0 4.5f
cslices_pre_n pre_n 0 61.7f
cslices_hold_n hold_n 0 45.2f
cslices_rsel_n0 rsel_n0 0 41.8f
cslices_rsel_n1 rsel_n1 0 41.3f
cslices_rsel_n2 rsel_n2 0 40.7f
cslices_rsel_n3 rsel_n3 0 37.0f
cslices_wsel0 wsel0 0 35.8f
cslices_wsel1 wsel1 0 35.5f
cslices_wsel2 wsel2 0 34.8f
cslices_wsel3 wsel3 0 31.8f
cslices_sae sae 0 35.4f
cslices_wden wden 0 44.6f

* estimated wire loads of the macro's lines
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
cso so 0 2f
csob sob 0 2f

* every cell before the first write: row 0 with the weak cell at 1 and columns 0, 2 and 3 at
* 1, 0, 1, and each column alternating down the rows, so each bitline leaks to eight low nodes
* Unset cells with their wordline low have no operating point of their own and sit at 0.6 to
* 0.7 V on both nodes. One node a cell picks its state, because each .ic node costs a search of
* the matrix at every operating-point iteration.
.ic v(xbit.xslice.xcol0_xc0_q)={vdd} v(xbit.xcol1.xc0.q)={vdd} v(xbit.xcol2.xc0.q)=0 v(xbit.xcol3.xc0.q)={vdd}
.ic v(xbit.xslice.xcol0_xc1_q)=0 v(xbit.xcol1.xc1.q)=0 v(xbit.xcol2.xc1.q)={vdd} v(xbit.xcol3.xc1.q)=0
.ic v(xbit.xslice.xcol0_xc2_q)={vdd} v(xbit.xcol1.xc2.q)={vdd} v(xbit.xcol2.xc2.q)=0 v(xbit.xcol3.xc2.q)={vdd}
.ic v(xbit.xslice.xcol0_xc3_q)=0 v(xbit.xcol1.xc3.q)=0 v(xbit.xcol2.xc3.q)={vdd} v(xbit.xcol3.xc3.q)=0
.ic v(xbit.xslice.xcol0_xc4_q)={vdd} v(xbit.xcol1.xc4.q)={vdd} v(xbit.xcol2.xc4.q)=0 v(xbit.xcol3.xc4.q)={vdd}
.ic v(xbit.xslice.xcol0_xc5_q)=0 v(xbit.xcol1.xc5.q)=0 v(xbit.xcol2.xc5.q)={vdd} v(xbit.xcol3.xc5.q)=0
.ic v(xbit.xslice.xcol0_xc6_q)={vdd} v(xbit.xcol1.xc6.q)={vdd} v(xbit.xcol2.xc6.q)=0 v(xbit.xcol3.xc6.q)={vdd}
.ic v(xbit.xslice.xcol0_xc7_q)=0 v(xbit.xcol1.xc7.q)=0 v(xbit.xcol2.xc7.q)={vdd} v(xbit.xcol3.xc7.q)=0
.ic v(xbit.xslice.xcol0_xc8_q)={vdd} v(xbit.xcol1.xc8.q)={vdd} v(xbit.xcol2.xc8.q)=0 v(xbit.xcol3.xc8.q)={vdd}
.ic v(xbit.xslice.xcol0_xc9_q)=0 v(xbit.xcol1.xc9.q)=0 v(xbit.xcol2.xc9.q)={vdd} v(xbit.xcol3.xc9.q)=0
.ic v(xbit.xslice.xcol0_xc10_q)={vdd} v(xbit.xcol1.xc10.q)={vdd} v(xbit.xcol2.xc10.q)=0 v(xbit.xcol3.xc10.q)={vdd}
.ic v(xbit.xslice.xcol0_xc11_q)=0 v(xbit.xcol1.xc11.q)=0 v(xbit.xcol2.xc11.q)={vdd} v(xbit.xcol3.xc11.q)=0
.ic v(xbit.xslice.xcol0_xc12_q)={vdd} v(xbit.xcol1.xc12.q)={vdd} v(xbit.xcol2.xc12.q)=0 v(xbit.xcol3.xc12.q)={vdd}
.ic v(xbit.xslice.xcol0_xc13_q)=0 v(xbit.xcol1.xc13.q)=0 v(xbit.xcol2.xc13.q)={vdd} v(xbit.xcol3.xc13.q)=0
.ic v(xbit.xslice.xcol0_xc14_q)={vdd} v(xbit.xcol1.xc14.q)={vdd} v(xbit.xcol2.xc14.q)=0 v(xbit.xcol3.xc14.q)={vdd}
.ic v(xbit.xslice.xcol0_xc15_q)=0 v(xbit.xcol1.xc15.q)=0 v(xbit.xcol2.xc15.q)={vdd} v(xbit.xcol3.xc15.q)=0

* output latch at Q low, since OLE is low at the start and leaves it undecided
.ic v(xout.x)=0

* Run side by side, KLU took 21 s where the default solver took 31 s at tt_025C_1v80, and 28 s
* against 38 s at ss_000C_1v62, with the same figures. Device bypass then took a third off the
* transient, with the margin within 0.4 mV and the access time within 1.5 ps at tt and ss (design
* notes, cost of the testbenches).
.options klu bypass=1

* A 50 ps largest step gives SAE enough points on its rise. Against 25 ps at fs_000C_1v62 the
* weak-cell margin moved by 0.7 mV and the access time by 7 ps, where 100 ps moved the margin by
* up to 16 mV and 250 ps by 8 mV.
.tran 10p {14*tclk_ns*1n} 0 50p

.control
set num_threads=1
save v(clk) v(vdd) v(q) v(wl0) v(sae) v(pre_n) v(rsel_n1)
save v(xbit.xslice.rdl) v(xbit.xslice.rdlb)
save v(xbit.xcol1.xc0.q) v(xbit.xcol1.xc0.qb)
save v(xbit.bl1) v(xbit.blb1) v(xbit.xslice.xsa_iso) v(xbit.xslice.xsa_sl) v(xbit.xslice.xsa_slb)
save v(wsel1) v(wden) v(xtiming.dwl) v(xtiming.rwbl) v(xtiming.wrdy)
run
rusage all
write read.raw
.endc
.end
