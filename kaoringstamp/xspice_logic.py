# Yosys gate netlist to XSPICE digital models

import argparse
import sys
from pathlib import Path

from .yosys_spice import ConversionError, header_ports, port_order, read_netlist

# Two-input gates and their XSPICE models
GATES = {"$_AND_": "d_and", "$_NAND_": "d_nand", "$_OR_": "d_or", "$_NOR_": "d_nor",
         "$_XOR_": "d_xor", "$_XNOR_": "d_xnor"}
# Flip-flops: clock edge, reset or set polarity, and the value that it forces
FLOPS = {f"$_DFF_{clock}{polarity}{value}_": (clock, polarity, value)
         for clock in "PN" for polarity in "PN" for value in "01"}
# Flip-flops without reset or set: clock edge
PLAIN_FLOPS = {f"$_DFF_{clock}_": clock for clock in "PN"}
MODELS = """.model logic_gate_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model logic_gate_nand d_nand(rise_delay=1p fall_delay=1p input_load=0)
.model logic_gate_or d_or(rise_delay=1p fall_delay=1p input_load=0)
.model logic_gate_nor d_nor(rise_delay=1p fall_delay=1p input_load=0)
.model logic_gate_xor d_xor(rise_delay=1p fall_delay=1p input_load=0)
.model logic_gate_xnor d_xnor(rise_delay=1p fall_delay=1p input_load=0)
.model logic_gate_inverter d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model logic_gate_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model logic_gate_high d_pullup(load=0)"""


def exposed_nets(module, names):
    """Inner nets for the outside, by role: NAME_next and NAME_reset_b are the D input and the
    low-active reset of the flip-flop that holds the public net NAME, and any other role is a
    public net itself. Returns (role, bit, inverted) in the order given."""
    cells = module.get("cells", {}).values()
    found = []
    for role in names:
        suffix = next((end for end in ("_next", "_reset_b") if role.endswith(end)), None)
        if suffix is None:
            found.append((role, named_bit(module, role), False))
            continue
        base = role[:-len(suffix)]
        bit = named_bit(module, base)
        flops = [cell for cell in cells if cell["type"] in FLOPS and cell["connections"]["Q"] == [bit]]
        if len(flops) != 1:
            raise ConversionError(f"{role}: {len(flops)} flip-flops hold {base}, one is expected")
        clock, polarity, value = FLOPS[flops[0]["type"]]
        if clock != "P" or value != "0":
            raise ConversionError(f"{role}: {base} is a {flops[0]['type']}, not a rising-edge flip-flop reset to 0")
        if suffix == "_next":
            found.append((role, flops[0]["connections"]["D"][0], False))
        else:
            found.append((role, flops[0]["connections"]["R"][0], polarity == "P"))
    return found


def named_bit(module, name):
    net = module.get("netnames", {}).get(name)
    if net is None or net.get("hide_name") or len(net["bits"]) != 1:
        raise ConversionError(f"no public one-bit net {name}")
    return net["bits"][0]


