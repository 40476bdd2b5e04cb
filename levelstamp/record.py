"""Record a stop sweep run as a CSV of conversions and code widths."""

import argparse
import sys
from pathlib import Path

from . import measure, post


def find_run(folder):
    """The one run folder below the sweep's output that holds a record of conversions."""
    found = sorted(Path(folder).glob("**/points.txt"))
    if len(found) != 1:
        raise measure.MeasurementError(f"expected one sweep record below {folder}, found {len(found)}")
    return found[0].parent


def write(run, out, corner, source=None):
    lsb, conversions = post.read_run(run)
    widths = measure.dnl(conversions, lsb)
    source = source or f"make sweep CORNER={corner}"
    lines = [f"# written by python3 -m levelstamp.record from the sweep run of `{source}` at {corner},"
             " the core extracted and the rest of the channel on the schematic",
             f"# lsb_ps {lsb * 1e12:.3f}, worst |DNL| {measure.worst_dnl(conversions, lsb):.3f} LSB,"
             f" bubbles {measure.bubbles(conversions)}",
             "index,interval_ps,code,dnl_lsb"]
    for index, one in enumerate(conversions):
        value = widths.get(one.code)
        lines.append(f"{index},{one.interval * 1e12:.3f},{one.code},{'' if value is None else f'{value:.3f}'}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of the signoff sim run")
    parser.add_argument("out", help="CSV file to write")
    parser.add_argument("--corner", default="", help="corner named in the header")
    parser.add_argument("--source", default=None, help="command that made the run (default: make sweep)")
    args = parser.parse_args(argv)
    try:
        run = find_run(args.folder)
        print(f"record: reading {run}")
        write(run, Path(args.out), args.corner or Path(args.out).stem.removeprefix("sweep_"), args.source)
    except measure.MeasurementError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print(f"record: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
