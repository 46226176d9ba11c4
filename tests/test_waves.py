# Waveform measurement tests

import math
import unittest
from pathlib import Path

import numpy as np

from kaoringstamp import waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
LEVEL = VDD / 2
EDGE = 100e-12


def logic(time, changes, initial=0):
    """Trapezoid of 100 ps edges that starts to move to each (time, level) of changes."""
    points_time, points_value = [time[0]], [initial * VDD]
    for at, level in changes:
        points_time += [at, at + EDGE]
        points_value += [points_value[-1], level * VDD]
    points_time.append(max(time[-1], points_time[-1]) + 1e-9)
    points_value.append(points_value[-1])
    return np.interp(time, points_time, points_value)


def clock(time, period, first_rise, duty=0.5):
    changes = []
    rise = first_rise
    while rise < time[-1]:
        changes += [(rise, 1), (rise + duty * period, 0)]
        rise += period
    return logic(time, changes)


def registered(time, rises, values, delay=200e-12):
    """Net that takes values[k] shortly after rising edge k."""
    changes, level = [], 0
    for at, value in zip(rises, values):
        if value != level:
            changes.append((at + delay, value))
            level = value
    return logic(time, changes)


class ReadTest(unittest.TestCase):

    def test_ngspice_file(self):
        print("waves: read an ngspice wrdata file and time its RC step", flush=True)
        data = waves.read(CASES / "waves_rc.txt", ["v(in)", "v(out)"])
        self.assertEqual(list(data), ["time", "v(in)", "v(out)", "v(far)", "i(vin)"])
        self.assertEqual(len(data["time"]), 266)
        self.assertAlmostEqual(data["time"][-1], 12e-9, delta=1e-15)

        rise_in = waves.crossings(data["time"], data["v(in)"], LEVEL, "rise")
        fall_in = waves.crossings(data["time"], data["v(in)"], LEVEL, "fall")
        np.testing.assert_allclose(rise_in, [1.05e-9, 11.05e-9], atol=1e-15)
        np.testing.assert_allclose(fall_in, [5.15e-9], atol=1e-15)

        # 1 kOhm and 1 pF driven by a 100 ps ramp cross half supply ln(20 (e^0.1 - 1)) ns after the ramp starts
        rise_out = waves.crossings(data["time"], data["v(out)"], LEVEL, "rise")
        expected = 1e-9 + math.log(20 * math.expm1(0.1)) * 1e-9
        self.assertEqual(len(rise_out), 2)
        self.assertAlmostEqual(rise_out[0], expected, delta=5e-12)

    def test_missing_name(self):
        print("waves: a vector not in the file must fail", flush=True)
        with self.assertRaisesRegex(KeyError, "no vector v\\(tap\\)"):
            waves.read(CASES / "waves_rc.txt", ["v(in)", "v(tap)"])
        data = waves.read(CASES / "waves_rc.txt")
        with self.assertRaisesRegex(KeyError, "no vector 'v\\(tap\\)'"):
            data["v(tap)"]

    def test_garbled_files(self):
        print("waves: missing and garbled files must fail", flush=True)
        with self.assertRaisesRegex(FileNotFoundError, "no waveform file"):
            waves.read(CASES / "waves_not_there.txt")
        cases = {
            "waves_empty.txt": "is empty",
            "waves_header_only.txt": "0 data rows",
            "waves_ragged.txt": ":6: 3 values in a row of 5",
            "waves_text_row.txt": ":6: not a row of numbers",
            "waves_nan.txt": ":5: non-finite",
            "waves_two_scales.txt": "repeats a name",
            "waves_no_names.txt": "not time",
            "waves_backwards.txt": "time runs backwards",
        }
        for name, message in cases.items():
            with self.assertRaisesRegex(ValueError, message, msg=name):
                waves.read(CASES / name)


