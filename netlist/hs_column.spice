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

* estimated wire loads
* bitlines: 16 cells x 2.9 um of met1 at 0.2 fF/um, plus 3 um to the front end
cbl BL VSS 10f
cblb BLB VSS 10f
* wordline segment over one column: 4.0 um of met2 at 0.2 fF/um
cwl0 WL0 VSS 0.8f
cwl1 WL1 VSS 0.8f
cwl2 WL2 VSS 0.8f
cwl3 WL3 VSS 0.8f
cwl4 WL4 VSS 0.8f
cwl5 WL5 VSS 0.8f
cwl6 WL6 VSS 0.8f
cwl7 WL7 VSS 0.8f
cwl8 WL8 VSS 0.8f
cwl9 WL9 VSS 0.8f
cwl10 WL10 VSS 0.8f
cwl11 WL11 VSS 0.8f
cwl12 WL12 VSS 0.8f
cwl13 WL13 VSS 0.8f
cwl14 WL14 VSS 0.8f
cwl15 WL15 VSS 0.8f
.ends
