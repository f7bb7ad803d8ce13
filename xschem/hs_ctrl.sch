v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_ctrl: input latches, self-timed cycle, column selects, write pulse and sense enable} -100 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -500 -140 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} -500 -110 0 0 {name=p4 lab=A1}
C {devices/ipin.sym} -500 -80 0 0 {name=p5 lab=A0}
C {devices/ipin.sym} -500 -50 0 0 {name=p6 lab=D3}
C {devices/ipin.sym} -500 -20 0 0 {name=p7 lab=D2}
C {devices/ipin.sym} -500 10 0 0 {name=p8 lab=D1}
C {devices/ipin.sym} -500 40 0 0 {name=p9 lab=D0}
C {devices/ipin.sym} -500 70 0 0 {name=p10 lab=CLAMP_N}
C {devices/ipin.sym} -500 100 0 0 {name=p11 lab=CHAIN}
C {devices/ipin.sym} -500 760 0 0 {name=p33 lab=RSO}
C {devices/ipin.sym} -500 790 0 0 {name=p34 lab=RSOB}
C {devices/opin.sym} -500 820 0 0 {name=p35 lab=CST}
C {devices/opin.sym} -500 130 0 0 {name=p12 lab=LCK}
C {devices/opin.sym} -500 160 0 0 {name=p13 lab=BUSY}
C {devices/opin.sym} -500 190 0 0 {name=p14 lab=PK}
C {devices/opin.sym} -500 850 0 0 {name=p36 lab=RH}
C {devices/opin.sym} -500 880 0 0 {name=p37 lab=TRIG_N}
C {devices/opin.sym} -500 910 0 0 {name=p38 lab=WSA}
C {devices/ipin.sym} -500 940 0 0 {name=p39 lab=WRDY}
C {devices/ipin.sym} -500 1000 0 0 {name=p41 lab=DWL}
C {devices/ipin.sym} -500 1030 0 0 {name=p42 lab=DWL_LOW}
C {devices/opin.sym} -500 220 0 0 {name=p15 lab=PRE_N}
C {devices/opin.sym} -500 250 0 0 {name=p16 lab=RSEL_N0}
C {devices/opin.sym} -500 280 0 0 {name=p17 lab=RSEL_N1}
C {devices/opin.sym} -500 310 0 0 {name=p18 lab=RSEL_N2}
C {devices/opin.sym} -500 340 0 0 {name=p19 lab=RSEL_N3}
C {devices/opin.sym} -500 370 0 0 {name=p20 lab=WSEL0}
C {devices/opin.sym} -500 400 0 0 {name=p21 lab=WSEL1}
C {devices/opin.sym} -500 430 0 0 {name=p22 lab=WSEL2}
C {devices/opin.sym} -500 460 0 0 {name=p23 lab=WSEL3}
C {devices/opin.sym} -500 490 0 0 {name=p24 lab=WDEN}
C {devices/opin.sym} -500 520 0 0 {name=p25 lab=SAE}
C {devices/opin.sym} -500 550 0 0 {name=p26 lab=OLE}
C {devices/opin.sym} -500 580 0 0 {name=p27 lab=DL3}
C {devices/opin.sym} -500 610 0 0 {name=p28 lab=DL2}
C {devices/opin.sym} -500 640 0 0 {name=p29 lab=DL1}
C {devices/opin.sym} -500 670 0 0 {name=p30 lab=DL0}
C {devices/iopin.sym} -500 700 0 0 {name=p31 lab=VDDP}
C {devices/iopin.sym} -500 730 0 0 {name=p32 lab=VSS}
T {input latches, closed while CLK is high or a cycle runs until its end fires (END_N), not until BUSY has fallen through its latch and buffer: at 250 MHz and ss_000C_1v62 the next cycle's WE needs the 0.6 ns to reach RD_L before its edge. By then the write drivers and the read select are off, and the wordline is falling} 0 -150 0 0 0.3 0.3 {}
C {sky130_stdcells/a21o_4.sym} 100 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l2 lab=BUSY}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4322 lab=END_N}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 lab=LCK}
C {sky130_stdcells/dlxtn_2.sym} 100 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 190 0 0 {name=l4 lab=EN}
C {devices/lab_pin.sym} 10 210 0 0 {name=l5 lab=LCK}
C {devices/lab_pin.sym} 190 190 0 1 {name=l6 lab=EN_L}
C {sky130_stdcells/dlxtn_2.sym} 100 400 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 390 0 0 {name=l7 lab=WE}
C {devices/lab_pin.sym} 10 410 0 0 {name=l8 lab=LCK}
C {devices/lab_pin.sym} 190 390 0 1 {name=l9 lab=WE_L}
C {sky130_stdcells/dlxtn_2.sym} 100 600 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 590 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 10 610 0 0 {name=l11 lab=LCK}
C {devices/lab_pin.sym} 190 590 0 1 {name=l12 lab=A1_L}
C {sky130_stdcells/dlxtn_2.sym} 100 800 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 790 0 0 {name=l13 lab=A0}
C {devices/lab_pin.sym} 10 810 0 0 {name=l14 lab=LCK}
C {devices/lab_pin.sym} 190 790 0 1 {name=l15 lab=A0_L}
C {sky130_stdcells/dlxtn_1.sym} 100 1000 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 990 0 0 {name=l16 lab=D0_D}
C {devices/lab_pin.sym} 10 1010 0 0 {name=l17 lab=LCK}
C {devices/lab_pin.sym} 190 990 0 1 {name=l18 lab=DL0}
C {sky130_stdcells/dlxtn_1.sym} 100 1200 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 1190 0 0 {name=l19 lab=D1_D}
C {devices/lab_pin.sym} 10 1210 0 0 {name=l20 lab=LCK}
C {devices/lab_pin.sym} 190 1190 0 1 {name=l21 lab=DL1}
C {sky130_stdcells/dlxtn_1.sym} 100 1400 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 1390 0 0 {name=l22 lab=D2_D}
C {devices/lab_pin.sym} 10 1410 0 0 {name=l23 lab=LCK}
C {devices/lab_pin.sym} 190 1390 0 1 {name=l24 lab=DL2}
C {sky130_stdcells/dlxtn_1.sym} 100 1600 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 1590 0 0 {name=l25 lab=D3_D}
C {devices/lab_pin.sym} 10 1610 0 0 {name=l26 lab=LCK}
C {devices/lab_pin.sym} 190 1590 0 1 {name=l27 lab=DL3}
C {sky130_stdcells/inv_1.sym} 400 400 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 400 0 0 {name=l28 lab=WE_L}
C {devices/lab_pin.sym} 440 400 0 1 {name=l29 lab=WE_LN}
C {sky130_stdcells/inv_1.sym} 400 600 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 600 0 0 {name=l30 lab=A1_L}
C {devices/lab_pin.sym} 440 600 0 1 {name=l31 lab=A1_LN}
C {sky130_stdcells/inv_1.sym} 400 800 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 800 0 0 {name=l32 lab=A0_L}
C {devices/lab_pin.sym} 440 800 0 1 {name=l33 lab=A0_LN}
T {start pulse and cycle latch} 800 -150 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 900 0 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 0 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 940 0 0 1 {name=l35 lab=CK1}
C {sky130_stdcells/dlygate4sd3_1.sym} 1100 0 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l36 lab=CK1}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l37 lab=CKD_N}
T {inverter and delay gate set the start pulse. sd3: sd1 gave 90 ps at ff_100C_1v98 with the CLK edge of 17 flop loads, too short to set the cycle latch} 900 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 900 250 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 190 0 0 {name=l40 lab=CLK}
C {devices/lab_pin.sym} 840 230 0 0 {name=l41 lab=CKD_N}
C {devices/lab_pin.sym} 840 270 0 0 {name=l42 lab=EN_L}
C {devices/lab_pin.sym} 840 310 0 0 {name=l43 lab=CLAMP_L}
C {devices/lab_pin.sym} 960 250 0 1 {name=l44 lab=GO_N}
C {sky130_stdcells/nand2_1.sym} 900 450 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 430 0 0 {name=l45 lab=GO_N}
C {devices/lab_pin.sym} 840 470 0 0 {name=l46 lab=BUSYB}
C {devices/lab_pin.sym} 960 450 0 1 {name=l47 lab=BUSY_I}
C {sky130_stdcells/nand3_1.sym} 900 650 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 610 0 0 {name=l48 lab=BUSY_I}
C {devices/lab_pin.sym} 840 650 0 0 {name=l49 lab=DONE_N}
C {devices/lab_pin.sym} 840 690 0 0 {name=l50 lab=CLAMP_N}
C {devices/lab_pin.sym} 960 650 0 1 {name=l51 lab=BUSYB}
C {sky130_stdcells/buf_4.sym} 1200 450 0 0 {name=x39 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l121 lab=BUSY_I}
C {devices/lab_pin.sym} 1240 450 0 1 {name=l122 lab=BUSY}
T {size 4: BUSY drives six inputs here and hs_wlen's write branch (4.6 um of gate), the latch itself stays small} 1100 490 0 0 0.2 0.2 {}
T {the clamp clears a cycle that VDDP came up in} 1000 670 0 0 0.2 0.2 {}
T {wordline enable and precharge} 1500 -150 0 0 0.3 0.3 {}
C {sky130_stdcells/nand4_1.sym} 1400 -100 0 0 {name=x60 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 -160 0 0 {name=l322 lab=WSEL_N0}
C {devices/lab_pin.sym} 1340 -120 0 0 {name=l334 lab=WSEL_N1}
C {devices/lab_pin.sym} 1340 -80 0 0 {name=l335 lab=WSEL_N2}
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l336 lab=WSEL_N3}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l323 lab=WSA}
C {sky130_stdcells/nand2_8.sym} 1600 600 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l61 lab=ACT_N}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l4318 lab=DWL_LOW}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l62 lab=PRE_N}
T {precharge off while the access term is on or the dummy wordline is not yet detected low (DWL_LOW); its two NMOS in series return precharge one gate after the detector; size 8: 48 precharge gates and 64 um of wire} 1600 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_2.sym} 2300 800 0 0 {name=x28 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 740 0 0 {name=l200 lab=ACT}
C {devices/lab_pin.sym} 2240 780 0 0 {name=l201 lab=WE_L}
C {devices/lab_pin.sym} 2240 820 0 0 {name=l202 lab=A1_LN}
C {devices/lab_pin.sym} 2240 860 0 0 {name=l203 lab=A0_LN}
C {devices/lab_pin.sym} 2360 800 0 1 {name=l204 lab=WSEL_N0}
C {sky130_stdcells/inv_4.sym} 2600 800 0 0 {name=x40 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2560 800 0 0 {name=l205 lab=WSEL_N0}
C {devices/lab_pin.sym} 2640 800 0 1 {name=l206 lab=WSEL0}
T {write selects open with ACT, as precharge lets go, and stay open until precharge returns, so the restored WDL reaches the bitline; inv_4: each WSEL drives eight 1 um pass gates in four bits and 14 fF of wire} 2700 820 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_2.sym} 2300 1000 0 0 {name=x29 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 940 0 0 {name=l207 lab=ACT}
C {devices/lab_pin.sym} 2240 980 0 0 {name=l208 lab=WE_L}
C {devices/lab_pin.sym} 2240 1020 0 0 {name=l209 lab=A1_LN}
C {devices/lab_pin.sym} 2240 1060 0 0 {name=l210 lab=A0_L}
C {devices/lab_pin.sym} 2360 1000 0 1 {name=l211 lab=WSEL_N1}
C {sky130_stdcells/inv_4.sym} 2600 1000 0 0 {name=x41 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2560 1000 0 0 {name=l212 lab=WSEL_N1}
C {devices/lab_pin.sym} 2640 1000 0 1 {name=l213 lab=WSEL1}
C {sky130_stdcells/nand4_2.sym} 2300 1200 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 1140 0 0 {name=l214 lab=ACT}
C {devices/lab_pin.sym} 2240 1180 0 0 {name=l215 lab=WE_L}
C {devices/lab_pin.sym} 2240 1220 0 0 {name=l216 lab=A1_L}
C {devices/lab_pin.sym} 2240 1260 0 0 {name=l217 lab=A0_LN}
C {devices/lab_pin.sym} 2360 1200 0 1 {name=l218 lab=WSEL_N2}
C {sky130_stdcells/inv_4.sym} 2600 1200 0 0 {name=x42 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2560 1200 0 0 {name=l219 lab=WSEL_N2}
C {devices/lab_pin.sym} 2640 1200 0 1 {name=l220 lab=WSEL2}
C {sky130_stdcells/nand4_2.sym} 2300 1400 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 1340 0 0 {name=l221 lab=ACT}
C {devices/lab_pin.sym} 2240 1380 0 0 {name=l222 lab=WE_L}
C {devices/lab_pin.sym} 2240 1420 0 0 {name=l223 lab=A1_L}
C {devices/lab_pin.sym} 2240 1460 0 0 {name=l224 lab=A0_L}
C {devices/lab_pin.sym} 2360 1400 0 1 {name=l225 lab=WSEL_N3}
C {sky130_stdcells/inv_4.sym} 2600 1400 0 0 {name=x43 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2560 1400 0 0 {name=l226 lab=WSEL_N3}
C {devices/lab_pin.sym} 2640 1400 0 1 {name=l227 lab=WSEL3}
T {write pulse, sense enable and cycle end} 2900 -150 0 0 0.3 0.3 {}
C {sky130_stdcells/and3_4.sym} 3000 0 0 0 {name=x32 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2940 -40 0 0 {name=l103 lab=ACT}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l104 lab=WE_L}
C {devices/lab_pin.sym} 2940 40 0 0 {name=l4320 lab=BUSY_I}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l105 lab=WDEN}
T {the write drivers turn on as precharge lets go and off as the cycle latch falls, with the wordline. Ending with ACT instead let the input latches, open again once BUSY fell, steer the driven data into the next address's column while the old wordline was still falling (308 errors at 250 MHz, ss_000C_1v62). BUSY_I rises before ACT, so it costs the start nothing; size 4: four write drivers, 24 um of gate} 3000 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_2.sym} 3000 200 0 0 {name=x33 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2940 160 0 0 {name=l3001 lab=CHAIN}
C {devices/lab_pin.sym} 2940 200 0 0 {name=l3002 lab=BUSY}
C {devices/lab_pin.sym} 2940 240 0 0 {name=l3003 lab=WE_LN}
C {devices/lab_pin.sym} 3060 200 0 1 {name=l3004 lab=OLE_N}
C {sky130_stdcells/inv_2.sym} 3200 200 0 0 {name=x78 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3160 200 0 0 {name=l3005 lab=OLE_N}
C {devices/lab_pin.sym} 3240 200 0 1 {name=l3006 lab=OLE}
C {sky130_stdcells/inv_8.sym} 3000 400 0 0 {name=x34 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2960 400 0 0 {name=l3007 lab=OLE_N}
C {devices/lab_pin.sym} 3040 400 0 1 {name=l3008 lab=SAE}
T {SAE and OLE come from one NAND in a single stage each. SAE's inverter carries the four tails, equalizers and isolation inverters and 50 fF of wire over the four slices, OLE's only the output latches, so OLE falls first and the output latches close before the amplifiers equalize.} 3000 460 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 3000 600 0 0 {name=x35 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l112 lab=CHAIN}
C {devices/lab_pin.sym} 3040 600 0 1 {name=l113 lab=CD1}
C {sky130_stdcells/dlygate4sd1_1.sym} 3200 600 0 0 {name=x36 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3160 600 0 0 {name=l114 lab=CD1}
C {devices/lab_pin.sym} 3240 600 0 1 {name=l115 lab=CD2}
C {sky130_stdcells/dlygate4sd1_1.sym} 3400 600 0 0 {name=x37 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3360 600 0 0 {name=l116 lab=CD2}
C {devices/lab_pin.sym} 3440 600 0 1 {name=l117 lab=CD3}
T {a buffer and two delay gates: CD3 ends a read whose latch has not resolved} 3000 640 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 3600 400 0 0 {name=x61 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3560 400 0 0 {name=l324 lab=DWL}
C {devices/lab_pin.sym} 3640 400 0 1 {name=l325 lab=WD1}
T {WD1: a buffer on the dummy wordline, so a write's wordline lasts the buffer and the trigger path after it rises through half the supply} 3560 320 0 0 0.2 0.2 {}
C {sky130_stdcells/a2bb2oi_1.sym} 3000 800 0 0 {name=x62 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 740 0 0 {name=l326 lab=WE_L}
C {devices/lab_pin.sym} 2920 780 0 0 {name=l4203 lab=RDONE_N}
C {devices/lab_pin.sym} 2920 820 0 0 {name=l4204 lab=WE_L}
C {devices/lab_pin.sym} 2920 860 0 0 {name=l118 lab=WD1}
C {devices/lab_pin.sym} 3080 800 0 1 {name=l328 lab=END_N}
T {A write ends one buffer after its dummy wordline rises, not from the read chain: WD1 ends the wordline through TRIG_N and BUSY through END_N at once, and both let go as the dummy wordline falls, when BUSY is already low. A read ends once bit 0's latch has resolved (RDONE_N low, A1_N and A2_N both low), so the input latches open about 0.75 ns sooner at ss_000C_1v62 than at the chain's CD3, which a write after a read at 250 MHz needs to reach WE_L before its edge. OLE still falls five gates after RDONE_N, after the output latches have flipped.} 2700 900 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2b_1.sym} 3300 800 0 0 {name=x38 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3240 780 0 0 {name=l329 lab=END_N}
C {devices/lab_pin.sym} 3240 820 0 0 {name=l119 lab=BUSY}
C {devices/lab_pin.sym} 3360 800 0 1 {name=l120 lab=DONE_N}
T {DONE_N ends the cycle and releases itself as BUSY falls} 3300 840 0 0 0.2 0.2 {}
T {input delay gates on D only, so its latch closes before a change launched by a kit flop on the same edge arrives. EN, WE and A[1:0] go straight to their latches: they must be decoded into the read start and read select before the edge, and a delay gate there cost them 0.2 ns of set-up at ss_000C_1v62, while their hold stays within a kit flop's CLK to Q at every corner (hold testbench)} -300 -100 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd1_1.sym} -200 990 0 0 {name=x54 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -240 990 0 0 {name=l308 lab=D0}
C {devices/lab_pin.sym} -160 990 0 1 {name=l309 lab=D0_D}
C {sky130_stdcells/dlygate4sd1_1.sym} -200 1190 0 0 {name=x55 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -240 1190 0 0 {name=l310 lab=D1}
C {devices/lab_pin.sym} -160 1190 0 1 {name=l311 lab=D1_D}
C {sky130_stdcells/dlygate4sd1_1.sym} -200 1390 0 0 {name=x56 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -240 1390 0 0 {name=l312 lab=D2}
C {devices/lab_pin.sym} -160 1390 0 1 {name=l313 lab=D2_D}
C {sky130_stdcells/dlygate4sd1_1.sym} -200 1590 0 0 {name=x57 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -240 1590 0 0 {name=l314 lab=D3}
C {devices/lab_pin.sym} -160 1590 0 1 {name=l315 lab=D3_D}
T {sd1: as long as the clock path through LCK, which scales with it over corners} -300 1640 0 0 0.2 0.2 {}
C {sky130_stdcells/dlrtn_1.sym} 600 250 0 0 {name=x65 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 510 230 0 0 {name=l340 lab=CLAMP_N}
C {devices/lab_pin.sym} 510 250 0 0 {name=l341 lab=CLK}
C {devices/lab_pin.sym} 510 270 0 0 {name=l343 lab=CLAMP_N}
C {devices/lab_pin.sym} 690 230 0 1 {name=l342 lab=CLAMP_L}
T {The clamp release is latched while CLK is low, so a release that comes while CLK is high starts nothing before the next edge (DR-10). CLAMP_N alone let a release inside the start pulse begin a write with the bitlines still low. CLAMP_N also resets the latch, which comes up with VDDP in any state.} 450 300 0 0 0.2 0.2 {}
T {read start: a read latched while CLK is low (RD_L) lets the start pulse open the wordline, release precharge and the data lines' idle level and turn on the read select, each in one gate from CLK, on its own branch; the cycle latch holds each branch after the pulse, the wordline until SAE fires and the read select until the resolved latch of bit 0 (RSO or RSOB high) takes it away (RV-16, RV-17, RV-20)} 800 1000 0 0 0.3 0.3 {}
C {sky130_stdcells/and3b_1.sym} 900 1200 0 0 {name=x70 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 1160 0 0 {name=l2001 lab=WE_L}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l2002 lab=EN_L}
C {devices/lab_pin.sym} 840 1240 0 0 {name=l2003 lab=CLAMP_L}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l2004 lab=RD_L}
T {RD_L: a read is latched and the clamps are off; set while CLK is low, off the access path; and3b straight from WE_L, so it does not wait for WE_LN's inverter} 900 1260 0 0 0.2 0.2 {}
C {sky130_stdcells/o31ai_1.sym} 900 1400 0 0 {name=x71 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l2005 lab=RSO}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l2006 lab=RSOB}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l4321 lab=CD3}
C {devices/lab_pin.sym} 820 1460 0 0 {name=l4322 lab=SAE}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l2007 lab=RDONE_N}
T {RDONE_N falls once bit 0's latch has resolved either way, or at the chain's CD3 in a cycle whose latch does not resolve, and only while this read's SAE is on. An amplifier or chain still resetting from the read before therefore cannot end the next read, and RDONE_N is high again one gate after SAE falls.} 900 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_2.sym} 900 1600 0 0 {name=x72 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 1560 0 0 {name=l4004 lab=BUSY_I}
C {devices/lab_pin.sym} 840 1600 0 0 {name=l4005 lab=RD_L}
C {devices/lab_pin.sym} 840 1640 0 0 {name=l4006 lab=RDONE_N}
C {devices/lab_pin.sym} 960 1600 0 1 {name=l4007 lab=RH}
T {RH: the cycle latch holds a read's read select until the data is taken, and its wordline until SAE; taken from BUSY_I ahead of its buffer, so it takes over within the start pulse at ff_100C_1v98} 900 1660 0 0 0.2 0.2 {}
C {sky130_stdcells/a22oi_4.sym} 1600 400 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l2021 lab=CLK}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l2022 lab=PKA}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l2023 lab=BUSY}
C {devices/lab_pin.sym} 1520 460 0 0 {name=l2024 lab=END_N}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l2026 lab=ACT_N}
T {access term: the start pulse of a read or a write, then BUSY until the cycle's end fires (END_N), so precharge does not wait for BUSY's latch and buffer; size 4 for the two NANDs} 1600 500 0 0 0.2 0.2 {}
C {sky130_stdcells/a31oi_2.sym} 2000 -300 0 0 {name=x74 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1920 -360 0 0 {name=l2027 lab=CLK}
C {devices/lab_pin.sym} 1920 -320 0 0 {name=l2028 lab=CKD_N}
C {devices/lab_pin.sym} 1920 -280 0 0 {name=l2029 lab=RD_L}
C {devices/lab_pin.sym} 1920 -240 0 0 {name=l2030 lab=RH}
C {devices/lab_pin.sym} 2080 -300 0 1 {name=l2031 lab=RACT_N}
T {read select's own branch from the start pulse, held by RH} 2000 -220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2200 -300 0 0 {name=x75 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 -300 0 0 {name=l2032 lab=RACT_N}
C {devices/lab_pin.sym} 2240 -300 0 1 {name=l2033 lab=RACT}
T {size 4: four nand3_4 inputs} 2200 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_4.sym} 2300 0 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 -40 0 0 {name=l2034 lab=RACT}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l2035 lab=A1_LN}
C {devices/lab_pin.sym} 2240 40 0 0 {name=l2036 lab=A0_LN}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l2037 lab=RSEL_N0}
T {size 4: eight read pass gates in four bits, 70 um of wire and the slices' own; the read select is the last of the three edges to arrive} 2300 60 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_4.sym} 2300 200 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 160 0 0 {name=l2038 lab=RACT}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l2039 lab=A1_LN}
C {devices/lab_pin.sym} 2240 240 0 0 {name=l2040 lab=A0_L}
C {devices/lab_pin.sym} 2360 200 0 1 {name=l2041 lab=RSEL_N1}
C {sky130_stdcells/nand3_4.sym} 2300 400 0 0 {name=x26 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 360 0 0 {name=l2042 lab=RACT}
C {devices/lab_pin.sym} 2240 400 0 0 {name=l2043 lab=A1_L}
C {devices/lab_pin.sym} 2240 440 0 0 {name=l2044 lab=A0_LN}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l2045 lab=RSEL_N2}
C {sky130_stdcells/nand3_4.sym} 2300 600 0 0 {name=x27 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2240 560 0 0 {name=l2046 lab=RACT}
C {devices/lab_pin.sym} 2240 600 0 0 {name=l2047 lab=A1_L}
C {devices/lab_pin.sym} 2240 640 0 0 {name=l2048 lab=A0_L}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l2049 lab=RSEL_N3}
C {sky130_stdcells/a32oi_1.sym} 3000 1040 0 0 {name=x76 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l2050 lab=CLK}
C {devices/lab_pin.sym} 2920 1000 0 0 {name=l2051 lab=CKD_N}
C {devices/lab_pin.sym} 2920 1040 0 0 {name=l2052 lab=RD_L}
C {devices/lab_pin.sym} 2920 1080 0 0 {name=l2053 lab=BUSY}
C {devices/lab_pin.sym} 2920 1120 0 0 {name=l2057 lab=WE_LN}
C {devices/lab_pin.sym} 3080 1040 0 1 {name=l2054 lab=CST_N}
T {the chain runs in reads only: it starts from the start pulse, in the same gate depth as the wordline enable, and is held by BUSY until the cycle ends. The hold takes WE_LN, not RD_L, so a cycle with nothing latched still runs the chain and ends.} 3000 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3200 1040 0 0 {name=x77 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3160 1040 0 0 {name=l2055 lab=CST_N}
C {devices/lab_pin.sym} 3240 1040 0 1 {name=l2056 lab=CST}
T {CST: into hs_saechain} 3200 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 900 2000 0 0 {name=x80 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 1980 0 0 {name=l4301 lab=EN_L}
C {devices/lab_pin.sym} 840 2020 0 0 {name=l4302 lab=CLAMP_L}
C {devices/lab_pin.sym} 960 2000 0 1 {name=l4303 lab=AC_L}
T {AC_L: an access of either kind is latched and the clamps are off} 900 2060 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 900 2200 0 0 {name=x81 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 2180 0 0 {name=l4304 lab=CKD_N}
C {devices/lab_pin.sym} 840 2220 0 0 {name=l4305 lab=RD_L}
C {devices/lab_pin.sym} 960 2200 0 1 {name=l4306 lab=PK}
T {PK: the read's start pulse without CLK, which hs_wlen takes at its output, so CLK stays one gate from WLEN_N} 900 2260 0 0 0.2 0.2 {}
C {sky130_stdcells/a32oi_2.sym} 3000 1300 0 0 {name=x82 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 1220 0 0 {name=l4307 lab=CHAIN}
C {devices/lab_pin.sym} 2920 1260 0 0 {name=l4308 lab=BUSY}
C {devices/lab_pin.sym} 2920 1300 0 0 {name=l4309 lab=WE_LN}
C {devices/lab_pin.sym} 2920 1340 0 0 {name=l4310 lab=WE_L}
C {devices/lab_pin.sym} 2920 1380 0 0 {name=l4311 lab=WD1}
C {devices/lab_pin.sym} 3080 1300 0 1 {name=l4312 lab=TRIG_N}
T {TRIG_N: the event that ends the wordline, the chain in a read (as SAE fires) and the end delay in a write; its own gate, so SAE's NAND stays unloaded; size 2 for hs_wlen's two trigger devices} 3000 1420 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 1600 800 0 0 {name=x83 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l4313 lab=ACT_N}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l4319 lab=DWL_LOW}
C {devices/lab_pin.sym} 1660 800 0 1 {name=l4314 lab=ACT}
T {ACT: the write selects' and write drivers' own copy of the precharge release, which PRE_N's 85 fF would delay by 0.3 ns at ss_000C_1v62; size 4 for four nand4_2 and the and2_4} 1600 840 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 900 2400 0 0 {name=x84 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 2380 0 0 {name=l4315 lab=CKD_N}
C {devices/lab_pin.sym} 840 2420 0 0 {name=l4316 lab=AC_L}
C {devices/lab_pin.sym} 960 2400 0 1 {name=l4317 lab=PKA}
T {PKA: the start pulse of either access without CLK, so the precharge gate's start branch is a stack of two} 900 2460 0 0 0.2 0.2 {}
