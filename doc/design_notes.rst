Design notes
============

Failures met while building the macro, each with its cause and the fix that was made. Figures
name the run that showed them.

Start pulse too short to set the cycle latch
--------------------------------------------

The first whole-macro run at tt_025C_1v80 (schematic, scratch deck with five accesses) never
raised BUSY, so no wordline rose and every read returned the power-up value of Q. The start
pulse came from three ``inv_1`` after CLK, about 90 ps, and the ``nand4_1`` that makes GO_N
drove the cycle latch's ``nand2_4`` directly. In a run of ``hs_ctrl`` alone GO_N fell only to
1.19 V. The pulse now comes from an inverter and a ``dlygate4sd1_1``, the cycle latch is a
``nand2_1`` and ``nand3_1`` pair, and a ``buf_4`` drives BUSY to its fourteen loads. GO_N then
falls to 0.18 V and BUSY rises 0.25 ns after CLK.

xschem netlists without symbols
-------------------------------

Run from the project root, xschem did not find the kit's rc file, wrote subcircuits with no
devices (or lines marked ``IS MISSING``) and still exited 0. ngspice then stopped on "too many
parameters" for every block. The Makefile now names the kit's rc file with ``--rcfile`` and
rejects a netlist without its ``.subckt`` line or with a missing symbol. Note also that xschem takes only the last ``--tcl`` option, so the two settings are given
in one.

Output latch window too short
-----------------------------

With the first chain, the output latch flipped only 0.35 ns after OLE rose and just before it
fell again, and the time at which Q crossed VDD/2 moved by 0.28 ns between a run with a largest
step of 10 ps and one with 200 ps (one-bit scratch deck at tt_025C_1v80). A run with device bypass
never flipped it at all. OLE closed three ``buf_1`` after the chain, about when the latch's
set stack had only started to pull against the keeper. The resolve time after SAE is now a
``buf_1`` and two ``dlygate4sd1_1``, the set and reset stacks of ``hs_out`` are 2.0 um wide and
its keeper is L 0.5. The same comparison then moved Q by 17 ps at a largest step of 50 ps and by
44 to 92 ps at 200 ps, both later than the fine-step run. The first cut's testbenches took a
largest step of 200 ps, because a rw run at 100 ps did not finish within 34 CPU-minutes beside
seven others, so access times were read up to about 0.1 ns late. rw and wake now let the
breakpoints of their sources set the step at edges, with a largest step of 1 ns (next section).

Sense chain longer than the bitline needs
-----------------------------------------

The first chain of six long-channel inverters put SAE 0.96 ns after the wordline at
tt_025C_1v80, when the read bitline had already fallen to about 0.3 V and the data lines were
almost 0.5 V apart. The chain is now three L 0.3 inverters and one L 0.15 inverter, which puts SAE
0.63 ns after BUSY at tt_025C_1v80 (one-bit scratch deck). The margin at the weak corner is held by the row
``sense_margin``.

Writes lost at the low-supply corners
-------------------------------------

A first ``signoff run`` of the whole macro, stopped after its first runs, counted 496 bit errors
in rw at sf_100C_1v62, and at fs_000C_1v62 no Q bit changed at all. The write selects came from
``nor4_2``, whose four series PMOS took WSEL to only 0.9 V 0.6 ns after BUSY rose (one-bit
scratch deck at tt_025C_1v80), and the shorter cycle ended before the cell had flipped at
1.62 V. Each WSEL is now a ``nand4_1`` of PRE_N, WE_L and the column followed by an ``inv_2``,
and the read selects are ``nand4_2``. The one-bit deck at fs_000C_1v62 then wrote both words and
read both back.

Row lost at the slow corner: address hold race
----------------------------------------------

The wake testbench at ss_000C_1v62 read back the complement of row 1 and ended with all 16
cells of row 1 flipped, first in a ``signoff run`` that was stopped early and again in the CI run
of the commit that widened the wordline clamps. The CI run's waveforms show the row-1 cells
flipping 1.6 to 2.4 ns after the edge of the read of row 0, while CLK was still high, so the
address latches were meant to be closed. The testbench does not save LCK or the predecoded
lines, so the cause below is read from the circuit and these times. The testbench changes
A[5:0] 0.25 ns after each edge, and at the slow corner the latch clock (CLK through the
``or2_2`` that makes LCK, then LCK_N in each ``hs_predec``) closes the latches after the new A[2]
has arrived. The predecode then moves to row 1 while WLEN_N is low, two wordlines share the
bitlines, and row 1 loses. The latches' hold time would then be longer than the 0.25 ns that
the testbench gives at ss_000C_1v62. The review of the first cut confirmed it from a run of rw at that corner (RV-1). Each of the
eight latch inputs of ``hs_ctrl`` (EN, WE, A1, A0, D3 to D0) and the two address inputs of each
``hs_predec`` now pass through a ``dlygate4sd1_1``, whose delay is about that of the latch clock
(CLK through the ``or2_2`` to LCK and into the latch). The testbenches now launch their inputs
from kit ``dfxtp_1`` flops on the bench clock (RV-11). Before the delay gates, the hold testbench
measured a hold of 0.095 ns at ff_100C_1v98 against a kit flop's CLK to Q of 0.130 ns, a margin
of 0.036 ns. With them, the margin is 0.126 ns at ff_100C_1v98 and 0.262 ns at ss_000C_1v62
(hold testbench, commit b15870e), and rw at ss_000C_1v62 met every row (commit 447df9c).

Wider wordline clamps
---------------------

While VDDP ramps from 0 V, the predecoded lines and WLEN_N are still low, so every NOR3 in
``hs_wldrv`` selects its row and the 3.0 um driver PMOS pulls its wordline up against the clamp.
The clamp was widened from 0.42 um to 2.0 um so that it holds the wordline while its gate is at
VDD and the driver's source is still below it. This was found by reading the circuit while
looking for the loss of row 1 above, which turned out to have another cause.

Unwritten bitline pulled down during writes
-------------------------------------------

In the CI run of commit 72ac225, rw measured 1089 to 1297 mV of droop on the bitline that a
write must leave high, at every corner where it ran, against the project's bound of 100 mV
(DR-5). During the write pulse both restore PMOS of ``hs_wd`` were off, so the data line on the
unwritten side floated with its bitline, and the cell, still holding the old data, discharged
both through its access device until it flipped. ``hs_wd`` now holds that side high through the
pulse with a 1.0 um PMOS gated by the other side's data input (RV-3).

That alone was not enough. In a one-bit scratch deck (one column, its cells, ``hs_colfe``, the
pass pairs and ``hs_wd``) at tt_025C_1v80 the droop was still 622 mV with no bitline wire load and
339 mV with 10 fF, and holding WDL high through the pulse changed nothing. The NMOS pass pair
passes a high level only up to VDDP less a threshold, so the hold on the data line cannot restore
a bitline above about 1.1 V, and the drop is the charge that the flipping cell shares with the
bitline. Two changes bring it down. ``hs_colfe`` got a cross-coupled PMOS pair (4.0 um, two
fingers), each device holding one bitline at VDDP while the other is low, so the side that is
being written low turns on the keeper of the unwritten side. And the write select and write
driver must open before the wordline, so that the written bitline is already low and the keeper
already on when the cell starts to flip. With the keepers and the wordline 0.3 ns behind the
select, the same deck gave 74 to 105 mV over the five corners (worst at ff_100C_1v98); with the
two opening together it gave 150 to 180 mV.

Slow falling edge of Q
----------------------

In the rw plot at tt_025C_1v80 (commit 00f9726), Q0 and Q2 rose at about 36.3 ns and Q1 and Q3
fell at about 36.8 ns. ``hs_out`` pulled its inner node low through a 2.0 um NMOS stack but high
only through the 0.42/0.5 keeper, so every falling Q waited for the keeper. Each side of the
latch now has its own 2.0 um PMOS pull-up, driven by a NAND of the opposite amplifier output and
the enable, so both states are set hard. In a scratch deck of ``hs_out`` driven from a model
amplifier output, SO to Q went from 105 ps (rise) and 625 ps (fall) to 128 ps and 168 ps at
tt_025C_1v80, and from 172 ps and 970 ps to 232 ps and 285 ps at ss_000C_1v62 (RV-2).

Data lines with no idle level
-----------------------------

Between reads RDL and RDLB settled near 1.1 V, and after power-down they started at 0 V, so each
read began by sharing charge with the selected bitlines by an amount that depended on history
(RV-5). ``hs_sa`` now pulls both data lines to VDDP through 0.84 um PMOS while precharge is on,
so every read starts from the same level.

Precharge a little early at the fast corner
-------------------------------------------

The CI run of commit 72ac225 measured the gap from the wordline below 10 % to precharge on at
-0.015 ns at ff_100C_1v98, and 0.013 to 0.033 ns at the other corners where rw ran. The two
``buf_1`` that held PRE_N off after BUSY fell were about as fast as the wordline driver's fall.
They are now ``dlygate4sd1_1``, and rw gave 0.111 ns at ff_100C_1v98 and 0.387 ns at
ss_000C_1v62 (commit 447df9c).

Start pulse lost at the fast corner
-----------------------------------

Once the testbenches drove CLK's pin beside the launch flops' clock inputs, rw at ff_100C_1v98
stopped with no SAE in the read of cycle 8, and three accesses were missed. The start pulse, an
inverter and a ``dlygate4sd1_1``, was about 90 ps wide at that corner, and with the slower CLK
edge it no longer set the cycle latch. The delay gate is now a ``dlygate4sd3_1`` (about 0.29 ns at
ff_100C_1v98), and the rerun had no errors (commit 447df9c).

Wordline held back in writes
----------------------------

To give the write select and driver their lead over the wordline (see the unwritten bitline
above), the inverter that makes WLEN_N is an ``o21ai_4``. In reads WLEN_N follows BUSY as before,
so the access time does not change. In writes it waits for BUSY delayed by a ``dlygate4sd3_1``
and a ``dlygate4sd1_1``, and the end of the write cycle is moved out by the same delay so that the
wordline pulse keeps its length. The lead is about 0.36 ns at ff_100C_1v98 and 0.5 ns at tt and
ss in a short testbench, and rw measured 90.1 mV of droop at ff_100C_1v98 and 66.1 mV at
ss_000C_1v62 (commit 447df9c), against 100 mV.

Simulator options that were tried and dropped
---------------------------------------------

Device bypass with a truncation-error factor of 20 took 45 % off the run time of the one-bit
deck and lost the output latch's flip, so it is not used. The KLU solver did not finish the same
deck in 39 minutes, where the default solver took 20 s, so it is not used either.

Whole-macro set-up time
-----------------------

The whole macro with its bench drivers is about 2,800 transistors. One ngspice run at
tt_025C_1v80 spends 170 to 180 s in set-up before the first time point and about 45 ms on each
time point after it (scratch deck, one thread). Leaving the full kit standard-cell library out of
the deck saved no set-up time, so the count of devices sets it. The rw testbench therefore lets
breakpoints set the step at edges, and the wake and leak
testbenches start from .ic states.

Drawing the slice
-----------------

The slice is drawn by ``layout/hs_slice.tcl`` from the kit's device generators. The failures met
while drawing it, each found by ``signoff run signoff/hs_slice.toml`` (drc or lvs) or by the
offset bench on the extracted slice:

* An earlier cell drawing shorted Q to QB. The cell was redrawn and checked alone with LVS before
  it was placed.
* The poly strap between the cross-coupling contact and the PMOS gate left a notch. It is now as
  wide as the contact.
* The row's n-well stopped 0.01 um short of the generator's own n-well. The row's n-well was
  raised.
* A via2 pad sat 0.085 um from a via1 pad on the same metal2 track. The vertical's x position is
  now chosen clear of the stubs.
* A Magic run that failed left the previous GDS in place, so the old layout was checked. The
  make target now deletes the GDS first and fails when none is written.
* SAE first ran beside RDL (0.9 fF to RDL against 0.12 fF to RDLB) and each data line carried
  40 fF. The track order in the source and drain groups was reversed, the data-line verticals
  moved over the amplifier, and supply tracks put beside them. Uneven RDL and RDLB stubs then
  still gave a systematic offset of +5.3 mV at tt_025C_1v80, above the 5 mV of
  ``sa_offset_systematic``. RDLB now takes the nearer track in the read-pass channel, and the
  offset with no mismatch is 1.06 mV at tt_025C_1v80, 0.46 mV at ss_000C_1v62 and 1.54 mV at
  ff_100C_1v98 (offset bench on the extracted slice of commit 14be365).

Wire loads from the extracted slice
-----------------------------------

The extraction of commit 3405e74 gives 13.3 fF and 13.9 fF of wiring on BL0 and BLB0 over the
column and its precharge row, and 1.5 fF on each wordline across one column. The three schematic
columns in ``hs_bit`` now carry 13.6 fF on each bitline (was 10.8 fF) and 4.5 fF on each
wordline (was 2.4 fF). The data lines carry 24.8 fF each, of which 9.7 fF lies between RDL and
RDLB. With the extracted slice and these loads, the weak cell's margin in the read bench fell from
357 mV to 163 mV at tt_025C_1v80 and from 428 mV to 146 mV at fs_000C_1v62 (read bench, one run
a corner), still well above the 80 mV of ``weak_cell_margin``.

Weak cell short of margin at fs and 100 C
-----------------------------------------

The read testbench at the crossing fs_100C_1v62 (``make crossings``, commit a007672, extracted
slice) gave the 4-sigma weak cell 74.95 mV at SAE, below the 80 mV of ``weak_cell_margin``,
while the five corners of the specification gave 117 to 143 mV. The weak cell was sized to 4
sigma at fs_000C_1v62, and at 100 C the slow NMOS is slower still against a chain that speeds up
with the fast PMOS. The three long-channel stages of ``hs_saechain`` went from L 0.3 to L 0.35.
The same testbench then gave 104.4 mV at fs_100C_1v62 and 130 to 179 mV at the five corners, and
the access time in that testbench rose by 0.04 to 0.07 ns.

