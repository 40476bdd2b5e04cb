"""Integer arithmetic of the code assembler, in the order that rtl/assembler.sv does it"""

PERIODS_PER_CALIBRATION = 16
COUNTER_BITS = 8
FINE_BITS = 3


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


def raw_code(count, fine, wraps=0):
    # Stack the wraps of Q7, the counter and the fine phase
    return (((wraps << COUNTER_BITS) + count) << FINE_BITS) + fine


def time_ps(code, code_cal, stop_period_ps, offset=0):
    # Rescale a code with one integer rounding, at the centre of its bin
    numerator = (2 * code + 1 - 2 * offset) * PERIODS_PER_CALIBRATION * stop_period_ps
    return numerator // (2 * code_cal)


def lsb_fs(code_cal, stop_period_ps):
    # Average bin of the calibration conversion, in femtoseconds
    return PERIODS_PER_CALIBRATION * stop_period_ps * 1000 // code_cal
