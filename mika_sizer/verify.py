"""Verification of a design folder"""

import copy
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

from mika_sizer import benches, cace, kit, ngspice, operating, specification
from mika_sizer.layout import MARKER, folder_kind
from mika_sizer.xschem import XschemError

BATCH = "batch ngspice"
CACE = "CACE"
BOTH = "CACE and batch ngspice"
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

# Stretch limit of each bench figure, judged without failing verify
STRETCH = {
    "cmrr.cmrr_db": "cmrr_db",
    "psrr.psrr_db": "psrr_db",
    "swing.swing_vpp": "output_swing_vpp",
    "noise.cds_uv": "cds_output_noise_uv",
}

# Figures reported whether their bench exists or not
REPORTED = ("noise.vn_uv",)

# Benches run once a mismatch sample at the typical corner, and what their limits hold over the samples: the sigma
# about the mean, or the worst sample
MISMATCH = {"offset": "sigma", "cmrr": "worst", "psrr": "worst"}

# Time for CACE to netlist the cell and the templates, beyond the time-out of its ngspice runs
CACE_SETUP_S = 600
CACE_STATUS = {0: "every parameter passed", 1: "a parameter ended in an error", 2: "a parameter missed a limit",
               3: "a parameter ended in an unknown state", 4: "a parameter was cancelled"}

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
    path: str = BATCH
    reason: str = ""
    body_hash: str | None = None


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
    binding: bool = True
    path: str = ""
    path_reason: str = ""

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


def worst_sample(values, side):
    """Index of the least sample against a min limit or the greatest against a max limit, the first of equals."""
    if not values:
        raise ValueError("no samples to pick the worst of")
    if side not in ("min", "max"):
        raise ValueError(f"limit side {side!r} is neither min nor max")
    chosen = 0
    for index, value in enumerate(values):
        if (value < values[chosen]) if side == "min" else (value > values[chosen]):
            chosen = index
    return chosen


def binding(bench):
    """True where a figure of the bench carries a limit that fails verify."""
    return any(figure.split(".")[0] == bench for figure in LIMITS)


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


def absent_benches(design_dir):
    """Benches without binding rows whose body deck the design folder lacks, with the reason."""
    return {bench: f"the design folder has no body deck benches/{bench}.spice"
            for bench in benches.BENCHES
            if not binding(bench) and not (Path(design_dir) / "benches" / f"{bench}.spice").is_file()}


def plan(design_dir, spec, corners, mc, seed):
    """One Run and its Job for every bench and corner, and every mismatch sample."""
    typical = spec.corner(TYPICAL)
    runs, jobs, hashes = [], [], {}
    width = max(3, len(str(mc - 1)))
    absent = absent_benches(design_dir)
    for bench in benches.BENCHES:
        if bench in absent:
            continue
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
            runs.append(Run(bench, corner, section, run_seed, folder, sample, body_hash=digest))
            jobs.append(ngspice.Job(deck(text, corner, section, run_seed, includes), Path(folder),
                                    name=f"{bench}.spice", required=required, body_hash=digest,
                                    label=folder.removeprefix("runs/")))
    return runs, jobs, hashes


def execute(runs, jobs, work, workers, log=print):
    """Run each bench's jobs that CACE did not serve over the pool; a failed bench marks its runs and the others go on.

    Returns the error of every failed bench.
    """
    errors = {}
    for bench in dict.fromkeys(run.bench for run in runs):
        indices = [index for index, run in enumerate(runs) if run.bench == bench and run.path == BATCH]
        if not indices:
            log(f"verify: bench {bench}, every run by CACE")
            continue
        batch = [dataclasses.replace(jobs[index], folder=work / jobs[index].folder) for index in indices]
        log(f"verify: bench {bench}, {len(batch)} run{'s' if len(batch) != 1 else ''} in batch ngspice")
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


# CACE path

