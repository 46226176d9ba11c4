# Held-ring calibration through the divider

from . import decode, stimulus, waves

START = stimulus.GRID_FROM
TEST_ON = stimulus.RESET_RELEASE
SETTLE = 30e-9
# Two divided periods hold 32 ring periods, at least 48 ns, so a crossing read to 1 ps puts
# f_H to 2e-5, ten times inside what beta2 needs
PERIODS = 2
# A bound far beyond the slowest ring at the slow corner; each run stops on its own count
T_END = 1.5e-6
RUNS = {"held_fast": None, "held_slow": START + 5e-9}


def counted_stop(vdd, edges):
    """Control lines that run until div_out has risen edges times after the settling time."""
    half = vdd / 2
    lines = stimulus.run_until(START + SETTLE)
    for _ in range(edges):
        lines += [*stimulus.resume_until(f"v(div_out) < {half:g}"), *stimulus.resume_until(f"v(div_out) > {half:g}")]
    # let the last crossing complete
    lines += stimulus.resume_for(1e-9)
    return lines


def decks(common, vdd, max_step=10e-12):
    """The two test-mode runs: Start held high keeps the ring fast, Start low after its edge keeps it slow."""
    found = {}
    for name, fall in RUNS.items():
        found[name] = stimulus.deck(f"kaoringstamp calibration, {name.replace('_', ' ')}", pulses=[(START, fall or 2 * T_END)],
                                    grid=START, test=(TEST_ON, 2 * T_END), t_end=T_END,
                                    control=[*counted_stop(vdd, PERIODS + 1), *stimulus.wrdata("waves.txt", ["start", "div_out"])],
                                    max_step=max_step, **common)
    return found


def frequencies(folder, vdd):
    """f_H and f_L in Hz from the divided ring of the two runs."""
    found = {}
    for name in RUNS:
        data = waves.read(folder / name / "waves.txt", ["v(div_out)"])
        t = data["time"]
        if t[-1] > 0.99 * T_END:
            raise ValueError(f"{name}: div_out gave fewer than {PERIODS + 1} rising edges in {T_END * 1e9:g} ns")
        found[name] = waves.ring_frequency(t, data["v(div_out)"], vdd / 2, START + SETTLE, t[-1])
    return found["held_fast"], found["held_slow"]


def betas(folder, vdd):
    f_high, f_low = frequencies(folder, vdd)
    beta1, beta2 = decode.calibrate(f_high, f_low)
    print(f"calibration: f_H {f_high / 1e6:.3f} MHz, f_L {f_low / 1e6:.3f} MHz, ratio {f_high / f_low:.4f}, "
          f"beta1 {beta1:.6f}, beta2 {beta2:.6f}", flush=True)
    return beta1, beta2
