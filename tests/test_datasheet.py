"""Datasheet rows from recorded values, good and broken."""

import pytest

from levelstamp import datasheet
from levelstamp.datasheet import DatasheetError, Row


def row(bound, limit, values):
    found = Row("levelstamp", "lsb", "lsb.lsb_ps", limit, bound, "ps", "ring period / 8", False,
                "transistors, core extracted")
    found.values = values
    return found


def test_worst_under_a_maximum_in_both_orders():
    assert row("max", 150, [("tt", 113.6), ("ss_hot", 131.6)]).worst() == ("ss_hot", 131.6)
    assert row("max", 150, [("ss_hot", 131.6), ("tt", 113.6)]).worst() == ("ss_hot", 131.6)


def test_worst_over_a_minimum_in_both_orders():
    assert row("min", 0, [("slow", 0.4), ("fast", 0.1)]).worst() == ("fast", 0.1)
    assert row("min", 0, [("fast", 0.1), ("slow", 0.4)]).worst() == ("fast", 0.1)


def test_margin_sign():
    assert row("max", 1.3, [("tt", 1.87)]).margin() == pytest.approx(-0.57)
    assert row("max", 150, [("tt", 75.0)]).margin() == pytest.approx(75.0)
    assert row("min", 0, [("slow", -0.2)]).margin() == pytest.approx(-0.2)


def test_status_words():
    pending = {"levelstamp:spec:lsb": "reason"}
    assert datasheet.status(row("max", 150, [("tt", 160.0)]), pending) == "missed, open"
    assert datasheet.status(row("max", 150, [("tt", 140.0)]), pending) == "met"
    assert datasheet.status(row("max", 150, []), pending) == "not run"


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlsb,tt vddro=1.8,113.6,ps,schematic\n"
                    "lsb,ss_hot vddro=1.8,131.6,ps,schematic\n")
    assert datasheet.read_values(path) == {"lsb": [("tt vddro=1.8", 113.6), ("ss_hot vddro=1.8", 131.6)]}


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlsb,tt,1x3,ps,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)
    path.write_text("name,corner,figure\nlsb,tt,113\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_every_row_has_a_source():
    for config in datasheet.CONFIGS:
        for found in datasheet.load_rows(config):
            assert found.source


def test_template_without_marker_fails(tmp_path, monkeypatch):
    template = tmp_path / "in.rst"
    template.write_text("no markers\n")
    monkeypatch.setattr(datasheet, "read_values", lambda path: {})
    monkeypatch.setattr(datasheet, "plot_dnl", lambda out: None)
    monkeypatch.setattr(datasheet.Path, "read_text", _text_or_run(datasheet.Path.read_text))
    with pytest.raises(DatasheetError):
        datasheet.render(template, tmp_path / "out.rst")


def _text_or_run(read_text):
    def wrapped(self, *args, **kwargs):
        if self.name == "run.txt":
            return "a run"
        return read_text(self, *args, **kwargs)
    return wrapped


def test_model_record_read(tmp_path):
    path = tmp_path / "model_vddro.csv"
    path.write_text("# written by a test\ncorner,vddro,lsb_ps,cal_error_lsb\ntt,1.5,167.2,0.78\ntt,1.98,97.4,0.63\n"
                    "ff_cold,1.98,85.1,2.18\n")
    found = datasheet.read_model_record(path)
    assert found["tt"] == [(1.5, 167.2, 0.78), (1.98, 97.4, 0.63)]
    assert found["ff_cold"] == [(1.98, 85.1, 2.18)]


def test_model_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_model_record(tmp_path / "model_vddro.csv")
    path = tmp_path / "model_vddro.csv"
    path.write_text("corner,vddro,lsb_ps,cal_error_lsb\ntt,1.5,fast,0.78\n")
    with pytest.raises(DatasheetError):
        datasheet.read_model_record(path)
    path.write_text("corner,lsb\ntt,167\n")
    with pytest.raises(DatasheetError):
        datasheet.read_model_record(path)


def carry_row(values):
    found = Row("levelstamp", "carry_error", "carry.error_lsb", 1, "max", "LSB", "carry error", False,
                "transistors, core extracted")
    found.values = values
    return found


def test_row_not_held_at_a_corner_through_a_listed_item():
    pending = {"levelstamp:spec:carry_decisions": "reason"}
    words = datasheet.status(carry_row([("tt", 0.5), ("ss_cold", 0.44)]), pending)
    assert words.startswith("met at its stops; not met at ss_cold")
    assert datasheet.status(carry_row([("tt", 1.5)]), pending) == "missed"


def test_row_not_held_without_its_listed_item_fails():
    with pytest.raises(DatasheetError):
        datasheet.status(carry_row([("tt", 0.5)]), {"levelstamp:spec:power": "reason"})
