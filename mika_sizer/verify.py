"""Verification of a design folder"""

import dataclasses
import hashlib
import json
import math
import os
import re
import secrets
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from mika_sizer import benches, kit, ngspice, operating, specification
from mika_sizer.layout import MARKER, folder_kind
from mika_sizer.xschem import XschemError

PATH = "batch ngspice"
PATH_REASON = "the CACE path is not written yet"
FOLDER = "verify"
TYPICAL = "tt"
PREDICTION_TARGET = 0.10
CORNER_NAME = re.compile(r"[A-Za-z0-9_.-]+")

# Specification limit of each bench figure
LIMITS = {
    "ac.gain_db": "dc_gain_db",
    "ac.ugf_mhz": "ugf_mhz",
    "ac.idd_ua": "supply_current_ua",
    "loop.pm_deg": "phase_margin_deg",
    "cmfb.pm_deg": "cmfb_phase_margin_deg",
    "offset.vos_mv": "offset_sigma_mv",
}

# Benches run once a mismatch sample at the typical corner, and the limits they carry as a sigma about the mean
MISMATCH = {"offset": ("offset_sigma_mv",)}

# Figures of ac held against the design point
PREDICTION_BENCH = "ac"
PREDICTED = ("gain_db", "ugf_mhz")


class VerifyError(RuntimeError):
    """An input that verify refuses, with a one-line reason."""


@dataclass
class Run:
    bench: str
    corner: specification.Corner
    section: str
    seed: int
    folder: str
    sample: int | None = None
    figures: dict | None = None
    error: str | None = None
    seconds: float | None = None


@dataclass
class Row:
    figure: str
    corner: str
    value: float | None
    limit_key: str | None = None
    side: str | None = None
    limit: float | None = None
    reason: str = ""
    statistic: dict = field(default_factory=dict)

    @property
    def margin(self):
        return margin(self.side, self.value, self.limit)

    @property
    def state(self):
        if self.value is None:
            return "not measured"
        if self.limit is None:
            return "-"
        return "pass" if self.margin >= 0 else "fail"


@dataclass
class Prediction:
    figure: str
    corner: str
    predicted: float
    simulated: float | None
    error: float | None = None
    reason: str = ""

    @property
    def key(self):
        return f"prediction:{self.figure}:{self.corner}"

    @property
    def state(self):
        if self.error is None:
            return "not compared"
        return "within" if abs(self.error) <= PREDICTION_TARGET else "miss"


# Arithmetic

def margin(side, value, limit):
    """Distance inside the limit, negative past it."""
    if value is None or limit is None:
        return None
    if side == "min":
        return value - limit
    if side == "max":
        return limit - value
    raise ValueError(f"limit side {side!r} is neither min nor max")


def sigma(values):
    """Sample standard deviation about the mean (n - 1)."""
    values = [float(value) for value in values]
    if len(values) < 2:
        count = f"{len(values)} sample{' gives' if len(values) == 1 else 's give'}"
        raise ValueError(f"{count} no sigma, 2 or more are needed")
    mean = math.fsum(values) / len(values)
    return math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))


def prediction_error(figure, predicted, simulated):
    """Relative error of a prediction against the simulation, gains compared as linear gains."""
    if figure.endswith("_db"):
        predicted, simulated = 10 ** (predicted / 20), 10 ** (simulated / 20)
    if not simulated > 0:
        raise ValueError(f"simulated {figure} is {simulated:g}, so no relative error can be taken")
    return predicted / simulated - 1


def worst(rows):
    """Row with the least margin, the first of equals."""
    chosen = None
    for row in rows:
        if row.margin is None:
            continue
        if chosen is None or row.margin < chosen.margin:
            chosen = row
    return chosen


# Design folder

