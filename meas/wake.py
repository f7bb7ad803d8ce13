#!/usr/bin/env python3
"""Figures of the wake testbench, measured from the raw file of its run."""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import ngspice_log
from meas import rw_pattern as names
from meas import spice_raw
from meas import wake_pattern as pattern
from meas.rw import MeasurementError, VectorReader, crossings, value_at
from meas.rw_pattern import BITS, COLUMNS, ROWS

RAW_NAME = "wake.raw"
STROBE_BEFORE_EDGE_NS = 0.1
CLAMP = "xdut.clamp"


@dataclass
class Waveforms:
    time: np.ndarray
    clock: np.ndarray
    power_down: np.ndarray
    ready: np.ndarray
    clamp: np.ndarray
    periphery_supply: np.ndarray
    outputs: list[np.ndarray]
    cells: dict[tuple[int, int, int], np.ndarray]

    def validate(self) -> None:
        points = len(self.time)
        if points < 2:
            raise MeasurementError(f"the run holds {points} time points")
        arrays = [self.clock, self.power_down, self.ready, self.clamp, self.periphery_supply,
                  *self.outputs, *self.cells.values()]
        for values in arrays:
            if values.shape != (points,) or not np.all(np.isfinite(values)):
                raise MeasurementError("a saved vector is short or holds values that are not finite")
        if np.any(np.diff(self.time) <= 0):
            raise MeasurementError("time does not increase at every point")


def load_waveforms(plot: spice_raw.RawPlot) -> Waveforms:
    get = VectorReader(plot)

    wave = Waveforms(
        time=get("time") * 1e9,
        clock=get(names.CLOCK),
        power_down=get("pd"),
        ready=get("ready"),
        clamp=get(CLAMP),
        periphery_supply=get(names.PERIPHERY_SUPPLY),
        outputs=[get(names.output_node(bit)) for bit in range(BITS)],
        cells={(bit, row, column): get(names.cell_nodes(bit, row, column)[0])
               for bit in range(BITS) for row in range(ROWS) for column in range(COLUMNS)},
    )
    get.check()
    return wave


@dataclass
class Schedule:
    """Edge times of one run, in ns."""

    tclk_ns: float
    wk: int

    @property
    def first_read(self) -> int:
        return pattern.first_read_edge(self.tclk_ns, self.wk)

    def edge(self, edge: pattern.Edge) -> int:
        return edge.index(self.first_read, self.wk)

    def time(self, index: int) -> float:
        return index * self.tclk_ns


def rising_edges(wave: Waveforms, vdd: float) -> np.ndarray:
    return crossings(wave.time, wave.clock, vdd / 2, "rise")


def edge_time(edges: np.ndarray, schedule: Schedule, index: int) -> float:
    """Measured CLK crossing nearest the nominal time of the edge."""
    nominal = schedule.time(index)
    if len(edges) == 0:
        raise MeasurementError("CLK never rises")
    nearest = edges[np.argmin(np.abs(edges - nominal))]
    if abs(nearest - nominal) > schedule.tclk_ns / 4:
        raise MeasurementError(f"no CLK edge near {nominal:.2f} ns")
    return float(nearest)


@dataclass
class ReadResult:
    edge_ns: float
    wrong_bits: int
    valid_ns: float


def read_result(wave: Waveforms, schedule: Schedule, edges: np.ndarray, vdd: float,
                access: pattern.Access) -> ReadResult:
    edge = edge_time(edges, schedule, schedule.edge(access.edge))
    strobe = edge + schedule.tclk_ns - STROBE_BEFORE_EDGE_NS
    expected = pattern.expected_word(access)
    wrong = 0
    valid = edge
    for bit in range(BITS):
        level = value_at(wave.time, wave.outputs[bit], strobe) > vdd / 2
        if level != bool(expected[bit]):
            wrong += 1
            continue
        moves = crossings(wave.time, wave.outputs[bit], vdd / 2, "any", edge, strobe)
        if len(moves):
            valid = max(valid, float(moves[-1]))
    return ReadResult(edge, wrong, valid)


def expected_ready(schedule: Schedule, edge_index: int) -> int:
    """READY just before an edge: low from each PD rise until it rises at the (WK+1)-th edge."""
    windows = [(0, pattern.power_down_cycles(schedule.tclk_ns))]
    for rise, fall in pattern.power_down_windows():
        windows.append((schedule.edge(rise), schedule.edge(fall)))
    for rise_edge, fall_edge in windows:
        if rise_edge < edge_index <= fall_edge + schedule.wk + 1:
            return 0
    return 1


