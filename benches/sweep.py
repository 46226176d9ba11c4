# 16-phase conversion sweep, logic in the digital view

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import calibration, decode, ladder, model, model_runs, runner, stimulus, waves  # noqa: E402

PHASES = 16
WINDOW = 450e-9
AFTER_DONE = 6e-9
# Start widths, in turn: a short pulse, and one that outlasts the conversion.
# Calibration holds Start high for f_H and low for f_L, so a ring whose speed
# followed the Start level would split the phases into two groups.
WIDTHS = (1e-9, 300e-9)
MAX_STEP = 10e-12
# One phase with a short Start also takes a second Start that rises while the conversion runs
# and falls after re-arm. Both must be ignored, and the ring must stay held from re-arm on.
SPAN_PHASE = 2
SPAN_RISE = 19 * stimulus.T_REF
SPAN_AFTER_REARM = 10e-9
SPAN_SAVES = ["xtop.ring_clk", "xtop.clear"]
# The clock buffers' outputs and fast, for the latency of each conversion's first switches
LATENCY_SAVES = ["xtop.ref_clk", "xtop.ring_clk", "xtop.fast"]


def conversion_control(vdd, start, t_end, span=False):
    """Stop a little after done, so the last counts can be read at the falling clk_ref edge.

    With span, the second Start falls a while after clear re-arms the receiver, and the run
    goes on a little beyond that.
    """
    half = vdd / 2
    lines = [
        # the pins glitch while the supply comes up, so watch done only from the Start
        *stimulus.run_until(start),
        *stimulus.resume_until(f"v(done) > {half:g}"),
        "let t_done = time[length(time) - 1]",
        f"if t_done < {t_end - 1e-9:g}",
        *(f"  {line}" for line in stimulus.resume_for(AFTER_DONE)),
        "end",
    ]
    if span:
        lines += [*stimulus.resume_until(f"v(xtop.clear) > {half:g}"),
                  *stimulus.resume_until(f"v(xtop.clear) < {half:g}"),
                  f"let t_fall = (time[length(time) - 1] + {SPAN_AFTER_REARM - stimulus.EDGE / 2:g}) * 1e9",
                  "alter vt_fall2 dc = $&t_fall",
                  *stimulus.resume_for(SPAN_AFTER_REARM + 5e-9)]
    return [*lines, *stimulus.wrdata("waves.txt", stimulus.SAVED + saves(span))]


def saves(span):
    return list(dict.fromkeys(LATENCY_SAVES + SPAN_SAVES * span))


def idle_edges(data, vdd, start):
    """Ring clock edges from re-arm after the first conversion to the end of the run."""
    t = data["time"]
    done = waves.crossings(t, data["v(done)"], vdd / 2, "rise")
    done = done[done > start]
    clear = waves.crossings(t, data["v(xtop.clear)"], vdd / 2, "fall")
    rearm = clear[clear > done[0]] if len(done) else clear[:0]
    if len(rearm) == 0:
        raise ValueError("clear never fell after done, so the receiver never re-armed")
    ring = waves.crossings(t, data["v(xtop.ring_clk)"], vdd / 2, "rise")
    return int((ring > rearm[0]).sum())


def model_start(data, vdd, start, name):
    """The Start of a conversion as the model takes it: its delay after the rising clk_ref pin edge
    one period before the first one that follows it, and its width."""
    t = data["time"]
    rises = waves.crossings(t, data["v(clk_ref)"], vdd / 2, "rise")
    following = rises[rises > start]
    falls = waves.crossings(t, data["v(start)"], vdd / 2, "fall")
    falls = falls[falls > start]
    if len(following) == 0:
        raise ValueError(f"{name}: no clk_ref edge follows the Start")
    # a Start that outlasts the run is held to the end of the model's conversion
    width = falls[0] - start if len(falls) else WIDTHS[-1]
    return start - (following[0] - stimulus.T_REF), width


def model_deviation(parameters, starts, transistor_errors, beta1, beta2, folder):
    """Largest difference in ps between the model's decoded times and the transistors', at the same phases.

    Both errors are decoded less applied on their own time base, so their difference is the
    difference of the decoded times for the same Start against the same clk_ref edges.
    """
    if not starts:
        print("model: no transistor conversion to compare with", flush=True)
        return float("nan")
    records = model.sweep(parameters, starts, folder)
    differences = []
    for index, (record, transistors) in enumerate(zip(records, transistor_errors)):
        modelled = model.decoded_error(record, beta1, beta2)
        differences.append((modelled - transistors) * 1e12)
        print(f"model conversion {index}: ring counts {list(record.ring_counts)}, error before offset removal "
              f"{modelled * 1e12:.2f} ps, {differences[-1]:+.2f} ps from the transistors", flush=True)
    print(f"model against transistors: mean {sum(differences) / len(differences):+.2f} ps over {len(differences)} phases",
          flush=True)
    return max(abs(value) for value in differences)


