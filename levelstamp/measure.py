"""Figures computed from the codes of a bench's conversions."""

import dataclasses
import math
import re


class MeasurementError(ValueError):
    """The bench's record is missing, garbled or too short to give a figure."""


@dataclasses.dataclass(frozen=True)
class Conversion:
    interval: float
    code: int


POINT = re.compile(r"point\s+(\S+)\s+(\S+)\s*")


def read_points(path, start, step):
    """Conversions from lines 'point INDEX CODE', conversion k at the interval start + k * step."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"no record of conversions: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = POINT.fullmatch(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a point line: {line!r}")
        try:
            index, code = int(match[1]), float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable numbers: {line!r}") from None
        if not math.isfinite(code) or code != round(code):
            raise MeasurementError(f"{path}:{number}: the code is not a whole number: {line!r}")
        if index in found:
            raise MeasurementError(f"{path}:{number}: conversion {index} is recorded twice")
        found[index] = Conversion(start + index * step, int(code))
    if len(found) < 2:
        raise MeasurementError(f"{path}: {len(found)} conversions recorded, at least 2 are needed")
    if sorted(found) != list(range(len(found))):
        raise MeasurementError(f"{path}: conversion indices are not 0 to {len(found) - 1}")
    return [found[index] for index in range(len(found))]


def _check_lsb(lsb):
    if not (isinstance(lsb, (int, float)) and math.isfinite(lsb) and lsb > 0):
        raise MeasurementError(f"the LSB must be a positive time, not {lsb!r}")


def _in_order(conversions):
    """The conversions sorted by interval, refusing invalid codes and equal intervals."""
    ordered = sorted(conversions, key=lambda one: one.interval)
    if any(one.code < 0 for one in ordered):
        raise MeasurementError("a conversion gave no valid code")
    if any(later.interval <= earlier.interval for earlier, later in zip(ordered, ordered[1:])):
        raise MeasurementError("two conversions share one interval")
    return ordered


def bubbles(conversions):
    """Codes that fall below an earlier code as the interval grows."""
    ordered = _in_order(conversions)
    highest, count = ordered[0].code, 0
    for one in ordered[1:]:
        if one.code < highest:
            count += 1
        highest = max(highest, one.code)
    return count


def code_widths(conversions):
    """{code: width in time} of the codes wholly inside the sweep, from uniform steps of the interval."""
    ordered = _in_order(conversions)
    steps = [later.interval - earlier.interval for earlier, later in zip(ordered, ordered[1:])]
    step = sum(steps) / len(steps)
    if max(steps) - min(steps) > 1e-3 * step:
        raise MeasurementError("the sweep's steps are not uniform")
    codes = [one.code for one in ordered]
    inside = range(codes[0] + 1, codes[-1])
    if not inside:
        raise MeasurementError("the sweep spans no whole code")
    return {code: codes.count(code) * step for code in inside}


def dnl(conversions, lsb):
    """{code: DNL in LSB} over the codes wholly inside a stop sweep; a missing code reads -1."""
    _check_lsb(lsb)
    return {code: width / lsb - 1 for code, width in code_widths(conversions).items()}


def worst_dnl(conversions, lsb):
    """The largest |DNL| over the sweep, in LSB."""
    return max(abs(value) for value in dnl(conversions, lsb).values())


def carry_error(conversions, lsb):
    """Largest residual of the codes against a line of unit slope through them, in LSB."""
    _check_lsb(lsb)
    ordered = _in_order(conversions)
    residuals = [one.code - one.interval / lsb for one in ordered]
    return (max(residuals) - min(residuals)) / 2


def code_error(conversion, lsb):
    """One conversion's own error in LSB (signed): the centre of its code's bin, (code + 1/2) LSB,
    against its interval, as the assembler's time_ps reads the code."""
    _check_lsb(lsb)
    if conversion.code < 0:
        raise MeasurementError("a conversion gave no valid code")
    if not math.isfinite(conversion.interval):
        raise MeasurementError(f"the interval {conversion.interval!r} is not a number")
    return conversion.code + 0.5 - conversion.interval / lsb


def code_errors(conversions, lsb):
    """The own code error of every conversion, in LSB; none at all fails."""
    errors = [code_error(one, lsb) for one in conversions]
    if not errors:
        raise MeasurementError("no conversions to take the code error of")
    return errors


def worst_code_error(conversions, lsb):
    """The own code error of largest magnitude over the conversions, in LSB (signed)."""
    return max(code_errors(conversions, lsb), key=abs)


def mean_code_error(conversions, lsb):
    """The mean own code error in LSB. Over whole bins in n equal steps a bin it reads the
    zero-interval offset less OFFSET plus 1 / (2 n)."""
    errors = code_errors(conversions, lsb)
    return sum(errors) / len(errors)


def conversion_error(reference, long, lsb):
    """Code difference of two conversions against their interval difference, in LSB (signed)."""
    _check_lsb(lsb)
    if reference.code < 0 or long.code < 0:
        raise MeasurementError("a conversion gave no valid code")
    if long.interval <= reference.interval:
        raise MeasurementError("the long conversion is not longer than the reference")
    return (long.code - reference.code) - (long.interval - reference.interval) / lsb
