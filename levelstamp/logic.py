"""The assembler's Icarus testbench and reset test, run as one command bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "assembler.sv"
BENCH = ROOT / "tb" / "assembler_tb.sv"
RESET_BENCH = ROOT / "tb" / "assembler_reset_tb.sv"
VECTORS = ROOT / "tests" / "cases" / "logic"
GENERATOR = "tests/cases/make_logic_vectors.py"
TIMEOUT_S = 600

BENCH_SUMMARY = re.compile(r"summary vectors (\d+) failures (\d+)")
RESET_SUMMARY = re.compile(r"summary samples (\d+) unknowns (\d+)")
PARAMETER = re.compile(r"([A-Z_]+)=(-?\d+)")


class LogicError(Exception):
    pass


def read_vectors(path):
    """(parameters, conversions) of a vector file, which must name its generator first."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"no vector file: {error}") from None
    if not lines or GENERATOR not in lines[0]:
        raise LogicError(f"{path}: the first line does not name {GENERATOR}")
    if len(lines) < 2 or not lines[1].startswith("# parameters"):
        raise LogicError(f"{path}: the second line does not give the parameters")
    parameters = dict(PARAMETER.findall(lines[1]))
    if not parameters or len(parameters) != len(lines[1].split()) - 2:
        raise LogicError(f"{path}: unreadable parameters: {lines[1]!r}")
    conversions = sum(line.startswith("convert ") for line in lines)
    if conversions == 0:
        raise LogicError(f"{path}: no conversions")
    return {name: int(value) for name, value in parameters.items()}, conversions


def summary(text, pattern, what):
    """The two numbers of the one summary line, after checking that nothing went wrong."""
    for line in text.splitlines():
        if line.startswith("ERROR"):
            raise LogicError(f"{what}: {line}")
    found = [line for line in text.splitlines() if line.startswith("summary")]
    if len(found) != 1:
        raise LogicError(f"{what}: {len(found)} summary lines where one is expected")
    match = pattern.fullmatch(found[0].strip())
    if not match:
        raise LogicError(f"{what}: unreadable summary {found[0]!r}")
    return int(match.group(1)), int(match.group(2))


def bench_failures(text, conversions):
    """Failures that the testbench reports, once it has run every conversion of its file."""
    vectors, failures = summary(text, BENCH_SUMMARY, "testbench")
    if vectors != conversions:
        raise LogicError(f"testbench: ran {vectors} of {conversions} conversions")
    return failures


def reset_unknowns(text):
    """Samples with an unknown output that the reset test reports."""
    samples, unknowns = summary(text, RESET_SUMMARY, "reset test")
    if samples == 0:
        raise LogicError("reset test: no output was sampled")
    return unknowns


def run(command, folder, what):
    """Output of a tool, which must exit cleanly within the time-out."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except OSError as error:
        raise LogicError(f"{what}: {error}") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what}: no result within {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise LogicError(f"{what} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def compile_bench(folder, name, sources, top, parameters=None):
    """Compile with Icarus into folder/name.vvp."""
    command = ["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    run(command + [str(source) for source in sources], folder, f"iverilog ({name})")
    return f"{name}.vvp"


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Run the testbench on every vector file
    files = sorted(VECTORS.glob("*.txt"))
    if not files:
        raise LogicError(f"no vector files in {VECTORS}")
    failures = 0
    for path in files:
        parameters, conversions = read_vectors(path)
        print(f"compiling the testbench for {path.name} ({conversions} conversions)", flush=True)
        program = compile_bench(folder, f"bench_{path.stem}", [RTL, BENCH], "assembler_tb", parameters)
        output = run(["vvp", "-n", program, f"+vectors={path}"], folder, f"vvp ({path.name})")
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(line)
        found = bench_failures(output, conversions)
        print(f"{path.name}: {found} failures", flush=True)
        failures += found

    # Run the reset test
    print("compiling the reset test", flush=True)
    program = compile_bench(folder, "reset", [RTL, RESET_BENCH], "assembler_reset_tb")
    output = run(["vvp", "-n", program], folder, "vvp (reset test)")
    for line in output.splitlines():
        if line.startswith("UNKNOWN"):
            print(line)
    unknowns = reset_unknowns(output)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
