# Whole macro with the logic on kit cells as transistors

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import calibration, decode, runner, stimulus, supply, waves  # noqa: E402

IDLE_FROM = 6
START_EDGE = 8
FIRST_START = stimulus.clock_edge(START_EDGE) + 0.37 * stimulus.T_REF
AFTER_REARM = 100e-12
WIDTH = 5e-9
T_END = FIRST_START + 900e-9
REPEAT = 1e-6
# The logic as transistors takes half the time at this step; its numerical spread is a few ps
MAX_STEP = 20e-12
ARMED = "xtop.xstart_rx.armed"


def pair_control(vdd):
    """Place the second Start 100 ps after the receiver re-arms, in the same transient."""
    half = vdd / 2
    return [
        # first conversion, then clear asserted; the pins glitch while the supply comes up
        *stimulus.run_until(FIRST_START),
        *stimulus.resume_until(f"v(done) > {half:g}"),
        *stimulus.resume_for(3e-9),
        # re-arm
        *stimulus.resume_until(f"v({ARMED}) > {half:g}"),
        f"let t_rise = (time[length(time) - 1] + {AFTER_REARM - stimulus.EDGE / 2:g}) * 1e9",
        f"let t_fall = t_rise + {WIDTH * 1e9:g}",
        "alter vt_rise2 dc = $&t_rise",
        "alter vt_fall2 dc = $&t_fall",
        # second conversion
        *stimulus.resume_until(f"v(done) > {half:g}"),
        *stimulus.resume_for(7e-9),
        *stimulus.wrdata("waves.txt", [*stimulus.SAVED, ARMED], ["vsupply"]),
    ]


def main():
    started = time.time()
    corner, vdd, folder, common = stimulus.bench_setting("cells")
    print(f"macro at {corner}: two held-ring runs and a conversion pair, logic as transistors", flush=True)

    # The second pulse waits far beyond the run until the control block moves it
    decks = calibration.decks(common, vdd, MAX_STEP)
    decks["pair"] = stimulus.deck("kaoringstamp conversion pair", pulses=[(FIRST_START, FIRST_START + WIDTH), (1e-3, 1e-3 + WIDTH)],
                                  t_end=T_END, extra_saves=[ARMED], control=pair_control(vdd),
                                  max_step=MAX_STEP, **common)
    stimulus.prepare(folder, decks)
    runs = runner.run_decks(decks, folder, expected=["waves.txt"])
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

    # Supply current at 1 MHz: the first conversion up to the edge that re-arms, then idle periods
    current = -data["i(vsupply)"]
    idle = supply.charge(t, current, edges[IDLE_FROM], edges[START_EDGE]) / (START_EDGE - IDLE_FROM)
    rearm_edge = int(np.searchsorted(edges, rearm)) - 1
    busy = supply.charge(t, current, edges[START_EDGE], edges[rearm_edge])
    periods = rearm_edge - START_EDGE
    average = supply.repeated(busy, periods, idle, stimulus.T_REF, REPEAT)
    print(f"supply: {busy * 1e12:.2f} pC over {periods} busy periods, {idle * 1e15:.1f} fC per idle period", flush=True)

    cpu = sum(run.cpu_seconds for run in runs.values())
    print(f"bench time macro {corner}: {time.time() - started:.0f} s wall, {cpu:.0f} s ngspice CPU in {len(runs)} runs", flush=True)
    print(f"interval_error_ps = {interval:.4f}")
    print(f"supply_ma = {average * 1e3:.5f}")


if __name__ == "__main__":
    main()
