# Ring size tests

import unittest
from pathlib import Path

from kaoringstamp import ring_sizes

CASES = Path(__file__).parent / "cases"


class RingSizesTest(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "ring_sizes.spice").read_text()

    def test_known_widths(self):
        print("ring_sizes: stage widths through the subckt defaults, fixed and plain widths as written")
        stage, release, driver = ring_sizes.read(self.text)
        self.assertEqual(stage, dict(wmn=1.1, wmp=2.2, wdn=3.3, wdp=4.4, wsn=5.5, wsp=6.6, wen=7.7, wep=8.8,
                                     holdn=0.42, holdp=0.6, couplep=0.5, couplen=0.45))
        self.assertEqual(release, dict(xpa=2.5, xpb=2.6, xna=24.0, xnb=2.0, xrelp=8.0, xreln=0.42))
        self.assertEqual(driver, dict(xfcp=20.0, xfcn=10.0, xfip=3.2, xfin=1.6, xftp=20.0, xftn=10.5))

    def test_single_width(self):
        print("ring_sizes: one device's width, by default parameter and by number")
        circuits = ring_sizes.subcircuits(self.text)
        self.assertEqual(ring_sizes.width(circuits, "sro_stage", "xdpb"), 4.4)
        self.assertEqual(ring_sizes.width(circuits, "sro_nor2", "xna"), 24.0)

    def test_missing_fails(self):
        print("ring_sizes: a missing device, default, width or subcircuit fails")
        broken = [self.text.replace("xfcn fast_line_b", "xfcm fast_line_b"),
                  self.text.replace("xhpb outb release vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15\n", ""),
                  self.text.replace("+ wen=7.7 wep=8.8", "+ wen=7.7"),
                  self.text.replace("w={wsn} l=0.15", "w={wsm} l=0.15"),
                  self.text.replace("w=2 l=0.15", "l=0.15"),
                  self.text.replace("sro_nor2", "sro_nor3")]
        for text in broken:
            self.assertNotEqual(text, self.text)
            with self.assertRaises(ring_sizes.SizeError):
                ring_sizes.read(text)

    def test_unreadable_fails(self):
        print("ring_sizes: a width that is no plain positive number fails")
        broken = [self.text.replace("w=3.2 l=0.15", "w=3.2u l=0.15"),
                  self.text.replace("w=3.2 l=0.15", "w={2*wmp} l=0.15"),
                  self.text.replace("w=3.2 l=0.15", "w=0 l=0.15"),
                  self.text.replace("wsp=6.6", "wsp=six")]
        for text in broken:
            self.assertNotEqual(text, self.text)
            with self.assertRaises(ring_sizes.SizeError):
                ring_sizes.read(text)

    def test_disagreement_fails(self):
        print("ring_sizes: halves of different widths, or sizes set on one stage, fail")
        with self.assertRaises(ring_sizes.SizeError):
            ring_sizes.read(self.text.replace("xdpb outb inb spb vdd sky130_fd_pr__pfet_01v8 w={wdp}",
                                              "xdpb outb inb spb vdd sky130_fd_pr__pfet_01v8 w={wsp}"))
        with self.assertRaises(ring_sizes.SizeError):
            ring_sizes.read(self.text.replace("vdd vss vdd vss sro_stage", "vdd vss vdd vss sro_stage wdp=5"))


if __name__ == "__main__":
    unittest.main()
