#!/usr/bin/env python3
"""Figures of the read testbench, measured from the raw file of its run."""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import spice_raw
from meas.rw import (MeasurementError, VectorReader, crossings, environment_number, value_at,
                     window_values)

RAW_NAME = "read.raw"
STROBE_BEFORE_EDGE_NS = 0.1
EDGE_TOLERANCE = 0.25
PERIOD_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 0.02

# edge number and stored value of each read of the weak cell, as benches/read.sp drives them
READS = ((2, 0), (4, 1), (8, 1), (13, 0))
LAST_EDGE = 13

CLOCK = "clk"
SUPPLY = "vdd"
OUTPUT = "q"
SENSE_ENABLE = "sae"
WORDLINE = "wl0"
PRECHARGE_N = "pre_n"
READ_SELECT_N = "rsel_n1"
DATA_LINE = "xbit.xslice.rdl"
DATA_LINE_BAR = "xbit.xslice.rdlb"
CELL_Q = "xbit.xcol1.xc0.q"
CELL_QB = "xbit.xcol1.xc0.qb"
BITLINE = "xbit.bl1"
BITLINE_BAR = "xbit.blb1"
# the extracted slice names the amplifier's nets by their instance path
ISOLATION = "xbit.xslice.xsa_iso"

FIGURES = (
    ("margin_mv", "{:.2f}"),
    ("disturb_min_pct", "{:.2f}"),
    ("errors", "{:d}"),
    ("t_access_ns", "{:.4f}"),
    ("t_wl_ns", "{:.4f}"),
    ("t_pre_ns", "{:.4f}"),
    ("t_rsel_ns", "{:.4f}"),
    ("t_window_ns", "{:.4f}"),
    ("t_sae_ns", "{:.4f}"),
    ("t_sae_q_ns", "{:.4f}"),
    ("t_sae_wl_ns", "{:.4f}"),
    ("t_rsel_iso_ns", "{:.4f}"),
    ("t_pre_back_ns", "{:.4f}"),
    ("bl_min_v", "{:.4f}"),
)


@dataclass
class Waveforms:
    """Saved vectors of one run, time in ns, voltages in V."""

    time: np.ndarray
    clock: np.ndarray
    supply: np.ndarray
    output: np.ndarray
    sense_enable: np.ndarray
    wordline: np.ndarray
    precharge_n: np.ndarray
    read_select_n: np.ndarray
    data_line: np.ndarray
    data_line_bar: np.ndarray
    cell_q: np.ndarray
    cell_qb: np.ndarray
    bitline: np.ndarray
    bitline_bar: np.ndarray
    isolation: np.ndarray

    def validate(self) -> None:
        if len(self.time) < 2:
            raise MeasurementError("the raw file holds fewer than two time points")
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError("time is not monotonic")
        for name, values in vars(self).items():
            if len(values) != len(self.time):
                raise MeasurementError(f"{name} has {len(values)} points, time has {len(self.time)}")
            if not np.all(np.isfinite(values)):
                raise MeasurementError(f"{name} holds values that are not finite")


def load_waveforms(plot: spice_raw.RawPlot) -> Waveforms:
    get = VectorReader(plot)
    wave = Waveforms(
        time=get("time") * 1e9,
        clock=get(CLOCK),
        supply=get(SUPPLY),
        output=get(OUTPUT),
        sense_enable=get(SENSE_ENABLE),
        wordline=get(WORDLINE),
        precharge_n=get(PRECHARGE_N),
        read_select_n=get(READ_SELECT_N),
        data_line=get(DATA_LINE),
        data_line_bar=get(DATA_LINE_BAR),
        cell_q=get(CELL_Q),
        cell_qb=get(CELL_QB),
        bitline=get(BITLINE),
        bitline_bar=get(BITLINE_BAR),
        isolation=get(ISOLATION),
    )
    get.check()
    wave.validate()
    return wave


