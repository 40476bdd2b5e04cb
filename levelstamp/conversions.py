"""Channel conversions at stop edges placed against the ring's own transitions."""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post
from .measure import Conversion, MeasurementError
from .ngspice import SimulationError, Simulator

ROOT = Path(__file__).resolve().parent.parent

# Bench timing in seconds. R falls and WINDOW rises at RESET, the photon fires at PHOTON, and the
# assembler's clock gate opens LATCH_WAIT after each stop. The assembler's synchroniser captures
# at the earliest two periods of its 100 MHz clock after LATCH, so the counter's ripple after a
# late last CK0 edge has that long to settle, and the bench gives it that long too.
RESET = 1e-9
PHOTON = 2e-9
LATCH_WAIT = 22e-9
CLOCK_PERIOD = 0.5e-9

# The code is read SAMPLE_AFTER the clock gate opens. The gate's input bridge can see its edge up
# to a maximum step (1 ns) late while the channel stands still, and the capture needs three
# clock edges, so the read waits twelve periods.
SAMPLE_AFTER = 12 * CLOCK_PERIOD
STOP_WIDTH = 1e-9
FORK_LEAD = 100e-12
FORK_MARGIN = 20e-12
# Each edge is bisected within REACH LSB of its estimate, to 12 / 2**8 = 0.05 LSB
BISECTIONS = 8
REACH = 6
# The carry bench follows both T3 edges of its sweep onto their decision points, a bracket of
# 12 / 2**20 LSB (about 1 fs), and every code read inside the last DECIDING steps must be one of
# the two codes that meet there
DECISION_BISECTIONS = 20
DECIDING = 12

# The first pass stops FIRST_STOP after the photon and maps MAPPED rises of T0, enough at the
# slowest ring (about 1.7 ns a period at ss_cold). Later transitions are extrapolated by whole
# periods, and the bisection of every edge takes up what that misses.
FIRST_STOP = 20e-9
MAPPED = 8

BENCHES = {
    "convert": dict(kind="pair", reference=19, long_time=20e-9),
    "interval": dict(kind="pair", reference=19, long_periods=140),
    "sweep": dict(kind="sweep", first=12, bins=9),
    "carry": dict(kind="sweep", first=28, bins=5, decisions=True),
}

PROBES = ["stop", "latch", "xdut.spkn", "xdut.started", "xdut.stopped", "xdut.xcore.t0", "xdut.xcore.t1", "xdut.xcore.t2",
          "xdut.xcore.t3", "vdd", "vddro", "code_valid"] + [f"c{bit}" for bit in range(11)]


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, by linear interpolation."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first(times, what):
    if len(times) == 0:
        raise MeasurementError(f"no {what} in the run")
    return times[0]


