# Ring block runs and the model's parameters

import math
from dataclasses import dataclass

import numpy as np

from . import stimulus, waves

STAGES = 15
# Round trips fast-slow-fast in each run, and runs; the switches to slow spread over one pair
# of stage transits, where the ring's pattern repeats
TRIPS = 4
RUNS = 4
# The digital view's bridge ramps fast's cell input in 60 ps
BRIDGE_RAMP = 60e-12
# Inputs of the digital view reach its gates 10 ps after the crossing
INPUT_DELAY = 10e-12
# A flip-flop and four 1 ps gates lie between a clock edge and fast's output delay
GATE_DELAY = 6e-12
# The Start comes 6 ns after clear falls. The receiver's pass gate is still settling 1 ns after
# clear, and a Start then starts the ring 0.8 ps later than a settled one at typical.
START = 7e-9
START_WIDTH = 1e-9
CLEAR_FALL = 1e-9
# A conversion holds the ring slow for half a reference period, then up to a falling and a
# rising ring edge
SLOW_HOLD = 5.5e-9
# Edges this soon after the Start or a switch to fast are left out of the phase fits. After a
# switch to slow the ring's phase still creeps by about 0.003 periods at 1.7 ns and is settled
# by 5 ns at typical, where a conversion chooses its E_i, so slow edges count from 3 ns.
SETTLE = 1e-9
SLOW_SETTLE = 3e-9
FAST_EDGES = 3
T_END = 400e-9
SAVES = ["start", "clk_ref", "ref_clk", "run", "ring_clk", "fast_in", "fast", "xstart_rx.armed", "probe_ref", "probe_ring"]
HARMONICS = 2
NAMES = ["0", "C1", "S1", "C2", "S2"]


def fast_delay(delays):
    """Logic clock edge, as the logic sees it, to the ramp at fast's cell input, in seconds."""
    logic_delay, fast_gate_delay = delays
    return GATE_DELAY + logic_delay + fast_gate_delay


def fractions(run):
    """Where the switches to slow of one run fall, as fractions of a pair of stage transits."""
    return [(run + RUNS * trip) / (RUNS * TRIPS) for trip in range(TRIPS)]


def _ramp(node, edge):
    return f"min(max((time - v({node}) * 1e-9) / {edge:g}, 0), 1)"


def _wait_edge(half, rising=True):
    first, second = ("<", ">") if rising else (">", "<")
    return [*stimulus.resume_until(f"v(ring_clk) {first} {half:g}"),
            *stimulus.resume_until(f"v(ring_clk) {second} {half:g}"),
            "let t_edge = time[length(time) - 1]"]


def control(vdd, delays, run):
    """Round trips as a conversion makes them: slow from an instant set against the ring's phase,
    back to fast at a rising ring edge plus the logic's delay."""
    half = vdd / 2
    rise_delay = INPUT_DELAY + fast_delay(delays)
    lines = stimulus.run_until(START + SETTLE)
    for fraction in fractions(run):
        lines += [f"* switch to slow at {fraction:.4f} of a pair of stage transits",
                  *(_wait_edge(half) * (FAST_EDGES - 1)),
                  "let t_last = t_edge",
                  *_wait_edge(half),
                  f"let t_slow = t_edge + (0.3 + {fraction:.6f} / {STAGES}) * (t_edge - t_last)",
                  "let slow_ns = t_slow * 1e9",
                  "alter vt_slow dc = $&slow_ns",
                  "alter vt_fast dc = 1e6",
                  f"let t_hold = t_slow + {SLOW_HOLD:g}",
                  *stimulus.resume_until("time > $&t_hold"),
                  *_wait_edge(half, rising=False),
                  *_wait_edge(half),
                  f"let fast_ns = (t_edge + {rise_delay:g}) * 1e9",
                  "alter vt_fast dc = $&fast_ns"]
    lines += [*(_wait_edge(half) * (FAST_EDGES + 1)), *stimulus.resume_for(0.5e-9)]
    return [*lines, *stimulus.wrdata("waves.txt", SAVES)]


