# Results tables of the README and the datasheet

import contextlib
import importlib.util
import io
import json
import re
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
         "results_readme.md", "results_datasheet.rst", "results_chip.csv", "results_ring.csv",
         "results_chip_report.json", "results_ring_report.json"]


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

    def build(self, chip="results_chip.csv", run="CI on a clean clone of commit 0123abc", report="results_chip_report.json"):
        values = {"chip": self.folder / chip, "ring": self.folder / "results_ring.csv"}
        reports = {"chip": self.folder / report, "ring": self.folder / "results_ring_report.json"}
        texts = quietly(results_table.build, values, reports, run, self.folder, self.folder / "results_description.toml")
        return {path.name: text for path, text in texts.items()}

    def arguments(self):
        folder = self.folder
        return ["--run", "a test run", "--root", str(folder), "--description", str(folder / "results_description.toml"),
                "--values", f"chip={folder / 'results_chip.csv'}", "--report", f"chip={folder / 'results_chip_report.json'}",
                "--values", f"ring={folder / 'results_ring.csv'}", "--report", f"ring={folder / 'results_ring_report.json'}"]

    def chip_with(self, replacements=(), extra=(), dropped=()):
        """Writes a copy of the chip's values with lines replaced, added or dropped, and names it."""
        lines = (CASES / "results_chip.csv").read_text().splitlines()
        lines = [dict(replacements).get(line, line) for line in lines if line not in dropped] + list(extra)
        (self.folder / "changed.csv").write_text("\n".join(lines) + "\n")
        return "changed.csv"

    def report_with(self, change):
        """Writes a copy of the chip's report as change leaves it, and names it."""
        report = json.loads((CASES / "results_chip_report.json").read_text())
        change(report)
        (self.folder / "changed.json").write_text(json.dumps(report, indent=1))
        return "changed.json"

    def set_status(self, row, status):
        def change(report):
            item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == row)
            item["status"] = status
        return self.report_with(change)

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
        arguments = self.arguments()
        self.assertEqual(quietly(results_table.main, arguments), 0)
        first = [(self.folder / name).read_text() for name in ("results_readme.md", "results_datasheet.rst")]
        self.assertEqual(quietly(results_table.main, arguments), 0)
        second = [(self.folder / name).read_text() for name in ("results_readme.md", "results_datasheet.rst")]
        self.assertEqual(first, second)
        self.assertIn("from signoff's values and verdicts of a test run.", first[0])

    def test_status_follows_report(self):
        print("the status is the report's, whatever the values and limits would give")
        text = self.build()["results_readme.md"]
        self.assertEqual(self.table_line(text, "Supply current"),
                         "| Supply current | 1.2 mA at tt | 0.413 mA | – | – | not met | macro, extracted ring, transistor logic |")
        self.assertIn("| 0 / at least 1,000 | 0 / 987 | – | – | met |", self.table_line(text, "Logic bench, failed checks / checks made"))
        chip = self.chip_with({"supply,tt,0.41287,mA,schematic": "supply,tt,1.3126,mA,configured"})
        line = self.table_line(self.build(chip, report=self.set_status("supply", "pass"))["results_readme.md"], "Supply current")
        self.assertEqual(line, "| Supply current | 1.2 mA at tt | 1.313 mA | – | – | met | macro, extracted ring, transistor logic |")

    def test_pending_statuses_are_not_met(self):
        print("a row on the pending list, as open or pending, is not met")
        for status in ("open", "pending"):
            line = self.table_line(self.build(report=self.set_status("interval", status))["results_readme.md"],
                                   "Interval of two conversions, error")
            self.assertIn("| -1.73 ps | – | – | not met |", line)

    def test_stretch_statuses(self):
        print("a line's status with its stretch row met and missed")
        def stretch(row, status):
            def change(report):
                notes = report["checks"]["spec"]["notes"]
                notes[:] = [re.sub(rf"^stretch row {row}, [^:]+:", f"stretch row {row}, {status}:", note) for note in notes]
            return self.report_with(change)
        cases = [("error_rms_stretch", "met", "Error over 16 Start phases, rms", "| met |"),
                 ("error_rms_stretch", "missed on the schematic", "Error over 16 Start phases, rms", "| met, stretch not met |"),
                 ("jitter", "missed", "Accumulated ring jitter", "| stretch not met |"),
                 ("jitter", "met on the schematic", "Accumulated ring jitter", "| stretch met |")]
        for row, status, label, expected in cases:
            self.assertIn(expected, self.table_line(self.build(report=stretch(row, status))["results_readme.md"], label))
        line = self.table_line(self.build(report=self.set_status("error_rms", "fail"))["results_readme.md"],
                               "Error over 16 Start phases, rms")
        self.assertIn("| 6.50 ps | 1.00 ps | not met |", line)

    def test_worst_of_two_values_either_order(self):
        print("the worst of two values at one corner, given in either order")
        near, far = "interval,tt,-1.7349,ps,configured", "interval,tt,-31.25,ps,configured"
        for order in ([near, far], [far, near]):
            chip = self.chip_with(dropped=[near], extra=order)
            line = self.table_line(self.build(chip)["results_readme.md"], "Interval of two conversions, error")
            self.assertEqual(line, "| Interval of two conversions, error | +-30 ps at tt | -31.25 ps | – | – | met "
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

    def test_sample_outside_limits_keeps_status(self):
        chip = self.chip_with({"ratio_mismatch,tt sample 3,2.2934,,configured": "ratio_mismatch,tt sample 3,2.0412,,configured"})
        line = self.table_line(self.build(chip)["results_readme.md"], "Ratio, 4 fixed-seed mismatch samples")
        self.assertIn("| 2.041 to 2.315 | – | – | met |", line)
        line = self.table_line(self.build(chip, report=self.set_status("ratio_mismatch", "fail"))["results_readme.md"],
                               "Ratio, 4 fixed-seed mismatch samples")
        self.assertIn("| 2.041 to 2.315 | – | – | not met |", line)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(results_table.TableError, "no such file"):
            self.build("absent.csv")

    def test_missing_report_fails(self):
        print("a missing report.json fails")
        with self.assertRaisesRegex(results_table.TableError, "absent.json: no such file; it comes from 'signoff run'"):
            self.build(report="absent.json")

    def test_garbled_report_fails(self):
        print("a garbled report.json fails")
        for text, message in (('{"name": "chip", "checks": {', "not a JSON report"), ("", "not a JSON report"),
                              ("[1, 2]", "not a signoff report"), ('{"name": "chip", "checks": []}', "not a signoff report")):
            (self.folder / "garbled.json").write_text(text)
            with self.assertRaisesRegex(results_table.TableError, message):
                self.build(report="garbled.json")

    def test_report_without_spec_check_fails(self):
        print("a report without the spec check fails")
        with self.assertRaisesRegex(results_table.TableError, "no spec check"):
            self.build(report=self.report_with(lambda report: report["checks"].pop("spec")))
        with self.assertRaisesRegex(results_table.TableError, "no spec check"):
            self.build(report=self.report_with(lambda report: report["checks"]["spec"].pop("items")))

    def test_row_missing_from_report_fails(self):
        print("a row without its item in the report fails")
        def drop(report):
            spec = report["checks"]["spec"]
            spec["items"] = [item for item in spec["items"] if item["name"] != "supply"]
        with self.assertRaisesRegex(results_table.TableError, "no item for the row supply"):
            self.build(report=self.report_with(drop))

    def test_stretch_row_missing_from_report_fails(self):
        def drop(report):
            spec = report["checks"]["spec"]
            spec["notes"] = [note for note in spec["notes"] if not note.startswith("stretch row jitter,")]
        with self.assertRaisesRegex(results_table.TableError, "no item or stretch note for the row jitter"):
            self.build(report=self.report_with(drop))

    def test_unknown_status_fails(self):
        print("an unknown status fails, as does a row that signoff could not measure")
        for status in ("waived", "error", "PASS", ""):
            with self.assertRaisesRegex(results_table.TableError, f"reports supply as '{status}'"):
                self.build(report=self.set_status("supply", status))

    def test_unknown_stretch_status_fails(self):
        def change(report):
            notes = report["checks"]["spec"]["notes"]
            notes[:] = [note.replace("stretch row jitter, met:", "stretch row jitter, not measured:") for note in notes]
        with self.assertRaisesRegex(results_table.TableError, "stretch row jitter as 'not measured'"):
            self.build(report=self.report_with(change))

    def test_item_without_status_fails(self):
        def change(report):
            report["checks"]["spec"]["items"][0].pop("status")
        with self.assertRaisesRegex(results_table.TableError, "item without a name and a status"):
            self.build(report=self.report_with(change))

    def test_report_of_other_configuration_fails(self):
        print("the report of another configuration fails")
        with self.assertRaisesRegex(results_table.TableError, "the report of 'ring', not of the configuration chip"):
            self.build(report="results_ring_report.json")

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
        self.assertEqual(quietly(results_table.main, self.arguments()), 1)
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
        reports = {"chip": self.folder / "results_chip_report.json", "ring": self.folder / "results_ring_report.json"}
        with self.assertRaisesRegex(results_table.TableError, "no values.csv given for ring"):
            quietly(results_table.build, {"chip": self.folder / "results_chip.csv"}, reports, "a test run", self.folder,
                    self.folder / "results_description.toml")

    def test_missing_report_option_fails(self):
        print("a configuration without its --report fails")
        arguments = self.arguments()
        del arguments[arguments.index("--report") + 2:arguments.index("--report") + 4]
        before = (self.folder / "results_readme.md").read_text()
        self.assertEqual(quietly(results_table.main, arguments), 1)
        self.assertEqual((self.folder / "results_readme.md").read_text(), before)
        values = {"chip": self.folder / "results_chip.csv", "ring": self.folder / "results_ring.csv"}
        with self.assertRaisesRegex(results_table.TableError, "no report.json given for ring"):
            quietly(results_table.build, values, {"chip": self.folder / "results_chip_report.json"}, "a test run", self.folder,
                    self.folder / "results_description.toml")

    def test_row_without_line_fails(self):
        limits = self.folder / "results_chip.limits.toml"
        limits.write_text(limits.read_text() + '\n[[spec]]\nname = "gain"\nfigure = "sweep.gain_db"\nmin = 50\n')
        with self.assertRaisesRegex(results_table.TableError, "chip:gain is in no line"):
            self.build()


class SignoffValues(unittest.TestCase):
    """values.csv and report.json as signoff wrote them: 'signoff sim signoff/kaoringstamp.toml ring --corner tt' and
    'signoff run signoff/sro_ring.toml'."""

    def setUp(self):
        self.rows = results_table.read_description(results_table.DESCRIPTION, ROOT)[4]

    def test_ring_bench_values(self):
        print("reading the ring bench's values with its 30 mismatch samples")
        path = FIXTURES / "ring_tt_values.csv"
        values = quietly(results_table.read_values, path, "kaoringstamp", self.rows)
        self.assertEqual(sorted(values), ["kaoringstamp:first_edge", "kaoringstamp:ratio", "kaoringstamp:ratio_mismatch"])
        self.assertEqual(len(values["kaoringstamp:ratio_mismatch"]), 30)
        figure = results_table.figure
        self.assertEqual(figure(self.rows["kaoringstamp:ratio_mismatch"], values, "tt", 3, path), "2.323 to 2.343")
        self.assertEqual(figure(self.rows["kaoringstamp:ratio"], values, "tt", 3, path), "2.333")
        self.assertEqual(figure(self.rows["kaoringstamp:first_edge"], values, "tt", 1, path), "102.6")

    def test_ring_core_values(self):
        path = FIXTURES / "sro_ring_values.csv"
        values = quietly(results_table.read_values, path, "sro_ring", self.rows)
        texts = [results_table.figure(self.rows["sro_ring:ratio"], values, corner, 3, path) for corner in ("tt", "ss_cold", "ff_hot")]
        self.assertEqual(texts, ["2.333", "2.246", "2.463"])

    def test_ring_core_report(self):
        print("reading the ring_core row's verdict from a real report.json")
        verdicts = quietly(results_table.read_report, FIXTURES / "sro_ring_report.json", "sro_ring", self.rows)
        self.assertEqual(verdicts, {"sro_ring:ratio": True})

    def test_partial_run_fails(self):
        print("a run of the ring bench alone is not a whole table")
        paths = {"kaoringstamp": FIXTURES / "ring_tt_values.csv", "sro_ring": FIXTURES / "sro_ring_values.csv"}
        reports = {"kaoringstamp": CASES / "results_kaoringstamp_report.json", "sro_ring": FIXTURES / "sro_ring_report.json"}
        with self.assertRaisesRegex(results_table.TableError, "error_rms has no value at tt"):
            quietly(results_table.build, paths, reports, "a partial run")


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
        reports = {"kaoringstamp": CASES / "results_kaoringstamp_report.json", "sro_ring": CASES / "results_sro_ring_report.json"}
        written = quietly(results_table.build, paths, reports, "a made-up run")
        readme, datasheet = written[ROOT / "README.md"], written[ROOT / "doc/datasheet.rst"]
        _, _, _, lines, _ = results_table.read_description(results_table.DESCRIPTION, ROOT)
        for line in lines:
            self.assertEqual(sum(row.startswith(f"| {line.label.replace('{samples}', '30')} |") for row in readme.splitlines()), 1)
            self.assertEqual(datasheet.count(f"   * - {line.label.replace('{samples}', '30')}\n"), 1)
        self.assertIn("| Ratio, 30 fixed-seed mismatch samples | 2.05 to 2.6 | 2.298 to 2.351 | – | – | met | ring, extracted |", readme)
        self.assertIn("| Model against transistors, largest of 16 phases | 3 ps at tt | 3.41 ps | – | – | not met |", readme)
        self.assertIn("| Ten-cycle conversion, Start to done | 400 ns at ss_cold | – | 216.4 ns | – | met |", readme)
        self.assertIn("| Accumulated ring jitter, estimate from .noise | 5 ps, stretch | 2.87 ps | 3.30 ps | 5.12 ps | stretch not met |", readme)
        self.assertIn("| Error over 16 Start phases, rms | 12 ps (stretch 6 ps) | 2.10 ps | 4.01 ps | 0.91 ps | met |", readme)

        # Check that only the lines between the markers change
        for path, text in written.items():
            before, after = path.read_text().splitlines(), text.splitlines()
            head = next(index for index, line in enumerate(before) if "results_table begin" in line)
            tail = next(index for index, line in enumerate(before) if "results_table end" in line)
            self.assertEqual(after[:head + 1], before[:head + 1])
            self.assertEqual(after[len(after) - (len(before) - tail):], before[tail:])


if __name__ == "__main__":
    unittest.main()