def clock_edges(wave: Waveforms, tclk_ns: float | None, vdd: float) -> tuple[np.ndarray, float]:
    """CLK 50 % crossings of edges 1 to LAST_EDGE + 1, edge k near k*T."""
    rising = crossings(wave.time, wave.clock, vdd / 2, "rise")
    if len(rising) < 2:
        raise MeasurementError(f"CLK rises {len(rising)} times, a period cannot be found")
    spacing = float(np.median(np.diff(rising)))
    if tclk_ns is None:
        tclk_ns = spacing
    if not tclk_ns > 0 or abs(spacing - tclk_ns) > PERIOD_TOLERANCE * tclk_ns:
        raise MeasurementError(f"CLK edges are {spacing:.4f} ns apart, the clock period is {tclk_ns:.4f} ns")
    if wave.time[-1] < (LAST_EDGE + 1) * tclk_ns - STROBE_BEFORE_EDGE_NS:
        raise MeasurementError(f"the run ends at {wave.time[-1]:.3f} ns, before the last read is strobed")
    if len(rising) < LAST_EDGE:
        raise MeasurementError(f"CLK rises {len(rising)} times, the sequence needs {LAST_EDGE}")
    edges = rising[:LAST_EDGE]
    nominal = (np.arange(LAST_EDGE) + 1) * tclk_ns
    if np.any(np.abs(edges - nominal) > EDGE_TOLERANCE * tclk_ns):
        raise MeasurementError("CLK edges are off the sequence's nominal times")

    # the strobe of the last read falls before an edge that the run may not reach
    edges = np.append(edges, (LAST_EDGE + 1) * tclk_ns + (edges[-1] - nominal[-1]))
    return edges, tclk_ns


@dataclass
class Read:
    edge: int
    value: int
    margin_mv: float
    high_node_min_pct: float
    wrong: bool
    delay_ns: float | None
    wordline_ns: float
    precharge_ns: float
    select_ns: float
    sense_ns: float
    wordline_low_ns: float
    select_off_ns: float
    isolation_ns: float
    precharge_back_ns: float
    bitline_min_v: float

    @property
    def window_ns(self) -> float:
        return self.sense_ns - max(self.wordline_ns, self.precharge_ns, self.select_ns)


def half_supply_crossing(wave: Waveforms, values, direction, edges, edge, vdd, name, after=0.0) -> float:
    """First 50 % crossing in the read at the given edge, counted from its CLK edge."""
    start, end = edges[edge - 1], edges[edge]
    found = crossings(wave.time, values, vdd / 2, direction, start + after, end)
    if not len(found):
        raise MeasurementError(f"{name} does not {direction} through VDD/2 in the read at edge {edge}")
    return float(found[0] - start)


def measure_reads(wave: Waveforms, edges: np.ndarray, vdd: float) -> list[Read]:
    results = []
    held = int(value_at(wave.time, wave.output, edges[READS[0][0] - 1]) > vdd / 2)
    for edge, value in READS:
        start, end = edges[edge - 1], edges[edge]

        # signed data-line difference toward the stored value at the first SAE 50 % crossing
        fired = crossings(wave.time, wave.sense_enable, vdd / 2, "rise", start, end)
        if not len(fired):
            raise MeasurementError(f"SAE does not rise in the read at edge {edge}")
        difference = value_at(wave.time, wave.data_line - wave.data_line_bar, fired[0])
        margin = 1000.0 * difference * (1 if value else -1)

        # read path edges from CLK
        wordline = half_supply_crossing(wave, wave.wordline, "rise", edges, edge, vdd, WORDLINE)
        precharge = half_supply_crossing(wave, wave.precharge_n, "rise", edges, edge, vdd, PRECHARGE_N)
        select = half_supply_crossing(wave, wave.read_select_n, "fall", edges, edge, vdd, READ_SELECT_N)

        # where the read ends: wordline, pass pair against isolation, precharge back
        sense = float(fired[0] - start)
        wordline_low = half_supply_crossing(wave, wave.wordline, "fall", edges, edge, vdd, WORDLINE, wordline)
        select_off = half_supply_crossing(wave, wave.read_select_n, "rise", edges, edge, vdd, READ_SELECT_N, select)
        isolation = half_supply_crossing(wave, wave.isolation, "rise", edges, edge, vdd, ISOLATION, sense)
        precharge_back = half_supply_crossing(wave, wave.precharge_n, "fall", edges, edge, vdd, PRECHARGE_N, precharge)
        bitline_min = float(min(np.min(window_values(wave.time, wave.bitline, start, end)),
                                np.min(window_values(wave.time, wave.bitline_bar, start, end))))

        high = wave.cell_q if value else wave.cell_qb
        lowest = float(np.min(window_values(wave.time, high, start, end)))

        shown = int(value_at(wave.time, wave.output, end - STROBE_BEFORE_EDGE_NS) > vdd / 2)
        wrong = shown != value
        delay = None
        if value != held:
            found = crossings(wave.time, wave.output, vdd / 2, "any", start, end)
            if len(found):
                delay = float(found[-1] - start)
            else:
                wrong = True
        results.append(Read(edge, value, margin, 100.0 * lowest / vdd, wrong, delay,
                            wordline, precharge, select, sense, wordline_low, select_off,
                            isolation, precharge_back, bitline_min))
        held = shown
    return results


