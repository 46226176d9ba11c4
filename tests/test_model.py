# Model parameters, the Icarus model and its records

import math
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from kaoringstamp import decode, model, model_runs, waves

F_HIGH = 622e6
F_LOW = 266.5e6


def synthetic_run(steps_slow, steps_fast, phase_start=-0.16, start=2e-9, duty=(0.49, 0.495)):
    """Edges of an ideal ring that steps its phase at each switch, with switches 6 ns fast and 7 ns slow."""
    rising, falling = [], []
    to_slow, to_fast = [], []
    segments = [(start, F_HIGH)]
    at = start + 6e-9
    for slow, fast in zip(steps_slow, steps_fast):
        to_slow.append(at)
        segments.append((at, F_LOW))
        at += 7e-9
        to_fast.append(at)
        segments.append((at, F_HIGH))
        at += 6e-9
    end = at

    # integrate the phase on a fine grid, adding the steps at the switches
    times = np.arange(start, end, 0.1e-12)
    phase = np.full_like(times, phase_start)
    frequency = np.full_like(times, F_HIGH)
    for (moment, value) in segments[1:]:
        frequency[times >= moment] = value
    phase += np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(times))])
    for moment, step in zip(to_slow, steps_slow):
        phase[times >= moment] += step
    for moment, step in zip(to_fast, steps_fast):
        phase[times >= moment] += step
    # a ring never runs backwards: after a negative step its edges wait for the phase to return
    phase = np.maximum.accumulate(phase)
    whole = np.floor(phase)
    high_duty = np.where(frequency == F_HIGH, duty[0], duty[1])
    level = (phase - whole) < high_duty
    changes = np.nonzero(np.diff(level.astype(int)))[0] + 1
    for index in changes:
        (rising if level[index] else falling).append(times[index])
    latency = np.resize([0.62e-9, 0.70e-9], len(to_slow))
    return model_runs.RunEdges(start, np.array(rising), np.array(falling), np.array(to_slow), np.array(to_fast),
                               0.14e-9, 0.14e-9, 0.3e-9, 0.37e-9, latency, latency[::-1] if len(latency) % 2 else latency + 0.1e-9)


class Fit(unittest.TestCase):
    def test_known_harmonics(self):
        print("fitting a step with a mean, a first and a second harmonic")
        theta = np.linspace(0, 1, 16, endpoint=False)
        steps = 0.2 + 0.003 * np.cos(2 * math.pi * theta) - 0.001 * np.sin(4 * math.pi * theta)
        coefficients = model_runs.fit(theta, steps)
        np.testing.assert_allclose(coefficients, [0.2, 0.003, 0.0, 0.0, -0.001], atol=1e-12)

    def test_too_few_switches_fail(self):
        with self.assertRaisesRegex(ValueError, "needed"):
            model_runs.fit([0.1, 0.2, 0.3], [0.0, 0.0, 0.0])

    def test_not_finite_fails(self):
        theta = np.linspace(0, 1, 12, endpoint=False)
        steps = np.zeros(12)
        steps[3] = math.nan
        with self.assertRaisesRegex(ValueError, "finite"):
            model_runs.fit(theta, steps)


class Trips(unittest.TestCase):
    def test_steps_and_start_recovered(self):
        print("reading back known phase steps from an ideal stepping ring")
        slow, fast = [0.21, 0.18, 0.25], [-0.22, -0.2, -0.19]
        found = model_runs.trips(synthetic_run(slow, fast), F_HIGH, F_LOW)
        np.testing.assert_allclose(found.step_slow, slow, atol=2e-4)
        np.testing.assert_allclose(found.step_fast, fast, atol=2e-4)
        self.assertAlmostEqual(found.phase_start[0], -0.16, delta=2e-4)
        self.assertAlmostEqual(float(np.mean(found.duty_high)), 0.49, delta=1e-3)
        self.assertAlmostEqual(float(np.mean(found.duty_low)), 0.495, delta=1e-3)

    def test_steps_in_either_order(self):
        found = model_runs.trips(synthetic_run([0.1, 0.3], [-0.3, -0.1]), F_HIGH, F_LOW)
        np.testing.assert_allclose(found.step_slow, [0.1, 0.3], atol=2e-4)
        np.testing.assert_allclose(found.step_fast, [-0.3, -0.1], atol=2e-4)

    def test_no_slow_edge_fails(self):
        run = synthetic_run([0.2], [-0.2])
        run.rising = run.rising[(run.rising < run.to_slow[0]) | (run.rising > run.to_fast[0])]
        with self.assertRaisesRegex(ValueError, "no settled slow edge"):
            model_runs.trips(run, F_HIGH, F_LOW)


