"""CACE datasheet and runs"""

import copy
import importlib.metadata
import importlib.util
import math
import os
import re
import secrets
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import yaml

from mika_sizer import benches, kit, ngspice, specification
from mika_sizer.xschem import FILE_VERSION

FOLDER = "cace"
DATASHEET = "ota.yaml"
CELL = "ota"
FORMAT = 5.2
SIGMA_SCRIPT = "sigma.py"
SUFFIX = ".data"
STDOUT = "ngspice_stdout.out"
STDERR = "ngspice_stderr.out"

# Seed of the first sample and the samples of each mismatch bench, for a run of the datasheet by hand
SEED = 11
SAMPLES = {"offset": 40, "cmrr": 20, "psrr": 20}

# Kinds and descriptions of the ports of ota
PINS = {
    "inp": ("signal", "differential input, positive side"),
    "inn": ("signal", "differential input, negative side"),
    "outp": ("signal", "differential output, positive side"),
    "outn": ("signal", "differential output, negative side"),
    "cmc": ("signal", "CMFB control, gate of the NMOS sinks"),
    "vbn": ("signal", "nominal sink gate voltage, the CMFB's refresh reference"),
    "ibias": ("signal", "reference current, sunk into the cell from VDD"),
    "vdd": ("power", "supply"),
    "vss": ("ground", "ground"),
}
DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}

SIGMA_TEXT = '''\
# Sample sigma of every collated result

import math


def postprocess(results, conditions):
    sigmas = {}
    for name, values in results.items():
        if len(values) < 2:
            raise ValueError(f"{name}: {len(values)} samples give no sigma")
        mean = math.fsum(values) / len(values)
        spread = math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1)
        sigmas[f"{name}_sigma"] = [math.sqrt(spread)]
    return sigmas
'''


class CaceError(ValueError):
    """A datasheet, template or CACE run that cannot serve a figure, with a one-line reason."""


def parameter_name(bench, corner):
    return f"{bench}_{corner}"


def body_path(design_dir, bench):
    return Path(design_dir) / "benches" / f"{bench}.spice"


# Template

def _kit_relative(path):
    return path.relative_to(kit.kit_dir()).as_posix()


def _escape(text):
    # xschem keeps braces of an attribute escaped in the file, and CACE substitutes CACE\{name\} in that form
    return text.replace("{", "\\{").replace("}", "\\}")


def template_text(bench, figures, cells):
    """xschem template of a bench: the conditions, the cell netlists and the body deck, with the figures written out."""
    models = [_kit_relative(kit.mos_corner_lib()), _kit_relative(kit.capacitor_corner_lib())]
    lines = [
        "* conditions",
        f".lib CACE{{PDK_ROOT}}/CACE{{PDK}}/{models[0]} CACE{{corner}}",
        f".lib CACE{{PDK_ROOT}}/CACE{{PDK}}/{models[1]} cap_typ",
        ".temp CACE{temperature}",
        ".param vdd=CACE{vdd}",
        ".option seed=CACE{seed}",
        "* cells and body deck",
        *(f".include CACE{{root}}/{cell}.spice" for cell in cells),
        ".control",
        "set num_threads=1",
        ".endc",
        f".include CACE{{root}}/benches/{bench}.spice",
        "* figures for CACE",
        ".control",

        # Read each figure through the plot all, since the body's analyses leave them in different plots
        "echo " + " ".join(f"$&all.{figure}" for figure in figures)
        + f" > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}{SUFFIX}",
        ".endc",
    ]
    code = _escape("\n".join(lines))
    return (f"v {{{FILE_VERSION}\n* CACE template of the {bench} bench, which includes benches/{bench}.spice\n}}\n"
            "G {}\nK {}\nV {}\nS {}\nE {}\n"
            f"T {{CACE template of the {bench} bench}} 0 -80 0 0 0.4 0.4 {{}}\n"
            f"C {{code_shown.sym}} 0 0 0 0 {{name=header only_toplevel=true value=\"\n{code}\n\"}}\n")


# Datasheet

