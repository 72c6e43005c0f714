"""Datasheet of the CDS column stage"""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from mika_sizer import specification, xschem
from mika_sizer.verify import table

CELL = "cds_column"
SHEET = f"{CELL}.rst"
PICTURE = f"{CELL}.png"
SIZES = ("area_um2", "width_um", "height_um")
LAYOUT_PLACE = "layout"
PENDING_FILES = ("tb/pending", "signoff/pending")

# Pending rows of the project's own that bear on this block; release rows name other blocks
LIMITATION_KINDS = ("operating", "case", "layout", "prediction")
VERDICT_WORDS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")

# Picture
PICTURE_WIDTH = 1000
PICTURE_MARGIN = 0.02
PICTURE_MOST_BYTES = 300_000
KIT_LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = ("layout", "schematic")

MODEL_KEYS = ("command", "date", "corner", "verdict", "rows")
MODEL_ROW_KEYS = ("figure", "unit", "model", "extracted", "error_pct")

# Port functions, which no input holds
FUNCTIONS = {
    "ota": {
        "inp": "differential input, at the summing nodes in the column",
        "inn": "differential input, at the summing nodes in the column",
        "outp": "differential output, common mode set by the CMFB",
        "outn": "differential output, common mode set by the CMFB",
        "cmc": "CMFB control, gate of the NMOS current sinks",
        "vbn": "nominal sink gate voltage, the refresh reference of the CMFB",
        "ibias": "{ibias_ua} uA reference current, sunk into the cell from VDD",
        "vdd": "{nominal_v} V nominal, {min_v} V to {max_v} V",
        "vss": "ground",
    },
    CELL: {
        "col": "pixel column line",
        "vicm": "common mode of the summing nodes, {vicm_v} V",
        "vocm": "output common-mode reference, {vocm}",
        "ibias": "{ibias_ua} uA reference current of the OTA, sunk into the cell from VDD",
        "phi_rst": "reset clock and its complement, Cs bottom plates to vicm",
        "phi_rstb": "reset clock and its complement, Cs bottom plates to vicm",
        "phi_s": "signal sample clock and its complement, column onto the positive Cs",
        "phi_sb": "signal sample clock and its complement, column onto the positive Cs",
        "phi_r": "reset sample clock and its complement, column onto the negative Cs",
        "phi_rb": "reset sample clock and its complement, column onto the negative Cs",
        "phi_se": "early clock of the positive summing-node switch and its complement, both edges 2 ns or more "
                  "ahead of phi_s",
        "phi_seb": "early clock of the positive summing-node switch and its complement, both edges 2 ns or more "
                   "ahead of phi_s",
        "phi_re": "early clock of the negative summing-node switch and its complement, both edges 2 ns or more "
                  "ahead of phi_r",
        "phi_reb": "early clock of the negative summing-node switch and its complement, both edges 2 ns or more "
                   "ahead of phi_r",
        "phi_a": "amplify clock and its complement, joins the Cs bottom plates",
        "phi_ab": "amplify clock and its complement, joins the Cs bottom plates",
        "phi1": "CMFB refresh phase and its complement, outputs held at vocm",
        "phi1b": "CMFB refresh phase and its complement, outputs held at vocm",
        "phi2": "CMFB charge-sharing phase and its complement, non-overlapping with phi1",
        "phi2b": "CMFB charge-sharing phase and its complement, non-overlapping with phi1",
        "gain2": "gain x2 select and its complement, parks half of each Cf",
        "gain2b": "gain x2 select and its complement, parks half of each Cf",
        "cmc": "CMFB control net, left open in the array and reached by the testbenches",
        "outp": "differential output",
        "outn": "differential output",
        "vdd": "{nominal_v} V nominal, {min_v} V to {max_v} V",
        "vss": "ground",
    },
}
SUPPLIES = ("vdd",) + xschem.GROUND_NAMES
WORDS = {"in": "input", "out": "output", "inout": "inout"}


class DatasheetError(Exception):
    """An input of the datasheet that is missing or garbled, with a one-line reason."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    own: bool


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    corners: list = field(default_factory=list)
    own: bool = False

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def is_size(self):
        return self.quantity in SIZES

    def margin(self, value):
        """Distance inside the nearer limit, negative past it, None without a limit."""
        sides = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(sides) if sides else None

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{number(self.min)} to {number(self.max)}{unit}"
        if self.min is not None:
            return f"at least {number(self.min)}{unit}"
        if self.max is not None:
            return f"at most {number(self.max)}{unit}"
        return "none"


@dataclass
class Figure:
    """The figures of one row: the worst value at each place (a corner or the layout), and the row's worst."""

    row: Row
    places: dict
    worst_place: str
    worst_value: float
    schematic: bool
    verdict: str = ""

    @property
    def margin(self):
        return self.row.margin(self.worst_value)

    @property
    def status(self):
        """The words that signoff writes in table.md."""
        word = "measured" if self.margin is None else "met" if self.margin >= 0 else "missed"
        return word + " on the schematic" * self.schematic + " (stretch)" * self.row.stretch


