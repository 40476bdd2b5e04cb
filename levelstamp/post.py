"""Figures of the stop-sweep and carry benches, from the conversions that a run recorded."""

import math
from pathlib import Path

from . import measure


def read_lsb(folder):
    """The LSB in seconds that a run wrote as 'lsb SECONDS'."""
    path = Path(folder) / "lsb.txt"
    try:
        words = path.read_text().split()
    except OSError as error:
        raise measure.MeasurementError(f"no LSB record: {error}") from None
    if len(words) != 2 or words[0] != "lsb":
        raise measure.MeasurementError(f"{path}: expected 'lsb SECONDS', found {' '.join(words)!r}")
    try:
        lsb = float(words[1])
    except ValueError:
        raise measure.MeasurementError(f"{path}: unreadable LSB {words[1]!r}") from None
    if not 1e-12 < lsb < 1e-9:
        raise measure.MeasurementError(f"{path}: LSB {lsb} s is outside 1 ps to 1 ns")
    return lsb


def read_sweep(folder):
    """The first stop interval and the step in seconds that the deck wrote as 'start S step D'."""
    path = Path(folder) / "sweep.txt"
    try:
        words = path.read_text().split()
    except OSError as error:
        raise measure.MeasurementError(f"no sweep record: {error}") from None
    if len(words) != 4 or words[0] != "start" or words[2] != "step":
        raise measure.MeasurementError(f"{path}: expected 'start S step D', found {' '.join(words)!r}")
    try:
        start, step = float(words[1]), float(words[3])
    except ValueError:
        raise measure.MeasurementError(f"{path}: unreadable start or step in {' '.join(words)!r}") from None
    if not (math.isfinite(start) and 0 < step < 1e-9):
        raise measure.MeasurementError(f"{path}: step {step} s is outside 0 to 1 ns")
    return start, step


def read_run(folder):
    """The LSB and the conversions of one sweep run."""
    folder = Path(folder)
    lsb = read_lsb(folder)
    start, step = read_sweep(folder)
    return lsb, measure.read_points(folder / "points.txt", start, step)


def figures(kind, folder):
    """The figures of one bench run as {name: value}."""
    lsb, conversions = read_run(folder)
    if kind == "sweep":
        return {"dnl_lsb": measure.worst_dnl(conversions, lsb), "bubbles": measure.bubbles(conversions)}
    if kind == "carry":
        return {"error_lsb": measure.carry_error(conversions, lsb), "bubbles": measure.bubbles(conversions)}
    raise measure.MeasurementError(f"unknown bench kind {kind!r}")
