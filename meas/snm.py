#!/usr/bin/env python3
"""Noise margins, write trip and currents of hs_cell from the files of the snm bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BUTTERFLY_FILES = {
    "read": "read_butterfly.txt",
    "hold": "hold_butterfly.txt",
    "write": "write_butterfly.txt",
}
TRANSIENT_FILE = "cell_transient.txt"
MIN_POINTS = 20

# Under write bias the overwritten state must leave no lobe. The 1 mV allowance keeps solver
# noise where the curves touch from failing the check.
WRITE_LOBE_LIMIT = 1e-3


class BenchDataError(Exception):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < MIN_POINTS + 1:
        raise BenchDataError(f"{path}: {max(len(lines) - 1, 0)} rows, expected at least {MIN_POINTS}")
    names = lines[0]
    if len(set(names)) != len(names):
        raise BenchDataError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: non-finite value")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name, source="table"):
    if name not in table:
        raise BenchDataError(f"{source}: no column {name}")
    return table[name]


def rotated(q, qb):
    return (q - qb) / math.sqrt(2.0), (q + qb) / math.sqrt(2.0)


def butterfly_lobes(q_forced, qb_of_q, qb_forced, q_of_qb, supply):
    """Largest square side in each lobe, as (q low lobe, q high lobe), in volts.

    The first curve is qb read while q is forced, the second q read while qb is forced. Both are
    turned by 45 degrees, where every square diagonal lies on a line of constant u, and the side
    is the distance between the curves along that line over the square root of 2.
    """
    for forced, name in ((q_forced, "q"), (qb_forced, "qb")):
        if len(forced) < MIN_POINTS:
            raise BenchDataError(f"sweep of {name}: too few points")
        if forced[0] > 0.01 * supply or forced[-1] < 0.99 * supply:
            raise BenchDataError(f"sweep of {name}: does not run from 0 V to the supply")

    u1, v1 = rotated(q_forced, qb_of_q)
    u2, v2 = rotated(q_of_qb, qb_forced)
    u2, v2 = u2[::-1], v2[::-1]
    for u, name in ((u1, "q"), (u2, "qb")):
        if not np.all(np.diff(u) > 0):
            raise BenchDataError(f"sweep of {name}: not a falling transfer curve")

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if high <= low:
        raise BenchDataError("the two curves do not overlap")
    grid = np.union1d(u1, u2)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)

    # In the q low lobe the q curve lies above the qb curve along each diagonal, so the gap is
    # positive there and negative in the q high lobe. A lobe that is absent reads 0.
    q_low = max(float(gap.max()), 0.0) / math.sqrt(2.0)
    q_high = max(float(-gap.min()), 0.0) / math.sqrt(2.0)
    return q_low, q_high


def butterfly_from_table(table, case, source="table"):
    supply = float(np.max(column(table, "v(vdd)", source)))
    if supply <= 0:
        raise BenchDataError(f"{source}: supply is not positive")
    return butterfly_lobes(
        column(table, f"v(x{case}_q.q)", source),
        column(table, f"v(x{case}_q.qb)", source),
        column(table, f"v(x{case}_qb.qb)", source),
        column(table, f"v(x{case}_qb.q)", source),
        supply,
    )


def runs(mask):
    """Start and end index (exclusive) of every run of True samples."""
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)))


def settled_mean(time, value, start, end):
    """Time-weighted mean over the second half of a run."""
    middle = 0.5 * (time[start] + time[end - 1])
    keep = np.arange(start, end)[time[start:end] >= middle]
    if len(keep) < 2 or time[keep[-1]] <= time[keep[0]]:
        raise BenchDataError("too few samples in a settled window")
    t, x = time[keep], value[keep]
    return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def first_run(mask, phase):
    found = runs(mask)
    if not found:
        raise BenchDataError(f"transient: no {phase} phase")
    return found[0]


def transient_figures(table, source="transient"):
    """Cell currents in the hold, power-down and read phases, and the bitline write trip.

    The cell holds q high. Phases are found from the bias levels: hold (WL low, both bitlines
    high), power-down (WL low, both bitlines low), read (WL and both bitlines high) and, last,
    the write, in which WL and BLB are high while BL ramps to 0 V.
    """
    time = column(table, "time", source)
    if not np.all(np.diff(time) > 0):
        raise BenchDataError(f"{source}: time does not increase")
    supply = float(np.max(column(table, "v(cell_vdd)", source)))
    wl, bl, blb = (column(table, name, source) for name in ("v(wl)", "v(bl)", "v(blb)"))
    q, qb = column(table, "v(xdut.q)", source), column(table, "v(xdut.qb)", source)
    cell_current = -column(table, "i(vcell)", source)
    bitline_current = -column(table, "i(vblb)", source)

    def high(v):
        return v > 0.9 * supply

    def low(v):
        return v < 0.1 * supply

    figures = {}

    for phase, mask, current, key, scale in (
        ("hold", low(wl) & high(bl) & high(blb), cell_current, "i_hold_na", 1e9),
        ("power-down", low(wl) & low(bl) & low(blb), cell_current, "i_pd_na", 1e9),
        ("read", high(wl) & high(bl) & high(blb), bitline_current, "i_read_ua", 1e6),
    ):
        start, end = first_run(mask, phase)
        if not np.all(q[start:end] > qb[start:end]):
            raise BenchDataError(f"{source}: the cell lost its state in the {phase} phase")
        value = settled_mean(time, current, start, end)
        if value <= 0:
            raise BenchDataError(f"{source}: {phase} current {value:.3e} A flows the wrong way")
        figures[key] = value * scale

    write = runs(high(wl) & high(blb))
    if len(write) < 2:
        raise BenchDataError(f"{source}: no write phase after the read")
    start, end = write[-1]
    if not q[start] > qb[start]:
        raise BenchDataError(f"{source}: the cell does not hold q high when the write starts")
    if not low(bl[end - 1]):
        raise BenchDataError(f"{source}: BL does not reach 0 V in the write phase")
    flipped = np.flatnonzero(q[start:end] < qb[start:end])
    if len(flipped) == 0:
        raise BenchDataError(f"{source}: the cell does not write with BL at 0 V")
    i = start + flipped[0]
    before, after = q[i - 1] - qb[i - 1], q[i] - qb[i]
    fraction = before / (before - after)
    figures["write_margin_mv"] = 1e3 * float(bl[i - 1] + fraction * (bl[i] - bl[i - 1]))
    return figures


def measure(folder):
    folder = Path(folder)
    figures = {}
    lobes = {}
    for case, name in BUTTERFLY_FILES.items():
        lobes[case] = butterfly_from_table(read_table(folder / name), case, name)
    figures["read_snm_mv"] = 1e3 * min(lobes["read"])
    figures["hold_snm_mv"] = 1e3 * min(lobes["hold"])
    if lobes["write"][1] > WRITE_LOBE_LIMIT:
        raise BenchDataError(
            f"write butterfly: q stays high with BL at 0 V ({1e3 * lobes['write'][1]:.1f} mV lobe)"
        )
    figures.update(transient_figures(read_table(folder / TRANSIENT_FILE), TRANSIENT_FILE))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except BenchDataError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    for name in ("read_snm_mv", "hold_snm_mv", "write_margin_mv", "i_read_ua", "i_hold_na", "i_pd_na"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
