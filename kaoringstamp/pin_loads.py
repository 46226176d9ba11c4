# Pin loads and output stages of the logic

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from .kit_cells import LAMBDA
from .yosys_spice import SUPPLY, ConversionError, read_kit

MOS = re.compile(r"sky130_fd_pr__(?:special_)?([np])fet_\w+", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)(u?)(?=\s|$)", re.I)
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}
RAILS = {"n": "vss", "p": "vdd"}
LENGTH = 0.15


def _statements(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def devices(cell):
    """(drain, gate, source, polarity, width um, length um) of each transistor of a flat kit cell."""
    found = []
    for words in _statements(cell.text)[1:-1]:
        if not words[0].lower().startswith("x"):
            raise ConversionError(f"{words[0]}: a kit cell may hold transistors only")
        model = MOS.fullmatch(words[5]) if len(words) > 5 else None
        # tie cells hold a poly resistor, which loads no pin with a gate
        if not model and len(words) > 3 and re.fullmatch(r"sky130_fd_pr__res_\w+", words[3], re.I):
            continue
        if not model:
            raise ConversionError(f"{words[0]}: {' '.join(words[:6])} is not a kit transistor")
        sizes = {}
        for key, value, unit in SIZE.findall(" ".join(words[6:])):
            # the kit writes sizes as 650000u, that is 0.65 um
            number = float(value)
            sizes[key.lower()] = number * 1e-6 if unit else number * 1e6
        if not sizes.get("w", 0) > 0 or not sizes.get("l", 0) > 0:
            raise ConversionError(f"{words[0]}: transistor without a width and length")
        found.append((words[1], words[2], words[3], model[1].lower(), sizes["w"], sizes["l"]))
    return found


def top_instances(text, top):
    """Ports of the top subcircuit and its instances as (name, cell, nodes)."""
    ports, instances, inside = None, [], False
    for words in _statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == top:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            instances.append((words[0], words[-1], words[1:-1]))
        elif inside:
            raise ConversionError(f"{top} holds {words[0]}, only cell instances are expected")
    if ports is None:
        raise ConversionError(f"no subcircuit {top}")
    return ports, instances


def pin_devices(netlist, kit, top, inputs, outputs, without=()):
    """Gate width on each input, and output-stage width on each output, by polarity, in um.

    An input carries every gate that it reaches inside the cells. An output carries the
    transistors of the one cell pin that drives it whose drain or source is on that pin.
    Instances named in without are simulated as cells of their own and load nothing here; an
    input that then reaches no gate gets an empty load.
    """
    ports, instances = top_instances(netlist, top)
    named = {name: cell for name, cell, _ in instances}
    for name, cell in without:
        if named.get(name) != cell:
            raise ConversionError(f"{top} holds no {cell} named {name}")
    left_out = {name for name, _ in without}
    instances = [(cell, nodes) for name, cell, nodes in instances if name not in left_out]
    for name in [*inputs, *outputs]:
        if name not in ports:
            raise ConversionError(f"{top} has no port {name}")
    gates = {name: defaultdict(float) for name in inputs}
    stages = {name: [] for name in outputs}
    for cell_name, nodes in instances:
        if cell_name not in kit:
            raise ConversionError(f"no kit subcircuit {cell_name}")
        cell = kit[cell_name]
        if len(nodes) != len(cell.ports):
            raise ConversionError(f"{cell_name} has {len(cell.ports)} ports, an instance gives {len(nodes)}")
        wiring = dict(zip(cell.ports, nodes))
        transistors = devices(cell)
        for pin, node in wiring.items():
            if pin in SUPPLY:
                continue
            if node in gates:
                for drain, gate, source, polarity, width, length in transistors:
                    if gate == pin:
                        gates[node][polarity] += width * length / LENGTH
            if node in stages:
                driving = [device for device in transistors if pin in (device[0], device[2])]
                if driving:
                    stage = defaultdict(float)
                    for device in driving:
                        stage[device[3]] += device[4]
                    stages[node].append((cell_name, pin, stage))
    for name, gate in gates.items():
        if not gate and not left_out:
            raise ConversionError(f"input {name} reaches no transistor gate")
    found = {}
    for name, drivers in stages.items():
        if len(drivers) != 1:
            raise ConversionError(f"output {name} is driven by {len(drivers)} cell pins, one is expected")
        cell_name, pin, stage = drivers[0]
        if set(stage) != {"n", "p"}:
            raise ConversionError(f"output {name} ({cell_name} pin {pin}) has no complementary output stage")
        found[name] = stage
    return {name: dict(gate) for name, gate in gates.items()}, found


def gate_device(name, drain, gate, source, polarity, width):
    area, perimeter = width * LAMBDA, 2 * (width + LAMBDA)
    return (f"x{name} {drain} {gate} {source} {RAILS[polarity]} {MODELS[polarity]} w={width:.4g} l={LENGTH:g} "
            f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g} nf=1")


def subcircuits(gates, stages, top):
    """SPICE text: a load subcircuit for each input, and one inverter for each output stage, driven from a node name_b."""
    lines = []
    for name, gate in gates.items():
        lines.append(f".subckt {top}_load_{name} {name} vdd vss")
        for polarity in ("n", "p"):
            if gate.get(polarity):
                rail = RAILS[polarity]
                lines.append(gate_device(polarity, rail, name, rail, polarity, gate[polarity]))
        lines += [f".ends {top}_load_{name}", ""]
    lines.append(f".subckt {top}_outputs {' '.join(f'{name}_b' for name in stages)} {' '.join(stages)} vdd vss")
    for name, stage in stages.items():
        for polarity in ("n", "p"):
            lines.append(gate_device(f"{polarity}_{name}", name, f"{name}_b", RAILS[polarity], polarity, stage[polarity]))
    lines += [f".ends {top}_outputs", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaoringstamp.pin_loads",
                                     description="Write the logic's input loads and output stages as a few kit transistors.")
    parser.add_argument("netlist", type=Path, help="SPICE subcircuit of the logic on kit cells")
    parser.add_argument("--kit", required=True, type=Path, help="kit SPICE file with the cell subcircuits")
    parser.add_argument("--top", required=True)
    parser.add_argument("--inputs", required=True, help="comma-separated input ports")
    parser.add_argument("--outputs", required=True, help="comma-separated output ports")
    parser.add_argument("--without", type=Path, help="a subcircuit whose instances are left out of the loads")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        kit = read_kit(args.kit)
        without = []
        if args.without:
            # the cells of the path; its own load devices are transistors, not cells
            without = [(name, cell) for name, cell, _ in top_instances(args.without.read_text(), f"{args.top}_path")[1]
                       if cell in kit]
        gates, stages = pin_devices(args.netlist.read_text(), kit, args.top,
                                    args.inputs.split(","), args.outputs.split(","), without)
    except (ConversionError, OSError) as error:
        print(f"pin_loads: error: {error}", file=sys.stderr)
        return 1
    for name, gate in gates.items():
        print(f"pin_loads: {name} load n {gate.get('n', 0):.3g} um, p {gate.get('p', 0):.3g} um of gate", flush=True)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* Generated by kaoringstamp.pin_loads from {args.netlist.name}: the gate width on each input\n"
                        "* and the output stage of each output, at the kit's length\n\n" + subcircuits(gates, stages, args.top))
    print(f"pin_loads: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
