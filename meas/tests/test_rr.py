import numpy as np
import pytest

from meas import rr
from meas import rr_pattern
from meas import rw_pattern as pattern
from meas.rw_pattern import BITS, COLUMNS, ROWS, Cycle
from meas.tests import test_rw
from meas.tests.test_rw import Trace
from meas.tests.test_spice_raw import write_raw

VDD = 1.8
PERIOD = 5.0
CLOCK_DELAY = 0.15


class Bench:
    """Ideal waveforms of a macro that reads the sequence back, with reset times to order."""

    def __init__(self, sequence, period=PERIOD, vdd=VDD):
        self.sequence = sequence
        self.period = period
        self.vdd = vdd
        self.end = (len(sequence) + 1.0) * period
        self.delay = {}
        self.difference = {}
        self.output_reset = {}
        self.chain_reset = {}
        self.copy_reset = {}
        self.line_reset = {}
        self.wrong = set()
        self.step = 0.05

    def edge(self, k):
        return (k + 1) * self.period + CLOCK_DELAY

    def waveforms(self):
        vdd = self.vdd
        clock = Trace(0.0)
        k = 0
        while self.edge(k) + 0.3 * self.period < self.end - 0.1:
            clock.go(self.edge(k), vdd)
            clock.go(self.edge(k) + 0.3 * self.period, 0.0)
            k += 1
        outputs = [Trace(0.0) for _ in range(BITS)]
        sense_outputs = [(Trace(0.0), Trace(0.0)) for _ in range(BITS)]
        data_lines = [(Trace(vdd), Trace(vdd)) for _ in range(BITS)]
        sense, chain, copy = Trace(0.0), Trace(0.0), Trace(0.0)
        memory = {(r, c): pattern.preset_word(r, c) for r in range(ROWS) for c in range(COLUMNS)}
        cells = {(b, r, c): Trace(vdd * memory[(r, c)][b])
                 for b in range(BITS) for r in range(ROWS) for c in range(COLUMNS)}

        for k, cycle in enumerate(self.sequence):
            edge = self.edge(k)
            if cycle.kind == "write":
                memory[(cycle.row, cycle.column)] = cycle.data
                for b in range(BITS):
                    cells[(b, cycle.row, cycle.column)].go(edge + 1.5, vdd * cycle.data[b])
            if cycle.kind != "read":
                continue
            word = memory[(cycle.row, cycle.column)]
            chain.go(edge + 1.0, vdd)
            sense.go(edge + 1.2, vdd)
            copy.go(edge + 1.4, vdd)
            for b in range(BITS):
                difference = self.difference.get((k, b), 0.15 if word[b] else -0.15)
                rdl, rdlb = data_lines[b]
                rdl.go(edge + 0.9, vdd - 0.2 + difference / 2)
                rdlb.go(edge + 0.9, vdd - 0.2 - difference / 2)
                low = rdlb if word[b] else rdl
                high = rdl if word[b] else rdlb
                high.go(edge + 2.0, vdd)
                low.go(edge + self.line_reset.get((k, b), 3.0), vdd)
                so, sob = sense_outputs[b]
                decided = so if word[b] else sob
                decided.go(edge + 1.5, vdd)
                decided.go(edge + self.output_reset.get((k, b), 3.5), 0.0)
                shown = word[b] ^ ((k, b) in self.wrong)
                outputs[b].go(edge + self.delay.get((k, b), 1.7), vdd * shown)
            sense.go(edge + 2.5, 0.0)
            chain.go(edge + self.chain_reset.get(k, 3.0), 0.0)
            copy.go(edge + self.copy_reset.get(k, 3.6), 0.0)

        every = [clock, sense, chain, copy, *outputs, *[t for pair in sense_outputs for t in pair],
                 *[t for pair in data_lines for t in pair], *cells.values()]
        grid = np.unique(np.round(np.concatenate([np.arange(0.0, self.end, self.step), [self.end],
                                                  *[trace.times() for trace in every]]), 9))
        grid = grid[grid <= self.end]
        return rr.Waveforms(
            time=grid,
            clock=clock.sample(grid),
            supply=np.full_like(grid, vdd),
            sense_enable=sense.sample(grid),
            chain=chain.sample(grid),
            chain_copy=copy.sample(grid),
            outputs=[trace.sample(grid) for trace in outputs],
            sense_outputs=[(a.sample(grid), b.sample(grid)) for a, b in sense_outputs],
            data_lines=[(a.sample(grid), b.sample(grid)) for a, b in data_lines],
            cells={key: trace.sample(grid) for key, trace in cells.items()},
        )

    def measure(self, **keywords):
        return rr.measure(self.waveforms(), self.sequence, **keywords)


