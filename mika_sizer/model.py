"""Verilog-A model of the OTA"""

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from mika_sizer import kit, ngspice
from mika_sizer.layout import MARKER, folder_kind

CELL = "ota"
PORTS = ("inp", "inn", "outp", "outn", "cmc", "vbn", "ibias", "vdd", "vss")
CORNER = "tt"
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
OPENVAF = "openvaf"
COMPILE_TIMEOUT_S = 300

# Agreement of the model with the extracted netlist, gain compared as a linear gain
BOUND = 0.10

# The ac bench reads its DC gain at 10 Hz, far below the dominant pole
LOW_HZ = 10.0
POINTS_PER_DECADE = 40
STOP_HZ = 10e9

# A phase at LOW_HZ within this many degrees of 0 is non-inverting, and within it of 180 inverting
SENSE_WINDOW_DEG = 45.0

# The swing bench ends the swing where the open-loop gain is 6 dB below its mid-scale value
SWING_GAIN_RATIO = 10 ** (-6 / 20)

# Output drive, far below the impedance of any load the benches hang on the outputs
ROUT_OHM = 10.0

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ROWS = {
    "gain_db": ("dc_gain", "dB"),
    "ugf_mhz": ("unity_gain_frequency", "MHz"),
    "idd_ua": ("supply_current", "uA"),
    "swing_vpp": ("output_swing", "Vpp"),
    "offset_sigma_mv": ("offset_sigma", "mV"),
}
SAMPLED = re.compile(rf"{CORNER}, sigma of (\d+) samples")
LOOP_FIGURES = ("pm_deg", "crossover_mhz")
CHECK_FIGURES = ("idd_ua", "gain_db", "sense_deg", "ugf_mhz", "phase_ugf_deg")
PARAMETERS = ("gain", "gm", "cout", "pole2", "vos", "vlim", "gm_cm", "vbn_v", "rvbn", "ribias", "cin", "ccmc", "idd",
              "rout")

DESIGN_FIELDS = {
    "vbn_v": ("predictions", CORNER, "volts", "vbn"),
    "ibias_v": ("predictions", CORNER, "volts", "ibias"),
    "gm_sink_us": ("predictions", CORNER, "gm_us", "nsink"),
    "input_cap_ff": ("predictions", CORNER, "input_cap_ff"),
    "output_cap_ff": ("predictions", CORNER, "output_cap_ff"),
    "cmc_gate_ff": ("predictions", CORNER, "cmc_gate_ff"),
    "ibias_ua": ("stage", "ibias_ua"),
    "load_pf": ("stage", "load_pf"),
    "cmfb_pf": ("stage", "cmfb_pf"),
}


class ModelError(Exception):
    """A model that cannot be built or checked, or that fails its check, with a one-line reason."""


@dataclass
class Cell:
    """A netlist that defines the subcircuit ota, and the compiled module it needs, if any."""

    label: str
    netlist: str
    osdi: Path | None = None


# Run figures

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not a finite number")
    return value


def _read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ModelError(f"{path} is missing ({what})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read {what} ({error})") from None


def run_values(run_dir):
    """{row: {where: (value, unit, netlist)}} of spec/values.csv, every line of which must parse."""
    path = Path(run_dir) / "spec" / "values.csv"
    lines = _read(path, "the run's figures").splitlines()
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUES_HEADER:
        raise ModelError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ModelError(f"{path}, line {number}: {len(fields)} fields where {len(VALUES_HEADER)} were expected")
        row, where, value, unit, netlist = fields
        value = _number(value, f"{path}, line {number}")
        earlier = found.setdefault(row, {}).get(where)
        if earlier is not None and earlier[0] != value:
            raise ModelError(f"{path}, line {number}: {row} at {where} is given twice, as {earlier[0]:g} and {value:g}")
        found[row][where] = (value, unit, netlist)
    return found


def _row_at(values, path, key):
    row, unit = ROWS[key]
    places = values.get(row, {})
    if key == "offset_sigma_mv":
        matches = [(where, entry) for where, entry in places.items() if SAMPLED.fullmatch(where)]
        if len(matches) != 1:
            raise ModelError(f"{path}: no single sigma of {row} at {CORNER}")
        where, entry = matches[0]
    else:
        where, entry = CORNER, places.get(CORNER)
        if entry is None:
            raise ModelError(f"{path}: {row} at {CORNER} is missing")
    value, found_unit, netlist = entry
    if found_unit != unit:
        raise ModelError(f"{path}: {row} at {where} is in {found_unit!r}, not {unit}")
    if netlist != "layout":
        raise ModelError(f"{path}: {row} at {where} was measured on the {netlist}, not on the extracted netlist")
    return value, where


