* holdsense: 64 x 4 SRAM macro with hybrid current-mode sensing and retention power-down
.subckt holdsense CLK EN WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 PD WK1 WK0 RST_N READY VDD VSS

* always-on power-down control, header and wake-up sequencer
xpdctl CLK PD VDDP HDR_G CLAMP CLAMP_N HOLD_N SCLK VDD VSS hs_pdctl
xhdr HDR_G VDDP VDD hs_header
xseq SCLK PD RST_N WK1 WK0 READY VDD VSS hs_wake_seq

* control and sense timing; bit 0's amplifier outputs end a read's wordline and read select
xtiming CLK EN WE A1 A0 D3 D2 D1 D0 CLAMP_N LCK BUSY WLEN_N PRE_N RSEL_N0 RSEL_N1 RSEL_N2
+ RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 WDEN SAE OLE DL3 DL2 DL1 DL0 SO0 SOB0 VDDP_CTRL VSS hs_timing

* row predecode, A[5:4] and A[3:2]
xpa A5 A4 LCK PA0_N PA1_N PA2_N PA3_N VDDP_PREDEC VSS hs_predec
xpb A3 A2 LCK PB0_N PB1_N PB2_N PB3_N VDDP_PREDEC VSS hs_predec

* wordline drivers, row = 4 A[5:4] + A[3:2]
xwl0 PA0_N PB0_N WLEN_N CLAMP WL0 VDDP_WL VSS hs_wldrv
xwl1 PA0_N PB1_N WLEN_N CLAMP WL1 VDDP_WL VSS hs_wldrv
xwl2 PA0_N PB2_N WLEN_N CLAMP WL2 VDDP_WL VSS hs_wldrv
xwl3 PA0_N PB3_N WLEN_N CLAMP WL3 VDDP_WL VSS hs_wldrv
xwl4 PA1_N PB0_N WLEN_N CLAMP WL4 VDDP_WL VSS hs_wldrv
xwl5 PA1_N PB1_N WLEN_N CLAMP WL5 VDDP_WL VSS hs_wldrv
xwl6 PA1_N PB2_N WLEN_N CLAMP WL6 VDDP_WL VSS hs_wldrv
xwl7 PA1_N PB3_N WLEN_N CLAMP WL7 VDDP_WL VSS hs_wldrv
xwl8 PA2_N PB0_N WLEN_N CLAMP WL8 VDDP_WL VSS hs_wldrv
xwl9 PA2_N PB1_N WLEN_N CLAMP WL9 VDDP_WL VSS hs_wldrv
xwl10 PA2_N PB2_N WLEN_N CLAMP WL10 VDDP_WL VSS hs_wldrv
xwl11 PA2_N PB3_N WLEN_N CLAMP WL11 VDDP_WL VSS hs_wldrv
xwl12 PA3_N PB0_N WLEN_N CLAMP WL12 VDDP_WL VSS hs_wldrv
xwl13 PA3_N PB1_N WLEN_N CLAMP WL13 VDDP_WL VSS hs_wldrv
xwl14 PA3_N PB2_N WLEN_N CLAMP WL14 VDDP_WL VSS hs_wldrv
xwl15 PA3_N PB3_N WLEN_N CLAMP WL15 VDDP_WL VSS hs_wldrv

* four bits
xbit0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N HOLD_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE WDEN DL0 SO0 SOB0 VDDP_BIT0 VDD VSS hs_bit
xbit1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N HOLD_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE WDEN DL1 SO1 SOB1 VDDP_BIT1 VDD VSS hs_bit
xbit2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N HOLD_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE WDEN DL2 SO2 SOB2 VDDP_BIT2 VDD VSS hs_bit
xbit3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N HOLD_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE WDEN DL3 SO3 SOB3 VDDP_BIT3 VDD VSS hs_bit

* Zero-volt sources split VDDP by block so that rw can give each branch's energy a cycle. The
* VDD side (array, output latches, always-on control) has none, since sources there made the
* whole-macro runs far slower; rw takes it as the total less VDDP.
vctrl VDDP VDDP_CTRL 0
vpredec VDDP VDDP_PREDEC 0
vwl VDDP VDDP_WL 0
vbit0 VDDP VDDP_BIT0 0
vbit1 VDDP VDDP_BIT1 0
vbit2 VDDP VDDP_BIT2 0
vbit3 VDDP VDDP_BIT3 0

* output latches on the always-on supply
xout0 SO0 SOB0 OLE CLAMP_N Q0 VDD VSS hs_out
xout1 SO1 SOB1 OLE CLAMP_N Q1 VDD VSS hs_out
xout2 SO2 SOB2 OLE CLAMP_N Q2 VDD VSS hs_out
xout3 SO3 SOB3 OLE CLAMP_N Q3 VDD VSS hs_out

* estimated wire loads
* clock: 50 um of met2 to the control, the power-down control and the sequencer
cclk CLK VSS 10f
* predecoded lines: 4 drivers on 46 um of met2 at 0.2 fF/um
cpa0 PA0_N VSS 9f
cpa1 PA1_N VSS 9f
cpa2 PA2_N VSS 9f
cpa3 PA3_N VSS 9f
cpb0 PB0_N VSS 9f
cpb1 PB1_N VSS 9f
cpb2 PB2_N VSS 9f
cpb3 PB3_N VSS 9f
* wordline enable: 16 drivers on 50 um of met2
cwlen WLEN_N VSS 10f
* precharge, hold and clamp: across 16 columns, 64 um of met2 each
cpre PRE_N VSS 13f
chold HOLD_N VSS 13f
cclamp CLAMP VSS 10f
* column selects: across four bits, 70 um of met2 each
crsel0 RSEL_N0 VSS 14f
crsel1 RSEL_N1 VSS 14f
crsel2 RSEL_N2 VSS 14f
crsel3 RSEL_N3 VSS 14f
cwsel0 WSEL0 VSS 14f
cwsel1 WSEL1 VSS 14f
cwsel2 WSEL2 VSS 14f
cwsel3 WSEL3 VSS 14f
* sense enable, write enable and output latch enable: four bits, 70 um
csae SAE VSS 14f
cwden WDEN VSS 14f
cole OLE VSS 14f
* amplifier outputs to the output latches: 10 um
cso0 SO0 VSS 2f
cso1 SO1 VSS 2f
cso2 SO2 VSS 2f
cso3 SO3 VSS 2f
csob0 SOB0 VSS 2f
csob1 SOB1 VSS 2f
csob2 SOB2 VSS 2f
csob3 SOB3 VSS 2f
.ends
