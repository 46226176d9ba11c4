# 16-phase conversion sweep, logic in d_cosim

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import calibration, decode, runner, stimulus, waves  # noqa: E402

PHASES = 16
FIRST_START = stimulus.clock_edge(6)
WINDOW = 450e-9
AFTER_DONE = 7e-9
# Start widths, in turn: a short pulse, and one that outlasts the conversion.
# Calibration holds Start high for f_H and low for f_L, so a ring whose speed
# followed the Start level would split the phases into two groups.
WIDTHS = (1e-9, 300e-9)
MAX_STEP = 10e-12


def conversion_control(vdd, start, t_end):
    """Stop a little after done, so the last counts can be read at the falling clk_ref edge."""
    return [
        # the pins glitch while the supply comes up, so watch done only from the Start
        *stimulus.run_until(start),
        *stimulus.resume_until(f"v(done) > {vdd / 2:g}"),
        "let t_done = time[length(time) - 1]",
        f"if t_done < {t_end - 1e-9:g}",
        *(f"  {line}" for line in stimulus.resume_for(AFTER_DONE)),
        "end",
        *stimulus.wrdata("waves.txt", stimulus.SAVED),
    ]


def main():
    started = time.time()
    corner, vdd, folder, common = stimulus.bench_setting("rtl")
    print(f"sweep at {corner}: {PHASES} conversions and two held-ring runs", flush=True)

    # Held ring, fast then slow
    decks = calibration.decks(common, vdd, MAX_STEP)

    # Start phases spread over one reference period
    starts = {}
    for phase in range(PHASES):
        rise = FIRST_START + (phase + 0.37) / PHASES * stimulus.T_REF
        t_end = rise + WINDOW
        name = f"phase{phase:02d}"
        starts[name] = rise
        width = WIDTHS[phase % len(WIDTHS)]
        decks[name] = stimulus.deck(f"kaoringstamp sweep, phase {phase}, Start {width * 1e9:g} ns",
                                    pulses=[(rise, rise + width)], t_end=t_end,
                                    control=conversion_control(vdd, rise, t_end), max_step=MAX_STEP, **common)

    stimulus.prepare(folder, decks)
    # The macro bench's conversion pair is the longest run, so these give way to it
    runs = runner.run_decks(decks, folder, expected=["waves.txt"], niceness=5)

    # Calibration from the divided ring
    beta1, beta2 = calibration.betas(folder, vdd)

    # Decode each conversion
    decoded, applied, lengths = [], [], []
    for name, rise in starts.items():
        data = waves.read(folder / name / "waves.txt")
        t = data["time"]
        start = waves.crossings(t, data["v(start)"], vdd / 2, "rise")
        if len(start) != 1:
            raise ValueError(f"{name}: the Start pin crossed {len(start)} times, one was applied")
        # the pins glitch while the supply comes up, so read only what follows the Start
        done = waves.crossings(t, data["v(done)"], vdd / 2, "rise")
        done = done[done > start[0]]
        if len(done) == 0:
            print(f"{name}: no done within {WINDOW * 1e9:g} ns of Start", flush=True)
            lengths.append(WINDOW)
            continue
        records, edges = stimulus.conversions(data, vdd, after=start[0])
        if len(records) != 1:
            raise ValueError(f"{name}: {len(records)} conversions were read, one was started")
        record = records[0]
        instant = decode.start_instant(record.ring_counts, record.ref_counts, record.done_edge, edges, beta1, beta2)
        decoded.append(instant)
        applied.append(start[0])
        lengths.append(done[0] - start[0])
        print(f"{name}: ring counts {list(record.ring_counts)}, reference counts {list(record.ref_counts)}, "
              f"error before offset removal {(instant - start[0]) * 1e12:.2f} ps", flush=True)

    # Figures
    if len(decoded) >= 2:
        error = decode.sweep_error(decoded, applied)
        rms, peak = error.rms_ps, error.peak_ps
    else:
        rms = peak = float("nan")
    cpu = sum(run.cpu_seconds for run in runs.values())
    print(f"bench time sweep {corner}: {time.time() - started:.0f} s wall, {cpu:.0f} s ngspice CPU in {len(runs)} runs", flush=True)
    print(f"error_rms_ps = {rms:.4f}")
    print(f"error_peak_ps = {peak:.4f}")
    print(f"conversion_max_ns = {max(lengths) * 1e9:.3f}")
    print(f"conversions = {len(decoded)}")


if __name__ == "__main__":
    main()
