# Model records: INL, calibration gate time and Nutt precision
# Generates doc/inl.png, doc/calibration.png and doc/nutt.png from the tt runs of make inl, make calibration and
# make nutt; the pictures are committed with this script.

import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import jitter as jitter_bench  # noqa: E402
from kaoringstamp import calibration, decode, model, model_runs, records, runner, stimulus  # noqa: E402

PERIOD = decode.REF_PERIOD
WIDTH = 1e-9

INL_PHASES = 1000

# Gates in reference periods, the E12 series from 1 us to 1 ms
E12 = (10, 12, 15, 18, 22, 27, 33, 39, 47, 56, 68, 82)
GATES = [value * 10 ** decade for decade in range(1, 4) for value in E12] + [100000]
GATE_BOUND = 2e-4
CALIBRATION_SEEDS = range(1, 9)
# Conversions decoded with the true and the measured betas, noise off
SPREAD_PHASES = 100

# Nutt intervals from one reference period to the 16-bit main counter's range, less the
# few periods that dt_start can add to the R_0 difference
INTERVALS = 10
LONGEST = 655e-6
REPEATS = 200
# The repeats run in this many simulations, each with its own pair of ring seeds, whatever
# the number of workers, so that the result does not depend on it
PARTS = 4
PHASE_SEED = 2024
# Calibration runs whose betas each channel keeps
CHANNEL_SEEDS = (1, 2)

RUN = "signoff sim benches/records.toml {record} --corner {corner} --samples 0"
SOURCE = "real-number model; parameters from block runs of the extracted ring with the schematic receiver and buffers"


def in_parallel(tasks, workers):
    """Run each task, at most workers at once, each holding one of the machine's shared cores."""
    def hold(task):
        with runner.core():
            return task()
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(tasks)))) as executor:
        return list(executor.map(hold, tasks))


def noise_rates(folder):
    """NOISE_HIGH and NOISE_LOW in ps over 1 ns, from the stage's .noise run."""
    rates = {}
    for mode in ("fast", "slow"):
        edges = []
        for state, edge in jitter_bench.STATES:
            if state != mode:
                continue
            current = jitter_bench.read_value(folder / f"current_{mode}_{edge}.txt")
            density = jitter_bench.read_value(folder / f"noise_{mode}_{edge}.txt") ** 2
            edges.append((density, current))
            print(f"{mode} {edge}: charging current {abs(current) * 1e6:.1f} uA, noise current "
                  f"{density ** 0.5 * 1e12:.3f} pA/rtHz at {jitter_bench.NOISE_FREQUENCY / 1e9:g} GHz", flush=True)
        rates[mode] = records.noise_rate(edges)
    return rates["fast"], rates["slow"]


def block_runs(workers, noise):
    """The model's parameters at the corner, from the ring block runs and the held-ring calibration."""
    corner, vdd, folder, common = stimulus.bench_setting("digital")
    decks = calibration.decks(common, vdd)
    decks.update(model_runs.decks(common))
    expected = {name: ["waves.txt"] for name in decks}
    if noise:
        decks["noise"] = jitter_bench.noise_deck(common["header"], common["netlist"], vdd)
        expected["noise"] = [f"{kind}_{mode}_{edge}.txt" for kind in ("current", "noise")
                             for mode, edge in jitter_bench.STATES]
    stimulus.prepare(folder, decks)
    runs = runner.run_decks(decks, folder, jobs=workers, expected=expected)

    f_high, f_low = calibration.frequencies(folder, vdd)
    values, found, residual = model_runs.from_folder(folder, common, f_high, f_low)
    for line in model_runs.report(values, found, residual):
        print(line, flush=True)
    if noise:
        values["NOISE_HIGH"], values["NOISE_LOW"] = noise_rates(folder / "noise")
        print(f"phase noise from .noise: {values['NOISE_HIGH']:.4f} ps fast and {values['NOISE_LOW']:.4f} ps slow "
              f"over 1 ns of running", flush=True)
    cpu = sum(run.cpu_seconds for run in runs.values())
    return corner, folder.parent, values, cpu, len(runs)


def true_betas(values):
    return decode.calibrate(values["F_HIGH"] * 1e9, values["F_LOW"] * 1e9)


def noiseless(values):
    return {name: value for name, value in values.items() if not name.startswith("NOISE_")}


