v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_cell: 6T bit cell} 40 -500 0 0 0.6 0.6 {}
T {W/L 0.42/0.15: minimum, sets read current} -240 -250 0 0 0.25 0.25 {}
T {W/L 0.84/0.18: 2x access for read SNM, low leakage} 240 -110 0 0 0.25 0.25 {}
T {W/L 0.42/0.50: long L, easy to write and low leakage} 240 -380 0 0 0.25 0.25 {}
T {W/L 0.84/0.18: 2x access for read SNM, low leakage} 540 -110 0 0 0.25 0.25 {}
T {W/L 0.42/0.50: long L, easy to write and low leakage} 540 -380 0 0 0.25 0.25 {}
T {W/L 0.42/0.15: minimum, sets read current} 730 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -440 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 140 -440 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 240 -440 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 340 -440 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 440 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -230 0 0 {name=Maccess_q
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -230 0 0 {name=l1 lab=WL}
C {devices/lab_pin.sym} 80 -260 0 1 {name=l2 lab=BL}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Mpull_up_q
W=0.42
L=0.5
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 lab=q}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=Mpull_down_q
W=0.84
L=0.18
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l9 lab=qb}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l10 lab=q}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=Mpull_up_qb
W=0.42
L=0.5
nf=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l15 lab=qb}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=Mpull_down_qb
W=0.84
L=0.18
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l17 lab=q}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l18 lab=qb}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -230 0 0 {name=Maccess_qb
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 630 -230 0 0 {name=l21 lab=WL}
C {devices/lab_pin.sym} 670 -260 0 1 {name=l22 lab=BLB}
C {devices/lab_pin.sym} 670 -200 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 670 -230 0 1 {name=l24 lab=VSS}
