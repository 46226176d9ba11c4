# Macro testbench decks

import unittest

from kaoringstamp import stimulus


class DeckTest(unittest.TestCase):
    def deck(self, **changes):
        settings = dict(title="t", view="rtl", header="h.spice", netlist="n.spice", vdd=1.8, t_end=300e-9,
                        pulses=[(70e-9, 75e-9)])
        return stimulus.deck(**(settings | changes))

    def test_start_pulse_times(self):
        print("deck: a Start pulse's ramps are centred on the given times")
        text = self.deck()
        self.assertIn("vt_rise1 t_rise1 0 dc 69.950000", text)
        self.assertIn("vt_fall1 t_fall1 0 dc 74.950000", text)
        self.assertIn("rstart start_source start 1k", text)

    def test_views_and_step(self):
        print("deck: the view's netlist and the largest step are used")
        self.assertIn("conv_ctrl_cosim.spice", self.deck())
        text = self.deck(view="cells", max_step=20e-12)
        self.assertIn("build/spice/conv_ctrl.spice", text)
        self.assertIn(".tran 2e-11 3e-07 0 2e-11 uic", text)

    def test_loads_on_their_own_supply(self):
        print("deck: pin loads sit on their own supply")
        text = self.deck()
        self.assertIn("xload_done done 0 0 vdd_load vdd_load", text)
        self.assertIn("cload_div div_out 0 0.5p", text)

    def test_clock_edge(self):
        print("clock_edge: midpoint of the rising edge")
        self.assertAlmostEqual(stimulus.clock_edge(6), 65.05e-9, delta=1e-15)

    def test_bad_input_fails(self):
        print("deck: an unknown view, no pulse, and a pulse that falls first fail")
        with self.assertRaises(ValueError):
            self.deck(view="nokit")
        with self.assertRaises(ValueError):
            self.deck(pulses=[])
        with self.assertRaises(ValueError):
            self.deck(pulses=[(75e-9, 70e-9)])


if __name__ == "__main__":
    unittest.main()
