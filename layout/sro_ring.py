# sro_ring layout
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import ring_sizes  # noqa: E402

SCHEMATIC = "spice/sro_ring.spice"

LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
             mcon=(67, 44), met1=(68, 20), via=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20),
             nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), lvtn=(125, 44))
LABEL = dict(met1=(68, 5), met2=(69, 5), met3=(70, 5))

# Wire figures at the maximum corner, from Magic's sky130A.tech extraction rules (style
# ngspice, variant hrhc): sheet resistance in ohm/sq, area capacitance over the largest
# neighbour below (met1 for met2, met2 for met3), fringe to it, and sidewall coupling at
# minimum spacing, all in aF/um2 or aF/um. Every edge takes both fringe and sidewall.
WIRE = dict(met2=dict(ohm=0.145, area=313.0, fringe=102.37, sidewall=40.2),
            met3=dict(ohm=0.056, area=131.0, fringe=82.67, sidewall=60.6))
VIA2_OHM = 8.0
RC_LIMIT_PS = 2.0

# Row geometry in um, a half stage drawn from its vss edge up to the shared ntap.
# The p-side poly contacts sit 25 nm further from their diffusion than the n-side ones,
# because Magic asks 0.235 um from a poly contact to p diffusion (licon.9 + psdm.5a).
# The p row is 3 um tall, so that the wide p devices take few fingers and the stage stays
# narrow, which keeps the ring tracks and the fast lines short.
TAP = (0.13, 0.39)
N_TOP, N_TALLEST = 1.96, 1.30
P_BOTTOM, P_TALLEST = 3.055, 3.00
N_PAD, P_PAD = N_TOP + 0.295, P_BOTTOM - 0.32
NWELL = 2.50
CENTRE = P_BOTTOM + P_TALLEST + 0.425
H = 2 * CENTRE
N_TRACK = dict(out=1.62, sn=1.22, vnb=0.82)
P_TRACK = dict(out=3.25, sp=3.85, vpa=4.45)
MARGIN, GAP = 0.15, 0.30

# Run a tap strip's implant past the cell sides, so that it still encloses the tap by 0.125 um
# (nsd.5a, psd.5a) at a row end. Between abutting cells the two implants merge.
IMPLANT_END = 0.125

# Ring wiring on met3, below the centre for half B and mirrored for half A. From the centre
# out: a vss shield, the rightward track, the leftward track, a vss shield and the fast line.
# Every ring track thus has a shield on one side and another ring track on the other, at the
# same gap, and the fast lines never face a ring track. The tracks are minimum width at a
# 1 um gap, to keep their sidewall coupling small.
FAST_Y, FAST_WIDTH, DROP_WIDTH = 1.60, 1.0, 0.90
SWITCH_WIDTH, SWITCH_CUTS = 0.40, 2
TRACK_WIDTH, TRACK_PITCH = 0.30, 1.30
RIGHTWARD_Y = CENTRE - TRACK_PITCH
LEFTWARD_Y = CENTRE - 2 * TRACK_PITCH
SHIELD_Y = (CENTRE - 3 * TRACK_PITCH, CENTRE, CENTRE + 3 * TRACK_PITCH)

# A fast line is drawn at its narrowest width that meets the RC limit. It widens away from the
# centre, so that its gap to the shield and its switch cuts at FAST_Y stay where they are, and
# its drop cuts sit in as many rows as its width holds.
LINE_WIDTHS = [round(FAST_WIDTH + 0.1 * step, 2) for step in range(11)]

# Offset of the output stubs from the input. It leaves 0.42 um between the two track ends at a
# stage, over the 0.3 um met3 spacing.
STUB = 0.72
SLOTS = 17
LIFT = H - 0.52

# Ring order along the row, from the left. Stages 0 to 7 run leftward on even slots from the
# right end and stages 8 to 14 come back on odd slots, so every connection spans two pitches.
# Stage 0 sits at the right end, so that the spur of the turn into it runs over stage 0's wires
# rather than over the sending stage's own.
ORDER = list(reversed([number for pair in zip(range(8), range(14, 7, -1)) for number in pair] + [7]))

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYER[layer])).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*LABEL[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def place(parent, cell, x, y, mirror=False):
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(x), nm(y))))


