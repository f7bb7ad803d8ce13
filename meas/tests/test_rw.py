import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import rw
from meas import rw_pattern as pattern
from meas.rw_pattern import BITS, COLUMNS, ROWS, Cycle
from meas.tests.test_spice_raw import write_raw

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.8
PERIOD = 5.0
CLOCK_DELAY = 0.15
RAMP = 0.1


class Trace:
    """Piecewise-linear signal built from level changes."""

    def __init__(self, value):
        self.points = [(0.0, value)]
        self.value = value

    def go(self, when, value, fraction=0.5):
        """Ramp to value so that the given fraction of the swing is passed at time when."""
        if value == self.value:
            return
        start = when - fraction * RAMP
        assert start >= self.points[-1][0], "trace events out of order"
        self.points += [(start, self.value), (start + RAMP, value)]
        self.value = value

    def times(self):
        return [time for time, _ in self.points]

    def sample(self, grid):
        times, values = zip(*self.points)
        return np.interp(grid, times, values)


class Bench:
    """Ideal waveforms of a macro that follows the sequence, with faults to order."""

    def __init__(self, sequence, period=PERIOD, vdd=VDD, cycles_after=1.0):
        self.sequence = sequence
        self.period = period
        self.vdd = vdd
        self.end = (len(sequence) + cycles_after) * period
        self.delay = {}
        self.wrong = set()
        self.difference = {}
        self.gap = {}
        self.droop = {}
        self.bitline_fall = {}
        self.undriven = set()
        self.read_dip = {}
        self.no_sae = set()
        self.unwritten = set()
        self.extra_high = []
        self.unselected_dip = {}
        self.chain_tail = {}
        self.branch_current = {branch: 0.1e-3 for branch in pattern.SUPPLY_BRANCHES}
        self.branch_current.update(ctrl=0.2e-3, predec=0.05e-3)
        self.q_start = (0,) * BITS
        self.spike = None
        self.step = 0.05

    def edge(self, k):
        return (k + 1) * self.period + CLOCK_DELAY

    def traces(self):
        vdd, period = self.vdd, self.period
        clock = Trace(0.0)
        k = 0
        while self.edge(k) + 0.3 * period < self.end - RAMP:
            clock.go(self.edge(k), vdd)
            clock.go(self.edge(k) + 0.3 * period, 0.0)
            k += 1

        outputs = [Trace(vdd * value) for value in self.q_start]
        sense = Trace(0.0)
        precharge = Trace(0.0)
        busy = Trace(0.0)
        chain = Trace(0.0)
        data_lines = [(Trace(vdd), Trace(vdd)) for _ in range(BITS)]
        wordlines = [Trace(0.0) for _ in range(ROWS)]
        bitlines = {(b, c): (Trace(vdd), Trace(vdd)) for b in range(BITS) for c in range(COLUMNS)}
        memory = {(r, c): pattern.preset_word(r, c) for r in range(ROWS) for c in range(COLUMNS)}
        cells = {(b, r, c): Trace(vdd * memory[(r, c)][b])
                 for b in range(BITS) for r in range(ROWS) for c in range(COLUMNS)}

        for k, cycle in enumerate(self.sequence):
            if not cycle.is_access:
                continue
            edge = self.edge(k)
            wordline_off = edge + 2.5
            wordlines[cycle.row].go(edge + 0.5, vdd)
            wordlines[cycle.row].go(wordline_off, 0.0, fraction=0.9)
            precharge.go(edge + 0.3, vdd)
            precharge.go(wordline_off + self.gap.get(k, 0.2), 0.0, fraction=0.3)
            busy.go(edge + 0.2, vdd)
            busy.go(edge + 2.2, 0.0)

            if cycle.kind == "read":
                word = memory[(cycle.row, cycle.column)]
                for b in range(BITS):
                    difference = self.difference.get((k, b), 0.2 if word[b] else -0.2)
                    rdl, rdlb = data_lines[b]
                    rdl.go(edge + 1.0, vdd - 0.3 + difference / 2)
                    rdlb.go(edge + 1.0, vdd - 0.3 - difference / 2)
                    rdl.go(edge + 3.0, vdd)
                    rdlb.go(edge + 3.0, vdd)
                    bl, blb = bitlines[(b, cycle.column)]
                    discharged = blb if word[b] else bl
                    discharged.go(edge + 1.0, vdd - self.read_dip.get((k, b), 0.1))
                    discharged.go(edge + 3.0, vdd)
                    for c in range(COLUMNS):
                        if (k, b, c) in self.unselected_dip:
                            unselected = bitlines[(b, c)][0]
                            unselected.go(edge + 1.0, self.unselected_dip[(k, b, c)])
                            unselected.go(edge + 3.0, vdd)
                    shown = word[b] ^ ((k, b) in self.wrong)
                    outputs[b].go(edge + self.delay.get((k, b), 1.2), vdd * shown)
                if k not in self.no_sae:
                    sense.go(edge + 1.5, vdd)
                    sense.go(edge + 2.6, 0.0)
                chain.go(edge + 1.2, vdd)
                chain.go(edge + 2.8, 0.0)
            else:
                memory[(cycle.row, cycle.column)] = cycle.data
                for b in range(BITS):
                    bl, blb = bitlines[(b, cycle.column)]
                    pulled, kept = (blb, bl) if cycle.data[b] else (bl, blb)
                    if (k, b) not in self.undriven:
                        pulled.go(edge + self.bitline_fall.get((k, b), 0.8), 0.0)
                    kept.go(edge + 1.0, vdd - self.droop.get((k, b), 0.05))
                    kept.go(edge + 2.0, vdd)
                    pulled.go(edge + 2.8, vdd)
                    if (b, cycle.row, cycle.column) not in self.unwritten:
                        cells[(b, cycle.row, cycle.column)].go(edge + 1.5, vdd * cycle.data[b])
                # CHAIN still at this level when the next access's BUSY rises
                if k in self.chain_tail:
                    chain.go(edge + 3.0, self.chain_tail[k])
                    chain.go(self.edge(k + 1) + 0.5, 0.0)

        current = Trace(-5e-3)
        current.go(2 * period - 0.1, -1e-3)
        if self.spike:
            current.go(self.spike, -11e-3)
            current.go(self.spike + RAMP, -1e-3)
        current.go(len(self.sequence) * period + 0.1, -5e-3)
        return clock, outputs, sense, precharge, busy, chain, data_lines, wordlines, bitlines, cells, current

    def waveforms(self):
        (clock, outputs, sense, precharge, busy, chain, data_lines, wordlines, bitlines, cells,
         current) = self.traces()
        every = [clock, *outputs, sense, precharge, busy, chain, *wordlines, current,
                 *[t for pair in data_lines for t in pair], *[t for pair in bitlines.values() for t in pair],
                 *cells.values()]
        grid = np.unique(np.round(np.concatenate([np.arange(0.0, self.end, self.step), [self.end],
                                                  *[trace.times() for trace in every]]), 9))
        grid = grid[grid <= self.end]
        lines = [trace.sample(grid) for trace in wordlines]
        for row, start, end in self.extra_high:
            lines[row] = lines[row] + self.vdd * ((grid >= start) & (grid <= end))
        flat = np.full_like(grid, self.vdd)
        return rw.Waveforms(
            time=grid,
            clock=clock.sample(grid),
            supply=flat,
            supply_current=current.sample(grid),
            periphery_supply=flat,
            sense_enable=sense.sample(grid),
            precharge_n=precharge.sample(grid),
            busy=busy.sample(grid),
            chain=chain.sample(grid),
            branch_currents={branch: np.full_like(grid, value) for branch, value in self.branch_current.items()},
            outputs=[trace.sample(grid) for trace in outputs],
            data_lines=[(a.sample(grid), b.sample(grid)) for a, b in data_lines],
            wordlines=lines,
            bitlines={key: (a.sample(grid), b.sample(grid)) for key, (a, b) in bitlines.items()},
            cells={key: trace.sample(grid) for key, trace in cells.items()},
        )

    def measure(self, **keywords):
        return rw.measure(self.waveforms(), self.sequence, **keywords)


