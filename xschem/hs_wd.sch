v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_wd: pulsed NMOS write driver with PMOS restore} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=WDL}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=WDLB}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=WDEN}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=DN}
T {W 0.84: data inverter} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=DN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=VSS}
T {W 0.42: data inverter} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=WDEN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=WDL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 lab=NL}
T {W 2.0: stack of two pulls WDL and the bitline low within 0.3 ns} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l13 lab=DN}
C {devices/lab_pin.sym} 420 120 0 1 {name=l14 lab=NL}
C {devices/lab_pin.sym} 420 150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 lab=VSS}
T {W 2.0: as M3, D low pulls WDL} 440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=WDEN}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=WDLB}
C {devices/lab_pin.sym} 820 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l20 lab=NLB}
T {W 2.0: as M3} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l21 lab=D}
C {devices/lab_pin.sym} 820 120 0 1 {name=l22 lab=NLB}
C {devices/lab_pin.sym} 820 150 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 180 0 1 {name=l24 lab=VSS}
T {W 2.0: as M3, D high pulls WDLB} 840 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l25 lab=WDEN}
C {devices/lab_pin.sym} 420 270 0 1 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 420 300 0 1 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 420 330 0 1 {name=l28 lab=WDL}
T {W 1.0: restores WDL before the write pass pair closes} 440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l29 lab=WDEN}
C {devices/lab_pin.sym} 820 270 0 1 {name=l30 lab=VDDP}
C {devices/lab_pin.sym} 820 300 0 1 {name=l31 lab=VDDP}
C {devices/lab_pin.sym} 820 330 0 1 {name=l32 lab=WDLB}
T {W 1.0: as M7} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=DN}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l34 lab=VDDP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l35 lab=VDDP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l36 lab=WDL}
T {W 1.0: holds WDL high through a write of 1} 1240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l37 lab=D}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l38 lab=VDDP}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l39 lab=VDDP}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l40 lab=WDLB}
T {W 1.0: holds WDLB high through a write of 0} 1240 170 0 0 0.2 0.2 {}