def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load_design(design_dir):
    """design.json of a design folder of size, checked for what verify reads."""
    design_dir = Path(design_dir)
    if not design_dir.is_dir():
        raise VerifyError(f"{design_dir} is not a folder (run mika-sizer size -o {design_dir} first)")
    if folder_kind(design_dir) != "size":
        raise VerifyError(f"{design_dir} is not a design folder of mika-sizer size (no {MARKER} marker holding 'size')")
    path = design_dir / "design.json"
    if not path.is_file():
        raise VerifyError(f"{path}: design point not found")
    try:
        design = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(design, dict):
        raise VerifyError(f"{path}: not a JSON object")
    for key in ("specification", "predictions"):
        if key not in design:
            raise VerifyError(f"{path}: no '{key}'")
    if not isinstance(design["predictions"], dict):
        raise VerifyError(f"{path}: predictions is not a mapping of corners")
    return design


def load_specification(design, design_dir):
    try:
        return specification.load(operating.specification_path(design, design_dir))
    except (operating.OperatingError, specification.SpecError) as error:
        raise VerifyError(str(error)) from None


def ugf_prediction_key():
    # Take the prediction with the CMFB load once ac instantiates the cmfb cell, since its clocks then sit in phi2
    return "ugf_with_cmfb_mhz" if "cmfb" in benches.cells(PREDICTION_BENCH) else "ugf_mhz"


def predicted_values(design, corners):
    """Predicted gain and unity-gain frequency of each corner, by the figure names of ac."""
    keys = {"gain_db": "gain_db", "ugf_mhz": ugf_prediction_key()}
    values = {}
    for corner in corners:
        entry = design["predictions"].get(corner.name)
        if not isinstance(entry, dict):
            raise VerifyError(f"design.json: no predictions for corner {corner.name}")
        values[corner.name] = {}
        for figure, key in keys.items():
            if not _number(entry.get(key)):
                raise VerifyError(f"design.json: prediction {key} of corner {corner.name} is "
                                  f"{entry.get(key)!r}, not a number")
            values[corner.name][figure] = float(entry[key])
    return values


def select_corners(spec, sections):
    """Corners of the specification whose model section is listed, in the specification's order."""
    sections = [section for section in sections if section]
    if not sections:
        raise VerifyError("--corners lists no model section")
    for section in sections:
        try:
            kit.check_section(section)
        except kit.KitError as error:
            raise VerifyError(str(error)) from None
        if section.endswith("_mismatch"):
            raise VerifyError(f"--corners takes corner sections; {section} is the mismatch section, "
                              "which the mismatch benches take on their own")
        if not any(corner.section == section for corner in spec.corners):
            raise VerifyError(f"no corner of {spec.path} uses section {section}")
    return [corner for corner in spec.corners if corner.section in sections]


def mismatch_section(section):
    try:
        return kit.check_section(f"{section}_mismatch")
    except kit.KitError as error:
        raise VerifyError(str(error)) from None


# Decks

def header(corner, section, seed, includes):
    """Batch header: models, temperature, supply, seed and the cell netlists."""
    try:
        models = [kit.model_include(section), kit.capacitor_include()]
    except kit.KitError as error:
        raise VerifyError(str(error)) from None
    for path in includes:
        if re.search(r"\s", str(path)):
            raise VerifyError(f"{path}: a path with blanks cannot be an .include")
    return [*models, f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
            f".option seed={seed}", *(f".include {path}" for path in includes)]


def deck(body, corner, section, seed, includes):
    """Body deck with the batch header after its title line."""
    title, newline, rest = body.partition("\n")
    if not newline or not rest.strip():
        raise VerifyError("the body deck holds no more than a title line")
    return "\n".join([title, *header(corner, section, seed, includes), rest])


def body_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_body(design_dir, bench):
    """Body deck of a bench and the cell netlists it needs, refused where one is missing or wrong."""
    path = design_dir / "benches" / f"{bench}.spice"
    if not path.is_file():
        raise VerifyError(f"{path}: body deck not found (run mika-sizer size again)")
    text = path.read_text()
    try:
        benches.check_body(text, bench)
    except XschemError as error:
        raise VerifyError(f"{path}: {error}") from None
    includes = []
    for cell in benches.cells(bench):
        netlist = design_dir / f"{cell}.spice"
        if not netlist.is_file():
            raise VerifyError(f"{netlist}: netlist of cell {cell} not found, which bench {bench} needs")
        includes.append(netlist)
    return text, includes, body_hash(path)