def vectors(wave: rw.Waveforms) -> dict:
    out = {"time": wave.time * 1e-9, f"v({pattern.CLOCK})": wave.clock, f"v({pattern.SUPPLY})": wave.supply,
           f"i({pattern.SUPPLY_SOURCE})": wave.supply_current,
           f"v({pattern.PERIPHERY_SUPPLY})": wave.periphery_supply,
           f"v({pattern.SENSE_ENABLE})": wave.sense_enable, f"v({pattern.PRECHARGE_N})": wave.precharge_n,
           f"v({pattern.BUSY})": wave.busy, f"v({pattern.CHAIN})": wave.chain}
    for branch, source in pattern.SUPPLY_BRANCHES.items():
        out[f"i({source})"] = wave.branch_currents[branch]
    for b in range(BITS):
        out[f"v({pattern.output_node(b)})"] = wave.outputs[b]
        for name, values in zip(pattern.data_line_nodes(b), wave.data_lines[b]):
            out[f"v({name})"] = values
    for r in range(ROWS):
        out[f"v({pattern.wordline_node(r)})"] = wave.wordlines[r]
    for (b, c), pair in wave.bitlines.items():
        for name, values in zip(pattern.bitline_nodes(b, c), pair):
            out[f"v({name})"] = values
    for (b, r, c), values in wave.cells.items():
        out[f"v({pattern.cell_nodes(b, r, c)[0]})"] = values
    return out


