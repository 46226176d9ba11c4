# Results tables of the README and the datasheet

import contextlib
import importlib.util
import io
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"

spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts/results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

SMALL = ["results_description.toml", "results_chip.toml", "results_chip.limits.toml", "results_ring.toml",
         "results_readme.md", "results_datasheet.rst", "results_chip.csv", "results_ring.csv"]


def quietly(function, *args, **keywords):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return function(*args, **keywords)


class SmallTable(unittest.TestCase):
    """A small description with two configurations, in a copy of its case files."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="results_table_"))
        self.addCleanup(shutil.rmtree, self.folder)
        for name in SMALL:
            shutil.copy(CASES / name, self.folder / name)

    def build(self, chip="results_chip.csv", run="CI on a clean clone of commit 0123abc"):
        paths = {"chip": self.folder / chip, "ring": self.folder / "results_ring.csv"}
        texts = quietly(results_table.build, paths, run, self.folder, self.folder / "results_description.toml")
        return {path.name: text for path, text in texts.items()}

    def chip_with(self, replacements=(), extra=(), dropped=()):
        """Writes a copy of the chip's values with lines replaced, added or dropped, and names it."""
        lines = (CASES / "results_chip.csv").read_text().splitlines()
        lines = [dict(replacements).get(line, line) for line in lines if line not in dropped] + list(extra)
        (self.folder / "changed.csv").write_text("\n".join(lines) + "\n")
        return "changed.csv"

    def table_line(self, text, label):
        found = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
        self.assertEqual(len(found), 1, f"no single table line for {label}")
        return found[0]

    def test_markdown_lines(self):
        print("writing the Markdown table of known figures")
        written = self.build()["results_readme.md"]
        self.assertEqual(written, (CASES / "results_readme_expected.md").read_text())

    def test_rst_lines(self):
        print("writing the reStructuredText table of known figures")
        written = self.build()["results_datasheet.rst"]
        self.assertEqual(written, (CASES / "results_datasheet_expected.rst").read_text())

    def test_other_lines_untouched(self):
        for name, text in self.build().items():
            before = (CASES / name).read_text().splitlines()
            after = text.splitlines()
            head = before.index(next(line for line in before if "results_table begin" in line))
            tail = before.index(next(line for line in before if "results_table end" in line))
            self.assertEqual(after[:head + 1], before[:head + 1])
            self.assertEqual(after[len(after) - (len(before) - tail):], before[tail:])

    def test_second_run_changes_nothing(self):
        print("running the script twice on the same values")
        arguments = ["--run", "a test run", "--root", str(self.folder), "--description", str(self.folder / "results_description.toml"),
                     "--values", f"chip={self.folder / 'results_chip.csv'}", "--values", f"ring={self.folder / 'results_ring.csv'}"]
        self.assertEqual(quietly(results_table.main, arguments), 0)
        first = [(self.folder / name).read_text() for name in ("results_readme.md", "results_datasheet.rst")]
        self.assertEqual(quietly(results_table.main, arguments), 0)
        second = [(self.folder / name).read_text() for name in ("results_readme.md", "results_datasheet.rst")]
        self.assertEqual(first, second)
        self.assertIn("from signoff's values of a test run.", first[0])

    def test_not_met_is_printed(self):
        print("a row over its limit is printed as not met")
        chip = self.chip_with({"supply,tt,0.41287,mA,schematic": "supply,tt,1.3126,mA,configured"})
        text = self.build(chip)["results_readme.md"]
        self.assertEqual(self.table_line(text, "Supply current"),
                         "| Supply current | 1.2 mA at tt | 1.313 mA, not met | – | – | macro, extracted ring, transistor logic |")

    def test_worst_of_two_values_either_order(self):
        print("the worst of two values at one corner, given in either order")
        near, far = "interval,tt,-1.7349,ps,configured", "interval,tt,-31.25,ps,configured"
        for order in ([near, far], [far, near]):
            chip = self.chip_with(dropped=[near], extra=order)
            line = self.table_line(self.build(chip)["results_readme.md"], "Interval of two conversions, error")
            self.assertEqual(line, "| Interval of two conversions, error | +-30 ps at tt | -31.25 ps, not met | – | – "
                                   "| macro, extracted ring, transistor logic |")

    def test_largest_of_two_values_either_order(self):
        low, high = "supply,tt,0.2,mA,configured", "supply,tt,0.5,mA,configured"
        for order in ([low, high], [high, low]):
            chip = self.chip_with(dropped=["supply,tt,0.41287,mA,schematic"], extra=order)
            line = self.table_line(self.build(chip)["results_readme.md"], "Supply current")
            self.assertIn("| 0.500 mA |", line)

    def test_sample_range_either_order(self):
        print("the mismatch samples' range, given in either order")
        samples = [line for line in (CASES / "results_chip.csv").read_text().splitlines() if "sample" in line]
        for order in (samples, samples[::-1]):
            chip = self.chip_with(dropped=samples, extra=order)
            line = self.table_line(self.build(chip)["results_readme.md"], "Ratio, 4 fixed-seed mismatch samples")
            self.assertIn("| 2.293 to 2.315 |", line)

    def test_sample_outside_limits_is_not_met(self):
        chip = self.chip_with({"ratio_mismatch,tt sample 3,2.2934,,configured": "ratio_mismatch,tt sample 3,2.0412,,configured"})
        line = self.table_line(self.build(chip)["results_readme.md"], "Ratio, 4 fixed-seed mismatch samples")
        self.assertIn("| 2.041 to 2.315, not met |", line)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(results_table.TableError, "no such file"):
            self.build("absent.csv")

    def test_missing_row_fails(self):
        print("a row missing from values.csv fails")
        chip = self.chip_with(dropped=["supply,tt,0.41287,mA,schematic"])
        with self.assertRaisesRegex(results_table.TableError, "supply has no value at tt"):
            self.build(chip)

    def test_missing_corner_fails(self):
        chip = self.chip_with(dropped=["error_rms,ff_hot,0.9961,ps,configured"])
        with self.assertRaisesRegex(results_table.TableError, "error_rms has no value at ff_hot"):
            self.build(chip)

    def test_missing_sample_fails(self):
        chip = self.chip_with(dropped=["ratio_mismatch,tt sample 2,2.3148,,configured"])
        with self.assertRaisesRegex(results_table.TableError, "3 values at tt, and 4 mismatch samples"):
            self.build(chip)

    def test_garbled_number_fails(self):
        print("a garbled number fails")
        for garbled in ("0.4x1", "", "nan"):
            chip = self.chip_with({"supply,tt,0.41287,mA,schematic": f"supply,tt,{garbled},mA,configured"})
            with self.assertRaisesRegex(results_table.TableError, "not a finite number"):
                self.build(chip)

    def test_short_line_fails(self):
        chip = self.chip_with({"supply,tt,0.41287,mA,schematic": "supply,tt,0.41287"})
        with self.assertRaisesRegex(results_table.TableError, "3 fields, 5 expected"):
            self.build(chip)

    def test_wrong_header_fails(self):
        chip = self.chip_with({"row,where,value,unit,netlist": "row,where,value,unit"})
        with self.assertRaisesRegex(results_table.TableError, "first line"):
            self.build(chip)

    def test_unknown_row_fails(self):
        chip = self.chip_with(extra=["gain,tt,52.1,dB,configured"])
        with self.assertRaisesRegex(results_table.TableError, "row gain is not in the configuration chip"):
            self.build(chip)

    def test_unexpected_corner_fails(self):
        chip = self.chip_with(extra=["supply,ss_cold,0.3,mA,configured"])
        with self.assertRaisesRegex(results_table.TableError, "supply is at ss_cold, and its row is judged at tt"):
            self.build(chip)

    def test_other_unit_fails(self):
        chip = self.chip_with({"supply,tt,0.41287,mA,schematic": "supply,tt,412.87,uA,configured"})
        with self.assertRaisesRegex(results_table.TableError, "'uA'"):
            self.build(chip)

    def test_unknown_netlist_fails(self):
        chip = self.chip_with({"supply,tt,0.41287,mA,schematic": "supply,tt,0.41287,mA,drawn"})
        with self.assertRaisesRegex(results_table.TableError, "netlist 'drawn'"):
            self.build(chip)

    def test_missing_marker_fails(self):
        print("a document without its marker pair fails, and neither document is written")
        readme = self.folder / "results_readme.md"
        readme.write_text(readme.read_text().replace("<!-- results_table end: results -->\n", ""))
        before = (self.folder / "results_datasheet.rst").read_text()
        arguments = ["--run", "a test run", "--root", str(self.folder), "--description", str(self.folder / "results_description.toml"),
                     "--values", f"chip={self.folder / 'results_chip.csv'}", "--values", f"ring={self.folder / 'results_ring.csv'}"]
        self.assertEqual(quietly(results_table.main, arguments), 1)
        self.assertEqual((self.folder / "results_datasheet.rst").read_text(), before)
        with self.assertRaisesRegex(results_table.TableError, "results_table end: results -->' is there 0 times"):
            self.build()

    def test_missing_rst_marker_fails(self):
        datasheet = self.folder / "results_datasheet.rst"
        datasheet.write_text(datasheet.read_text().replace(".. results_table begin: performance\n", ""))
        with self.assertRaisesRegex(results_table.TableError, "results_table begin: performance' is there 0 times"):
            self.build()

    def test_doubled_marker_fails(self):
        readme = self.folder / "results_readme.md"
        readme.write_text(readme.read_text() + "<!-- results_table begin: results -->\n")
        with self.assertRaisesRegex(results_table.TableError, "there 2 times"):
            self.build()

    def test_markers_in_wrong_order_fail(self):
        readme = self.folder / "results_readme.md"
        text = readme.read_text().replace("results_table begin", "placeholder").replace("results_table end", "results_table begin")
        readme.write_text(text.replace("placeholder", "results_table end"))
        with self.assertRaisesRegex(results_table.TableError, "comes before"):
            self.build()

    def test_empty_run_name_fails(self):
        with self.assertRaisesRegex(results_table.TableError, "run's name is empty"):
            self.build(run=" ")

    def test_missing_configuration_fails(self):
        with self.assertRaisesRegex(results_table.TableError, "no values.csv given for ring"):
            quietly(results_table.build, {"chip": self.folder / "results_chip.csv"}, "a test run", self.folder,
                    self.folder / "results_description.toml")

    def test_row_without_line_fails(self):
        limits = self.folder / "results_chip.limits.toml"
        limits.write_text(limits.read_text() + '\n[[spec]]\nname = "gain"\nfigure = "sweep.gain_db"\nmin = 50\n')
        with self.assertRaisesRegex(results_table.TableError, "chip:gain is in no line"):
            self.build()


