#!/usr/bin/env python3
"""Power-down state and wake-up sequence of the wake and leak testbenches."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rw_pattern as names
from meas.rw_pattern import BITS, COLUMNS, ROWS

GENERATOR = "meas/wake_pattern.py"
CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
STATE_INCLUDE = CASES / "pd_state.inc"
STIMULUS_INCLUDE = CASES / "wake_stimulus.inc"

# (start, end) of a source's ramp after the edge before the one that launches it: as CLK falls,
# as in rw_pattern, PD's too
INPUT_RAMP = names.INPUT_RAMP
POWER_DOWN_NS = 1000.0
SHORT_POWER_DOWN_CYCLES = 8
PINS = ("en", "we", "a5", "a4", "a3", "a2", "a1", "a0", "d3", "d2", "d1", "d0", "pd")

# first words read after the long power-down: two rows in every column give both values per bit
WAKE_READS = [(row, column) for column in range(COLUMNS) for row in (0, 1)]
WRITTEN_WORD = (5, 1)
READ_BEFORE_POWER_DOWN = (6, 2)
READ_AFTER_POWER_DOWN = (7, 2)


def stored_bit(row: int, column: int, bit: int) -> int:
    return (row + column + bit) % 2


def stored_word(row: int, column: int) -> tuple[int, ...]:
    return tuple(stored_bit(row, column, bit) for bit in range(BITS))


def old_output() -> tuple[int, ...]:
    """Q before the long power-down: the complement of the first word read after it."""
    return tuple(1 - value for value in stored_word(*WAKE_READS[0]))


def power_down_cycles(tclk_ns: float) -> int:
    return -int(-POWER_DOWN_NS // tclk_ns)


@dataclass(frozen=True)
class Edge:
    """A rising CLK edge written as first_read + offset + wk_factor * wk."""

    offset: int
    wk_factor: int = 0

    def index(self, first_read: int, wk: int) -> int:
        return first_read + self.offset + self.wk_factor * wk

    def expression(self) -> str:
        text = f"e_read+{self.offset}" if self.offset >= 0 else f"e_read-{-self.offset}"
        if self.wk_factor:
            text += f"+{self.wk_factor}*wk"
        return text


@dataclass(frozen=True)
class Access:
    edge: Edge
    row: int
    column: int
    write: bool
    data: tuple[int, ...] = ()


def first_read_edge(tclk_ns: float, wk: int) -> int:
    """Edge of the first read after the long power-down, two edges after READY rises."""
    return power_down_cycles(tclk_ns) + wk + 2


def accesses() -> list[Access]:
    sequence = [Access(Edge(k), row, column, False) for k, (row, column) in enumerate(WAKE_READS)]
    write_edge = len(WAKE_READS)
    flipped = tuple(1 - value for value in stored_word(*WRITTEN_WORD))
    sequence.append(Access(Edge(write_edge), *WRITTEN_WORD, True, flipped))
    sequence.append(Access(Edge(write_edge + SHORT_POWER_DOWN_CYCLES + 2, 1), *WRITTEN_WORD, False))
    read_edge = write_edge + SHORT_POWER_DOWN_CYCLES + 3
    sequence.append(Access(Edge(read_edge, 1), *READ_BEFORE_POWER_DOWN, False))
    sequence.append(Access(Edge(read_edge + SHORT_POWER_DOWN_CYCLES + 2, 2), *READ_AFTER_POWER_DOWN, False))
    return sequence


def power_down_windows() -> list[tuple[Edge, Edge]]:
    """Short power-downs: PD rises after the first edge and falls after the second."""
    write_edge = len(WAKE_READS)
    read_edge = write_edge + SHORT_POWER_DOWN_CYCLES + 3
    return [
        (Edge(write_edge), Edge(write_edge + SHORT_POWER_DOWN_CYCLES)),
        (Edge(read_edge, 1), Edge(read_edge + SHORT_POWER_DOWN_CYCLES, 1)),
    ]


def last_edge() -> Edge:
    final = accesses()[-1].edge
    return Edge(final.offset + 2, final.wk_factor)


def expected_word(access: Access) -> tuple[int, ...]:
    """Word a read must return: the written data once the written word has been written."""
    if access.write:
        return access.data
    if (access.row, access.column) == WRITTEN_WORD:
        return next(other.data for other in accesses() if other.write)
    return stored_word(access.row, access.column)


def final_contents() -> dict[tuple[int, int, int], int]:
    contents = {(bit, row, column): stored_bit(row, column, bit)
                for bit in range(BITS) for row in range(ROWS) for column in range(COLUMNS)}
    for access in accesses():
        if access.write:
            for bit, value in enumerate(access.data):
                contents[(bit, access.row, access.column)] = value
    return contents


# include files

def _level(value: int) -> str:
    return "{vdd}" if value else "0"


def _time(edge_expression: str, delay: str) -> str:
    """Source time of a change that the pin's launch flop passes on at the next edge."""
    return f"{{({edge_expression}-1)*tclk_ns*1n+{delay}}}"


