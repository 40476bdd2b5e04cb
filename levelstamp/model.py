"""Error and noise model of the channel"""

import argparse
import dataclasses
import io
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import arithmetic
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

STOP_PERIOD_PS = 50_000
INTERVAL = 60e-9
JITTER_INTERVAL = 100e-9
CALIBRATION_VDDRO = (1.5, 1.65, 1.8, 1.98)
CONVERSIONS = 1000
SEED = 2024
FULL_SCALE = 2047
DENSITY_CODES = np.arange(8, FULL_SCALE - 8)
STATES = 8

# Johnson states T0 T1 T2 T3 of phase p, from the reset state p = 4
JOHNSON = ["0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001"]

# States (n - 1) mod 8 after which transition n lowers its node, and after which it raises it
FALLING = (0, 1, 2, 3)
RISING = (4, 5, 6, 7)

# The nfet_01v8 subcircuit of the kit scales its threshold mismatch by this factor of L and W
# (in um), and the pfet_01v8 does not.
NFET_FACTOR = ((0.008, 8, 0.992), (0.035, 7, 0.965), (0.001, 56, 0.999))


# Transitions of the ring nodes

def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, by linear interpolation."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def node_crossings(time, nodes, level):
    """Mid-rail crossings (time, node, rising) of T0 to T3 in time order."""
    events = []
    for node, values in enumerate(nodes):
        values = np.asarray(values)
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise MeasurementError(f"T{node} is missing or garbled")
        events += [(moment, node, False) for moment in crossings(time, values, level, False)]
        events += [(moment, node, True) for moment in crossings(time, values, level, True)]
    return sorted(events)


def check_johnson_order(events):
    """Transition n (from 1) must move T((n-1) mod 4), falling on even passes of the four nodes."""
    for number, (moment, node, rising) in enumerate(events, 1):
        if node != (number - 1) % 4 or rising != (((number - 1) // 4) % 2 == 1):
            raise MeasurementError(f"transition {number} at {moment:.4e} s moves T{node} out of Johnson order")


def transitions(time, nodes, level):
    """Mid-rail transition times of T0 to T3, checked against the Johnson order from reset."""
    events = node_crossings(time, nodes, level)
    check_johnson_order(events)
    return np.array([moment for moment, _, _ in events])


def count_transitions(time, nodes, level):
    """Johnson transitions of T0 to T3 from reset to the end of a run.

    A crossing that the next crossing of the same node undoes, a transition caught at the freeze
    and regenerated back, counts as none."""
    kept = []
    for moment, node, rising in node_crossings(time, nodes, level):
        if kept and kept[-1][1] == node and kept[-1][2] != rising:
            kept.pop()
        else:
            kept.append((moment, node, rising))
    check_johnson_order(kept)
    return len(kept)


def state_durations(times, skip=1):
    """Mean duration of each of the eight states over the whole periods after the first skip.

    State k is the one after transition n with (n - 1) mod 8 = k."""
    periods = (len(times) - 1) // STATES - skip
    if periods < 2:
        raise MeasurementError(f"{len(times)} transitions are too few for the state durations")
    steps = np.diff(times)[STATES * skip:STATES * (skip + periods)]
    return steps.reshape(periods, STATES).mean(axis=0)


def effective_start(times, durations, skip=1):
    """Time of transition 1 that puts the steady transitions after the first skip periods in place."""
    cumulative = np.concatenate([[0.0], np.cumsum(np.resize(durations, len(times) - 1))])
    late = slice(STATES * skip, None)
    return float(np.mean(times[late] - cumulative[late]))


# Stage delay against VDDRO

def fit_stage_delay(vddro, stage_delay):
    """Coefficients (a, b, c) of the stage rate 1/t_d = a + b V + c V^2, least squares."""
    vddro, stage_delay = np.asarray(vddro, float), np.asarray(stage_delay, float)
    if len(vddro) < 3 or len(set(vddro)) != len(vddro) or np.any(stage_delay <= 0):
        raise MeasurementError("the fit needs three distinct VDDRO values with positive stage delays")
    return tuple(np.polyfit(vddro, 1 / stage_delay, 2)[::-1])


def stage_delay_at(fit, vddro):
    a, b, c = fit
    rate = a + b * vddro + c * vddro ** 2
    if rate <= 0:
        raise MeasurementError(f"the fit gives no stage delay at VDDRO {vddro} V")
    return 1 / rate


def interpolate(vddro, points, values):
    """Linear interpolation over VDDRO, each value an array or a number."""
    points = np.asarray(points, float)
    values = np.asarray(values, float)
    if not points.min() - 1e-9 <= vddro <= points.max() + 1e-9:
        raise MeasurementError(f"VDDRO {vddro} V is outside the simulated {points.min()} to {points.max()} V")
    order = np.argsort(points)
    points, values = points[order], values[order]
    upper = min(max(int(np.searchsorted(points, vddro)), 1), len(points) - 1)
    share = (vddro - points[upper - 1]) / (points[upper] - points[upper - 1])
    return values[upper - 1] + share * (values[upper] - values[upper - 1])


# Stage-delay spread from the kit's threshold mismatch

def sigma_vth(kind, width, length, coefficient):
    """Threshold sigma in V of one device of width and length in um, from the kit's coefficient."""
    if width <= 0 or length <= 0:
        raise MeasurementError(f"device of {width} by {length} um")
    sigma = coefficient / math.sqrt(width * length)
    if kind == "nfet":
        for slope, scale, base in NFET_FACTOR:
            size = {8: length, 7: width, 56: width * length}[scale]
            sigma *= slope * scale / size + base
    return sigma


def delay_spread(sensitivities, current):
    """Relative sigma of a stage delay from (dI/dVth, sigma Vth) of each device and the drive I."""
    if current <= 0:
        raise MeasurementError("the stage drive current must be positive")
    return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in sensitivities)) / current


