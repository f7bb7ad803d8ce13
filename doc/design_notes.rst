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
parameters" for every block. The Makefile now runs xschem from ``xschem/`` with
``--rcfile xschemrc`` and rejects a netlist without its ``.subckt`` line or with a missing
symbol. Note also that xschem takes only the last ``--tcl`` option, so the two settings are given
in one.

Whole-macro set-up time
-----------------------

The whole macro with its bench drivers is about 2,800 transistors. One ngspice run at
tt_025C_1v80 spends 170 to 180 s in set-up before the first time point and about 45 ms on each
time point after it (scratch deck, one thread). Leaving the full kit standard-cell library out of
the deck saved no set-up time, so the count of devices sets it. The rw testbench therefore lets
breakpoints set the step at edges, with a largest step of 200 ps, and the wake and leak
testbenches start from .ic states.
