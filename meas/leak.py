#!/usr/bin/env python3
"""Power-down supply current of the leak testbench, with the sequencer in kit-cell transistors."""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import ngspice_log


class LeakError(Exception):
    pass


def printed_value(log_text: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise LeakError(f"run.log holds {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise LeakError(f"{name} {found[0]!r} is not a number") from error
    if not value == value or value in (float("inf"), float("-inf")):
        raise LeakError(f"{name} is not finite")
    return value


def check_sequencer_cells(deck_text: str) -> None:
    """The deck's hs_wake_seq must be kit cells, not the d_cosim model, or its current is missing."""
    match = re.search(r"^\.subckt hs_wake_seq\b(.*?)^\.ends", deck_text, re.M | re.S | re.I)
    if not match:
        raise LeakError("the deck has no hs_wake_seq subcircuit")
    body = match.group(1)
    if re.search(r"^\s*a", body, re.M | re.I) or "d_cosim" in body:
        raise LeakError("hs_wake_seq in the deck holds XSPICE models, not transistors")
    if not re.search(r"sky130_fd_sc_hd__df\w+", body):
        raise LeakError("hs_wake_seq in the deck has no kit flop")


def check_power_down(log_text: str, vdd: float) -> None:
    # SCLK must stay high and READY low, so the sequencer is cleared and not clocked
    if printed_value(log_text, "sclk_min_v") < 0.9 * vdd:
        raise LeakError("SCLK fell during the measurement")
    if printed_value(log_text, "ready_max_v") > 0.1 * vdd:
        raise LeakError("READY rose during the measurement")


SHARES = ("i_header_ua", "i_out_ua", "i_pdctl_ua", "i_seq_ua", "i_array_ua", "i_other_ua")


def shares(log_text: str, vdd: float) -> dict[str, float]:
    """Always-on blocks' currents; the copies must have stayed in the macro's state."""
    if printed_value(log_text, "copy_stray_v") > 0.01 * vdd:
        raise LeakError("a block's copy left the macro's power-down state")
    return {name: printed_value(log_text, name) for name in SHARES}


def main() -> int:
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        vdd_text = os.environ.get("SIGNOFF_VDD", "")
        if not folder or not vdd_text:
            raise LeakError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        vdd = float(vdd_text)
        log_text = (Path(folder) / "run.log").read_text()
        ngspice_log.operating_point(log_text)
        check_sequencer_cells((Path(folder) / "run.sp").read_text())
        check_power_down(log_text, vdd)
        current = printed_value(log_text, "i_macro_ua")
        blocks = shares(log_text, vdd)
    except (LeakError, ngspice_log.LogError, OSError, ValueError) as error:
        print(f"leak.py: {error}", file=sys.stderr)
        return 1
    print(f"i_pd_ua = {current:.4f}")
    for name, value in blocks.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