def tiny():
    """Six cycles: two words written and read back, every Q bit changes at least once."""
    return [Cycle("idle"), Cycle("write", 0, 0, (0, 1, 0, 1)), Cycle("read", 0, 0),
            Cycle("write", 1, 0, (1, 0, 1, 0)), Cycle("read", 1, 0), Cycle("idle")]


# known answers

def test_clean_run():
    figures = Bench(tiny()).measure(tclk_ns=5.0, vdd=1.8)
    assert figures["errors"] == 0
    assert figures["t_access_ns"] == pytest.approx(1.2, abs=1e-6)
    assert figures["p_active_mw"] == pytest.approx(1.8, abs=1e-6)
    assert figures["dl_diff_min_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["wl_pre_gap_min_ns"] == pytest.approx(0.2, abs=1e-6)
    assert figures["wl_high_max"] == 1
    assert figures["wl_high_idle"] == 0
    assert figures["bl_droop_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["wr_bl_lead_min_ns"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["rd_bl_min_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["rd_dl_min_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["wr_wl_up_max_ns"] == pytest.approx(0.5, abs=1e-6)
    assert figures["wr_wl_low_max_ns"] == pytest.approx(2.5, abs=1e-6)
    assert figures["wr_pre_max_ns"] == pytest.approx(2.7, abs=1e-6)
    assert figures["rd_ubl_sae_min_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["wr_chain_busy_max_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["e_cycle_pj"] == pytest.approx(9.0, abs=1e-6)
    assert figures["e_ctrl_pj"] == pytest.approx(1.8, abs=1e-6)
    assert figures["e_predec_pj"] == pytest.approx(0.45, abs=1e-6)
    for branch in ("wldrv", "bit0", "bit1", "bit2", "bit3"):
        assert figures[f"e_{branch}_pj"] == pytest.approx(0.9, abs=1e-6)
    assert figures["e_vdd_pj"] == pytest.approx(9.0 - 1.8 - 0.45 - 5 * 0.9, abs=1e-6)


def test_parameters_from_waveforms():
    figures = Bench(tiny()).measure()
    assert figures["t_access_ns"] == pytest.approx(1.2, abs=1e-6)
    assert figures["p_active_mw"] == pytest.approx(1.8, abs=1e-6)


def test_other_period_and_supply():
    bench = Bench(tiny(), period=4.0, vdd=1.62)
    bench.delay = {(4, b): 0.9 for b in range(BITS)}
    figures = bench.measure(tclk_ns=4.0, vdd=1.62)
    assert figures["t_access_ns"] == pytest.approx(1.2, abs=1e-6)
    assert figures["p_active_mw"] == pytest.approx(1.62, abs=1e-6)


def test_power_counts_a_spike_once():
    bench = Bench(tiny())
    bench.spike = 12.0
    window = (len(tiny()) - 2) * PERIOD
    figures = bench.measure()
    # a triangle of 10 mA peak and 0.2 ns base adds 1 pC, or 1 mA ns over the window
    assert figures["p_active_mw"] == pytest.approx(1.8 * (1 + 1.0 / window), abs=1e-6)


# worst of unequal values, both orders

@pytest.mark.parametrize("first, second", [(1.2, 1.7), (1.7, 1.2)])
def test_access_time_worst(first, second):
    bench = Bench(tiny())
    bench.delay = {(2, 1): first, (4, 0): second}
    assert bench.measure()["t_access_ns"] == pytest.approx(1.7, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.12), (0.12, 0.3)])
def test_data_line_least(first, second):
    bench = Bench(tiny())
    bench.difference = {(2, 1): first, (4, 0): second}
    assert bench.measure()["dl_diff_min_mv"] == pytest.approx(120.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)])
