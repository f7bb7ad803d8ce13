#!/usr/bin/env python3
"""Datasheet plots from one signoff run: python3 meas/plots.py build/signoff/holdsense"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rw_pattern as names  # noqa: E402
from meas import datasheet_rows, snm, spice_raw  # noqa: E402

DOC = Path(__file__).resolve().parents[1] / "doc"


def finish(figure, axes, xlabel: str, title: str, name: str, columns: int) -> None:
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="upper right", fontsize=7, ncol=columns)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel(xlabel)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)


def read_cycles(run: Path, first_cycle: int = 5, cycles: int = 2) -> None:
    plot = spice_raw.read_plot(run / "rw.raw")
    time = plot.vector("time") * 1e9
    period = float(time[-1]) / 132
    start, end = (first_cycle + 1) * period - 0.5, (first_cycle + 1 + cycles) * period - 0.5
    shown = (time >= start) & (time <= end)
    figure, axes = plt.subplots(4, 1, figsize=(7, 8), sharex=True)
    axes[0].plot(time[shown], plot.vector(names.CLOCK)[shown], label="CLK")
    axes[0].plot(time[shown], plot.vector(names.SENSE_ENABLE)[shown], label="SAE")
    axes[0].plot(time[shown], plot.vector(names.PRECHARGE_N)[shown], label="PRE_N")
    for row in range(names.ROWS):
        wordline = plot.vector(names.wordline_node(row))[shown]
        if wordline.max() > 0.5:
            axes[0].plot(time[shown], wordline, label=f"WL{row}")

    # bit 0's bitlines of every column accessed in the window
    columns = sorted({cycle.column for cycle in names.cycles()[first_cycle:first_cycle + cycles]})
    for column in columns:
        bl, blb = names.bitline_nodes(0, column)
        axes[1].plot(time[shown], plot.vector(bl)[shown], label=f"BL{column}, bit 0")
        axes[1].plot(time[shown], plot.vector(blb)[shown], label=f"BLB{column}, bit 0")
    rdl, rdlb = names.data_line_nodes(0)
    axes[2].plot(time[shown], plot.vector(rdl)[shown], label="RDL, bit 0")
    axes[2].plot(time[shown], plot.vector(rdlb)[shown], label="RDLB, bit 0")
    for bit in range(names.BITS):
        axes[3].plot(time[shown], plot.vector(names.output_node(bit))[shown], label=f"Q{bit}")
    finish(figure, axes, "time (ns)", "rw testbench, write then read, tt_025C_1v80, extracted slice",
           "rw_read_tt.png", 3)


def weak_cell(run: Path) -> None:
    """The read testbench's write of the weak cell (edge 1) and its read of 0 (edge 2)."""
    plot = spice_raw.read_plot(run / "read.raw")
    time = plot.vector("time") * 1e9
    period = float(time[-1]) / 14
    for edge, name, title in ((2, "read_weak_tt.png", "read of the weak cell"),
                              (1, "write_weak_tt.png", "write of the weak cell")):
        start = edge * period - 0.2
        shown = (time >= start) & (time <= start + 3.0)
        figure, axes = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
        for node, label in (("v(clk)", "CLK"), ("v(wl0)", "WL0"), ("v(sae)", "SAE"), ("v(pre_n)", "PRE_N")):
            axes[0].plot(time[shown], plot.vector(node)[shown], label=label)
        if edge == 1:
            for node, label in (("v(wden)", "WDEN"), ("v(xtiming.wrdy)", "WRDY"), ("v(xtiming.dwl)", "dummy WL")):
                axes[0].plot(time[shown], plot.vector(node)[shown], label=label)
        for node, label in (("v(xbit.bl1)", "BL1"), ("v(xbit.blb1)", "BLB1")):
            axes[1].plot(time[shown], plot.vector(node)[shown], label=label)
        if edge == 1:
            axes[1].plot(time[shown], plot.vector("v(xtiming.rwbl)")[shown], label="replica bitline")
            for node, label in (("v(xbit.xcol1.xc0.q)", "cell Q"), ("v(xbit.xcol1.xc0.qb)", "cell QB")):
                axes[2].plot(time[shown], plot.vector(node)[shown], label=label)
        else:
            for node, label in (("v(xbit.xslice.rdl)", "RDL"), ("v(xbit.xslice.rdlb)", "RDLB"),
                                ("v(xbit.xslice.xsa_sl)", "SL"), ("v(xbit.xslice.xsa_slb)", "SLB")):
                axes[2].plot(time[shown], plot.vector(node)[shown], label=label)
        finish(figure, axes, "time (ns)", f"read testbench, {title}, tt_025C_1v80, extracted slice",
               name, 4)


