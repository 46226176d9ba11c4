# XSPICE logic converter tests

import json
import re
import unittest
from pathlib import Path

from kaoringstamp import xspice_logic
from kaoringstamp.yosys_spice import ConversionError, header_ports

CASES = Path(__file__).parent / "cases"
KEPT = ("kit_buf", "A", "X")


class XspiceTest(unittest.TestCase):
    def setUp(self):
        self.module = json.loads((CASES / "xspice_small.json").read_text())["modules"]["small"]
        self.header = header_ports(CASES / "xspice_small.sv", "small")

    def convert(self, module=None):
        return xspice_logic.convert(module or self.module, "small", self.header, KEPT)

    def test_ports_and_gates(self):
        print("xspice_logic: the ports keep the header's order, and each gate maps to its model")
        text = self.convert()
        self.assertIn(".subckt small_gates clk rst_n a s y q", text)
        # A & ~B: an inverter on s, then an and
        inverted = re.search(r"^a\S+ s (\S+) logic_gate_inverter$", text, re.M)[1]
        self.assertIn(f"[a {inverted}] n10 logic_gate_and", text)
        self.assertIn("[n12 q_net] n13 logic_gate_xor".replace("q_net", "n7"), text)

    def test_mux_and_constant(self):
        print("xspice_logic: a multiplexer is two ands and an or, and a constant one is a pull-up")
        text = self.convert()
        self.assertIn("ahigh logic_high logic_gate_high", text)
        self.assertRegex(text, r"\[logic_high s\] \S+ logic_gate_and")
        self.assertRegex(text, r"\[\S+ \S+\] n11 logic_gate_or")

    def test_flops(self):
        print("xspice_logic: a falling-edge flop gets an inverted clock, an active-low set drives the set pin")
        text = self.convert()
        clock = re.search(r"^a\S+ clk (\S+) logic_gate_inverter$", text, re.M)[1]
        reset = re.findall(r"^a\S+ rst_n (\S+) logic_gate_inverter$", text, re.M)
        self.assertEqual(len(reset), 2)
        self.assertRegex(text, rf"n11 {clock} NULL ({'|'.join(reset)}) n12 NULL logic_gate_flop")
        self.assertRegex(text, rf"n12 clk ({'|'.join(reset)}) NULL n7 NULL logic_gate_flop")

    def test_plain_flops(self):
        print("xspice_logic: a flop without reset has neither set nor reset, and a falling one an inverted clock")
        module = json.loads(json.dumps(self.module))
        module["cells"]["flop_neg"]["type"] = "$_DFF_N_"
        del module["cells"]["flop_neg"]["connections"]["R"]
        module["cells"]["flop_set"]["type"] = "$_DFF_P_"
        del module["cells"]["flop_set"]["connections"]["R"]
        text = self.convert(module)
        clock = re.search(r"^a\S+ clk (\S+) logic_gate_inverter$", text, re.M)[1]
        self.assertRegex(text, rf"n11 {clock} NULL NULL n12 NULL logic_gate_flop")
        self.assertRegex(text, r"n12 clk NULL NULL n7 NULL logic_gate_flop")
        self.assertEqual(len(re.findall(r"NULL NULL \S+ NULL logic_gate_flop$", text, re.M)), 2)

    def test_kept_cell_drives_its_port(self):
        print("xspice_logic: the port that the kept cell drives takes the net on the cell's input")
        text = self.convert()
        self.assertIn("abuffer_y n13 y logic_gate_buffer", text)
        self.assertIn("abuffer_q n7 q logic_gate_buffer", text)
        self.assertNotIn("kit_buf", text)

    def test_bad_input_fails(self):
        print("xspice_logic: an unknown cell and an undriven output fail")
        module = json.loads(json.dumps(self.module))
        module["cells"]["xor"]["type"] = "$_NMUX_"
        with self.assertRaisesRegex(ConversionError, "no XSPICE mapping"):
            self.convert(module)
        module = json.loads(json.dumps(self.module))
        del module["cells"]["flop_set"]
        with self.assertRaisesRegex(ConversionError, "output q has no driver"):
            self.convert(module)


class ExposeTest(unittest.TestCase):
    def setUp(self):
        self.module = json.loads((CASES / "xspice_small.json").read_text())["modules"]["small"]
        self.header = header_ports(CASES / "xspice_small.sv", "small")
        # a rising-edge flop reset high by s, and names for it and the falling-edge flop
        self.module["cells"]["flop_held"] = {"type": "$_DFF_PP0_", "connections": {"C": [2], "D": [13], "R": [5], "Q": [14]}}
        self.module["netnames"] = {"held": {"bits": [14], "hide_name": 0}, "mode": {"bits": [12], "hide_name": 0}}

    def convert(self, exposed):
        return xspice_logic.convert(self.module, "small", self.header, KEPT, exposed)

    def test_roles(self):
        print("xspice_logic: exposed nets follow the ports, D and an inverted active-high reset by role")
        text = self.convert(["mode", "held_next", "held_reset_b"])
        self.assertIn(".subckt small_gates clk rst_n a s y q mode held_next held_reset_b\n", text)
        self.assertIn("abuffer_mode n12 mode logic_gate_buffer", text)
        self.assertIn("abuffer_held_next n13 held_next logic_gate_buffer", text)
        inverted = re.findall(r"^a(\S+) s (\S+) logic_gate_inverter$", text, re.M)
        self.assertTrue(any(f"abuffer_held_reset_b {node} held_reset_b" in text for _, node in inverted))

    def test_wrong_flop_or_name_fails(self):
        print("xspice_logic: a falling-edge flop or an unknown net cannot be exposed by role")
        with self.assertRaisesRegex(ConversionError, "not a rising-edge"):
            self.convert(["mode_next"])
        with self.assertRaisesRegex(ConversionError, "no public one-bit net"):
            self.convert(["missing"])
        with self.assertRaisesRegex(ConversionError, "no public one-bit net"):
            self.convert(["missing_reset_b"])


if __name__ == "__main__":
    unittest.main()