def plan(design_dir, spec, corners, mc, seed):
    """One Run and its Job for every bench and corner, and every mismatch sample."""
    typical = spec.corner(TYPICAL)
    runs, jobs, hashes = [], [], {}
    width = max(3, len(str(mc - 1)))
    for bench in benches.BENCHES:
        text, includes, digest = read_body(design_dir, bench)
        hashes[bench] = digest
        required = benches.BENCHES[bench]["figures"]
        if bench in MISMATCH:
            section = mismatch_section(typical.section)
            points = [(typical, section, seed + index, f"runs/{bench}/{typical.name}/sample_{index:0{width}d}", index)
                      for index in range(mc)]
        else:
            points = [(corner, corner.section, seed, f"runs/{bench}/{corner.name}", None) for corner in corners]
        for corner, section, run_seed, folder, sample in points:
            if not CORNER_NAME.fullmatch(corner.name):
                raise VerifyError(f"corner name {corner.name!r} cannot name a run folder")
            runs.append(Run(bench, corner, section, run_seed, folder, sample))
            jobs.append(ngspice.Job(deck(text, corner, section, run_seed, includes), Path(folder),
                                    name=f"{bench}.spice", required=required, body_hash=digest,
                                    label=folder.removeprefix("runs/")))
    return runs, jobs, hashes


def execute(runs, jobs, work, workers, log=print):
    """Run each bench's jobs over the pool; a failed bench marks its runs and the others go on.

    Returns the error of every failed bench.
    """
    errors = {}
    for bench in dict.fromkeys(run.bench for run in runs):
        indices = [index for index, run in enumerate(runs) if run.bench == bench]
        batch = [dataclasses.replace(jobs[index], folder=work / jobs[index].folder) for index in indices]
        log(f"verify: bench {bench}, {len(batch)} run{'s' if len(batch) != 1 else ''}")
        try:
            results = ngspice.run_many(batch, workers=workers, log=log)
        except ngspice.RunError as error:
            errors[bench] = str(error).replace(f"{work}/", "")
            for index in indices:
                runs[index].error = f"bench {bench} failed"
            continue
        for index, result in zip(indices, results):
            runs[index].figures = {name: result.figures[name] for name in benches.BENCHES[bench]["figures"]}
            runs[index].seconds = result.seconds
    return errors


# Judgement

def limit_rows(spec, runs, corners):
    """A row for every limit at every corner it is held at, measured or not."""
    rows = []
    for figure, limit_key in LIMITS.items():
        bench, name = figure.split(".", 1)
        side = specification.LIMIT_KEYS[limit_key][0]
        limit = float(spec.limits[limit_key][side])
        if bench in MISMATCH and limit_key not in MISMATCH[bench]:
            raise ValueError(f"{figure} comes from the mismatch bench {bench}, which carries no {limit_key}")
        if bench not in benches.BENCHES:
            rows.append(Row(figure, TYPICAL if bench in MISMATCH else "every corner", None, limit_key, side, limit,
                            f"no bench {bench}"))
            continue
        mine = [run for run in runs if run.bench == bench]
        if bench in MISMATCH:
            rows.append(mismatch_row(figure, name, mine, limit_key, side, limit))
            continue
        for corner in corners:
            run = next((run for run in mine if run.corner.name == corner.name), None)
            value, reason = _figure(run, name)
            rows.append(Row(figure, corner.name, value, limit_key, side, limit, reason))
    return rows


def _figure(run, name):
    if run is None:
        return None, "not run"
    if run.error:
        return None, run.error
    if name not in run.figures:
        return None, f"figure {name} is missing"
    return run.figures[name], ""


