"""Block simulations behind the error and noise model"""

import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import conversions, model
from .measure import MeasurementError
from .ngspice import SimulationError, Simulator

ROOT = Path(__file__).resolve().parent.parent

RING_VDDRO = (1.5, 1.65, 1.98)
NOISE_VDDRO = (1.5, 1.65, 1.8, 1.98)
CHANNEL_VDDRO = 1.8

# Ring runs on the channel without its assembler: photon at PHOTON, then the ring is mapped over MAPPED periods
# after its first, and the freeze is bisected on a transition after the mapped ones. A stopped
# ring is read SETTLE stage delays after STOPPED rises.
PHOTON = conversions.PHOTON
MAPPED = 2
PROBE_LEAD = 5
BISECTIONS = 4
SETTLE = 5
FORK_LEAD = 100e-12
STEP = 1e-9

# The model's code is held to the transistors' a quarter of an LSB either side of a predicted edge
QUARTER = 0.25

# The ring's period converges within 0.5% at a 25 ps step and reads 3% long at 1 ns
TMAX = "25p"

# Path runs: a normal conversion of NORMAL_INTERVAL, and a calibration's first STOP edge at CAL_FIRST
NORMAL_INTERVAL = 3e-9
CAL_FIRST = 3e-9

# Channel run: T0 rises 2 to 22, as the lsb bench takes them
CHANNEL_RISES = (2, 22)

RING_PROBES = ["xdut.xcore.t0", "xdut.xcore.t1", "xdut.xcore.t2", "xdut.xcore.t3", "xdut.spkn", "stop"]
STAGE = "xstage"
NOISE_DEVICES = {
    "q": [("xn1", "nfet"), ("xn2", "nfet"), ("xk1", "nfet"), ("xk2", "pfet")],
    "qb": [("xp3", "pfet"), ("xp4", "pfet"), ("xk3", "nfet"), ("xk4", "pfet")],
}
THRESHOLD_STEP = 0.01
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


BEGUN = time.perf_counter()


def log(text):
    print(f"model: {text} ({time.perf_counter() - BEGUN:.0f} s)", file=sys.stderr, flush=True)


def printed(simulator, expression):
    """The value that ngspice prints for one expression."""
    start = len(simulator.lines)
    simulator.command(f"print {expression}")
    for line in simulator.lines[start:]:
        match = re.match(rf"\s*\S+\s*=\s*{NUMBER}\s*$", line)
        if match:
            return float(match[1])
    raise SimulationError(f"no value printed for {expression}")


def vectors(simulator, names):
    return simulator.vector("time"), {name: simulator.vector(name) for name in names}


def first(times, what):
    if len(times) == 0:
        raise MeasurementError(f"no {what} in the run")
    return float(times[0])


# Ring runs

def ring_transitions(simulator, vddro):
    time, probe = vectors(simulator, RING_PROBES)
    nodes = [probe[f"xdut.xcore.t{node}"] for node in range(4)]
    photon = first(conversions.crossings(time, probe["xdut.spkn"], simulator.vdd / 2, False), "fall of SPKN")
    return model.transitions(time, nodes, vddro / 2) - photon, photon, time, probe


def completed(simulator, vddro):
    """Transitions completed from reset, counted on the ring nodes over the whole run.

    The stop path and the ring's enable take several stage delays at a fast VDDRO, so the phase
    alone (modulo 8) can name the wrong period. A transition caught at the freeze may cross
    mid-rail and fall back; such a pair of crossings counts as none. A transition still on its
    way to a rail at the end counts on the side of mid-rail that it has reached."""
    time = np.asarray(simulator.vector("time"))
    nodes = [np.asarray(simulator.vector(f"xdut.xcore.t{node}")) for node in range(4)]
    return model.count_transitions(time, nodes, vddro / 2)


def start_ring(simulator, vddro):
    """Start a run of the ring at VDDRO with no stop, paused a step after the photon."""
    simulator.command(f"alter vddro dc = {vddro}")
    simulator.command(f"alter @vstop_in[pulse] = [ 0 {simulator.vdd} 1 30p 30p 1n 2 ]")
    simulator.command("delete all")
    simulator.command(f"stop when time > {PHOTON + STEP:.6e}")
    simulator.command(f"tran 10p 1u 0 {TMAX}")


