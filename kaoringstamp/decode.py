# Conversion decoding and errors

import math
import numbers
from typing import NamedTuple, Sequence

import numpy as np

REF_FREQUENCY = 100e6
REF_PERIOD = 1.0 / REF_FREQUENCY
CYCLES = 10


class SweepError(NamedTuple):
    rms_ps: float
    peak_ps: float


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _counts(values, name):
    values = list(values)
    if len(values) != CYCLES:
        raise ValueError(f"{name} holds {len(values)} cycles, a conversion has exactly {CYCLES}")
    counts = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{name}[{index}] is not a count: {value!r}")
        number = float(value)
        if not math.isfinite(number) or number != round(number):
            raise ValueError(f"{name}[{index}] is not an integer: {value!r}")
        # Every cycle holds at least one edge of each clock, so zero means a broken record
        if number < 1:
            raise ValueError(f"{name}[{index}] is {int(number)}, a cycle counts at least one edge")
        counts.append(int(number))
    return counts


def _betas(beta1, beta2):
    beta1 = _finite(beta1, "beta1")
    beta2 = _finite(beta2, "beta2")
    for name, value in (("beta1", beta1), ("beta2", beta2)):
        if not 0.0 < value < 1.0:
            raise ValueError(f"{name} = {value} lies outside (0, 1)")
    return beta1, beta2


def calibrate(f_high, f_low, f_ref=REF_FREQUENCY):
    """beta1 = f_L/f_H and beta2 = f_ref/f_H from the held-ring frequencies in Hz."""
    f_high = _finite(f_high, "f_high")
    f_low = _finite(f_low, "f_low")
    f_ref = _finite(f_ref, "f_ref")
    if min(f_high, f_low, f_ref) <= 0.0:
        raise ValueError(f"frequencies must be positive: f_high {f_high}, f_low {f_low}, f_ref {f_ref}")
    if f_low >= f_high:
        raise ValueError(f"slow ring frequency {f_low:.6g} Hz is not below the fast one {f_high:.6g} Hz")
    return _betas(f_low / f_high, f_ref / f_high)


def decoding_step(beta1, beta2):
    """Quantization step beta1^10 * T_L, in reference periods."""
    beta1, beta2 = _betas(beta1, beta2)
    return beta1 ** (CYCLES - 1) * beta2


def start_time(ring_counts, ref_counts, beta1, beta2):
    """Time from Start to R_0, in reference periods (thesis section 4.1.3, eq. 53)."""
    ring = _counts(ring_counts, "ring_counts")
    ref = _counts(ref_counts, "ref_counts")
    beta1, beta2 = _betas(beta1, beta2)

    # take the last ring residue at the middle of its interval, one slow period
    residue = beta2 / beta1

    total = 0.0
    weight = 1.0
    for i in range(CYCLES - 1):
        total += weight * (beta2 * ring[i] - beta1 * ref[i])
        weight *= beta1
    total += weight * (beta2 * ring[-1] - beta1 * residue)
    return total


def reference_zero(ref_edges, done_edge, ref_counts):
    """Time of R_0, counted back from the clk_ref edge at which done rose."""
    ref = _counts(ref_counts, "ref_counts")
    edges = np.asarray(ref_edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("ref_edges must be a flat list of finite times")
    if isinstance(done_edge, bool) or not isinstance(done_edge, numbers.Integral):
        raise ValueError(f"done_edge must be an edge index, got {done_edge!r}")
    if not 0 <= done_edge < len(edges):
        raise ValueError(f"done_edge {done_edge} is outside the {len(edges)} clk_ref edges")
    index = int(done_edge) - sum(ref)
    if index < 0:
        raise ValueError(f"R_0 lies {-index} clk_ref edges before the first one in the record")
    return float(edges[index])


def start_instant(ring_counts, ref_counts, done_edge, ref_edges, beta1, beta2, ref_period=REF_PERIOD):
    """Start instant in seconds, on the time base of ref_edges: R_0 - dt_start * T_ref."""
    ref_period = _finite(ref_period, "ref_period")
    if ref_period <= 0.0:
        raise ValueError(f"ref_period must be positive, got {ref_period}")
    edge = reference_zero(ref_edges, done_edge, ref_counts)
    return edge - start_time(ring_counts, ref_counts, beta1, beta2) * ref_period


def sweep_error(decoded: Sequence[float], applied: Sequence[float]) -> SweepError:
    """Rms and peak magnitude in ps of decoded - applied (seconds), its mean removed."""
    decoded = np.asarray(decoded, dtype=float)
    applied = np.asarray(applied, dtype=float)
    if decoded.ndim != 1 or applied.ndim != 1:
        raise ValueError("decoded and applied times must be flat lists")
    if len(decoded) != len(applied):
        raise ValueError(f"{len(decoded)} decoded times against {len(applied)} applied ones")
    if len(decoded) < 2:
        raise ValueError(f"a sweep needs at least two conversions, got {len(decoded)}")
    if not (np.all(np.isfinite(decoded)) and np.all(np.isfinite(applied))):
        raise ValueError("decoded and applied times must be finite")

    # remove the offset that the Nutt subtraction cancels, keep any gain error
    error = (decoded - applied) * 1e12
    error -= error.mean()
    return SweepError(float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error))))


def interval_error(decoded: Sequence[float], applied: Sequence[float]) -> float:
    """Error in ps of a Nutt interval from two Start instants, decoded and applied (seconds)."""
    pairs = []
    for name, values in (("decoded", decoded), ("applied", applied)):
        values = [_finite(value, f"{name} instant") for value in values]
        if len(values) != 2:
            raise ValueError(f"an interval takes two {name} instants, got {len(values)}")
        pairs.append(values)
    (first, second), (applied_first, applied_second) = pairs
    return ((second - first) - (applied_second - applied_first)) * 1e12
