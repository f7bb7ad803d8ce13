v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_pdctl: always-on power-down state, header driver, clamp and sequencer clock gate} -100 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -500 -140 0 0 {name=p3 lab=VDDP}
C {devices/opin.sym} -500 -110 0 0 {name=p4 lab=HDR_G}
C {devices/opin.sym} -500 -80 0 0 {name=p5 lab=CLAMP}
C {devices/opin.sym} -500 -50 0 0 {name=p6 lab=CLAMP_N}
C {devices/opin.sym} -500 -20 0 0 {name=p7 lab=HOLD_N}
C {devices/opin.sym} -500 10 0 0 {name=p8 lab=SCLK}
C {devices/iopin.sym} -500 40 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -500 70 0 0 {name=p10 lab=VSS}
T {power-down state, set at the edge after PD rises, cleared as PD falls} 0 -150 0 0 0.3 0.3 {}
C {sky130_stdcells/or2_1.sym} 100 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 40 20 0 0 {name=l2 lab=PDS}
C {devices/lab_pin.sym} 160 0 0 1 {name=l3 lab=PDCK}
T {the flop's clock is held high once it is set, so nothing toggles in power-down} 100 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 -20 0 0 {name=l4 lab=PDCK}
C {devices/lab_pin.sym} 310 0 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 310 20 0 0 {name=l6 lab=PD_RELEASE}
C {devices/lab_pin.sym} 490 -20 0 1 {name=l7 lab=PDS}
T {D tied high: the access launched with PD has finished by the next edge} 400 60 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 700 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 0 0 0 {name=l8 lab=PDS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l9 lab=HDR_G}
T {size 4: header gate, 80 um of pfet} 700 40 0 0 0.2 0.2 {}
T {clamp, held until VDDP is up and the bitlines are precharged} 0 250 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 100 400 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 380 0 0 {name=l10 lab=PDS}
C {devices/lab_pin.sym} 40 420 0 0 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 160 400 0 1 {name=l12 lab=VDDP_LOW}
T {PDS in series with the VDDP input, so a floating VDDP draws no current in power-down} 100 450 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 400 400 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 380 0 0 {name=l13 lab=PDS}
C {devices/lab_pin.sym} 340 420 0 0 {name=l14 lab=VDDP_LOW}
C {devices/lab_pin.sym} 460 400 0 1 {name=l15 lab=NOT_READY}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 400 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 400 0 0 {name=l16 lab=NOT_READY}
C {devices/lab_pin.sym} 740 400 0 1 {name=l17 lab=NR1}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 400 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 400 0 0 {name=l18 lab=NR1}
C {devices/lab_pin.sym} 940 400 0 1 {name=l19 lab=NR2}
T {two delay gates keep the clamp on while the bitlines precharge from 0 V} 700 440 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1200 400 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l20 lab=NOT_READY}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l21 lab=NR2}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l22 lab=CLAMP_I}
C {sky130_stdcells/buf_4.sym} 1500 300 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l23 lab=CLAMP_I}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l24 lab=CLAMP}
T {size 4: 16 clamp gates} 1500 340 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 1500 450 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l25 lab=CLAMP_I}
C {devices/lab_pin.sym} 1540 450 0 1 {name=l26 lab=HOLD_N}
T {size 4: 32 hold gates of L 1.0} 1500 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1500 600 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l27 lab=CLAMP_I}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l28 lab=CLAMP_N}
T {sequencer clock, cannot glitch because PD changes only while CLK is high} 0 750 0 0 0.3 0.3 {}
C {sky130_stdcells/or2_1.sym} 100 900 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 880 0 0 {name=l29 lab=CLK}
C {devices/lab_pin.sym} 40 920 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 160 900 0 1 {name=l31 lab=SCLK}
T {PD release held back past the flop's removal time at the edge that launched PD, so the access in flight finishes; PD falling clears at once} 0 -450 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 -380 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 -380 0 0 {name=l40 lab=PD}
C {devices/lab_pin.sym} 140 -380 0 1 {name=l41 lab=PD_DELAYED}
C {sky130_stdcells/and2_1.sym} 400 -380 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l42 lab=PD}
C {devices/lab_pin.sym} 340 -360 0 0 {name=l43 lab=PD_DELAYED}
C {devices/lab_pin.sym} 460 -380 0 1 {name=l44 lab=PD_RELEASE}
