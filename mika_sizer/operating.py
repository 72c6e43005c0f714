"""Operating point of a design folder"""

import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mika_sizer import benches, kit, ngspice, specification

# Bounds the design sets for itself
PAIR_CURRENT_TOLERANCE = 0.03
CMC_VBN_LIMIT_MV = 15.0

BENCH = "ac"
DUT = "xdut"
CELL = "ota"
PAIR_PREFIX = "MINP_"
FIGURES = ("pair_current_ua", "cmc_vbn_mv")
PREDICTIONS = ("pair_current_ua", "cmc_vbn_mv")
CORNER_NAME = re.compile(r"[A-Za-z0-9_.-]+")


class OperatingError(RuntimeError):
    """A design folder that cannot be compared, with a one-line reason."""


@dataclass
class Row:
    corner: str
    sized_ua: float
    predicted_ua: float | None = None
    simulated_ua: float | None = None
    predicted_mv: float | None = None
    simulated_mv: float | None = None
    failures: list = field(default_factory=list)

    @property
    def error_pct(self):
        if self.simulated_ua is None:
            return None
        return (self.simulated_ua - self.sized_ua) / self.sized_ua * 100

    @property
    def current_within(self):
        if self.simulated_ua is None:
            return None
        return abs(self.simulated_ua - self.sized_ua) <= PAIR_CURRENT_TOLERANCE * self.sized_ua

    @property
    def cmc_within(self):
        if self.simulated_mv is None:
            return None
        return abs(self.simulated_mv) <= CMC_VBN_LIMIT_MV


# Design folder

def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load_design(design_dir):
    """design.json of a folder, checked for the keys the comparison reads."""
    path = Path(design_dir) / "design.json"
    if not path.is_file():
        raise OperatingError(f"{path}: design point not found")
    try:
        design = json.loads(path.read_text())
    except ValueError as error:
        raise OperatingError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(design, dict):
        raise OperatingError(f"{path}: not a JSON object")
    for key in ("specification", "currents_ua", "predictions", "devices"):
        if key not in design:
            raise OperatingError(f"{path}: no '{key}'")
    currents = design["currents_ua"]
    sized = currents.get("input") if isinstance(currents, dict) else None
    if not _number(sized) or sized <= 0:
        raise OperatingError(f"{path}: currents_ua.input is {sized!r}, not a positive current in uA")
    if not isinstance(design["predictions"], dict):
        raise OperatingError(f"{path}: predictions is not a mapping of corners")
    if not isinstance(design["devices"], list):
        raise OperatingError(f"{path}: devices is not a list")
    return design


def specification_path(design, design_dir):
    """The design's specification, relative paths read from the working folder first, then the design folder."""
    text = design["specification"]
    if not isinstance(text, str) or not text:
        raise OperatingError(f"{design_dir}/design.json: specification is {text!r}, not a path")
    path = Path(text)
    candidates = [path] if path.is_absolute() else [path, Path(design_dir) / path]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise OperatingError(f"specification {text} of {design_dir} not found")


def pair_instances(netlist, design):
    """(instance, model) of every MINP_ device of the cell netlist, checked against the design point."""
    lines = netlist.replace("\n+", " ").splitlines()
    inside = False
    found = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x" + PAIR_PREFIX.lower()):
            if len(words) < 6:
                raise OperatingError(f"{CELL}.spice: instance line '{line.strip()}' is cut short")
            if words[5] not in kit.DEVICES:
                raise OperatingError(f"{CELL}.spice: {words[0]} is a {words[5]}, not a kit device")
            found.append((words[0].lower(), words[5]))
    if not found:
        raise OperatingError(f"{CELL}.spice: no {PAIR_PREFIX} devices in subcircuit {CELL}")

    designed = sorted("x" + device.get("name", "").lower() for device in design["devices"]
                      if isinstance(device, dict) and str(device.get("name", "")).startswith(PAIR_PREFIX))
    netlisted = sorted(name for name, _ in found)
    if designed != netlisted:
        raise OperatingError(f"{CELL}.spice holds {' '.join(netlisted)} but design.json lists "
                             f"{' '.join(designed) or 'no ' + PAIR_PREFIX + ' devices'}")
    return found


# Deck

def control_block(pair):
    """.save lines and the .control block that prints the figures of one operating point."""
    # Read the drain current of the PSP instance inside each kit subcircuit. It enters a PMOS drain as a
    # negative number, so the sign is turned for a PMOS pair.
    vectors = [f"@n.{DUT}.{name}.n{model}[ide]" for name, model in pair]
    signs = {model for _, model in pair}
    if len(signs) != 1:
        raise OperatingError(f"the {PAIR_PREFIX} devices mix models {' '.join(sorted(signs))}")
    sign = "-" if signs.pop() == "sg13_lv_pmos" else ""
    return [
        ".save " + " ".join(vectors) + " v(cmc) v(vbn)",
        ".control",
        "op",
        f"let pair_current_ua = {sign}(" + " + ".join(vectors) + ")*1e6",
        "let cmc_vbn_mv = (v(cmc) - v(vbn))*1000",
        "print pair_current_ua",
        "print cmc_vbn_mv",
        ".endc",
    ]


