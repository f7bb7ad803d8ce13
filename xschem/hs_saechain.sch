v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_saechain: delay chain from the read's start to SAE} -100 -250 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 -70 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=S1}
T {W 0.84: restores S1 between reads} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=S1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=VSS}
T {W/L 1.0/0.15: discharges MC1 like a cell's access device, so the delay follows the NMOS corner, supply and temperature as the cell current does; 1.0 um for matching} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=S1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 lab=S2}
T {W 0.84: short} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l13 lab=S1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l14 lab=S2}
C {devices/lab_pin.sym} 420 150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 lab=VSS}
T {W 0.42: least width} 440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=S2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=VDDP}
C {devices/lab_pin.sym} 820 0 0 1 {name=l19 lab=VDDP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l20 lab=S3}
T {W 0.84: restores S3} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M6 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l21 lab=S2}
C {devices/lab_pin.sym} 820 120 0 1 {name=l22 lab=S3}
C {devices/lab_pin.sym} 820 150 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 180 0 1 {name=l24 lab=VSS}
T {W/L 1.0/0.15: as M2, into MC3} 840 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=S3}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l28 lab=OUT}
T {W 2.0: sharp edge into the SAE and trigger gates and the end delay's buffer} 1240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l29 lab=S3}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l32 lab=VSS}
T {W 1.0: half of M7} 1240 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MC1 W=3.2 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 350 0 0 {name=l5001 lab=S1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l5002 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l5003 lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l5004 lab=VSS}
T {W/L 3.2/2.0: gate capacitor, about 55 fF, sized with MC3 for the weak cell at fs_000C_1v62} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MC3 W=3.2 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 350 0 0 {name=l5005 lab=S3}
C {devices/lab_pin.sym} 820 320 0 1 {name=l5006 lab=VSS}
C {devices/lab_pin.sym} 820 350 0 1 {name=l5007 lab=VSS}
C {devices/lab_pin.sym} 820 380 0 1 {name=l5008 lab=VSS}
T {W/L 3.2/2.0: as MC1} 840 370 0 0 0.2 0.2 {}
