#!/usr/bin/env python3
"""How the operating point of an ngspice run converged, read from the run's log."""

from __future__ import annotations

from pathlib import Path

LOG_NAME = "run.log"

# ngspice's notes, in the order in which it tries each way
FALLBACK = "Transient op started"
STEPPING = {
    "gmin": ("Dynamic gmin stepping completed", "True gmin stepping completed",
             "spice3 gmin stepping completed"),
    "source": ("Source stepping completed",),
}
STARTED = ("Starting dynamic gmin stepping", "Starting true gmin stepping",
           "Starting spice3 gmin stepping", "Starting source stepping", "Go directly to gmin stepping")
ANALYSIS = "Doing analysis at TEMP"


class LogError(Exception):
    pass


def operating_point(text: str) -> str:
    """'direct' when Newton converged from the start values, else 'gmin' or 'source'.

    A fallback to a transient operating point leaves latches wherever the ramp put them, so it
    is an error, as is a log that shows no analysis or a stepping that never completed."""
    if ANALYSIS not in text:
        raise LogError("the log shows no analysis")
    if FALLBACK in text:
        raise LogError("the operating point fell back to a transient one")
    for way in ("source", "gmin"):
        if any(note in text for note in STEPPING[way]):
            return way
    if any(note in text for note in STARTED):
        raise LogError("a stepping of the operating point started and never completed")
    return "direct"


def read_operating_point(folder: Path) -> str:
    path = Path(folder) / LOG_NAME
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LogError(f"no log of the run: {error}") from None
    return operating_point(text)