class SignoffValues(unittest.TestCase):
    """values.csv as signoff wrote it: 'signoff sim signoff/kaoringstamp.toml ring --corner tt' and 'signoff run signoff/sro_ring.toml'."""

    def setUp(self):
        self.rows = results_table.read_description(results_table.DESCRIPTION, ROOT)[4]

    def test_ring_bench_values(self):
        print("reading the ring bench's values with its 30 mismatch samples")
        path = FIXTURES / "ring_tt_values.csv"
        values = quietly(results_table.read_values, path, "kaoringstamp", self.rows)
        self.assertEqual(sorted(values), ["kaoringstamp:first_edge", "kaoringstamp:ratio", "kaoringstamp:ratio_mismatch"])
        self.assertEqual(len(values["kaoringstamp:ratio_mismatch"]), 30)
        figure = results_table.figure
        self.assertEqual(figure(self.rows["kaoringstamp:ratio_mismatch"], values, "tt", 3, path), ("2.323 to 2.343", True))
        self.assertEqual(figure(self.rows["kaoringstamp:ratio"], values, "tt", 3, path), ("2.333", True))
        self.assertEqual(figure(self.rows["kaoringstamp:first_edge"], values, "tt", 1, path), ("102.6", True))

    def test_ring_core_values(self):
        path = FIXTURES / "sro_ring_values.csv"
        values = quietly(results_table.read_values, path, "sro_ring", self.rows)
        texts = [results_table.figure(self.rows["sro_ring:ratio"], values, corner, 3, path)[0] for corner in ("tt", "ss_cold", "ff_hot")]
        self.assertEqual(texts, ["2.333", "2.246", "2.463"])

    def test_partial_run_fails(self):
        print("a run of the ring bench alone is not a whole table")
        paths = {"kaoringstamp": FIXTURES / "ring_tt_values.csv", "sro_ring": FIXTURES / "sro_ring_values.csv"}
        with self.assertRaisesRegex(results_table.TableError, "error_rms has no value at tt"):
            quietly(results_table.build, paths, "a partial run")