def _verify():
    # Import verify at the call, because verify imports this module
    from mika_sizer import verify
    return verify


def expected_limits(spec, bench_names):
    """Limit of every figure of the given benches: figure -> (side, value, binding, statistic)."""
    verify = _verify()
    limits, stretch, mismatch = verify.LIMITS, verify.STRETCH, verify.MISMATCH
    expected = {}
    for table, keys, values, is_binding in ((limits, specification.LIMIT_KEYS, spec.limits, True),
                                            (stretch, specification.STRETCH_KEYS, spec.stretch, False)):
        for figure, key in table.items():
            bench = figure.split(".")[0]
            if bench not in bench_names:
                continue
            side = keys[key][0]
            statistic = mismatch.get(bench)
            expected[figure] = (side, float(values[key][side]), is_binding, statistic)
    return expected


def _spec_entries(bench, figures, expected):
    entries, script_variables = {}, []
    for name in figures:
        figure = f"{bench}.{name}"
        if figure not in expected:
            continue
        side, value, is_binding, statistic = expected[figure]
        limit = {"value": value}
        if not is_binding:
            limit["fail"] = False
        key = name
        if statistic == "sigma":
            key = f"{name}_sigma"
            script_variables.append(key)

        # Give no unit, because CACE scales a limit by the prefix of its unit (MHz, uA) and the figures are not scaled
        entries[key] = {"display": f"{figure} ({statistic})" if statistic else figure,
                        {"min": "minimum", "max": "maximum"}[side]: limit}
    return entries, script_variables


def read_pins(symbol):
    """Pins of a cell's xschem symbol, in the symbol's order."""
    try:
        text = Path(symbol).read_text()
    except (OSError, UnicodeDecodeError):
        raise CaceError(f"{symbol}: symbol not readable") from None
    pins = {}
    for match in re.finditer(r"(?m)^B\s+5\s+.*\{name=(\w+)\s+dir=(\w+)\}\s*$", text):
        name, direction = match[1], match[2]
        kind, description = PINS.get(name, ("signal", ""))
        pins[name] = {"description": description, "type": kind, "direction": DIRECTIONS.get(direction, "inout")}
    if not pins:
        raise CaceError(f"{symbol}: no pins found")
    return pins


def datasheet(design_dir, spec, command, log=print):
    """The datasheet as a mapping, and the templates it names."""
    design_dir = Path(design_dir)
    verify = _verify()
    if spec.kit != kit.KIT_NAME:
        raise CaceError(f"kit {spec.kit} is not {kit.KIT_NAME}, the only kit CACE is set up for")
    typical = spec.corner("tt")
    pins = read_pins(design_dir / f"{CELL}.sym")
    for name in ("vdd", "vss"):
        if name in pins:
            pins[name].update({"Vmin": spec.supply["min_v"] if name == "vdd" else 0,
                               "Vmax": spec.supply["max_v"] if name == "vdd" else 0})

    # Take every bench whose body deck the design holds
    present = []
    for bench in benches.BENCHES:
        if body_path(design_dir, bench).is_file():
            present.append(bench)
        elif verify.binding(bench):
            raise CaceError(f"{body_path(design_dir, bench)}: body deck not found, and bench {bench} carries "
                            "binding rows")
        else:
            log(f"cace: no body deck benches/{bench}.spice, so the datasheet leaves bench {bench} out")
    expected = expected_limits(spec, present)

    parameters, templates = {}, {}
    for bench in present:
        figures = list(benches.BENCHES[bench]["figures"])
        entries, script_variables = _spec_entries(bench, figures, expected)
        templates[f"{bench}.sch"] = template_text(bench, figures, benches.cells(bench))
        tool = {"template": f"{bench}.sch", "format": "ascii", "suffix": SUFFIX, "variables": figures, "jobs": 1}
        if bench in verify.MISMATCH:
            try:
                section = kit.check_section(f"{typical.section}_mismatch")
            except kit.KitError as error:
                raise CaceError(str(error)) from None
            points = [(typical, section, {"enumerate": list(range(SEED, SEED + SAMPLES[bench]))})]
            tool["collate"] = "seed"
            if script_variables:
                tool.update({"script": SIGMA_SCRIPT, "script_variables": script_variables})
        else:
            points = [(corner, corner.section, {"typical": SEED}) for corner in spec.corners]
        for corner, section, seeds in points:
            parameters[parameter_name(bench, corner.name)] = {
                "display": f"{bench} at {corner.name}",
                "description": f"bench {bench} at corner {corner.name}, body deck benches/{bench}.spice",
                "spec": copy.deepcopy(entries),
                "tool": {"ngspice": copy.deepcopy(tool)},
                "conditions": {
                    "corner": {"typical": section},
                    "temperature": {"typical": corner.temp},
                    "vdd": {"typical": corner.vdd},
                    "seed": seeds,
                },
            }

    sheet = {
        "name": CELL,
        "description": f"OTA of the {spec.block} stage, written by {command}",
        "PDK": kit.KIT_NAME,
        "cace_format": FORMAT,
        "authorship": {},
        "paths": {"root": "..", "schematic": ".", "templates": f"{FOLDER}/templates",
                  "scripts": f"{FOLDER}/scripts", "netlist": f"{FOLDER}/netlist", "runs": f"{FOLDER}/runs"},
        "pins": pins,
        "default_conditions": {
            "vdd": {"description": "supply voltage", "display": "VDD", "unit": "V",
                    "typical": spec.supply["nominal_v"]},
            "corner": {"description": "model section of the kit", "display": "corner", "typical": typical.section},
            "temperature": {"description": "temperature", "display": "T", "unit": "°C", "typical": typical.temp},
            "seed": {"description": "seed of the mismatch sample", "display": "seed", "typical": SEED},
        },
        "parameters": parameters,
    }
    return sheet, templates