def test_gap_least(first, second):
    bench = Bench(tiny())
    bench.gap = {1: 0.3, 2: first, 3: 0.3, 4: second}
    assert bench.measure()["wl_pre_gap_min_ns"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_write_precharge_latest(first, second):
    bench = Bench(tiny())
    bench.gap = {1: first, 2: 0.9, 3: second}
    figures = bench.measure()
    assert figures["wr_pre_max_ns"] == pytest.approx(2.5 + 0.6, abs=1e-6)
    assert figures["wr_wl_low_max_ns"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.02, 0.09), (0.09, 0.02)])
def test_droop_largest(first, second):
    bench = Bench(tiny())
    bench.droop = {(1, 2): first, (3, 3): second}
    assert bench.measure()["bl_droop_mv"] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, 1.2), (1.2, 1.0)])
def test_bitline_lead_least(first, second):
    bench = Bench(tiny())
    bench.bitline_fall = {(1, 2): first, (3, 0): second}
    assert bench.measure()["wr_bl_lead_min_ns"] == pytest.approx(0.5 - 1.2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_read_bitline_lowest(first, second):
    bench = Bench(tiny())
    bench.read_dip = {(2, 1): first, (4, 3): second}
    assert bench.measure()["rd_bl_min_v"] == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.6, 0.4), (0.4, 0.6)])
def test_read_data_line_lowest(first, second):
    bench = Bench(tiny())
    bench.difference = {(2, 1): first, (4, 0): second}
    assert bench.measure()["rd_dl_min_v"] == pytest.approx(1.8 - 0.3 - 0.3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.7, 0.5), (0.5, 0.7)])
def test_unselected_bitline_lowest_at_sense_enable(first, second):
    bench = Bench(tiny())
    bench.unselected_dip = {(2, 1, 3): first, (4, 2, 1): second}
    assert bench.measure()["rd_ubl_sae_min_v"] == pytest.approx(0.5, abs=1e-6)


def test_unselected_bitline_counts_at_sense_enable_only():
    bench = Bench(tiny())
    wave = bench.waveforms()
    sense = bench.edge(2) + 1.5

    # the selected column's dip and an unselected dip away from SAE do not count
    wave.bitlines[(1, 0)][0][(wave.time > sense - 0.3) & (wave.time < sense + 0.3)] = 0.2
    wave.bitlines[(1, 2)][0][(wave.time > sense + 0.3) & (wave.time < sense + 0.6)] = 0.2
    assert rw.measure(wave, tiny())["rd_ubl_sae_min_v"] == pytest.approx(1.8, abs=1e-6)
    wave.bitlines[(3, 1)][1][(wave.time > sense - 0.3) & (wave.time < sense + 0.3)] = 0.4
    assert rw.measure(wave, tiny())["rd_ubl_sae_min_v"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 1.1), (1.1, 0.3)])
def test_chain_after_writes_highest(first, second):
    bench = Bench(tiny())
    bench.chain_tail = {1: first, 3: second}
    assert bench.measure()["wr_chain_busy_max_v"] == pytest.approx(1.1, abs=1e-6)


