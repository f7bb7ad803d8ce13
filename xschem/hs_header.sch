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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 W=102 L=0.15 nf=34 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=HDR_G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=VDDP}
T {HVT, W 102 in 34 fingers: 1.5 nA off at ff and 100 C with VDDP at 0 V (4.45 uA for the former 80 um standard-VT header), and no more on-resistance at any corner. Fingers stay at 3 um, since the kit's HVT model at ff drives less at 5 um.} 40 20 0 0 0.2 0.2 {}
