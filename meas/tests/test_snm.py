import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import snm

ROOT = Path(__file__).resolve().parents[2]
SUPPLY = 1.62


def inverter(low, high, supply=SUPPLY):
    """Ideal inverter: output at the supply below low, at 0 V above high, linear between.

    With low + high equal to the supply the curve is point-symmetric about mid-supply, and then
    the largest square in either lobe touches the corner where the curve leaves the supply rail,
    so its side equals low (as long as the linear part is steeper than 1).
    """
    return lambda x: supply * np.clip((high - x) / (high - low), 0.0, 1.0)


def butterfly(first, second, supply=SUPPLY, points=1001):
    """Curves as the bench traces them: qb = first(q) with q forced, q = second(qb) with qb forced."""
    forced = np.linspace(0.0, supply, points)
    return forced, first(forced), forced, second(forced)


def write_butterfly_file(path, case, first, second, supply=SUPPLY):
    q_forced, qb_of_q, qb_forced, q_of_qb = butterfly(first, second, supply)
    names = ["v-sweep", "v(vdd)", f"v(x{case}_q.q)", f"v(x{case}_q.qb)", f"v(x{case}_qb.qb)", f"v(x{case}_qb.q)"]
    rows = np.column_stack(
        [q_forced / supply, np.full_like(q_forced, supply), q_forced, qb_of_q, qb_forced, q_of_qb]
    )
    write_table(path, names, rows)


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# transient with the phase plan of the bench
TRIP_VOLTS = 0.55
HOLD_AMPS, POWER_DOWN_AMPS, READ_AMPS = 2e-9, 5e-9, 80e-6


def transient_rows(trip=TRIP_VOLTS, supply=SUPPLY, cell_sign=-1.0):
    time = np.arange(0.0, 650.0, 0.5) * 1e-9
    ns = time * 1e9
    wl = supply * np.interp(ns, [0, 140, 141, 200, 201, 220, 221, 650], [0, 0, 1, 1, 0, 0, 1, 1])
    bl = supply * np.interp(ns, [0, 60, 61, 120, 121, 230, 630, 650], [1, 1, 0, 0, 1, 1, 0, 0])
    blb = supply * np.interp(ns, [0, 60, 61, 120, 121, 650], [1, 1, 0, 0, 1, 1])

    flip = 230.0 + 400.0 * (1.0 - trip / supply)
    q = supply * np.interp(ns, [0, flip - 2, flip + 2, 650], [1, 1, 0, 0])
    qb = supply - q

    cell = np.where(bl < 0.05 * supply, POWER_DOWN_AMPS, HOLD_AMPS)
    bitline = np.where(wl > 0.95 * supply, READ_AMPS, 1e-12)
    names = ["time", "v(cell_vdd)", "v(wl)", "v(bl)", "v(blb)", "v(xdut.q)", "v(xdut.qb)", "i(vcell)", "i(vblb)"]
    rows = np.column_stack(
        [time, np.full_like(time, supply), wl, bl, blb, q, qb, cell_sign * cell, -bitline]
    )
    return names, rows


def as_table(names, rows):
    return {name: rows[:, i] for i, name in enumerate(names)}