class Latencies(unittest.TestCase):
    def test_parities(self):
        print("path latencies: flags rise on even trips and fall on odd ones, each side on its own")
        runs = [synthetic_run([0.2] * 4, [-0.2] * 4) for _ in range(2)]
        runs[1].slow_latency = np.array([0.60e-9, 0.74e-9, 0.64e-9, 0.66e-9])
        spread = {}
        found = model_runs.latencies(runs, spread)
        self.assertAlmostEqual(found["SLOW_DELAY_FLAG_RISE"], (0.62 * 2 + 0.60 + 0.64) / 4, places=9)
        self.assertAlmostEqual(found["SLOW_DELAY_FLAG_FALL"], (0.70 * 2 + 0.74 + 0.66) / 4, places=9)
        self.assertAlmostEqual(found["FAST_DELAY_FLAG_RISE"], 0.72, places=9)
        self.assertAlmostEqual(found["FAST_DELAY_FLAG_FALL"], 0.80, places=9)
        self.assertEqual(len(spread["SLOW_DELAY_FLAG_FALL"]), 4)

    def test_no_switch_of_a_parity_fails(self):
        run = synthetic_run([0.2], [-0.2])
        with self.assertRaisesRegex(ValueError, "flag falling"):
            model_runs.latencies([run])

    def test_aims_cover_the_pair_once(self):
        print("block runs: the switches are aimed at every sixteenth once, each parity at every other one")
        aims = {(run, trip): model_runs.fraction(run, trip) for run in range(model_runs.RUNS)
                for trip in range(model_runs.TRIPS)}
        self.assertEqual(sorted(aims.values()), [index / 16 for index in range(16)])
        for (run, trip), aim in aims.items():
            self.assertEqual(round(aim * 16) % 2, trip % 2)


class Delays(unittest.TestCase):
    def test_from_last_cause(self):
        print("delays from the latest cause before each effect")
        causes = [1.0, 2.0, 3.0, 7.0]
        np.testing.assert_allclose(waves.delays_from_last(causes, [2.5, 3.1, 9.0]), [0.5, 0.1, 2.0])
        with self.assertRaisesRegex(ValueError, "no cause"):
            waves.delays_from_last(causes, [0.5])
        with self.assertRaisesRegex(ValueError, "time order"):
            waves.delays_from_last([2.0, 1.0], [3.0])


class FirstSwitches(unittest.TestCase):
    def test_known_delays(self):
        print("first switches: the fall timed from ref_clk, the rise after it from ring_clk")
        time = np.arange(0, 40, 0.01)

        def square(edges):
            return np.where(np.isin(np.searchsorted(edges, time, side="right") % 2, [1]), 1.0, 0.0)

        ref_clk = square([5.0, 10.0, 15.0, 20.0])
        ring_clk = square([2.0, 3.0, 12.0, 13.0, 14.0, 14.5, 16.0, 17.0])
        fast = 1.0 - square([15.7, 16.9])
        to_slow, to_fast = waves.first_switches(time, ref_clk, ring_clk, fast, 0.5, after=1.0)
        self.assertAlmostEqual(to_slow, 0.7, delta=0.011)
        self.assertAlmostEqual(to_fast, 0.9, delta=0.011)
        # the clocks swapped give other delays, and a fast that never falls fails
        swapped = waves.first_switches(time, ring_clk, ref_clk, fast, 0.5, after=1.0)
        self.assertAlmostEqual(swapped[0], 1.7, delta=0.011)
        self.assertAlmostEqual(swapped[1], 1.9, delta=0.011)
        with self.assertRaisesRegex(ValueError, "never fell"):
            waves.first_switches(time, ref_clk, ring_clk, np.ones_like(time), 0.5, after=1.0)