def phase_sweep(values, phases, folder):
    """Model conversions with Starts at the middles of phases equal steps across one period, noise off."""
    starts = [((index + 0.5) / phases * PERIOD, WIDTH) for index in range(phases)]
    return model.sweep(noiseless(values), starts, folder)


def caption(figure, record, corner):
    figure.text(0.01, 0.01, f"{RUN.format(record=record, corner=corner)}\n{SOURCE}", fontsize=7, color="0.35")


def save(figure, record, corner):
    """Write the picture as build/records/RECORD.CORNER.png, and the one at tt also to doc/."""
    path = ROOT / "build" / "records" / f"{record}.{corner}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"picture {path.relative_to(ROOT)}", flush=True)
    if corner == "tt":
        shutil.copyfile(path, ROOT / "doc" / f"{record}.png")
        print(f"picture doc/{record}.png", flush=True)


# INL

def inl(values, out, corner):
    print(f"inl: {INL_PHASES} model conversions with Starts spread over one reference period, "
          "phase noise off, decoded with the held ring's betas", flush=True)
    found = phase_sweep(values, INL_PHASES, out / "inl")
    beta1, beta2 = true_betas(values)
    errors = np.array([model.decoded_error(record, beta1, beta2) for record in found])
    starts = np.array([record.start for record in found])
    phases = (np.arange(INL_PHASES) + 0.5) / INL_PHASES
    result = decode.sweep_error(starts + errors, starts)
    centered = (errors - errors.mean()) * 1e12

    # Writes doc/inl.png at tt
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(phases, centered, ".", markersize=2)
    axes.set_xlabel("Start phase after a rising clk_ref edge (reference periods)")
    axes.set_ylabel("decoded less applied, mean removed (ps)")
    axes.set_title(f"Model at {corner}: INL over {INL_PHASES} Start phases, "
                   f"{result.rms_ps:.2f} ps rms, {result.peak_ps:.2f} ps peak", fontsize=10)
    axes.grid(alpha=0.3)
    caption(figure, "inl", corner)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "inl", corner)

    print("inl includes the fixed delays and the fitted phase steps at each switch; it leaves out phase noise, "
          "the transistor error that the steps' fit does not carry, and any ring mismatch", flush=True)
    print(f"inl_offset_ps = {errors.mean() * 1e12:.4f}")
    print(f"inl_peak_ps = {result.peak_ps:.4f}")
    print(f"inl_rms_ps = {result.rms_ps:.4f}")


# Calibration

def calibration_runs(values, out, workers):
    """The tester's counts at every gate, for each seed: (periods, fast edges, slow edges)."""
    folder = out / "calibration"
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "gates.txt"
    table.write_text("".join(f"{periods}\n" for periods in GATES))
    seeds = list(CALIBRATION_SEEDS)
    print(f"calibration: {len(seeds)} tester runs, {len(GATES)} gates from {GATES[0] * PERIOD * 1e6:g} to "
          f"{GATES[-1] * PERIOD * 1e6:g} us opened together, fast then slow, phase noise on", flush=True)

    # The gates open a random number of periods after the ring has settled, so that they meet
    # the divided ring at any phase; one divided period spans about three reference periods
    generator = np.random.default_rng(PHASE_SEED)
    offsets = dict(zip(seeds, generator.uniform(0, PERIOD, len(seeds))))
    delays = dict(zip(seeds, generator.integers(0, 64, len(seeds))))

    def one(seed):
        def task():
            parameters = dict(values, SEED=seed, START_OFFSET=offsets[seed] * 1e9, GATE_DELAY=int(delays[seed]))
            program = model.compile_bench("calibration_tb", [ROOT / "model/calibration_tb.sv"], parameters,
                                          folder / f"seed{seed}.vvp")
            text = model.simulate(program, [f"+gates={table}"], folder / f"seed{seed}.log")
            print(f"calibration seed {seed}: done", flush=True)
            return records.read_gates(text, len(GATES))
        return task

    return dict(zip(seeds, in_parallel([one(seed) for seed in seeds], workers)))


def gate_errors(counts, true):
    """Relative errors of beta1 and beta2 by gate and seed."""
    errors = {}
    for seed, gates in counts.items():
        for periods, fast, slow in gates:
            measured = records.measured_betas(periods, fast, slow)
            errors.setdefault(periods, {})[seed] = tuple(records.relative_error(m, t) for m, t in zip(measured, true))
    return errors