Write lost at the edge that PD follows
--------------------------------------

Once PD too was launched by a kit flop, the wake testbench at ss_000C_1v62 lost the write
launched at the edge that the first short power-down follows (4 cell errors and 4 read errors,
in a CI run of commit ed01d1b that was stopped early). PD now reached ``hs_pdctl`` 0.49 ns after
that edge, about 0.2 ns earlier than the first cut's testbench gave it, and the clamp rose 1.2 ns
after the edge, so the macro entered power-down at the edge that launched PD instead of the next
one. PD drives the reset of the power-down flop, and its release came inside the flop's removal
time after the clock edge, which arrives through the ``or2_1`` of CLK and PDS. The reset is now
released by PD AND PD delayed through a ``dlygate4sd3_1``, so it comes well after that edge,
while a falling PD still clears the flop at once. wake at ss_000C_1v62 then had no errors and a
wake time of 12.38 ns (commit 92bc391).

Unwritten bitline droop with the extracted slice
------------------------------------------------

The CI run of commit 92bc391, the first rw run with the extracted slice and the column loads
taken from it, measured 456 mV of droop on the unwritten bitline at ff_100C_1v98, 376 mV at
sf_100C_1v62 and 314 mV at fs_000C_1v62, against 100 mV, where the schematic slice had given
90 mV at ff_100C_1v98 and 66 mV at ss_000C_1v62 (commit 447df9c). Every write still came back
right. At ff_100C_1v98 the droop was 386 to 456 mV in column 0, the drawn one, and 247 to 276 mV
in the three schematic columns. In the same run's waveforms at ff_100C_1v98, the wordline of a column-0 write reached VDD/2
0.955 ns after the edge and the written bitline of bit 0 only 1.04 to 1.055 ns after it, so the
lead of the write over the wordline, about 0.36 ns in the schematic testbench, is gone. All four
write pass pairs, the write driver and the write data lines sit in the drawn slice, so their
extracted wiring is in every write and slows the written bitline, while the wordline path is
unchanged. The fix is a longer wordline delay in writes or a faster write select. A first try,
in a scratch copy only, made the last delay gate of the write wordline path and of the write
cycle's end a ``dlygate4sd3_1`` (was ``dlygate4sd1_1``) and ran rw at ff_100C_1v98 and
fs_000C_1v62. Neither run finished before it was stopped.

The cause was then found in 14-cycle rw runs (seven writes and six reads of column 0, scratch
copies of commit 765d306 with WSEL, WDEN, WDL, WDLB and the wordline enable saved). It has two
parts:

* The write selects open only after PRE_N has risen, through a ``nand4_1`` and an ``inv_2``
  that drives eight 1 um pass gates in four bits. At ff_100C_1v98 WSEL0 crossed VDD/2 0.84 ns
  after the edge and ramped for 0.6 ns, while the wordline, timed from BUSY by two delay gates,
  was up at 0.955 ns. The cell then pulled the unwritten bitline down through its access device
  until the written bitline arrived.
* With the wordline held back, the unwritten bitline still fell 164 mV at ff_100C_1v98 before
  the wordline rose, at the moment the written bitline fell. The extraction showed 9.46 fF
  between BL0 and BLB0 out of about 45 fF on each: their metal3 verticals ran side by side down
  the whole periphery, and each one's tracks crossed the other's vertical.

Fixes: in a write the wordline now waits for WSA, a ``nand4_1`` of WSEL_N0 to WSEL_N3, and a
``dlygate4sd3_1`` after it, so it follows the write select at every corner instead of a fixed
delay from BUSY; the write select inverters are ``inv_4``; and in the slice BL0's vertical leaves
on the left with the other columns' bitlines while BLB0's stays on the right, and a pair's two
tracks in a channel have a free track between them. The coupling fell to 1.90 fF and the slice
grew from 5,231.7 to 5,872.6 um2. The largest droop of the 14-cycle runs, column 0 only:

.. list-table::
   :header-rows: 1

   * - change (scratch runs)
     - coupling BL0 to BLB0
     - droop, mV
   * - none (CI run of commit 92bc391, whole rw)
     - 9.46 fF
     - 456 at ff
   * - last two write delay gates ``dlygate4sd3_1``
     - 9.46 fF
     - 164 at ff
   * - wordline from WSA and a ``dlygate4sd1_1``, ``inv_4`` selects
     - 9.46 fF
     - 171 at ff, 212 at ss
   * - as above, VDDP's vertical between BL0 and BLB0, a free track between pair tracks
     - 4.76 fF
     - 115 at ff, 108 at ss
   * - as above, wordline from WSA and a ``dlygate4sd3_1``
     - 4.76 fF
     - 92 at ff, 110 at ss, 105 at tt, 96 at sf and fs
   * - as above, BL0's vertical on the left (design, commit fc73bb4)
     - 1.90 fF
     - 75 at tt, 84 at ff, 58 at sf, 77 at fs

In the last row the largest droop is no longer in the write itself but when precharge returns
and the equalizer joins the high bitline to the written one at 0 V. The figures of the whole rw
at every corner are in the README's results table.

Time points of rw and wake
--------------------------

rw and wake were over their budgets of 15,000 and 6,000 time points a run. Settings were
compared on a 30-cycle rw at tt_025C_1v80 (scratch runs on commit 1e9b930):

.. list-table::
   :header-rows: 1

   * - setting
     - accepted points
     - effect on the figures
   * - largest step 200 ps
     - 4,930
     - reference
   * - largest step 1 ns
     - 4,764
     - edges move by 9 ps or less, taken
   * - largest step 1 ns, reltol 2e-3
     - 3,534
     - wordline and precharge edges move by 30 to 60 ps and SAE by 43 ps, not taken
   * - gear integration
     - 7,217
     - more points

The points are spent in the first 2.75 ns of each cycle, where the access happens, and not in
the idle part. wake now holds CLK low until four edges before the long power-down ends, since
the clock reaches only the always-on gates in power-down and the leak testbench covers that state
with CLK running. wake at tt_025C_1v80 then took 4,999 points (9,104 with the 200 ps step), with
the same figures. rw still takes about 20,600 points a run (20,544 at ss_000C_1v62 and 20,566 at
ff_100C_1v98, commit 447df9c), over its budget.

The charge tolerance was then tried on the 14-cycle rw at tt_025C_1v80 (scratch copies of commit
fc73bb4), against a reference at a charge tolerance of 2e-15 C. Q, SAE and the wordlines'
rising edges, which set the access time and the sense margin, hardly move; the edges that end the
cycle move more, but the wordline's fall and precharge's return move together:

.. list-table::
   :header-rows: 1

   * - chgtol
     - accepted points
     - access time
     - sense margin
     - wordline to precharge
     - droop
     - largest edge shift
   * - 2e-15 C (reference)
     - 4,301
     - 1.7038 ns
     - 162.9 mV
     - 0.1918 ns
     - 75.6 mV
     - 
   * - 1e-14 C (default)
     - 2,083
     - 1.7054 ns
     - 163.5 mV
     - 0.1952 ns
     - 75.3 mV
     - 25 ps (precharge on)
   * - 2e-14 C (taken for rw)
     - 1,486
     - 1.7096 ns
     - 165.1 mV
     - 0.1967 ns
     - 74.6 mV
     - 83 ps (precharge on)
   * - 3e-14 C (commit 765d306)
     - 1,196 (2,000 at the default)
     - 
     - 
     - 
     - 
     - 118 ps
   * - 1e-13 C (commit 765d306)
     - 763 (2,000 at the default)
     - 
     - 
     - 
     - 
     - 179 ps

rw now sets ``chgtol=2e-14``. A ``trtol`` of 14 in the same deck gave the same 2,000 points as
the default, so the step is set by the charge tolerance of the small internal nodes. A run with
``vntol=1e-4`` (2,016 points, edges within 7 ps of the default) printed its statistics: ngspice
spent 82 % of its analysis time loading the devices, at about 4.4 Newton iterations a time
point, and rejected a quarter of its time points.

wake takes the same tolerance. At tt_025C_1v80 (scratch copies of commit 403eec0) it ran 3,872
points against 4,865 at the default, the wake time moved from 11.4981 to 11.4986 ns, the clamp
release by 8 ps and VDDP's 95 % point by 4 ps, with no errors in either run.

Model stages cut at the wrong nodes
-----------------------------------

The model bench first took its stage delays from a read-path deck that carried only the device
gates of the other three bits on the shared control lines. The stages then added up to 6.2 %
less than the whole-macro read at tt_025C_1v80 and 6.5 % less at ss_000C_1v62, with WL to SAE
63 ps and 138 ps too fast. The extracted slice puts 35 fF on SAE, 62 fF on PRE_N, 37 to 42 fF
on each RSEL_N, 32 to 36 fF on each WSEL, 45 fF on WDEN and 45 fF on HOLD_N over three slices.
The bench now reads those capacitances from the extracted slice in its own run and adds them,
and it feeds the periphery through ``hs_header`` as the macro does (fed from VDD directly, the
stages ran about 40 ps fast). The model's access time then came within 1.68 % of the
transistors at tt_025C_1v80 and 0.32 % at ss_000C_1v62 (``make model``, commit 650fdb8). The
macro's VDDP still droops about 100 mV during a read at tt against 46 mV in the path deck,
which is now worth under 30 ps.

The read testbench had the same light control lines (no slice wiring on SAE, PRE_N, RSEL_N,
WSEL and WDEN, and 7.2 fF where hs_bit now puts 13.5 fF of wordline wire in three bits), so its
weak-cell margin was taken with faster control edges than the macro's. It now carries the same
wiring, and the weak cell's margin fell from 164.3, 159.2, 174.7, 129.6 and 141.6 mV to 145.8,
126.5, 154.0, 107.2 and 83.2 mV at tt, ss, ff, sf and fs (scratch runs of the circuits of commit
1c58c57). The row still holds at fs_000C_1v62, by 3.2 mV. Most of the loss there is the slower
PRE_N and RSEL_N edges with slow PMOS: precharge lets go later and the pass pair opens later, so
the weak cell has less time before SAE.

Two figures of the model bench are not explained yet. Its power-down run gave 0.353 uA at
ss_000C_1v62 against 0.016 uA at tt_025C_1v80, where a cold slow corner should leak less, and
its VDDP ramp (PD at 50 % to VDDP at 95 %) took 1.20 ns at tt and 2.02 ns at ss with the
sequencer in kit-cell transistors, against 1.05 ns and 1.43 ns in the wake testbench with the
sequencer in d_cosim (``make model``, commit 650fdb8). Power-down current is judged at
ff_100C_1v98, where it is 4.13 uA. If the macro's ramp at ss were as slow as in this run, the
clamps would release about 0.6 ns later than the 2.52 ns of the wake run, which is still about
1.4 ns before the first edge that counts at 200 MHz; the least WK of the datasheet assumes the
wake runs' figures.

Model run missed changes of Q in Verilator
------------------------------------------

The model's short run stored the time of each change of Q in ``always @(Q)``. Verilator made
that block combinational and missed changes, so the access time it printed was wrong while
Icarus was right. The run now waits on Q in an ``initial forever @(Q)`` loop, and both
simulators print the same figures.

Sequencer leakage from the kit's Liberty
----------------------------------------

Until the sequencer was routed, the leak testbench added 0.11 uA for it from the kit's
ff_100C_1v95 Liberty, because d_cosim draws no supply current. A ``dfrtp_1`` held in reset with
CLK high draws 1.25 nW in the kit's transistor netlist at ff, 100 C and 1.95 V, while its
Liberty gives 26 to 38 nW for its states, so the estimate was about 25 times too high. The
routed sequencer alone (26 kit cells, scratch deck) draws 0.0104 uA at ff_100C_1v98. The leak
testbench now simulates the routed netlist, and the macro drew 4.12 uA there (``signoff sim``,
commit 76deb3b).

Delay gates on PD in the routed sequencer
-----------------------------------------

The flow's hold repair put a ``dlygate4sd3_1`` on PD and another after the clear gate, to meet
the removal check against a clock tree about 0.19 ns late. At the slow library PD then reaches
the flops' clears about 3 ns after it rises, so READY falls that much later than in d_cosim.
Nothing in the macro samples READY while PD is high and SCLK is held high, so the design was
left as routed. The recovery check from PD is the worst setup path (1.78 ns of slack).

Bench inputs caught by either edge at the slow corner
-----------------------------------------------------

Every whole-macro testbench launches its inputs from kit flops on the macro's CLK, and each
source changed 0.25 to 0.35 ns after the bench clock's edge, for the flop to pass it on at the
next edge. At ss_000C_1v62 the flops' clock itself crosses VDD/2 about 0.31 ns after that edge
(bench driver and CLK load), so the source changed inside the flop's window and the flop could
take the new level one edge early. CI never showed it, but the second try of the DR-10 fix
(below) added one latch input to CLK, and wake at ss_000C_1v62 then launched every address one
cycle early after wake-up: 20 reads came back with the next access's column and a write landed
in the wrong column (24 errors, scratch runs with the waveforms of ``xdut.rsel_n*`` and the
pins saved). The sources now change 1.0 ns after the edge in rw, wake, pending and march, so the
flops see 0.65 ns of hold and at least 2.9 ns of set-up at a 4 ns period.

CI over its time
----------------

