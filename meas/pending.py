#!/usr/bin/env python3
"""DR-10 testbench figures: errors after a write latched while the clamps hold, and the timing."""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import pending_pattern as pattern
from meas import rw, spice_raw
from meas.rw import MeasurementError, crossings

RAW_NAME = "pending.raw"
CLK_START_NS = 1.0


def measure(plot: spice_raw.RawPlot, tclk_ns: float, vdd: float) -> dict[str, float]:
    wave = rw.load_waveforms(plot)
    clamp = plot.vector("xdut.clamp")
    released = crossings(wave.time, clamp, vdd / 2, "fall")
    if len(released) == 0:
        raise MeasurementError("the clamp never released")
    release = float(released[0])
    first_edge = crossings(wave.time, wave.clock, vdd / 2, "rise")
    if len(first_edge) == 0 or first_edge[0] > release:
        raise MeasurementError("no CLK edge came before the clamp released")
    clock_at_release = float(np.interp(release, wave.time, wave.clock))
    held = wave.time <= release
    wordline_peak = max(float(np.max(line[held])) for line in wave.wordlines)

    # rw's functions take cycle k at (k+1) periods, so the first edge is moved to one period
    wave.time = wave.time + (tclk_ns - CLK_START_NS)
    sequence = pattern.measured_cycles()
    edges = rw.clock_edges(wave, sequence, tclk_ns, vdd)
    results = rw.read_bits(wave, sequence, edges, vdd)
    wrong_reads = sum(result.wrong for result in results)
    wrong_cells = rw.cell_errors(wave, sequence, vdd)
    return {
        "errors": float(wrong_reads + wrong_cells),
        "read_errors": float(wrong_reads),
        "cell_errors": float(wrong_cells),
        "t_access_ns": rw.access_time(results),
        "dl_diff_min_mv": rw.data_line_difference(wave, sequence, edges, vdd),
        "clamp_release_ns": release - float(first_edge[0]),
        "clk_high_at_release": float(clock_at_release > vdd / 2),
        "wl_peak_clamped_v": wordline_peak,
    }


def main(argv: list[str]) -> int:
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        raw = Path(argv[1]) if len(argv) > 1 else folder / RAW_NAME
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 1.8
        tclk_ns = float(os.environ.get("SIGNOFF_TCLK_NS", "10.0"))
        figures = measure(spice_raw.read_plot(raw), tclk_ns, vdd)
    except (MeasurementError, spice_raw.RawFormatError, spice_raw.MissingVectorError, OSError, KeyError) as error:
        print(f"pending.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
