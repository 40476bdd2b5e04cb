"""The crossed-corner table: limits, verdicts and the figures of a run."""

import pytest

from levelstamp import corners
from levelstamp.measure import MeasurementError


def test_limits_follow_includes():
    found = corners.limits(corners.CONFIG)
    assert found["lsb"] == (None, 150)
    assert found["convert"] == (None, 1)
    assert found["counter_miscounts"] == (None, 0)


@pytest.mark.parametrize("value, bounds, result", [
    (149.9, (None, 150), "met"), (150.1, (None, 150), "missed"),
    (0.5, (1, None), "missed"), (2, (1, None), "met"), (0, (None, 0), "met"), (1, (None, 0), "missed"),
])
def test_verdict(value, bounds, result):
    assert corners.verdict(value, bounds) == result


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlsb,sf_low_vdd,151.2,ps,schematic\nconvert,sf_low_vdd,0.3,LSB,schematic\n")
    found = corners.read_values(path, {"lsb": (None, 150), "convert": (None, 1)})
    assert found == [("lsb", 151.2, "ps", "missed"), ("convert", 0.3, "LSB", "met")]


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n",
                                  "row,where,value,unit,netlist\nlsb,tt,x,ps,schematic\n",
                                  "row,where,value,unit,netlist\nunknown,tt,1,ps,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        corners.read_values(path, {"lsb": (None, 150)})


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        corners.read_values(tmp_path / "values.csv", {"lsb": (None, 150)})


def test_table_lists_every_row():
    text = corners.table({"sf_low_vdd": [("lsb", 151.2, "ps", "missed")], "ss_rc_low": [("convert", 0.25, "LSB", "met")]})
    assert "sf_low_vdd" in text and "151.2 ps" in text and "missed" in text
    assert "ss_rc_low" in text and "0.25 LSB" in text
