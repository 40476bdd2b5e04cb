"""Known answers for the ring node capacitance."""

from pathlib import Path

import pytest

from levelstamp import balance
from levelstamp.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "balance"


def test_known_node_load():
    devices, capacitors = balance.read_netlist(CASES / "known.spice")
    found = balance.node_capacitance(devices, capacitors, ["A", "B"])
    # 1.5 fF of capacitors, an NMOS gate of 1.739 fF and a PMOS drain of 0.905 fF
    assert found["A"] == pytest.approx(4.1435, rel=1e-3)
    assert found["B"] == pytest.approx(3.239, rel=1e-6)


def test_shorted_dummy_counts_nowhere():
    devices, capacitors = balance.read_netlist(CASES / "known.spice")
    assert balance.node_capacitance(devices, capacitors, ["VDD"])["VDD"] > 0
    found = balance.node_capacitance(devices, capacitors, ["A"])
    assert found["A"] < 4.2


def test_balanced_ring_passes():
    values, found, worst, passed = balance.check(CASES / "ring_balanced.spice")
    assert found == pytest.approx(0, abs=1e-9)
    assert passed


def test_missing_dummy_fails_on_its_node():
    values, found, worst, passed = balance.check(CASES / "ring_no_dummy.spice")
    assert worst == "TB2"
    assert found == pytest.approx(0.176, abs=0.002)
    assert not passed


def test_worst_node_in_both_orders():
    assert balance.spread({"a": 1.0, "b": 1.0, "c": 2.0})[1] == "c"
    assert balance.spread({"c": 2.0, "a": 1.0, "b": 1.0})[1] == "c"
    assert balance.spread({"a": 1.0, "b": 2.0, "c": 2.0})[1] == "a"
    assert balance.spread({"b": 2.0, "c": 2.0, "a": 1.0})[1] == "a"
    assert balance.spread({"a": 1.0, "b": 2.0})[0] == pytest.approx(2 / 3)


def test_garbled_netlist_fails():
    with pytest.raises(MeasurementError):
        balance.read_netlist(CASES / "garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        balance.read_netlist(tmp_path / "absent.spice")


def test_node_absent_from_netlist_fails():
    with pytest.raises(MeasurementError):
        balance.check(CASES / "known.spice")
