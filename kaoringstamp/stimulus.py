# Macro testbench decks

import math
import os
from pathlib import Path

from . import liberty, waves

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ROOT / "build/spice/sky130_fd_sc_hd.spice"
VIEWS = {
    "digital": ROOT / "spice/conv_ctrl_digital.spice",
    "cells": ROOT / "build/spice/conv_ctrl.spice",
}
PINS_FILE = ROOT / "build/spice/conv_ctrl_pins.spice"
GATES_FILE = ROOT / "build/spice/conv_ctrl_gates.spice"
PATH_FILE = ROOT / "build/spice/conv_ctrl_path.spice"

T_REF = 10e-9
EDGE = 100e-12
RESET_RELEASE = 0.3e-9
# The logic leaves reset in four clk_ref edges (two for the reset synchronizer, then HOLD and
# RELEASE). The bench gives them at 2.2 ns, so that a Start can follow within 15 ns.
WAKE_FIRST = 0.8e-9
WAKE_PERIOD = 2.2e-9
WAKE_HIGH = 1e-9
WAKE_EDGES = 4
# The 100 MHz clock begins at or after this time, a nanosecond after the last wake pulse
GRID_FROM = WAKE_FIRST + (WAKE_EDGES - 1) * WAKE_PERIOD + WAKE_HIGH + 1e-9
COUNT_RING = [f"count_ring_{bit}" for bit in range(5, -1, -1)]
COUNT_REF = [f"count_ref_{bit}" for bit in range(2, -1, -1)]
PINS = ["start", "clk_ref", "rst_n", "test", *COUNT_RING, *COUNT_REF, "count_valid", "done", "div_out"]
SAVED = ["start", "clk_ref", "count_valid", "done", *COUNT_RING, *COUNT_REF, "div_out"]


def start_at(fraction):
    """Start time, and a rising edge of the 100 MHz clock, for a Start fraction of a period after that edge.

    The logic samples the Start on the falling clk_ref edge, so only the edges after the Start
    must be those of the regular clock. A Start in the high half of a period keeps its rising
    edge in the grid, and one in the low half has none before it, so every Start comes within
    half a period of GRID_FROM.
    """
    if not 0 <= fraction < 1:
        raise ValueError(f"a Start phase is a fraction of a period from 0 to 1, got {fraction!r}")
    start = GRID_FROM + (fraction if fraction < 0.5 else fraction - 0.5) * T_REF
    return start, start - fraction * T_REF


def clock_edges(grid, t_end):
    """Rising clk_ref edges and their high times: the wake pulses, then the 100 MHz grid through grid."""
    edges = [(WAKE_FIRST + index * WAKE_PERIOD, WAKE_HIGH) for index in range(WAKE_EDGES)]
    first = grid + math.ceil((GRID_FROM - grid) / T_REF - 1e-6) * T_REF
    edge = first
    while edge < t_end:
        edges.append((edge, T_REF / 2))
        edge += T_REF
    return edges


def clock_source(grid, t_end):
    points = ["0 0"]
    for edge, high in clock_edges(grid, t_end):
        points += [f"{edge - EDGE / 2:.12g} 0", f"{edge + EDGE / 2:.12g} {{vdd}}",
                   f"{edge + high - EDGE / 2:.12g} {{vdd}}", f"{edge + high + EDGE / 2:.12g} 0"]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "vclk clk_source 0 pwl(" + "\n+ ".join(rows) + ")"


def _ramp(node):
    return f"min(max((time - v({node}) * 1e-9) / {EDGE:g}, 0), 1)"


