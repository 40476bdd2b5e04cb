"""Miscounts and CK0 phases of the counter bench, from the waveforms that the deck wrote."""

import argparse
import math
import os
import sys
from pathlib import Path

from .measure import MeasurementError

COLUMNS = ["time", "v(vdd)", "v(vddro)", "v(t3)", "v(ck0)", "v(q0)"]


def read_waveforms(path):
    """Columns of a wrdata file with one time scale and vector names, as {name: [values]}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"no waveform record: {error}") from None
    if not lines or lines[0].split() != COLUMNS:
        raise MeasurementError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable numbers: {line!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: expected {len(COLUMNS)} finite values: {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} time points recorded")
    waveforms = {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}
    times = waveforms["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path}: time does not increase")
    return waveforms


def crossings(times, values, level):
    """Times at which the signal crosses level, interpolated, each with +1 rising or -1 falling."""
    found = []
    above = values[0] > level
    for index in range(1, len(values)):
        now = values[index] > level
        if now != above:
            before, after = values[index - 1], values[index]
            share = (level - before) / (after - before)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            found.append((time, 1 if now else -1))
            above = now
    return found


def miscounts(input_rises, q_edges, period):
    """Counts lost or gained by the toggle against the input periods.

    Each input rise must give exactly one Q edge. The number of Q edges is compared with the
    number of rises, and the spacing of neighbouring Q edges with the period, so that a lost
    count and an extra one elsewhere in the run still read 2.
    """
    by_number = abs(len(q_edges) - len(input_rises))
    by_spacing = sum(abs(round((later - earlier) / period) - 1) for earlier, later in zip(q_edges, q_edges[1:]))
    return max(by_number, by_spacing)


def figures(waveforms):
    """miscounts and ck0_min_phase_ps of one run."""
    times = waveforms["time"]
    vdd = waveforms["v(vdd)"][-1]
    vddro = waveforms["v(vddro)"][-1]
    if not (1.0 < vdd < 2.5 and 1.0 < vddro < 2.5):
        raise MeasurementError(f"rails of {vdd} V and {vddro} V are outside 1 to 2.5 V")

    # input periods from T3, counted from its first fall after reset
    input_edges = crossings(times, waveforms["v(t3)"], vddro / 2)
    if len(input_edges) < 4 or input_edges[0][1] != -1:
        raise MeasurementError("T3 does not fall first and run for at least two periods")
    start = input_edges[0][0]
    rises = [time for time, sense in input_edges if sense == 1]
    spacing = [later - earlier for earlier, later in zip(rises, rises[1:])]
    period = sum(spacing) / len(spacing)
    if max(spacing) - min(spacing) > 0.1 * period:
        raise MeasurementError("the input periods are not equal")
    if times[-1] - rises[-1] < 2 * period:
        raise MeasurementError("the record ends less than two periods after the last input rise")

    # edges of CK0 and Q0 after the input starts
    ck0_edges = [time for time, _ in crossings(times, waveforms["v(ck0)"], vdd / 2) if time > start]
    q_edges = [time for time, _ in crossings(times, waveforms["v(q0)"], vdd / 2) if time > start]
    if len(ck0_edges) < 3:
        raise MeasurementError(f"CK0 crossed mid-rail {len(ck0_edges)} times, so it has no whole phase")
    phases = [later - earlier for earlier, later in zip(ck0_edges, ck0_edges[1:])]
    return {
        "miscounts": miscounts(rises, q_edges, period),
        "ck0_min_phase_ps": min(phases) * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    print(f"reading the counter waveforms in {args.folder}", file=sys.stderr)
    try:
        found = figures(read_waveforms(Path(args.folder) / "counter.dat"))
    except MeasurementError as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
