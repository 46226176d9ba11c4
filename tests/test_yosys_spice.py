# Yosys netlist to SPICE tests

import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

import numpy as np

from kaoringstamp import yosys_spice
from kaoringstamp.yosys_spice import ConversionError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL_JSON = CASES / "yosys_small.json"
SMALL_RTL = CASES / "yosys_small.sv"
COUNTER_RTL = CASES / "yosys_counter.sv"


def pdk_root():
    if "PDK_ROOT" not in os.environ:
        raise AssertionError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def kit_spice():
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def progress(message):
    print(f"  [yosys_spice] {message}", file=sys.stderr, flush=True)


class SmallNetlist(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.kit = yosys_spice.read_kit(kit_spice())
        cls.header = yosys_spice.header_ports(SMALL_RTL, "yosys_small")

    def setUp(self):
        self.data = json.loads(SMALL_JSON.read_text())
        self.module = self.data["modules"]["yosys_small"]

    def convert(self):
        return yosys_spice.convert(self.module, self.data["modules"], self.kit, "yosys_small", self.header)

    def test_known_answer(self):
        text, used = self.convert()
        expected = "\n".join([
            ".subckt yosys_small clk rst_n sel_1 sel_0 level_2 level_1 level_0 q vdd vss",
            "X1 clk n30 rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
            "X2 sel_0 sel_1 vss vss vdd vdd n30 sky130_fd_sc_hd__nand2_1",
            "X3 n30 vss vss vdd vdd level_0 sky130_fd_sc_hd__clkinv_1",
            "X4 q vss vss vdd vdd level_1 sky130_fd_sc_hd__buf_2",
            "X5 vss vss vdd vdd level_2 n5_LO sky130_fd_sc_hd__conb_1",
            ".ends yosys_small",
            "",
        ])
        self.assertEqual(text, expected)
        self.assertEqual(used, {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkinv_1",
                                "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1"})

    def test_header_order(self):
        self.assertEqual(self.header, ["clk", "rst_n", "sel", "level", "q"])

    def test_header_with_parameters_and_comments(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "header.sv"
            source.write_text("module other (input a); endmodule\n"
                              "module top #(parameter int W = 4, parameter int D = (2)) (\n"
                              "  input  logic [W-1:0] data, // bus, with a comma\n"
                              "  /* output z, */ output logic valid = 1'b0,\n"
                              "  output logic [1:0] pair [2], flag\n"
                              ");\nendmodule\n")
            self.assertEqual(yosys_spice.header_ports(source, "top"), ["data", "valid", "pair", "flag"])

    def test_bus_msb_first(self):
        module = {"ports": {"d": {"direction": "input", "bits": [7, 8, 9], "offset": 2},
                            "u": {"direction": "input", "bits": [11, 12], "upto": 1},
                            "s[0]": {"direction": "output", "bits": [13]},
                            "s[1]": {"direction": "output", "offset": 1, "bits": [14]}}}
        order = yosys_spice.port_order(module, ["s", "d", "u"])
        self.assertEqual([(name, bit) for name, bit, _ in order],
                         [("s_1", 14), ("s_0", 13), ("d_4", 9), ("d_3", 8), ("d_2", 7), ("u_1", 11), ("u_0", 12)])

    def test_cell_library(self):
        text = yosys_spice.cell_library(self.kit, {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__conb_1"})
        self.assertIn(".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n", text)
        self.assertEqual(text.count(".subckt"), 2)
        self.assertEqual(text.count(".ends"), 2)

    def test_cell_library_takes_nested_cells(self):
        text = yosys_spice.cell_library(self.kit, {"sky130_fd_sc_hd__macro_sparecell"})
        names = sorted(line.split()[1] for line in text.splitlines() if line.startswith(".subckt"))
        self.assertEqual(names, ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__macro_sparecell",
                                 "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__nor2_2"])

    def test_unknown_cell(self):
        self.module["cells"]["gate"]["type"] = "sky130_fd_sc_hd__nand7_1"
        with self.assertRaisesRegex(ConversionError, r"cell gate \(sky130_fd_sc_hd__nand7_1\): no subcircuit"):
            self.convert()

    def test_pin_not_in_kit(self):
        self.module["cells"]["invert"]["connections"]["KAPWR"] = [2]
        with self.assertRaisesRegex(ConversionError, r"cell invert .*pin KAPWR is not a signal port"):
            self.convert()

    def test_power_pin_in_netlist(self):
        self.module["cells"]["invert"]["connections"]["VPWR"] = [2]
        with self.assertRaisesRegex(ConversionError, r"cell invert .*pin VPWR is not a signal port"):
            self.convert()

    def test_input_pin_missing(self):
        del self.module["cells"]["gate"]["connections"]["B"]
        with self.assertRaisesRegex(ConversionError, r"cell gate .*kit pin B is missing"):
            self.convert()

    def test_output_pin_missing_without_direction(self):
        del self.data["modules"]["sky130_fd_sc_hd__conb_1"]
        with self.assertRaisesRegex(ConversionError, r"cell tie .*kit pin LO is missing"):
            self.convert()

    def test_constant_pin(self):
        self.module["cells"]["gate"]["connections"]["A"] = ["1"]
        with self.assertRaisesRegex(ConversionError, r"cell gate .*pin A is the constant 1"):
            self.convert()

    def test_undriven_net(self):
        self.module["cells"]["invert"]["connections"]["A"] = [40]
        with self.assertRaisesRegex(ConversionError, r"net bit 40 read by cell invert .* pin A has no driver"):
            self.convert()

    def test_undriven_output_port(self):
        del self.module["cells"]["drive"]
        with self.assertRaisesRegex(ConversionError, r"net level\[1\] read by port level_1 has no driver"):
            self.convert()

    def test_two_drivers(self):
        self.module["cells"]["drive"]["connections"]["X"] = [20]
        with self.assertRaisesRegex(ConversionError, r"cell drive .*drives level\[0\], already driven by cell invert"):
            self.convert()

    def test_output_driving_input_port(self):
        self.module["cells"]["drive"]["connections"]["X"] = [5]
        with self.assertRaisesRegex(ConversionError, r"cell drive .*already driven by port rst_n"):
            self.convert()

    def test_ports_on_one_net(self):
        self.module["ports"]["level[1]"]["bits"] = [10]
        with self.assertRaisesRegex(ConversionError, r"ports level_1 and q are one net"):
            self.convert()

    def test_constant_port(self):
        self.module["ports"]["q"]["bits"] = ["0"]
        with self.assertRaisesRegex(ConversionError, r"port q is the constant 0"):
            self.convert()

    def test_port_renamed(self):
        self.module["ports"]["reset_n"] = self.module["ports"].pop("rst_n")
        with self.assertRaisesRegex(ConversionError, r"missing: rst_n; not in header: reset_n"):
            self.convert()

    def test_name_clash(self):
        header = ["clk", "rst_n", "sel", "level", "q"]
        self.module["ports"]["N30"] = self.module["ports"].pop("q")
        header[-1] = "N30"
        with self.assertRaisesRegex(ConversionError, r"net name n30 is used twice"):
            yosys_spice.convert(self.module, self.data["modules"], self.kit, "yosys_small", header)


class BadInputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_files(self, netlist=SMALL_JSON, rtl=SMALL_RTL, kit=None, top="yosys_small"):
        return yosys_spice.run(netlist, rtl, kit or kit_spice(), top, self.path / "out.spice", self.path / "cells.spice")

    def test_missing_netlist(self):
        with self.assertRaisesRegex(ConversionError, r"cannot read netlist .*absent\.json"):
            self.run_files(netlist=self.path / "absent.json")
        self.assertFalse((self.path / "out.spice").exists())

    def test_garbled_netlist(self):
        garbled = self.path / "garbled.json"
        garbled.write_text(SMALL_JSON.read_text()[:700])
        with self.assertRaisesRegex(ConversionError, r"garbled\.json: not valid JSON \(line \d+"):
            self.run_files(netlist=garbled)

    def test_netlist_without_modules(self):
        other = self.path / "other.json"
        other.write_text('{"creator": "x"}')
        with self.assertRaisesRegex(ConversionError, r'no "modules"'):
            self.run_files(netlist=other)

    def test_no_top(self):
        with self.assertRaisesRegex(ConversionError, r"no module conv_ctrl \(modules: sky130_fd_sc_hd__conb_1, yosys_small\)"):
            self.run_files(top="conv_ctrl")

    def test_wrong_structure(self):
        data = json.loads(SMALL_JSON.read_text())
        del data["modules"]["yosys_small"]["cells"]["gate"]["type"]
        broken = self.path / "broken.json"
        broken.write_text(json.dumps(data))
        with self.assertRaisesRegex(ConversionError, r"broken\.json: unexpected netlist structure \(KeyError\('type'\)\)"):
            self.run_files(netlist=broken)

    def test_missing_rtl(self):
        with self.assertRaisesRegex(ConversionError, r"cannot read RTL .*absent\.sv"):
            self.run_files(rtl=self.path / "absent.sv")

    def test_rtl_without_top(self):
        with self.assertRaisesRegex(ConversionError, r"yosys_counter\.sv: no module yosys_small"):
            self.run_files(rtl=COUNTER_RTL)

    def test_missing_kit(self):
        with self.assertRaisesRegex(ConversionError, r"cannot read kit SPICE .*absent\.spice"):
            self.run_files(kit=self.path / "absent.spice")

    def test_kit_without_subcircuits(self):
        empty = self.path / "empty.spice"
        empty.write_text("* nothing\n")
        with self.assertRaisesRegex(ConversionError, r"empty\.spice: no \.subckt"):
            self.run_files(kit=empty)

    def test_command_line(self):
        base = [sys.executable, "-m", "kaoringstamp.yosys_spice", "--rtl", str(SMALL_RTL), "--kit", str(kit_spice()),
                "--top", "yosys_small", "--out", str(self.path / "out.spice"), "--cells", str(self.path / "cells.spice")]
        garbled = self.path / "garbled.json"
        garbled.write_text("{ not json")
        failed = subprocess.run(base + [str(garbled)], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(failed.returncode, 1)
        self.assertIn("yosys_spice: error:", failed.stderr)
        self.assertIn("garbled.json: not valid JSON", failed.stderr)

        passed = subprocess.run(base + [str(SMALL_JSON)], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(passed.returncode, 0, passed.stderr)
        netlist = (self.path / "out.spice").read_text()
        self.assertIn(".subckt yosys_small clk rst_n sel_1 sel_0 level_2 level_1 level_0 q vdd vss\n", netlist)
        cells = (self.path / "cells.spice").read_text()
        self.assertEqual(cells.count(".subckt"), 5)


class CounterOnTransistors(unittest.TestCase):
    """The test counter synthesized, converted and simulated at tt."""

    SAMPLES = 9

    def test_counts(self):
        for tool in ("yosys", "ngspice"):
            if shutil.which(tool) is None:
                self.fail(f"{tool} is not installed")
        models = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
        self.assertTrue(models.exists(), f"no model library {models}")

        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)

            # synthesize with the project script
            progress("synthesizing the test counter")
            environment = dict(os.environ, TMPDIR="/tmp")
            synthesis = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-c", str(ROOT / "scripts/synth.tcl"),
                                        "--", "yosys_counter", str(work), str(COUNTER_RTL)],
                                       cwd=work, env=environment, capture_output=True, text=True)
            self.assertEqual(synthesis.returncode, 0, synthesis.stderr + synthesis.stdout)
            mapped = json.loads((work / "yosys_counter.json").read_text())["modules"]["yosys_counter"]
            types = {cell["type"] for cell in mapped["cells"].values()}
            self.assertIn("sky130_fd_sc_hd__dfrtp_1", types)

            # convert
            progress("converting the netlist")
            count, used = yosys_spice.run(work / "yosys_counter.json", COUNTER_RTL, kit_spice(), "yosys_counter",
                                          work / "yosys_counter.spice", work / "cells.spice")
            self.assertGreater(count, 10)
            load_cell = "sky130_fd_sc_hd__inv_1"
            kit = yosys_spice.read_kit(kit_spice())
            (work / "load.spice").write_text(yosys_spice.cell_library(kit, {load_cell} - set(used)) if load_cell not in used
                                             else "* load cell already in cells.spice\n")

            # simulate
            progress(f"simulating {count} cells in ngspice at tt")
            (work / "bench.sp").write_text(self.deck(models, load_cell))
            (work / ".spiceinit").write_text("set num_threads=1\n")
            started = time.monotonic()
            simulation = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=work, capture_output=True, text=True,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
            progress(f"ngspice finished in {time.monotonic() - started:.1f} s")
            self.assertEqual(simulation.returncode, 0, simulation.stdout[-2000:] + simulation.stderr[-2000:])
            wave = work / "wave.txt"
            self.assertTrue(wave.exists(), "ngspice wrote no waveform\n" + simulation.stdout[-2000:])
            data = np.loadtxt(wave, skiprows=1)

        self.check(data)

    def deck(self, models, load_cell):
        outputs = [f"count_{bit}" for bit in range(6)] + ["phase", "ready", "enable_echo"]
        loads = "\n".join(f"Xload_{name} {name} vss vss vdd vdd load_{name} {load_cell}" for name in outputs)
        vectors = " ".join(f"v({name})" for name in outputs)
        return f"""* Test counter on kit cells at tt
.lib {models} tt
.include yosys_counter.spice
.include cells.spice
.include load.spice
.options seed=1
.temp 27

Vsupply vdd_source 0 1.8
Rsupply vdd_source vdd 1
Vground vss_source 0 0
Rground vss_source vss 1

Vclock clock_source 0 PULSE(0 1.8 5n 100p 100p 4.9n 10n)
Rclock clock_source clk 200
Vreset reset_source 0 PWL(0 0 12n 0 12.1n 1.8)
Rreset reset_source rst_n 1k
Venable enable_source 0 1.8
Renable enable_source enable 1k

Xcounter clk rst_n enable count_5 count_4 count_3 count_2 count_1 count_0 phase ready enable_echo vdd vss yosys_counter
{loads}

.tran 20p {17 + 10 * (self.SAMPLES - 1) + 1}n
.save {vectors}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt {vectors}
quit
.endc
.end
"""

    def check(self, data):
        time_axis = data[:, 0]

        def levels(at):
            values = np.array([np.interp(at, time_axis, data[:, column]) for column in range(1, 10)])
            self.assertTrue(np.all((values < 0.2) | (values > 1.6)), f"output between levels at {at * 1e9:.0f} ns: {values}")
            bits = values > 0.9
            return int(sum(int(bit) << position for position, bit in enumerate(bits[:6]))), bits[6], bits[7], bits[8]

        # reset is released at 12 ns, rising edges at 15 ns + 10 ns * k, falling edges at 10 ns * k
        for cycle in range(self.SAMPLES):
            before_rise = (14 + 10 * cycle) * 1e-9
            after_rise = (17 + 10 * cycle) * 1e-9
            count, phase, ready, echo = levels(before_rise)
            self.assertEqual(count, cycle, f"count at {before_rise * 1e9:.0f} ns")
            self.assertEqual(phase, cycle % 2 == 0, f"phase at {before_rise * 1e9:.0f} ns")
            self.assertTrue(ready and echo)
            count, phase, _, _ = levels(after_rise)
            self.assertEqual(count, cycle + 1, f"count at {after_rise * 1e9:.0f} ns")
            self.assertEqual(phase, cycle % 2 == 0, f"phase at {after_rise * 1e9:.0f} ns")
        progress(f"counted 0 to {self.SAMPLES} on rising edges, phase toggled on falling edges")


if __name__ == "__main__":
    unittest.main()
