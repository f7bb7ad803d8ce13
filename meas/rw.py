#!/usr/bin/env python3
"""Figures of the rw testbench, measured from the raw file of its run."""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import ngspice_log
from meas import rw_pattern as pattern
from meas import spice_raw
from meas.rw_pattern import BITS, COLUMNS, ROWS, Cycle

RAW_NAME = "rw.raw"
STROBE_BEFORE_EDGE_NS = 0.1
IDLE_WINDOW_NS = 0.2
WORDLINE_LOW = 0.1
PRECHARGE_ON = 0.7

# consistency limits between the sequence, the parameters and the waveforms
EDGE_TOLERANCE = 0.25
PERIOD_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 0.02

FIGURES = (
    ("errors", "{:d}"),
    ("t_access_ns", "{:.4f}"),
    ("p_active_mw", "{:.4f}"),
    ("dl_diff_min_mv", "{:.2f}"),
    ("wl_pre_gap_min_ns", "{:.4f}"),
    ("wl_high_max", "{:d}"),
    ("wl_high_idle", "{:d}"),
    ("bl_droop_mv", "{:.2f}"),
    ("wr_bl_lead_min_ns", "{:.4f}"),
    ("rd_bl_min_v", "{:.4f}"),
    ("rd_dl_min_v", "{:.4f}"),
    ("wr_wl_up_max_ns", "{:.4f}"),
    ("wr_wl_low_max_ns", "{:.4f}"),
    ("wr_pre_max_ns", "{:.4f}"),
    ("rd_ubl_sae_min_v", "{:.4f}"),
    ("wr_chain_busy_max_v", "{:.4f}"),
    ("e_cycle_pj", "{:.4f}"),
    *((f"e_{branch}_pj", "{:.4f}") for branch in pattern.SUPPLY_BRANCHES),
    ("e_vdd_pj", "{:.4f}"),
)


class MeasurementError(Exception):
    pass


@dataclass
class Waveforms:
    """Saved vectors of one run, time in ns, voltages in V, currents in A."""

    time: np.ndarray
    clock: np.ndarray
    supply: np.ndarray
    supply_current: np.ndarray
    periphery_supply: np.ndarray
    sense_enable: np.ndarray
    precharge_n: np.ndarray
    busy: np.ndarray
    chain: np.ndarray
    branch_currents: dict[str, np.ndarray]
    outputs: list[np.ndarray]
    data_lines: list[tuple[np.ndarray, np.ndarray]]
    wordlines: list[np.ndarray]
    bitlines: dict[tuple[int, int], tuple[np.ndarray, np.ndarray]]
    cells: dict[tuple[int, int, int], np.ndarray]

    def arrays(self):
        yield "time", self.time
        yield "clock", self.clock
        yield "supply", self.supply
        yield "supply current", self.supply_current
        yield "periphery supply", self.periphery_supply
        yield "sense enable", self.sense_enable
        yield "precharge", self.precharge_n
        yield "busy", self.busy
        yield "chain", self.chain
        for branch, values in self.branch_currents.items():
            yield f"{branch} supply current", values
        for bit, values in enumerate(self.outputs):
            yield f"q{bit}", values
        for bit, (rdl, rdlb) in enumerate(self.data_lines):
            yield f"rdl of bit {bit}", rdl
            yield f"rdlb of bit {bit}", rdlb
        for row, values in enumerate(self.wordlines):
            yield f"wl{row}", values
        for (bit, column), (bl, blb) in self.bitlines.items():
            yield f"bl of bit {bit} column {column}", bl
            yield f"blb of bit {bit} column {column}", blb
        for (bit, row, column), values in self.cells.items():
            yield f"cell bit {bit} row {row} column {column}", values

    def validate(self) -> None:
        check_arrays(self.time, self.arrays())
        if len(self.outputs) != BITS or len(self.data_lines) != BITS or len(self.wordlines) != ROWS:
            raise MeasurementError("the waveforms do not match the macro's bits and rows")
        if list(self.branch_currents) != list(pattern.SUPPLY_BRANCHES):
            raise MeasurementError("the supply currents do not match the macro's VDDP branches")


