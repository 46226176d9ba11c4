# Timing path extraction tests

import unittest
from pathlib import Path

from kaoringstamp import timing_path
from kaoringstamp.yosys_spice import ConversionError, KitCell, read_netlist

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["clk_a", "clk_b", "level", "reset_b", "out"]
PORTS = ["clk_a", "clk_b", "level", "mode", "fa_next", "fa_reset_b", "fb_next", "fb_reset_b", "out"]
KIT = {
    "sky130_fd_sc_hd__dfrtp_1": KitCell(["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], "", set()),
    "sky130_fd_sc_hd__xor2_1": KitCell(["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"], "", set()),
    "sky130_fd_sc_hd__o21ai_0": KitCell(["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"], "", set()),
    "sky130_fd_sc_hd__inv_1": KitCell(["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "", set()),
    "sky130_fd_sc_hd__buf_4": KitCell(["A", "VGND", "VNB", "VPB", "VPWR", "X"], "", set()),
}


def cell(kind, **pins):
    return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()}}


def small():
    """Two flags through an XOR and a gated inverter to a buffer, a mode flop, and an inverter off the path."""
    module = {
        "ports": {"clk_a": {"direction": "input", "bits": [2]}, "clk_b": {"direction": "input", "bits": [3]},
                  "level": {"direction": "input", "bits": [4]}, "reset_b": {"direction": "input", "bits": [6]},
                  "out": {"direction": "output", "bits": [5]}},
        "cells": {
            "inv_d": cell("sky130_fd_sc_hd__inv_1", A=20, Y=10),
            "flop_a": cell("sky130_fd_sc_hd__dfrtp_1", CLK=2, D=10, RESET_B=6, Q=20),
            "flop_b": cell("sky130_fd_sc_hd__dfrtp_1", CLK=3, D=12, RESET_B=13, Q=21),
            "flop_mode": cell("sky130_fd_sc_hd__dfrtp_1", CLK=2, D=14, RESET_B=6, Q=22),
            "xor": cell("sky130_fd_sc_hd__xor2_1", A=20, B=21, X=23),
            "gate": cell("sky130_fd_sc_hd__o21ai_0", A1=22, A2=23, B1=4, Y=24),
            "driver": cell("sky130_fd_sc_hd__buf_4", A=24, X=5),
        },
        "netnames": {name: {"bits": [bit], "hide_name": 0}
                     for name, bit in [("clk_a", 2), ("clk_b", 3), ("level", 4), ("out", 5), ("reset_b", 6),
                                       ("fa", 20), ("fb", 21), ("mode", 22), ("out_logic", 24)]},
    }
    modules = {kind: {"ports": {pin: {"direction": "output" if pin in ("X", "Y", "Q") else "input"}
                                for pin in kit.ports}} for kind, kit in KIT.items()}
    return module, modules


class TimingPathTest(unittest.TestCase):
    def convert(self, module=None, flops=("fa", "fb"), ports=PORTS):
        base, modules = small()
        return timing_path.convert(module or base, modules, KIT, "small", HEADER, "out", list(flops), list(ports))

    def test_cone_and_roles(self):
        print("timing_path: the cone of the output ends at the named flops, whose D and reset take their roles")
        text, kinds = self.convert()
        self.assertIn(".subckt small_path clk_a clk_b level mode fa_next fa_reset_b fb_next fb_reset_b out vdd vss", text)
        self.assertIn("X2 clk_a fa_next fa_reset_b vss vss vdd vdd fa sky130_fd_sc_hd__dfrtp_1", text)
        self.assertIn("X3 clk_b fb_next fb_reset_b vss vss vdd vdd fb sky130_fd_sc_hd__dfrtp_1", text)
        self.assertIn("X6 mode n23 level vss vss vdd vdd out_logic sky130_fd_sc_hd__o21ai_0", text)
        self.assertIn("X7 out_logic vss vss vdd vdd out sky130_fd_sc_hd__buf_4", text)
        # the mode flop and the inverter on a D input stay outside
        self.assertNotIn("X1 ", text)
        self.assertNotIn("X4 ", text)
        self.assertEqual(kinds, sorted(["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_1",
                                        "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__xor2_1"]))

    def test_off_path_gates_load_the_path(self):
        print("timing_path: the gates that the rest of the logic hangs on a path net load it, one device a polarity")
        base, modules = small()
        inverter = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n" \
                   "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n" \
                   "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=300000u\n.ends"
        kit = dict(KIT, **{"sky130_fd_sc_hd__inv_1": KitCell(["A", "VGND", "VNB", "VPB", "VPWR", "Y"], inverter, set())})
        text, _ = timing_path.convert(base, modules, kit, "small", HEADER, "out", ["fa", "fb"], PORTS)
        # the inverter on fa's D input reads fa; its p gate is twice the kit's length, so twice its width
        self.assertIn("xload_n_fa vss fa vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", text)
        self.assertIn("xload_p_fa vdd fa vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15", text)
        self.assertNotIn("xload_n_fb", text)

    def test_ports_must_match(self):
        print("timing_path: ports that differ from the path's feeds fail, in either direction")
        with self.assertRaisesRegex(ConversionError, "fed by"):
            self.convert(ports=PORTS[:-2] + ["out"])
        with self.assertRaisesRegex(ConversionError, "fed by"):
            self.convert(ports=PORTS + ["extra"])

    def test_flop_off_the_path_fails(self):
        print("timing_path: a named flop that the path does not reach, or a gate named as a flop, fails")
        with self.assertRaisesRegex(ConversionError, "no public net missing"):
            self.convert(flops=("fa", "fb", "missing"))
        module, _ = small()
        module["netnames"]["stray"] = {"bits": [10], "hide_name": 0}
        with self.assertRaisesRegex(ConversionError, "stray not on the path"):
            self.convert(module, flops=("fa", "fb", "stray"))
        with self.assertRaisesRegex(ConversionError, "not a flip-flop"):
            self.convert(flops=("fa", "fb", "out_logic"))

    def test_unnamed_flop_output_fails(self):
        print("timing_path: a flop output that feeds the path without a public name fails")
        module, _ = small()
        del module["netnames"]["mode"]
        with self.assertRaisesRegex(ConversionError, "no public name"):
            self.convert(module)

    def test_built_path(self):
        print("timing_path: the built digital view runs both flag flops, the XOR, the test gates and the named buffer")
        netlist = ROOT / "build/synth/conv_ctrl.json"
        built = ROOT / "build/spice/conv_ctrl_path.spice"
        for path in (netlist, built):
            self.assertTrue(path.is_file(), f"{path} is missing; run make")
        module, _ = read_netlist(netlist, "conv_ctrl")
        cells, _ = timing_path.trace(module, {}, "fast", ["flag_ref", "flag_ring"])
        kinds = sorted(cell["type"].removeprefix("sky130_fd_sc_hd__") for cell in cells.values())
        self.assertEqual(kinds, ["buf_4", "dfrtp_1", "dfrtp_1", "nand2_1", "o21ai_0", "xor2_1"])
        self.assertIn("u_fast_driver", cells)
        text = built.read_text()
        self.assertRegex(text, r"\nX\d+ clk_ref flag_ref_next flag_ref_reset_b vss vss vdd vdd flag_ref sky130_fd_sc_hd__dfrtp_1\n")
        self.assertRegex(text, r"\nX\d+ ring_clk flag_ring_next flag_ring_reset_b vss vss vdd vdd flag_ring sky130_fd_sc_hd__dfrtp_1\n")


if __name__ == "__main__":
    unittest.main()