class ProjectTables(unittest.TestCase):
    """The project's own description, configurations and documents, with made-up values of every row."""

    def test_every_row_has_one_line(self):
        print("every row of both configurations stands in one line of the description")
        _, configurations, documents, lines, rows = results_table.read_description(results_table.DESCRIPTION, ROOT)
        self.assertEqual(set(configurations), {"kaoringstamp", "sro_ring"})
        self.assertEqual({path for path, _, _ in documents}, {"README.md", "doc/datasheet.rst"})
        self.assertEqual(len(rows), sum(len(line.rows) + bool(line.stretch) for line in lines))

    def test_whole_table_from_made_up_run(self):
        print("both documents' tables from a made-up run of every row")
        paths = {"kaoringstamp": CASES / "results_kaoringstamp.csv", "sro_ring": CASES / "results_sro_ring.csv"}
        written = quietly(results_table.build, paths, "a made-up run")
        readme, datasheet = written[ROOT / "README.md"], written[ROOT / "doc/datasheet.rst"]
        _, _, _, lines, _ = results_table.read_description(results_table.DESCRIPTION, ROOT)
        for line in lines:
            self.assertEqual(sum(row.startswith(f"| {line.label.replace('{samples}', '30')} |") for row in readme.splitlines()), 1)
            self.assertEqual(datasheet.count(f"   * - {line.label.replace('{samples}', '30')}\n"), 1)
        self.assertIn("| Ratio, 30 fixed-seed mismatch samples | 2.05 to 2.6 | 2.298 to 2.351 | – | – | ring, extracted |", readme)
        self.assertIn("| Model against transistors, largest of 16 phases | 3 ps at tt | 3.41 ps, not met | – | – |", readme)
        self.assertIn("| Ten-cycle conversion, Start to done | 400 ns at ss_cold | – | 216.4 ns | – |", readme)
        self.assertIn("| Accumulated ring jitter, estimate from .noise | 5 ps, stretch | 2.87 ps | 3.30 ps | 5.12 ps, stretch not met |", readme)

        # Check that only the lines between the markers change
        for path, text in written.items():
            before, after = path.read_text().splitlines(), text.splitlines()
            head = next(index for index, line in enumerate(before) if "results_table begin" in line)
            tail = next(index for index, line in enumerate(before) if "results_table end" in line)
            self.assertEqual(after[:head + 1], before[:head + 1])
            self.assertEqual(after[len(after) - (len(before) - tail):], before[tail:])


if __name__ == "__main__":
    unittest.main()