The CI run of commit 5e123ab took 103.0 minutes on 8 cores, against 78.6 minutes for commit
0c57c0c. The model bench, the flow, the logic testbench and the planted faults add about 13
minutes of it (5.4 minutes of model bench at the start, three decks side by side, and 6.4 minutes
of faults at the end). Most of the rest is rw: every run took 20 to 30 % longer than in the CI run
of commit 0c57c0c, with fewer time points (12,228 to 13,251 at 5 ns against 14,000 to 15,100),
and longer than scratch runs of the same circuits and stimulus beside six other runs earlier the
same day (29 to 35 minutes). After the CI run, rw at tt_025C_1v80 was run again with only two
other runs beside it: the circuits of commit 5e123ab took 37.1 minutes (13,251 points, the CI
run's figures exactly), the same with the inputs changing 0.25 ns after the edge as before took
35.6 minutes (13,432 points), and the run at a charge tolerance of 2e-14 C was stopped unfinished
after 37.6 minutes. Neither the input timing nor the charge tolerance accounts for the slowdown,
which points to the machine being slower than earlier that day; the cause was not found. Signoff starts the runs in the order of the rows, so the stretch
row's five rw runs at 4 ns start only after the ten wake runs of ``wake_time`` and
``retention_100c`` have had the two free slots, about 47 minutes in, and they set the end of the
run. This is listed in ``signoff/pending``.

Cost of the testbenches
-----------------------

The CI run of commit 5e123ab cost 647 CPU-minutes, of which rw alone was about 400. On rw at
ss_000C_1v62 (scratch copies of commit 66ca8e0, ngspice's ``rusage all``) the operating point took
390 s and the transient 2,885 s for 12,672 accepted and 3,490 rejected points, at 5.7 Newton
iterations a point.

Most of the operating point was not device loading but the presets. For every ``.ic`` node, in
every Newton iteration of the operating point, ngspice clears that node's matrix row by walking
the list of all the circuit's nodes (about 18,000 in the whole macro, with the devices' inner
nodes), which ``perf`` showed as 90 % of the time. With the 256 cell presets that is about 0.3 s
an iteration, and the operating point needed 200 to 270 iterations. ``.nodeset`` costs the same
until the first convergence, and gmin stepping ignores nodesets: in a trial where the direct
Newton iterations gave up, 134 of 261 preset nodes came out on the wrong side and some cells sat
at 0.69 V on both nodes. The whole-macro testbenches now start every bistable node from
``bench_preset`` (``benches/bench_io.spice``), a 1 kohm pull to its level that is let go 10 ps
into the transient, which costs nothing in the matrix (first a behavioural source that faded the
pull out, now a switch; see "Breakpoints and device bypass" below). The direct Newton iterations never converge
within their limit of 100 on the whole macro, because the control's gate chains settle one stage
at a time, so ``noopiter`` starts in gmin stepping, which converges in 70 to 270 iterations and 1
to 5 s. The measurement scripts of rw, wake and leak fail when the log shows a fallback to a
transient operating point (``meas/ngspice_log.py``).

KLU halves the time of each Newton iteration of the whole macro, and its figures agree with the
default solver's within the scatter below, so every whole-macro deck uses it. The read and offset
testbenches gained from it as well, the hold testbench did not (a fifth slower a point), so it
keeps the default solver. Each Q and READY load is now 10 fF, the D inverter of a kit
``dfxtp_1`` and the flop's clock buffer, in place of the whole flop.

The inputs stay on their kit launch flops. A trial drove them from kit buffers with sources timed
so that the pins changed at most 0.13 ns after CLK, the least flop CLK to Q of the five corners
(0.130 ns at ff_100C_1v98). At ss_000C_1v62 the rising inputs then changed 0.075 ns after CLK,
against 0.28 ns from a flop, and wake counted 22 errors: A2 of the next read reached the
predecode latch before LCK closed it, and WL0 handed over to WL1 inside the read of row 0. That
bench was harsher than any flop at that corner, and the flop is the only element here that
follows the corner by itself. The same trial shows that the hold testbench, whose CLK carries
less load than the macro's, reads the hold at ss_000C_1v62 short (0.030 ns against more than
0.066 ns here). Inputs from kit flops (0.28 ns) still pass there in rw and wake, but with less
margin than ``hold_margin`` reports.

The time per point was tried three more ways on rw, none of which stayed within the tolerance of
10 ps on times:

.. list-table::
   :header-rows: 1

   * - trial
     - effect on cost
     - effect on the figures
   * - ``xtrtol=7``: the sequencer's XSPICE devices force ngspice's truncation tolerance down
       to 1, and this puts it back to its default of 7
     - half the points
     - wordline low to precharge -0.026 ns at tt (the row fails), access time at ss 160 ps
       later, sense margin 36 mV higher
   * - ``xtrtol=2`` and ``3`` (12-cycle rw at tt)
     - 16 and 30 % fewer iterations
     - every edge 20 to 115 ps later
   * - ``vntol=1e-5 abstol=1e-11``, ``vntol=1e-4 abstol=1e-10``, ``itl4=20`` and device bypass
       (12-cycle rw at tt)
     - 0 to 4 % fewer iterations, bypass 20 to 25 % less time an iteration
     - PRE_N's first rise 12 to 14 ps earlier. Bypass also stands against the output latch
       flip that it once lost (kit notes), so none was taken.

The later edges with a looser truncation tolerance mean that the reference itself carries tens
of ps of step error. The access time of single reads moves by -13 to +22 ps between two runs of
the same circuit whose step pattern differs (rw at tt_025C_1v80 before and after, 238 reads,
mean +3.1 ps), so the worst read can change and with it ``t_access_ns``, which moved by 14.7 ps
at tt. The wake time at ss_000C_1v62 moved by 41 ps for the same reason: it counts from PD's
fall, which both runs resolve with two or three points about 150 ps apart, and PD fell 40 ps
sooner in the second, while CLK and the clamp release moved by 7 ps or less. The largest step of
wake is now 5 ns, so that its microsecond of power-down takes about 200 points instead of 960;
against 1 ns that moved the wake time by 0.1 ps or less, the clamp release by 2 ps and the slow
VDDP ramp's 95 % crossing by 12 ps at ss_000C_1v62. The power-down current at tt_025C_1v80
moved by 2.5 % (0.4 nA of 16 nA), which is an average over four cycles of CLK's charge pulses in
the always-on gates, and by 0.2 % at ff_100C_1v98, the corner of its row; the model bench's
power-down current at tt moved by 4 % for the same reason. The model's access
time at ss_000C_1v62 moved by 11 ps, most of it from the output stage's block run (SO to Q,
16 to 22 ps), which runs at a largest step of 250 ps, as the read testbench does; at tt, the
corner of both model rows, it moved by 4 ps.

