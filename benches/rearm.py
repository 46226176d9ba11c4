# Start pulses over re-arm, logic in d_cosim

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import calibration, decode, runner, stimulus, waves  # noqa: E402

FIRST_START = stimulus.clock_edge(6) + 0.37 * stimulus.T_REF
WIDTH = 5e-9
LONG = 300e-9
# The clean Start comes a whole number of periods later, at the same phase as the first
LONG_NEXT = FIRST_START + 35 * stimulus.T_REF
SPAN_NEXT = FIRST_START + 30 * stimulus.T_REF
# A bound only: each run stops a little after the clean conversion's done
T_END = {"long": LONG_NEXT + 450e-9, "span": SPAN_NEXT + 450e-9}
AFTER_DONE = 7e-9
# Largest time step. The rows judge tens of ps and whole ring edges, which a 20 ps step
# resolves, at half the cost of 10 ps.
MAX_STEP = 20e-12
# Re-arm follows done by two periods; this pulse rises before it and falls after it
SPAN_BEFORE_DONE = 15e-9
SPAN_AFTER_DONE = 25e-9
SAVES = ["xtop.ring_clk", "xtop.clear"]


def control(vdd, case):
    half = vdd / 2
    lines = [*stimulus.run_until(FIRST_START), *stimulus.resume_until(f"v(done) > {half:g}")]
    if case == "span":
        lines += [f"let t_rise = (time[length(time) - 1] + {SPAN_BEFORE_DONE - stimulus.EDGE / 2:g}) * 1e9",
                  f"let t_fall = (time[length(time) - 1] + {SPAN_AFTER_DONE - stimulus.EDGE / 2:g}) * 1e9",
                  "alter vt_rise2 dc = $&t_rise", "alter vt_fall2 dc = $&t_fall"]
    clean = LONG_NEXT if case == "long" else SPAN_NEXT
    lines += [*stimulus.resume_until(f"time > {clean:g}"), *stimulus.resume_until(f"v(done) > {half:g}"),
              *stimulus.resume_for(AFTER_DONE), *stimulus.wrdata("waves.txt", [*stimulus.SAVED, *SAVES])]
    return lines


def main():
    started = time.time()
    corner, vdd, folder, common = stimulus.bench_setting("rtl")
    print(f"rearm at {corner}: a Start held over re-arm, a Start spanning re-arm, each followed by a clean Start", flush=True)

    # The span pulse waits far beyond the run until the control block moves it
    decks = calibration.decks(common, vdd, MAX_STEP)
    decks["long"] = stimulus.deck("kaoringstamp, Start held over re-arm", t_end=T_END["long"], extra_saves=SAVES,
                                  pulses=[(FIRST_START, FIRST_START + LONG), (LONG_NEXT, LONG_NEXT + WIDTH)],
                                  control=control(vdd, "long"), max_step=MAX_STEP, **common)
    decks["span"] = stimulus.deck("kaoringstamp, Start spanning re-arm", t_end=T_END["span"], extra_saves=SAVES,
                                  pulses=[(FIRST_START, FIRST_START + WIDTH), (1e-3, 1e-3 + WIDTH), (SPAN_NEXT, SPAN_NEXT + WIDTH)],
                                  control=control(vdd, "span"), max_step=MAX_STEP, **common)
    stimulus.prepare(folder, decks)
    # The macro bench's conversion pair is the longest run, so these give way to it
    runs = runner.run_decks(decks, folder, expected=["waves.txt"], niceness=5)
    beta1, beta2 = calibration.betas(folder, vdd)

    # Each case: the clean Start against the first, as a Nutt interval
    errors, idle = [], 0
    for case, clean in (("long", LONG_NEXT), ("span", SPAN_NEXT)):
        data = waves.read(folder / case / "waves.txt")
        t = data["time"]
        starts = waves.crossings(t, data["v(start)"], vdd / 2, "rise")
        first, last = starts[0], starts[-1]
        if abs(last - clean) > 1e-9 or abs(first - FIRST_START) > 1e-9:
            raise ValueError(f"{case}: Start crossings at {starts * 1e9} ns do not match the applied pulses")
        records, edges = stimulus.conversions(data, vdd, after=first)
        print(f"{case}: {len(records)} conversions, ring counts " + "; ".join(str(list(record.ring_counts)) for record in records), flush=True)
        if len(records) != 2:
            print(f"{case}: two conversions were due, the first and the clean one", flush=True)
            errors.append(float("nan"))
            continue
        instants = [decode.start_instant(record.ring_counts, record.ref_counts, record.done_edge, edges, beta1, beta2)
                    for record in records]
        errors.append(decode.interval_error(instants, [first, last]))

        # The ring must stay held from re-arm after the first conversion to the clean Start
        done = waves.crossings(t, data["v(done)"], vdd / 2, "rise")
        clear = waves.crossings(t, data["v(xtop.clear)"], vdd / 2, "fall")
        rearm = clear[clear > done[done > first][0]][0]
        ring = waves.crossings(t, data["v(xtop.ring_clk)"], vdd / 2, "rise")
        stray = int(((ring > rearm) & (ring < last)).sum())
        print(f"{case}: interval error {errors[-1]:.2f} ps, {stray} ring edges between re-arm and the clean Start", flush=True)
        idle += stray

    cpu = sum(run.cpu_seconds for run in runs.values())
    print(f"bench time rearm {corner}: {time.time() - started:.0f} s wall, {cpu:.0f} s ngspice CPU in {len(runs)} runs", flush=True)
    for error in errors:
        print(f"interval_error_ps = {error:.4f}")
    print(f"idle_edges = {idle}")


if __name__ == "__main__":
    main()
