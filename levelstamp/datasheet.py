"""Datasheet of the channel, from the recorded figures of the last signoff runs."""

import argparse
import csv
import json
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import measure, model, record

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("levelstamp", "core")
RECORD = ROOT / "results" / "signoff"
MODEL_RECORD = ROOT / "results" / "model_vddro.csv"
VDDRO_POINTS = (1.5, 1.6, 1.65, 1.7, 1.8, 1.9, 1.98)
TEMPLATE = ROOT / "doc" / "datasheet.in.rst"
OUT = ROOT / "doc" / "datasheet.rst"

# Rows whose bench meets the limit at every corner but which a listed open item shows not to hold
# at one corner: {(config, row): (corner, pending key, status)}
STALL = ("ss_cold", "levelstamp:spec:carry_decisions",
         "met at its stops; not met at ss_cold, through the freeze stall listed under carry_decisions")
NOT_HELD = {
    ("levelstamp", "carry_error"): STALL,
    ("levelstamp", "carry_bubbles"): STALL,
    ("levelstamp", "calmode"): ("ff_cold", "calmode-placement",
                                "met at the bench's STOP placement; another placement reads over 1 LSB at ff_cold, listed as calmode-placement"),
}


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    limit: float
    bound: str
    unit: str
    about: str
    stretch: bool
    source: str
    values: list = field(default_factory=list)

    def worst(self):
        # Pick the value nearest to failing, largest under a maximum and smallest over a minimum
        if not self.values:
            return None
        pick = max if self.bound == "max" else min
        return pick(self.values, key=lambda one: one[1])

    def margin(self):
        worst = self.worst()
        if worst is None:
            return None
        return self.limit - worst[1] if self.bound == "max" else worst[1] - self.limit