def check_arrays(time: np.ndarray, arrays) -> None:
    """Every (name, values) of a run has one finite value at each time point, and time rises."""
    points = len(time)
    if points < 2:
        raise MeasurementError(f"the run holds {points} time points")
    for name, values in arrays:
        if values.shape != (points,):
            raise MeasurementError(f"{name} has {values.size} points, time has {points}")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase at every point")


class VectorReader:
    """Reads vectors from a plot and keeps the names it could not find, to report them at once."""

    def __init__(self, plot: spice_raw.RawPlot) -> None:
        self.plot = plot
        self.missing: list[str] = []

    def __call__(self, name: str) -> np.ndarray:
        if not self.plot.has(name):
            self.missing.append(name)
            return np.zeros(0)
        return self.plot.vector(name)

    def check(self) -> None:
        if self.missing:
            count = len(self.missing)
            shown = ", ".join(self.missing[:8]) + (f" and {count - 8} more" if count > 8 else "")
            raise MeasurementError(f"the raw file lacks {count} vectors: {shown}")


def load_waveforms(plot: spice_raw.RawPlot) -> Waveforms:
    get = VectorReader(plot)

    def pair(names: tuple[str, str]) -> tuple[np.ndarray, np.ndarray]:
        return get(names[0]), get(names[1])

    time = get("time") * 1e9
    wave = Waveforms(
        time=time,
        clock=get(pattern.CLOCK),
        supply=get(pattern.SUPPLY),
        supply_current=get(f"i({pattern.SUPPLY_SOURCE})"),
        periphery_supply=get(pattern.PERIPHERY_SUPPLY),
        sense_enable=get(pattern.SENSE_ENABLE),
        precharge_n=get(pattern.PRECHARGE_N),
        busy=get(pattern.BUSY),
        chain=get(pattern.CHAIN),
        branch_currents={branch: get(f"i({source})") for branch, source in pattern.SUPPLY_BRANCHES.items()},
        outputs=[get(pattern.output_node(bit)) for bit in range(BITS)],
        data_lines=[pair(pattern.data_line_nodes(bit)) for bit in range(BITS)],
        wordlines=[get(pattern.wordline_node(row)) for row in range(ROWS)],
        bitlines={(bit, column): pair(pattern.bitline_nodes(bit, column))
                  for bit in range(BITS) for column in range(COLUMNS)},
        cells={(bit, row, column): get(pattern.cell_nodes(bit, row, column)[0])
               for bit in range(BITS) for row in range(ROWS) for column in range(COLUMNS)},
    )
    get.check()
    return wave


# waveform helpers

def crossings(time, values, level, direction="any", start=-math.inf, end=math.inf) -> np.ndarray:
    """Linearly interpolated times at which values cross level within [start, end]."""
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="right")) + 1, len(time))
    t, v = time[first:last], values[first:last]
    below, above = v[:-1] < level, v[1:] >= level
    rising = np.nonzero(below & above)[0]
    falling = np.nonzero(~below & ~above)[0]
    index = {"rise": rising, "fall": falling, "any": np.union1d(rising, falling)}[direction]
    v0, v1 = v[index], v[index + 1]
    found = t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)
    return found[(found >= start) & (found <= end)]


def window_values(time, values, start, end) -> np.ndarray:
    """Values at every time point inside [start, end] and interpolated at both ends."""
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    return np.concatenate(([ends[0]], values[inside], [ends[1]]))


def value_at(time, values, when) -> float:
    return float(np.interp(when, time, values))


# behavioural model

def expected_memory(sequence: list[Cycle]):
    """Word expected at every read, and the memory after the last cycle."""
    memory = {(row, column): pattern.preset_word(row, column)
              for row in range(ROWS) for column in range(COLUMNS)}
    reads = {}
    for k, cycle in enumerate(sequence):
        if cycle.kind == "write":
            memory[(cycle.row, cycle.column)] = tuple(cycle.data)
        elif cycle.kind == "read":
            reads[k] = memory[(cycle.row, cycle.column)]
    return reads, memory


# sequence against waveforms

