# Arithmetic of the model records

import math
import numbers
import re
from dataclasses import dataclass

import numpy as np

from . import decode, jitter

DIVIDE = 16
COUNTER_BITS = 16
GATE = re.compile(r"gate (\d+) fast (\d+) slow (\d+)$")
GATES = re.compile(r"gates (\d+)$")
CHANNEL = r" count (\d+) cycles (\d+) ring((?: \d+){10}) ref((?: \d+){10})"
PAIR = re.compile(rf"pair (\d+) start (\S+) (\S+) first{CHANNEL} second{CHANNEL}$")
MISSED = re.compile(r"pair (\d+) start (\S+) (\S+) no done$")
PAIRS = re.compile(r"pairs (\d+)$")


class RecordError(ValueError):
    pass


def _lines(text):
    """Numbered lines of a testbench's output, without Icarus's own notes."""
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line and not line.startswith("VCD info") and "$finish called" not in line:
            yield number, line


def _total(total, found, expected, what):
    if total is None:
        raise RecordError(f"the testbench never reported its number of {what}")
    if total != expected or found != expected:
        raise RecordError(f"{found} {what} read and {total} reported, {expected} were asked for")


# Phase noise

def noise_rate(edges, running=1e-9):
    """Rms time jitter in ps that a ring accumulates over running seconds in one mode.

    edges: (noise current density A^2/Hz, charging current A) of the mode's falling and rising
    edge, which share its running time, as in the jitter bench's estimate.
    """
    if not edges:
        raise RecordError("no edge given")
    modes = []
    for index, edge in enumerate(edges):
        if len(edge) != 2:
            raise RecordError(f"edge {index} needs a noise density and a charging current")
        modes.append((running / len(edges), *edge))
    try:
        return jitter.accumulated(modes) * 1e12
    except ValueError as error:
        raise RecordError(str(error)) from None


# Calibration

def read_gates(text, expected):
    """(gate periods, fast edges, slow edges) from the calibration testbench, gates rising."""
    gates, total = [], None
    for number, line in _lines(text):
        if match := GATE.match(line):
            periods, fast, slow = (int(value) for value in match.groups())
            if gates and periods <= gates[-1][0]:
                raise RecordError(f"line {number}: gate of {periods} periods out of order")
            if periods < 1 or fast < 1 or slow < 1:
                raise RecordError(f"line {number}: a gate of {periods} periods counted {fast} fast and {slow} slow edges")
            gates.append((periods, fast, slow))
        elif match := GATES.match(line):
            total = int(match.group(1))
        else:
            raise RecordError(f"line {number}: unexpected output {line[:80]!r}")
    _total(total, len(gates), expected, "gates")
    return gates


