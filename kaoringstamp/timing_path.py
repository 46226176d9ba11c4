# Timing path to fast as kit cells

import argparse
import sys
from pathlib import Path

from collections import defaultdict

from . import pin_loads
from .yosys_spice import SUPPLY, ConversionError, describe, header_ports, port_order, read_kit, read_netlist, wrap

FLOP_KINDS = ("sky130_fd_sc_hd__dfrtp_",)
OUTPUT_PINS = ("X", "Y", "Q", "Q_N")


def named_bit(module, name):
    """The one bit of a public net of the top module."""
    net = module.get("netnames", {}).get(name)
    if net is None or net.get("hide_name"):
        raise ConversionError(f"no public net {name}")
    if len(net["bits"]) != 1:
        raise ConversionError(f"net {name} has {len(net['bits'])} bits, one is expected")
    return net["bits"][0]


def public_name(module, bit):
    """The top-level public name of a net bit, without hierarchy, or None."""
    for name, net in module.get("netnames", {}).items():
        if not net.get("hide_name") and "." not in name and net["bits"] == [bit]:
            return name
    return None


def trace(module, modules, output, flops):
    """The cells from the kept flip-flops to an output port, and the nets that feed them.

    The cone of the output is followed back through combinational cells. It ends at the
    named flip-flops, which belong to the path, and at input ports and every other cell's
    output, which feed the path. Returns (cells by label, feeds as {bit: role}), where the
    role of a kept flip-flop's D and RESET_B is NAME_next and NAME_reset_b, and any other feed
    takes its public name.
    """
    drivers = {}
    for label, cell in module.get("cells", {}).items():
        for pin, bits in cell["connections"].items():
            if pin in OUTPUT_PINS:
                drivers[bits[0]] = label
    inputs = {bit: name for name, bit, direction in port_order_bits(module) if direction == "input"}
    kept = {named_bit(module, name): name for name in flops}

    cells, feeds, pending, seen = {}, {}, [named_bit(module, output)], set()
    while pending:
        bit = pending.pop()
        if bit in seen:
            continue
        seen.add(bit)
        if bit in inputs:
            feeds[bit] = inputs[bit]
            continue
        label = drivers.get(bit)
        if label is None:
            raise ConversionError(f"net {describe(module, bit)} on the path to {output} has no driver")
        cell = module["cells"][label]
        kind = cell["type"]
        if bit in kept:
            name = kept.pop(bit)
            if not kind.startswith(FLOP_KINDS):
                raise ConversionError(f"{name} is held by a {kind}, not a flip-flop with reset")
            pins = {pin: bits[0] for pin, bits in cell["connections"].items()}
            if pins["CLK"] not in inputs:
                raise ConversionError(f"{name} is clocked by {describe(module, pins['CLK'])}, not by an input port")
            cells[label] = cell
            feeds.setdefault(pins["CLK"], inputs[pins["CLK"]])
            for pin, role in (("D", f"{name}_next"), ("RESET_B", f"{name}_reset_b")):
                if pins[pin] in feeds and feeds[pins[pin]] != role:
                    raise ConversionError(f"{name} pin {pin} shares a net with {feeds[pins[pin]]}")
                feeds[pins[pin]] = role
            continue
        if kind.startswith("sky130_fd_sc_hd__df") or "Q" in cell["connections"]:
            name = public_name(module, bit)
            if name is None:
                raise ConversionError(f"the path to {output} reads the flip-flop output {describe(module, bit)}, "
                                      "which has no public name")
            feeds[bit] = name
            continue
        cells[label] = cell
        directions = dict(modules.get(kind, {}).get("ports", {}))
        for pin, bits in cell["connections"].items():
            direction = cell.get("port_directions", {}).get(pin) or directions.get(pin, {}).get("direction")
            if direction == "input":
                pending.append(bits[0])
    if kept:
        raise ConversionError(f"{', '.join(kept.values())} not on the path to {output}")
    return cells, feeds