def check_conditions(conditions, run):
    """Why a CACE run does not stand for a point of verify, or None where its conditions are the point's."""
    expected = {"corner": run.section, "temperature": run.corner.temp, "vdd": run.corner.vdd, "seed": run.seed}
    for name, value in expected.items():
        given = conditions.get(name)
        if isinstance(value, str):
            same = given == value
        else:
            try:
                same = math.isclose(float(given), float(value), rel_tol=1e-9, abs_tol=1e-12)
            except (TypeError, ValueError):
                same = False
        if not same:
            return f"CACE ran it at {name} {given}, where the point is at {value}"
    return None


def _member(members, conditions):
    """The run of a parameter that a CACE run folder stands for, by its seed where the parameter has samples."""
    if members[0].sample is None:
        return members[0]
    try:
        seed = int(str(conditions.get("seed")))
    except ValueError:
        return None
    return next((run for run in members if run.seed == seed), None)


def serve_by_cace(design_dir, work, spec, runs, hashes, workers, log=print):
    """Run CACE on the design's datasheet and take the figures it gives; the runs it leaves keep the batch path."""
    source = design_dir / cace.FOLDER / cace.DATASHEET
    attempt = {"version": cace.available(), "ran": False, "status": None, "reason": "", "datasheet": None,
               "log": None, "parameters": 0, "served": 0, "runs": len(runs)}

    def refuse(reason):
        attempt["reason"] = reason
        for run in runs:
            if run.path == BATCH and not run.reason:
                run.reason = reason
        log(f"verify: no CACE figures, because {reason}")
        return attempt

    # Check the datasheet before anything runs
    if attempt["version"] is None:
        return refuse("CACE is not installed (no Python module cace)")
    if not source.is_file():
        return refuse(f"the design folder holds no CACE datasheet {cace.FOLDER}/{cace.DATASHEET}")
    try:
        sheet = cace.load(source)
        differences = cace.compare_limits(sheet, cace.expected_limits(spec, hashes), hashes)
    except cace.CaceError as error:
        return refuse(f"the datasheet cannot be used: {error}")
    if differences:
        return refuse(f"the limits of {cace.FOLDER}/{cace.DATASHEET} differ from the specification: {differences[0]}")
    root = (source.parent / str(sheet["paths"].get("root", "."))).resolve()
    if root != design_dir:
        return refuse(f"the root of {cace.FOLDER}/{cace.DATASHEET} is {root}, not the design folder")

    # Ask for the parameter of every point, each with the seeds of this run
    groups = {}
    for run in runs:
        groups.setdefault(cace.parameter_name(run.bench, run.corner.name), []).append(run)
    requested = {}
    for name, members in groups.items():
        bench = members[0].bench
        figures = list(benches.BENCHES[bench]["figures"])
        parameter = sheet["parameters"].get(name)
        reason = None
        if parameter is None:
            reason = f"the datasheet has no parameter {name}"
        elif Path(parameter["tool"]["ngspice"]["template"]).stem != bench:
            reason = f"parameter {name} runs template {parameter['tool']['ngspice']['template']}, not {bench}.sch"
        elif parameter["tool"]["ngspice"]["variables"] != figures:
            reason = (f"parameter {name} collects {' '.join(map(str, parameter['tool']['ngspice']['variables']))}, "
                      f"not the figures of bench {bench} ({' '.join(figures)})")
        if reason:
            for run in members:
                run.reason = reason
            continue
        requested[name] = members
    if not requested:
        return refuse("no parameter of the datasheet serves the runs asked for")

    # Write the run copy: outputs into the verify folder and the seeds of this run, all else as written
    folder = work / cace.FOLDER
    folder.mkdir()
    copied = copy.deepcopy(sheet)
    copied["paths"].update(root=str(design_dir), netlist=str(folder / "netlist"), runs=str(folder / "runs"))
    copied["parameters"] = {name: copied["parameters"][name] for name in requested}
    for name, members in requested.items():
        seeds = [run.seed for run in members]
        copied["parameters"][name]["conditions"]["seed"] = \
            {"typical": seeds[0]} if members[0].sample is None else {"enumerate": seeds}
    sheet_path = folder / cace.DATASHEET
    sheet_path.write_text(f"# Copy of {source} for one verify run, with its outputs in verify/{cace.FOLDER} and "
                          f"the seeds of the run\n" + cace.dump(copied))
    attempt.update(datasheet=f"{cace.FOLDER}/{cace.DATASHEET}", log=f"{cace.FOLDER}/cace.log",
                   parameters=len(requested))

    # Run CACE with one ngspice thread a run and at most workers runs at once
    total = sum(len(members) for members in requested.values())
    timeout = ngspice.DEFAULT_TIMEOUT_S * math.ceil(total / workers) + CACE_SETUP_S
    log(f"verify: CACE {attempt['version']} on {source}: {len(requested)} parameters, {total} runs, -j {workers}")
    try:
        attempt["status"] = cace.run(sheet_path, list(requested), workers, folder / "runs", folder / "cace.log",
                                     timeout, log=log)
    except cace.CaceError as error:
        return refuse(str(error))
    attempt["ran"] = True
    try:
        _, found = cace.run_folders(folder / "runs")
    except cace.CaceError as error:
        return refuse(f"{error} (CACE exit {attempt['status']}, see {attempt['log']})")

    # Take the figures of every run folder that stands for a point, and write its body hash into it
    after = {members[0].bench: body_hash(design_dir / "benches" / f"{members[0].bench}.spice")
             for members in requested.values()}
    for name, members in requested.items():
        bench = members[0].bench
        body = design_dir / "benches" / f"{bench}.spice"
        figures = list(benches.BENCHES[bench]["figures"])
        unread = []
        for path in found.get(name, []):
            (path / "body.sha256").write_text(after[bench] + "\n")
            try:
                conditions = cace.read_conditions(path)
            except cace.CaceError as error:
                unread.append(str(error))
                continue
            run = _member(members, conditions)
            if run is None or run.path == CACE:
                continue
            reason = check_conditions(conditions, run)
            if reason:
                run.reason = reason
                continue
            try:
                values = cace.read_figures(path, conditions, figures, body)
            except cace.CaceError as error:
                run.reason = f"CACE gave no figure: {error}"
                continue
            run.path, run.reason, run.figures, run.body_hash = CACE, "", values, after[bench]
            run.folder = path.relative_to(work).as_posix()
            attempt["served"] += 1
        for run in members:
            if run.path == BATCH and not run.reason:
                run.reason = f"CACE made no run folder for it ({unread[0]})" if unread else \
                    "CACE made no run folder for it"
    log(f"verify: CACE exit {attempt['status']} ({CACE_STATUS.get(attempt['status'], 'unknown status')}), "
        f"figures for {attempt['served']} of {len(runs)} runs")
    return attempt


