# Offset sensitivity from one-phase sweep logs

import unittest
from pathlib import Path

from kaoringstamp import decode, sensitivity

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return sensitivity.read_log((CASES / name).read_text(), name)


class ReadLog(unittest.TestCase):
    def test_reads_corner_calibration_and_conversion(self):
        print("reading a one-phase sweep log")
        offset = read("sensitivity_tt_low.log")
        self.assertEqual(offset.corner, "tt_low")
        self.assertAlmostEqual(offset.f_high, 600e6)
        self.assertAlmostEqual(offset.f_low, 257e6)
        self.assertEqual(offset.ring_counts[0], 10)
        self.assertEqual(offset.ring_counts[-1], 8)
        self.assertEqual(offset.error_ps, -2245.0)

    def test_missing_calibration_fails(self):
        with self.assertRaisesRegex(ValueError, "0 calibration"):
            read("sensitivity_no_calibration.log")

    def test_garbled_conversion_fails(self):
        with self.assertRaisesRegex(ValueError, "0 conversion"):
            read("sensitivity_garbled.log")

    def test_two_conversions_fail(self):
        text = (CASES / "sensitivity_tt_low.log").read_text()
        line = [row for row in text.splitlines() if row.startswith("phase00")][0]
        with self.assertRaisesRegex(ValueError, "2 conversion"):
            sensitivity.read_log(text + line + "\n")


class PhaseErrors(unittest.TestCase):
    def test_reads_each_phase(self):
        text = (CASES / "sensitivity_tt_low.log").read_text()
        self.assertEqual(sensitivity.phase_errors(text), {0: -2245.0})

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(ValueError, "no number"):
            sensitivity.phase_errors((CASES / "sensitivity_garbled.log").read_text())

    def test_repeated_phase_fails(self):
        text = (CASES / "sensitivity_tt_low.log").read_text()
        line = [row for row in text.splitlines() if row.startswith("phase00")][0]
        with self.assertRaisesRegex(ValueError, "twice"):
            sensitivity.phase_errors(text + line + "\n")


class Slopes(unittest.TestCase):
    def test_slope_both_orders(self):
        print("supply slope from two runs, given in either order")
        low, high = read("sensitivity_tt_low.log"), read("sensitivity_tt_high.log")
        self.assertAlmostEqual(sensitivity.slope(low, high, 1750, 1850), 1.2)
        self.assertAlmostEqual(sensitivity.slope(high, low, 1850, 1750), 1.2)
        self.assertAlmostEqual(sensitivity.slope(low, high, 1850, 1750), -1.2)

    def test_same_setting_fails(self):
        low = read("sensitivity_tt_low.log")
        with self.assertRaises(ValueError):
            sensitivity.slope(low, low, 1800, 1800)

    def test_own_calibration_leaves_the_error(self):
        low = read("sensitivity_tt_low.log")
        self.assertAlmostEqual(sensitivity.with_calibration(low, low.f_high, low.f_low), -2245.0)

    def test_other_calibration_moves_by_the_start_time(self):
        print("decoding with another calibration moves the instant by the change of the start time")
        low = read("sensitivity_tt_low.log")
        # a faster ring read as slower: every ring count is worth 2% more time
        beta1, beta2 = decode.calibrate(low.f_high, low.f_low)
        shifted = sensitivity.with_calibration(low, low.f_high / 1.02, low.f_low / 1.02)
        ring_part = sum(beta1 ** i * beta2 * count for i, count in enumerate(low.ring_counts[:-1]))
        ring_part += beta1 ** 9 * beta2 * low.ring_counts[-1]
        expected = -2245.0 - 0.02 * ring_part * decode.REF_PERIOD * 1e12
        self.assertAlmostEqual(shifted, expected, delta=1.0)


if __name__ == "__main__":
    unittest.main()
