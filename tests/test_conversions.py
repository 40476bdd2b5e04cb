"""Known answers for the conversion bench's ring map, crossings, codes and deck."""

import numpy as np
import pytest

from levelstamp import conversions
from levelstamp.measure import MeasurementError

PERIOD = 720e-12
START = 2.5e-9


def ramp(time, edges, low=0.0, high=1.8, first_high=False, width=20e-12):
    """A waveform that toggles at each edge time with a linear ramp of the given width."""
    level = np.full_like(time, high if first_high else low)
    state = first_high
    for edge in edges:
        target = low if state else high
        source = high if state else low
        fraction = np.clip((time - edge + width / 2) / width, 0, 1)
        level = np.where(time >= edge - width / 2, source + fraction * (target - source), level)
        state = not state
    return level


def ring_probes(periods=12, stop_at=None):
    """Probes of an ideal four-stage ring started at START: transition n at START + n * PERIOD / 8."""
    time = np.arange(0, START + (periods + 1) * PERIOD, 1e-12)
    lsb = PERIOD / 8
    probe = {"vdd": np.full_like(time, 1.8), "vddro": np.full_like(time, 1.8)}
    for node in range(4):
        # Node k falls at transitions k+1, k+9, ... and rises at k+5, k+13, ...
        edges = sorted([START + (node + 1 + 8 * m) * lsb for m in range(periods + 1)]
                       + [START + (node + 5 + 8 * m) * lsb for m in range(periods + 1)])
        probe[f"xdut.xcore.t{node}"] = ramp(time, edges, first_high=True)
    stop = stop_at or START + periods * PERIOD - PERIOD / 2
    probe["xdut.started"] = ramp(time, [START - 300e-12])
    probe["xdut.stopped"] = ramp(time, [stop + 400e-12])
    probe["stop"] = ramp(time, [stop])
    probe["xdut.spkn"] = ramp(time, [START - 700e-12], first_high=True)
    return time, probe


def test_crossings_known_times():
    time = np.linspace(0, 4e-9, 4001)
    values = -np.cos(2 * np.pi * time / 2e-9)
    assert conversions.crossings(time, values, 0.0, True) == pytest.approx([0.5e-9, 2.5e-9], abs=2e-12)
    assert conversions.crossings(time, values, 0.0, False) == pytest.approx([1.5e-9, 3.5e-9], abs=2e-12)


def test_crossings_level_moves_the_time():
    time = np.linspace(0, 1e-9, 1001)
    values = time / 1e-9
    assert conversions.crossings(time, values, 0.25, True) == pytest.approx([0.25e-9])
    assert conversions.crossings(time, values, 0.5, True) == pytest.approx([0.5e-9])
    assert len(conversions.crossings(time, values, 0.5, False)) == 0


def test_ring_map_period_and_transitions():
    time, probe = ring_probes()
    ring = conversions.ring_map(time, probe, mapped=8)
    assert ring.period == pytest.approx(PERIOD, rel=1e-4)
    assert ring.lsb == pytest.approx(PERIOD / 8, rel=1e-4)
    for number in [1, 4, 5, 12, 28, 31]:
        assert ring.transition(number) == pytest.approx(START + number * PERIOD / 8, abs=0.5e-12)


def test_transitions_beyond_the_map_are_extrapolated():
    time, probe = ring_probes()
    ring = conversions.ring_map(time, probe, mapped=8)
    assert ring.transition(8 * 140 + 6) == pytest.approx(START + (8 * 140 + 6) * PERIOD / 8, rel=1e-5)


def test_freeze_delay_from_start_and_stop():
    time, probe = ring_probes()
    ring = conversions.ring_map(time, probe, mapped=8)
    # STOPPED rises 400 ps after STOP; the first transition comes one LSB plus 300 ps after STARTED
    assert ring.freeze_delay == pytest.approx(400e-12 + 300e-12, abs=1e-12)
    assert ring.photon == pytest.approx(START - 700e-12, abs=1e-12)
    stop = ring.stop_for(12)
    assert stop == pytest.approx(START + 12 * PERIOD / 8 - 700e-12 - (START - 700e-12), abs=1e-12)


def test_ring_map_needs_its_periods():
    time, probe = ring_probes(periods=5)
    with pytest.raises(MeasurementError):
        conversions.ring_map(time, probe, mapped=8)


def test_ring_map_needs_a_stop():
    time, probe = ring_probes()
    probe["stop"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        conversions.ring_map(time, probe, mapped=8)


def test_code_reads_bits_and_valid():
    probe = {f"c{bit}": np.array([0.0, 1.0 if bit in (0, 3, 10) else 0.0]) for bit in range(11)}
    probe["code_valid"] = np.array([0.0, 1.0])
    assert conversions.code_of(probe) == 1 + 8 + 1024
    probe["code_valid"] = np.array([1.0, 0.0])
    assert conversions.code_of(probe) == -1


def test_deck_takes_the_drawn_core_when_signoff_gives_it(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 85\n.param vdd=1.62\n.param vddro=1.98\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring STARTED STOPPED R\n.ends\n")
    text = conversions.deck(header, netlist)
    assert "spice/core.sp" in text
    assert "benches/spad.sp" in text and "spice/levelstamp.sp" in text
    assert ".include spad.sp" not in text
    assert "$ROOT" not in text
    # The corner's parameters come after the fixture's own defaults
    assert text.rindex(".param vdd=1.62") > text.index(".param vdd=1.8")
    netlist.write_text("* core, extracted\n.subckt core STARTED STOPPED R RB\n.ends\n")
    assert "spice/core.sp" not in conversions.deck(header, netlist)


def test_decision_misses_counts_codes_outside_the_pair():
    assert conversions.decision_misses([27, 28, 28, 27], 28) == 0
    assert conversions.decision_misses([27, 35, 28, 20], 28) == 2
    assert conversions.decision_misses([28, 29], 29) == 0
    assert conversions.decision_misses([29, 28], 28) == 1


def test_decision_misses_counts_a_missing_code():
    assert conversions.decision_misses([27, -1], 28) == 1


def test_decision_misses_needs_readings():
    with pytest.raises(MeasurementError):
        conversions.decision_misses([], 28)
