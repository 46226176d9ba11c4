# Cell delays from the kit's Liberty

import re
from pathlib import Path

import numpy as np

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
NAME = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d+)\.lib")


class LibertyError(ValueError):
    pass


def _block(text, start, what):
    """The text between the brace that follows start and its partner."""
    opening = text.find("{", start)
    if opening < 0:
        raise LibertyError(f"{what} has no body")
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise LibertyError(f"{what} is not closed")


def _groups(text, kind, name=None):
    """(name, body) of each group of a kind directly or deeper in text, in order."""
    pattern = re.compile(rf'\b{kind}\s*\(\s*"?([^")]*)"?\s*\)\s*\{{')
    found = []
    for match in pattern.finditer(text):
        if name is None or match[1] == name:
            found.append((match[1], _block(text, match.start(), f"{kind} {match[1]}")))
    return found


def _numbers(body, key, what):
    match = re.search(rf'\b{key}\s*\(\s*((?:"[^"]*"\s*,?\s*\\?\s*)+)\)', body)
    if not match:
        raise LibertyError(f"{what} has no {key}")
    rows = [[float(value) for value in row.split(",") if value.strip()] for row in re.findall(r'"([^"]*)"', match[1])]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise LibertyError(f"{what} has a ragged {key}")
    return np.array(rows)


class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text()
        except OSError as error:
            raise LibertyError(f"cannot read {path}: {error.strerror}") from None
        self.templates = {}
        for name, body in _groups(self.text, "lu_table_template"):
            variables = dict(re.findall(r"\b(variable_\d)\s*:\s*\"?(\w+)\"?\s*;", body))
            self.templates[name] = variables
        self._cells = {}

    def cell(self, name):
        if name not in self._cells:
            found = _groups(self.text, "cell", name)
            if len(found) != 1:
                raise LibertyError(f"{self.path.name} holds {len(found)} cells named {name}")
            self._cells[name] = found[0][1]
        return self._cells[name]

    def _pin(self, cell, pin):
        found = _groups(self.cell(cell), "pin", pin)
        if len(found) != 1:
            raise LibertyError(f"{cell} has {len(found)} pins named {pin}")
        return found[0][1]

    def capacitance(self, cell, pin):
        """Input capacitance of a pin in pF."""
        match = re.search(r"(?<!_)\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", self._pin(cell, pin))
        if not match:
            raise LibertyError(f"{cell} pin {pin} has no capacitance")
        return float(match[1])

    def _table(self, name, body, what, slew, load):
        template = self.templates.get(name)
        if not template:
            raise LibertyError(f"{what} uses the unknown template {name}")
        first, second = _numbers(body, "index_1", what)[0], _numbers(body, "index_2", what)[0]
        values = _numbers(body, "values", what)
        if values.shape != (len(first), len(second)):
            raise LibertyError(f"{what} holds {values.shape} values for a {len(first)} by {len(second)} table")
        points = {"input_net_transition": slew, "total_output_net_capacitance": load}
        try:
            x, y = points[template["variable_1"]], points[template["variable_2"]]
        except KeyError:
            raise LibertyError(f"{what} is indexed by {template}, not by slew and load") from None
        for value, index, axis in ((x, first, template["variable_1"]), (y, second, template["variable_2"])):
            if not index[0] <= value <= index[-1]:
                raise LibertyError(f"{what}: {axis} {value} lies outside the table, {index[0]} to {index[-1]}")
        # interpolate along each axis in turn
        rows = np.array([np.interp(y, second, row) for row in values])
        return float(np.interp(x, first, rows))

    def delay(self, cell, pin, related, slew, load):
        """Mean of the rising and falling delay in ns of every arc from related to pin, at slew (ns) and load (pF)."""
        arcs = []
        for _, timing in _groups(self._pin(cell, pin), "timing"):
            if re.search(rf'\brelated_pin\s*:\s*"{re.escape(related)}"\s*;', timing):
                for kind in ("cell_rise", "cell_fall"):
                    tables = _groups(timing, kind)
                    if len(tables) != 1:
                        raise LibertyError(f"{cell} arc {related} to {pin} has {len(tables)} {kind} tables")
                    arcs.append(self._table(*tables[0], f"{cell} {kind} {related} to {pin}", slew, load))
        if not arcs:
            raise LibertyError(f"{cell} has no arc from {related} to {pin}")
        return sum(arcs) / len(arcs)


def nearest(kit_root, process, vdd, temp):
    """The kit Liberty closest to a corner: same process (tt for sf and fs), then supply, then temperature."""
    folder = Path(kit_root) / KIT_LIBERTY
    found = []
    for path in sorted(folder.glob("sky130_fd_sc_hd__*.lib")):
        match = NAME.fullmatch(path.name)
        if match:
            volts = float(f"{match[4]}.{match[5]}")
            degrees = -float(match[3]) if match[2] else float(match[3])
            found.append((match[1], volts, degrees, path))
    if not found:
        raise LibertyError(f"no kit Liberty under {folder}")
    wanted = process if process in ("tt", "ss", "ff") else "tt"
    choices = [entry for entry in found if entry[0] == wanted]
    if not choices:
        raise LibertyError(f"no kit Liberty of process {wanted} under {folder}")
    return min(choices, key=lambda entry: (abs(entry[1] - vdd), abs(entry[2] - temp)))[3]


# The logic's outputs move a flip-flop's clock to output after their clock edge, loaded by one gate
FLOP = ("sky130_fd_sc_hd__dfrtp_1", "CLK", "Q")
FLOP_LOAD = ("sky130_fd_sc_hd__xor2_1", "A")
CLOCK_SLEW = 0.1


def digital_delays(kit_root, process, vdd, temp):
    """Clock-to-output delay in s of the logic's flip-flops at a 100 ps clock slew, and the Liberty's name."""
    library = Library(nearest(kit_root, process, vdd, temp))
    cell, clock, output = FLOP
    return library.delay(cell, output, clock, CLOCK_SLEW, library.capacitance(*FLOP_LOAD)) * 1e-9, library.path.name
