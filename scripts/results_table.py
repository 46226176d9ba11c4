#!/usr/bin/env python3
# Results tables from signoff's values

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = Path(__file__).with_suffix(".toml")
GENERATOR = "scripts/results_table.py"
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<conditions>(?: \S+=\S+)*)(?: sample (?P<sample>\d+))?")
# signoff writes schematic where any block of the bench has no layout, as start_rx in the ring bench
NETLISTS = ["layout", "schematic", "configured"]
NOT_JUDGED = "–"
# Item statuses of signoff's spec check, with open and pending for a row on the pending list
ITEM_MET = {"pass": True, "fail": False, "open": False, "pending": False}
# A stretch row gates nothing, so signoff reports it in a note of the spec check and not as an item
STRETCH_NOTE = re.compile(r"stretch row (?P<row>[\w.+-]+), (?P<status>[^:]+): ")
STRETCH_MET = {"met": True, "missed": False}
MARKERS = {
    "markdown": ("<!-- results_table begin: {} -->", "<!-- results_table end: {} -->"),
    "rst": (".. results_table begin: {}", ".. results_table end: {}"),
}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    named_corners: bool
    samples: int
    judged_per_corner: bool
    stretch: bool

    def margin(self, value):
        bounds = [sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None]
        return min(bounds, default=0.0)


@dataclass(frozen=True)
class Value:
    corner: str
    sample: int | None
    number: float


@dataclass(frozen=True)
class Line:
    label: str
    rows: tuple
    stretch: str | None
    decimals: int
    view: str


# Configurations and their specification rows
def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_configuration(path, root):
    """Specification rows, corners and benches of one configuration, with its included files."""
    found = {"spec": [], "corner": [], "bench": []}
    pending, seen = [Path(path)], set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        data = read_toml(root / current)
        for key in found:
            found[key] += data.get(key, [])
        included = data.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return found


def specification_rows(name, path, root):
    found = read_configuration(path, root)
    corners = [corner["name"] for corner in found["corner"]]
    typical = [corner["name"] for corner in found["corner"] if corner.get("process") == "tt"]
    if not corners or not typical:
        raise TableError(f"{path}: the configuration needs its corners, one of them typical")
    benches = {bench["name"]: bench for bench in found["bench"]}
    rows = {}
    for entry in found["spec"]:
        key = f"{name}:{entry['name']}"
        bench = entry.get("figure", "").rpartition(".")[0]
        samples = entry.get("samples", 0)
        named = list(entry.get("corners", []))
        expected = named or (typical[:1] if samples else corners)
        rows[key] = Row(key, entry.get("min"), entry.get("max"), entry.get("unit", ""), tuple(expected), bool(named),
                        samples, not benches.get(bench, {}).get("no_corners"), bool(entry.get("stretch")))
    return rows


# Description of the tables
def read_description(path, root):
    data = read_toml(path)
    try:
        columns = list(data["columns"])
        configurations = dict(data["configurations"])
        documents = [(document["path"], document["format"], document["table"]) for document in data["document"]]
        lines = [Line(entry["label"], tuple(entry.get("rows", [])), entry.get("stretch"), int(entry["decimals"]),
                      entry["view"]) for entry in data["line"]]
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: the description lacks or garbles {error}") from None
    for document in documents:
        if document[1] not in MARKERS:
            raise TableError(f"{path}: {document[0]} has format {document[1]!r}, not one of {', '.join(MARKERS)}")

    # Check that the lines name every row of the configurations once
    rows = {}
    for name, config in configurations.items():
        rows |= specification_rows(name, config, root)
    named = [key for line in lines for key in (*line.rows, *[line.stretch] * bool(line.stretch))]
    for key in named:
        if key not in rows:
            raise TableError(f"{path}: the description names {key}, which no configuration has")
        if named.count(key) > 1:
            raise TableError(f"{path}: {key} stands in more than one line")
    for key in rows:
        if key not in named:
            raise TableError(f"{path}: {key} is in no line of the description")
    for line in lines:
        keys = [*line.rows, *[line.stretch] * bool(line.stretch)]
        if not keys:
            raise TableError(f"{path}: line {line.label!r} names no row")
        if len({rows[key].corners for key in keys}) > 1:
            raise TableError(f"{path}: the rows of line {line.label!r} are judged at different corners")
        if stray := [corner for corner in rows[keys[0]].corners if corner not in columns]:
            raise TableError(f"{path}: {keys[0]} is judged at {', '.join(stray)}, which is not a column")
        if line.decimals < 0:
            raise TableError(f"{path}: line {line.label!r} has negative decimals")
    return columns, configurations, documents, lines, rows


