"""Write the assembler's vectors in tests/cases/logic/ from the arithmetic model."""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from levelstamp import arithmetic, model  # noqa: E402

HEADER = "# written by tests/cases/make_logic_vectors.py\n"
CLOCK_PS = 10_000
LEVEL_PS = 36_000
RESET_PS = 3 * CLOCK_PS

# Clocks from one capture to the next that leave the rescaling of the first one time to finish
CAPTURE_SPACING = 52

# Q7's last edge is swept from 40 ns before LATCH to 15 ns after it, which is before the
# earliest capture 20 ns after LATCH
SWEEP_FIRST_PS = -40_000
SWEEP_LAST_PS = 15_000
SWEEP_STEP_PS = 250
LATCH_PHASES_PS = (1_300, 6_300)


class Writer:
    """Commands of one vector file, with the assembler's expected state."""

    def __init__(self, offset, cal_offset, stop_period_ps, seed):
        self.offset = offset
        self.cal_offset = cal_offset
        self.stop_period_ps = stop_period_ps
        self.random = random.Random(seed)
        self.lines = []
        self.cal = 0
        self.code_cal = 0
        self.time = 0
        self.lsb = 0
        self.since_capture = CAPTURE_SPACING
        self.last_checks = set()

    def comment(self, text):
        self.lines.append(f"# {text}\n")

    def reset(self, cal=None, phase=2_500, width=RESET_PS, latch_drop=200, counter_drop=400):
        """R high for width ps; CAL takes its new value halfway."""
        self.cal = self.cal if cal is None else cal
        self.lines.append(f"reset {phase} {width} {self.cal} {latch_drop} {counter_drop}\n")
        self.since_capture += (phase + max(width, latch_drop, counter_drop)) // CLOCK_PS

    def expect(self, count, phase_bits, clock_bit, wraps):
        """Code, phase error, overflow, time and LSB that the assembler must give."""
        t0, t1, t2, t3 = ((phase_bits >> bit) & 1 for bit in range(4))
        fine = arithmetic.fine_phase(t0, t1, t2, clock_bit)
        raw = arithmetic.raw_code(count, fine)
        error = int(arithmetic.phase_error(t0, t1, t2, t3, clock_bit))
        if self.cal:
            self.code_cal, code, overflow = arithmetic.calibration_code(raw, wraps, self.cal_offset)
            self.lsb = arithmetic.lsb_fs(self.code_cal, self.stop_period_ps) if self.code_cal else 0
        else:
            code, overflow = arithmetic.normal_code(raw, wraps, self.offset)
            # The assembler rescales the offset-removed code, clipped to 11 bits
            if not self.code_cal:
                self.time = 0
            else:
                self.time = arithmetic.time_ps(code, self.code_cal, self.stop_period_ps)
        return code, error, int(overflow)

    def convert(self, count, phase_bits, clock_bit, edges=(), latch_at=None, phase=0, check=True,
                check_time=True, check_lsb=True, tight=False):
        """One conversion whose Q7 toggles at edges (ps from its start); LATCH at latch_at.

        Unless tight, it is captured late enough for the previous rescaling to finish. Its time
        and LSB are checked where check is true."""
        if latch_at is None:
            latch_at = max([60_000] + [edge + 30_000 for edge in edges]) + 3_700

        # Leave the previous rescaling time to finish
        clocks = (phase + latch_at) // CLOCK_PS + 3
        if tight:
            changed = "lsb" if self.cal else "time"
            assert changed not in self.last_checks, f"a tight capture would change a checked {changed}"
        elif self.since_capture + clocks < CAPTURE_SPACING:
            self.idle(CAPTURE_SPACING - self.since_capture - clocks)
        self.since_capture = 0
        check_time = check and check_time
        check_lsb = check and check_lsb
        self.last_checks = {name for name, checked in (("time", check_time), ("lsb", check_lsb)) if checked}

        count = (count & 0x7F) | ((len(edges) % 2) << 7)
        code, error, overflow = self.expect(count, phase_bits, clock_bit, len(edges) // 2)
        time_value = self.time if check_time else -1
        lsb_value = self.lsb if check_lsb else -1
        listed = " ".join(str(edge) for edge in edges)
        self.lines.append(f"convert {phase} {latch_at} {count} {phase_bits} {clock_bit} {len(edges)}"
                          f"{' ' + listed if edges else ''} {code} {error} {overflow} {time_value} {lsb_value}\n")

    def abort(self, edges, phase=0):
        """Q7 toggles and no LATCH follows, as when R ends a conversion early."""
        listed = " ".join(str(edge) for edge in edges)
        count = (len(edges) % 2) << 7
        self.lines.append(f"convert {phase} -1 {count} 15 1 {len(edges)} {listed} 0 0 0 -1 -1\n")
        self.since_capture += (phase + edges[-1]) // CLOCK_PS + 5

    def idle(self, clocks):
        self.lines.append(f"idle {clocks}\n")
        self.since_capture += clocks

    def any_state(self):
        phase_bits = self.random.randrange(16)
        return phase_bits, (phase_bits >> 3) & 1

    def write(self, path):
        self.idle(CAPTURE_SPACING)
        parameters = (f"# parameters OFFSET={self.offset} CAL_OFFSET={self.cal_offset} "
                      f"STOP_PERIOD_PS={self.stop_period_ps}\n")
        path.write_text(HEADER + parameters + "".join(self.lines))
        print(f"wrote {path.name}: {sum(line.startswith('convert') for line in self.lines)} conversions")


def wrap_edges(wraps, last_fall, level=LEVEL_PS):
    """Q7 edges of wraps whole counter periods, the last fall at last_fall."""
    return [last_fall - (2 * wraps - 1 - index) * level for index in range(2 * wraps)]


def decode(writer):
    writer.comment("decode of all sixteen states of T0 to T2 and CK0, with T3 equal to CK0 and opposite")
    writer.reset(cal=0)
    for state in range(16):
        for t3 in (0, 1):
            clock_bit = (state >> 3) & 1
            phase_bits = (state & 7) | (t3 << 3)
            writer.convert(writer.random.randrange(128), phase_bits, clock_bit)
            writer.reset()

    writer.comment("carry boundary: counts around each carry, with the phase on both sides of T3's edge")
    for count in (0, 1, 15, 16, 63, 64, 126, 127, 128, 129, 254, 255):
        for phase_bits, clock_bit in ((0b0111, 0), (0b1111, 1), (0b0111, 1), (0b1111, 0), (0b1000, 0)):
            writer.convert(count, phase_bits, clock_bit, [20_000] if count & 0x80 else [])
            writer.reset()


def calibrate(writer, wraps, count, phase_bits=0b1111, clock_bit=1):
    """Enter calibration mode under R, calibrate, and leave it under R."""
    writer.reset(cal=1)
    edges = wrap_edges(wraps, 40_000 + 2 * wraps * LEVEL_PS) if wraps else []
    if count & 0x80:
        edges.append((edges[-1] if edges else 0) + LEVEL_PS + 5_000)
    writer.convert(count, phase_bits, clock_bit, edges)
    writer.reset(cal=0)


def modes(writer):
    writer.comment("normal conversions before any calibration read time 0")
    writer.convert(44, 0b0011, 0)
    writer.reset()

    writer.comment("calibration entered and left under R, normal codes rescaled, a second calibration")
    calibrate(writer, 4, 0x80 | 37, 0b0111, 0)
    for count in (0, 100, 127):
        phase_bits, clock_bit = writer.any_state()
        writer.convert(count, phase_bits, clock_bit)
        writer.reset()
    calibrate(writer, 6, 5, 0b1100, 0)
    for _ in range(3):
        phase_bits, clock_bit = writer.any_state()
        writer.convert(writer.random.randrange(128), phase_bits, clock_bit)
        writer.reset()

    writer.comment("overflow in normal mode: one, two and thirty-one wraps")
    for wraps in (1, 2, 31):
        phase_bits, clock_bit = writer.any_state()
        writer.convert(writer.random.randrange(128), phase_bits, clock_bit, wrap_edges(wraps, 40_000 + 2 * wraps * LEVEL_PS))
        writer.reset()

    writer.comment("widest calibration, thirty-one wraps, then thirty-two and sixty-five wraps, too many")
    calibrate(writer, 31, 0xFF, 0b1110, 1)
    writer.convert(64, 0b0001, 0)
    writer.reset()
    calibrate(writer, 32, 3)
    writer.convert(64, 0b0001, 0)
    writer.reset()
    calibrate(writer, 31, 0xFF, 0b1110, 1)
    calibrate(writer, 65, 3)
    writer.convert(64, 0b0001, 0)
    writer.reset()


def rescaling(writer, calibrations):
    writer.comment("rescaling over calibration codes from the smallest to the widest")
    plans = [(0, writer.cal_offset + 1), (0, writer.cal_offset + 2), (0, 2047)]
    plans += [(writer.random.randrange(1, 12), writer.random.randrange(2048)) for _ in range(calibrations)]
    for wraps, raw in plans:
        phase_bits, clock_bit = fine_state(raw % 8)
        calibrate(writer, wraps, raw // 8, phase_bits, clock_bit)
        for count in (0, 127, writer.random.randrange(128)):
            phase_bits, clock_bit = writer.any_state()
            writer.convert(count, phase_bits, clock_bit)
            writer.reset()

        # A count with Q7 high, from a rise well before LATCH
        phase_bits, clock_bit = writer.any_state()
        writer.convert(writer.random.randrange(128), phase_bits, clock_bit, [20_000])
        writer.reset()


def fine_state(fine):
    """T0 to T3 and CK0 of a Johnson state with the given fine code."""
    phase = (fine + 4) % 8
    bits = [0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000][phase]
    return bits, (bits >> 3) & 1


def wrap_sweep(writer):
    writer.comment("Q7's last edge swept across every clock phase around LATCH, in both modes")
    for latch_phase in LATCH_PHASES_PS:
        for delta in range(SWEEP_FIRST_PS, SWEEP_LAST_PS + 1, SWEEP_STEP_PS):
            # Normal mode: a wrap (overflow), and a rise alone (no overflow)
            latch_at = 10 * CLOCK_PS + latch_phase
            phase_bits, clock_bit = writer.any_state()
            writer.convert(writer.random.randrange(128), phase_bits, clock_bit,
                           wrap_edges(1, latch_at + delta), latch_at)
            writer.reset()
            phase_bits, clock_bit = writer.any_state()
            writer.convert(writer.random.randrange(128), phase_bits, clock_bit, [latch_at + delta], latch_at)
            writer.reset(cal=1)

            # Calibration mode: three wraps, the last one near LATCH
            latch_at = 30 * CLOCK_PS + latch_phase
            phase_bits, clock_bit = writer.any_state()
            writer.convert(writer.random.randrange(128), phase_bits, clock_bit,
                           wrap_edges(3, latch_at + delta), latch_at)
            writer.reset(cal=0)

    writer.comment("Q7 falling exactly on a clock edge, either sample being right")
    for delta in range(-31_300, 9_000, CLOCK_PS):
        latch_at = 10 * CLOCK_PS + 1_300
        phase_bits, clock_bit = writer.any_state()
        writer.convert(writer.random.randrange(128), phase_bits, clock_bit, wrap_edges(1, latch_at + delta), latch_at)
        writer.reset()


def reset_sweep(writer):
    writer.comment("R of three clocks at every phase after a conversion that ends with Q7 high, then a short one")
    for phase in range(250, CLOCK_PS, 500):
        for latch_drop, counter_drop in ((200, 3_000), (3_000, 200), (200, 900), (9_000, 500)):
            writer.convert(writer.random.randrange(128), 0b0011, 0, [20_000], check=False)
            writer.reset(phase=phase, latch_drop=latch_drop, counter_drop=counter_drop)
            writer.convert(writer.random.randrange(128), 0b1110, 1, latch_at=3_700, tight=True)
            writer.reset()

    writer.comment("a conversion aborted by R while Q7 is high, then a short one")
    for phase in range(250, CLOCK_PS, 1_000):
        writer.abort([20_000])
        writer.reset(phase=phase, counter_drop=600)
        writer.convert(writer.random.randrange(128), 0b1100, 0, latch_at=3_700)
        writer.reset()

    writer.comment("a calibration captured while the previous normal code is still being rescaled")
    writer.convert(77, 0b0011, 0, check_lsb=False)
    writer.reset(cal=1)
    writer.convert(40, 0b1111, 1, latch_at=3_700, check_time=False, tight=True)
    writer.reset(cal=0)

    writer.comment("a capture while the previous code is still being multiplied, and one while it is being divided")
    calibrate(writer, 5, 17)
    writer.convert(90, 0b0001, 0, check=False)
    writer.reset()
    writer.convert(11, 0b0111, 1, latch_at=3_700, tight=True)
    writer.reset()
    writer.convert(70, 0b0001, 0, check=False)
    writer.reset()
    writer.idle(30)
    writer.convert(12, 0b0111, 1, latch_at=3_700, tight=True)
    writer.reset()

    writer.comment("a calibration code of 0 while the previous calibration is still being divided")
    writer.reset(cal=1)
    writer.convert(40, 0b0011, 0, [20_000], check=False)
    writer.reset()
    writer.idle(10)
    writer.convert(0, 0b1111, 1, latch_at=3_700, tight=True)
    writer.reset(cal=0)
    writer.convert(30, 0b0011, 0)
    writer.reset()


def main():
    here = Path(__file__).resolve().parent / "logic"
    here.mkdir(exist_ok=True)

    # Product parameters, as the assembler source sets them
    offset, cal_offset = model.assembler_offsets()
    writer = Writer(offset, cal_offset, arithmetic.STOP_PERIOD_PS, seed=11)
    writer.reset(cal=0)
    decode(writer)
    modes(writer)
    rescaling(writer, 40)
    wrap_sweep(writer)
    reset_sweep(writer)
    writer.write(here / "default.txt")

    # Non-zero offsets and a shorter STOP period
    writer = Writer(3, 2, 12_500, seed=12)
    writer.reset(cal=0)
    decode(writer)
    modes(writer)
    writer.comment("a calibration below its offset leaves the channel uncalibrated")
    calibrate(writer, 0, 0, 0b1111, 1)
    writer.convert(50, 0b0011, 0)
    writer.reset()
    rescaling(writer, 20)
    writer.write(here / "offsets.txt")


if __name__ == "__main__":
    main()
