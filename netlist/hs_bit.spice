* hs_bit: one bit of the word, the drawn slice and three more columns
.subckt hs_bit WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ SAE WDEN D SO SOB VDDP VDD VSS

xslice BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PRE_N HOLD_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ SAE WDEN D SO SOB VDDP VDD VSS hs_slice

xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N VDDP VDD VSS hs_column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N VDDP VDD VSS hs_column
xcol3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N VDDP VDD VSS hs_column

* estimated wire loads of the three schematic columns; the slice's own come from its extraction
* bitlines: column 0 of the extracted slice, 13.3 and 13.9 fF over its 16 cells and precharge row
cbl1 BL1 VSS 13.6f
cblb1 BLB1 VSS 13.6f
cbl2 BL2 VSS 13.6f
cblb2 BLB2 VSS 13.6f
cbl3 BL3 VSS 13.6f
cblb3 BLB3 VSS 13.6f
* wordlines over three columns: 1.5 fF of met1 per column in the extracted slice
cwl0 WL0 VSS 4.5f
cwl1 WL1 VSS 4.5f
cwl2 WL2 VSS 4.5f
cwl3 WL3 VSS 4.5f
cwl4 WL4 VSS 4.5f
cwl5 WL5 VSS 4.5f
cwl6 WL6 VSS 4.5f
cwl7 WL7 VSS 4.5f
cwl8 WL8 VSS 4.5f
cwl9 WL9 VSS 4.5f
cwl10 WL10 VSS 4.5f
cwl11 WL11 VSS 4.5f
cwl12 WL12 VSS 4.5f
cwl13 WL13 VSS 4.5f
cwl14 WL14 VSS 4.5f
cwl15 WL15 VSS 4.5f
.ends