def test_chain_counts_after_writes_only():
    bench = Bench(tiny())
    bench.chain_tail = {2: 1.5}
    assert bench.measure()["wr_chain_busy_max_v"] == pytest.approx(0.0, abs=1e-6)


def test_chain_waits_for_the_write_to_end():
    # a write whose BUSY stays high past the next edge: the next rise is the read's own
    bench = Bench(tiny())
    wave = bench.waveforms()
    late = (wave.time > bench.edge(1) + 2.0) & (wave.time < bench.edge(2) + 0.5)
    wave.busy[late] = VDD
    wave.chain[(wave.time > bench.edge(2)) & (wave.time < bench.edge(2) + 0.3)] = 0.9
    edges = rw.clock_edges(wave, tiny(), PERIOD, VDD)
    assert rw.chain_after_writes(wave, tiny(), edges, VDD) == pytest.approx(0.0, abs=1e-6)
    wave.chain[(wave.time > bench.edge(4) + 0.1) & (wave.time < bench.edge(4) + 0.3)] = 0.7
    assert rw.chain_after_writes(wave, tiny(), edges, VDD) == pytest.approx(0.7, abs=1e-6)


def test_chain_without_busy_fails():
    bench = Bench(tiny())
    wave = bench.waveforms()
    edges = rw.clock_edges(wave, tiny(), PERIOD, VDD)
    stuck = wave.busy.copy()
    stuck[wave.time > bench.edge(3) + 1.0] = VDD
    wave.busy = stuck
    with pytest.raises(rw.MeasurementError, match="BUSY does not fall after the write of cycle 3"):
        rw.chain_after_writes(wave, tiny(), edges, VDD)
    wave.busy = np.zeros_like(stuck)
    with pytest.raises(rw.MeasurementError, match="BUSY does not rise in the write of cycle 1"):
        rw.chain_after_writes(wave, tiny(), edges, VDD)
    only_write = tiny()[:2] + [Cycle("idle")] * 4
    wave.busy = Bench(only_write).waveforms().busy
    with pytest.raises(rw.MeasurementError, match="no write is followed"):
        rw.chain_after_writes(wave, only_write, edges, VDD)


def test_power_window_spans_the_accesses():
    assert rw.power_window(tiny(), PERIOD) == (2 * PERIOD, len(tiny()) * PERIOD)


def test_window_mean_interpolates_both_ends():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 3.0, 0.0])
    # a ramp from 0.5 to 3, then down to 1.5 at 3.5: trapezoids over 3 ns
    assert rw.window_mean(time, values, 0.5, 3.5) == pytest.approx((0.5 * 2.5 * 3.5 + 0.5 * 4.5 * 0.5) / 3.0)


def test_sense_enable_rise_of_each_read():
    bench = Bench(tiny())
    wave = bench.waveforms()
    edges = rw.clock_edges(wave, tiny(), PERIOD, VDD)
    assert rw.sense_enable_rise(wave, edges, VDD, 2) == pytest.approx(bench.edge(2) + 1.5, abs=1e-6)
    with pytest.raises(rw.MeasurementError, match="SAE does not rise in the read of cycle 1"):
        rw.sense_enable_rise(wave, edges, VDD, 1)


def test_unselected_bitline_without_reads_fails():
    wave = Bench(tiny()).waveforms()
    edges = rw.clock_edges(wave, tiny(), PERIOD, VDD)
    writes = [cycle if cycle.kind != "read" else Cycle("idle") for cycle in tiny()]
    with pytest.raises(rw.MeasurementError, match="no read"):
        rw.unselected_bitline_low(wave, writes, edges, VDD)


def test_branch_energy_counts_the_power_window_only():
    bench = Bench(tiny())
    wave = bench.waveforms()
    start, end = rw.power_window(tiny(), PERIOD)
    wave.branch_currents["bit2"] = np.where((wave.time < start) | (wave.time > end), 5e-3, 0.3e-3)
    figures = rw.measure(wave, tiny())
    assert figures["e_bit2_pj"] == pytest.approx(1.8 * 0.3 * PERIOD, abs=1e-3)
    assert figures["e_vdd_pj"] == pytest.approx(9.0 - 1.8 - 0.45 - 4 * 0.9 - 2.7, abs=1e-3)


