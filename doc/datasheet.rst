holdsense datasheet
===================

holdsense is a 64-word by 4-bit single-port SRAM hard macro for SKY130 at 1.8 V, made for the
flow-lookup and descriptor tables of a network switch chip. Every access starts at a rising edge
of CLK and then runs self-timed. A power-down mode keeps the array and Q on VDD while the
periphery is switched off, and a wake-up sequencer tells the chip when the macro may be used
again.

How it senses
-------------

Between accesses weak hold PMOS keep the bitlines near VDD and the data lines RDL and RDLB sit at
VDDP. A read latched while CLK is low starts from the clock edge itself: the start pulse drives
the wordline enable, the release of precharge and of the data lines' idle level, and the read
select, each one gate from CLK, and the cycle latch holds them once the pulse ends. The selected
column's PMOS pass pair connects BL and BLB to RDL and RDLB, and a PMOS isolation pair connects
those to the two nodes of a cross-coupled latch, whose PMOS loads feed the cell current. The cell
sinks current from one bitline, so less current reaches that side of the latch, and a difference
of 100 mV or more builds up across the data lines within about 0.4 ns.

SAE comes from a chain whose two slow stages discharge gate capacitors through short NMOS, so
the time it leaves before SAE grows and shrinks with the cell current over corners. SAE turns
on the latch's tail while the latch is still joined to the data lines, so the decision is taken
on their current difference. Two inverter delays later (about 0.1 ns at tt_025C_1v80) the
isolation pair opens and the latch finishes on its own small nodes. It no longer pulls a data
line to 0 V: the lowest data line in any read stays at 0.89 to 0.98 V. The latch's outputs set
or reset the output latch that drives Q, and those of bit 0 end the read select.

The chain's output also ends the wordline: TRIG_N, from its own gate beside the one that fires
SAE, cuts every branch of the wordline enable and raises it through its own PMOS. The wordline
falls 0.22 ns after SAE at tt_025C_1v80, 0.18 ns at ff_100C_1v98 and 0.28 ns at ss_000C_1v62, so
the selected bitline of the read testbench stays at 0.94 V or more and in rw at 0.43 V or more
(CI run of commit a8842fb, as is every figure of this section but the write's in the read
testbench). The read select stays on until bit 0's outputs show that the latch has resolved,
0.38 to 0.77 ns after the isolation pair has opened, and those outputs also end the cycle, but
only while SAE is on. Precharge comes back once a dummy wordline, a copy of the wordline driver
into a row's load, is below about 42 % of the supply, 1.2 ns after CLK at ff_100C_1v98 and 2.0 ns
at ss_000C_1v62 after a read.

Precharge also returns the amplifier to idle. Two PMOS in ``hs_sa`` pull the latch's own nodes to
VDDP while PRE_N is low, as two others do the data lines, so once SAE falls the latch's low node
comes straight back rather than through the isolation pair and the data lines. Until SAE falls
they hold that node below 0.15 V against the tail, which the output inverter reads as low. A read
that follows a read therefore starts from an idle latch: in the rr testbench, reads back to back
of opposite words, every amplifier's outputs and data lines and the chain are idle 0.24 ns or
more before the next edge at 200 MHz (at ss_000C_1v62; 1.27 ns or more at the other corners),
and the data lines are within 0.33 mV of each other at that edge.