# Inputs

def read_json(path, what):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: {what} not found") from None
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read {what} ({error.strerror})") from None
    except (UnicodeDecodeError, ValueError) as error:
        raise DatasheetError(f"{path}: {what} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: {what} is not a JSON object")
    return data


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: configuration not found") from None
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def section(data, key, where, kind=dict):
    value = data.get(key)
    if not isinstance(value, kind):
        raise DatasheetError(f"{where}: no section '{key}'")
    return value


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def report_date(path):
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(Path(path).stat().st_mtime))


def project_root(run_dir, name):
    """The nearest folder above the run folder that holds the run's configuration."""
    for folder in Path(run_dir).resolve().parents:
        if (folder / "signoff" / f"{name}.toml").is_file():
            return folder
    raise DatasheetError(f"{run_dir}: no folder above it holds signoff/{name}.toml")


def load_configuration(path):
    """Corners and rows of a configuration and the files it includes, each marked as the project's own or not."""
    path = Path(path)
    root = path.parent.parent
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise DatasheetError(f"{path}: include is neither a path nor a list of paths")
    parts = [(read_toml(root / name), root / name, False) for name in includes] + [(config, path, True)]

    corners, rows = [], []
    for data, where, own in parts:
        for entry in data.get("corner", []):
            try:
                corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      own))
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{where}: a [[corner]] lacks its name, process, vdd or temp") from None
        for entry in data.get("spec", []):
            if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
                raise DatasheetError(f"{where}: a [[spec]] row lacks its name or figure")
            known = {key: entry[key] for key in ("unit", "about", "min", "max", "stretch", "samples", "statistic",
                                                 "corners") if key in entry}
            kinds = {"unit": str, "about": str, "min": (int, float), "max": (int, float), "stretch": bool,
                     "samples": int, "statistic": str, "corners": list}
            wrong = [key for key, value in known.items() if not isinstance(value, kinds[key])
                     or key in ("min", "max", "samples") and isinstance(value, bool)]
            if wrong:
                raise DatasheetError(f"{where}: the [[spec]] row {entry['name']} has a {wrong[0]} of the wrong type")
            rows.append(Row(entry["name"], entry["figure"], own=own, **known))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or the files it includes")
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row in the configuration or the files it includes")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a corner name is used twice")
    cells = {entry.get("name"): str(entry.get("ports", "")).split() for entry in config.get("cell", [])}
    return {"corners": corners, "rows": rows, "cells": cells}


def expected_places(row, corners):
    if row.is_size:
        return [LAYOUT_PLACE]
    if row.corners:
        return list(row.corners)
    if row.samples:
        typical = [corner.name for corner in corners if corner.process == "tt"]
        if not typical:
            raise DatasheetError(f"row {row.name} runs at the typical corner, and no corner has process tt")
        return typical[:1]
    return [corner.name for corner in corners]


def place_of(where, corners, path, line):
    """The corner that a 'where' of values.csv names, or the layout for a bounding box."""
    if where.startswith("the bounding box of "):
        return LAYOUT_PLACE
    first = re.split(r"[ ,]", where, maxsplit=1)[0]
    if first in {corner.name for corner in corners}:
        return first
    raise DatasheetError(f"{path}: line {line}: '{where}' names no corner of the run")