def test_branch_energy_counts_a_spike_once():
    bench = Bench(tiny())
    wave = bench.waveforms()
    spike = np.interp(wave.time, [12.0, 12.1, 12.2], [0.0, 10e-3, 0.0])
    wave.branch_currents["wldrv"] = wave.branch_currents["wldrv"] + spike
    figures = rw.measure(wave, tiny())
    window = (len(tiny()) - 2) * PERIOD
    # 1 pC over the window at 1.8 V, a cycle's share of it
    assert figures["e_wldrv_pj"] == pytest.approx(0.9 + 1.8 * 1.0 / window * PERIOD, abs=1e-6)
    assert figures["e_cycle_pj"] == pytest.approx(9.0, abs=1e-6)


def test_branch_energy_at_another_period_and_supply():
    bench = Bench(tiny(), period=4.0, vdd=1.62)
    bench.delay = {(4, b): 0.9 for b in range(BITS)}
    figures = bench.measure(tclk_ns=4.0, vdd=1.62)
    assert figures["e_cycle_pj"] == pytest.approx(1.62 * 4.0, abs=1e-6)
    assert figures["e_ctrl_pj"] == pytest.approx(1.62 * 0.2 * 4.0, abs=1e-6)


def test_branch_currents_must_match_the_macro():
    wave = Bench(tiny()).waveforms()
    del wave.branch_currents["bit3"]
    with pytest.raises(rw.MeasurementError, match="VDDP branches"):
        rw.measure(wave, tiny())