def supply_voltage(wave: Waveforms, vdd: float | None) -> float:
    peak = float(np.max(wave.supply))
    if vdd is None:
        vdd = peak
    if not vdd > 0 or abs(peak - vdd) > SUPPLY_TOLERANCE * vdd:
        raise MeasurementError(f"v({pattern.SUPPLY}) peaks at {peak:.4f} V, vdd of the run is {vdd:.4f} V")
    return vdd


def clock_period(wave: Waveforms, vdd: float, tclk_ns: float | None) -> float:
    rising = crossings(wave.time, wave.clock, vdd / 2, "rise")
    if len(rising) < 2:
        raise MeasurementError(f"CLK rises {len(rising)} times, a period cannot be found")
    spacing = float(np.median(np.diff(rising)))
    if tclk_ns is None:
        tclk_ns = spacing
    if not tclk_ns > 0 or abs(spacing - tclk_ns) > PERIOD_TOLERANCE * tclk_ns:
        raise MeasurementError(f"CLK edges are {spacing:.4f} ns apart, the clock period is {tclk_ns:.4f} ns")
    return tclk_ns


def clock_edges(wave: Waveforms, sequence: list[Cycle], tclk_ns: float, vdd: float) -> np.ndarray:
    """CLK 50 % crossing of every edge in the sequence, cycle k at (k+1)*T nominal."""
    count = len(sequence)
    nominal = (np.arange(count) + 1) * tclk_ns
    if wave.time[-1] < nominal[-1]:
        raise MeasurementError(
            f"the run ends at {wave.time[-1]:.3f} ns, before the last edge of the sequence at {nominal[-1]:.3f} ns"
        )

    # A run stopped right at the last nominal edge cannot show that edge at the CLK pin.
    needed = count if wave.time[-1] >= nominal[-1] + EDGE_TOLERANCE * tclk_ns else count - 1
    rising = crossings(wave.time, wave.clock, vdd / 2, "rise")
    if len(rising) < needed:
        raise MeasurementError(f"CLK rises {len(rising)} times, the sequence needs {needed} edges")
    edges = rising[:needed]
    late = np.abs(edges - nominal[:needed]) > EDGE_TOLERANCE * tclk_ns
    if np.any(late):
        k = int(np.argmax(late))
        raise MeasurementError(f"CLK edge of cycle {k} is at {edges[k]:.3f} ns, expected near {nominal[k]:.3f} ns")
    return edges


# figures

@dataclass
class ReadBit:
    cycle: int
    bit: int
    expected: int
    wrong: bool
    delay_ns: float | None


def read_bits(wave, sequence, edges, vdd) -> list[ReadBit]:
    reads, _ = expected_memory(sequence)
    results = []
    held = None
    for k, word in reads.items():
        start, end = edges[k], edges[k + 1]
        strobe = end - STROBE_BEFORE_EDGE_NS

        # Q must keep what it showed at the last strobe, so a bit that moves early has no
        # crossing in this read. Before the first read Q holds its power-up state.
        if held is None:
            held = [int(value_at(wave.time, q, start) > vdd / 2) for q in wave.outputs]
        shown = [int(value_at(wave.time, q, strobe) > vdd / 2) for q in wave.outputs]

        for bit in range(BITS):
            wrong = shown[bit] != word[bit]
            delay = None
            if word[bit] != held[bit]:
                found = crossings(wave.time, wave.outputs[bit], vdd / 2, "any", start, end)
                if len(found):
                    delay = float(found[-1] - start)
                else:
                    wrong = True
            results.append(ReadBit(k, bit, word[bit], wrong, delay))
        held = shown
    return results


def cell_errors(wave, sequence, vdd) -> int:
    _, memory = expected_memory(sequence)
    return sum(int(values[-1] > vdd / 2) != memory[(row, column)][bit]
               for (bit, row, column), values in wave.cells.items())


def access_time(results: list[ReadBit]) -> float:
    delays = [result.delay_ns for result in results if result.delay_ns is not None]
    if not delays:
        raise MeasurementError("no Q bit changed in any read, so no access was timed")
    return max(delays)


def power_window(sequence, tclk_ns) -> tuple[float, float]:
    """From the first access's edge to the last idle edge, so the preset start is left out."""
    return 2 * tclk_ns, len(sequence) * tclk_ns


