"""Known answers for the model's measurements, fits and arithmetic"""

import dataclasses
import json
import math

import numpy as np
import pytest

from levelstamp import model, model_bench
from levelstamp.measure import MeasurementError
from levelstamp.ngspice import SimulationError

STAGE = 100e-12


def ramp(time, edges, high, first_high):
    """A node that toggles at each edge time with a 20 ps linear ramp."""
    level = np.full_like(time, high if first_high else 0.0)
    state = first_high
    for edge in edges:
        source, target = (high, 0.0) if state else (0.0, high)
        fraction = np.clip((time - edge + 10e-12) / 20e-12, 0, 1)
        level = np.where(time >= edge - 10e-12, source + fraction * (target - source), level)
        state = not state
    return level


def ring_nodes(durations, periods=6, start=1e-9, high=1.5):
    """T0 to T3 of a ring from reset whose state k lasts durations[k]."""
    steps = np.resize(durations, 8 * periods)
    moments = start + np.concatenate([[0.0], np.cumsum(steps)])
    time = np.arange(0, moments[-1] + 1e-9, 1e-12)
    nodes = []
    for node in range(4):
        edges = [moment for number, moment in enumerate(moments, 1) if (number - 1) % 4 == node]
        nodes.append(ramp(time, edges, high, first_high=True))
    return time, nodes, moments


# Transitions and state durations

def test_transitions_known_times():
    print("transitions of an even ring")
    time, nodes, moments = ring_nodes([STAGE] * 8)
    found = model.transitions(time, nodes, 0.75)
    assert found == pytest.approx(moments, abs=0.5e-12)


def test_transitions_out_of_order_fail():
    time, nodes, _ = ring_nodes([STAGE] * 8)
    with pytest.raises(MeasurementError):
        model.transitions(time, [nodes[1], nodes[0], nodes[2], nodes[3]], 0.75)


def test_transitions_garbled_or_missing_fail():
    time, nodes, _ = ring_nodes([STAGE] * 8)
    nodes[2] = nodes[2].copy()
    nodes[2][100] = np.nan
    with pytest.raises(MeasurementError):
        model.transitions(time, nodes, 0.75)
    with pytest.raises(MeasurementError):
        model.transitions(time, [nodes[0], nodes[1], nodes[3][:10], nodes[3]], 0.75)


def test_state_durations_show_an_uneven_stage():
    print("state durations with state 3 twice as long")
    durations = [STAGE] * 8
    durations[3] = 2 * STAGE
    time, nodes, _ = ring_nodes(durations)
    found = model.state_durations(model.transitions(time, nodes, 0.75))
    assert found == pytest.approx(durations, abs=0.5e-12)


def test_state_durations_too_few_fail():
    with pytest.raises(MeasurementError):
        model.state_durations(np.arange(20) * STAGE)


def test_effective_start():
    times = 1e-9 + np.arange(40) * STAGE
    times[:4] += 30e-12
    assert model.effective_start(times, np.full(8, STAGE)) == pytest.approx(1e-9, abs=1e-15)


# Stage delay against VDDRO

def test_fit_recovers_a_known_rate():
    print("stage delay fit")
    vddro = [1.5, 1.65, 1.98]
    rate = [1e10 * (0.2 + 0.5 * v + 0.1 * v * v) for v in vddro]
    fit = model.fit_stage_delay(vddro, [1 / value for value in rate])
    assert model.stage_delay_at(fit, 1.8) == pytest.approx(1 / (1e10 * (0.2 + 0.9 + 0.324)), rel=1e-9)
    assert model.stage_delay_at(fit, 1.5) == pytest.approx(1 / rate[0], rel=1e-9)


def test_fit_needs_three_distinct_points():
    with pytest.raises(MeasurementError):
        model.fit_stage_delay([1.5, 1.5, 1.98], [1e-10, 1e-10, 2e-10])
    with pytest.raises(MeasurementError):
        model.fit_stage_delay([1.5, 1.98], [1e-10, 2e-10])
    with pytest.raises(MeasurementError):
        model.fit_stage_delay([1.5, 1.65, 1.98], [1e-10, -1e-10, 2e-10])