def convert(module, top, header, kept, exposed=()):
    """XSPICE subcircuit text of a module on Yosys's internal gates.

    kept names the kit cell that stays outside the subcircuit, with its input and output pins:
    the port that the cell drives is driven here by the net on the cell's input.
    exposed names inner nets that become output ports after the module's own (see exposed_nets).
    Every gate and flip-flop switches within 1 ps, so that the logic's own delay can be
    added at its outputs.
    """
    cell_name, cell_in, cell_out = kept
    names, lines, count = {}, [], [0]
    ports = port_order(module, header)
    for port, bit, direction in ports:
        if isinstance(bit, str):
            raise ConversionError(f"port {port} is the constant {bit}")
        if direction == "input":
            names[bit] = port

    def fresh():
        count[0] += 1
        return f"n_{count[0]}"

    def net(bit):
        if bit == "1":
            if "high" not in names:
                names["high"] = "logic_high"
                lines.append("ahigh logic_high logic_gate_high")
            return names["high"]
        if isinstance(bit, str):
            raise ConversionError(f"the constant {bit} has no driver here")
        return names.setdefault(bit, f"n{bit}")

    def invert(node):
        inverted = fresh()
        lines.append(f"a{inverted} {node} {inverted} logic_gate_inverter")
        return inverted

    # map each cell, noting the nets that a cell drives
    driven, outputs_of_cells = {}, set(names)
    for label, cell in module.get("cells", {}).items():
        kind, pins = cell["type"], {pin: bits[0] for pin, bits in cell["connections"].items()}
        if any(len(bits) != 1 for bits in cell["connections"].values()):
            raise ConversionError(f"cell {label} ({kind}) has a pin of more than one bit")
        if kind == cell_name:
            driven[pins[cell_out]] = pins[cell_in]
            continue
        name = f"a{fresh()}"
        outputs_of_cells.add(pins.get("Y", pins.get("Q")))
        if kind in GATES:
            lines.append(f"{name} [{net(pins['A'])} {net(pins['B'])}] {net(pins['Y'])} logic_gate_{GATES[kind][2:]}")
        elif kind == "$_NOT_":
            lines.append(f"{name} {net(pins['A'])} {net(pins['Y'])} logic_gate_inverter")
        elif kind in ("$_ANDNOT_", "$_ORNOT_"):
            gate = "and" if kind == "$_ANDNOT_" else "or"
            lines.append(f"{name} [{net(pins['A'])} {invert(net(pins['B']))}] {net(pins['Y'])} logic_gate_{gate}")
        elif kind == "$_MUX_":
            low, high = fresh(), fresh()
            lines += [f"{name}_low [{net(pins['A'])} {invert(net(pins['S']))}] {low} logic_gate_and",
                      f"{name}_high [{net(pins['B'])} {net(pins['S'])}] {high} logic_gate_and",
                      f"{name} [{low} {high}] {net(pins['Y'])} logic_gate_or"]
        elif kind in FLOPS:
            clock, polarity, value = FLOPS[kind]
            edge = net(pins["C"]) if clock == "P" else invert(net(pins["C"]))
            force = net(pins["R"]) if polarity == "P" else invert(net(pins["R"]))
            set_pin, reset_pin = (force, "NULL") if value == "1" else ("NULL", force)
            lines.append(f"{name} {net(pins['D'])} {edge} {set_pin} {reset_pin} {net(pins['Q'])} NULL logic_gate_flop")
        elif kind in PLAIN_FLOPS:
            edge = net(pins["C"]) if PLAIN_FLOPS[kind] == "P" else invert(net(pins["C"]))
            lines.append(f"{name} {net(pins['D'])} {edge} NULL NULL {net(pins['Q'])} NULL logic_gate_flop")
        else:
            raise ConversionError(f"cell {label} is a {kind}, which has no XSPICE mapping here")

    # outputs: a port driven by the kept cell takes the net on its input
    outputs = []
    for port, bit, direction in ports:
        if direction != "output":
            continue
        source = driven.get(bit, bit)
        if source not in outputs_of_cells and source != "1":
            raise ConversionError(f"output {port} has no driver")
        outputs.append((port, net(source)))
    for role, bit, inverted in exposed_nets(module, exposed):
        if isinstance(bit, str):
            raise ConversionError(f"{role} is the constant {bit}")
        outputs.append((role, invert(net(bit)) if inverted else net(bit)))
    lines += [f"abuffer_{port} {node} {port} logic_gate_buffer" for port, node in outputs]
    subckt = f".subckt {top}_gates {' '.join([*(port for port, _, _ in ports), *exposed])}"
    models = MODELS + "\n.model logic_gate_buffer d_buffer(rise_delay=1p fall_delay=1p input_load=0)"
    return "\n".join([subckt, *lines, models, f".ends {top}_gates", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaoringstamp.xspice_logic",
                                     description="Convert a Yosys netlist on internal gates into XSPICE digital models.")
    parser.add_argument("netlist", help="Yosys JSON of the flattened design on internal gates")
    parser.add_argument("--rtl", required=True, help="RTL source with the top module header, for the port order")
    parser.add_argument("--top", required=True)
    parser.add_argument("--keep", required=True, help="kit cell kept outside, as NAME:INPUT:OUTPUT")
    parser.add_argument("--expose", default="", help="comma-separated inner nets to add as output ports (see exposed_nets)")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        kept = tuple(args.keep.split(":"))
        if len(kept) != 3:
            raise ConversionError(f"--keep {args.keep!r} is not NAME:INPUT:OUTPUT")
        module, _ = read_netlist(args.netlist, args.top)
        exposed = [name for name in args.expose.split(",") if name]
        text = convert(module, args.top, header_ports(args.rtl, args.top), kept, exposed)
    except (ConversionError, KeyError) as error:
        print(f"xspice_logic: error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* Generated by kaoringstamp.xspice_logic from {Path(args.netlist).name}\n\n" + text)
    print(f"xspice_logic: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