A write is started by the same pulse, which releases precharge and opens the write select and the
write drivers at once. A replica of the write path (a write driver, a pass device and a bitline's
load) falls with the written bitline, and once it is below half the supply the wordline rises.
The wordline falls a buffer and the trigger path after the dummy wordline has risen. In the read
testbench it lasts 0.69 ns at fs_000C_1v62, where the weak cell's node crosses half the supply
0.18 ns after the wordline rises, and 0.44 ns at ff_100C_1v98, where it crosses in 0.13 ns (CI run
of commit ee045c7, whose write path is the same). In rw at 200 MHz the latest write has precharge
back 3.24 ns after CLK at ss_000C_1v62, 1.76 ns before the next edge. rw alternates writes and
reads, and at 250 MHz it reads and writes every word at every corner with each read following a
write. Reads back to back were run at 200 MHz only.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 100 C
   * - clock period
     - 5.0 ns (200 MHz) is the specified rate; 4.0 ns was run as a stretch goal
   * - CLK edge
     - from a clock tree's last stage, as a kit ``clkbuf_8`` carrying the macro's CLK gives: 0.048,
       0.072, 0.044, 0.060 and 0.052 ns from 10 to 50 % at tt_025C_1v80, ss_000C_1v62,
       ff_100C_1v98, sf_100C_1v62 and fs_000C_1v62 (hold testbench, signoff sim on commit
       6104a22); the set-up and hold table is for this edge
   * - input edges
     - from a kit ``dfxtp_1`` on the macro's CLK (EN, WE, A, D, PD) or a kit ``buf_2``
   * - output load
     - 10 fF of wire and the D pin of a kit ``dfxtp_1`` on each Q and on READY

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - in
     - clock, every access starts at its rising edge
   * - EN
     - in
     - access enable, latched at the rising edge
   * - WE
     - in
     - write (1) or read (0), latched with EN
   * - A[5:0]
     - in
     - A[5:2] row, A[1:0] column of the 4:1 mux
   * - D[3:0]
     - in
     - write data, latched with EN
   * - Q[3:0]
     - out
     - read data, held until the next read and through power-down
   * - PD
     - in
     - power-down request, changed 0.5 ns after a rising edge, EN low at the next edge
   * - WK[1:0]
     - in
     - wake count, READY rises at the (WK+1)-th rising edge that samples PD low
   * - RST_N
     - in
     - reset of the wake-up sequencer, asserted asynchronously and released synchronously
   * - READY
     - out
     - high when the macro may be accessed
   * - VDD, VSS
     - supply
     - one supply, the periphery supply VDDP is internal

Timing
------

The diagram shows a read of A0, a write of A1, a power-down and a wake-up with WK = 0. Inputs
change 0.5 ns after an edge, as they would from a flop on the same clock. Q changes only on a
read, t\ :sub:`A` after its edge, and holds its word through power-down. READY falls as soon as PD
is high, and VDDP falls after the next edge (E3), once the access launched with PD has finished.
When PD falls, VDDP and the bitlines come back up, the wordline clamps release, READY rises at
the (WK+1)-th edge, and the first access may be launched at the edge after that.

::

                      E0        E1        E2        E3     ...       Ek        Ek+1      Ek+2
   CLK      __________/""""\____/""""\____/""""\____/""""  ...  _____/""""\____/""""\____/""""\____
   EN       _/"""""""""""""""""""\_______________________  ...  ________________/"""""""""\________
   WE       ___________/"""""""""\_______________________  ...  ___________________________________
   A, D     =X=read A0=Xwrite A1=X=======================  ...  ================X=read A2=X========
   PD       _______________________________/"""""""""""""  ...  """"""\____________________________
   VDDP     """""""""""""""""""""""""""""""""""""""""\___  ...  ________/""""""""""""""""""""""""""
   READY    """""""""""""""""""""""""""""""\_____________  ...  _______________/"""""""""""""""""""
   Q        ===old=======X==word A0====================== held  ============================X=A2===
                      <tA>                                 ...        <------ t_wake ------->