def stopped(simulator, vddro, stop, settle):
    """Transitions completed and the STOP pin's rise, in a fork of the paused run whose STOP source
    starts its edge at stop and which runs on to settle."""
    def work(child):
        child.command(f"alter @vstop_in[pulse] = [ 0 {simulator.vdd} {stop:.9e} 30p 30p 1n 2 ]")
        child.pause_after(settle)
        time, probe = vectors(child, ["stop"])
        pin = first(conversions.crossings(time, probe["stop"], simulator.vdd / 2, True), "rise of STOP")
        return [completed(child, vddro), pin]
    done, pin = simulator.fork(work)
    return int(done), pin


def ring_run(simulator, vddro, stop_delay):
    """Stage durations, start and freeze of the ring at one VDDRO, started and stopped by the trigger."""
    start_ring(simulator, vddro)

    # Map the free-running ring
    needed = model.STATES * (MAPPED + 1) + 1
    while True:
        times, photon, _, _ = ring_transitions(simulator, vddro)
        if len(times) >= needed:
            break
        if simulator.time() > PHOTON + 60e-9:
            raise MeasurementError(f"the ring made {len(times)} transitions in 60 ns at VDDRO {vddro} V")
        simulator.pause_after(simulator.time() + STEP)
    times = times[:needed]
    durations = model.state_durations(times)
    start = model.effective_start(times, durations)
    stage_delay = float(durations.mean())
    log(f"VDDRO {vddro} V: stage delay {stage_delay * 1e12:.2f} ps, start {start * 1e12:.1f} ps, "
        f"states {' '.join(f'{value * 1e12:.1f}' for value in durations)} ps")

    # Probe once for the transitions that a STOP completes, then bisect the next one's STOP time
    def due(number):
        return start + float(np.sum(np.resize(durations, number - 1)))

    # The STOP source leads the STOP pin by its driver's delay, so the freeze is timed at the pin
    leads = []

    def outcome(stop):
        done, pin = stopped(simulator, vddro, photon + stop, photon + stop + stop_delay + max(SETTLE * stage_delay, 2e-9))
        leads.append(pin - photon - stop)
        return done

    def freeze_of(target, step):
        """The freeze delay at the STOP pin of the transition that a stop some stage delays before
        transition target first keeps, bisected; target moves on by step until it is ahead of the run."""
        while photon + due(target) - stop_delay - PROBE_LEAD * stage_delay - FORK_LEAD < simulator.time() + FORK_LEAD:
            target += step
        probe_stop = due(target) - stop_delay - PROBE_LEAD * stage_delay
        simulator.pause_after(photon + probe_stop - 2 * FORK_LEAD)
        done = outcome(probe_stop)
        low, high = probe_stop - 0.3 * stage_delay, probe_stop + due(done + 1) - due(done) + 0.3 * stage_delay
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            low, high = (low, middle) if outcome(middle) > done else (middle, high)
        edge = (low + high) / 2
        if min(edge - probe_stop + 0.3 * stage_delay, probe_stop + due(done + 1) - due(done) + 0.3 * stage_delay - edge) < 0.02 * stage_delay:
            raise MeasurementError(f"transition {done + 1} does not change inside the bisection window at VDDRO {vddro} V")
        return target, done + 1, due(done + 1) - edge

    # Bisect a falling and then a rising transition, four transitions apart, because the enable
    # gates the NMOS and the PMOS of the stages at different moments
    target, number, freeze = freeze_of(needed, 1)
    _, second, second_freeze = freeze_of(target + 4, 8)

    def rising(number):
        return (number - 1) % model.STATES in model.RISING

    if rising(number) == rising(second):
        raise MeasurementError(f"transitions {number} and {second} move the same way at VDDRO {vddro} V")
    if rising(number):
        number, second, freeze, second_freeze = second, number, second_freeze, freeze

    # Average the driver's delay, whose pin crossing moves by a few ps with the solver's steps
    lead = float(np.mean(leads))
    if max(leads) - min(leads) > 0.1 * stage_delay:
        raise MeasurementError(f"the STOP driver's delay moves by {(max(leads) - min(leads)) * 1e12:.2f} ps between runs")
    freeze, freeze_rise = freeze - lead, second_freeze - lead
    log(f"VDDRO {vddro} V: transitions {number} (falling) and {second} (rising) complete for STOP rising at its pin "
        f"up to {freeze * 1e12:.1f} and {freeze_rise * 1e12:.1f} ps before them (the driver's delay "
        f"{lead * 1e12:.1f} ps, spread {(max(leads) - min(leads)) * 1e12:.1f} ps)")
    return {"vddro": vddro, "stage_delay": stage_delay, "durations": durations.tolist(),
            "shares": (durations / stage_delay).tolist(), "start": start, "freeze": freeze, "freeze_rise": freeze_rise,
            "stop_lead": lead}


