"""Known answers for the conversion measurements."""

import pytest

from levelstamp import measure
from levelstamp.measure import Conversion

LSB = 80e-12


def ideal_sweep(first_code=12, lsb=LSB, steps_per_code=8, count=80, offset=0.3):
    """A perfect quantiser swept in steps of lsb / steps_per_code."""
    step = lsb / steps_per_code
    return [Conversion(index * step, first_code + int(index / steps_per_code + offset)) for index in range(count)]


def test_ideal_sweep_has_zero_dnl():
    assert measure.worst_dnl(ideal_sweep(), LSB) == pytest.approx(0, abs=1e-9)


def test_wide_code_reads_its_dnl():
    conversions = ideal_sweep()
    # Widen code 15 by four steps at the expense of code 16
    codes = [one.code for one in conversions]
    first16 = codes.index(16)
    changed = [Conversion(one.interval, 15 if first16 <= index < first16 + 4 else one.code) for index, one in enumerate(conversions)]
    found = measure.dnl(changed, LSB)
    assert found[15] == pytest.approx(0.5)
    assert found[16] == pytest.approx(-0.5)


def test_dnl_catches_a_factor_of_two_in_lsb():
    assert measure.worst_dnl(ideal_sweep(), 2 * LSB) == pytest.approx(0.5)
    assert measure.worst_dnl(ideal_sweep(), LSB / 2) == pytest.approx(1.0)


def test_missing_code_reads_minus_one():
    conversions = [Conversion(one.interval, one.code + (one.code >= 17)) for one in ideal_sweep()]
    assert measure.dnl(conversions, LSB)[17] == pytest.approx(-1)
    assert measure.worst_dnl(conversions, LSB) == pytest.approx(1)


def test_order_of_records_does_not_matter():
    conversions = ideal_sweep()
    assert measure.dnl(conversions[::-1], LSB) == measure.dnl(conversions, LSB)


def test_bubbles_counted_either_way_round():
    conversions = ideal_sweep()
    swapped = list(conversions)
    swapped[40] = Conversion(conversions[40].interval, conversions[40].code - 8)
    assert measure.bubbles(conversions) == 0
    assert measure.bubbles(swapped) == 1
    assert measure.bubbles(swapped[::-1]) == 1


def test_carry_error_of_ideal_quantiser_is_half_lsb():
    assert measure.carry_error(ideal_sweep(), LSB) == pytest.approx(0.5, abs=1 / 8)


def test_carry_error_sees_a_lost_count():
    conversions = ideal_sweep()
    lost = [Conversion(one.interval, one.code - 8 if index >= 40 else one.code) for index, one in enumerate(conversions)]
    assert measure.carry_error(lost, LSB) > 4


def test_carry_error_sign_of_slope():
    # Codes that fall as the interval grows are far from a unit slope
    conversions = ideal_sweep()
    falling = [Conversion(one.interval, conversions[-1 - index].code) for index, one in enumerate(conversions)]
    assert measure.carry_error(falling, LSB) > 4


def test_conversion_error_known_answer():
    reference = Conversion(2e-9, 25)
    long = Conversion(2e-9 + 250.5 * LSB, 275)
    assert measure.conversion_error(reference, long, LSB) == pytest.approx(-0.5)
    assert measure.conversion_error(reference, long, 2 * LSB) == pytest.approx(250 - 125.25)


def test_conversion_error_needs_longer_second_conversion():
    with pytest.raises(measure.MeasurementError):
        measure.conversion_error(Conversion(3e-9, 10), Conversion(2e-9, 30), LSB)


@pytest.mark.parametrize("lsb", [0, -LSB, float("nan")])
def test_bad_lsb_fails(lsb):
    with pytest.raises(measure.MeasurementError):
        measure.worst_dnl(ideal_sweep(), lsb)


def test_invalid_code_fails():
    conversions = ideal_sweep()
    conversions[5] = Conversion(conversions[5].interval, -1)
    with pytest.raises(measure.MeasurementError):
        measure.worst_dnl(conversions, LSB)


def test_uneven_steps_fail():
    conversions = ideal_sweep()
    conversions[30] = Conversion(conversions[30].interval + 0.005 * LSB / 8, conversions[30].code)
    with pytest.raises(measure.MeasurementError):
        measure.worst_dnl(conversions, LSB)


def test_code_error_of_an_ideal_quantiser_is_within_half_an_lsb():
    errors = [measure.code_error(one, LSB) for one in ideal_sweep(first_code=0, offset=0)]
    assert min(errors) == pytest.approx(-0.375)
    assert max(errors) == pytest.approx(0.5)
    assert measure.mean_code_error(ideal_sweep(first_code=0, offset=0), LSB) == pytest.approx(1 / 16)


def test_code_error_reads_a_code_one_short_with_its_sign():
    sweep = [Conversion(one.interval + 5 * LSB, one.code + 5) for one in ideal_sweep(first_code=0, offset=0)]
    short = [Conversion(one.interval, one.code - 1) for one in sweep]
    assert measure.worst_code_error(short, LSB) == pytest.approx(-1.375)
    long = [Conversion(one.interval, one.code + 1) for one in sweep]
    assert measure.worst_code_error(long, LSB) == pytest.approx(1.5)


def test_code_error_catches_a_factor_of_two_in_lsb_and_a_late_interval():
    # Code 40 at 40.5 LSB reads 0; at twice the LSB or half the interval it reads about 20 LSB high
    centre = Conversion(40.5 * LSB, 40)
    assert measure.code_error(centre, LSB) == pytest.approx(0)
    assert measure.code_error(centre, 2 * LSB) == pytest.approx(20.25)
    assert measure.code_error(Conversion(centre.interval / 2, 40), LSB) == pytest.approx(20.25)


def test_worst_code_error_in_both_orders():
    conversions = [Conversion(10.5 * LSB, 10), Conversion(20.2 * LSB, 19), Conversion(30.1 * LSB, 30)]
    assert measure.worst_code_error(conversions, LSB) == pytest.approx(-0.7)
    assert measure.worst_code_error(conversions[::-1], LSB) == pytest.approx(-0.7)
    flipped = [Conversion(10.5 * LSB, 10), Conversion(20.8 * LSB, 21), Conversion(30.9 * LSB, 30)]
    assert measure.worst_code_error(flipped, LSB) == pytest.approx(0.7)
    assert measure.worst_code_error(flipped[::-1], LSB) == pytest.approx(0.7)


def test_code_error_refuses_missing_or_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.code_error(Conversion(1e-9, -1), LSB)
    with pytest.raises(measure.MeasurementError):
        measure.code_error(Conversion(float("nan"), 3), LSB)
    with pytest.raises(measure.MeasurementError):
        measure.code_error(Conversion(1e-9, 3), 0)
    with pytest.raises(measure.MeasurementError):
        measure.worst_code_error([], LSB)
