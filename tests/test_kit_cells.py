# Kit cell netlists with junction estimates

import unittest

from kaoringstamp import kit_cells

INVERTER = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends"""


class JunctionTest(unittest.TestCase):
    def test_known_answer(self):
        print("with_junctions: the kit's inv_1")
        lines = kit_cells.with_junctions(INVERTER).split("\n")
        self.assertIn("as=0.1885 ad=0.1885 ps=1.88 pd=1.88", lines[1])
        self.assertIn("as=0.29 ad=0.29 ps=2.58 pd=2.58", lines[2])
        self.assertEqual(lines[0], INVERTER.split("\n")[0])

    def test_given_junctions_kept(self):
        print("with_junctions: a device with its own junctions is left alone")
        line = "X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.5 ad=0.5 ps=3 pd=3"
        self.assertEqual(kit_cells.with_junctions(line), line)

    def test_plain_width(self):
        print("with_junctions: a width in um without a suffix")
        self.assertIn("as=0.58 ad=0.58 ps=4.58 pd=4.58",
                      kit_cells.with_junctions("X0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15"))

    def test_missing_width_fails(self):
        print("with_junctions: a transistor with no width fails")
        with self.assertRaises(ValueError):
            kit_cells.with_junctions("X0 d g s b sky130_fd_pr__nfet_01v8 l=0.15")


if __name__ == "__main__":
    unittest.main()
