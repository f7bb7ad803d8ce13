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
44 to 92 ps at 200 ps. The rw testbench takes a largest step of 100 ps, and the wake and leak
testbenches, whose figures have more room, 200 ps.

Sense chain longer than the bitline needs
-----------------------------------------

The first chain of six long-channel inverters put SAE 0.96 ns after the wordline at
tt_025C_1v80, when the read bitline had already fallen to about 0.3 V and the data lines were
almost 0.5 V apart. The chain is now three L 0.3 inverters and one L 0.15 inverter, which puts SAE
0.63 ns after BUSY at tt_025C_1v80 (one-bit scratch deck). The margin at the weak corner is held by the row
``sense_margin``.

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
breakpoints set the step at edges, with a largest step of 200 ps, and the wake and leak
testbenches start from .ic states.
