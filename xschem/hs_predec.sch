v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_predec: two transparent-low address latches and static NAND predecode, active low} -100 -250 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=AH}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=AL}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=LCK}
C {devices/opin.sym} -300 -10 0 0 {name=p4 lab=P0_N}
C {devices/opin.sym} -300 20 0 0 {name=p5 lab=P1_N}
C {devices/opin.sym} -300 50 0 0 {name=p6 lab=P2_N}
C {devices/opin.sym} -300 80 0 0 {name=p7 lab=P3_N}
C {devices/iopin.sym} -300 110 0 0 {name=p8 lab=VDDP}
C {devices/iopin.sym} -300 140 0 0 {name=p9 lab=VSS}
T {latch clock} -100 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=LCK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=LCK_N}
T {W 0.84: drives four clocked gates} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=LCK}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=LCK_N}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=VSS}
T {W 0.42: least width} 40 170 0 0 0.2 0.2 {}
T {latch of AH: input clocked inverter, storage inverter, feedback clocked inverter, output inverter} 300 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=AH_D}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 lab=HP1}
T {W 0.84: input stack, two in series} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l13 lab=LCK}
C {devices/lab_pin.sym} 420 120 0 1 {name=l14 lab=HP1}
C {devices/lab_pin.sym} 420 150 0 1 {name=l15 lab=VDDP}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 lab=HX}
T {W 0.84: open while LCK is low} 440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l17 lab=LCK_N}
C {devices/lab_pin.sym} 420 270 0 1 {name=l18 lab=HX}
C {devices/lab_pin.sym} 420 300 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l20 lab=HN1}
T {W 0.42: open while LCK is low} 440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 450 0 0 {name=l21 lab=AH_D}
C {devices/lab_pin.sym} 420 420 0 1 {name=l22 lab=HN1}
C {devices/lab_pin.sym} 420 450 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 480 0 1 {name=l24 lab=VSS}
T {W 0.42: input stack} 440 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=HX}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 820 0 0 1 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l28 lab=AH_T}
T {W 0.84: storage inverter, drives two NAND inputs} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l29 lab=HX}
C {devices/lab_pin.sym} 820 120 0 1 {name=l30 lab=AH_T}
C {devices/lab_pin.sym} 820 150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 180 0 1 {name=l32 lab=VSS}
T {W 0.42: storage inverter} 840 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=AH_T}
C {devices/lab_pin.sym} 820 270 0 1 {name=l34 lab=VDDP}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 lab=VDDP}
C {devices/lab_pin.sym} 820 330 0 1 {name=l36 lab=HP2}
T {W 0.42: feedback, least width} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l37 lab=LCK_N}
C {devices/lab_pin.sym} 820 420 0 1 {name=l38 lab=HP2}
C {devices/lab_pin.sym} 820 450 0 1 {name=l39 lab=VDDP}
C {devices/lab_pin.sym} 820 480 0 1 {name=l40 lab=HX}
T {W 0.42: feedback, closed while LCK is low} 840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l41 lab=LCK}
C {devices/lab_pin.sym} 820 570 0 1 {name=l42 lab=HX}
C {devices/lab_pin.sym} 820 600 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 630 0 1 {name=l44 lab=HN2}
T {W 0.42: feedback, closed while LCK is low} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 750 0 0 {name=l45 lab=AH_T}
C {devices/lab_pin.sym} 820 720 0 1 {name=l46 lab=HN2}
C {devices/lab_pin.sym} 820 750 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 780 0 1 {name=l48 lab=VSS}
T {W 0.42: feedback, least width} 840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l49 lab=AH_T}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l50 lab=VDDP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l51 lab=VDDP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l52 lab=AH_C}
T {W 0.84: complement, drives two NAND inputs} 1240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l53 lab=AH_T}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l54 lab=AH_C}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l56 lab=VSS}
T {W 0.42: complement} 1240 170 0 0 0.2 0.2 {}
T {latch of AL, as for AH} 300 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l57 lab=AL_D}
C {devices/lab_pin.sym} 420 970 0 1 {name=l58 lab=VDDP}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l59 lab=VDDP}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l60 lab=LP1}
T {W 0.84: as M3} 440 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1150 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l61 lab=LCK}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l62 lab=LP1}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l63 lab=VDDP}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l64 lab=LX}
T {W 0.84: as M4} 440 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l65 lab=LCK_N}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l66 lab=LX}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l68 lab=LN1}
T {W 0.42: as M5} 440 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1450 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l69 lab=AL_D}
C {devices/lab_pin.sym} 420 1420 0 1 {name=l70 lab=LN1}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l72 lab=VSS}
T {W 0.42: as M6} 440 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l73 lab=LX}
C {devices/lab_pin.sym} 820 970 0 1 {name=l74 lab=VDDP}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l75 lab=VDDP}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l76 lab=AL_T}
T {W 0.84: as M7} 840 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l77 lab=LX}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l78 lab=AL_T}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l80 lab=VSS}
T {W 0.42: as M8} 840 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l81 lab=AL_T}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l82 lab=VDDP}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l83 lab=VDDP}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l84 lab=LP2}
T {W 0.42: as M9} 840 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1450 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l85 lab=LCK_N}
C {devices/lab_pin.sym} 820 1420 0 1 {name=l86 lab=LP2}
C {devices/lab_pin.sym} 820 1450 0 1 {name=l87 lab=VDDP}
C {devices/lab_pin.sym} 820 1480 0 1 {name=l88 lab=LX}
T {W 0.42: as M10} 840 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l89 lab=LCK}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l90 lab=LX}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l92 lab=LN2}
T {W 0.42: as M11} 840 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l93 lab=AL_T}
C {devices/lab_pin.sym} 820 1720 0 1 {name=l94 lab=LN2}
C {devices/lab_pin.sym} 820 1750 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 820 1780 0 1 {name=l96 lab=VSS}
T {W 0.42: as M12} 840 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l97 lab=AL_T}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l98 lab=VDDP}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l99 lab=VDDP}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l100 lab=AL_C}
T {W 0.84: as M13} 1240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l101 lab=AL_T}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l102 lab=AL_C}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1220 1180 0 1 {name=l104 lab=VSS}
T {W 0.42: as M14} 1240 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l105 lab=AH_C}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l106 lab=VDDP}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l107 lab=VDDP}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l108 lab=P0_N}
T {W 0.84: NAND pull-up} 1740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l109 lab=AL_C}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l110 lab=VDDP}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l111 lab=VDDP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l112 lab=P0_N}
T {W 0.84: NAND pull-up} 2140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l113 lab=AH_C}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l114 lab=P0_N}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l116 lab=N0S}
T {W 0.84: two in series, drives four NOR inputs and 46 um of wire} 1740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l117 lab=AL_C}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l118 lab=N0S}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l120 lab=VSS}
T {W 0.84: as the upper one} 1740 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 650 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 650 0 0 {name=l121 lab=AH_C}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l122 lab=VDDP}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l123 lab=VDDP}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l124 lab=P1_N}
T {W 0.84: NAND pull-up} 1740 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 650 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l125 lab=AL_T}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l126 lab=VDDP}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l127 lab=VDDP}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l128 lab=P1_N}
T {W 0.84: NAND pull-up} 2140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l129 lab=AH_C}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l130 lab=P1_N}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l132 lab=N1S}
T {W 0.84: two in series, drives four NOR inputs and 46 um of wire} 1740 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 950 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 950 0 0 {name=l133 lab=AL_T}
C {devices/lab_pin.sym} 1720 920 0 1 {name=l134 lab=N1S}
C {devices/lab_pin.sym} 1720 950 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1720 980 0 1 {name=l136 lab=VSS}
T {W 0.84: as the upper one} 1740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1300 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l137 lab=AH_T}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l138 lab=VDDP}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l139 lab=VDDP}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l140 lab=P2_N}
T {W 0.84: NAND pull-up} 1740 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l141 lab=AL_C}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l142 lab=VDDP}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l143 lab=VDDP}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l144 lab=P2_N}
T {W 0.84: NAND pull-up} 2140 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1450 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1450 0 0 {name=l145 lab=AH_T}
C {devices/lab_pin.sym} 1720 1420 0 1 {name=l146 lab=P2_N}
C {devices/lab_pin.sym} 1720 1450 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1720 1480 0 1 {name=l148 lab=N2S}
T {W 0.84: two in series, drives four NOR inputs and 46 um of wire} 1740 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1600 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l149 lab=AL_C}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l150 lab=N2S}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l152 lab=VSS}
T {W 0.84: as the upper one} 1740 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1950 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1950 0 0 {name=l153 lab=AH_T}
C {devices/lab_pin.sym} 1720 1920 0 1 {name=l154 lab=VDDP}
C {devices/lab_pin.sym} 1720 1950 0 1 {name=l155 lab=VDDP}
C {devices/lab_pin.sym} 1720 1980 0 1 {name=l156 lab=P3_N}
T {W 0.84: NAND pull-up} 1740 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1950 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1950 0 0 {name=l157 lab=AL_T}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l158 lab=VDDP}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l159 lab=VDDP}
C {devices/lab_pin.sym} 2120 1980 0 1 {name=l160 lab=P3_N}
T {W 0.84: NAND pull-up} 2140 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2100 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2100 0 0 {name=l161 lab=AH_T}
C {devices/lab_pin.sym} 1720 2070 0 1 {name=l162 lab=P3_N}
C {devices/lab_pin.sym} 1720 2100 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1720 2130 0 1 {name=l164 lab=N3S}
T {W 0.84: two in series, drives four NOR inputs and 46 um of wire} 1740 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2250 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2250 0 0 {name=l165 lab=AL_T}
C {devices/lab_pin.sym} 1720 2220 0 1 {name=l166 lab=N3S}
C {devices/lab_pin.sym} 1720 2250 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1720 2280 0 1 {name=l168 lab=VSS}
T {W 0.84: as the upper one} 1740 2270 0 0 0.2 0.2 {}
T {input delay gates, as long as the clock path through LCK and LCK_N} 0 -400 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 100 -300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l200 lab=AH}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l201 lab=AH_D}
C {sky130_stdcells/dlygate4sd1_1.sym} 400 -300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l202 lab=AL}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l203 lab=AL_D}
T {sd1: the same gate as ahead of the control latches} 100 -270 0 0 0.2 0.2 {}