# Values that signoff wrote
def read_values(path, name, rows):
    """Values of one configuration's values.csv, by row key."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: no such file; it comes from 'signoff run' of the configuration {name}") from None
    table = list(csv.reader(text.splitlines()))
    if not table or table[0] != HEADER:
        raise TableError(f"{path}: the first line is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        row, where, text, unit, netlist = fields
        key = f"{name}:{row}"
        if key not in rows:
            raise TableError(f"{path}:{number}: row {row} is not in the configuration {name}")
        try:
            figure = float(text)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise TableError(f"{path}:{number}: {row} at {where} has the value {text!r}, not a finite number")
        match = WHERE.fullmatch(where)
        if not match or match["conditions"]:
            raise TableError(f"{path}:{number}: {row} is at {where!r}, not at a corner or one of its samples")
        if match["corner"] not in rows[key].corners:
            raise TableError(f"{path}:{number}: {row} is at {match['corner']}, and its row is judged at {', '.join(rows[key].corners)}")
        if unit != rows[key].unit:
            raise TableError(f"{path}:{number}: {row} is in {unit!r}, and its configuration gives {rows[key].unit!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: {row} has the netlist {netlist!r}, not one of {', '.join(NETLISTS)}")
        sample = int(match["sample"]) if match["sample"] else None
        values.setdefault(key, []).append(Value(match["corner"], sample, figure))
    print(f"results_table: {sum(map(len, values.values()))} values of {len(values)} rows of {name} from {path}")
    return values


# Verdicts that signoff wrote
def read_report(path, name, rows):
    """{row key: met} of one configuration, from the spec check of its report.json."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such file; it comes from 'signoff run' of the configuration {name}") from None
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: not a JSON report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise TableError(f"{path}: not a signoff report, which holds its checks by name")
    if report.get("name") != name:
        raise TableError(f"{path}: the report of {report.get('name')!r}, not of the configuration {name}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes", []), list):
        raise TableError(f"{path}: the report has no spec check with its items; "
                         f"it must come from a whole 'signoff run' of the configuration {name}")

    # Collect the items and the stretch rows' notes by row name
    items, stretches = {}, {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"), str):
            raise TableError(f"{path}: the spec check holds an item without a name and a status: {item!r}")
        if item["name"] in items:
            raise TableError(f"{path}: the spec check holds two items named {item['name']}")
        items[item["name"]] = item
    for note in spec.get("notes", []):
        if isinstance(note, str) and (match := STRETCH_NOTE.match(note)):
            stretches[match["row"]] = match["status"]

    # Take each row's verdict as signoff gives it
    verdicts = {}
    for key, row in rows.items():
        configuration, _, row_name = key.partition(":")
        if configuration != name:
            continue
        if row_name in items:
            status = items[row_name]["status"]
            if status not in ITEM_MET:
                raise TableError(f"{path}: signoff reports {row_name} as {status!r} ({items[row_name].get('text', '')}), "
                                 f"and the table knows only {', '.join(ITEM_MET)}")
            verdicts[key] = ITEM_MET[status]
        elif row.stretch and row_name in stretches:
            status = stretches[row_name].removesuffix(" on the schematic")
            if status not in STRETCH_MET:
                raise TableError(f"{path}: signoff reports the stretch row {row_name} as {stretches[row_name]!r}, "
                                 f"and the table knows only {', '.join(STRETCH_MET)}")
            verdicts[key] = STRETCH_MET[status]
        else:
            kind = "item or stretch note" if row.stretch else "item"
            raise TableError(f"{path}: the spec check has no {kind} for the row {row_name}")
    met = sum(verdicts.values())
    print(f"results_table: {met} of {len(verdicts)} rows of {name} met in {path} (signoff {report.get('verdict')})")
    return verdicts


# Cells
def number(value, decimals):
    text = f"{value:,.{decimals}f}"
    if text.startswith("-") and not re.search(r"[1-9]", text):
        text = text[1:]
    return text


def bound(value):
    return f"{int(value):,}" if float(value).is_integer() else f"{value:g}"


def limit_text(row):
    low, high = row.minimum, row.maximum
    if low is not None and high is not None:
        text = f"+-{bound(high)}" if low == -high else f"{bound(low)} to {bound(high)}"
    elif high is not None:
        text = bound(high)
    else:
        text = f"at least {bound(low)}"
    text += f" {row.unit}" * bool(row.unit)
    if row.named_corners and row.judged_per_corner:
        text += f" at {', '.join(row.corners)}"
    return text


def line_limit(line, rows):
    binding = [limit_text(rows[key]) for key in line.rows]
    text = binding[0] if len(set(binding)) == 1 else " / ".join(binding)
    if not line.stretch:
        return text
    stretch = limit_text(rows[line.stretch])
    return f"{text} (stretch {stretch})" if binding else f"{stretch}, stretch"


def figure(row, values, corner, decimals, origin):
    """One row at one corner: the worst value, or the range of the mismatch samples."""
    found = [value for value in values.get(row.key, []) if value.corner == corner]
    if not found:
        raise TableError(f"{origin}: {row.key.partition(':')[2]} has no value at {corner}")
    if row.samples:
        numbers = [value.number for value in found if value.sample is not None]
        if len(numbers) != len(found) or len({value.sample for value in found}) != row.samples:
            raise TableError(f"{origin}: {row.key.partition(':')[2]} has {len(found)} values at {corner}, "
                             f"and {row.samples} mismatch samples are expected")
        low, high = number(min(numbers), decimals), number(max(numbers), decimals)
        return low if low == high else f"{low} to {high}"
    if any(value.sample is not None for value in found):
        raise TableError(f"{origin}: {row.key.partition(':')[2]} has mismatch samples, and its row asks for none")
    return number(min((value.number for value in found), key=row.margin), decimals)


def cell(line, rows, values, origins, corner):
    keys = [*line.rows, *[line.stretch] * bool(line.stretch)]
    if corner not in rows[keys[0]].corners:
        return NOT_JUDGED
    texts = {key: figure(rows[key], values, corner, line.decimals, origins[key]) for key in keys}
    unit = rows[keys[0]].unit
    return " / ".join(texts[key] for key in line.rows or keys) + f" {unit}" * bool(unit)


def status(line, verdicts):
    stretch = verdicts[line.stretch] if line.stretch else True
    if not line.rows:
        return "stretch met" if stretch else "stretch not met"
    if not all(verdicts[key] for key in line.rows):
        return "not met"
    return "met" if stretch else "met, stretch not met"


def label(line, rows):
    samples = {rows[key].samples for key in line.rows if rows[key].samples}
    if "{samples}" in line.label and len(samples) != 1:
        raise TableError(f"line {line.label!r} counts samples, and its rows have none")
    return line.label.replace("{samples}", str(*samples) if samples else "")


def table_rows(columns, lines, rows, values, verdicts, origins):
    header = ["Row of the specification", "Limit", *columns, "Status", "Bench, view"]
    body = [[label(line, rows), line_limit(line, rows), *(cell(line, rows, values, origins, corner) for corner in columns),
             status(line, verdicts), line.view] for line in lines]
    return header, body


# Documents
def markdown_table(header, body, note):
    def escape(text):
        return text.replace("|", r"\|")

    lines = [note, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(map(escape, row)) + " |" for row in body]
    return lines


def rst_table(header, body, note):
    def escape(text):
        return re.sub(r"([*`|\\])", r"\\\1", text)

    corners = len(header) - 4
    widths = [28, 14, *[30 // corners] * corners, 10, 18]
    lines = [note, "", ".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *body]:
        lines += [f"   * - {escape(row[0])}", *(f"     - {escape(text)}" for text in row[1:])]
    return lines


def note(run, form):
    script = f"``{GENERATOR}``" if form == "rst" else f"`{GENERATOR}`"
    return (f"Written by {script} from signoff's values and verdicts of {run}. "
            "A dash marks a corner at which the row is not judged.")


def replace_between(text, form, table, lines, origin):
    begin, end = (marker.format(table) for marker in MARKERS[form])
    document = text.split("\n")
    for marker in (begin, end):
        count = document.count(marker)
        if count != 1:
            raise TableError(f"{origin}: the marker line '{marker}' is there {count} times, and must be there once")
    first, last = document.index(begin), document.index(end)
    if last < first:
        raise TableError(f"{origin}: '{end}' comes before '{begin}'")
    return "\n".join([*document[:first + 1], "", *lines, "", *document[last:]])


def build(values_paths, report_paths, run, root=ROOT, description=DESCRIPTION):
    """{document path: new text} for every document of the description."""
    if not run.strip() or "\n" in run:
        raise TableError("the run's name is empty or holds a line break; name the run that made the values, "
                         "as in 'CI on a clean clone of commit abc1234'")
    columns, configurations, documents, lines, rows = read_description(description, root)
    for paths, file in ((values_paths, "values.csv"), (report_paths, "report.json")):
        if missing := [name for name in configurations if name not in paths]:
            raise TableError(f"no {file} given for {', '.join(missing)}")
        if stray := [name for name in paths if name not in configurations]:
            raise TableError(f"{', '.join(stray)} is not a configuration of the description ({', '.join(configurations)})")
    values, verdicts, origins = {}, {}, {}
    for name in configurations:
        values |= read_values(values_paths[name], name, rows)
        verdicts |= read_report(report_paths[name], name, rows)
        origins |= {key: values_paths[name] for key in rows if key.startswith(f"{name}:")}
    header, body = table_rows(columns, lines, rows, values, verdicts, origins)

    written = {}
    for path, form, table in documents:
        maker = markdown_table if form == "markdown" else rst_table
        if not (root / path).is_file():
            raise TableError(f"{root / path}: no such file")
        text = (root / path).read_text()
        written[root / path] = replace_between(text, form, table, maker(header, body, note(run, form)), root / path)
    return written


def paths(entries, option):
    pairs = [entry.split("=", 1) for entry in entries]
    if any(len(pair) != 2 for pair in pairs):
        raise TableError(f"{option} takes CONFIGURATION=PATH")
    if len({name for name, _ in pairs}) != len(pairs):
        raise TableError(f"{option} names a configuration twice")
    return {name: Path(path) for name, path in pairs}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the README's and the datasheet's results tables "
                                                 "from signoff's values.csv and report.json.")
    parser.add_argument("--run", required=True, help="the run that made the values, as in 'CI on a clean clone of commit abc1234'")
    parser.add_argument("--values", action="append", default=[], metavar="CONFIGURATION=PATH",
                        help="values.csv of one configuration, for each configuration of the description")
    parser.add_argument("--report", action="append", default=[], metavar="CONFIGURATION=PATH",
                        help="report.json of the same run of that configuration, whose spec check says which rows are met")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project's root, which holds the documents")
    parser.add_argument("--description", type=Path, default=DESCRIPTION)
    args = parser.parse_args(argv)
    try:
        written = build(paths(args.values, "--values"), paths(args.report, "--report"), args.run, args.root, args.description)
    except TableError as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 1

    # Write only once every table is built
    for path, text in written.items():
        path.write_text(text)
        print(f"results_table: wrote the table in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
