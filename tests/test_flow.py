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
        with self.assertRaisesRegex(flow.FlowError, "list no endpoint"):
            flow.crossings("crossings setup\nmax_delay/setup group path delay\ncrossings hold\nNo paths found.\n"
                           "No paths found.\ncrossings end\n")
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


class ExceptionTest(unittest.TestCase):
    def setUp(self):
        self.text = case("flow_timing_exceptions.log")

    def test_known_paths(self):
        print("flow: each SDC exception's worst path, its max_delay and slack, at ss_n40C_1v60")
        expected = {
            "half_cycle": ("u_ring_side.flag_ref_meta$_DFF_NP0_", "u_ring_side.flag_ring$_DFF_PP0_", 2.51, 1.2503),
            "ring_count": ("u_ring_side.snapshot_rise[0]$_DFFE_PN_", "u_ref_side.count_ring[3]$_DFFE_PN0P_", 4.0, 0.1469),
            "flag_ring_sync": ("u_ring_side.flag_ring$_DFF_PP0_", "u_ref_side.flag_ring_meta$_DFF_NN0_", 2.243, 0.7102),
            "flag_ref_sync": ("u_ref_side.flag_ref_late$_DFF_NN0_", "u_ring_side.flag_ref_meta$_DFF_NP0_", 2.243, 1.0147),
            "ring_reset": ("u_ref_side.ring_rst$_DFFE_PN1P_", "u_ring_side.edges[1]$_DFF_PP0_", 5.0, 4.1118),
        }
        for name, answer in expected.items():
            self.assertEqual(flow.exception_path(self.text, name), answer)
        self.assertEqual(flow.crossings(self.text), 22)
        self.assertTrue(flow.loaded_liberty(self.text).endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib"))
        self.assertEqual(flow.clock_period(self.text, "ring_clk"), 2.24)

    def test_worst_over_groups(self):
        print("flow: the least slack over the path groups, the max_delay group included")
        setup = flow.section(self.text, "setup")
        self.assertLess(setup.index("0.1469"), setup.index("0.0404"))
        hold = flow.section(self.text, "hold")
        self.assertLess(hold.index("0.0885"), hold.index("0.7170"))
        self.assertEqual(flow.worst_slack(self.text, "setup"), 0.0404)
        self.assertEqual(flow.worst_slack(self.text, "hold"), 0.0885)

    def test_wrong_registers(self):
        print("flow: an exception whose path runs between other registers raises")
        text = self.text.replace("Endpoint: u_ring_side.flag_ring$_DFF_PP0_", "Endpoint: u_ring_side.edges[1]$_DFF_PP0_", 1)
        with self.assertRaisesRegex(flow.FlowError, "not between its registers"):
            flow.exception_path(text, "half_cycle")

    def test_no_max_delay(self):
        print("flow: an exception path whose required time comes from a clock edge raises")
        block = self.text[self.text.index("exception half_cycle"):self.text.index("exception ring_count")]
        text = self.text.replace(block, block.replace("   max_delay", "   clock ring_clk (rise edge)"))
        with self.assertRaisesRegex(flow.FlowError, "0 max_delay lines"):
            flow.exception_path(text, "half_cycle")

    def test_missing_or_doubled(self):
        print("flow: a missing exception section, two paths in one, or an unread limit raises")
        with self.assertRaisesRegex(flow.FlowError, "no complete 'exception flag_ref_sync'"):
            flow.exception_path(self.text.replace("exception flag_ref_sync\n", ""), "flag_ref_sync")
        block = self.text[self.text.index("exception ring_reset") + len("exception ring_reset\n"):
                          self.text.index("crossings setup")]
        with self.assertRaisesRegex(flow.FlowError, "reports 2 paths"):
            flow.exception_path(self.text.replace(block, block + block), "ring_reset")
        with self.assertRaisesRegex(flow.FlowError, "unread max_delay"):
            flow.exception_path(self.text.replace("5.0000    5.0000   max_delay", "five    5.0000   max_delay"),
                                "ring_reset")
        with self.assertRaisesRegex(flow.FlowError, "no complete 'exception ring_reset'"):
            flow.exception_path(self.text[:self.text.index("crossings setup")], "ring_reset")

    def test_crossing_timed_by_clocks(self):
        print("flow: a crossing timed by the clocks, a hold check between them, or a cut-off report raises")
        setup = self.text.replace("max_delay/setup group path delay", "max_delay/setup group clk_ref", 1)
        with self.assertRaisesRegex(flow.FlowError, "timed in group clk_ref"):
            flow.crossings(setup)
        hold = self.text.replace("crossings hold\nNo paths found.", "crossings hold\nmin_delay/hold group ring_clk", 1)
        with self.assertRaisesRegex(flow.FlowError, "has a hold check"):
            flow.crossings(hold)
        with self.assertRaisesRegex(flow.FlowError, "no complete 'crossings'"):
            flow.crossings(self.text.replace("crossings end", "crossings"))
        with self.assertRaisesRegex(flow.FlowError, "no setup path"):
            flow.crossings("crossings setup\nNo paths found.\ncrossings hold\nNo paths found.\nNo paths found.\n"
                           "crossings end\n")
        with self.assertRaisesRegex(flow.FlowError, "list no endpoint"):
            flow.crossings("crossings setup\nmax_delay/setup group path delay\ncrossings hold\nNo paths found.\n"
                           "No paths found.\ncrossings end\n")
        with self.assertRaisesRegex(flow.FlowError, "marked MET"):
            flow.crossings(self.text.replace("3.49    0.15 (MET)", "3.49    -0.15 (MET)"))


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