def window_mean(time, values, start, end) -> float:
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    samples = window_values(time, values, start, end)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (end - start))


def active_power(wave, sequence, tclk_ns, vdd) -> float:
    start, end = power_window(sequence, tclk_ns)
    return -vdd * window_mean(wave.time, wave.supply_current, start, end) * 1e3


def branch_energies(wave, sequence, tclk_ns, vdd) -> dict[str, float]:
    """Energy a cycle drawn from VDD by the whole macro and by each VDDP branch, in pJ, over the
    window of active_power. A branch's charge is counted at VDD, so the header's drop falls on
    the branch that draws the current. The VDD side (array, output latches and always-on
    control) is what the VDDP branches leave of the total."""
    start, end = power_window(sequence, tclk_ns)
    total = active_power(wave, sequence, tclk_ns, vdd) * tclk_ns
    energies = {"e_cycle_pj": total}
    for branch, current in wave.branch_currents.items():
        energies[f"e_{branch}_pj"] = vdd * window_mean(wave.time, current, start, end) * 1e3 * tclk_ns
    energies["e_vdd_pj"] = total - sum(energies[f"e_{branch}_pj"] for branch in wave.branch_currents)
    return energies


def sense_enable_rise(wave, edges, vdd, k) -> float:
    rises = crossings(wave.time, wave.sense_enable, vdd / 2, "rise", edges[k], edges[k + 1])
    if not len(rises):
        raise MeasurementError(f"SAE does not rise in the read of cycle {k}")
    return float(rises[0])


def data_line_difference(wave, sequence, edges, vdd) -> float:
    reads, _ = expected_memory(sequence)
    least = math.inf
    for k, word in reads.items():
        sense = sense_enable_rise(wave, edges, vdd, k)
        for bit in range(BITS):
            rdl, rdlb = wave.data_lines[bit]
            difference = value_at(wave.time, rdl, sense) - value_at(wave.time, rdlb, sense)
            least = min(least, difference * (1 if word[bit] else -1) * 1e3)
    return least


def unselected_bitline_low(wave, sequence, edges, vdd) -> float:
    """Lowest bitline of the unselected columns when SAE rises, over every read and bit."""
    lowest = math.inf
    for k, cycle in enumerate(sequence):
        if cycle.kind != "read":
            continue
        sense = sense_enable_rise(wave, edges, vdd, k)
        for (bit, column), pair in wave.bitlines.items():
            if column != cycle.column:
                lowest = min(lowest, *(value_at(wave.time, values, sense) for values in pair))
    if lowest == math.inf:
        raise MeasurementError("the sequence holds no read of a column with others beside it")
    return lowest


def chain_after_writes(wave, sequence, edges, vdd) -> float:
    """Highest CHAIN level at the first BUSY rise after each write's own BUSY falls. A write
    that no access follows is left out."""
    highest = -math.inf
    for k, cycle in enumerate(sequence):
        if cycle.kind != "write":
            continue
        own = crossings(wave.time, wave.busy, vdd / 2, "rise", edges[k], edges[k + 1])
        if not len(own):
            raise MeasurementError(f"BUSY does not rise in the write of cycle {k}")
        ends = crossings(wave.time, wave.busy, vdd / 2, "fall", own[0])
        if not len(ends):
            raise MeasurementError(f"BUSY does not fall after the write of cycle {k}")
        later = crossings(wave.time, wave.busy, vdd / 2, "rise", ends[0])
        if len(later):
            highest = max(highest, value_at(wave.time, wave.chain, later[0]))
    if highest == -math.inf:
        raise MeasurementError("no write is followed by a rise of BUSY")
    return highest


@dataclass
class AccessEdges:
    cycle: int
    kind: str
    wordline_up: float
    wordline_low: float
    precharge_on: float


