#!/usr/bin/env python3
"""Datasheet plots from the run folders of signoff: python3 meas/plots.py RW_RUN WAKE_RUN SNM_RUN."""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rw_pattern as names  # noqa: E402
from meas import snm, spice_raw  # noqa: E402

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
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time[shown], plot.vector(names.CLOCK)[shown], label="CLK")
    axes[0].plot(time[shown], plot.vector(names.SENSE_ENABLE)[shown], label="SAE")
    axes[0].plot(time[shown], plot.vector(names.PRECHARGE_N)[shown], label="PRE_N")
    for row in range(names.ROWS):
        wordline = plot.vector(names.wordline_node(row))[shown]
        if wordline.max() > 0.5:
            axes[0].plot(time[shown], wordline, label=f"WL{row}")
    rdl, rdlb = names.data_line_nodes(0)
    axes[1].plot(time[shown], plot.vector(rdl)[shown], label="RDL, bit 0")
    axes[1].plot(time[shown], plot.vector(rdlb)[shown], label="RDLB, bit 0")
    for bit in range(names.BITS):
        axes[2].plot(time[shown], plot.vector(names.output_node(bit))[shown], label=f"Q{bit}")
    finish(figure, axes, "time (ns)", "rw testbench, write then read, tt_025C_1v80, extracted slice",
           "rw_read_tt.png", 3)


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


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    read_cycles(Path(argv[1]))
    wake_up(Path(argv[2]))
    butterfly(Path(argv[3]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
