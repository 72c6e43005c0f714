"""Switched-capacitor CMFB sizing"""

import math
from pathlib import Path

import numpy as np

from mika_sizer import kit, ngspice, sizing
from mika_sizer.sizing import SizingError

PORTS = ["outp", "outn", "vocm", "vbn", "cmc", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]
DIRECTIONS = {"outp": "in", "outn": "in", "vocm": "in", "vbn": "in", "cmc": "out",
              "phi1": "in", "phi1b": "in", "phi2": "in", "phi2b": "in"}
SWITCH_LENGTH_UM = 0.13
PMOS_RATIOS = (1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0)

# Share of each phase's RC that the top-plate switch takes; the bottom-plate switch in series takes the rest
TOP_SHARES = (0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9)
LEAST_WIDTH_UM = 0.3
WIDTH_STEP_UM = 0.01
CAPACITOR_STEP_PF = 0.01
LARGEST_CAPACITOR_PF = 2.0
SIZING_CORNER = "ss_cold"

# Each switch of one side: the clock that closes it, the plate of Cs it reaches and the net it passes
SWITCHES = {
    "vocm": {"phase": "phi1", "plate": "bottom", "net": "vocm"},
    "out": {"phase": "phi2", "plate": "bottom", "net": "out"},
    "vbn": {"phase": "phi1", "plate": "top", "net": "vbn"},
    "cmc": {"phase": "phi2", "plate": "top", "net": "cmc"},
}


def node_voltages(spec, corner, volts):
    """Voltage that each switch passes at one corner, from the core's solved operating point."""
    vocm = spec.vocm(corner.vdd)
    return {"vocm": vocm, "out": volts["out"], "vbn": volts["vbn"], "cmc": volts["cmc"]}


def _gate_charge(curve, vgs, vgs_axis):
    """Channel charge of the on device, the gate charge gathered above its threshold."""
    threshold = float(np.interp(vgs, vgs_axis, curve["vth"]))
    if vgs <= threshold:
        return 0.0
    grid = np.linspace(threshold, vgs, 64)
    return float(np.trapezoid(np.interp(grid, vgs_axis, curve["cgg"]), grid))


def switch_point(tables, corner, node, width_n, ratio):
    """On-conductance and channel charges of a transmission gate passing NODE at one corner.

    The tables stop at a VSB of 0.6 V, so a body bias above that is taken at 0.6 V. That lowers the threshold,
    which overstates the charge, and it only touches the half that is nearly off at that node.
    """
    result = {}
    for kind, vgs, vsb, width in (("n", corner.vdd - node, node, width_n),
                                  ("p", node, corner.vdd - node, width_n * ratio)):
        table = tables[(kind, corner.name)]
        curve = table.slice(SWITCH_LENGTH_UM, table.vds[0], min(max(vsb, 0.0), table.vsb[-1]))
        scale = width / table.width
        vgs = min(max(vgs, table.vgs[0]), table.vgs[-1])
        result[f"g{kind}"] = float(np.interp(vgs, table.vgs, curve["gds"])) * scale
        result[f"q{kind}"] = _gate_charge(curve, vgs, table.vgs) * scale
    result["resistance"] = 1.0 / (result["gn"] + result["gp"]) if result["gn"] + result["gp"] > 0 else math.inf

    # Gates that switch together cancel what they can of each other's charge
    result["injected"] = abs(result["qn"] - result["qp"]) / 2
    return result


def least_width(tables, corner, node, resistance, ratio, gates=None):
    """Least NMOS width, with its PMOS RATIO times as wide, whose gate passes NODE within RESISTANCE.

    GATES, where given, holds the on-conductance simulated at this corner, since the tables are swept at one
    width and a narrow device conducts less than its share of them.
    """
    if gates is not None:
        return gates.least_width(node, resistance, ratio)
    unit = switch_point(tables, corner, node, 1.0, ratio)["resistance"]
    if not math.isfinite(unit):
        raise SizingError(f"{corner.name}: a transmission gate does not conduct at {node:.3f} V")
    width = max(LEAST_WIDTH_UM, math.ceil(unit / resistance / WIDTH_STEP_UM - 1e-9) * WIDTH_STEP_UM)
    return round(width, 2)


