"""CDS column stage"""

import ast
import json
import math
import os
import re
import shlex
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from mika_sizer import cmfb, kit, ngspice, sizing, specification, xschem
from mika_sizer.sizing import SizingError

PORTS = ["col", "vicm", "vocm", "ibias", "phi_rst", "phi_rstb", "phi_s", "phi_sb", "phi_r", "phi_rb", "phi_se",
         "phi_seb", "phi_re", "phi_reb", "phi_a", "phi_ab", "phi1", "phi1b", "phi2", "phi2b", "gain2", "gain2b",
         "cmc", "outp", "outn", "vdd", "vss"]
DIRECTIONS = {port: "in" for port in PORTS if port not in ("cmc", "outp", "outn", "vdd", "vss")}
DIRECTIONS.update({"outp": "out", "outn": "out"})

CAPACITOR_PORTS = ["sump", "sumn", "botp", "botn", "outp", "outn", "halfp_top", "halfp_bottom", "halfn_top",
                   "halfn_bottom"]

# Unit of the array. A 0.5 pF unit would leave each half of Cf a single unit, which cannot share a centroid with
# anything, and a 0.125 pF unit doubles the count and the spacing around every unit for no better matching.
UNIT_PF = 0.25

# Groups of the array: the terminals of every unit, top plate (plus) first
GROUPS = {
    "CSP": {"plus": "sump", "minus": "botp", "role": "sampling", "side": "p"},
    "CFP": {"plus": "sump", "minus": "outn", "role": "feedback", "side": "p"},
    "CHP": {"plus": "halfp_top", "minus": "halfp_bottom", "role": "switched half", "side": "p"},
    "CSN": {"plus": "sumn", "minus": "botn", "role": "sampling", "side": "n"},
    "CFN": {"plus": "sumn", "minus": "outp", "role": "feedback", "side": "n"},
    "CHN": {"plus": "halfn_top", "minus": "halfn_bottom", "role": "switched half", "side": "n"},
}

# Common-centroid order of the groups, rows top to bottom. Every unit has its twin mirrored through the centre,
# and two rows of eight fit over the OTA, which is much wider than it is tall. Each sampling group has one unit at
# either end of each row, so the ends of the array weigh on both sides alike.
GROUP_ORDER = [
    ["CSN", "CSP", "CFN", "CHN", "CHP", "CFP", "CSN", "CSP"],
    ["CSP", "CSN", "CFP", "CHP", "CHN", "CFN", "CSP", "CSN"],
]
CENTROID_TOLERANCE = 1e-9

# Switches. The NMOS gate takes the clock and the PMOS gate its complement. Each side's row gives the nets of the
# two ends; the node says which voltage the switch passes and the load which capacitance it charges.
SIDES = {
    "p": {"sum": "sump", "bottom": "botp", "feedback": "outn", "output": "outp", "early": "phi_se",
          "sample": "phi_s", "top": "halfp_top", "half": "halfp_bottom"},
    "n": {"sum": "sumn", "bottom": "botn", "feedback": "outp", "output": "outn", "early": "phi_re",
          "sample": "phi_r", "top": "halfn_top", "half": "halfn_bottom"},
}
#
# The summing-node and output switches get a quarter of the RC. While the outputs are held, the open-loop OTA
# drives them through the output switches, and through Cf that gain multiplies the summing node's load, so a
# kick of the bottom plate when sampling starts recovers far slower than either RC. What is left of it when the
# summing node opens is held on Cf and scales with the signal. With both at the full 10 ns the cds testbench on
# the schematics at ss_cold read gain_x1 as 0.920, and with both four times as wide as 0.995 (2026-12-23).
SWITCHES = {
    "summing": {"ends": ("sum", "vicm"), "clock": "early", "node": "vicm", "load": "summing", "rc_share": 0.25},
    "sample": {"ends": ("col", "bottom"), "clock": "sample", "node": "column", "load": "sampling"},
    "clear": {"ends": ("bottom", "vicm"), "clock": "phi_rst", "node": "vicm", "load": "sampling"},
    "output": {"ends": ("output", "vocm"), "clock": "phi1", "node": "vocm", "load": "output", "rc_share": 0.25},
    "half_top": {"ends": ("sum", "top"), "clock": "gain2b", "node": "vicm", "load": "half"},
    "half_bottom": {"ends": ("feedback", "half"), "clock": "gain2b", "node": "swing", "load": "half"},
    "park_top": {"ends": ("top", "vicm"), "clock": "gain2", "node": "vicm", "load": "half"},
    "park_bottom": {"ends": ("half", "vocm"), "clock": "gain2", "node": "vocm", "load": "half"},
    "join": {"ends": ("botp", "botn"), "clock": "phi_a", "node": "column", "load": "join"},
}
SHARED = ("join",)
SIZING_CORNER = "ss_cold"
DROOP_CORNER = "ff_hot"

# Column levels that the sampling switches pass. The pixel's reset level runs from 0.55 V at ss_cold to 0.89 V at
# ff and a signal pulls it down, so the whole range in which the stage uses transmission gates is taken.
COLUMN_V = (0.3, 0.9)
COLUMN_STEP_V = 0.05

# Hold. The signal sample waits through the pixel's reset, the reset sample and amplify, taken as 2 us of a row.
HOLD_NS = 2000.0

# The summing node can sit off vicm by the charge that its switch leaves and by what the loop has not yet settled
SUMMING_OFFSET_V = 0.05

# Bounds of the droop at the outputs, in mV. Leakage onto a summing node reaches the differential output through
# Cf, and 1 mV of it is 0.2 % of a 0.5 V step, a fifth of the gain rows' room above unity. Leakage onto the bottom
# plates moves the joined node, which shifts both outputs alike, so it is held against a third of the 30 mV
# vocm_drift_mv row.
DIFFERENTIAL_BOUND_MV = 1.0
COMMON_BOUND_MV = 10.0
LEAKAGE_STEP_V = 0.1

