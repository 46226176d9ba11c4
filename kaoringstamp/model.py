# The real-number model in Icarus

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import decode

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/start_rx_model.sv", ROOT / "model/sro_ring_model.sv", ROOT / "model/kaoringstamp_model.sv",
           ROOT / "rtl/conv_ctrl.sv"]
# The kit's functional Verilog gives the named buffer in conv_ctrl
KIT_VERILOG = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v", "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]
RECORD = re.compile(r"conversion (\d+) start (\S+) done (\S+) cycles (\d+) ring((?: \d+){10}) ref((?: \d+){10})$")
MISSED = re.compile(r"conversion (\d+) start (\S+) no done$")
TOTAL = re.compile(r"conversions (\d+)$")


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Record:
    start: float
    done: float
    ring_counts: tuple
    ref_counts: tuple


def kit_verilog():
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    files = [root / name for name in KIT_VERILOG]
    for path in files:
        if not path.is_file():
            raise ModelError(f"the kit's Verilog {path} is missing (PDK_ROOT {root})")
    return files


def compile_bench(top, extra, parameters, out):
    """Compile a testbench around the model, with its parameters as top-level overrides."""
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-I", str(ROOT / "model"), "-o", str(out), "-s", top]
    for name, value in parameters.items():
        command.append(f"-P{top}.{name}={value:.12g}")
    command += [str(path) for path in [*kit_verilog(), *SOURCES, *extra]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(out).is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return out


def simulate(program, arguments, log):
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"vvp ended with status {result.returncode}, see {log}")
    return result.stdout


def read_records(text, expected):
    """Conversion records that the sweep testbench printed, in ns, with every line accounted for."""
    records, total = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("VCD info") or "$finish called" in line:
            continue
        if match := RECORD.match(line):
            index, start, done, cycles, ring, ref = match.groups()
            if int(index) != len(records):
                raise ModelError(f"line {number}: conversion {index} out of order")
            if int(cycles) != decode.CYCLES:
                raise ModelError(f"line {number}: conversion {index} gave {cycles} cycles")
            records.append(Record(float(start) * 1e-9, float(done) * 1e-9,
                                  tuple(int(value) for value in ring.split()), tuple(int(value) for value in ref.split())))
        elif match := MISSED.match(line):
            raise ModelError(f"line {number}: model conversion {match.group(1)} gave no done")
        elif match := TOTAL.match(line):
            total = int(match.group(1))
        else:
            raise ModelError(f"line {number}: unexpected output {line[:80]!r}")
    if total is None:
        raise ModelError("the testbench never reported its number of conversions")
    if total != expected or len(records) != expected:
        raise ModelError(f"{len(records)} records of {total} conversions, {expected} were asked for")
    return records


def sweep(parameters, starts, folder):
    """Model conversions with Starts at (delay after a rising clk_ref pin edge, width) in seconds.

    Returns each conversion's record, times in seconds on the testbench's time base.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "starts.txt"
    table.write_text("".join(f"{delay * 1e9:.6f} {width * 1e9:.6f}\n" for delay, width in starts))
    program = compile_bench("sweep_tb", [ROOT / "model/sweep_tb.sv"], parameters, folder / "sweep_tb.vvp")
    text = simulate(program, [f"+starts={table}"], folder / "model.log")
    return read_records(text, len(starts))


def decoded_error(record, beta1, beta2, ref_period=decode.REF_PERIOD):
    """Decoded less applied Start time of a model conversion, in seconds; R_0 counted back from done."""
    reference_zero = record.done - sum(record.ref_counts) * ref_period
    instant = reference_zero - decode.start_time(record.ring_counts, record.ref_counts, beta1, beta2) * ref_period
    return instant - record.start