def deck(header, netlist, vdd, delays, run, max_step=10e-12):
    """The ring, its receiver and buffers and the reference buffer, loaded as in the macro, with
    fast driven through the logic's named cell from the digital view's ramp."""
    edge = stimulus.EDGE
    lines = [
        f"* kaoringstamp ring block run {run}, round trips for the model",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stimulus.KIT_CELLS}"',
        f'.include "{stimulus.PINS_FILE}"',
        "",
        "* Supply through 1 Ohm",
        f"vsupply supply 0 {vdd:g}",
        "rsupply supply vdd 1",
        "",
        "* Start through 1 kOhm, reference clock through 200 Ohm, 100 ps edges",
        f"vstart start_source 0 pwl(0 0 {START - edge / 2:g} 0 {START + edge / 2:g} {vdd:g} "
        f"{START + START_WIDTH - edge / 2:g} {vdd:g} {START + START_WIDTH + edge / 2:g} 0)",
        "rstart start_source start 1k",
        # the conversions' own clock source, so that ref_buf sees the same edges
        stimulus.clock_source(START, T_END).replace("{vdd}", f"{vdd:g}"),
        "rclk clk_source clk_ref 200",
        "",
        "* clear high for the first nanosecond, through a kit cell",
        f"vclear clear_source 0 pwl(0 {vdd:g} {CLEAR_FALL:g} {vdd:g} {CLEAR_FALL + edge:g} 0)",
        "xclear clear_source 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2",
        "",
        "* fast from the bridge's ramp; the control block moves each switch to its place",
        "vt_slow t_slow 0 dc 1e6",
        "vt_fast t_fast 0 dc 1e6",
        f"bfast fast_in 0 v = {vdd:g} * (1 - {_ramp('t_slow', BRIDGE_RAMP)} + {_ramp('t_fast', BRIDGE_RAMP)})",
        "xfast_driver fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_4",
        "",
        "* Blocks as the top level wires them",
        "xstart_rx start clear start_fast run start_level vdd 0 start_rx",
        "xring start_fast run fast tap tapb vdd 0 sro_ring",
        "xring_buf tap ring_clk vdd 0 ring_buf",
        "xring_dummy tapb ring_dummy vdd 0 ring_buf",
        "xref_buf clk_ref ref_clk vdd 0 ref_buf",
        "",
        "* The logic's inputs and the top level's wires",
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
        "* The digital view's path from each clock to fast's cell, as a probe that drives nothing.",
        "* Its bridge sees a crossing only at a time point, so the path's mean delay is measured here.",
        "aprobe_in [ref_clk ring_clk] [d_probe_ref d_probe_ring] probe_bridge_in",
        "aprobe_ref d_probe_ref d_probe_ref_late probe_delay",
        "aprobe_ring d_probe_ring d_probe_ring_late probe_delay",
        "aprobe_out [d_probe_ref_late d_probe_ring_late] [probe_ref probe_ring] probe_bridge_out",
        f".model probe_bridge_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g})",
        f".model probe_delay d_buffer(rise_delay={fast_delay(delays):.6g} fall_delay={fast_delay(delays):.6g} input_load=0)",
        f".model probe_bridge_out dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 t_rise={BRIDGE_RAMP:g} t_fall={BRIDGE_RAMP:g})",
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
    """Crossings of one block run, in seconds."""
    start: float
    rising: np.ndarray
    falling: np.ndarray
    to_slow: np.ndarray
    to_fast: np.ndarray
    ref_delay_rise: float
    ref_delay_fall: float
    run_delay: float
    arm_delay: float
    fast_delay_fall: float
    fast_delay_rise: float


def read_run(path, vdd):
    data = waves.read(path, [f"v({node})" for node in SAVES])
    t = data["time"]
    half = vdd / 2

    def cross(node, direction):
        return waves.crossings(t, data[f"v({node})"], half, direction)

    start = cross("start", "rise")
    if len(start) != 1:
        raise ValueError(f"{path}: the Start pin rose {len(start)} times, once was applied")
    # the bridge's ramp crosses half supply halfway through
    to_slow = cross("fast_in", "fall") - BRIDGE_RAMP / 2
    to_fast = cross("fast_in", "rise") - BRIDGE_RAMP / 2
    if len(to_slow) == 0 or len(to_slow) != len(to_fast) or np.any(to_fast <= to_slow):
        raise ValueError(f"{path}: {len(to_slow)} switches to slow and {len(to_fast)} back, not in pairs")
    rising, falling = cross("ring_clk", "rise"), cross("ring_clk", "fall")
    # ref_buf's delays from the regular clock's edges, past the wake pulses
    clock_rise, clock_fall = cross("clk_ref", "rise"), cross("clk_ref", "fall")
    return RunEdges(float(start[0]), rising[rising > start[0]], falling[falling > start[0]], to_slow, to_fast,
                    _delay(clock_rise[clock_rise > stimulus.GRID_FROM], cross("ref_clk", "rise"), path, "ref_buf rising"),
                    _delay(clock_fall[clock_fall > stimulus.GRID_FROM], cross("ref_clk", "fall"), path, "ref_buf falling"),
                    _delay(start, cross("run", "rise"), path, "run"),
                    _delay(np.array([CLEAR_FALL + stimulus.EDGE / 2]), cross("xstart_rx.armed", "rise"), path, "arming"),
                    # each clock's rising crossing to the start of the bridge's ramp, less the input delay
                    _delay(_logic_clock(clock_rise, cross("ref_clk", "rise")), cross("probe_ref", "rise"), path,
                           "probe of the reference path") - BRIDGE_RAMP / 2,
                    _delay(cross("ring_clk", "rise"), cross("probe_ring", "rise"), path, "probe of the ring path") - BRIDGE_RAMP / 2)


def _logic_clock(pin, clock):
    """ref_buf's rising output crossings that follow the regular clock's pin edges."""
    pin = pin[pin > stimulus.GRID_FROM]
    following = [clock[clock > edge][0] for edge in pin if np.any(clock > edge)]
    return np.array(following)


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


def parameters(runs, f_high, f_low, delays):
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
        "FAST_DELAY": (float(np.mean([run.fast_delay_fall for run in runs])) - INPUT_DELAY) * 1e9,
        "FAST_DELAY_RISE": (float(np.mean([run.fast_delay_rise for run in runs])) - INPUT_DELAY) * 1e9,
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
    return parameters(runs, f_high, f_low, common["delays"])


def report(values, found, residual):
    """Progress lines on the parameters, with the steps in ps at the ring's own frequency."""
    lines = [f"model parameter {name} = {value:.6g}" for name, value in values.items()]
    for mode, steps, frequency, worst in (("slow", found.step_slow, values["F_HIGH"], residual[0]),
                                          ("fast", found.step_fast, values["F_HIGH"], residual[1])):
        steps = np.asarray(steps) / frequency * 1e3
        lines.append(f"phase step at the switch to {mode}: {steps.min():.2f} to {steps.max():.2f} ps of fast running "
                     f"over {len(steps)} switches, fit within {worst / frequency * 1e3:.2f} ps")
    return lines
