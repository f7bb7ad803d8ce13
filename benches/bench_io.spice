* bench_io: pin drivers and loads shared by the whole-macro testbenches

* kit buffer behind a 100 ohm source, as a pad-less on-chip driver would see it
.subckt bench_driver source pin vddb vss
rsource source node 100
xbuffer node vss vss vddb vddb pin sky130_fd_sc_hd__buf_2
.ends

* last stage of a chip's clock tree, a kit clkbuf_8, behind a 100 ohm source; it carries the
* macro's whole CLK load with the sharp edge that a clock tree gives (the datasheet's CLK edge)
.subckt bench_clock source pin vddb vss
rsource source node 100
xbuffer node vss vss vddb vddb pin sky130_fd_sc_hd__clkbuf_8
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

* Start state of a bistable node: a pull to the level (vddb or 0) through 1 kohm in the operating
* point, let go 10 ps into the transient. We use this in place of .ic and .nodeset, because
* ngspice clears a matrix row over all of the macro's 18,000 nodes for each of those in every
* iteration of the operating point, which took 75 to 110 s with one node for each of the 256
* cells (design notes, cost of the testbenches). A switch opened by its own source lets go: a
* behavioural source that faded the pull out did the same but was evaluated in every iteration
* of the run, 5 % of rw's time (design notes, cost of the testbenches).
.subckt bench_preset node level
srelease node level release 0 bench_release
vrelease release 0 pwl(0 1 10p 1 11p 0)
.model bench_release sw vt=0.5 vh=0 ron=1k roff=1e15
.ends
