v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_sa: hybrid current-mode latch sense amplifier} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=RDL}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=RDLB}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=PRE_N}
C {devices/opin.sym} -200 20 0 0 {name=p5 lab=SO}
C {devices/opin.sym} -200 50 0 0 {name=p6 lab=SOB}
C {devices/iopin.sym} -200 80 0 0 {name=p7 lab=VDDP}
C {devices/iopin.sym} -200 110 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=SLB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=SL}
T {W/L 1.0/0.5: load pair on the latch's nodes, weak so the joined latch follows its data lines} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 W=1.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=SL}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDDP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=SLB}
T {W/L 1.0/0.5: matches M1} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M3 W=8.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l9 lab=SLB}
C {devices/lab_pin.sym} 20 120 0 1 {name=l10 lab=SL}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l12 lab=TAIL}
T {W/L 8.0/0.15: latch pair, 1.2 um2, since its mismatch sets nearly all of the offset sigma; the wider pair resolves as fast, its current growing with its capacitance} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 W=8.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l13 lab=SL}
C {devices/lab_pin.sym} 420 120 0 1 {name=l14 lab=SLB}
C {devices/lab_pin.sym} 420 150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 lab=TAIL}
T {W/L 8.0/0.15: matches M3} 440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=l17 lab=SAE}
C {devices/lab_pin.sym} 220 270 0 1 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 220 300 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 330 0 1 {name=l20 lab=VSS}
T {W 2.0: tail, resolves 100 mV within 0.35 ns at ss} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M6 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l21 lab=SAE}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l22 lab=RDL}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l23 lab=VDDP}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l24 lab=RDLB}
T {W/L 0.42/0.3: equalizer, weak so the current difference shows as voltage} 240 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=SLB}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 820 0 0 1 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l28 lab=SO}
T {W 2.0: output inverter, low until SLB falls; drives the output latch's set stack and 15 fF of wire within 0.1 ns} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l29 lab=SLB}
C {devices/lab_pin.sym} 820 120 0 1 {name=l30 lab=SO}
C {devices/lab_pin.sym} 820 150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 180 0 1 {name=l32 lab=VSS}
T {W 0.84: output inverter} 840 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=SL}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l34 lab=VDDP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l35 lab=VDDP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l36 lab=SOB}
T {W 2.0: mirror of M7, loads SL as M7 loads SLB} 1240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l37 lab=SL}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l38 lab=SOB}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l40 lab=VSS}
T {W 0.84: mirror of M8} 1240 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l41 lab=PRE_N}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l42 lab=VDDP}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l43 lab=VDDP}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l44 lab=RDL}
T {W 0.84: idle level at VDDP, so every read starts from the same data-line charge} 640 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l45 lab=PRE_N}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l46 lab=VDDP}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l47 lab=VDDP}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l48 lab=RDLB}
T {W 0.84: as M11} 1040 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MD1 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l100 lab=VDDP}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l101 lab=VDDP}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l102 lab=VDDP}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l103 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MD2 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l104 lab=VDDP}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l105 lab=VDDP}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l106 lab=VDDP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l107 lab=VDDP}
T {dummies at the ends of the load pair's ABBA row} 1420 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MD3 W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MD4 W=1.0 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l115 lab=VSS}
T {dummies at the ends of the input pair's ABBA row} 1420 170 0 0 0.2 0.2 {}
T {isolation: the latch is joined to the data lines as SAE fires and resolves their current difference; ISO cuts it off two inverter delays later, so it finishes on its own nodes} -100 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MI1 W=2.0 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 650 0 0 {name=l1001 lab=ISO}
C {devices/lab_pin.sym} 20 620 0 1 {name=l1002 lab=RDL}
C {devices/lab_pin.sym} 20 650 0 1 {name=l1003 lab=VDDP}
C {devices/lab_pin.sym} 20 680 0 1 {name=l1004 lab=SL}
T {W/L 2.0/0.25: isolation pair, 0.1 V drop at the cell current; twice as wide cut the offset for a fF of latch wiring by a fifth but took 15 mV of sense margin} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MI2 W=2.0 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 650 0 0 {name=l1005 lab=ISO}
C {devices/lab_pin.sym} 420 620 0 1 {name=l1006 lab=RDLB}
C {devices/lab_pin.sym} 420 650 0 1 {name=l1007 lab=VDDP}
C {devices/lab_pin.sym} 420 680 0 1 {name=l1008 lab=SLB}
T {W/L 2.0/0.25: matches MI1} 440 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=MI3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 650 0 0 {name=l1009 lab=SAE}
C {devices/lab_pin.sym} 820 620 0 1 {name=l1010 lab=VDDP}
C {devices/lab_pin.sym} 820 650 0 1 {name=l1011 lab=VDDP}
C {devices/lab_pin.sym} 820 680 0 1 {name=l1012 lab=ISO_N}
T {W 0.84: first inverter of the isolation delay} 840 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MI4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l1013 lab=SAE}
C {devices/lab_pin.sym} 820 770 0 1 {name=l1014 lab=ISO_N}
C {devices/lab_pin.sym} 820 800 0 1 {name=l1015 lab=VSS}
C {devices/lab_pin.sym} 820 830 0 1 {name=l1016 lab=VSS}
T {W 1.68: ISO_N falls as SAE rises} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=MI5 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l1017 lab=ISO_N}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l1018 lab=VDDP}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l1019 lab=VDDP}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l1020 lab=ISO}
T {W 3.0: raises the isolation gates and their wire, about 80 ps after SAE at typical} 1240 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MI6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l1021 lab=ISO_N}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l1022 lab=ISO}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l1023 lab=VSS}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l1024 lab=VSS}
T {W 0.84: ISO falls as SAE falls, so the latch rejoins the data lines for the idle level} 1240 820 0 0 0.2 0.2 {}
T {reset: each latch node has its own precharge to VDDP, as the data lines have, so the latch is idle before the next edge after a read; it acts only once PRE_N is low, after the latch has resolved} -100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2001 lab=PRE_N}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2002 lab=VDDP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l2003 lab=VDDP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2004 lab=SL}
T {W 0.84: as M11; pulls SL up even while the isolation pair is off, and holds the low node below 0.15 V against the tail until SAE falls} 40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2005 lab=PRE_N}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l2006 lab=VDDP}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l2007 lab=VDDP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l2008 lab=SLB}
T {W 0.84: matches MR1} 440 -280 0 0 0.2 0.2 {}