# Passes that widen a drawn gate which misses its RC. The table of gates interpolates between widths of different
# finger counts, and near threshold a narrow finger conducts much less per um than a wide one.
MEASURE_PASSES = 6

# Widest finger of a switch, well inside the widths where the kit's models scale with width
FINGER_UM = 4.0

INSTANCE_PORTS = {
    "ota": sizing.PORTS,
    "cmfb": cmfb.PORTS,
    "cds_capacitors": CAPACITOR_PORTS,
}
INSTANCES = [
    {"name": "XOTA", "cell": "ota",
     "pins": {"inp": "sump", "inn": "sumn", "outp": "outp", "outn": "outn", "cmc": "cmc", "vbn": "vbn",
              "ibias": "ibias", "vdd": "vdd", "vss": "vss"}},
    {"name": "XCMFB", "cell": "cmfb",
     "pins": {"outp": "outp", "outn": "outn", "vocm": "vocm", "vbn": "vbn", "cmc": "cmc", "phi1": "phi1",
              "phi1b": "phi1b", "phi2": "phi2", "phi2b": "phi2b", "vdd": "vdd", "vss": "vss"}},
    {"name": "XCAP", "cell": "cds_capacitors", "pins": {port: port for port in CAPACITOR_PORTS}},
]

LEAD_NS = 2.0
CLOCK_RULES = (("phi_se", "phi_s", "fall"), ("phi_seb", "phi_sb", "rise"),
               ("phi_re", "phi_r", "fall"), ("phi_reb", "phi_rb", "rise"))


class ClockError(ValueError):
    """A clock description that cannot be read or breaks the early-clock rule."""


# Capacitor array

def unit_counts(spec):
    """Units of Cs, of the fixed half of Cf and of the switched half, on each side."""
    counts = {}
    for role, value in (("sampling", spec.stage["sampling_pf"]), ("feedback", spec.stage["feedback_pf"] / 2)):
        count = value / UNIT_PF
        if abs(count - round(count)) > 1e-9 or round(count) < 1:
            raise SizingError(f"{value:g} pF is not a whole number of {UNIT_PF:g} pF units")
        counts[role] = round(count)
    counts["switched half"] = counts["feedback"]
    return counts


def unit_order(spec):
    """The array as rows of unit names, numbered in reading order within each group."""
    counts = unit_counts(spec)
    drawn = {}
    for row in GROUP_ORDER:
        for group in row:
            drawn[group] = drawn.get(group, 0) + 1
    for group, entry in GROUPS.items():
        if drawn.get(group) != counts[entry["role"]]:
            raise SizingError(f"the array order draws {drawn.get(group, 0)} units of {group}, where the "
                              f"specification needs {counts[entry['role']]}")
    seen = {}
    order = []
    for row in GROUP_ORDER:
        names = []
        for group in row:
            seen[group] = seen.get(group, 0) + 1
            names.append(f"{group}{seen[group]}")
        order.append(names)
    return order


def group_of(name):
    return re.sub(r"\d+$", "", name)


def centroids(order, groups):
    """Centroid of every group in unit pitches, column and row counted from the top left unit."""
    if not isinstance(order, list) or not order or not all(isinstance(row, list) and row for row in order):
        raise ValueError("the array order is not a list of rows of unit names")
    width = len(order[0])
    if any(len(row) != width for row in order):
        raise ValueError("the rows of the array order differ in length")
    places = {}
    for y, row in enumerate(order):
        for x, name in enumerate(row):
            if not isinstance(name, str) or name not in groups:
                raise ValueError(f"the array order names {name!r}, which is not a unit of the cell")
            if name in places:
                raise ValueError(f"the array order places {name} twice")
            places[name] = (x, y)
    missing = sorted(set(groups) - set(places))
    if missing:
        raise ValueError(f"the array order leaves out {missing[0]}")
    found = {}
    for name, (x, y) in places.items():
        found.setdefault(groups[name], []).append((x, y))
    return {group: (float(np.mean([p[0] for p in points])), float(np.mean([p[1] for p in points])))
            for group, points in found.items()}


def check_centroids(order, groups, tolerance=CENTROID_TOLERANCE):
    """Fail unless every group shares one centroid; return the largest distance between two groups' centroids."""
    found = centroids(order, groups)
    names = sorted(found)
    farthest = (0.0, None, None)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            distance = math.dist(found[first], found[second])
            if distance > farthest[0]:
                farthest = (distance, first, second)
    if farthest[0] > tolerance:
        distance, first, second = farthest
        raise ValueError(f"the centroids of {first} {found[first]} and {second} {found[second]} lie "
                         f"{distance:.3f} unit pitches apart")
    return farthest[0]


def capacitor_cell(spec, command=""):
    """Design point of cds_capacitors."""
    order = unit_order(spec)
    side = cmfb.mim_side_um(UNIT_PF, kit.mim_density())
    devices = []
    for row in order:
        for name in row:
            entry = GROUPS[group_of(name)]
            devices.append({"name": name, "model": "cap_cmim", "w": side, "l": side, "plus": entry["plus"],
                            "minus": entry["minus"], "row": "capacitors", "group": group_of(name),
                            "reason": f"{UNIT_PF:g} pF unit of the {entry['role']} capacitor of side "
                                      f"{entry['side']}, top plate on the summing-node side"})
    groups = {name: group_of(name) for row in order for name in row}
    check_centroids(order, groups)
    counts = unit_counts(spec)
    return {
        "cell": "cds_capacitors",
        "ports": list(CAPACITOR_PORTS),
        "directions": {},
        "command": command,
        "unit_pf": UNIT_PF,
        "unit_side_um": side,
        "unit_reason": f"{UNIT_PF:g} pF is the largest unit that gives each half of Cf two units, a pair that can "
                       f"be mirrored through the centre of the array, and fewer units keep the spacing small",
        "units": {group: counts[entry["role"]] for group, entry in GROUPS.items()},
        "order": order,
        "centroids": centroids(order, groups),
        "devices": devices,
    }


