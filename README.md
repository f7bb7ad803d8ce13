# holdsense

holdsense is a 64-word by 4-bit single-port SRAM hard macro on SKY130 at 1.8 V for the
flow-lookup and descriptor tables of a network switch chip. It reads with hybrid current-mode
sensing: weak hold PMOS keep the bitlines near VDD, the selected column's PMOS pass pair feeds
the cell current into an equalized cross-coupled latch, and SAE from an inverter chain releases
the equalizer and fires the latch. A pfet header gates the periphery in power-down, while the
array, the wordline clamps and the output latches stay on VDD, and a wake-up sequencer raises
READY a pin-set number of clock edges after PD falls.

Every leaf block is an xschem schematic and the levels above are SPICE. The column slice
(hs_slice: 16 cells, precharge and keepers, the four column pass pairs, the sense amplifier and
the write driver) is drawn in Magic by `layout/hs_slice.tcl`, is DRC and LVS clean, and every
whole-macro testbench simulates its extracted netlist. The other three columns of each bit are
schematics carrying wire loads taken from that extraction.

![Drawn column slice](doc/hs_slice_layout.png)

The picture is made by `layout/plot_slice.py` from the GDS that `make layout` writes. The slice
is 48.61 um by 120.81 um, 5,873 um2, with 384 fF of wiring (`signoff run
signoff/hs_slice.toml`; the slice has not changed since the CI run of commit 0c57c0c).

## Block diagram

