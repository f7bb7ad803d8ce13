offset: hs_slice with its columns as data-line loads, bisection of the input difference in one run
* Column 1's bitlines are driven from the bench through 2 kohm, about a cell's on resistance,
* and columns 0, 2 and 3 load the data lines as in the macro. The offset is the RDL to RDLB
* difference at SAE for which the latch decides either way.

.param vdrop=0.1

.include $ROOT/netlist/hs_column.spice
.include $ROOT/netlist/hs_slice.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* column 1 bitlines, slightly below VDD as during a current-mode read; the control block splits
* them by the difference under test
vbl s_bl 0 {vdd-vdrop}
vblb s_blb 0 {vdd-vdrop}
rbl s_bl bl1 2k
rblb s_blb blb1 2k

* controls: precharge off, column 1 read select, SAE through a kit buffer as in hs_ctrl
* The read select ends as it does in the macro, once the latch has resolved either way (SO or
* SOB high), so it stays on through the isolation and the joined latch keeps its bitlines'
* current and capacitance until the decision.
vs_pre s_pre 0 pwl(0 0 0.4n 0 0.5n {vdd})
vs_rsel s_rsel 0 pwl(0 0 0.4n 0 0.5n {vdd})
vs_sae s_sae 0 pwl(0 0 1.4n 0 1.5n {vdd})
xb_pre s_pre vss vss vddb vddb pre_n sky130_fd_sc_hd__buf_4
xb_done so sob vss vss vddb vddb done_n sky130_fd_sc_hd__nor2_1
xb_rsel s_rsel done_n vss vss vddb vddb rsel_n1 sky130_fd_sc_hd__nand2_2
xb_sae s_sae vss vss vddb vddb sae sky130_fd_sc_hd__buf_4
vss vss 0 0

* extra wiring on latch node SL for the sensitivity run, zero in the offset search
cshift xdut.xsa_sl vss 0

xcol2 bl2 blb2 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vss vdd vdd vss hs_column
xcol3 bl3 blb3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vss vdd vdd vss hs_column
xdut bl1 blb1 bl2 blb2 bl3 blb3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pre_n vss vdd rsel_n1 vdd vdd vss vss vss vss sae vss vss so sob vdd vdd vss hs_slice

* output latch load on both amplifier outputs
cso so vss 2f
csob sob vss 2f

* cells of columns 0, 2 and 3 in alternating rows, each bitline leaking to eight low nodes
* One node a cell is enough to pick its state. Each .ic node costs a search of the matrix at every
* operating-point iteration, so the other node is left to its inverter.
.ic v(xdut.xcol0_xc0_q)=0 v(xcol2.xc0.q)={vdd} v(xcol3.xc0.q)=0
.ic v(xdut.xcol0_xc1_q)={vdd} v(xcol2.xc1.q)=0 v(xcol3.xc1.q)={vdd}
.ic v(xdut.xcol0_xc2_q)=0 v(xcol2.xc2.q)={vdd} v(xcol3.xc2.q)=0
.ic v(xdut.xcol0_xc3_q)={vdd} v(xcol2.xc3.q)=0 v(xcol3.xc3.q)={vdd}
.ic v(xdut.xcol0_xc4_q)=0 v(xcol2.xc4.q)={vdd} v(xcol3.xc4.q)=0
.ic v(xdut.xcol0_xc5_q)={vdd} v(xcol2.xc5.q)=0 v(xcol3.xc5.q)={vdd}
.ic v(xdut.xcol0_xc6_q)=0 v(xcol2.xc6.q)={vdd} v(xcol3.xc6.q)=0
.ic v(xdut.xcol0_xc7_q)={vdd} v(xcol2.xc7.q)=0 v(xcol3.xc7.q)={vdd}
.ic v(xdut.xcol0_xc8_q)=0 v(xcol2.xc8.q)={vdd} v(xcol3.xc8.q)=0
.ic v(xdut.xcol0_xc9_q)={vdd} v(xcol2.xc9.q)=0 v(xcol3.xc9.q)={vdd}
.ic v(xdut.xcol0_xc10_q)=0 v(xcol2.xc10.q)={vdd} v(xcol3.xc10.q)=0
.ic v(xdut.xcol0_xc11_q)={vdd} v(xcol2.xc11.q)=0 v(xcol3.xc11.q)={vdd}
.ic v(xdut.xcol0_xc12_q)=0 v(xcol2.xc12.q)={vdd} v(xcol3.xc12.q)=0
.ic v(xdut.xcol0_xc13_q)={vdd} v(xcol2.xc13.q)=0 v(xcol3.xc13.q)={vdd}
.ic v(xdut.xcol0_xc14_q)=0 v(xcol2.xc14.q)={vdd} v(xcol3.xc14.q)=0
.ic v(xdut.xcol0_xc15_q)={vdd} v(xcol2.xc15.q)=0 v(xcol3.xc15.q)={vdd}

