# Decoding and error tests

import math
import random
import unittest

from kaoringstamp import decode


def ideal_conversion(start, f_high, f_low, f_ref=100e6):
    """Counts of an ideal ring for a Start at `start` reference periods, edges of clk_ref at integers."""
    fast = f_ref / f_high
    slow = f_ref / f_low

    # wait 0.5 to 1.5 periods of the receiving clock
    def next_edge(at, period, origin=0.0):
        return origin + math.ceil((at - origin) / period + 0.5) * period

    ring_counts, ref_counts = [], []
    ref_edge = next_edge(start, 1.0)
    phase = (ref_edge - start) / fast
    last_ring_edge = 0
    for _ in range(decode.CYCLES):
        ring_edge = math.ceil(phase + 0.5)
        ring_time = ref_edge + (ring_edge - phase) * slow
        ring_counts.append(ring_edge - last_ring_edge)
        last_ring_edge = ring_edge

        following = next_edge(ring_time, 1.0)
        ref_counts.append(round(following - ref_edge))
        phase = ring_edge + (following - ring_time) / fast
        ref_edge = following

    return ring_counts, ref_counts, next_edge(start, 1.0) - start


class DecodeTest(unittest.TestCase):

    def check_phases(self, f_high, f_low, phases):
        beta1, beta2 = decode.calibrate(f_high, f_low)
        half_step = decode.decoding_step(beta1, beta2) / 2
        for phase in phases:
            ring, ref, applied = ideal_conversion(phase, f_high, f_low)
            decoded = decode.start_time(ring, ref, beta1, beta2)
            self.assertLessEqual(abs(decoded - applied), half_step * (1 + 1e-9),
                                 f"phase {phase:.4f}: decoded {decoded:.9f}, applied {applied:.9f}")
        return beta1, beta2

    def test_calibration(self):
        print("decode: calibration from held-ring frequencies", flush=True)
        beta1, beta2 = decode.calibrate(750e6, 320e6, 100e6)
        self.assertAlmostEqual(beta1, 320 / 750, places=12)
        self.assertAlmostEqual(beta2, 100 / 750, places=12)

    def test_step_size(self):
        print("decode: step of 0.6 ps at 750 and 320 MHz", flush=True)
        beta1, beta2 = decode.calibrate(750e6, 320e6)
        step_ps = decode.decoding_step(beta1, beta2) * decode.REF_PERIOD * 1e12
        self.assertAlmostEqual(step_ps, (320 / 750) ** 10 / 320e6 * 1e12, places=9)
        self.assertGreater(step_ps, 0.5)
        self.assertLess(step_ps, 0.7)

    def test_hand_answer(self):
        print("decode: hand-worked answer", flush=True)
        ring = [6] + [4] * 9
        ref = [2] * 10
        # 0.5 from cycle 0, nothing from cycles 1 to 8, 0.75 / 512 from the last
        self.assertAlmostEqual(decode.start_time(ring, ref, 0.5, 0.25), 0.50146484375, places=14)
        ring[-1] = 6
        self.assertAlmostEqual(decode.start_time(ring, ref, 0.5, 0.25), 0.50244140625, places=14)

        # N_ref(9) takes no part
        ref[-1] = 7
        self.assertAlmostEqual(decode.start_time(ring, ref, 0.5, 0.25), 0.50244140625, places=14)

    def test_phases_typical(self):
        print("decode: ideal ring at 750 and 320 MHz, 16 phases and 200 random ones", flush=True)
        draw = random.Random(7)
        phases = [(k + 0.37) / 16 for k in range(16)] + [draw.random() for _ in range(200)]
        self.check_phases(750e6, 320e6, phases)

    def test_phases_corner_ratios(self):
        print("decode: ideal ring at ratios 2.05 and 2.6, up to 1.1 GHz", flush=True)
        phases = [(k + 0.11) / 32 for k in range(32)]
        self.check_phases(1.1e9, 1.1e9 / 2.6, phases)
        self.check_phases(330e6, 330e6 / 2.05, phases)

    def test_tolerance_catches_slips(self):
        print("decode: beta2 doubled and the N_ref sign swapped must miss", flush=True)
        beta1, beta2 = decode.calibrate(750e6, 320e6)
        half_step = decode.decoding_step(beta1, beta2) / 2
        for phase in (0.1, 0.55, 0.93):
            ring, ref, applied = ideal_conversion(phase, 750e6, 320e6)
            doubled = decode.start_time(ring, ref, beta1, min(2 * beta2, 0.99))
            self.assertGreater(abs(doubled - applied), 100 * half_step)

            # a swapped sign adds 2 * beta1^i * beta1 * N_ref(i)
            swapped = decode.start_time(ring, ref, beta1, beta2) + 2 * sum(
                beta1 ** (i + 1) * ref[i] for i in range(decode.CYCLES - 1))
            self.assertGreater(abs(swapped - applied), 100 * half_step)

    def test_start_instant(self):
        print("decode: Start instant counted back from done", flush=True)
        beta1, beta2 = decode.calibrate(750e6, 320e6)
        edges = [5e-9 + k * 10e-9 for k in range(60)]
        ring, ref, applied = ideal_conversion(0.3, 750e6, 320e6)

        # R_0 at edge 4, so done rose at edge 4 + sum(N_ref)
        done_edge = 4 + sum(ref)
        self.assertEqual(decode.reference_zero(edges, done_edge, ref), edges[4])
        instant = decode.start_instant(ring, ref, done_edge, edges, beta1, beta2)
        half_step = decode.decoding_step(beta1, beta2) / 2 * 10e-9
        self.assertAlmostEqual(instant, edges[4] - applied * 10e-9, delta=half_step)

        with self.assertRaisesRegex(ValueError, "before the first"):
            decode.reference_zero(edges, sum(ref) - 1, ref)
        with self.assertRaisesRegex(ValueError, "outside"):
            decode.reference_zero(edges, 60, ref)

    def test_garbled(self):
        print("decode: garbled input must fail", flush=True)
        ring = [6] + [4] * 9
        ref = [2] * 10
        cases = [
            (ring[:9], ref, 0.4, 0.13, "exactly 10"),
            (ring, ref + [2], 0.4, 0.13, "exactly 10"),
            (ring[:9] + [-1], ref, 0.4, 0.13, "at least one"),
            (ring, ref[:9] + [0], 0.4, 0.13, "at least one"),
            (ring[:9] + [2.5], ref, 0.4, 0.13, "not an integer"),
            (ring[:9] + [float("nan")], ref, 0.4, 0.13, "not an integer"),
            (ring[:9] + ["4"], ref, 0.4, 0.13, "not a count"),
            (ring, ref, 1.2, 0.13, "outside"),
            (ring, ref, 0.4, 0.0, "outside"),
            (ring, ref, float("nan"), 0.13, "finite"),
        ]
        for ring_counts, ref_counts, beta1, beta2, message in cases:
            with self.assertRaisesRegex(ValueError, message):
                decode.start_time(ring_counts, ref_counts, beta1, beta2)

        with self.assertRaisesRegex(ValueError, "not below"):
            decode.calibrate(320e6, 750e6)
        with self.assertRaisesRegex(ValueError, "not below"):
            decode.calibrate(750e6, 750e6)
        with self.assertRaisesRegex(ValueError, "finite"):
            decode.calibrate(750e6, float("nan"))
        with self.assertRaisesRegex(ValueError, "positive"):
            decode.calibrate(750e6, -320e6)