def resistance_of(tables, corner, node, width, ratio, gates=None):
    if gates is not None:
        return 1.0 / gates.conductance(node, width, ratio)
    return switch_point(tables, corner, node, width, ratio)["resistance"]


class WidthError(SizingError):
    """No gate up to the widest reaches the resistance."""


class SimulatedGates:
    """On-conductance of transmission gates at one corner, simulated over a set of widths in one ngspice run."""

    WIDTHS_UM = (0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
    WIDEST_UM = 40.0

    def __init__(self, corner, nodes, ratios, folder):
        self.corner = corner
        self.nodes = sorted(set(round(node, 6) for node in nodes))
        self.ratios = tuple(ratios)
        self.table = {}
        keys = [(node, ratio, width) for node in self.nodes for ratio in self.ratios for width in self.WIDTHS_UM]
        result = ngspice.run(self.deck(keys), Path(folder), required=[f"g{index}" for index in range(len(keys))])
        for index, key in enumerate(keys):
            self.table[key] = result.figures[f"g{index}"]

    def deck(self, keys):
        corner = self.corner
        lines = [f"* on-conductance of transmission gates at {corner.name}", kit.model_include(corner.section),
                 f".temp {corner.temp:g}", f"vsupply vdd 0 {corner.vdd:g}"]
        for number, node in enumerate(self.nodes):
            lines.append(f"vnode{number} s{number} 0 {node:.6f}")
        for index, (node, ratio, width) in enumerate(keys):
            number = self.nodes.index(node)
            lines += [f"vdrain{index} d{index} 0 {node + 1e-3:.6f}",
                      f"xn{index} d{index} vdd s{number} 0 sg13_lv_nmos w={width:g}u l={SWITCH_LENGTH_UM:g}u ng=1",
                      f"xp{index} d{index} 0 s{number} vdd sg13_lv_pmos w={round(width * ratio, 2):g}u "
                      f"l={SWITCH_LENGTH_UM:g}u ng=1"]
        lines += [".control", "op"]
        lines += [f"let g{index} = -i(vdrain{index}) / 1e-3" for index in range(len(keys))]
        lines += [f"print g{index}" for index in range(len(keys))]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def conductance(self, node, width, ratio):
        """Conductance at WIDTH, between the simulated widths and by finger count past the widest."""
        node = min(self.nodes, key=lambda value: abs(value - node))
        if ratio not in self.ratios:
            raise SizingError(f"the PMOS ratio {ratio} was not simulated")
        widths = self.WIDTHS_UM
        values = [self.table[(node, ratio, value)] for value in widths]
        if width >= widths[-1]:
            return values[-1] * width / widths[-1]
        return float(np.interp(width, widths, values))

    def least_width(self, node, resistance, ratio):
        target = 1.0 / resistance
        steps = int(round(self.WIDEST_UM / WIDTH_STEP_UM))
        low, high = int(round(LEAST_WIDTH_UM / WIDTH_STEP_UM)), steps
        if self.conductance(node, high * WIDTH_STEP_UM, ratio) < target:
            raise WidthError(f"{self.corner.name}: a transmission gate of {self.WIDEST_UM:g} um does not pass "
                              f"{node:.3f} V within {resistance / 1e3:.1f} kOhm")
        if self.conductance(node, low * WIDTH_STEP_UM, ratio) >= target:
            return round(low * WIDTH_STEP_UM, 2)
        while high - low > 1:
            middle = (low + high) // 2
            if self.conductance(node, middle * WIDTH_STEP_UM, ratio) >= target:
                high = middle
            else:
                low = middle
        return round(high * WIDTH_STEP_UM, 2)


def errors(spec, tables, widths, ratio, capacitance, volts):
    """Refresh error of Cs and the step that the cmc switches leave at the outputs, in mV, at every corner.

    When phi1 ends, the vocm and vbn switches leave half their net channel charge on the plates of Cs, and at
    worst the two add. When phi2 ends, each cmc switch leaves half its charge on cmc, which the loop returns by
    moving the output common mode by that charge over 2 Cc.
    """
    found = {}
    for corner in spec.corners:
        nodes = node_voltages(spec, corner, volts[corner.name])
        charge = {role: switch_point(tables, corner, nodes[SWITCHES[role]["net"]], widths[role], ratio)["injected"]
                  for role in SWITCHES}
        found[corner.name] = {
            "refresh_mv": (charge["vocm"] + charge["vbn"]) / capacitance * 1e3,
            "cmc_step_mv": charge["cmc"] / (2 * capacitance) * 1e3,
        }
    return found


def size(spec, tables, volts, least_pf=0.0, folder=None):
    """Cc, Cs and the switch widths: least capacitance, not below LEAST_PF, whose refresh error holds, with the
    switches within their RC. With a FOLDER the switches' resistance is simulated there, else read from the
    tables."""
    if SIZING_CORNER not in [corner.name for corner in spec.corners]:
        raise SizingError(f"the specification has no corner {SIZING_CORNER}, where the switches are sized")
    slow = spec.corner(SIZING_CORNER)
    nodes = node_voltages(spec, slow, volts[SIZING_CORNER])
    bound = spec.targets["cmfb_refresh_error_mv"]
    rc = spec.targets["switch_rc_ns"] * 1e-9
    gates = None
    if folder is not None:
        try:
            gates = SimulatedGates(slow, nodes.values(), PMOS_RATIOS, folder)
        except ngspice.RunError as error:
            raise SizingError(f"the switches' on-resistance could not be simulated: {error}") from None

    # Take the least capacitance over the PMOS ratios and the shares of the RC. The ratio sets how much of the
    # NMOS charge the PMOS cancels. The top-plate switch passes a low node, where its PMOS is off and cancels
    # nothing, so it gains from the larger share of the RC and a narrower gate.
    best = chosen = None
    steps = int(round(LARGEST_CAPACITOR_PF / CAPACITOR_STEP_PF))
    for ratio in PMOS_RATIOS:
        for share in TOP_SHARES:
            shares = {role: share if SWITCHES[role]["plate"] == "top" else 1.0 - share for role in SWITCHES}
            for step in range(1, steps + 1):
                capacitance = step * CAPACITOR_STEP_PF * 1e-12
                if capacitance < least_pf * 1e-12 * (1 - 1e-9):
                    continue
                if chosen is not None and capacitance >= chosen[0] * (1 - 1e-9):
                    break
                try:
                    widths = {role: least_width(tables, slow, nodes[SWITCHES[role]["net"]],
                                                rc * shares[role] / capacitance, ratio, gates) for role in SWITCHES}
                except WidthError:
                    continue
                found = errors(spec, tables, widths, ratio, capacitance, volts)
                worst_name = max(found, key=lambda name: max(found[name].values()))
                worst_value = max(found[worst_name].values())
                if best is None or worst_value < best[0]:
                    best = (worst_value, worst_name, capacitance, ratio)
                if worst_value <= bound:
                    chosen = (capacitance, ratio, share, widths, found)
                    break
    if chosen is None:
        value, name, capacitance, ratio = best
        raise SizingError(f"no CMFB capacitor meets the cmfb_refresh_error_mv target of at most {bound:g} mV; "
                          f"the best reached is {value:.2f} mV ({name}) with {capacitance * 1e12:.2f} pF and "
                          f"the PMOS {ratio:g} times the NMOS")
    capacitance, ratio, share, widths, found = chosen

    resistances = {role: resistance_of(tables, slow, nodes[SWITCHES[role]["net"]], widths[role], ratio, gates)
                   for role in SWITCHES}
    return {
        "pmos_ratio": ratio,
        "top_share": share,
        "cc_pf": round(capacitance * 1e12, 3),
        "cs_pf": round(capacitance * 1e12, 3),
        "widths_um": widths,
        "errors_mv": found,
        "resistance_kohm": {role: value / 1e3 for role, value in resistances.items()},
        "rc_ns": {phase: sum(resistances[role] for role in SWITCHES if SWITCHES[role]["phase"] == phase)
                  * capacitance * 1e9 for phase in ("phi1", "phi2")},
        "nodes_v": nodes,
    }


def loop(spec, analysis, sized, switch_ohm=None):
    """Crossover and phase margin of the common-mode loop in each phase, at every corner.

    The sinks' gates load cmc, so the sense gain is 2 Cc (and 2 Cs in phi2) over that plus the gates. Each side's
    sink drives its output, loaded by the stage's load, the output's own capacitance and the CMFB capacitors.
    The sink node's pole is the second pole. In phi2 each Cs sits behind the two switches in series with it,
    SWITCH_OHM at each corner, where that is given.
    """
    cc, cs = sized["cc_pf"] * 1e-12, sized["cs_pf"] * 1e-12
    load = spec.stage["load_pf"] * 1e-12
    found = {}
    for name, result in analysis.items():
        gates = result["cmc_gate_ff"] * 1e-15
        sink_gm = result["gm_us"]["nsink"] * 1e-6
        sink_pole = result["sink_pole_mhz"] * 1e6
        resistance = (switch_ohm or {}).get(name, 0.0)
        figures = {"cmc_cap_ff": gates * 1e15, "phi2_switch_kohm": resistance / 1e3}
        for phase in ("phi1", "phi2"):
            def gain(frequency):
                omega = 2 * math.pi * frequency
                shared = 1j * omega * cc
                if phase == "phi2":
                    shared += 1j * omega * cs / (1 + 1j * omega * resistance * cs)
                sense = 2 * shared / (2 * shared + 1j * omega * gates)
                output = 1j * omega * (load + result["output_cap_ff"] * 1e-15) + shared
                return sense * sink_gm / output / (1 + 1j * frequency / sink_pole)

            crossover = sizing._unity_frequency(magnitude=lambda frequency: abs(gain(frequency)))
            sense_cap = 2 * (cc + (cs if phase == "phi2" else 0.0))
            figures[f"sense_{phase}"] = sense_cap / (sense_cap + gates)
            figures[f"crossover_{phase}_mhz"] = crossover / 1e6
            figures[f"pm_{phase}_deg"] = 180.0 + math.degrees(np.angle(gain(crossover)))
        figures["pm_deg"] = min(figures["pm_phi1_deg"], figures["pm_phi2_deg"])
        found[name] = figures
    return found


def phi2_resistance(spec, sized, volts, folder):
    """Resistance of the out and cmc switches in series with Cs in phi2, simulated at every corner."""
    found = {}
    for corner in spec.corners:
        nodes = node_voltages(spec, corner, volts[corner.name])
        try:
            gates = SimulatedGates(corner, [nodes["out"], nodes["cmc"]], [sized["pmos_ratio"]],
                                   Path(folder) / corner.name)
        except ngspice.RunError as error:
            raise SizingError(f"the phi2 switches could not be simulated at {corner.name}: {error}") from None
        found[corner.name] = sum(1.0 / gates.conductance(nodes[role], sized["widths_um"][role], sized["pmos_ratio"])
                                 for role in ("out", "cmc"))
    return found


def check_loop(spec, analysis, figures):
    """Refuse a CMFB loop that crosses above the x1 differential loop or misses its margin at some corner."""
    for name, result in figures.items():
        differential = analysis[name]["crossover_mhz"]
        if result["crossover_phi2_mhz"] > differential:
            raise SizingError(f"{name}: the CMFB crossover in phi2 ({result['crossover_phi2_mhz']:.1f} MHz) lies "
                              f"above the x1 differential crossover ({differential:.1f} MHz)")
        bound = spec.limits["cmfb_phase_margin_deg"]["min"]
        if result["pm_deg"] < bound:
            raise SizingError(f"{name}: the CMFB phase margin of {result['pm_deg']:.1f} deg misses the "
                              f"cmfb_phase_margin_deg limit of {bound:g} deg")


def _width(value):
    return round(value, 2)


def devices(sized):
    """Capacitors and transmission gates of both sides, as written in the schematic."""
    side = kit.mim_density()
    found = []
    for suffix, output in (("P", "outp"), ("N", "outn")):
        top, bottom = f"cst{suffix.lower()}", f"csb{suffix.lower()}"
        nets = {"vocm": ("vocm", bottom), "out": (output, bottom), "vbn": ("vbn", top), "cmc": ("cmc", top)}
        for name, value, plus, minus in ((f"CC{suffix}", sized["cc_pf"], "cmc", output),
                                         (f"CS{suffix}", sized["cs_pf"], top, bottom)):
            edge = mim_side_um(value, side)
            found.append({"name": name, "model": "cap_cmim", "w": edge, "l": edge, "plus": plus, "minus": minus,
                          "row": "capacitors",
                          "reason": f"{value:g} pF, its top plate on the cmc side, the bottom plate's larger "
                                    "parasitic on the low-impedance side"})
        for role, (net, plate) in nets.items():
            phase = SWITCHES[role]["phase"]
            width = sized["widths_um"][role]
            reason = (f"{sized['resistance_kohm'][role]:.1f} kOhm in ngspice at {SIZING_CORNER} passing "
                      f"{sized['nodes_v'][SWITCHES[role]['net']]:.3f} V")
            found.append({"name": f"M{role.upper()}N_{suffix}", "model": "sg13_lv_nmos", "w": _width(width),
                          "l": SWITCH_LENGTH_UM, "ng": 1, "d": net, "g": phase, "s": plate, "b": "vss",
                          "row": "switches", "reason": reason})
            found.append({"name": f"M{role.upper()}P_{suffix}", "model": "sg13_lv_pmos",
                          "w": _width(width * sized["pmos_ratio"]), "l": SWITCH_LENGTH_UM, "ng": 1, "d": net,
                          "g": f"{phase}b", "s": plate, "b": "vdd", "row": "switches", "reason": reason})
    return found


def mim_side_um(capacitance_pf, density):
    """Side of a square cap_cmim of the given capacitance, on a 10 nm grid, area and edge terms counted."""
    area, edge = density["area"] * 1e-12, density["perimeter"] * 1e-6
    target = capacitance_pf * 1e-12

    # Solve area * s^2 + 4 * edge * s = target
    side = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * target)) / (2 * area)
    return round(math.ceil(side / 0.01 - 1e-9) * 0.01, 2)


def cell(sized, figures, command):
    """Design point of the cmfb cell."""
    return {
        "cell": "cmfb",
        "ports": list(PORTS),
        "directions": dict(DIRECTIONS),
        "command": command,
        "cc_pf": sized["cc_pf"],
        "cs_pf": sized["cs_pf"],
        "switch_widths_um": sized["widths_um"],
        "pmos_ratio": sized["pmos_ratio"],
        "top_share": sized["top_share"],
        "switch_resistance_kohm": sized["resistance_kohm"],
        "switch_rc_ns": sized["rc_ns"],
        "switch_nodes_v": sized["nodes_v"],
        "refresh_errors_mv": sized["errors_mv"],
        "predictions": figures,
        "devices": devices(sized),
    }
