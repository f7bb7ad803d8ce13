* Bench-only copies for the read testbench: a 4-sigma weak cell, hs_column with it in row 0, and hs_bit with that column as column 1

* Read current of hs_cell (q low, BL, BLB and WL at VDD), 200 cells with the kit's mismatch in one
* operating point each (the kit's *_mm library sections, ngspice rndseed 17):
*
*   corner          mean      sigma            mean - 4 sigma
*   tt_025C_1v80    129.3 uA  8.92 uA (6.9 %)  93.6 uA
*   ss_000C_1v62     81.5 uA  7.72 uA (9.5 %)  50.6 uA
*   fs_000C_1v62     85.1 uA  8.28 uA (9.7 %)  52.0 uA
*   sf_100C_1v62    109.2 uA  7.75 uA (7.1 %)  78.2 uA
*   ff_100C_1v98    172.7 uA  9.91 uA (5.7 %) 133.1 uA
*
* In the same run at fs_000C_1v62 a lone access device (0.42/0.15, source at 0.1 V) spreads by
* 13.3 uA against a gm of 0.192 uA/mV, a 70 mV Vt sigma, and a lone pull-down (0.84/0.18) by
* 1.84 uA against 0.065 uA/mV, a 28 mV Vt sigma. The cell current moves 0.136 uA/mV with the access
* Vt and 0.025 uA/mV with the pull-down Vt, so 99 % of its variance is the access device's. The
* most likely 4-sigma cell therefore has its access Vt about 277 mV high and its pull-down Vt about
* 8 mV high.
*
* We size the weak cell at fs_000C_1v62, where the chain is sized. The pull-down loses about 1 % of
* its width (0.84 to 0.83, a little more than its 8 mV), and the access channel is then lengthened
* until the cell reads 52.0 uA, the sampled mean - 4 sigma (L 0.595 gives 52.03 uA). Both sides are
* weakened so that one cell reads weak for either value. A long channel loses more current where
* the overdrive is high, so the same cell reads 70.8 uA at tt (6.6 sigma low), 49.8 uA at ss
* (4.1 sigma), 49.4 uA at sf (7.7 sigma) and 82.9 uA at ff (9.1 sigma). hs_cell with no mismatch
* reads 139.9, 87.2, 91.5, 116.3 and 188.2 uA at tt, ss, fs, sf and ff.

.subckt hs_cell_weak BL BLB WL VDD VSS
* W/L 0.42/0.595: 4-sigma access Vt at fs_000C_1v62
XMaccess_q BL WL q VSS sky130_fd_pr__nfet_01v8 L=0.595 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMpull_up_q q qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* W/L 0.83/0.18: 4-sigma share of the pull-down Vt
XMpull_down_q q qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.83 nf=1 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
+ nrd=0.3494 nrs=0.3494 sa=0 sb=0 sd=0 mult=1 m=1
XMpull_up_qb qb q VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* W/L 0.83/0.18: 4-sigma share of the pull-down Vt
XMpull_down_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.83 nf=1 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
+ nrd=0.3494 nrs=0.3494 sa=0 sb=0 sd=0 mult=1 m=1
* W/L 0.42/0.595: 4-sigma access Vt at fs_000C_1v62
XMaccess_qb BLB WL qb VSS sky130_fd_pr__nfet_01v8 L=0.595 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* hs_column with the weak cell in row 0
.subckt hs_column_weak BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N HOLD_N VDDP VDD VSS

* cells
xc0 BL BLB WL0 VDD VSS hs_cell_weak
xc1 BL BLB WL1 VDD VSS hs_cell
xc2 BL BLB WL2 VDD VSS hs_cell
xc3 BL BLB WL3 VDD VSS hs_cell
xc4 BL BLB WL4 VDD VSS hs_cell
xc5 BL BLB WL5 VDD VSS hs_cell
xc6 BL BLB WL6 VDD VSS hs_cell
xc7 BL BLB WL7 VDD VSS hs_cell
xc8 BL BLB WL8 VDD VSS hs_cell
xc9 BL BLB WL9 VDD VSS hs_cell
xc10 BL BLB WL10 VDD VSS hs_cell
xc11 BL BLB WL11 VDD VSS hs_cell
xc12 BL BLB WL12 VDD VSS hs_cell
xc13 BL BLB WL13 VDD VSS hs_cell
xc14 BL BLB WL14 VDD VSS hs_cell
xc15 BL BLB WL15 VDD VSS hs_cell

* precharge and hold
xfe BL BLB PRE_N HOLD_N VDDP hs_colfe

.ends

* hs_bit with the weak column as column 1
.subckt hs_bit_weak WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ SAE WDEN D SO SOB VDDP VDD VSS

xslice BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PRE_N HOLD_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ SAE WDEN D SO SOB VDDP VDD VSS hs_slice

xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N VDDP VDD VSS hs_column_weak
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N VDDP VDD VSS hs_column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N VDDP VDD VSS hs_column

* estimated wire loads of the three schematic columns; the slice's own come from its extraction
* bitlines: 16 cells x 2.9 um of met1 at 0.2 fF/um, 3 um to the front end, 4 um to the pass pairs
cbl1 BL1 VSS 10.8f
cblb1 BLB1 VSS 10.8f
cbl2 BL2 VSS 10.8f
cblb2 BLB2 VSS 10.8f
cbl3 BL3 VSS 10.8f
cblb3 BLB3 VSS 10.8f
* wordlines over three columns: 12 um of met2 at 0.2 fF/um
cwl0 WL0 VSS 2.4f
cwl1 WL1 VSS 2.4f
cwl2 WL2 VSS 2.4f
cwl3 WL3 VSS 2.4f
cwl4 WL4 VSS 2.4f
cwl5 WL5 VSS 2.4f
cwl6 WL6 VSS 2.4f
cwl7 WL7 VSS 2.4f
cwl8 WL8 VSS 2.4f
cwl9 WL9 VSS 2.4f
cwl10 WL10 VSS 2.4f
cwl11 WL11 VSS 2.4f
cwl12 WL12 VSS 2.4f
cwl13 WL13 VSS 2.4f
cwl14 WL14 VSS 2.4f
cwl15 WL15 VSS 2.4f
.ends
