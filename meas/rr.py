#!/usr/bin/env python3
"""Figures of the rr testbench, measured from the raw file of its run."""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rr_pattern
from meas import rw
from meas import rw_pattern as pattern
from meas import spice_raw
from meas.rw import MeasurementError, crossings, value_at
from meas.rw_pattern import BITS, COLUMNS, ROWS, Cycle

RAW_NAME = "rr.raw"

# idle after a read: amplifier outputs and chain below a tenth of the supply, data lines within
# 10 mV of each other
IDLE_FRACTION = 0.1
DATA_LINE_IDLE_MV = 10.0

# the chain's copy that the end detection reads (hs_ctrl's CD3)
CHAIN_COPY = "xdut.xtiming.xctrl.cd3"

FIGURES = (
    ("errors", "{:d}"),
    ("t_access_ns", "{:.4f}"),
    ("dl_diff_min_mv", "{:.2f}"),
    ("reset_margin_min_ns", "{:.4f}"),
    ("dl_idle_max_mv", "{:.2f}"),
)


def sense_output_nodes(bit: int) -> tuple[str, str]:
    return f"xdut.so{bit}", f"xdut.sob{bit}"


@dataclass
class Waveforms:
    """Saved vectors of one run, time in ns, voltages in V."""

    time: np.ndarray
    clock: np.ndarray
    supply: np.ndarray
    sense_enable: np.ndarray
    chain: np.ndarray
    chain_copy: np.ndarray
    outputs: list[np.ndarray]
    sense_outputs: list[tuple[np.ndarray, np.ndarray]]
    data_lines: list[tuple[np.ndarray, np.ndarray]]
    cells: dict[tuple[int, int, int], np.ndarray]

    def arrays(self):
        yield "time", self.time
        yield "clock", self.clock
        yield "supply", self.supply
        yield "sense enable", self.sense_enable
        yield "chain", self.chain
        yield "chain copy", self.chain_copy
        for bit in range(len(self.outputs)):
            yield f"q{bit}", self.outputs[bit]
        for bit, (so, sob) in enumerate(self.sense_outputs):
            yield f"so of bit {bit}", so
            yield f"sob of bit {bit}", sob
        for bit, (rdl, rdlb) in enumerate(self.data_lines):
            yield f"rdl of bit {bit}", rdl
            yield f"rdlb of bit {bit}", rdlb
        for (bit, row, column), values in self.cells.items():
            yield f"cell bit {bit} row {row} column {column}", values

    def validate(self) -> None:
        rw.check_arrays(self.time, self.arrays())
        if not len(self.outputs) == len(self.sense_outputs) == len(self.data_lines) == BITS:
            raise MeasurementError("the waveforms do not match the macro's bits")


def load_waveforms(plot: spice_raw.RawPlot) -> Waveforms:
    get = rw.VectorReader(plot)

    def pair(names: tuple[str, str]) -> tuple[np.ndarray, np.ndarray]:
        return get(names[0]), get(names[1])

    wave = Waveforms(
        time=get("time") * 1e9,
        clock=get(pattern.CLOCK),
        supply=get(pattern.SUPPLY),
        sense_enable=get(pattern.SENSE_ENABLE),
        chain=get(pattern.CHAIN),
        chain_copy=get(CHAIN_COPY),
        outputs=[get(pattern.output_node(bit)) for bit in range(BITS)],
        sense_outputs=[pair(sense_output_nodes(bit)) for bit in range(BITS)],
        data_lines=[pair(pattern.data_line_nodes(bit)) for bit in range(BITS)],
        cells={(bit, row, column): get(pattern.cell_nodes(bit, row, column)[0])
               for bit in range(BITS) for row in range(ROWS) for column in range(COLUMNS)},
    )
    get.check()
    return wave


def idle_time(time, values, level, start, edge) -> float:
    """When a node that a read raised is back below level: its last fall before the next edge,
    or its first fall after that edge where it is still high there, or the end of the run."""
    if value_at(time, values, edge) < level:
        falls = crossings(time, values, level, "fall", start, edge)
        return float(falls[-1]) if len(falls) else start
    falls = crossings(time, values, level, "fall", edge)
    return float(falls[0]) if len(falls) else float(time[-1])


def reset_margin(wave: Waveforms, sequence: list[Cycle], edges, vdd) -> float:
    """Least time from the amplifiers and the chain back at idle to the next edge, over every
    read. A reset that runs past the next edge gives a negative margin."""
    level = IDLE_FRACTION * vdd
    logic = [wave.chain, wave.chain_copy] + [line for pair in wave.sense_outputs for line in pair]
    imbalance = [np.abs(rdl - rdlb) for rdl, rdlb in wave.data_lines]
    least = math.inf
    for k, cycle in enumerate(sequence):
        if cycle.kind != "read":
            continue
        start, edge = edges[k], edges[k + 1]
        latest = max(idle_time(wave.time, values, level, start, edge) for values in logic)
        latest = max(latest, *(idle_time(wave.time, values, DATA_LINE_IDLE_MV * 1e-3, start, edge)
                               for values in imbalance))
        least = min(least, edge - latest)
    if least == math.inf:
        raise MeasurementError("the sequence holds no read")
    return least


def data_line_idle(wave: Waveforms, sequence: list[Cycle], edges) -> float:
    """Largest data-line difference left at the edge after a read, over every read and bit."""
    largest = -math.inf
    for k, cycle in enumerate(sequence):
        if cycle.kind != "read":
            continue
        for rdl, rdlb in wave.data_lines:
            difference = value_at(wave.time, rdl, edges[k + 1]) - value_at(wave.time, rdlb, edges[k + 1])
            largest = max(largest, abs(difference) * 1e3)
    if largest == -math.inf:
        raise MeasurementError("the sequence holds no read")
    return largest


def measure(wave: Waveforms, sequence: list[Cycle], tclk_ns: float | None = None,
            vdd: float | None = None) -> dict[str, float]:
    wave.validate()
    vdd = rw.supply_voltage(wave, vdd)
    tclk_ns = rw.clock_period(wave, vdd, tclk_ns)
    edges = rw.clock_edges(wave, sequence, tclk_ns, vdd)
    if any(cycle.is_access for cycle in sequence[len(edges) - 1:]):
        raise MeasurementError("the last access of the sequence has no following CLK edge")

    results = rw.read_bits(wave, sequence, edges, vdd)
    figures = {
        "errors": sum(result.wrong for result in results) + rw.cell_errors(wave, sequence, vdd),
        "t_access_ns": rw.access_time(results),
        "dl_diff_min_mv": rw.data_line_difference(wave, sequence, edges, vdd),
        "reset_margin_min_ns": reset_margin(wave, sequence, edges, vdd),
        "dl_idle_max_mv": data_line_idle(wave, sequence, edges),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    return figures


def format_figures(figures: dict[str, float]) -> list[str]:
    return [f"{name} = {style.format(figures[name])}" for name, style in FIGURES]


def main(argv: list[str]) -> int:
    return rw.run(argv, "rr.py", RAW_NAME, load_waveforms, rr_pattern.cycles(), measure, format_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
