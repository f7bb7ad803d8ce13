"""Tests of the bitline pairs' capacitance report on small known netlists."""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("bitline_caps", Path(__file__).resolve().parents[2] / "layout" / "bitline_caps.py")
bitline_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bitline_caps)

NETLIST = """\
* flat extraction
X0 BL0 WL0 q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 BL0 VSS 2.5f
C1 BL0 BLB0 0.5f
C2 VSS BLB0 1.0e-15
C3 BLB0 VDD 0.002p
"""


def pairs_netlist(tmp_path, text):
    path = tmp_path / "caps.spice"
    lines = [text] + [f"Cpair{n} BL{n} VSS 1f\nCpair{n}b BLB{n} VSS 1f\n" for n in (1, 2, 3)]
    path.write_text("".join(lines))
    return path


def test_sums_ground_and_coupling(tmp_path):
    total = bitline_caps.net_capacitance(pairs_netlist(tmp_path, NETLIST))
    assert abs(total["BL0"] - 3.0e-15) < 1e-20
    assert abs(total["BLB0"] - 3.5e-15) < 1e-20


def test_prints_each_pair(tmp_path, capsys):
    assert bitline_caps.main(pairs_netlist(tmp_path, NETLIST)) == 0
    out = capsys.readouterr().out
    assert "BL0   BLB0" in out and "-0.50" in out and "BL3   BLB3" in out


def test_pair_over_its_aim_is_marked(tmp_path, capsys):
    bitline_caps.main(pairs_netlist(tmp_path, NETLIST.replace("C0 BL0 VSS 2.5f", "C0 BL0 VSS 5f")))
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("BL0")][0]
    assert line.endswith("over")


def test_missing_net_fails(tmp_path):
    path = tmp_path / "caps.spice"
    path.write_text(NETLIST)
    assert bitline_caps.main(path) == 1


def test_garbled_value_fails(tmp_path):
    path = pairs_netlist(tmp_path, NETLIST.replace("2.5f", "two"))
    try:
        bitline_caps.main(path)
    except ValueError:
        return
    raise AssertionError("a garbled value was read")