def test_read_lows_count_the_selected_column_inside_reads_only():
    bench = Bench(tiny())
    wave = bench.waveforms()
    inside = (wave.time > bench.edge(2) + 1.0) & (wave.time < bench.edge(2) + 2.0)
    wave.bitlines[(1, 2)][0][inside] = 0.2
    wave.data_lines[1][0][wave.time < bench.edge(2) - 1.0] = 0.3
    figures = rw.measure(wave, tiny())
    assert figures["rd_bl_min_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["rd_dl_min_v"] == pytest.approx(1.4, abs=1e-6)
    wave.bitlines[(1, 0)][1][inside] = 0.2
    wave.data_lines[1][1][inside] = 0.3
    figures = rw.measure(wave, tiny())
    assert figures["rd_bl_min_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["rd_dl_min_v"] == pytest.approx(0.3, abs=1e-6)


# signs

@pytest.mark.parametrize("bit, expected", [(0, 0), (1, 1)])
def test_data_line_wrong_polarity_is_negative(bit, expected):
    bench = Bench(tiny())
    assert (0, 1, 0, 1)[bit] == expected
    bench.difference = {(2, bit): 0.15 if expected == 0 else -0.15}
    assert bench.measure()["dl_diff_min_mv"] == pytest.approx(-150.0, abs=1e-6)


def test_precharge_before_wordline_fall_is_negative():
    bench = Bench(tiny())
    bench.gap = {3: -0.4}
    assert bench.measure()["wl_pre_gap_min_ns"] == pytest.approx(-0.4, abs=1e-6)


def test_bitline_after_wordline_is_negative_and_before_positive():
    bench = Bench(tiny())
    bench.bitline_fall = {(k, b): 0.3 for k in (1, 3) for b in range(BITS)}
    assert bench.measure()["wr_bl_lead_min_ns"] == pytest.approx(0.2, abs=1e-6)
    bench.bitline_fall[(3, 2)] = 0.9
    assert bench.measure()["wr_bl_lead_min_ns"] == pytest.approx(-0.4, abs=1e-6)


# errors

def test_wrong_bit_that_should_change():
    bench = Bench(tiny())
    bench.wrong = {(2, 1)}
    figures = bench.measure()
    assert figures["errors"] == 1
    assert figures["t_access_ns"] == pytest.approx(1.2, abs=1e-6)


def test_wrong_bit_that_should_hold():
    bench = Bench(tiny())
    bench.wrong = {(2, 0)}
    assert bench.measure()["errors"] == 1


def test_late_bit_is_an_error():
    bench = Bench(tiny())
    bench.delay = {(2, 3): 5.5}
    figures = bench.measure()
    assert figures["errors"] == 1
    assert figures["t_access_ns"] == pytest.approx(1.2, abs=1e-6)


def test_early_bit_is_an_error():
    bench = Bench(tiny())
    bench.delay = {(4, 2): -1.0}
    figures = bench.measure()
    assert figures["errors"] == 1
    assert figures["t_access_ns"] == pytest.approx(1.2, abs=1e-6)


def test_stuck_bit_counts_once_a_wrong_read():
    sequence = tiny()[:5] + [Cycle("read", 0, 0), Cycle("idle")]
    bench = Bench(sequence)
    bench.wrong = {(2, 1), (5, 1)}
    assert bench.measure()["errors"] == 2


def test_cell_left_at_preset():
    bench = Bench(tiny())
    bench.unwritten = {(2, 1, 0)}
    assert bench.measure()["errors"] == 1


def test_wordlines_high_together_and_before_an_edge():
    bench = Bench(tiny())
    bench.extra_high = [(7, 16.0, 17.0)]
    figures = bench.measure()
    assert figures["wl_high_max"] == 2
    assert figures["wl_high_idle"] == 0
    bench.extra_high = [(7, 19.0, bench.edge(3) - 0.05)]
    figures = bench.measure()
    assert figures["wl_high_max"] == 1
    assert figures["wl_high_idle"] == 1


# failures

def test_no_sense_enable_fails():
    bench = Bench(tiny())
    bench.no_sae = {4}
    with pytest.raises(rw.MeasurementError, match="SAE"):
        bench.measure()


def test_nothing_timed_fails():
    bench = Bench([Cycle("idle"), Cycle("write", 0, 0, (0, 1, 0, 1)), Cycle("read", 0, 0), Cycle("idle")])
    bench.q_start = (0, 1, 0, 1)
    with pytest.raises(rw.MeasurementError, match="timed"):
        bench.measure()


@pytest.mark.parametrize("k, bit, name", [(1, 0, "bl0 of bit 0"), (3, 0, "blb0 of bit 0"), (3, 3, "bl0 of bit 3")])
def test_undriven_bitline_fails(k, bit, name):
    bench = Bench(tiny())
    bench.undriven = {(k, bit)}
    with pytest.raises(rw.MeasurementError, match=f"{name} does not fall in the write of cycle {k}"):
        bench.measure()


def test_write_without_wordline_fails():
    bench = Bench(tiny())
    wave = bench.waveforms()
    edges = rw.clock_edges(wave, tiny(), PERIOD, VDD)
    wave.wordlines[1][(wave.time > edges[3]) & (wave.time < edges[4])] = 0.0
    with pytest.raises(rw.MeasurementError, match="wl1 does not rise in the write of cycle 3"):
        rw.write_bitline_lead(wave, tiny(), edges, VDD, rw.access_edges(wave, tiny(), edges, VDD))


def test_sequence_without_writes_or_reads_fails():
    wave = Bench(tiny()).waveforms()
    edges = rw.clock_edges(wave, tiny(), PERIOD, VDD)
    idle = [Cycle("idle")] * len(tiny())
    with pytest.raises(rw.MeasurementError, match="no write"):
        rw.write_bitline_lead(wave, idle, edges, VDD, [])
    reads = [cycle if cycle.kind != "write" else Cycle("idle") for cycle in tiny()]
    with pytest.raises(rw.MeasurementError, match="no write"):
        rw.write_timing(rw.access_edges(wave, reads, edges, VDD), edges)
    with pytest.raises(rw.MeasurementError, match="no access"):
        rw.access_edges(wave, idle, edges, VDD)
    with pytest.raises(rw.MeasurementError, match="no read"):
        rw.read_low(wave, idle, edges, lambda bit, cycle: wave.data_lines[bit])


def test_wrong_period_fails():
    with pytest.raises(rw.MeasurementError, match="period"):
        Bench(tiny()).measure(tclk_ns=4.0)


def test_wrong_supply_fails():
    with pytest.raises(rw.MeasurementError, match="vdd"):
        Bench(tiny()).measure(vdd=1.62)


def test_short_run_fails():
    bench = Bench(tiny(), cycles_after=-1.5)
    with pytest.raises(rw.MeasurementError, match="ends"):
        bench.measure()


def test_missing_clock_edges_fail():
    wave = Bench(tiny()).waveforms()
    wave.clock[wave.time > 21.0] = 0.0
    with pytest.raises(rw.MeasurementError, match="CLK"):
        rw.measure(wave, tiny())


def test_non_finite_fails():
    wave = Bench(tiny()).waveforms()
    wave.outputs[2][40] = np.nan
    with pytest.raises(rw.MeasurementError, match="finite"):
        rw.measure(wave, tiny())


# command line on raw files

def run_script(folder, script="meas/rw.py", **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), **environment)
    return subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=300)