@dataclasses.dataclass
class RingMap:
    """The ring's transitions in a run whose stop comes after `mapped` periods of T0."""

    period: float
    falls: list
    rises: list
    freeze_delay: float
    photon: float
    mapped: int

    @property
    def lsb(self):
        return self.period / 8

    def transition(self, number):
        """Time of transition n (from 1), extrapolated by whole periods beyond the mapped ones.

        Transition n moves T((n-1) mod 4), falling on even passes (n-1) div 4, in occurrence
        (n-1) div 8 + 1 of that edge."""
        node = (number - 1) % 4
        falling = ((number - 1) // 4) % 2 == 0
        occurrence = (number - 1) // 8 + 1
        whole = max(0, occurrence - (self.mapped - 1))
        edges = (self.falls if falling else self.rises)[node]
        if occurrence - whole > len(edges):
            raise MeasurementError(f"transition {number} is beyond the mapped run")
        return edges[occurrence - whole - 1] + whole * self.period

    def stop_for(self, number):
        """Stop interval after the photon whose freeze lands at transition n."""
        return self.transition(number) - self.freeze_delay - self.photon


def ring_map(time, probe, mapped):
    """The ring map from one run's probes ({name: array}), its stop after the mapped periods."""
    half = probe["vdd"][0] / 2
    half_ring = probe["vddro"][0] / 2
    nodes = [probe[f"xdut.xcore.t{node}"] for node in range(4)]
    falls = [crossings(time, values, half_ring, False) for values in nodes]
    rises = [crossings(time, values, half_ring, True) for values in nodes]
    if len(rises[0]) < mapped:
        raise MeasurementError(f"T0 rose {len(rises[0])} times, {mapped} are needed")
    period = (rises[0][mapped - 1] - rises[0][1]) / (mapped - 2)
    started = first(crossings(time, probe["xdut.started"], half, True), "rise of STARTED")
    stopped = first(crossings(time, probe["xdut.stopped"], half, True), "rise of STOPPED")
    stop_rise = first(crossings(time, probe["stop"], half, True), "rise of STOP")
    photon = first(crossings(time, probe["xdut.spkn"], half, False), "fall of SPKN")
    fall_first = first(falls[0], "fall of T0")

    # Freeze delay: STOPPED rising after STOP, plus the ring's enable delay taken from its start
    freeze_delay = stopped - stop_rise + (fall_first - started - period / 8)
    return RingMap(period, falls, rises, freeze_delay, photon, mapped)


def code_of(probe):
    """The assembler's code at the end of a run, or -1 where code_valid is low."""
    if probe["code_valid"][-1] < 0.5:
        return -1
    return sum(int(probe[f"c{bit}"][-1] > 0.5) << bit for bit in range(11))


def bench_deck(body, header, netlist, title, settings=(), root=ROOT):
    """A bench deck of benches/ around signoff's models and cells, for a run in libngspice.

    The deck's own includes are dropped, its settings follow it, and the corner's parameters are
    restated last."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {root}/benches/spad.sp", f".include {root}/spice/levelstamp.sp"]
    if not re.search(r"(?im)^\.subckt\s+core\s", Path(netlist).read_text()):
        lines.append(f".include {root}/spice/core.sp")
    for line in (root / "benches" / body).read_text().splitlines()[1:]:
        if not line.lower().startswith(".include"):
            lines.append(line.replace("$ROOT", str(root)))
    lines += list(settings)
    lines += [line for line in Path(header).read_text().splitlines() if line.startswith(".param")]
    return "\n".join(lines) + "\n.end\n"


def deck(header, netlist, root=ROOT):
    """The channel fixture around signoff's models and cells, for a run in libngspice."""
    settings = [f".param tcycle=1u treset={RESET} twindow={RESET} tphoton={PHOTON} clockperiod={CLOCK_PERIOD}"]
    return bench_deck("fixture.sp", header, netlist, "channel conversions", settings, root)


class Channel:
    """The fixture loaded in libngspice, converting at given stop intervals."""

    def __init__(self, simulator, rail):
        self.simulator = simulator
        self.rail = rail

    def place(self, stop, clock):
        self.simulator.command(f"alter @vstop_in[pulse] = [ 0 {self.rail} {stop:.9e} 30p 30p {STOP_WIDTH} 1 ]")
        self.simulator.command(f"alter @vclock_enable[pulse] = [ 0 {self.rail} {clock:.9e} 50p 50p 1 2 ]")

    def probes(self):
        return {name: self.simulator.vector(name) for name in PROBES}

    def run(self, end, stop=1.0, pause=None):
        """A transient from reset with STOP at stop, paused just past pause where given."""
        self.place(stop, stop + LATCH_WAIT)
        self.simulator.command("delete all")
        if pause is not None:
            self.simulator.command(f"stop when time > {pause:.9e}")
        self.simulator.command(f"tran 10p {end:.9e} 0 1n")

    def convert(self, interval, extra=None, advance=True):
        """From the paused shared run, convert with STOP at the interval after the photon.

        The shared run first moves on to just before the stop unless advance is false. Returns
        [code, photon, stop rise] and whatever extra(time, probe) adds."""
        stop = PHOTON + interval
        now = self.simulator.time()
        if now > stop - FORK_MARGIN:
            raise SimulationError(f"the shared run is at {now:.4e} s, past the stop at {stop:.4e} s")
        if advance and now < stop - FORK_LEAD:
            self.simulator.pause_after(stop - FORK_LEAD)

        def work(simulator):
            self.place(stop, stop + LATCH_WAIT)
            simulator.pause_after(stop + LATCH_WAIT + SAMPLE_AFTER)
            time, probe = simulator.vector("time"), self.probes()
            half = probe["vdd"][0] / 2
            photon = first(crossings(time, probe["xdut.spkn"], half, False), "fall of SPKN")
            stop_rise = first(crossings(time, probe["stop"], half, True), "rise of STOP")
            return [code_of(probe), photon, stop_rise] + (extra(time, probe) if extra else [])

        return self.simulator.fork(work)


def long_lsb(pairs):
    """The LSB of a long conversion from its own T0 rises 2 to pairs + 1."""
    def extra(time, probe):
        rises = crossings(time, probe["xdut.xcore.t0"], probe["vddro"][0] / 2, True)
        if len(rises) < pairs + 1:
            raise MeasurementError(f"the long conversion has {len(rises)} rises of T0, {pairs + 1} needed")
        return [(rises[pairs] - rises[1]) / (pairs - 1) / 8]
    return extra


def bisect(channel, low, high, code, steps):
    """The bracket [low, high] of stop intervals halved steps times onto the first that reads code.

    Returns the bracket, every conversion read (its interval measured from SPKN falling to STOP
    rising) and the two conversions at the bracket's ends, None where that end was never read."""
    readings, ends = [], [None, None]
    for _ in range(steps):
        middle = (low + high) / 2
        found, photon, stop = channel.convert(middle, advance=False)[:3]
        print(f"bisection: {middle * 1e12:.6f} ps reads {found:.0f}", file=sys.stderr)
        conversion = Conversion(stop - photon, int(found))
        readings.append(conversion)
        if found >= code:
            high, ends[1] = middle, conversion
        else:
            low, ends[0] = middle, conversion
    return low, high, readings, ends


def find_edge(channel, estimate, lsb, number):
    """The stop interval at which the channel starts to read number transitions, bisected within REACH LSB of the estimate.

    The assembler reads number less its OFFSET. Every stop is placed from a bisected edge rather
    than from the ring map's freeze delay, which is taken from the ring's start. The shared run must
    be paused before the window. Returns the bracket and the conversions read at its two ends."""
    code = number - model.assembler_offsets()[0]
    low, high, _, ends = bisect(channel, estimate - REACH * lsb, estimate + REACH * lsb, code, BISECTIONS)
    if None in ends:
        raise MeasurementError(f"the bisection of code {code} read only one side of its edge")
    return (low, high), ends


def decision_misses(readings, code):
    """Codes read near the decision point of code that are neither code nor code - 1 (no valid code included)."""
    if not readings:
        raise MeasurementError(f"no conversion was read at the decision point of code {code}")
    return sum(found not in (code - 1, code) for found in readings)


def decisions(channel, bracket, lsb, number):
    """Misses at the decision points of both T3 edges of the carry sweep, which starts at the T3 fall of code number.

    The T3 fall ends a counter period at code number and the T3 rise, where the counter
    increments, comes four transitions later."""
    offset = model.assembler_offsets()[0]
    misses, widths = 0, []
    for edge in (number, number + 4):
        if edge == number:
            low, high = bracket
            steps = DECISION_BISECTIONS - BISECTIONS
        else:
            centre = (bracket[0] + bracket[1]) / 2 + 4 * lsb
            low, high = centre - REACH * lsb, centre + REACH * lsb
            steps = DECISION_BISECTIONS
        low, high, readings, _ = bisect(channel, low, high, edge - offset, steps)
        readings = [one.code for one in readings]
        misses += decision_misses(readings[-DECIDING:], edge - offset)
        widths.append(high - low)
        print(f"decision of code {edge - offset}: {low * 1e12:.6f} to {high * 1e12:.6f} ps, read "
              f"{' '.join(str(found) for found in readings[-DECIDING:])}", file=sys.stderr)
    return {"decision_misses": misses, "decision_bracket_fs": max(widths) * 1e15}


def run_pair(channel, ring, setup):
    """A reference conversion and a long one, each at a bin centre, ends a known number of bins apart.

    Each conversion's own code is also judged against its interval, at the bin centre and at
    both ends of the bisected edge that placed it."""
    pairs = setup.get("long_periods") or math.floor(setup["long_time"] / ring.period)
    reference, long, lsb = setup["reference"], 8 * pairs + 6, ring.lsb
    estimates = [ring.stop_for(reference), ring.stop_for(long)]
    end = PHOTON + estimates[1] + (REACH + 1) * lsb + LATCH_WAIT + SAMPLE_AFTER + 1e-9
    channel.run(end, pause=PHOTON + estimates[0] - (REACH + 0.5) * lsb - FORK_LEAD)
    results, own = [], []
    for number, estimate, extra in [(reference, estimates[0], None), (long, estimates[1], long_lsb(pairs))]:
        channel.simulator.pause_after(PHOTON + estimate - (REACH + 0.5) * lsb - FORK_LEAD)
        (low, high), ends = find_edge(channel, estimate, lsb, number)
        results.append(channel.convert((low + high) / 2 + lsb / 2, extra))
        own += ends + [Conversion(results[-1][2] - results[-1][1], int(results[-1][0]))]
    (code_reference, photon, stop), (code_long, photon_long, stop_long, long_lsb_found) = results
    print(f"code_reference = {code_reference:.0f}")
    print(f"code_long = {code_long:.0f}")
    print(f"expected_difference = {long - reference}")
    if code_reference < 0 or code_long < 0:
        raise MeasurementError("a conversion gave no valid code")
    error = measure.conversion_error(Conversion(stop - photon, int(code_reference)),
                                     Conversion(stop_long - photon_long, int(code_long)), long_lsb_found)
    for one in own:
        print(f"own code: {one.code} at {one.interval * 1e12:.2f} ps reads "
              f"{measure.code_error(one, long_lsb_found):+.3f} LSB", file=sys.stderr)
    return {"error_lsb": abs(error), "lsb_ps": long_lsb_found * 1e12,
            "code_error_lsb": abs(measure.worst_code_error(own, long_lsb_found))}


def run_sweep(channel, ring, setup, folder):
    """Stops in LSB/8 steps from half an LSB before the bisected edge of code `first`."""
    estimate, lsb = ring.stop_for(setup["first"]), ring.lsb
    step, count = lsb / 8, 8 * setup["bins"]
    end = PHOTON + estimate + REACH * lsb + (count + 8) * step + LATCH_WAIT + SAMPLE_AFTER + 1e-9
    channel.run(end, pause=PHOTON + estimate - (REACH + 0.5) * lsb - FORK_LEAD)
    bracket, _ = find_edge(channel, estimate, lsb, setup["first"])
    edge = (bracket[0] + bracket[1]) / 2
    found = decisions(channel, bracket, lsb, setup["first"]) if setup.get("decisions") else {}
    start = float(f"{edge - lsb / 2:.9e}")
    step = float(f"{step:.9e}")

    # Record the run as make sweep reads it
    folder = Path(folder)
    (folder / "lsb.txt").write_text(f"lsb {lsb:.9e}\n")
    lines, own = [], []
    for index in range(count):
        code, photon, stop = channel.convert(start + index * step)[:3]
        lines.append(f"point {index} {code:.0f}\n")
        own.append(Conversion(stop - photon, int(code)))
        (folder / "points.txt").write_text("".join(lines))
    (folder / "sweep.txt").write_text(f"start {start:.9e} step {step:.9e}\n")
    invalid = sum(" -1\n" in line for line in lines)
    print(f"invalid = {invalid}")

    # Judge each code against its own interval from SPKN falling to STOP rising
    found["code_error_lsb"] = abs(measure.worst_code_error(own, lsb))
    found["code_offset_lsb"] = measure.mean_code_error(own, lsb)
    return {"lsb_ps": lsb * 1e12, **post.figures(setup["bench"], folder), **found}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    setup = dict(BENCHES[args.bench], bench=args.bench)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"conversions: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    (folder / "conversions.sp").write_text(deck(header, netlist))
    print(f"conversions: {args.bench} at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)
    try:
        simulator = Simulator(log=folder / "ngspice.log")
        for setting in ["num_threads=1", "ng_nomodcheck", "ngbehavior=hsa"]:
            simulator.command(f"set {setting}")
        simulator.command(f"source {folder / 'conversions.sp'}")
        simulator.command("save " + " ".join(f"v({name})" for name in PROBES))
        channel = Channel(simulator, float(os.environ["SIGNOFF_VDD"]))

        # Map the ring's transitions in one run with a late stop
        channel.run(PHOTON + FIRST_STOP + 2e-9, stop=PHOTON + FIRST_STOP)
        ring = ring_map(simulator.vector("time"), channel.probes(), MAPPED)
        print(f"mapped: period {ring.period * 1e12:.3f} ps, freeze delay {ring.freeze_delay * 1e12:.2f} ps",
              file=sys.stderr)
        found = run_pair(channel, ring, setup) if setup["kind"] == "pair" else run_sweep(channel, ring, setup, folder)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"conversions: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
