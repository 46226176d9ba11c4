# Yosys netlist to SPICE

import argparse
import json
import re
import sys
from collections import namedtuple
from pathlib import Path

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
LEGAL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SPLIT_PORT = re.compile(r"(.+)\[(\d+)\]")


class ConversionError(Exception):
    pass


KitCell = namedtuple("KitCell", "ports text children")


def read_kit(path):
    """Subcircuits of a kit SPICE file by name, with their port order and text."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ConversionError(f"cannot read kit SPICE {path}: {error.strerror}")

    # join continuation lines, keeping the original text of each block
    statements = []
    for number, line in enumerate(lines):
        if line.startswith("+") and statements:
            statements[-1][1].append(line[1:])
        else:
            statements.append((number, [line]))

    cells = {}
    start = None
    for number, parts in statements:
        words = " ".join(parts).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise ConversionError(f"{path}:{number + 1}: .subckt without a name")
            start, name = number, words[1]
            ports = [word for word in words[2:] if "=" not in word]
            children = set()
        elif keyword.startswith("x") and start is not None:
            children.add([word for word in words if "=" not in word][-1])
        elif keyword == ".ends" and start is not None:
            end = number + len(parts)
            cells[name] = KitCell(ports, "\n".join(lines[start:end]), children)
            start = None
    if not cells:
        raise ConversionError(f"{path}: no .subckt found in kit SPICE")
    return cells


def read_netlist(path, top):
    """The top module and all module definitions of a Yosys JSON netlist."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ConversionError(f"cannot read netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ConversionError(f"{path}: not valid JSON (line {error.lineno}: {error.msg})")
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise ConversionError(f"{path}: no \"modules\" in the Yosys JSON")
    modules = data["modules"]
    if top not in modules:
        raise ConversionError(f"{path}: no module {top} (modules: {', '.join(sorted(modules)) or 'none'})")
    return modules[top], modules


