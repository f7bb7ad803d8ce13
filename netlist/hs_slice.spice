* hs_slice: column 0 of one bit with the four column pass pairs, sense amplifier and write driver
.subckt hs_slice BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PRE_N HOLD_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3
+ SAE WDEN D SO SOB VDDP VDD VSS

* column 0
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N HOLD_N VDDP VDD VSS hs_column

* column pass pairs
xmux0 BL0 BLB0 RDL RDLB WDL WDLB RSEL_N0 WSEL0 VDDP VSS hs_colmux
xmux1 BL1 BLB1 RDL RDLB WDL WDLB RSEL_N1 WSEL1 VDDP VSS hs_colmux
xmux2 BL2 BLB2 RDL RDLB WDL WDLB RSEL_N2 WSEL2 VDDP VSS hs_colmux
xmux3 BL3 BLB3 RDL RDLB WDL WDLB RSEL_N3 WSEL3 VDDP VSS hs_colmux

* sense amplifier and write driver
xsa RDL RDLB SAE PRE_N SO SOB VDDP VSS hs_sa
xwd WDL WDLB D WDEN VDDP VSS hs_wd

.ends
