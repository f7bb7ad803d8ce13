import re

import pytest

from meas import rw_pattern as pattern

TIME = re.compile(r"^\{(\d+)\*tclk_ns\*1n\+clk_duty\*tclk_ns\*1n(?:\+([0-9.]+)n)?\}$")
DUTY = 0.3


def parse_sources(text: str) -> dict[str, list[tuple[str, str]]]:
    """PWL points of every source in the include, as written."""
    sources, name = {}, None
    for line in text.splitlines():
        if line.startswith("vs_"):
            name, node, ground, rest = line.split(None, 3)
            assert node == "s_" + name[3:] and ground == "0"
            assert rest.startswith("pwl(")
            fields = rest[4:].split()
            sources[name] = []
        elif line.startswith("+") and name:
            fields = line[1:].replace(")", " ").split()
        else:
            name = None
            continue
        sources[name] += list(zip(fields[0::2], fields[1::2]))
    return sources


def evaluate(points, period_ns, vdd=1.8):
    times, values = [], []
    for time, value in points:
        if time == "0":
            times.append(0.0)
        else:
            match = TIME.match(time)
            assert match, time
            times.append(int(match.group(1)) * period_ns + DUTY * period_ns + float(match.group(2) or 0))
        values.append({"0": 0.0, "{vdd}": vdd}[value])
    return times, values


def level_at(times, values, when):
    for i in range(len(times) - 1):
        if times[i] <= when <= times[i + 1]:
            fraction = (when - times[i]) / (times[i + 1] - times[i])
            return values[i] + fraction * (values[i + 1] - values[i])
    return values[-1]


def test_committed_include_is_fresh():
    assert pattern.INCLUDE.read_text() == pattern.render_include()


def test_header_names_generator_and_sequence():
    lines = pattern.render_include().splitlines()
    assert "generated" in lines[0] and "meas/rw_pattern.py" in lines[0]
    assert lines[1] == "* column-major, write a then read a-4, 131 cycles"


def test_sequence_order():
    sequence = pattern.cycles()
    assert len(sequence) == 131
    assert [cycle.kind for cycle in sequence[:3]] == ["idle", "write", "read"]
    assert [cycle.kind for cycle in sequence[-2:]] == ["idle", "idle"]
    written = []
    for k in range(1, 129, 2):
        write, read = sequence[k], sequence[k + 1]
        assert write.kind == "write" and read.kind == "read"
        assert read.address == (write.address - 4) % 64
        assert read.column == write.column
        written.append(write.address)

        # opposite data except the four reads of row 15, which still hold their preset
        expected = pattern.final_word(read.row, read.column) if write.row else \
            pattern.preset_word(read.row, read.column)
        assert all(e != d for e, d in zip(expected, write.data)) == bool(write.row)
    assert written == [4 * row + column for column in range(4) for row in range(16)]


def test_final_data():
    assert pattern.final_word(0, 0) == (0, 1, 0, 1)
    assert pattern.final_word(1, 0) == (1, 0, 1, 0)
    assert pattern.final_word(0, 3) == (1, 0, 1, 0)
    assert pattern.final_word(6, 1) == (1, 0, 1, 0)
    assert pattern.preset_word(6, 1) == (0, 1, 0, 1)


def test_node_names():
    assert pattern.cell_nodes(0, 3, 0) == ("xdut.xbit0.xslice.xcol0_xc3_q", "xdut.xbit0.xslice.xcol0_xc3_qb")
    assert pattern.cell_nodes(2, 15, 1) == ("xdut.xbit2.xcol1.xc15.q", "xdut.xbit2.xcol1.xc15.qb")
    assert pattern.bitline_nodes(1, 0) == ("xdut.xbit1.xslice.bl0", "xdut.xbit1.xslice.blb0")
    assert pattern.bitline_nodes(3, 2) == ("xdut.xbit3.bl2", "xdut.xbit3.blb2")


def test_presets_are_complements():
    lines = [line for line in pattern.render_include().splitlines()
             if line.startswith("xpreset_xbit")]
    assert len(lines) == 256
    seen = set()
    for line in lines:
        match = re.fullmatch(r"(xpreset_\w+) (\S+)[._]q (vddb|0) bench_preset", line)
        assert match
        seen.add(match.group(2))
    assert len(seen) == 256
    q, _ = pattern.cell_nodes(1, 6, 1)
    assert f"xpreset_xbit1_xcol1_xc6_q {q} vddb bench_preset" in lines
    q, _ = pattern.cell_nodes(1, 6, 2)
    assert f"xpreset_xbit1_xcol2_xc6_q {q} 0 bench_preset" in lines


def test_idle_state_holds_the_cycle_latch_clear_and_q():
    lines = pattern.render_include().splitlines()
    assert "xpreset_xtiming_xctrl_busy_i xdut.xtiming.xctrl.busy_i 0 bench_preset" in lines
    assert pattern.idle_state_lines(1)[1:] == [
        f"xpreset_xout{bit}_x xdut.xout{bit}.x vddb bench_preset" for bit in range(4)]
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)


def test_preset_names_are_plain():
    assert pattern.preset("xdut.xpdctl.x2.a_448_47#", 1) == (
        "xpreset_xpdctl_x2_a_448_47_ xdut.xpdctl.x2.a_448_47# vddb bench_preset")


@pytest.mark.parametrize("period_ns", [5.0, 4.0])
def test_levels_at_every_edge(period_ns):
    sequence = pattern.cycles()
    sources = parse_sources(pattern.render_include())
    assert sorted(sources) == sorted(pattern.source_name(pin) for pin in pattern.input_names())
    waves = {name[3:]: evaluate(points, period_ns) for name, points in sources.items()}
    for times, _ in waves.values():
        assert all(b > a for a, b in zip(times, times[1:]))

    # the launch flops pass the source level at edge k to the pins that the macro samples at k + 1
    for k, cycle in enumerate(sequence):
        edge = k * period_ns
        level = {pin: round(level_at(*waves[pin], edge) / 1.8) for pin in waves}
        settled = {pin: round(level_at(*waves[pin], max(0.0, edge - 0.5 * period_ns)) / 1.8) for pin in waves}
        assert level == settled
        assert level["en"] == int(cycle.kind != "idle")
        if cycle.kind == "idle":
            continue
        assert level["we"] == int(cycle.kind == "write")
        address = sum(level[f"a{i}"] << i for i in range(6))
        assert address == 4 * cycle.row + cycle.column
        if cycle.kind == "write":
            assert tuple(level[f"d{i}"] for i in range(4)) == cycle.data


def test_inputs_change_after_hold_time():
    sources = parse_sources(pattern.render_include())
    times, values = evaluate(sources["vs_a2"], 5.0)
    # a2 (row bit 0) changes between the first write (row 0) and its read (row 15), at the
    # source one period ahead of the flop that launches it at 10 ns, as CLK falls
    assert times[1:3] == pytest.approx([6.5, 6.6])
    assert values[1:3] == [0.0, 1.8]


def test_launch_flops_start_at_the_first_level():
    lines = [line for line in pattern.render_include().splitlines() if line.startswith("xpreset_xin_")]
    assert len(lines) == 2 * len(pattern.input_names())
    assert set(pattern.launch_state("we", 0)) <= set(lines)
    assert not set(pattern.launch_state("we", 1)) & set(lines)
    assert pattern.launch_state("en", 1) == [
        "xpreset_xin_en_xflop_a_634_159_ xin_en.xflop.a_634_159# vddb bench_preset",
        "xpreset_xin_en_xflop_a_891_413_ xin_en.xflop.a_891_413# vddb bench_preset"]
