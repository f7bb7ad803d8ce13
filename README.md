# holdsense

holdsense is a 64-word by 4-bit single-port SRAM hard macro on SKY130 at 1.8 V for the
flow-lookup and descriptor tables of a network switch chip. It reads with hybrid current-mode
sensing: the selected column's PMOS pass pair and a PMOS isolation pair feed the cell current
into an equalized cross-coupled latch, SAE from a chain that follows the cell current fires the
latch while it is still joined to the data lines, and the isolation pair then lets it finish on
its own nodes. Precharge returns the latch's own nodes to VDDP with the data lines, so every read,
a read right after a read too, starts from an idle amplifier. A read is started by the clock edge itself: the wordline, the release of
precharge and the read select are each one gate from CLK, and the event that fires SAE ends the
wordline. A write starts the same way, and a dummy wordline and a replica of the write path time
the rest of its cycle. A pfet header gates the periphery in power-down, while the
array, the wordline clamps and the output latches stay on VDD, and a wake-up sequencer raises
READY a pin-set number of clock edges after PD falls.

Every leaf block is an xschem schematic and the levels above are SPICE. The column slice
(hs_slice: 16 cells, precharge and keepers, the four column pass pairs, the sense amplifier and
the write driver) is drawn in Magic by `layout/hs_slice.tcl`, is DRC and LVS clean, and every
whole-macro testbench simulates its extracted netlist. The other three columns of each bit are
schematics carrying wire loads taken from that extraction.

![Drawn column slice](doc/hs_slice_layout.png)

The picture is made by `layout/plot_slice.py` from the GDS that `make layout` writes. The slice
is 7,498 um2 (CI run of commit a8842fb). The sense amplifier's latch sits behind a
PMOS isolation pair drawn ABBA around its load pair, and the latch's nodes run between their data
lines so that edges couple into both alike.

## Block diagram

```
            CLK EN WE A[1:0] D[3:0]          A[5:4]     A[3:2]
                     |                         |          |
     +---------------v--------------+    +-----v----+ +---v------+
     | hs_ctrl: input latches, start|LCK | hs_predec| | hs_predec|
     | pulse, cycle latch (BUSY),   |--->| PA_N[3:0]| | PB_N[3:0]|
     | RSEL_N, WSEL, WDEN, PRE_N,   |    +-----+----+ +----+-----+
     | SAE, OLE, TRIG_N             |<-- SO0, SOB0    |           |
     +--+------+-------+--------^---+    +-----v-----------v-----+
   CST  |      ^ CHAIN |TRIG_N  |        | 16 x hs_wldrv, clamp  |--- WL[15:0]
     +--v------+--+ +--v------+ |        +-----------^-----------+      |
     | hs_saechain| | hs_wlen |-+---- WLEN_N --------+                  |
     +------------+ +--^------+ |DWL, DWL_LOW                           |
                       | WRDY   +-- dummy wordline: hs_wldrv, a row's   |
                       |            load, hs_lowdet                     |
          replica write path: hs_wd, pass device, bitline load          |
                                                                        v
                           +---------------------------------------------------+
                           | 4 x hs_bit: hs_slice (column 0, 4 x hs_colmux,   |
      PD ----+             |   hs_sa, hs_wd) + 3 x hs_column (16 hs_cell,     |
             v             |   hs_colfe)                                       |
     +---------------+     +-----------------------------+---------------------+
     | hs_pdctl      |--CLAMP, HOLD_N, CLAMP_N           | SO, SOB
     | (always on)   |--HDR_G--> hs_header --> VDDP      v
     |               |--SCLK---> hs_wake_seq --> READY   4 x hs_out (always on) --> Q[3:0]
     +---------------+
```

## Results

