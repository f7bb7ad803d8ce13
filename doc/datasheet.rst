holdsense datasheet
===================

holdsense is a 64-word by 4-bit single-port SRAM macro for SKY130 at 1.8 V. Every access starts
at a rising edge of CLK and runs self-timed from there. Reads use hybrid current-mode sensing,
and a power-down mode keeps the array and Q on VDD while the periphery is switched off.

The column slice is drawn and every whole-macro figure is simulated with its extracted netlist.
Where a figure below names an older run, it is from the first cut's schematic and is kept until
that run is repeated. The rows of the specification, with their figures at every corner, are in
the table of the README. This page gives the figures beside them.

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
     - 5.0 ns (200 MHz) is the specified rate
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
     - wake count
   * - RST_N
     - in
     - asynchronous reset of the wake-up sequencer
   * - READY
     - out
     - high when the macro may be accessed
   * - VDD, VSS
     - supply
     - one supply, the periphery supply VDDP is internal

Timing
------

Inputs are held by transparent-low latches that close at the rising edge of CLK and reopen once
CLK is low and the internal cycle has ended. Each input passes a delay gate ahead of its latch,
so the macro needs less hold than a kit ``dfxtp_1`` clocked by the same edge gives. The
testbenches launch every input from such a flop on the macro's CLK. The table gives the set-up
and hold that the hold testbench measured (commit b15870e, schematic), found by moving one group
of inputs against the edge until the access goes wrong. A negative hold means the input may
change before the edge.

.. list-table::
   :header-rows: 1

   * - corner
     - set-up, A[5:2] (ns)
     - set-up, EN, WE, A[1:0], D (ns)
     - hold (ns)
     - kit flop CLK to Q (ns)
     - hold margin (ns)
   * - tt_025C_1v80
     - 0.162
     - 0.298
     - 0.001
     - 0.168
     - 0.167
   * - ss_000C_1v62
     - 0.268
     - 0.513
     - 0.018
     - 0.281
     - 0.262
   * - ff_100C_1v98
     - 0.106
     - 0.221
     - 0.004
     - 0.130
     - 0.126
   * - sf_100C_1v62
     - 0.215
     - 0.397
     - 0.015
     - 0.195
     - 0.180
   * - fs_000C_1v62
     - 0.171
     - 0.360
     - -0.021
     - 0.217
     - 0.238

Q changes only on a read.

READY rises at the (WK+1)-th rising edge that samples PD low, and the first access may be
launched at the edge after that. The least WK for a period is the one that puts the (WK+1)-th
edge after the clamp release, which came 1.35 to 2.52 ns after PD fell in the wake runs below
and up to 2.78 ns at the crossing sf_000C_1v62 (design notes). PD falls 0.5 ns after an edge,
so WK = 0 serves at every period of 3.3 ns or more.

Results
-------

Cell (snm testbench, schematic cell, CI run of commit 0c57c0c):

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

Wake-up (wake testbench, WK = 0, 5 ns period, times after PD falls; CI run of commit
0c57c0c, extracted slice):

.. list-table::
   :header-rows: 1

   * - corner
     - VDDP at 95 % (ns)
     - clamp released (ns)
     - first correct Q (ns)
   * - tt_025C_1v80
     - 1.05
     - 1.86
     - 11.50
   * - ss_000C_1v62
     - 1.43
     - 2.52
     - 12.36
   * - ff_100C_1v98
     - 0.69
     - 1.35
     - 11.17
   * - sf_100C_1v62
     - 1.30
     - 2.49
     - 11.89
   * - fs_000C_1v62
     - 1.43
     - 2.16
     - 11.82

Power-down current at ff_100C_1v98 with CLK at 200 MHz (leak testbench, same CI run): 4.11 uA
drawn by the macro's transistors and 0.11 uA estimated for the wake-up sequencer from the kit's
Liberty at ff_100C_1v95, 4.23 uA in all, against 5 uA.

Plots
-----

The plots are made by ``meas/plots.py`` from the run folders of the CI run of commit 0c57c0c (rw
and wake at tt_025C_1v80 with the extracted slice, snm at sf_100C_1v62, the corner of the least
read SNM).

.. image:: rw_read_tt.png

.. image:: wake_tt.png

.. image:: snm_read_butterfly.png