def via1(cell, x, y, pad=True):
    square(cell, "via", x, y, 0.15)
    square(cell, "met2", x, y, 0.30, 0.32)
    if pad:
        square(cell, "met1", x, y, 0.32)


def via2(cell, x, y, cuts=1):
    """Cuts in a column, 0.4 um apart, with a landing on met3 wide enough for a minimum track."""
    for index in range(cuts):
        square(cell, "via2", x, y + 0.4 * (index - (cuts - 1) / 2), 0.20)
    square(cell, "met2", x, y, 0.30, 0.37 + 0.4 * (cuts - 1))
    square(cell, "met3", x, y, 0.33, 0.33 + 0.4 * (cuts - 1))


def vertical(cell, x, y1, y2, width=0.30):
    box(cell, "met2", x - width / 2, y1, x + width / 2, y2)


def gate_contact(cell, x, y):
    square(cell, "poly", x, y, 0.33, 0.27)
    square(cell, "licon", x, y, 0.17)
    square(cell, "li", x, y, 0.35, 0.17)
    square(cell, "mcon", x, y, 0.17)
    square(cell, "met1", x, y, 0.32)


def split(width, tallest):
    """Fingers of equal width on the 5 nm grid that add up to width."""
    fingers = math.ceil(width / tallest - 1e-9)
    while abs(width / fingers * 200 - round(width / fingers * 200)) > 1e-6:
        fingers += 1
    return fingers, round(width / fingers, 3)


def span(width, tallest):
    return 0.30 + 0.43 * split(width, tallest)[0]


def tap_strip(cell, kind, y, width):
    """Tap with li, contacts and its met1 rail, across the whole cell."""
    box(cell, "tap", 0, y - 0.13, width, y + 0.13)
    box(cell, "li", 0, y - 0.13, width, y + 0.13)
    box(cell, "met1", 0, y - 0.25 if kind == "n" else 0, width, y + 0.25 if kind == "n" else 0.50)
    x = 0.24
    while x <= width - 0.24:
        square(cell, "licon", x, y, 0.17)
        square(cell, "mcon", x, y, 0.17)
        x += 0.48


def centre(cell, y, width):
    """The ntap and vdd rail between two p rows."""
    tap_strip(cell, "n", y, width)
    box(cell, "nsdm", -IMPLANT_END, y - 0.275, width + IMPLANT_END, y + 0.275)

    # Extend the nwell past the cell sides, so that the row's end devices keep 0.18 um of it.
    box(cell, "nwell", -0.2, y - 0.33, width + 0.2, y + 0.33)


