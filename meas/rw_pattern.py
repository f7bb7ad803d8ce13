#!/usr/bin/env python3
"""Write-read sequence of the rw testbench, its node names, and the stimulus include."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROWS = 16
COLUMNS = 4
BITS = 4
ROW_ADDRESS_BITS = 4
COLUMN_ADDRESS_BITS = 2

# Each input source feeds a kit flop on the bench clock, so the pin changes one flop CLK to Q
# after the edge. The source changes in the cycle before, as CLK falls and the flop's master
# opens, so that its ramp shares the clock's breakpoints: a change of its own, 1 ns after the
# edge, cost rw about 7 % of its time points (design notes, cost of the testbenches). At
# ss_000C_1v62 the flops' clock crosses VDD/2 about 0.3 ns after the source's edge, so a source
# that changed at 0.25 ns was caught by either edge (design notes).
# (start, end) of the source's 100 ps ramp after the edge before the one that launches it
INPUT_RAMP = ("clk_duty*tclk_ns*1n", "clk_duty*tclk_ns*1n+0.1n")
# the first cut's ramp, 1 ns after that edge, which the model and pending testbenches keep
FIXED_INPUT_RAMP = ("1n", "1.1n")
LAUNCH_FLOP = "xflop"
SEQUENCE_SUMMARY = "column-major, write a then read a-4"

GENERATOR = "meas/rw_pattern.py"
INCLUDE = Path(__file__).resolve().parents[1] / "tests" / "cases" / "rw_stimulus.inc"

# bench nodes
CLOCK = "clk"
SUPPLY = "vdd"
SUPPLY_SOURCE = "vdd"

# macro nodes, as ngspice names them after flattening
PERIPHERY_SUPPLY = "xdut.vddp"
SENSE_ENABLE = "xdut.sae"
PRECHARGE_N = "xdut.pre_n"
CYCLE_LATCH = "xdut.xtiming.xctrl.busy_i"
BUSY = "xdut.busy"
CHAIN = "xdut.xtiming.chain"

# VDDP branches, each behind its zero-volt source in holdsense.spice
SUPPLY_BRANCHES = {
    "ctrl": "v.xdut.vctrl",
    "predec": "v.xdut.vpredec",
    "wldrv": "v.xdut.vwl",
    "bit0": "v.xdut.vbit0",
    "bit1": "v.xdut.vbit1",
    "bit2": "v.xdut.vbit2",
    "bit3": "v.xdut.vbit3",
}


def output_node(bit: int) -> str:
    return f"q{bit}"


def output_latch_node(bit: int) -> str:
    """Node of hs_out's latch that follows Q."""
    return f"xdut.xout{bit}.x"


def wordline_node(row: int) -> str:
    return f"xdut.wl{row}"


def data_line_nodes(bit: int) -> tuple[str, str]:
    return f"xdut.xbit{bit}.xslice.rdl", f"xdut.xbit{bit}.xslice.rdlb"


def bitline_nodes(bit: int, column: int) -> tuple[str, str]:
    if column == 0:
        return f"xdut.xbit{bit}.xslice.bl0", f"xdut.xbit{bit}.xslice.blb0"
    return f"xdut.xbit{bit}.bl{column}", f"xdut.xbit{bit}.blb{column}"


def cell_nodes(bit: int, row: int, column: int) -> tuple[str, str]:
    # column 0 is in the extracted slice, which is flat inside and joins names with '_'
    if column == 0:
        prefix = f"xdut.xbit{bit}.xslice.xcol0_xc{row}"
        return f"{prefix}_q", f"{prefix}_qb"
    prefix = f"xdut.xbit{bit}.xcol{column}"
    return f"{prefix}.xc{row}.q", f"{prefix}.xc{row}.qb"


def input_names() -> list[str]:
    address = [f"a{i}" for i in reversed(range(ROW_ADDRESS_BITS + COLUMN_ADDRESS_BITS))]
    data = [f"d{i}" for i in reversed(range(BITS))]
    return ["en", "we", *address, *data]


def source_name(pin: str) -> str:
    return f"vs_{pin}"


def source_node(pin: str) -> str:
    return f"s_{pin}"


def launch_instance(pin: str) -> str:
    return f"xin_{pin}"


def launch_state(pin: str, value: int) -> list[str]:
    """Presets that start the pin's launch flop (kit dfxtp_1) at a level, master and slave."""
    flop = f"{launch_instance(pin)}.{LAUNCH_FLOP}"
    return [preset(f"{flop}.a_634_159#", value), preset(f"{flop}.a_891_413#", value)]


# sequence