Before and after, one run of each bench at each corner with ``signoff sim`` (before: files of
commit 66ca8e0 with ``rusage all`` added; after: commits f74bbc7 to 3081b43), beside four to ten
other runs, so the times are inflated by 30 to 50 % against an idle machine. Times are ngspice's
analysis time in seconds (operating point, transient); memory is the largest resident size.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - before: op, tran, points accepted/rejected
     - after: op, tran, points accepted/rejected
     - memory
     - figures before
     - figures after
   * - rw, tt_025C_1v80 (5 ns)
     - 382.7, 2,302.9 s, 13,251/3,362
     - 4.3, 1,281.8 s, 13,264/3,473
     - 2.56 GB, 2.52 GB after
     - 0 errors, 1.7291 ns, 1.1090 mW, 166.52 mV, 0.1946 ns, 76.58 mV
     - 0, 1.7438 ns, 1.1083 mW, 167.55 mV, 0.1923 ns, 77.51 mV
   * - rw, ss_000C_1v62 (5 ns)
     - 389.7, 2,885.0 s, 12,672/3,490
     - 4.1, 1,306.0 s, 12,675/3,442
     - 2.56 GB, 2.52 GB after
     - 0 errors, 2.7754 ns, 0.8732 mW, 153.14 mV, 0.3765 ns, 73.36 mV
     - 0, 2.7772 ns, 0.8739 mW, 154.63 mV, 0.3774 ns, 73.27 mV
   * - wake, tt_025C_1v80 (WK = 0)
     - 68.5, 428.9 s, 3,856/687
     - 1.5, 255.7 s, 3,067/694
     - 2.54 GB, 2.51 GB after
     - 11.4849 ns, 0 errors, clamp release 1.8658 ns, VDDP at 95 % 1.0632 ns
     - 11.4892 ns, 0, 1.8638 ns, 1.0675 ns
   * - wake, ss_000C_1v62 (WK = 0)
     - 48.7, 393.8 s, 3,624/578
     - 1.3, 237.2 s, 2,839/556
     - 2.54 GB, 2.51 GB after
     - 12.3029 ns, 0 errors, 2.4733 ns, 1.4159 ns
     - 12.3443 ns, 0, 2.4664 ns, 1.4018 ns
   * - leak, tt_025C_1v80
     - 72.9, 36.8 s, 328/0
     - 1.4, 17.9 s, 334/7
     - 2.47 GB, 2.43 GB after
     - 0.0160 uA
     - 0.0156 uA
   * - leak, ss_000C_1v62
     - 62.8, 30.4 s, 327/0
     - 1.3, 16.2 s, 327/1
     - 2.47 GB, 2.43 GB after
     - 0.3533 uA
     - 0.3534 uA
   * - leak, ff_100C_1v98 (its row's corner)
     - 40.3, 27.3 s, 336/9
     - 1.4, 18.4 s, 334/14
     - 2.47 GB, 2.43 GB after
     - 4.1254 uA
     - 4.1170 uA
   * - model, tt_025C_1v80 (three decks side by side, CPU from ``/usr/bin/time``)
     - 448 s of CPU
     - 123 s of CPU
     - 2.5 GB a deck
     - model 1.766 ns, macro 1.7245 ns, 2.41 %, 1.0699 mW
     - 1.762 ns, 1.7255 ns, 2.12 %, 1.0717 mW
   * - model, ss_000C_1v62
     - 413 s of CPU
     - 121 s of CPU
     - 2.5 GB a deck
     - model 2.758 ns, macro 2.7448 ns, 0.48 %, 0.8445 mW
     - 2.747 ns, 2.7475 ns, 0.02 %, 0.8441 mW
   * - read, tt_025C_1v80
     - 0.8, 42.1 s, 795/119
     - 1.0, 15.1 s, 798/98
     - 0.94 GB
     - margin 145.79 mV, disturb 97.66 %, 0 errors, 1.6742 ns
     - 150.57 mV, 97.67 %, 0, 1.6709 ns
   * - read, ss_000C_1v62
     - 1.0, 37.8 s, 742/106
     - 1.0, 13.4 s, 743/103
     - 0.94 GB
     - 126.47 mV, 98.15 %, 0, 2.6617 ns
     - 126.40 mV, 98.10 %, 0, 2.6625 ns
   * - offset, tt_025C_1v80
     - 1.0, 24.8 s, 9,180/0
     - 1.1, 4.1 s, 1,464/36
     - 0.32 GB
     - 0.961 mV
     - 1.021 mV
   * - offset, ss_000C_1v62
     - 0.8, 21.1 s, 9,180/0
     - 1.2, 4.0 s, 1,440/0
     - 0.32 GB
     - 0.485 mV
     - 0.468 mV
   * - offset on the extracted slice alone, tt_025C_1v80
     - 0.8, 21.5 s, 9,180/0
     - 1.3, 5.5 s, 1,440/0
     - 0.32 GB
     - 0.959 mV
     - 0.955 mV
   * - hold, tt_025C_1v80
     - 9.1, 306.4 s, 22,458/0
     - 11.9, 172.7 s, 14,204/0
     - 0.73 GB
     - hold 0.00330 ns, flop 0.17095 ns, margin 0.16765 ns, set-up 0.29589 ns
     - 0.00906, 0.17193, 0.16288, 0.29589 ns
   * - hold, ss_000C_1v62
     - 30.0, 348.1 s, 22,482/0
     - 13.0, 190.6 s, 14,188/0
     - 0.73 GB
     - 0.02359, 0.28825, 0.26467, 0.50968 ns
     - 0.02958, 0.28786, 0.25828, 0.51252 ns

The offset testbench now moves its bitline sources with ``alter`` instead of reparsing the deck
for each of its bisection steps, takes 12 steps instead of 16 (0.055 mV of final interval on
``offset_mv``), and runs the search at a largest step of 50 ps and only the last, measuring run at
5 ps. Three seeds at tt moved by 0.01 to 0.05 mV. The hold testbench moves its input edges with
``alter``, shares the runs of its two hold searches, and takes its set-up figures from the last
passing search run, 30 transients instead of 41; its largest step stays at 20 ps, since 40 and 50
ps moved its figures by up to 24 ps. The read testbench presets every cell and the output latch,
which sat at 0.64 to 0.72 V before. With the presets alone its figures at tt and ss stayed
within 0.1 mV and 0.1 ps; the lean output load then moved the margin at tt by 4.8 mV, which is
the step scatter of the next paragraph, since the margin is read where the data lines slew at 2
to 3 V/ns. For the same reason the output latch's preset alone moved the first read of seed 1
from 117.3 to 142.6 mV, and the least margin of the 20 seeds at tt went from 115.7 mV (CI run of
commit 5e123ab) to 125.1 mV (CI run of commit 4022d5f).

Two findings came with this work. The read testbench's figures are not converged at its largest
step of 250 ps: SAE's rise gets two or three points, so the margin is read late. At
tt_025C_1v80 a largest step of 50, 25 and 10 ps gave 116.8, 110.3 and 109.8 mV against 145.8 mV,
and at fs_000C_1v62 a 25 ps step gave 76.2 mV, under the 80 mV of ``weak_cell_margin`` (scratch
runs of commit 6dd23db). And the hold testbench's CLK load is lighter than the macro's, as above.
Both are listed in ``signoff/pending``.

The CI run of commit 4022d5f then took 41.6 minutes and 276 CPU-minutes on 8 cores, against 103.0
minutes and 647 CPU-minutes for commit 5e123ab. The ten rw runs took 189 of those minutes, 18.0
to 20.1 minutes each, so rw's budget of 12 and the whole of 240 CPU-minutes are still missed, and
so are wake's (3.8 to 4.6 minutes a run) and hold's (173 to 203 s); all are listed in
``signoff/pending``. The README gives the cost of every testbench in that run.

Breakpoints and device bypass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After that CI run, the time points of rw at tt_025C_1v80 in that run were counted by their
place in the 5 ns cycle. The 100 ps bins from 1.0 to 1.2 ns held about 1,600 points against
about 330 in their neighbours, some 950 of the run's 13,264: the input sources changed there, 1
ns after the edge, and each ramp's breakpoints cut the step. The sources of rw and wake now
change as CLK falls, on the clock's own breakpoints, when the launch flop's master opens and
3.5 ns (rw) or 2.5 ns (wake) before the edge that launches them; the flop and the pins' timing
are unchanged. That took 5 % of rw's iterations off. The model and pending testbenches keep the
old source times (``FIXED_INPUT_RAMP`` in ``meas/rw_pattern.py``).

Device bypass, left out before, was then measured bench by bench. Its one failure here, the
output latch that never flipped, was on a one-bit deck with the first sense chain and a
truncation-error factor of 20 (section "Output latch window too short"); the latch now has a
strong path for both values (RV-2). rw with bypass and the new source times was run at tt, ss
and ff on commit 876246d (scratch configuration) with no errors. Against the same run without
bypass at tt, its figures moved by 0.6 ps and 0.12 mV or less (table below). Against the CI run
of commit 4022d5f, with the old source times and no bypass, the access time moved by -10.5,
+3.5 and +3.8 ps at tt, ss and ff, the sense margin by +0.4, +0.6 and +6.2 mV (243 mV at ff,
against 80), the gap from wordline to precharge by 2.2 ps or less and the droop by 0.6 mV or
less: the step scatter described above. In seven 30-cycle rw runs at tt_025C_1v80 side by side, three
of commit 876246d and four with both changes, a run took 279 to 286 s against 222 to 230 s,
20 % less: 5 % fewer iterations and 16 % less time an iteration. The same 30-cycle run took
197 s alone and 215 to 231 s as one of seven copies side by side, so seven whole-macro runs at
once cost about 13 % more CPU time than one.

.. list-table::
   :header-rows: 1

   * - testbench, corner
     - without bypass
     - with bypass
   * - rw, tt_025C_1v80, new source times (full runs of commit 876246d side by side, scratch)
     - 1,245 s, 84,239 iterations, 1.7339 ns, 167.97 mV, 0.1912 ns, 77.91 mV
     - 1,063 s, 84,657 iterations, 1.7333 ns, 167.96 mV, 0.1911 ns, 78.03 mV
   * - hold, tt_025C_1v80 and ss_000C_1v62 (four runs side by side)
     - 168 and 188 s; hold 0.009055 and 0.029581 ns, set-up 0.29589 and 0.51252 ns
     - 150 and 160 s; 0.009052 and 0.029577 ns, 0.29588 and 0.51250 ns
   * - read, tt and ss (four runs side by side)
     - 21.2 and 20.7 s; margin 150.57 and 126.40 mV, access 1.6709 and 2.6625 ns
     - 14.1 and 13.2 s; 150.41 and 126.72 mV, 1.6721 and 2.6640 ns
   * - offset, tt and ss, no mismatch
     - 4.1 and 4.0 s; 1.021 and 0.468 mV
     - 3.5 and 3.2 s; 1.019 and 0.422 mV

rw, wake, hold, read and offset now run with device bypass; leak and the model's decks, a
minute of CPU together, are left as they were.

A leaner launch was tried and not taken. Each input got the output inverter of a kit
``dfxtp_1`` whose gate followed the node that drives it in one of two kit flops that toggle in
turn on the bench clock, 6 transistors a pin in place of 24 (commit 948885b). Once each pin kept a flop's clock
buffer on CLK (without it CLK rose 49 ps sooner at tt and 71 ps sooner at ss, and the pins
with it), the pins changed within 3 ps of the kit flops at tt and within the step scatter at ss
(14-cycle runs). But the reference flops toggle in every cycle, and rw took 5 to 7 % and wake
11 to 12 % more iterations, with no gain in the time of an iteration; without bypass the
operating point of that deck failed at tt. The inputs stay on their own kit flops.

The CI run of commit 97d12ce (the new source times and device bypass, on a clean clone with an
empty HOME, 8 cores)
took 37.8 minutes and 251 CPU-minutes, still over the 240: rw 976 to 1,072 s a run (168.8
CPU-minutes for the ten), wake 192 to 255 s (40.1 for the eleven), hold 179 to 208 s, all with
the figures of every row met and both configurations signed off. rw's runs took 11.7 to 12.9 ms
an iteration there, against 10.5 ms for one run alone, so two more changes went after the cost
of an iteration, each measured on seven 30-cycle rw runs at tt_025C_1v80 side by side:

* ``bench_preset`` let go of its node through a behavioural source, ``i = (v(level) - v(node))
  / 1k * max(0, 1 - time / 10p)``, which ngspice evaluated in every iteration of the run for each
  of the 285 presets. A switch opened by a source at 10 ps does the same and costs next to
  nothing afterwards: 222 to 230 s against 237 to 243 s, 5 % less, with the same iterations
  within 0.2 %, every edge of Q, SAE and PRE_N within 1 ps apart from one cycle whose step
  pattern moved them by up to 19 ps (the step scatter below), and the same final contents of
  all 256 cells.
* The whole-macro runs are bound by memory traffic: each of the about 3,300 transistors carries a
  model of its own, and a run holds 2.4 GB. The kernel here gives transparent huge pages only to
  memory that asks for them, and glibc's allocator asks when ``GLIBC_TUNABLES`` holds
  ``glibc.malloc.hugetlb=1``, which the Makefile now exports. Four runs with it took 220 to 224
  s against 237 to 240 s for three without, 7 % less, with raw files equal apart from their date
  line and the same program size.

The CI run of commit 506a6f1 (clean clone, empty HOME, 8 cores, ``/usr/bin/time -v``) then took
35.0 minutes and 231 CPU-minutes, within the 45 minutes and 240 CPU-minutes, with both
configurations signed off. In CI the two changes gave less than side by side: rw took 11.0 to
11.5 ms an iteration at 5 ns (11.7 to 12.2 ms in the run of commit 97d12ce), 14.0 to 16.4
minutes a run, still over its 12; wake 2.7 to 3.7 minutes, within its 4; hold 163 to 205 s,
still over its 120. rw and hold stay listed in ``signoff/pending``. The README gives the cost of
every testbench in that run. A second CI run, of commit c1a6bad (the same testbenches, later
documents), gave the same figures in 32.6 minutes and 215 CPU-minutes.

The figures of that run against commit 66ca8e0, the reference of the first table above, at tt
and ss (error counts were 0 in every run of both):

.. list-table::
   :header-rows: 1

   * - testbench, corner
     - commit 66ca8e0
     - CI run of commit 506a6f1
     - within the tolerance
   * - rw, tt_025C_1v80
     - 1.7291 ns, 1.1090 mW, 166.52 mV, 0.1946 ns, 76.58 mV
     - 1.7387 ns, 1.1126 mW, 167.95 mV, 0.1908 ns, 78.01 mV
     - yes (+9.6 ps, +0.32 %, +1.43 mV, -3.8 ps, +1.43 mV)
   * - rw, ss_000C_1v62
     - 2.7754 ns, 0.8732 mW, 153.14 mV, 0.3765 ns, 73.36 mV
     - 2.7770 ns, 0.8758 mW, 157.12 mV, 0.3761 ns, 72.70 mV
     - all but the sense margin, +3.98 mV
   * - wake, tt_025C_1v80
     - 11.4849 ns, clamp release 1.8658 ns, VDDP at 95 % 1.0632 ns
     - 11.5017 ns, 1.8792 ns, 1.0669 ns
     - the VDDP ramp; the wake time +16.8 ps and the clamp release +13.4 ps are not
   * - wake, ss_000C_1v62
     - 12.3029 ns, 2.4733 ns, 1.4159 ns
     - 12.3406 ns, 2.4701 ns, 1.4194 ns
     - all but the wake time, +37.7 ps (+41 ps in the CI run of commit 4022d5f)
   * - leak, ff_100C_1v98
     - 4.1254 uA
     - 4.1170 uA
     - yes (-0.20 %)
   * - read, tt_025C_1v80
     - 145.79 mV, 97.66 %, 1.6742 ns
     - 150.41 mV, 97.67 %, 1.6721 ns
     - all but the margin, +4.6 mV (+4.8 mV in the CI run of commit 4022d5f)
   * - read, ss_000C_1v62
     - 126.47 mV, 98.15 %, 2.6617 ns
     - 126.72 mV, 98.10 %, 2.6640 ns
     - yes
   * - offset, tt and ss
     - 0.961 and 0.485 mV
     - 1.019 and 0.422 mV
     - yes
   * - hold, tt_025C_1v80
     - hold 0.00330 ns, flop 0.17095 ns, margin 0.16765 ns, set-up 0.29589 ns
     - 0.00905, 0.17194, 0.16288, 0.29588 ns
     - yes
   * - hold, ss_000C_1v62
     - 0.02359, 0.28825, 0.26467, 0.50968 ns
     - 0.02958, 0.28784, 0.25826, 0.51250 ns
     - yes
   * - model, tt_025C_1v80
     - macro 1.7245 ns, model 1.766 ns, 2.41 %
     - model 1.762 ns, 2.12 %
     - yes

The five figures outside the tolerance are read where a step of a few ps moves them: the sense
margins where the data lines slew at 2 to 3 V/ns, and the wake time and the clamp release from
PD's fall, which the runs resolve with points up to 150 ps apart. A 30-cycle rw at tt with the
preset switch in place of the behavioural source kept every edge of Q, SAE and PRE_N within 1 ps
of the run without it, except in one cycle whose step pattern moved them by up to 19 ps, so
single figures move by that much between runs of one circuit whatever the options.

The rw runs at 4 ns, which the stretch row ``write_read_250mhz_stretch`` judges by their errors
alone (none), print the other figures too. In the CI run of commit 506a6f1 the unwritten bitline
drooped 125.5 mV at ss_000C_1v62 and 4 ns, against 72.7 mV at 5 ns and 70 to 83 mV at 4 ns at
the other corners; ``unwritten_bitline_droop`` (100 mV) is judged at 5 ns only. The cause is
not traced yet.

Second read path
----------------

The signed-off macro read slower than the voltage-sensing peer at every corner (RV-14). The
read path was rebuilt in three steps, each run through the read testbench with a largest step of
25 ps. rw ran after the second and after the third.

The first step started a read from the start pulse instead of from BUSY. A read latched while
CLK is low (``RD_L``, EN and not WE and the clamps off) lets the pulse drive the wordline enable
(``a31oi_4``), precharge and the data lines' idle level (``a311oi_2`` into the ``inv_8``) and
the read select (``a31oi_1``, an inverter and a ``nand3_2`` a column), each one gate from CLK and each held by
the cycle latch afterwards. ``hs_sa`` got its latch on its own nodes SL and SLB behind a PMOS
isolation pair that opens two inverter delays after SAE, and bit 0's amplifier outputs end the
read's wordline and read select. CLK to WL fell from 0.65 to 0.42 ns at tt_025C_1v80 (read
testbench, extracted slice), and the data lines no longer fall to 0 V: their least level in
reads is 0.85 to 1.0 V.

Three things held the first version back, and each was met as a failure:

* SAE to the amplifier's output took 0.45 ns at tt_025C_1v80 on the extracted slice against
  0.15 ns on the schematic. The router had run SL and SLB over four channels to verticals at the
  far right of the rows, 27 fF of wiring on each latch node. Their verticals now sit over the
  amplifier's rows beside the data lines', and the output inverters and the isolation gate's
  inverters are placed next to the latch, which brought the nodes to about 16 fF.
* From the chain's output to SAE took 0.45 ns through the ``and3`` and the ``buf_4`` (0.24 and
  0.23 ns at tt_025C_1v80): the ``and3``'s inner NAND is small and its output did not move
  until 0.12 ns after the chain's. SAE and OLE now come from one ``nand3_2``, SAE through an
  ``inv_8`` and OLE through an ``inv_2``, so OLE still falls first.
* The latch pair of W/L 2.0/0.3 resolved slowly once isolated, because its high node recovered
  only through the weak loads. A pair of W/L 4.0/0.15 has the same gate area, so the same
  mismatch from the kit's area law, and took SAE to Q at tt_025C_1v80 from 0.43 to 0.33 ns.

The second step (commit 9ae8cf3) took the output latch's set and reset NANDs and their
pull-ups to twice their width, so Q falls through three stages after the amplifier's output and
rises through two, gave the read select an ``a31oi_2``, an ``inv_4`` and ``nand3_4`` gates so
that the wordline is the last of the three edges, and replaced the chain's inverters by stages
whose NMOS alone is slow (W/L 0.42/1.3). Ending the wordline through an ``a311oi_4`` in place of
the ``a31oi_4`` and ``a21o`` was tried and dropped: its three series PMOS took WLEN_N 0.37 ns to
rise.