def read_values(path, rows, corners):
    """{row name: [(value, place, netlist)]} of spec/values.csv, each line checked."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: values of the run not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the values of the run ({error})") from None
    parsed = list(csv.reader(lines))
    if not parsed or parsed[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {','.join(VALUES_HEADER)}")
    known = {row.name: row for row in rows}
    found = {row.name: [] for row in rows}
    for line, fields in enumerate(parsed[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {line} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{path}: line {line} names row {name!r}, which the configuration lacks")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {line}: {text!r} is not a finite number")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}: line {line}: unit {unit!r} where row {name} has {known[name].unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}: line {line}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        found[name].append((value, place_of(where, corners, path, line), netlist))
    return found


def worst_of(row, values):
    """Index of the value with the least margin, the first of equals; without a limit, the first value."""
    chosen = 0
    for index, value in enumerate(values):
        margin = row.margin(value)
        if margin is not None and margin < row.margin(values[chosen]):
            chosen = index
    return chosen


def figure_of(row, values, corners, path):
    """The worst figure of a row at each place it must be measured at, and at all of them."""
    places = expected_places(row, corners)
    if not values:
        raise DatasheetError(f"{path}: row {row.name} has no figure")
    found = {}
    for value, place, _ in values:
        if place not in places:
            raise DatasheetError(f"{path}: row {row.name} has a figure at {place}, where it is not run")
        found.setdefault(place, []).append(value)
    missing = [place for place in places if place not in found]
    if missing:
        raise DatasheetError(f"{path}: row {row.name} has no figure at {', '.join(missing)}")
    worst = {place: found[place][worst_of(row, found[place])] for place in places}
    ordered = list(worst.values())
    chosen = worst_of(row, ordered)
    return Figure(row, worst, places[chosen], ordered[chosen],
                  schematic=any(netlist == "schematic" for _, _, netlist in values))


def read_table(path):
    """Lines of spec/table.md, as lists of cells."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise DatasheetError(f"{path}: table of the run not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the table of the run ({error})") from None

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: '{line[:40]}' is not a table line")
        return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header of signoff's table")
    body = [cells(line) for line in lines[2:]]
    for line, row in enumerate(body, start=3):
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {line} has {len(row)} cells, not {len(TABLE_HEADER)}")
    return body


def check_table(path, lines, figures):
    """Hold each row's worst value and status to the line that signoff wrote for it."""
    if len(lines) != len(figures):
        raise DatasheetError(f"{path}: {len(lines)} rows where the configuration has {len(figures)}")
    for line, figure in zip(lines, figures):
        row = figure.row
        if line[0] != (row.about or row.name):
            raise DatasheetError(f"{path}: the line of row {row.name} is missing or out of order")
        if line[2] != f"{figure.worst_value:.5g}" or line[7] != figure.status:
            raise DatasheetError(f"{path}: row {row.name} reads {line[2]} ({line[7]}) where values.csv gives "
                                 f"{figure.worst_value:.5g} ({figure.status})")


def spec_check(report, path):
    check = section(section(report, "checks", path), "spec", f"{path}: checks")
    items = check.get("items")
    if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item for item in items):
        raise DatasheetError(f"{path}: the spec check holds no list of items")
    return {item["name"]: item for item in items}


def judge(figure, items, figures, path):
    """The verdict of a row, held to the run's item for a binding row and to its figure."""
    row = figure.row
    name = f"spec.{row.name}" + ".schematic" * figure.schematic
    if not is_number(figures.get(name)) or not math.isclose(figures[name], figure.worst_value, rel_tol=1e-9):
        raise DatasheetError(f"{path}: figure {name} is {figures.get(name)!r} where values.csv gives "
                             f"{figure.worst_value!r}")
    within = figure.margin is None or figure.margin >= 0
    if row.stretch:
        return "measured" if figure.margin is None else "met" if within else "missed"
    item = items.get(f"{row.name}/schematic" if figure.schematic else row.name)
    if item is None or item.get("status") not in ("pass", "fail", "error"):
        raise DatasheetError(f"{path}: the spec check has no item for row {row.name}")
    if (item["status"] == "pass") != within:
        raise DatasheetError(f"{path}: item {row.name} is {item['status']} where its margin is "
                             f"{number(figure.margin)}")
    word = "met" if within else "open" if "pending" in item else "missed"
    return word + " (schematic)" * figure.schematic


def pending_rows(root):
    found = [root / name for name in PENDING_FILES if (root / name).is_file()]
    rows = {}
    for path in found:
        for line in path.read_text().splitlines():
            words = line.split(None, 1)
            if words and not words[0].startswith("#"):
                rows[words[0]] = words[1].strip() if len(words) > 1 else ""
    return rows


def open_items(report, path):
    """(check, item, status, text, reason) of every item of the run left open by a pending row."""
    found = []
    for check, result in section(report, "checks", path).items():
        if not isinstance(result, dict) or not isinstance(result.get("items"), list):
            raise DatasheetError(f"{path}: check {check} holds no list of items")
        for item in result["items"]:
            if isinstance(item, dict) and "pending" in item:
                found.append((check, item.get("name", "?"), item.get("status", "?"), item.get("text", ""),
                              item["pending"]))
    return found