Inputs are held by transparent-low latches that close at the rising edge of CLK and reopen once
CLK is low and the internal cycle's end has fired. The macro needs less hold than a kit ``dfxtp_1``
clocked by the same edge gives. The testbenches launch every input from such a flop on the
macro's CLK. The table assumes CLK from a clock tree's last stage (operating conditions above):
the latches close when the internal clock gates switch, which on a slower edge comes later after
the pin's 50 % point: a sharp edge needs more set-up, and a slower one more hold. The
hold testbench measured them with a kit ``clkbuf_8`` carrying the macro's whole clock load on
CLK, found by moving one input against the edge until the access goes wrong (signoff sim on
commit 6104a22). Each set-up is the larger of the input's rising and falling edges, whose
drivers differ by up to about 60 ps. The control is its schematic, and the kit's cells in it, in the pin drivers, in
the clock buffer and in the launch flop are simulated as extracted from the kit's layout, with
their junction areas and wiring (``make kitcells``); the kit's SPICE netlists of those cells carry
neither, and take 17 to 27 % less delay (design notes, the kit's cells with junction areas).
Each set-up and hold is the testbench's figure plus 20 ps, rounded up to 10 ps (20 to 30 ps in
all), which covers the searches' 3.5 ps steps and the 10 ps by which the table's own runs aim
inside it. EN, WE and A[1:0] need the most set-up, because a read is started by the edge itself
and needs them decoded into the read start and the read select before it, so only D keeps its
delay gate. The set-up of EN and WE is the larger of a read after an idle cycle (EN rising, WE
falling) and a write after a read, where WE rising must take the latched read request low before
the edge, or the edge starts a read's wordline ahead of the write. Before the guard band the
second needs 0.712, 1.238, 0.485, 0.933 and 0.799 ns at the five corners in the table's order,
within the first at each. The testbench also runs the write after a read with WE, and
D ahead of both edges, at the table's figures for the corner: the row
``setup_table_write_after_read`` fails if that write is lost, and ``setup_table_d`` if a data
latch misses D. The hold margin is the kit flop's CLK to Q less the table's hold.

.. list-table::
   :header-rows: 1

   * - corner
     - set-up, A[5:2] (ns)
     - set-up, EN and WE (ns)
     - set-up, A[1:0] (ns)
     - set-up, D (ns)
     - hold (ns)
     - kit flop CLK to Q (ns)
     - hold margin (ns)
   * - tt_025C_1v80
     - 0.52
     - 0.79
     - 0.39
     - 0.28
     - 0.04
     - 0.313
     - 0.273
   * - ss_000C_1v62
     - 0.88
     - 1.35
     - 0.72
     - 0.51
     - 0.03
     - 0.536
     - 0.506
   * - ff_100C_1v98
     - 0.35
     - 0.59
     - 0.46
     - 0.19
     - 0.05
     - 0.222
     - 0.172
   * - sf_100C_1v62
     - 0.67
     - 0.97
     - 0.70
     - 0.37
     - 0.06
     - 0.371
     - 0.311
   * - fs_000C_1v62
     - 0.61
     - 1.00
     - 0.70
     - 0.32
     - 0.07
     - 0.378
     - 0.308