The third step (commit b67ef5f) made the chain follow the cell. A chain of long-channel stages
puts about the same delay after the wordline at every corner in units of gate delay, but the
cell's current changes much more: the window that gave 94 mV at fs_000C_1v62 gave 113 mV at
ff_100C_1v98 and 116 mV at tt_025C_1v80. A long channel is set by mobility, which is low at
100 C, so it slows the chain exactly where the cell is fast. Two stages now discharge gate
capacitors (W/L 3.2/2.0, about 55 fF) through W/L 1.0/0.15 NMOS, which follow the NMOS corner,
the supply and the temperature as the access device does. With the margin at fs_000C_1v62 held
at 94 mV, the read testbench's access time at ff_100C_1v98 fell from 0.923 to 0.902 ns (scratch
runs with a largest step of 25 ps).

Three attempts were recorded for ff_100C_1v98, where the peer reads in 0.89 ns: rw took
1.005 ns after the first two steps with a long-channel chain (scratch run of commit 8085d8d),
0.979 ns with precharge following the wordline enable and SAE's vertical beside the amplifier
(scratch run of the same commit with those changes), and 0.963 ns after the cell-following chain
(CI run of commit 0b19378). SAE to Q (0.25 ns
in the read testbench) and the header's droop on VDDP (0.15 V in rw at that corner, where the
read testbench has no header) set the rest. The weak cell still has 118 mV at ff_100C_1v98
against 104 mV at fs_000C_1v62, so a sense timer that follows the cell more closely (the
replica bitline planned after this revision) is the next step there.

Precharge before the wordline was low at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rw at ff_100C_1v98 (scratch run of commit 8085d8d) gave a wordline-to-precharge gap of
-0.034 ns, under the 0 ns of ``precharge_after_wordline``. Precharge still came back two delay
gates after BUSY fell, but a read's wordline is now held by RH and ends through the ``a21o`` and
the ``a31oi_4`` after BUSY_I falls, later than before. The two delay gates now follow the
wordline enable (WLEN_N through an inverter), so precharge waits for the wordline whatever
ended it: 0.21 to 0.70 ns in the CI run of commit 0b19378.

Systematic offset from the latch's wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the latch sits on its own nodes, their wiring sets its systematic offset. With the first
placement of the isolation pair and its inverters the offset testbench gave 9.8 to 16.1 mV on
the extracted slice against -2.2 mV on the schematic (tt_025C_1v80), outside the 5 mV of
``sa_offset_systematic``. Before SAE the tail pulls SL and SLB down together while they are
still joined to the data lines, and at the isolation a difference of their capacitance turns
that common drop into a difference: 1 fF of the 16 fF moved the offset by about 20 mV in
scratch layouts, and the isolation gate's edge couples into whichever node runs beside it. Four
track orders were tried (offsets at ff_100C_1v98 of 6.8, -18.2, 20.0 and 5.0 mV). In the one
kept, each latch node runs between its own data line and the other node, and the isolation
gate and its inverter at the far end of each channel, which gave -0.35 to 4.98 mV over the five
corners. The margin at ff_100C_1v98 is thin, and the offset follows any change of the slice's
routing, so the amplifier's rows must be checked with the offset testbench after every change.

Isolation gate on SAE, tried and dropped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Driving the isolation pair's gates from SAE itself would save the two inverters (about 0.1 ns).
In the read testbench the weak-cell margin then rose by 24 mV at fs_000C_1v62, and SAE to Q did
not fall at all. The pair starts to turn off while SAE rises to its half-supply point, so the
data lines lose their load and split further by the time the margin is read, while the latch's
own nodes see no more than before. That margin would have overstated what the latch gets, so
the two inverters stay.

Write cycles longer than 4 ns at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit 0b19378 rw at 4.0 ns and ss_000C_1v62 read no word at all, where the
signed-off macro read every one. A write's wordline rises 2.3 ns after CLK at that corner and
ends at CD4, which now follows the longer, cell-following chain and starts two gates later
(through the chain's start gate); at 5.0 ns the write's wordline ends 4.0 ns after CLK and
precharge returns 4.8 to 4.9 ns after it. At 4.0 ns the write's cycle still runs when the next
edge comes, so the following read starts with precharge off and no SAE rises. The two rows at
4.0 ns are stretch rows and gate nothing. The fix is to end a write a fixed delay after its
write select opens instead of from the read chain; it is not made yet and is listed in
``signoff/pending``.

Cost of the second read path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit 0b19378 took far longer than the budget of 45 minutes and 240
CPU-minutes (README). To separate the design from the machine, the first 24 cycles of rw at
tt_025C_1v80 were run with the netlists of commit 4f0f235 and of that CI run side by side:
15,136 against 18,262 Newton iterations and 275 against 370 s, 21 % more iterations and 12 %
more time an iteration. Swapping single blocks back gave: the old chain instead of the one with
gate capacitors 16,304 iterations, the old ``hs_out`` 18,271, the old slice 17,814. The chain's
slow, capacitor-loaded nodes thus cost about 11 % more iterations, and the added control cells
(the ``nand3_4`` read selects alone are 96 transistors, ``hs_ctrl`` grew from 572 to 706) most
of the rest. A chain with long-channel inverters, ``nand3_2`` read selects and a write end of its
own are the first changes to make for the budget. The same old netlist ran at 18 ms an
iteration beside the CI run, against 12 ms in the CI runs of the sign-off cost work, so the
machine was also slower during this run.

Planted faults after the change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit 0b19378 met every row but ended in SIGNOFF FAIL on two planted faults. The
patch of ``sae_before_wordline`` no longer applied to ``hs_timing``, whose chain instance had
changed, and starting the chain from CLK would no longer move SAE much, since the chain starts
one gate from CLK anyway. ``sae_driver_small`` (SAE's ``inv_8`` as an ``inv_2``) left the read
with no amplifier output at all, so ``model_access_tt`` gave no value instead of failing. Both
faults now sit in the chain, which is on the access path: its capacitors cut off fail
``weak_cell_margin`` (5.4 mV at fs_000C_1v62), and its capacitors drawn too wide move the model
to 1.625 ns, beyond ``model_access_tt`` (scratch runs of commit 0b19378 with each patch).

Read testbench step
~~~~~~~~~~~~~~~~~~~

The read testbench's largest step of 250 ps left its figures unconverged. With the second read
path at fs_000C_1v62 (scratch runs of commit 8085d8d), a largest step
of 25 ps gave a weak-cell margin of 93.7 mV, 50 ps 94.4 mV, 100 ps up to 110.1 mV and 250 ps
102.0 mV, and the access time moved by 7 ps between 25 and 50 ps. The testbench now runs at
50 ps, which took 51 s against 37 s a run at 250 ps side by side.

Power by supply branch
----------------------

Active power at tt_025C_1v80 rose from 1.11 mW in the signed-off macro to 1.32 mW with the second
read path, against an aim of 0.8 mW. To see where it goes, a scratch copy of rw (commit 9e6e667,
tt_025C_1v80, the first 41 cycles) had a 0 V source in series with the supply pin of each group
of blocks. The charge through each source over cycles 2 to 41, times 1.8 V, gives its energy a
cycle:

.. list-table::
   :header-rows: 1

   * - supply branch
     - energy a cycle (pJ)
     - power at 200 MHz (mW)
   * - column periphery and amplifiers (VDDP of the four bits)
     - 3.13
     - 0.627
   * - control (``hs_ctrl``)
     - 2.49
     - 0.498
   * - sense chain (``hs_saechain``)
     - 0.32
     - 0.064
   * - output latches (``hs_out``, VDD)
     - 0.25
     - 0.049
   * - wordline drivers
     - 0.18
     - 0.036
   * - predecoders
     - 0.17
     - 0.035
   * - always-on control and sequencer (VDD)
     - 0.06
     - 0.013
   * - array cells (VDD)
     - 0.03
     - 0.005
   * - whole macro, from the supply source
     - 6.64
     - 1.327

Sources inside one bit (13 cycles) split the column branch. Each of the three schematic columns
takes 0.12 pJ a cycle: the recharge of one bitline from near 0 V after every access (about
32 fF with the keeper's gate), plus the hold PMOS while the cell holds that bitline low. Every
access opens a whole row, so the 16 columns take about 1.9 pJ, and the slice's amplifier, write
driver and data lines another 0.29 pJ a bit. With a source on every cell of the control, the
precharge driver (``inv_8`` on PRE_N) takes 0.53 pJ, the write enable and write select drivers
0.32 pJ, the wordline enable 0.14 pJ, the read select 0.13 pJ and SAE's driver 0.12 pJ, and no
other cell more than 0.09 pJ.

0.8 mW allows 4.0 pJ a cycle, and the bitlines of the open row take about half of that. Three
attempts were made on the largest branches, each measured with the same 13-cycle run:

1. Smaller drivers for the control's largest loads, one at a time: precharge PMOS of W 0.6
   instead of 1.0 in the twelve schematic columns (-0.036 pJ), ``nand3_2`` read selects behind an
   ``inv_2`` (-0.030 pJ), SAE from an ``inv_4`` (-0.016 pJ), and WDEN from an ``and2_2`` with
   ``inv_2`` write selects (-0.030 pJ). Each bought about 0.5 %, since a driver's energy is
   mostly the charge of the gates and wire that it drives, and each slows an edge that the
   timing relies on, so none was taken.
2. The sense chain runs in reads only, and a write ends on a delay of its own (next section):
   -0.25 pJ a cycle, 3.8 %. Taken.
3. A read's wordline ends as SAE fires instead of after the latch has resolved (section after
   next): -0.08 pJ a cycle, 1.3 %, since the open row's bitlines are already low by SAE. Taken.

With both, rw at tt_025C_1v80 gives 1.249 mW against 1.324 mW (CI runs of commits 1fed14a and
6e5d0c0). The same 41-cycle breakdown with the circuits of commit 8df8d4c gives 2.99 pJ for the
column branch, 2.42 pJ for the control and 0.16 pJ for the chain, 6.26 pJ in all. Reaching
0.8 mW needs the bitline swing of the twelve unselected columns in every access cut, for example
by wordlines that open only the selected column's cells, which changes the array's architecture.
The figure stays listed in ``signoff/pending``.

rw now prints these figures itself (``e_ctrl_pj``, ``e_predec_pj``, ``e_wldrv_pj``,
``e_bit0_pj`` to ``e_bit3_pj`` and ``e_vdd_pj``): seven 0 V sources in ``netlist/holdsense.spice``
sit between VDDP and the supply pins of the control, the two predecoders, the wordline drivers
and each bit, and the VDD side is the total less their sum. Each branch's charge is counted at
VDD, so the header's drop falls to the branch that draws the current. Over the first 24 cycles at
tt_025C_1v80 the sources cost 2.5 % more Newton iterations and 4.5 % more time; one source for
all four bits cost more (326 iterations in the operating point against 129), so each bit has its
own. In the CI run of commit b3272b3 a cycle at tt_025C_1v80 took 6.44 pJ: the control with the
chain and the replicas 3.10 pJ, the predecoders 0.17, the wordline drivers 0.17, each bit 0.66 to
0.67 and the VDD side 0.34.

Write ended by its own delay
----------------------------

A write used to end at CD4, the end of the read chain with two more ``dlygate4sd3_1``, so the
chain and its capacitor-loaded stages ran in every write although SAE stays off in writes. The
chain now starts in reads only (its start gate is an ``a32oi_1`` whose hold term is BUSY and
WE_LN), and a write ends on its own delay from WHOLD, the write's wordline hold: WD1 and WD2, two
``dlygate4sd1_1``, and END_N falls when WE_L, WD1 and WD2 are all high. WD1 takes part in that
AND so that END_N lets go one delay gate after WHOLD falls; with WD2 alone, a write that ended
late would still hold END_N when a following write raised BUSY, and that write would end at once.

The first version took a ``dlygate4sd1_1`` and a ``dlygate4sd3_1``. rw at ss_000C_1v62 (scratch
run of commit 2ae47c9) then gave 12 errors and a sense margin of 6.8 mV: the write's wordline
lasted 1.76 ns there against 1.6 ns before, precharge came back 4.99 ns after CLK, and the read
that followed started with its bitlines still low. With two ``dlygate4sd1_1`` the write's
wordline lasts 1.14 ns at fs_000C_1v62 and 0.74 ns at ff_100C_1v98 in the read testbench, where
the weak cell flips 0.23 and 0.18 ns after the wordline rises, so the wordline is at least four
times as long as the flip needs. In whole rw runs at 5 ns (scratch runs of commit 8df8d4c) every
word was written and read back with no error at the five corners, and the latest write had
precharge back 3.17 ns after CLK at tt_025C_1v80 and 4.87 ns at ss_000C_1v62. That is no earlier
than before at ss, where the write's wordline still rises 2.50 ns after CLK behind the write
select and its delay gate, so rw at 4 ns still fails at ss_000C_1v62 (194 errors) and
sf_100C_1v62 (128 errors). A write started as a read is, by the start pulse, is the change that
would move it.

A cycle that could not end
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version held the chain by BUSY and RD_L. ``make read-seeds-fs`` on commit 1fed14a then
stopped in seed 10 with no SAE at all: the testbench's start had left BUSY set with no access
latched, so neither the chain nor the write delay ran, nothing ended the cycle, and precharge
stayed off for the whole run. Before the change the chain ran whenever BUSY was high, so such a
cycle ended by itself. The hold term is now BUSY and WE_LN, so a cycle with no write latched
runs the chain and ends, as does one with a write, through its delay; a real read has WE_LN
high as RD_L is, so its timing is the same. The 20 seeds then gave no errors and a weak-cell
margin of 100.6 to 125.2 mV (commit 917d1e6). In the macro CLAMP_N clears BUSY at power-up and
after power-down (it forces BUSYB high and, through CLAMP_L, the start gate off), so the case
needs a start that the clamps do not cover, as the read testbench's is.

Read wordline ended as SAE fires
--------------------------------

A read's wordline was held by RH until bit 0's latch had resolved, through RDONE_N, RH, WHOLD and
the ``a31oi_4``, and fell 0.99 ns after SAE at tt_025C_1v80, 1.60 ns at ss_000C_1v62 and 0.78 ns
at ff_100C_1v98 (read testbench of commit 9e6e667). WHOLD is now an ``a22o_2`` whose read term
is RH and OLE_N, the NAND that fires SAE, so the hold ends as SAE rises. In rw the wordline now
falls 0.56 ns after SAE at tt_025C_1v80, 0.82 to 0.84 ns at ss_000C_1v62 and 0.39 ns at
ff_100C_1v98 (scratch runs of commit 8df8d4c). The read select keeps RH, so the joined latch
still takes the cell current until the isolation pair opens (RV-34). The extra input on OLE_N
put SAE 10 ps later, which raised the weak-cell margin by 3.5 to 8 mV and the read testbench's
access time by 7 to 17 ps (scratch runs of commit 8df8d4c against 2ae47c9).

Cost of the read path changes
-----------------------------

Side by side on the first 24 cycles of rw at tt_025C_1v80, three runs at a time (scratch
copies), the netlist of commit 4f0f235 took 15,512 Newton iterations and 201 s (13.0 ms an
iteration, against 18 ms beside the CI run of commit 0b19378), and that of commit 9e6e667 18,753
iterations and 255 s: 21 % more iterations as before, but only 5 to 10 % more time an
iteration, against 12 % then. Changes tried on commit 9e6e667:

* 55 fF linear capacitors in place of the chain's MOS gate capacitors (a diagnostic, not a
  design): 17,972 iterations, the same time.
* ``nand3_2`` read selects: 18,937 iterations, no saving.
* The chain in reads only with the write's own delay: 17,757 iterations (-5.3 %) and 5.6 % less
  time. Over whole rw runs at 5 ns (scratch runs of commit 2ae47c9) the iterations fell 10 % at
  tt_025C_1v80 against the full run of commit 9e6e667 (92,764 against 103,550).

The CI run of commit 1fed14a, with both changes, took 52.6 minutes and 345 CPU-minutes against
72.4 minutes and 480 CPU-minutes for commit 6e5d0c0. rw took 81,662 to 91,701 iterations a run
at 5 ns and 22.1 to 24.5 minutes, against 30.4 to 33.7 minutes before. The CI run of commit
917d1e6 an hour later, whose netlist differs only in the chain's hold input, took about the same
iterations (81,582 to 91,289 at 5 ns) in 18.6 to 20.3 minutes a run, and 42.1 minutes and 276
CPU-minutes in all (README, run time), and the run of commit 7cc2516 after it, with the same
figures, 33.8 minutes and 225 CPU-minutes, within the budget. The machine's speed alone moved the
total by half between the first and the last of these runs, so the budget holds only on a fast
hour, and rw is over its 12 minutes a run in all three (14.5 to 24.5 minutes at 5 ns). What remains of the growth is the chain's slow nodes, which still run in every read, and
the control cells the second read path added; neither has a cheaper form yet that keeps the
chain following the cell.

Sense margin at ss set by the read after a write
------------------------------------------------

``sense_margin`` at ss_000C_1v62 came out at 123.5 mV in the CI run of commit 1fed14a and
83.3 mV in that of commit 917d1e6, although the two netlists differ only in which static net
holds the chain. In both runs one read sets it, a read that follows the latest write to its
column: that write's precharge comes back 4.87 to 4.90 ns after CLK, 0.1 ns before the next
edge, so the read starts with its written bitline at 0.76 to 0.79 V and develops less difference
by SAE. Every other read at that corner keeps 150 mV or more. The figure thus hangs on how far
the bitline recovered in the last 0.1 ns, which a few ps of step pattern move. The write's
wordline rises 2.50 ns after CLK at that corner, behind the write select and its delay gate, so
a write started by the start pulse as a read is would move the whole write cycle earlier. The
case is listed in ``signoff/pending``.

Third revision: each cycle ended by its own timing
--------------------------------------------------

The second read path ended a read's wordline through RDONE_N, RH, WHOLD and an ``a31oi_4``, so the
wordline fell 1.0 ns after SAE at tt_025C_1v80, and a write waited for its write select and a
``dlygate4sd3_1`` before its wordline rose 2.3 to 2.5 ns after CLK at ss_000C_1v62. We rebuilt
both ends of the cycle around timing sources that follow the array:

* ``hs_wlen`` is the wordline enable, one hand-sized complex gate in place of the ``a31oi_4``.
  Three branches pull WLEN_N low: the read's start pulse (CLK and PK, the pulse without CLK),
  the read's hold RH, and a write's WRDY with BUSY. All three share one foot device driven by
  TRIG_N, and TRIG_N also drives a 4 um PMOS straight onto WLEN_N. TRIG_N is the event that ends
  the wordline: the chain in a read, through its own ``a32oi_2`` beside the NAND that fires SAE,
  and the write's end delay in a write. From the chain to WLEN_N is thus two gates, and the
  read select still ends from the resolved latch through RH (RV-34).
* A dummy wordline (a copy of ``hs_wldrv``, always selected, into 32 access gates and a row's
  wire) rises and falls with every wordline. ``hs_lowdet``, one inverter skewed to trip at 40 to
  44 % of the supply, tells the precharge NAND when it is low, and a buffer on it starts a
  write's end delay, so a write's wordline lasts the buffer and the trigger path after it is up.
* A replica write path (a copy of ``hs_wd`` into 8 fF of data line, a write pass device on any
  write select and 20 fF of bitline with its own precharge) falls with the written bitline, and
  a kit inverter raises WRDY once it is below half the supply. The write's wordline starts from
  WRDY through ``hs_wlen``.

A write now starts as a read does. The start pulse of either access (PKA with CLK) releases
precharge through an ``a22oi_4`` and the ``nand2_8``, and ACT, the NAND's small copy, opens the
write selects (``nand4_2``) and the write drivers at once, where they used to wait for BUSY and
PRE_N's 85 fF. The write drivers end with the cycle latch (BUSY_I), so they hold the written
bitline through the wordline's fall. A read ends once bit 0's latch has resolved, or at the
chain's CD3 if it never does, and OLE still falls five gates after RDONE_N, after the output
latches have flipped. The input latches reopen as the cycle's end fires (LCK is an ``a21o_4`` of
CLK and BUSY with END_N), not once BUSY has fallen through its latch and buffer.