def measured_betas(periods, fast, slow):
    """beta1 = f_L/f_H and beta2 = f_ref/f_H from divided ring edges counted over one gate of reference periods."""
    for name, value in (("periods", periods), ("fast", fast), ("slow", slow)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
            raise RecordError(f"{name} must be a positive count, got {value!r}")
    return slow / fast, periods / (DIVIDE * fast)


def relative_error(measured, true):
    measured, true = float(measured), float(true)
    if not (math.isfinite(measured) and math.isfinite(true)) or true == 0.0:
        raise RecordError(f"cannot compare {measured} with {true}")
    return measured / true - 1.0


def count_bounds(periods, f_high, f_low, ref_period=decode.REF_PERIOD):
    """Relative errors of beta1 and beta2 that one divided edge more or less in each count can give."""
    if periods < 1 or not (0.0 < f_low < f_high) or ref_period <= 0.0:
        raise RecordError(f"cannot bound a gate of {periods} periods with f_H {f_high} and f_L {f_low}")
    fast = f_high / DIVIDE * periods * ref_period
    slow = f_low / DIVIDE * periods * ref_period
    return 1.0 / fast + 1.0 / slow, 1.0 / fast


def bounded_error(records, true, bounds, ref_period=decode.REF_PERIOD):
    """decoding_error at the worst corner of betas within relative bounds of the true ones."""
    corners = []
    for sign1 in (-1.0, 1.0):
        for sign2 in (-1.0, 1.0):
            measured = (true[0] * (1.0 + sign1 * bounds[0]), true[1] * (1.0 + sign2 * bounds[1]))
            corners.append(decoding_error(records, true, measured, ref_period))
    return max(corner[0] for corner in corners), max(corner[1] for corner in corners)


def chosen_gate(worst, bound):
    """Shortest gate from which every longer one meets the bound, from the worst error at each gate."""
    if not worst:
        raise RecordError("no gate measured")
    gates = sorted(worst)
    for gate in gates:
        value = float(worst[gate])
        if not math.isfinite(value) or value < 0.0:
            raise RecordError(f"gate {gate}: worst error {worst[gate]!r} is not a magnitude")
    chosen = None
    for gate in reversed(gates):
        if worst[gate] > bound:
            break
        chosen = gate
    if chosen is None:
        raise RecordError(f"even the longest gate, {gates[-1]}, misses {bound:g}")
    return chosen


def decoding_changes(records, true, measured, ref_period=decode.REF_PERIOD):
    """Change in each decoded Start time, in seconds, from the true to the measured betas."""
    if not records:
        raise RecordError("no conversion to decode")
    changes = [(decode.start_time(record.ring_counts, record.ref_counts, *true)
                - decode.start_time(record.ring_counts, record.ref_counts, *measured)) * ref_period
               for record in records]
    return np.array(changes)


def decoding_error(records, true, measured, ref_period=decode.REF_PERIOD):
    """Largest change, and the spread of the changes, in seconds, from the true to the measured betas."""
    changes = decoding_changes(records, true, measured, ref_period)
    return float(np.max(np.abs(changes))), float(np.ptp(changes))


# Nutt intervals

@dataclass(frozen=True)
class Channel:
    count: int
    ring_counts: tuple
    ref_counts: tuple


@dataclass(frozen=True)
class Pair:
    first_start: float
    second_start: float
    first: Channel
    second: Channel


def _channel(number, fields):
    count, cycles, ring, ref = fields
    if int(cycles) != decode.CYCLES:
        raise RecordError(f"line {number}: a channel gave {cycles} cycles")
    if int(count) >= 1 << COUNTER_BITS:
        raise RecordError(f"line {number}: main counter value {count} exceeds {COUNTER_BITS} bits")
    return Channel(int(count), tuple(int(value) for value in ring.split()), tuple(int(value) for value in ref.split()))


def read_pairs(text, expected):
    """Pairs that the Nutt testbench printed, Start times in seconds, with every line accounted for."""
    pairs, total = [], None
    for number, line in _lines(text):
        if match := PAIR.match(line):
            index, first_start, second_start, *fields = match.groups()
            if int(index) != len(pairs):
                raise RecordError(f"line {number}: pair {index} out of order")
            pairs.append(Pair(float(first_start) * 1e-9, float(second_start) * 1e-9,
                              _channel(number, fields[:4]), _channel(number, fields[4:])))
        elif match := MISSED.match(line):
            raise RecordError(f"line {number}: pair {match.group(1)} gave no done on a channel")
        elif match := PAIRS.match(line):
            total = int(match.group(1))
        else:
            raise RecordError(f"line {number}: unexpected output {line[:80]!r}")
    _total(total, len(pairs), expected, "pairs")
    return pairs


def nutt_interval(pair, first_betas, second_betas, ref_period=decode.REF_PERIOD):
    """Second Start less first, in seconds: R_0 of each counted back from done on the main counter,
    their difference modulo the counter, and each channel's dt_start."""
    zero = []
    for channel in (pair.first, pair.second):
        zero.append(channel.count - sum(channel.ref_counts))
    periods = (zero[1] - zero[0]) % (1 << COUNTER_BITS)
    first = decode.start_time(pair.first.ring_counts, pair.first.ref_counts, *first_betas)
    second = decode.start_time(pair.second.ring_counts, pair.second.ref_counts, *second_betas)
    return (periods + first - second) * ref_period


def spread(errors):
    """Mean, and rms about the mean, of repeated errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2:
        raise RecordError("a spread needs a flat list of at least two errors")
    if not np.all(np.isfinite(errors)):
        raise RecordError("errors must be finite")
    mean = float(errors.mean())
    return mean, float(np.sqrt(np.mean((errors - mean) ** 2)))


def log_spaced(shortest, longest, count, step=1e-12):
    """count values from shortest to longest, equal ratios apart, rounded to step."""
    if not (0 < shortest < longest) or count < 2:
        raise RecordError(f"need 0 < {shortest} < {longest} and two values at least, got {count}")
    values = np.geomspace(shortest, longest, count)
    return [round(value / step) * step for value in values]
