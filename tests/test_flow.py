# Flow report reading tests

import importlib.util
import unittest
from pathlib import Path

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches/flow.py"

spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


class RouteViolationsTest(unittest.TestCase):
    def test_known_count(self):
        print("flow: two report entries and a last logged count of two give 2")
        self.assertEqual(flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")), 2)

    def test_clean(self):
        print("flow: an empty report with a last logged count of 0 gives 0")
        self.assertEqual(flow.route_violations(case("flow_route_drc_empty.rpt"), case("flow_route_clean.log")), 0)

    def test_disagreement(self):
        print("flow: a report and a log that disagree raise")
        with self.assertRaisesRegex(flow.FlowError, "lists 0 violations"):
            flow.route_violations(case("flow_route_drc_empty.rpt"), case("flow_route.log"))
        with self.assertRaisesRegex(flow.FlowError, "lists 2 violations"):
            flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_clean.log"))

    def test_garbled(self):
        print("flow: a report without entries, or a log without a count, raises")
        with self.assertRaisesRegex(flow.FlowError, "no 'violation type'"):
            flow.route_violations(case("flow_route_drc_garbled.rpt"), case("flow_route_clean.log"))
        with self.assertRaisesRegex(flow.FlowError, "no 'Number of violations'"):
            flow.route_violations(case("flow_route_drc_empty.rpt"), "[INFO DRT-0198] Complete detail routing.\n")
        with self.assertRaisesRegex(flow.FlowError, "not a number"):
            flow.route_violations("", "[INFO DRT-0199]   Number of violations = many.\n")

    def test_missing(self):
        print("flow: a missing report raises")
        with self.assertRaisesRegex(flow.FlowError, "missing"):
            flow.read(CASES / "flow_no_such.rpt", "the route DRC report")


class SlackTest(unittest.TestCase):
    def test_known_answer(self):
        print("flow: setup and hold slack of the slow corner excerpt, with its Liberty and ring period")
        text = case("flow_timing.log")
        self.assertEqual(flow.worst_slack(text, "setup"), 0.0332)
        self.assertEqual(flow.worst_slack(text, "hold"), 0.4949)
        self.assertTrue(flow.loaded_liberty(text).endswith("sky130_fd_sc_hd__ss_100C_1v60.lib"))
        self.assertEqual(flow.clock_period(text, "ring_clk"), 2.14)

    def test_worst_in_either_order(self):
        print("flow: the least slack is picked whether it comes last (setup) or first (hold)")
        text = case("flow_timing.log")
        setup = flow.section(text, "setup")
        self.assertLess(setup.index("1.4798"), setup.index("0.0332"))
        hold = flow.section(text, "hold")
        self.assertLess(hold.index("0.4949"), hold.index("0.6854"))
        self.assertEqual(flow.worst_slack(text, "setup"), 0.0332)
        self.assertEqual(flow.worst_slack(text, "hold"), 0.4949)

    def test_negative(self):
        print("flow: a violated path is read with its sign")
        text = case("flow_timing_violated.log")
        self.assertEqual(flow.worst_slack(text, "setup"), -0.125)
        self.assertEqual(flow.worst_slack(text, "hold"), -0.031)

    def test_garbled(self):
        print("flow: a cut-off output, an unread slack or a path-free section raises")
        text = case("flow_timing_garbled.log")
        self.assertEqual(flow.worst_slack(text, "setup"), 0.2501)
        with self.assertRaisesRegex(flow.FlowError, "no complete 'checks hold'"):
            flow.worst_slack(text, "hold")
        bad = "checks setup\n   ******   slack (MET)\nchecks end\n"
        with self.assertRaisesRegex(flow.FlowError, "unread slack"):
            flow.worst_slack(bad, "setup")
        with self.assertRaisesRegex(flow.FlowError, "not a number"):
            flow.worst_slack("checks setup\n   nan   slack (MET)\nchecks end\n", "setup")
        with self.assertRaisesRegex(flow.FlowError, "marked MET"):
            flow.worst_slack("checks setup\n   -0.2000   slack (MET)\nchecks end\n", "setup")
        with self.assertRaisesRegex(flow.FlowError, "no path"):
            flow.worst_slack("checks setup\nNo paths found.\nchecks end\n", "setup")

    def test_liberty_and_clock_missing(self):
        print("flow: output without one Liberty line or without the ring clock raises")
        with self.assertRaisesRegex(flow.FlowError, "names 0 Liberty"):
            flow.loaded_liberty("checks setup\n")
        with self.assertRaisesRegex(flow.FlowError, "no clock ring_clk"):
            flow.clock_period(case("flow_timing_garbled.log"), "ring_clk")


class AreaTest(unittest.TestCase):
    def test_known_areas(self):
        print("flow: the last design area line and the die from the DEF")
        cells, utilization, die = flow.areas(case("flow_report.log"), case("flow_final.def"))
        self.assertEqual((cells, utilization), (2619.0, 41.0))
        self.assertAlmostEqual(die, 83.56 * 41.78)

    def test_missing(self):
        print("flow: a report without an area, or a DEF without a die, raises")
        with self.assertRaisesRegex(flow.FlowError, "no 'Design area'"):
            flow.areas("nothing here\n", case("flow_final.def"))
        with self.assertRaisesRegex(flow.FlowError, "DIEAREA"):
            flow.areas(case("flow_report.log"), "UNITS DISTANCE MICRONS 1000 ;\n")


if __name__ == "__main__":
    unittest.main()