def access_edges(wave, sequence, edges, vdd) -> list[AccessEdges]:
    """Wordline up (50 %), wordline low (10 %) and precharge on, in ns, for every access."""
    found = []
    for k, cycle in enumerate(sequence):
        if not cycle.is_access:
            continue
        wordline = wave.wordlines[cycle.row]
        rises = crossings(wave.time, wordline, vdd / 2, "rise", edges[k], edges[k + 1])
        if not len(rises):
            raise MeasurementError(f"wl{cycle.row} does not rise in the {cycle.kind} of cycle {k}")
        falls = crossings(wave.time, wordline, WORDLINE_LOW * vdd, "fall", rises[0])
        if not len(falls):
            raise MeasurementError(f"wl{cycle.row} does not fall after the {cycle.kind} of cycle {k}")
        wordline_off = falls[0]

        # Precharge that is already on when the wordline falls counts from its own turn-on.
        level = PRECHARGE_ON * vdd
        if value_at(wave.time, wave.precharge_n, wordline_off) < level:
            earlier = crossings(wave.time, wave.precharge_n, level, "fall", edges[k], wordline_off)
            precharge_on = earlier[-1] if len(earlier) else edges[k]
        else:
            later = crossings(wave.time, wave.precharge_n, level, "fall", wordline_off)
            if not len(later):
                raise MeasurementError(f"precharge does not come on after the {cycle.kind} of cycle {k}")
            precharge_on = later[0]
        found.append(AccessEdges(k, cycle.kind, float(rises[0]), float(wordline_off), float(precharge_on)))
    if not found:
        raise MeasurementError("the sequence holds no access")
    return found


def wordline_precharge_gap(accesses: list[AccessEdges]) -> float:
    return min(access.precharge_on - access.wordline_low for access in accesses)


def write_timing(accesses: list[AccessEdges], edges) -> tuple[float, float, float]:
    """Latest wordline up, wordline low and precharge on after CLK over the writes, in ns."""
    writes = [access for access in accesses if access.kind == "write"]
    if not writes:
        raise MeasurementError("the sequence holds no write")
    return tuple(max(getattr(access, name) - edges[access.cycle] for access in writes)
                 for name in ("wordline_up", "wordline_low", "precharge_on"))


def wordlines_high(wave, edges, vdd) -> tuple[int, int]:
    stacked = np.stack(wave.wordlines)
    most = int(np.max(np.sum(stacked > vdd / 2, axis=0)))
    idle = 0
    for edge in edges:
        window = np.stack([window_values(wave.time, line, edge - IDLE_WINDOW_NS, edge)
                           for line in wave.wordlines])
        idle = max(idle, int(np.max(np.sum(window > vdd / 2, axis=0))))
    return most, idle


def bitline_droop(wave, sequence, edges, tclk_ns) -> float:
    largest = -math.inf
    for k, cycle in enumerate(sequence):
        if cycle.kind != "write":
            continue
        start, end = edges[k], edges[k] + tclk_ns
        supply = window_values(wave.time, wave.periphery_supply, start, end)
        for bit in range(BITS):
            bl, blb = wave.bitlines[(bit, cycle.column)]
            kept_high = bl if cycle.data[bit] else blb
            droop = supply - window_values(wave.time, kept_high, start, end)
            largest = max(largest, float(np.max(droop)) * 1e3)
    if largest == -math.inf:
        raise MeasurementError("the sequence holds no write")
    return largest


def write_bitline_lead(wave, sequence, edges, vdd, accesses: list[AccessEdges]) -> float:
    wordline_up = {access.cycle: access.wordline_up for access in accesses}
    least = math.inf
    for k, cycle in enumerate(sequence):
        if cycle.kind != "write":
            continue
        start, end = edges[k], edges[k + 1]
        for bit in range(BITS):
            bl, blb = wave.bitlines[(bit, cycle.column)]
            driven, name = (blb, "blb") if cycle.data[bit] else (bl, "bl")
            falls = crossings(wave.time, driven, vdd / 2, "fall", start, end)
            if not len(falls):
                raise MeasurementError(f"{name}{cycle.column} of bit {bit} does not fall in the write of cycle {k}")
            least = min(least, float(wordline_up[k] - falls[0]))
    if least == math.inf:
        raise MeasurementError("the sequence holds no write")
    return least


