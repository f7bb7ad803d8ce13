offset: hs_slice with its columns as data-line loads, bisection of the input difference in one run
* Column 1's bitlines are driven from the bench through 2 kohm, about a cell's on resistance,
* and columns 0, 2 and 3 load the data lines as in the macro. The offset is the RDL to RDLB
* difference at SAE for which the latch decides either way.

.param vdiff=0
.param vdrop=0.1

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_slice.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* column 1 bitlines, slightly below VDD as during a current-mode read
vbl s_bl 0 {vdd-vdrop+vdiff/2}
vblb s_blb 0 {vdd-vdrop-vdiff/2}
rbl s_bl bl1 2k
rblb s_blb blb1 2k

* controls: precharge off, column 1 read select, SAE through a kit buffer as in hs_ctrl
vs_pre s_pre 0 pwl(0 0 0.4n 0 0.5n {vdd})
vs_rsel s_rsel 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
vs_sae s_sae 0 pwl(0 0 1.4n 0 1.5n {vdd})
xb_pre s_pre vss vss vddb vddb pre_n sky130_fd_sc_hd__buf_4
xb_rsel s_rsel vss vss vddb vddb rsel_n1 sky130_fd_sc_hd__buf_2
xb_sae s_sae vss vss vddb vddb sae sky130_fd_sc_hd__buf_4
vss vss 0 0

xcol2 bl2 blb2 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vss vdd vdd vss hs_column
xcol3 bl3 blb3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vss vdd vdd vss hs_column
xdut bl1 blb1 bl2 blb2 bl3 blb3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pre_n vss vdd rsel_n1 vdd vdd vss vss vss vss sae vss vss so sob vdd vdd vss hs_slice

* output latch load on both amplifier outputs
cso so vss 2f
csob sob vss 2f

.csparam supply = {vdd}

.control
set num_threads=1
save v(sae) v(so) v(sob) v(xdut.rdl) v(xdut.rdlb)
let low = -0.3
let high = 0.3
let step = 0
while step < 16
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 5p 2.6n
  meas tran vso find v(so) at=2.5n
  meas tran vsob find v(sob) at=2.5n
  if vso > vsob
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let middle = (low + high) / 2
alterparam vdiff = $&middle
reset
tran 5p 2.6n
let half = supply / 2
meas tran tsae when v(sae)=$&half rise=1
meas tran dl find v(xdut.rdl) when v(sae)=$&half rise=1
meas tran dlb find v(xdut.rdlb) when v(sae)=$&half rise=1
let offset = 1000 * (dl - dlb)
let bitline_mv = 1000 * middle
echo "bitline_offset_mv = $&bitline_mv"
echo "offset_mv = $&offset"
.endc
.end
