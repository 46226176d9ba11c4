# Pin load and output stage tests

import unittest
from pathlib import Path

from kaoringstamp import pin_loads
from kaoringstamp.yosys_spice import ConversionError, read_kit

CASES = Path(__file__).parent / "cases"


class PinLoadTest(unittest.TestCase):
    def setUp(self):
        self.kit = read_kit(CASES / "pin_loads_cells.spice")
        self.logic = (CASES / "pin_loads_logic.spice").read_text()

    def test_sums(self):
        print("pin_loads: gate widths add up over cells, and a long gate counts by its area")
        gates, stages = pin_loads.pin_devices(self.logic, self.kit, "logic", ["a", "b"], ["y", "z"])
        # a meets an inverter (0.65 n, 1 p) and a buffer's input (0.42 n, 0.64 p)
        self.assertAlmostEqual(gates["a"]["n"], 1.07, places=9)
        self.assertAlmostEqual(gates["a"]["p"], 1.64, places=9)
        # b meets one gate of twice the kit's length, so twice its width at that length
        self.assertAlmostEqual(gates["b"]["n"], 1.0, places=9)
        self.assertAlmostEqual(gates["b"]["p"], 0.5, places=9)
        # y is driven by the buffer's two output fingers, z by an inverter
        self.assertAlmostEqual(stages["y"]["n"], 1.3, places=9)
        self.assertAlmostEqual(stages["y"]["p"], 2.0, places=9)
        self.assertAlmostEqual(stages["z"]["n"], 0.65, places=9)

    def test_text(self):
        print("pin_loads: one load subcircuit an input, one inverter an output, driven from name_b")
        gates, stages = pin_loads.pin_devices(self.logic, self.kit, "logic", ["a"], ["y"])
        text = pin_loads.subcircuits(gates, stages, "logic")
        self.assertIn(".subckt logic_load_a a vdd vss", text)
        self.assertIn("xn vss a vss vss sky130_fd_pr__nfet_01v8 w=1.07 l=0.15", text)
        self.assertIn(".subckt logic_outputs y_b y vdd vss", text)
        self.assertIn("xp_y y y_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15", text)

    def test_cells_left_out(self):
        print("pin_loads: instances simulated on their own load nothing, and must exist as named")
        gates, _ = pin_loads.pin_devices(self.logic, self.kit, "logic", ["a", "b"], ["z"],
                                         without=[("X2", "small_buf"), ("X3", "small_long")])
        self.assertAlmostEqual(gates["a"]["n"], 0.65, places=9)
        self.assertAlmostEqual(gates["a"]["p"], 1.0, places=9)
        self.assertEqual(gates["b"], {})
        text = pin_loads.subcircuits(gates, {"z": {"n": 0.65, "p": 1.0}}, "logic")
        self.assertIn(".subckt logic_load_b b vdd vss\n.ends logic_load_b", text)
        with self.assertRaisesRegex(ConversionError, "no small_inv named X2"):
            pin_loads.pin_devices(self.logic, self.kit, "logic", ["a"], ["z"], without=[("X2", "small_inv")])
        with self.assertRaisesRegex(ConversionError, "no small_buf named X9"):
            pin_loads.pin_devices(self.logic, self.kit, "logic", ["a"], ["z"], without=[("X9", "small_buf")])

    def test_bad_input_fails(self):
        print("pin_loads: an unknown port, an input with no gate, an output with no stage and an unknown cell fail")
        with self.assertRaisesRegex(ConversionError, "no port q"):
            pin_loads.pin_devices(self.logic, self.kit, "logic", ["q"], [])
        with self.assertRaisesRegex(ConversionError, "reaches no transistor gate"):
            pin_loads.pin_devices(self.logic.replace("X3 b", "X3 n3"), self.kit, "logic", ["b"], [])
        with self.assertRaisesRegex(ConversionError, "driven by 0 cell pins"):
            pin_loads.pin_devices(self.logic, self.kit, "logic", [], ["a"])
        with self.assertRaisesRegex(ConversionError, "driven by 2 cell pins"):
            pin_loads.pin_devices(self.logic.replace("n1 small_inv", "z small_inv"), self.kit, "logic", [], ["z"])
        with self.assertRaisesRegex(ConversionError, "no kit subcircuit"):
            pin_loads.pin_devices(self.logic.replace("small_long", "nokit_cell"), self.kit, "logic", ["a"], [])
        with self.assertRaisesRegex(ConversionError, "no subcircuit"):
            pin_loads.pin_devices(self.logic, self.kit, "other", ["a"], [])


if __name__ == "__main__":
    unittest.main()