def choose(counts, values):
    """The gate, from the worst beta2 error over the seeds at each gate and its one-count bound.

    A few seeds need not meet the divided ring at its worst phase, so each gate is judged on the
    larger of the two; the seeds show whether noise or the switches add to the count's quantization.
    """
    true = true_betas(values)
    errors = gate_errors(counts, true)
    worst = {periods: max(abs(beta2) for _, beta2 in found.values()) for periods, found in errors.items()}
    bounds = {periods: records.count_bounds(periods, values["F_HIGH"] * 1e9, values["F_LOW"] * 1e9)
              for periods in errors}
    judged = {periods: max(worst[periods], bounds[periods][1]) for periods in errors}
    return records.chosen_gate(judged, GATE_BOUND), errors, worst, bounds


def calibration_record(values, out, corner, workers):
    counts = calibration_runs(values, out, workers)
    true = true_betas(values)
    chosen, errors, worst, bounds = choose(counts, values)
    spread = phase_sweep(values, SPREAD_PHASES, out / "calibration_spread")
    worst1 = {periods: max(abs(beta1) for beta1, _ in found.values()) for periods, found in errors.items()}

    # Decoded change at each gate, worst over the seeds and at the one-count bounds
    decoded, limit = {}, {}
    for periods in GATES:
        changes = [records.decoding_error(spread, true, records.measured_betas(*gate))
                   for gates in counts.values() for gate in gates if gate[0] == periods]
        decoded[periods] = (max(change[0] for change in changes), max(change[1] for change in changes))
        limit[periods] = records.bounded_error(spread, true, bounds[periods])
    print(f"true betas from F_HIGH {values['F_HIGH'] * 1e3:.3f} MHz and F_LOW {values['F_LOW'] * 1e3:.3f} MHz: "
          f"beta1 {true[0]:.6f}, beta2 {true[1]:.6f}", flush=True)
    print(f"decoded change over {SPREAD_PHASES} Start phases, noise off: largest, and spread across the phases", flush=True)
    print("gate us | beta1 error: seeds, bound | beta2 error: seeds, bound | decoded change ps: seeds, bound "
          "| its spread ps: seeds, bound", flush=True)
    for periods in GATES:
        print(f"  {periods * PERIOD * 1e6:7.1f} | {worst1[periods]:.2e} {bounds[periods][0]:.2e} | "
              f"{worst[periods]:.2e} {bounds[periods][1]:.2e} | {decoded[periods][0] * 1e12:8.3f} "
              f"{limit[periods][0] * 1e12:8.3f} | {decoded[periods][1] * 1e12:7.3f} {limit[periods][1] * 1e12:7.3f}",
              flush=True)
    for seed, gates in counts.items():
        periods, fast, slow = next(gate for gate in gates if gate[0] == chosen)
        seconds = periods * PERIOD
        print(f"seed {seed} at {seconds * 1e6:g} us: f_H {records.DIVIDE * fast / seconds / 1e6:.3f} MHz, "
              f"f_L {records.DIVIDE * slow / seconds / 1e6:.3f} MHz", flush=True)
    walk = values.get("NOISE_HIGH", 0.0) * (chosen * PERIOD * 1e9) ** 0.5
    print(f"phase noise moves the fast ring's edge at the gate's end by {walk:.1f} ps rms, "
          f"{walk * 1e-12 / (chosen * PERIOD):.1e} of the gate", flush=True)
    shorter = GATES[GATES.index(chosen) - 1] if chosen != GATES[0] else None

    # Writes doc/calibration.png at tt
    gate_times = np.array(GATES) * PERIOD * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for seed in counts:
        axes.plot(gate_times, [max(abs(errors[periods][seed][1]), 1e-7) for periods in GATES], ".", color="0.6",
                  markersize=3, label="beta2, each seed" if seed == 1 else None)
    axes.plot(gate_times, [worst[periods] for periods in GATES], "-", label="beta2, worst over the seeds")
    axes.plot(gate_times, [worst1[periods] for periods in GATES], "-", linewidth=0.8, label="beta1, worst over the seeds")
    axes.plot(gate_times, [bounds[periods][1] for periods in GATES], "--", label="beta2, one divided edge in the count")
    axes.axhline(GATE_BOUND, color="k", linewidth=0.8)
    axes.axvline(chosen * PERIOD * 1e6, color="k", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("gate time (us)")
    axes.set_ylabel("relative error, magnitude")
    axes.set_title(f"Model at {corner}: beta2 from the divided ring, gate {chosen * PERIOD * 1e6:g} us "
                   f"meets {GATE_BOUND:g}", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    caption(figure, "calibration", corner)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "calibration", corner)

    print("calibration counts rising div_out edges between rising clk_ref edges, gates of whole periods opened "
          "together on one edge; it includes the rings' white phase noise from .noise, and leaves out flicker "
          "noise, clk_ref jitter and div_drv", flush=True)
    print("the gate is the shortest from which beta2 meets the bound both over the seeds and by one count", flush=True)
    print(f"gate_time_us = {chosen * PERIOD * 1e6:g}")
    print(f"beta2_error_at_gate = {worst[chosen]:.4g}")
    print(f"beta2_bound_at_gate = {bounds[chosen][1]:.4g}")
    print(f"beta1_error_at_gate = {worst1[chosen]:.4g}")
    print(f"beta1_bound_at_gate = {bounds[chosen][0]:.4g}")
    print(f"gate_error_ps = {decoded[chosen][0] * 1e12:.4f}")
    print(f"gate_error_bound_ps = {limit[chosen][0] * 1e12:.4f}")
    print(f"gate_error_spread_bound_ps = {limit[chosen][1] * 1e12:.4f}")
    if shorter is None:
        print("the shortest gate meets the bound, so no shorter gate was measured")
    else:
        print(f"short_gate_us = {shorter * PERIOD * 1e6:g}")
        print(f"short_gate_error_ps = {decoded[shorter][0] * 1e12:.4f}")
        print(f"short_gate_error_bound_ps = {limit[shorter][0] * 1e12:.4f}")
        print(f"short_gate_error_spread_bound_ps = {limit[shorter][1] * 1e12:.4f}")


# Nutt intervals

def nutt_record(values, out, corner, workers):
    counts = calibration_runs(values, out, workers)
    true = true_betas(values)
    chosen, _, _, bounds = choose(counts, values)
    betas = []
    for seed in CHANNEL_SEEDS:
        gate = next(gate for gate in counts[seed] if gate[0] == chosen)
        betas.append(records.measured_betas(*gate))
    for channel, (seed, pair) in enumerate(zip(CHANNEL_SEEDS, betas), 1):
        print(f"channel {channel} keeps the betas of calibration seed {seed} at {chosen * PERIOD * 1e6:g} us: "
              f"beta1 {pair[0]:.6f}, beta2 {pair[1]:.6f} (true {true[0]:.6f}, {true[1]:.6f})", flush=True)

    intervals = records.log_spaced(PERIOD, LONGEST, INTERVALS)
    generator = np.random.default_rng(PHASE_SEED)
    folder = out / "nutt"
    folder.mkdir(parents=True, exist_ok=True)
    parts = []
    for part in range(PARTS):
        pairs = [(generator.uniform(0, PERIOD), interval) for _ in range(REPEATS // PARTS) for interval in intervals]
        table = folder / f"pairs{part}.txt"
        table.write_text("".join(f"{offset * 1e9:.6f} {interval * 1e9:.6f} {WIDTH * 1e9:.6f}\n"
                                 for offset, interval in pairs))
        parts.append((part, table, pairs))
    print(f"nutt: {INTERVALS} intervals from {intervals[0] * 1e9:g} ns to {intervals[-1] * 1e6:g} us, {REPEATS} pairs each "
          f"in {PARTS} runs, first Start at a random phase, phase noise on", flush=True)

    def one(part, table, pairs):
        def task():
            parameters = dict(values, SEED_FIRST=101 + 2 * part, SEED_SECOND=102 + 2 * part)
            program = model.compile_bench("nutt_tb", [ROOT / "model/nutt_tb.sv"], parameters, folder / f"part{part}.vvp")
            text = model.simulate(program, [f"+pairs={table}"], folder / f"part{part}.log")
            print(f"nutt run {part}: done", flush=True)
            return records.read_pairs(text, len(pairs))
        return task

    found = in_parallel([one(*part) for part in parts], workers)

    # Errors by interval, with the kept betas, the true ones, and opposite corners of the one-count bounds
    measured = {interval: [] for interval in intervals}
    ideal = {interval: [] for interval in intervals}
    corners = [(sign1, sign2) for sign1 in (-1.0, 1.0) for sign2 in (-1.0, 1.0)]
    opposite = {corner: {interval: [] for interval in intervals} for corner in corners}

    def cornered(signs, flip):
        return tuple(value * (1.0 + flip * sign * bound) for value, sign, bound in zip(true, signs, bounds[chosen]))

    for (_, _, pairs), read in zip(parts, found):
        for (_, interval), pair in zip(pairs, read):
            applied = pair.second_start - pair.first_start
            if abs(applied - interval) > 1e-14:
                raise ValueError(f"the testbench applied {applied:.6e} s for an interval of {interval:.6e} s")
            error = records.nutt_interval(pair, *betas) - applied
            if abs(error) > PERIOD / 2:
                raise ValueError(f"an interval of {interval:.6e} s came out {error * 1e12:.0f} ps off; "
                                 "the main counter or R_0 was miscounted")
            measured[interval].append(error)
            ideal[interval].append(records.nutt_interval(pair, true, true) - applied)
            for signs in corners:
                opposite[signs][interval].append(
                    records.nutt_interval(pair, cornered(signs, 1.0), cornered(signs, -1.0)) - applied)
    print("interval us, mean error ps and rms about it ps with the kept betas, the same with the true betas", flush=True)
    results, references = [], []
    for interval in intervals:
        results.append(records.spread(measured[interval]))
        references.append(records.spread(ideal[interval]))
        print(f"  {interval * 1e6:10.4f}  {results[-1][0] * 1e12:8.3f}  {results[-1][1] * 1e12:7.3f}  "
              f"{references[-1][0] * 1e12:8.3f}  {references[-1][1] * 1e12:7.3f}", flush=True)
    mean = np.array([value[0] for value in results]) * 1e12
    rms = np.array([value[1] for value in results]) * 1e12
    offset = max(abs(records.spread(opposite[signs][interval])[0]) for signs in corners for interval in intervals) * 1e12
    print(f"with the two channels' betas at opposite corners of the one-count bounds at {chosen * PERIOD * 1e6:g} us, "
          f"the mean error reaches {offset:.2f} ps", flush=True)

    # Writes doc/nutt.png at tt
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    times = np.array(intervals) * 1e6
    axes.plot(times, rms, "o-", label="single-shot precision, rms about the mean")
    axes.plot(times, mean, "s--", label="mean error")
    axes.plot(times, np.array([value[1] for value in references]) * 1e12, ":", color="0.5",
              label="precision with the true betas")
    axes.set_xscale("log")
    axes.set_xlabel("interval (us)")
    axes.set_ylabel("ps")
    axes.set_title(f"Model at {corner}: Nutt interval, {REPEATS} pairs an interval, "
                   f"calibration gate {chosen * PERIOD * 1e6:g} us", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    caption(figure, "nutt", corner)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "nutt", corner)

    print("nutt includes both rings' white phase noise from .noise, the INL of each channel at random Start "
          "phases and each channel's own calibration error; it leaves out flicker noise, clk_ref jitter and drift "
          "(the main counter's clock is ideal, so the precision cannot grow with the interval), and any mismatch "
          "between the channels, whose models are the same", flush=True)
    print("the shortest and the longest interval are whole reference periods, so both Starts of a pair meet clk_ref "
          "at the same phase there and the INL cancels", flush=True)
    print(f"precision_short_ps = {rms[0]:.4f}")
    print(f"precision_full_range_ps = {rms[-1]:.4f}")
    print(f"precision_worst_ps = {rms.max():.4f}")
    print(f"mean_error_short_ps = {mean[0]:.4f}")
    print(f"mean_error_full_range_ps = {mean[-1]:.4f}")
    print(f"mean_error_span_ps = {mean.max() - mean.min():.4f}")
    print(f"mean_error_bound_ps = {offset:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the real-number model: INL, calibration gate time, Nutt precision")
    parser.add_argument("--record", required=True, choices=("inl", "calibration", "nutt"))
    parser.add_argument("--workers", type=int, default=2, help="ngspice and model runs at once")
    args = parser.parse_args(argv)
    started = time.time()

    corner, out, values, cpu, count = block_runs(args.workers, noise=args.record != "inl")
    print(f"{args.record} at {corner}: model parameters from {count} ngspice runs, {cpu:.0f} s CPU", flush=True)
    if args.record == "inl":
        inl(values, out, corner)
    elif args.record == "calibration":
        calibration_record(values, out, corner, args.workers)
    else:
        nutt_record(values, out, corner, args.workers)
    print(f"bench time {args.record} {corner}: {time.time() - started:.0f} s wall, {cpu:.0f} s ngspice CPU in {count} runs",
          flush=True)


if __name__ == "__main__":
    main()