def measure(wave: Waveforms, tclk_ns: float | None = None, vdd: float | None = None) -> dict:
    peak = float(np.max(wave.supply))
    if vdd is None:
        vdd = peak
    if not vdd > 0 or abs(peak - vdd) > SUPPLY_TOLERANCE * vdd:
        raise MeasurementError(f"v({SUPPLY}) peaks at {peak:.4f} V, vdd of the run is {vdd:.4f} V")
    edges, tclk_ns = clock_edges(wave, tclk_ns, vdd)
    reads = measure_reads(wave, edges, vdd)
    changed = [read for read in reads if read.delay_ns is not None]
    return {
        "margin_mv": min(read.margin_mv for read in reads),
        "disturb_min_pct": min(read.high_node_min_pct for read in reads),
        "errors": sum(read.wrong for read in reads),
        "t_access_ns": max(read.delay_ns for read in changed) if changed else math.nan,
        "t_wl_ns": max(read.wordline_ns for read in reads),
        "t_pre_ns": max(read.precharge_ns for read in reads),
        "t_rsel_ns": max(read.select_ns for read in reads),
        "t_window_ns": min(read.window_ns for read in reads),
        "t_sae_ns": max(read.sense_ns for read in reads),
        "t_sae_q_ns": max(read.delay_ns - read.sense_ns for read in changed) if changed else math.nan,
        "t_sae_wl_ns": max(read.wordline_low_ns - read.sense_ns for read in reads),
        "t_rsel_iso_ns": min(read.select_off_ns - read.isolation_ns for read in reads),
        "t_pre_back_ns": max(read.precharge_back_ns for read in reads),
        "bl_min_v": min(read.bitline_min_v for read in reads),
    }


def format_figures(figures: dict) -> list[str]:
    lines = []
    for name, style in FIGURES:
        value = figures[name]
        if isinstance(value, float) and math.isnan(value):
            print(f"read.py: Q did not change in any read, so {name} is not printed", file=sys.stderr)
            continue
        lines.append(f"{name} = {style.format(value)}")
    return lines


def main(argv: list[str]) -> int:
    try:
        if len(argv) > 1:
            raw = Path(argv[1])
        elif os.environ.get("SIGNOFF_DIR"):
            raw = Path(os.environ["SIGNOFF_DIR"]) / RAW_NAME
        else:
            raise MeasurementError("give the raw file, or set SIGNOFF_DIR to the run folder")
        wave = load_waveforms(spice_raw.read_plot(raw))
        figures = measure(wave, environment_number("SIGNOFF_TCLK_NS"), environment_number("SIGNOFF_VDD"))
    except (MeasurementError, spice_raw.RawFormatError, spice_raw.MissingVectorError, OSError) as error:
        print(f"read.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
