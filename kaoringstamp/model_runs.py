# Ring block runs and the model's parameters

import math
from dataclasses import dataclass, field

import numpy as np

from . import stimulus, waves

STAGES = 15
# Round trips fast-slow-fast in each run, and runs. The switches to slow spread over one pair
# of stage transits, where the ring's pattern repeats, with the flags rising on even trips and
# falling on odd ones, each parity at every other sixteenth.
TRIPS = 4
RUNS = 4
# Inputs of the digital view reach its gates 10 ps after the crossing
INPUT_DELAY = 10e-12
# The Start comes 6 ns after clear falls. The receiver's pass gate is still settling 1 ns after
# clear, and a Start then starts the ring 0.8 ps later than a settled one at typical.
START = 7e-9
START_WIDTH = 1e-9
CLEAR_FALL = 1e-9
# A conversion holds the ring slow for half a reference period, then up to a falling and a
# rising ring edge. The reference clock's pulse of each trip is high that long.
SLOW_HOLD = 5.5e-9
# The reference edge of a trip comes a ring period or more after the ring edge it is set from,
# because the control block can only schedule it ahead
PERIODS_AHEAD = 1.0
# Edges this soon after the Start or a switch to fast are left out of the phase fits. After a
# switch to slow the ring's phase still creeps by about 0.003 periods at 1.7 ns and is settled
# by 5 ns at typical, where a conversion chooses its E_i, so slow edges count from 3 ns.
SETTLE = 1e-9
SLOW_SETTLE = 3e-9
FAST_EDGES = 3
T_END = 400e-9
SAVES = ["start", "clk_ref", "ref_clk", "run", "ring_clk", "fast", "xstart_rx.armed"]
HARMONICS = 2
NAMES = ["0", "C1", "S1", "C2", "S2"]
PATH_PORTS = "ref_clk ring_clk start_level test_mode flag_ref_next flag_ref_reset_b flag_ring_next flag_ring_reset_b fast"


