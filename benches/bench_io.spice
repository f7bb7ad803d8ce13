* bench_io: pin drivers and loads shared by the whole-macro testbenches

* kit buffer behind a 100 ohm source, as a pad-less on-chip driver would see it
.subckt bench_driver source pin vddb vss
rsource source node 100
xbuffer node vss vss vddb vddb pin sky130_fd_sc_hd__buf_2
.ends

* 10 fF of wire and the D pin of a kit flop
.subckt bench_load pin clk vddb vss
cwire pin vss 10f
xflop clk pin vss vss vddb vddb sampled sky130_fd_sc_hd__dfxtp_1
.ends

* kit flop on the bench clock, so an input changes one flop CLK to Q after the edge and the
* macro gets exactly the hold that a flop driving it would give
.subckt bench_launch source clk pin vddb vss
rsource source node 100
xflop clk node vss vss vddb vddb pin sky130_fd_sc_hd__dfxtp_1
.ends
