* hs_wake_seq: wake-up sequencer RTL in d_cosim, with a kit buffer on READY

.subckt hs_wake_seq SCLK PD RST_N WK1 WK0 READY VDD VSS

* inputs to logic
* Both thresholds sit at VDD/2 so that no input is ever unknown. Icarus takes 0 to x and x to 1
* as two rising edges, so a band between in_low and in_high counts SCLK twice.
Ainputs [SCLK PD RST_N WK1 WK0] [sclk_d pd_d rst_n_d wk1_d wk0_d] hs_wake_seq_in
.model hs_wake_seq_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* sequencer
* Icarus ports map in declaration order (sclk, pd, rst_n, wk, ready), with wk[1] first.
* signoff fills in $ROOT and links the compiled RTL into the run folder only in text that a deck
* reaches, so include this file from the deck and keep it out of [library].cells.
Aseq [sclk_d pd_d rst_n_d wk1_d wk0_d] [ready_d] hs_wake_seq_rtl
.model hs_wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hs_wake_seq.vvp"]
+ delay=10p

* output to analog
* Bridges are referenced to ground, which is VSS in every bench.
Aready [ready_d] [ready_int] hs_wake_seq_out
.model hs_wake_seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p)

* READY driver, buf_2: drives 10 fF of wire and a flop input
Xdrive ready_int VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends hs_wake_seq