Side by side on the first 24 cycles of rw at tt_025C_1v80 (scratch copies of one run folder each,
run at the same time), the netlist of commit 1d87f73 took 16,185 Newton iterations in 332.5 s
against 16,642 iterations in 334.5 s for commit 5f7d5ac before it: 2.7 % fewer iterations and
2 % more time an iteration. The supply probes that rw's energy figures need cost 2.5 % more
iterations over the same cycles.

Failures met on the way, each in a scratch run named by its commit:

* The trigger's gate first hung on OLE_N, the NAND that fires SAE, and its 9 um of gate put SAE
  40 ps later in the read testbench at tt_025C_1v80. It got its own ``a32oi_2`` on CHAIN, which
  still put SAE 35 ps later in rw at tt_025C_1v80 (0.939 against 0.904 ns after CLK, commit
  1d87f73 against 5f7d5ac). The chain's output stage went from W 1.0/0.5 to 2.0/1.0, and SAE came
  to 0.82 ns in the read testbench, 24 ps ahead of the second read path (commit 7838a53).
* Precharge first came back through the ``a311oi_2`` (later ``_4``) that had held it, with the
  dummy wordline on C1. Its three series PMOS took ACT_N 0.38 ns to rise at ss_000C_1v62, and
  BUSY, through its latch and ``buf_4``, was later still. The access term (start pulse, then BUSY
  until END_N) is now an ``a22oi_4``, and the dummy wordline's detector enters only the
  ``nand2_8``, whose two NMOS in series pull PRE_N down one gate after the detector.
* The write drivers first ended with ACT, as precharge returned. rw at 250 MHz and
  ss_000C_1v62 then gave 308 errors (commit 1d87f73): once BUSY fell the input latches opened,
  the next cycle's address and data reached the write selects while ACT was still high, and the
  drivers wrote them into another column under the falling wordline. They now end with BUSY_I.
* With that fixed, rw at 250 MHz and ss_000C_1v62 still gave 240 errors (commits 7838a53 and
  3a9e1a9). A read ended at CD3, 2.8 ns after CLK, the input latches opened 0.4 ns later behind
  LCK's gate, the latch took 0.7 ns more to pass WE, and RD_L fell only after the next edge, so
  a write after a read started as a read, with its wordline up before the data. A short run of
  the first eight cycles showed each step. A read now ends at its resolved latch, the latches
  reopen at END_N, RD_L is an ``and3b_1`` straight from WE_L, and the EN, WE and address latches
  are ``dlxtn_2``. In the same short run at commit b3272b3's control, RD_L settles 0.27 ns before
  the edge that follows a write, the closest case.
* The first ``hs_lowdet`` was sized the wrong way round: a strong PMOS over a weak long NMOS put
  its trip at 0.96 V at tt_025C_1v80 and 1.22 V at ff_100C_1v98 (DC sweeps), not near the
  threshold as meant, and precharge came back 30 to 51 ps before the wordline was below 10 % at
  ff_100C_1v98 in rw (commits 7838a53 and 3a9e1a9; twice the dummy's wire made it worse, since
  it also delayed the write's end). A trip at the NMOS threshold (0.6 V, a weak long PMOS over a
  strong NMOS) then took precharge 0.3 ns after the wordline there and to 3.31 ns after CLK in a
  write at ss_000C_1v62, because the output rose slowly out of a falling input. The detector is
  now one inverter of W 2.0 over 4.0, tripping at 0.71 to 0.79 V: in the read testbench a write's
  precharge comes back 0.19 ns after its wordline is below 10 % at ff_100C_1v98 and 3.10 ns after
  CLK at ss_000C_1v62 (scratch runs of commit b3272b3).

In the CI run of commit ee045c7 every row of both configurations was met and rw at 250 MHz read
and wrote every word at the five corners. A read's wordline falls 0.18 to 0.28 ns after SAE in
the read testbench, the latest write's precharge is back 3.22 ns after CLK at ss_000C_1v62
(4.90 ns in the CI run of commit 917d1e6), and the sense margin there, which the read after that
write had set to 83.3 mV, is 151 mV. The price is in three figures: the unwritten bitline droop
at ff_100C_1v98 rose from 75.1 to 96.9 mV of 100, since the write's wordline now rises once the
replica's bitline is at half the supply rather than after a fixed delay gate, the weak-cell
margin fell from 111.4 to 88.0 mV at its worst corner (now sf_100C_1v62) with the faster chain
and the slice's new wiring, and active power rose from 1.25 to 1.29 mW. A replica detected lower
would give the droop back at the cost of the write cycle at ss_000C_1v62, which has 0.28 ns left
against the 3.5 ns row.

The set-up of EN and WE was 1.03 ns at ss_000C_1v62 in the CI run of commit 71c5c25, behind each
input's ``dlygate4sd1_1`` and latch, where their hold was -0.05 to -0.12 ns against a kit flop's
CLK to Q of 0.15 to 0.37 ns. The delay gate takes 0.21 to 0.27 ns at ss_000C_1v62 and 0.10 to
0.12 ns at ff_100C_1v98 into a light load (scratch DC and transient runs of the kit cells), so EN,
WE and A[1:0] now reach their latches directly, and D, whose set-up is 0.13 ns at most, keeps its
gate. The hold testbench at the five corners then gave 0.79 ns of set-up at ss_000C_1v62 and a
hold margin of 0.107 ns at ff_100C_1v98, the least (0.161 ns before), and the CI run of commit
ee045c7 gave the same.


The slice's offset work landed in the same revision. Runs that froze one device group's mismatch
at a time (40 seeds on the extracted slice, mult raised to 1e6 for that group) left 12.34 mV of
sigma without the loads' draw, 12.38 mV without the isolation pair's and 0.62 mV without the
latch NMOS pair's, so the pair went from W/L 4.0/0.15 to 8.0/0.15 (1.2 um2). Column 0's bitlines
are now a matched pair with VSS shields between and beside them, and BLB0 takes the nearer track
in the precharge channel, since BL0 had the track nearest each row and BLB0 nine longer stubs.
The first matched pair raised the BL0 to BLB0 coupling from 1.90 to 4.75 fF, which the shields
took back to 1.64 to 1.68 fF. Three tries at symmetry near the latch made the offset worse and
were reverted: ISO's vertical between SL and SLB (-16.6 to -18.8 mV), a spacer beside the
isolation inverters (-3.5 to -6.6 mV, and a DRC error) and those inverters moved to the row's
start (-4.4 to -7.2 mV). Moving ISO's vertical one pitch further from RDLB moved the offset by
+2.2 to +2.7 mV at every corner and was taken. The edges of ISO, ISO_N and SAE weigh about 15 to
20 mV for each fF of difference on the latch nodes. An isolation pair of W/L 4.0/0.25 met the
bitline-referred offset (-1.10 to 3.00 mV) but cost 15 mV of weak-cell margin and was dropped.
The matched pair, the wider latch and the new stubs cost the read testbench 13 to 18 mV of
weak-cell margin and 7 to 12 ps of access (scratch runs before the control's changes).

The power-down current fell from 4.47 to 1.56 uA at ff_100C_1v98 with an HVT header (W 102 in 34
fingers of 3 um), whose off current at VDDP = 0 V is 1.5 nA against 4.45 uA for the standard-VT
80 um header. Its on-resistance near VDDP = 0.1 V is equal or lower at all five corners (scratch
DC runs), and the kit's HVT model at ff drives less in 5 um fingers than in 3 um ones (72.6
against 79.1 uA a device), so the fingers are 3 um. The output latches now carry 97 % of what is
left at that corner, and an HVT or longer pull-up there slowed Q by 7 to 62 ps in a one-latch
deck. The leak testbench keeps copies of the always-on blocks beside the macro, each on its own
supply with copies of the macro's node voltages on its inputs, and prints their shares.

