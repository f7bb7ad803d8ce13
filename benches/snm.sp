hs_cell butterflies under read, hold and write bias, bitline write trip and cell currents

* cell under test for the transient, holding q high
vcell cell_vdd 0 {vdd}
vwl wl 0 pwl(0 0 140n 0 141n {vdd} 200n {vdd} 201n 0 220n 0 221n {vdd})
vbl bl 0 pwl(0 {vdd} 60n {vdd} 61n 0 120n 0 121n {vdd} 230n {vdd} 630n 0)
vblb blb 0 pwl(0 {vdd} 60n {vdd} 61n 0 120n 0 121n {vdd})
xdut bl blb wl cell_vdd 0 hs_cell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

* butterfly cells, each with q or qb forced from the sweep
vdd vdd 0 {vdd}
vsweep sweep 0 0

* read: WL and both bitlines at VDD
xread_q vdd vdd vdd vdd 0 hs_cell
xread_qb vdd vdd vdd vdd 0 hs_cell
eread_q xread_q.q 0 sweep 0 {vdd}
eread_qb xread_qb.qb 0 sweep 0 {vdd}

* hold: WL low
xhold_q vdd vdd 0 vdd 0 hs_cell
xhold_qb vdd vdd 0 vdd 0 hs_cell
ehold_q xhold_q.q 0 sweep 0 {vdd}
ehold_qb xhold_qb.qb 0 sweep 0 {vdd}

* write: BL at 0 V
xwrite_q 0 vdd vdd vdd 0 hs_cell
xwrite_qb 0 vdd vdd vdd 0 hs_cell
ewrite_q xwrite_q.q 0 sweep 0 {vdd}
ewrite_qb xwrite_qb.qb 0 sweep 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xread_q.q) v(xread_q.qb) v(xread_qb.q) v(xread_qb.qb)
save v(xhold_q.q) v(xhold_q.qb) v(xhold_qb.q) v(xhold_qb.qb)
save v(xwrite_q.q) v(xwrite_q.qb) v(xwrite_qb.q) v(xwrite_qb.qb)
save v(cell_vdd) v(wl) v(bl) v(blb) v(xdut.q) v(xdut.qb) i(vcell) i(vblb)

dc vsweep 0 1 1m
wrdata read_butterfly.txt v(vdd) v(xread_q.q) v(xread_q.qb) v(xread_qb.qb) v(xread_qb.q)
wrdata hold_butterfly.txt v(vdd) v(xhold_q.q) v(xhold_q.qb) v(xhold_qb.qb) v(xhold_qb.q)
wrdata write_butterfly.txt v(vdd) v(xwrite_q.q) v(xwrite_q.qb) v(xwrite_qb.qb) v(xwrite_qb.q)

* BL falls at 4 mV/ns and the step is held to 1 ns, so the trip is resolved to about 4 mV
* (a ramp five times slower moved it by 2 mV at fs_000C_1v62).
tran 0.1n 650n 0 1n
wrdata cell_transient.txt v(cell_vdd) v(wl) v(bl) v(blb) v(xdut.q) v(xdut.qb) i(vcell) i(vblb)
.endc

.end