def bench_folder(folder):
    normal = inverter(0.7, 0.92)
    write_butterfly_file(folder / "read_butterfly.txt", "read", inverter(0.5, 1.12), inverter(0.5, 1.12))
    write_butterfly_file(folder / "hold_butterfly.txt", "hold", normal, normal)
    write_butterfly_file(folder / "write_butterfly.txt", "write", normal, lambda qb: 0.05 * (SUPPLY - qb))
    write_table(folder / "cell_transient.txt", *transient_rows())
    return folder


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "meas/snm.py"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def printed(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


# known butterflies

def test_symmetric_ideal_inverters_give_the_low_threshold():
    lobes = snm.butterfly_lobes(*butterfly(inverter(0.6, 1.02), inverter(0.6, 1.02)), SUPPLY)
    assert lobes == pytest.approx((0.6, 0.6), abs=2e-3)


def test_sharper_inverter_gives_wider_margin():
    lobes = snm.butterfly_lobes(*butterfly(inverter(0.75, 0.87), inverter(0.75, 0.87)), SUPPLY)
    assert lobes == pytest.approx((0.75, 0.75), abs=2e-3)


def test_hold_curve_flat_at_rails_gives_half_supply():
    step = inverter(0.809, 0.811)
    lobes = snm.butterfly_lobes(*butterfly(step, step), SUPPLY)
    assert lobes == pytest.approx((0.81, 0.81), abs=3e-3)


# unequal lobes: step inverters at q = a and qb = b leave rectangles of a by (supply - b) and
# (supply - a) by b

def step_at(threshold):
    return inverter(threshold - 1e-3, threshold + 1e-3)


def test_unequal_lobes_q_low_smaller():
    lobes = snm.butterfly_lobes(*butterfly(step_at(0.5), step_at(0.9)), SUPPLY)
    assert lobes[0] == pytest.approx(0.5, abs=3e-3)
    assert lobes[1] == pytest.approx(0.9, abs=3e-3)


def test_unequal_lobes_q_high_smaller():
    lobes = snm.butterfly_lobes(*butterfly(step_at(1.12), step_at(0.9)), SUPPLY)
    assert lobes[0] == pytest.approx(0.72, abs=3e-3)
    assert lobes[1] == pytest.approx(0.5, abs=3e-3)


@pytest.mark.parametrize("order", [(0.5, 0.9), (1.12, 0.9)])
def test_smaller_lobe_is_the_margin(tmp_path, order):
    folder = bench_folder(tmp_path)
    write_butterfly_file(folder / "read_butterfly.txt", "read", step_at(order[0]), step_at(order[1]))
    figures = snm.measure(folder)
    assert figures["read_snm_mv"] == pytest.approx(500.0, abs=3.0)


def test_monostable_cell_has_no_margin():
    lobes = snm.butterfly_lobes(*butterfly(inverter(0.7, 0.92), lambda qb: 0.05 * (SUPPLY - qb)), SUPPLY)
    assert lobes[1] == 0.0
    assert lobes[0] > 0.5


# transient figures

def test_transient_currents_and_write_trip():
    figures = snm.transient_figures(as_table(*transient_rows()))
    assert figures["i_hold_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["i_pd_na"] == pytest.approx(5.0, rel=1e-3)
    assert figures["i_read_ua"] == pytest.approx(80.0, rel=1e-3)
    assert figures["write_margin_mv"] == pytest.approx(550.0, abs=1.0)


def test_late_trip_reads_low():
    figures = snm.transient_figures(as_table(*transient_rows(trip=0.2)))
    assert figures["write_margin_mv"] == pytest.approx(200.0, abs=1.0)


def test_supply_current_of_wrong_sign_fails():
    with pytest.raises(snm.BenchDataError, match="wrong way"):
        snm.transient_figures(as_table(*transient_rows(cell_sign=1.0)))


def test_cell_that_never_writes_fails():
    names, rows = transient_rows(trip=-1.0)
    with pytest.raises(snm.BenchDataError, match="does not write"):
        snm.transient_figures(as_table(names, rows))


def test_cell_that_starts_low_fails():
    names, rows = transient_rows()
    q, qb = names.index("v(xdut.q)"), names.index("v(xdut.qb)")
    rows[:, [q, qb]] = rows[:, [qb, q]]
    with pytest.raises(snm.BenchDataError, match="lost its state"):
        snm.transient_figures(as_table(names, rows))


def test_truncated_transient_fails():
    names, rows = transient_rows()
    with pytest.raises(snm.BenchDataError):
        snm.transient_figures(as_table(names, rows[: len(rows) // 2]))


# the whole script

def test_script_prints_every_figure(tmp_path):
    result = run_script(bench_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["read_snm_mv"] == pytest.approx(1e3 * 0.5, abs=3.0)
    assert figures["hold_snm_mv"] == pytest.approx(1e3 * 0.7, abs=3.0)
    assert figures["write_margin_mv"] == pytest.approx(550.0, abs=1.0)
    assert figures["i_read_ua"] == pytest.approx(80.0, rel=1e-3)


@pytest.mark.parametrize(
    "name", ["read_butterfly.txt", "hold_butterfly.txt", "write_butterfly.txt", "cell_transient.txt"]
)
def test_missing_file_fails(tmp_path, name):
    folder = bench_folder(tmp_path)
    (folder / name).unlink()
    result = run_script(folder)
    assert result.returncode != 0
    assert "_mv" not in result.stdout


def garble_number(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def cut_last_line(path):
    text = path.read_text()
    path.write_text(text[: text.rstrip().rfind(" ")] + "\n")


def drop_column(path):
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:-1]) for fields in lines) + "\n")


def keep_header(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


def put_nan(path):
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[-1] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", [garble_number, cut_last_line, drop_column, keep_header, put_nan])
@pytest.mark.parametrize("name", ["read_butterfly.txt", "cell_transient.txt"])
def test_garbled_file_fails(tmp_path, damage, name):
    folder = bench_folder(tmp_path)
    damage(folder / name)
    result = run_script(folder)
    assert result.returncode != 0
    assert "_mv" not in result.stdout


def test_sweep_that_stops_early_fails(tmp_path):
    folder = bench_folder(tmp_path)
    path = folder / "hold_butterfly.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(snm.BenchDataError, match="does not run"):
        snm.measure(folder)


def test_rising_curve_fails():
    q_forced, qb_of_q, qb_forced, q_of_qb = butterfly(inverter(0.7, 0.92), inverter(0.7, 0.92))
    with pytest.raises(snm.BenchDataError, match="falling"):
        snm.butterfly_lobes(q_forced, SUPPLY - 2 * qb_of_q, qb_forced, q_of_qb, SUPPLY)


def test_write_that_leaves_a_lobe_fails(tmp_path):
    folder = bench_folder(tmp_path)
    write_butterfly_file(folder / "write_butterfly.txt", "write", inverter(0.7, 0.92), inverter(0.7, 0.92))
    with pytest.raises(snm.BenchDataError, match="stays high"):
        snm.measure(folder)


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "meas/snm.py"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert result.stdout == ""
