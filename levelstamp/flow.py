"""Stock OpenROAD flow of the assembler."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CORNERS = ("slow", "fast")
THREADS = 2


class FlowError(RuntimeError):
    """A flow step failed, or its report is missing or unreadable."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no report {path}: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} is not a finite number")
    return value


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{where}: unreadable count {text!r}")
    return int(text)


def worst_slack(text, where="timing report"):
    """{"setup": ns, "hold": ns} from exactly one 'slack setup X' and one 'slack hold Y' line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "slack":
            continue
        if len(words) != 3 or words[1] not in ("setup", "hold"):
            raise FlowError(f"{where}: unreadable slack line {line!r}")
        if words[1] in found:
            raise FlowError(f"{where}: {words[1]} slack reported twice")
        found[words[1]] = number(words[2], where)
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"{where}: no {check} slack")
    return found


def worst_over_corners(slacks):
    """The least setup and hold slack over {corner: {"setup": ns, "hold": ns}}, every corner present."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no timing at the {', '.join(missing)} corner")
    return {check: min(slacks[corner][check] for corner in CORNERS) for check in ("setup", "hold")}


def route_violations(log, report):
    """Detailed-route DRC violations from the router's log and its final DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed-route log does not reach the end of routing")
    logged = count(counts[-1], "detailed-route log")
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if report.strip() and not listed:
        raise FlowError("the detailed-route DRC report lists nothing that it can read")
    return max(logged, listed)


def antenna_violations(text):
    """Violating nets and pins from check_antennas."""
    found = {}
    for kind in ("net", "pin"):
        counts = re.findall(rf"Found (\S+) {kind} violations\.", text)
        if len(counts) != 1:
            raise FlowError(f"check_antennas gives {len(counts)} {kind} counts where one was expected")
        found[kind] = count(counts[0], "check_antennas")
    return found


def klayout_violations(text):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout DRC report: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or database.find("categories") is None or items is None:
        raise FlowError("the KLayout DRC report has no categories or items")
    markers = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        markers += count(multiplicity, "KLayout DRC report")
    return markers


def signoff_sdc():
    """signoff's own SDC helpers (at_mean_arrival), which ship beside the installed command."""
    command = shutil.which("signoff")
    if not command:
        raise FlowError("signoff is not installed, and the constraints need its sdc.tcl")
    helpers = Path(command).resolve().parent.parent / "sdc.tcl"
    if not helpers.is_file():
        raise FlowError(f"signoff at {command} has no sdc.tcl beside it")
    return str(helpers)


def orfs(work, targets, log):
    """Run ORFS make targets in the work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        *targets,
    ]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"make {' '.join(targets)} failed, see {log}")
    return read_text(log)


def flow_variables(work, names):
    text = orfs(work, [f"print-{name}" for name in names], work / "variables.log")
    found = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"ORFS gives no {', '.join(missing)}")
    return {name: found[name].strip() for name in names}


def tool(command, log, environment):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, **environment})
    if result.returncode:
        raise FlowError(f"{command[0]} failed, see {log}")
    return read_text(log)


def time_corner(work, corner, liberty, results):
    """Worst slack at one corner, that corner alone loaded, on the routed parasitics."""
    if len(liberty.split()) != 1:
        raise FlowError(f"the {corner} corner must have exactly one Liberty file: {liberty}")
    text = tool(
        ["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
        work / f"timing_{corner}.log",
        {"FLOW_LIBERTY": liberty, "FLOW_RESULTS": results, "FLOW_SDC": str(FLOW_DIR / "constraint.sdc")},
    )
    return worst_slack(text, f"timing_{corner}.log")


def run(work):
    work = Path(work).resolve()
    if work.is_relative_to(ROOT) and work.relative_to(ROOT).parts[:1] != ("build",):
        raise FlowError(f"{work} is inside the project's tracked files, outside build/")

    # Start from an empty work folder
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # The constraints source signoff's helpers through the environment, in the flow and in OpenSTA
    os.environ["SIGNOFF_SDC_TCL"] = signoff_sdc()
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    found = flow_variables(work, names)
    results, reports, logs = Path(found["RESULTS_DIR"]), Path(found["REPORTS_DIR"]), Path(found["LOG_DIR"])

    # Run the flow and its KLayout DRC
    print(f"flow: synthesis to GDS in {work}", flush=True)
    orfs(work, ["all"], work / "flow.log")
    print("flow: KLayout DRC", flush=True)
    orfs(work, ["drc"], work / "drc.log")

    # Count violations
    routing = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
    print("flow: antenna check", flush=True)
    antenna = antenna_violations(tool(
        ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(FLOW_DIR / "checks.tcl")],
        work / "antenna.log", {"FLOW_RESULTS": str(results)}))
    drc = klayout_violations(read_text(reports / "6_drc.lyrdb"))
    print(f"flow: {routing} routing, {antenna['net']} antenna nets ({antenna['pin']} pins), {drc} KLayout DRC violations")

    # Time each corner on its own
    slacks = {}
    for corner in CORNERS:
        print(f"flow: timing at the {corner} corner", flush=True)
        slacks[corner] = time_corner(work, corner, found[f"{corner.upper()}_LIB_FILES"], str(results))
        print(f"flow: {corner}: setup {slacks[corner]['setup']:.3f} ns, hold {slacks[corner]['hold']:.3f} ns")
    worst = worst_over_corners(slacks)

    return {
        "violations": routing + max(antenna["net"], antenna["pin"]) + drc,
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default, help="work folder (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