def fraction(run, trip):
    """Where a switch to slow is aimed, as a fraction of a pair of stage transits."""
    return (2 * (run + RUNS * (trip // 2)) + trip % 2) / (RUNS * TRIPS)


def _ramp(node, edge):
    return f"min(max((time - v({node}) * 1e-9) / {edge:g}, 0), 1)"


def _steps(name, vdd, count, edge):
    """A B source that rises at odd-numbered times and falls at even ones, each time a dc source."""
    terms = "0" + "".join(f" {'+' if index % 2 == 0 else '-'} {_ramp(f't_{name}{index}', edge)}" for index in range(count))
    sources = [f"vt_{name}{index} t_{name}{index} 0 dc 1e6" for index in range(count)]
    return [*sources, f"b{name} {name} 0 v = {vdd:g} * ({terms})"]


def _wait_edge(half, rising=True):
    first, second = ("<", ">") if rising else (">", "<")
    return [*stimulus.resume_until(f"v(ring_clk) {first} {half:g}"),
            *stimulus.resume_until(f"v(ring_clk) {second} {half:g}"),
            "let t_edge = time[length(time) - 1]"]


def control(vdd, delays, run):
    """Round trips as a conversion makes them, through the path's own cells: flag_ref toggles at a
    reference edge set against the ring's phase, and flag_ring follows it at the rising ring edge
    after the falling one that samples it."""
    half = vdd / 2
    logic_delay, = delays
    lines = stimulus.run_until(START + SETTLE)
    for trip in range(TRIPS):
        aim = fraction(run, trip)
        lines += [f"* trip {trip}: flags {'rise' if trip % 2 == 0 else 'fall'}, switch to slow aimed at {aim:.4f} "
                  "of a pair of stage transits",
                  "let d_ns = time[length(time) - 1] * 1e9",
                  f"alter vt_flag_ref_next{trip} dc = $&d_ns",
                  *(_wait_edge(half) * (FAST_EDGES - 1)),
                  "let t_last = t_edge",
                  *_wait_edge(half),
                  f"let t_clock = t_edge + ({PERIODS_AHEAD:g} + {aim:.6f} / {STAGES}) * (t_edge - t_last)",
                  "let up_ns = t_clock * 1e9",
                  f"let down_ns = (t_clock + {SLOW_HOLD:g}) * 1e9",
                  f"alter vt_clock{2 * trip} dc = $&up_ns",
                  f"alter vt_clock{2 * trip + 1} dc = $&down_ns",
                  f"let t_hold = t_clock + {SLOW_HOLD + stimulus.EDGE:g}",
                  *stimulus.resume_until("time > $&t_hold"),
                  *_wait_edge(half, rising=False),
                  f"let ring_ns = (t_edge + {logic_delay:g}) * 1e9",
                  f"alter vt_flag_ring_next{trip} dc = $&ring_ns",
                  *_wait_edge(half)]
    lines += [*(_wait_edge(half) * (FAST_EDGES + 1)), *stimulus.resume_for(0.5e-9)]
    return [*lines, *stimulus.wrdata("waves.txt", SAVES)]


def deck(header, netlist, vdd, delays, run, max_step=10e-12):
    """The ring, its receiver and buffers, the reference buffer and the logic's timing path as
    kit cells, loaded as in the macro, with the path's inputs and the reference clock set by
    the control block."""
    edge = stimulus.EDGE
    lines = [
        f"* kaoringstamp ring block run {run}, round trips for the model",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stimulus.KIT_CELLS}"',
        f'.include "{stimulus.PINS_FILE}"',
        f'.include "{stimulus.PATH_FILE}"',
        "",
        "* Supply through 1 Ohm",
        f"vsupply supply 0 {vdd:g}",
        "rsupply supply vdd 1",
        "",
        "* Start through 1 kOhm, reference clock pulses through 200 Ohm, 100 ps edges",
        f"vstart start_source 0 pwl(0 0 {START - edge / 2:g} 0 {START + edge / 2:g} {vdd:g} "
        f"{START + START_WIDTH - edge / 2:g} {vdd:g} {START + START_WIDTH + edge / 2:g} 0)",
        "rstart start_source start 1k",
        *_steps("clock", vdd, 2 * TRIPS, edge),
        "rclk clock clk_ref 200",
        "",
        "* clear high for the first nanosecond, through a kit cell",
        f"vclear clear_source 0 pwl(0 {vdd:g} {CLEAR_FALL:g} {vdd:g} {CLEAR_FALL + edge:g} 0)",
        "xclear clear_source 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2",
        "",
        "* The path's inputs, each settled half a period or more before its clock as in a conversion",
        f"vreset reset_b 0 pwl(0 0 {CLEAR_FALL:g} 0 {CLEAR_FALL + edge:g} {vdd:g})",
        "vtest_mode test_mode 0 0",
        *_steps("flag_ref_next", vdd, TRIPS, edge),
        *_steps("flag_ring_next", vdd, TRIPS, edge),
        "xpath ref_clk ring_clk start_level test_mode flag_ref_next reset_b flag_ring_next reset_b fast vdd 0 conv_ctrl_path",
        "",
        "* Blocks as the top level wires them",
        "xstart_rx start clear start_fast run start_level vdd 0 start_rx",
        "xring start_fast run fast tap tapb vdd 0 sro_ring",
        "xring_buf tap ring_clk vdd 0 ring_buf",
        "xring_dummy tapb ring_dummy vdd 0 ring_buf",
        "xref_buf clk_ref ref_clk vdd 0 ref_buf",
        "",
        "* The logic's other inputs and the top level's wires",
        "xload_clk_ref ref_clk vdd 0 conv_ctrl_load_clk_ref",
        "xload_ring_clk ring_clk vdd 0 conv_ctrl_load_ring_clk",
        "xload_run run vdd 0 conv_ctrl_load_run",
        "xload_start_level start_level vdd 0 conv_ctrl_load_start_level",
        "cw_ring_clk ring_clk 0 10f",
        "cw_ring_dummy ring_dummy 0 10f",
        "cw_ref_clk ref_clk 0 20f",
        "cw_fast fast 0 8f",
        "cw_clear clear 0 5f",
        "cw_run run 0 5f",
        "cw_start_fast start_fast 0 3f",
        "cw_start_level start_level 0 5f",
        "",
        f".save {' '.join(f'v({node})' for node in SAVES)}",
        ".options klu",
        f".tran {max_step:g} {T_END:g} 0 {max_step:g} uic",
        "",
        ".control",
        *control(vdd, delays, run),
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


@dataclass
class RunEdges:
    """Crossings of one block run, in seconds. The path's latencies are one a trip, from the
    clock buffer's rising output to the fast pin."""
    start: float
    rising: np.ndarray
    falling: np.ndarray
    to_slow: np.ndarray
    to_fast: np.ndarray
    ref_delay_rise: float
    ref_delay_fall: float
    run_delay: float
    arm_delay: float
    slow_latency: np.ndarray
    fast_latency: np.ndarray


def read_run(path, vdd):
    data = waves.read(path, [f"v({node})" for node in SAVES])
    t = data["time"]
    half = vdd / 2

    def cross(node, direction):
        found = waves.crossings(t, data[f"v({node})"], half, direction)
        # the supply comes up from zero, so read only what follows the reset
        return found[found > CLEAR_FALL]

    start = cross("start", "rise")
    if len(start) != 1:
        raise ValueError(f"{path}: the Start pin rose {len(start)} times, once was applied")
    to_slow, to_fast = cross("fast", "fall"), cross("fast", "rise")
    if len(to_slow) != TRIPS or len(to_fast) != TRIPS or np.any(to_fast <= to_slow):
        raise ValueError(f"{path}: {len(to_slow)} switches to slow and {len(to_fast)} back, {TRIPS} pairs were set")
    rising, falling = cross("ring_clk", "rise"), cross("ring_clk", "fall")
    reference = cross("ref_clk", "rise")
    clock_rise, clock_fall = cross("clk_ref", "rise"), cross("clk_ref", "fall")
    return RunEdges(float(start[0]), rising[rising > start[0]], falling[falling > start[0]], to_slow, to_fast,
                    _delay(clock_rise, reference, path, "ref_buf rising"),
                    _delay(clock_fall, cross("ref_clk", "fall"), path, "ref_buf falling"),
                    _delay(start, cross("run", "rise"), path, "run"),
                    _delay(np.array([CLEAR_FALL + stimulus.EDGE / 2]), cross("xstart_rx.armed", "rise"), path, "arming"),
                    waves.delays_from_last(reference, to_slow),
                    waves.delays_from_last(rising, to_fast))


def _delay(causes, effects, path, name):
    """Mean delay from each cause to the first effect after it."""
    delays = []
    for cause in causes:
        after = effects[effects > cause]
        if len(after):
            delays.append(after[0] - cause)
    if not delays:
        raise ValueError(f"{path}: no {name} edge follows its cause")
    return float(np.mean(delays))


def _phases(edges, tail, head):
    """Rising edges between tail and head, with their running indices."""
    chosen = np.nonzero((edges > tail) & (edges < head))[0]
    return chosen.astype(float), edges[chosen]


def _design(theta):
    columns = [np.ones_like(theta)]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(2 * math.pi * order * theta), np.sin(2 * math.pi * order * theta)]
    return np.column_stack(columns)


@dataclass
class Trips:
    theta: list
    step_slow: list
    step_fast: list
    phase_start: list
    duty_high: list
    duty_low: list
    latency: dict = field(default_factory=dict)


def trips(run, f_high, f_low, found=None):
    """Phase steps of each round trip of one run, in ring periods, against the calibrated frequencies.

    The phase counts rising ring_clk edges from the first after the Start. Before a switch it
    comes from the settled fast edges, extrapolated at f_H; the step is what the settled edges
    after it lie away from that phase carried on at the new frequency.
    """
    found = found or Trips([], [], [], [], [], [])
    rising = run.rising
    falling = run.falling

    # phase at the Start pin, from the edges before the first switch
    index, times = _phases(rising, run.start + SETTLE, run.to_slow[0])
    if len(index) < 2:
        raise ValueError(f"{len(index)} settled fast edges before the first switch, two are needed")
    found.phase_start.append(float(np.mean(index - f_high * (times - run.start))))

    def duty(anchor_time, anchor_phase, frequency, tail, head):
        moments = falling[(falling > tail) & (falling < head)]
        phases = anchor_phase + frequency * (moments - anchor_time)
        return list(phases - np.floor(phases))

    fast_from = run.start + SETTLE
    for number, (slow_at, fast_at) in enumerate(zip(run.to_slow, run.to_fast)):
        index, times = _phases(rising, fast_from, slow_at)
        if len(index) == 0:
            raise ValueError(f"trip {number}: no settled fast edge before the switch to slow")
        phase_slow = float(np.mean(index + f_high * (slow_at - times)))
        found.duty_high += duty(slow_at, phase_slow, f_high, fast_from, slow_at)

        index, times = _phases(rising, slow_at + SLOW_SETTLE, fast_at)
        if len(index) == 0:
            raise ValueError(f"trip {number}: no settled slow edge before the switch back")
        theta = STAGES * phase_slow - math.floor(STAGES * phase_slow)
        step_slow = float(np.mean(index - phase_slow - f_low * (times - slow_at)))
        phase_fast = float(np.mean(index + f_low * (fast_at - times)))
        found.duty_low += duty(fast_at, phase_fast, f_low, slow_at + SLOW_SETTLE, fast_at)

        head = run.to_slow[number + 1] if number + 1 < len(run.to_slow) else math.inf
        index, times = _phases(rising, fast_at + SETTLE, head)
        if len(index) == 0:
            raise ValueError(f"trip {number}: no settled fast edge after the switch back")
        found.theta.append(theta)
        found.step_slow.append(step_slow)
        found.step_fast.append(float(np.mean(index - phase_fast - f_high * (times - fast_at))))
        fast_from = fast_at + SETTLE
    return found


def fit(theta, steps):
    """Mean and harmonics of the steps against theta, least squares; needs two points a term."""
    theta = np.asarray(theta, dtype=float)
    steps = np.asarray(steps, dtype=float)
    terms = 1 + 2 * HARMONICS
    if len(theta) != len(steps) or len(theta) < 2 * terms:
        raise ValueError(f"{len(steps)} steps at {len(theta)} phases, {2 * terms} are needed for {terms} terms")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(steps))):
        raise ValueError("steps and phases must be finite")
    coefficients, *_ = np.linalg.lstsq(_design(theta), steps, rcond=None)
    return coefficients