def check_input(report, root, path, what, report_path):
    """Hold a file to the hash that the run recorded for it."""
    try:
        relative = Path(path).resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        raise DatasheetError(f"{path}: {what} lies outside the project {root}") from None
    recorded = section(report, "inputs", report_path).get(relative)
    if recorded is None:
        raise DatasheetError(f"{report_path}: the run did not read {relative}, so it is not the run's {what}")
    if hashlib.sha256(Path(path).read_bytes()).hexdigest() != recorded:
        raise DatasheetError(f"{relative} has changed since the run read it")
    return relative


def load_verify(design_dir):
    path = Path(design_dir) / "verify" / "report.json"
    report = read_json(path, "report of verify")
    for key, kind in (("status", str), ("path", str), ("command", str), ("rows", list), ("stretch", list),
                      ("predictions", list), ("corners", list)):
        section(report, key, path, kind)
    for group in ("rows", "stretch"):
        for entry in report[group]:
            if not isinstance(entry, dict) or not {"figure", "corner", "value", "state"} <= entry.keys():
                raise DatasheetError(f"{path}: an entry of {group} lacks its figure, corner, value or state")
            if entry["value"] is not None and not is_number(entry["value"]):
                raise DatasheetError(f"{path}: {entry['figure']} at {entry['corner']} is not a number")
    for entry in report["predictions"]:
        if not isinstance(entry, dict) or not {"figure", "corner", "predicted", "simulated", "error",
                                               "state"} <= entry.keys():
            raise DatasheetError(f"{path}: a prediction lacks its figure, corner, values, error or state")
    report["date"] = report_date(path)
    return report


def check_model(model):
    """The Verilog-A model check, in the shape that MODEL_KEYS and MODEL_ROW_KEYS give."""
    if not isinstance(model, dict):
        raise DatasheetError("the model check is not a mapping")
    missing = [key for key in MODEL_KEYS if key not in model]
    if missing:
        raise DatasheetError(f"the model check lacks {', '.join(missing)}")
    if not isinstance(model["rows"], list) or not model["rows"]:
        raise DatasheetError("the model check holds no rows")
    for entry in model["rows"]:
        if not isinstance(entry, dict) or any(key not in entry for key in MODEL_ROW_KEYS):
            raise DatasheetError(f"a row of the model check lacks one of {', '.join(MODEL_ROW_KEYS)}")
        values = [entry[key] for key in ("model", "extracted", "error_pct")]
        if "bound_pct" in entry:
            values.append(entry["bound_pct"])
        if not all(is_number(value) for value in values):
            raise DatasheetError(f"the model check of {entry['figure']} holds a value that is not a number")
    return model


def check_run(run, report, path):
    if not isinstance(run, dict) or not all(isinstance(run.get(key), str) and run[key] for key in
                                            ("command", "verdict", "date")):
        raise DatasheetError("the run is not given by its command, verdict line and date")
    verdict = report.get("verdict")
    if verdict not in VERDICT_WORDS:
        raise DatasheetError(f"{path}: no verdict of signoff")
    if verdict == "PARTIAL" or report.get("not_run") or report.get("early"):
        raise DatasheetError(f"{path}: the run was partial, and a datasheet needs a whole run")
    if not re.match(rf"SIGNOFF {verdict}\b", run["verdict"]):
        raise DatasheetError(f"the verdict line '{run['verdict']}' is not the verdict {verdict} of {path}")


def verdict_line(report, path):
    """The last line that signoff printed for this report, rebuilt from its checks."""
    checks = section(report, "checks", path)

    def named(*states):
        return [name for name, result in checks.items() if isinstance(result, dict) and result.get("status") in states]

    not_run = report.get("not_run") if isinstance(report.get("not_run"), list) else []
    parts = [f"{len(named('pass'))} passed"] + [f"{words}: {', '.join(names)}" for words, names in (
        ("failed", named("fail", "error")), ("open", named("open")), ("not applicable", named("n/a")),
        ("not run", not_run)) if names]
    verdict = report.get("verdict")
    return f"SIGNOFF {verdict} {report.get('name')}{'' if verdict == 'PASS' else ' (not signed off)'}: " + \
        "; ".join(parts)


def port_rows(cell, ports, directions, configured, values):
    """Rows of a port table, neighbours of the same direction and function in one row."""
    if configured is not None and configured != ports:
        raise DatasheetError(f"the ports of {cell} in the design point differ from those of the configuration")
    rows = []
    for port in ports:
        function = FUNCTIONS[cell].get(port)
        if function is None:
            raise DatasheetError(f"port {port} of {cell} has no function written in mika_sizer.datasheet")
        function = function.format(**values)
        side = "supply" if port in SUPPLIES else WORDS[directions(port)]
        if rows and rows[-1][1:] == [side, function]:
            rows[-1][0].append(port)
        else:
            rows.append([[port], side, function])
    return [[", ".join(f"``{port}``" for port in names), side, function] for names, side, function in rows]