@pytest.fixture(scope="module")
def full_raw(tmp_path_factory):
    bench = Bench(pattern.cycles())
    bench.step = 0.25
    bench.delay = {(64, 2): 1.45}
    folder = tmp_path_factory.mktemp("full")
    write_raw(folder / "rw.raw", vectors(bench.waveforms()))
    (folder / "run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    return folder


def test_command_line_full_sequence(full_raw):
    result = run_script(full_raw, SIGNOFF_TCLK_NS="5.0", SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == [name for name, _ in rw.FIGURES]
    assert figures["errors"] == "0"
    assert float(figures["t_access_ns"]) == pytest.approx(1.45, abs=1e-4)
    assert float(figures["p_active_mw"]) == pytest.approx(1.8, abs=1e-4)
    assert float(figures["dl_diff_min_mv"]) == pytest.approx(200.0, abs=0.01)
    assert figures["wl_high_max"] == "1" and figures["wl_high_idle"] == "0"
    assert float(figures["e_ctrl_pj"]) == pytest.approx(1.8, abs=1e-4)
    assert float(figures["wr_chain_busy_max_v"]) == pytest.approx(0.0, abs=1e-4)


def test_command_line_fails_on_transient_operating_point(full_raw, tmp_path):
    (tmp_path / "rw.raw").write_bytes((full_raw / "rw.raw").read_bytes())
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                                      "Note: Transient op started\n")
    result = run_script(tmp_path, SIGNOFF_TCLK_NS="5.0", SIGNOFF_VDD="1.8")
    assert result.returncode != 0 and "=" not in result.stdout
    assert "transient" in result.stderr

    (tmp_path / "run.log").unlink()
    result = run_script(tmp_path, SIGNOFF_TCLK_NS="5.0", SIGNOFF_VDD="1.8")
    assert result.returncode != 0 and "no log" in result.stderr


def test_command_line_wrong_period(full_raw):
    result = run_script(full_raw, SIGNOFF_TCLK_NS="4.0")
    assert result.returncode != 0 and "=" not in result.stdout


def test_command_line_short_sequence_fails(tmp_path):
    write_raw(tmp_path / "rw.raw", vectors(Bench(tiny()).waveforms()))
    result = run_script(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "sequence" in result.stderr


@pytest.mark.parametrize("vector, named", [
    (f"v({pattern.cell_nodes(3, 9, 2)[0]})", "xdut.xbit3.xcol2.xc9.q"),
    (f"i({pattern.SUPPLY_BRANCHES['predec']})", "v.xdut.vpredec"),
])
def test_command_line_missing_vector(tmp_path, vector, named):
    data = vectors(Bench(tiny()).waveforms())
    del data[vector]
    write_raw(tmp_path / "rw.raw", data)
    result = run_script(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert named in result.stderr


def test_command_line_garbled_file(tmp_path):
    path = tmp_path / "rw.raw"
    write_raw(path, vectors(Bench(tiny()).waveforms()))
    path.write_bytes(path.read_bytes()[:-1000])
    result = run_script(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "truncated" in result.stderr


def test_command_line_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout


def test_command_line_garbled_parameter(tmp_path):
    write_raw(tmp_path / "rw.raw", vectors(Bench(tiny()).waveforms()))
    result = run_script(tmp_path, SIGNOFF_TCLK_NS="five")
    assert result.returncode != 0 and "=" not in result.stdout
