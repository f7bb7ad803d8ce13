# holdsense build and checks

PYTHON ?= python3

# Transparent huge pages for the simulators' heaps: the whole-macro ngspice runs are bound by
# memory traffic, and seven 30-cycle rw runs side by side took 7 % less CPU time with them, with
# the same raw files (design notes, cost of the testbenches). The kernel gives them only on
# request (madvise), which glibc's allocator makes with this tunable.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1
PDK_ROOT ?= /opt/pdk
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist kitcells rtl layout flow stimulus rw duty45 read model read-seeds-fs march pending-write crossings plots logic check test signoff clean
.NOTPARALLEL:

all: netlist kitcells rtl layout read

netlist: $(NETLISTS)

# xschem finds the kit's symbols only through the kit's rc file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem $(XSCHEM_FLAGS) -o ../build/xschem $*.sch
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol in $*"; rm -f $@; exit 1; }

# the drawn slice, and the netlist that LVS compares it with
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_LEAVES := $(patsubst %,build/xschem/%.spice,hs_cell hs_colfe hs_colmux hs_sa hs_wd)

# the bitline pairs' wiring, from a flat capacitance extraction, printed on every build
layout: build/layout/hs_slice.gds build/layout/hs_slice_lvs.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/bitline_caps.tcl > hs_slice_caps.log 2>&1
	$(PYTHON) layout/bitline_caps.py build/layout/hs_slice_caps.spice

build/layout/hs_slice.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/hs_slice.tcl > hs_slice.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS, see build/layout/hs_slice.log"; exit 1; }

build/layout/hs_slice_lvs.spice: $(SLICE_LEAVES) netlist/hs_column.spice netlist/hs_slice.spice
	@mkdir -p build/layout
	cat $^ > $@

# the kit's standard cells that the project names, extracted from the kit's layout with their
# junction areas and wiring, for the testbenches that simulate them so (layout/kit_cells.tcl)
kitcells: build/kit_cells/sky130_fd_sc_hd.spice

build/kit_cells/sky130_fd_sc_hd.spice: layout/kit_cells.tcl $(NETLISTS) $(wildcard netlist/*.spice benches/*.sp benches/*.spice)
	@mkdir -p build/kit_cells
	cd build/kit_cells && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/kit_cells.tcl < /dev/null > kit_cells.log 2>&1 || { tail -5 kit_cells.log; exit 1; }
	@test -s $@ || { echo "magic wrote no kit cells, see build/kit_cells/kit_cells.log"; exit 1; }

rtl: build/rtl/hs_wake_seq.vvp

build/rtl/hs_wake_seq.vvp: rtl/hs_wake_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# sequencer place and route, and its kit-cell netlist
flow:
	tclsh flow/run.tcl

# test inputs, written into tests/cases/ and committed with their generators
stimulus:
	@mkdir -p tests/cases
	$(PYTHON) meas/rw_pattern.py
	$(PYTHON) meas/rr_pattern.py
	$(PYTHON) meas/wake_pattern.py
	$(PYTHON) meas/pending_pattern.py
	$(PYTHON) meas/march_pattern.py

rw: netlist rtl layout
	signoff sim signoff/holdsense.toml rw --corner tt_025C_1v80

# DR-1: rw once with a 45 % CLK high phase, recorded outside CI
duty45: netlist rtl layout
	signoff sim signoff/holdsense.toml rw --corner tt_025C_1v80 --at clk_duty=0.45

read: netlist rtl layout
	signoff sim signoff/holdsense.toml read --corner tt_025C_1v80 --samples 0

# 20 mismatch seeds of the read path where the cell current is weakest, recorded outside CI
read-seeds-fs: netlist rtl layout
	signoff sim signoff/holdsense.toml read --corner fs_000C_1v62 --samples 20

# block runs, model fit and the short macro read, at tt and at the slow corner for the datasheet;
# one corner at a time, since each runs three simulations at once
model: netlist rtl layout
	signoff sim -j 1 signoff/holdsense.toml model --corner tt_025C_1v80,ss_000C_1v62

# runs kept out of CI, each recorded in doc/design_notes.rst
LONG := signoff/long/holdsense_long.toml
CROSSINGS := ss_000C_1v98,ff_100C_1v62,ss_000C_1v62_low_rc,ff_100C_1v98_high_rc,sf_000C_1v62,fs_100C_1v62

# March C- on the whole macro, solid and checkerboard data, at tt and ss
march: netlist rtl layout
	signoff sim $(LONG) march --corner tt_025C_1v80,ss_000C_1v62 --at checker=0
	signoff sim $(LONG) march --corner tt_025C_1v80,ss_000C_1v62 --at checker=1

# DR-10: a write latched while the clamps hold at wake-up, 10 ns period, every corner
pending-write: netlist rtl layout
	signoff sim -j 5 $(LONG) pending --corner tt_025C_1v80,ss_000C_1v62,ff_100C_1v98,sf_100C_1v62,fs_000C_1v62

# each block's shortest testbench at the crossings of the supply, temperature and passives ranges
crossings: netlist kitcells rtl layout
	signoff sim $(LONG) snm --corner $(CROSSINGS)
	signoff sim $(LONG) offset --corner $(CROSSINGS) --samples 0
	signoff sim $(LONG) hold --corner $(CROSSINGS)
	signoff sim $(LONG) read --corner $(CROSSINGS) --samples 0
	signoff sim $(LONG) leak --corner $(CROSSINGS)
	signoff sim -j 6 $(LONG) wake --corner $(CROSSINGS)

# datasheet plots from the run folders of one `signoff run signoff/holdsense.toml`
RUN ?= build/signoff/holdsense
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib
	$(PYTHON) meas/plots.py $(RUN)
	$${PYTHON_EXE:-python3} layout/plot_slice.py build/layout/hs_slice.gds doc/hs_slice_layout.png

# the sequencer's testbench around the model in Verilator, and the reset test in Icarus
logic:
	tclsh tb/run_logic.tcl

test:
	$(PYTHON) -m pytest -q meas/tests

signoff: netlist kitcells rtl layout
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do echo "== signoff run $$config"; signoff run -j 7 $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
