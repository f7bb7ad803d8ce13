"""Tests of the read-bench figures on synthetic waveforms with known answers."""

import math

import numpy as np
import pytest

from meas import read
from meas.rw import MeasurementError
from meas.tests.test_spice_raw import write_raw

TCLK = 5.0
VDD = 1.8
RAMP_NS = 0.1
SAE_NS = 1.0
ACCESS_NS = 1.3
IDLE_LEVEL = 1.5

# 50 % crossings after the read's CLK edge
WORDLINE_NS = 0.45
PRECHARGE_NS = 0.35
SELECT_NS = 0.5
SENSE_NS = SAE_NS + RAMP_NS / 2
ISOLATION_DELAY_NS = 0.08

# 50 % crossings of the read's end, as synthetic() draws them
WORDLINE_LOW_NS = 2.5 + RAMP_NS / 2
SELECT_OFF_NS = 2.6 + RAMP_NS / 2
PRECHARGE_BACK_NS = 3.0 + RAMP_NS / 2
ISOLATION_NS = SENSE_NS + ISOLATION_DELAY_NS


def step(time, changes, initial):
    """Piecewise-linear signal with RAMP_NS ramps at the given (time, level) changes."""
    values = np.full_like(time, initial, dtype=float)
    level = initial
    for when, new in sorted(changes):
        ramp = np.clip((time - when) / RAMP_NS, 0.0, 1.0)
        values = np.where(time >= when, level + (new - level) * ramp, values)
        level = new
    return values


def synthetic(margins_mv=(300, 200, 150, 250), sags=(1.8, 1.8, 1.8, 1.8), shown=None,
              no_sae=None, vdd=VDD, period=TCLK, start_q=0, wordline=(WORDLINE_NS,) * 4,
              precharge=(PRECHARGE_NS,) * 4, select=(SELECT_NS,) * 4, sense=(SENSE_NS,) * 4,
              stuck=None, bitline_lows=(1.2, 1.1, 1.3, 1.25)):
    """Waveforms of a bench that reads READS with the given margins, high-node sags and Q values.

    wordline, precharge, select and sense give each read's 50 % crossings after its edge; stuck
    names one of wordline, precharge or select and the read in which that line stays put.
    """
    stop = (read.LAST_EDGE + 1) * period + 0.2
    time = np.arange(0.0, stop, 0.01)
    edges = [k * period for k in range(1, read.LAST_EDGE + 2)]
    clock = step(time, [(e - RAMP_NS / 2, vdd) for e in edges] +
                 [(e + 0.3 * period, 0.0) for e in edges], 0.0)
    shown = [value for _, value in read.READS] if shown is None else shown

    sae_changes, rdl_changes, rdlb_changes, q_changes = [], [], [], []
    iso_changes, bl_changes, blb_changes = [], [], []
    path = {"wordline": [], "precharge": [], "select": []}
    q_level, qb_level = 0.0, vdd
    q_cell_changes, qb_cell_changes = [], []
    output = start_q
    for number, ((edge, value), margin, sag) in enumerate(zip(read.READS, margins_mv, sags)):
        start = edges[edge - 1]
        strobe = start + SAE_NS + RAMP_NS / 2
        if number != no_sae:
            fire = start + sense[number] - RAMP_NS / 2
            sae_changes += [(fire, vdd), (fire + 0.6, 0.0)]
            iso_changes += [(fire + ISOLATION_DELAY_NS, vdd), (fire + 0.7, 0.0)]

        # the cell pulls one bitline of the selected pair down, precharge restores it
        pulled = bl_changes if value == 0 else blb_changes
        pulled += [(start + 0.5, bitline_lows[number]), (start + 3.0, vdd)]

        # wordline up, precharge off and read select on, each back before the next edge
        for name, times, active, idle, back in (("wordline", wordline, vdd, 0.0, 2.5),
                                                ("precharge", precharge, vdd, 0.0, 3.0),
                                                ("select", select, 0.0, vdd, 2.6)):
            if stuck != (name, number):
                path[name] += [(start + times[number] - RAMP_NS / 2, active), (start + back, idle)]

        # the low side falls so that the difference toward the stored value is margin at SAE 50 %
        low = IDLE_LEVEL - abs(margin) / 1000.0
        falls_rdl = (value == 0) == (margin >= 0)
        fall = (start + 0.5, low)
        rdl_changes += [fall if falls_rdl else (start + 0.5, IDLE_LEVEL)]
        rdlb_changes += [(start + 0.5, IDLE_LEVEL) if falls_rdl else fall]
        rdl_changes += [(strobe + 1.0, IDLE_LEVEL)]
        rdlb_changes += [(strobe + 1.0, IDLE_LEVEL)]

        # stored value and the sag of its high node during the read
        q_level, qb_level = (vdd, 0.0) if value else (0.0, vdd)
        high_changes = q_cell_changes if value else qb_cell_changes
        q_cell_changes.append((start - 2.0, q_level))
        qb_cell_changes.append((start - 2.0, qb_level))
        high_changes += [(start + 0.6, sag * vdd / VDD), (start + 1.5, vdd)]

        if shown[number] != output:
            q_changes.append((start + ACCESS_NS - RAMP_NS / 2, vdd if shown[number] else 0.0))
            output = shown[number]

    return read.Waveforms(
        time=time,
        clock=clock,
        supply=np.full_like(time, vdd),
        output=step(time, q_changes, vdd if start_q else 0.0),
        sense_enable=step(time, sae_changes, 0.0),
        wordline=step(time, path["wordline"], 0.0),
        precharge_n=step(time, path["precharge"], 0.0),
        read_select_n=step(time, path["select"], vdd),
        data_line=step(time, rdl_changes, IDLE_LEVEL),
        data_line_bar=step(time, rdlb_changes, IDLE_LEVEL),
        cell_q=step(time, q_cell_changes, vdd),
        cell_qb=step(time, qb_cell_changes, 0.0),
        bitline=step(time, bl_changes, vdd),
        bitline_bar=step(time, blb_changes, vdd),
        isolation=step(time, iso_changes, 0.0),
    )