class Records(unittest.TestCase):
    GOOD = ("conversion 0 start 88.500000 done 295.000000 cycles 10 ring 8 10 11 10 9 10 10 11 11 9 ref 2 2 2 2 2 2 2 2 2 2\n"
            "conversions 1\n")

    def test_reads_a_record(self):
        records = model.read_records(self.GOOD, 1)
        self.assertEqual(records[0].ring_counts[0], 8)
        self.assertEqual(records[0].ring_counts[-1], 9)
        self.assertAlmostEqual(records[0].start, 88.5e-9)
        self.assertAlmostEqual(records[0].done, 295e-9)

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(model.ModelError, "unexpected output"):
            model.read_records(self.GOOD.replace("ring 8", "ring x"), 1)

    def test_missing_total_fails(self):
        with self.assertRaisesRegex(model.ModelError, "never reported"):
            model.read_records(self.GOOD.splitlines()[0], 1)

    def test_missing_conversion_fails(self):
        with self.assertRaisesRegex(model.ModelError, "were asked for"):
            model.read_records(self.GOOD, 2)

    def test_no_done_fails(self):
        with self.assertRaisesRegex(model.ModelError, "no done"):
            model.read_records("conversion 0 start 88.5 no done\nconversions 1\n", 1)

    def test_decoded_error_counts_back_from_done(self):
        print("decoding a model record: R_0 is done less the reference counts")
        record = model.Record(1e-9, 201e-9, (10,) * 10, (2,) * 10)
        beta1, beta2 = decode.calibrate(F_HIGH, F_LOW)
        expected = (201e-9 - 20 * decode.REF_PERIOD) - decode.start_time((10,) * 10, (2,) * 10, beta1, beta2) * decode.REF_PERIOD - 1e-9
        self.assertAlmostEqual(model.decoded_error(record, beta1, beta2), expected, delta=1e-15)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed")
class Conversions(unittest.TestCase):
    """The model decodes itself: with no transistor error carried, every phase decodes to one offset."""

    def sweep(self, **overrides):
        # steps that do not depend on the switch phase, so that nothing but quantization is left
        flat = {f"STEP_{mode}_{term}": 0.0 for mode in ("SLOW", "FAST") for term in ("C1", "S1", "C2", "S2")}
        parameters = {"F_HIGH": F_HIGH * 1e-9, "F_LOW": F_LOW * 1e-9, **flat, **overrides}
        starts = [((k + 0.37) / 16 * decode.REF_PERIOD, 1e-9 if k % 2 else 300e-9) for k in range(16)]
        with tempfile.TemporaryDirectory() as folder:
            records = model.sweep(parameters, starts, Path(folder))
        beta1, beta2 = decode.calibrate(F_HIGH, F_LOW)
        return np.array([model.decoded_error(record, beta1, beta2) for record in records]) * 1e12

    def test_constant_steps_move_only_the_offset(self):
        print("16 model conversions with large constant phase steps")
        plain = self.sweep(STEP_SLOW_0=0.0, STEP_FAST_0=0.0)
        stepped = self.sweep(STEP_SLOW_0=0.21, STEP_FAST_0=-0.22)
        step = decode.decoding_step(*decode.calibrate(F_HIGH, F_LOW)) * decode.REF_PERIOD * 1e12
        for errors in (plain, stepped):
            self.assertLess(np.ptp(errors), 2 * step)
        self.assertGreater(abs(stepped.mean() - plain.mean()), 100)

    def test_faster_ring_is_seen(self):
        print("a ring 5% faster than calibrated gives a gain error across the period")
        errors = self.sweep(F_HIGH=F_HIGH * 1.05e-9)
        self.assertGreater(np.ptp(errors), 20)


if __name__ == "__main__":
    unittest.main()