# Jitter from the noise current at the switching point

def transition_jitter(frequency, noise_current, current, stage_delay, lowest=1 / JITTER_INTERVAL):
    """Timing sigma of one transition in s, from the noise current density (A/rtHz) at each frequency.

    The noise charge of a transition is the noise current integrated over one stage delay, so its
    spectrum is weighted by |sin(pi f t_d) / (pi f)|^2. Frequencies below 1 / 100 ns are left out."""
    frequency, noise_current = np.asarray(frequency, float), np.asarray(noise_current, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(noise_current)):
        raise MeasurementError("the noise spectrum is missing or garbled")
    if np.any(noise_current < 0) or current <= 0 or stage_delay <= 0:
        raise MeasurementError("negative noise, current or stage delay")
    keep = frequency >= lowest
    if keep.sum() < 2:
        raise MeasurementError("the noise spectrum does not reach above 1 / 100 ns")
    window = (np.sin(np.pi * frequency * stage_delay) / (np.pi * frequency)) ** 2
    charge = np.trapezoid(noise_current[keep] ** 2 * window[keep], frequency[keep])
    return math.sqrt(charge) / current


def accumulated_jitter(transition_sigma, stage_delay, interval=JITTER_INTERVAL):
    """Sigma after an interval of independent transitions, one every stage delay."""
    return transition_sigma * math.sqrt(interval / stage_delay)


# The ring at one VDDRO

@dataclasses.dataclass
class Ring:
    vddro: float
    stage_delay: float
    shares: np.ndarray
    start: float
    freeze: float
    calibration_shift: float
    transition_sigma: float
    spread: float
    rise_shift: float = 0.0

    def kept(self, position, states):
        """Transitions n in the given states ((n - 1) mod 8) whose steady place lies below position, in stage delays."""
        if position <= 0:
            return 0
        periods = math.floor(position / STATES)
        rest = position - STATES * periods
        edges = np.concatenate([[0.0], np.cumsum(self.shares)[:-1]])[list(states)]
        return len(states) * periods + int(np.count_nonzero(edges < rest))

    def transitions_before(self, interval, calibration=False, noise=0.0):
        """Completed transitions when STOP rises interval after SPKN falls, the phase rounded to a whole state.

        A rising transition is kept for a stop rise_shift later than a falling one."""
        reach = interval + self.freeze + noise - self.start
        if calibration:
            reach += self.calibration_shift
        return (self.kept(reach / self.stage_delay, FALLING)
                + self.kept((reach + self.rise_shift) / self.stage_delay, RISING))

    def edge(self, number):
        """Interval from SPKN falling to STOP rising at its pin at which transition number (from 1) is just kept."""
        if number < 1:
            raise MeasurementError(f"there is no transition {number}")
        freeze = self.freeze + (self.rise_shift if (number - 1) % STATES in RISING else 0.0)
        return self.start - freeze + self.stage_delay * float(np.sum(np.resize(self.shares, number - 1)))

    def offset_lsb(self, calibration=False):
        """Code position of a zero interval in LSB, as the assembler's offsets count it, the mean of both edges."""
        shift = self.calibration_shift if calibration else 0.0
        return 1 + (self.freeze + self.rise_shift / 2 + shift - self.start) / self.stage_delay