def body_states(hashes, runs):
    """Body hash of every bench against the hashes in the folders of its runs, by path."""
    states = {}
    for bench, digest in hashes.items():
        mine = [run for run in runs if run.bench == bench and run.figures is not None]
        by_path = {path: sorted({run.body_hash or "none" for run in mine if run.path == path})
                   for path in (CACE, BATCH)}
        states[bench] = {"body": f"benches/{bench}.spice", "sha256": digest, "cace": by_path[CACE],
                         "batch": by_path[BATCH], "cace_runs": sum(run.path == CACE for run in mine),
                         "batch_runs": sum(run.path == BATCH for run in mine),
                         "equal": all(run.body_hash == digest for run in mine)}
    return states


def read_hashes(work, runs):
    """Take the body hash of every run that gave figures from the body.sha256 in its folder."""
    for run in runs:
        if run.figures is None:
            continue
        path = work / run.folder / "body.sha256"
        try:
            run.body_hash = path.read_text().strip() or None
        except (OSError, UnicodeDecodeError):
            run.body_hash = None


# Judgement

def _path_of(runs):
    """Path that made a row's figure, and why batch ngspice ran where it did."""
    runs = [run for run in runs if run is not None]
    if not runs:
        return "", ""
    paths = {run.path for run in runs}
    reasons = "; ".join(dict.fromkeys(run.reason for run in runs if run.path == BATCH and run.reason))
    if paths == {CACE}:
        return CACE, ""
    if paths == {BATCH}:
        return BATCH, reasons
    count = sum(run.path == CACE for run in runs)
    return BOTH, f"{count} of {len(runs)} samples by CACE, the others in batch ngspice: {reasons}"