class ErrorTest(unittest.TestCase):

    def test_sweep_known_answer(self):
        print("errors: sweep rms and peak, offset removed", flush=True)
        applied = [k * 1e-9 for k in range(4)]
        residual = [6, -2, -2, -2]
        decoded = [a + (250 + r) * 1e-12 for a, r in zip(applied, residual)]
        rms, peak = decode.sweep_error(decoded, applied)
        self.assertAlmostEqual(rms, math.sqrt(12), places=6)
        self.assertAlmostEqual(peak, 6.0, places=6)

    def test_sweep_peak_both_orders(self):
        print("errors: peak with unequal values in both orders", flush=True)
        applied = [0.0] * 4
        for residual in ([9, -3, -3, -3], [-9, 3, 3, 3], [-3, 9, -3, -3], [3, 3, -9, 3]):
            decoded = [r * 1e-12 for r in residual]
            self.assertAlmostEqual(decode.sweep_error(decoded, applied).peak_ps, 9.0, places=6)

    def test_sweep_keeps_gain_error(self):
        print("errors: a gain error is not removed", flush=True)
        applied = [(k + 0.37) / 16 * 10e-9 for k in range(16)]
        decoded = [a * 1.001 for a in applied]
        rms, peak = decode.sweep_error(decoded, applied)
        self.assertAlmostEqual(peak, 0.001 * 7.5 / 16 * 10e3, places=6)
        self.assertGreater(rms, 2.0)

    def test_sweep_garbled(self):
        print("errors: empty or mismatched sweeps must fail", flush=True)
        with self.assertRaisesRegex(ValueError, "at least two"):
            decode.sweep_error([], [])
        with self.assertRaisesRegex(ValueError, "against"):
            decode.sweep_error([1e-9, 2e-9], [1e-9])
        with self.assertRaisesRegex(ValueError, "finite"):
            decode.sweep_error([1e-9, float("nan")], [1e-9, 2e-9])

    def test_interval_sign(self):
        print("errors: Nutt interval error and its sign", flush=True)
        # decoded interval 100.003 ns against 100 ns applied
        self.assertAlmostEqual(decode.interval_error([1e-9, 101.003e-9], [2e-9, 102e-9]), 3.0, places=6)
        self.assertAlmostEqual(decode.interval_error([1e-9, 100.997e-9], [2e-9, 102e-9]), -3.0, places=6)
        with self.assertRaisesRegex(ValueError, "two decoded"):
            decode.interval_error([1e-9], [2e-9, 102e-9])

    def test_interval_from_counts(self):
        print("errors: Nutt interval from two ideal conversions", flush=True)
        beta1, beta2 = decode.calibrate(750e6, 320e6)
        edges = [k * 10e-9 for k in range(100)]
        instants, applied = [], []
        for first_edge, phase in ((3, 0.21), (40, 0.86)):
            ring, ref, before = ideal_conversion(phase, 750e6, 320e6)
            instants.append(decode.start_instant(ring, ref, first_edge + sum(ref), edges, beta1, beta2))
            applied.append(edges[first_edge] - before * 10e-9)
        step_ps = decode.decoding_step(beta1, beta2) * 10e3
        self.assertLessEqual(abs(decode.interval_error(instants, applied)), step_ps)

        # the second Start applied 5 ps later reads as -5 ps
        late = [applied[0], applied[1] + 5e-12]
        self.assertAlmostEqual(decode.interval_error(instants, late), -5.0, delta=step_ps)


if __name__ == "__main__":
    unittest.main()