def port_order_bits(module):
    return [(name, port["bits"][0], port["direction"]) for name, port in module.get("ports", {}).items()
            if len(port["bits"]) == 1]


def outside_gates(module, kit, cells, bit):
    """Gate width in um by polarity that the cells off the path hang on a net, at the kit's length."""
    gates = defaultdict(float)
    for label, cell in module["cells"].items():
        if label in cells:
            continue
        for pin, bits in cell["connections"].items():
            if bits != [bit] or pin in OUTPUT_PINS:
                continue
            if cell["type"] not in kit:
                raise ConversionError(f"cell {label}: no subcircuit {cell['type']} in the kit SPICE")
            for _, gate, _, polarity, width, length in pin_loads.devices(kit[cell["type"]]):
                if gate == pin:
                    gates[polarity] += width * length / pin_loads.LENGTH
    return dict(gates)


def convert(module, modules, kit, top, header, output, flops, ports):
    """SPICE subcircuit TOP_path of the path cells, with ports in the given order.

    Instances keep the numbers that yosys_spice gives the same cells in the whole netlist. Each
    net of the path that the rest of the logic also reads carries those cells' gates as a load.
    """
    port_order(module, header)
    cells, feeds = trace(module, modules, output, flops)
    roles = {role: bit for bit, role in feeds.items()}
    wanted = [port for port in ports if port != output]
    if output not in ports or sorted(wanted) != sorted(roles):
        raise ConversionError(f"the path to {output} is fed by {', '.join(sorted(roles))}; "
                              f"the ports given are {', '.join(ports)}")
    names = {bit: role for role, bit in roles.items()}
    names[named_bit(module, output)] = output
    lines, used = [], set()
    for number, (label, cell) in enumerate(module["cells"].items(), 1):
        if label not in cells:
            continue
        kind = cell["type"]
        if kind not in kit:
            raise ConversionError(f"cell {label}: no subcircuit {kind} in the kit SPICE")
        pins = []
        for pin in kit[kind].ports:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                pins.append(names.setdefault(bit, public_name(module, bit) or f"n{bit}"))
            else:
                pins.append(f"n{number}_{pin}")
        lines.append(wrap(f"X{number} {' '.join(pins)} {kind}"))
        used.add(kind)

    # gates of the rest of the logic on the path's own nets
    driven = [bits[0] for label in cells for pin, bits in module["cells"][label]["connections"].items()
              if pin in OUTPUT_PINS]
    for bit in driven:
        node = names[bit]
        for polarity, width in sorted(outside_gates(module, kit, cells, bit).items()):
            rail = pin_loads.RAILS[polarity]
            lines.append(pin_loads.gate_device(f"load_{polarity}_{node}", rail, node, rail, polarity, width))
    subckt = wrap(f".subckt {top}_path {' '.join(ports)} vdd vss")
    return "\n".join([subckt, *lines, f".ends {top}_path", ""]), sorted(module["cells"][label]["type"] for label in cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaoringstamp.timing_path",
                                     description="Write the cells from the named flip-flops to an output as a kit-cell subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON of the flattened design on kit cells")
    parser.add_argument("--rtl", required=True, help="RTL source with the top module header")
    parser.add_argument("--kit", required=True, help="kit SPICE file with the cell subcircuits")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True, help="the output port that the path drives")
    parser.add_argument("--flops", required=True, help="comma-separated flip-flops that belong to the path, by output net")
    parser.add_argument("--ports", required=True, help="comma-separated ports of the subcircuit, in order")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        module, modules = read_netlist(args.netlist, args.top)
        text, kinds = convert(module, modules, read_kit(args.kit), args.top, header_ports(args.rtl, args.top),
                              args.output, args.flops.split(","), args.ports.split(","))
    except (ConversionError, KeyError) as error:
        print(f"timing_path: error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* Generated by kaoringstamp.timing_path from {Path(args.netlist).name}: the cells from "
                        f"{', '.join(args.flops.split(','))} to {args.output}\n\n" + text)
    print(f"timing_path: {', '.join(kinds)}", flush=True)
    print(f"timing_path: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