def _rows(table, values, keys, runs, corners, absent, is_binding):
    rows = []
    for figure, limit_key in table.items():
        bench, name = figure.split(".", 1)
        side = keys[limit_key][0]
        limit = float(values[limit_key][side])
        if bench not in benches.BENCHES or bench in absent:
            rows.append(Row(figure, TYPICAL if bench in MISMATCH else "every corner", None, limit_key, side, limit,
                            absent.get(bench, f"no bench {bench}"), binding=is_binding))
            continue
        mine = [run for run in runs if run.bench == bench]
        if bench in MISMATCH:
            row = mismatch_row(figure, name, mine, limit_key, side, limit, statistic=MISMATCH[bench])
            row.binding = is_binding
            rows.append(row)
            continue
        for corner in corners:
            run = next((run for run in mine if run.corner.name == corner.name), None)
            value, reason = _figure(run, name)
            row = Row(figure, corner.name, value, limit_key, side, limit, reason, binding=is_binding)
            row.path, row.path_reason = _path_of([run])
            rows.append(row)
    return rows


def limit_rows(spec, runs, corners, absent=None):
    """A row for every limit at every corner it is held at, measured or not."""
    return _rows(LIMITS, spec.limits, specification.LIMIT_KEYS, runs, corners, absent or {}, True)


def stretch_rows(spec, runs, corners, absent=None):
    """A row for every stretch limit, judged like a limit and never failing verify."""
    return _rows(STRETCH, spec.stretch, specification.STRETCH_KEYS, runs, corners, absent or {}, False)


def _figure(run, name):
    if run is None:
        return None, "not run"
    if run.error:
        return None, run.error
    if name not in run.figures:
        return None, f"figure {name} is missing"
    return run.figures[name], ""


def mismatch_row(figure, name, runs, limit_key=None, side=None, limit=None, statistic="sigma"):
    """Sigma about the mean, or the worst sample against the limit, of a figure over the mismatch samples."""
    corner = runs[0].corner.name if runs else TYPICAL
    row = Row(figure, corner, None, limit_key, side, limit)
    row.path, row.path_reason = _path_of(runs)
    failed = [run for run in runs if run.error or name not in (run.figures or {})]
    if not runs:
        row.reason = "not run"
        return row
    if failed:
        row.reason = failed[0].error or f"figure {name} is missing"
        return row
    values = [run.figures[name] for run in runs]
    seeds = [run.seed for run in runs]
    mean = math.fsum(values) / len(values)
    if statistic == "worst":
        index = worst_sample(values, side)
        row.value = values[index]
        row.statistic = {"statistic": "worst", "count": len(values), "mean": mean, "worst": row.value,
                         "worst_seed": seeds[index], "seeds": seeds, "samples": values}
        return row
    if statistic != "sigma":
        raise ValueError(f"statistic {statistic!r} is neither sigma nor worst")
    try:
        row.value = sigma(values)
    except ValueError as error:
        row.reason = str(error)
        return row
    row.statistic = {"statistic": "sigma", "count": len(values), "mean": mean, "sigma": row.value, "seeds": seeds,
                     "samples": values}
    return row