The table gives the worst figure at each corner, all from the CI run of commit a8842fb
(`.ci/run` on a clean clone with an empty HOME, 8 cores; run time below). Every whole-macro
testbench (rw, rr, wake, leak, read, offset, model) simulates the drawn slice as extracted by Magic:
each run's `cells.spice` holds `hs_slice, extracted by Magic`, although signoff's `values.csv`
names the netlist "schematic" for every row. The sense-amplifier offset sigma is also measured
on the extracted slice alone by `signoff/hs_slice.toml`. snm, hold and seq simulate only
schematic blocks, and the model rows compare the real-number model with transistors. The hold
testbench simulates the kit's standard cells as extracted from the kit's layout, with their
junction areas and wiring (`make kitcells`); every other testbench takes the kit's SPICE
netlists of them, which carry neither, and is listed in `signoff/pending` for it. The set-up
and hold rows are the project's hold testbench with a kit `clkbuf_8` on CLK, from the CI run of
commit 3efc8d8 (the set-up of EN and WE given as the datasheet gives it, with its guard band, and
the hold margin without it) and, for the peer, the kit's Liberty of its input flops (`dfxtp_1`,
fast data edge). The datasheet gives every row with its margin
(`doc/datasheet.rst`).

| row | limit | tt_025C_1v80 | ss_000C_1v62 | ff_100C_1v98 | sf_100C_1v62 | fs_000C_1v62 |
|---|---|---|---|---|---|---|
| bit errors, rw at 200 MHz (each read after a write) | 0 | 0 | 0 | 0 | 0 | 0 |
| bit errors, rr at 200 MHz (reads back to back) | 0 | 0 | 0 | 0 | 0 | 0 |
| access time, CLK to Q (ns) | 4.0 | 1.27 | 1.91 | 0.98 | 1.51 | 1.58 |
| SRAM22 64x4 peer, schematic (ns) | | 1.31 | 2.56 | 0.89 | 1.80 | 1.68 |
| set-up of EN and WE, kit cells from their layout, `clkbuf_8` on CLK (ns) |  | 0.79 | 1.35 | 0.59 | 0.97 | 1.00 |
| write after a read at the datasheet's set-up of EN and WE (fails) | 0 | 0 | 0 | 0 | 0 | 0 |
| D at the datasheet's set-up of D (fails) | 0 | 0 | 0 | 0 | 0 | 0 |
| set-up of the peer's input flops, kit Liberty (ns) | | 0.05 | 0.12 |  |  |  |
| active power at 200 MHz (mW) | 2.5 | 1.319 |  |  |  |  |
| SA offset sigma, 40 seeds (mV) | 15 | 7.38 |  |  |  |  |
| read SNM (mV) | 150 min | 357 | 375 | 282 | 241 | 402 |
| wake-up, PD to first correct read (ns) | 20 | 11.1 | 11.5 | 10.9 | 11.4 | 11.2 |
| retention, bit errors after 1 us at 100 C | 0 | 0 | 0 | 0 | 0 | 0 |
| power-down current at 200 MHz CLK (uA) | 5 |  |  | 1.56 |  |  |
| model access time against the transistors (%) | 15 | 2.37 |  |  |  |  |
| model as shipped, no parameter passed, against the transistors (%) | 15 | 2.37 |  |  |  |  |
| logic testbench failures, reset unknowns | 0, 0 | 0, 0 |  |  |  |  |
| flow: violations, setup and hold slack (ns) | 0, 0 min, 0 min | 0, 1.782, 0.068 |  |  |  |  |
| sense margin at SAE (mV) | 80 min | 188.2 | 150.7 | 213.1 | 172.4 | 149.6 |
| sense margin at SAE, reads back to back (mV) | 80 min | 195.6 | 157.3 | 226.0 | 179.0 | 161.4 |
| amplifiers and chain idle before the next edge, reads back to back (ns) | 0 min | 1.95 | 0.24 | 2.65 | 1.29 | 1.27 |
| wordline low to precharge (ns) | 0 min | 0.200 | 0.296 | 0.151 | 0.234 | 0.257 |
| wordlines high at once, accesses and idle | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| unwritten bitline droop (mV) | 100 | 86.9 | 79.6 | 96.8 | 75.3 | 83.9 |
| latest write's precharge back after CLK (ns) | 3.5 | 2.10 | 3.24 | 1.65 | 2.53 | 2.61 |
| wake errors at the corner's own temperature | 0 | 0 | 0 | 0 | 0 | 0 |
| wake-up and errors with WK = 1 (ns, bits) | 20, 0 | 16.1, 0 |  |  |  |  |
| systematic SA offset (mV) | -5 to 5 | -0.487 | -1.351 | 0.815 | -0.073 | -0.754 |
| weak-cell sense margin (mV) | 80 min | 107.8 | 106.6 | 102.6 | 87.6 | 99.3 |
| read disturb, lowest high node (% of VDD) | 70 min | 97.4 | 97.5 | 97.1 | 97.1 | 97.6 |
| SAE to wordline low, read testbench (ns) | 0.30 at tt, 0.50 | 0.22 | 0.28 | 0.18 | 0.23 | 0.28 |
| read testbench, 20 seeds: errors and least margin (mV) | 0, 80 min | 0, 96.7 |  |  |  |  |
| hold margin, kit flop CLK to Q less hold, kit cells from their layout, `clkbuf_8` on CLK (ns) | 0 min | 0.295 | 0.528 | 0.199 | 0.337 | 0.337 |
| READY edge errors of the sequencer in d_cosim | 0 | 0 | 0 |  |  |  |
| model access time at typical (ns) | 1.143 to 1.397 | 1.236 |  |  |  |  |
| stretch: access time (ns) | 3.0 | 1.27 | 1.91 | 0.98 | 1.51 | 1.58 |
| stretch: bit errors, rw at 250 MHz (each read after a write) | 0 | 0 | 0 | 0 | 0 | 0 |

