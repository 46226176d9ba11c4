# conv_ctrl through the stock OpenROAD flow

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING_SCRIPT = FLOW / "timing.tcl"
DESIGN = "conv_ctrl"
PLATFORM = "sky130hd"
VARIANT = "base"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
DRIVER = re.compile(r"^\s*sky130_fd_sc_hd__buf_4\s+u_fast_driver\s*\(", re.M)

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
MAX_DELAY = re.compile(r"^\s*(\S+)\s+\S+\s+max_delay\s*$", re.M)
GROUP = re.compile(r"^max_delay/setup group (.+?)\s*$|^min_delay/hold group (.+?)\s*$", re.M)
ENDPOINT_ROW = re.compile(r"^\S+ \(\S+\)\s+\S+\s+\S+\s+(\S+) \((MET|VIOLATED)\)\s*$", re.M)

# Each SDC exception and the registers that its worst path must run between
EXCEPTIONS = {
    "half_cycle": (r"u_ring_side\.flag_ref_meta\$", r"u_ring_side\.flag_ring\$"),
    "ring_count": (r"u_ring_side\.snapshot_(rise|fall)\[\d\]\$", r"u_ref_side\.(count_ring|ring_last)\[\d\]\$"),
    "flag_ring_sync": (r"u_ring_side\.flag_ring\$", r"u_ref_side\.flag_ring_meta\$"),
    "flag_ref_sync": (r"u_ref_side\.flag_ref_late\$", r"u_ring_side\.flag_ref_meta\$"),
    "ring_reset": (r"u_ref_side\.ring_rst\$", r"u_ring_side\.\w+(\[\d\])?\$"),
}
VIOLATION = re.compile(r"^\s*violation type:", re.I)
ROUTE_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.M)
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", re.M)
DIE_AREA = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", re.M)
DEF_UNITS = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;", re.M)


class FlowError(Exception):
    pass


def route_violations(report, log):
    """Violations left by detailed routing: the DRC report's entries, checked against the route log's last count."""
    entries = sum(1 for line in report.splitlines() if VIOLATION.match(line))
    if report.strip() and not entries:
        raise FlowError("the route DRC report holds text but no 'violation type' entry")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log holds no 'Number of violations' line")
    try:
        logged = int(counts[-1])
    except ValueError:
        raise FlowError(f"the route log's last violation count is '{counts[-1]}', not a number") from None
    if logged != entries:
        raise FlowError(f"the route DRC report lists {entries} violations, the route log's last count is {logged}")
    return entries


def areas(report, layout):
    """Cell area and utilization from the final report, and the die area in um2 from the final DEF."""
    found = DESIGN_AREA.findall(report)
    if not found:
        raise FlowError("the final report holds no 'Design area' line")
    die = DIE_AREA.search(layout)
    units = DEF_UNITS.search(layout)
    if not die or not units:
        raise FlowError("the final DEF holds no DIEAREA or no UNITS line")
    try:
        cells, utilization = (float(value) for value in found[-1])
    except ValueError:
        raise FlowError(f"unread design area {found[-1]}") from None
    left, bottom, right, top = (int(value) for value in die.groups())
    scale = int(units[1])
    return cells, utilization, (right - left) * (top - bottom) / scale ** 2


def section(text, name):
    """Lines of the timing output between 'checks NAME' and the next 'checks' marker."""
    found = re.search(rf"^checks {name}\n(.*?)^checks \w+\n", text, re.M | re.S)
    if not found:
        raise FlowError(f"the timing output has no complete 'checks {name}' section")
    return found[1]


def worst_slack(text, name):
    """Least slack in ns of the paths that the 'checks NAME' section reports."""
    block = section(text, name)
    slacks = []
    for line in block.splitlines():
        if "slack" not in line:
            continue
        found = SLACK.match(line)
        if not found:
            raise FlowError(f"unread slack line in the {name} checks: {line.strip()}")
        try:
            value = float(found[1])
        except ValueError:
            raise FlowError(f"unread slack value in the {name} checks: {line.strip()}") from None
        if not math.isfinite(value):
            raise FlowError(f"slack {found[1]} in the {name} checks is not a number")
        if (value < 0) != (found[2] == "VIOLATED"):
            raise FlowError(f"slack {value} is marked {found[2]} in the {name} checks")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"the {name} checks report no path")
    return min(slacks)


