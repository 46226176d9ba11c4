# Supply charge and average current

import unittest

import numpy as np

from kaoringstamp import supply


class ChargeTest(unittest.TestCase):
    def test_constant_current(self):
        print("charge: 1 mA for 10 ns")
        time = np.linspace(0, 20e-9, 41)
        self.assertAlmostEqual(supply.charge(time, np.full(41, 1e-3), 5e-9, 15e-9), 10e-12, delta=1e-18)

    def test_window_ends_interpolated(self):
        print("charge: a ramp, window ends between points")
        time = np.array([0.0, 10e-9, 20e-9])
        current = np.array([0.0, 1e-3, 2e-3])
        # integral of 1e5 * t from 2.5 ns to 12.5 ns
        expected = 1e5 / 2 * ((12.5e-9) ** 2 - (2.5e-9) ** 2)
        self.assertAlmostEqual(supply.charge(time, current, 2.5e-9, 12.5e-9), expected, delta=1e-20)

    def test_sign_kept(self):
        print("charge: a current into the supply counts negative")
        time = np.linspace(0, 10e-9, 11)
        self.assertLess(supply.charge(time, np.full(11, -2e-3), 0, 10e-9), 0)

    def test_bad_windows_fail(self):
        print("charge: reversed, empty and outside windows fail")
        time = np.linspace(0, 10e-9, 11)
        current = np.ones(11)
        for start, stop in ((5e-9, 2e-9), (3e-9, 3e-9), (-1e-9, 5e-9), (5e-9, 11e-9)):
            with self.assertRaises(ValueError):
                supply.charge(time, current, start, stop)

    def test_garbled_input_fails(self):
        print("charge: nan, ragged and backwards records fail")
        with self.assertRaises(ValueError):
            supply.charge([0, 1e-9, 2e-9], [0, float("nan"), 0], 0, 2e-9)
        with self.assertRaises(ValueError):
            supply.charge([0, 1e-9, 2e-9], [0, 1], 0, 2e-9)
        with self.assertRaises(ValueError):
            supply.charge([0, 2e-9, 1e-9], [0, 1, 1], 0, 1e-9)


class RepeatedTest(unittest.TestCase):
    def test_known_answer(self):
        print("repeated: 1 pC over 20 periods, 10 fC per idle period, every 1 us")
        # (1e-12 + 80 * 10e-15) / 1e-6 = 1.8 uA
        self.assertAlmostEqual(supply.repeated(1e-12, 20, 10e-15, 10e-9, 1e-6), 1.8e-6, delta=1e-12)

    def test_idle_share_counts(self):
        print("repeated: doubling the idle charge moves the answer by the idle share only")
        low = supply.repeated(1e-12, 20, 10e-15, 10e-9, 1e-6)
        high = supply.repeated(1e-12, 20, 20e-15, 10e-9, 1e-6)
        self.assertAlmostEqual(high - low, 0.8e-6, delta=1e-12)

    def test_bad_inputs_fail(self):
        print("repeated: too long a conversion, a fractional period count and nan fail")
        with self.assertRaises(ValueError):
            supply.repeated(1e-12, 101, 1e-15, 10e-9, 1e-6)
        with self.assertRaises(ValueError):
            supply.repeated(1e-12, 2.5, 1e-15, 10e-9, 1e-6)
        with self.assertRaises(ValueError):
            supply.repeated(float("nan"), 20, 1e-15, 10e-9, 1e-6)
        with self.assertRaises(ValueError):
            supply.repeated(1e-12, 20, 1e-15, 3e-9, 1e-6)


if __name__ == "__main__":
    unittest.main()
