import pytest

from meas import ngspice_log

HEADER = "Circuit: * run\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"


def test_direct():
    assert ngspice_log.operating_point(HEADER + "Initial Transient Solution\n") == "direct"


@pytest.mark.parametrize("notes, way", [
    (["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"], "gmin"),
    (["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
      "Note: Starting source stepping", "Note: Source stepping completed"], "source"),
])
def test_stepping(notes, way):
    # ngspice writes its notes on stderr, which can land ahead of the header
    assert ngspice_log.operating_point("\n".join(notes) + "\n" + HEADER) == way


def test_transient_fallback_fails():
    text = HEADER + "Warning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(ngspice_log.LogError, match="transient"):
        ngspice_log.operating_point(text)


def test_unfinished_stepping_fails():
    with pytest.raises(ngspice_log.LogError, match="never completed"):
        ngspice_log.operating_point(HEADER + "Note: Starting dynamic gmin stepping\n")


def test_empty_or_missing_log_fails(tmp_path):
    with pytest.raises(ngspice_log.LogError, match="no analysis"):
        ngspice_log.operating_point("")
    with pytest.raises(ngspice_log.LogError, match="no log"):
        ngspice_log.read_operating_point(tmp_path)
    (tmp_path / "run.log").write_text(HEADER)
    assert ngspice_log.read_operating_point(tmp_path) == "direct"