def test_interpolate_and_range():
    assert model.interpolate(1.8, [1.65, 1.98, 1.5], [2.0, 4.2, 1.0]) == pytest.approx(2 + 2.2 * 0.15 / 0.33)
    with pytest.raises(MeasurementError):
        model.interpolate(2.1, [1.5, 1.65, 1.98], [1.0, 2.0, 3.0])


# Mismatch and noise

def test_sigma_vth_known_devices():
    print("threshold sigma of the ring's drivers")
    assert model.sigma_vth("pfet", 3.2, 0.15, 5.856e-3) == pytest.approx(5.856e-3 / math.sqrt(0.48))
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 1.6 + 0.965) * (0.001 * 56 / 0.24 + 0.999)
    assert model.sigma_vth("nfet", 1.6, 0.15, 3.356e-3) == pytest.approx(3.356e-3 / math.sqrt(0.24) * factor)
    assert 0.0133 < model.sigma_vth("nfet", 1.6, 0.15, 3.356e-3) < 0.0134
    with pytest.raises(MeasurementError):
        model.sigma_vth("nfet", 0, 0.15, 3.356e-3)


def test_delay_spread_adds_in_quadrature():
    spread = model.delay_spread([(1e-3, 0.01), (-1e-3, 0.01)], 1e-3)
    assert spread == pytest.approx(math.sqrt(2) * 0.01)
    assert model.delay_spread([(1e-3, 0.01)], 2e-3) == pytest.approx(0.005)
    with pytest.raises(MeasurementError):
        model.delay_spread([(1e-3, 0.01)], 0)


def test_white_noise_transition_jitter():
    print("jitter of white noise")
    frequency = np.logspace(6, 13, 2000)
    density = np.full_like(frequency, 4e-12)
    sigma = model.transition_jitter(frequency, density, 1e-3, STAGE)

    # Noise charge over one stage delay: S t_d / 2, with S one-sided
    assert sigma == pytest.approx(math.sqrt(16e-24 * STAGE / 2) / 1e-3, rel=0.02)
    assert model.transition_jitter(frequency, density, 2e-3, STAGE) == pytest.approx(sigma / 2, rel=1e-9)
    assert model.transition_jitter(frequency, 2 * density, 1e-3, STAGE) == pytest.approx(2 * sigma, rel=1e-9)


def test_noise_spectrum_missing_or_garbled_fails():
    frequency = np.logspace(6, 11, 50)
    with pytest.raises(MeasurementError):
        model.transition_jitter(frequency[:1], np.ones(1) * 1e-12, 1e-3, STAGE)
    with pytest.raises(MeasurementError):
        model.transition_jitter(frequency, np.full(50, np.nan), 1e-3, STAGE)
    with pytest.raises(MeasurementError):
        model.transition_jitter(frequency[::-1], np.ones(50) * 1e-12, 1e-3, STAGE)
    with pytest.raises(MeasurementError):
        model.transition_jitter(np.logspace(3, 6, 50), np.ones(50) * 1e-12, 1e-3, STAGE)


def test_accumulated_jitter_grows_with_root_of_the_interval():
    assert model.accumulated_jitter(50e-15, STAGE, 100e-9) == pytest.approx(50e-15 * math.sqrt(1000))
    assert model.accumulated_jitter(50e-15, STAGE, 400e-9) == pytest.approx(2 * 50e-15 * math.sqrt(1000))


# Rounding to whole states and the assembler's arithmetic

def even_ring(offset_lsb=-1.0, shift=0.0, sigma=0.0, shares=None):
    return model.Ring(vddro=1.8, stage_delay=STAGE, shares=np.ones(8) if shares is None else np.asarray(shares, float),
                      start=1e-9, freeze=1e-9 + offset_lsb * STAGE, calibration_shift=shift,
                      transition_sigma=sigma, spread=0.0)


def test_transitions_before_round_to_whole_states():
    print("phase rounding")
    ring = even_ring(offset_lsb=0.0)
    assert ring.transitions_before(-1e-12) == 0
    assert ring.transitions_before(0.5 * STAGE) == 1
    assert ring.transitions_before(10.5 * STAGE) == 11
    assert ring.transitions_before(10.5 * STAGE, calibration=True) == 11
    shifted = even_ring(offset_lsb=0.0, shift=2 * STAGE)
    assert shifted.transitions_before(10.5 * STAGE, calibration=True) == 13
    late = even_ring(offset_lsb=-3.0)
    assert late.transitions_before(10.5 * STAGE) == 8


