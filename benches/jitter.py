# Accumulated ring jitter, an estimate from .noise on one ring stage

import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import jitter, runner, waves  # noqa: E402
from kaoringstamp.decode import REF_PERIOD  # noqa: E402
from kaoringstamp.stimulus import KIT_CELLS, ROOT  # noqa: E402

NOISE_FREQUENCY = 1e9
# fast and slow mode, output falling (input high) and rising (input low)
STATES = [(mode, edge) for mode in ("fast", "slow") for edge in ("fall", "rise")]
# A stage in the middle of the ring, and its next stage
STAGE_NETS = {"outa": "a7", "outb": "b7", "nexta": "a8", "nextb": "b8"}


def stage_text():
    """The stage subcircuit of the ring's schematic, which an extracted ring no longer holds."""
    text = (ROOT / "spice/sro_ring.spice").read_text()
    found = re.search(r"(?ims)^\.subckt sro_stage\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ValueError("spice/sro_ring.spice holds no sro_stage")
    return found[0]


def wiring_lines(netlist):
    """Capacitors that put the extracted wiring of a middle ring node on the stage's nodes."""
    text = Path(netlist).read_text()
    if re.search(r"(?im)^\.subckt sro_stage\b", text):
        return ["* schematic ring: the stage carries its own wire estimates"]
    lines = ["* wiring of the extracted ring's middle nodes"]
    for node, net in STAGE_NETS.items():
        farads = jitter.wiring(text, net)
        lines.append(f"cwire_{node} {node} 0 {farads:.4g}")
        print(f"wiring of {net}, extracted: {farads * 1e15:.2f} fF, on {node}", flush=True)
    return lines


def noise_deck(header, netlist, vdd):
    """One released stage, its output held at mid-swing by a source whose current is sensed.

    The stage's next stage loads it. Its input sits at the rail that drives the output edge,
    so the noise and the charging current come from the bias of a real transition. The stage
    is the schematic's, with the wiring of the ring's middle nodes where the ring is extracted.
    """
    lines = [
        "* sro_stage noise at mid-swing",
        f'.include "{header}"',
        stage_text(),
        *wiring_lines(netlist),
        "vsupply vdd 0 {vdd}",
        "vfast fast 0 dc {vdd}",
        "vfastb fastb 0 dc 0",
        "vina ina 0 dc {vdd} ac 1",
        "vinb inb 0 dc 0",
        "vouta outa 0 dc {vdd/2}",
        "voutb outb 0 dc {vdd/2}",
        "hsense sense 0 vouta 1",
        "xstage ina inb outa outb fast fastb vdd 0 vdd 0 sro_stage",
        "xnext outa outb nexta nextb fast fastb vdd 0 vdd 0 sro_stage",
        ".control",
    ]
    for mode, edge in STATES:
        high, low = (vdd, 0) if mode == "fast" else (0, vdd)
        rail, other = (vdd, 0) if edge == "fall" else (0, vdd)
        lines += [
            f"alter vfast dc = {high:g}",
            f"alter vfastb dc = {low:g}",
            f"alter vina dc = {rail:g}",
            f"alter vinb dc = {other:g}",
            "op",
            f"print i(vouta) > current_{mode}_{edge}.txt",
            f"noise v(sense) vina lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
            f"print onoise_spectrum > noise_{mode}_{edge}.txt",
        ]
    return "\n".join([*lines, ".endc", ".end", ""])


def ring_deck(header, netlist):
    """The ring alone, started slow, for the slow running time."""
    return "\n".join([
        "* sro_ring slow frequency",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{KIT_CELLS}"',
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        "vstart start_source 0 pulse(0 {vdd} 2n 100p 100p 1 2)",
        "rstart start_source start_fast 1k",
        "vrun run_source 0 dc 0",
        "rrun run_source run 1k",
        "vfast fast_source 0 dc 0",
        "rfast fast_source fast 1k",
        "xring start_fast run fast tap tapb vdd 0 sro_ring",
        "xtap tap 0 0 vdd vdd tap_load sky130_fd_sc_hd__inv_4",
        "xtapb tapb 0 0 vdd vdd tapb_load sky130_fd_sc_hd__inv_4",
        ".save v(tap)",
        ".tran 10p 45n 0 10p",
        ".control",
        "run",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "wrdata waves.txt v(tap)",
        ".endc",
        ".end",
        "",
    ])


def read_value(path):
    """The number in an ngspice print of one vector at one point."""
    text = Path(path).read_text()
    found = re.findall(r"^\s*0\s+\S+\s+([-+0-9.eE]+)\s*$", text, re.M) or re.findall(r"=\s*([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one printed value, found {len(found)}")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Accumulated ring jitter, an estimate from .noise on one stage")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: one a core)")
    args = parser.parse_args(argv)
    started = time.time()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "runs"
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"jitter at {corner}: .noise on one stage at mid-swing, and the ring's slow frequency", flush=True)
    expected = {"noise": [f"{kind}_{mode}_{edge}.txt" for kind in ("current", "noise") for mode, edge in STATES],
                "ring": ["waves.txt"]}
    runs = runner.run_decks({"noise": noise_deck(header, netlist, vdd), "ring": ring_deck(header, netlist)}, folder,
                           jobs=args.workers, expected=expected)

    # Slow ring frequency over the last part of the run
    data = waves.read(folder / "ring" / "waves.txt", ["v(tap)"])
    rises = waves.crossings(data["time"], data["v(tap)"], vdd / 2, "rise")
    rises = rises[rises > 10e-9]
    if len(rises) < 3:
        raise ValueError(f"the slow ring gave {len(rises)} rising edges after 10 ns, three are needed")
    f_low = (len(rises) - 1) / (rises[-1] - rises[0])
    fast_time, slow_time = jitter.running_times(f_low, REF_PERIOD)

    # Each mode's time is shared between its falling and rising edges
    modes = []
    for mode, edge in STATES:
        current = read_value(folder / "noise" / f"current_{mode}_{edge}.txt")
        density = read_value(folder / "noise" / f"noise_{mode}_{edge}.txt") ** 2
        share = (fast_time if mode == "fast" else slow_time) / 2
        modes.append((share, density, current))
        print(f"{mode} {edge}: charging current {abs(current) * 1e6:.1f} uA, noise current "
              f"{density ** 0.5 * 1e12:.3f} pA/rtHz at {NOISE_FREQUENCY / 1e9:g} GHz", flush=True)
    result = jitter.accumulated(modes)
    print(f"slow ring {f_low / 1e6:.1f} MHz; running time {fast_time * 1e9:.1f} ns fast and {slow_time * 1e9:.1f} ns slow a conversion, "
          f"from the cycle timing of conv_ctrl: slow for half a reference period and one slow period a cycle, "
          f"fast for the rest of each two-period cycle and one period before R_0", flush=True)
    print("estimate from .noise: white noise at mid-swing only, flicker noise not carried", flush=True)
    cpu = sum(run.cpu_seconds for run in runs.values())
    print(f"bench time jitter {corner}: {time.time() - started:.0f} s wall, {cpu:.0f} s ngspice CPU in {len(runs)} runs", flush=True)
    print(f"accumulated_ps = {result * 1e12:.4f}")


if __name__ == "__main__":
    main()
