v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_lowdet: level detector that trips near the NMOS threshold, for the replica lines} -100 -250 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -70 0 0 {name=p2 lab=LOW}
C {devices/opin.sym} -200 -40 0 0 {name=p3 lab=HIGH}
C {devices/iopin.sym} -200 -10 0 0 {name=p4 lab=VDDP}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=VSS}
T {skewed first stage} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=LOW}
T {W 1.0: strong against M2, so LOW stays low until IN is near the NMOS threshold} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=LOW}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=VSS}
T {W/L 0.42/1.0: weak and long, the trip point follows the access devices' threshold over corners; about 0.5 fF on the replica line} 40 170 0 0 0.2 0.2 {}
T {output stage} 480 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=LOW}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 520 30 0 1 {name=l12 lab=HIGH}
T {W 0.84: one kit gate input} 540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 150 0 0 {name=l13 lab=LOW}
C {devices/lab_pin.sym} 520 120 0 1 {name=l14 lab=HIGH}
C {devices/lab_pin.sym} 520 150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 520 180 0 1 {name=l16 lab=VSS}
T {W 0.42: least width} 540 170 0 0 0.2 0.2 {}