def read_config(path):
    """Rows and benches of a configuration, with the files that it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    specs, benches = list(data.get("spec", [])), list(data.get("bench", []))
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        more_specs, more_benches = read_config(ROOT / name)
        specs = more_specs + specs
        benches = more_benches + benches
    return specs, benches


def bench_source(kind, bench, has_core):
    """What a bench simulates: the model, the RTL, the routed layout or transistors."""
    if kind == "model":
        return "model, from block runs of the extracted core"
    if kind == "logic":
        return "RTL in Icarus"
    if kind == "flow":
        return "routed layout, OpenSTA"
    if bench is None:
        return "no bench"
    cells = bench.get("cell", [])
    deck = bench.get("deck")
    text = (ROOT / deck).read_text() if deck else ""
    uses_core = "core" in cells if isinstance(cells, list) else cells == "core"
    if has_core and (uses_core or "fixture.sp" in text or "core.sp" in text):
        return "transistors, core extracted"
    return "transistors, schematic"


def load_rows(config):
    """Every row of a configuration with its limit, source and recorded values."""
    specs, benches = read_config(ROOT / "signoff" / f"{config}.toml")
    by_name = {bench["name"]: bench for bench in benches}
    text = (ROOT / "signoff" / f"{config}.toml").read_text()
    has_core = 'layout = "build/layout/core.gds"' in text
    rows = []
    for spec in specs:
        bound = "max" if "max" in spec else "min"
        if bound not in spec:
            raise DatasheetError(f"row {spec['name']} has no max or min")
        bench = spec["figure"].split(".")[0]
        rows.append(Row(config, spec["name"], spec["figure"], float(spec[bound]), bound,
                        spec.get("unit", ""), spec.get("about", ""), bool(spec.get("stretch")),
                        bench_source(bench, by_name.get(bench), has_core)))
    return rows


def read_values(path):
    """{row: [(where, value)]} from a recorded values.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"no recorded values: {error}") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or header[:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: expected a header 'row,where,value,...', found {header}")
    found = {}
    for fields in reader:
        if len(fields) < 3:
            raise DatasheetError(f"{path}: unreadable line {','.join(fields)!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}: unreadable value in {','.join(fields)!r}") from None
        found.setdefault(fields[0], []).append((fields[1], value))
    return found


def read_pending(path):
    """{key: reason} of the open items."""
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def status(row, pending):
    worst = row.worst()
    if worst is None:
        return "not run"
    met = row.margin() >= 0
    held = NOT_HELD.get((row.config, row.name))
    if held is not None:
        corner, key, words = held
        if key not in pending:
            raise DatasheetError(f"row {row.name} is marked not met at {corner} through {key}, which signoff/pending does not list")
        if met:
            return words
    words = "met" if met else "missed"
    if row.stretch:
        words += " (stretch)"
    elif not met and f"{row.config}:spec:{row.name}" in pending:
        words += ", open"
    return words


def number(value):
    return f"{value:.4g}"


def results_table(rows, pending):
    """The rows as an RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 10 14 14 12 20", "",
             "   * - row", "     - limit", "     - worst", "     - margin", "     - status", "     - source"]
    for row in rows:
        worst = row.worst()
        bound = "at most" if row.bound == "max" else "at least"
        unit = f" {row.unit}" if row.unit else ""
        shown = f"{number(worst[1])}{unit} ({worst[0]})" if worst else "no value"
        margin = f"{number(row.margin())}{unit}" if worst else ""
        lines += [f"   * - {row.about} ({row.name})", f"     - {bound} {number(row.limit)}{unit}",
                  f"     - {shown}", f"     - {margin}", f"     - {status(row, pending)}",
                  f"     - {row.source}"]
    return "\n".join(lines)


def git_commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() if found.returncode == 0 else "unknown"


def record_runs(build):
    """Copy the last signoff runs' tables into results/signoff, with the run that made them."""
    for config in CONFIGS:
        spec = Path(build) / config / "spec"
        try:
            report = json.loads((Path(build) / config / "report.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise DatasheetError(f"no whole signoff run of {config} in {build}: {error}") from None
        if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
            raise DatasheetError(f"the signoff run of {config} in {build} is {report.get('verdict')}, not a whole run")
        out = RECORD / config
        out.mkdir(parents=True, exist_ok=True)
        for name in ("table.md", "values.csv"):
            shutil.copy(spec / name, out / name)
        (out / "run.txt").write_text(
            f"Copied by make datasheet (python3 -m levelstamp.datasheet --record) from the spec tables of"
            f" `signoff run signoff/{config}.toml` (verdict {report['verdict']}, signoff {report.get('version')}),"
            f" run by make test on commit {git_commit()}.\n")
        print(f"datasheet: recorded {spec} in {out}")

    # Record the model's LSB and calibrated error against VDDRO at every corner of the same run
    lines = ["# written by make datasheet (python3 -m levelstamp.datasheet --record) from the model runs of"
             f" signoff run signoff/levelstamp.toml on commit {git_commit()}, the model with its parameters"
             " from the extracted core",
             "corner,vddro,lsb_ps,cal_error_lsb"]
    runs = sorted((Path(build) / "levelstamp" / "spec" / "model").glob("*/parameters.json"))
    if not runs:
        raise DatasheetError(f"no model run under {build}/levelstamp/spec/model")
    for run in runs:
        parameters = model.read_parameters(run)
        for vddro in VDDRO_POINTS:
            ring = model.with_mismatch(model.ring_at(parameters, vddro))
            errors, _ = model.conversion_errors(ring)
            lines.append(f"{parameters['corner']},{vddro},{ring.stage_delay * 1e12:.3f},{abs(model.worst(errors)):.3f}")
    MODEL_RECORD.write_text("\n".join(lines) + "\n")
    print(f"datasheet: recorded the model against VDDRO in {MODEL_RECORD}")

    # Record the stop sweep of every corner from the same run
    for run in sorted((Path(build) / "levelstamp" / "spec" / "sweep").glob("*/points.txt")):
        corner = run.parent.name
        out = ROOT / "results" / f"sweep_{corner}.csv"
        record.write(run.parent, out, corner, source="signoff run signoff/levelstamp.toml")
        print(f"datasheet: recorded the sweep at {corner} in {out}")


def plot_dnl(out):
    """DNL of every code over the recorded stop sweeps, one panel line a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweeps = sorted((ROOT / "results").glob("sweep_*.csv"))
    if not sweeps:
        raise DatasheetError("no recorded stop sweep in results/")
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for path in sweeps:
        codes, dnl = [], []
        for line in path.read_text().splitlines():
            if line.startswith("#") or line.startswith("index"):
                continue
            fields = line.split(",")
            if len(fields) != 4:
                raise DatasheetError(f"{path}: unreadable line {line!r}")
            if fields[3]:
                codes.append(int(fields[2]))
                dnl.append(float(fields[3]))
        axes.plot(codes, dnl, marker="o", markersize=3, label=path.stem.removeprefix("sweep_"))
    axes.axhline(0.6, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_model_record(path=None):
    """{corner: [(vddro, lsb_ps, cal_error_lsb)]} from the recorded model figures."""
    path = path or MODEL_RECORD
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise DatasheetError(f"no recorded model figures: {error}") from None
    if not lines or lines[0] != "corner,vddro,lsb_ps,cal_error_lsb":
        raise DatasheetError(f"{path}: not a record of the model against VDDRO")
    found = {}
    for line in lines[1:]:
        fields = line.split(",")
        try:
            found.setdefault(fields[0], []).append(tuple(float(value) for value in fields[1:4]))
        except (ValueError, IndexError):
            raise DatasheetError(f"{path}: unreadable line {line!r}") from None
    return found


def plot_model(lsb_out, error_out, limit):
    """LSB and calibrated error against VDDRO, one line a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = read_model_record()
    for out, column, label, bound in ((lsb_out, 1, "LSB (ps)", None), (error_out, 2, "calibrated 60 ns error (LSB)", limit)):
        figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
        for corner, points in sorted(found.items()):
            axes.plot([point[0] for point in points], [point[column] for point in points], marker="o",
                      markersize=3, label=corner)
        if bound is not None:
            axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("VDDRO (V)")
        axes.set_ylabel(label)
        axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(out)
        plt.close(figure)


def render(template=TEMPLATE, out=OUT):
    pending = read_pending(ROOT / "signoff" / "pending")
    rows = []
    runs = []
    for config in CONFIGS:
        values = read_values(RECORD / config / "values.csv")
        for row in load_rows(config):
            row.values = values.get(row.name, [])
            rows.append(row)
        runs.append((RECORD / config / "run.txt").read_text().strip())

    # Draw the plots next to the datasheet
    plot_dnl(out.parent / "datasheet_dnl.png")
    calibrated = next(row for row in rows if row.name == "calibrated")
    plot_model(out.parent / "datasheet_lsb.png", out.parent / "datasheet_calibrated.png", calibrated.limit)

    text = template.read_text()
    for marker in ("@RESULTS@", "@RUNS@"):
        if marker not in text:
            raise DatasheetError(f"{template} has no {marker} line")
    unmet = [row.name for row in rows if status(row, pending).startswith(("missed", "not run")) and not row.stretch]
    for row in rows:
        held = NOT_HELD.get((row.config, row.name))
        if held is not None and status(row, pending) == held[2]:
            unmet.append(f"{row.name} (at {held[0]})")
    missed = ", ".join(unmet) or "none"
    text = text.replace("@RESULTS@", results_table(rows, pending))
    text = text.replace("@UNMET@", missed)
    text = text.replace("@RUNS@", "\n\n".join(runs))
    header = (".. Generated by make datasheet (python3 -m levelstamp.datasheet) from doc/datasheet.in.rst"
              " and results/signoff; edit those, not this file.\n\n")
    out.write_text(header + text)
    print(f"datasheet: wrote {out} with {len(rows)} rows, unmet: {missed}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", metavar="BUILD", help="first copy the signoff runs under BUILD into results/")
    args = parser.parse_args(argv)
    try:
        if args.record:
            record_runs(args.record)
        render()
    except (DatasheetError, measure.MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
