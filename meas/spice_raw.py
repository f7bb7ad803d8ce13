"""Reader for ngspice raw files, binary and ASCII."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFormatError(ValueError):
    pass


class MissingVectorError(KeyError):
    def __str__(self) -> str:
        return str(self.args[0])


_WRAPPED = re.compile(r"^([vi])\((.*)\)$")


def _canonical(name: str, kind: str | None = None) -> tuple[str, str]:
    """Map v(x), x, i(v1) and v1#branch onto one key."""
    name = name.strip().lower()
    if name == "time":
        return ("t", "time")
    match = _WRAPPED.match(name)
    if match:
        letter, inner = match.groups()
        if letter == "i" and inner.endswith("#branch"):
            inner = inner[: -len("#branch")]
        return (letter, inner)
    if name.endswith("#branch"):
        return ("i", name[: -len("#branch")])
    if kind == "current":
        return ("i", name)
    return ("v", name)


@dataclass
class RawPlot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    kinds: list[str]
    data: np.ndarray
    _index: dict = field(default_factory=dict, repr=False)

    def __post_init__(self) -> None:
        for column, (name, kind) in enumerate(zip(self.names, self.kinds)):
            self._index.setdefault(_canonical(name, kind), column)

    @property
    def points(self) -> int:
        return self.data.shape[0]

    def has(self, name: str) -> bool:
        return _canonical(name) in self._index

    def vector(self, name: str) -> np.ndarray:
        key = _canonical(name)
        if key not in self._index:
            raise MissingVectorError(f"vector {name} is not in plot '{self.plotname}'")
        return self.data[:, self._index[key]]

    @property
    def time(self) -> np.ndarray:
        return self.vector("time")


def _read_line(blob: bytes, position: int) -> tuple[str, int]:
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFormatError("raw file ends inside its header")
    try:
        line = blob[position:end].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFormatError(f"header line is not text at byte {position}") from error
    return line.rstrip("\r"), end + 1


def _parse_plot(blob: bytes, position: int) -> tuple[RawPlot, int]:
    header: dict[str, str] = {}

    # header lines up to the variable list
    while True:
        line, position = _read_line(blob, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFormatError(f"header line without a key: {line!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawFormatError("raw file has data before its variable list")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFormatError(f"raw header has no '{key}' line")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError as error:
        raise RawFormatError("raw header has a non-integer count") from error
    if variable_count < 1:
        raise RawFormatError("raw file has no variables")
    if point_count < 1:
        raise RawFormatError("raw file has no points")
    flags = header["flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawFormatError(f"plot '{header['plotname']}' is not real (flags: {header['flags']})")

    # variable list
    names, kinds = [], []
    for number in range(variable_count):
        line, position = _read_line(blob, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise RawFormatError(f"variable line {number} is garbled: {line!r}")
        names.append(fields[1])
        kinds.append(fields[2].lower())
    if _canonical(names[0], kinds[0]) != ("t", "time"):
        raise RawFormatError(f"first variable is {names[0]}, not time")

    line, position = _read_line(blob, position)
    marker = line.strip().lower()

    # point-major data
    if marker == "binary:":
        size = 8 * variable_count * point_count
        if len(blob) - position < size:
            raise RawFormatError(
                f"raw file is truncated: {point_count} points of {variable_count} variables need "
                f"{size} bytes, {len(blob) - position} are left"
            )
        values = np.frombuffer(blob, dtype="<f8", count=variable_count * point_count, offset=position)
        position += size
    elif marker == "values:":
        values, position = _parse_ascii(blob, position, variable_count, point_count)
    else:
        raise RawFormatError(f"expected 'Binary:' or 'Values:', found {line!r}")

    data = np.array(values, dtype=float).reshape(point_count, variable_count)
    plot = RawPlot(header.get("title", ""), header["plotname"], header["flags"], names, kinds, data)
    return plot, position


def _parse_ascii(blob: bytes, position: int, variable_count: int, point_count: int):
    # The next plot, if any, starts with its Title line.
    following = re.compile(rb"^Title:", re.MULTILINE).search(blob, position)
    end = following.start() if following else len(blob)
    tokens = blob[position:end].split()
    expected = point_count * (variable_count + 1)
    if len(tokens) < expected:
        raise RawFormatError(
            f"raw file is truncated: {point_count} points need {expected} fields, found {len(tokens)}"
        )
    if len(tokens) > expected:
        raise RawFormatError(f"raw file holds {len(tokens) - expected} fields more than its point count")
    table = np.array(tokens, dtype=object).reshape(point_count, variable_count + 1)
    for number, index in enumerate(table[:, 0]):
        if index != str(number).encode():
            raise RawFormatError(f"point {number} is numbered {index.decode(errors='replace')}")
    try:
        values = np.array([float(token) for token in table[:, 1:].ravel()])
    except ValueError as error:
        raise RawFormatError(f"non-numeric value in ASCII data: {error}") from error
    return values, end


def read_plots(path: str | Path) -> list[RawPlot]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file {path} does not exist")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawFormatError(f"raw file {path} is empty")
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _parse_plot(blob, position)
        plots.append(plot)
    return plots


def read_plot(path: str | Path, plotname: str = "Transient Analysis") -> RawPlot:
    plots = [plot for plot in read_plots(path) if plot.plotname.lower() == plotname.lower()]
    if len(plots) != 1:
        raise RawFormatError(f"{path} holds {len(plots)} plots named '{plotname}', expected one")
    return plots[0]


if __name__ == "__main__":
    for plot in read_plots(sys.argv[1]):
        print(f"{plot.plotname}: {plot.points} points")
        for name, kind in zip(plot.names, plot.kinds):
            print(f"  {name} ({kind})")