def main(argv=None):
    parser = argparse.ArgumentParser(description="16-phase conversion sweep with the logic in the digital view")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: one a core)")
    parser.add_argument("--ladder", type=Path, help="the layout script's log: split each fast line into an RC ladder")
    parser.add_argument("--phases", type=int, nargs="+", choices=range(PHASES), metavar="PHASE",
                        help="run only these of the 16 phases")
    parser.add_argument("--no-model", action="store_true", help="leave out the block runs and the model")
    args = parser.parse_args(argv)
    phases = sorted(set(args.phases)) if args.phases else list(range(PHASES))
    started = time.time()
    corner, vdd, folder, common = stimulus.bench_setting("digital")
    if args.ladder:
        stages, ohms = ladder.read_layout_log(args.ladder.read_text())
        netlist = folder.parent / "cells_ladder.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(ladder.ladder(Path(common["netlist"]).read_text(), stages, ohms))
        common["netlist"] = str(netlist)
        print(f"fast lines as ladders along the row, {ohms['fast_line']:g} and {ohms['fast_line_b']:g} Ohm to the farthest switch",
              flush=True)
    blocks = 0 if args.no_model else model_runs.RUNS
    print(f"sweep at {corner}: {len(phases)} conversions, two held-ring runs and {blocks} ring block runs for the model",
          flush=True)

    # Held ring, fast then slow, and the ring's round trips for the model
    decks = calibration.decks(common, vdd, MAX_STEP)
    if not args.no_model:
        decks.update(model_runs.decks(common, MAX_STEP))

    # Start phases spread over one reference period
    starts = {}
    for phase in phases:
        rise, grid = stimulus.start_at((phase + 0.37) / PHASES)
        t_end = rise + WINDOW
        name = f"phase{phase:02d}"
        starts[name] = rise
        width = WIDTHS[phase % len(WIDTHS)]
        pulses = [(rise, rise + width)]
        span = phase == SPAN_PHASE
        if span:
            # the control block moves the fall to its place after re-arm
            pulses.append((rise + SPAN_RISE, 1e-3))
        decks[name] = stimulus.deck(f"kaoringstamp sweep, phase {phase}, Start {width * 1e9:g} ns" + ", second Start over re-arm" * span,
                                    pulses=pulses, grid=grid, t_end=t_end + SPAN_RISE * span, extra_saves=saves(span),
                                    control=conversion_control(vdd, rise, t_end, span), max_step=MAX_STEP, **common)

    stimulus.prepare(folder, decks)
    runs = runner.run_decks(decks, folder, jobs=args.workers, expected=["waves.txt"])

    # Calibration from the divided ring, and the model's parameters
    beta1, beta2 = calibration.betas(folder, vdd)
    if not args.no_model:
        f_high, f_low = calibration.frequencies(folder, vdd)
        parameters, found, residual = model_runs.from_folder(folder, common, f_high, f_low)
        for line in model_runs.report(parameters, found, residual):
            print(line, flush=True)

    # Decode each conversion
    decoded, applied, lengths, idle, switches = [], [], [], None, []
    transistor_errors, model_starts = [], []
    for name, rise in starts.items():
        data = waves.read(folder / name / "waves.txt")
        t = data["time"]
        start = waves.crossings(t, data["v(start)"], vdd / 2, "rise")
        applied_pulses = 2 if name == f"phase{SPAN_PHASE:02d}" else 1
        if len(start) != applied_pulses:
            raise ValueError(f"{name}: the Start pin rose {len(start)} times, {applied_pulses} were applied")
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
        transistor_errors.append(instant - start[0])
        model_starts.append(model_start(data, vdd, start[0], name))
        lengths.append(done[0] - start[0])
        switches.append(waves.first_switches(t, data["v(xtop.ref_clk)"], data["v(xtop.ring_clk)"], data["v(xtop.fast)"],
                                             vdd / 2, after=start[0]))
        print(f"{name}: first switch to slow {switches[-1][0] * 1e12:.2f} ps after ref_clk, first back to fast "
              f"{switches[-1][1] * 1e12:.2f} ps after ring_clk", flush=True)
        print(f"{name}: ring counts {list(record.ring_counts)}, reference counts {list(record.ref_counts)}, "
              f"error before offset removal {(instant - start[0]) * 1e12:.2f} ps", flush=True)
        if name == f"phase{SPAN_PHASE:02d}":
            idle = idle_edges(data, vdd, start[0])
            print(f"{name}: second Start ignored, {idle} ring edges from re-arm to the end of the run", flush=True)

    # Spread of each first switch's latency over the conversions
    for side, values in zip(("to slow after R_0", "to fast after E_0"), zip(*switches)):
        values = [value * 1e12 for value in values]
        print(f"first switch {side}: {min(values):.2f} to {max(values):.2f} ps, spread {max(values) - min(values):.2f} ps "
              f"over {len(values)} conversions", flush=True)

    # The model at the same Start phases
    if not args.no_model:
        deviation = model_deviation(parameters, model_starts, transistor_errors, beta1, beta2, folder / "model")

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
    if idle is not None:
        print(f"idle_edges = {idle}")
    if not args.no_model:
        print(f"model_deviation_max_ps = {deviation:.4f}")


if __name__ == "__main__":
    main()