# Switch sizing

def switch_nets(role, side):
    """The two nets of a switch on one side, or of a shared switch where SIDE is empty."""
    nets = SIDES[side] if side else {}
    return tuple(nets.get(end, end) for end in SWITCHES[role]["ends"])


def switch_clock(role, side):
    clock = SWITCHES[role]["clock"]
    clock = SIDES[side].get(clock, clock) if side else clock
    complement = {"gain2": "gain2b", "gain2b": "gain2"}.get(clock, clock + "b")
    return clock, complement


def column_levels():
    steps = int(round((COLUMN_V[1] - COLUMN_V[0]) / COLUMN_STEP_V))
    return [round(COLUMN_V[0] + step * COLUMN_STEP_V, 6) for step in range(steps + 1)]


def node_voltages(spec, corner):
    """Every voltage each kind of switch passes at one corner."""
    vicm = spec.stage["vicm_v"]
    vocm = spec.vocm(corner.vdd)
    swing = spec.stage["swing_vpp"] / 4
    return {
        "vicm": [vicm],
        "vocm": [vocm],
        "swing": [round(vocm - swing, 6), round(vocm, 6), round(vocm + swing, 6)],
        "column": column_levels(),
    }


def loads_pf(spec, design):
    """Capacitance that each kind of switch charges at the sizing corner, in pF."""
    predictions = design.get("predictions", {}) if isinstance(design, dict) else {}
    point = predictions.get(SIZING_CORNER)
    cell = design.get("cmfb") if isinstance(design, dict) else None
    try:
        input_pf = float(point["input_cap_ff"]) / 1e3
        output_pf = float(point["output_cap_ff"]) / 1e3
        sense_pf = float(cell["cc_pf"]) + float(cell["cs_pf"])
    except (TypeError, KeyError, ValueError):
        raise SizingError(f"the design point lacks the {SIZING_CORNER} input and output capacitance of the OTA "
                          "or the CMFB capacitors") from None
    if not all(math.isfinite(value) and value >= 0 for value in (input_pf, output_pf, sense_pf)):
        raise SizingError("the design point holds a capacitance that is not a positive number")
    sampling, feedback = spec.stage["sampling_pf"], spec.stage["feedback_pf"]
    return {
        "summing": sampling + feedback + input_pf,
        "sampling": sampling,
        "output": feedback + spec.stage["load_pf"] + sense_pf + output_pf,
        "half": feedback / 2,
        "join": sampling,
    }


LOAD_REASONS = {
    "summing": "Cs and Cf at x1 and the OTA's input",
    "sampling": "Cs",
    "output": "Cf, the stage's load, Cc and Cs of the CMFB and the OTA's output",
    "half": "the switched half of Cf",
    "join": "one Cs, twice the two in series, so that amplify is left to the OTA",
}


def size_switches(spec, design, gates, measure=None):
    """Transmission gate of every switch at the sizing corner, each at the worst voltage it passes.

    GATES answers least_width(node, resistance, ratio) and conductance(node, width, ratio) as
    cmfb.SimulatedGates does. Of the PMOS ratios the one with the least gate area wins, since area sets both the
    charge a switch leaves and its leakage. MEASURE, where given, takes a list of (node, NMOS width, PMOS width)
    and returns the resistance of each gate as drawn, and every gate that misses its RC is widened by its miss
    and measured again, up to MEASURE_PASSES times.
    """
    corner = spec.corner(SIZING_CORNER)
    nodes = node_voltages(spec, corner)
    loads = loads_pf(spec, design)
    rc = {role: spec.targets["switch_rc_ns"] * 1e-9 * entry.get("rc_share", 1.0) for role, entry in SWITCHES.items()}
    chosen = {}
    for role, entry in SWITCHES.items():
        resistance = rc[role] / (loads[entry["load"]] * 1e-12)
        best = None
        for ratio in cmfb.PMOS_RATIOS:
            try:
                width = max(gates.least_width(node, resistance, ratio) for node in nodes[entry["node"]])
            except cmfb.WidthError:
                continue
            area = width * (1 + ratio)
            if best is None or area < best[0] - 1e-9:
                best = (area, width, ratio)
        if best is None:
            raise SizingError(f"no transmission gate up to {cmfb.SimulatedGates.WIDEST_UM:g} um gives the {role} "
                              f"switch {resistance / 1e3:.2f} kOhm at {corner.name}")
        chosen[role] = {"nmos_um": drawn_width(best[1]), "ratio": best[2]}

    # Resistance of every gate as drawn at every level it passes
    for attempt in range(MEASURE_PASSES + 1):
        for gate in chosen.values():
            gate["pmos_um"] = drawn_width(gate["nmos_um"] * gate["ratio"])
        ohms = {}
        if measure is None:
            for role, gate in chosen.items():
                ohms[role] = [1.0 / gates.conductance(node, gate["nmos_um"], gate["ratio"])
                              for node in nodes[SWITCHES[role]["node"]]]
        else:
            cases = [(role, node) for role in chosen for node in nodes[SWITCHES[role]["node"]]]
            found = measure([(node, chosen[role]["nmos_um"], chosen[role]["pmos_um"]) for role, node in cases])
            if len(found) != len(cases) or not all(isinstance(value, float) and math.isfinite(value) and value > 0
                                                   for value in found):
                raise SizingError("the measured resistance of the column switches is missing or not a positive "
                                  "number")
            for (role, _), value in zip(cases, found):
                ohms.setdefault(role, []).append(value)
        missed = {role: max(values) * loads[SWITCHES[role]["load"]] * 1e-12 / rc[role] for role, values in ohms.items()}
        missed = {role: factor for role, factor in missed.items() if factor > 1 + 1e-9}
        if not missed or measure is None:
            break
        if attempt == MEASURE_PASSES:
            role = max(missed, key=missed.get)
            raise SizingError(f"the {role} switch still misses its RC by {missed[role]:.3f} times after "
                              f"{MEASURE_PASSES} widenings")
        for role, factor in missed.items():
            chosen[role]["nmos_um"] = drawn_width(chosen[role]["nmos_um"] * factor * 1.01)

    sized = {}
    for role, gate in chosen.items():
        entry = SWITCHES[role]
        levels = nodes[entry["node"]]
        index = max(range(len(levels)), key=lambda number: ohms[role][number])
        worst, ohm = levels[index], ohms[role][index]
        capacitance = loads[entry["load"]] * 1e-12
        source = "ngspice, drawn" if measure is not None else "the simulated gates"
        sized[role] = {
            "nmos_um": gate["nmos_um"], "pmos_um": gate["pmos_um"], "pmos_ratio": gate["ratio"],
            "nmos_fingers": fingers(gate["nmos_um"]), "pmos_fingers": fingers(gate["pmos_um"]),
            "node_v": worst, "nodes_v": levels, "resistance_kohm": ohm / 1e3,
            "load_pf": loads[entry["load"]], "rc_ns": ohm * capacitance * 1e9,
            "rc_target_ns": rc[role] * 1e9,
            "reason": f"{ohm / 1e3:.2f} kOhm in {source}, at {corner.name} passing {worst:.3f} V, the worst "
                      f"of {len(levels)} levels, times {loads[entry['load']]:.3f} pF of "
                      f"{LOAD_REASONS[entry['load']]}, within {rc[role] * 1e9:.3g} ns",
        }
    return sized


