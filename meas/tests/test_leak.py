"""Tests of the power-down current script on small known inputs."""

import pytest

from meas import leak

LIBERTY = '''library (demo) {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__one") {
        cell_leakage_power : 10.0;
        leakage_power () {
            value : 12.0;
            when : "A";
        }
        leakage_power () {
            value : 30.0;
            when : "!A";
        }
    }
    cell ("sky130_fd_sc_hd__two") {
        leakage_power () {
            value : 50.0;
            when : "!A";
        }
        leakage_power () {
            value : 20.0;
            when : "A";
        }
    }
}
'''


def test_macro_current_is_read():
    assert leak.macro_current_ua("x\ni_macro_ua = 2.5\ny\n") == pytest.approx(2.5)


@pytest.mark.parametrize("text", ["", "i_macro_ua = abc\n", "i_macro_ua = 1\ni_macro_ua = 2\n",
                                  "i_macro_ua = nan\n"])
def test_missing_or_garbled_macro_current_fails(text):
    with pytest.raises(leak.LeakError):
        leak.macro_current_ua(text)


def test_worst_state_is_taken_in_either_order():
    assert leak.worst_leakage_nw(LIBERTY, "sky130_fd_sc_hd__one") == pytest.approx(30.0)
    assert leak.worst_leakage_nw(LIBERTY, "sky130_fd_sc_hd__two") == pytest.approx(50.0)


def test_sequencer_current_known_answer():
    # 2 x 30 nW + 1 x 50 nW = 110 nW at 2.0 V is 0.055 uA
    counts = {"sky130_fd_sc_hd__one": 2, "sky130_fd_sc_hd__two": 1}
    assert leak.sequencer_current_ua(counts, LIBERTY, 2.0) == pytest.approx(0.055)


def test_unknown_cell_fails():
    with pytest.raises(leak.LeakError):
        leak.sequencer_current_ua({"sky130_fd_sc_hd__three": 1}, LIBERTY, 1.8)


def test_other_unit_fails():
    with pytest.raises(leak.LeakError):
        leak.sequencer_current_ua({"sky130_fd_sc_hd__one": 1}, LIBERTY.replace("1nW", "1uW"), 1.8)


def test_yosys_report_is_read():
    stat = {"modules": {"\\hs_wake_seq": {"num_cells_by_type": {"sky130_fd_sc_hd__one": 3}}}}
    assert leak.sequencer_cells(stat) == {"sky130_fd_sc_hd__one": 3}
    with pytest.raises(leak.LeakError):
        leak.sequencer_cells({"modules": {}})
    with pytest.raises(leak.LeakError):
        leak.sequencer_cells({"modules": {"\\hs_wake_seq": {"num_cells_by_type": {"$_DFF_P_": 3}}}})