def harmonics(coefficients, theta):
    return _design(np.asarray(theta, dtype=float)) @ np.asarray(coefficients)


def latencies(runs, spread=None):
    """The path's mean latency in ns for each side and parity: the flags rise on even trips.
    Each parity's latencies in s go into spread, where one is given."""
    found = {}
    for side, name in (("slow", "SLOW"), ("fast", "FAST")):
        for parity, flag in ((0, "RISE"), (1, "FALL")):
            values = np.concatenate([getattr(run, f"{side}_latency")[parity::2] for run in runs])
            if len(values) == 0:
                raise ValueError(f"no switch to {side} with the flag {flag.lower()}ing")
            found[f"{name}_DELAY_FLAG_{flag}"] = float(np.mean(values)) * 1e9
            if spread is not None:
                spread[f"{name}_DELAY_FLAG_{flag}"] = values
    return found


def parameters(runs, f_high, f_low):
    """The model's parameters, in ns and GHz, from the block runs and the held-ring calibration."""
    found = Trips([], [], [], [], [], [])
    for run in runs:
        trips(run, f_high, f_low, found)
    slow = fit(found.theta, found.step_slow)
    fast = fit(found.theta, found.step_fast)
    values = {
        "F_HIGH": f_high * 1e-9,
        "F_LOW": f_low * 1e-9,
        "DUTY_HIGH": float(np.mean(found.duty_high)),
        "DUTY_LOW": float(np.mean(found.duty_low)),
        "PHASE_START": float(np.mean(found.phase_start)),
        "REF_DELAY_RISE": float(np.mean([run.ref_delay_rise for run in runs])) * 1e9,
        "REF_DELAY_FALL": float(np.mean([run.ref_delay_fall for run in runs])) * 1e9,
        "INPUT_DELAY": INPUT_DELAY * 1e9,
        **latencies(runs, found.latency),
        "ARM_DELAY": float(np.mean([run.arm_delay for run in runs])) * 1e9,
        "RUN_DELAY": float(np.mean([run.run_delay for run in runs])) * 1e9,
    }
    for name, value in zip(NAMES, slow):
        values[f"STEP_SLOW_{name}"] = float(value)
    for name, value in zip(NAMES, fast):
        values[f"STEP_FAST_{name}"] = float(value)
    residual_slow = np.asarray(found.step_slow) - harmonics(slow, found.theta)
    residual_fast = np.asarray(found.step_fast) - harmonics(fast, found.theta)
    return values, found, (float(np.max(np.abs(residual_slow))), float(np.max(np.abs(residual_fast))))


