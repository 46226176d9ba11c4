# Device widths of the ring schematic

import re

NUMBER = re.compile(r"\+?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
REFERENCE = re.compile(r"\{(\w+)\}")

# Each stage width is read from the devices that carry it, mostly through a default of
# sro_stage. Both halves are drawn as mirror images, so the devices of a pair must agree.
STAGE_DEVICES = dict(wmn=("xmna", "xmnb"), wmp=("xmpa", "xmpb"), wdn=("xdna", "xdnb"), wdp=("xdpa", "xdpb"),
                     wsn=("xsna", "xsnb"), wsp=("xspa", "xspb"), wen=("xenb",), wep=("xepa",),
                     holdn=("xhna",), holdp=("xhpb",), couplep=("xcpa", "xcpb"), couplen=("xcna", "xcnb"))
RELEASE_DEVICES = dict(sro_nor2=("xpa", "xpb", "xna", "xnb"), sro_ring=("xrelp", "xreln"))
DRIVER_DEVICES = ("xfcp", "xfcn", "xfip", "xfin", "xftp", "xftn")


class SizeError(ValueError):
    pass


def _statements(text):
    """Lower-case words of each statement, continuation lines joined and comments dropped."""
    statements = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    # close up the spaces around = and inside braces, so that each parameter is one word
    words = []
    for statement in statements:
        statement = re.sub(r"\s*=\s*", "=", statement)
        statement = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match[0]), statement)
        words.append(statement.split())
    return words


def subcircuits(text):
    """Each subcircuit's default parameters and devices, by name."""
    found, current = {}, None
    for words in _statements(text):
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2 or current is not None:
                raise SizeError(f"cannot read the subcircuit line {' '.join(words)!r}")
            if words[1] in found:
                raise SizeError(f".subckt {words[1]} is defined twice")
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = found[words[1]] = dict(defaults=defaults, devices={})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            if keyword in current["devices"]:
                raise SizeError(f"device {keyword} appears twice in one subcircuit")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            current["devices"][keyword] = dict(nodes=nodes, parameters=parameters)
    return found


def _subcircuit(circuits, name):
    if name not in circuits:
        raise SizeError(f".subckt {name} not found")
    return circuits[name]


def _number(text, where):
    if not NUMBER.fullmatch(text) or not float(text) > 0:
        raise SizeError(f"{where}: cannot read {text!r} as a width in um")
    return float(text)


def default(circuits, subckt, parameter):
    """A default parameter of a subcircuit, in um."""
    defaults = _subcircuit(circuits, subckt)["defaults"]
    if parameter not in defaults:
        raise SizeError(f".subckt {subckt} has no default for {parameter}")
    return _number(defaults[parameter], f".subckt {subckt} {parameter}")


def width(circuits, subckt, device):
    """The width of a device in um, a plain number or a default of its subcircuit through {name}."""
    devices = _subcircuit(circuits, subckt)["devices"]
    if device not in devices:
        raise SizeError(f".subckt {subckt} has no device {device}")
    value = devices[device]["parameters"].get("w")
    if value is None:
        raise SizeError(f"{subckt}.{device} has no width")
    reference = REFERENCE.fullmatch(value)
    if reference:
        return default(circuits, subckt, reference[1])
    return _number(value, f"{subckt}.{device} w")


def read(text):
    """Stage, release and driver widths of the ring, keyed as the layout uses them."""
    circuits = subcircuits(text)

    # Every stage is drawn from the defaults, so an instance may not override them.
    for subckt, circuit in circuits.items():
        for name, device in circuit["devices"].items():
            if device["nodes"][-1:] == ["sro_stage"] and device["parameters"]:
                raise SizeError(f"{subckt}.{name} sets parameters of sro_stage, which the layout draws from its defaults")

    stage = {}
    for key, devices in STAGE_DEVICES.items():
        widths = {width(circuits, "sro_stage", device) for device in devices}
        if len(widths) > 1:
            raise SizeError(f"sro_stage: {' and '.join(devices)} differ in width, but the halves are mirror images")
        stage[key] = widths.pop()

    release = {device: width(circuits, subckt, device) for subckt, devices in RELEASE_DEVICES.items() for device in devices}
    driver = {device: width(circuits, "sro_ring", device) for device in DRIVER_DEVICES}
    return stage, release, driver
