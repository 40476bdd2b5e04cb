"""The eight ring nodes of the extracted core carry equal loads."""

from pathlib import Path

from levelstamp import balance

NETLIST = Path(__file__).resolve().parent.parent / "build" / "extracted" / "core.spice"


def test_ring_nodes_within_three_percent():
    assert NETLIST.exists(), f"{NETLIST.name} is missing: run make layout"
    values, found, worst, passed = balance.check(NETLIST)
    for node, value in values.items():
        print(f"{node} {value:.2f} fF")
    assert passed, f"ring nodes differ by {found * 100:.2f} % of their mean, {worst} furthest"
