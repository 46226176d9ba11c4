# Model record arithmetic

import math
import unittest
from pathlib import Path

from kaoringstamp import decode, records
from kaoringstamp.model import Record

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9


class NoiseRateTest(unittest.TestCase):
    def test_known_answer(self):
        print("noise_rate: two edges of 1e-23 A2/Hz at 0.2 mA, over 1 ns", flush=True)
        # 1e-23 / (2 * 4e-8) * 1e-9 = 1.25e-25 s^2
        self.assertAlmostEqual(records.noise_rate([(1e-23, 0.2e-3), (1e-23, 0.2e-3)]), math.sqrt(1.25e-25) * 1e12,
                               delta=1e-6)

    def test_edges_share_the_time(self):
        print("noise_rate: unequal edges give the mean of their variances, in either order", flush=True)
        # (1.25e-16 + 3.125e-17) / 2 * 1e-9 s^2
        expected = math.sqrt(7.8125e-26) * 1e12
        self.assertAlmostEqual(records.noise_rate([(1e-23, 0.2e-3), (1e-23, 0.4e-3)]), expected, delta=1e-6)
        self.assertAlmostEqual(records.noise_rate([(1e-23, -0.4e-3), (1e-23, 0.2e-3)]), expected, delta=1e-6)

    def test_bad_input_fails(self):
        print("noise_rate: empty, zero current, negative density, nan and a short edge fail", flush=True)
        for edges in ([], [(1e-23, 0.0)], [(-1e-23, 1e-4)], [(float("nan"), 1e-4)], [(1e-23,)]):
            with self.assertRaises(records.RecordError):
                records.noise_rate(edges)


class GatesTest(unittest.TestCase):
    def test_read(self):
        print("read_gates: three gates, Icarus's finish line left out", flush=True)
        gates = records.read_gates((CASES / "records_gates.txt").read_text(), 3)
        self.assertEqual(gates, [(100, 39, 16), (1000, 389, 166), (10000, 3887, 1665)])

    def test_bad_output_fails(self):
        print("read_gates: gates out of order, no total, a garbled line and a wrong count fail", flush=True)
        for name in ("records_gates_order.txt", "records_gates_no_total.txt", "records_gates_garbled.txt"):
            with self.assertRaises(records.RecordError, msg=name):
                records.read_gates((CASES / name).read_text(), 2)
        with self.assertRaises(records.RecordError):
            records.read_gates((CASES / "records_gates.txt").read_text(), 4)
        with self.assertRaises(records.RecordError):
            records.read_gates("", 0)

    def test_measured_betas(self):
        print("measured_betas: 389 fast and 166 slow divided edges in 1000 periods", flush=True)
        beta1, beta2 = records.measured_betas(1000, 389, 166)
        self.assertAlmostEqual(beta1, 166 / 389, delta=1e-12)
        # f_H = 16 * 389 / 10 us = 622.4 MHz, so beta2 = 100 MHz / 622.4 MHz
        self.assertAlmostEqual(beta2, 100 / 622.4, delta=1e-12)
        for bad in ((0, 389, 166), (1000, 0, 166), (1000, 389, -1), (1000, 389.0, 166), (1000, True, 166)):
            with self.assertRaises(records.RecordError):
                records.measured_betas(*bad)

    def test_relative_error(self):
        print("relative_error: sign follows the measured value", flush=True)
        self.assertAlmostEqual(records.relative_error(1.0002, 1.0), 2e-4, delta=1e-12)
        self.assertAlmostEqual(records.relative_error(0.9998, 1.0), -2e-4, delta=1e-12)
        with self.assertRaises(records.RecordError):
            records.relative_error(1.0, 0.0)

    def test_chosen_gate(self):
        print("chosen_gate: the shortest gate from which every longer one meets the bound", flush=True)
        worst = {100: 3e-4, 200: 1.5e-4, 300: 2.5e-4, 400: 1e-4, 500: 0.5e-4}
        self.assertEqual(records.chosen_gate(worst, 2e-4), 400)
        self.assertEqual(records.chosen_gate(dict(reversed(list(worst.items()))), 2e-4), 400)
        self.assertEqual(records.chosen_gate({300: 1.5e-4, 200: 1e-4, 100: 3e-4}, 2e-4), 200)
        self.assertEqual(records.chosen_gate({100: 3e-4, 200: 1e-4, 300: 1.5e-4}, 2e-4), 200)
        self.assertEqual(records.chosen_gate({100: 2e-4}, 2e-4), 100)

    def test_chosen_gate_fails(self):
        print("chosen_gate: no gate, a longest gate that misses, nan and a negative error fail", flush=True)
        for worst in ({}, {100: 1e-4, 200: 3e-4}, {100: float("nan"), 200: 1e-4}, {100: -1e-4, 200: 1e-4}):
            with self.assertRaises(records.RecordError):
                records.chosen_gate(worst, 2e-4)


