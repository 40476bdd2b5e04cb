"""The sweep and carry post step on recorded runs, good and broken."""

import shutil
from pathlib import Path

import pytest

from levelstamp import post
from levelstamp.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def test_clean_sweep(tmp_path):
    found = post.figures("sweep", run_folder(tmp_path, "sweep_clean"))
    assert found["dnl_lsb"] == pytest.approx(0.125)
    assert found["bubbles"] == 0


def test_clean_carry(tmp_path):
    found = post.figures("carry", run_folder(tmp_path, "sweep_clean"))
    assert found["bubbles"] == 0
    assert 0.4 < found["error_lsb"] < 0.7


def test_missing_points_fail(tmp_path):
    folder = run_folder(tmp_path, "sweep_clean")
    (folder / "points.txt").unlink()
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


def test_missing_lsb_fails(tmp_path):
    folder = run_folder(tmp_path, "sweep_clean")
    (folder / "lsb.txt").unlink()
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


def test_garbled_point_fails(tmp_path):
    folder = run_folder(tmp_path, "sweep_garbled")
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


def test_missing_sweep_record_fails(tmp_path):
    folder = run_folder(tmp_path, "sweep_clean")
    (folder / "sweep.txt").unlink()
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


@pytest.mark.parametrize("text", ["start 2e-09\n", "start 2e-09 step 0\n", "start 2e-09 step -1e-11\n",
                                  "start 2e-09 step 10\n", "begin 2e-09 step 1e-11\n", "start x step 1e-11\n"])
def test_garbled_sweep_record_fails(tmp_path, text):
    folder = run_folder(tmp_path, "sweep_clean")
    (folder / "sweep.txt").write_text(text)
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


def test_intervals_follow_start_and_step(tmp_path):
    folder = run_folder(tmp_path, "sweep_clean")
    lsb, conversions = post.read_run(folder)
    assert conversions[0].interval == pytest.approx(2e-9)
    assert conversions[71].interval - conversions[70].interval == pytest.approx(lsb / 8)
    assert conversions[71].interval == pytest.approx(2e-9 + 71 * 10e-12)


def test_lsb_in_wrong_unit_fails(tmp_path):
    folder = run_folder(tmp_path, "sweep_clean")
    (folder / "lsb.txt").write_text("lsb 80\n")
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


def test_record_writes_widths(tmp_path):
    from levelstamp import record

    folder = run_folder(tmp_path, "sweep_clean")
    out = tmp_path / "sweep_tt.csv"
    assert record.main([str(tmp_path), str(out), "--corner", "tt"]) == 0
    lines = out.read_text().splitlines()
    assert "`make sweep CORNER=tt`" in lines[0]
    assert "worst |DNL| 0.125 LSB" in lines[1]
    assert lines[2] == "index,interval_ps,code,dnl_lsb"
    assert len(lines) == 3 + 72
    assert folder.exists()


def test_record_refuses_two_runs(tmp_path):
    from levelstamp import record

    run_folder(tmp_path, "sweep_clean")
    shutil.copytree(CASES / "sweep_clean", tmp_path / "second")
    assert record.main([str(tmp_path), str(tmp_path / "out.csv")]) == 1