def test_uneven_state_moves_the_count():
    shares = [1, 1, 1, 2, 1, 1, 1, 0]
    ring = even_ring(offset_lsb=0.0, shares=shares)
    assert ring.transitions_before(3.5 * STAGE) == 4
    assert ring.transitions_before(4.5 * STAGE) == 4
    assert ring.transitions_before(5.5 * STAGE) == 5


def test_edge_is_where_the_count_steps():
    print("edges of transitions")
    shares = [1, 1, 1, 2, 1, 1, 1, 0]
    ring = even_ring(offset_lsb=0.5, shares=shares)
    assert ring.edge(1) == pytest.approx(-0.5 * STAGE)
    assert ring.edge(5) == pytest.approx(4.5 * STAGE)
    assert ring.edge(6) == pytest.approx(5.5 * STAGE)
    assert ring.edge(13) == pytest.approx(12.5 * STAGE)
    for number in [1, 5, 6, 13, 30]:
        assert ring.transitions_before(ring.edge(number) - 0.01 * STAGE) == number - 1
        assert ring.transitions_before(ring.edge(number) + 0.01 * STAGE) == number
    with pytest.raises(MeasurementError):
        ring.edge(0)


def test_later_freeze_moves_the_edge_earlier():
    assert even_ring(offset_lsb=0.6).edge(10) == pytest.approx(even_ring(offset_lsb=0.0).edge(10) - 0.6 * STAGE)


def test_later_rising_freeze_keeps_only_rising_transitions_earlier():
    print("freeze by edge")
    ring = dataclasses.replace(even_ring(offset_lsb=0.0), rise_shift=0.3 * STAGE)
    assert ring.edge(4) == pytest.approx(3 * STAGE)
    assert ring.edge(5) == pytest.approx(3.7 * STAGE)
    assert ring.edge(13) == pytest.approx(11.7 * STAGE)
    assert ring.edge(9) == pytest.approx(8 * STAGE)
    assert ring.transitions_before(3.8 * STAGE) == 5
    assert even_ring(offset_lsb=0.0).transitions_before(3.8 * STAGE) == 4
    assert ring.transitions_before(7.5 * STAGE) == 8
    assert ring.transitions_before(8.5 * STAGE) == 9
    for number in [1, 4, 5, 8, 9, 13, 30]:
        assert ring.transitions_before(ring.edge(number) - 0.01 * STAGE) == number - 1
        assert ring.transitions_before(ring.edge(number) + 0.01 * STAGE) == number
    assert ring.offset_lsb() == pytest.approx(1.15)
    earlier = dataclasses.replace(even_ring(offset_lsb=0.0), rise_shift=-0.3 * STAGE)
    assert earlier.edge(5) == pytest.approx(4.3 * STAGE)
    assert earlier.transitions_before(4.2 * STAGE) == 4


def test_frozen_code_matches_the_count():
    for completed in [0, 1, 7, 8, 9, 2047, 2048, 7000]:
        assert model.frozen_code(completed) == completed


def test_worst_in_both_orders():
    assert model.worst([1.0, -2.0]) == -2.0
    assert model.worst([-2.0, 1.0]) == -2.0
    assert model.worst([2.0, -1.0]) == 2.0
    assert model.worst([-1.0, 2.0]) == 2.0
    with pytest.raises(MeasurementError):
        model.worst([])


def test_calibrated_errors_of_an_ideal_channel():
    print("calibration of an ideal ring")
    errors, code_cal = model.conversion_errors(even_ring(), count=200, offsets=(0, 0))
    assert code_cal == pytest.approx(800e-9 / STAGE, abs=1)
    assert max(abs(errors)) <= 0.6
    assert abs(errors.mean()) < 0.1