.csparam supply = {vdd}
.csparam drop = {vdrop}
.csparam mismatch = {MC_MM_SWITCH}

* Run side by side, KLU took 5.4 s where the default solver took 7.3 s at tt_025C_1v80, mostly
* in the operating points, whose .ic rows it finds faster. Device bypass took 15 to 20 % off the
* analysis and moved the offset by 0.002 mV at tt_025C_1v80 and 0.046 mV at ss_000C_1v62, under
* the search's last interval of 0.055 mV (design notes, cost of the testbenches).
.options klu bypass=1

.control
set num_threads=1
save v(sae) v(so) v(sob) v(xdut.rdl) v(xdut.rdlb)

* bisection of the bitline difference, 12 halvings of 0.6 V to 0.15 mV
* The sources are altered in place rather than by alterparam and reset, which would parse the
* whole deck again for every step.
* Vectors made after a tran belong to its plot and are gone after the next one, so every vector
* that outlives a run is made here, in the constant plot.
let low = -0.3
let high = 0.3
let step = 0
let half = supply / 2
let offset = 0
let centre = 0
let shift = 0
let bitline_shift = 0
while step < 12
  let middle = (low + high) / 2
  let bl = supply - drop + middle / 2
  let blb = supply - drop - middle / 2
  alter vbl dc = $&bl
  alter vblb dc = $&blb
  tran 5p 2.6n 0 50p
  meas tran vso find v(so) at=2.5n
  meas tran vsob find v(sob) at=2.5n
  if vso > vsob
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* final run at the middle of the last interval
* It keeps a 5 ps step, because RDL and RDLB are already falling fast where SAE crosses half
* the supply and are read there. The decisions above need only the 50 ps step.
let middle = (low + high) / 2
let bl = supply - drop + middle / 2
let blb = supply - drop - middle / 2
alter vbl dc = $&bl
alter vblb dc = $&blb
tran 5p 2.6n
meas tran tsae when v(sae)=$&half rise=1
meas tran dl find v(xdut.rdl) when v(sae)=$&half rise=1
meas tran dlb find v(xdut.rdlb) when v(sae)=$&half rise=1
let offset = 1000 * (dl - dlb)
let bitline_mv = 1000 * middle
echo "bitline_offset_mv = $&bitline_mv"
echo "offset_mv = $&offset"

* shift of the bitline difference for 1 fF more on SL, searched 60 mV either side of the offset
* Only the nominal run makes it, since the mismatch samples need the offset alone.
if mismatch = 0
  let centre = middle
  let low = centre - 0.06
  let high = centre + 0.06
  alter cshift = 1f
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    let bl = supply - drop + middle / 2
    let blb = supply - drop - middle / 2
    alter vbl dc = $&bl
    alter vblb dc = $&blb
    tran 5p 2.6n 0 50p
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
  let bl = supply - drop + middle / 2
  let blb = supply - drop - middle / 2
  alter vbl dc = $&bl
  alter vblb dc = $&blb
  tran 5p 2.6n
  meas tran dl find v(xdut.rdl) when v(sae)=$&half rise=1
  meas tran dlb find v(xdut.rdlb) when v(sae)=$&half rise=1
  let shift = 1000 * (dl - dlb) - offset
  let bitline_shift = 1000 * (middle - centre)
  if abs(bitline_shift) > 59
    echo "shift_1ff_mv: the search reached the edge of its window"
  else
    echo "shift_1ff_mv = $&shift"
    echo "bitline_shift_1ff_mv = $&bitline_shift"
  end
end
rusage all
.endc
.end
