# Ring jitter estimate

import math
import unittest

from kaoringstamp import jitter


class AccumulatedTest(unittest.TestCase):
    def test_known_answer(self):
        print("accumulated: 1e-23 A2/Hz, 0.2 mA, 100 ns")
        # 100e-9 * 1e-23 / (2 * 4e-8) = 1.25e-23 s^2
        self.assertAlmostEqual(jitter.accumulated([(100e-9, 1e-23, 0.2e-3)]), math.sqrt(1.25e-23), delta=1e-16)

    def test_current_and_time_scaling(self):
        print("accumulated: double current halves it, four times the time doubles it")
        base = jitter.accumulated([(100e-9, 1e-23, 0.2e-3)])
        self.assertAlmostEqual(jitter.accumulated([(100e-9, 1e-23, 0.4e-3)]), base / 2, delta=1e-17)
        self.assertAlmostEqual(jitter.accumulated([(400e-9, 1e-23, 0.2e-3)]), base * 2, delta=1e-17)

    def test_modes_add_in_power(self):
        print("accumulated: two modes add as variances")
        one = jitter.accumulated([(100e-9, 1e-23, 0.2e-3)])
        two = jitter.accumulated([(100e-9, 1e-23, 0.2e-3), (100e-9, 1e-23, 0.2e-3)])
        self.assertAlmostEqual(two, one * math.sqrt(2), delta=1e-17)

    def test_bad_input_fails(self):
        print("accumulated: empty, negative, zero current and nan fail")
        for modes in ([], [(-1e-9, 1e-23, 1e-4)], [(1e-9, -1e-23, 1e-4)], [(1e-9, 1e-23, 0)],
                      [(1e-9, float("nan"), 1e-4)], [(1e-9, 1e-23)]):
            with self.assertRaises(ValueError):
                jitter.accumulated(modes)


class RunningTimesTest(unittest.TestCase):
    def test_known_answer(self):
        print("running_times: 320 MHz slow ring, 10 ns reference")
        fast, slow = jitter.running_times(320e6, 10e-9)
        self.assertAlmostEqual(fast, 110e-9, delta=1e-15)
        self.assertAlmostEqual(slow, 10 / 320e6, delta=1e-15)

    def test_bad_input_fails(self):
        print("running_times: zero frequency fails")
        with self.assertRaises(ValueError):
            jitter.running_times(0, 10e-9)


if __name__ == "__main__":
    unittest.main()