def deck(title, view, header, netlist, vdd, t_end, pulses, grid, delays=None, test=None, extra_saves=(), control=(),
         max_step=10e-12):
    """One transient of the whole macro.

    pulses: Start pulses as (rise, fall) times of the source ramps' midpoints, in seconds.
    grid: the midpoint of one rising edge of the 100 MHz clock that follows the wake pulses.
    delays: the digital view's clock-to-output delay, in seconds, as a one-element tuple.
    The source nodes t_rise<k> and t_fall<k> hold these times in ns, so a control block
    can move a pulse with alter while a run is stopped.
    test: (on, off) times of the TEST pin, or None.
    max_step: the largest time step. At 10 ps the sweep's phases agree within 1.4 ps at typical;
    at 20 ps they spread over about 7 ps. A run with the logic as transistors is then twice as
    fast, but one with the logic in the digital view only about a fifth faster, since its steps are then
    mostly set by the truncation error.
    """
    if view not in VIEWS:
        raise ValueError(f"unknown view {view!r}; the views are {', '.join(VIEWS)}")
    if view == "digital" and delays is None:
        raise ValueError("the digital view needs its delays from the kit's Liberty")
    if not pulses:
        raise ValueError("a run needs at least one Start pulse")
    # ngspice keeps only the saved vectors, and a wrdata of any other stops the run at its end
    saved = {f"v({node})" for node in [*SAVED, *extra_saves]} | {"i(vsupply)"}
    written = [vector for line in control if line.startswith("wrdata ") for vector in line.split()[2:]]
    unsaved = [vector for vector in written if vector not in saved]
    if unsaved:
        raise ValueError(f"the control block writes {', '.join(unsaved)}, which the deck does not save")
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{KIT_CELLS}"',
        f'.include "{ROOT / "spice/kaoringstamp.spice"}"',
        f'.include "{VIEWS[view]}"',
        *([f'.include "{PINS_FILE}"', f'.include "{GATES_FILE}"',
           f'.include "{PATH_FILE}"', f".param logic_delay={delays[0]:.4g}"] if view == "digital" else []),
        "",
        "* Supply through 1 Ohm; the loads on the pins have their own",
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        "vload vdd_load 0 {vdd}",
        "",
        "* Reference clock, wake pulses then 100 MHz, 100 ps edges through 200 Ohm",
        clock_source(grid, t_end),
        "rclk clk_source clk_ref 200",
        "",
        "* Start pulses, 100 ps edges through 1 kOhm",
    ]
    terms = []
    for index, (rise, fall) in enumerate(pulses, 1):
        if not fall > rise + 2 * EDGE:
            raise ValueError(f"Start pulse {index} falls at {fall:g} s, before it has risen at {rise:g} s")
        # Ramps start half an edge early, so the midpoint falls on the given time
        lines += [f"vt_rise{index} t_rise{index} 0 dc {(rise - EDGE / 2) * 1e9:.6f}",
                  f"vt_fall{index} t_fall{index} 0 dc {(fall - EDGE / 2) * 1e9:.6f}"]
        terms.append(f"{_ramp(f't_rise{index}')} - {_ramp(f't_fall{index}')}")
    lines += [f"bstart start_source 0 v = {vdd:g} * ({' + '.join(terms)})",
              "rstart start_source start 1k",
              "",
              "* Reset and test through 1 kOhm",
              f"vrst rst_source 0 pwl(0 0 {RESET_RELEASE - EDGE / 2:g} 0 {RESET_RELEASE + EDGE / 2:g} {{vdd}})",
              "rrst rst_source rst_n 1k"]
    if test:
        on, off = test
        lines.append(f"vtest test_source 0 pwl(0 0 {on - EDGE / 2:g} 0 {on + EDGE / 2:g} {{vdd}} {off - EDGE / 2:g} {{vdd}} {off + EDGE / 2:g} 0)")
    else:
        lines.append("vtest test_source 0 dc 0")
    lines += ["rtest test_source test 1k",
              "",
              "* Macro",
              f"xtop {' '.join(PINS)} vdd 0 kaoringstamp",
              "",
              "* Loads: a register input on each count output, 0.5 pF on div_out"]
    for pin in [*COUNT_RING, *COUNT_REF, "count_valid", "done"]:
        lines.append(f"xload_{pin} {pin} 0 0 vdd_load vdd_load load_{pin} sky130_fd_sc_hd__inv_1")
    lines += ["cload_div div_out 0 0.5p",
              "",
              f".save {' '.join(f'v({node})' for node in [*SAVED, *extra_saves])} i(vsupply)",
              # KLU is about a quarter faster here. The macro powers up from zero, since its
              # latches give no unique operating point.
              ".options klu",
              f".tran {max_step:g} {t_end:g} 0 {max_step:g} uic",
              "",
              ".control",
              *control,
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def run_until(time):
    """Control lines that start the transient and stop it at a time."""
    return [f"stop when time > {time:g}", "run"]


def resume_until(condition):
    """Control lines that resume a stopped transient until a condition holds."""
    return ["delete all", f"stop when {condition}", "resume"]


def resume_for(seconds):
    """Control lines that resume a stopped transient for a while."""
    return [f"let t_stop = time[length(time) - 1] + {seconds:g}", *resume_until("time > $&t_stop")]


def wrdata(path, nodes, currents=()):
    """Control lines that write the saved nodes, and source currents, with one time column."""
    vectors = [f"v({node})" for node in nodes] + [f"i({source})" for source in currents]
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"wrdata {path} {' '.join(vectors)}"]


def prepare(folder, names):
    """Worker folders, once the built views of the logic are there."""
    for built in (PINS_FILE, GATES_FILE, PATH_FILE):
        if not built.is_file():
            raise FileNotFoundError(f"{built} is missing; run make")
    for name in names:
        (folder / name).mkdir(parents=True, exist_ok=True)


def bench_setting(view):
    """Corner, supply, run folder and deck settings that signoff gives a command bench."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    common = dict(view=view, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd)
    if view == "digital":
        delay, source = liberty.digital_delays(os.environ["PDK_ROOT"], os.environ["SIGNOFF_PROCESS"], vdd,
                                               float(os.environ["SIGNOFF_TEMP"]))
        print(f"digital view delays from {source}: clock to output {delay * 1e12:.0f} ps", flush=True)
        common["delays"] = (delay,)
    return os.environ["SIGNOFF_CORNER"], vdd, Path(os.environ["SIGNOFF_DIR"]) / "runs", common


def conversions(data, vdd, after):
    """Conversions read from a run's saved pins after a time, and the rising clk_ref crossings that they index."""
    t = data["time"]
    records = waves.conversion_records(t, data["v(clk_ref)"], data["v(count_valid)"], data["v(done)"],
                                       [data[f"v({bit})"] for bit in COUNT_RING], [data[f"v({bit})"] for bit in COUNT_REF],
                                       vdd / 2, after=after)
    return records, waves.crossings(t, data["v(clk_ref)"], vdd / 2, "rise")
