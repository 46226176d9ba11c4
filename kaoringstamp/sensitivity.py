# Decoded offset against supply and temperature

import re
from typing import NamedTuple

from . import decode

CORNER = re.compile(r"^sweep at (\S+): ", re.M)
CALIBRATION = re.compile(r"^calibration: f_H ([\d.]+) MHz, f_L ([\d.]+) MHz,", re.M)
CONVERSION = re.compile(r"^phase\d+: ring counts \[([\d, ]+)\], reference counts \[([\d, ]+)\], "
                        r"error before offset removal (-?[\d.]+) ps$", re.M)


class Offset(NamedTuple):
    corner: str
    f_high: float
    f_low: float
    ring_counts: tuple
    ref_counts: tuple
    error_ps: float


def _one(pattern, text, what, source):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{source}: {len(found)} {what} lines, exactly one is needed")
    return found[0]


def read_log(text, source="log"):
    """The corner, calibration and single conversion that a one-phase sweep printed."""
    corner = _one(CORNER, text, "bench", source)
    f_high, f_low = (float(value) * 1e6 for value in _one(CALIBRATION, text, "calibration", source))
    ring, ref, error = _one(CONVERSION, text, "conversion", source)
    return Offset(corner, f_high, f_low, tuple(int(value) for value in ring.split(",")),
                  tuple(int(value) for value in ref.split(",")), float(error))


def phase_errors(text, source="log"):
    """Decoded less applied time in ps of each phase that a sweep printed, by phase."""
    found = {}
    for match in re.finditer(r"^phase(\d+): ring counts .*error before offset removal (\S+) ps$", text, re.M):
        phase = int(match[1])
        if phase in found:
            raise ValueError(f"{source}: phase {phase} is printed twice")
        try:
            found[phase] = float(match[2])
        except ValueError:
            raise ValueError(f"{source}: phase {phase} has no number for its error: {match[2]!r}") from None
    return found


def with_calibration(offset, f_high, f_low):
    """The conversion's error in ps when decoded with another corner's calibration."""
    own = decode.start_time(offset.ring_counts, offset.ref_counts, *decode.calibrate(offset.f_high, offset.f_low))
    other = decode.start_time(offset.ring_counts, offset.ref_counts, *decode.calibrate(f_high, f_low))
    # the decoded instant is R_0 less the start time, so a longer start time moves it earlier
    return offset.error_ps - (other - own) * decode.REF_PERIOD * 1e12


def slope(low, high, low_value, high_value):
    """Change of the error per unit between two settings."""
    if high_value == low_value:
        raise ValueError(f"the two settings are the same, {low_value}")
    return (high.error_ps - low.error_ps) / (high_value - low_value)