def ready_errors(wave: Waveforms, schedule: Schedule, edges: np.ndarray, vdd: float) -> int:
    wrong = 0
    for edge in edges[1:]:
        index = int(round(edge / schedule.tclk_ns))
        level = value_at(wave.time, wave.ready, edge - STROBE_BEFORE_EDGE_NS) > vdd / 2
        if level != bool(expected_ready(schedule, index)):
            wrong += 1
    return wrong


def hold_errors(wave: Waveforms, start: float, end: float, vdd: float) -> int:
    """Output bits that move while Q must hold its last read."""
    return sum(1 for bit in range(BITS)
               if len(crossings(wave.time, wave.outputs[bit], vdd / 2, "any", start, end)))


def cell_errors(wave: Waveforms, vdd: float) -> int:
    wrong = 0
    for key, value in pattern.final_contents().items():
        if (wave.cells[key][-1] > vdd / 2) != bool(value):
            wrong += 1
    return wrong


def measure(wave: Waveforms, tclk_ns: float, wk: int, vdd: float) -> dict[str, float]:
    wave.validate()
    schedule = Schedule(tclk_ns, wk)
    edges = rising_edges(wave, vdd)
    releases = crossings(wave.time, wave.power_down, vdd / 2, "fall")
    long_release = schedule.time(pattern.power_down_cycles(tclk_ns))
    releases = releases[releases > long_release - tclk_ns / 2]
    if len(releases) < 1 + len(pattern.power_down_windows()):
        raise MeasurementError("PD does not fall after each power-down")
    release = float(releases[0])

    accesses = pattern.accesses()
    reads = [access for access in accesses if not access.write]
    results = [read_result(wave, schedule, edges, vdd, access) for access in reads]
    read_wrong = sum(result.wrong_bits for result in results)

    first_correct = next((result for result in results[:len(pattern.WAKE_READS)]
                          if result.wrong_bits == 0), None)
    if first_correct is None:
        raise MeasurementError("no read after the long power-down came back right")

    # Q holds from the start through the long power-down, and from the read in flight to the
    # first read after the last power-down
    first_read_edge = results[0].edge_ns
    in_flight = results[-2]
    after = results[-1]
    holds = hold_errors(wave, 0.0, first_read_edge, vdd)
    holds += hold_errors(wave, in_flight.edge_ns + tclk_ns, after.edge_ns, vdd)

    clamp_release = crossings(wave.time, wave.clamp, vdd / 2, "fall", release)
    supply_up = crossings(wave.time, wave.periphery_supply, 0.95 * vdd, "rise", release)
    cells_wrong = cell_errors(wave, vdd)
    ready_wrong = ready_errors(wave, schedule, edges, vdd)
    figures = {
        "t_wake_ns": first_correct.valid_ns - release,
        "errors": read_wrong + cells_wrong + holds + ready_wrong,
        "read_errors": read_wrong,
        "cell_errors": cells_wrong,
        "hold_errors": holds,
        "ready_errors": ready_wrong,
        "clamp_release_ns": float(clamp_release[0] - release) if len(clamp_release) else float("nan"),
        "vddp_95_ns": float(supply_up[0] - release) if len(supply_up) else float("nan"),
    }
    for name in ("clamp_release_ns", "vddp_95_ns"):
        if not np.isfinite(figures[name]):
            raise MeasurementError(f"{name} was not found after PD fell")
    return figures


def _environment_number(name: str) -> float | None:
    text = os.environ.get(name)
    if text is None or text == "":
        return None
    try:
        return float(text)
    except ValueError as error:
        raise MeasurementError(f"{name}={text!r} is not a number") from error


def main() -> int:
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        tclk_ns = _environment_number("SIGNOFF_TCLK_NS")
        vdd = _environment_number("SIGNOFF_VDD")
        wk = _environment_number("SIGNOFF_WK")
        if tclk_ns is None or vdd is None:
            raise MeasurementError("SIGNOFF_TCLK_NS and SIGNOFF_VDD must be set")
        plot = spice_raw.read_plot(Path(folder) / RAW_NAME)
        figures = measure(load_waveforms(plot), tclk_ns, int(wk or 0), vdd)
        ngspice_log.read_operating_point(Path(folder))
    except (MeasurementError, ngspice_log.LogError, spice_raw.RawFormatError,
            spice_raw.MissingVectorError, FileNotFoundError) as error:
        print(f"wake.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