def test_channel_offset_moves_the_error_with_its_sign():
    early, _ = model.conversion_errors(even_ring(offset_lsb=0.0), count=200, offsets=(0, 0))
    assert early.mean() == pytest.approx(1.0, abs=0.05)
    corrected, _ = model.conversion_errors(even_ring(offset_lsb=0.0), count=200, offsets=(1, 0))
    assert corrected.mean() == pytest.approx(0.0, abs=0.05)


def test_calibration_offset_scales_the_gain():
    # A calibration code 80 LSB long reads every 60 ns interval 1% short
    errors, code_cal = model.conversion_errors(even_ring(shift=80 * STAGE), count=200, offsets=(0, 0))
    assert code_cal == pytest.approx(8080, abs=1)
    assert errors.mean() == pytest.approx(-600 / 101, abs=0.1)


def test_inl_of_one_long_state():
    shares = np.ones(8)
    shares[3], shares[7] = 1.5, 0.5
    inl = model.transfer_inl(even_ring(shares=shares))
    assert max(abs(inl)) == pytest.approx(0.5, abs=0.01)


def test_code_density_of_an_uneven_ring():
    shares = np.ones(8)
    shares[3], shares[7] = 1.25, 0.75
    counts, dnl = model.code_density(even_ring(shares=shares), 20000)
    fine = model.DENSITY_CODES % 8
    assert np.mean(dnl[fine == 4]) == pytest.approx(0.25, abs=0.05)
    assert np.mean(dnl[fine == 0]) == pytest.approx(-0.25, abs=0.05)
    counts, dnl = model.code_density(even_ring(shares=shares), 20000, offset=-1)
    assert np.mean(dnl[fine == 5]) == pytest.approx(0.25, abs=0.05)
    assert np.mean(dnl[fine == 1]) == pytest.approx(-0.25, abs=0.05)


# Files the model reads

def test_assembler_offsets(tmp_path):
    assert model.assembler_offsets() == (0, 0) or all(isinstance(value, int) for value in model.assembler_offsets())
    source = tmp_path / "assembler.sv"
    source.write_text("parameter int OFFSET = -1,\nparameter int CAL_OFFSET = 2\n")
    assert model.assembler_offsets(source) == (-1, 2)
    source.write_text("parameter int OFFSET = -1\n")
    with pytest.raises(MeasurementError):
        model.assembler_offsets(source)
    with pytest.raises(MeasurementError):
        model.assembler_offsets(tmp_path / "missing.sv")


def test_read_sweep_dnl(tmp_path):
    sweep = tmp_path / "sweep.csv"
    sweep.write_text("# a sweep\nindex,interval_ps,code,dnl_lsb\n0,1,10,\n1,2,11,-0.125\n2,3,11,-0.125\n3,4,12,0.25\n")
    assert model.read_sweep_dnl(sweep) == {3: -0.125, 4: 0.25}
    sweep.write_text("index,interval_ps,code,dnl_lsb\n0,1,ten,0.1\n")
    with pytest.raises(MeasurementError):
        model.read_sweep_dnl(sweep)
    sweep.write_text("something else\n")
    with pytest.raises(MeasurementError):
        model.read_sweep_dnl(sweep)
    with pytest.raises(MeasurementError):
        model.read_sweep_dnl(tmp_path / "missing.csv")


def parameters():
    rings = [{"vddro": vddro, "stage_delay": STAGE, "shares": [1.0] * 8, "start": 1e-9, "freeze": 0.9e-9,
              "freeze_rise": 0.9e-9} for vddro in model_bench.RING_VDDRO]
    noise = [{"vddro": vddro, "transition_sigma": 50e-15, "spread": 0.01} for vddro in model_bench.NOISE_VDDRO]
    return {"corner": "tt", "vddro": 1.8, "fit": [1 / STAGE, 0, 0], "rings": rings, "noise": noise,
            "calibration_shift": 0.0}


def test_ring_at_reads_parameters(tmp_path):
    ring = model.ring_at(parameters(), 1.8)
    assert ring.stage_delay == pytest.approx(STAGE)
    assert ring.offset_lsb() == pytest.approx(0.0)
    assert ring.offset_lsb(calibration=True) == pytest.approx(0.0)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    assert model.read_parameters(path)["corner"] == "tt"


