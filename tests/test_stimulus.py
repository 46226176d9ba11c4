# Macro testbench decks

import unittest

from kaoringstamp import stimulus


class DeckTest(unittest.TestCase):
    def deck(self, **changes):
        settings = dict(title="t", view="digital", header="h.spice", netlist="n.spice", vdd=1.8, t_end=300e-9,
                        pulses=[(70e-9, 75e-9)], grid=10.3e-9, delays=(365e-12,))
        return stimulus.deck(**(settings | changes))

    def test_start_pulse_times(self):
        print("deck: a Start pulse's ramps are centred on the given times")
        text = self.deck()
        self.assertIn("vt_rise1 t_rise1 0 dc 69.950000", text)
        self.assertIn("vt_fall1 t_fall1 0 dc 74.950000", text)
        self.assertIn("rstart start_source start 1k", text)

    def test_views_and_step(self):
        print("deck: the view's netlist, its delays and the largest step are used")
        text = self.deck()
        self.assertIn("conv_ctrl_digital.spice", text)
        self.assertIn("conv_ctrl_pins.spice", text)
        self.assertIn("conv_ctrl_gates.spice", text)
        self.assertIn("conv_ctrl_path.spice", text)
        self.assertIn(".param logic_delay=3.65e-10", text)
        with self.assertRaises(ValueError):
            self.deck(delays=None)
        text = self.deck(view="cells", max_step=20e-12)
        self.assertIn("build/spice/conv_ctrl.spice", text)
        self.assertIn(".tran 2e-11 3e-07 0 2e-11 uic", text)

    def test_loads_on_their_own_supply(self):
        print("deck: pin loads sit on their own supply")
        text = self.deck()
        self.assertIn("xload_done done 0 0 vdd_load vdd_load", text)
        self.assertIn("cload_div div_out 0 0.5p", text)

    def test_start_at(self):
        print("start_at: a Start in the high half waits for its grid edge, one in the low half comes at once")
        early, grid = stimulus.start_at(0.25)
        self.assertAlmostEqual(grid, stimulus.GRID_FROM, delta=1e-15)
        self.assertAlmostEqual(early - grid, 2.5e-9, delta=1e-15)
        late, grid = stimulus.start_at(0.75)
        self.assertAlmostEqual(late, stimulus.GRID_FROM + 2.5e-9, delta=1e-15)
        self.assertAlmostEqual(late - grid, 7.5e-9, delta=1e-15)
        for fraction in (-0.1, 1.0):
            with self.assertRaises(ValueError):
                stimulus.start_at(fraction)

    def test_clock_edges(self):
        print("clock_edges: four wake pulses, then the grid from GRID_FROM on, every edge after the Start on the grid")
        # the sweep's 16 phases, and the edges of each half period
        for fraction in [(phase + 0.37) / 16 for phase in range(16)] + [0.0, 0.499, 0.5]:
            start, grid = stimulus.start_at(fraction)
            edges = stimulus.clock_edges(grid, start + 50e-9)
            wake = [edge for edge, high in edges if high == stimulus.WAKE_HIGH]
            self.assertEqual(len(wake), 4)
            regular = [edge for edge, high in edges if high == stimulus.T_REF / 2]
            self.assertGreaterEqual(regular[0], stimulus.GRID_FROM - 1e-15)
            self.assertTrue(all(abs((edge - grid) / stimulus.T_REF - round((edge - grid) / stimulus.T_REF)) < 1e-6 for edge in regular))
            # the first falling edge after the Start is the grid's own
            falls = [edge + high for edge, high in edges if edge + high > start]
            expected = grid + stimulus.T_REF / 2 + stimulus.T_REF * (fraction >= 0.5)
            self.assertAlmostEqual(falls[0], expected, delta=1e-15)
            self.assertLess(start, 15e-9)
            self.assertGreaterEqual(start, stimulus.GRID_FROM)

    def test_clock_source(self):
        print("deck: the clock source is a PWL with 100 ps edges centred on the edge times")
        text = self.deck()
        self.assertIn("vclk clk_source 0 pwl(0 0 7.5e-10 0 8.5e-10 {vdd} 1.75e-09 {vdd} 1.85e-09 0 2.95e-09 0", text)

    def test_bad_input_fails(self):
        print("deck: an unknown view, no pulse, and a pulse that falls first fail")
        with self.assertRaises(ValueError):
            self.deck(view="nokit")
        with self.assertRaises(ValueError):
            self.deck(pulses=[])
        with self.assertRaises(ValueError):
            self.deck(pulses=[(75e-9, 70e-9)])

    def test_written_vectors_are_saved(self):
        print("deck: a control block may write only the saved vectors and the supply current")
        control = stimulus.wrdata("waves.txt", [*stimulus.SAVED, "xtop.fast"], ["vsupply"])
        text = self.deck(control=control, extra_saves=["xtop.fast"])
        self.assertIn("v(xtop.fast) i(vsupply)", text)
        with self.assertRaisesRegex(ValueError, r"v\(xtop\.fast\)"):
            self.deck(control=control)
        with self.assertRaisesRegex(ValueError, r"i\(vload\)"):
            self.deck(control=stimulus.wrdata("waves.txt", ["start"], ["vload"]))


if __name__ == "__main__":
    unittest.main()
