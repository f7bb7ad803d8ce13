v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_colfe: bitline precharge, equalize, weak hold and write keeper} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=PRE_N}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=HOLD_N}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=PRE_N}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=BL}
T {W 1.0: restores a bitline from 0 V in the low phase} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=PRE_N}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=VDDP}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=BLB}
T {W 1.0: as M1} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=PRE_N}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=BL}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l12 lab=BLB}
T {W 0.42: equalizer, least width} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=HOLD_N}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l14 lab=VDDP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l15 lab=VDDP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l16 lab=BL}
T {L 1.0: weak hold, loses to the cell so the bitline current differs} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M5 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l17 lab=HOLD_N}
C {devices/lab_pin.sym} 420 120 0 1 {name=l18 lab=VDDP}
C {devices/lab_pin.sym} 420 150 0 1 {name=l19 lab=VDDP}
C {devices/lab_pin.sym} 420 180 0 1 {name=l20 lab=BLB}
T {L 1.0: as M4} 440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6 W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l22 lab=VDDP}
C {devices/lab_pin.sym} 820 0 0 1 {name=l23 lab=VDDP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l24 lab=BL}
T {W 4.0: keeps BL within 0.1 V while a write flips the old cell, off in reads} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M7 W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l25 lab=BL}
C {devices/lab_pin.sym} 820 120 0 1 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 820 150 0 1 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 820 180 0 1 {name=l28 lab=BLB}
T {W 4.0: as M6} 840 170 0 0 0.2 0.2 {}
