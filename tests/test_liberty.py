# Liberty delay lookup tests

import tempfile
import unittest
from pathlib import Path

from kaoringstamp import liberty

CASES = Path(__file__).parent / "cases"


class LibertyTest(unittest.TestCase):
    def setUp(self):
        self.library = liberty.Library(CASES / "liberty_small.lib")

    def test_grid_point(self):
        print("liberty: at a grid point the delay is the mean of the rise and fall entries")
        self.assertAlmostEqual(self.library.delay("small_buf", "X", "A", 0.1, 0.001), (0.100 + 0.060) / 2, places=12)
        self.assertAlmostEqual(self.library.delay("small_buf", "X", "A", 0.3, 0.011), (0.240 + 0.120) / 2, places=12)

    def test_between_points(self):
        print("liberty: between points the delay is bilinear, slew and load on their own axes")
        # halfway in load at the first slew: rise 0.150, fall 0.080
        self.assertAlmostEqual(self.library.delay("small_buf", "X", "A", 0.1, 0.006), 0.115, places=12)
        # halfway in slew at the first load: rise 0.120, fall 0.070, so a swapped axis would give 0.125
        self.assertAlmostEqual(self.library.delay("small_buf", "X", "A", 0.2, 0.001), 0.095, places=12)

    def test_template_order(self):
        print("liberty: a template that puts the load first is read in its own order")
        # load 0.011 and slew 0.1: rise 0.400, fall 0.420
        self.assertAlmostEqual(self.library.delay("small_flop", "Q", "CLK", 0.1, 0.011), 0.410, places=12)
        self.assertAlmostEqual(self.library.delay("small_flop", "Q", "CLK", 0.3, 0.001), 0.350, places=12)

    def test_capacitance(self):
        print("liberty: the pin capacitance is the plain one, not rise_capacitance")
        self.assertAlmostEqual(self.library.capacitance("small_buf", "A"), 0.002, places=12)

    def test_missing_and_garbled(self):
        print("liberty: a missing cell, pin or arc, a point off the table and a ragged table fail")
        with self.assertRaises(liberty.LibertyError):
            self.library.delay("no_cell", "X", "A", 0.1, 0.001)
        with self.assertRaises(liberty.LibertyError):
            self.library.delay("small_buf", "Y", "A", 0.1, 0.001)
        with self.assertRaises(liberty.LibertyError):
            self.library.delay("small_buf", "X", "B", 0.1, 0.001)
        with self.assertRaises(liberty.LibertyError):
            self.library.delay("small_buf", "X", "A", 0.5, 0.001)
        with self.assertRaises(liberty.LibertyError):
            self.library.delay("small_broken", "Y", "A", 0.1, 0.001)
        with self.assertRaises(liberty.LibertyError):
            liberty.Library(CASES / "no_such.lib")

    def test_nearest(self):
        print("liberty: the nearest library keeps the process, then the closest supply and temperature")
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root) / liberty.KIT_LIBERTY
            folder.mkdir(parents=True)
            for name in ("tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ss_n40C_1v76", "ff_100C_1v95"):
                (folder / f"sky130_fd_sc_hd__{name}.lib").write_text("")
            self.assertEqual(liberty.nearest(root, "ss", 1.62, -30).name, "sky130_fd_sc_hd__ss_n40C_1v60.lib")
            self.assertEqual(liberty.nearest(root, "ss", 1.62, 85).name, "sky130_fd_sc_hd__ss_100C_1v60.lib")
            self.assertEqual(liberty.nearest(root, "ss", 1.98, -30).name, "sky130_fd_sc_hd__ss_n40C_1v76.lib")
            self.assertEqual(liberty.nearest(root, "sf", 1.8, 27).name, "sky130_fd_sc_hd__tt_025C_1v80.lib")
            with self.assertRaises(liberty.LibertyError):
                liberty.nearest(Path(root) / "nokit", "tt", 1.8, 27)


if __name__ == "__main__":
    unittest.main()
