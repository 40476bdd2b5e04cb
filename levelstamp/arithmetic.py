"""Integer arithmetic of the code assembler, in the order that rtl/assembler.sv does it"""

PERIODS_PER_CALIBRATION = 16
COUNTER_BITS = 8
FINE_BITS = 3
CODE_BITS = COUNTER_BITS + FINE_BITS
WRAP_BITS = 5
FULL_SCALE = (1 << CODE_BITS) - 1
MOST_WRAPS = (1 << WRAP_BITS) - 1
STOP_PERIOD_PS = 50_000


def fine_phase(ph0, ph1, ph2, ck0):
    # Count the ones of the thermometer T0, T1, T2 and CK0
    thermometer = (ph0, ph1, ph2, ck0)
    ones = sum(thermometer)

    # Decode from the count of ones and T0
    if ones == 0:
        phase = 0
    elif ones >= 4:
        phase = 4
    elif ph0:
        phase = ones
    else:
        phase = 8 - ones
    return (phase - 4) % 8


def phase_error(ph0, ph1, ph2, ph3, ck0):
    # The T3 comparator may differ from CK0 only where T0 to T2 are all equal
    return ph3 != ck0 and not (ph0 == ph1 == ph2)


def raw_code(count, fine, wraps=0):
    # Stack the wraps of Q7, the counter and the fine phase
    return (((wraps << COUNTER_BITS) + count) << FINE_BITS) + fine


def normal_code(raw, wraps, offset=0):
    """(code, overflow) of a normal conversion; any wrap of Q7 reads full scale."""
    if wraps:
        return FULL_SCALE, True
    return min(max(raw - offset, 0), FULL_SCALE), False


def calibration_code(raw, wraps, cal_offset=0):
    """(code_cal, code, overflow) of a calibration conversion from its raw 11-bit code.

    The code output is code_cal clipped to 11 bits. More wraps than the counter holds leave the
    channel uncalibrated (code_cal 0)."""
    if wraps > MOST_WRAPS:
        return 0, FULL_SCALE, True
    code_cal = max((wraps << CODE_BITS) + raw - cal_offset, 0)
    return code_cal, min(code_cal, FULL_SCALE), False


def time_ps(code, code_cal, stop_period_ps, offset=0):
    # Rescale a code with one integer rounding, at the centre of its bin
    numerator = (2 * code + 1 - 2 * offset) * PERIODS_PER_CALIBRATION * stop_period_ps
    return numerator // (2 * code_cal)


def lsb_fs(code_cal, stop_period_ps):
    # Average bin of the calibration conversion, in femtoseconds
    return PERIODS_PER_CALIBRATION * stop_period_ps * 1000 // code_cal