# The model against one transistor conversion either side of a predicted edge

def model_check(simulator, ring, lead, stop_delay, offset):
    """Transistor conversions a quarter LSB either side of the model's edge of one transition whose
    codes differ from the model's, at the ring's VDDRO.

    Each interval is measured from SPKN falling to STOP rising at its pin, and the model's code is
    taken at that interval, so the check holds the model's stop timing to a quarter LSB."""
    vddro, stage_delay = ring.vddro, ring.stage_delay
    start_ring(simulator, vddro)
    time, probe = vectors(simulator, ["xdut.spkn"])
    photon = first(conversions.crossings(time, probe["xdut.spkn"], simulator.vdd / 2, False), "fall of SPKN")

    # Take the first transition whose early conversion is still ahead of the paused run
    number = 1
    while photon + ring.edge(number) - QUARTER * stage_delay - lead - FORK_LEAD < simulator.time() + FORK_LEAD:
        number += 1
    simulator.pause_after(photon + ring.edge(number) - QUARTER * stage_delay - lead - FORK_LEAD)

    misses = 0
    for side in (-QUARTER, QUARTER):
        target = ring.edge(number) + side * stage_delay
        done, pin = stopped(simulator, vddro, photon + target - lead,
                            photon + target + stop_delay + max(SETTLE * stage_delay, 2e-9))
        interval = pin - photon
        read = model.frozen_code(done) - offset
        predicted = model.frozen_code(ring.transitions_before(interval)) - offset
        misses += read != predicted
        log(f"VDDRO {vddro} V: STOP {interval * 1e12:.2f} ps after SPKN, {side:+.2f} LSB from the model's edge of "
            f"transition {number}, reads code {read} where the model reads {predicted}")
    return misses


# Path runs

def edge_after(time, values, level, rising, after, what):
    found = conversions.crossings(time, values, level, rising)
    return first(found[found > after], what)


def path_delays(simulator):
    """Trigger delays from SPKN to STARTED and from STOP to STOPPED, and the calibration mode's difference, on quench and trigger alone.

    The stop flip-flop sees the same D and load in both modes, so the calibration stop delay is
    the normal one plus the difference of the STOP-to-STOPCLK delays, taken at the first STOP
    edge of a calibration. That edge comes after a long idle, as the 16th does after a 50 ns STOP
    period, and the run needs no 16 periods."""
    half = simulator.vdd / 2
    probes = ["spkn", "started", "stopped", "stop", "xtrigger.stopclk"]

    # Normal mode
    simulator.command("alter vcal_in dc = 0")
    simulator.command(f"alter @vstop_in[pulse] = [ 0 {simulator.vdd} {PHOTON + NORMAL_INTERVAL:.6e} 30p 30p 1n 2 ]")
    simulator.command("delete all")
    simulator.command(f"tran 10p {PHOTON + NORMAL_INTERVAL + 2e-9:.6e} 0 {TMAX}")
    time, probe = vectors(simulator, probes)
    photon = first(conversions.crossings(time, probe["spkn"], half, False), "fall of SPKN")
    stop = first(conversions.crossings(time, probe["stop"], half, True), "rise of STOP")
    start = edge_after(time, probe["started"], half, True, photon, "rise of STARTED") - photon
    end = edge_after(time, probe["stopped"], half, True, stop, "rise of STOPPED") - stop
    clock = edge_after(time, probe["xtrigger.stopclk"], half, True, stop, "rise of STOPCLK") - stop

    # Calibration mode from its first STOP edge, CAL set while R is high
    simulator.command(f"alter vcal_in dc = {simulator.vdd}")
    simulator.command(f"alter @vstop_in[pulse] = [ 0 {simulator.vdd} {CAL_FIRST:.6e} 30p 30p 1n 2 ]")
    simulator.command("delete all")
    simulator.command(f"tran 10p {CAL_FIRST + 2e-9:.6e} 0 {TMAX}")
    time, probe = vectors(simulator, probes)
    edge = first(conversions.crossings(time, probe["stop"], half, True), "rise of STOP in calibration")
    cal_start = edge_after(time, probe["started"], half, True, edge, "rise of STARTED in calibration") - edge
    cal_clock = edge_after(time, probe["xtrigger.stopclk"], half, True, edge, "rise of STOPCLK in calibration") - edge
    simulator.command("alter vcal_in dc = 0")
    cal_end = end + cal_clock - clock
    found = {"start": start, "stop": end, "cal_start": cal_start, "cal_stop": cal_end,
             "calibration_shift": (cal_end - end) - (cal_start - start)}
    log("paths: " + ", ".join(f"{name} {value * 1e12:.2f} ps" for name, value in found.items()))
    return found


