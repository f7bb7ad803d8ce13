v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_wlen: wordline enable, opened by a read's start pulse or hold or a write's detected data, ended by the trigger} -100 -250 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 -70 0 0 {name=p2 lab=PK}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=RH}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=WRDY}
C {devices/ipin.sym} -200 20 0 0 {name=p5 lab=BUSY}
C {devices/ipin.sym} -200 50 0 0 {name=p6 lab=TRIG_N}
C {devices/opin.sym} -200 80 0 0 {name=p7 lab=WLEN_N}
C {devices/iopin.sym} -200 110 0 0 {name=p8 lab=VDDP}
C {devices/iopin.sym} -200 140 0 0 {name=p9 lab=VSS}
T {pull-up} -20 -60 0 0 0.3 0.3 {}
T {pull-down} 480 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=TRIG_N}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=WLEN_N}
T {W 4.0: the trigger's own pull, raises sixteen NOR3 inputs and 50 um of wire alone} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=VDDP}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=N1}
T {W 2.0: series pull-up, which only keeps WLEN_N high once every branch is off} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=PK}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l12 lab=N1}
T {W 2.0: as M2} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M4 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l13 lab=RH}
C {devices/lab_pin.sym} 20 420 0 1 {name=l14 lab=N1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 lab=VDDP}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=N2}
T {W 2.0: as M2} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l17 lab=WRDY}
C {devices/lab_pin.sym} 20 570 0 1 {name=l18 lab=N2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l19 lab=VDDP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l20 lab=WLEN_N}
T {W 2.0: as M2} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 750 0 0 {name=l21 lab=BUSY}
C {devices/lab_pin.sym} 20 720 0 1 {name=l22 lab=N2}
C {devices/lab_pin.sym} 20 750 0 1 {name=l23 lab=VDDP}
C {devices/lab_pin.sym} 20 780 0 1 {name=l24 lab=WLEN_N}
T {W 2.0: as M2} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M7 W=2.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l25 lab=CLK}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l26 lab=WLEN_N}
C {devices/lab_pin.sym} 520 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 30 0 1 {name=l28 lab=N3}
T {W 2.6: the start pulse's stack of three, as the a31oi_4 it replaces; CLK nearest the output, it switches last} 540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M8 W=2.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 150 0 0 {name=l29 lab=PK}
C {devices/lab_pin.sym} 520 120 0 1 {name=l30 lab=N3}
C {devices/lab_pin.sym} 520 150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 180 0 1 {name=l32 lab=N4}
T {W 2.6: as M7} 540 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M9 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=l33 lab=RH}
C {devices/lab_pin.sym} 520 270 0 1 {name=l34 lab=WLEN_N}
C {devices/lab_pin.sym} 520 300 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 520 330 0 1 {name=l36 lab=N4}
T {W 1.3: a read's hold only keeps WLEN_N low after the start branch has pulled it} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=M10 W=2.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 0 {name=l37 lab=WRDY}
C {devices/lab_pin.sym} 520 420 0 1 {name=l38 lab=WLEN_N}
C {devices/lab_pin.sym} 520 450 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 480 0 1 {name=l40 lab=N5}
T {W 2.6: a write's wordline starts here, as fast as a read's from the start branch; WRDY last, nearest the output} 540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M11 W=2.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l41 lab=BUSY}
C {devices/lab_pin.sym} 520 570 0 1 {name=l42 lab=N5}
C {devices/lab_pin.sym} 520 600 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 630 0 1 {name=l44 lab=N4}
T {W 2.6: as M10} 540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=M12 W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 750 0 0 {name=l45 lab=TRIG_N}
C {devices/lab_pin.sym} 520 720 0 1 {name=l46 lab=N4}
C {devices/lab_pin.sym} 520 750 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 780 0 1 {name=l48 lab=VSS}
T {W 4.0: shared foot of the three branches, cuts them all as the trigger fires} 540 770 0 0 0.2 0.2 {}