class DecodingErrorTest(unittest.TestCase):
    REF = (2,) * 10

    def test_known_answer(self):
        print("decoding_error: beta2 0.001 high on ring counts of 10 and of 12 then 10, beta1 0.5", flush=True)
        # Only beta2 moves, so dt changes by 0.001 * (sum of 0.5^i N_i - 0.5^9) periods:
        # 19.978515625 for ten counts of 10, two more for a first count of 12
        even = Record(0.0, 0.0, (10,) * 10, self.REF)
        high = Record(0.0, 0.0, (12,) + (10,) * 9, self.REF)
        for found in ([even, high], [high, even]):
            largest, spread = records.decoding_error(found, (0.5, 0.16), (0.5, 0.161))
            self.assertAlmostEqual(largest * 1e12, 219.78515625, delta=1e-6)
            self.assertAlmostEqual(spread * 1e12, 20.0, delta=1e-6)
        changes = records.decoding_changes([even, high], (0.5, 0.16), (0.5, 0.161))
        self.assertLess(changes[0], 0)
        self.assertAlmostEqual(changes[0] * 1e12, -199.78515625, delta=1e-6)

    def test_same_betas_change_nothing(self):
        print("decoding_error: the true betas change nothing", flush=True)
        found = [Record(0.0, 0.0, (9,) * 10, self.REF)]
        self.assertEqual(records.decoding_error(found, (0.43, 0.16), (0.43, 0.16)), (0.0, 0.0))

    def test_bad_input_fails(self):
        print("decoding_error: no record, and a record with a zero count, fail", flush=True)
        with self.assertRaises(records.RecordError):
            records.decoding_error([], (0.43, 0.16), (0.43, 0.16))
        with self.assertRaises(ValueError):
            records.decoding_error([Record(0.0, 0.0, (0,) + (9,) * 9, self.REF)], (0.43, 0.16), (0.43, 0.161))


class NuttTest(unittest.TestCase):
    BETAS = (0.43, 0.16)

    def pairs(self):
        return records.read_pairs((CASES / "records_pairs.txt").read_text(), 2)

    def test_read(self):
        print("read_pairs: two pairs, times in seconds, counts of each channel", flush=True)
        pairs = self.pairs()
        self.assertEqual(len(pairs), 2)
        self.assertAlmostEqual(pairs[0].first_start, 100e-9, delta=1e-18)
        self.assertAlmostEqual(pairs[0].second_start, 561.6e-9, delta=1e-18)
        self.assertEqual(pairs[0].first.count, 65530)
        self.assertEqual(pairs[0].second.count, 40)
        self.assertEqual(pairs[0].first.ring_counts, (11,) + (9,) * 9)
        self.assertEqual(pairs[0].second.ref_counts, (2,) * 10)

    def test_interval_over_the_counter_wrap(self):
        print("nutt_interval: R_0 46 periods apart across the wrap, first ring count one higher", flush=True)
        # R_0 at 65530 - 20 and 40 - 20, 46 periods apart modulo 2^16; dt1 - dt2 = beta2 * 1 period
        pair = self.pairs()[0]
        interval = records.nutt_interval(pair, self.BETAS, self.BETAS)
        self.assertAlmostEqual(interval * 1e9, 461.6, delta=1e-9)
        self.assertAlmostEqual(interval, pair.second_start - pair.first_start, delta=1e-18)

    def test_interval_within_a_period(self):
        print("nutt_interval: both dones on the same count, so only dt_start tells the Starts apart", flush=True)
        pair = self.pairs()[1]
        self.assertAlmostEqual(records.nutt_interval(pair, self.BETAS, self.BETAS) * 1e9, 1.6, delta=1e-9)

    def test_each_channel_keeps_its_betas(self):
        print("nutt_interval: the first betas decode the first channel, the second the second", flush=True)
        pair = self.pairs()[1]
        other = (0.43, 0.17)
        expected = (decode.start_time(pair.first.ring_counts, pair.first.ref_counts, *self.BETAS)
                    - decode.start_time(pair.second.ring_counts, pair.second.ref_counts, *other)) * PERIOD
        self.assertAlmostEqual(records.nutt_interval(pair, self.BETAS, other), expected, delta=1e-18)
        self.assertNotAlmostEqual(records.nutt_interval(pair, other, self.BETAS), expected, delta=1e-12)

    def test_bad_output_fails(self):
        print("read_pairs: a missed done, a short ring list, eleven cycles and a wrong count fail", flush=True)
        for name, expected in (("records_pairs_missed.txt", 2), ("records_pairs_garbled.txt", 1),
                               ("records_pairs_cycles.txt", 1), ("records_pairs.txt", 3)):
            with self.assertRaises(records.RecordError, msg=name):
                records.read_pairs((CASES / name).read_text(), expected)

    def test_spread(self):
        print("spread: mean and rms about it, in either order", flush=True)
        for errors in ([1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0]):
            mean, rms = records.spread(errors)
            self.assertAlmostEqual(mean, 2.5, delta=1e-12)
            self.assertAlmostEqual(rms, math.sqrt(1.25), delta=1e-12)
        self.assertEqual(records.spread([-3.0, -3.0]), (-3.0, 0.0))
        for bad in ([], [1.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]):
            with self.assertRaises(records.RecordError):
                records.spread(bad)

    def test_log_spaced(self):
        print("log_spaced: ten intervals from 10 ns to 655 us in equal ratios", flush=True)
        values = records.log_spaced(10e-9, 655e-6, 10)
        self.assertEqual(len(values), 10)
        self.assertAlmostEqual(values[0], 10e-9, delta=1e-15)
        self.assertAlmostEqual(values[-1], 655e-6, delta=1e-15)
        ratio = (655e-6 / 10e-9) ** (1 / 9)
        self.assertAlmostEqual(values[5] / values[4], ratio, delta=1e-6)
        for bad in ((655e-6, 10e-9, 10), (0.0, 1e-6, 10), (10e-9, 655e-6, 1)):
            with self.assertRaises(records.RecordError):
                records.log_spaced(*bad)


if __name__ == "__main__":
    unittest.main()
