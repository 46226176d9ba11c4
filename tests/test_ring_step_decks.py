# Tests of the ring block-run decks, benches/transit.sp and benches/switch_step.sp, on an ideal ring
# with known transits (tests/cases/ideal_ring.spice) in place of sro_ring

import os
import re
import subprocess
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IDEAL_RING = ROOT / "tests" / "cases" / "ideal_ring.spice"
RING_INSTANCE = "xring start_fast run fast tap tapb vdd 0 sro_ring"

# Each case: deck, the ideal ring's parameters. The sharp ring's transits are R C ln 2 of the
# resistor that charges each node, so the speed-ups are the resistor ratios: 2.0 rising and 2.5
# falling (3 kOhm fast, 6 and 7.5 kOhm slow), and the other way round. The soft ring with all four
# resistors scaled together changes its time scale, so the switch lands as an instant change of
# frequency (rsu = rsd = 6k, twice as slow, and 9k, three times). In the last two the ring's
# edges are missing: half B never released, and a ring that stops when switched to slow.
CASES = {
    "split": ("transit", "rsu=6k rsd=7.5k"),
    "split_swapped": ("transit", "rsu=7.5k rsd=6k"),
    "half_b_held": ("transit", "rsu=6k rsd=7.5k bfree=0"),
    "instant_2": ("switch_step", "rsu=6k rsd=6k soft=0.3"),
    "instant_3": ("switch_step", "rsu=9k rsd=9k soft=0.3"),
    "stops_slow": ("switch_step", "rsu=1e12 rsd=1e12"),
}


def deck_on_ideal_ring(deck, parameters):
    """The deck's text with the kit and blocks found from here and the ideal ring as sro_ring."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the decks cannot find the kit")
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    replacements = [
        ("$PDK_ROOT", pdk_root),
        (".include ../spice/sro_ring.spice", f".include {IDEAL_RING}"),
        (".include ../spice/ring_buf.spice", f".include {ROOT / 'spice' / 'ring_buf.spice'}"),
        (RING_INSTANCE, f"{RING_INSTANCE} {parameters}"),
    ]
    for old, new in replacements:
        if old not in text:
            raise RuntimeError(f"{deck}.sp has no '{old}'")
        text = text.replace(old, new)
    return text


def run_case(folder, name):
    deck, parameters = CASES[name]
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck_on_ideal_ring(deck, parameters))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=900)
    return result.returncode, result.stdout + result.stderr


def printed(output, name):
    """The value of one printed scalar; a missing or repeated one fails."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise AssertionError(f"{name} printed {len(values)} times")
    return float(values[0])


def steps(output):
    return [float(value) for value in re.findall(r"^switch at \S+ ps: step (\S+) ps", output, re.MULTILINE)]


class RingStepDecks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("ring step decks: transit and switch_step on the ideal ring, six ngspice runs", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        with ThreadPoolExecutor(max_workers=len(CASES)) as executor:
            runs = executor.map(lambda name: run_case(cls.folder.name, name), CASES)
            cls.runs = dict(zip(CASES, runs))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def passed(self, name):
        status, output = self.runs[name]
        self.assertEqual(status, 0, output[-2000:])
        return output

    def test_transit_speedups(self):
        output = self.passed("split")
        self.assertAlmostEqual(printed(output, "rise_speedup"), 2.0, delta=0.03)
        self.assertAlmostEqual(printed(output, "fall_speedup"), 2.5, delta=0.04)
        self.assertAlmostEqual(printed(output, "split_pct"), 25.0, delta=1.5)
        self.assertAlmostEqual(printed(output, "ratio"), 2.25, delta=0.03)
        self.assertAlmostEqual(printed(output, "a_rise_fast_ps"), printed(output, "b_rise_fast_ps"), delta=0.2)

    def test_transit_speedups_swapped(self):
        output = self.passed("split_swapped")
        self.assertAlmostEqual(printed(output, "rise_speedup"), 2.5, delta=0.04)
        self.assertAlmostEqual(printed(output, "fall_speedup"), 2.0, delta=0.03)
        self.assertAlmostEqual(printed(output, "split_pct"), -20.0, delta=1.5)

    def test_transit_missing_edge_fails(self):
        status, output = self.runs["half_b_held"]
        self.assertNotEqual(status, 0)
        self.assertIn("transit: an edge of stage 3 on half b is missing", output)
        self.assertNotIn("split_pct", output)

    def test_switch_step_instant_change(self):
        # An instant change of frequency gives one step wherever the switch lands: the step is the
        # switch's delay through the fast path, d, times (slow period / fast period - 1)
        twice, thrice = self.passed("instant_2"), self.passed("instant_3")
        for output in (twice, thrice):
            self.assertEqual(len(steps(output)), 8)
            self.assertLess(printed(output, "step_ripple_ps"), 1.0)
            self.assertAlmostEqual(printed(output, "step_ripple_ps"), max(steps(output)) - min(steps(output)), delta=0.01)
        self.assertAlmostEqual(printed(twice, "fast_period_ps"), printed(thrice, "fast_period_ps"), delta=0.1)
        step_2 = sum(steps(twice)) / 8
        step_3 = sum(steps(thrice)) / 8
        self.assertGreater(step_2, 50)
        self.assertAlmostEqual(step_3 / step_2, 2.0, delta=0.05)

    def test_switch_step_missing_edge_fails(self):
        status, output = self.runs["stops_slow"]
        self.assertNotEqual(status, 0)
        self.assertIn("switch_step: a slow edge of run 0 is missing", output)
        self.assertNotIn("step_ripple_ps", output)


if __name__ == "__main__":
    unittest.main()