def other_rows(runs, corners, absent=None):
    """Figures that no limit holds, one row a corner."""
    absent = absent or {}
    rows = []
    for bench in benches.BENCHES:
        mine = [run for run in runs if run.bench == bench]
        for name in benches.BENCHES[bench]["figures"]:
            figure = f"{bench}.{name}"
            if figure in LIMITS or figure in STRETCH:
                continue
            if bench in absent:
                rows.append(Row(figure, TYPICAL if bench in MISMATCH else "every corner", None, reason=absent[bench],
                                binding=False))
                continue
            if bench in MISMATCH:
                row = mismatch_row(figure, name, mine)
                row.binding = binding(bench)
                rows.append(row)
                continue
            for corner in corners:
                run = next((run for run in mine if run.corner.name == corner.name), None)
                value, reason = _figure(run, name)
                row = Row(figure, corner.name, value, reason=reason, binding=binding(bench))
                row.path, row.path_reason = _path_of([run])
                rows.append(row)
    for figure in REPORTED:
        bench = figure.split(".")[0]
        if bench not in benches.BENCHES:
            rows.append(Row(figure, TYPICAL if bench in MISMATCH else "every corner", None, reason=f"no bench {bench}",
                            binding=False))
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


def judge(spec, corners, runs, errors, predicted, listed, pending=None, absent=None, bodies=None):
    """Rows, predictions and failures of the runs; a failed bench is named once, not under every figure it lost.

    Stretch rows and the figures of benches without binding rows are judged and reported, and never fail.
    """
    absent = absent or {}
    rows = limit_rows(spec, runs, corners, absent)
    stretch = stretch_rows(spec, runs, corners, absent)
    others = other_rows(runs, corners, absent)
    predictions = compare_predictions(predicted, runs)
    failures = [f"bench {bench}: {error}" for bench, error in errors.items()]
    failed = {run.error for run in runs if run.error}
    for row in rows + others:
        if not row.binding:
            continue
        if row.state == "not measured" and row.reason not in failed:
            failures.append(f"{row.figure} at {row.corner} is not measured ({row.reason})")
        elif row.state == "fail":
            failures.append(f"{row.figure} at {row.corner} is {row.value:.4g} against {row.side} {row.limit:g}")
    for row in predictions:
        if row.state == "not compared" and row.reason not in failed:
            failures.append(f"{row.key} is not compared ({row.reason})")

    # Hold every run folder to the body deck of its bench
    for bench, state in (bodies or {}).items():
        if not state["equal"]:
            found = " ".join(sorted(set(state["cace"]) | set(state["batch"])))
            failures.append(f"bench {bench}: the run folders hold body hashes {found}, where {state['body']} "
                            f"hashes to {state['sha256']}")

    # Hold the misses to the pending list
    unlisted, stale, unjudged = against_pending(predictions, listed)
    if pending is not None:
        failures += [f"{key} misses the {PREDICTION_TARGET * 100:g} % target and is not listed in {pending}"
                     for key in unlisted]
        failures += [f"{key} is listed in {pending}, but the prediction is within {PREDICTION_TARGET * 100:g} %"
                     for key in stale]
    return {"rows": rows, "stretch": stretch, "others": others, "predictions": predictions, "failures": failures,
            "mismatch": [row for row in rows + stretch if row.figure.split(".")[0] in MISMATCH],
            "pending": {"file": str(pending) if pending else None, "listed": listed, "unlisted": unlisted,
                        "stale": stale, "unjudged": unjudged}}


