"""The logic bench's reading of Icarus output and vector files, and the assembler arithmetic."""

import subprocess
import sys
from pathlib import Path

import pytest

from levelstamp import arithmetic, logic
from levelstamp.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent
BENCH_OUTPUT = """running default.txt, OFFSET 0, CAL_OFFSET 0, STOP_PERIOD_PS 50000
FAIL line 21: code expected 970, found 971
FAIL line 934: time_ps expected 35218, found 35217
summary vectors 12 failures 2
assembler_tb.sv:267: $finish called at 950845000 (1ps)
"""
RESET_OUTPUT = """reset with unknown inputs
UNKNOWN at 72500 ps: code 00000000000 valid x phase_error 0 overflow 0 lsb_fs 0 time_ps 0
release, calibrate and convert
summary samples 414 unknowns 1
"""


def test_bench_known_answer():
    assert logic.bench_failures(BENCH_OUTPUT, 12) == 2
    assert logic.bench_failures(BENCH_OUTPUT.replace("failures 2", "failures 0"), 12) == 0


def test_bench_must_run_every_conversion():
    with pytest.raises(LogicError, match="ran 12 of 13"):
        logic.bench_failures(BENCH_OUTPUT, 13)


@pytest.mark.parametrize("text", [
    "",
    BENCH_OUTPUT.replace("summary vectors 12 failures 2", "summary vectors 12 failures two"),
    BENCH_OUTPUT.replace("summary vectors 12 failures 2", "summary vectors 12"),
    BENCH_OUTPUT.replace("summary vectors 12 failures 2\n", ""),
    BENCH_OUTPUT + "summary vectors 12 failures 0\n",
    "ERROR unknown command resett at line 4\n" + BENCH_OUTPUT,
])
def test_bench_garbled_or_missing(text):
    with pytest.raises(LogicError):
        logic.bench_failures(text, 12)


def test_reset_known_answer():
    assert logic.reset_unknowns(RESET_OUTPUT) == 1
    assert logic.reset_unknowns(RESET_OUTPUT.replace("unknowns 1", "unknowns 0")) == 0


@pytest.mark.parametrize("text", [
    "",
    RESET_OUTPUT.replace("unknowns 1", "unknowns -1"),
    RESET_OUTPUT.replace("samples 414", "samples 0"),
    RESET_OUTPUT.replace("summary", "sumary"),
    BENCH_OUTPUT,
])
def test_reset_garbled_or_missing(text):
    with pytest.raises(LogicError):
        logic.reset_unknowns(text)


def test_vector_file(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("# written by tests/cases/make_logic_vectors.py\n"
                    "# parameters OFFSET=3 CAL_OFFSET=2 STOP_PERIOD_PS=12500\n"
                    "reset 2500 30000 0 200 400\n"
                    "convert 0 63700 40 15 1 0 322 0 0 0 0\n"
                    "convert 0 63700 41 15 1 0 330 0 0 0 0\n")
    assert logic.read_vectors(path) == ({"OFFSET": 3, "CAL_OFFSET": 2, "STOP_PERIOD_PS": 12500}, 2)


@pytest.mark.parametrize("first, second, body", [
    ("# written by hand\n", "# parameters OFFSET=0\n", "convert 0 1 2 3 4 0 5 0 0 0 0\n"),
    ("# written by tests/cases/make_logic_vectors.py\n", "reset 1 2 3 4 5\n", "convert 0 1 2 3 4 0 5 0 0 0 0\n"),
    ("# written by tests/cases/make_logic_vectors.py\n", "# parameters OFFSET=x\n", "convert 0 1 2 3 4 0 5 0 0 0 0\n"),
    ("# written by tests/cases/make_logic_vectors.py\n", "# parameters OFFSET=0\n", "reset 1 2 3 4 5\n"),
])
def test_vector_file_garbled(tmp_path, first, second, body):
    path = tmp_path / "vectors.txt"
    path.write_text(first + second + body)
    with pytest.raises(LogicError):
        logic.read_vectors(path)


def test_vector_file_missing(tmp_path):
    with pytest.raises(LogicError):
        logic.read_vectors(tmp_path / "none.txt")


def test_committed_vectors_are_the_generator_output(tmp_path):
    generator = ROOT / "tests" / "cases" / "make_logic_vectors.py"
    copy = tmp_path / "cases"
    copy.mkdir()
    (copy / generator.name).write_text(generator.read_text().replace(
        "sys.path.insert(0, str(Path(__file__).resolve().parents[2]))", f"sys.path.insert(0, {str(ROOT)!r})"))
    subprocess.run([sys.executable, str(copy / generator.name)], check=True, capture_output=True)
    for path in sorted((ROOT / "tests" / "cases" / "logic").glob("*.txt")):
        assert (copy / "logic" / path.name).read_text() == path.read_text(), path.name


def test_rescaling_known_answers():
    # 16 periods of 50 ns over 10,015 bins: 79.88 ps, and a 60 ns interval at code 751
    assert arithmetic.lsb_fs(10_015, 50_000) == 79_880
    assert arithmetic.time_ps(751, 10_015, 50_000) == 60_029
    assert arithmetic.time_ps(751, 10_015, 50_000, offset=3) == 59_790
    assert arithmetic.time_ps(0, 1, 50_000) == 400_000


def test_normal_and_calibration_codes():
    assert arithmetic.normal_code(100, 0, offset=3) == (97, False)
    assert arithmetic.normal_code(2, 0, offset=3) == (0, False)
    assert arithmetic.normal_code(100, 1) == (2047, True)
    assert arithmetic.calibration_code(37, 4, cal_offset=2) == (4 * 2048 + 35, 2047, False)
    assert arithmetic.calibration_code(1000, 0) == (1000, 1000, False)
    assert arithmetic.calibration_code(1, 0, cal_offset=2) == (0, 0, False)
    assert arithmetic.calibration_code(5, 32) == (0, 2047, True)
    assert arithmetic.calibration_code(2047, 31) == (65_535, 2047, False)


def test_decode_and_phase_error():
    # T0 first: 1110 is p = 3 (f = 7) and 1111 is p = 4 (f = 0)
    assert arithmetic.fine_phase(1, 1, 1, 0) == 7
    assert arithmetic.fine_phase(1, 1, 1, 1) == 0
    assert arithmetic.fine_phase(0, 1, 1, 1) == 1
    assert arithmetic.phase_error(1, 1, 0, 1, 0)
    assert not arithmetic.phase_error(1, 1, 0, 0, 0)
    assert not arithmetic.phase_error(1, 1, 1, 1, 0)


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog"):
        logic.main()


def test_failed_compile_fails(tmp_path):
    with pytest.raises(LogicError, match="exited with"):
        logic.run([sys.executable, "-c", "import sys; print('syntax error'); sys.exit(2)"], tmp_path, "iverilog")