def read_low(wave, sequence, edges, lines) -> float:
    """Lowest voltage of lines(bit, cycle) over every read and bit, edge to next edge."""
    lowest = math.inf
    for k, cycle in enumerate(sequence):
        if cycle.kind != "read":
            continue
        for bit in range(BITS):
            for values in lines(bit, cycle):
                lowest = min(lowest, float(np.min(window_values(wave.time, values, edges[k], edges[k + 1]))))
    if lowest == math.inf:
        raise MeasurementError("the sequence holds no read")
    return lowest


def measure(wave: Waveforms, sequence: list[Cycle], tclk_ns: float | None = None,
            vdd: float | None = None) -> dict[str, float]:
    wave.validate()
    vdd = supply_voltage(wave, vdd)
    tclk_ns = clock_period(wave, vdd, tclk_ns)
    edges = clock_edges(wave, sequence, tclk_ns, vdd)
    if any(cycle.is_access for cycle in sequence[len(edges) - 1:]):
        raise MeasurementError("the last access of the sequence has no following CLK edge")

    results = read_bits(wave, sequence, edges, vdd)
    high_most, high_idle = wordlines_high(wave, edges, vdd)
    accesses = access_edges(wave, sequence, edges, vdd)
    write_up, write_low, write_precharge = write_timing(accesses, edges)
    figures = {
        "errors": sum(result.wrong for result in results) + cell_errors(wave, sequence, vdd),
        "t_access_ns": access_time(results),
        "p_active_mw": active_power(wave, sequence, tclk_ns, vdd),
        "dl_diff_min_mv": data_line_difference(wave, sequence, edges, vdd),
        "wl_pre_gap_min_ns": wordline_precharge_gap(accesses),
        "wl_high_max": high_most,
        "wl_high_idle": high_idle,
        "bl_droop_mv": bitline_droop(wave, sequence, edges, tclk_ns),
        "wr_bl_lead_min_ns": write_bitline_lead(wave, sequence, edges, vdd, accesses),
        "rd_bl_min_v": read_low(wave, sequence, edges, lambda bit, cycle: wave.bitlines[(bit, cycle.column)]),
        "rd_dl_min_v": read_low(wave, sequence, edges, lambda bit, cycle: wave.data_lines[bit]),
        "wr_wl_up_max_ns": write_up,
        "wr_wl_low_max_ns": write_low,
        "wr_pre_max_ns": write_precharge,
        "rd_ubl_sae_min_v": unselected_bitline_low(wave, sequence, edges, vdd),
        "wr_chain_busy_max_v": chain_after_writes(wave, sequence, edges, vdd),
        **branch_energies(wave, sequence, tclk_ns, vdd),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    return figures


def format_figures(figures: dict[str, float]) -> list[str]:
    return [f"{name} = {style.format(figures[name])}" for name, style in FIGURES]


def environment_number(name: str) -> float | None:
    text = os.environ.get(name, "").strip()
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name} is '{text}', not a number") from None


def run(argv: list[str], script: str, raw_name: str, load, sequence: list[Cycle], figures_of,
        lines_of) -> int:
    """Command line of a whole-macro testbench's figures: the raw file named or in SIGNOFF_DIR,
    measured at SIGNOFF_TCLK_NS and SIGNOFF_VDD where they are set, printed as 'name = number'."""
    try:
        if len(argv) > 1:
            raw = Path(argv[1])
        elif os.environ.get("SIGNOFF_DIR"):
            raw = Path(os.environ["SIGNOFF_DIR"]) / raw_name
        else:
            raise MeasurementError("give the raw file, or set SIGNOFF_DIR to the run folder")
        plot = spice_raw.read_plot(raw)
        wave = load(plot)
        figures = figures_of(wave, sequence, environment_number("SIGNOFF_TCLK_NS"),
                             environment_number("SIGNOFF_VDD"))
        ngspice_log.read_operating_point(raw.parent)
    except (MeasurementError, ngspice_log.LogError, spice_raw.RawFormatError,
            spice_raw.MissingVectorError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines_of(figures)))
    return 0


def main(argv: list[str]) -> int:
    return run(argv, "rw.py", RAW_NAME, load_waveforms, pattern.cycles(), measure, format_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