class EdgeTest(unittest.TestCase):

    def test_crossings_known_answer(self):
        print("waves: rising and falling crossings kept apart", flush=True)
        time = np.arange(0, 20e-9, 10e-12)
        values = logic(time, [(2e-9, 1), (7e-9, 0), (12e-9, 1)])
        np.testing.assert_allclose(waves.crossings(time, values, LEVEL, "rise"), [2.05e-9, 12.05e-9], atol=1e-16)
        np.testing.assert_allclose(waves.crossings(time, values, LEVEL, "fall"), [7.05e-9], atol=1e-16)

        # a quarter-supply threshold moves the rise earlier and the fall later
        np.testing.assert_allclose(waves.crossings(time, values, VDD / 4, "rise"), [2.025e-9, 12.025e-9], atol=1e-16)
        np.testing.assert_allclose(waves.crossings(time, values, VDD / 4, "fall"), [7.075e-9], atol=1e-16)
        with self.assertRaisesRegex(ValueError, "'rise' or 'fall'"):
            waves.crossings(time, values, LEVEL, "rising")
        with self.assertRaisesRegex(ValueError, "shape"):
            waves.crossings(time, values[:-1], LEVEL)
        with self.assertRaisesRegex(ValueError, "increasing"):
            waves.crossings(time[::-1], values, LEVEL)

    def test_sample_and_bus(self):
        print("waves: logic levels and a bus read MSB first", flush=True)
        time = np.arange(0, 10e-9, 10e-12)
        high = logic(time, [(1e-9, 1)])
        low = logic(time, [(1e-9, 1), (4e-9, 0)])
        np.testing.assert_array_equal(waves.sample(time, low, [0.5e-9, 2e-9, 5e-9], LEVEL), [0, 1, 0])

        # 110 read MSB first is 6, LSB first it would be 3
        bits = [high, high, np.zeros_like(time)]
        np.testing.assert_array_equal(waves.sample_bus(time, bits, [0.5e-9, 2e-9], LEVEL), [0, 6])
        with self.assertRaisesRegex(ValueError, "outside"):
            waves.sample(time, high, [11e-9], LEVEL)
        with self.assertRaisesRegex(ValueError, "within"):
            waves.sample(time, high, [1.05e-9], LEVEL, margin=0.45)


