* hs_timing: control, self-timed cycle, sense-enable chain and the replicas that time a cycle
.subckt hs_timing CLK EN WE A1 A0 D3 D2 D1 D0 CLAMP_N LCK BUSY WLEN_N PRE_N RSEL_N0 RSEL_N1
+ RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 WDEN SAE OLE DL3 DL2 DL1 DL0 RSO RSOB VDDP VSS

xctrl CLK EN WE A1 A0 D3 D2 D1 D0 CLAMP_N CHAIN RSO RSOB CST LCK BUSY PK RH TRIG_N WSA WRDY DWL
+ DWL_LOW PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 WDEN SAE OLE DL3 DL2 DL1 DL0
+ VDDP VSS hs_ctrl

* the chain starts from the read's start pulse, in the wordline enable's gate depth, and is
* held by the cycle latch; it runs in reads only
xchain CST CHAIN VDDP VSS hs_saechain

* wordline enable: a read's start pulse and hold or a write's detected data open it, and the
* trigger (the chain in a read, the end delay in a write) ends it
xwlen CLK PK RH WRDY BUSY TRIG_N WLEN_N VDDP VSS hs_wlen

* dummy wordline
* A copy of the wordline driver, always selected, into a row's load. Precharge comes back once it
* is detected low, and a write's end delay starts as it rises, so both follow the driver and the
* row at every corner. Its clamp is held off, since the dummy row has no cells to keep in
* power-down.
xdwl VSS VSS WLEN_N VSS DWL VDDP VSS hs_wldrv
* 32 access gates of a row
xmdwl VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=32
* 64 um of wordline
cdwl DWL VSS 20f
xdwdet DWL DWL_LOW VDDP VSS hs_lowdet

* replica write path
* A copy of the write driver pulls a replica data line through a write pass device into a bitline
* load. The wordline of a write rises once that bitline is below half the supply (WRDY), so it
* follows the data path at every corner.
xwrep RWDL RWDLB VDDP WDEN VDDP VSS hs_wd
* three unselected pass devices and the slice's data-line wire
cwrep RWDLB VSS 8f
* write pass device as hs_colmux's, on any write select
xmwpass RWBL WSA RWDLB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
* precharge as hs_colfe's
xmwpre RWBL PRE_N VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
* column 1's bitline wire and 16 access drains
cwbl RWBL VSS 20f
* WRDY once the replica bitline is below the inverter's threshold, about half the supply
xwdinv RWBL VSS VSS VDDP VDDP WRDY sky130_fd_sc_hd__inv_2
.ends