The access time t\ :sub:`A` (CLK at 50 % to Q at 50 %, whole macro with the extracted slice) is
1.27 ns at tt_025C_1v80 and 1.91 ns at the slowest corner, ss_000C_1v62, against 4.0 ns (rw, CI
run of commit a8842fb, as is every figure of the table). The table splits the slower read of the
read testbench (one bit, with the periphery on VDD and no header) into its stages, in ns from CLK,
beside rw's access time and the access time of the open generator SRAM22's 64x4 macro with the
same 4:1 mux, simulated on this kit's models as a schematic with no wire loads. The window is SAE
less the latest of the wordline, the precharge release and the read select. rw is slower than the
read testbench by 0.05 to 0.21 ns, mostly from the header's droop on VDDP. CLK to WL is over its
budget of 0.35 ns at tt and 0.60 ns at ss, where the wordline driver's three stages take 0.28 and
0.42 ns (``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - corner
     - CLK to WL
     - CLK to precharge off
     - CLK to read select
     - CLK to SAE
     - window before SAE
     - SAE to Q
     - SAE to WL low
     - CLK to precharge back
     - read testbench access
     - rw access
     - SRAM22 peer
   * - tt_025C_1v80
     - 0.45
     - 0.31
     - 0.40
     - 0.84
     - 0.38
     - 0.33
     - 0.22
     - 1.46
     - 1.17
     - 1.27
     - 1.31
   * - ss_000C_1v62
     - 0.66
     - 0.49
     - 0.60
     - 1.20
     - 0.54
     - 0.50
     - 0.28
     - 2.04
     - 1.70
     - 1.91
     - 2.56
   * - ff_100C_1v98
     - 0.36
     - 0.25
     - 0.33
     - 0.68
     - 0.31
     - 0.26
     - 0.18
     - 1.16
     - 0.94
     - 0.98
     - 0.89
   * - sf_100C_1v62
     - 0.54
     - 0.38
     - 0.48
     - 1.00
     - 0.46
     - 0.40
     - 0.23
     - 1.72
     - 1.40
     - 1.51
     - 1.80
   * - fs_000C_1v62
     - 0.55
     - 0.36
     - 0.52
     - 1.02
     - 0.47
     - 0.41
     - 0.28
     - 1.73
     - 1.42
     - 1.58
     - 1.68

The macro reads faster than the peer at four corners. At ff_100C_1v98 it takes 0.98 ns against
0.89 ns: SAE to Q (0.26 ns) and the header's droop set it there, and the chain still leaves more
time before SAE than the cell needs at that corner (103 mV of weak-cell margin against the
80 mV asked). The peer registers its inputs in flops, whose set-up the kit's Liberty gives as
about 0.05 ns at tt and 0.12 ns at ss, while EN and WE need 0.79 ns at tt and 1.35 ns at ss
here (set-up table above), so set-up plus access is 2.06 ns at tt and 3.26 ns at ss here against
about 1.36 and 2.68 ns for the peer. The access times in that sum come from rw, which takes the
kit's plain cell netlists; the set-up from the kit's cells as extracted from their layout. Every
corner of rw is also in the table of rows below and in the plot at the end.

Power-down and wake-up
----------------------

PD is raised 0.5 ns after a rising edge, and EN must be low at the next edge, which sets the
power-down flop. An access launched at the edge that PD follows finishes first. RST_N low clears
the sequencer at once, like PD, and must be released after a rising edge of CLK.

READY rises at the (WK+1)-th rising edge that samples PD low. That edge must come after the
wordline clamps release, which was 1.37 to 2.49 ns after PD fell in the wake runs at the five
corners (CI run of commit 506a6f1) and up to 2.78 ns at the crossing sf_000C_1v62 (design notes). Since the clamp release
passes a latch that is open only while CLK is low (DR-10), it must also reach that latch before
the edge. PD falls 0.5 ns after an
edge, so the least WK is the smallest one with (WK+1) periods of 3.3 ns or more:

.. list-table::
   :header-rows: 1

   * - clock period
     - least WK
     - wake time at that WK, PD falling to the first correct Q
   * - 10 ns and longer
     - 0
     - 19.5 ns plus t\ :sub:`A`
   * - 5.0 ns (200 MHz)
     - 0
     - 9.5 ns plus t\ :sub:`A`, 11.2 to 12.3 ns measured
   * - 4.0 ns (250 MHz)
     - 0
     - 7.5 ns plus t\ :sub:`A`
   * - shorter than 3.3 ns
     - 1
     - outside the rated clock range

The wake testbench measured these times after PD falls, with WK = 0 and a 5 ns period (CI run
of commit a8842fb, extracted slice). VDDP comes up more slowly than with the standard-VT header
of earlier revisions (1.61 ns at ss_000C_1v62 in the CI run of commit 917d1e6), and the clamps
still release within the 3.3 ns that the table above allows:

.. list-table::
   :header-rows: 1

   * - corner
     - VDDP at 95 % (ns)
     - clamp released (ns)
     - first correct Q (ns)
   * - tt_025C_1v80
     - 1.40
     - 1.94
     - 11.07
   * - ss_000C_1v62
     - 2.21
     - 2.61
     - 11.50
   * - ff_100C_1v98
     - 1.07
     - 1.44
     - 10.85
   * - sf_100C_1v62
     - 1.73
     - 2.59
     - 11.35
   * - fs_000C_1v62
     - 1.66
     - 2.24
     - 11.21

The wake time is (WK+2) periods less 0.5 ns plus t\ :sub:`A`. At 200 MHz WK = 1 gives 16.0 ns at
tt_025C_1v80 (wake testbench), so WK of 2 or 3 exceeds the 20 ns of the specification and serves
only where a longer wake is wanted.

Power
-----

Active power at 200 MHz and tt_025C_1v80 is 1.32 mW on the rw sequence of alternating writes and
reads (rw testbench, CI run of commit a8842fb, as is every figure of this section), against
2.5 mW and an aim of 0.8 mW. rw splits it by supply branch through a 0 V source on each VDDP
branch of the macro netlist, and the VDD side is the total less those branches:

.. list-table::
   :header-rows: 1

   * - supply branch
     - energy a cycle (pJ)
     - power at 200 MHz (mW)
   * - column periphery and amplifiers, four bits (precharge, hold, keepers, amplifiers, write drivers)
     - 2.74
     - 0.548
   * - control with the sense chain, the dummy wordline and the replica write path
     - 3.17
     - 0.634
   * - wordline drivers
     - 0.17
     - 0.035
   * - predecoders
     - 0.17
     - 0.034
   * - blocks on VDD (output latches, always-on control, sequencer, array)
     - 0.34
     - 0.068
   * - whole macro
     - 6.59
     - 1.319

Every access opens a whole row, so each of the 16 columns recharges one bitline after it. The
model bench gives 7.40 pJ a read, 5.36 pJ a write and 0.36 pJ an idle cycle at tt. The
amplifiers' latch precharge costs about 0.02 pJ a cycle in each bit's branch in rw, from its fight with the tail
until SAE falls.

Power-down current at ff_100C_1v98 with CLK still running at 200 MHz is 1.56 uA against 5 uA
(leak testbench, with the sequencer as its routed kit cells in transistors). The leak testbench
prints each always-on block's share from copies beside the macro: the four output latches take
1.51 uA, the power-down control 0.011, the sequencer 0.009, the array's retention 0.010 and the
header's off current 0.003 uA.

Area
----

The drawn column slice is 7,498 um2 (``signoff run signoff/hs_slice.toml``, CI run of commit
a8842fb). Its 16 cells fill one column 5.0 um wide at the top, and the other
three columns of a bit fit in the free width beside it. We estimate the macro at about
29,000 um2 (0.029 mm2): four slices (26,944 um2) and 1,740 um2 of row drivers, control, output
latches, header and sequencer, counted from the kit cells' Liberty areas and from each drawn
device's W plus 1 um by L plus 1 um, at 70 % utilisation, for the first read path. The second
read path's extra control cells were not counted. Only the slice is drawn.

Model
-----

``model/holdsense.sv`` is the macro's timing and power view for chip-level simulation. It has the
macro's pins, stores 64 words, and contains the real ``rtl/hs_wake_seq.sv``. A read drives each
bit of Q at

    t\ :sub:`A` = T_CLK_WL_NS + T_WL_SAE_NS + T_RESOLVE_NS + T_OUT_RISE_NS (or T_OUT_FALL_NS)

after its edge. VDDP is a real that ramps up with T_RAMP_NS after PD falls, and an access before
it is up leaves X behind. Energy accumulates per read, write and idle cycle, and as I_PD_UA times
VDD in power-down. An access while READY is low is not performed and is counted, so the first
read after wake-up is at E(WK+2) as in the transistors.

The model bench (``meas/model_fit.py``) fits every parameter at the corner from block runs of the
circuits as they stand: the read path from CLK to Q with the extracted slice and the other bits'
loads, the whole macro in power-down with the sequencer in kit-cell transistors and its release,
and a short whole-macro read whose supply energy gives the energy per cycle. In the same command
it runs the model and compares its access time with that whole-macro read.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt_025C_1v80
     - ss_000C_1v62
   * - T_CLK_WL_NS
     - 0.4802
     - 0.7145
   * - T_WL_SAE_NS
     - 0.4058
     - 0.5669
   * - T_RESOLVE_NS
     - 0.2219
     - 0.3413
   * - T_OUT_RISE_NS, T_OUT_FALL_NS
     - 0.1177, 0.1277
     - 0.1865, 0.2111
   * - T_RAMP_NS
     - 1.3816
     - 2.2298
   * - E_READ_PJ, E_WRITE_PJ, E_IDLE_PJ
     - 7.3975, 5.3610, 0.3647
     - 5.8752, 4.3170, 0.2886
   * - I_PD_UA
     - 0.0086
     - 0.3528
   * - model access time (ns)
     - 1.236
     - 1.834
   * - transistor access time, same read (ns)
     - 1.266
     - 1.903
   * - error (%)
     - 2.37
     - 3.62

The tt column is from the CI run of commit a8842fb, and its figures are the model's defaults, so
the model instantiated with no parameter is the typical macro (row ``model_as_shipped``, 2.37 %
in that run). The ss column is from the model bench at ss_000C_1v62 on commit ac74981, whose
circuits are those of commit a8842fb (``signoff sim signoff/holdsense.toml model``, which reports
``model_access_tt`` missed there at 1.834 ns, a row that holds only the typical corner). For the
slow corner a chip team passes the ss column as parameters. SAE is timed from the start pulse,
not from the wordline, so T_WL_SAE_NS is SAE less the wordline and the sum still gives the access
time. For chip-level timing the model's access time at typical is stated as 1.27 ns, from the
model bench at commit 8085d8d (1.268 ns). The row ``model_access_tt`` holds it between 1.143 and
1.397 ns, 10 % about that figure, so a change that moves it is seen in CI. The CI run of commit
a8842fb gave 1.236 ns.

Cell
----

The snm testbench gives these figures of the schematic cell (CI run of commit 5e123ab):

.. list-table::
   :header-rows: 1

   * - corner
     - read SNM (mV)
     - hold SNM (mV)
     - write trip (mV)
     - read current (uA)
   * - tt_025C_1v80
     - 357.0
     - 664.1
     - 782.6
     - 129.3
   * - ss_000C_1v62
     - 374.6
     - 621.9
     - 584.9
     - 81.4
   * - ff_100C_1v98
     - 282.0
     - 656.3
     - 979.6
     - 173.5
   * - sf_100C_1v62
     - 241.1
     - 543.1
     - 800.7
     - 108.6
   * - fs_000C_1v62
     - 401.7
     - 675.1
     - 534.6
     - 84.8

The write trip is the bitline voltage at which the cell flips with the wordline high, so a write
driver must pull the bitline below it.

Specification rows
------------------

Every row of the specification and of the project, at every corner where it is judged. The
margin is the least distance to the limit over those corners, in the row's unit. The source
column says whether the figure came from transistors with the slice extracted, from schematic
blocks only, or from the model.

.. include:: datasheet_rows.rst

Plots
-----

``make plots RUN=<signoff run folder>`` makes the plots from the run folders of one ``signoff
run signoff/holdsense.toml``. Those below are from the CI run of commit a8842fb: rw, the read
testbench and wake at tt_025C_1v80 with the extracted slice, snm at sf_100C_1v62 (the corner of
the least read SNM), the 40 offset seeds at tt_025C_1v80, and rw's access time at every corner
beside the peer's. The rw waveform shows a write and then a read, with bit 0's bitlines and data
lines. The read testbench's plots show its weak cell read (bitlines, data lines, the latch's
nodes SL and SLB, WL and SAE) and written (WDEN, the replica's WRDY and bitline, the dummy
wordline and the cell's nodes). The layout picture is made from the GDS that ``make layout``
writes.

.. image:: rw_read_tt.png

.. image:: read_weak_tt.png

.. image:: write_weak_tt.png

.. image:: wake_tt.png

.. image:: snm_read_butterfly.png

.. image:: offset_histogram.png

.. image:: access_corners.png

.. image:: hs_slice_layout.png