class ConversionTest(unittest.TestCase):
    RING = [[9, 5, 6, 6, 7, 7, 6, 6, 5, 7], [21, 2, 17, 30, 4, 1, 63, 8, 11, 12]]
    REF = [[1, 2, 1, 1, 2, 1, 1, 1, 1, 3], [2, 1, 1, 1, 1, 7, 1, 1, 1, 4]]

    def build(self, valid_edges, done_edges, ring, ref, edges=90):
        """Waveforms of a clk_ref from 2 ns and outputs set on the listed edges, other counts elsewhere."""
        time = np.arange(0, (edges + 1) * 10e-9, 20e-12)
        clk_ref = clock(time, 10e-9, 2e-9)
        rises = [2e-9 + k * 10e-9 for k in range(edges)]
        valid = [int(k in valid_edges) for k in range(edges)]
        done = [int(k in done_edges) for k in range(edges)]

        # running counts between valid cycles must never be read
        ring_value = [(k * 13) % 64 for k in range(edges)]
        ref_value = [(k * 5) % 8 for k in range(edges)]
        for position, k in enumerate(valid_edges):
            ring_value[k] = ring[position]
            ref_value[k] = ref[position]
        ring_bits = [registered(time, rises, [(value >> bit) & 1 for value in ring_value]) for bit in range(5, -1, -1)]
        ref_bits = [registered(time, rises, [(value >> bit) & 1 for value in ref_value]) for bit in range(2, -1, -1)]
        return (time, clk_ref, registered(time, rises, valid), registered(time, rises, done), ring_bits, ref_bits)

    def test_two_conversions(self):
        print("waves: two conversions read at falling clk_ref", flush=True)
        first = [5 + 3 * k for k in range(10)]
        second = [50 + 2 * k + k % 2 for k in range(10)]
        signals = self.build(first + second, [first[-1], second[-1]], self.RING[0] + self.RING[1], self.REF[0] + self.REF[1])
        records = waves.conversion_records(*signals, LEVEL)
        self.assertEqual(len(records), 2)
        for record, ring, ref, edges in zip(records, self.RING, self.REF, (first, second)):
            self.assertEqual(list(record.ring_counts), ring)
            self.assertEqual(list(record.ref_counts), ref)
            self.assertEqual(record.done_edge, edges[-1])

        # done_edge indexes the rising crossings of the same clk_ref
        rises = waves.crossings(signals[0], signals[1], LEVEL, "rise")
        self.assertAlmostEqual(rises[records[0].done_edge], 2.05e-9 + first[-1] * 10e-9, delta=1e-15)

    def test_swapped_edge(self):
        print("waves: sampling on the rising clk_ref would read done one edge late", flush=True)
        first = [5 + 3 * k for k in range(10)]
        time, clk_ref, valid, done, ring_bits, ref_bits = self.build(first, [first[-1]], self.RING[0], self.REF[0])
        rises = waves.crossings(time, clk_ref, LEVEL, "rise")
        late = np.nonzero(waves.sample(time, done, rises, LEVEL))[0]
        self.assertEqual(list(late), [first[-1] + 1])

        records = waves.conversion_records(time, clk_ref, valid, done, ring_bits, ref_bits, LEVEL)
        self.assertEqual(records[0].done_edge, first[-1])
        self.assertEqual(list(records[0].ring_counts), self.RING[0])

    def test_unsettled_outputs(self):
        print("waves: an output caught mid-supply must fail unless skipped", flush=True)
        first = [5 + 3 * k for k in range(10)]
        time, clk_ref, valid, done, ring_bits, ref_bits = self.build(first, [first[-1]], self.RING[0], self.REF[0], edges=50)
        valid = np.where(time < 25e-9, LEVEL + 0.1, valid)
        with self.assertRaisesRegex(ValueError, "count_valid at 1.000 V"):
            waves.conversion_records(time, clk_ref, valid, done, ring_bits, ref_bits, LEVEL)

        # skipped edges still count in done_edge
        records = waves.conversion_records(time, clk_ref, valid, done, ring_bits, ref_bits, LEVEL, after=25e-9)
        self.assertEqual(records[0].done_edge, first[-1])

        ring_bits[2] = np.where(time > 200e-9, LEVEL, ring_bits[2])
        with self.assertRaisesRegex(ValueError, "count_ring_3 at 0.900 V"):
            waves.conversion_records(time, clk_ref, valid, done, ring_bits, ref_bits, LEVEL, after=25e-9)

    def test_wrong_cycle_count(self):
        print("waves: a conversion of 9 or 11 cycles must fail", flush=True)
        for cycles in (9, 11):
            edges = [5 + 3 * k for k in range(cycles)]
            ring = (self.RING[0] * 2)[:cycles]
            ref = (self.REF[0] * 2)[:cycles]
            signals = self.build(edges, [edges[-1]], ring, ref, edges=50)
            with self.assertRaisesRegex(ValueError, f"has {cycles} cycles, not 10"):
                waves.conversion_records(*signals, LEVEL)

    def test_done_without_valid(self):
        print("waves: done without count_valid must fail", flush=True)
        edges = [5 + 3 * k for k in range(10)]
        signals = self.build(edges, [edges[-1] + 1], self.RING[0], self.REF[0], edges=50)
        with self.assertRaisesRegex(ValueError, "done without count_valid at clk_ref edge 33"):
            waves.conversion_records(*signals, LEVEL)

    def test_cut_off(self):
        print("waves: a conversion cut off by the end of the run must fail", flush=True)
        edges = [5 + 3 * k for k in range(10)]
        signals = self.build(edges[:6], [], self.RING[0][:6], self.REF[0][:6], edges=30)
        with self.assertRaisesRegex(ValueError, "cut off"):
            waves.conversion_records(*signals, LEVEL)


class FrequencyTest(unittest.TestCase):

    def test_divided_ring(self):
        print("waves: 750 MHz ring from its divided clock", flush=True)
        time = np.arange(0, 130e-9, 5e-12)
        divided = clock(time, 16 / 750e6, 3.3e-9)
        frequency = waves.ring_frequency(time, divided, LEVEL, 10e-9, 120e-9)
        self.assertAlmostEqual(frequency / 750e6, 1.0, places=9)

        # the duty cycle must not matter
        uneven = clock(time, 16 / 320e6, 3.3e-9, duty=0.3)
        self.assertAlmostEqual(waves.ring_frequency(time, uneven, LEVEL, 0, 130e-9) / 320e6, 1.0, places=9)

    def test_short_window(self):
        print("waves: fewer than two divided periods must fail", flush=True)
        time = np.arange(0, 130e-9, 5e-12)
        divided = clock(time, 16 / 750e6, 3.3e-9)
        with self.assertRaisesRegex(ValueError, "1 full divided periods"):
            waves.ring_frequency(time, divided, LEVEL, 10e-9, 50e-9)
        with self.assertRaisesRegex(ValueError, "0 full divided periods"):
            waves.ring_frequency(time, np.zeros_like(time), LEVEL, 0, 130e-9)
        with self.assertRaisesRegex(ValueError, "empty"):
            waves.ring_frequency(time, divided, LEVEL, 40e-9, 10e-9)


if __name__ == "__main__":
    unittest.main()