def measure_gates(spec, folder):
    """A MEASURE for size_switches: one ngspice run a pass, each in its own folder."""
    corner = spec.corner(SIZING_CORNER)
    passes = iter(range(MEASURE_PASSES + 1))

    def measure(cases):
        lines = [f"* on-resistance of drawn transmission gates at {corner.name}", kit.model_include(corner.section),
                 f".temp {corner.temp:g}", f"vsupply vdd 0 {corner.vdd:g}"]
        for index, (node, nmos, pmos) in enumerate(cases):
            lines += [f"vnode{index} s{index} 0 {node:.6f}", f"vdrain{index} d{index} 0 {node + 1e-3:.6f}"]
            lines += gate_lines(index, f"d{index}", f"s{index}", "vdd", "0", nmos, pmos)
        lines += [".control", "op"]
        lines += [f"let r{index} = 1e-3 / -i(vdrain{index})" for index in range(len(cases))]
        lines += [f"print r{index}" for index in range(len(cases))]
        lines += [".endc", ".end", ""]
        try:
            result = ngspice.run("\n".join(lines), Path(folder) / f"pass{next(passes)}",
                                 required=[f"r{index}" for index in range(len(cases))])
        except ngspice.RunError as error:
            raise SizingError(f"the drawn column switches could not be simulated: {error}") from None
        return [result.figures[f"r{index}"] for index in range(len(cases))]

    return measure


