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