def write_datasheet(design_dir, spec, command, log=print):
    """Write DESIGN/cace/ota.yaml with a template for every bench, replacing the old folder whole."""
    design_dir = Path(design_dir)
    sheet, templates = datasheet(design_dir, spec, command, log=log)
    work = design_dir / f".{FOLDER}-{secrets.token_hex(4)}"
    work.mkdir()
    try:
        (work / "templates").mkdir()
        for name, text in templates.items():
            (work / "templates" / name).write_text(text)
        if any("script" in parameter["tool"]["ngspice"] for parameter in sheet["parameters"].values()):
            (work / "scripts").mkdir()
            (work / "scripts" / SIGMA_SCRIPT).write_text(SIGMA_TEXT)
        (work / DATASHEET).write_text(f"# CACE datasheet of {CELL}, written by {command}\n"
                                      + dump(sheet))
        out = design_dir / FOLDER
        if out.exists():
            shutil.rmtree(out)
        os.replace(work, out)
    finally:
        if work.exists():
            shutil.rmtree(work, ignore_errors=True)
    log(f"cace: datasheet {FOLDER}/{DATASHEET} with {len(sheet['parameters'])} parameters and the templates "
        f"{', '.join(templates)}")
    return out / DATASHEET


# Reading a datasheet

def dump(sheet):
    return yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True, default_flow_style=None, width=120)


def load(path):
    """A datasheet of ours, checked for what verify reads."""
    path = Path(path)
    if not path.is_file():
        raise CaceError(f"{path} not found")
    try:
        sheet = yaml.safe_load(path.read_text())
    except (yaml.YAMLError, UnicodeDecodeError):
        raise CaceError(f"{path} is not valid YAML") from None
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict) \
            or not isinstance(sheet.get("paths"), dict):
        raise CaceError(f"{path} holds no parameters and paths")
    if sheet.get("name") != CELL:
        raise CaceError(f"{path} describes {sheet.get('name')!r}, not {CELL}")
    for name, parameter in sheet["parameters"].items():
        try:
            tool = parameter["tool"]["ngspice"]
            assert isinstance(tool["template"], str) and isinstance(tool["variables"], list)
            assert isinstance(parameter["spec"], dict) and isinstance(parameter["conditions"], dict)
        except (AssertionError, KeyError, TypeError):
            raise CaceError(f"{path}: parameter {name} lacks its ngspice template, variables, spec or "
                            "conditions") from None
    return sheet


