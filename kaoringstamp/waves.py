# Waveform reading and measurement

from dataclasses import dataclass
from pathlib import Path

import numpy as np

CYCLES = 10
DIVISION = 16


class Waves(dict):
    """Vectors by name as ngspice wrote them, with a clear error for a missing one."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path

    def __missing__(self, name):
        raise KeyError(f"{self.path} holds no vector {name!r}, only {', '.join(self)}")


@dataclass(frozen=True)
class Conversion:
    ring_counts: tuple
    ref_counts: tuple
    done_edge: int


def _diagnose(path, lines, top, columns):
    for number, line in enumerate(lines[top + 1:], start=top + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} values in a row of {columns} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]}") from None
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: non-finite value: {line.strip()[:80]}")


def read(path, names=()):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().splitlines()

    # take the header line of names
    filled = [number for number, line in enumerate(lines) if line.strip()]
    if not filled:
        raise ValueError(f"{path} is empty")
    top = filled[0]
    header = lines[top].split()
    if header[0] != "time":
        raise ValueError(f"{path}: header starts with {header[0]!r}, not time (wr_vecnames unset?)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: header repeats a name, {' '.join(header)} (wr_singlescale unset?)")

    # parse in one pass, and name the offending line when that fails
    body = [line for line in lines[top + 1:] if line.strip()]
    if len(body) < 2:
        raise ValueError(f"{path} holds {len(body)} data rows, at least two are needed")
    try:
        data = np.loadtxt(body, ndmin=2)
    except ValueError:
        _diagnose(path, lines, top, len(header))
        raise
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: rows of {data.shape[1]} values under {len(header)} names")
    if not np.all(np.isfinite(data)):
        _diagnose(path, lines, top, len(header))

    data = data.T
    step = np.diff(data[0])
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 2
        raise ValueError(f"{path}: time runs backwards at data row {row} (more than one plot written?)")

    waves = Waves(path, zip(header, data))
    missing = [name for name in names if name not in waves]
    if missing:
        raise KeyError(f"{path} holds no vector {', '.join(missing)}, only {', '.join(header)}")
    return waves


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if len(time) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not in increasing order")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level on the given edge, by linear interpolation."""
    time, values = _trace(time, values)
    if edge == "rise":
        before, after = values[:-1] < level, values[1:] >= level
    elif edge == "fall":
        before, after = values[:-1] > level, values[1:] <= level
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    index = np.nonzero(before & after)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def delays_from_last(causes, effects):
    """Delay of each effect from the latest cause before it, in the time unit of both."""
    causes, effects = np.asarray(causes, dtype=float), np.asarray(effects, dtype=float)
    if np.any(np.diff(causes) < 0):
        raise ValueError("the causes are not in time order")
    found = np.searchsorted(causes, effects, side="left") - 1
    if np.any(found < 0):
        raise ValueError(f"an effect at {effects[found < 0][0]:g} has no cause before it")
    return effects - causes[found]


def first_switches(time, ref_clk, ring_clk, fast, level, after):
    """Delays of a conversion's first switch to slow and first switch back, in s.

    The first fall of fast after a time is timed from the latest rising ref_clk crossing before
    it, and the first rise after that fall from the latest rising ring_clk crossing before it.
    """
    falls = crossings(time, fast, level, "fall")
    falls = falls[falls > after]
    if len(falls) == 0:
        raise ValueError("fast never fell")
    rises = crossings(time, fast, level, "rise")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise ValueError("fast never rose after its first fall")
    to_slow = delays_from_last(crossings(time, ref_clk, level, "rise"), falls[:1])[0]
    to_fast = delays_from_last(crossings(time, ring_clk, level, "rise"), rises[:1])[0]
    return float(to_slow), float(to_fast)


def sample(time, values, at_times, level, margin=0.0, net="net"):
    """Logic levels (0 or 1) of a net at the given times.

    A value closer to level than margin raises, because it means a net caught in transition.
    """
    time, values = _trace(time, values)
    at_times = np.atleast_1d(np.asarray(at_times, dtype=float))
    if np.any(at_times < time[0]) or np.any(at_times > time[-1]):
        raise ValueError(f"sample times outside the waveform, {time[0]:.6g} to {time[-1]:.6g} s")
    voltage = np.interp(at_times, time, values)
    unsettled = np.abs(voltage - level) < margin
    if np.any(unsettled):
        where = at_times[np.argmax(unsettled)]
        raise ValueError(f"{net} at {voltage[np.argmax(unsettled)]:.3f} V at {where:.6g} s, within {margin} V of the threshold")
    return (voltage > level).astype(int)


def sample_bus(time, bits, at_times, level, margin=0.0, net="bus"):
    """Integers of a bus, bits given MSB first."""
    if len(bits) == 0:
        raise ValueError("a bus needs at least one bit")
    value = np.zeros(len(np.atleast_1d(at_times)), dtype=int)
    for position, bit in enumerate(bits):
        value = 2 * value + sample(time, bit, at_times, level, margin, f"{net}_{len(bits) - 1 - position}")
    return value


def conversion_records(time, clk_ref, count_valid, done, ring_bits, ref_bits, level, margin=None, after=None):
    """Conversions read at the falling clk_ref crossing after each rising one.

    done_edge is the index, among all rising clk_ref crossings, of the edge at which done rose (R_10).
    Outputs closer to level than margin (default level / 2) raise. Edges before the time after are
    skipped, for example while reset settles.
    """
    if margin is None:
        margin = level / 2
    rises = crossings(time, clk_ref, level, "rise")
    falls = crossings(time, clk_ref, level, "fall")
    if len(rises) == 0:
        raise ValueError("clk_ref has no rising crossing")

    # pair each rising crossing with the next falling one
    following = np.searchsorted(falls, rises, side="right")
    paired = following < len(falls)
    if after is not None:
        paired &= rises >= after
    edges = np.nonzero(paired)[0]
    at = falls[following[paired]]

    valid = sample(time, count_valid, at, level, margin, "count_valid")
    finished = sample(time, done, at, level, margin, "done")
    stray = np.nonzero(finished & (1 - valid))[0]
    if len(stray):
        raise ValueError(f"done without count_valid at clk_ref edge {edges[stray[0]]} ({at[stray[0]]:.6g} s)")

    # read the counts of valid cycles only
    chosen = np.nonzero(valid)[0]
    ring = sample_bus(time, ring_bits, at[chosen], level, margin, "count_ring")
    ref = sample_bus(time, ref_bits, at[chosen], level, margin, "count_ref")

    # group ten valid cycles ending with done
    records, pending = [], []
    for position, index in enumerate(chosen):
        pending.append((int(ring[position]), int(ref[position])))
        if finished[index]:
            if len(pending) != CYCLES:
                raise ValueError(f"conversion ending at clk_ref edge {edges[index]} has {len(pending)} cycles, not {CYCLES}")
            records.append(Conversion(tuple(cycle[0] for cycle in pending),
                                      tuple(cycle[1] for cycle in pending), int(edges[index])))
            pending = []
    if pending:
        raise ValueError(f"{len(pending)} valid cycles after the last done, a conversion was cut off")
    return records


def ring_frequency(time, div_out, level, start, stop, division=DIVISION):
    """Ring frequency from the mean period of the divided clock between start and stop."""
    if not stop > start:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is empty")
    rises = crossings(time, div_out, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise ValueError(f"{max(len(rises) - 1, 0)} full divided periods from {start:.6g} to {stop:.6g} s, two are needed")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    return division / period
