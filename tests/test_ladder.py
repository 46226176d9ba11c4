# Fast-line ladder tests

import unittest

from kaoringstamp import ladder

LOG = """placing 3 stages and 2 dummies at a 9.45 um pitch, order [1, 2, 0]
fast_line: driver to farthest switch 20.0 um, R 6.0 ohm, C 30 fF, RC 0.18 ps (limit 2.0 ps)
fast_line_b: driver to farthest switch 20.0 um, R 4.0 ohm, C 30 fF, RC 0.12 ps (limit 2.0 ps)
"""

NETLIST = """* ring
.subckt other a
Cw9 a 0 1e-15
.ends
.subckt sro_ring fast vdd vss
Xm0 fast_line fast_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xm1 vss fast_line xstage0_sna vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xm2 vss fast_line xstage1_snb vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xm3 vss fast_line xstage2_sna vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Xm4 vdd fast_line_b xstage0_spa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
Xm5 vdd fast_line_b xstage1_spb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
Xm6 vdd fast_line_b xstage2_spa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
Cw0 fast_line vss 3e-15
Cw1 a0 fast_line 0.6e-15
Cw2 fast_line_b xstage2_spa 0.3e-15
Cw3 fast_line fast_line_b 1e-15
.ends
.subckt after b
Cw8 b 0 1e-15
.ends
"""


class LadderTest(unittest.TestCase):
    def test_log(self):
        print("ladder: the stage order and each line's resistance are read from the layout log")
        stages, ohms = ladder.read_layout_log(LOG)
        self.assertEqual(stages, [1, 2, 0])
        self.assertEqual(ohms, {"fast_line": 6.0, "fast_line_b": 4.0})

    def test_ladder(self):
        print("ladder: gates move to their slot, supply capacitance is shared, the farthest switch sees R")
        text = ladder.ladder(NETLIST, *ladder.read_layout_log(LOG))
        # stage 1 sits at slot 0, stage 2 in the middle on the driver's node, stage 0 at slot 2
        self.assertIn("Xm2 vss fast_line_slot0 xstage1_snb", text)
        self.assertIn("Xm3 vss fast_line xstage2_sna", text)
        self.assertIn("Xm1 vss fast_line_slot2 xstage0_sna", text)
        self.assertIn("Xm0 fast_line fast_in_b", text)
        # a line to its farthest switch, one slot from the middle here, holds the whole R
        self.assertIn("rladder_fast_line_0 fast_line_slot0 fast_line 6", text)
        self.assertIn("rladder_fast_line_b_1 fast_line_b fast_line_b_slot2 4", text)
        self.assertIn("cladder_fast_line_vss_0 fast_line_slot0 vss 1e-15", text)
        self.assertIn("Cw1 a0 fast_line_slot2 0.6e-15", text)
        self.assertIn("Cw3 fast_line fast_line_b 1e-15", text)
        self.assertNotIn("Cw0", text)
        # the ladder stays inside the ring's own subcircuit
        ring = text.split(".subckt sro_ring")[1].split(".ends")[0]
        self.assertIn("rladder_fast_line_b_1", ring)
        self.assertIn("cladder_fast_line_vss_2", ring)

    def test_bad_input_fails(self):
        print("ladder: a log without order or resistance, and a stage off the line, fail")
        with self.assertRaises(ValueError):
            ladder.read_layout_log(LOG.replace("order [1, 2, 0]", ""))
        with self.assertRaises(ValueError):
            ladder.read_layout_log(LOG.replace("R 4.0 ohm", "R ohm"))
        with self.assertRaises(ValueError):
            ladder.read_layout_log(LOG.replace("[1, 2, 0]", "[1, 1, 0]"))
        with self.assertRaises(ValueError):
            ladder.ladder(NETLIST.replace("Xm6 vdd fast_line_b", "Xm6 vdd other"), *ladder.read_layout_log(LOG))
        with self.assertRaises(ValueError):
            ladder.ladder(NETLIST.replace("sro_ring", "ring"), *ladder.read_layout_log(LOG))


if __name__ == "__main__":
    unittest.main()
