"""Run the channel's shortest benches at the crossed corners and write their table."""

import argparse
import concurrent.futures
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

from .measure import MeasurementError

CONFIG = "corners/crossed.toml"
# Corners of corners/crossed.toml and the benches run there. The counter bench drives the
# shifter at 1.2 times the fastest ring's rate (VDDRO 1.98 V), which a ring on 1.5 V never reaches,
# so at VDDRO 1.5 V the counter is judged inside the whole conversion alone.
WHOLE = ["lsb", "convert"]
CROSSINGS = {
    "sf_high_vdd": WHOLE,
    "sf_low_vdd": WHOLE + ["counter"],
    "fs_high_vdd": WHOLE,
    "fs_low_vdd": WHOLE + ["counter"],
    "ff_rc_high": WHOLE + ["counter"],
    "ss_rc_low": WHOLE + ["counter"],
}


def limits(config):
    """{row: (min, max)} of every [[spec]] row in a configuration and the files it includes."""
    found = {}
    path = Path(config)
    seen = set()
    while path and path not in seen:
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"cannot read {path}: {error}") from None
        for row in data.get("spec", []):
            found[row["name"]] = (row.get("min"), row.get("max"))
        path = Path(data["include"]) if "include" in data else None
    return found


def verdict(value, bounds):
    """'met' or 'missed' for a figure against its (min, max)."""
    low, high = bounds
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def read_values(path, bounds):
    """[(row, value, unit, verdict)] from a run's spec/values.csv; a run with no figures fails."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"no figures: {error}") from None
    if not rows:
        raise MeasurementError(f"{path}: no figures")
    results = []
    for row in rows:
        try:
            name, value, unit = row["row"], float(row["value"]), row["unit"]
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}: unreadable row {row!r}") from None
        if name not in bounds:
            raise MeasurementError(f"{path}: row {name} is not in the configuration")
        results.append((name, value, unit, verdict(value, bounds[name])))
    return results


def simulate(corner, out):
    """Run the benches at one crossed corner; True when signoff ran them."""
    command = ["signoff", "sim", CONFIG, *CROSSINGS[corner], "--corner", corner, "--samples", "2", "-j", "2", "--out", str(out)]
    print(f"corners: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_suffix(".log").write_text(done.stdout + done.stderr)
    return done.returncode == 0


def table(results):
    """The reStructuredText table of one line a corner and row."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Row", "     - Figure",
             "     - Result"]
    for corner, rows in results.items():
        for name, value, unit, result in rows:
            lines += [f"   * - {corner}", f"     - {name}", f"     - {value:.4g} {unit}".rstrip(), f"     - {result}"]
    return "\n".join(lines)


def write(results, out, failed=()):
    """The table, then a line for each corner that gave no figures."""
    command = f"signoff sim {CONFIG} BENCHES --corner NAME --samples 2"
    header = [f".. Written by `make corners` (python3 -m levelstamp.corners) from {command},",
              "   one run a corner.", "", ""]
    missing = [f"No figures from {line}." for line in failed]
    Path(out).write_text("\n".join(header) + table(results) + "\n" + "".join(f"\n{line}\n" for line in missing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="corners simulated at once")
    parser.add_argument("--build", default="build/corners", help="folder for the runs")
    parser.add_argument("--out", default="doc/corners_table.rst")
    args = parser.parse_args(argv)
    bounds = limits(CONFIG)
    build = Path(args.build)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        ran = dict(zip(CROSSINGS, pool.map(lambda corner: simulate(corner, build / corner), CROSSINGS)))
    results, failed = {}, []
    for corner in CROSSINGS:
        try:
            # signoff sim exits non-zero on a missed row too, so its figures decide
            values = build / corner / "spec" / "values.csv"
            if not ran[corner] and not values.exists():
                raise MeasurementError(f"signoff sim failed, see {build / corner}.log")
            results[corner] = read_values(values, bounds)
        except MeasurementError as error:
            failed.append(f"{corner}: {error}")
    for line in failed:
        print(f"corners: {line}", file=sys.stderr)
    write(results, args.out, failed)
    print(f"corners: wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