def loop_figures(run_dir):
    """Phase margin and crossover of the loop bench at tt, from its log in the run."""
    path = Path(run_dir) / "spec" / "loop" / CORNER / "run.log"
    text = _read(path, "the log of the loop bench")
    try:
        found = ngspice.figures(text, LOOP_FIGURES)
    except ngspice.FigureError as error:
        raise ModelError(f"{path}: {error}") from None
    return {name: found[name] for name in LOOP_FIGURES}


def run_identity(run_dir):
    """The verdict line of the run and the time its report was written."""
    path = Path(run_dir) / "report.json"
    try:
        report = json.loads(_read(path, "the run's report"))
    except ValueError as error:
        raise ModelError(f"{path}: not a JSON report ({error})") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    words = verdict.split() if isinstance(verdict, str) else []
    if words[:1] == ["SIGNOFF"]:
        words = words[1:]
    if not words or words[0].rstrip(":") not in VERDICTS:
        raise ModelError(f"{path}: no verdict of signoff ({verdict!r})")
    date = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(path.stat().st_mtime))
    return {"verdict": f"SIGNOFF {words[0].rstrip(':')}", "date": date}


def design_values(design_dir):
    path = Path(design_dir) / "design.json"
    try:
        design = json.loads(_read(path, "the design point"))
    except ValueError as error:
        raise ModelError(f"{path}: not a JSON design point ({error})") from None
    found = {}
    for name, keys in DESIGN_FIELDS.items():
        value = design
        for key in keys:
            value = value.get(key) if isinstance(value, dict) else None
        if value is None:
            raise ModelError(f"{path}: {'.'.join(keys)} is missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {'.'.join(keys)} is {value!r}, not a number")
        found[name] = float(value)
    return found


# Model parameters

def parameters(run_dir, design_dir):
    """The parameters of the model at tt, with the figures they come from."""
    run_dir, design_dir = Path(run_dir), Path(design_dir)
    values_path = run_dir / "spec" / "values.csv"
    values = run_values(run_dir)
    figures = {}
    for key in ROWS:
        figures[key], where = _row_at(values, values_path, key)
        if key == "offset_sigma_mv":
            figures["offset_samples"] = int(SAMPLED.fullmatch(where).group(1))
    figures |= loop_figures(run_dir)
    design = design_values(design_dir)

    # Check the figures before they divide or take roots
    loop_path = run_dir / "spec" / "loop" / CORNER / "run.log"
    for key in ("ugf_mhz", "idd_ua", "swing_vpp"):
        if figures[key] <= 0:
            raise ModelError(f"{values_path}: {ROWS[key][0]} at {CORNER} is {figures[key]:g}")
    if figures["offset_sigma_mv"] < 0:
        raise ModelError(f"{values_path}: the offset sigma is negative")
    if figures["crossover_mhz"] <= 0:
        raise ModelError(f"{loop_path}: crossover_mhz is {figures['crossover_mhz']:g}")
    if not 0 < figures["pm_deg"] < 90:
        raise ModelError(f"{loop_path}: a phase margin of {figures['pm_deg']:g} deg gives no second pole")
    for key in ("ibias_v", "gm_sink_us", "output_cap_ff", "ibias_ua", "load_pf"):
        if design[key] <= 0:
            raise ModelError(f"{design_dir / 'design.json'}: {'.'.join(DESIGN_FIELDS[key])} is {design[key]:g}")
    for key in ("cmfb_pf", "input_cap_ff", "cmc_gate_ff"):
        if design[key] < 0:
            raise ModelError(f"{design_dir / 'design.json'}: {'.'.join(DESIGN_FIELDS[key])} is {design[key]:g}")
    if figures["idd_ua"] <= design["ibias_ua"]:
        raise ModelError(f"{values_path}: the supply current {figures['idd_ua']:g} uA does not exceed the reference")

    # Place the second pole by the loop bench's margin, the dominant pole's share taken as 90 deg
    gain = 10 ** (figures["gain_db"] / 20)
    pole2 = figures["crossover_mhz"] * 1e6 / math.tan(math.radians(90 - figures["pm_deg"]))

    # Place the dominant pole so that the gain is 1 at the measured UGF with both poles
    ugf = figures["ugf_mhz"] * 1e6
    left = gain ** 2 / (1 + (ugf / pole2) ** 2) - 1
    if left <= 0:
        raise ModelError(f"a gain of {figures['gain_db']:g} dB does not reach 0 dB at {figures['ugf_mhz']:g} MHz "
                         f"with a second pole at {pole2 / 1e6:.4g} MHz")
    pole1 = ugf / math.sqrt(left)

    # Set gm to give that pole with the ac bench's load, the CMFB's and the cell's own on each output
    cout = design["output_cap_ff"] * 1e-15
    load = (design["load_pf"] + design["cmfb_pf"]) * 1e-12 + cout
    gm = gain * 2 * math.pi * pole1 * load

    return {
        "gain": gain,
        "gm": gm,
        "cout": cout,
        "pole2": pole2,
        "vos": figures["offset_sigma_mv"] * 1e-3,
        "vlim": figures["swing_vpp"] / (2 * math.sqrt(1 - SWING_GAIN_RATIO)),
        "gm_cm": design["gm_sink_us"] * 1e-6,
        "vbn_v": design["vbn_v"],
        "rvbn": 1 / (design["gm_sink_us"] * 1e-6),
        "ribias": design["ibias_v"] / (design["ibias_ua"] * 1e-6),
        "cin": design["input_cap_ff"] * 1e-15,
        "ccmc": design["cmc_gate_ff"] * 1e-15,
        "idd": (figures["idd_ua"] - design["ibias_ua"]) * 1e-6,
        "rout": ROUT_OHM,
        "pole1": pole1,
        "load": load,
        "figures": figures,
        "design": design,
    }