def datasheet_limits(sheet):
    """Limit of every figure of a datasheet: figure -> (side, value, binding, statistic), the same at every corner."""
    found = {}
    for name, parameter in sheet["parameters"].items():
        bench = Path(parameter["tool"]["ngspice"]["template"]).stem
        for key, entry in parameter["spec"].items():
            statistic = None
            figure = key
            if key.endswith("_sigma"):
                figure, statistic = key[:-len("_sigma")], "sigma"
            elif "collate" in parameter["tool"]["ngspice"]:
                statistic = "worst"
            sides = [side for side in ("minimum", "maximum") if side in (entry or {})]
            if len(sides) != 1 or not isinstance(entry[sides[0]], dict):
                raise CaceError(f"parameter {name}: {key} must hold one minimum or maximum")
            limit = entry[sides[0]]
            value = limit.get("value")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CaceError(f"parameter {name}: the limit of {key} is {value!r}, not a number")
            is_binding = limit.get("fail", True)
            if not isinstance(is_binding, bool):
                raise CaceError(f"parameter {name}: fail of {key} is {is_binding!r}, not true or false")
            limit = ({"minimum": "min", "maximum": "max"}[sides[0]], float(value), is_binding, statistic)
            full = f"{bench}.{figure}"
            if full in found and found[full] != limit:
                raise CaceError(f"parameter {name} holds {full} at {limit[0]} {limit[1]:g}, another parameter "
                                f"at {found[full][0]} {found[full][1]:g}")
            found[full] = limit
    return found


def compare_limits(sheet, expected, bench_names=None):
    """Differences between the limits of a datasheet and the expected ones, for the benches the datasheet holds.

    With bench_names, only the figures of those benches are compared.
    """
    found = datasheet_limits(sheet)
    held = {Path(parameter["tool"]["ngspice"]["template"]).stem for parameter in sheet["parameters"].values()}
    if bench_names is not None:
        held &= set(bench_names)
        found = {figure: limit for figure, limit in found.items() if figure.split(".")[0] in held}
    differences = []
    for figure in sorted(set(found) | {figure for figure in expected if figure.split(".")[0] in held}):
        mine, theirs = found.get(figure), expected.get(figure)
        if mine == theirs:
            continue
        described = [f"{limit[0]} {limit[1]:g}{'' if limit[2] else ' stretch'}"
                     f"{' (' + limit[3] + ')' if limit[3] else ''}" if limit else "no limit"
                     for limit in (mine, theirs)]
        differences.append(f"{figure} is {described[0]} in the datasheet and {described[1]} in the specification")
    return differences


# Running CACE

def available():
    """CACE's version, or None when its Python module is missing."""
    if importlib.util.find_spec("cace") is None:
        return None
    try:
        return importlib.metadata.version("cace")
    except importlib.metadata.PackageNotFoundError:
        return "unknown"


def command(sheet_path, names, workers, run_path):
    return [sys.executable, "-m", "cace", str(sheet_path), "-s", "schematic", "-j", str(workers),
            "--parallel-parameters", str(workers), "--no-plot", "--no-progress-bar", "--run-path", str(run_path),
            "-p", *names]


