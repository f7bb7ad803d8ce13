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
is 5,232 um2 with 383 fF of wiring (`signoff run signoff/hs_slice.toml`, commit 3405e74).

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

The table gives the worst figure at each corner. rw, wake, snm, leak and the offset sigma are
from the CI run of commit 92bc391 (`.ci/run` on a clean clone with an empty HOME), which was
stopped after 58 minutes, before its rw runs at ss_000C_1v62 and at the 4.0 ns period and the
100 C wake runs at sf and fs had finished, because the session's time ran out (run time below).
read, hold, seq and the systematic offset are from `signoff sim` runs of commit 7bb281c, whose
circuits are those of 92bc391. Every figure is simulated with the extracted slice, except
where it says schematic. Rows not met stand in `signoff/pending` with their reason.

| row | limit | tt_025C_1v80 | ss_000C_1v62 | ff_100C_1v98 | sf_100C_1v62 | fs_000C_1v62 |
|---|---|---|---|---|---|---|
| bit errors, rw at 200 MHz | 0 | 0 | not finished | 0 | 0 | 0 |
| access time, CLK to Q (ns) | 4.0 | 1.73 | not finished | 1.33 | 2.14 | 2.18 |
| active power at 200 MHz (mW) | 2.5 | 1.12 | | | | |
| SA offset sigma, 40 seeds (mV) | 15 | 6.58 | | | | |
| read SNM (mV) | 150 min | 357 | 375 | 282 | 241 | 402 |
| wake-up, PD to first correct read (ns) | 20 | 11.52 | 12.38 | 11.18 | 11.92 | 11.86 |
| retention, bit errors after 1 us at 100 C | 0 | 0 | 0 | 0 | not finished | not finished |
| power-down current at 200 MHz CLK (uA) | 5 | | | 4.21 | | |
| sense margin at SAE (mV) | 80 min | 135.8 | not finished | 200.5 | 138.6 | 80.3 |
| wordline low to precharge (ns) | 0 min | 0.196 | not finished | 0.102 | 0.292 | 0.208 |
| wordlines high at once, accesses and idle | 1 and 0 | 1, 0 | not finished | 1, 0 | 1, 0 | 1, 0 |
| unwritten bitline droop (mV) | 100 | 410 | not finished | 456 | 376 | 314 |
| wake errors at the corner's own temperature | 0 | 0 | 0 | 0 | 0 | 0 |
| systematic SA offset (mV) | -5 to 5 | 1.06 | 0.50 | 1.54 | 0.73 | 0.74 |
| weak-cell sense margin (mV) | 80 min | 178.6 | 165.1 | 174.6 | 134.1 | 130.1 |
| read disturb, lowest high node (% of VDD) | 70 min | 97.6 | 97.9 | 97.3 | 97.4 | 97.6 |
| read testbench, 20 seeds: errors and least margin (mV) | 0, 80 min | 0, 151.8 | | | | |
| hold margin, kit flop CLK to Q less hold (ns) | 0 min | 0.167 | 0.262 | 0.126 | 0.180 | 0.238 |
| READY edge errors of the sequencer in d_cosim | 0 | 0 | 0 | | | |
| stretch: access time (ns), rw at 250 MHz | 3.0, 0 | not finished | | | | |

The slice's own configuration passed with `signoff run signoff/hs_slice.toml` on commit be7d458
(SIGNOFF PASS): DRC in KLayout and Magic, LVS with netgen, extraction, and the offset sigma of
6.58 mV over 40 seeds on the extracted slice. Its planted fault (a via left off the write data
line) was caught by lvs in that run.