Reads back to back at the slow corner
-------------------------------------

Reads of opposite words back to back at 200 MHz returned the previous word at ss_000C_1v62 in a
whole-macro run outside the project's testbenches (CLK through a kit ``clkbuf_8``, inputs from kit
flops, the extracted slice). Its control ran about a third slower than in the project's runs at
the same corner, because it simulated the kit's cells as extracted from their layout, where the
project's testbenches took the kit's plain netlists (the kit's cells with junction areas, below).
Every testbench of the project ran a read after a
write or an idle cycle, never after a read: rw alternates writes and reads, the hold and read
testbenches start each read from idle, and the March C- runs predate the third revision.

The cause is the read's own reset. Bit 0's decision ends the cycle through RDONE_N, END_N,
DONE_N, BUSY_I and BUSY, and SAE falls two gates after BUSY. The latch's low node then has no
pull-up but the isolation pair, so it recovers only once ISO has fallen, from a data line that the
latch's tail node and its W 8.0 pair pull down as they join it. The rr testbench (reads back to
back, each of the opposite word, alternately in the same column and the next) showed this on the
circuits of commit af7e20a at ss_000C_1v62 (scratch copies of its runs with more nodes saved):
SAE fell 2.80 ns after CLK, ISO 3.28 ns, bit 0's SO only 4.82 ns, and RDONE_N, a NOR of SO, SOB and
CD3, was still low at the next edge and rose 0.17 ns after it. END_N of the next read rose 0.10 ns
before its BUSY did, so the next read kept its full length by 0.1 ns. SLB stood at 0.84 V and the
data lines 178 mV apart at that edge, and the reads after reads kept 124 mV of sense margin
against 157 mV or more after a write. The rr testbench read every word right at the five corners,
but its row ``read_reset_before_edge`` gave -2.95 ns at ss_000C_1v62.

The fix has two parts:

* ``hs_sa`` precharges its latch nodes. MR1 and MR2 (W/L 0.84/0.15, as M11 and M12) pull SL and
  SLB to VDDP while PRE_N is low, the data lines' own precharge, as the improved hybrid
  current-mode amplifier precharges its latch nodes (Mishra, Chopra and Dhandapani, section
  "Improved Hybrid Current Mode Sense Amplifier"). PRE_N comes back once the dummy wordline is
  low, before SAE falls, so the reset holds the low node at 0.02 to 0.14 V against the tail for
  0.21 to 0.50 ns (read testbench, CI run of commit a8842fb), and pulls it up at once when SAE
  falls.
* RDONE_N is an ``o31ai_1``: SO, SOB or CD3, and SAE. The end detection therefore sees a decision
  only while this read's SAE is on, and is high again one gate after SAE falls.

In the rr testbench at ss_000C_1v62 SAE then fell 2.84 ns after CLK and SO 3.69 ns (4.82 ns
before), the data lines were 0.33 mV apart at the next edge, and the sense margin of reads after
reads was 157 mV (signoff sim on commit d04d775). The chain's copy CD3, back below a tenth of the
supply 0.24 ns before the next edge, is now the last node to reset, and the end detection no
longer reads it once SAE is low. Two other tries were dropped:

* A reset of two PMOS in series on each node, on SAE and PRE_N, which had no fight with the tail.
  Its gates on SAE slowed SAE's edge in the offset testbench enough that the decision was no
  longer monotonic in the input at tt_025C_1v80 (the bisection gave -2.13 mV and a 1 fF shift of
  +1.1 mV where every other corner gave -4.5 to -6.8 mV), and it added 14 to 38 ps of access.
* Wider return devices in the chain (M1 and M5 W 2.0, M4 W 0.84) brought CHAIN back 0.6 ns sooner
  at ss_000C_1v62 but put SAE 70 ps later, since M4's gate sits on the slow node S1; M4 alone
  cost 11 ps of access at tt_025C_1v80. CHAIN is back 0.8 ns before the next edge without them.

