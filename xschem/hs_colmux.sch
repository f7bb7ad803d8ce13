v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_colmux: PMOS read pass pair and NMOS write pass pair of one column} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=RDL}
C {devices/iopin.sym} -200 -10 0 0 {name=p4 lab=RDLB}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=WDL}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=WDLB}
C {devices/ipin.sym} -200 80 0 0 {name=p7 lab=RSEL_N}
C {devices/ipin.sym} -200 110 0 0 {name=p8 lab=WSEL}
C {devices/iopin.sym} -200 140 0 0 {name=p9 lab=VDDP}
C {devices/iopin.sym} -200 170 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=RSEL_N}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=BL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=RDL}
T {W 0.84: passes the cell current with little drop, keeps the data line light} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=RSEL_N}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=BLB}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=RDLB}
T {W 0.84: matches M1} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=WSEL}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=BL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 lab=WDL}
T {W 1.0: pulls the bitline below the cell trip point against the hold PMOS} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l13 lab=WSEL}
C {devices/lab_pin.sym} 420 120 0 1 {name=l14 lab=BLB}
C {devices/lab_pin.sym} 420 150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 lab=WDLB}
T {W 1.0: matches M3} 440 170 0 0 0.2 0.2 {}
