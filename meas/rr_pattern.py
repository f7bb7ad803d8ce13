#!/usr/bin/env python3
"""Read-after-read sequence of the rr testbench and its stimulus include."""

from __future__ import annotations

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rw_pattern as rw
from meas.rw_pattern import COLUMNS, ROWS, Cycle

GENERATOR = "meas/rr_pattern.py"
INCLUDE = Path(__file__).resolve().parents[1] / "tests" / "cases" / "rr_stimulus.inc"
SEQUENCE_SUMMARY = "reads back to back, each of the word opposite to the one before"

# Rows of the read chain. Each step is an odd number of rows, so over the preset (rw's
# checkerboard of row, column and bit) the word read next is the opposite one.
CHAIN_ROWS = (0, 15, 6, 9, 12)


def chain() -> list[Cycle]:
    """Reads that go alternately to another row of the same column and to the next column."""
    row_index, column = 0, 0
    reads = [Cycle("read", CHAIN_ROWS[0], 0)]
    for step in range(2 * (len(CHAIN_ROWS) - 1)):
        if step % 2 == 0:
            row_index += 1
        else:
            column = (column + 1) % COLUMNS
        reads.append(Cycle("read", CHAIN_ROWS[row_index], column))
    return reads


def cycles() -> list[Cycle]:
    sequence = [Cycle("idle")]

    # two words of opposite data written, then read back to back and after an idle cycle
    first = Cycle("write", 5, 2, (1, 0, 0, 1))
    second = Cycle("write", 10, 1, (0, 1, 1, 0))
    sequence += [first, second]
    sequence += [Cycle("read", 5, 2), Cycle("read", 10, 1), Cycle("read", 5, 2), Cycle("idle"),
                 Cycle("read", 10, 1)]

    sequence += chain()
    sequence += [Cycle("idle"), Cycle("idle")]
    return sequence


def render_include() -> str:
    return rw.render_include(cycles(), GENERATOR, SEQUENCE_SUMMARY)


def main() -> int:
    INCLUDE.write_text(render_include())
    print(f"wrote {INCLUDE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