The droop row is the one transistor row missed. With the extracted slice the written bitline falls
after the wordline has risen, so the lead that kept the droop under 100 mV on the schematic slice
is gone (design notes). Every write still came back right. The planted sense-timing fault
(`tests/faults/sae_before_wordline.patch`) was applied by hand to a copy of commit b15870e, where
the read testbench gave the weak cell 12 to 21 mV at four corners and a wrong bit at
ss_000C_1v62, so `weak_cell_margin` fails at every corner. It was not run through `signoff run`
in this session. At ss_000C_1v62 the rw figures of the schematic slice (commit 447df9c) were no
errors, 2.04 ns, 390 mV of sense margin and 66 mV of droop. The model, the logic testbench and
the OpenROAD flow of the sequencer are not built yet.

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
the control):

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
before any wordline can rise, and it also keeps `hs_ctrl` idle. READY rises at the (WK+1)-th
rising edge that samples PD low, and the first read may be launched at the next edge.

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
| `make rw` | the whole-macro write-read testbench at tt_025C_1v80 (two runs of about 20,000 time points) |
| `make read-seeds-fs` | the read testbench with 20 mismatch seeds at fs_000C_1v62 |
| `make duty45` | rw with a 45 % CLK high phase |
| `make crossings` | snm, offset, hold, read and leak at the crossings of the supply, temperature and passives ranges |
| `make march` | March C- with solid and checkerboard data on the whole macro at tt and ss |

Their results are in `doc/design_notes.rst`, under "Runs kept out of CI".

The project needs `signoff`, the sign-off command of this machine (`signoff help`). Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

### Run time

The CI run of commit 92bc391 (`.ci/run` on a clean clone, 8 cores, an empty HOME, `signoff run -j
7`) was stopped after 58 minutes of wall time, so no whole CI time exists for this state. By then
it had finished rw at the 5.0 ns period at four corners, wake at every corner and at 100 C at
three, snm, leak and the 40 offset seeds. Its rw runs at 4.0 ns, the rest of wake at 100 C, read,
hold, seq, the systematic offset runs and the planted fault had not run, and neither had the
slice's own configuration, which a separate `signoff run` passed. The wall times below are of
that run, each beside six other ngspice runs, read from the times at which signoff wrote each
run's deck and its log. Memory is the resident size of the ngspice process, sampled with `ps`
every 30 s. read and hold are from the `signoff sim` runs of commit 7bb281c.

| testbench | time points a run | wall time a run | memory |
|---|---|---|---|
| rw, 5 ns period | 19,471 to 20,501 | 49 to 57 min | 2.5 GB |
| wake, WK = 0 | 4,385 to 4,896 | 10 to 14 min | 2.5 GB |
| leak (ff_100C_1v98) | 427 | 2.6 min | 2.3 GB |
| offset, one seed (17 transients) | 9,180 | 0.4 min | 0.3 GB |
| snm | 1,698 | under 0.1 min | not sampled |
| read | 739 to 797 | about 0.5 min | 0.8 GB |

rw is over its budget of 15,000 time points and takes ten runs of about 50 minutes each, so
CI as it stands needs about two waves of rw, close to 100 minutes on 8 cores, which is over the
90-minute limit. wake is within its 6,000 points. The whole-macro runs use 2.5 GB each, so no
more than seven run at once on this 23 GB machine (an eighth run beside seven was killed for
memory once).

## Files

| folder | content |
|---|---|
| `xschem/` | leaf schematics, one block a file, netlisted with the kit's xschemrc |
| `netlist/` | SPICE of the levels above (hs_column, hs_slice, hs_bit, hs_timing, holdsense) and the sequencer's d_cosim wrapper |
| `layout/` | the Magic script that draws hs_slice from the kit's device generators, and the picture's generator |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, whose `*.inc` files are written by the scripts in `meas/` |
| `meas/` | measurement scripts and pattern generators in Python, with their tests in `meas/tests/` |
| `signoff/` | sign-off configurations of the macro and the slice, the locked limits, the open items, and `long/` for the runs kept out of CI |
| `tests/faults/` | the planted faults, each a patch that `signoff run` applies to a copy |
| `doc/` | datasheet, design review table, design notes and plots |