# Verilog-A text

def _g(value):
    return f"{value:.7g}"


def model_text(params, run_dir, design_dir, identity):
    """The Verilog-A module ota, its defaults the parameters at tt."""
    figures, design = params["figures"], params["design"]
    p = {name: _g(params[name]) for name in PARAMETERS}
    lines = [
        f"// Generated by mika_sizer.model from the sign-off run in {run_dir} ({identity['verdict']}, "
        f"report.json of {identity['date']})",
        f"// and the design point {Path(design_dir) / 'design.json'}, at {CORNER}. Build it again rather than edit it.",
        "",
        "// Behavioural model of the OTA",
        "",
        '`include "disciplines.vams"',
        '`include "constants.vams"',
        "",
        f"module {CELL}({', '.join(PORTS)});",
        f"    inout {', '.join(PORTS)};",
        f"    electrical {', '.join(PORTS)};",
        "    electrical second, dm, cm;",
        "",
        f"    // Differential path, from the ac, loop and swing benches at {CORNER}. gm puts the dominant pole at",
        f"    // {params['pole1']:.4g} Hz with the ac bench's {params['load'] * 1e12:.4g} pF on each output, so that "
        f"its UGF is {figures['ugf_mhz']:.4g} MHz.",
        f"    parameter real gain = {p['gain']} from (0:inf);  // {figures['gain_db']:.4g} dB",
        f"    parameter real gm = {p['gm']} from (0:inf);  // S",
        f"    parameter real cout = {p['cout']} from [0:inf);  // F on each output, design point",
        f"    parameter real pole2 = {p['pole2']} from (0:inf);  // Hz, from {figures['pm_deg']:.4g} deg at the "
        f"{figures['crossover_mhz']:.4g} MHz crossover",
        "",
        "    // The run gives no systematic offset. vos defaults to one sigma of the offset over its "
        f"{figures['offset_samples']}",
        "    // mismatch samples, added to V(inp, inn), so set it to 0 for a nominal part or draw it for each instance.",
        f"    parameter real vos = {p['vos']};  // V",
        "",
        "    // vod is vlim tanh(x / vlim), whose DC slope is 6 dB down at 0.706 vlim, so vlim puts that point at",
        f"    // the swing bench's {figures['swing_vpp']:.4g} Vpp.",
        f"    parameter real vlim = {p['vlim']} from (0:inf);  // V",
        "",
        f"    // Common mode, bias and loads, from the design point at {CORNER}",
        f"    parameter real gm_cm = {p['gm_cm']} from (0:inf);  // S from cmc - vbn into each output, the sinks' gm",
        f"    parameter real vbn_v = {p['vbn_v']};  // V",
        f"    parameter real rvbn = {p['rvbn']} from (0:inf);  // ohm, 1/gm of one side's sinks",
        f"    parameter real ribias = {p['ribias']} from (0:inf);  // ohm, {design['ibias_v']:.4g} V at "
        f"{design['ibias_ua']:g} uA",
        f"    parameter real cin = {p['cin']} from [0:inf);  // F on each input",
        f"    parameter real ccmc = {p['ccmc']} from [0:inf);  // F, the sink gates on cmc",
        f"    parameter real idd = {p['idd']} from [0:inf);  // A, the ac bench's {figures['idd_ua']:.4g} uA less "
        "the reference in ribias",
        f"    parameter real rout = {p['rout']} from (0:inf);  // ohm",
        "",
        "    real vod, load_p, load_n;",
        "",
        "    analog begin",
        "        // Every capacitance stays outside ddt. With them inside, OpenVAF gave cmc tens of pF at 1 MHz",
        "        // in AC in place of ccmc.",
        "",
        "        // Second pole ahead of gm",
        "        I(second) <+ V(second) - V(inp, inn) - vos;",
        "        I(second) <+ ddt(V(second)) / (2 * `M_PI * pole2);",
        "",
        "        // The states dm and cm integrate on cout what the loads do not take through rout, so the",
        "        // dominant pole moves with the load as the cell's does. The limit acts on the outputs alone.",
        "        vod = vlim * tanh(V(dm) / vlim);",
        "        load_p = (V(cm) + vod / 2 - V(outp, vss)) / rout;",
        "        load_n = (V(cm) - vod / 2 - V(outn, vss)) / rout;",
        "        I(outp, vss) <+ -load_p;",
        "        I(outn, vss) <+ -load_n;",
        "",
        "        // Differential state",
        "        I(dm) <+ gm / gain * V(dm) - gm * V(second) + load_p - load_n;",
        "        I(dm) <+ cout * ddt(V(dm));",
        "",
        "        // Common-mode state, half the supply where cmc equals vbn",
        "        I(cm) <+ gm / gain * (V(cm) - V(vdd, vss) / 2) + gm_cm * V(cmc, vbn) + (load_p + load_n) / 2;",
        "        I(cm) <+ cout * ddt(V(cm));",
        "",
        "        // Bias and supply",
        "        I(vbn, vss) <+ (V(vbn, vss) - vbn_v) / rvbn;",
        "        I(ibias, vss) <+ V(ibias, vss) / ribias;",
        "        I(vdd, vss) <+ idd;",
        "",
        "        // Gate loads",
        "        I(inp, vss) <+ cin * ddt(V(inp, vss));",
        "        I(inn, vss) <+ cin * ddt(V(inn, vss));",
        "        I(cmc, vss) <+ ccmc * ddt(V(cmc, vss));",
        "    end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def compile_model(va, osdi):
    """Compile VA into OSDI with openvaf."""
    va, osdi = Path(va), Path(osdi)
    if shutil.which(OPENVAF) is None:
        raise ModelError(f"{OPENVAF} not found on PATH")
    osdi.unlink(missing_ok=True)
    try:
        done = subprocess.run([OPENVAF, str(va), "-o", str(osdi)], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{OPENVAF} did not finish {va} within {COMPILE_TIMEOUT_S} s") from None
    output = re.sub(r"\x1b\[[0-9;]*m", "", done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        reason = next((line for line in lines if "error" in line.lower()), lines[0] if lines else "no output")
        raise ModelError(f"{OPENVAF} failed on {va} (exit {done.returncode}): {reason}")
    return osdi


# Check bench

def run_header(run_dir):
    """The lines that the run placed ahead of the ac bench at tt: models, options, temperature and supply."""
    path = Path(run_dir) / "spec" / "ac" / CORNER / "run.sp"
    lines = _read(path, "the deck of the ac bench").splitlines()
    if ".include cells.spice" not in lines:
        raise ModelError(f"{path}: no '.include cells.spice' line ends the header")
    header = lines[1:lines.index(".include cells.spice")]
    for needed in (".temp ", ".param vdd="):
        if not any(line.startswith(needed) for line in header):
            raise ModelError(f"{path}: the header has no {needed.strip()} line")
    return "\n".join(header)


def ac_body(design_dir):
    """The ac bench of the design less its title, measures and .end."""
    path = Path(design_dir) / "benches" / "ac.spice"
    lines = _read(path, "the body deck of the ac bench").splitlines()[1:]
    kept, control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if not control and word and not word.startswith("*") and word != ".end":
            kept.append(line)
        if word.startswith(".endc"):
            control = False
    body = "\n".join(kept)
    for pattern, what in ((rf"(?im)^x\S*\s+{' '.join(PORTS)}\s+{CELL}\s*$", f"instance of {CELL} on its ports"),
                          (r"(?im)^x\S*\s.*\scmfb\s*$", "instance of cmfb"),
                          (r"(?im)^vsupply\s", "source Vsupply")):
        if not re.search(pattern, body):
            raise ModelError(f"{path}: no {what}")
    return body


def _defines(text, name, ports=None):
    for match in re.finditer(rf"(?im)^\.subckt\s+{name}\b(.*)$", text):
        if ports is None or match.group(1).split() == list(ports):
            return True
    return False


def extracted_cells(run_dir):
    """The extracted netlists of ota and cmfb that the run simulated."""
    found = {}
    for name, ports in ((CELL, PORTS), ("cmfb", None)):
        path = Path(run_dir) / "netlists" / f"{name}.spice"
        text = _read(path, f"the extracted netlist of {name}")
        if not _defines(text, name, ports):
            raise ModelError(f"{path}: no .subckt {name}" + (f" {' '.join(ports)}" if ports else ""))
        found[name] = text
    return found


def wrapper(osdi, label="model"):
    """A subcircuit ota that holds the compiled module with its defaults."""
    netlist = "\n".join([f".model {CELL}_model {CELL}", f".subckt {CELL} {' '.join(PORTS)}",
                         f"Nmodel {' '.join(PORTS)} {CELL}_model", f".ends {CELL}", ""])
    return Cell(label, netlist, Path(osdi).resolve())


def bench_deck(cell, cmfb, header, body):
    control = [".control"]
    if cell.osdi is not None:
        control.append(f"pre_osdi {cell.osdi}")
    control += [
        "set num_threads=1",
        "op",
        "let idd_ua = -i(vsupply)*1e6",
        "print idd_ua",
        f"ac dec {POINTS_PER_DECADE} 1 {STOP_HZ:g}",
        "let vod = v(outp) - v(outn)",
        "let vid = v(inp) - v(inn)",
        "let gain_curve = db(vod/vid)",
        "let phase_curve = 180/pi*cph(vod/vid)",
        f"meas ac gain_db find gain_curve at={LOW_HZ:g}",
        f"meas ac sense_deg find phase_curve at={LOW_HZ:g}",
        "meas ac ugf_hz when gain_curve=0 fall=1",
        "meas ac phase_ugf_deg find phase_curve at=ugf_hz",
        "let ugf_mhz = ugf_hz/1e6",
        "print ugf_mhz",
        ".endc",
    ]
    return "\n".join([f"* ac check of {CELL} at {CORNER}: {cell.label}", header, f"* {CELL}: {cell.label}",
                      cell.netlist, "* cmfb", cmfb, "* ac bench", body, *control, ".end", ""])


def prepare_runs(runs_dir):
    """Empty RUNS_DIR for the check runs, refusing a folder that model did not make."""
    runs_dir = Path(runs_dir)
    if runs_dir.exists():
        if folder_kind(runs_dir) != "model":
            raise ModelError(f"{runs_dir} exists and is not a folder of mika_sizer.model (no {MARKER} marker)")
        shutil.rmtree(runs_dir)
    runs_dir.mkdir(parents=True)
    (runs_dir / MARKER).write_text("model\n")
    return runs_dir


def simulate(cell, cmfb, header, body, folder):
    """Figures of the check bench with CELL in place of ota."""
    deck = bench_deck(cell, cmfb, header, body)
    try:
        result = ngspice.run(deck, folder, required=CHECK_FIGURES)
    except ngspice.RunError as error:
        raise ModelError(f"check bench with the {cell.label} {CELL}: {error}") from None
    figures = {name: result.figures[name] for name in CHECK_FIGURES}
    figures["deck"] = str(Path(folder) / "deck.spice")
    return figures


# Comparison

def sense(phase_deg):
    """+1 for a non-inverting phase at low frequency, -1 for an inverting one, None where it is neither."""
    wrapped = (phase_deg + 180.0) % 360.0 - 180.0
    if abs(wrapped) <= SENSE_WINDOW_DEG:
        return 1
    if abs(wrapped) >= 180.0 - SENSE_WINDOW_DEG:
        return -1
    return None


SENSE_WORDS = {1: "non-inverting", -1: "inverting", None: "undetermined"}


def compare(extracted, model, bound=BOUND):
    """Errors of the model against the extracted figures and the verdict on gain, UGF and sense."""
    for label, figures in (("extracted", extracted), ("model", model)):
        for name in ("gain_db", "ugf_mhz", "sense_deg"):
            value = figures.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"the {label} figure {name} is {value!r}, not a number")
        if figures["ugf_mhz"] <= 0:
            raise ModelError(f"the {label} UGF is {figures['ugf_mhz']:g} MHz")
    gain = {label: 10 ** (figures["gain_db"] / 20) for label, figures in (("extracted", extracted), ("model", model))}
    gain_error = gain["model"] / gain["extracted"] - 1
    ugf_error = model["ugf_mhz"] / extracted["ugf_mhz"] - 1
    senses = {"extracted": sense(extracted["sense_deg"]), "model": sense(model["sense_deg"])}
    failed = {"gain": abs(gain_error) > bound, "ugf": abs(ugf_error) > bound,
              "sense": None in senses.values() or senses["extracted"] != senses["model"]}
    failures = []
    if failed["gain"]:
        failures.append(f"DC gain {gain_error:+.1%} off")
    if failed["ugf"]:
        failures.append(f"UGF {ugf_error:+.1%} off")
    if None in senses.values():
        failures.append(f"the sense is undetermined (phase at {LOW_HZ:g} Hz {extracted['sense_deg']:.1f} deg "
                        f"extracted, {model['sense_deg']:.1f} deg model)")
    elif failed["sense"]:
        failures.append(f"the model is {SENSE_WORDS[senses['model']]} and the extracted netlist "
                        f"{SENSE_WORDS[senses['extracted']]}")
    return {"gain": gain, "gain_error": gain_error, "ugf_error": ugf_error, "senses": senses, "bound": bound,
            "failed": failed, "failures": failures, "passed": not failures}


def check(reference, candidate, cmfb, header, body, runs_dir, log=print):
    """Run the check bench with both cells and compare the candidate with the reference."""
    if reference.label == candidate.label:
        raise ModelError(f"both cells of the check are labelled {reference.label}, so their runs would share a folder")
    figures = {}
    for cell in (reference, candidate):
        folder = Path(runs_dir) / cell.label
        log(f"model: ac check at {CORNER} with the {cell.label} {CELL} in {folder}")
        figures[cell.label] = simulate(cell, cmfb, header, body, folder)
    return figures[reference.label], figures[candidate.label], compare(figures[reference.label],
                                                                        figures[candidate.label])


# Report

def rows(extracted, model, comparison):
    """The figures of both in the shape the datasheet reads, errors in percent."""
    entries = [
        ("DC gain", "", comparison["gain"]["model"], comparison["gain"]["extracted"], BOUND),
        ("unity-gain frequency", "MHz", model["ugf_mhz"], extracted["ugf_mhz"], BOUND),
        ("supply current", "uA", model["idd_ua"], extracted["idd_ua"], None),
    ]
    found = []
    for figure, unit, value, reference, bound in entries:
        if bound is None and reference <= 0:
            continue
        entry = {"figure": figure, "unit": unit, "model": value, "extracted": reference,
                 "error_pct": (value / reference - 1) * 100}
        if bound is not None:
            entry["bound_pct"] = bound * 100
        found.append(entry)
    return found


def report_text(params, extracted, model, comparison, run_dir, design_dir, identity, va, osdi, command, date):
    figures, design = params["figures"], params["design"]
    verdict = "PASS" if comparison["passed"] else "FAIL"
    lines = [
        f"Verilog-A model of {CELL} against the extracted netlist at {CORNER}",
        "",
        f"The model {Path(va).name} was written from the sign-off run in {run_dir} ({identity['verdict']}, report.json "
        f"of {identity['date']}) and the design point {Path(design_dir) / 'design.json'}, compiled by {OPENVAF} into "
        f"{Path(osdi).name}, and checked by {command} on {date}.",
        "",
        "Parameters",
        "",
        f"| {'parameter':<10} | {'value':>14} | {'unit':<4} | source |",
        f"|{'-' * 12}|{'-' * 16}|{'-' * 6}|--------|",
    ]
    sources = [
        ("gain", params["gain"], "", f"ac bench, {figures['gain_db']:.5g} dB"),
        ("gm", params["gm"], "S", f"ac bench, UGF {figures['ugf_mhz']:.5g} MHz with pole2 and "
                                  f"{params['load'] * 1e12:.4g} pF on each output"),
        ("cout", params["cout"], "F", "design point"),
        ("pole2", params["pole2"], "Hz", f"loop bench, {figures['pm_deg']:.5g} deg at {figures['crossover_mhz']:.5g} MHz"),
        ("vos", params["vos"], "V", f"offset bench, sigma of {figures['offset_samples']} mismatch samples"),
        ("vlim", params["vlim"], "V", f"swing bench, {figures['swing_vpp']:.5g} Vpp"),
        ("gm_cm", params["gm_cm"], "S", "the sinks' gm, design point"),
        ("vbn_v", params["vbn_v"], "V", "design point"),
        ("rvbn", params["rvbn"], "ohm", "1/gm of one side's sinks, design point"),
        ("ribias", params["ribias"], "ohm", f"design point, {design['ibias_v']:.4g} V at {design['ibias_ua']:g} uA"),
        ("cin", params["cin"], "F", "design point"),
        ("ccmc", params["ccmc"], "F", "design point"),
        ("idd", params["idd"], "A", f"ac bench, {figures['idd_ua']:.5g} uA less the reference"),
        ("rout", params["rout"], "ohm", "fixed"),
    ]
    lines += [f"| {name:<10} | {value:>14.6g} | {unit:<4} | {source} |" for name, value, unit, source in sources]
    lines += [
        "",
        f"Check (ac bench at {CORNER}, the extracted cmfb in both runs, bound {BOUND:.0%})",
        "",
        f"| {'figure':<22} | {'extracted':>12} | {'model':>12} | {'error':>8} | verdict |",
        f"|{'-' * 24}|{'-' * 14}|{'-' * 14}|{'-' * 10}|---------|",
    ]

    def verdict_of(name):
        return "fail" if comparison["failed"][name] else "pass"

    lines += [
        f"| {'DC gain (linear)':<22} | {comparison['gain']['extracted']:>12.5g} | {comparison['gain']['model']:>12.5g} | "
        f"{comparison['gain_error']:>+8.2%} | {verdict_of('gain')} |",
        f"| {'DC gain (dB)':<22} | {extracted['gain_db']:>12.5g} | {model['gain_db']:>12.5g} | {'':>8} |  |",
        f"| {'UGF (MHz)':<22} | {extracted['ugf_mhz']:>12.5g} | {model['ugf_mhz']:>12.5g} | "
        f"{comparison['ugf_error']:>+8.2%} | {verdict_of('ugf')} |",
        f"| {'phase at ' + format(LOW_HZ, 'g') + ' Hz (deg)':<22} | {extracted['sense_deg']:>12.4g} | "
        f"{model['sense_deg']:>12.4g} | {'':>8} | {verdict_of('sense')} |",
        f"| {'sense':<22} | {SENSE_WORDS[comparison['senses']['extracted']]:>12} | "
        f"{SENSE_WORDS[comparison['senses']['model']]:>12} | {'':>8} |  |",
        f"| {'phase at the UGF (deg)':<22} | {extracted['phase_ugf_deg']:>12.4g} | {model['phase_ugf_deg']:>12.4g} | "
        f"{'':>8} | not judged |",
        f"| {'supply current (uA)':<22} | {extracted['idd_ua']:>12.5g} | {model['idd_ua']:>12.5g} | "
        f"{format(model['idd_ua'] / extracted['idd_ua'] - 1, '+.2%') if extracted['idd_ua'] > 0 else '-':>8} | "
        "not judged |",
        "",
        f"The run's own ac bench at {CORNER} gave {figures['gain_db']:.5g} dB and {figures['ugf_mhz']:.5g} MHz.",
        "",
        "Decks run:",
        f"- {extracted['deck']}",
        f"- {model['deck']}",
        "",
        f"Verdict: {verdict}" + (f" ({'; '.join(comparison['failures'])})" if comparison["failures"] else ""),
        "",
    ]
    return "\n".join(lines)


# Entry points

def default_runs(design_dir):
    design_dir = Path(design_dir)
    return design_dir.parent / "model-runs" / design_dir.name


def write(run_dir, design_dir, out_dir, runs_dir=None, command=None, log=print):
    """Write OUT_DIR/ota.va, ota.osdi and ota_model.txt, and return the check; any failure raises ModelError."""
    try:
        return _write(Path(run_dir), Path(design_dir), Path(out_dir), runs_dir, command, log)
    except OSError as error:
        raise ModelError(f"{error.filename or 'model'}: {error.strerror or error}") from None


def _write(run_dir, design_dir, out_dir, runs_dir, command, log):
    runs_dir = Path(runs_dir) if runs_dir is not None else default_runs(design_dir)
    command = command or f"mika_sizer.model.write of {run_dir} and {design_dir}"

    # Read the run and the design point
    identity = run_identity(run_dir)
    params = parameters(run_dir, design_dir)
    header = run_header(run_dir)
    body = ac_body(design_dir)
    cells = extracted_cells(run_dir)
    log(f"model: parameters at {CORNER} from {run_dir} ({identity['verdict']}) and {design_dir / 'design.json'}")

    # Write and compile the model
    out_dir.mkdir(parents=True, exist_ok=True)
    va, osdi, report = out_dir / f"{CELL}.va", out_dir / f"{CELL}.osdi", out_dir / f"{CELL}_model.txt"
    report.unlink(missing_ok=True)
    va.write_text(model_text(params, run_dir, design_dir, identity))
    compile_model(va, osdi)
    log(f"model: compiled {va} into {osdi}")

    # Check it against the extracted netlist
    runs_dir = prepare_runs(runs_dir)
    extracted, model, comparison = check(Cell("extracted", cells[CELL]), wrapper(osdi), cells["cmfb"], header, body,
                                         runs_dir, log)
    date = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    report.write_text(report_text(params, extracted, model, comparison, run_dir, design_dir, identity, va, osdi,
                                  command, date))
    log(f"model: gain {comparison['gain_error']:+.2%}, UGF {comparison['ugf_error']:+.2%}, sense "
        f"{SENSE_WORDS[comparison['senses']['model']]} against {SENSE_WORDS[comparison['senses']['extracted']]}; "
        f"report in {report}")
    if not comparison["passed"]:
        raise ModelError(f"the model fails its check against the extracted netlist: {'; '.join(comparison['failures'])}"
                         f" (see {report})")
    return {
        "command": command,
        "date": date,
        "corner": CORNER,
        "verdict": "PASS",
        "rows": rows(extracted, model, comparison),
        "sense": {label: SENSE_WORDS[value] for label, value in comparison["senses"].items()},
        "parameters": {name: params[name] for name in PARAMETERS},
        "va": str(va),
        "osdi": str(osdi),
        "report": str(report),
        "decks": [extracted["deck"], model["deck"]],
        "run": str(run_dir),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mika_sizer.model",
                                     description="Write the Verilog-A model of ota from a sign-off run and check it "
                                                 "against the extracted netlist at tt")
    parser.add_argument("design", help="design folder, such as build/cds_column")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/cds_column")
    parser.add_argument("-o", "--output", required=True, help="folder for ota.va, ota.osdi and ota_model.txt")
    parser.add_argument("--runs", help="folder for the check runs (default: model-runs/DESIGN beside the design folder)")
    args = parser.parse_args(argv)
    print(kit.pdk_root_note())
    command = " ".join(["python3 -m mika_sizer.model", *(argv if argv is not None else sys.argv[1:])])
    try:
        write(args.run, args.design, args.output, runs_dir=args.runs, command=command)
    except ModelError as error:
        print(f"mika_sizer.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
