v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_lowdet: LOW rises once IN has fallen below about 42 % of the supply, for the dummy wordline} -100 -250 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -70 0 0 {name=p2 lab=LOW}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} -200 -10 0 0 {name=p4 lab=VSS}
T {one inverter, skewed low. A trip near the NMOS threshold (0.6 V) left LOW rising slowly out of a falling input and took precharge 0.3 ns after the wordline at ff_100C_1v98; the first version, skewed high (trip 0.96 V at tt, 1.22 V at ff), brought precharge back before the wordline was below 10 % there} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=LOW}
T {W 2.0: raises LOW into the precharge NANDs' inputs, about 20 fF, within 50 ps at tt_025C_1v80} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=LOW}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=VSS}
T {W 4.0: twice M1, so LOW stays low until IN is down to 0.71 to 0.79 V, 40 to 44 % of the supply over ss, tt and ff (DC sweeps); 6 fF on the dummy wordline} 40 170 0 0 0.2 0.2 {}