def frozen_code(completed):
    """The assembler's raw code for a ring frozen after this many transitions from reset."""
    state = JOHNSON[(4 + completed) % STATES]
    ph0, ph1, ph2, ck0 = (int(bit) for bit in state)
    fine = arithmetic.fine_phase(ph0, ph1, ph2, ck0)
    periods = completed // STATES
    counter = 1 << arithmetic.COUNTER_BITS
    return arithmetic.raw_code(periods % counter, fine, periods // counter)


def assembler_offsets(path=ROOT / "rtl" / "assembler.sv"):
    """The OFFSET and CAL_OFFSET parameters of the assembler."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"no assembler source: {error}") from None
    found = {}
    for name in ["OFFSET", "CAL_OFFSET"]:
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(-?\d+)", text)
        if not match:
            raise MeasurementError(f"{path}: no parameter {name}")
        found[name] = int(match[1])
    return found["OFFSET"], found["CAL_OFFSET"]


# Calibration and conversion

def calibrate(ring, random, cal_offset):
    """Code of one calibration conversion of 16 STOP periods, less CAL_OFFSET."""
    interval = arithmetic.PERIODS_PER_CALIBRATION * STOP_PERIOD_PS * 1e-12
    noise = random.normal(0, accumulated_jitter(ring.transition_sigma, ring.stage_delay, interval))
    return frozen_code(ring.transitions_before(interval, calibration=True, noise=noise)) - cal_offset


def conversion_errors(ring, count=CONVERSIONS, seed=SEED, interval=INTERVAL, offsets=None):
    """Errors in LSB of count intervals at random ring phases after one calibration, with the code_cal."""
    offset, cal_offset = offsets if offsets is not None else assembler_offsets()
    random = np.random.default_rng(seed)
    code_cal = calibrate(ring, random, cal_offset)
    period = STATES * ring.stage_delay
    sigma = accumulated_jitter(ring.transition_sigma, ring.stage_delay, interval)
    errors = []
    for _ in range(count):
        length = interval + random.uniform(0, period)
        code = frozen_code(ring.transitions_before(length, noise=random.normal(0, sigma)))
        time = arithmetic.time_ps(code, code_cal, STOP_PERIOD_PS, offset)
        errors.append((time - length * 1e12) / (ring.stage_delay * 1e12))
    return np.array(errors), code_cal


def worst(values):
    """The value of largest magnitude, whatever the order."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to take the worst of")
    return max(values, key=abs)


def transfer_inl(ring):
    """INL in LSB of every code edge over the full scale, against a line through the first and last."""
    starts = np.concatenate([[0.0], np.cumsum(ring.shares)[:-1]])
    edges = np.array([STATES * periods + starts[state]
                      for periods, state in (divmod(completed - 1, STATES) for completed in range(1, FULL_SCALE + 1))])
    line = edges[0] + (edges[-1] - edges[0]) * np.arange(len(edges)) / (len(edges) - 1)
    return edges - line


def code_density(ring, photons, seed=SEED, offset=0):
    """Histogram of the codes less offset of photons uniform over the full scale, and the DNL of the codes a period inside its ends.

    The channel offset moves the ends of the histogram by a few codes, so the first and last
    period are left out."""
    random = np.random.default_rng(seed)
    counts = np.zeros(FULL_SCALE + 2, int)
    for length in random.uniform(0, FULL_SCALE * ring.stage_delay, photons):
        sigma = accumulated_jitter(ring.transition_sigma, ring.stage_delay, length)
        code = frozen_code(ring.transitions_before(length, noise=random.normal(0, sigma))) - offset
        counts[min(max(code, 0), FULL_SCALE + 1)] += 1
    inner = counts[DENSITY_CODES]
    return counts, inner / inner.mean() - 1


