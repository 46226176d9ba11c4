# Logic bench output reading tests

import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path
from unittest import mock

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches/logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


class LogicOutputTest(unittest.TestCase):
    def test_known_answer(self):
        print("logic: a full clean run gives 101754 checks, no failure, and every kind's count")
        result = logic.read_logic(case("logic_pass.txt"))
        self.assertEqual((result.cases, result.checks, result.failures), (716, 101754, 0))
        self.assertEqual(result.kinds["ring_count"], (6879, 0))
        self.assertEqual(result.kinds["repeat"], (2160, 0))
        self.assertEqual(result.groups["watchdog"], (24, 3031, 0))
        self.assertEqual(sorted(result.kinds), sorted(logic.CHECK_KINDS))
        self.assertEqual(result.fail_lines, [])
        self.assertIn("ring residues from 0.5061 to 1.5059 periods", result.notes)

    def test_failure_count(self):
        print("logic: three failed checks and their lines are read as three failures")
        result = logic.read_logic(case("logic_failures.txt"))
        self.assertEqual((result.checks, result.failures), (286, 3))
        self.assertEqual(result.kinds["ref_count"], (20, 2))
        self.assertEqual(len(result.fail_lines), 3)
        self.assertTrue(result.fail_lines[0].startswith("fail ref_count phases case 0"))

    def test_idle_kind_fails(self):
        print("logic: a check kind that made no comparison counts as one failure")
        result = logic.read_logic(case("logic_kind_idle.txt"))
        self.assertEqual((result.checks, result.failures), (284, 1))
        self.assertIn("check kind ignored made no comparison, counted as one failure", result.notes)

    def test_missing_summary(self):
        print("logic: output without its summary line raises")
        with self.assertRaisesRegex(logic.BenchError, "no summary line"):
            logic.read_logic(case("logic_no_summary.txt"))

    def test_garbled_summary(self):
        print("logic: a summary line without its failure count raises")
        with self.assertRaisesRegex(logic.BenchError, "unexpected output 'summary cases"):
            logic.read_logic(case("logic_garbled_summary.txt"))

    def test_stray_line(self):
        print("logic: a line that the bench does not know raises")
        with self.assertRaisesRegex(logic.BenchError, "line 12: unexpected output 'WARNING"):
            logic.read_logic(case("logic_stray_line.txt"))

    def test_totals_disagree(self):
        print("logic: check kinds that do not add up to the summary raise")
        with self.assertRaisesRegex(logic.BenchError, "add up to 101750 checks, the summary says 101754"):
            logic.read_logic(case("logic_sum_mismatch.txt"))

    def test_empty(self):
        print("logic: empty output raises")
        with self.assertRaisesRegex(logic.BenchError, "no summary line"):
            logic.read_logic("")


class ResetOutputTest(unittest.TestCase):
    def test_known_answer(self):
        print("reset: eight clean scenarios give no unknown bit")
        result = logic.read_reset(case("logic_reset_pass.txt"))
        self.assertEqual((result.unknowns, result.samples, result.powerup), (0, 1799, 7920))
        self.assertEqual(len(result.scenarios), 8)

    def test_unknown_bits(self):
        print("reset: fourteen unknown bits in one scenario are read as fourteen")
        result = logic.read_reset(case("logic_reset_unknown.txt"))
        self.assertEqual(result.unknowns, 14)
        self.assertEqual(result.scenarios["test 1 run 0 ring stopped"], 14)

    def test_missing_summary(self):
        print("reset: output without its summary line raises")
        with self.assertRaisesRegex(logic.BenchError, "reset_tb printed no summary line"):
            logic.read_reset(case("logic_reset_no_summary.txt"))

    def test_missing_scenarios(self):
        print("reset: four scenarios of eight raise")
        with self.assertRaisesRegex(logic.BenchError, "4 scenarios and a summary of 4, 8 are run"):
            logic.read_reset(case("logic_reset_missing.txt"))


class MainTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="logic_")
        patch = mock.patch.dict("os.environ", {"SIGNOFF_DIR": self.scratch.name})
        patch.start()
        self.addCleanup(patch.stop)
        self.addCleanup(self.scratch.cleanup)

    def run_main(self, outputs):
        compile_bench = mock.patch.object(logic.model, "compile_bench", side_effect=lambda top, *rest: f"{top}.vvp")
        simulate = mock.patch.object(logic.model, "simulate", side_effect=outputs)
        printed, errors = io.StringIO(), io.StringIO()
        with compile_bench, simulate, contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
            status = logic.main()
        figures = [line for line in printed.getvalue().splitlines() if " = " in line]
        return status, figures, errors.getvalue()

    def test_figures(self):
        print("logic: a run prints its three figures last")
        status, figures, _ = self.run_main([case("logic_failures.txt"), case("logic_reset_unknown.txt")])
        self.assertEqual(status, 0)
        self.assertEqual(figures, ["failures = 3", "checks = 286", "reset_unknowns = 14"])

    def test_simulation_fails(self):
        print("logic: a failed simulation exits non-zero without figures")
        status, figures, errors = self.run_main(logic.model.ModelError("vvp ended with status 1"))
        self.assertEqual(status, 1)
        self.assertEqual(figures, [])
        self.assertIn("vvp ended with status 1", errors)

    def test_garbled_reset_output(self):
        print("logic: a reset test without its summary exits non-zero without figures")
        status, figures, errors = self.run_main([case("logic_pass.txt"), case("logic_reset_no_summary.txt")])
        self.assertEqual(status, 1)
        self.assertEqual(figures, [])
        self.assertIn("reset_tb printed no summary line", errors)


if __name__ == "__main__":
    unittest.main()
