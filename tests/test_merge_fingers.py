# Finger merging tests

import re
import unittest
from pathlib import Path

from kaoringstamp import merge_fingers

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Xm"):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            found[(*words[1:5], values["w"])] = values
    return found


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "merge_fingers_ring.spice").read_text()

    def test_counts(self):
        print("merge_fingers: three fingers merge, other widths and gates stay, the tied-off dummy goes")
        text, before, after = merge_fingers.merge(self.text)
        self.assertEqual((before, after), (9, 5))
        self.assertIn("Cw0 a y 1.5e-16", text)
        self.assertNotIn("vss vss vss vss", text)

    def test_junctions_follow_their_net(self):
        print("merge_fingers: junction totals stay on their own net, whichever way a finger is turned")
        found = devices(merge_fingers.merge(self.text)[0])
        fingers = found[("vss", "a", "y", "vss", "1")]
        self.assertEqual((fingers["m"], fingers["mult"], fingers["w"]), ("3", "3", "1"))
        # vss: 0.2 + 0.3 + 0.14 = 0.64 over three copies; y: 0.14 + 0.14 + 0.14 = 0.42
        self.assertAlmostEqual(float(fingers["ad"]) * 3, 0.64, places=6)
        self.assertAlmostEqual(float(fingers["as"]) * 3, 0.42, places=6)
        self.assertAlmostEqual(float(fingers["pd"]) * 3, 1.5 + 2.5 + 1.28, places=6)
        self.assertAlmostEqual(float(fingers["ps"]) * 3, 1.28 * 3, places=6)

    def test_both_ends_on_one_net(self):
        print("merge_fingers: a device with both ends on one net keeps the whole junction on it")
        found = devices(merge_fingers.merge(self.text)[0])
        capacitor = found[("b", "a", "b", "vss", "1")]
        total = (float(capacitor["ad"]) + float(capacitor["as"])) * int(capacitor["m"])
        self.assertAlmostEqual(total, 0.1 + 0.3 + 0.1 + 0.1, places=6)

    def test_single_device_has_no_multiplier(self):
        print("merge_fingers: a lone device keeps its sizes and takes no m")
        found = devices(merge_fingers.merge(self.text)[0])
        lone = found[("vdd", "b", "y", "vdd", "2")]
        self.assertNotIn("m", lone)
        self.assertEqual(lone["w"], "2")

    def test_scale_suffix(self):
        print("merge_fingers: a junction written with a scale suffix is read in its own unit")
        text = self.text.replace("as=60.2 ps=559.4", "as=60.2 ps=1.42394k").replace(
            "X3 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58", "X3 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=290m pd=2.58")
        found = devices(merge_fingers.merge(text)[0])
        self.assertAlmostEqual(float(found[("vdd", "a", "y", "vdd", "2")]["as"]), 0.29, places=9)

    def test_garbled_fails(self):
        print("merge_fingers: a garbled parameter, a missing width or no transistor at all fails")
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(self.text.replace("w=2 l=0.15", "w=two l=0.15"))
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(self.text.replace("w=2 l=0.15", "w=2x l=0.15"))
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(self.text.replace("ps=2.58 w=2 l=0.15", "ps=2.58 l=0.15"))
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge("* nothing\n.subckt cell a\nCw0 a 0 1f\n.ends\n")


if __name__ == "__main__":
    unittest.main()
