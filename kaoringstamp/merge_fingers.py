# Merge the fingers of an extracted netlist

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# SPICE scale suffixes; Magic writes a perimeter over 1000 um as, for example, 1.42394k
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def _parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf]?)", value.lower()) if equals else None
        if not match:
            raise MergeError(f"line {line}: cannot read the parameter {word!r}")
        found[key.lower()] = float(match[1]) * SCALE[match[2]]
    return found


def merge(text):
    """The netlist with parallel fingers as one instance each, and tied-off dummies dropped.

    Fingers are merged where model, width, length, gate and bulk agree and drain and source
    join the same two nets, in either order. The merged instance takes m and the kit's mult,
    so that it draws one mismatch sample for the whole area, and each junction area or
    perimeter is the total on its own net shared over the m copies. A device whose drain, gate
    and source are one net carries no current and is dropped.
    Returns the text and the numbers of devices before and after.
    """
    lines, groups, order, kept_lines = text.splitlines(), defaultdict(list), [], []
    before = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or not any(MOS.fullmatch(word) for word in words[1:6]):
            kept_lines.append((number, line))
            continue
        before += 1
        if len(words) < 6 or not MOS.fullmatch(words[5]):
            raise MergeError(f"line {number}: a transistor needs drain, gate, source, bulk and model: {line.strip()}")
        drain, gate, source, bulk, model = words[1:6]
        values = _parameters(words[6:], number)
        if "w" not in values or "l" not in values:
            raise MergeError(f"line {number}: a transistor without w and l: {line.strip()}")
        if set(values) - {"w", "l", *JUNCTIONS}:
            raise MergeError(f"line {number}: unexpected parameters {sorted(set(values) - {'w', 'l', *JUNCTIONS})}")
        if drain == gate == source:
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, values["w"], values["l"])
        if key not in groups:
            order.append((number, key))
        groups[key].append((drain, source, values))

    devices = []
    for index, (number, key) in enumerate(order):
        model, gate, bulk, (first, second), width, length = key
        fingers = groups[key]
        area = {first: 0.0, second: 0.0}
        perimeter = {first: 0.0, second: 0.0}
        for drain, source, values in fingers:
            area[drain] += values.get("ad", 0.0)
            perimeter[drain] += values.get("pd", 0.0)
            area[source] += values.get("as", 0.0)
            perimeter[source] += values.get("ps", 0.0)
        count = len(fingers)
        if first == second:
            # both ends on one net: share its total between them
            area[first] /= 2
            perimeter[first] /= 2
            drain_area, source_area = area[first], area[first]
            drain_perimeter, source_perimeter = perimeter[first], perimeter[first]
        else:
            drain_area, source_area = area[first], area[second]
            drain_perimeter, source_perimeter = perimeter[first], perimeter[second]
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        devices.append((number, f"Xm{index} {first} {gate} {second} {bulk} {model} w={width:.6g} l={length:.6g}"
                                f" ad={drain_area / count:.8g} as={source_area / count:.8g}"
                                f" pd={drain_perimeter / count:.8g} ps={source_perimeter / count:.8g}{multiplier}"))
    if before == 0:
        raise MergeError("the netlist holds no kit transistor")

    # devices go where the first of their fingers stood
    placed = sorted(kept_lines + devices, key=lambda item: item[0])
    return "\n".join(line for _, line in placed) + "\n", before, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaoringstamp.merge_fingers",
                                     description="Merge the parallel fingers of an extracted netlist and drop tied-off dummies.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.extracted.read_text())
    except (MergeError, OSError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* Generated by kaoringstamp.merge_fingers from {args.extracted.name}: parallel fingers merged\n" + text)
    print(f"merge_fingers: {before} transistors in {args.extracted}, {after} after merging, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