def two_reads():
    return [Cycle("idle"), Cycle("read", 0, 0), Cycle("read", 1, 0), Cycle("idle")]


# sequence

def test_reads_back_to_back_each_of_the_opposite_word():
    sequence = rr_pattern.cycles()
    reads, _ = rr.rw.expected_memory(sequence)
    back_to_back = [k for k in reads if sequence[k - 1].kind == "read"]
    assert len(back_to_back) == 11
    # the first read of the chain follows a written word with two bits of its own
    opposite = [k for k in back_to_back if all(a != b for a, b in zip(reads[k - 1], reads[k]))]
    assert opposite == [k for k in back_to_back if k != 8]


def test_chain_moves_alternately_within_a_column_and_to_the_next():
    reads = rr_pattern.chain()
    steps = list(zip(reads, reads[1:]))
    same_column = [a.column == b.column and a.row != b.row for a, b in steps]
    assert same_column == [True, False] * (len(steps) // 2)
    assert sorted({read.column for read in reads}) == list(range(COLUMNS))


def test_written_words_are_read_back_to_back_and_after_an_idle_cycle():
    kinds = [cycle.kind for cycle in rr_pattern.cycles()[:8]]
    assert kinds == ["idle", "write", "write", "read", "read", "read", "idle", "read"]


def test_include_is_fresh_and_names_its_sequence():
    text = rr_pattern.render_include()
    assert rr_pattern.INCLUDE.read_text() == text
    assert text.splitlines()[1] == f"* {rr_pattern.SEQUENCE_SUMMARY}, {len(rr_pattern.cycles())} cycles"


# figures

def test_clean_run():
    figures = Bench(rr_pattern.cycles()).measure()
    assert figures["errors"] == 0
    assert figures["t_access_ns"] == pytest.approx(1.7, abs=1e-6)
    assert figures["dl_diff_min_mv"] == pytest.approx(150.0, abs=1e-3)
    # the chain's copy falls last, 3.6 ns after its edge, through a tenth of the supply at 3.64
    assert figures["reset_margin_min_ns"] == pytest.approx(PERIOD - 3.64, abs=1e-6)
    assert figures["dl_idle_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_other_period_and_supply():
    bench = Bench(two_reads(), period=4.0, vdd=1.62)
    figures = bench.measure(tclk_ns=4.0, vdd=1.62)
    assert figures["reset_margin_min_ns"] == pytest.approx(4.0 - 3.64, abs=1e-6)
    assert figures["dl_diff_min_mv"] == pytest.approx(150.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(3.9, 4.3), (4.3, 3.9)])
def test_reset_margin_least(first, second):
    bench = Bench(two_reads())
    bench.output_reset = {(1, 2): first, (2, 3): second}
    # a falling output crosses a tenth of the supply 0.04 ns after its ramp's middle
    assert bench.measure()["reset_margin_min_ns"] == pytest.approx(PERIOD - 4.34, abs=1e-6)


def test_reset_past_the_edge_is_negative():
    bench = Bench(two_reads())
    bench.output_reset = {(1, 0): 5.6}
    assert bench.measure()["reset_margin_min_ns"] == pytest.approx(PERIOD - 5.64, abs=1e-6)


@pytest.mark.parametrize("node", ["chain", "copy"])
def test_chain_and_its_copy_count(node):
    bench = Bench(two_reads())
    setattr(bench, f"{node}_reset", {2: 4.5})
    assert bench.measure()["reset_margin_min_ns"] == pytest.approx(PERIOD - 4.54, abs=1e-6)


def test_data_lines_count_once_within_10_mv():
    bench = Bench(two_reads())
    bench.line_reset = {(1, 1): 4.8}
    # the low line starts 275 mV below the other at 4.75 and is within 10 mV after 265/275 of
    # its 0.1 ns ramp, and both are high by the next edge
    figures = bench.measure()
    assert figures["reset_margin_min_ns"] == pytest.approx(PERIOD - 4.75 - 0.1 * 265 / 275, abs=1e-6)
    assert figures["dl_idle_max_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.15, 0.25), (0.25, 0.15)])
def test_data_line_imbalance_at_the_edge_largest(first, second):
    bench = Bench(two_reads())
    bench.line_reset = {(1, 0): 5.1, (2, 3): 5.3}
    bench.difference = {(1, 0): first, (2, 3): second}
    # the low line half the difference below the common level of 200 mV under VDD, the other
    # back at VDD
    assert bench.measure()["dl_idle_max_mv"] == pytest.approx(325.0, abs=1e-3)


def test_reset_that_never_ends_runs_to_the_end_of_the_run():
    sequence = [Cycle("idle"), Cycle("read", 0, 0), Cycle("idle")]
    bench = Bench(sequence)
    bench.output_reset = {(1, 0): 20.0}
    wave = bench.waveforms()
    figures = rr.measure(wave, sequence)
    assert figures["reset_margin_min_ns"] == pytest.approx(bench.edge(2) - wave.time[-1], abs=1e-6)


@pytest.mark.parametrize("first, second", [(-0.08, 0.12), (0.12, -0.08)])
def test_data_line_difference_least_and_signed(first, second):
    bench = Bench(two_reads())
    bench.difference = {(1, 0): first, (2, 0): second}
    # read 1's bit 0 is a one, read 2's a zero, so a wrong sign counts negative
    expected = min(first, -second) * 1e3
    assert bench.measure()["dl_diff_min_mv"] == pytest.approx(expected, abs=1e-3)


def test_wrong_and_late_reads_are_errors():
    bench = Bench(two_reads())
    bench.wrong = {(1, 2)}
    bench.delay = {(2, 0): 5.2}
    assert bench.measure()["errors"] == 2


def test_sequence_without_reads_fails():
    sequence = [Cycle("idle"), Cycle("write", 0, 0, (1, 0, 1, 0)), Cycle("idle")]
    with pytest.raises(rr.MeasurementError):
        Bench(sequence).measure()


def test_wrong_period_fails():
    with pytest.raises(rr.MeasurementError, match="apart"):
        Bench(two_reads()).measure(tclk_ns=4.0)


def test_non_finite_fails():
    wave = Bench(two_reads()).waveforms()
    wave.chain_copy[30] = np.nan
    with pytest.raises(rr.MeasurementError, match="finite"):
        rr.measure(wave, two_reads())


# command line on raw files

def vectors(wave: rr.Waveforms) -> dict:
    out = {"time": wave.time * 1e-9, f"v({pattern.CLOCK})": wave.clock, f"v({pattern.SUPPLY})": wave.supply,
           f"v({pattern.SENSE_ENABLE})": wave.sense_enable, f"v({pattern.CHAIN})": wave.chain,
           f"v({rr.CHAIN_COPY})": wave.chain_copy}
    for bit in range(BITS):
        out[f"v({pattern.output_node(bit)})"] = wave.outputs[bit]
        so, sob = rr.sense_output_nodes(bit)
        out[f"v({so})"], out[f"v({sob})"] = wave.sense_outputs[bit]
        rdl, rdlb = pattern.data_line_nodes(bit)
        out[f"v({rdl})"], out[f"v({rdlb})"] = wave.data_lines[bit]
    for (bit, row, column), values in wave.cells.items():
        out[f"v({pattern.cell_nodes(bit, row, column)[0]})"] = values
    return out


def run_script(folder, **environment):
    return test_rw.run_script(folder, "meas/rr.py", **environment)


@pytest.fixture(scope="module")
def full_raw(tmp_path_factory):
    bench = Bench(rr_pattern.cycles())
    bench.step = 0.25
    bench.output_reset = {(9, 1): 4.6}
    folder = tmp_path_factory.mktemp("full")
    write_raw(folder / "rr.raw", vectors(bench.waveforms()))
    (folder / "run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    return folder


def test_command_line_full_sequence(full_raw):
    result = run_script(full_raw, SIGNOFF_TCLK_NS="5.0", SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == [name for name, _ in rr.FIGURES]
    assert figures["errors"] == "0"
    assert float(figures["reset_margin_min_ns"]) == pytest.approx(PERIOD - 4.64, abs=1e-4)


def test_command_line_missing_vector(tmp_path):
    data = vectors(Bench(rr_pattern.cycles()).waveforms())
    del data[f"v({rr.CHAIN_COPY})"]
    write_raw(tmp_path / "rr.raw", data)
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    result = run_script(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert rr.CHAIN_COPY in result.stderr


def test_command_line_garbled_file(tmp_path, full_raw):
    path = tmp_path / "rr.raw"
    path.write_bytes((full_raw / "rr.raw").read_bytes()[:-1000])
    result = run_script(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "truncated" in result.stderr


def test_command_line_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
