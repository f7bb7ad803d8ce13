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

* estimated wire loads
* bitlines of columns 1 to 3 to the slice's pass pairs: 4 um of met1 at 0.2 fF/um
cbl1 BL1 VSS 0.8f
cblb1 BLB1 VSS 0.8f
cbl2 BL2 VSS 0.8f
cblb2 BLB2 VSS 0.8f
cbl3 BL3 VSS 0.8f
cblb3 BLB3 VSS 0.8f
.ends
