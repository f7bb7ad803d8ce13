* bench_io: pin drivers and loads shared by the whole-macro testbenches

* kit buffer behind a 100 ohm source, as a pad-less on-chip driver would see it
.subckt bench_driver source pin vddb vss
rsource source node 100
xbuffer node vss vss vddb vddb pin sky130_fd_sc_hd__buf_2
.ends

* clock buffer of a kit dfxtp_1 (its first two inverters, kit sizes), the load that a flop puts
* on the bench clock
.subckt bench_flop_clock clk vddb vss
xck1p ck1 clk vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xck1n ck1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xck2p ck2 ck1 vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xck2n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* 10 fF of wire and a kit dfxtp_1 on the bench clock. D reaches only the flop's first inverter,
* so that inverter and the flop's clock buffer are placed in place of the whole flop.
.subckt bench_load pin clk vddb vss
cwire pin vss 10f
xflop_dp d_n pin vddb vddb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xflop_dn d_n pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xclock clk vddb vss bench_flop_clock
.ends

* kit flop on the bench clock, so an input changes one flop CLK to Q after the edge and the
* macro gets exactly the hold that a flop driving it would give
.subckt bench_launch source clk pin vddb vss
rsource source node 100
xflop clk node vss vss vddb vddb pin sky130_fd_sc_hd__dfxtp_1
.ends

* Launch at the cost of an inverter, for the testbenches that run the whole macro for many
* cycles (rw, wake). A kit dfxtp_1 drives Q through its last inverter from its node a_1059_315#.
* Each pin gets that inverter (the flop's own devices and sizes), and its input follows that node
* in one of two kit flops on the bench clock that toggle in turn, fall0 in xref0 and fall1 in
* xref1 (see rw.sp), the one whose node moves the way the pin's flop would move it at this edge.
* So the pin changes one kit flop CLK to Q after the edge at every corner, with the flop's edge
* and output stage (design notes, cost of the testbenches). new is the level that the next edge
* launches, old the level that the last edge launched (the same source one period later),
* parity is high in the cycles whose edge makes fall0 fall. All three change only as CLK falls,
* when both references are settled, and every choice gives the same gate level then, so no
* choice makes a step.
.subckt bench_input_stage new old parity fall0 fall1 pin vddb vss
bgate gate vss v = (v(new) > v(vddb)/2) == (v(old) > v(vddb)/2)
+ ? ((v(new) > v(vddb)/2) ? 0 : v(vddb))
+ : ((v(new) > v(vddb)/2) == (v(parity) > v(vddb)/2) ? v(fall0) : v(fall1))
* the kit flop's output inverter (dfxtp_1, X11 and X23)
xqp pin gate vddb vddb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xqn pin gate vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* The same with the flop's clock buffer on the bench clock, so the clock keeps the load of one
* flop a pin: 6 transistors a pin in place of 24. The two reference flops are the clock load of
* two pins, which take bench_input_stage.
.subckt bench_input new old parity fall0 fall1 clk pin vddb vss
xstage new old parity fall0 fall1 pin vddb vss bench_input_stage
xclock clk vddb vss bench_flop_clock
.ends

* Start state of a bistable node: a pull to the level (vddb or 0) through 1 kohm in the operating
* point, let go over the first 10 ps. We use this in place of .ic and .nodeset, because ngspice
* clears a matrix row over all of the macro's 18,000 nodes for each of those in every iteration
* of the operating point, which took 75 to 110 s with one node for each of the 256 cells
* (design notes, cost of the testbenches).
.subckt bench_preset node level
bpull level node i = (v(level) - v(node)) / 1k * max(0, 1 - time / 10p)
.ends
