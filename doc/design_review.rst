Design review
=============

The plan of holdsense was reviewed before design work by three passes that saw only the
specification and the plan. Each finding below came with a worked failing case. The plan was
fixed for every one of them, and the last column names the testbench, row or run that covers it
in this project. A second reading of the plan added four cases (R-1 to R-4). The first cut was
then reviewed from its netlists, its plots and a CI run, which added RV-1 to RV-12 at the end,
the signed-off macro's cost of sign-off added RV-13, RV-15 and RV-18, and its speed against a
voltage-sensing peer added RV-14, RV-16, RV-17, RV-19 and RV-20. The second read path's review
added RV-21 to RV-36, which the third revision answers; RV-32 and RV-33 belong to the
replica-bitline sense timer, which is not built yet. Reads back to back and writes after reads
added RV-37 and RV-38, the kit's cells with junction areas RV-39, and the clock edge that the
set-up table assumes RV-40.

Rows named in the last column are in ``signoff/holdsense.toml``. Where a case is not covered
yet, the column says so, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix as built
     - test or run
   * - DR-1
     - high
     - Precharge clocked on at CLK low fought a wordline and read pair that were still open at
       the slow corner.
     - The cycle is self-timed in ``hs_ctrl``. BUSY sets at the rising edge and is cleared by
       DONE_N from the delay chain. Precharge (``PRE_N``) stays off until two buffers after BUSY
       falls, so it comes on after the wordline is low.
     - rw prints ``wl_pre_gap_min_ns``, held at 0 or more by the row
       ``precharge_after_wordline`` at every corner. The precharge hold-off is now two delay
       gates (design notes). rw at 45 % CLK duty (``make duty45``, circuits of commit
       0c57c0c) met every rw row at tt_025C_1v80, with 0.187 ns from wordline low to
       precharge (design notes).
   * - DR-2
     - high
     - Corner runs have no mismatch, so a chain cut until 20 mV reaches the latch still reads
       right.
     - rw prints the least signed data-line difference at SAE over every read and bit.
     - Row ``sense_margin`` (at least 80 mV at every corner, 75 mV beyond the systematic
       offset). The planted sense-timing fault is the one of RV-8.
   * - DR-3
     - high
     - Writing all words and then reading them times no read that follows a write on the same
       column.
     - rw runs column-major, write a then read a-4, 131 cycles, with every cell preset to the
       complement of its final data.
     - rw itself. The sequence is the title line of ``benches/rw.sp``.
   * - DR-4
     - medium
     - An active-low NOR output through one inverter would drive the selected wordline low and
       the other fifteen high.
     - ``hs_wldrv`` is NOR3 followed by two inverters.
     - Rows ``one_wordline`` (``wl_high_max`` at most 1) and ``no_wordline_between``
       (``wl_high_idle`` equal to 0). Met at the four corners where rw ran, listed for ss.
   * - DR-5
     - medium
     - One select for both pass pairs joins BL and BLB through the latch during writes, and a
       WDL left low drags a bitline when its pass pair opens.
     - Separate read (``RSEL_N``) and write (``WSEL``) selects. WDEN ends with BUSY, WDL and
       WDLB are restored by PMOS, and WSEL stays open until precharge comes on.
     - Row ``unwritten_bitline_droop`` (``bl_droop_mv`` at most 100 mV) at every corner, after
       the fixes of RV-3.
   * - DR-6
     - high
     - Always-on flops clocked through power-down draw 17 to 29 uA at ff and 100 C.
     - The sequencer clock is CLK OR PD. The power-down flop in ``hs_pdctl`` is clocked by
       CLK OR PDS, so it too stops once set.
     - leak at ff_100C_1v98 with CLK at 200 MHz, with the sequencer as its routed kit cells in
       transistors (``netlist/hs_wake_seq_cells.spice``). The wake testbench keeps the
       sequencer in d_cosim.
   * - DR-7
     - high
     - Cold wake runs keep VDDP near VDD through 1 us and never precharge from floated
       bitlines.
     - The wake testbench starts with VDDP, bitlines, data lines and wordlines at 0 V by .ic.
     - wake at every corner, rows ``wake_time``, ``retention_100c`` and ``wake_errors``
       (RV-6).
   * - DR-8
     - medium
     - The wake count was read two ways, giving 23.5 ns or 18.5 ns for WK=1.
     - READY rises at the (WK+1)-th rising edge of CLK OR PD that samples PD low.
     - wake at WK=0 at every corner, rows ``wake_time_wk1`` and ``wake_errors_wk1`` at WK=1.
       The logic testbench checks READY's edge for WK = 0 to 3 at 5 ns and 4 ns (row
       ``logic_bench``, case LG-1 below).
   * - DR-9
     - medium
     - PD raised just after the last access clamped its wordline early, so a read returned 0000
       and a write was left half done.
     - PD is sampled by the power-down flop at the next rising edge, so the access in flight
       ends first. Q is held by ``hs_out`` through power-down.
     - wake launches a write and then a read at the edges that two short power-downs follow,
       and reads both back after wake-up. Both came back right at every corner.
   * - DR-10
     - medium
     - ``hs_ctrl`` comes up in any state, and a pending write could fire on bitlines at 0 V once
       the clamps release.
     - The clamp clears the cycle latch and, through a latch closed while CLK is high, gates
       the start pulse, so precharge is on while the clamps hold and a release while CLK is
       high starts nothing before the next edge.
     - ``make pending-write`` (outside CI, design notes). Without a latch on the clamp, a write
       latched at an edge 0.14 to 0.57 ns before the clamps released was carried out at tt, sf
       and fs. CLAMP_N now passes a latch that is transparent only while CLK is low and is reset
       by CLAMP_N, and the same write was blocked at tt, sf and fs with every word kept.
   * - DR-11
     - high
     - Flops on the address path, a kit latch on Q and a chain sized for the weak cell gave
       4.44 ns at the slow corner.
     - Address latches are transparent while CLK is low, the output latch is ``hs_out`` with no
       kit latch in series, and the chain is set for the slow corner.
     - Row ``access_time`` at every corner. ``make read-seeds-fs`` runs the read testbench
       with 20 seeds at fs_000C_1v62 (design notes): no errors, but 5 seeds under 80 mV of
       margin, which stays listed.
   * - DR-12
     - high
     - The kit's sf and fs sections shift the devices opposite to their names, so the plan's
       read and write corners were the easy ones.
     - Corners sf_100C_1v62 (read stability) and fs_000C_1v62 (write, weak cell).
     - snm at every corner with hold SNM and write margin beside the read SNM. ``make
       crossings`` ran sf_000C_1v62 and fs_100C_1v62 (design notes).
   * - DR-13
     - high
     - The first run plan took 430 to 570 CPU-minutes.
     - The wake and leak testbenches start from .ic states and rw is 131 cycles.
     - The README records the wall time of the CI run and of each testbench at typical.
   * - R-1
     - high
     - The address latches reopened when CLK fell while the self-timed cycle still had a
       wordline high, so a late address change moved the wordline of an access in flight.
     - The latches close on LCK = CLK OR BUSY, so they reopen only with CLK low and the cycle
       finished. hs_predec and the column latches in hs_ctrl share LCK.
     - rw runs with a 30 % CLK high phase and inputs launched by kit flops. The hold at the
       rising edge is RV-1.
   * - R-2
     - high
     - Each word read once just after the next write, from an unknown start, passes a decoder
       with an address bit stuck and writes that disturb another column.
     - Every cell is preset by .ic to the complement of its final data, the data alternate by
       row, column and bit, and all 256 cell nodes are compared at the end.
     - rw ``errors`` counts wrong Q bits and wrong cells.
   * - R-3
     - high
     - No row held the 75 mV sensing margin, so an early SAE passed.
     - Row ``sense_margin``.
     - The row runs on nominal cells. The weak cell is RV-4.
   * - R-4
     - medium
     - The output latch was protected only in the power-down state, so Q could be lost while
       VDDP and hs_ctrl came up.
     - The enable of ``hs_out`` is a NAND of OLE and CLAMP_N on the always-on supply, so it is
       held off until the clamps release, which is after VDDP and the bitlines are up.
     - wake counts ``hold_errors``: Q must keep its old word until the first read after
       wake-up, and the word of a read in flight through a short power-down.
   * - RV-1
     - high
     - At ss_000C_1v62 the input latches closed 0.4 to 0.5 ns after CLK (``or2_2`` to LCK,
       LCK_N, pass pair), after inputs that changed at 0.25 ns. In rw the read of row 0 handed
       its wordline over to the next cycle's row, and a later write raised two wordlines.
     - Every input passes through a delay gate ahead of its latch in ``hs_ctrl`` and
       ``hs_predec``, so the latch closes before an input that changes one kit flop CLK to Q
       after the edge can reach it. The start pulse is longer so that the cycle latch still sets
       at ff_100C_1v98 with a loaded CLK edge.
     - Row ``hold_margin`` on the hold testbench at every corner (kit flop CLK to Q less the
       macro's hold). rw and wake at ss_000C_1v62 with rows ``write_read_200mhz``,
       ``one_wordline`` and ``wake_errors``. Setup and hold per corner are in the README.
   * - RV-2
     - high
     - ``hs_out`` pulled its inner node low through a 2.0 um stack but high only through the
       0.42/0.5 keeper, so Q fell about 0.5 ns after Q rose.
     - Each side of the output latch has a 2.0 um PMOS pull-up driven by a NAND of the opposite
       amplifier output and the enable.
     - Row ``access_time`` at every corner, which rw takes over both edges of Q.
   * - RV-3
     - medium
     - Both restore PMOS of ``hs_wd`` were off during the pulse, so the unwritten data line
       floated and the old cell pulled its bitline down by 1.1 to 1.3 V.
     - The side that is not pulled down is held high through the pulse. ``hs_colfe`` has a
       cross-coupled bitline keeper. In a write the wordline now waits for the write select
       itself (WSA, then a ``dlygate4sd3_1``), and in the drawn slice BL0 and BLB0 no longer
       run side by side (coupling 9.46 fF before, 1.90 fF after; design notes).
     - Row ``unwritten_bitline_droop`` at every corner. Met on the schematic slice, then missed
       with the extracted slice (314 to 456 mV, CI run of commit 92bc391); 58 to 84 mV in
       14-cycle scratch runs of the fixed design at the five corners, and judged on the whole
       rw in CI (README results).
   * - RV-4
     - high
     - The sense margin was measured only on nominal cells.
     - The read testbench reads a cell whose access device is sized to the 4-sigma-low read
       current at fs_000C_1v62, in a loaded schematic column, at every corner, and the same
       testbench runs 20 mismatch seeds.
     - Rows ``weak_cell_margin``, ``read_seeds`` and ``read_seeds_margin``. ``make
       read-seeds-fs`` runs the 20 seeds at fs_000C_1v62 (design notes).
   * - RV-5
     - medium
     - RDL and RDLB had no idle level, so every read began by sharing a history-dependent
       charge with the selected bitlines.
     - ``hs_sa`` pulls both data lines to VDDP while precharge is on.
     - Row ``read_disturb`` (lowest high node of the read cell) on the read testbench, which
       reads after writes and after a long idle.
   * - RV-6
     - medium
     - Wake errors were judged only in the 100 C runs, so 32 errors at ss_000C_1v62 passed.
     - Wake errors are judged at every corner's own temperature.
     - Row ``wake_errors``.
   * - RV-7
     - high
     - The kit's mismatch depends on W and L alone, so a layout asymmetry shifts every seed alike
       and the sigma row cannot see it.
     - The offset with no mismatch is held at 5 mV or less, and the margin rows ask for 80 mV,
       75 mV beyond that bound.
     - Row ``sa_offset_systematic`` on the extracted slice at every corner. The layout fault
       (a via left off the write data line) is caught by lvs.
   * - RV-8
     - high
     - A chain two stages short still leaves about 200 mV for the weak cell, so that planted
       fault would not be caught.
     - The planted sense-timing fault started the chain at CLK instead of BUSY, a wiring slip in
       ``hs_timing``. The second read path starts the chain one gate from CLK anyway, so the
       fault now ties the gates of the chain's two capacitors to VSS, a wiring slip in
       ``hs_saechain`` that fires SAE about 0.3 ns early.
     - Fault ``chain_capacitors_open`` on ``weak_cell_margin`` (5.4 and 12.1 mV at fs_000C_1v62
       and tt_025C_1v80 in a scratch run of commit 0b19378 with the fault).
   * - RV-9
     - high
     - Ideal capacitors in ``hs_column`` and ``hs_slice`` would fail LVS of the drawn slice.
     - The estimated loads sit on the three schematic columns in ``hs_bit``, sized from the
       extraction of the drawn slice.
     - lvs in ``signoff/hs_slice.toml``. The read testbench's weak cell is in a loaded
       schematic column.
   * - RV-10
     - medium
     - The plan came to about 93 minutes of CI, and rw and wake were over their time-point
       budgets.
     - Budgets of 15,000 time points for rw and 6,000 for wake, a read testbench under 1,200
       transistors and 2,000 points, and under 540 CPU-minutes in all.
     - The timed CI run in the README: commit 5e123ab took 103.0 minutes and 647
       CPU-minutes on 8 cores, over the 90 minutes, which stays listed (design notes). rw
       runs at a charge tolerance of 2.5e-14 C and wake at 2e-14 C, and both are within their
       budgets (rw 11,273 to 13,251 points, wake 3,537 to 4,021).
   * - RV-11
     - medium
     - Inputs changed 0.25 ns after the edge gave 80 ps more hold at ff than a kit flop would.
     - rw and wake launch their inputs from kit ``dfxtp_1`` on the bench clock.
     - rw, wake and the hold testbench at every corner.
   * - RV-12
     - medium
     - ``make`` ran rw for 41.5 minutes before printing a figure.
     - ``make`` builds the schematics, the sequencer and the drawn slice and runs the read
       testbench at tt_025C_1v80. rw is the target ``make rw``.
     - The README gives the time of ``make`` on a clean clone.
   * - RV-13
     - high
     - CI took 103 minutes and 647 CPU-minutes on 8 cores, near the 120 minutes at which CI is
       stopped, and more than five hours on a 2-core machine.
     - Every whole-macro testbench runs KLU from a preset start (RV-15); the offset, read and
       hold testbenches avoid a reparse and an operating point per bisection step; rw, wake,
       hold, read and offset run with device bypass, and the simulators' heaps get transparent
       huge pages. Budgets of 240 CPU-minutes and 45 minutes, and per run: rw 12, wake 4, read
       0.5, offset 0.2 and hold 2 CPU-minutes.
     - The CI run of commit 506a6f1, timed with ``/usr/bin/time -v`` in the README: 35.0 minutes
       and 231 CPU-minutes. With the second read path (RV-14) the CI run of commit 0b19378 took
       72.7 minutes and 453 CPU-minutes, over both, listed in ``signoff/pending`` (ci-time). The budgets a run still missed (rw, hold) are listed in
       ``signoff/pending`` with their best figures and the attempts in the design notes (cost of
       the testbenches).
   * - RV-14
     - high
     - The macro read slower than the voltage-sensing peer at every corner (1.73 against 1.31 ns
       at tt, 2.78 against 2.56 at ss). CLK reached the wordline through seven gates, and the
       latch pulled a data line to 0 V and the selected bitline to 0.34 to 0.39 V through the
       read pass pair, which the datasheet's account of sensing denied.
     - Second revision of the read path with a stage budget of 1.12 ns at tt and 1.92 at ss:
       RV-16, RV-17 and RV-20 below, SAE and OLE one stage from the chain's NAND, a latch pair of
       the same area with a shorter channel, and the output latch's set and reset doubled.
     - rw's access time at every corner against the peer's, and the read testbench's stages, in
       the datasheet (CI run of commit 0b19378): 1.23, 1.85, 0.96, 1.48 and 1.52 ns at tt, ss,
       ff, sf and fs against 1.31, 2.56, 0.89, 1.80 and 1.68. ff_100C_1v98 is still slower
       than the peer and is listed in ``signoff/pending`` after three recorded attempts (design
       notes, second read path). The datasheet's account of sensing now says that the bitlines
       fall in a read.
   * - RV-15
     - low
     - The read testbench preset only row 0, so rows 1 to 15 of the read column started at 0.57
       to 0.69 V on both nodes.
     - Every whole-macro testbench starts each cell, the cycle latch, the output latches and its
       launch flops from ``bench_preset``, and the read and offset testbenches preset every cell
       by ``.ic``. Nodesets were dropped, since gmin stepping ignores them.
     - rw, wake and leak fail on a transient operating point (``meas/ngspice_log.py``).
       Scratch operating points of rw at tt, ff, sf and fs and of wake at ff, sf and fs left no
       preset node on the wrong side and no node near mid-rail.
   * - RV-16
     - high
     - The start gate fires for writes too, so a wordline driven from it would rise 0.3 to
       0.4 ns before the write select opens at ff_100C_1v98, and the old cell would pull down
       the bitline that the write leaves high.
     - Only a read latched while CLK is low (``RD_L``) lets the start pulse drive the wordline
       enable. A write's wordline still comes through BUSY and the write select (WSA and a
       delay gate).
     - ``unwritten_bitline_droop`` at every corner (68.5 to 79.2 mV against 100 mV) and rw's
       ``wr_bl_lead_min_ns``, the written bitline's least lead over the wordline, 0.30 to
       0.55 ns (CI run of commit 0b19378).
   * - RV-17
     - high
     - With precharge release and the read select left behind BUSY, moving only the wordline
       earlier would shorten the time the cell has before SAE from about 0.45 to 0.15 to 0.2 ns.
     - The start pulse also releases precharge and the data lines' idle level and turns on the
       read select, each on its own branch, and the chain is sized from the latest of the three
       edges.
     - The read testbench prints the three edges, SAE and the window between (0.31 to 0.52 ns,
       datasheet); ``weak_cell_margin`` at every corner (104.4 to 125.5 mV) and ``make
       read-seeds-fs``, 20 seeds at fs_000C_1v62 with 92.9 to 118.8 mV (commit 8b1bdfe).
   * - RV-18
     - high
     - With KLU one rw run is about 24 CPU-minutes, so ten rw runs would take the whole 240.
     - The operating point of rw fell from about 390 s to 4 s and the transient by half; its
       sources change on the clock's breakpoints, it runs with device bypass, its presets let
       go through a switch, and its heap is on huge pages. The truncation tolerance, Newton
       tolerances and inputs from two toggling reference flops were tried and not taken.
     - rw at tt and ss before and after in the design notes; 14.0 to 16.4 CPU-minutes a run in
       the CI run of commit 506a6f1 (ten runs 155 of its 231 CPU-minutes), over its budget of
       12, listed in ``signoff/pending``.
   * - RV-19
     - medium
     - ``model_access_tt`` held the model to 10 % about the datasheet's 1.75 ns, which a faster
       macro fails, and its planted fault (a small BUSY buffer) leaves the access path once the
       start pulse drives the read.
     - The row is now 1.143 to 1.397 ns, 10 % about the datasheet's 1.27 ns at typical, and the
       fault draws the chain's two gate capacitors 2.5 times too wide, which moves SAE and Q
       later. SAE's ``inv_8`` placed as an ``inv_1`` or an ``inv_2`` was tried first: the first
       broke the read in a scratch model run, and the second shifted the model by 15 % with the
       long-channel chain (commit 8085d8d) but broke the read with the capacitor chain in the CI
       run of commit 0b19378, where no amplifier output moved and the model could not be fitted.
     - A scratch model run of commit 0b19378 with the fault gave 1.625 ns against 1.219 ns in
       CI; the CI run of commit 6e5d0c0 catches it by ``model_access_tt``.
   * - RV-20
     - medium
     - An isolation pair that opens at SAE leaves the wordline up, so the cell keeps taking
       charge from the bitline and data line, and a latch cut off at SAE resolves a voltage, not
       the data-line current difference.
     - The latch stays joined to the data lines as SAE fires, the isolation pair opens two
       inverter delays later, and bit 0's outputs end the read select. The gate that fires SAE
       ends the wordline's hold. The pair is W/L 2.0/0.25 like the latch's pairs in area, drawn
       ABBA around the load pair in ``layout/hs_slice.tcl``.
     - rw prints the lowest selected bitline and data line in reads: in the CI run of commit
       1fed14a the data lines stay at 0.83 V or more and the bitlines fall to 0.06 to 0.21 V,
       the wordline ending 0.39 to 0.84 ns after SAE. Active power at tt is 1.25 mW, over the
       0.8 mW aimed at, listed in ``signoff/pending`` after three recorded attempts (design
       notes, power by supply branch). The offset rows on the extracted slice: systematic -0.35
       to 4.98 mV, sigma in the README.
   * - RV-21
     - high
     - A read was not ended at the decision: its wordline fell 1.0 ns after SAE at tt_025C_1v80
       through RDONE_N, RH, WHOLD and an ``a31oi_4``, and the start pulse held it too.
     - ``hs_wlen`` replaces the ``a31oi_4``: TRIG_N, from its own ``a32oi_2`` on CHAIN, cuts
       the foot of every branch that pulls WLEN_N low and raises WLEN_N through its own 4 um
       PMOS, two gates from the chain. The read select still ends at the resolved latch.
     - Rows ``sae_to_wordline_low`` (0.50 ns) and ``sae_to_wordline_low_typical`` (0.30 ns) on
       the read testbench's ``t_sae_wl_ns``, which also prints ``t_pre_back_ns`` and
       ``bl_min_v``; rw prints ``rd_bl_min_v`` and ``rd_dl_min_v``. In the CI run of commit ee045c7
       SAE to WL low was 0.18 to 0.28 ns.
   * - RV-22
     - high
     - A write filled the period at ss_000C_1v62: wordline up 2.33 to 2.41 ns after CLK, precharge
       back 4.79 to 4.91 ns after it, and rw at 250 MHz failed at the three 1.62 V corners.
     - A write ends one buffer after its dummy wordline rises, and precharge returns once the
       dummy wordline is detected low (design notes, third revision).
     - Row ``write_cycle_end`` (``wr_pre_max_ns`` at most 3.5 ns at 200 MHz, every corner); rw
       prints ``wr_wl_up_max_ns``, ``wr_wl_low_max_ns`` and ``wr_pre_max_ns``; the stretch row
       ``write_read_250mhz_stretch``. In the CI run of commit ee045c7 the latest write's
       precharge was back 3.22 ns after CLK at ss_000C_1v62, and rw at 250 MHz had no error at
       any corner.
   * - RV-23
     - high
     - The systematic offset at ff_100C_1v98 was 4.975 mV of 5, about 20 mV for each fF between
       the latch nodes' wiring.
     - Column 0's bitlines are drawn as a shielded matched pair, ISO's vertical is a pitch further
       from RDLB, and the offset testbench ends the read select from the resolved latch as the
       macro does. The latch nodes' neighbours are not yet mirrored (``signoff/pending``).
     - ``sa_offset_systematic`` at every corner; the offset testbench prints ``shift_1ff_mv``.
   * - RV-24
     - medium
     - The offset sigma rose to 12.35 mV with the latch pair at W/L 4.0/0.15; hs_sa's comment
       still gave 2.0/0.3.
     - Runs that froze one device group's mismatch at a time put the spread in the latch NMOS
       pair (0.62 mV without it), so the pair went to W/L 8.0/0.15; every size comment in
       ``hs_sa`` was read against its device.
     - ``sa_offset_sigma`` and ``sa_offset_sigma_extracted``.
   * - RV-25
     - medium
     - Power-down current at ff_100C_1v98 was 4.47 uA of 5.
     - The header is an HVT PMOS (W 102 in 34 fingers of 3 um), whose off current at VDDP = 0 V
       is 1.5 nA against 4.45 uA; the leak testbench prints each always-on block's share.
     - ``pd_leakage`` at every corner, with ``i_header_ua``, ``i_out_ua``, ``i_pdctl_ua``,
       ``i_seq_ua`` and ``i_array_ua``.
   * - RV-26
     - medium
     - CI took 72.4 minutes and 480 CPU-minutes, and blocks joined without being timed.
     - Each change was timed in rw side by side over the first 24 cycles before it joined (design
       notes, third revision).
     - ``.ci/run`` on a clean clone, the README's run-time table; ``ci-time`` in
       ``signoff/pending`` while it misses.
   * - RV-27
     - medium
     - The hold testbench's CLK carried less load than the macro's.
     - Its CLK carries ``hs_pdctl``, the sequencer's clock tree and 10 fF of wire, and the macro
       netlist has the same 10 fF.
     - ``hold_margin`` at every corner, with hold and set-up printed per input.
   * - RV-28
     - low
     - CLK to WL was 0.44 ns at tt (budget 0.35) and 0.65 ns at ss (0.60).
     - Not met: the wordline driver's three stages from WLEN_N take 0.28 ns of it at tt, and
       resizing them gained about 10 % on paper.
     - The read testbench's ``t_wl_ns``; ``clk-to-wordline`` in ``signoff/pending``.
   * - RV-29
     - low
     - The stimulus that the scripts write sat in ``benches/`` among the hand-written decks.
     - Written into ``tests/cases/`` by their generators, each naming its generator on its first
       line.
     - ``meas/tests/test_cases.py``.
   * - RV-30
     - high
     - A write could not end 1.5 ns before the edge at ss while its wordline rose 2.3 ns after
       CLK, and the chain ran in writes.
     - The start pulse releases precharge and opens the write selects and drivers; the wordline
       rises once the replica write path's bitline is below half the supply; precharge returns
       on the dummy wordline; the chain runs in reads only.
     - ``write_cycle_end``; ``unwritten_bitline_droop`` at ff_100C_1v98; rw prints
       ``wr_chain_busy_max_v`` (CHAIN's level as the next BUSY rises); the read testbench's
       weak-cell write at fs_000C_1v62.
   * - RV-31
     - medium
     - Ending reads early cannot bring active power to 0.8 mW; the growth was in the periphery.
     - rw prints each supply branch's energy a cycle. No cut was made in this revision
       (``active-power`` in ``signoff/pending``).
     - rw's ``e_ctrl_pj``, ``e_predec_pj``, ``e_wldrv_pj``, ``e_bit0_pj`` to ``e_bit3_pj``,
       ``e_vdd_pj`` and ``rd_ubl_sae_min_v``.
   * - RV-32
     - medium
     - The replica timer's detector mismatch is not averaged by its cells.
     - Not built yet: part of the replica-bitline sense timer.
     - ``hs_rbl`` in ``signoff/pending``.
   * - RV-33
     - medium
     - The planned TSEL coverage tied mode to data.
     - Not built yet: part of the replica-bitline sense timer.
     - ``hs_rbl`` in ``signoff/pending``.
   * - RV-34
     - medium
     - A trigger that ended the read select too would starve the joined latch of cell current.
     - The trigger ends only the wordline; the read select ends at the resolved latch (RH).
     - The read testbench prints ``t_rsel_iso_ns``, the read select's turn-off after ISO.
   * - RV-35
     - medium
     - BL0 and BLB0 carried 18.8 and 31.3 fF of wiring.
     - Drawn as a matched pair with VSS shields between and beside them; BLB0 takes the nearer
       track in the precharge channel.
     - ``make layout`` prints the pairs' wiring (``layout/bitline_caps.py``); the offset
       testbench's ``bitline_offset_mv``.
   * - RV-36
     - medium
     - Set-up of EN, WE, A[1:0] and D was 0.66 ns at tt and 1.10 ns at ss, and the README compared
       access alone with the peer, whose inputs go through flops.
     - EN, WE and A[1:0] reach their latches without delay gates, RD_L comes straight from
       WE_L, and the latches reopen as a cycle's end fires. The README and datasheet give set-up
       beside access.
     - The hold testbench's set-up per input and ``hold_margin``: in the CI run of commit
       ee045c7, 0.79 ns for EN and WE at ss_000C_1v62 and a hold margin of 0.107 ns or more.
   * - RV-37
     - high
     - At ss a read's reset ran to the next edge, so a read after a read could end early.
     - PRE_N precharges the latch nodes; RDONE_N reads them only while SAE is on.
     - rr: ``read_after_read_200mhz``, ``read_reset_before_edge``, ``sense_margin_after_read``.
   * - RV-38
     - medium
     - A write after a read needs WE_L high before the edge, and WE rising was never timed.
     - Measured; within the EN and WE set-up at every corner.
     - The hold testbench's ``setup_we_write_ns``, counted in ``setup_ctrl_ns``.
   * - RV-39
     - high
     - Kit cell netlists lack junction areas and wiring; the set-up table ran short, and a write
       after a read was lost at it.
     - hold simulates the kit's cells extracted from their layout; the table is taken from it.
     - ``setup_table_write_after_read``
   * - RV-40
     - high
     - The set-up table was taken on a slow ``buf_2`` clock edge; on a clock tree's edge D at the
       table was not latched.
     - hold drives CLK from a kit ``clkbuf_8``; the table is retaken there, with a guard band.
     - ``setup_table_d``, ``setup_table_write_after_read``

Model and logic
---------------

The cases below were worked through when the real-number model, the sequencer's testbench and
its flow were built. Each is covered by the row or run in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix as built
     - test or run
   * - LG-1
     - medium
     - DR-8's two readings of the wake count differ by one edge, and a count that is one edge
       early lets the first read meet bitlines that the clamps still hold.
     - READY rises at exactly E(WK+1), and the model refuses an access at that edge, so the
       first read is at E(WK+2).
     - ``logic_bench``: READY low at every edge before E(WK+1) and high from it, WK = 0 to 3, at
       5 ns and 4 ns. The planted fault ``ready_one_edge_early`` is caught by it.
   * - LG-2
     - medium
     - RST_N asserted while CLK is stopped must still clear READY, and a release that races an
       edge could count that edge.
     - The sequencer clears asynchronously on RST_N low or PD high, and RST_N is released after
       an edge.
     - ``logic_bench``: reset with the clock stopped and in the low phase, READY's edge counted
       again after each release.
   * - LG-3
     - medium
     - PD raised again during the wake count, or high for one cycle only, could leave the count
       running and raise READY early.
     - PD clears the count at once. The power-down flop takes PD at the next edge.
     - ``logic_bench``: PD raised two edges into a WK = 3 count, and a one-cycle PD pulse with Q
       held and the data kept.
   * - LG-4
     - medium
     - An access launched before READY would meet a periphery that is still coming up.
     - The datasheet forbids it. The model does not perform it, leaves the array and Q alone,
       and counts it.
     - ``logic_bench``: a write and a read before READY, the second at the edge that raises
       READY. The transistor case of a write latched while the clamps hold is DR-10.
   * - LG-5
     - low
     - The output latch powers up at either level, so Q is unknown until the first read.
     - The model starts Q at 0 and READY low, and every output is driven from the first edge.
     - ``logic_reset``: Icarus counts X and Z on Q and READY at every edge and half period from
       reset on.
   * - LG-6
     - low
     - The flow's hold repair puts delay gates on PD ahead of the flops' clears, so in the routed
       sequencer READY falls up to about 3 ns after PD at the slow library instead of at once.
     - Nothing in the macro samples READY while PD is high, and SCLK is held high, so the delay
       is harmless. The recovery and removal checks on PD and RST_N hold it.
     - ``flow_setup_slack`` and ``flow_hold_slack`` (worst over the slow and fast libraries,
       5 % derate).
   * - MD-1
     - medium
     - A model whose stage delays are cut at the wrong nodes adds up to a different access time
       than the transistors, with no single stage visibly wrong.
     - Each stage is timed in its own block run with the real loads of the next stage, and the
       model bench also times the same stages in its short whole-macro read.
     - ``model_agreement`` (15 % at tt) compares the model's access time with the whole-macro
       read in the same run.
   * - MD-2
     - low
     - The sequencer's power-down current from the kit's Liberty was about 25 times the kit's
       transistor netlist for a dfrtp_1 held in reset at ff and 100 C.
     - The leak testbench simulates the routed sequencer in transistors.
     - ``pd_leakage`` at ff_100C_1v98.
   * - MD-3
     - medium
     - The model's defaults were the first cut's, 1.72 ns of access at tt against 1.27 ns.
     - Defaults typed from the model bench's tt fit.
     - ``model_as_shipped`` (15 % at tt), the model with no parameter passed.

