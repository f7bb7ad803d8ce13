* hs_timing: control, self-timed cycle and the sense-enable chain
.subckt hs_timing CLK EN WE A1 A0 D3 D2 D1 D0 CLAMP_N LCK BUSY WLEN_N PRE_N RSEL_N0 RSEL_N1
+ RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 WDEN SAE OLE DL3 DL2 DL1 DL0 RSO RSOB VDDP VSS

xctrl CLK EN WE A1 A0 D3 D2 D1 D0 CLAMP_N CHAIN RSO RSOB CST LCK BUSY WLEN_N PRE_N RSEL_N0 RSEL_N1
+ RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 WDEN SAE OLE DL3 DL2 DL1 DL0 VDDP VSS hs_ctrl

* the chain starts from the read's start pulse, in the wordline enable's gate depth, and is
* held by the cycle latch; in a write it starts from BUSY
xchain CST CHAIN VDDP VSS hs_saechain
.ends
