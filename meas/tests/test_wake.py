"""Tests of the wake-up figures on synthetic waveforms with known answers."""

import math

import numpy as np
import pytest

from meas import wake
from meas import wake_pattern as pattern
from meas.rw import MeasurementError
from meas.rw_pattern import BITS, COLUMNS, ROWS

TCLK = 5.0
VDD = 1.8
ACCESS_NS = 1.5
RAMP_NS = 0.1


def step(time, changes, initial):
    """Piecewise-linear signal with RAMP_NS ramps at the given (time, level) changes."""
    values = np.full_like(time, initial, dtype=float)
    level = initial
    for when, new in sorted(changes):
        ramp = np.clip((time - when) / RAMP_NS, 0.0, 1.0)
        values = np.where(time >= when, level + (new - level) * ramp, values)
        level = new
    return values


def synthetic(wk=0, wrong_read=None, glitch_at=None, valid_ns=ACCESS_NS):
    schedule = wake.Schedule(TCLK, wk)
    stop = schedule.time(schedule.edge(pattern.last_edge()))
    time = np.arange(0.0, stop, 0.025)
    edges = [k * TCLK for k in range(1, int(stop / TCLK) + 1)]
    clock = step(time, [(e, VDD) for e in edges] + [(e + TCLK / 2, 0.0) for e in edges], 0.0)

    long_release = schedule.time(pattern.power_down_cycles(TCLK)) + 0.5
    pd_changes = [(long_release, 0.0)]
    for rise, fall in pattern.power_down_windows():
        pd_changes += [(schedule.time(schedule.edge(rise)) + 0.5, VDD),
                       (schedule.time(schedule.edge(fall)) + 0.5, 0.0)]
    power_down = step(time, pd_changes, VDD)

    ready_changes = []
    for index, e in enumerate(edges, start=1):
        ready_changes.append((e + 0.2, VDD * wake.expected_ready(schedule, index + 1)))
    ready = step(time, ready_changes, 0.0)
    clamp = step(time, [(long_release + 3.0, 0.0)], VDD)
    supply = step(time, [(long_release + 1.0, VDD)], 0.0)

    outputs = []
    old = pattern.old_output()
    for bit in range(BITS):
        changes = []
        for index, access in enumerate(a for a in pattern.accesses() if not a.write):
            value = pattern.expected_word(access)[bit]
            if wrong_read == (index, bit):
                value = 1 - value
            when = schedule.time(schedule.edge(access.edge)) + valid_ns - RAMP_NS / 2
            changes.append((when, VDD * value))
        if glitch_at is not None and bit == 0:
            changes += [(glitch_at, VDD * (1 - old[0])), (glitch_at + 0.5, VDD * old[0])]
        outputs.append(step(time, changes, VDD * old[bit]))

    contents = pattern.final_contents()
    cells = {key: np.full_like(time, VDD * contents[key]) for key in contents}
    return wake.Waveforms(time, clock, power_down, ready, clamp, supply, outputs, cells)


def test_known_wake_time():
    figures = wake.measure(synthetic(), TCLK, 0, VDD)
    # first read two edges after the release edge, Q valid ACCESS_NS after it
    assert figures["t_wake_ns"] == pytest.approx(2 * TCLK - 0.5 - 0.05 + ACCESS_NS - 0.05 + 0.05, abs=0.03)
    assert figures["errors"] == 0
    assert figures["clamp_release_ns"] == pytest.approx(3.0, abs=0.03)


def test_wake_time_follows_wk():
    figures = wake.measure(synthetic(wk=1), TCLK, 1, VDD)
    assert figures["t_wake_ns"] == pytest.approx(3 * TCLK - 0.5 + ACCESS_NS - 0.05, abs=0.03)
    assert figures["errors"] == 0


def test_a_wrong_bit_counts_once():
    figures = wake.measure(synthetic(wrong_read=(3, 2)), TCLK, 0, VDD)
    assert figures["read_errors"] == 1
    assert figures["errors"] == 1


def test_first_correct_read_sets_the_wake_time():
    late = wake.measure(synthetic(wrong_read=(0, 1)), TCLK, 0, VDD)
    early = wake.measure(synthetic(), TCLK, 0, VDD)
    assert late["t_wake_ns"] == pytest.approx(early["t_wake_ns"] + TCLK, abs=0.03)


def test_q_must_hold_through_power_down():
    figures = wake.measure(synthetic(glitch_at=500.0), TCLK, 0, VDD)
    assert figures["hold_errors"] == 1
    assert figures["errors"] >= 1


def test_late_ready_counts():
    wave = synthetic()
    late = (wave.time > 1005.0) & (wave.time < 1010.5)
    wave.ready[late] = 0.0
    assert wake.measure(wave, TCLK, 0, VDD)["ready_errors"] == 1


def test_lost_cell_counts():
    wave = synthetic()
    key = (2, 7, 3)
    wave.cells[key] = VDD - wave.cells[key]
    assert wake.measure(wave, TCLK, 0, VDD)["cell_errors"] == 1


def test_garbled_waveform_fails():
    wave = synthetic()
    wave.outputs[1][100] = math.nan
    with pytest.raises(MeasurementError):
        wake.measure(wave, TCLK, 0, VDD)


def test_no_release_fails():
    wave = synthetic()
    wave.power_down[:] = VDD
    with pytest.raises(MeasurementError):
        wake.measure(wave, TCLK, 0, VDD)


def test_missing_vector_fails():
    class Plot:
        def has(self, name):
            return name != "ready"

        def vector(self, name):
            return np.zeros(3)

    with pytest.raises(MeasurementError):
        wake.load_waveforms(Plot())


def test_pattern_covers_every_column_and_both_values():
    seen = {(bit, column, value) for row, column in pattern.WAKE_READS
            for bit, value in enumerate(pattern.stored_word(row, column))}
    assert len(seen) == BITS * COLUMNS * 2
    assert pattern.old_output() != pattern.stored_word(*pattern.WAKE_READS[0])


def test_committed_includes_are_current():
    assert pattern.STATE_INCLUDE.read_text() == pattern.render_state()
    assert pattern.STIMULUS_INCLUDE.read_text() == pattern.render_stimulus()
