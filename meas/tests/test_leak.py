"""Tests of the power-down current script on small known inputs."""

import pytest

from meas import leak

CELLS = """\
.subckt hs_wake_seq SCLK PD RST_N WK1 WK0 READY VDD VSS
Xflop SCLK d clear_n VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1
.ends hs_wake_seq
"""

COSIM = """\
.subckt hs_wake_seq SCLK PD RST_N WK1 WK0 READY VDD VSS
Aseq [sclk_d pd_d rst_n_d wk1_d wk0_d] [ready_d] hs_wake_seq_rtl
.model hs_wake_seq_rtl d_cosim simulation="ivlng"
Xdrive ready_int VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
.ends hs_wake_seq
"""

LOG = "x\ni_macro_ua = 2.5\nsclk_min_v = 1.97\nready_max_v = 0.01\n"

SHARE_LOG = LOG + """\
i_header_ua = 0.02
i_pdctl_ua = 0.008
i_seq_ua = 0.009
i_out_ua = 1.49
i_array_ua = 0.007
i_other_ua = 0.966
copy_stray_v = 1.4e-06
"""


def test_macro_current_is_read():
    assert leak.printed_value(LOG, "i_macro_ua") == pytest.approx(2.5)


@pytest.mark.parametrize("text", ["", "i_macro_ua = abc\n", "i_macro_ua = 1\ni_macro_ua = 2\n",
                                  "i_macro_ua = nan\n"])
def test_missing_or_garbled_macro_current_fails(text):
    with pytest.raises(leak.LeakError):
        leak.printed_value(text, "i_macro_ua")


def test_kit_cell_sequencer_passes():
    leak.check_sequencer_cells("* deck\n" + CELLS + "xseq a b c d e f g h hs_wake_seq\n")


@pytest.mark.parametrize("deck", [COSIM, "* no sequencer\n",
                                  CELLS.replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_2")])
def test_model_or_missing_sequencer_fails(deck):
    with pytest.raises(leak.LeakError):
        leak.check_sequencer_cells(deck)


def test_power_down_state():
    leak.check_power_down(LOG, 1.98)
    with pytest.raises(leak.LeakError):
        leak.check_power_down(LOG.replace("sclk_min_v = 1.97", "sclk_min_v = 0.2"), 1.98)
    with pytest.raises(leak.LeakError):
        leak.check_power_down(LOG.replace("ready_max_v = 0.01", "ready_max_v = 1.9"), 1.98)


def test_shares_are_read_by_name():
    found = leak.shares(SHARE_LOG, 1.98)
    assert found["i_header_ua"] == pytest.approx(0.02)
    assert found["i_out_ua"] == pytest.approx(1.49)
    assert found["i_pdctl_ua"] == pytest.approx(0.008)
    assert found["i_seq_ua"] == pytest.approx(0.009)
    assert found["i_array_ua"] == pytest.approx(0.007)
    assert found["i_other_ua"] == pytest.approx(0.966)


def test_copy_out_of_state_fails():
    with pytest.raises(leak.LeakError):
        leak.shares(SHARE_LOG.replace("copy_stray_v = 1.4e-06", "copy_stray_v = 1.9"), 1.98)


@pytest.mark.parametrize("name", leak.SHARES + ("copy_stray_v",))
def test_missing_share_fails(name):
    text = "\n".join(line for line in SHARE_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(leak.LeakError):
        leak.shares(text, 1.98)