def exception_path(text, name):
    """Start, end, limit and slack in ns of the worst path that an SDC exception reports.

    The path must run between the exception's registers and take its required time from max_delay.
    """
    found = re.search(rf"^exception {name}\n(.*?)^(?:exception \w+|crossings setup)\n", text, re.M | re.S)
    if not found:
        raise FlowError(f"the timing output has no complete 'exception {name}' section")
    block = found[1]
    starts = re.findall(r"^Startpoint: (\S+)", block, re.M)
    ends = re.findall(r"^Endpoint: (\S+)", block, re.M)
    if len(starts) != 1 or len(ends) != 1:
        raise FlowError(f"exception {name} reports {len(starts)} paths, one is expected")
    start_pattern, end_pattern = EXCEPTIONS[name]
    if not re.match(start_pattern, starts[0]) or not re.match(end_pattern, ends[0]):
        raise FlowError(f"exception {name} reports a path from {starts[0]} to {ends[0]}, not between its registers")
    limits = MAX_DELAY.findall(block)
    if len(limits) != 1:
        raise FlowError(f"the path of exception {name} takes its required time from {len(limits)} max_delay lines, "
                        "one is expected")
    try:
        limit = float(limits[0])
    except ValueError:
        raise FlowError(f"unread max_delay of exception {name}: {limits[0]}") from None
    slack = worst_slack(f"checks {name}\n{block}checks end\n", name)
    return starts[0], ends[0], limit, slack


def crossings(text):
    """Endpoints between the two clocks under a max_delay, after checking that none has a hold check."""
    setup = re.search(r"^crossings setup\n(.*?)^crossings hold\n(.*?)^crossings end\n", text, re.M | re.S)
    if not setup:
        raise FlowError("the timing output has no complete 'crossings' section")
    setup_block, hold_block = setup[1], setup[2]
    groups = [found[1] or found[2] for found in GROUP.finditer(setup_block)]
    if not groups:
        raise FlowError("the crossings report no setup path between the clocks")
    timed = [group for group in groups if group != "path delay"]
    if timed:
        raise FlowError(f"a crossing between the clocks is timed in group {timed[0]}, not under a max_delay")
    rows = ENDPOINT_ROW.findall(setup_block)
    if not rows:
        raise FlowError("the crossings list no endpoint")
    for slack, status in rows:
        try:
            value = float(slack)
        except ValueError:
            raise FlowError(f"unread crossing slack {slack}") from None
        if (value < 0) != (status == "VIOLATED"):
            raise FlowError(f"crossing slack {value} is marked {status}")
    if GROUP.search(hold_block) or hold_block.count("No paths found.") != 2:
        raise FlowError("a path between the clocks has a hold check, or the hold crossings are not reported")
    return len(rows)


def loaded_liberty(text):
    found = re.findall(r"^liberty (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing output names {len(found)} Liberty files, one is expected")
    return found[0]


def clock_period(text, clock):
    """Period in ns of a clock, from report_clock_properties."""
    found = re.search(rf"^{re.escape(clock)}\s+(\S+)\s+\S+\s+\S+\s*$", text, re.M)
    if not found:
        raise FlowError(f"the timing output lists no clock {clock}")
    try:
        return float(found[1])
    except ValueError:
        raise FlowError(f"unread period of {clock}: {found[1]}") from None


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def flow_env(threads):
    """The environment for the flow, with few threads and the settings that keep Yosys's ABC from hanging."""
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    env["TMPDIR"] = "/tmp"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    env["NUM_CORES"] = str(threads)
    env["CONSTRAINT_SDC"] = str(SDC)
    return env


def make_command(work, target):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", target]


def run_logged(command, log, env, cwd):
    """Run a command with its output in a log; on failure print the log's end and raise."""
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]), flush=True)
        raise FlowError(f"{' '.join(command[:3])} ... exited with {done.returncode}; see {log}")


