v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hs_out: always-on output latch, set and reset from the amplifier's two outputs, and Q driver} -100 -250 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=SOB}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=OLE}
C {devices/ipin.sym} -300 -10 0 0 {name=p4 lab=CLAMP_N}
C {devices/opin.sym} -300 20 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=VSS}
T {enable: OLE and not clamped} -100 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=OLE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=EN_N}
T {W 0.42: NAND pull-up} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=CLAMP_N}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=EN_N}
T {W 0.42: holds EN_N high while clamped, whatever OLE floats to} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l9 lab=OLE}
C {devices/lab_pin.sym} 20 120 0 1 {name=l10 lab=EN_N}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l12 lab=NE}
T {W 0.42: least width} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 lab=CLAMP_N}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 lab=NE}
C {devices/lab_pin.sym} 20 300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 lab=VSS}
T {W 0.42: in series with the floating input, so no current in power-down} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=EN_N}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=l20 lab=EN}
T {W 0.84: drives two stack gates} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l21 lab=EN_N}
C {devices/lab_pin.sym} 820 120 0 1 {name=l22 lab=EN}
C {devices/lab_pin.sym} 820 150 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 180 0 1 {name=l24 lab=VSS}
T {W 0.42: least width} 840 170 0 0 0.2 0.2 {}
T {set and reset stacks} -100 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M7 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l25 lab=SO}
C {devices/lab_pin.sym} 20 570 0 1 {name=l26 lab=XB}
C {devices/lab_pin.sym} 20 600 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 630 0 1 {name=l28 lab=NS}
T {W 2.0: overpowers the keeper within 0.1 ns} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M8 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 750 0 0 {name=l29 lab=EN}
C {devices/lab_pin.sym} 20 720 0 1 {name=l30 lab=NS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l32 lab=VSS}
T {W 2.0: as M7} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M9 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l33 lab=SOB}
C {devices/lab_pin.sym} 420 570 0 1 {name=l34 lab=X}
C {devices/lab_pin.sym} 420 600 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 630 0 1 {name=l36 lab=NR}
T {W 2.0: as M7} 440 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M10 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=l37 lab=EN}
C {devices/lab_pin.sym} 420 720 0 1 {name=l38 lab=NR}
C {devices/lab_pin.sym} 420 750 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 780 0 1 {name=l40 lab=VSS}
T {W 2.0: as M7} 440 770 0 0 0.2 0.2 {}
T {keeper} 700 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l41 lab=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 820 600 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 630 0 1 {name=l44 lab=XB}
T {L 0.5: weak keeper} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 750 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 820 720 0 1 {name=l46 lab=XB}
C {devices/lab_pin.sym} 820 750 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 780 0 1 {name=l48 lab=VSS}
T {L 0.5: weak keeper} 840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l49 lab=XB}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l52 lab=X}
T {L 0.5: weak keeper} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l53 lab=XB}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l54 lab=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l56 lab=VSS}
T {L 0.5: weak keeper} 1240 770 0 0 0.2 0.2 {}
T {Q driver} 1500 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M15 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l57 lab=XB}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l60 lab=Q}
T {W 2.0: drives 10 fF of wire and a flop's D pin within 0.15 ns} 1640 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=M16 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l61 lab=XB}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l62 lab=Q}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l64 lab=VSS}
T {W 1.0: Q driver} 1640 770 0 0 0.2 0.2 {}
T {strong pull-ups, so Q moves as fast in both directions} -100 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l201 lab=SOB}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l204 lab=RN}
T {W 0.84: NAND of SOB and EN} 40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l205 lab=EN}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l208 lab=RN}
T {W 0.84: as M17} 440 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=M19 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l209 lab=SOB}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l210 lab=RN}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l212 lab=NRN}
T {W 1.68: stack of two, pulls RN down within 40 ps at typical} 40 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M20 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l213 lab=EN}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l214 lab=NRN}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l216 lab=VSS}
T {W 1.68: EN in series with the floating input} 40 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M21 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l217 lab=RN}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l220 lab=XB}
T {W 3.0: pulls XB high against the keeper and the Q driver's gates, as fast as M7 and M8 pull it low} 840 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l221 lab=SO}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l224 lab=SN}
T {W 0.84: NAND of SO and EN} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l225 lab=EN}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l228 lab=SN}
T {W 0.84: as M22} 440 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1850 0 0 {name=M24 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l229 lab=SO}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l230 lab=SN}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l232 lab=NSN}
T {W 1.68: as M19} 40 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l233 lab=EN}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l234 lab=NSN}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l236 lab=VSS}
T {W 1.68: EN in series with the floating input} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1700 0 0 {name=M26 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l237 lab=SN}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l238 lab=VDD}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l240 lab=X}
T {W 3.0: as M21, for X} 840 1720 0 0 0.2 0.2 {}