def mismatch_row(figure, name, runs, limit_key=None, side=None, limit=None):
    """Sigma about the mean of a figure over the mismatch samples."""
    corner = runs[0].corner.name if runs else TYPICAL
    row = Row(figure, corner, None, limit_key, side, limit)
    failed = [run for run in runs if run.error or name not in (run.figures or {})]
    if not runs:
        row.reason = "not run"
        return row
    if failed:
        row.reason = failed[0].error or f"figure {name} is missing"
        return row
    values = [run.figures[name] for run in runs]
    try:
        row.value = sigma(values)
    except ValueError as error:
        row.reason = str(error)
        return row
    row.statistic = {"statistic": "sigma", "count": len(values), "mean": math.fsum(values) / len(values),
                     "sigma": row.value, "seeds": [run.seed for run in runs], "samples": values}
    return row


def other_rows(runs, corners):
    """Figures that no limit holds, one row a corner."""
    rows = []
    for bench in benches.BENCHES:
        mine = [run for run in runs if run.bench == bench]
        for name in benches.BENCHES[bench]["figures"]:
            figure = f"{bench}.{name}"
            if figure in LIMITS:
                continue
            if bench in MISMATCH:
                rows.append(mismatch_row(figure, name, mine))
                continue
            for corner in corners:
                run = next((run for run in mine if run.corner.name == corner.name), None)
                value, reason = _figure(run, name)
                rows.append(Row(figure, corner.name, value, reason=reason))
    return rows


def compare_predictions(predicted, runs):
    """Prediction rows of every corner that ac ran at."""
    rows = []
    for run in runs:
        if run.bench != PREDICTION_BENCH:
            continue
        for figure in PREDICTED:
            row = Prediction(figure, run.corner.name, predicted[run.corner.name][figure], None)
            value, reason = _figure(run, figure)
            row.simulated = value
            if value is None:
                row.reason = reason
            else:
                try:
                    row.error = prediction_error(figure, row.predicted, value)
                except ValueError as error:
                    row.reason = str(error)
            rows.append(row)
    return rows


def pending_rows(text, spec):
    """Keys of the prediction rows of a pending list, each checked for a known figure, a corner and a reason."""
    listed = set()
    names = {corner.name for corner in spec.corners}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("prediction:"):
            continue
        parts = words[0].split(":")
        if len(parts) != 3 or parts[1] not in PREDICTED or parts[2] not in names:
            raise VerifyError(f"pending row {words[0]} is not prediction:FIGURE:CORNER with FIGURE one of "
                              f"{', '.join(PREDICTED)} and a corner of {spec.path}")
        if len(words) < 2:
            raise VerifyError(f"pending row {words[0]} gives no reason")
        listed.add(words[0])
    return listed


def against_pending(predictions, listed):
    """Misses not listed, listed rows that no longer miss, and listed rows of corners not compared."""
    missed = {row.key for row in predictions if row.state == "miss"}
    compared = {row.key for row in predictions if row.state != "not compared"}
    judged = listed & compared
    return sorted(missed - listed), sorted(judged - missed), sorted(listed - compared)


def judge(spec, corners, runs, errors, predicted, listed, pending=None):
    """Rows, predictions and failures of the runs; a failed bench is named once, not under every figure it lost."""
    rows = limit_rows(spec, runs, corners)
    others = other_rows(runs, corners)
    predictions = compare_predictions(predicted, runs)
    failures = [f"bench {bench}: {error}" for bench, error in errors.items()]
    failed = {run.error for run in runs if run.error}
    for row in rows + others:
        if row.state == "not measured" and row.reason not in failed:
            failures.append(f"{row.figure} at {row.corner} is not measured ({row.reason})")
        elif row.state == "fail":
            failures.append(f"{row.figure} at {row.corner} is {row.value:.4g} against {row.side} {row.limit:g}")
    for row in predictions:
        if row.state == "not compared" and row.reason not in failed:
            failures.append(f"{row.key} is not compared ({row.reason})")

    # Hold the misses to the pending list
    unlisted, stale, unjudged = against_pending(predictions, listed)
    if pending is not None:
        failures += [f"{key} misses the {PREDICTION_TARGET * 100:g} % target and is not listed in {pending}"
                     for key in unlisted]
        failures += [f"{key} is listed in {pending}, but the prediction is within {PREDICTION_TARGET * 100:g} %"
                     for key in stale]
    return {"rows": rows, "others": others, "predictions": predictions, "failures": failures,
            "mismatch": [row for row in rows + others if row.figure.split(".")[0] in MISMATCH],
            "pending": {"file": str(pending) if pending else None, "listed": listed, "unlisted": unlisted,
                        "stale": stale, "unjudged": unjudged}}