def overall_path(runs):
    """The path that made the figures of a run, as one name."""
    paths = {run.path for run in runs if run.figures is not None}
    if paths == {CACE}:
        return CACE
    if paths == {CACE, BATCH}:
        return BOTH
    return BATCH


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
                   row.state, row.path or "-"] for row in rows],
                 ["figure", "corner", "value", "limit", "margin", "state", "path"])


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
    summary = (f"sigma {row.value:.3f}" if row.statistic["statistic"] == "sigma"
               else f"worst {row.value:.3f} (seed {row.statistic['worst_seed']})")
    axes.set_title(f"{row.figure} at {row.corner}: {len(samples)} samples, mean {row.statistic['mean']:.3f}, "
                   f"{summary}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def _path_text(result):
    """Sentences on the path that made the figures and why batch ngspice ran."""
    attempt, runs = result["cace"], result["runs"]
    served = [run for run in runs if run.path == CACE]
    lines = []
    if attempt["ran"]:
        lines.append(f"CACE {attempt['version']} ran on ``{attempt['datasheet']}``, a copy of the design folder's "
                     f"``{cace.FOLDER}/{cace.DATASHEET}`` with its outputs in this folder and the seeds of this run, "
                     f"and exited with {attempt['status']} "
                     f"({CACE_STATUS.get(attempt['status'], 'unknown status')}). Its log is ``{attempt['log']}``. "
                     f"It gave the figures of {len(served)} of {len(runs)} runs, each read from the result file "
                     "that the template writes and held to the figures printed in the run's ngspice log and to "
                     "the conditions of its point.")
    else:
        lines.append(f"CACE did not run, because {attempt['reason']}.")
    batch = [run for run in runs if run.path == BATCH]
    if batch:
        count = "The other run" if len(batch) == 1 else f"The other {len(batch)} runs"
        if not served:
            count = "Every run"
        lines.append(f"{count} ran in batch ngspice with the kit's corner section, ``cap_typ``, "
                     "``.temp``, ``.param vdd`` and ``.option seed`` in front of the body deck, one thread and one "
                     "folder a run under ``runs/``.")
    text = [" ".join(lines), ""]
    if batch:
        counts = {}
        for run in batch:
            counts[run.reason or "-"] = counts.get(run.reason or "-", 0) + 1
        text += table([[reason, count] for reason, count in counts.items()],
                      ["why batch ngspice ran", "runs"]) + [""]
    return text


def report_text(result):
    design = result["design"]
    passed = result["status"] == "pass"
    lines = [f"Verification of {design['cell']}", "=" * (16 + len(design["cell"])), "",
             f"The schematic netlists of ``{result['design_dir']}`` were simulated against the limits of "
             f"``{result['specification']}`` by ``{result['command']}``. Verification "
             f"{'passed' if passed else 'failed'}.", "",
             f"path: {result['path']}", ""]
    lines += _path_text(result)

    if result["failures"]:
        lines += ["Failures", "--------", ""]
        lines += [f"- {failure}" for failure in result["failures"]] + [""]

    lines += ["Limits", "------", "",
              "Each limit of the specification is held at every corner that ran. A mismatch figure is judged as "
              "the sigma about the mean of its samples at the typical corner. The path column names the path "
              "that made the figure.", ""]
    lines += limit_table(result["rows"]) + [""]

    lines += ["Stretch limits", "--------------", "",
              "Stretch limits are judged like the limits and reported, and a miss or a figure not measured does "
              "not fail verification. CMRR and PSRR are held at their worst mismatch sample.", ""]
    lines += limit_table(result["stretch"]) + [""]

    for row in result["mismatch"]:
        lines += [f"Mismatch of {row.figure}", "-" * (12 + len(row.figure)), ""]
        if row.value is None:
            lines += [f"Not measured: {row.reason}.", ""]
            continue
        seeds = row.statistic["seeds"]
        if row.statistic["statistic"] == "sigma":
            lines += table([[row.corner, row.statistic["count"], f"{seeds[0]} to {seeds[-1]}",
                             _value(row.statistic["mean"]), _value(row.value), row.path]],
                           ["corner", "samples", "seeds", "mean", "sigma", "path"]) + [""]
        else:
            lines += table([[row.corner, row.statistic["count"], f"{seeds[0]} to {seeds[-1]}",
                             _value(row.statistic["mean"]), _value(row.value), row.statistic["worst_seed"], row.path]],
                           ["corner", "samples", "seeds", "mean", "worst", "seed of worst", "path"]) + [""]
        if row.path_reason:
            lines += [f"Batch ngspice ran samples because: {row.path_reason}.", ""]
        if row.figure in result["histograms"]:
            lines += [f".. image:: {result['histograms'][row.figure]}", ""]

    if result["others"]:
        lines += ["Other figures", "-------------", "",
                  "A figure of a mismatch bench is given as the sigma of its samples.", ""]
        lines += table([[row.figure, row.corner, _value(row.value),
                         f"sigma of {row.statistic['count']}" if row.statistic else "-",
                         row.state if row.value is None else "-", row.path or "-"]
                        for row in result["others"]], ["figure", "corner", "value", "statistic", "state", "path"])
        lines += [""]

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
              "Every run folder of both paths holds ``body.sha256``, the SHA-256 of the body deck that it ran. The "
              "hashes below are read back from the folders of the runs that gave figures, and each must equal "
              "the hash of the body deck.", ""]
    rows = []
    for bench, state in result["bodies"].items():
        rows.append([bench, state["body"], state["sha256"], state["cace_runs"], state["batch_runs"],
                     "equal" if state["equal"] else "differ"])
    lines += table(rows, ["bench", "body deck", "SHA-256", "CACE runs", "batch runs", "state"])
    differing = [(bench, state) for bench, state in result["bodies"].items() if not state["equal"]]
    for bench, state in differing:
        lines += ["", f"The runs of {bench} hold {' '.join(sorted(set(state['cace']) | set(state['batch'])))}."]
    if result["absent"]:
        lines += ["", "Benches not run:", ""]
        lines += [f"- {bench}: {reason}" for bench, reason in result["absent"].items()]
    return "\n".join(lines) + "\n"


