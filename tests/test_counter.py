"""The counter bench's post step on made-up waveforms with known counts and phases."""

import pytest

from levelstamp import counter
from levelstamp.measure import MeasurementError

PERIOD = 440e-12
PERIODS = 10
START = 1e-9
VDD = 1.62
VDDRO = 1.98


def ramp(times, edges, high, start_high):
    """A logic waveform with 20 ps linear edges at the given times."""
    values = []
    for time in times:
        level = 1.0 if start_high else 0.0
        for edge in edges:
            share = min(max((time - edge) / 20e-12 + 0.5, 0.0), 1.0)
            if share > 0:
                level = (1 - share) * level + share * (1.0 - round(level))
        values.append(level * high)
    return values


def record(high_ps=200, delay=150e-12, drop=None, extra=None):
    """Waveforms of a run: T3 falls at START, CK0 follows with the given high phase, Q0 toggles."""
    rises = [START + (k + 0.5) * PERIOD for k in range(PERIODS)]
    t3_edges = sorted([START + k * PERIOD for k in range(PERIODS)] + rises)
    ck0_edges = []
    for rise in rises:
        ck0_edges += [rise + delay, rise + delay + high_ps * 1e-12]
    ck0_edges = [START + delay] + ck0_edges
    q_edges = [rise + delay + 60e-12 for rise in rises]
    if drop is not None:
        del q_edges[drop]
    if extra is not None:
        q_edges = sorted(q_edges + [extra])
    end = rises[-1] + 3 * PERIOD
    times = [k * 1e-12 for k in range(int(end / 1e-12))]
    return {
        "time": times,
        "v(vdd)": [VDD] * len(times),
        "v(vddro)": [VDDRO] * len(times),
        "v(t3)": ramp(times, t3_edges, VDDRO, True),
        "v(ck0)": ramp(times, ck0_edges, VDD, True),
        "v(q0)": ramp(times, q_edges, VDD, False),
    }


def write(path, waveforms):
    lines = [" ".join(counter.COLUMNS)]
    for row in zip(*(waveforms[name] for name in counter.COLUMNS)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_clean_run():
    found = counter.figures(record())
    assert found["miscounts"] == 0
    assert found["ck0_min_phase_ps"] == pytest.approx(200, abs=1)


def test_short_low_phase_is_found():
    found = counter.figures(record(high_ps=300))
    assert found["ck0_min_phase_ps"] == pytest.approx(140, abs=1)


def test_lost_count():
    assert counter.figures(record(drop=4))["miscounts"] == 1


def test_lost_first_count():
    assert counter.figures(record(drop=0))["miscounts"] == 1


def test_extra_count():
    extra = START + 3.2 * PERIOD
    assert counter.figures(record(extra=extra))["miscounts"] == 1


def test_lost_and_extra_count_do_not_cancel():
    extra = START + 7.2 * PERIOD
    assert counter.figures(record(drop=2, extra=extra))["miscounts"] == 2


def test_file_round_trip(tmp_path, capsys):
    write(tmp_path / "counter.dat", record(high_ps=180))
    assert counter.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "miscounts = 0" in printed
    assert "ck0_min_phase_ps = 180" in printed


def test_missing_record_fails(tmp_path):
    assert counter.main(["--folder", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "counter.dat"
    write(path, record())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        counter.read_waveforms(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "counter.dat"
    write(path, record())
    path.write_text(path.read_text().replace("v(q0)", "v(q1)", 1))
    with pytest.raises(MeasurementError):
        counter.read_waveforms(path)


def test_stuck_ck0_fails():
    waveforms = record()
    waveforms["v(ck0)"] = [VDD] * len(waveforms["time"])
    with pytest.raises(MeasurementError):
        counter.figures(waveforms)


def test_record_cut_short_fails():
    waveforms = record()
    keep = int((START + (PERIODS - 0.5) * PERIOD + 100e-12) / 1e-12)
    cut = {name: values[:keep] for name, values in waveforms.items()}
    with pytest.raises(MeasurementError):
        counter.figures(cut)