# Picture

def picture(gds, out, cell=CELL):
    """Draw every layer of the GDS with the kit's layer colours into a PNG PICTURE_WIDTH wide."""
    import klayout.db as db
    import klayout.lay as lay

    from mika_sizer import kit

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: layout not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise DatasheetError(f"{gds}: the top cells are {', '.join(tops) or 'none'}, not {cell} alone")
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: {cell} is empty")
    try:
        properties = kit.kit_dir() / KIT_LAYER_PROPERTIES
    except kit.KitError as error:
        raise DatasheetError(str(error)) from None
    if not properties.is_file():
        raise DatasheetError(f"{properties}: layer properties of the kit not found")

    # Draw the whole hierarchy on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(properties), True)
    view.max_hier()
    pad = max(box.width(), box.height()) * PICTURE_MARGIN
    target = box.enlarged(pad, pad)
    height = max(1, round(PICTURE_WIDTH * target.height() / target.width()))
    view.save_image_with_options(str(out), PICTURE_WIDTH, height, 0, 1, 0, target, False)

    if not Path(out).is_file():
        raise DatasheetError(f"{out}: KLayout wrote no picture")
    size = Path(out).stat().st_size
    if size > PICTURE_MOST_BYTES:
        raise DatasheetError(f"{out}: the picture is {size} bytes, over {PICTURE_MOST_BYTES}")
    return {"width_um": box.width(), "height_um": box.height(), "pixels": (PICTURE_WIDTH, height)}


# Text

def number(value):
    if value is None:
        return "-"
    text = f"{value:.4g}"
    if "e+" in text:
        text = f"{value:.0f}"
    return text


def signed(value, unit=""):
    if value is None:
        return "-"
    return f"{'+' if value >= 0 else ''}{number(value)}" + (f" {unit}" if unit else "")


def vocm_text(stage):
    return "VDD/2" if stage["vocm"] == "half_supply" else f"{number(float(stage['vocm']))} V"


def heading(text, mark):
    return [text, mark * len(text), ""]


def spec_table(figures, places):
    header = ["row", "limit", *places, "worst at", "margin", "verdict"]
    rows = []
    for figure in figures:
        cells = [number(figure.places[place]) if place in figure.places else "-" for place in places]
        rows.append([figure.row.name, figure.row.limit_text(), *cells, figure.worst_place,
                     signed(figure.margin, figure.row.unit), figure.verdict])
    return table(rows, header)


def row_notes(figures):
    lines = []
    for figure in figures:
        row = figure.row
        about = row.about or "no description in the configuration"
        if row.samples:
            judged = (f"the {row.statistic} of {row.samples} mismatch samples" if row.statistic != "worst"
                      else f"the worst of {row.samples} mismatch samples")
            about += f" (judged as {judged} at {figure.worst_place})"
        lines.append(f"- ``{row.name}`` (``{row.figure}``): {about}.")
    return lines + [""]


def verify_table(entries, corners):
    by_figure = {}
    for entry in entries:
        by_figure.setdefault(entry["figure"], []).append(entry)
    rows = []
    for name, group in by_figure.items():
        values = {entry["corner"]: entry for entry in group}
        first = group[0]
        side = {"min": "at least", "max": "at most"}.get(first.get("side"), "")
        limit = f"{side} {number(first['limit'])}" if is_number(first.get("limit")) else "-"
        margins = [entry["margin"] for entry in group if is_number(entry.get("margin"))]
        missed = {}
        for entry in group:
            if entry["state"] != "pass":
                missed.setdefault(entry["state"], []).append(entry["corner"])
        others = [f"{state} at {', '.join(where)}" for state, where in missed.items()]
        paths = sorted({entry.get("path") or "-" for entry in group})
        cells = [number(values[corner]["value"]) if corner in values else "-" for corner in corners]
        rows.append([name, limit, *cells, signed(min(margins)) if margins else "-", ", ".join(others) or "pass",
                     ", ".join(paths)])
    return table(rows, ["figure", "limit", *corners, "least margin", "state", "path"])


def prediction_table(entries):
    rows = []
    for entry in entries:
        error = "-" if entry["error"] is None else f"{entry['error'] * 100:+.1f}"
        rows.append([entry["figure"], entry["corner"], number(entry["predicted"]), number(entry["simulated"]),
                     error, entry["state"] + " (listed)" * bool(entry.get("listed"))])
    return table(rows, ["figure", "corner", "predicted", "simulated", "error (%)", "state"])