def _pwl(pin: str, events: list[tuple[str, int]], initial: int) -> list[str]:
    lines = [f"vs_{pin} s_{pin} 0 pwl(0 {_level(initial)}"]
    level = initial
    start, end = INPUT_RAMP
    for edge, value in events:
        if value == level:
            continue
        lines.append(f"+ {_time(edge, start)} {_level(level)} {_time(edge, end)} {_level(value)}")
        level = value
    lines.append("+ )")
    return lines


def _pin_values(access: Access) -> dict[str, int]:
    values = {"en": 1, "we": int(access.write)}
    row_bits = [(access.row >> k) & 1 for k in (3, 2, 1, 0)]
    column_bits = [(access.column >> k) & 1 for k in (1, 0)]
    for pin, value in zip(("a5", "a4", "a3", "a2", "a1", "a0"), row_bits + column_bits):
        values[pin] = value
    for bit, value in enumerate(access.data):
        values[f"d{bit}"] = value
    return values


def _evaluate(edge: str, wk: int, pd_cycles: int = 200) -> int:
    """Edge index of an expression, used only to order the events of a pin."""
    text = edge.replace("e_read", str(pd_cycles + wk + 2)).replace("e_wake", str(pd_cycles))
    return int(eval(text.replace("wk", str(wk)), {"__builtins__": {}}, {}))


def render_stimulus() -> str:
    changes: dict[str, dict[str, int]] = {pin: {} for pin in PINS}

    # inputs change right after the edge before the access and EN clears right after its own
    # edge, unless the next access sets it again at that same moment
    for access in accesses():
        for pin in ("en", "we"):
            changes[pin].setdefault(access.edge.expression(), 0)
    for access in accesses():
        before = Edge(access.edge.offset - 1, access.edge.wk_factor).expression()
        for pin, value in _pin_values(access).items():
            changes[pin][before] = value
    events = {pin: list(changes[pin].items()) for pin in PINS}

    events["pd"].append(("e_wake", 0))
    for rise, fall in power_down_windows():
        events["pd"].append((rise.expression(), 1))
        events["pd"].append((fall.expression(), 0))

    lines = [f"* generated by {GENERATOR}, do not edit",
             "* 1 us power-down, wake with WK, reads of every column, then a write and a read"
             " launched at the edge that each of two short power-downs follows", "",
             "* e_wake is the last edge of the long power-down, e_read the first read after it",
             ".param pd_cycles={ceil(1000/tclk_ns)}",
             ".param e_wake={pd_cycles}",
             ".param e_read={pd_cycles+wk+2}",
             f".param t_stop={{({last_edge().expression()})*tclk_ns*1n}}", ""]
    for pin in PINS:
        ordered = sorted(events[pin], key=lambda event: (_evaluate(event[0], 0), _evaluate(event[0], 3)))
        lines.extend(_pwl(pin, ordered, _initial(pin)))
    lines += ["", "* launch flops at the first level"]
    for pin in PINS:
        lines += names.launch_state(pin, _initial(pin))
    return "\n".join(lines) + "\n"


def _initial(pin: str) -> int:
    return 1 if pin == "pd" else 0


def render_state() -> str:
    lines = [f"* generated by {GENERATOR}, do not edit",
             "* settled power-down: array pattern, VDDP, bitlines and data lines at 0 V,"
             " power-down state set, Q held", ""]

    lines.append("* array")
    for bit in range(BITS):
        for row in range(ROWS):
            for column in range(COLUMNS):
                q, _ = names.cell_nodes(bit, row, column)
                lines.append(names.preset(q, stored_bit(row, column, bit)))

    lines.append("")
    lines.append("* periphery, floated down")
    floating = [names.PERIPHERY_SUPPLY] + [names.wordline_node(row) for row in range(ROWS)]
    for bit in range(BITS):
        floating.extend(names.data_line_nodes(bit))
        floating.extend((f"xdut.xbit{bit}.xslice.wdl", f"xdut.xbit{bit}.xslice.wdlb"))
        for column in range(COLUMNS):
            floating.extend(names.bitline_nodes(bit, column))
    for node in floating:
        lines.append(names.preset(node, 0))

    lines.append("")
    lines.append("* power-down flop set, master and slave")
    flop = "xdut.xpdctl.x2"
    for node, value in (("a_448_47#", 0), ("a_543_47#", 0), ("a_761_289#", 1),
                        ("a_1108_47#", 1), ("a_1283_21#", 0)):
        lines.append(names.preset(f"{flop}.{node}", value))
    lines.append(names.preset("xdut.xpdctl.pds", 1))

    lines.append("")
    lines.append("* output latches hold Q")
    for bit, value in enumerate(old_output()):
        lines.append(names.preset(names.output_latch_node(bit), value))
    return "\n".join(lines) + "\n"


def main() -> int:
    STATE_INCLUDE.write_text(render_state())
    STIMULUS_INCLUDE.write_text(render_stimulus())
    print(f"wrote {STATE_INCLUDE} and {STIMULUS_INCLUDE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