class Rows:
    """An n row and a p row facing each other across the gate band, from a vss edge up to CENTRE."""

    def __init__(self, cell, width, tie=False, rail=True, tracks=(N_TRACK, P_TRACK)):
        self.cell, self.width, self.tie, self.rail = cell, width, tie, rail
        self.tracks = dict(n=tracks[0], p=tracks[1])
        self.reach = dict(n={}, p={})

    def device(self, x, kind, width, source, drain, reach=()):
        """Fingers with alternate source and drain strips; the gate bar lies in the band."""
        fingers, finger = split(width, N_TALLEST if kind == "n" else P_TALLEST)
        if kind == "n":
            y1, y2, pad, far = N_TOP - finger, N_TOP, N_PAD, N_TOP - finger - 0.13
        else:
            y1, y2, pad, far = P_BOTTOM, P_BOTTOM + finger, P_PAD, P_BOTTOM + finger + 0.13
        right = x + 0.30 + 0.43 * fingers
        box(self.cell, "diff", x, y1, right, y2)
        gates = [x + 0.29 + 0.43 * index for index in range(fingers)]
        for gate in gates:
            box(self.cell, "poly", gate, far, gate + 0.15, pad)
        ends = gates + [gates[-1] + 0.15] + [edge for middle in reach for edge in (middle - 0.165, middle + 0.165)]
        box(self.cell, "poly", min(ends), pad - 0.135, max(ends), pad + 0.135)

        # contact every source and drain strip
        count = int((finger - 0.12 + 0.17) / 0.34 + 1e-9)
        start = y1 + 0.06 + math.floor((finger - 0.12 - (count * 0.34 - 0.17)) / 2 * 200 + 1e-9) / 200
        for index in range(fingers + 1):
            strip_x = x + 0.15 + 0.43 * index
            for row in range(count):
                square(self.cell, "licon", strip_x, start + 0.085 + 0.34 * row, 0.17)
            self.strip(kind, strip_x, (source, drain)[index % 2], start - 0.08, start + count * 0.34 - 0.17 + 0.08)
        return right

    def strip(self, kind, x, net, y1, y2):
        """An li strip, run into its tap or dropped onto its track."""
        if self.tie or net in ("vss", "vdd"):
            y1, y2 = (sum(TAP) / 2, y2) if kind == "n" else (y1, CENTRE)
        else:
            y = self.tracks[kind][net]
            y1, y2 = min(y1, y - 0.085), max(y2, y + 0.085)
            square(self.cell, "mcon", x, y, 0.17)
            self.touch(kind, net, x)
        box(self.cell, "li", x - 0.085, y1, x + 0.085, y2)

    def touch(self, kind, net, x, via=False):
        self.reach[kind].setdefault(net, []).append(x)
        if via:
            via1(self.cell, x, self.tracks[kind][net], pad=False)

    def gate(self, x, kinds=("n", "p")):
        """Gate contacts in the band, joined, or in a dummy each tied to its own rail."""
        for kind in kinds:
            y = N_PAD if kind == "n" else P_PAD
            gate_contact(self.cell, x, y)
            if self.tie:
                box(self.cell, "met1", x - 0.16, 0.25 if kind == "n" else y, x + 0.16, y if kind == "n" else CENTRE)
        if len(kinds) == 2 and not self.tie:
            box(self.cell, "met1", x - 0.16, N_PAD - 0.16, x + 0.16, P_PAD + 0.16)

    def finish(self):
        for kind, nets in self.reach.items():
            for net, xs in nets.items():
                y = self.tracks[kind][net]
                box(self.cell, "met1", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
        if self.rail:
            tap_strip(self.cell, "p", sum(TAP) / 2, self.width)
            box(self.cell, "psdm", -IMPLANT_END, 0, self.width + IMPLANT_END, 0.52)
        box(self.cell, "nsdm", 0, 0.52, self.width, N_TOP + 0.125)
        box(self.cell, "npc", 0, N_TOP + 0.11, self.width, P_BOTTOM - 0.11)
        box(self.cell, "nwell", -0.2, NWELL, self.width + 0.2, CENTRE)
        box(self.cell, "psdm", 0, P_BOTTOM - 0.125, self.width, CENTRE - 0.275)


class Plan:
    """Columns of a stage, left to right, and the x of every vertical wire in it."""

    def __init__(self, sizes):
        self.sizes = sizes
        widths = [max(span(sizes["wmp"], P_TALLEST), span(sizes["wmn"], N_TALLEST)),
                  max(span(sizes["wdp"], P_TALLEST), span(sizes["wdn"], N_TALLEST)),
                  max(span(sizes["wsp"], P_TALLEST), span(sizes["wsn"], N_TALLEST), 1.16),
                  max(span(sizes["wep"], P_TALLEST), span(sizes["wen"], N_TALLEST), span(sizes["holdp"], P_TALLEST),
                      span(sizes["holdn"], N_TALLEST), 3.20),
                  max(span(sizes["couplep"], P_TALLEST), span(sizes["couplen"], N_TALLEST), 1.00)]
        self.columns, x = [], MARGIN
        for column in widths:
            self.columns.append(x)
            x += column + GAP
        self.width = round(x - GAP + MARGIN, 3)
        self.input = self.columns[1] - GAP / 2
        self.fast = self.columns[2] + 0.365
        self.fastb = self.fast + SWITCH_WIDTH + 0.16
        self.release = self.columns[3] + 0.365
        self.releaseb = self.release + 0.60
        self.couple = self.columns[4] + 0.365

        # Space outa and outb 0.8 um apart. They swing in antiphase along the whole stage, so
        # their coupling counts twice.
        self.out_a, self.out_b = self.couple - 0.40, self.couple + 0.40

        # Take each output up on a stub either side of the input, so that a connection leaving
        # rightward or leftward spans the same length.
        self.out_left, self.out_right = self.input - STUB, self.input + STUB

        # place supply straps in the top cell between the right stub and the switch wire
        self.strap = round((self.out_right + self.fast) / 2 * 200) / 200


def half(name, plan, side, tie):
    """Half A or B of a stage, drawn with its vss edge at y = 0."""
    cell = layout.create_cell(name)
    rows = Rows(cell, plan.width, tie)
    sizes, a = plan.sizes, side == "a"
    inverter, driver, switch, enable, couple = plan.columns
    supply_p, supply_n = ("vpa", "vss") if a else ("vdd", "vnb")

    # draw the main inverter and fast branch
    rows.device(inverter, "p", sizes["wmp"], supply_p, "out", [plan.input])
    rows.device(inverter, "n", sizes["wmn"], supply_n, "out", [plan.input])
    rows.device(driver, "p", sizes["wdp"], "sp", "out", [plan.input])
    rows.device(driver, "n", sizes["wdn"], "sn", "out", [plan.input])
    rows.device(switch, "p", sizes["wsp"], supply_p, "sp", [plan.fastb])
    rows.device(switch, "n", sizes["wsn"], supply_n, "sn", [plan.fast])

    # draw the supply enable and hold
    if a:
        rows.device(enable, "p", sizes["wep"], "vdd", "vpa", [plan.release])
        rows.device(enable, "n", sizes["holdn"], "vss", "out", [plan.release])
    else:
        rows.device(enable, "p", sizes["holdp"], "vdd", "out", [plan.release])
        rows.device(enable, "n", sizes["wen"], "vss", "vnb", [plan.release])

    # draw the cross-coupling pair
    rows.device(couple, "p", sizes["couplep"], "vdd", "out", [plan.couple])
    rows.device(couple, "n", sizes["couplen"], "vss", "out", [plan.couple])

    # contact the gates and take them to the stage's wires
    rows.gate(plan.input)
    rows.gate(plan.fast, ["n"])
    rows.gate(plan.fastb, ["p"])
    rows.gate(plan.release)
    rows.gate(plan.couple)

    # Contact the gate wires in a dummy too, where the tied-off gates take them to the rails.
    via1(cell, plan.input, P_PAD)
    via1(cell, plan.fast, N_PAD)
    via1(cell, plan.fastb, P_PAD)
    if not a:
        via1(cell, plan.release, P_PAD)
    if not tie:
        own, other = (plan.out_a, plan.out_b) if a else (plan.out_b, plan.out_a)
        if a:
            box(cell, "met1", plan.release - 0.16, N_PAD - 0.16, plan.releaseb + 0.16, N_PAD + 0.16)
            via1(cell, plan.releaseb, N_PAD)
        box(cell, "met1", min(other, plan.couple) - 0.16, N_PAD - 0.16, max(other, plan.couple) + 0.16, N_PAD + 0.16)
        via1(cell, other, N_PAD)
        rows.touch("n", "out", own, via=True)
        rows.touch("p", "out", own, via=True)
        rows.touch("p", "out", plan.out_left, via=True)
        rows.touch("p", "out", plan.out_right, via=True)
    rows.finish()
    return cell


def switch_span(pad, line):
    """Ends of the met2 wire joining a pair of switch gates to its fast line."""
    return min(pad - 0.16, H - pad - 0.16, line - 0.385), max(pad + 0.16, H - pad + 0.16, line + 0.385)


def stage(name, plan, tie=False):
    """Half B below, half A mirrored above, sharing the ntap. A dummy has every device tied off
    and the same wires as a stage, tied to the rails, so that the end stages and the ring tracks
    over it see what they see over a stage."""
    cell = layout.create_cell(name)
    place(cell, half(name + "_b", plan, "b", tie), 0, 0)
    place(cell, half(name + "_a", plan, "a", tie), 0, H, mirror=True)
    centre(cell, CENTRE, plan.width)

    # join each output to the other half's coupling gate
    vertical(cell, plan.out_a, N_PAD - 0.16, H - N_TRACK["out"] + 0.16)
    vertical(cell, plan.out_b, N_TRACK["out"] - 0.16, H - N_PAD + 0.16)

    # Run the input and both output stubs across both ring tracks, half A as the mirror image,
    # so that a track passing over any stage crosses the same three wires.
    for name in ("input", "out_left", "out_right"):
        bottom = P_PAD if name == "input" else P_TRACK["out"]
        vertical(cell, getattr(plan, name), bottom - 0.16, RIGHTWARD_Y + 0.185)
        vertical(cell, getattr(plan, name), H - RIGHTWARD_Y - 0.185, H - bottom + 0.16)

    # join the switch gates of both halves, and run the release gates to the top edge
    vertical(cell, plan.fast, *switch_span(N_PAD, FAST_Y), SWITCH_WIDTH)
    vertical(cell, plan.fastb, *switch_span(P_PAD, H - FAST_Y), SWITCH_WIDTH)
    vertical(cell, plan.release, P_PAD - 0.16, H)
    vertical(cell, plan.releaseb, H - N_PAD - 0.16, H)

    # tie a dummy's output wires to vdd and its releaseb wire to vss
    if tie:
        for x in (plan.out_left, plan.out_right):
            vertical(cell, x, RIGHTWARD_Y, H - RIGHTWARD_Y)
        for x in (plan.out_left, plan.out_right, plan.out_a, plan.out_b):
            via1(cell, x, CENTRE)
        via1(cell, plan.releaseb, H - 0.25)
    return cell


def block(name, width, devices, gates, tracks):
    """A row pair stacked on the ring's top vss rail, with its own ntap and vdd rail."""
    cell = layout.create_cell(name)
    rows = Rows(cell, width, rail=False, tracks=tracks)
    for device in devices:
        rows.device(*device)
    for x in gates:
        rows.gate(x)
    centre(cell, CENTRE, width)
    return cell, rows


def release_block(plan, widths):
    """Release NOR and inverter, with the inverter's gate over stage 0's releaseb wire."""
    tracks = (dict(releaseb=1.62, release=1.22), dict(releaseb=3.25, mid=3.65, release=4.05))
    start = MARGIN
    run = start + span(widths["xna"], N_TALLEST) + 0.50
    invert = run + max(span(widths["xnb"], N_TALLEST), span(widths["xpb"], P_TALLEST)) + GAP
    width = invert + max(span(widths["xreln"], N_TALLEST), span(widths["xrelp"], P_TALLEST)) + MARGIN
    offset = plan.releaseb - (invert + 0.365)
    release = plan.release - offset
    cell, rows = block("sro_release", width, [
        (start, "n", widths["xna"], "vss", "releaseb"),
        (start, "p", widths["xpa"], "vdd", "mid"),
        (run, "n", widths["xnb"], "vss", "releaseb"),
        (run, "p", widths["xpb"], "mid", "releaseb"),
        (invert, "n", widths["xreln"], "vss", "release"),
        (invert, "p", widths["xrelp"], "vdd", "release")],
        [start + 0.365, run + 0.365, invert + 0.365], tracks)

    # cover the start_fast input device with the low-threshold implant
    fingers, finger = split(widths["xna"], N_TALLEST)
    box(cell, "lvtn", start - 0.18, N_TOP - finger - 0.18, start + 0.30 + 0.43 * fingers + 0.18, N_TOP + 0.18)

    # run releaseb and release down to stage 0
    via1(cell, invert + 0.365, P_PAD)
    for kind in ("n", "p"):
        rows.touch(kind, "releaseb", invert + 0.365, via=True)
        rows.touch(kind, "release", release, via=True)
    vertical(cell, invert + 0.365, 0.52, tracks[1]["releaseb"] + 0.16)
    vertical(cell, release, 0.52, tracks[1]["release"] + 0.16)
    rows.finish()
    return cell, offset, dict(start_fast=start + 0.365, run=run + 0.365)


def driver_block(plan, widths):
    """Fast-line drivers, with their output wires dropping into the stage beside its releaseb wire."""
    tracks = (dict(fast_line_b=1.62, fast_in_b=1.22, fast_line=0.82), dict(fast_line_b=3.25, fast_in_b=3.65, fast_line=4.05))
    first = MARGIN
    second = first + max(span(widths["xfcn"], N_TALLEST), span(widths["xfcp"], P_TALLEST)) + GAP
    third = second + max(span(widths["xfin"], N_TALLEST), span(widths["xfip"], P_TALLEST)) + GAP
    fast = second - GAP / 2
    inner = third + 0.365 + 0.43 * (max(split(widths["xftp"], P_TALLEST)[0], split(widths["xftn"], N_TALLEST)[0]) - 1)
    offset = plan.releaseb - 0.10 - inner
    drops = dict(fast_line=plan.releaseb + 0.85 - offset, fast_line_b=plan.releaseb + 1.95 - offset)
    supply = plan.strap - offset
    assert plan.releaseb + 1.95 + DROP_WIDTH / 2 + 0.30 <= plan.out_a - 0.15, "enable column too narrow for the driver wires"
    cell, rows = block("sro_driver", drops["fast_line_b"] + 0.60, [
        (first, "n", widths["xfcn"], "vss", "fast_line_b", [fast]),
        (first, "p", widths["xfcp"], "vdd", "fast_line_b", [fast]),
        (second, "n", widths["xfin"], "vss", "fast_in_b", [fast]),
        (second, "p", widths["xfip"], "vdd", "fast_in_b", [fast]),
        (third, "n", widths["xftn"], "vss", "fast_line", [inner]),
        (third, "p", widths["xftp"], "vdd", "fast_line", [inner])],
        [fast, inner], tracks)

    # join fast_in_b to the second inverter's gates, and reach the output tracks
    via1(cell, inner, P_PAD)
    for kind in ("n", "p"):
        rows.touch(kind, "fast_in_b", inner, via=True)
        for net, x in drops.items():
            rows.touch(kind, net, x, via=True)
    vertical(cell, inner, tracks[0]["fast_in_b"] - 0.16, tracks[1]["fast_in_b"] + 0.16)
    rows.finish()
    via1(cell, supply, CENTRE)
    tops = {net: tracks[1][net] for net in drops}
    return cell, offset, drops, tops, supply, fast


def wire(metal, length, width):
    """Resistance in ohm and capacitance in fF of a straight wire."""
    figures = WIRE[metal]
    farads = length * (figures["area"] * width + 2 * figures["fringe"] + 2 * figures["sidewall"]) * 1e-18
    return figures["ohm"] * length / width, farads * 1e15


def track(cell, y, x1, x2):
    """A met3 ring track in half B and its mirror image in half A."""
    for centre in (y, H - y):
        box(cell, "met3", x1, centre - TRACK_WIDTH / 2, x2, centre + TRACK_WIDTH / 2)


def fast_line(net, width):
    """Bottom and top edge of a fast line, and the rows of drop cuts that it holds."""
    inner = FAST_Y + FAST_WIDTH / 2
    bottom, top = (inner - width, inner) if net == "fast_line" else (H - inner, H - inner + width)
    return bottom, top, int((width - 0.33) / 0.4 + 1e-9) + 1


def line_rc(net, width, x, drop_top, gates, length):
    """R in ohm from the driver to the farthest gate contact, C in fF of the whole line, its stage
    wires and its drop, and that gate's distance in um. R times C bounds the Elmore delay."""
    y, pad = (FAST_Y, N_PAD) if net == "fast_line" else (H - FAST_Y, P_PAD)
    bottom, top_edge, cuts = fast_line(net, width)
    far = max(abs(gate - x) for gate in gates)
    low, high = switch_span(pad, y)
    drop = wire("met2", drop_top - (bottom + top_edge) / 2, DROP_WIDTH)
    line = wire("met3", far, width)
    reach = wire("met2", max(abs(y - pad), abs(y - (H - pad))), SWITCH_WIDTH)
    resistance = drop[0] + line[0] + reach[0] + VIA2_OHM / (2 * cuts) + VIA2_OHM / (2 * SWITCH_CUTS)
    capacitance = drop[1] + wire("met3", length, width)[1] + len(gates) * wire("met2", high - low, SWITCH_WIDTH)[1]
    return resistance, capacitance, far


def connections(origins, plans, pitch):
    """Track, extent and via places of every stage-to-stage connection in half B."""
    span = 2 * pitch - STUB
    first, last = min(origins.values()), max(origins.values())
    routes = {}
    for number, sender in origins.items():
        following = (number + 1) % len(origins)
        receiver = origins[following]
        end = receiver + plans[following].input
        if receiver > sender:
            y, start = RIGHTWARD_Y, sender + plans[number].out_right
        else:
            y, start = LEFTWARD_Y, sender + plans[number].out_left

        # Pad the one-pitch turns at the row ends with a dead-end spur on the same track, run
        # out towards the row end, so that they carry as much wire as the two-pitch connections.
        left, right = sorted((start, end))
        spur = span - (right - left)
        if first in (sender, receiver) and spur > 0:
            left -= spur
        elif last in (sender, receiver) and spur > 0:
            right += spur
        routes[number] = y, (left, right), (start, end)
    return routes


def main(path, schematic):
    # read every device width from the schematic
    try:
        sizes, release_widths, driver_widths = ring_sizes.read(Path(schematic).read_text())
    except (OSError, ring_sizes.SizeError) as error:
        print(f"error: widths from {schematic}: {error}", file=sys.stderr)
        return 2
    print(f"widths from {schematic}: " + " ".join(f"{name}={value:g}" for name, value in sizes.items()))

    plan = Plan(sizes)
    pitch = plan.width
    stage_cell = stage("sro_stage", plan)
    dummy_cell = stage("sro_dummy", plan, tie=True)
    top = layout.create_cell("sro_ring")
    length = SLOTS * pitch

    # place the stages in one row, with a dummy at each end
    print(f"placing 15 stages and 2 dummies at a {pitch:.2f} um pitch, order {ORDER}")
    origins, plans, straps = {}, {}, []
    for slot in range(SLOTS):
        x = slot * pitch
        if slot in (0, SLOTS - 1):
            place(top, dummy_cell, x, 0)
            # Join the two vss rails by metal here, or every source on the top rail counts as fed
            # through the substrate alone.
            strap = x + plan.strap
            vertical(top, strap, 0.09, H - 0.09, 0.40)
            via1(top, strap, 0.25, pad=False)
            via1(top, strap, H - 0.25, pad=False)
            straps.append(strap)
            continue
        number = ORDER[slot - 1]
        place(top, stage_cell, x, 0)
        origins[number] = x
        plans[number] = plan
        if number:
            # tie release high and releaseb low
            via1(top, x + plan.release, CENTRE, pad=False)
            via1(top, x + plan.releaseb, H - 0.25, pad=False)
    origins = dict(sorted(origins.items()))

    # draw the shields along the row, tied to vss at the dummies
    for y in SHIELD_Y:
        box(top, "met3", 0, y - TRACK_WIDTH / 2, length, y + TRACK_WIDTH / 2)
        for strap in straps:
            via2(top, strap, y)

    # Join the switch gates to the fast lines, each through two columns of cuts, the second on
    # the side away from the other switch wire.
    for number, x in origins.items():
        fast, fastb = x + plans[number].fast, x + plans[number].fastb
        for side in (0, 0.40):
            via2(top, fast - side, FAST_Y, cuts=SWITCH_CUTS)
            via2(top, fastb + side, H - FAST_Y, cuts=SWITCH_CUTS)
        box(top, "met2", fast - 0.55, FAST_Y - 0.385, fast, FAST_Y + 0.385)
        box(top, "met2", fastb, H - FAST_Y - 0.385, fastb + 0.55, H - FAST_Y + 0.385)

    # route every stage's outputs to the next stage's inputs
    print("routing the ring, leftward on even slots and back on odd slots")
    spans = []
    routes = connections(origins, plans, pitch)
    for number, (y, (left, right), vias) in routes.items():
        track(top, y, left - TRACK_WIDTH / 2, right + TRACK_WIDTH / 2)
        for x in vias:
            via2(top, x, y)
            via2(top, x, H - y)
        spans.append(right - left)
    print(f"stage-to-stage tracks {min(spans):.2f} to {max(spans):.2f} um, via to via or via to spur end")
    assert max(spans) - min(spans) < 0.002, "ring connections differ in length"

    # Fill the other track beside the spurs with vss up to the row ends, so that a spur sees a
    # neighbour at the same gap as every other ring track does.
    spurred = {y for y, (left, right), (start, end) in routes.values() if right - left > abs(end - start) + 0.002}
    for y in {RIGHTWARD_Y, LEFTWARD_Y} - spurred:
        ends = [extent for other, extent, _ in routes.values() if other == y]
        gap = plan.out_right - plan.input - TRACK_WIDTH
        track(top, y, 0, min(left for left, _ in ends) - TRACK_WIDTH / 2 - gap)
        track(top, y, max(right for _, right in ends) + TRACK_WIDTH / 2 + gap, length)
        for strap in straps:
            via2(top, strap, y)
            via2(top, strap, H - y)

    # take tap and tapb out of stage 0 as mirror images
    zero = origins[0]
    vertical(top, zero + plan.out_a, H - N_TRACK["out"], H)
    vertical(top, zero + plan.out_b, 0, N_TRACK["out"])
    label(top, "met2", "tap", zero + plan.out_a, H - 0.15)
    label(top, "met2", "tapb", zero + plan.out_b, 0.15)

    # stack the release gate on stage 0, with its own vdd strap
    middle = origins[ORDER[7]]
    print(f"placing the release gate on stage 0 and the fast drivers on stage {ORDER[7]}, mid-row")
    release_cell, offset, inputs = release_block(plan, release_widths)
    place(top, release_cell, zero + offset, LIFT)
    for name, x in inputs.items():
        label(top, "met1", name, zero + offset + x, LIFT + N_PAD)
    supply = zero + plan.strap
    vertical(top, supply, CENTRE - 0.16, LIFT + CENTRE + 0.16, 0.40)
    via1(top, supply, CENTRE)
    via1(top, supply, LIFT + CENTRE)

    # stack the fast drivers on the middle stage
    driver_cell, offset, drops, tops, supply, fast = driver_block(plan, driver_widths)
    place(top, driver_cell, middle + offset, LIFT)
    label(top, "met1", "fast", middle + offset + fast, LIFT + N_PAD)
    vertical(top, middle + offset + supply, CENTRE - 0.16, LIFT + CENTRE + 0.16, 0.40)
    via1(top, middle + offset + supply, CENTRE)
    drops = {net: middle + offset + x for net, x in drops.items()}
    tops = {net: LIFT + y for net, y in tops.items()}
    gates = {net: [x + getattr(plans[number], gate) for number, x in origins.items()]
             for net, gate in (("fast_line", "fast"), ("fast_line_b", "fastb"))}

    # size the fast lines
    for width in LINE_WIDTHS:
        figures = {net: line_rc(net, width, drops[net], tops[net], gates[net], length - 2 * pitch) for net in drops}
        delays = [resistance * capacitance * 1e-3 for resistance, capacitance, _ in figures.values()]
        if max(delays) <= RC_LIMIT_PS:
            break
    print(f"fast lines {width:.1f} um wide")

    # draw the fast lines and drop the driver outputs onto them
    for (net, x), delay in zip(drops.items(), delays):
        bottom, top_edge, cuts = fast_line(net, width)
        box(top, "met3", pitch, bottom, length - pitch, top_edge)
        centre = (bottom + top_edge) / 2
        vertical(top, x, centre - 0.2 * cuts, tops[net] + 0.16, DROP_WIDTH)
        for side in (-0.2, 0.2):
            via2(top, x + side, centre, cuts=cuts)
        resistance, capacitance, far = figures[net]
        print(f"{net}: driver to farthest switch {far:.1f} um, R {resistance:.1f} ohm, "
              f"C {capacitance:.0f} fF, RC {delay:.2f} ps (limit {RC_LIMIT_PS} ps)")

    # label the supplies
    label(top, "met1", "vdd", middle + plan.input, CENTRE)
    label(top, "met1", "vss", middle + plan.input, 0.25)

    layout.write(path)
    bbox = top.dbbox()
    print(f"bounding box ({bbox.left:.2f}, {bbox.bottom:.2f}) to ({bbox.right:.2f}, {bbox.top:.2f}) um, "
          f"{bbox.width():.2f} x {bbox.height():.2f} um, area {bbox.width() * bbox.height():.0f} um2")
    print(f"wrote {path}")
    if max(delays) > RC_LIMIT_PS:
        print(f"fast-line RC over {RC_LIMIT_PS} ps")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sro_ring.gds",
                  sys.argv[2] if len(sys.argv) > 2 else SCHEMATIC))