def fingers(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


def drawn_width(width):
    """Total width rounded up so that every finger is a whole number of 10 nm steps."""
    count = fingers(width)
    return round(math.ceil(width / count / 0.01 - 1e-9) * 0.01 * count, 2)


def gate_lines(index, drain, source, nmos_gate, pmos_gate, nmos_um, pmos_um):
    return [f"xn{index} {drain} {nmos_gate} {source} 0 sg13_lv_nmos w={nmos_um:g}u "
            f"l={cmfb.SWITCH_LENGTH_UM:g}u ng={fingers(nmos_um)}",
            f"xp{index} {drain} {pmos_gate} {source} vdd sg13_lv_pmos w={pmos_um:g}u "
            f"l={cmfb.SWITCH_LENGTH_UM:g}u ng={fingers(pmos_um)}"]


class ColumnGates(cmfb.SimulatedGates):
    """Gates simulated up to the widest that the search may take, drawn in fingers.

    The output and summing switches come out wider than the CMFB's widest simulated gate, past which its gates
    scale by width. Fingers are needed as well, because a single finger of the kit's PMOS wider than about 12 um
    conducts far less than its width says (a 30 um finger at ss_cold passed 9 nA where six 5 um fingers passed
    1.2 uA).
    """

    WIDTHS_UM = cmfb.SimulatedGates.WIDTHS_UM + (12.0, 16.0, 24.0, 32.0, 40.0, 64.0, 96.0, 128.0)
    WIDEST_UM = 128.0

    def deck(self, keys):
        corner = self.corner
        lines = [f"* on-conductance of transmission gates in fingers at {corner.name}",
                 kit.model_include(corner.section), f".temp {corner.temp:g}", f"vsupply vdd 0 {corner.vdd:g}"]
        for number, node in enumerate(self.nodes):
            lines.append(f"vnode{number} s{number} 0 {node:.6f}")
        for index, (node, ratio, width) in enumerate(keys):
            number = self.nodes.index(node)
            lines.append(f"vdrain{index} d{index} 0 {node + 1e-3:.6f}")
            lines += gate_lines(index, f"d{index}", f"s{number}", "vdd", "0", width, round(width * ratio, 2))
        lines += [".control", "op"]
        lines += [f"let g{index} = -i(vdrain{index}) / 1e-3" for index in range(len(keys))]
        lines += [f"print g{index}" for index in range(len(keys))]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def simulate_gates(spec, folder):
    """On-conductance of transmission gates at the sizing corner over every voltage the switches pass."""
    corner = spec.corner(SIZING_CORNER)
    nodes = sorted({node for values in node_voltages(spec, corner).values() for node in values})
    try:
        return ColumnGates(corner, nodes, cmfb.PMOS_RATIOS, folder)
    except ngspice.RunError as error:
        raise SizingError(f"the column switches could not be simulated: {error}") from None


# Hold droop

def held_nodes(spec, corner):
    """The switches that are off on each held node, each with the held and far voltages to try."""
    vicm = spec.stage["vicm_v"]
    steps = int(round((COLUMN_V[1] - COLUMN_V[0]) / LEAKAGE_STEP_V))
    column = [round(COLUMN_V[0] + step * LEAKAGE_STEP_V, 6) for step in range(steps + 1)]
    summing = [round(vicm - SUMMING_OFFSET_V, 6), vicm, round(vicm + SUMMING_OFFSET_V, 6)]
    return {
        "summing": {"reach": "differential", "held": summing,
                    "switches": {"summing": [vicm], "park_top": [vicm], "half_top": [vicm]}},
        "bottom": {"reach": "common", "held": column,
                   "switches": {"sample": column, "clear": [vicm], "join": column}},
    }


# The summing node has the park_top switch off at x1 and the half_top switch off at x2, never both
GAIN_SETTINGS = {"x1": ("summing", "park_top"), "x2": ("summing", "half_top")}


def leakage_deck(corner, cases):
    """Off transmission gates, each with its held end and far end on sources; prints the current into the held
    end."""
    lines = [f"* leakage of off transmission gates at {corner.name}", kit.model_include(corner.section),
             f".temp {corner.temp:g}", f"vsupply vdd 0 {corner.vdd:g}"]
    for index, (nmos, pmos, held, far) in enumerate(cases):
        lines += [f"vheld{index} h{index} 0 {held:.6f}", f"vfar{index} f{index} 0 {far:.6f}"]
        lines += gate_lines(index, f"h{index}", f"f{index}", "0", "vdd", nmos, pmos)
    lines += [".control", "op"]
    lines += [f"let leak{index} = i(vheld{index})" for index in range(len(cases))]
    lines += [f"print leak{index}" for index in range(len(cases))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_leakage(spec, sized, folder):
    """Current into the held end of every off switch at the droop corner, by (role, held, far) in volts."""
    corner = spec.corner(DROOP_CORNER)
    cases = []
    keys = []
    for node in held_nodes(spec, corner).values():
        for role, fars in node["switches"].items():
            for held in node["held"]:
                for far in fars:
                    keys.append((role, held, far))
                    cases.append((sized[role]["nmos_um"], sized[role]["pmos_um"], held, far))
    try:
        result = ngspice.run(leakage_deck(corner, cases), Path(folder),
                             required=[f"leak{index}" for index in range(len(cases))])
    except ngspice.RunError as error:
        raise SizingError(f"the leakage of the column switches could not be simulated: {error}") from None
    return {key: result.figures[f"leak{index}"] for index, key in enumerate(keys)}


def droop(spec, leakage):
    """Worst leakage on each held node over its voltages, and the error it leaves at the outputs, in mV.

    The currents of the switches on one node are added by magnitude, each at its own worst far voltage, so a
    cancellation between them is never counted.
    """
    corner = spec.corner(DROOP_CORNER)
    feedback = spec.stage["feedback_pf"] / 2 * 1e-12
    hold = HOLD_NS * 1e-9
    found = {}
    for name, node in held_nodes(spec, corner).items():
        settings = GAIN_SETTINGS if name == "summing" else {"either": tuple(node["switches"])}
        worst = None
        for setting, roles in settings.items():
            for held in node["held"]:
                total = 0.0
                for role in roles:
                    currents = []
                    for far in node["switches"][role]:
                        value = leakage.get((role, held, far))
                        if value is None or not math.isfinite(value):
                            raise SizingError(f"no leakage of the {role} switch at {held:.3f} V against "
                                              f"{far:.3f} V")
                        currents.append(abs(value))
                    total += max(currents)
                if worst is None or total > worst[0]:
                    worst = (total, held, setting)
        current, held, setting = worst

        # The summing node's charge lands on Cf; the bottom plates' charge spreads over both Cf as common mode
        if node["reach"] == "differential":
            error, bound = current * hold / feedback * 1e3, DIFFERENTIAL_BOUND_MV
        else:
            error, bound = current * hold / (2 * feedback) * 1e3, COMMON_BOUND_MV
        found[name] = {"leakage_na": current * 1e9, "held_v": held, "setting": setting, "reach": node["reach"],
                       "error_mv": error, "bound_mv": bound, "holds": error <= bound}
    return found


def check_droop(found):
    for name, entry in found.items():
        if not entry["holds"]:
            raise SizingError(f"{DROOP_CORNER}: {entry['leakage_na']:.3f} nA onto the {name} node over "
                              f"{HOLD_NS:g} ns leaves {entry['error_mv']:.3f} mV of {entry['reach']} error at the "
                              f"outputs, past the bound of {entry['bound_mv']:g} mV")


# Column cell

def switch_devices(sized):
    found = []
    for role in SWITCHES:
        for side in ("",) if role in SHARED else ("p", "n"):
            first, second = switch_nets(role, side)
            clock, complement = switch_clock(role, side)
            suffix = f"_{side.upper()}" if side else ""
            entry = sized[role]
            for kind, model, gate, bulk in (("N", "sg13_lv_nmos", clock, "vss"),
                                            ("P", "sg13_lv_pmos", complement, "vdd")):
                width = entry[f"{model[-4:]}_um"]
                found.append({"name": f"M{role.upper()}{suffix}_{kind}", "model": model, "w": width,
                              "l": cmfb.SWITCH_LENGTH_UM, "ng": fingers(width), "d": second, "g": gate, "s": first,
                              "b": bulk, "row": "switches", "reason": entry["reason"]})
    return found


def column_cell(sized, droops, command=""):
    """Design point of cds_column."""
    return {
        "cell": "cds_column",
        "ports": list(PORTS),
        "directions": dict(DIRECTIONS),
        "command": command,
        "instances": [dict(entry, pins=dict(entry["pins"])) for entry in INSTANCES],
        "devices": switch_devices(sized),
        "switches": sized,
        "switch_corner": SIZING_CORNER,
        "droop": droops,
        "droop_corner": DROOP_CORNER,
        "hold_ns": HOLD_NS,
        "droop_reason": "Leakage onto a summing node reaches the differential output through Cf, and 1 mV of it "
                        "is 0.2 % of a 0.5 V step. Leakage onto the bottom plates moves the joined node, which "
                        "shifts both outputs alike, and is held against a third of the 30 mV vocm_drift_mv row. "
                        "Cf is taken at x2, its smaller value. The currents of the off switches on a node are "
                        "added by magnitude, each at its worst far voltage.",
        "hold_reason": "The signal sample is held through the pixel's reset, the reset sample and amplify, taken as "
                       f"{HOLD_NS / 1e3:g} us of a row.",
        "switch_reason": "Each switch is sized at ss_cold at the worst level it passes, so that its resistance "
                         "times the capacitance it charges stays within switch_rc_ns, a quarter of it for the "
                         "summing-node and output switches, and its resistance is measured in ngspice on the gate "
                         "as drawn.",
        "half_reason": "Both plates of the switched half of Cf have a switch to their net and one to a fixed level "
                       "(top plate to vicm, bottom plate to vocm). At x2 the parked half then leaves the summing "
                       "node, so the feedback factor is Cf/2 over Cs, Cf/2 and Cin, the rest of the summing node's "
                       "capacitance (the OTA's input, the switches and the wiring), and the offset of the OTA "
                       "reaches the output as Vos (Cs + Cf/2 + Cin)/(Cf/2).",
        "clear_reason": "phi_rst ties both bottom plates of Cs to vicm, so that a bottom plate never floats and a "
                        "short sample keeps nothing of the previous row.",
    }


def check_instances(cell):
    """Fail unless every instance names a known cell and connects each of its ports exactly once."""
    nets = set()
    for entry in cell["instances"]:
        ports = INSTANCE_PORTS.get(entry["cell"])
        if ports is None:
            raise ValueError(f"instance {entry['name']} names an unknown cell {entry['cell']!r}")
        pins = entry["pins"]
        if set(pins) != set(ports):
            extra = sorted(set(pins) ^ set(ports))
            raise ValueError(f"instance {entry['name']} of {entry['cell']} does not connect exactly its ports "
                             f"({extra[0]})")
        nets.update(pins.values())
    for device in cell["devices"]:
        nets.update(device[terminal] for terminal in ("d", "g", "s", "b"))
    unused = [port for port in cell["ports"] if port not in nets]
    if unused:
        raise ValueError(f"port {unused[0]} of {cell['cell']} reaches no instance or device")


def _device_line(device):
    if device["model"] == "cap_cmim":
        return (f"X{device['name']} {device['plus']} {device['minus']} cap_cmim w={device['w']:.6g}u "
                f"l={device['l']:.6g}u m=1")
    nets = " ".join(device[terminal] for terminal in ("d", "g", "s", "b"))
    return (f"X{device['name']} {nets} {device['model']} w={device['w']:.6g}u l={device['l']:.6g}u "
            f"ng={device['ng']} m=1")


def netlist(cell):
    """The cell as a .subckt: instances of the project's own cells first, then the kit devices."""
    lines = [f"** {cell['cell']}, written by mika_sizer.column", f".subckt {cell['cell']} {' '.join(cell['ports'])}"]
    if cell.get("instances"):
        check_instances(cell)
    for entry in cell.get("instances", []):
        pins = " ".join(entry["pins"][port] for port in INSTANCE_PORTS[entry["cell"]])
        lines.append(f"{entry['name']} {pins} {entry['cell']}")
    lines += [_device_line(device) for device in cell["devices"]]
    lines += [f".ends {cell['cell']}", ""]
    return "\n".join(lines)


# Place the project's own cells this far below the switches, in xschem units
INSTANCE_ROW = 1200
INSTANCE_PITCH = 700


def schematic_text(cell, symbols, command):
    """cds_column for xschem: ports and switches as xschem draws a cell, then the project's own cells, every pin
    labelled with its net."""
    lines = [xschem.schematic_text(cell, command).rstrip("\n")]
    count = 0
    for index, entry in enumerate(cell["instances"]):
        symbol = f"{entry['cell']}.sym"
        pins = xschem.symbol_pins(Path(symbols) / symbol)
        if set(pins) != set(INSTANCE_PORTS[entry["cell"]]):
            raise xschem.XschemError(f"symbol {symbol} has pins {' '.join(sorted(pins))}, not the ports of "
                                     f"{entry['cell']}")
        x, y = INSTANCE_PITCH * index, INSTANCE_ROW
        lines.append(xschem.instance(symbol, x, y, {"name": entry["name"]}))
        for port, (px, py) in pins.items():
            count += 1
            lines.append(xschem.instance("lab_pin.sym", x + px, y + py,
                                         {"name": f"li{count}", "sig_type": "std_logic", "lab": entry["pins"][port]},
                                         flip=0 if px < 0 else 1))
    return "\n".join(lines) + "\n"


def check_column_netlist(text, cell):
    """Fail unless xschem's netlist of cds_column holds its ports, every instance as connected and every
    device."""
    lines = text.replace("\n+", " ").splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell["cell"]]),
                 None)
    if start is None:
        raise xschem.XschemError(f"the netlist holds no .subckt of {cell['cell']}")
    if lines[start].split()[2:] != cell["ports"]:
        raise xschem.XschemError(f"the netlist of {cell['cell']} has ports {' '.join(lines[start].split()[2:])}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise xschem.XschemError(f"the netlist of {cell['cell']} has no .ends, so it was cut off")
    body = [" ".join(line.split()) for line in lines[start + 1:end] if line[:1] in "xX"]
    wanted = [" ".join([entry["name"], *(entry["pins"][port] for port in INSTANCE_PORTS[entry["cell"]]),
                        entry["cell"]]) for entry in cell["instances"]]
    wanted += [xschem.expected_line(device) for device in cell["devices"]]
    if len(body) != len(wanted):
        raise xschem.XschemError(f"the netlist of {cell['cell']} holds {len(body)} X lines for {len(wanted)} "
                                 "instances and devices")
    missing = [line for line in wanted if line not in body]
    if missing:
        raise xschem.XschemError(f"the netlist of {cell['cell']} lacks the line '{missing[0]}'")


def write_views(cells, design_folder, out_dir, command=""):
    """Schematic, symbol and netlist of cds_capacitors and cds_column in OUT_DIR. The schematics and symbols of
    ota and cmfb come from DESIGN_FOLDER, where size wrote them."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=".cds_column-xschem-", dir=out_dir))
    try:
        for name in ("ota", "cmfb"):
            for suffix in (".sch", ".sym"):
                source = Path(design_folder) / f"{name}{suffix}"
                if not source.is_file():
                    raise xschem.XschemError(f"{source} is missing; run size first")
                shutil.copyfile(source, work / source.name)
        xschem.check_design(cells["cds_capacitors"])
        xschem.write_cell(cells["cds_capacitors"], work, command=command)

        # Netlist the column with the top level as a .subckt, descending into the cells beside it
        cell = cells["cds_column"]
        check_instances(cell)
        (work / "cds_column.sch").write_text(schematic_text(cell, work, command))
        (work / "cds_column.sym").write_text(xschem.symbol_text(cell))
        script = xschem.xschem_command(work / "cds_column.sch", work, "cds_column.spice", ["set top_is_subckt 1"])
        text = xschem.run_xschem(script, work, work / "cds_column.spice")
        check_column_netlist(text, cell)
        (work / "cds_column.spice").write_text(xschem.netlist_header(text, "cds_column", command))

        paths = {}
        for name in ("cds_capacitors", "cds_column"):
            for suffix in (".sch", ".sym", ".spice"):
                os.replace(work / f"{name}{suffix}", out_dir / f"{name}{suffix}")
                paths[f"{name}{suffix}"] = out_dir / f"{name}{suffix}"
        return paths
    finally:
        shutil.rmtree(work, ignore_errors=True)


def build(spec, design, folder, command="", log=print):
    """Design points of cds_capacitors and cds_column from the OTA's design point, with ngspice runs in
    FOLDER."""
    folder = Path(folder)
    capacitors = capacitor_cell(spec, command)
    log(f"column: {sum(capacitors['units'].values())} units of {UNIT_PF:g} pF, {capacitors['unit_side_um']:g} um "
        "a side, in a common-centroid array")
    log(f"column: on-conductance of transmission gates at {SIZING_CORNER}")
    sized = size_switches(spec, design, simulate_gates(spec, folder / "gates"), measure_gates(spec, folder / "drawn"))
    for role, entry in sized.items():
        log(f"column: {role} switch {entry['nmos_um']:g}/{entry['pmos_um']:g} um, "
            f"{entry['resistance_kohm']:.2f} kOhm, {entry['rc_ns']:.2f} ns")
    log(f"column: leakage of the off switches at {DROOP_CORNER}")
    droops = droop(spec, simulate_leakage(spec, sized, folder / "leakage"))
    for name, entry in droops.items():
        log(f"column: {name} node {entry['leakage_na']:.4f} nA, {entry['error_mv']:.4f} mV at the outputs "
            f"against {entry['bound_mv']:g} mV")
    check_droop(droops)
    return {"cds_capacitors": capacitors, "cds_column": column_cell(sized, droops, command)}


# Clock check

def _evaluate(text, parameters):
    """A number, a parameter, or a braced expression of numbers and parameters with + - * /."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return kit.parse_number(text)
    except ValueError:
        pass
    spelled = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])\b",
                     lambda match: repr(kit.parse_number(match.group(0))), text, flags=re.IGNORECASE)
    try:
        tree = ast.parse(spelled, mode="eval")
    except SyntaxError:
        raise ClockError(f"cannot read {text!r} as a number") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise ClockError(f"unknown parameter {node.id!r}")
            return parameters[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise ClockError(f"division by zero in {text!r}")
            return left / right
        raise ClockError(f"cannot read {text!r} as a number")

    result = value(tree)
    if not math.isfinite(result):
        raise ClockError(f"{text!r} is not a finite number")
    return result


def _statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def _tokens(body):
    return re.findall(r"\{[^}]*\}|[^\s,]+", body)


def _pulse_points(values, stop, net):
    if len(values) != 7:
        raise ClockError(f"the pulse of {net} has {len(values)} values, not V1 V2 TD TR TF PW PER")
    low, high, delay, rise, fall, width, period = values
    if min(delay, rise, fall, width) < 0 or rise + fall + width > period or period <= 0:
        raise ClockError(f"the pulse of {net} has a negative time or edges that do not fit its period")
    if stop is None:
        raise ClockError(f"{net} is a pulse, and no stop time is given or found on a .tran line")
    points = [(0.0, low)]
    start = delay
    while start < stop:
        points += [(start, low), (start + rise, high), (start + rise + width, high),
                   (start + rise + width + fall, low)]
        start += period
    return points


def clock_waveforms(text, stop=None, parameters=None):
    """Time and value points of every PWL or pulse source, by the net it drives."""
    values = {name.lower(): value for name, value in (parameters or {}).items()}
    statements = _statements(text)

    # Read the parameters and the stop time
    for line in statements:
        match = re.match(r"\s*\.param\s+(.*)$", line, re.IGNORECASE)
        if match:
            for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1)):
                values[name.lower()] = _evaluate(expression, values)
    if stop is None:
        for line in statements:
            match = re.match(r"\s*\.tran\s+(\S+)\s+(\S+)", line, re.IGNORECASE)
            if match:
                stop = _evaluate(match.group(2), values)

    found = {}
    for line in statements:
        match = re.match(r"\s*v\w*\s+(\S+)\s+(\S+)\s+(.*)$", line, re.IGNORECASE)
        if not match:
            continue
        net, rest = match.group(1).lower(), match.group(3)
        shape = re.fullmatch(r"\s*(?:dc\s+\S+\s+)?(pwl|pulse)\s*\((.*)\)\s*", rest, re.IGNORECASE)
        if not shape:
            if re.search(r"\b(pwl|pulse)\b", rest, re.IGNORECASE):
                raise ClockError(f"cannot read the source of {net}: {line.strip()}")
            continue
        if net in found:
            raise ClockError(f"{net} is driven by two sources")
        numbers = [_evaluate(token, values) for token in _tokens(shape.group(2))]
        if shape.group(1).lower() == "pulse":
            found[net] = _pulse_points(numbers, stop, net)
        else:
            if len(numbers) < 4 or len(numbers) % 2:
                raise ClockError(f"the PWL of {net} is not a list of time and value pairs")
            points = list(zip(numbers[0::2], numbers[1::2]))
            if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
                raise ClockError(f"the PWL of {net} goes back in time")
            found[net] = points
    return found