def report_json(result):
    def row_entry(row):
        entry = {"figure": row.figure, "corner": row.corner, "value": row.value, "state": row.state,
                 "binding": row.binding, "path": row.path or None}
        if row.path_reason:
            entry["path_reason"] = row.path_reason
        if row.limit_key:
            entry.update({"limit_key": row.limit_key, "side": row.side, "limit": row.limit, "margin": row.margin})
        if row.reason:
            entry["reason"] = row.reason
        if row.statistic:
            entry.update(row.statistic)
        return entry

    attempt = result["cace"]
    return {
        "status": result["status"],
        "path": result["path"],
        "path_reason": (f"CACE ran and gave the figures of {attempt['served']} of {attempt['runs']} runs"
                        if attempt["ran"] else f"CACE did not run: {attempt['reason']}"),
        "cace": attempt,
        "command": result["command"],
        "design": result["design_dir"],
        "specification": result["specification"],
        "mc": result["mc"],
        "seed": result["seed"],
        "failures": result["failures"],
        "corners": [dataclasses.asdict(corner) for corner in result["corners"]],
        "rows": [row_entry(row) for row in result["rows"]],
        "stretch": [row_entry(row) for row in result["stretch"]],
        "figures": [row_entry(row) for row in result["others"]],
        "histograms": result["histograms"],
        "ugf_prediction": result["ugf_prediction"],
        "predictions": [{"figure": row.figure, "corner": row.corner, "predicted": row.predicted,
                         "simulated": row.simulated, "error": row.error, "state": row.state, "key": row.key,
                         "listed": row.key in result["pending"]["listed"], "reason": row.reason}
                        for row in result["predictions"]],
        "pending": {key: sorted(value) if isinstance(value, set) else value
                    for key, value in result["pending"].items()},
        "benches": result["bodies"],
        "absent": result["absent"],
        "runs": [{"bench": run.bench, "corner": run.corner.name, "section": run.section, "seed": run.seed,
                  "sample": run.sample, "folder": run.folder, "path": run.path, "path_reason": run.reason or None,
                  "body_sha256": run.body_hash, "figures": run.figures, "error": run.error, "seconds": run.seconds}
                 for run in result["runs"]],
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
    given = design_dir = Path(design_dir)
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
    command = (f"mika-sizer verify {given} --corners {','.join(sections)} --mc {mc} --seed {seed}"
               + (f" --pending {pending}" if pending else ""))
    runs, jobs, hashes = plan(design_dir, spec, corners, mc, seed)
    absent = absent_benches(design_dir)

    # Run and judge in a new folder, then swap it in
    log(f"verify: {design_dir} against {spec.path}, CACE first, batch ngspice for what it leaves")
    for corner in corners:
        log(f"verify: corner {corner.name}: {corner.section}, {corner.vdd:g} V, {corner.temp:g} C")
    for bench in MISMATCH:
        if bench in benches.BENCHES and bench not in absent:
            log(f"verify: {bench}: {mc} samples at {TYPICAL}, seeds {seed} to {seed + mc - 1}")
    for bench, reason in absent.items():
        log(f"verify: bench {bench} is not run, because {reason}")
    work = new_folder(design_dir)
    try:
        (work / MARKER).write_text(f"{FOLDER}\n")
        attempt = serve_by_cace(design_dir, work, spec, runs, hashes, workers or ngspice.default_workers(), log=log)
        errors = execute(runs, jobs, work, workers, log=log)
        read_hashes(work, runs)
        bodies = body_states(hashes, runs)
        judged = judge(spec, corners, runs, errors, predicted, listed, pending, absent=absent, bodies=bodies)
        result = {
            **judged, "status": "fail" if judged["failures"] else "pass", "design": design,
            "design_dir": str(design_dir), "specification": str(spec.path), "command": command, "mc": mc,
            "seed": seed, "corners": corners, "histograms": {}, "ugf_prediction": ugf_prediction_key(),
            "hashes": hashes, "runs": runs, "cace": attempt, "path": overall_path(runs), "bodies": bodies,
            "absent": absent,
        }
        write_report(work, result, log=log)
        swap(work, out_dir)
    finally:
        if work.exists():
            shutil.rmtree(work, ignore_errors=True)

    # Print the result
    rows, stretch, predictions = result["rows"], result["stretch"], result["predictions"]
    for line in limit_table(rows) + limit_table(stretch) + prediction_table(predictions, listed):
        log(line)
    for figure in [*LIMITS, *STRETCH]:
        chosen = worst([row for row in rows + stretch if row.figure == figure])
        if chosen is not None:
            log(f"verify: worst {figure} {chosen.value:.4g} at {chosen.corner}, margin {chosen.margin:+.4g}")
    for row in stretch:
        if row.state != "pass":
            detail = row.reason if row.value is None else f"{row.value:.4g} against {row.side} {row.limit:g}"
            log(f"verify: stretch {row.figure} at {row.corner} is {row.state} ({detail}), which does not fail")
    for bench, state in result["bodies"].items():
        log(f"verify: body {state['body']} {state['sha256'][:16]}, {state['cace_runs']} CACE and "
            f"{state['batch_runs']} batch runs, {'equal' if state['equal'] else 'DIFFERENT'} hashes")
    log(f"verify: path {result['path']}")
    misses = [row.key for row in predictions if row.state == "miss"]
    if misses:
        log(f"verify: predictions outside {PREDICTION_TARGET * 100:g} %: {' '.join(misses)}")
    for key in result["pending"]["unjudged"]:
        log(f"verify: {key} is listed in {pending} but its corner did not run, so it is not judged")
    for failure in result["failures"]:
        log(f"FAIL {failure}")
    log(f"verify: {'PASS' if result['status'] == 'pass' else 'FAIL'}, report in {out_dir}/report.rst")
    return 0 if result["status"] == "pass" else 1