# Parameters as the bench writes them

def ring_at(parameters, vddro):
    """The ring at one VDDRO from the bench's parameters, interpolated between simulated values."""
    try:
        runs = parameters["rings"]
        points = [run["vddro"] for run in runs]
        fit = parameters["fit"]
        noise = parameters["noise"]
        noise_points = [one["vddro"] for one in noise]
        ring = Ring(vddro=vddro,
                    stage_delay=stage_delay_at(fit, vddro),
                    shares=interpolate(vddro, points, [run["shares"] for run in runs]),
                    start=interpolate(vddro, points, [run["start"] for run in runs]),
                    freeze=interpolate(vddro, points, [run["freeze"] for run in runs]),
                    rise_shift=interpolate(vddro, points, [run["freeze_rise"] - run["freeze"] for run in runs]),
                    calibration_shift=parameters["calibration_shift"],
                    transition_sigma=interpolate(vddro, noise_points, [one["transition_sigma"] for one in noise]),
                    spread=interpolate(vddro, noise_points, [one["spread"] for one in noise]))
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise MeasurementError(f"the model parameters are incomplete: {error!r}") from None
    if len(ring.shares) != STATES or not np.all(ring.shares > 0):
        raise MeasurementError("the model parameters need eight positive state shares")
    ring.shares = ring.shares / ring.shares.mean()
    return ring


def with_mismatch(ring, seed=SEED):
    """The ring with one fixed-seed draw of its eight state durations from the stage-delay spread."""
    draw = np.random.default_rng(seed).normal(0, ring.spread, STATES)
    shares = ring.shares * (1 + draw)
    return dataclasses.replace(ring, shares=shares / shares.mean())


def read_parameters(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"no model parameters in {path}: {error}") from None


# Make targets

def report_calibration(parameters, vddro, out):
    ring = with_mismatch(ring_at(parameters, vddro))
    errors, code_cal = conversion_errors(ring)
    lsb_ps = ring.stage_delay * 1e12
    print(f"corner {parameters['corner']}, VDDRO {vddro} V, the core extracted", file=out)
    print(f"lsb_ps = {lsb_ps:.3f}", file=out)
    print(f"code_cal = {code_cal}", file=out)
    print(f"lsb_fs_assembler = {arithmetic.lsb_fs(code_cal, STOP_PERIOD_PS)}", file=out)
    print(f"offset_lsb = {ring.offset_lsb():.3f}", file=out)
    print(f"cal_offset_lsb = {ring.offset_lsb(True):.3f}", file=out)
    print(f"jitter_60ns_ps = {accumulated_jitter(ring.transition_sigma, ring.stage_delay, INTERVAL) * 1e12:.3f}", file=out)
    print(f"stage_spread_pct = {ring.spread * 100:.3f}", file=out)
    print("error_lsb  conversions", file=out)
    histogram, bins = np.histogram(errors, bins=np.arange(-2.0, 2.01, 0.25))
    for low, count in zip(bins, histogram):
        print(f"{low:+.2f} {count:6d}", file=out)
    outside = int(np.sum((errors < -2) | (errors > 2)))
    print(f"outside +-2 LSB: {outside}", file=out)
    print(f"mean_error_lsb = {errors.mean():.3f}", file=out)
    found = abs(worst(errors))
    print(f"cal_error_lsb = {found:.3f}", file=out)
    return found


def report_inl(parameters, vddro, out):
    ring = with_mismatch(ring_at(parameters, vddro))
    inl = transfer_inl(ring)
    print(f"corner {parameters['corner']}, VDDRO {vddro} V, the core extracted, one fixed-seed mismatch draw", file=out)
    print(f"lsb_ps = {ring.stage_delay * 1e12:.3f}", file=out)
    print("state share_of_lsb inl_lsb", file=out)
    for state in range(STATES):
        print(f"{state} {ring.shares[state]:.4f} {inl[state]:+.4f}", file=out)
    found = abs(worst(inl))
    print(f"inl_lsb = {found:.4f}", file=out)
    return found