def decks(common, max_step=10e-12):
    """The block runs of one corner, by name, from a command bench's deck settings."""
    if common.get("view") != "digital" or "delays" not in common:
        raise ValueError("the block runs take the digital view's delays at the corner")
    return {f"block{run}": deck(common["header"], common["netlist"], common["vdd"], common["delays"], run, max_step)
            for run in range(RUNS)}


def from_folder(folder, common, f_high, f_low):
    """The model's parameters from the block runs written in folder."""
    runs = [read_run(folder / f"block{run}" / "waves.txt", common["vdd"]) for run in range(RUNS)]
    return parameters(runs, f_high, f_low)


def report(values, found, residual):
    """Progress lines on the parameters, with the steps in ps at the ring's own frequency."""
    lines = [f"model parameter {name} = {value:.6g}" for name, value in values.items()]
    for mode, steps, frequency, worst in (("slow", found.step_slow, values["F_HIGH"], residual[0]),
                                          ("fast", found.step_fast, values["F_HIGH"], residual[1])):
        steps = np.asarray(steps) / frequency * 1e3
        lines.append(f"phase step at the switch to {mode}: {steps.min():.2f} to {steps.max():.2f} ps of fast running "
                     f"over {len(steps)} switches, fit within {worst / frequency * 1e3:.2f} ps")
    for name, values in found.latency.items():
        lines.append(f"path latency {name}: {values.min() * 1e12:.2f} to {values.max() * 1e12:.2f} ps "
                     f"over {len(values)} switches")
    return lines
