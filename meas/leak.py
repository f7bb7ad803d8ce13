#!/usr/bin/env python3
"""Power-down current of the leak testbench, with the sequencer's share from the kit's Liberty.

d_cosim draws no supply current, so the wake-up sequencer's leakage is estimated from the kit's
Liberty tables of the cells that yosys maps it to, taking each cell's worst state.
"""

from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL_LIST = ROOT / "build" / "rtl" / "hs_wake_seq.stat.json"
LIBERTY_FOLDER = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# nearest kit Liberty corner for each process corner of the macro
LIBERTY_CORNER = {
    "tt": "tt_025C_1v80",
    "ss": "ss_100C_1v60",
    "ff": "ff_100C_1v95",
    "sf": "tt_100C_1v80",
    "fs": "tt_025C_1v80",
}


class LeakError(Exception):
    pass


def macro_current_ua(log_text: str) -> float:
    found = re.findall(r"^i_macro_ua\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise LeakError(f"run.log holds {len(found)} lines of i_macro_ua, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise LeakError(f"i_macro_ua {found[0]!r} is not a number") from error
    if not value == value or value in (float("inf"), float("-inf")):
        raise LeakError("i_macro_ua is not finite")
    return value


def sequencer_cells(stat: dict) -> dict[str, int]:
    """Cell counts of the top module in a yosys 'stat -json' report."""
    try:
        module = stat["modules"]["\\hs_wake_seq"]
        cells = module["num_cells_by_type"]
    except (KeyError, TypeError) as error:
        raise LeakError("the yosys report has no cell counts for hs_wake_seq") from error
    counts = {name: int(count) for name, count in cells.items()}
    if not counts or not all(name.startswith("sky130_fd_sc_hd__") for name in counts):
        raise LeakError("the sequencer is not mapped to kit cells")
    return counts


def worst_leakage_nw(liberty_text: str, cell: str) -> float:
    """Largest state leakage of one cell, in the library's nW."""
    start = liberty_text.find(f'cell ("{cell}")')
    if start < 0:
        raise LeakError(f"{cell} is not in the Liberty file")
    end = liberty_text.find("\n    cell (", start + 1)
    body = liberty_text[start:end if end > 0 else len(liberty_text)]
    values = [float(v) for v in re.findall(r"leakage_power \(\) \{\s*value : ([-0-9.eE+]+)", body)]
    values += [float(v) for v in re.findall(r"cell_leakage_power : ([-0-9.eE+]+)", body)]
    if not values:
        raise LeakError(f"{cell} has no leakage in the Liberty file")
    return max(values)


def sequencer_current_ua(counts: dict[str, int], liberty_text: str, vdd: float) -> float:
    if "leakage_power_unit : \"1nW\"" not in liberty_text:
        raise LeakError("the Liberty file does not give leakage in nW")
    total_nw = sum(count * worst_leakage_nw(liberty_text, cell) for cell, count in counts.items())
    return total_nw * 1e-3 / vdd


def main() -> int:
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        process = os.environ.get("SIGNOFF_PROCESS", "")
        vdd_text = os.environ.get("SIGNOFF_VDD", "")
        if not folder or not vdd_text or process not in LIBERTY_CORNER:
            raise LeakError("SIGNOFF_DIR, SIGNOFF_VDD and a known SIGNOFF_PROCESS must be set")
        vdd = float(vdd_text)
        macro = macro_current_ua((Path(folder) / "run.log").read_text())
        counts = sequencer_cells(json.loads(CELL_LIST.read_text()))
        liberty = LIBERTY_FOLDER / f"sky130_fd_sc_hd__{LIBERTY_CORNER[process]}.lib"
        sequencer = sequencer_current_ua(counts, liberty.read_text(), vdd)
    except (LeakError, OSError, ValueError) as error:
        print(f"leak.py: {error}", file=sys.stderr)
        return 1
    print(f"seq_leak_ua = {sequencer:.4f}")
    print(f"i_pd_ua = {macro + sequencer:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
