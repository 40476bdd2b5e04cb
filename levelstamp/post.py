"""Figures of the stop-sweep and carry benches, from the conversions that the deck recorded."""

import argparse
import os
import sys
from pathlib import Path

from . import measure


def read_lsb(folder):
    """The LSB in seconds that the deck wrote as 'lsb SECONDS'."""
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


def figures(kind, folder):
    """The figures of one bench run as {name: value}."""
    folder = Path(folder)
    lsb = read_lsb(folder)
    conversions = measure.read_points(folder / "points.txt")
    if kind == "sweep":
        return {"dnl_lsb": measure.worst_dnl(conversions, lsb), "bubbles": measure.bubbles(conversions)}
    if kind == "carry":
        return {"error_lsb": measure.carry_error(conversions, lsb), "bubbles": measure.bubbles(conversions)}
    raise measure.MeasurementError(f"unknown bench kind {kind!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["sweep", "carry"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    print(f"reading the {args.kind} record in {args.folder}", file=sys.stderr)
    try:
        found = figures(args.kind, args.folder)
    except measure.MeasurementError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
