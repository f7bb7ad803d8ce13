v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_wldrv: NOR3 row select, two-stage non-inverting wordline driver, always-on clamp} -100 -250 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=PA_N}
C {devices/ipin.sym} -200 -70 0 0 {name=p2 lab=PB_N}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=WLEN_N}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=CLAMP}
C {devices/opin.sym} -200 20 0 0 {name=p5 lab=WL}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} -200 80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=PA_N}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=N1}
T {W 1.26: three in series, three times the inverter width} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=PB_N}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=N1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=N2}
T {W 1.26: as M1} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=WLEN_N}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=N2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l12 lab=SEL}
T {W 1.26: enable nearest the output, it switches last} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l13 lab=PA_N}
C {devices/lab_pin.sym} 20 420 0 1 {name=l14 lab=SEL}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {W 0.42: least width} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l17 lab=PB_N}
C {devices/lab_pin.sym} 20 570 0 1 {name=l18 lab=SEL}
C {devices/lab_pin.sym} 20 600 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 630 0 1 {name=l20 lab=VSS}
T {W 0.42: least width} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 750 0 0 {name=l21 lab=WLEN_N}
C {devices/lab_pin.sym} 20 720 0 1 {name=l22 lab=SEL}
C {devices/lab_pin.sym} 20 750 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l24 lab=VSS}
T {W 0.42: least width} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l25 lab=SEL}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 520 30 0 1 {name=l28 lab=SEL_N}
T {W 1.0: first stage, fan-out of three to the output stage} 540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 150 0 0 {name=l29 lab=SEL}
C {devices/lab_pin.sym} 520 120 0 1 {name=l30 lab=SEL_N}
C {devices/lab_pin.sym} 520 150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 180 0 1 {name=l32 lab=VSS}
T {W 0.5: first stage} 540 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M9 W=3.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=l33 lab=SEL_N}
C {devices/lab_pin.sym} 520 270 0 1 {name=l34 lab=VDDP}
C {devices/lab_pin.sym} 520 300 0 1 {name=l35 lab=VDDP}
C {devices/lab_pin.sym} 520 330 0 1 {name=l36 lab=WL}
T {W 3.0: drives 32 access gates and 64 um of wordline, about 45 fF} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 0 {name=l37 lab=SEL_N}
C {devices/lab_pin.sym} 520 420 0 1 {name=l38 lab=WL}
C {devices/lab_pin.sym} 520 450 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 480 0 1 {name=l40 lab=VSS}
T {W 1.5: output stage, fast fall ahead of precharge} 540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M11 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l41 lab=CLAMP}
C {devices/lab_pin.sym} 520 570 0 1 {name=l42 lab=WL}
C {devices/lab_pin.sym} 520 600 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 630 0 1 {name=l44 lab=VSS}
T {W 2.0: clamp with its gate on VDD, overpowers the 3.0 um driver PMOS while VDDP ramps} 540 620 0 0 0.2 0.2 {}