def header_ports(path, top):
    """Port names of a module in the order of its Verilog header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read RTL {path}: {error.strerror}")
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*(?!\)).*?\*\)", " ", text, flags=re.S)
    found = re.search(rf"\bmodule\s+(?:automatic\s+|static\s+)?{re.escape(top)}\b((?:\s*import\s[^;]*;)*)\s*", text)
    if not found:
        raise ConversionError(f"{path}: no module {top}")
    position = found.end()
    if text.startswith("#", position):
        position = text.index("(", position)
        position = closing(text, position, path) + 1
        position = len(text) - len(text[position:].lstrip())
    if not text.startswith("(", position):
        raise ConversionError(f"{path}: module {top} has no port list")
    body = text[position + 1:closing(text, position, path)]

    # split at top-level commas, the name is the last identifier outside brackets
    names = []
    depth, item = 0, ""
    for character in body + ",":
        if character in "([{":
            depth += 1
        elif character in ")]}":
            depth -= 1
        if character == "," and depth == 0:
            outside = re.sub(r"\[[^\]]*\]", " ", item.split("=")[0])
            words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", outside)
            if not words or "." in outside:
                raise ConversionError(f"{path}: cannot read port declaration '{item.strip()}' of {top}")
            names.append(words[-1])
            item = ""
        else:
            item += character
    return names


def closing(text, start, path):
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "(":
            depth += 1
        elif text[position] == ")":
            depth -= 1
            if depth == 0:
                return position
    raise ConversionError(f"{path}: unbalanced parentheses after offset {start}")


def port_order(module, header):
    """(SPICE name, bit, direction) for every port bit in header order, buses MSB first."""
    groups = {}
    for name, port in module.get("ports", {}).items():
        split = SPLIT_PORT.fullmatch(name)
        bits = port["bits"]
        if split and len(bits) == 1:
            groups.setdefault(split[1], []).append((int(split[2]), bits[0], port["direction"]))
        elif len(bits) == 1:
            groups.setdefault(name, []).append((None, bits[0], port["direction"]))
        else:
            offset = port.get("offset", 0)
            for position, bit in enumerate(bits):
                index = offset + (len(bits) - 1 - position if port.get("upto") else position)
                groups.setdefault(name, []).append((index, bit, port["direction"]))

    missing = [name for name in header if name not in groups]
    extra = [name for name in groups if name not in header]
    if missing or extra:
        raise ConversionError(f"netlist ports differ from the RTL header (missing: {', '.join(missing) or 'none'}; "
                              f"not in header: {', '.join(extra) or 'none'})")

    result = []
    for name in header:
        if not LEGAL_NAME.fullmatch(name):
            raise ConversionError(f"port {name} is not a legal SPICE name")
        for index, bit, direction in sorted(groups[name], key=lambda entry: -(entry[0] or 0)):
            result.append((name if index is None else f"{name}_{index}", bit, direction))
    return result


def describe(module, bit):
    """A readable Yosys name for a net bit."""
    for name, net in module.get("netnames", {}).items():
        if bit in net["bits"] and not net.get("hide_name"):
            return f"{name}[{net['bits'].index(bit)}]" if len(net["bits"]) > 1 else name
    return f"bit {bit}"


def convert(module, modules, kit, top, header):
    """The SPICE subcircuit text of a mapped module and the cell types it uses."""
    names = {}
    drivers = {}
    readers = []

    # name port nets
    ports = port_order(module, header)
    for port, bit, direction in ports:
        if isinstance(bit, str):
            raise ConversionError(f"port {port} is the constant {bit}; tie it with a kit cell (hilomap)")
        if bit in names:
            raise ConversionError(f"ports {names[bit]} and {port} are one net; buffer one of them (insbuf)")
        names[bit] = port
        if direction == "input":
            drivers[bit] = f"port {port}"
        else:
            readers.append((bit, f"port {port}"))

    def net(bit):
        return names.setdefault(bit, f"n{bit}")

    # connect cells in kit pin order
    lines = []
    used = set()
    for number, (cell_name, cell) in enumerate(module.get("cells", {}).items(), 1):
        kind = cell["type"]
        label = f"cell {cell_name} ({kind})"
        if kind not in kit:
            raise ConversionError(f"{label}: no subcircuit {kind} in the kit SPICE")
        connections = cell.get("connections", {})
        library_ports = modules.get(kind, {}).get("ports", {})
        directions = {pin: port["direction"] for pin, port in library_ports.items()}
        directions.update(cell.get("port_directions", {}))
        for pin in connections:
            if pin not in kit[kind].ports or pin in SUPPLY:
                raise ConversionError(f"{label}: pin {pin} is not a signal port of the kit subcircuit")

        pins = []
        for pin in kit[kind].ports:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
                continue
            # leave an unused output on its own node
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise ConversionError(f"{label}: kit pin {pin} is missing from the netlist connections")
                pins.append(net(f"{number}_{pin}"))
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise ConversionError(f"{label}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise ConversionError(f"{label}: pin {pin} is the constant {bit}; tie it with a kit cell (hilomap)")
            if pin not in directions:
                raise ConversionError(f"{label}: direction of pin {pin} is unknown")
            if directions[pin] == "output":
                if bit in drivers:
                    raise ConversionError(f"{label}: pin {pin} drives {describe(module, bit)}, already driven by {drivers[bit]}")
                drivers[bit] = label
            else:
                readers.append((bit, f"{label} pin {pin}"))
            pins.append(net(bit))
        lines.append(wrap(f"X{number} {' '.join(pins)} {kind}"))
        used.add(kind)

    # check drivers and name clashes
    for bit, reader in readers:
        if bit not in drivers:
            raise ConversionError(f"net {describe(module, bit)} read by {reader} has no driver")
    spelled = {}
    for name in list(names.values()) + ["vdd", "vss"]:
        if name.lower() in spelled:
            raise ConversionError(f"net name {name} is used twice (SPICE names ignore case)")
        spelled[name.lower()] = name

    subckt = wrap(f".subckt {top} {' '.join(port for port, _, _ in ports)} vdd vss")
    text = "\n".join([subckt] + lines + [f".ends {top}", ""])
    return text, used


def cell_library(kit, used):
    """Kit subcircuits of the used cell types and of the cells inside them."""
    wanted = []
    pending = sorted(used)
    while pending:
        name = pending.pop(0)
        if name in wanted or name not in kit:
            continue
        wanted.append(name)
        pending.extend(sorted(kit[name].children))
    return "\n\n".join(kit[name].text for name in sorted(wanted)) + "\n"


def wrap(line, width=100):
    words = line.split()
    rows = [words[0]]
    for word in words[1:]:
        if len(rows[-1]) + len(word) + 1 > width:
            rows.append("+ " + word)
        else:
            rows[-1] += " " + word
    return "\n".join(rows)


def run(netlist, rtl, kit_path, top, out, cells_out):
    module, modules = read_netlist(netlist, top)
    header = header_ports(rtl, top)
    kit = read_kit(kit_path)
    try:
        text, used = convert(module, modules, kit, top, header)
    except (KeyError, TypeError, AttributeError, IndexError) as error:
        raise ConversionError(f"{netlist}: unexpected netlist structure ({error!r})")

    # write both files once the conversion has succeeded
    origin = f"* {top} on sky130_fd_sc_hd cells, converted from {Path(netlist).name}\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(origin + "\n" + text)
    Path(cells_out).parent.mkdir(parents=True, exist_ok=True)
    Path(cells_out).write_text(f"* kit subcircuits used by {top}, copied from {Path(kit_path).name}\n\n"
                               + cell_library(kit, used))
    return len(module.get("cells", {})), sorted(used)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaoringstamp.yosys_spice",
                                     description="Convert a mapped Yosys JSON netlist into a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON (write_json) of the mapped, flattened design")
    parser.add_argument("--rtl", required=True, help="RTL source with the top module header, for the port order")
    parser.add_argument("--kit", required=True, help="kit SPICE file with the cell subcircuits")
    parser.add_argument("--top", required=True, help="top module name")
    parser.add_argument("--out", required=True, help="SPICE subcircuit to write")
    parser.add_argument("--cells", required=True, help="SPICE file for the used kit subcircuits")
    args = parser.parse_args(argv)

    print(f"yosys_spice: converting {args.top} from {args.netlist}", flush=True)
    try:
        count, used = run(args.netlist, args.rtl, args.kit, args.top, args.out, args.cells)
    except ConversionError as error:
        print(f"yosys_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"yosys_spice: wrote {args.out} ({count} cells) and {args.cells} ({len(used)} cell types)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