def test_incomplete_or_garbled_parameters_fail(tmp_path):
    broken = parameters()
    del broken["noise"]
    with pytest.raises(MeasurementError):
        model.ring_at(broken, 1.8)
    broken = parameters()
    broken["rings"][0]["shares"] = [1.0] * 7
    with pytest.raises(MeasurementError):
        model.ring_at(broken, 1.5)
    broken = parameters()
    del broken["rings"][1]["freeze_rise"]
    with pytest.raises(MeasurementError):
        model.ring_at(broken, 1.8)
    path = tmp_path / "parameters.json"
    path.write_text("{not json")
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_main_records_and_fails_on_missing_parameters(tmp_path, capsys):
    out = tmp_path / "calib.txt"
    assert model.main(["calib", str(tmp_path / "missing.json"), "--out", str(out), "--command", "make calib"]) == 1
    assert out.read_text().startswith("# make calib\n")


# The bench's readers of ngspice output

class Printer:
    def __init__(self, reply, vectors=None):
        self.lines, self.reply, self.vectors = [], reply, vectors or {}

    def command(self, text):
        self.lines += self.reply

    def vector(self, name):
        if name not in self.vectors:
            raise SimulationError(f"no vector {name}")
        return self.vectors[name]


def test_printed_value_and_missing_output():
    assert model_bench.printed(Printer(["i(vhold_q) = -5.60805e-04"]), "i(vhold_q)") == pytest.approx(-5.60805e-4)
    with pytest.raises(SimulationError):
        model_bench.printed(Printer(["Error: no such vector"]), "i(vhold_q)")
    with pytest.raises(SimulationError):
        model_bench.printed(Printer(["i(vhold_q) = nonsense"]), "i(vhold_q)")


def stepped_nodes(changes, time):
    """Nodes T0 to T3 from reset (all high), each with its list of (time, level) changes."""
    found = []
    for node in range(4):
        values = np.full(len(time), 1.5)
        for moment, level in changes.get(node, []):
            values[time >= moment] = level
        found.append(values)
    return found


def test_count_transitions_over_a_period_and_a_half():
    time = np.linspace(0, 20, 2001)
    falls = {node: [(1 + node, 0.0)] for node in range(4)}
    assert model.count_transitions(time, stepped_nodes(falls, time), 0.75) == 4
    both = {node: [(1 + node, 0.0), (5 + node, 1.5)] for node in range(4)}
    both[0].append((9, 0.0))
    assert model.count_transitions(time, stepped_nodes(both, time), 0.75) == 9


def test_count_transitions_drops_a_transition_that_falls_back():
    time = np.linspace(0, 20, 2001)
    changes = {node: [(1 + node, 0.0)] for node in range(3)}
    changes[3] = [(4, 0.0), (4.5, 1.5)]
    assert model.count_transitions(time, stepped_nodes(changes, time), 0.75) == 3


def test_count_transitions_out_of_order_or_garbled_fails():
    time = np.linspace(0, 20, 2001)
    with pytest.raises(MeasurementError):
        model.count_transitions(time, stepped_nodes({1: [(1, 0.0)]}, time), 0.75)
    nodes = stepped_nodes({}, time)
    nodes[2] = nodes[2][:-5]
    with pytest.raises(MeasurementError):
        model.count_transitions(time, nodes, 0.75)


def test_completed_reads_the_whole_run():
    time = np.linspace(0, 20, 2001)
    changes = {node: [(1 + node, 0.0), (5 + node, 1.5)] for node in range(4)}
    vectors = {f"xdut.xcore.t{node}": values for node, values in enumerate(stepped_nodes(changes, time))}
    vectors["time"] = time
    assert model_bench.completed(Printer([], vectors), 1.5) == 8
    with pytest.raises(SimulationError):
        model_bench.completed(Printer([], {"time": time}), 1.5)


def test_kit_coefficients(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                      "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {models}\n")
    assert model_bench.kit_coefficients(header) == {"nfet": 3.356e-3, "pfet": 5.856e-3}
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    with pytest.raises(MeasurementError):
        model_bench.kit_coefficients(header)
    header.write_text("* tt\n")
    with pytest.raises(MeasurementError):
        model_bench.kit_coefficients(header)
