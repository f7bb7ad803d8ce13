model_path: read path from CLK to Q, one bit with its row, reads alternating between columns 0 and 1 of row 0
* Edges 1 to 4 read columns 0, 1, 0, 1 of row 0, which hold 1 and 0 in this bit, so Q moves both
* ways. Column 0 is in the extracted slice. The model bench adds the models and cells above.

.param tclk_ns=5.0
.param clk_duty=0.3

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_bit.spice
.include $ROOT/netlist/hs_timing.spice
.include $ROOT/benches/bench_io.spice

* supplies: the periphery on vddp behind the header, the cells and hs_out on vdd, bench drivers and
* loads on vddb
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

vs_clk s_clk 0 pulse(0 {vdd} {tclk_ns*1n} 100p 100p {clk_duty*tclk_ns*1n-100p} {tclk_ns*1n})

* A0 changes 0.17 ns after the edge, a kit dfxtp_1's CLK to Q at ff_100C_1v95
.param tin=0.17n
vs_a0 s_a0 0 pwl(0 0
+ {1*tclk_ns*1n+tin} 0 {1*tclk_ns*1n+tin+100p} {vdd}
+ {2*tclk_ns*1n+tin} {vdd} {2*tclk_ns*1n+tin+100p} 0
+ {3*tclk_ns*1n+tin} 0 {3*tclk_ns*1n+tin+100p} {vdd})
vs_low s_low 0 0
vs_high s_high 0 {vdd}

xin_clk s_clk clk vddb 0 bench_driver
xin_en s_high en vddb 0 bench_driver
xin_we s_low we vddb 0 bench_driver
xin_d s_low d vddb 0 bench_driver
xin_a5 s_low a5 vddb 0 bench_driver
xin_a4 s_low a4 vddb 0 bench_driver
xin_a3 s_low a3 vddb 0 bench_driver
xin_a2 s_low a2 vddb 0 bench_driver
xin_a1 s_low a1 vddb 0 bench_driver
xin_a0 s_a0 a0 vddb 0 bench_driver

* power-down control idle, header on
xin_hdr_g s_low hdr_g vddb 0 bench_driver
xin_clamp s_low clamp vddb 0 bench_driver
xin_clamp_n s_high clamp_n vddb 0 bench_driver
xin_hold_n s_low hold_n vddb 0 bench_driver

* The header carries this deck's periphery only. The macro's other three bits draw on it too, so
* VDDP droops less here than in the macro.
xhdr hdr_g vddp vdd hs_header

* control, sense chain, predecode and the row 0 wordline driver
xtiming clk en we a1 a0 d d d d clamp_n lck busy wlen_n pre_n rsel_n0 rsel_n1 rsel_n2
+ rsel_n3 wsel0 wsel1 wsel2 wsel3 wden sae ole dl3 dl2 dl1 dl0 so sob vddp 0 hs_timing
xpa a5 a4 lck pa0_n pa1_n pa2_n pa3_n vddp 0 hs_predec
xpb a3 a2 lck pb0_n pb1_n pb2_n pb3_n vddp 0 hs_predec
xwl0 pa0_n pb0_n wlen_n clamp wl0 vddp 0 hs_wldrv

xbit wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n hold_n
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 sae wden dl0 so sob vddp vdd 0 hs_bit

xout so sob ole clamp_n q vdd 0 hs_out
xload_q q clk vddb 0 bench_load

* Gate loads of the three bits and fifteen wordline drivers that the bench leaves out, one device
* per line and polarity with their summed width, as in the read testbench.
* wl0: 12 cells, 24 access devices, half with q low; the three schematic columns' wire in three bits
xlwl_on wl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xlwl_off vdd wl0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
cwl_other wl0 0 13.5f
* wlen_n: 15 drivers
xlwlen_p vdd wlen_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=18.9 nf=1 ad=5.481 as=5.481 pd=38.38 ps=38.38
xlwlen_n 0 wlen_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18
* pa0_n and pb0_n: three more drivers each
xlpa_p vdd pa0_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
xlpa_n 0 pa0_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlpb_p vdd pb0_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
xlpb_n 0 pb0_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cpa0 pa0_n 0 9f
cpb0 pb0_n 0 9f
* pre_n: 12 column front ends
xlpre vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=29.04 nf=1 ad=8.4216 as=8.4216 pd=58.66 ps=58.66
* rsel_n0 to rsel_n3: three read pass pairs each
xlrsel0 vdd rsel_n0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xlrsel1 vdd rsel_n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xlrsel2 vdd rsel_n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xlrsel3 vdd rsel_n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
* wsel0 to wsel3: three write pass pairs each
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

* The model bench writes the other three slices' extracted wiring on the shared lines into the run
* folder, so it follows the layout.
.include model_path_loads.inc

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

* row 0: columns 0 to 3 hold 1, 0, 1, 0
.ic v(xbit.xslice.xcol0_xc0_q)={vdd} v(xbit.xslice.xcol0_xc0_qb)=0
.ic v(xbit.xcol1.xc0.q)=0 v(xbit.xcol1.xc0.qb)={vdd}
.ic v(xbit.xcol2.xc0.q)={vdd} v(xbit.xcol2.xc0.qb)=0
.ic v(xbit.xcol3.xc0.q)=0 v(xbit.xcol3.xc0.qb)={vdd}

.tran 50p {5*tclk_ns*1n} 0 250p

.control
set num_threads=1
save v(clk) v(vdd) v(vddp) v(wl0) v(sae) v(so) v(sob) v(q)
run
write model_path.raw
.endc
.end