def run(sheet_path, names, workers, run_path, log_path, timeout, log=print):
    """Run CACE on the named parameters; return its exit status, raise CaceError where it cannot run."""
    # Keep CACE's import of the sigma script from leaving __pycache__ in the design folder
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT_NAME, OMP_NUM_THREADS="1",
                       COLUMNS="160", NO_COLOR="1", PYTHONDONTWRITEBYTECODE="1")
    argv = command(sheet_path, names, workers, run_path)

    # Create the xschem user folder, since xschem can exit 1 with no netlist without it
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    start = time.monotonic()
    shown = 0
    with open(log_path, "w") as output:
        try:
            process = subprocess.Popen(argv, cwd=Path(sheet_path).parent, env=environment, stdin=subprocess.DEVNULL,
                                       stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise CaceError(f"CACE could not start ({error.strerror})") from None
        while True:
            try:
                status = process.wait(timeout=0.5)
            except subprocess.TimeoutExpired:
                status = None

            # Report each parameter that CACE finishes
            lines = Path(log_path).read_text(errors="replace").splitlines()
            for line in lines[shown:]:
                done = re.search(r"Completed (.+): (\w+)", line)
                if done:
                    log(f"verify: CACE finished {done[1]} (its own verdict: {done[2]})")
            shown = len(lines)
            if status is not None:
                return status
            if time.monotonic() - start > timeout:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise CaceError(f"CACE did not finish in {timeout:g} s and was stopped")


def run_folders(run_path):
    """Every run folder of a CACE run (the ones holding conditions.yaml), by parameter."""
    tags = sorted(Path(run_path).glob("RUN_*"))
    if len(tags) != 1:
        raise CaceError(f"CACE made {len(tags)} run folders in {run_path}, not one")
    found = {}
    parameters = tags[0] / "parameters"
    if parameters.is_dir():
        for folder in sorted(parameters.iterdir()):
            if folder.is_dir():
                found[folder.name] = sorted(path.parent for path in folder.rglob("conditions.yaml"))
    return tags[0], found


def included(deck):
    """Paths of the .include lines of a deck."""
    return [Path(match[1]) for match in re.finditer(r"(?im)^\s*\.include\s+(\S+)\s*$", deck)]


def read_conditions(folder):
    """The conditions that CACE wrote into a run folder."""
    try:
        conditions = yaml.safe_load((Path(folder) / "conditions.yaml").read_text())
    except (OSError, yaml.YAMLError, UnicodeDecodeError):
        raise CaceError("conditions.yaml is missing or garbled") from None
    if not isinstance(conditions, dict) or not isinstance(conditions.get("filename"), str) \
            or isinstance(conditions.get("N"), bool) or not isinstance(conditions.get("N"), int):
        raise CaceError("conditions.yaml names no filename and run index")
    return conditions


def read_figures(folder, conditions, figures, body):
    """Figures of one CACE run folder, held to its ngspice log; raise CaceError with the reason it gave none."""
    folder = Path(folder)

    # Judge the ngspice log as the batch path does
    outputs = [folder / name for name in (STDOUT, STDERR) if (folder / name).is_file()]
    if not outputs:
        raise CaceError("ngspice wrote no output")
    text = "\n".join(path.read_text(errors="replace") for path in outputs)
    reason = ngspice.error_line(text)
    if reason:
        raise CaceError(f"ngspice: {reason}")

    # Hold the deck to the body deck it must include
    deck = folder / f"{conditions['filename']}.spice"
    if not deck.is_file():
        raise CaceError(f"xschem wrote no deck {deck.name}")
    paths = [path.resolve() for path in included(deck.read_text(errors="replace"))]
    if Path(body).resolve() not in paths:
        raise CaceError(f"the deck does not include the body deck {body}")

    # Read the figures that CACE collected, and hold them to the log
    result = folder / f"{conditions['filename']}_{conditions['N']}{SUFFIX}"
    if not result.is_file():
        raise CaceError(f"no result file {result.name}")
    rows = [line.split() for line in result.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != len(figures):
        count = sum(len(row) for row in rows)
        raise CaceError(f"{result.name} holds {count} values in {len(rows)} lines where {len(figures)} "
                        f"({' '.join(figures)}) were due in one")
    values = {}
    for name, word in zip(figures, rows[0]):
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CaceError(f"{result.name}: {name} is {word!r}, not a number")
        values[name] = value
    try:
        printed = ngspice.figures(text, figures)
    except ngspice.FigureError as error:
        raise CaceError(f"ngspice log: {error}") from None
    for name, value in values.items():
        if not math.isclose(value, printed[name], rel_tol=1e-5, abs_tol=1e-9):
            raise CaceError(f"{result.name} gives {name} = {value:g} where the log prints {printed[name]:g}")
    return values
