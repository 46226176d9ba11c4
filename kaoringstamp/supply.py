# Supply charge and average current

import math

import numpy as np


def charge(time, current, start, stop):
    """Charge in coulombs drawn between start and stop, trapezoidal, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise ValueError("time and current must be flat and of one length, two points at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time and current must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise from point to point")
    if not stop > start:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s leaves the record {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def repeated(busy_charge, busy_periods, idle_charge, period, repeat):
    """Average current of a conversion every repeat seconds: its own charge, then idle periods."""
    for name, value in (("busy_charge", busy_charge), ("idle_charge", idle_charge), ("period", period), ("repeat", repeat)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value}")
    if isinstance(busy_periods, bool) or int(busy_periods) != busy_periods or busy_periods < 1:
        raise ValueError(f"busy_periods must be a whole number of periods, got {busy_periods}")
    total = round(repeat / period)
    if period <= 0 or abs(total * period - repeat) > 1e-9 * repeat:
        raise ValueError(f"the repeat time {repeat:.6g} s is not a whole number of {period:.6g} s periods")
    if busy_periods > total:
        raise ValueError(f"the conversion takes {busy_periods} periods, more than the {total} between conversions")
    return (busy_charge + idle_charge * (total - busy_periods)) / repeat
