# Implant enclosure of diffusion and tap
#
# The kit's KLayout deck on this machine has no rule for nsd.5a or psd.5a, so the drawn ring is
# checked here: every edge of n+ (p+) diffusion or tap lies at least 0.125 um inside nsdm (psdm),
# except where it butts the other implant's diffusion or tap. Diffusion in no implant fails the check.
import sys

import klayout.db as db

DIFF, TAP = (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)
RULES = {"nsd.5a": (NSDM, PSDM), "psd.5a": (PSDM, NSDM)}
ENCLOSURE = 0.125


class CheckError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def errors(layout, cell):
    """(rule, x, y) in um of every edge that its implant encloses by less than ENCLOSURE."""
    diffusion = (region(layout, cell, DIFF) + region(layout, cell, TAP)).merged()
    if diffusion.is_empty():
        raise CheckError(f"cell {cell.name} holds no diffusion or tap")

    # refuse diffusion under neither implant, which no rule here would see
    bare = diffusion - region(layout, cell, NSDM) - region(layout, cell, PSDM)
    if not bare.is_empty():
        corner = bare.bbox().p1
        raise CheckError(f"cell {cell.name} has diffusion or tap in no implant, first at "
                         f"({corner.x * layout.dbu:.3f}, {corner.y * layout.dbu:.3f})")
    distance = int(round(ENCLOSURE / layout.dbu))
    found = []
    for rule, (own, other) in RULES.items():
        implant = region(layout, cell, own).merged()
        inside = diffusion & implant
        butted = (diffusion & region(layout, cell, other)).edges()

        # keep the parts of each short edge that do not butt the other implant's diffusion
        for pair in implant.enclosing_check(inside, distance, False, db.Metrics.Euclidian).each():
            for edge in (db.Edges([pair.second]) - butted).each():
                middle = edge.bbox().center()
                found.append((rule, middle.x * layout.dbu, middle.y * layout.dbu))
    return sorted(found)


def check(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} has no cell {name}")
    return errors(layout, cell)


def main(argv):
    if len(argv) != 3:
        print("usage: implant_check.py GDS CELL", file=sys.stderr)
        return 2
    path, name = argv[1], argv[2]
    try:
        found = check(path, name)
    except CheckError as error:
        print(f"implant check: error: {error}", file=sys.stderr)
        return 2
    for rule, x, y in found:
        print(f"{name}/{rule}: enclosure under {ENCLOSURE} um at ({x:.3f}, {y:.3f})")
    counts = ", ".join(f"{rule} {sum(1 for item in found if item[0] == rule)}" for rule in RULES)
    print(f"implant check of {name} in {path}: {counts} edges short")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