The slice's PMOS row grew by the two devices, which put its ends more than 15 um from the single
contact of its N-tap (LU.3 in Magic's rules); every tap now has a contact every 12 um at most. The
slice grew from 7,202 to 7,498 um2. On the extracted slice the systematic offset is -1.35 to
0.82 mV over the five corners (-1.01 to 2.24 before), the bitline-referred offset at
ff_100C_1v98 3.15 mV (5.93 before, now within the 5 mV aimed at), and the sigma over 40 seeds
7.38 mV (6.27 mV), within what a new draw of the seeds moves it (signoff sim on commit d04d775;
7.49 mV on the slice's own configuration in the CI run of commit a8842fb). Side by side on the first 24
cycles of rw at tt_025C_1v80 (scratch copies of one run folder each), the new netlist took 1.6 %
fewer Newton iterations than that of commit af7e20a and 3.6 % more time an iteration. In rw at
5 ns the access time is 1.27, 1.91, 0.98, 1.51 and 1.58 ns at tt, ss, ff, sf and fs (CI run of
commit a8842fb) against 1.26, 1.90, 0.98, 1.51 and 1.57 ns (CI run of commit ee045c7), and
active power at tt_025C_1v80 is 1.319 mW against 1.293 mW: the reset's fight with the tail and
the latch nodes charged from VDDP directly cost about 0.02 pJ a cycle in each bit's branch. The
CI run of commit a8842fb gave the same rr, offset and read figures as the runs above.

Write after a read: set-up of WE
--------------------------------

A write that followed a read was lost at ss_000C_1v62 with WE 1.03 ns ahead of CLK in a run
outside the project's testbenches, the same run whose control was slower than the project's.
WE_L had not risen at the edge, so RD_L, an ``and3b_1`` of WE_L, was still high and the edge
started a read's wordline ahead of the write select; the cell kept its data. The hold testbench
measured the set-up of EN and WE on a read after an idle cycle, with WE falling only.

The hold testbench now also searches the set-up of WE rising for a write at its second edge after
a read at its first (``setup_we_write_ns``): the write must raise its row within 50 ps of its time
with 1.5 ns of set-up, open no read select, and hold WE_L high 1 ns after the edge, and the
figure enters ``setup_ctrl_ns``. It gave 0.406, 0.699, 0.281, 0.557 and 0.428 ns at tt, ss, ff,
sf and fs, each within the 0.476, 0.792, 0.367, 0.590 and 0.604 ns that the read after an idle
cycle needs (CI run of commit a8842fb). The case costs the hold testbench about a minute a run.
Scratch whole-macro runs at ss_000C_1v62 (circuits of commit d04d775, WE from a ``buf_2`` behind
100 ohm, the other inputs from kit flops) agreed: the write held with WE 0.71 ns ahead of the CLK
pin and failed with it 0.64 ns ahead, where WLEN_N fell 0.32 ns after CLK and a read-timed
wordline came up at 0.93 ns before the write's own. The loss at 1.03 ns was not reproduced with
the kit's plain cell netlists, and no circuit was changed for it. With the kit's cells from their
layout the write needs 1.110 ns at that corner (the kit's cells with junction areas, below). The
set-up table gives the larger of the two searches for EN and WE.

The kit's cells with junction areas
-----------------------------------

A write after a read was lost at ss_000C_1v62 with WE 1.26 ns ahead of the CLK pin in a
whole-macro run outside the project's testbenches, where the datasheet gave 0.792 ns of set-up
for EN and WE. That run simulated the kit's standard cells in ``hs_ctrl`` and the periphery as
extracted from the kit's layout. The project's testbenches took them from the kit's SPICE
netlists, which give no junction areas (ad, as, pd, ps) and no wiring, although the
specification asks that schematics be simulated with junction areas and estimated wire loads.

Those netlists are fast. In a scratch deck at tt_025C_1v80 (each cell driven by a kit ``buf_1``,
5 fF of load, 20 fF on ``buf_4``, the mean of the rising and falling delays), the plain netlists
gave 47, 56, 121 and 124 ps for ``inv_1``, ``nand2_1``, ``buf_4`` and ``and3b_1``, and the same
cells extracted by Magic from the kit's layout 57, 69, 146 and 171 ps: 20 to 38 % more.
``hs_ctrl`` is made of such cells, so its input latches and read request settle later than the
hold testbench showed: WE reaches WE_L later, RD_L (an ``and3b_1`` of WE_L) is still high at the
edge, and the edge starts a read's wordline ahead of the write select, as in the write-after-read
note above.

Fix, in the testbench and the documents; no circuit was changed:

* ``make kitcells`` extracts the 48 kit cells that the project names from the kit's layout
  (``layout/kit_cells.tcl``, Magic, junction areas and every coupling capacitance). It checks each
  cell's ports, device count and total width a model against the kit netlist and keeps the kit
  netlist's port order.
* The hold testbench runs through ``benches/kit_layout_run.tcl``, which takes the bench's cells
  from signoff, drops the kit's netlists of kit cells and includes the extraction, so the control's
  cells, the pin drivers' ``buf_2`` and the launch flop are the extracted ones.
* The search of WE for a write after a read starts from 2.5 ns of set-up (1.5 ns before), and a
  last run puts WE at the datasheet's set-up of EN and WE for the corner, aimed 10 ps short of it
  since WE's driver delay differs by up to 5 ps from the reference run's
  (``tests/cases/setup_table.txt``, which a unit test holds equal to the README's and the
  datasheet's tables). Row ``setup_table_write_after_read`` fails if that write is lost.

With the table as it stood, that run lost the write at all five corners (signoff sim on commit
a351214): WE was 0.478, 0.794, 0.371, 0.594 and 0.605 ns ahead at tt, ss, ff, sf and fs. The
testbench gave EN and WE 0.705, 1.197, 0.527, 0.866 and 0.903 ns of set-up for a read after an
idle cycle, and 0.634, 1.110, 0.434, 0.848 and 0.702 ns for a write after a read, with CLK from a
kit ``buf_2``; the table then gave the first (the larger) at each corner. Aimed at the new table without the 10 ps, the last
run held the write at every corner with WE 1.4 to 4.8 ps more than the table's figure ahead
(signoff sim of commit 9e55b8a's files without its 10 ps aim; with it, the CI run of commit 9e55b8a held the write at every corner with WE 0.697 to 1.190 ns ahead, 5 to 9 ps inside the table). Set-up of A[5:2], A[1:0] and D grew alike (0.658,
0.793 and 0.327 ns at ss). The hold moved by -17 to +21 ps (0.117 ns at fs_000C_1v62), and the
extracted ``dfxtp_1`` takes 0.254 to 0.666 ns from CLK to Q, so the hold margin with a kit flop
on the same edge rose to 0.213 ns or more (0.107 ns before).

The set-up of the third revision was planned at no more than the second's 0.66 ns at tt and
0.8 ns at ss; it came to 0.705 and 1.197 ns here, and to more on a clock tree's edge (below), and
is listed in ``signoff/pending``. So is every
other testbench, which still takes the kit's plain netlists, so that its control is faster than
the extraction would make it. In the run outside the project's testbenches, rr's chain copy CD3
was still high 0.87 ns after the next edge at ss_000C_1v62, where the rr testbench gives it
0.24 ns before it; the project's other testbenches have not been run with the extraction.

Cost: a single transient of the hold testbench at ss_000C_1v62 run alone took the same time an
iteration with either set of cells (14.4 s for 1,795 iterations extracted, 15.4 s for 1,933 plain,
scratch copies of one run folder), but beside five other runs the extracted deck took 10.3 ms an
iteration against 7.4 ms plain (806 s and 619 s for the whole testbench). The whole hold testbench
took 807 to 847 s a run at the five corners (signoff sim on commit a351214, five runs at once, on
a machine that ran the read testbench in 34 s against 14 to 22 s in the CI run of commit a8842fb).

The set-up table on a clock tree's edge
---------------------------------------

A whole-macro run outside the project's testbenches, with CLK from a kit ``clkbuf_8`` that also
clocked the flops launching the inputs, lost writes with D 1.16 times the table's set-up ahead at
tt_025C_1v80 and 1.15 times at ss_000C_1v62: the data latches kept the old word. The hold
testbench drove CLK from its ``bench_driver``, a kit ``buf_2`` carrying the macro's whole clock
load, whose edge at ss took 0.21 ns from 10 to 50 % at the CLK pin. The latches close when the
internal clock gates switch, which on that slow edge came later after the pin's 50 % point, so
every set-up measured from it was short for the sharp edge that a clock tree gives; in that run
LCK closed the latches 0.21 ns after the pin's 50 % point with the ``clkbuf_8`` and 0.32 ns after
it with the ``buf_2``. No circuit was changed; the testbench and the documents were.

* CLK comes from a kit ``clkbuf_8`` behind 100 ohm (``bench_clock`` in ``benches/bench_io.spice``),
  extracted from the kit's layout as the other kit cells are. Its edge at the CLK pin takes 0.048,
  0.072, 0.044, 0.060 and 0.052 ns from 10 to 50 % at tt, ss, ff, sf and fs (``clk_edge_ns``),
  and the datasheet's operating conditions name it.
* The last run of the write after a read also moves D at the datasheet's set-up of D ahead of both
  edges (rising before the read, falling before the write), aimed 10 ps inside it as WE is, and row
  ``setup_table_d`` fails if a data latch misses either level 1 ns after its edge.
* Each set-up is now the largest of the input's edges at the passing offset, not the smallest
  (below).

With the table as it stood, that run failed on D at all five corners, with D 0.168, 0.317, 0.114,
0.235 and 0.187 ns ahead, and lost the write after a read at tt, ss and sf, with WE 0.695, 1.187
and 0.857 ns ahead (signoff sim on commit 5960e5a).

A table taken from that run, plus a guard band, still failed on D at sf_100C_1v62 with D 0.300 ns
ahead, where the search had given 0.285 ns (signoff sim on commit 90859db): D rising ahead of edge
1 reached DL0 only at 4.35 ns, after the latch had opened again. One offset moves an input's
rising edge before edge 1 and its falling edge before edge 2, and the kit ``buf_2`` drivers'
delays differ (98 ps rising and 155 ps falling for D at sf), so at the passing offset one edge has
up to about 60 ps more set-up at the pin than the other, and either edge may set the boundary.
The searches reported the smallest of the edges, the falling one here, while the rising one set
the boundary: single runs at sf left D rising 0.313 ns ahead unlatched and latched it 0.374 ns
ahead, with edge 1 a read or idle alike (LCK 0.147 to 0.150 ns after CLK). Taking the largest of
the edges, the testbench gives on the ``clkbuf_8`` edge (signoff sim on commit 6104a22) set-up of
A[5:2] 0.496, 0.857, 0.327, 0.644 and 0.584 ns at tt, ss, ff, sf and fs, of EN and WE 0.770,
1.326, 0.569, 0.948 and 0.973 ns (the write after a read needs 0.712, 1.238, 0.485, 0.933 and
0.799 ns), of A[1:0] 0.370, 0.696, 0.430, 0.677 and 0.674 ns and of D 0.253, 0.484, 0.161, 0.340
and 0.299 ns, and a largest hold of 0.018, 0.009, 0.022, 0.034 and 0.040 ns, against a kit
``dfxtp_1`` CLK to Q of 0.313, 0.536, 0.222, 0.371 and 0.378 ns on the same edge (hold margin
0.199 ns or more, against 0.213 ns on the ``buf_2`` edge).

The table's runs aim 10 ps inside the table's figure, and the searches find each boundary in
3.5 ps steps, so a table of the bare figures would fail its own runs where a figure is the
boundary of the edge tested. The datasheet and the README give each set-up and hold as the
testbench's figure plus 20 ps, rounded up to 10 ps (20 to 30 ps in all); set-up plus access is
2.06 ns at tt and 3.26 ns at ss. With that table both rows held at every corner, with WE 0.780,
1.340, 0.580, 0.961 and 0.990 ns and D 0.270, 0.500, 0.180, 0.360 and 0.310 ns ahead, 9 to 10 ps
inside the table (signoff sim on commit 1ca2d55, 868 to 915 s a run with five at once; the CI run
of commit 3efc8d8 gave the same figures, in 618 to 683 s a run).

Two things seen while taking the table, neither changed here:

* The group C search shares its runs between EN and WE, A[1:0] and D, so each input's judgement
  also sees the others near their own boundaries. At fs_000C_1v62, single runs with EN, WE and D
  1.5 ns ahead put the boundary of A[1:0] between 0.400 and 0.470 ns (the larger edge; read select
  7.411 ns against the 7.373 ns allowed, and 7.357 ns), where the shared search gave 0.674 ns; the
  table takes the search's larger figure (single runs on commit 90859db's files).
* The hold search judges only each latched node's swing from 50 ps after the edge, with one
  offset for an input's rising change after edge 1 and its falling change after edge 2. At ss its
  passing offset for WE has WE falling 7 ps after edge 2 but rising 67 ps before edge 1, where the
  read's latches take it in part: the cycle's end (LCK falling) came at 6.39 ns against 4.45 ns,
  only 0.9 ns before the next edge, and the flop-launched A3's predecode was still 0.40 V from its
  level 50 ps after edge 2 (``flop_glitch_mv`` 398, which no row bounds). With WE 24 ps later the
  cycle ended at 4.45 ns. A hold judged on the access, edge by edge, is listed in
  ``signoff/pending``.

Model defaults of an old circuit
--------------------------------

``model/holdsense.sv`` kept the first cut's figures as its defaults (CI run of commit 0c57c0c):
1.72 ns of access at tt_025C_1v80, 5.5 pJ for reads and writes, no idle energy and 4.23 uA in
power-down. The model bench passes its fitted figures as parameters, so CI never ran the
defaults, and the logic testbench checks function only. Against the model bench's whole-macro
read of 1.266 ns, the view as shipped was 35.9 % off at tt_025C_1v80 (signoff sim of the model
bench on commit ac74981). ``hs_model_run`` now runs the model as shipped unless told otherwise,
the model bench runs it so beside the fitted run, and the row ``model_as_shipped`` holds its
access time to the transistors' within 15 % at tt. The defaults are the model bench's
tt_025C_1v80 fit from that run, typed in, and the view as shipped now reads in 1.236 ns (2.37 %).

Runs kept out of CI
-------------------

These runs are make targets. Each line names the commit it ran on, and every slice figure is of
the extracted slice unless it says otherwise.

* ``make read-seeds-fs`` (commit 425a726): 20 mismatch seeds of the read testbench at
  fs_000C_1v62 gave no errors and a weak-cell margin of 120.1 to 148.9 mV (sigma 7.5 mV).
  Again on the slice with the bitline pair apart (commit c6bc606, circuits of 0c57c0c): no
  errors, 103.4 to 150.4 mV (mean 127.8 mV, sigma 15.0 mV). The spread doubled with the layout
  change, as the offset sigma rose from 6.58 to 7.94 mV; the cause is not traced yet. One
  candidate: the change left column 0's bitlines unmatched, with 18.8 fF of extracted wiring on
  BL0 against 28.3 fF on BLB0 (27.4 and 32.1 fF before, coupling included; extraction of the
  CI run of commit 0c57c0c and of commit 765d306). Routing both verticals on one side with a
  shield between them and BL0 run to BLB0's length would match them again.
  Again with the read testbench carrying the other slices' wiring (commit 5e123ab): no errors
  in any seed, and a margin of 74.4 to 99.0 mV (sigma 6.65 mV), 5 of the 20 seeds below the
  80 mV that ``read_seeds_margin`` asks at tt, where CI gave 115.7 mV at least. The weak cell at
  fs_000C_1v62 with mismatch is therefore short of the margin rule, though it read right; the
  case stays listed in ``signoff/pending``. A later sense enable at the slow corners, or stronger
  PRE_N and RSEL_N drivers, are the fixes to try.
  With the second read path (commit 8b1bdfe, read testbench at a largest step of 50 ps): no
  errors, and a weak-cell margin of 92.9 to 118.8 mV against 104.4 mV with no mismatch, so
  every seed holds the 80 mV and the case left ``signoff/pending``.
  With the chain in reads only and the read's wordline ended as SAE fires: on commit 1fed14a
  seed 10 stalled with no SAE (see "A cycle that could not end"); on commit 917d1e6 no errors
  and 100.6 to 125.2 mV in the 20 seeds.
  With the third revision and the redrawn slice (circuits of commit 71c5c25, run on commit
  19a7ac3): no errors, and 89.4 to 109.6 mV in the 20 seeds against 99.9 mV with no mismatch.
* ``make crossings``, at ss_000C_1v98, ff_100C_1v62, ss_000C_1v62 with low res and cap,
  ff_100C_1v98 with high res and cap, sf_000C_1v62 and fs_100C_1v62:

  - snm (commit 008b0c4): read SNM 270.6 to 425.6 mV, write margin 555 to 980 mV.
  - offset with no mismatch (commit 008b0c4, schematic slice): within 0.003 mV. On the extracted
    slice at the five corners of the specification (commit 64cad0b): 0.50 to 1.54 mV.
  - hold (commit a007672): hold margin 0.126 to 0.262 ns, least at ff_100C_1v98 with high res
    and cap.
  - read (commit 425a726): weak-cell margin 104.4 to 202.3 mV, read disturb at least 97.3 %,
    no errors. The first run, on commit a007672, missed at fs_100C_1v62 (next to last section).
  - leak (commit 64cad0b): 0.018 to 4.19 uA, the most at ff_100C_1v98 with high res and cap,
    which equals the figure at ff_100C_1v98.
  - wake (commit a9b0dd5, whose circuits are those of 0c57c0c; WK = 0 at each
    crossing's own temperature, the 100 C and WK = 1 variants stopped): no errors at any
    crossing, wake time 11.17 to 12.36 ns, clamp release 1.35 to 2.78 ns after PD falls (the
    latest at sf_000C_1v62). The runs with low and with high res and cap gave the figures of
    ss_000C_1v62 and ff_100C_1v98 to the last digit: the macro has no resistor or capacitor
    device that those corners change, and the extracted wiring does not follow them.

* ``make march`` was started at tt_025C_1v80 with both data backgrounds on commit 008b0c4
  (schematic slice). Neither run had finished after 2.5 hours, and both were stopped to free the
  machine for the CI run. With the charge tolerance of rw (commit 3b90c9b, circuits of 0c57c0c,
  extracted slice), March C- with solid data at tt_025C_1v80 read 1,280 bits with no error in
  72,194 time points and 2 hours 28 minutes, most of it beside six other runs. With KLU and
  the bench presets (commit c5a4558), the checkerboard at tt_025C_1v80 and both backgrounds at
  ss_000C_1v62 each read 1,280 bits with no error, in 91.7 to 93.4 minutes of wall time and 5,480
  to 5,580 CPU-seconds a run, the three side by side.
* ``make duty45`` (commit a9b0dd5, circuits of 0c57c0c), rw at tt_025C_1v80 with CLK high for
  45 % of the period: no errors at 5.0 and 4.0 ns, access time 1.722 ns, sense margin 165.0 mV,
  wordline low to precharge 0.187 ns, droop 77.4 mV, one wordline at a time and none at the
  edges, so a longer high phase does not let precharge meet an open wordline (DR-1).
* ``make pending-write`` (DR-10; commits 320e58a and 9067193, circuits of 0c57c0c). The run
  starts as power-down ends, with VDDP, the bitlines and the data lines at 0 V and the clamps
  on; the launch flops hold a write of row 5, column 2 on the pins, and the first CLK edge comes
  at 1 ns, so ``hs_ctrl`` latches that write while the clamps hold, and they release while CLK
  is still high (10 ns period, 50 % duty). Every word is then read back. A write on the pins at
  that edge breaks the protocol (EN low until READY), so the run asks what the macro does when
  the latches hold a write as the clamps release:

  .. list-table::
     :header-rows: 1

     * - corner
       - clamp release after the edge
       - result
     * - tt_025C_1v80
       - 0.14 ns
       - the write was carried out: its word changed, no other word did
     * - ss_000C_1v62
       - 0.39 ns
       - blocked: no errors
     * - sf_100C_1v62
       - 0.57 ns
       - the write was carried out, as at tt
     * - fs_000C_1v62
       - 0.32 ns
       - the write was carried out, as at tt
     * - ff_100C_1v98
       - before the edge
       - not the case: VDDP was up and the clamps off before the first edge

  The clamp gates the start pulse (CLK and CLK delayed and inverted), so a release inside that
  pulse lets the rest of the pulse start the cycle; the write then ran with precharge having
  had about 1 ns, and every other word read back right. With the protocol the clamps release
  1.35 to 2.78 ns after PD falls, and PD falls 0.5 ns after an edge, so a release comes at
  least 1.85 ns after an edge, past the pulse, and the next edge finds the clamps off. A
  release that cuts the pulse short could still leave a runt start, so the fix planned is to
  pass CLAMP_N through a latch that is transparent only while CLK is low, as the inputs are, so
  that a release while CLK is high starts nothing before the next edge.

  A first try of that fix, in a scratch copy of commit c6bc606 only: a ``dlxtn_1`` on LCK
  latches CLAMP_N, and the start gate takes CLAMP_N AND the latched copy (CLAMP_N itself stays
  in, since the latch comes up in any state). ``make pending-write`` then gave no errors at tt,
  sf and fs: the write was blocked. But wake at ss_000C_1v62 read the word of row 0, column 3 after
  wake-up with all four bits wrong (tt had no errors). That run was not traced further; the same
  symptom in the second try below came from the testbench's input timing.

  The second try (scratch copies of commit ab0b892) latches CLAMP_N in a latch that is
  transparent while CLK is low, and the start gate takes the latched copy. With a ``dlxtn_1``,
  wake at ss_000C_1v62 counted 28 errors and VDDP reached 95 % 0.22 ns sooner than without the
  latch, a sign that a cycle started while VDDP ramped: the latch comes up in any state while CLK
  is high, and it no longer had CLAMP_N beside it in the gate. The latch is now a ``dlrtn_1``
  whose reset is CLAMP_N, so it holds 0 until the clamps release and then passes CLAMP_N only
  while CLK is low. Wake at ss_000C_1v62 still counted 24 errors, which the saved waveforms traced
  to the testbench: every address after wake-up was launched one cycle early (see "Bench inputs
  caught by either edge at the slow corner"). With the inputs changed 1.0 ns after the edge, wake
  at ss_000C_1v62 had no errors (12.30 ns), and ``pending`` gave no errors at tt_025C_1v80,
  sf_100C_1v62 and fs_000C_1v62 with the clamps releasing 0.14, 0.59 and 0.34 ns after the edge:
  the write was blocked, and every word read back as it was (scratch runs of the circuits of
  commit 1c58c57). ``make pending-write`` on commit 07f5a8f (circuits of 5e123ab) then gave no
  errors at tt, ss, sf and fs, with the clamps releasing 0.14, 0.42, 0.59 and 0.34 ns after the
  edge and the write blocked at each; at ff_100C_1v98 the clamps released before the first edge
  again, so that corner does not reach the case. rw at ss_000C_1v62 and
  ff_100C_1v98 (5 ns) had no errors, with 2.775 ns and 1.339 ns of access time and 0.100 ns from
  wordline low to precharge at ff.