@dataclass(frozen=True)
class Cycle:
    kind: str
    row: int = 0
    column: int = 0
    data: tuple[int, ...] | None = None

    @property
    def address(self) -> int:
        return (self.row << COLUMN_ADDRESS_BITS) | self.column

    @property
    def is_access(self) -> bool:
        return self.kind in ("read", "write")


def final_bit(row: int, column: int, bit: int) -> int:
    return (row + column + bit) % 2


def final_word(row: int, column: int) -> tuple[int, ...]:
    return tuple(final_bit(row, column, bit) for bit in range(BITS))


def preset_word(row: int, column: int) -> tuple[int, ...]:
    return tuple(1 - value for value in final_word(row, column))


def cycles() -> list[Cycle]:
    sequence = [Cycle("idle")]
    for column in range(COLUMNS):
        for row in range(ROWS):
            sequence.append(Cycle("write", row, column, final_word(row, column)))
            sequence.append(Cycle("read", (row - 1) % ROWS, column))
    sequence += [Cycle("idle"), Cycle("idle")]
    return sequence


def input_levels(sequence: list[Cycle]) -> dict[str, list[int]]:
    """Logic level of every input pin in every cycle."""
    address_bits = ROW_ADDRESS_BITS + COLUMN_ADDRESS_BITS
    levels = {pin: [] for pin in input_names()}
    address, data = 0, (0,) * BITS

    # Idle and read cycles keep the last address or data to avoid needless input edges.
    for cycle in sequence:
        if cycle.is_access:
            address = cycle.address
        if cycle.kind == "write":
            data = cycle.data
        levels["en"].append(int(cycle.is_access))
        levels["we"].append(int(cycle.kind == "write"))
        for i in range(address_bits):
            levels[f"a{i}"].append((address >> i) & 1)
        for i in range(BITS):
            levels[f"d{i}"].append(data[i])
    return levels


# include

def _level(value: int) -> str:
    return "{vdd}" if value else "0"


def _time(cycle: int, offset: str) -> str:
    return f"{{{cycle}*tclk_ns*1n+{offset}}}"


def launch_time(cycle: int, offset: str) -> str:
    """Source time of a level that the launch flops put on the pins at the edge of this cycle."""
    return _time(cycle - 1, offset)


def pwl_source(pin: str, values: list[int], ramp: tuple[str, str] = INPUT_RAMP) -> list[str]:
    lines = [f"{source_name(pin)} {source_node(pin)} 0 pwl(0 {_level(values[0])}"]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = launch_time(cycle, ramp[0])
            end = launch_time(cycle, ramp[1])
            lines.append(f"+ {start} {_level(values[cycle - 1])} {end} {_level(values[cycle])}")
    lines.append("+ )")
    return lines


def render_include(sequence: list[Cycle] | None = None, generator: str = GENERATOR,
                   summary: str = SEQUENCE_SUMMARY) -> str:
    """Stimulus of a whole-macro run over the rw preset: sources, launch flops, cells and control."""
    if sequence is None:
        sequence = cycles()
    lines = [
        f"* generated by {generator}, do not edit",
        f"* {summary}, {len(sequence)} cycles",
        "",
        "* inputs",
    ]
    levels = input_levels(sequence)
    for pin in input_names():
        lines += pwl_source(pin, levels[pin])

    lines += ["", "* launch flops at the first level"]
    for pin in input_names():
        lines += launch_state(pin, levels[pin][0])

    lines += ["", "* cell presets, complement of the final data"]
    lines += preset_lines()
    lines += ["", "* idle control: cycle latch clear, Q low"]
    lines += idle_state_lines(0)
    return "\n".join(lines) + "\n"


def preset(node: str, value: int) -> str:
    """Bench preset that starts a node at a logic level (bench_preset in bench_io.spice)."""
    name = "xpreset_" + re.sub(r"\W", "_", node.replace("xdut.", ""))
    return f"{name} {node} {'vddb' if value else '0'} bench_preset"


def preset_lines() -> list[str]:
    """Presets that start every cell at its preset word, one node a cell, since the cell's other
    inverter then sets the other node."""
    lines = []
    for bit in range(BITS):
        for column in range(COLUMNS):
            for row in range(ROWS):
                q, _ = cell_nodes(bit, row, column)
                lines.append(preset(q, preset_word(row, column)[bit]))
    return lines


def idle_state_lines(q_value: int) -> list[str]:
    """Presets of the bistable control nodes with CLK low and no access: the cycle latch, whose
    set and reset are both inactive then, and the output latches, which hold Q."""
    lines = [preset(CYCLE_LATCH, 0)]
    for bit in range(BITS):
        lines.append(preset(output_latch_node(bit), q_value))
    return lines


def main() -> int:
    INCLUDE.write_text(render_include())
    print(f"wrote {INCLUDE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