# Noise and mismatch of one stage

def kit_coefficients(header):
    """Threshold mismatch coefficients (V um) of nfet_01v8 and pfet_01v8 from the kit that the header includes."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\.include\s+(\S*models_global\.spice)", line)
        if match:
            text = Path(match[1]).read_text()
            found = {}
            for kind in ["nfet", "pfet"]:
                value = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_01v8\s*=\s*{NUMBER}", text)
                if not value:
                    raise MeasurementError(f"no mismatch coefficient of {kind}_01v8 in {match[1]}")
                found[kind] = float(value[1])
            return found
    raise MeasurementError("the header includes no models_global.spice")


def stage_noise(simulator, vddro, coefficients):
    """Drive current, noise and threshold sensitivity of one stage at its switching point."""
    for source in ["vddro", "ven", "va"]:
        simulator.command(f"alter {source} dc = {vddro}")
    for source in ["vhold_q", "vhold_qb"]:
        simulator.command(f"alter {source} dc = {vddro / 2}")
    simulator.command("op")
    current = {"q": -printed(simulator, "i(vhold_q)"), "qb": printed(simulator, "i(vhold_qb)")}
    if min(current.values()) <= 0:
        raise MeasurementError(f"the stage does not drive its outputs at VDDRO {vddro} V: {current}")

    # Noise current into each output
    spectra = {}
    for node, source in [("q", "iprobe_q"), ("qb", "iprobe_qb")]:
        simulator.command("destroy all")
        simulator.command(f"noise v({node}) {source} dec 20 1e6 1e11")
        simulator.command("setplot noise1")
        spectra[node] = (simulator.vector("frequency"), simulator.vector("inoise_spectrum"))

    # Threshold steps, one device at a time
    sensitivities = []
    for node, devices in NOISE_DEVICES.items():
        for name, kind in devices:
            device = f"@m.{STAGE}.{name}.msky130_fd_pr__{kind}_01v8"
            base = printed(simulator, f"{device}[delvto]")
            width, length = printed(simulator, f"{device}[w]") * 1e6, printed(simulator, f"{device}[l]") * 1e6
            simulator.command(f"alter {device}[delvto] = {base + THRESHOLD_STEP}")
            simulator.command("op")
            moved = -printed(simulator, "i(vhold_q)") if node == "q" else printed(simulator, "i(vhold_qb)")
            simulator.command(f"alter {device}[delvto] = {base}")
            slope = (moved - current[node]) / THRESHOLD_STEP
            sensitivities.append((slope, model.sigma_vth(kind, width, length, coefficients[kind])))
    return current, spectra, sensitivities


def noise_runs(simulator, fit, coefficients):
    found = []
    for vddro in NOISE_VDDRO:
        current, spectra, sensitivities = stage_noise(simulator, vddro, coefficients)
        stage_delay = model.stage_delay_at(fit, vddro)
        drive = current["q"] + current["qb"]

        # Both outputs move at once, so the crossing sees their noise charges over their summed currents
        sigmas = [model.transition_jitter(*spectra[node], drive, stage_delay) for node in spectra]
        transition_sigma = math.hypot(*sigmas)
        spread = model.delay_spread(sensitivities, drive)
        found.append({"vddro": vddro, "current": current, "transition_sigma": transition_sigma, "spread": spread,
                      "jitter_100ns": model.accumulated_jitter(transition_sigma, stage_delay)})
        log(f"VDDRO {vddro} V: drive {current['q'] * 1e6:.0f} and {current['qb'] * 1e6:.0f} uA, transition "
            f"jitter {transition_sigma * 1e15:.1f} fs, stage spread {spread * 100:.2f}%")
    return found


# Whole channel at 1.8 V

def channel_lsb(simulator):
    """The LSB from T0 rises 2 to 22 of the whole channel at 1.8 V, as the lsb bench takes it."""
    simulator.command(f"alter vddro dc = {CHANNEL_VDDRO}")
    simulator.command(f"alter @vstop_in[pulse] = [ 0 {simulator.vdd} 1 30p 30p 1n 2 ]")
    simulator.command("delete all")
    simulator.command(f"stop when time > {PHOTON + 16e-9:.6e}")
    simulator.command("tran 10p 1u 0 1n")
    low, high = CHANNEL_RISES
    while True:
        rises = conversions.crossings(simulator.vector("time"), simulator.vector("xdut.xcore.t0"), CHANNEL_VDDRO / 2, True)
        if len(rises) >= high:
            break
        if simulator.time() > PHOTON + 60e-9:
            raise MeasurementError(f"T0 rose {len(rises)} times in 60 ns of the channel run, {high} are needed")
        simulator.pause_after(simulator.time() + STEP / 2)
    return (rises[high - 1] - rises[low - 1]) / (high - low) / model.STATES


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        corner_vddro = float(os.environ["SIGNOFF_VDDRO"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} is not set or not a number; run this through signoff", file=sys.stderr)
        return 1
    log(f"corner {corner}")
    try:
        simulator = Simulator(log=folder / "ngspice.log")
        simulator.vdd = vdd
        for setting in ["num_threads=1", "ng_nomodcheck", "ngbehavior=hsa"]:
            simulator.command(f"set {setting}")

        # Trigger paths in both modes on quench and trigger alone
        (folder / "model_paths.sp").write_text(conversions.bench_deck("model_paths.sp", header, netlist, "model trigger paths"))
        simulator.command(f"source {folder / 'model_paths.sp'}")
        simulator.command("save v(spkn) v(started) v(stopped) v(stop) v(xtrigger.stopclk)")
        paths = path_delays(simulator)

        # Ring runs on the channel without its assembler
        (folder / "model_ring.sp").write_text(conversions.bench_deck("model_ring.sp", header, netlist, "model ring"))
        simulator.command(f"source {folder / 'model_ring.sp'}")
        simulator.command("save " + " ".join(f"v({name})" for name in RING_PROBES))
        rings = [ring_run(simulator, vddro, paths["stop"]) for vddro in RING_VDDRO]
        fit = model.fit_stage_delay([run["vddro"] for run in rings], [run["stage_delay"] for run in rings])

        # The whole channel at 1.8 V, as the lsb bench runs it, its assembler idle
        (folder / "model_channel.sp").write_text(conversions.deck(header, netlist))
        simulator.command(f"source {folder / 'model_channel.sp'}")
        simulator.command("save v(xdut.xcore.t0)")
        conversions.Channel(simulator, vdd).place(1.0, 1.0 + conversions.LATCH_WAIT)
        transistor_lsb = channel_lsb(simulator)
        log(f"channel at {CHANNEL_VDDRO} V: LSB {transistor_lsb * 1e12:.2f} ps")

        # One stage at its switching point
        (folder / "model_noise.sp").write_text(conversions.bench_deck("model_noise.sp", header, netlist, "model stage noise"))
        simulator.command(f"source {folder / 'model_noise.sp'}")
        noise = noise_runs(simulator, fit, kit_coefficients(header))
        parameters = {"corner": corner, "vddro": corner_vddro, "fit": fit, "rings": rings, "noise": noise,
                      "calibration_shift": paths["calibration_shift"], "paths": paths, "transistor_lsb": transistor_lsb}
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))

        # The model's code against two ring runs at the corner's VDDRO
        simulator.command(f"source {folder / 'model_ring.sp'}")
        simulator.command("save " + " ".join(f"v({name})" for name in RING_PROBES))
        lead = float(np.mean([run["stop_lead"] for run in rings]))
        code_misses = model_check(simulator, model.ring_at(parameters, corner_vddro), lead, paths["stop"],
                                  model.assembler_offsets()[0])
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Model figures
    try:
        model_lsb = model.stage_delay_at(fit, CHANNEL_VDDRO)
        worst = []
        for vddro in model.CALIBRATION_VDDRO:
            ring = model.with_mismatch(model.ring_at(parameters, vddro))
            errors, code_cal = model.conversion_errors(ring)
            log(f"VDDRO {vddro} V: code_cal {code_cal}, offset {ring.offset_lsb():.2f} LSB, "
                f"calibration offset {ring.offset_lsb(True):.2f} LSB, worst error {model.worst(errors):+.3f} LSB")
            worst.append(model.worst(errors))
        jitter = model.ring_at(parameters, corner_vddro)
        jitter_ps = model.accumulated_jitter(jitter.transition_sigma, jitter.stage_delay) * 1e12
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model_lsb_ps = {model_lsb * 1e12:.3f}")
    print(f"transistor_lsb_ps = {transistor_lsb * 1e12:.3f}")
    print(f"lsb_error_pct = {abs(model_lsb / transistor_lsb - 1) * 100:.4g}")
    print(f"cal_error_lsb = {abs(model.worst(worst)):.4g}")
    print(f"code_misses = {code_misses}")
    print(f"jitter_ps = {jitter_ps:.4g}")
    print("jitter_ps is an estimate from .noise of one stage at its switching point", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