def model_lines(model):
    lines = heading("Verilog-A model", "-")
    lines += [f"The Verilog-A model of ``ota`` was held against the extracted netlist at {model['corner']} by "
              f"``{model['command']}`` ({model['date']}). Its verdict is {model['verdict']}.", ""]
    rows = [[entry["figure"], entry["unit"] or "-", number(entry["model"]), number(entry["extracted"]),
             f"{entry['error_pct']:+.2f}", number(entry["bound_pct"]) if "bound_pct" in entry else "-"]
            for entry in model["rows"]]
    return lines + table(rows, ["figure", "unit", "model", "extracted", "error (%)", "bound (%)"]) + [""]


def sheet_text(facts):
    run, spec, design = facts["run"], facts["spec"], facts["design"]
    stage, supply, temperature = spec.stage, spec.supply, spec.temperature
    corners = facts["corners"]
    typical = next(corner for corner in corners if corner.process == "tt")
    names = [corner.name for corner in corners]
    run_words = (f"``{run['command']}`` (last line ``{run['verdict']}``, report ``{facts['report']}`` of "
                 f"{run['date']})")

    lines = [f".. Generated by mika_sizer.datasheet from the sign-off run {run_words}.", ""]
    lines += heading("CDS column stage", "=")
    lines += [f"Figures of the sign-off run {run_words}, on the extracted netlists unless a row says otherwise.",
              ""]

    # Describe the block
    cmfb = design.get("cmfb", {})
    lines += heading("Description", "-")
    lines += [f"``{CELL}`` is the differential switched-capacitor CDS stage at the end of a pixel column, built "
              f"on IHP SG13G2 with the 1.2 V devices {spec.nmos} and {spec.pmos}. It samples the column line "
              f"twice, the signal level onto the positive and the reset level onto the negative "
              f"{number(stage['sampling_pf'])} pF sampling capacitor, and then joins their bottom plates, so "
              f"that the differential output is Cs/Cf times the difference of the two samples. Gain x1 uses "
              f"Cf = {number(stage['feedback_pf'])} pF on each side, and gain x2 (``gain2``) parks half of each "
              f"Cf. The stage does not auto-zero, so the offset of the OTA reaches the output as "
              f"Vos (Cs + Cf + Cin)/Cf, where Cf is the feedback capacitance in use and Cin is the rest of the "
              f"summing node's capacitance (the OTA's input, the switches and the wiring).",
              "",
              f"The amplifier is ``ota``, a fully differential folded cascode with an NMOS input pair, PMOS "
              f"sources and cascodes and NMOS cascodes on NMOS sinks, biased from a "
              f"{number(stage['ibias_ua'])} uA reference. The switched-capacitor CMFB ``cmfb`` "
              f"(Cc = {number(cmfb.get('cc_pf'))} pF and Cs = {number(cmfb.get('cs_pf'))} pF on each side) drives "
              f"the sink gates through ``cmc``. The capacitors are ``cap_cmim`` units in a common-centroid array "
              f"(``cds_capacitors``), and every switch is a transmission gate.", ""]

    # List the ports
    lines += heading("Ports", "-")
    for cell, rows in facts["ports"].items():
        lines += [f"Ports of ``{cell}``:", ""] + table(rows, ["port", "direction", "function"]) + [""]

    # Give the operating conditions
    lines += heading("Operating conditions", "-")
    conditions = [
        ["supply VDD", number(supply["min_v"]), number(supply["nominal_v"]), number(supply["max_v"]), "V"],
        ["temperature", number(temperature["min_c"]), number(typical.temp), number(temperature["max_c"]), "C"],
        ["reference current ibias", "-", number(stage["ibias_ua"]), "-", "uA"],
        ["summing-node common mode vicm", "-", number(stage["vicm_v"]), "-", "V"],
        ["output common mode vocm", "-", vocm_text(stage), "-", "-"],
        ["load on each output", "-", number(stage["load_pf"]), "-", "pF"],
    ]
    lines += table(conditions, ["condition", "min", "typ", "max", "unit"]) + [""]
    lines += ["The run judged every row at these corners, those marked as crossings being added by the "
              "project's configuration.", ""]
    lines += table([[corner.name, corner.process, number(corner.vdd), number(corner.temp),
                     "crossing" if corner.own else "specification"] for corner in corners],
                   ["corner", "process", "VDD (V)", "temperature (C)", "from"]) + [""]

    # Tabulate the rows of the run
    lines += heading("Electrical characteristics", "-")
    lines += [f"Each row gives the worst figure at each corner of the sign-off run ``{run['command']}`` of "
              f"{run['date']}, the corner of the worst, its margin to the nearer limit (negative past it) and the "
              f"verdict. A row that is "
              f"judged over mismatch samples runs at {typical.name} alone. Open means missed and listed in the "
              f"open items of the run.", ""]
    groups = [
        ("Specification", [figure for figure in facts["figures"] if not figure.row.own and not figure.row.stretch],
         "The binding rows of the specification."),
        ("Stretch rows", [figure for figure in facts["figures"] if not figure.row.own and figure.row.stretch],
         "The stretch rows of the specification, which are reported and gate nothing."),
        ("Rows of the project", [figure for figure in facts["figures"] if figure.row.own],
         "The rows that the project's configuration adds, binding like the specification's."),
    ]
    for title, figures, words in groups:
        if not figures:
            continue
        places = [name for name in names if any(name in figure.places for figure in figures)]
        places += [LAYOUT_PLACE] if any(LAYOUT_PLACE in figure.places for figure in figures) else []
        lines += heading(title, "~") + [words, ""] + spec_table(figures, places) + [""] + row_notes(figures)

    # Show verify
    check = facts["verify"]
    verify_names = [entry["name"] for entry in check["corners"] if isinstance(entry, dict) and "name" in entry]
    lines += heading("Simulation of the schematics", "-")
    lines += [f"``{check['command']}`` (report ``{facts['verify_report']}`` of {check['date']}) simulated the "
              f"schematic netlists with the body decks of the testbenches, and its status is {check['status']}. "
              + (f"{check['path_reason']}." if check.get("path_reason") else f"The figures came from "
                                                                               f"{check['path']}."), ""]
    lines += verify_table(check["rows"], verify_names) + [""]
    if check["stretch"]:
        lines += ["Stretch limits, judged without failing verify:", ""]
        lines += verify_table(check["stretch"], verify_names) + [""]
    lines += ["The design point's predictions against the ``ac`` testbench of the same run, the gain error "
              "taken in linear gain (negative when the prediction is low):", ""]
    lines += prediction_table(check["predictions"]) + [""]

    if facts["model"] is not None:
        lines += model_lines(facts["model"])

    # List what the run left open
    lines += heading("Open items", "-")
    items, stretch = facts["open"], facts["stretch_open"]
    if items:
        lines += [f"The sign-off run ``{run['command']}`` of {run['date']} left these items open, each under a row "
                  f"of its pending list:", ""]
        lines += [f"- ``{check_name}`` item ``{item}`` ({status}), {text.rstrip('.')}. Pending: {reason}" for
                  check_name, item, status, text, reason in items] + [""]
    else:
        lines += [f"The sign-off run ``{run['command']}`` of {run['date']} left no item open.", ""]
    if stretch:
        lines += ["These stretch rows were missed, and gate nothing:", ""]
        lines += [f"- ``{name}``: {reason.rstrip('.')}." for name, reason in stretch] + [""]
    if facts["limitations"]:
        lines += heading("Known limitations", "-")
        lines += ["The project's pending list holds these rows on the block, its checks and its tools, which the "
                  "sign-off run does not judge:", ""]
        lines += [f"- ``{key}``: {reason.rstrip('.')}." for key, reason in facts["limitations"]] + [""]

    # Place the picture
    size = facts["picture"]
    lines += heading("Layout", "-")
    lines += [f"``{facts['gds']}``, the layout that the run read, is {size['width_um']:.2f} um by "
              f"{size['height_um']:.2f} um. The picture is drawn from it with the kit's layer colours.", "",
              f".. image:: {PICTURE}", f"   :width: {size['pixels'][0]}", f"   :alt: layout of {CELL}", ""]
    return "\n".join(lines).rstrip() + "\n"


