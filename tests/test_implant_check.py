# Implant enclosure check tests

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import implant_check  # noqa: E402

SCRIPT = ROOT / "layout" / "implant_check.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def draw(shapes, children=()):
    """A layout whose top cell holds (layer, x1, y1, x2, y2) boxes in um, and instances of
    (shapes, x) as subcells placed at x um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def fill(cell, boxes):
        for layer, *corners in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))

    fill(top, shapes)
    for index, (boxes, x) in enumerate(children):
        child = layout.create_cell(f"child{index}")
        fill(child, boxes)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    return layout, top


def n_tap(left, right=0.125):
    """An n tap 2 um long in nsdm that reaches left um past its left end and right um past its right."""
    return [(implant_check.TAP, 0, 0, 2, 0.26), (implant_check.NSDM, -left, -0.125, 2 + right, 0.385)]


def p_tap(left, right=0.125):
    return [(implant_check.TAP, 0, 0, 2, 0.26), (implant_check.PSDM, -left, -0.125, 2 + right, 0.385)]


class ImplantCheckTest(unittest.TestCase):
    def found(self, shapes, children=()):
        return implant_check.errors(*draw(shapes, children))

    def test_enclosed_tap_passes(self):
        print("implant_check: taps enclosed by exactly 0.125 um pass, n and p")
        self.assertEqual(self.found(n_tap(0.125)), [])
        self.assertEqual(self.found(p_tap(0.125)), [])

    def test_short_end_is_found_at_its_edge(self):
        print("implant_check: an end 5 nm short, half short or flush is one error at the middle of that edge")
        for left in (0.12, 0.0625, 0):
            self.assertEqual(self.found(n_tap(left)), [("nsd.5a", 0.0, 0.13)], left)

    def test_rule_and_side_follow_the_implant(self):
        print("implant_check: a short right end of a p tap is psd.5a on the right, a short left end of an n tap nsd.5a on the left")
        self.assertEqual(self.found(p_tap(0.125, right=0)), [("psd.5a", 2.0, 0.13)])
        self.assertEqual(self.found(n_tap(0, right=0.125)), [("nsd.5a", 0.0, 0.13)])

    def test_both_short_ends_in_either_order(self):
        print("implant_check: two short ends of unequal enclosure are both found, whichever is shorter")
        for left, right in ((0.05, 0.10), (0.10, 0.05)):
            self.assertEqual(self.found(n_tap(left, right)), [("nsd.5a", 0.0, 0.13), ("nsd.5a", 2.0, 0.13)])

    def test_butted_junction_is_exempt(self):
        print("implant_check: n diffusion butting p tap needs no enclosure across the junction")
        shapes = [(implant_check.DIFF, 0, 0, 2, 0.5), (implant_check.TAP, 2, 0, 2.5, 0.5),
                  (implant_check.NSDM, -0.125, -0.125, 2, 0.625), (implant_check.PSDM, 2, -0.125, 2.625, 0.625)]
        self.assertEqual(self.found(shapes), [])

    def test_abutting_implant_without_diffusion_is_not_exempt(self):
        print("implant_check: a diffusion flush with psdm that covers no diffusion is still short")
        shapes = [(implant_check.DIFF, 0, 0, 2, 0.5),
                  (implant_check.NSDM, -0.125, -0.125, 2, 0.625), (implant_check.PSDM, 2, -0.125, 2.625, 0.625)]
        self.assertEqual(self.found(shapes), [("nsd.5a", 2.0, 0.25)])

    def test_abutting_cells_are_merged(self):
        print("implant_check: flush ends where two cells abut merge, and only the row ends are short")
        flush = n_tap(0, right=0)
        self.assertEqual(self.found([], [(flush, 0), (flush, 2)]), [("nsd.5a", 0.0, 0.13), ("nsd.5a", 4.0, 0.13)])

    def test_empty_cell_fails(self):
        print("implant_check: a cell with no diffusion or tap cannot be checked")
        with self.assertRaises(implant_check.CheckError):
            self.found([(implant_check.NSDM, 0, 0, 1, 1)])


    def test_diffusion_in_no_implant_fails(self):
        print("implant_check: a tap that no implant covers cannot be classed, and fails")
        with self.assertRaises(implant_check.CheckError):
            self.found(n_tap(0.125) + [(implant_check.DIFF, 3, 0, 4, 0.5)])


class ImplantScriptTest(unittest.TestCase):
    def run_check(self, path, cell="top"):
        return subprocess.run([PYTHON_EXE, str(SCRIPT), str(path), cell], capture_output=True, text=True)

    def test_exit_codes(self):
        print("implant_check: exit 0 when clean, 1 with errors, 2 for a missing or garbled file or cell")
        with tempfile.TemporaryDirectory() as folder:
            clean, short, garbled = (Path(folder) / name for name in ("clean.gds", "short.gds", "garbled.gds"))
            draw(n_tap(0.125))[0].write(str(clean))
            draw(n_tap(0))[0].write(str(short))
            garbled.write_bytes(b"this is not a layout\n")
            self.assertEqual(self.run_check(clean).returncode, 0)
            result = self.run_check(short)
            self.assertEqual(result.returncode, 1)
            self.assertIn("top/nsd.5a: enclosure under 0.125 um at (0.000, 0.130)", result.stdout)
            self.assertEqual(self.run_check(garbled).returncode, 2)
            self.assertEqual(self.run_check(Path(folder) / "missing.gds").returncode, 2)
            self.assertEqual(self.run_check(clean, cell="other").returncode, 2)


if __name__ == "__main__":
    unittest.main()
