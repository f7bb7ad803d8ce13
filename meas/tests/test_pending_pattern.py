from meas import pending_pattern as pattern
from meas import rw_pattern as rw


def test_every_word_read_once_after_the_pending_write():
    reads = [(c.row, c.column) for c in pattern.cycles() if c.kind == "read"]
    assert sorted(reads) == [(row, column) for row in range(rw.ROWS) for column in range(rw.COLUMNS)]
    assert not any(c.kind == "write" for c in pattern.cycles())


def test_pending_write_would_change_its_word():
    write = pattern.pending_write()
    assert write.kind == "write"
    assert write.data == tuple(1 - v for v in rw.preset_word(write.row, write.column))


def test_measured_sequence_puts_the_blocked_edge_first():
    measured = pattern.measured_cycles()
    assert measured[0].kind == "idle"
    assert measured[1:] == pattern.cycles()[1:]
    assert not measured[-1].is_access


def test_include_holds_the_write_in_the_launch_flops_and_the_clamp_state():
    text = pattern.render_include()
    assert "v(xdut.vddp)=0" in text
    assert "v(xdut.clamp_n)=0" in text
    levels = rw.input_levels([pattern.pending_write()])
    for pin in rw.input_names():
        assert all(line in text for line in rw.launch_state(pin, levels[pin][0]))
