v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_header: periphery power gate} -100 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=HDR_G}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=VDDP}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=80 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=HDR_G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=VDDP}
T {W 80 in 16 fingers: under 1 uA off at ff and 100 C, about 30 ohm on for the access peaks} 40 20 0 0 0.2 0.2 {}