# Datasheet

def write(run_dir, design_dir, out_dir, run, model=None):
    """Write OUT_DIR/cds_column.rst and cds_column.png from a sign-off run and its design folder.

    run holds the run's command, verdict line and report date. model, when given, is the Verilog-A model check:
    {"command", "date", "corner", "verdict", "rows": [{"figure", "unit", "model", "extracted", "error_pct",
    optional "bound_pct"}]}, with error_pct the model's error against the extracted netlist in percent.
    """
    run_dir, design_dir, out_dir = Path(run_dir), Path(design_dir), Path(out_dir)
    report_path = run_dir / "report.json"
    report = read_json(report_path, "report of the run")
    check_run(run, report, report_path)
    name = report.get("name")
    if not isinstance(name, str) or not name:
        raise DatasheetError(f"{report_path}: the run has no name")
    root = project_root(run_dir, name)
    configured = load_configuration(root / "signoff" / f"{name}.toml")
    corners, rows = configured["corners"], configured["rows"]
    if not any(corner.process == "tt" for corner in corners):
        raise DatasheetError(f"signoff/{name}.toml: no corner has process tt")
    if model is not None:
        model = check_model(model)

    # Read the figures and hold them to the run's own table and items
    values = read_values(run_dir / "spec" / "values.csv", rows, corners)
    figures = [figure_of(row, values[row.name], corners, run_dir / "spec" / "values.csv") for row in rows]
    check_table(run_dir / "spec" / "table.md", read_table(run_dir / "spec" / "table.md"), figures)
    items = spec_check(report, report_path)
    recorded = section(report, "figures", report_path)
    for figure in figures:
        figure.verdict = judge(figure, items, recorded, report_path)

    # Read the design point
    design = read_json(design_dir / "design.json", "design point")
    try:
        column = design["column"][CELL]
        spec = specification.load(root / design["specification"])
        values = {key: number(value) for key, value in (spec.supply | spec.stage).items() if is_number(value)}
        values["vocm"] = vocm_text(spec.stage)
        if not all(is_number(design["cmfb"].get(key)) for key in ("cc_pf", "cs_pf")):
            raise KeyError("cmfb")
        ports = {
            CELL: port_rows(CELL, column["ports"], lambda port: xschem.direction(port, column),
                            configured["cells"].get(CELL), values),
            "ota": port_rows("ota", design["ports"], lambda port: xschem.direction(port, design),
                             configured["cells"].get("ota"), values),
        }
    except (KeyError, TypeError):
        raise DatasheetError(f"{design_dir / 'design.json'}: no ports of {CELL} and ota, no capacitors of cmfb "
                             f"or no specification") from None
    except specification.SpecError as error:
        raise DatasheetError(str(error)) from None

    verify = load_verify(design_dir)
    pending = pending_rows(root)
    stretch_open = [(figure.row.name, pending.get(f"stretch:{figure.row.name}", "no row in the pending list"))
                    for figure in figures if figure.row.stretch and figure.verdict == "missed"]
    limitations = [(key, reason) for key, reason in pending.items() if key.split(":")[0] in LIMITATION_KINDS]

    gds = design_dir / "layout" / f"{CELL}.gds"
    if not gds.is_file():
        raise DatasheetError(f"{gds}: layout not found")
    gds_name = check_input(report, root, gds, "layout", report_path)

    # Write both files, the picture first
    out_dir.mkdir(parents=True, exist_ok=True)
    size = picture(gds, out_dir / PICTURE)
    facts = {"run": run, "report": os.path.relpath(report_path.resolve(), root.resolve()), "spec": spec,
             "design": design, "corners": corners, "figures": figures, "ports": ports, "verify": verify,
             "verify_report": os.path.relpath((design_dir / "verify" / "report.json").resolve(), root.resolve()),
             "model": model, "open": open_items(report, report_path), "stretch_open": stretch_open,
             "limitations": limitations,
             "picture": size, "gds": gds_name}
    path = out_dir / SHEET
    path.write_text(sheet_text(facts))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mika_sizer.datasheet",
                                     description="Write the datasheet of a design folder from a sign-off run.")
    parser.add_argument("design", help="design folder, such as build/cds_column")
    parser.add_argument("run", help="folder of the sign-off run, such as build/signoff/cds_column")
    parser.add_argument("-o", "--out", required=True, help="folder for cds_column.rst and cds_column.png")
    parser.add_argument("--command", help="the command of the run (default: signoff run signoff/NAME.toml "
                                          "-D design=DESIGN)")
    parser.add_argument("--verdict", help="the last line of the run (default: the line rebuilt from its report)")
    args = parser.parse_args(argv)

    try:
        report_path = Path(args.run) / "report.json"
        report = read_json(report_path, "report of the run")
        name = report.get("name", CELL)
        design = os.path.relpath(Path(args.design).resolve(), project_root(args.run, name))
        run = {"command": args.command or f"signoff run signoff/{name}.toml -D design={design}",
               "verdict": args.verdict or verdict_line(report, report_path),
               "date": report_date(report_path)}
        print(f"datasheet: run {run['command']} ({run['verdict']}, {run['date']})")
        path = write(args.run, args.design, args.out, run)
    except (DatasheetError, OSError) as error:
        print(f"mika_sizer.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path} and {path.with_name(PICTURE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
