# Fast lines of the extracted ring as RC ladders

import re

LINES = {"fast_line": "sn", "fast_line_b": "sp"}


def read_layout_log(text):
    """Stage order along the row, and each fast line's resistance to its farthest switch in Ohm, from the layout script."""
    order = re.search(r"order \[([0-9, ]+)\]", text)
    if not order:
        raise ValueError("the layout log gives no stage order")
    stages = [int(number) for number in order[1].split(",")]
    if sorted(stages) != list(range(len(stages))):
        raise ValueError(f"the stage order {stages} is not a permutation")
    ohms = {}
    for net in LINES:
        found = re.search(rf"^{net}: .*?, R ([0-9.]+) ohm", text, re.M)
        if not found:
            raise ValueError(f"the layout log gives no resistance for {net}")
        ohms[net] = float(found[1])
    return stages, ohms


def ladder(text, stages, ohms):
    """The netlist with each fast line split into one node a slot, joined by equal resistors from the middle.

    The driver stays on the middle slot's node. A stage's switch gates move to its slot's node.
    The line's capacitance to the supplies is shared equally among the nodes, a coupling
    capacitor to a stage's own net moves to that stage's slot, and any other stays in the middle.
    """
    slots = len(stages)
    middle = slots // 2
    position = {stage: slot for slot, stage in enumerate(stages)}

    def node(net, slot):
        return net if slot == middle else f"{net}_slot{slot}"

    lines, moved = [], {net: set() for net in LINES}
    supplies = {net: {} for net in LINES}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and words[2] in LINES:
            net = words[2]
            found = re.search(rf"xstage(\d+)_{LINES[net]}[ab]\b", line)
            if found:
                slot = position[int(found[1])]
                words[2] = node(net, slot)
                moved[net].add(int(found[1]))
                line = " ".join(words)
        elif words and words[0].lower().startswith("c") and len(words) >= 4 and (words[1] in LINES or words[2] in LINES):
            net = words[1] if words[1] in LINES else words[2]
            other = words[2] if net == words[1] else words[1]
            if other in ("vdd", "vss"):
                supplies[net][other] = supplies[net].get(other, 0.0) + float(words[3])
                continue
            found = re.fullmatch(r"(?:xstage(\d+)_\w+|[ab](\d+))", other)
            if found:
                stage = int(found[1] or found[2])
                words[1 if words[1] == net else 2] = node(net, position[stage])
                line = " ".join(words)
        lines.append(line)
    for net, found in moved.items():
        if found != set(stages):
            raise ValueError(f"{net} reaches the switches of stages {sorted(found)}, every stage is expected")

    # resistors outward from the middle, the farthest switch at the full resistance
    # the ladder closes the ring's own subcircuit, which need not be the last in the file
    start = next((index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+sro_ring\s", line)), None)
    if start is None:
        raise ValueError("the netlist holds no subcircuit sro_ring")
    ends = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    segment = {net: resistance / max(middle, slots - 1 - middle) for net, resistance in ohms.items()}
    added = []
    for net, rails in supplies.items():
        for rail, farads in rails.items():
            added += [f"cladder_{net}_{rail}_{slot} {node(net, slot)} {rail} {farads / slots:.6g}" for slot in range(slots)]
    for net in LINES:
        for slot in range(slots - 1):
            added.append(f"rladder_{net}_{slot} {node(net, slot)} {node(net, slot + 1)} {segment[net]:.6g}")
    return "\n".join(lines[:ends] + added + lines[ends:]) + "\n"
