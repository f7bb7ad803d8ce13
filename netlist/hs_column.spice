* hs_column: 16 cells on one bitline pair with its precharge and hold
.subckt hs_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N HOLD_N VDDP VDD VSS

* cells
xc0 BL BLB WL0 VDD VSS hs_cell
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
