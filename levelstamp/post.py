"""Figures of the stop-sweep and carry benches, from the conversions that a run recorded."""

import math
from pathlib import Path

from . import measure


def read_record(folder, name, keys):
    """{key: value} from a one-line record 'KEY VALUE KEY VALUE ...' with exactly these keys."""
    path = Path(folder) / name
    try:
        words = path.read_text().split()
    except OSError as error:
        raise measure.MeasurementError(f"no record {name}: {error}") from None
    if words[::2] != list(keys) or len(words) != 2 * len(keys):
        expected = " ".join(f"{key} VALUE" for key in keys)
        raise measure.MeasurementError(f"{path}: expected '{expected}', found {' '.join(words)!r}")
    try:
        return {key: float(value) for key, value in zip(words[::2], words[1::2])}
    except ValueError:
        raise measure.MeasurementError(f"{path}: unreadable numbers in {' '.join(words)!r}") from None


def read_lsb(folder):
    """The LSB in seconds that a run wrote as 'lsb SECONDS'."""
    lsb = read_record(folder, "lsb.txt", ["lsb"])["lsb"]
    if not 1e-12 < lsb < 1e-9:
        raise measure.MeasurementError(f"{folder}/lsb.txt: LSB {lsb} s is outside 1 ps to 1 ns")
    return lsb


def read_sweep(folder):
    """The first stop interval and the step in seconds that a run wrote as 'start S step D'."""
    found = read_record(folder, "sweep.txt", ["start", "step"])
    start, step = found["start"], found["step"]
    if not (math.isfinite(start) and 0 < step < 1e-9):
        raise measure.MeasurementError(f"{folder}/sweep.txt: step {step} s is outside 0 to 1 ns")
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