def wake_up(run: Path) -> None:
    plot = spice_raw.read_plot(run / "wake.raw")
    time = plot.vector("time") * 1e9
    release = time[(plot.vector("pd") < 0.9) & (time > 900)][0]
    shown = (time > release - 3) & (time < release + 18)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for name, label in (("pd", "PD"), ("xdut.vddp", "VDDP"), ("xdut.clamp", "CLAMP"), ("ready", "READY")):
        axes[0].plot(time[shown] - release, plot.vector(name)[shown], label=label)
    for bit in range(names.BITS):
        axes[1].plot(time[shown] - release, plot.vector(names.output_node(bit))[shown], label=f"Q{bit}")
    finish(figure, axes, "time after PD falls (ns)",
           "wake testbench after 1 us of power-down, tt_025C_1v80, extracted slice", "wake_tt.png", 4)


def butterfly(run: Path) -> None:
    table = snm.read_table(run / snm.BUTTERFLY_FILES["read"])
    figure, axis = plt.subplots(figsize=(4.5, 4.5))
    axis.plot(snm.column(table, "v(xread_q.q)"), snm.column(table, "v(xread_q.qb)"), label="qb against q")
    axis.plot(snm.column(table, "v(xread_qb.q)"), snm.column(table, "v(xread_qb.qb)"), label="q against qb")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"hs_cell read butterfly, {run.name}, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "snm_read_butterfly.png", dpi=90)


def printed_values(path: Path, name: str) -> list[str]:
    return re.findall(rf"^{name}\s*=\s*(\S+)", path.read_text(), re.M)


def printed(path: Path, name: str) -> float:
    found = printed_values(path, name)
    if len(found) != 1:
        raise SystemExit(f"{path} prints {name} {len(found)} times, not once")
    return float(found[0])


def offset_histogram(spec: Path) -> None:
    logs = sorted(spec.glob("offset/tt_025C_1v80_sample_*/run.log"))
    if len(logs) < 40:
        raise SystemExit(f"{spec}/offset holds {len(logs)} mismatch samples, not 40")
    offsets = [printed(log, "offset_mv") for log in logs]
    mean = sum(offsets) / len(offsets)
    sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
    figure, axis = plt.subplots(figsize=(5, 3.5))
    axis.hist(offsets, bins=12, color="tab:blue", edgecolor="white")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("seeds")
    axis.grid(alpha=0.3)
    axis.set_title(f"sense-amplifier offset, hs_slice extracted, tt_025C_1v80\n"
                   f"{len(offsets)} seeds, mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "offset_histogram.png", dpi=90)


# the voltage-sensing peer, SRAM22's 64x4 macro with a 4:1 mux, on this kit's models as a
# schematic with no wire loads (architecture, budgets)
PEER_ACCESS_NS = {"tt_025C_1v80": 1.31, "ss_000C_1v62": 2.56, "ff_100C_1v98": 0.89,
                  "sf_100C_1v62": 1.80, "fs_000C_1v62": 1.68}


def access_over_corners(spec: Path) -> None:
    corners = datasheet_rows.CORNERS
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for offset, (period, colour) in enumerate((("5.0", "tab:blue"), ("4.0", "tab:orange"))):
        # a run whose reads failed prints no access time, or prints bit errors beside it, and its
        # bar is left out
        logs = [spec / f"rw/{corner}_tclk_ns_{period}/post.log" for corner in corners]
        shown = [(index, printed(log, "t_access_ns")) for index, log in enumerate(logs)
                 if printed_values(log, "t_access_ns") and printed(log, "errors") == 0]
        places = [index + 0.2 * (2 * offset - 1) for index, _ in shown]
        axis.bar(places, [time for _, time in shown], width=0.4, color=colour, label=f"rw at {period} ns")
    axis.plot(range(len(corners)), [PEER_ACCESS_NS[corner] for corner in corners], "k_",
              markersize=22, markeredgewidth=2, label="SRAM22 64x4, schematic")
    axis.axhline(3.0, color="tab:grey", linestyle=":", label="stretch 3.0 ns")
    axis.set_xticks(range(len(corners)), corners, fontsize=7)
    axis.set_ylabel("CLK to Q (ns)")
    axis.set_ylim(0, 3.2)
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("access time over corners, whole macro, extracted slice; limit 4.0 ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "access_corners.png", dpi=90)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    read_cycles(spec / "rw" / "tt_025C_1v80_tclk_ns_5.0")
    weak_cell(spec / "read" / "tt_025C_1v80_tclk_ns_5.0")
    wake_up(spec / "wake" / "tt_025C_1v80_tclk_ns_5.0")
    butterfly(spec / "snm" / "sf_100C_1v62")
    offset_histogram(spec)
    access_over_corners(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
