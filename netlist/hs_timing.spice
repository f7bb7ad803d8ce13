* hs_timing: control, self-timed cycle and the sense-enable chain
.subckt hs_timing CLK EN WE A1 A0 D3 D2 D1 D0 CLAMP_N LCK BUSY WLEN_N PRE_N RSEL_N0 RSEL_N1
+ RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 WDEN SAE OLE DL3 DL2 DL1 DL0 VDDP VSS

xctrl CLK EN WE A1 A0 D3 D2 D1 D0 CLAMP_N CHAIN LCK BUSY WLEN_N PRE_N RSEL_N0 RSEL_N1 RSEL_N2
+ RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 WDEN SAE OLE DL3 DL2 DL1 DL0 VDDP VSS hs_ctrl

* the chain starts from the cycle latch, which also raises the wordline enable
xchain BUSY CHAIN VDDP VSS hs_saechain
.ends
