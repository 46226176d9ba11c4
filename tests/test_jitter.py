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
        # slow 10 x (5 + 3.125) ns; fast 10 ns before R_0 and 10 x (20 - 8.125) ns
        self.assertAlmostEqual(slow, 81.25e-9, delta=1e-15)
        self.assertAlmostEqual(fast, 128.75e-9, delta=1e-15)

    def test_slower_ring_runs_slow_longer(self):
        print("running_times: a slower ring runs slow longer, and the conversion keeps its length")
        fast, slow = jitter.running_times(200e6, 10e-9)
        self.assertAlmostEqual(slow, 100e-9, delta=1e-15)
        self.assertAlmostEqual(fast + slow, 210e-9, delta=1e-15)

    def test_bad_input_fails(self):
        print("running_times: zero frequency, and a ring too slow for a cycle, fail")
        with self.assertRaises(ValueError):
            jitter.running_times(0, 10e-9)
        with self.assertRaises(ValueError):
            jitter.running_times(60e6, 10e-9)


class WiringTest(unittest.TestCase):
    NETLIST = "\n".join([".subckt sro_ring a7 b7 vss", "Cw0 a7 b7 1.4e-15", "Cw1 a6 a7 0.5f", "Cw2 a7 vss 4.2e-15",
                          "Cw3 b7 vss 3e-15", "X1 a7 b7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends"])

    def test_known_answer(self):
        print("wiring: every capacitor on the net counts, in its own unit, and no other")
        self.assertAlmostEqual(jitter.wiring(self.NETLIST, "a7"), 6.1e-15, delta=1e-21)
        self.assertAlmostEqual(jitter.wiring(self.NETLIST, "b7"), 4.4e-15, delta=1e-21)

    def test_missing_and_garbled_fail(self):
        print("wiring: a net with no capacitor, and a value that cannot be read, fail")
        with self.assertRaises(ValueError):
            jitter.wiring(self.NETLIST, "a8")
        with self.assertRaises(ValueError):
            jitter.wiring(self.NETLIST.replace("4.2e-15", "4.2x"), "a7")


if __name__ == "__main__":
    unittest.main()
