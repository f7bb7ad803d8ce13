#!/usr/bin/env python3
"""Read errors of the march testbench: Q of every read against the March C- data."""

from __future__ import annotations

import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import march_pattern as pattern
from meas import spice_raw
from meas.rw import MeasurementError, crossings, value_at
from meas.rw_pattern import BITS

RAW_NAME = "march.raw"
STROBE_BEFORE_EDGE_NS = 0.1


def count_errors(plot: spice_raw.RawPlot, background: str, tclk_ns: float, vdd: float) -> tuple[int, int]:
    time = plot.time * 1e9
    clock = plot.vector("v(clk)")
    outputs = [plot.vector(f"v(q{bit})") for bit in range(BITS)]
    sequence = pattern.cycles(background)

    # cycle k is sampled at rising edge k+1, and its read shows on Q before the next edge
    edges = crossings(time, clock, vdd / 2, "rise")
    if len(edges) < len(sequence):
        raise MeasurementError(f"CLK rises {len(edges)} times, the sequence needs {len(sequence)} edges")
    errors = reads = 0
    for k, cycle in enumerate(sequence):
        if cycle.kind != "read":
            continue
        strobe = edges[k + 1] - STROBE_BEFORE_EDGE_NS
        for bit in range(BITS):
            shown = int(value_at(time, outputs[bit], strobe) > vdd / 2)
            errors += shown != cycle.data[bit]
            reads += 1
    return errors, reads


def main(argv: list[str]) -> int:
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        raw = Path(argv[1]) if len(argv) > 1 else folder / RAW_NAME
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else 1.8
        tclk_ns = float(os.environ.get("SIGNOFF_TCLK_NS", "5.0"))
        background = "checker" if float(os.environ.get("SIGNOFF_CHECKER", "0")) > 0.5 else "solid"
        errors, reads = count_errors(spice_raw.read_plot(raw), background, tclk_ns, vdd)
    except (MeasurementError, spice_raw.RawFormatError, spice_raw.MissingVectorError, OSError, KeyError) as error:
        print(f"march.py: {error}", file=sys.stderr)
        return 1
    print(f"march_background = {int(background == 'checker')}")
    print(f"march_bits_read = {reads}")
    print(f"march_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