def test_known_figures():
    figures = read.measure(synthetic(sags=(1.8, 1.8, 1.44, 1.8)), TCLK, VDD)
    assert figures["margin_mv"] == pytest.approx(150, abs=0.5)
    assert figures["disturb_min_pct"] == pytest.approx(80.0, abs=0.1)
    assert figures["errors"] == 0
    assert figures["t_access_ns"] == pytest.approx(ACCESS_NS, abs=0.02)
    assert figures["t_wl_ns"] == pytest.approx(WORDLINE_NS, abs=1e-3)
    assert figures["t_pre_ns"] == pytest.approx(PRECHARGE_NS, abs=1e-3)
    assert figures["t_rsel_ns"] == pytest.approx(SELECT_NS, abs=1e-3)
    assert figures["t_window_ns"] == pytest.approx(SENSE_NS - SELECT_NS, abs=1e-3)
    assert figures["t_sae_ns"] == pytest.approx(SENSE_NS, abs=1e-3)
    assert figures["t_sae_q_ns"] == pytest.approx(ACCESS_NS - SENSE_NS, abs=0.02)
    assert figures["t_sae_wl_ns"] == pytest.approx(WORDLINE_LOW_NS - SENSE_NS, abs=1e-3)
    assert figures["t_rsel_iso_ns"] == pytest.approx(SELECT_OFF_NS - ISOLATION_NS, abs=1e-3)
    assert figures["t_pre_back_ns"] == pytest.approx(PRECHARGE_BACK_NS, abs=1e-3)
    assert figures["bl_min_v"] == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_read_path_edges_keep_the_latest(order):
    wordline = (0.4, 0.4, 0.8, 0.4)[order]
    precharge = (0.3, 0.7, 0.3, 0.3)[order]
    select = (0.5, 0.5, 0.5, 0.6)[order]
    sense = (1.05, 0.9, 1.05, 1.1)[order]
    figures = read.measure(synthetic(wordline=wordline, precharge=precharge, select=select, sense=sense),
                           TCLK, VDD)
    assert figures["t_wl_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["t_pre_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["t_rsel_ns"] == pytest.approx(0.6, abs=1e-3)
    assert figures["t_sae_ns"] == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_window_is_the_least_within_each_read(order):
    # The latest edge before SAE differs from read to read; the least window (0.2 ns) is in
    # a read whose edges are none of the overall latest.
    wordline = (0.4, 0.4, 0.8, 0.4)[order]
    precharge = (0.3, 0.7, 0.3, 0.3)[order]
    sense = (1.05, 0.9, 1.05, 1.05)[order]
    figures = read.measure(synthetic(wordline=wordline, precharge=precharge, sense=sense), TCLK, VDD)
    assert figures["t_window_ns"] == pytest.approx(0.2, abs=1e-3)


def test_sense_enable_ahead_of_read_select_gives_a_negative_window():
    figures = read.measure(synthetic(sense=(SENSE_NS, SENSE_NS, 0.4, SENSE_NS)), TCLK, VDD)
    assert figures["t_window_ns"] == pytest.approx(0.4 - SELECT_NS, abs=1e-3)


@pytest.mark.parametrize("sense", [(0.7, 0.9, 0.7, 1.0), (0.7, 1.0, 0.7, 0.9)])
def test_sense_to_q_over_the_reads_that_change_q(sense):
    # Q changes in the second and last reads only, so the early SAE of the others does not count.
    figures = read.measure(synthetic(sense=sense), TCLK, VDD)
    assert figures["t_sae_q_ns"] == pytest.approx(ACCESS_NS - 0.9, abs=0.02)


@pytest.mark.parametrize("line, match", [("wordline", "wl0 does not rise"),
                                         ("precharge", "pre_n does not rise"),
                                         ("select", "rsel_n1 does not fall")])
@pytest.mark.parametrize("number", [0, 3])
def test_missing_read_path_edge_fails(line, match, number):
    with pytest.raises(MeasurementError, match=match):
        read.measure(synthetic(stuck=(line, number)), TCLK, VDD)


def test_margin_is_signed_toward_the_stored_value():
    figures = read.measure(synthetic(margins_mv=(300, -120, 150, 250)), TCLK, VDD)
    assert figures["margin_mv"] == pytest.approx(-120, abs=0.5)


@pytest.mark.parametrize("margins", [(90, 400, 400, 400), (400, 400, 400, 90)])
def test_least_margin_in_either_order(margins):
    assert read.measure(synthetic(margins_mv=margins), TCLK, VDD)["margin_mv"] == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("sags", [(1.2, 1.6, 1.8, 1.8), (1.8, 1.8, 1.6, 1.2)])
def test_lowest_high_node_in_either_order(sags):
    figures = read.measure(synthetic(sags=sags), TCLK, VDD)
    assert figures["disturb_min_pct"] == pytest.approx(100 * 1.2 / 1.8, abs=0.1)


def test_disturb_is_a_share_of_the_supply():
    figures = read.measure(synthetic(sags=(1.8, 1.8, 1.44, 1.8), vdd=1.62), TCLK, 1.62)
    assert figures["disturb_min_pct"] == pytest.approx(80.0, abs=0.1)


def test_wrong_q_counts():
    figures = read.measure(synthetic(shown=[0, 1, 0, 0]), TCLK, VDD)
    assert figures["errors"] == 1


def test_q_that_never_moves_counts_every_read():
    figures = read.measure(synthetic(shown=[0, 0, 0, 0]), TCLK, VDD)
    assert figures["errors"] == 2
    assert math.isnan(figures["t_access_ns"])
    assert math.isnan(figures["t_sae_q_ns"])


def test_missing_sense_enable_fails():
    with pytest.raises(MeasurementError, match="SAE does not rise"):
        read.measure(synthetic(no_sae=2), TCLK, VDD)


def test_wrong_period_fails():
    with pytest.raises(MeasurementError, match="clock period"):
        read.measure(synthetic(period=4.0), TCLK, VDD)


def test_wrong_supply_fails():
    with pytest.raises(MeasurementError, match="peaks"):
        read.measure(synthetic(), TCLK, 1.62)


def test_short_run_fails():
    wave = synthetic()
    keep = wave.time < read.LAST_EDGE * TCLK
    cut = read.Waveforms(**{name: values[keep] for name, values in vars(wave).items()})
    with pytest.raises(MeasurementError, match="before the last read"):
        read.measure(cut, TCLK, VDD)


def _vectors(wave):
    return {
        "time": wave.time * 1e-9,
        "v(clk)": wave.clock,
        "v(vdd)": wave.supply,
        "v(q)": wave.output,
        "v(sae)": wave.sense_enable,
        "v(wl0)": wave.wordline,
        "v(pre_n)": wave.precharge_n,
        "v(rsel_n1)": wave.read_select_n,
        f"v({read.DATA_LINE})": wave.data_line,
        f"v({read.DATA_LINE_BAR})": wave.data_line_bar,
        f"v({read.CELL_Q})": wave.cell_q,
        f"v({read.CELL_QB})": wave.cell_qb,
        f"v({read.BITLINE})": wave.bitline,
        f"v({read.BITLINE_BAR})": wave.bitline_bar,
        f"v({read.ISOLATION})": wave.isolation,
    }


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TCLK_NS", "5.0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_raw(tmp_path / "read.raw", _vectors(synthetic()))
    assert read.main(["read.py", str(tmp_path / "read.raw")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["margin_mv", "disturb_min_pct", "errors", "t_access_ns",
                                                        "t_wl_ns", "t_pre_ns", "t_rsel_ns", "t_window_ns",
                                                        "t_sae_ns", "t_sae_q_ns", "t_sae_wl_ns",
                                                        "t_rsel_iso_ns", "t_pre_back_ns", "bl_min_v"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(150, abs=0.5)
    assert float(lines[6].split(" = ")[1]) == pytest.approx(SELECT_NS, abs=1e-3)


def test_main_leaves_out_the_q_figures_when_q_never_moves(tmp_path, capsys):
    write_raw(tmp_path / "read.raw", _vectors(synthetic(shown=[0, 0, 0, 0])))
    assert read.main(["read.py", str(tmp_path / "read.raw")]) == 0
    captured = capsys.readouterr()
    names = [line.split(" = ")[0] for line in captured.out.splitlines()]
    assert "t_access_ns" not in names and "t_sae_q_ns" not in names
    assert "t_sae_ns" in names
    assert "t_sae_q_ns is not printed" in captured.err


@pytest.mark.parametrize("name", ["v(wl0)", "v(pre_n)", "v(rsel_n1)"])
def test_main_fails_on_missing_read_path_vector(tmp_path, capsys, name):
    vectors = _vectors(synthetic())
    del vectors[name]
    write_raw(tmp_path / "read.raw", vectors)
    assert read.main(["read.py", str(tmp_path / "read.raw")]) == 1
    assert name[2:-1] in capsys.readouterr().err


def test_main_fails_on_missing_vector(tmp_path, capsys):
    vectors = _vectors(synthetic())
    del vectors["v(sae)"]
    write_raw(tmp_path / "read.raw", vectors)
    assert read.main(["read.py", str(tmp_path / "read.raw")]) == 1
    assert "sae" in capsys.readouterr().err


def test_main_fails_on_garbled_raw(tmp_path):
    (tmp_path / "read.raw").write_bytes(b"Title: x\nNo. Variables: two\n")
    assert read.main(["read.py", str(tmp_path / "read.raw")]) == 1


def test_main_fails_without_raw(tmp_path):
    assert read.main(["read.py", str(tmp_path / "none.raw")]) == 1


def test_end_of_read_is_the_latest_wordline_and_earliest_select_off():
    late = (SENSE_NS + 0.1, SENSE_NS + 0.3, SENSE_NS, SENSE_NS + 0.2)
    figures = read.measure(synthetic(sense=late), TCLK, VDD)
    assert figures["t_sae_wl_ns"] == pytest.approx(WORDLINE_LOW_NS - SENSE_NS, abs=1e-3)
    assert figures["t_rsel_iso_ns"] == pytest.approx(SELECT_OFF_NS - ISOLATION_NS - 0.3, abs=1e-3)


def test_missing_isolation_edge_fails():
    wave = synthetic()
    wave.isolation[:] = 0.0
    with pytest.raises(MeasurementError, match="xsa_iso"):
        read.measure(wave, TCLK, VDD)