In the CI run of commit 3efc8d8, `signoff run signoff/holdsense.toml` ended in SIGNOFF PASS: all
40 rows were met and its three
planted faults were caught, the chain's capacitors cut off
(`tests/faults/chain_capacitors_open.patch`) by `weak_cell_margin`, READY one edge early
(`tests/faults/ready_one_edge_early.patch`) by `logic_bench`, and the chain's capacitors drawn
2.5 times too wide (`tests/faults/chain_capacitors_large.patch`) by `model_access_tt`. `signoff
run signoff/hs_slice.toml` ended in SIGNOFF PASS: DRC in KLayout and Magic, LVS with netgen,
extraction, its offset row (sigma 7.49 mV) and its planted fault (a via left off the write data
line) caught by lvs. The two stretch rows gate nothing, and both are met at every corner. The
items still open are in `signoff/pending`.

Every cycle ends by its own timing (design notes, third revision). A read's wordline falls 0.18
to 0.28 ns after SAE, a write starts from the clock edge as a read does and its wordline rises
once a replica of the write path shows the written bitline low, and precharge comes back once a
dummy wordline is low. The latest write at ss_000C_1v62 has precharge back 3.24 ns after CLK,
1.76 ns before the next edge at 200 MHz. rw alternates writes and reads, so its rows at 200 and
250 MHz show reads that follow writes. rr reads back to back at 200 MHz, each read of the word
opposite to the one before, in the same column or the next: at every corner the amplifiers,
their data lines and the chain are idle before the next edge (0.24 ns before it at
ss_000C_1v62, where the chain's delayed copy is the last), and reads after reads keep 157 mV of
sense margin or more. Reads back to back at 250 MHz have not been run. The amplifier's latch
nodes are precharged with its data lines, and bit 0's outputs end a read only while its SAE is
on (design notes, reads back to back at the slow corner).

The macro reads faster than the voltage-sensing peer at four corners and is 0.09 ns slower at
ff_100C_1v98, but its inputs need more set-up than the peer's flops (0.79 ns at tt and 1.35 ns at
ss for EN and WE on a clock tree's `clkbuf_8` edge, the larger of a read after an idle cycle and a
write after a read, with the kit's cells from their layout), so set-up plus access is 2.06 ns at
tt and 3.26 ns at ss here against about 1.36 and 2.68 ns for the peer. The access times in that sum come from rw, which
takes the kit's plain cell netlists.
The weak-cell margin is least at sf_100C_1v62 (87.6 mV), the unwritten bitline droop at
ff_100C_1v98 is 96.8 mV of 100, and active power is 1.319 mW, of which the latch's precharge
costs about 0.026 mW.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, every access starts at its rising edge |
| EN | in | access enable, sampled at the rising edge |
| WE | in | write (1) or read (0), sampled with EN |
| A[5:0] | in | A[5:2] selects one of 16 wordlines, A[1:0] the column of the 4:1 mux |
| D[3:0] | in | write data, sampled with EN |
| Q[3:0] | out | read data, held until the next read and through power-down |
| PD | in | power-down request, high for power-down, changed 0.5 ns after a rising edge of CLK |
| WK[1:0] | in | wake count, READY rises at the (WK+1)-th rising edge that samples PD low |
| RST_N | in | asynchronous reset of the wake-up sequencer, released synchronously |
| READY | out | macro usable, low in power-down, in reset and during the wake count |
| VDD, VSS | supply | one supply of 1.62 to 1.98 V |

Address, data and control are latched by transparent-low latches, which close at the rising
edge of CLK and open again only when CLK is low and the internal cycle's end has fired. D passes a
delay gate ahead of its latch, and every input can be driven directly by a kit `dfxtp_1` on the
same clock edge. The set-up and hold below assume CLK from a clock tree's last stage, a kit
`clkbuf_8` carrying the macro's whole clock load, whose edge at the CLK pin takes 0.048, 0.072,
0.044, 0.060 and 0.052 ns from 10 to 50 % at the five corners in the table's order. The latches
close when the internal clock gates switch, which on a slower edge comes later after the pin's
50 % point: a sharp edge needs more set-up, and a slower one more hold. The hold
testbench measured them with the control's schematic and the kit's cells (those of the control,
the pin drivers, the clock buffer and the launch flop) as extracted from the kit's layout, with
their junction areas and wiring (signoff sim on commit 6104a22). Each set-up is the larger of
the input's rising and falling edges, whose drivers differ by up to about 60 ps, and each set-up
and hold in the table is the testbench's figure plus 20 ps, rounded up to 10 ps (20 to 30 ps in
all), which covers the searches' 3.5 ps steps and the 10 ps by which the table's own runs aim
inside it.
EN, WE and A[1:0] need the most set-up, since a read is started by the edge itself and needs
them decoded into the read start and the read select before it, so they reach their latches
without delay gates; D keeps one. The set-up of EN and WE is the larger of two cases: a read
after an idle cycle, with EN rising and WE falling, and a write after a read, with WE rising,
which must take RD_L low before the edge or the edge starts a read's wordline (0.712, 1.238,
0.485, 0.933 and 0.799 ns at the five corners before the guard band, within the first case at
each). The testbench also runs that write after a read with WE, and D ahead of
both edges, at the table's set-up (`tests/cases/setup_table.txt`): the row
`setup_table_write_after_read` fails if the write is lost, and `setup_table_d` if a data latch
misses D. The hold margin is the kit flop's CLK to Q less the table's hold:

| corner | set-up A[5:2] (ns) | set-up EN, WE (ns) | set-up A[1:0] (ns) | set-up D (ns) | hold (ns) | kit flop CLK to Q (ns) | hold margin (ns) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.52 | 0.79 | 0.39 | 0.28 | 0.04 | 0.313 | 0.273 |
| ss_000C_1v62 | 0.88 | 1.35 | 0.72 | 0.51 | 0.03 | 0.536 | 0.506 |
| ff_100C_1v98 | 0.35 | 0.59 | 0.46 | 0.19 | 0.05 | 0.222 | 0.172 |
| sf_100C_1v62 | 0.67 | 0.97 | 0.70 | 0.37 | 0.06 | 0.371 | 0.311 |
| fs_000C_1v62 | 0.61 | 1.00 | 0.70 | 0.32 | 0.07 | 0.378 | 0.308 |

Every whole-macro testbench launches EN, WE, A, D and PD from kit `dfxtp_1` flops on the
macro's CLK, so no input gets more hold than such a flop gives.

## Operation

A read starts at the rising edge of CLK with EN high and WE low, both latched while CLK was low,
so the read is known and the address decoded before the edge. The start pulse (CLK high until the
delayed CLK falls) drives three branches in `hs_ctrl`, each one gate from CLK: the wordline
enable (`hs_wlen`), the release of precharge and of the data lines' idle level, and the read
select. The cycle latch (BUSY) holds each branch once the pulse ends. The cell pulls current from
one bitline, and through the selected column's PMOS pass pair and the PMOS isolation pair in
`hs_sa` less current reaches that side of the equalized latch. The start pulse also runs down
`hs_saechain`, whose two slow stages discharge gate capacitors through short NMOS as a cell does,
so the window before SAE grows and shrinks with the cell current over corners. SAE turns on the
latch's tail with the latch still joined to the data lines, and two inverter delays later the
isolation pair opens and the latch finishes on its own nodes. Its two outputs set or reset the
latch in `hs_out`, which drives Q. Bit 0's outputs end the read only while SAE is on, so an
amplifier still resetting from the read before cannot end the next one.