def edges(points):
    """Times at which a waveform crosses the middle of its swing, rising and falling."""
    levels = [value for _, value in points]
    middle = (min(levels) + max(levels)) / 2
    found = {"rise": [], "fall": []}
    if max(levels) - min(levels) <= 0:
        return found
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - middle) * (v1 - middle) < 0 or (v0 != v1 and v1 == middle):
            moment = t0 + (middle - v0) / (v1 - v0) * (t1 - t0)
            found["rise" if v1 > v0 else "fall"].append(moment)
    return found


def check_clock_file(path, stop=None, parameters=None, lead_ns=LEAD_NS):
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"{path}: clock description not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ClockError(f"{path}: unreadable ({error})") from None
    try:
        return check_clocks(text, stop, parameters, lead_ns)
    except ClockError as error:
        raise ClockError(f"{path}: {error}") from None


def check_clocks(text, stop=None, parameters=None, lead_ns=LEAD_NS):
    """Fail unless every early clock's edge leads the matching edge of its sampling clock by LEAD_NS or more.

    Each edge of the sampling clock is matched with the nearest edge of the early clock in the same direction,
    every early edge used once. Returns the least lead of each rule in ns.
    """
    waveforms = clock_waveforms(text, stop, parameters)
    found = {}
    for early, late, direction in CLOCK_RULES:
        for net in (early, late):
            if net not in waveforms:
                raise ClockError(f"no PWL or pulse source drives {net}")
        early_edges = edges(waveforms[early])[direction]
        late_edges = edges(waveforms[late])[direction]
        verb = "falls" if direction == "fall" else "rises"
        if not late_edges:
            raise ClockError(f"{late} never {verb[:-1]}s")
        if len(early_edges) != len(late_edges):
            raise ClockError(f"{early} {verb} {len(early_edges)} times and {late} {len(late_edges)} times")
        used = set()
        least = None
        for moment in late_edges:
            index = min(range(len(early_edges)), key=lambda number: abs(early_edges[number] - moment))
            if index in used:
                raise ClockError(f"two edges of {late} fall nearest the same edge of {early}")
            used.add(index)
            lead = (moment - early_edges[index]) * 1e9
            if least is None or lead < least[0]:
                least = (lead, moment)
        lead, moment = least
        if lead < lead_ns - 1e-6:
            where = f"{lead:.3f} ns before" if lead >= 0 else f"{-lead:.3f} ns after"
            raise ClockError(f"{early} {verb} {where} {late} at {moment * 1e9:.3f} ns, where it must lead by "
                             f"at least {lead_ns:g} ns")
        found[f"{early}:{late}"] = lead
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m mika_sizer.column DESIGN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    design_folder, out_dir = Path(argv[0]), Path(argv[1])
    command = shlex.join(["python3", "-m", "mika_sizer.column", *argv])
    try:
        # Refuse an existing output, so that a mistyped folder never replaces a user's files
        if os.path.lexists(out_dir):
            raise ValueError(f"{out_dir} exists; give a new folder")
        source = design_folder / "design.json"
        if not source.is_file():
            raise ValueError(f"{source} not found")
        design = json.loads(source.read_text())
        if not isinstance(design, dict) or not isinstance(design.get("specification"), str):
            raise ValueError(f"{source} names no specification")
        spec = specification.load(design["specification"])

        out_dir.parent.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f".{out_dir.name}-", dir=out_dir.parent))
        try:
            cells = build(spec, design, work / "runs", command=command)
            (work / "column.json").write_text(json.dumps(cells, indent=1) + "\n")
            for name, cell in cells.items():
                (work / f"{name}.spice").write_text(netlist(cell))
            os.replace(work, out_dir)
        finally:
            shutil.rmtree(work, ignore_errors=True)
    except (OSError, ValueError, SizingError, specification.SpecError, kit.KitError) as error:
        print(f"mika_sizer.column: {error}", file=sys.stderr)
        return 1
    print(f"column: design points and netlists in {out_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