def body_lines(body):
    """Lines of the bench body with its own .control block cut out, and the index where it stood."""
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\s*\.control\b", line, re.IGNORECASE)]
    ends = [index for index, line in enumerate(lines) if re.match(r"\s*\.endc\b", line, re.IGNORECASE)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise OperatingError(f"the {BENCH} body holds {len(starts)} .control and {len(ends)} .endc lines, "
                             f"not one block")
    if not any(re.match(rf"\s*{DUT}\s.*\s{CELL}\s*$", line, re.IGNORECASE) for line in lines):
        raise OperatingError(f"the {BENCH} body has no instance {DUT} of {CELL}")
    return lines[:starts[0]] + lines[ends[0] + 1:], starts[0]


def deck(corner, netlist_paths, body, pair):
    """Operating-point deck of one corner, with the netlist of every cell the bench holds."""
    for path in netlist_paths:
        if re.search(r"\s", str(path)):
            raise OperatingError(f"{path}: a path with blanks cannot be an .include")
    try:
        models = [kit.model_include(corner.section), kit.capacitor_include()]
    except kit.KitError as error:
        raise OperatingError(str(error)) from None
    kept, place = body_lines(body)
    lines = [
        f"* operating point of {CELL} at corner {corner.name}",
        *models,
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *(f".include {path}" for path in netlist_paths),
        *kept[:place],
        *control_block(pair),
        *kept[place:],
    ]
    return "\n".join(lines) + "\n"


# Figures and rows

def read_log(text):
    """The two figures of a run log."""
    try:
        found = ngspice.figures(text, FIGURES)
    except ngspice.FigureError as error:
        raise OperatingError(str(error)) from None
    return {name: found[name] for name in FIGURES}


def make_row(corner_name, sized, prediction, simulated):
    row = Row(corner_name, sized)

    # Take the predictions
    if not isinstance(prediction, dict):
        prediction = {}
    missing = [key for key in PREDICTIONS if key not in prediction]
    if missing:
        row.failures.append(f"{corner_name}: no prediction of {' or '.join(missing)}")
    for key in PREDICTIONS:
        if key in prediction and not _number(prediction[key]):
            row.failures.append(f"{corner_name}: prediction {key} is {prediction[key]!r}, not a number")
    row.predicted_ua = prediction.get("pair_current_ua") if _number(prediction.get("pair_current_ua")) else None
    row.predicted_mv = prediction.get("cmc_vbn_mv") if _number(prediction.get("cmc_vbn_mv")) else None

    # Take the simulation
    row.simulated_ua = simulated["pair_current_ua"]
    row.simulated_mv = simulated["cmc_vbn_mv"]
    if not row.current_within:
        row.failures.append(f"{corner_name}: pair current {row.simulated_ua:.3f} uA is {row.error_pct:+.2f} % "
                            f"off the sized {sized:.3f} uA, outside {PAIR_CURRENT_TOLERANCE * 100:g} %")
    if not row.cmc_within:
        row.failures.append(f"{corner_name}: cmc - vbn is {row.simulated_mv:.2f} mV, "
                            f"outside {CMC_VBN_LIMIT_MV:g} mV")
    return row


def worst(rows, key):
    """Row with the greatest magnitude of key, the first of equals."""
    chosen = None
    for row in rows:
        value = getattr(row, key)
        if value is None:
            continue
        if chosen is None or abs(value) > abs(getattr(chosen, key)):
            chosen = row
    return chosen


def _cell(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def _verdict(value):
    return "-" if value is None else ("within" if value else "outside")


def table(rows):
    header = ["corner", "sized (uA)", "predicted (uA)", "simulated (uA)", "error (%)", "current",
              "predicted cmc-vbn (mV)", "simulated cmc-vbn (mV)", "cmc-vbn"]
    body = [[row.corner, _cell(row.sized_ua, 3), _cell(row.predicted_ua, 3), _cell(row.simulated_ua, 3),
             _cell(row.error_pct, 2), _verdict(row.current_within), _cell(row.predicted_mv, 2),
             _cell(row.simulated_mv, 2), _verdict(row.cmc_within)] for row in rows]
    widths = [max(len(line[index]) for line in body + [header]) for index in range(len(header))]
    return ["  ".join(text.rjust(width) if index else text.ljust(width)
                      for index, (text, width) in enumerate(zip(line, widths))).rstrip()
            for line in [header] + body]


def summary(rows):
    lines = []
    current = worst(rows, "error_pct")
    if current is not None:
        lines.append(f"worst pair current error {current.error_pct:+.2f} % at {current.corner} "
                     f"(bound {PAIR_CURRENT_TOLERANCE * 100:g} %)")
    cmc = worst(rows, "simulated_mv")
    if cmc is not None:
        lines.append(f"worst cmc - vbn {cmc.simulated_mv:+.2f} mV at {cmc.corner} (bound {CMC_VBN_LIMIT_MV:g} mV)")
    return lines


def bound_keys(row):
    """Pending-list keys of the bounds that a row misses."""
    keys = []
    if row.current_within is False:
        keys.append(f"operating:pair_current:{row.corner}")
    if row.cmc_within is False:
        keys.append(f"operating:cmc_vbn:{row.corner}")
    return keys


def against_pending(rows, text):
    """Misses not listed in the pending list, and listed operating rows under which nothing fails."""
    listed = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("operating:"):
            if len(words) < 2:
                raise OperatingError(f"pending row {words[0]} gives no reason")
            listed.add(words[0])
    missed = {key for row in rows for key in bound_keys(row)}
    return sorted(missed - listed), sorted(listed - missed)


def status(rows):
    """2 where a prediction is missing or garbled, 1 where a corner lies outside a bound, else 0."""
    if any("prediction" in failure for row in rows for failure in row.failures):
        return 2
    return 1 if any(row.failures for row in rows) else 0


# Comparison

def compare(design_dir, log=print):
    """Run one operating point per corner and return a row per corner."""
    design_dir = Path(design_dir).resolve()
    design = load_design(design_dir)
    try:
        spec = specification.load(specification_path(design, design_dir))
    except specification.SpecError as error:
        raise OperatingError(str(error)) from None
    sized = float(design["currents_ua"]["input"])

    # Read the cell netlist and the bench body
    netlist_path = design_dir / f"{CELL}.spice"
    netlist_paths = [design_dir / f"{cell}.spice" for cell in benches.cells(BENCH)]
    body_path = design_dir / "benches" / f"{BENCH}.spice"
    for path in (*netlist_paths, body_path):
        if not path.is_file():
            raise OperatingError(f"{path}: not found")
    pair = pair_instances(netlist_path.read_text(), design)
    body = body_path.read_text()
    log(f"operating: {design_dir} against {spec.path}, pair {' '.join(name for name, _ in pair)}")

    # Write one deck per corner
    jobs = []
    for corner in spec.corners:
        if not CORNER_NAME.fullmatch(corner.name):
            raise OperatingError(f"corner name {corner.name!r} cannot name a run folder")
        jobs.append(ngspice.Job(deck(corner, netlist_paths, body, pair), design_dir / "operating" / corner.name,
                                name="op.spice", label=corner.name))
        log(f"operating: corner {corner.name}: {corner.section}, {corner.vdd:g} V, {corner.temp:g} C")

    # Run them
    try:
        results = ngspice.run_many(jobs, log=log)
    except ngspice.RunError as error:
        raise OperatingError(str(error)) from None

    # Compare each corner
    rows = []
    for corner, result in zip(spec.corners, results):
        try:
            simulated = read_log(result.log)
        except OperatingError as error:
            raise OperatingError(f"{result.folder}: {error}") from None
        rows.append(make_row(corner.name, sized, design["predictions"].get(corner.name), simulated))
    for line in table(rows) + summary(rows):
        log(line)
    for row in rows:
        for failure in row.failures:
            log(f"FAIL {failure}")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    pending = None
    if len(argv) == 3 and argv[1] == "--pending":
        argv, pending = argv[:1], Path(argv[2])
    if len(argv) != 1:
        print("usage: python3 -m mika_sizer.operating DESIGN_DIR [--pending signoff/pending]", file=sys.stderr)
        return 2
    try:
        rows = compare(argv[0])
        text = pending.read_text() if pending else None
        code = status(rows)
        if text is None or code == 2:
            return code
        unlisted, stale = against_pending(rows, text)
    except (OperatingError, OSError) as error:
        print(f"mika_sizer.operating: {error}", file=sys.stderr)
        return 2

    # Hold the misses to the pending list
    for key in unlisted:
        print(f"FAIL {key} is outside its bound and not listed in {pending}")
    for key in stale:
        print(f"FAIL {key} is listed in {pending}, but nothing fails under it")
    listed = sorted({key for row in rows for key in bound_keys(row)} - set(unlisted))
    if listed:
        print(f"operating: outside its bounds but listed in {pending}: {' '.join(listed)}")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
