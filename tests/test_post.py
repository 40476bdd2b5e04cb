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


def test_clean_sweep(tmp_path, capsys):
    assert post.main(["sweep", "--folder", str(run_folder(tmp_path, "sweep_clean"))]) == 0
    printed = capsys.readouterr().out
    assert "dnl_lsb = 0.125" in printed


def test_clean_carry(tmp_path):
    found = post.figures("carry", run_folder(tmp_path, "sweep_clean"))
    assert found["bubbles"] == 0
    assert 0.4 < found["error_lsb"] < 0.7


def test_missing_points_fail(tmp_path):
    folder = run_folder(tmp_path, "sweep_clean")
    (folder / "points.txt").unlink()
    assert post.main(["sweep", "--folder", str(folder)]) == 1


def test_missing_lsb_fails(tmp_path):
    folder = run_folder(tmp_path, "sweep_clean")
    (folder / "lsb.txt").unlink()
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


def test_garbled_point_fails(tmp_path):
    folder = run_folder(tmp_path, "sweep_garbled")
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


def test_lsb_in_wrong_unit_fails(tmp_path):
    folder = run_folder(tmp_path, "sweep_clean")
    (folder / "lsb.txt").write_text("lsb 80\n")
    with pytest.raises(MeasurementError):
        post.figures("sweep", folder)


def test_no_folder_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["sweep"])


def test_record_writes_widths(tmp_path):
    from levelstamp import record

    folder = run_folder(tmp_path, "sweep_clean")
    out = tmp_path / "sweep_tt.csv"
    assert record.main([str(tmp_path), str(out), "--corner", "tt"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by `make sweep CORNER=tt`")
    assert "worst |DNL| 0.125 LSB" in lines[1]
    assert lines[2] == "index,interval_ps,code,dnl_lsb"
    assert len(lines) == 3 + 72
    assert folder.exists()


def test_record_refuses_two_runs(tmp_path):
    from levelstamp import record

    run_folder(tmp_path, "sweep_clean")
    shutil.copytree(CASES / "sweep_clean", tmp_path / "second")
    assert record.main([str(tmp_path), str(tmp_path / "out.csv")]) == 1