```
            CLK EN WE A[1:0] D[3:0]          A[5:4]     A[3:2]
                     |                         |          |
     +---------------v--------------+    +-----v----+ +---v------+
     | hs_ctrl: input latches,      |LCK | hs_predec| | hs_predec|
     | self-timed cycle (BUSY),     |--->| PA_N[3:0]| | PB_N[3:0]|
     | RSEL_N, WSEL, WDEN, PRE_N,   |    +-----+----+ +----+-----+
     | SAE, OLE                     |          |           |
     +--+-----------+---------------+    +-----v-----------v-----+
        | BUSY      ^ CHAIN               | 16 x hs_wldrv, clamp  |--- WL[15:0]
     +--v-----------+--+                  +-----------------------+      |
     |  hs_saechain    |                                                 v
     +-----------------+   +---------------------------------------------------+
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

The table gives the worst figure at each corner, all from the CI run of commit 506a6f1
(`.ci/run` on a clean clone with an empty HOME, 8 cores; run time below). Every whole-macro
testbench (rw, wake, leak, read, offset, model) simulates the drawn slice as extracted by Magic:
each run's `cells.spice` holds `hs_slice, extracted by Magic`, although signoff's `values.csv`
names the netlist "schematic" for every row. The sense-amplifier offset sigma is also measured
on the extracted slice alone by `signoff/hs_slice.toml`. snm, hold and seq simulate only
schematic blocks, and the model rows compare the real-number model with transistors. The
datasheet gives every row with its margin (`doc/datasheet.rst`).

| row | limit | tt_025C_1v80 | ss_000C_1v62 | ff_100C_1v98 | sf_100C_1v62 | fs_000C_1v62 |
|---|---|---|---|---|---|---|
| bit errors, rw at 200 MHz | 0 | 0 | 0 | 0 | 0 | 0 |
| access time, CLK to Q (ns) | 4.0 | 1.74 | 2.78 | 1.34 | 2.16 | 2.16 |
| active power at 200 MHz (mW) | 2.5 | 1.11 |  |  |  |  |
| SA offset sigma, 40 seeds (mV) | 15 | 7.94 |  |  |  |  |
| read SNM (mV) | 150 min | 357 | 375 | 282 | 241 | 402 |
| wake-up, PD to first correct read (ns) | 20 | 11.5 | 12.3 | 11.2 | 11.9 | 11.8 |
| retention, bit errors after 1 us at 100 C | 0 | 0 | 0 | 0 | 0 | 0 |
| power-down current at 200 MHz CLK (uA) | 5 |  |  | 4.12 |  |  |
| model access time against the transistors (%) | 15 | 2.12 |  |  |  |  |
| logic testbench failures, reset unknowns | 0, 0 | 0, 0 |  |  |  |  |
| flow: violations, setup and hold slack (ns) | 0, 0 min, 0 min | 0, 1.782, 0.068 |  |  |  |  |
| sense margin at SAE (mV) | 80 min | 167.9 | 157.1 | 243.2 | 171.4 | 97.0 |
| wordline low to precharge (ns) | 0 min | 0.191 | 0.376 | 0.098 | 0.284 | 0.205 |
| wordlines high at once, accesses and idle | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| unwritten bitline droop (mV) | 100 | 78.0 | 72.7 | 83.2 | 68.1 | 75.4 |
| wake errors at the corner's own temperature | 0 | 0 | 0 | 0 | 0 | 0 |
| wake-up and errors with WK = 1 (ns, bits) | 20, 0 | 16.5, 0 |  |  |  |  |
| systematic SA offset (mV) | -5 to 5 | 1.02 | 0.42 | 1.38 | 0.68 | 0.67 |
| weak-cell sense margin (mV) | 80 min | 150.4 | 126.7 | 153.8 | 107.1 | 82.9 |
| read disturb, lowest high node (% of VDD) | 70 min | 97.7 | 98.1 | 97.4 | 97.5 | 97.9 |
| read testbench, 20 seeds: errors and least margin (mV) | 0, 80 min | 0, 124.7 |  |  |  |  |
| hold margin, kit flop CLK to Q less hold (ns) | 0 min | 0.163 | 0.258 | 0.125 | 0.178 | 0.235 |
| READY edge errors of the sequencer in d_cosim | 0 | 0 | 0 |  |  |  |
| model access time at typical (ns) | 1.575 to 1.925 | 1.762 |  |  |  |  |
| stretch: access time (ns) | 3.0 | 1.74 | 2.78 | 1.34 | 2.16 | 2.16 |
| stretch: bit errors, rw at 250 MHz | 0 | 0 | 0 | 0 | 0 | 0 |

`signoff run signoff/holdsense.toml` ended in SIGNOFF PASS: all 31 rows were met and its three
planted faults were caught, the sense-enable chain started from CLK
(`tests/faults/sae_before_wordline.patch`) by `weak_cell_margin`, READY one edge early
(`tests/faults/ready_one_edge_early.patch`) by `logic_bench`, and the BUSY buffer placed as a
`buf_1` (`tests/faults/busy_buffer_small.patch`) by `model_access_tt`. `signoff run
signoff/hs_slice.toml` ended in SIGNOFF PASS: DRC in KLayout and Magic, LVS with netgen,
extraction, the offset sigma of 7.94 mV over 40 seeds on the extracted slice, and its planted
fault (a via left off the write data line) caught by lvs. The items still open, none of them a
row, are in `signoff/pending`.

The weak-cell margin is lower than in the CI run of commit 0c57c0c (141.6 mV at fs_000C_1v62),
because the read testbench carries the other slices' wiring on the shared control lines as the
macro does (design notes). It holds at every corner, by 2.9 mV at fs_000C_1v62, but the read
testbench's figures are not converged at its largest step, and with a step of 25 ps the margin at
that corner is 76.2 mV (design notes, listed in `signoff/pending`). No circuit changed since the
CI run of commit 5e123ab, only the testbenches' solver, start state, output loads, source times
and device bypass. Against commit 66ca8e0, the last before those changes, the access time at tt
moved by 9.6 ps, the sense margin at ss by 4.0 mV, the wake time at ss by 38 ps, the weak-cell
margin at tt by 4.6 mV and the least of the 20 seeds by 9.0 mV, which the testbenches' time
steps move (design notes, cost of the testbenches).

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
edge of CLK and open again only when CLK is low and the internal cycle has finished. Each input
passes a delay gate ahead of its latch, so a kit `dfxtp_1` on the same clock edge can drive it
directly. The hold testbench measured these set-up and hold times (commit b15870e, schematic of
the control). The CI run of commit 4022d5f, with the clamp latch of DR-10 on CLK and the hold
testbench's searches sharing their runs, gave hold margins within 5 ps of these (0.163, 0.258,
0.125, 0.178 and 0.235 ns). The hold testbench's CLK carries less load than the macro's in the
other testbenches, so its hold at ss_000C_1v62 is short (design notes):

| corner | set-up A[5:2] (ns) | set-up EN, WE, A[1:0], D (ns) | hold (ns) | kit flop CLK to Q (ns) | hold margin (ns) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.162 | 0.298 | 0.001 | 0.168 | 0.167 |
| ss_000C_1v62 | 0.268 | 0.513 | 0.018 | 0.281 | 0.262 |
| ff_100C_1v98 | 0.106 | 0.221 | 0.004 | 0.130 | 0.126 |
| sf_100C_1v62 | 0.215 | 0.397 | 0.015 | 0.195 | 0.180 |
| fs_000C_1v62 | 0.171 | 0.360 | -0.021 | 0.217 | 0.238 |

Every whole-macro testbench launches EN, WE, A, D and PD from kit `dfxtp_1` flops on the
macro's CLK, so no input gets more hold than such a flop gives.

## Operation

A read starts at the rising edge of CLK with EN high and WE low. The start pulse sets the cycle
latch (BUSY), which turns precharge off, enables the wordline drivers and opens the read pass pair
of the selected column in every bit. Between accesses `hs_sa` holds RDL and RDLB at VDDP, so
every read starts from the same data-line level. The cell pulls current from one bitline, so less current
reaches that side of the equalized latch in `hs_sa`. BUSY also runs down `hs_saechain`. The
chain's output fires SAE, which releases the equalizer and turns on the latch's tail, and the
latch resolves to full swing. Its two buffered outputs set or reset the latch in `hs_out`, which
drives Q. Three buffers after the chain, DONE_N clears BUSY, so the wordline, the read pass pair
and SAE fall together. Precharge comes back on two buffer delays after BUSY falls, once the
wordline is low.

A write opens only the NMOS write pass pair of the selected column. `hs_wd` pulls WDL or WDLB low
for the write pulse and holds the other line high, and the cross-coupled keeper in `hs_colfe`
holds the unwritten bitline at VDDP. The wordline rises about 0.4 to 0.5 ns after the write
select, once the written bitline is low, and the cell flips against the weak hold PMOS. WDL and WDLB are
restored high by PMOS when the pulse ends, while the write pass pair is still open, so the
bitline comes back up before the column closes. SAE stays low during writes.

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
`model_agreement`). The datasheet lists the fitted parameters.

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
| `make rw` | the whole-macro write-read testbench at tt_025C_1v80 (at 5 ns and 4 ns, about 12,000 time points and 16 minutes each) |
| `make read-seeds-fs` | the read testbench with 20 mismatch seeds at fs_000C_1v62 |
| `make duty45` | rw with a 45 % CLK high phase |
| `make crossings` | snm, offset, hold, read, leak and wake at the crossings of the supply, temperature and passives ranges |
| `make march` | March C- with solid and checkerboard data on the whole macro at tt and ss |
| `make pending-write` | DR-10: a write latched while the clamps hold at wake-up, 10 ns period, then every word read, at the five corners |
| `make model` | the model bench at tt_025C_1v80 and ss_000C_1v62: block runs, the fitted model and a short whole-macro read |
| `make logic` | the sequencer's testbench around the model in Verilator and the reset test in Icarus |
| `make flow` | the sequencer through the kit's OpenROAD flow at the slow and fast libraries, and its kit-cell netlist |
| `make plots RUN=...` | the datasheet's plots from the run folders of one `signoff run signoff/holdsense.toml` |

Their results are in `doc/design_notes.rst`, under "Runs kept out of CI".

The project needs `signoff`, the sign-off command of this machine (`signoff help`). Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

### Run time

The CI run of commit 506a6f1 (`.ci/run` on a clean clone, 8 cores, an empty HOME, `signoff run
-j 7`) took 35.0 minutes of wall time and 231 CPU-minutes (user and system time of `.ci/run` and
its children, from `/usr/bin/time -v`), with nothing else running: within the 45 minutes and 240
CPU-minutes that CI must keep to. The CI run of commit 4022d5f took 41.6 minutes and 276
CPU-minutes, and that of commit 5e123ab 103.0 minutes and 647 CPU-minutes. A second CI run, of
commit c1a6bad, whose testbenches are those of 506a6f1, gave the same figures in 32.6 minutes and
215 CPU-minutes, so a run's cost moves by about 7 % from one CI run to the next; the table below
is from the first. rw's and hold's budgets a run are still missed and stay listed in
`signoff/pending`.

Every whole-macro testbench runs the KLU solver and starts from presets of its cells, latches and
launch flops that cost nothing in the operating point, which took rw's operating point from
about 390 s to 4 s and halved its transient. The offset, read and hold testbenches no longer
parse the deck again for each bisection step. rw and wake change their input sources as CLK
falls, on the clock's own breakpoints; rw, wake, hold, read and offset run with device bypass;
and the Makefile gives the simulators' heaps transparent huge pages (`GLIBC_TUNABLES`). The
design notes ("Cost of the testbenches") give what was tried, the figures before and after at tt
and ss, and the trials that were not taken because they moved the figures or cost more.

The table is from ngspice's `rusage all` in each run's log of that CI run: the analysis time in
seconds beside up to six other runs (operating point and transient), the time points and the
largest program size. The runs of the planted faults are counted with their testbench.

| testbench | runs | budget a run | time a run | operating point, transient | points accepted, rejected | memory |
|---|---|---|---|---|---|---|
| rw, 5 ns period | 5 | 12 min | 15.3 to 16.4 min | 1.4 to 5.5 s, 904 to 971 s | 11,217 to 12,134, 3,241 to 3,555 | 2.52 GB |
| rw, 4 ns period (stretch row) | 5 | 12 min | 14.0 to 16.4 min | 1.8 to 5.3 s, 829 to 975 s | 10,354 to 11,647, 2,740 to 3,480 | 2.52 GB |
| wake, WK = 0 at each corner, at 100 C, and WK = 1 at tt | 11 | 4 min | 2.7 to 3.7 min | 0.8 to 1.2 s, 154 to 212 s | 2,618 to 3,088, 548 to 729 | 2.51 GB |
| leak (ff_100C_1v98) | 1 | | 28 s | 1.2 s, 20 s | 350, 14 | 2.43 GB |
| model (tt, three decks side by side), and its fault | 2 | | 76 and 75 s of wall time | | | 2.5 GB a deck |
| hold | 5 | 2 min | 163 to 205 s | 10.5 to 11.5 s, 151 to 193 s over its 30 transients | 14,134 to 14,210, 0 to 10 | 0.69 GB |
| read, 5 corners, 20 seeds and the fault at 5 corners | 30 | 0.5 min | 11 to 24 s | 0.6 to 2.8 s, 8 to 20 s | 743 to 817, 90 to 121 | 0.94 GB |
| offset, 40 seeds and 5 corners (and 40 seeds of the slice alone) | 85 | 0.2 min | 4.0 to 11.4 s | 0.5 to 5.9 s, 2.6 to 5.8 s | 1,440 to 1,464, 0 to 36 | 0.33 GB |
| snm | 5 | | about 1 s | | | |
| seq | 2 | | about 10 s | | | |
| flow (OpenROAD, two threads) | 1 | | 70 s | | | |
| logic (Verilator and Icarus) | 1 | | 8 s | | | |

The spec check of `signoff/holdsense.toml` took 32.6 minutes, its planted faults 78 s and
`signoff/hs_slice.toml` about 50 s. The five rw runs at 5 ns start first, the wake runs take the
two other slots, and the five rw runs at 4 ns of the stretch row start about 16 minutes in and
set the end of the spec check. The whole-macro runs use 2.5 GB each, so no more than seven run at
once on this 23 GB machine.

## Files

| folder | content |
|---|---|
| `xschem/` | leaf schematics, one block a file, netlisted with the kit's xschemrc |
| `netlist/` | SPICE of the levels above (hs_column, hs_slice, hs_bit, hs_timing, holdsense), the sequencer's d_cosim wrapper and its routed kit-cell netlist (generated by `flow/run.tcl`) |
| `layout/` | the Magic script that draws hs_slice from the kit's device generators, and the picture's generator |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the macro and its short run |
| `tb/` | the sequencer's testbench around the model (Verilator) and the reset test (Icarus) |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints, and the generator of its kit-cell netlist |
| `benches/` | ngspice testbenches, whose `*.inc` files are written by the scripts in `meas/` |
| `meas/` | measurement scripts and pattern generators in Python, with their tests in `meas/tests/` |
| `signoff/` | sign-off configurations of the macro and the slice, the locked limits, the open items, and `long/` for the runs kept out of CI |
| `tests/faults/` | the planted faults, each a patch that `signoff run` applies to a copy |
| `doc/` | datasheet, design review table, design notes and plots |