The chain's output also drives TRIG_N, which ends the read's wordline in `hs_wlen` two gates
after the chain: it cuts every branch that holds WLEN_N low and raises WLEN_N through its own
PMOS, so the wordline falls about 0.2 ns after SAE at tt_025C_1v80 and the selected bitline stays
above 1 V in the read testbench. The read select stays on until bit 0's outputs show that the
latch has resolved, so the joined latch takes the cell current through its decision. The same
resolved outputs end the cycle: the input latches open again, BUSY falls, OLE closes the output
latches and SAE falls. Precharge comes back once a dummy wordline, a copy of the wordline driver
into a row's load, is detected low, and it pulls the amplifier's latch nodes to VDDP with its
data lines, so the latch is idle again well before the next edge.

A write starts as a read does. The start pulse, with a write latched, releases precharge and opens
the write select of the column and the write drivers at once. `hs_wd` pulls WDL or WDLB low and
holds the other line high, and the cross-coupled keeper in `hs_colfe` holds the unwritten bitline
at VDDP. A replica of that path (a write driver, a pass device and a bitline's load) falls with
the written bitline, and once it is below half the supply the wordline rises, so the written
bitline is low before the cell opens at every corner. The write ends a buffer after the dummy
wordline rises: the wordline falls, the write drivers let go with BUSY, WDL and WDLB are restored
high and precharge comes back once the dummy wordline is low. The sense chain runs in reads only,
and SAE stays low during writes.

For power-down, PD is raised 0.5 ns after a rising edge and EN must be low at the next edge. That
next edge sets the power-down flop in `hs_pdctl`, so the access launched with PD finishes first.
The header turns off, the clamps hold every wordline low, the output latches keep Q, and the
flop's own clock and the sequencer's clock are held high by CLK OR PD, so nothing toggles while
CLK keeps running. When PD falls, the flop is cleared at once and the header turns on. The clamp
stays on until VDDP is up and two delay gates later, so the bitlines are precharged from 0 V
before any wordline can rise, and it also keeps `hs_ctrl` idle. The release reaches the start gate through a latch that is
open only while CLK is low and held clear while the clamps are on, so a release that comes while
CLK is high starts nothing before the next edge (DR-10). READY rises at the (WK+1)-th
rising edge that samples PD low, and the first read may be launched at the next edge.

## Model, logic and flow

The real-number model (`model/holdsense.sv`) is the macro's view for chip-level simulation: its
access time is the sum of CLK to wordline, wordline to SAE, latch resolve and output delay, each a
named real parameter, and its power comes from energy per read, write and idle cycle plus the
power-down current. The model bench (`meas/model_fit.py`, bench `model`) fits those parameters at
its corner from block runs through the extracted slice, runs the model, and compares its access
time with a short whole-macro read in the same command (row `model_access_tt` and the locked
`model_agreement`). The model's defaults are the fit at tt_025C_1v80, so a chip team that passes
no parameter gets the typical macro, and the model bench runs it so too (row `model_as_shipped`).
The datasheet lists the fitted parameters at tt and ss.

The wake-up sequencer (`rtl/hs_wake_seq.sv`) runs inside the model in the logic testbench
(`tb/hs_logic_tb.sv`, Verilator), which checks READY's edge for WK = 0 to 3 at 5 ns and 4 ns,
reset asserted with and without a clock, PD raised again during the count, a one-cycle PD pulse,
accesses before READY and every word after a power-down. The reset test (`tb/hs_reset_tb.sv`,
Icarus) counts X and Z on every output after reset. `flow/run.tcl` takes the sequencer through the
kit's OpenROAD flow on sky130hd at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95, ff_100C_1v95)
libraries with a 5 % derate and writes its routed kit-cell netlist, which the leak testbench
simulates in transistors. The wake testbench keeps the sequencer in d_cosim.

## Building and checking

`make` netlists the schematics into `build/xschem/`, compiles the sequencer for d_cosim, draws
the slice into `build/layout/` and runs the read testbench at tt_025C_1v80 on the extracted
slice, which prints the weak cell's sense margin, its read disturb, the errors and the access
time. On a clean clone with an empty HOME it took 30 s of wall time (commit 256135f, beside a CI
run). `make check` runs the unit tests of the measurement scripts and `signoff run` on every
configuration in `signoff/`, and prints the open items first. `.ci/run` installs what these use
and calls `make check`.

Longer runs are named targets:

| target | what it runs |
|---|---|
| `make rw` | the whole-macro write-read testbench at tt_025C_1v80 (at 5 ns and 4 ns, about 14,000 time points and 30 minutes each) |
| `make read-seeds-fs` | the read testbench with 20 mismatch seeds at fs_000C_1v62 |
| `make duty45` | rw with a 45 % CLK high phase |
| `make crossings` | snm, offset, hold, read, leak and wake at the crossings of the supply, temperature and passives ranges |
| `make march` | March C- with solid and checkerboard data on the whole macro at tt and ss |
| `make pending-write` | DR-10: a write latched while the clamps hold at wake-up, 10 ns period, then every word read, at the five corners |
| `make model` | the model bench at tt_025C_1v80 and ss_000C_1v62: block runs, the fitted model and a short whole-macro read |
| `make logic` | the sequencer's testbench around the model in Verilator and the reset test in Icarus |
| `make kitcells` | the kit's standard cells that the project names, extracted by Magic from the kit's layout into `build/kit_cells/` (the hold testbench's cells) |
| `make flow` | the sequencer through the kit's OpenROAD flow at the slow and fast libraries, and its kit-cell netlist |
| `make plots RUN=...` | the datasheet's plots from the run folders of one `signoff run signoff/holdsense.toml`, after installing numpy and matplotlib with pip |

Their results are in `doc/design_notes.rst`, under "Runs kept out of CI".

The project needs `signoff`, the sign-off command of this machine (`signoff help`). Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

### Run time

The CI run of commit 3efc8d8 (`.ci/run` on a clean clone, 8 cores, an empty HOME, `signoff
run -j 7`) ended in SIGNOFF PASS for both configurations and took 50.0 minutes of wall time and
319 CPU-minutes (user and system time of `.ci/run` and its children, from `/usr/bin/time -v`),
over the 45 minutes and 240 CPU-minutes that CI must keep to, and listed in `signoff/pending`
(ci-time). Its spec check took 47.6 minutes, and the hold testbench, with the kit's cells from
their layout, 618 to 683 s a run, started after the rw runs. The CI run of commit a8842fb, before
the hold testbench took the kit's cells from their layout, took 30.5 minutes and 198
CPU-minutes. Earlier runs of the second read
path took 33.8 to 52.6 minutes for the same work as the machine's speed changed, so the margin
matters. The rr testbench added about 8 CPU-minutes and the hold testbench's search of a write
after a read about 5 (CI run of commit ee045c7 before them: 30.0 minutes and 192 CPU-minutes).
The latch's precharge took 1.6 % fewer Newton iterations and 3.6 % more time an iteration over
the first 24 cycles of rw at tt_025C_1v80 (design notes, reads back to back at the slow corner).

Every whole-macro testbench runs the KLU solver and starts from presets of its cells, latches and
launch flops that cost nothing in the operating point, which took rw's operating point from
about 390 s to 4 s and halved its transient. The offset, read and hold testbenches no longer
parse the deck again for each bisection step. rw and wake change their input sources as CLK
falls, on the clock's own breakpoints; rw, wake, hold, read and offset run with device bypass;
and the Makefile gives the simulators' heaps transparent huge pages (`GLIBC_TUNABLES`). The
design notes ("Cost of the testbenches") give what was tried, the figures before and after at tt
and ss, and the trials that were not taken because they moved the figures or cost more.

The table is from ngspice's `rusage all` in each run's log of the CI run of commit a8842fb: the
analysis time beside up to six other runs (operating point and transient) and the time points.
It counts the runs of the spec check, not those of the planted faults.

| testbench | runs | budget a run | time a run | points accepted, rejected |
|---|---|---|---|---|
| rw, 5 ns period | 5 | 12 min | 10.5 to 12.7 min | 11,331 to 12,491, 3,542 to 4,101 |
| rw, 4 ns period (stretch row) | 5 | 12 min | 9.9 to 11.3 min | 10,638 to 11,974, 3,503 to 4,168 |
| rr, reads back to back | 5 | none planned | 1.5 to 1.8 min | 1,627 to 1,747, 461 to 547 |
| wake, WK = 0 at each corner, at 100 C, and WK = 1 at tt | 11 | 4 min | 2.1 to 2.8 min | 2,721 to 3,258, 631 to 882 |
| hold | 5 | 2 min | 275 to 282 s | 19,193 to 19,285, 0 to 101 |
| read, 5 corners and 20 seeds | 25 | 0.5 min | 14 to 22 s | 1,618 to 1,642, 8 to 32 |
| offset, 40 seeds and 5 corners | 45 | 0.2 min | 6 to 11 s | 1,440 to 2,752, 0 to 44 |

The spec check of `signoff/holdsense.toml` took 28.7 minutes. The five rw runs at 5 ns start
first and the wake runs take the two other slots; the five rw runs at 4 ns of the stretch row
start as those end, and the hold runs, which get their slots only after them, set the end. The
whole-macro runs use 2.6 GB each, so no more than seven run at once on this 23 GB machine.

## Files

| folder | content |
|---|---|
| `xschem/` | leaf schematics, one block a file, netlisted with the kit's xschemrc |
| `netlist/` | SPICE of the levels above (hs_column, hs_slice, hs_bit, hs_timing, holdsense), the sequencer's d_cosim wrapper and its routed kit-cell netlist (generated by `flow/run.tcl`) |
| `layout/` | the Magic script that draws hs_slice from the kit's device generators, the one that extracts the kit's cells from the kit's layout (`kit_cells.tcl`), and the picture's generator |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the macro and its short run |
| `tb/` | the sequencer's testbench around the model (Verilator) and the reset test (Icarus) |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints, and the generator of its kit-cell netlist |
| `benches/` | ngspice testbenches, the pin drivers and loads they share, the read testbench's weak-cell copies, and `kit_layout_run.tcl`, which runs a testbench with the kit's cells from their layout |
| `meas/` | measurement scripts and pattern generators in Python, with their tests in `meas/tests/` |
| `signoff/` | sign-off configurations of the macro and the slice, the locked limits, the open items, and `long/` for the runs kept out of CI |
| `tests/cases/` | the testbenches' stimulus and initial state, written by the pattern scripts in `meas/` (`make stimulus`), each naming its script on its first line, and the datasheet's set-up of EN and WE and of D for the hold testbench (`setup_table.txt`, hand-written) |
| `tests/faults/` | the planted faults, each a patch that `signoff run` applies to a copy |
| `doc/` | datasheet, design review table, design notes and plots |
