import shutil
import subprocess

import numpy as np
import pytest

from meas import spice_raw


def _kind(name: str) -> str:
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") or name.endswith("#branch") else "voltage"


def write_raw(path, vectors: dict, binary=True, plotname="Transient Analysis", flags="real",
              points=None, append=False):
    """Write vectors (time first) as ngspice 45 writes a raw file."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    count = data.shape[0] if points is None else points
    header = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {count}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\t{_kind(name)}" for i, name in enumerate(names)]
    if binary:
        body = ("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    else:
        lines = ["Values:"]
        for i, row in enumerate(data):
            lines.append(f" {i}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
            lines.append("")
        body = ("\n".join(header + lines) + "\n").encode()
    with open(path, "ab" if append else "wb") as handle:
        handle.write(body)


def _vectors():
    time = np.array([0.0, 1e-9, 2e-9])
    return {"time": time, "v(a)": np.array([0.0, 0.9, 1.8]), "v(xdut.n1)": np.array([1.8, 1.7, 1.6]),
            "i(vdd)": np.array([-1e-3, -2e-3, -3e-3])}


# typed in from an ngspice 45 ASCII raw file of an RC deck, three points kept
NGSPICE_ASCII = """Title: rc check
Date: Fri Dec 25 04:42:17  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(v1)\tcurrent
\t3\tv(xsub.n1)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00

 1\t1.000000000000000e-13
\t0.000000000000000e+00
\t-1.800000000000000e-04
\t2.500000000000000e-01

 2\t2.000000000000000e-13
\t1.800000000000000e+00
\t-3.600000000000000e-04
\t5.000000000000000e-01

"""


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_and_forgiving_names(tmp_path, binary):
    path = tmp_path / "x.raw"
    write_raw(path, _vectors(), binary=binary)
    plot = spice_raw.read_plot(path)
    assert plot.points == 3
    assert plot.time[1] == 1e-9
    assert list(plot.vector("a")) == [0.0, 0.9, 1.8]
    assert list(plot.vector("V(A)")) == [0.0, 0.9, 1.8]
    assert plot.vector("xdut.n1")[2] == 1.6
    assert plot.vector("vdd#branch")[1] == -2e-3
    assert plot.vector("i(vdd)")[2] == -3e-3
    assert plot.has("i(vdd)") and not plot.has("v(vdd)")


def test_ngspice_ascii_text(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(NGSPICE_ASCII)
    plot = spice_raw.read_plot(path)
    assert plot.vector("i(v1)")[2] == -3.6e-4
    assert plot.vector("v1#branch")[1] == -1.8e-4
    assert plot.vector("xsub.n1")[1] == 0.25


def test_two_plots_are_told_apart(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, _vectors(), plotname="DC transfer characteristic")
    write_raw(path, _vectors(), append=True)
    assert [plot.plotname for plot in spice_raw.read_plots(path)] == [
        "DC transfer characteristic", "Transient Analysis"]
    assert spice_raw.read_plot(path).vector("a")[2] == 1.8


def test_missing_vector(tmp_path):
    path = tmp_path / "x.raw"
    write_raw(path, _vectors())
    with pytest.raises(spice_raw.MissingVectorError, match="v\\(b\\)"):
        spice_raw.read_plot(path).vector("v(b)")


def test_truncated_binary(tmp_path):
    path = tmp_path / "x.raw"
    write_raw(path, _vectors())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(spice_raw.RawFormatError, match="truncated"):
        spice_raw.read_plot(path)


@pytest.mark.parametrize("binary", [True, False])
def test_wrong_point_count(tmp_path, binary):
    path = tmp_path / "x.raw"
    write_raw(path, _vectors(), binary=binary, points=4)
    with pytest.raises(spice_raw.RawFormatError):
        spice_raw.read_plot(path)


def test_ascii_with_extra_point(tmp_path):
    path = tmp_path / "x.raw"
    write_raw(path, _vectors(), binary=False, points=2)
    with pytest.raises(spice_raw.RawFormatError):
        spice_raw.read_plot(path)


def test_complex_plot(tmp_path):
    path = tmp_path / "x.raw"
    write_raw(path, _vectors(), flags="complex")
    with pytest.raises(spice_raw.RawFormatError, match="not real"):
        spice_raw.read_plot(path)


@pytest.mark.parametrize("content", [b"", b"\n\n", b"\x00\x01garbage\xff\n", NGSPICE_ASCII[:300].encode(),
                                     NGSPICE_ASCII.replace("2.500000000000000e-01", "2.5000x0000000000e-01").encode()])
def test_garbled_or_empty(tmp_path, content):
    path = tmp_path / "x.raw"
    path.write_bytes(content)
    with pytest.raises(spice_raw.RawFormatError):
        spice_raw.read_plot(path)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice_raw.read_plot(tmp_path / "none.raw")


def test_ngspice_names_in_both_forms(tmp_path):
    # Runs the installed ngspice, so the reader is held to the simulator's own files.
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "rc.sp"
    deck.write_text("""rc deck
v1 a 0 pwl(0 0 1n 0 1.1n 1.8)
r1 a b 1k
c1 b 0 1p
xsub b sub
.subckt sub in
r2 in n1 1k
c2 n1 0 1p
.ends
.control
set num_threads=1
tran 10p 5n
write rc.raw v(a) v(b) i(v1) v(xsub.n1)
set filetype=ascii
write rc_ascii.raw v(a) v(b) i(v1) v(xsub.n1)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    binary = spice_raw.read_plot(tmp_path / "rc.raw")
    text = spice_raw.read_plot(tmp_path / "rc_ascii.raw")
    assert binary.names == ["time", "v(a)", "v(b)", "i(v1)", "v(xsub.n1)"]
    assert binary.points == text.points > 100
    assert np.allclose(binary.data, text.data, rtol=1e-12, atol=0)
    assert binary.vector("a")[-1] == pytest.approx(1.8)
    assert binary.vector("v1#branch")[-1] < 0
    assert 0 < binary.vector("xsub.n1")[-1] < binary.vector("b")[-1] < 1.8