# Report

def _value(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def table(rows, header):
    """reStructuredText simple table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def limit_table(rows):
    return table([[row.figure, row.corner, _value(row.value), f"{row.side} {row.limit:g}", _value(row.margin),
                   row.state] for row in rows], ["figure", "corner", "value", "limit", "margin", "state"])


def prediction_table(rows, pending):
    lines = []
    for row in rows:
        error = "-" if row.error is None else f"{row.error * 100:+.1f}"
        note = "listed" if row.key in pending else "-"
        lines.append([row.figure, row.corner, _value(row.predicted, 2), _value(row.simulated, 2), error, row.state,
                      note])
    return table(lines, ["figure", "corner", "predicted", "simulated", "error (%)", "state", "pending"])


def histogram(path, row):
    """Histogram of the samples of a mismatch row."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    samples = row.statistic["samples"]
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.hist(samples, bins=max(5, min(20, len(samples) // 2)), color="#4a7ab0", edgecolor="black")
    axes.set_xlabel(row.figure)
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{row.figure} at {row.corner}: {len(samples)} samples, mean {row.statistic['mean']:.3f}, "
                   f"sigma {row.value:.3f}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def report_text(result):
    design = result["design"]
    passed = result["status"] == "pass"
    lines = [f"Verification of {design['cell']}", "=" * (16 + len(design["cell"])), "",
             f"The schematic netlists of ``{result['design_dir']}`` were simulated against the limits of "
             f"``{result['specification']}`` by ``{result['command']}``. Verification "
             f"{'passed' if passed else 'failed'}.", "",
             f"path: {PATH}", "",
             f"CACE did not run, because {PATH_REASON}. Every body deck ran in batch ngspice with the kit's corner "
             f"section, ``cap_typ``, ``.temp``, ``.param vdd`` and ``.option seed`` in front of it, one thread and "
             f"one folder a run under ``runs/``.", ""]

    if result["failures"]:
        lines += ["Failures", "--------", ""]
        lines += [f"- {failure}" for failure in result["failures"]] + [""]

    lines += ["Limits", "------", "",
              "Each limit of the specification is held at every corner that ran. A mismatch figure is judged as "
              "the sigma about the mean of its samples at the typical corner.", ""]
    lines += limit_table(result["rows"]) + [""]

    for row in result["mismatch"]:
        lines += [f"Mismatch of {row.figure}", "-" * (12 + len(row.figure)), ""]
        if row.value is None:
            lines += [f"Not measured: {row.reason}.", ""]
            continue
        seeds = row.statistic["seeds"]
        lines += table([[row.corner, row.statistic["count"], f"{seeds[0]} to {seeds[-1]}",
                         _value(row.statistic["mean"]), _value(row.value)]],
                       ["corner", "samples", "seeds", "mean", "sigma"]) + [""]
        if row.figure in result["histograms"]:
            lines += [f".. image:: {result['histograms'][row.figure]}", ""]

    if result["others"]:
        lines += ["Other figures", "-------------", ""]
        lines += table([[row.figure, row.corner, _value(row.value), row.state if row.value is None else "-"]
                        for row in result["others"]], ["figure", "corner", "value", "state"]) + [""]

    lines += ["Predictions", "-----------", "",
              f"The design point's gain and unity-gain frequency (``{result['ugf_prediction']}``) are held against "
              f"ac with a target of {PREDICTION_TARGET * 100:g} %. The gain error is taken in linear gain, and a "
              "negative error means that the prediction is low.", ""]
    lines += prediction_table(result["predictions"], result["pending"]["listed"]) + [""]
    if result["pending"]["file"]:
        lines += [f"Misses are held to ``{result['pending']['file']}``.", ""]

    lines += ["Corners", "-------", ""]
    lines += table([[corner.name, corner.section, f"{corner.vdd:g}", f"{corner.temp:g}"]
                    for corner in result["corners"]], ["corner", "section", "VDD (V)", "T (C)"]) + [""]

    lines += ["Body decks", "----------", "",
              "Every run folder holds ``body.sha256``, the SHA-256 of the body deck that it ran.", ""]
    lines += table([[bench, f"benches/{bench}.spice", digest, sum(run.bench == bench for run in result["runs"])]
                    for bench, digest in result["hashes"].items()], ["bench", "body deck", "SHA-256", "runs"])
    return "\n".join(lines) + "\n"


def report_json(result):
    def row_entry(row):
        entry = {"figure": row.figure, "corner": row.corner, "value": row.value, "state": row.state}
        if row.limit_key:
            entry.update({"limit_key": row.limit_key, "side": row.side, "limit": row.limit, "margin": row.margin})
        if row.reason:
            entry["reason"] = row.reason
        if row.statistic:
            entry.update(row.statistic)
        return entry

    return {
        "status": result["status"],
        "path": PATH,
        "path_reason": f"CACE did not run: {PATH_REASON}",
        "command": result["command"],
        "design": result["design_dir"],
        "specification": result["specification"],
        "mc": result["mc"],
        "seed": result["seed"],
        "failures": result["failures"],
        "corners": [dataclasses.asdict(corner) for corner in result["corners"]],
        "rows": [row_entry(row) for row in result["rows"]],
        "figures": [row_entry(row) for row in result["others"]],
        "histograms": result["histograms"],
        "ugf_prediction": result["ugf_prediction"],
        "predictions": [{"figure": row.figure, "corner": row.corner, "predicted": row.predicted,
                         "simulated": row.simulated, "error": row.error, "state": row.state, "key": row.key,
                         "listed": row.key in result["pending"]["listed"], "reason": row.reason}
                        for row in result["predictions"]],
        "pending": {key: sorted(value) if isinstance(value, set) else value
                    for key, value in result["pending"].items()},
        "benches": {bench: {"body": f"benches/{bench}.spice", "sha256": digest}
                    for bench, digest in result["hashes"].items()},
        "runs": [{"bench": run.bench, "corner": run.corner.name, "section": run.section, "seed": run.seed,
                  "sample": run.sample, "folder": run.folder, "figures": run.figures, "error": run.error,
                  "seconds": run.seconds} for run in result["runs"]],
    }


def write_report(work, result, log=print):
    """Report files in the work folder; a histogram that cannot be drawn is a failure."""
    for row in result["mismatch"]:
        if row.value is None:
            continue
        name = f"{row.figure.split('.')[0]}_histogram.png"
        try:
            histogram(work / name, row)
        except Exception as error:
            result["failures"].append(f"{row.figure}: histogram not drawn ({type(error).__name__}: {error})")
            result["status"] = "fail"
            continue
        result["histograms"][row.figure] = name
        log(f"verify: histogram {name}")
    (work / "report.json").write_text(json.dumps(report_json(result), indent=1) + "\n")
    (work / "report.rst").write_text(report_text(result))


# Folders

def check_output(out_dir):
    """Refuse a verify folder that verify did not make."""
    if not os.path.lexists(out_dir):
        return
    if out_dir.is_symlink() or not out_dir.is_dir() or folder_kind(out_dir) != FOLDER:
        raise VerifyError(f"{out_dir} exists and is not a folder of mika-sizer verify (no {MARKER} marker holding "
                          f"'{FOLDER}'); move it away")


def new_folder(parent):
    for _ in range(100):
        path = parent / f".{FOLDER}-{secrets.token_hex(4)}"
        try:
            path.mkdir()
        except FileExistsError:
            continue
        return path
    raise VerifyError(f"no free name for a temporary folder in {parent}")


def swap(work, out_dir):
    """Put the finished folder in place of the old one."""
    check_output(out_dir)
    if out_dir.exists():
        old = new_folder(out_dir.parent)
        os.replace(out_dir, old / "previous")
        os.replace(work, out_dir)
        shutil.rmtree(old, ignore_errors=True)
    else:
        os.replace(work, out_dir)


# Command

def run(design_dir, sections, mc, seed, workers=None, pending=None, log=print):
    """mika-sizer verify: 0 when every row holds, 1 when a run, a figure, a limit or the pending list fails."""
    # Check every input before anything runs
    if mc < 1:
        raise VerifyError(f"--mc {mc} is below 1")
    if seed < 0:
        raise VerifyError(f"--seed {seed} is negative")
    if workers is not None and workers < 1:
        raise VerifyError(f"-j {workers} is below 1")
    design_dir = Path(design_dir)
    design = load_design(design_dir)
    design_dir = design_dir.resolve()
    spec = load_specification(design, design_dir)
    corners = select_corners(spec, sections)
    predicted = predicted_values(design, corners) if PREDICTION_BENCH in benches.BENCHES else {}
    listed = set()
    if pending is not None:
        try:
            listed = pending_rows(Path(pending).read_text(), spec)
        except (OSError, UnicodeDecodeError) as error:
            raise VerifyError(f"{pending}: pending list not readable ({error})") from None
    out_dir = design_dir / FOLDER
    check_output(out_dir)
    command = (f"mika-sizer verify {design_dir} --corners {','.join(sections)} --mc {mc} --seed {seed}"
               + (f" --pending {pending}" if pending else ""))
    runs, jobs, hashes = plan(design_dir, spec, corners, mc, seed)

    # Run and judge in a new folder, then swap it in
    log(f"verify: {design_dir} against {spec.path}, path {PATH} ({PATH_REASON})")
    for corner in corners:
        log(f"verify: corner {corner.name}: {corner.section}, {corner.vdd:g} V, {corner.temp:g} C")
    for bench in MISMATCH:
        if bench in benches.BENCHES:
            log(f"verify: {bench}: {mc} samples at {TYPICAL}, seeds {seed} to {seed + mc - 1}")
    work = new_folder(design_dir)
    try:
        (work / MARKER).write_text(f"{FOLDER}\n")
        errors = execute(runs, jobs, work, workers, log=log)
        judged = judge(spec, corners, runs, errors, predicted, listed, pending)
        result = {
            **judged, "status": "fail" if judged["failures"] else "pass", "design": design,
            "design_dir": str(design_dir), "specification": str(spec.path), "command": command, "mc": mc,
            "seed": seed, "corners": corners, "histograms": {}, "ugf_prediction": ugf_prediction_key(),
            "hashes": hashes, "runs": runs,
        }
        write_report(work, result, log=log)
        swap(work, out_dir)
    finally:
        if work.exists():
            shutil.rmtree(work, ignore_errors=True)

    # Print the result
    rows, predictions = result["rows"], result["predictions"]
    for line in limit_table(rows) + prediction_table(predictions, listed):
        log(line)
    for figure in LIMITS:
        chosen = worst([row for row in rows if row.figure == figure])
        if chosen is not None:
            log(f"verify: worst {figure} {chosen.value:.4g} at {chosen.corner}, margin {chosen.margin:+.4g}")
    misses = [row.key for row in predictions if row.state == "miss"]
    if misses:
        log(f"verify: predictions outside {PREDICTION_TARGET * 100:g} %: {' '.join(misses)}")
    for key in result["pending"]["unjudged"]:
        log(f"verify: {key} is listed in {pending} but its corner did not run, so it is not judged")
    for failure in result["failures"]:
        log(f"FAIL {failure}")
    log(f"verify: {'PASS' if result['status'] == 'pass' else 'FAIL'}, report in {out_dir}/report.rst")
    return 0 if result["status"] == "pass" else 1
