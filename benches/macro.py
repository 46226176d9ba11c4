# Whole macro with the logic on kit cells as transistors

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import calibration, decode, runner, stimulus, supply, waves  # noqa: E402

FIRST_START, GRID = stimulus.start_at(0.37)
AFTER_REARM = 100e-12
WIDTH = 5e-9
# The first Start is held over re-arm, so the macro sits idle with Start high for these
# periods, which also give the idle charge; then it falls, and the second Start follows re-arm
IDLE_PERIODS = 2
T_END = FIRST_START + 900e-9
AFTER_DONE = 6e-9
REPEAT = 1e-6
# The logic as transistors takes half the time at this step; its numerical spread is a few ps
MAX_STEP = 20e-12
ARMED = "xtop.xstart_rx.armed"
SAVES = [ARMED, "xtop.clear", "xtop.ring_clk"]


def pair_control(vdd):
    """Hold the first Start over re-arm, then place the second Start 100 ps after re-arm."""
    half = vdd / 2
    return [
        # first conversion, then clear asserted and released; the pins glitch while the supply comes up
        *stimulus.run_until(FIRST_START),
        *stimulus.resume_until(f"v(done) > {half:g}"),
        *stimulus.resume_until(f"v(xtop.clear) > {half:g}"),
        *stimulus.resume_until(f"v(xtop.clear) < {half:g}"),
        # idle periods with Start still high, then Start falls
        *stimulus.resume_for((IDLE_PERIODS + 1) * stimulus.T_REF),
        f"let t_fall = (time[length(time) - 1] - {stimulus.EDGE / 2:g}) * 1e9",
        "alter vt_fall1 dc = $&t_fall",
        # re-arm, and the second Start
        *stimulus.resume_until(f"v({ARMED}) > {half:g}"),
        f"let t_rise = (time[length(time) - 1] + {AFTER_REARM - stimulus.EDGE / 2:g}) * 1e9",
        f"let t_fall = t_rise + {WIDTH * 1e9:g}",
        "alter vt_rise2 dc = $&t_rise",
        "alter vt_fall2 dc = $&t_fall",
        # second conversion
        *stimulus.resume_until(f"v(done) > {half:g}"),
        *stimulus.resume_for(AFTER_DONE),
        *stimulus.wrdata("waves.txt", [*stimulus.SAVED, *SAVES], ["vsupply"]),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole macro, logic as transistors: calibration and a conversion pair")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: one a core)")
    args = parser.parse_args(argv)
    started = time.time()
    corner, vdd, folder, common = stimulus.bench_setting("cells")
    print(f"macro at {corner}: two held-ring runs and a conversion pair, logic as transistors", flush=True)

    # Both pulses wait far beyond the run until the control block moves them
    decks = {"pair": stimulus.deck("kaoringstamp conversion pair, the first Start held over re-arm",
                                   pulses=[(FIRST_START, 1e-3), (2e-3, 2e-3 + WIDTH)], grid=GRID,
                                   t_end=T_END, extra_saves=SAVES, control=pair_control(vdd),
                                   max_step=MAX_STEP, **common)}
    decks |= calibration.decks(common, vdd, MAX_STEP)
    stimulus.prepare(folder, decks)
    # the pair is the longest run of all the benches, so it may take the core kept for such runs
    runs = runner.run_decks(decks, folder, jobs=args.workers, expected=["waves.txt"], urgent=["pair"])
    beta1, beta2 = calibration.betas(folder, vdd)

    # Decode both conversions
    data = waves.read(folder / "pair" / "waves.txt")
    t = data["time"]
    starts = waves.crossings(t, data["v(start)"], vdd / 2, "rise")
    records, edges = stimulus.conversions(data, vdd, after=FIRST_START)
    if len(starts) != 2 or len(records) != 2:
        raise ValueError(f"the pair run gave {len(starts)} Start crossings and {len(records)} conversions, two of each were applied")
    armed = waves.crossings(t, data[f"v({ARMED})"], vdd / 2, "rise")
    rearm = armed[armed < starts[1]][-1]
    instants = [decode.start_instant(record.ring_counts, record.ref_counts, record.done_edge, edges, beta1, beta2)
                for record in records]
    for index, record in enumerate(records):
        print(f"conversion {index + 1}: ring counts {list(record.ring_counts)}, reference counts {list(record.ref_counts)}", flush=True)
    print(f"second Start {(starts[1] - rearm) * 1e12:.0f} ps after the receiver re-armed", flush=True)
    interval = decode.interval_error(instants, starts)

    # Ring edges while the macro sat idle with the first Start high
    clear = waves.crossings(t, data["v(xtop.clear)"], vdd / 2, "fall")
    released = clear[(clear > edges[records[0].done_edge]) & (clear < starts[1])]
    if len(released) != 1:
        raise ValueError(f"clear fell {len(released)} times between the two conversions, once is expected")
    ring = waves.crossings(t, data["v(xtop.ring_clk)"], vdd / 2, "rise")
    idle_edges = int(((ring > released[0]) & (ring < starts[1])).sum())
    print(f"{idle_edges} ring edges from re-arm to the second Start, with the first Start still high", flush=True)

    # Supply current at 1 MHz: the first conversion up to the edge that releases clear, then idle periods
    current = -data["i(vsupply)"]
    first = int(np.searchsorted(edges, FIRST_START)) - 1
    last = int(np.searchsorted(edges, released[0])) - 1
    if first < 0 or last + IDLE_PERIODS >= len(edges) or edges[last + IDLE_PERIODS] > starts[1]:
        raise ValueError("the pair run holds no whole idle periods between the conversions")
    busy = supply.charge(t, current, edges[first], edges[last])
    idle = supply.charge(t, current, edges[last], edges[last + IDLE_PERIODS]) / IDLE_PERIODS
    periods = last - first
    average = supply.repeated(busy, periods, idle, stimulus.T_REF, REPEAT)
    print(f"supply: {busy * 1e12:.2f} pC over {periods} busy periods, {idle * 1e15:.1f} fC per idle period", flush=True)

    cpu = sum(run.cpu_seconds for run in runs.values())
    print(f"bench time macro {corner}: {time.time() - started:.0f} s wall, {cpu:.0f} s ngspice CPU in {len(runs)} runs", flush=True)
    print(f"interval_error_ps = {interval:.4f}")
    print(f"supply_ma = {average * 1e3:.5f}")
    print(f"idle_edges = {idle_edges}")


if __name__ == "__main__":
    main()