def read_sweep_dnl(path):
    """DNL by fine code (code mod 8) from a recorded sweep CSV, the mean where a fine code repeats."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"no recorded sweep: {error}") from None
    if not lines or lines[0].split(",") != ["index", "interval_ps", "code", "dnl_lsb"]:
        raise MeasurementError(f"{path}: not a recorded sweep")
    found = {}
    for line in lines[1:]:
        words = line.split(",")
        if len(words) != 4:
            raise MeasurementError(f"{path}: garbled line {line!r}")
        if words[3]:
            try:
                found.setdefault(int(words[2]), float(words[3]))
            except ValueError:
                raise MeasurementError(f"{path}: garbled line {line!r}") from None
    if not found:
        raise MeasurementError(f"{path}: no DNL recorded")
    by_fine = {}
    for code, value in found.items():
        by_fine.setdefault(code % STATES, []).append(value)
    return {fine: float(np.mean(values)) for fine, values in by_fine.items()}


def report_density(parameters, vddro, sweep, photons, out):
    ring = with_mismatch(ring_at(parameters, vddro))
    counts, dnl = code_density(ring, photons, offset=assembler_offsets()[0])
    print(f"corner {parameters['corner']}, VDDRO {vddro} V, {photons} photons, the core extracted", file=out)
    print(f"lsb_ps = {ring.stage_delay * 1e12:.3f}", file=out)
    codes = DENSITY_CODES
    recorded = read_sweep_dnl(sweep)
    print(f"fine model_dnl_lsb sweep_dnl_lsb ({sweep})", file=out)
    gaps, means = [], []
    for fine in range(STATES):
        model = float(np.mean(dnl[codes % STATES == fine]))
        means.append(model)
        measured = recorded.get(fine)
        text = "" if measured is None else f"{measured:+.3f}"
        if measured is not None:
            gaps.append(model - measured)
        print(f"{fine} {model:+.3f} {text}", file=out)

    # A single code holds about photons / 2030 counts, so its DNL carries their counting noise
    print(f"single_code_dnl_lsb = {abs(worst(dnl)):.3f} (counting sigma {1 / math.sqrt(photons / len(codes)):.3f})", file=out)
    print(f"worst_gap_to_sweep_lsb = {abs(worst(gaps)):.3f} (the sweep resolves 0.125 LSB)", file=out)
    found = abs(worst(means))
    print(f"dnl_lsb = {found:.3f}", file=out)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=["calib", "inl", "density"])
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("--vddro", type=float, default=None)
    parser.add_argument("--sweep", default=None, help="recorded sweep CSV for the density test")
    parser.add_argument("--photons", type=int, default=100_000)
    parser.add_argument("--command", default="", help="command named in the first line")
    parser.add_argument("--out", default=None, help="file to record the report in as well")
    args = parser.parse_args(argv)

    # Run the task into a buffer, so the record holds what the screen shows
    buffer = io.StringIO()
    if args.command:
        print(f"# {args.command}", file=buffer)
    try:
        parameters = read_parameters(args.parameters)
        vddro = args.vddro if args.vddro is not None else parameters["vddro"]
        if args.task == "calib":
            found = report_calibration(parameters, vddro, buffer)
            limit, name = 1.5, "calibrated 60 ns error"
        elif args.task == "inl":
            found = report_inl(parameters, vddro, buffer)
            limit, name = None, "INL"
        else:
            if not args.sweep:
                raise MeasurementError("the density test needs a recorded sweep")
            found = report_density(parameters, vddro, args.sweep, args.photons, buffer)
            limit, name = 0.6, "DNL of the fine codes"
        verdict = 0
        if limit is not None:
            verdict = int(found > limit)
            print(f"{name}: {found:.3f} LSB against {limit} LSB, {'missed' if verdict else 'met'} (model)", file=buffer)
    except (MeasurementError, KeyError) as error:
        print(f"model: {error}", file=buffer)
        verdict = 1
    sys.stdout.write(buffer.getvalue())
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(buffer.getvalue())
    return verdict


if __name__ == "__main__":
    sys.exit(main())