def liberty_files(work, env):
    """The flow's Liberty files of each corner, as its make reads them from flow/config.mk."""
    files = {}
    for corner in CORNERS:
        name = f"{corner.upper()}_LIB_FILES"
        done = subprocess.run(make_command(work, f"print-{name}"), capture_output=True, text=True, env=env, cwd=work)
        found = re.search(rf"^{name}: (.+)$", done.stdout, re.M)
        if done.returncode != 0 or not found or len(found[1].split()) != 1:
            raise FlowError(f"the flow gives no single {name}: {done.stdout.strip()} {done.stderr.strip()}")
        files[corner] = found[1].strip()
    return files


def corner_timing(corner, liberty, results, work, threads):
    """Setup and hold slack at one corner with its own Liberty and ring period, 5% derated."""
    env = flow_env(threads)
    env.update(TIMING_CORNER=corner, TIMING_LIBERTY=liberty, TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        read(Path(env[name]), "the routed design's file")
    log = work / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)], log, env, work)
    text = read(log, "the timing output")
    loaded = loaded_liberty(text)
    if loaded != liberty:
        raise FlowError(f"the {corner} timing run loaded {loaded}, not {liberty}")
    paths = {name: exception_path(text, name) for name in EXCEPTIONS}
    return (loaded, clock_period(text, "ring_clk"), worst_slack(text, "setup"), worst_slack(text, "hold"), paths,
            crossings(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="conv_ctrl through the stock OpenROAD flow, timed at its slow and fast corners")
    parser.add_argument("--threads", type=int, default=2, help="OpenROAD threads (default 2)")
    args = parser.parse_args(argv)
    started = time.time()

    # Start from an empty run folder
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base.resolve() / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    env = flow_env(args.threads)
    print(f"flow: {DESIGN} on {PLATFORM}, {CONFIG.relative_to(ROOT)} and {SDC.relative_to(ROOT)}, "
          f"{args.threads} threads, in {work}", flush=True)

    try:
        libraries = liberty_files(work, env)

        # Run the flow a stage at a time
        for stage in STAGES:
            stage_started = time.time()
            print(f"flow: {stage} ...", flush=True)
            run_logged(make_command(work, stage), work / f"make_{stage}.log", env, work)
            print(f"flow: {stage} done in {time.time() - stage_started:.0f} s", flush=True)

        # Check that the named fast-line driver came through
        netlist = read(results / "6_final.v", "the final netlist")
        if not DRIVER.search(netlist):
            raise FlowError("6_final.v holds no sky130_fd_sc_hd__buf_4 u_fast_driver")
        print("flow: u_fast_driver is still a sky130_fd_sc_hd__buf_4 in 6_final.v", flush=True)

        # Count the routing violations
        violations = route_violations(read(reports / "5_route_drc.rpt", "the route DRC report"),
                                      read(logs / "5_2_route.log", "the route log"))
        print(f"flow: detailed routing left {violations} violations", flush=True)

        # Read the logic's area
        cells, utilization, die = areas(read(logs / "6_report.log", "the final report"),
                                        read(results / "6_final.def", "the final DEF"))
        print(f"flow: cell area {cells:g} um2 at {utilization:g}% of the core, die {die:.0f} um2", flush=True)

        # Time each corner on its own
        slacks = {}
        for corner in CORNERS:
            loaded, period, setup, hold, paths, crossing_count = corner_timing(corner, libraries[corner], results,
                                                                                work, args.threads)
            slacks[corner] = (setup, hold)
            for name, (start, end, limit, slack) in paths.items():
                print(f"timing {corner}: exception {name} applies from {start} to {end}, max_delay {limit:g} ns, "
                      f"slack {slack:.4f} ns", flush=True)
            print(f"timing {corner}: {crossing_count} endpoints between the clocks, each under a max_delay, "
                  "none with a hold check", flush=True)
            print(f"timing {corner}: Liberty {loaded}, ring_clk {period:g} ns, clk_ref 10 ns, 6_final.odb with "
                  f"6_final.spef, 5% derate: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
    except FlowError as error:
        print(f"flow failed: {error}; no figure is printed", flush=True)
        return 1

    print(f"bench time flow: {time.time() - started:.0f} s wall", flush=True)
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
