"""Folded-cascode sizing by gm/ID"""

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

from mika_sizer import lut

HEADROOM_MARGIN_V = 0.05
# Saturation budgets of the PMOS sources and NMOS sinks at the lowest supply; they set the output swing
VDS_SOURCE_V = 0.175
VDS_SINK_V = 0.175
TAIL_LENGTH_UM = 2.0
PAIR_LENGTHS_UM = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
PAIR_GMID = (10.0, 12.0, 14.0, 16.0, 18.0, 20.0)
BRANCH_RATIOS = (0.4, 0.5, 0.6, 0.75, 1.0)
CASCODE_GMID = 22.0
LOAD_LENGTHS_UM = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0)
DIODE_LENGTHS_UM = (1.0, 1.5, 2.0, 3.0, 5.0)
PORTS = ["inp", "inn", "outp", "outn", "cmc", "vbn", "ibias", "vdd", "vss"]
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "cjd", "cjs")
UNITS = {"pair": 4, "psrc": 2, "nsink": 2, "pcas": 2, "ncas": 2, "tail": 4}
CMC_VBN_LIMIT_MV = 15.0
# Branches that carry the reference current from VDD: ibias itself, MNB1, MNB2, MPB1 and MPB2
BIAS_BRANCHES = 5
# Widest finger, which keeps a row of long devices from growing past the rest of the cell
FINGER_WIDEST_UM = 8.0
PAIR_CURRENT_TOLERANCE = 0.03

# Diffusion strip lengths and least finger width of the kit's sg13_lv subcircuits (z1, z2, wmin), which set the
# drain and source areas from the finger count when the schematic gives no ad or as
OUTER_STRIP_UM = 0.34
INNER_STRIP_UM = 0.38
LEAST_FINGER_UM = 0.15


class SizingError(RuntimeError):
    """No design meets the targets, or a table is missing."""


def with_cmfb(spec, cc_pf, cs_pf):
    """The specification with the CMFB capacitors that load each output, which the core sizing counts."""
    return dataclasses.replace(spec, stage={**spec.stage, "cmfb_cc_pf": cc_pf, "cmfb_cs_pf": cs_pf})


def _cmfb_load(stage):
    if "cmfb_cc_pf" not in stage or "cmfb_cs_pf" not in stage:
        raise SizingError("the stage holds no CMFB capacitors; size the core with sizing.with_cmfb")
    return stage["cmfb_cc_pf"] + stage["cmfb_cs_pf"]


# Tables

class TableError(SizingError, lut.TableError):
    """A table that is missing or garbled, seen from the sizing."""


class Table(lut.Table):
    """One device table of one model section and temperature, read and checked by lut.Table."""

    def __init__(self, path):
        try:
            super().__init__(path)
        except lut.TableError as error:
            raise TableError(str(error)) from None

        # Keep the quantities the sizing uses
        self.arrays = {name: self.arrays[name] for name in QUANTITIES}
        self.width = self.w
        self._slices = {}
        self.points = {}

    def length_index(self, length):
        index = np.flatnonzero(np.isclose(self.l, length, rtol=1e-6, atol=1e-9))
        if not len(index):
            raise SizingError(f"{self.path}: length {length} um is not in the table")
        return int(index[0])

    def slice(self, length, vds, vsb):
        """Every quantity along VGS at one length, VDS and VSB."""
        key = (round(length, 6), round(vds, 6), round(vsb, 6))
        if key in self._slices:
            return self._slices[key]
        weights = []
        for value, axis, name in ((vds, self.vds, "VDS"), (vsb, self.vsb, "VSB")):
            if not (math.isfinite(value) and axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
                raise SizingError(f"{self.path}: {name} = {value:.3f} V is outside the table")
            lower = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
            fraction = min(max((value - axis[lower]) / (axis[lower + 1] - axis[lower]), 0.0), 1.0)
            weights.append((lower, fraction))
        index = self.length_index(length)
        (d, fd), (b, fb) = weights
        result = {}
        for name, array in self.arrays.items():
            plane = array[index]
            along_vds = plane[:, d, :] * (1.0 - fd) + plane[:, d + 1, :] * fd
            result[name] = along_vds[:, b] * (1.0 - fb) + along_vds[:, b + 1] * fb
        self._slices[key] = result
        return result


class Tables:
    """Tables of both device types at every corner of the specification."""

    def __init__(self, lut_dir, spec):
        self.by_key = {}
        for corner in spec.corners:
            for kind, device in (("n", spec.nmos), ("p", spec.pmos)):
                path = Path(lut_dir) / device / f"{corner.section}_{int(corner.temp)}.npz"
                self.by_key[(kind, corner.name)] = Table(path)
        lengths = None
        for table in self.by_key.values():
            lengths = set(np.round(table.l, 6)) if lengths is None else lengths & set(np.round(table.l, 6))
        self.lengths = sorted(lengths)

    def __getitem__(self, key):
        return self.by_key[key]


def operating_point(table, length, width, current, vds, vsb):
    """Small-signal values of a device of given size carrying a given current."""
    curve = table.slice(length, vds, vsb)
    scale = width / table.width
    ids = curve["id"] * scale
    if not ids[0] < current < ids[-1]:
        raise SizingError(f"{table.path}: {current * 1e6:.2f} uA is outside the table for W/L = {width:.2f}/{length}")
    monotonic = np.maximum.accumulate(ids)
    vgs = float(np.interp(current, monotonic, table.vgs))
    point = {name: float(np.interp(vgs, table.vgs, values)) * (1.0 if name == "vth" else scale)
             for name, values in curve.items()}
    point["vgs"] = vgs
    point["id"] = current
    return point


def point_at_vgs(table, length, width, vgs, vds, vsb):
    """Small-signal values and current of a device of given size at a given VGS."""
    if not table.vgs[0] <= vgs <= table.vgs[-1]:
        raise SizingError(f"{table.path}: VGS = {vgs:.3f} V is outside the table")
    curve = table.slice(length, vds, vsb)
    scale = width / table.width
    point = {name: float(np.interp(vgs, table.vgs, values)) * (1.0 if name == "vth" else scale)
             for name, values in curve.items()}
    point["vgs"] = vgs
    return point


def diode_point(table, length, width, current, vsb=0.0):
    """Operating point of a diode-connected device, where VDS equals VGS."""
    vds = 0.5
    for _ in range(40):
        point = operating_point(table, length, width, current, vds, vsb)
        vgs = min(max(point["vgs"], table.vds[0]), table.vds[-1])
        if abs(vgs - vds) < 1e-6:
            break
        vds = vgs
    return point


def density_at_gmid(table, length, gmid, vds, vsb):
    """Current per um and VGS where gm/ID falls to the given value in strong inversion."""
    curve = table.slice(length, vds, vsb)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(curve["id"] > 1e-15, curve["gm"] / curve["id"], 0.0)
    peak = int(np.argmax(ratio))
    above = ratio[peak:]
    if not above[-1] < gmid < above[0]:
        raise SizingError(f"{table.path}: gm/ID = {gmid} is out of reach at L = {length} um")
    descending = np.minimum.accumulate(above)
    vgs = float(np.interp(-gmid, -descending, table.vgs[peak:]))
    current = float(np.interp(vgs, table.vgs, curve["id"]))
    return current / table.width, vgs


# Device geometry

def _round_width(width, fingers):
    """Total width whose finger width is a multiple of 10 nm and at least 0.3 um."""
    finger = max(0.3, round(width / fingers / 0.01) * 0.01)
    return round(finger * fingers, 2)


def _fingers(width, widest=FINGER_WIDEST_UM):
    fingers = 1
    while width / fingers > widest:
        fingers += 1
    if fingers > 1 and fingers % 2:
        fingers += 1
    return fingers


def _unit(width, units, fingers=None):
    per_unit = width / units
    fingers = fingers or _fingers(per_unit)
    return _round_width(per_unit, fingers), fingers


def junction_scale(unit_width, fingers):
    """Drain and source junction of a drawn unit over those of the table's single finger of the same width.

    The table's junctions belong to one finger, whose drain and source strips are z1 long. Several fingers
    share their inner strips, so a device of the same total width has less junction.
    """
    finger = max(unit_width / fingers, LEAST_FINGER_UM)
    if fingers % 2:
        drain = source = finger * (OUTER_STRIP_UM + (fingers - 1) / 2 * INNER_STRIP_UM)
    else:
        drain = finger * INNER_STRIP_UM / 2 * fingers
        source = finger * (2 * OUTER_STRIP_UM + max(0, (fingers - 2) / 2) * INNER_STRIP_UM)
    single = unit_width * OUTER_STRIP_UM
    return drain / single, source / single


def drawn(device, units):
    """Device as drawn: total width after rounding, unit width and fingers."""
    unit_width, fingers = _unit(device["w"], units, device.get("ng"))
    return {"w": unit_width * units, "l": device["l"], "unit": unit_width, "ng": fingers}


def _node_caps(point, device):
    """Drain and source capacitance of a device with its junctions at the drawn finger count."""
    drain_scale, source_scale = junction_scale(device["unit"], device["ng"])
    drain = point["cdd"] + point["cjd"] * (drain_scale - 1.0)
    source = point["cgs"] + point["cjs"] * source_scale
    return drain, source


# Offset budget

def pair_offset_mv(coefficients, area_um2, gmid, weight=1.0, length_um=1.0, units=1):
    """Input-referred sigma of one matched pair, weighted by its gm over the input pair's gm.

    The area terms are A/sqrt(WL). The fixed part B of each fit was measured on single
    devices at L = 1 um, so it is taken as a length error that scales with 1/L and with
    one over the square root of the instance count. The current-factor term is divided by gm/ID.
    """
    threshold = math.hypot(coefficients["avt_a"] / math.sqrt(area_um2),
                           coefficients["avt_b"] / length_um / math.sqrt(units))
    beta = math.hypot(coefficients["abeta_a"] / math.sqrt(area_um2),
                      coefficients["abeta_b"] / length_um / math.sqrt(units)) / 100.0
    beta_mv = beta / gmid * 1000.0
    return weight * math.hypot(threshold, beta_mv), weight * threshold, weight * beta_mv


def load_coefficients(path, spec):
    """Fitted pair coefficients of both device types from mismatch.json."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: mismatch coefficients not found (run mika-sizer lut first)")
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SizingError(f"{path}: garbled mismatch coefficients, not JSON ({type(error).__name__}: "
                          f"{' '.join(str(error).split())})") from None
    try:
        devices = report["devices"]
        result = {}
        for kind, device in (("n", spec.nmos), ("p", spec.pmos)):
            fit = devices[device]["fit"]
            result[kind] = {"avt_a": float(fit["avt_mv_um"]["a"]), "avt_b": float(fit["avt_mv_um"]["b"]),
                            "abeta_a": float(fit["abeta_pct_um"]["a"]),
                            "abeta_b": float(fit["abeta_pct_um"]["b"])}
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: garbled mismatch coefficients ({type(error).__name__}: "
                          f"{' '.join(str(error).split())})") from None
    for kind, values in result.items():
        if not all(math.isfinite(value) and value >= 0 for value in values.values()) or values["avt_a"] <= 0:
            raise SizingError(f"{path}: mismatch coefficients of {kind}MOS are out of range")
    return result


def offset_budget(terms):
    """Sum of independent offset terms in quadrature, in mV."""
    total = 0.0
    for name, value in terms.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"offset term {name} is not a positive number: {value!r}")
        total += value * value
    return math.sqrt(total)


# Operating points

def _drawn_core(design):
    return {name: drawn(design["devices"][name], UNITS[name]) for name in ("pair", "psrc", "nsink", "pcas", "ncas")}


def _op(table, device, current, vds, vsb):
    vds = min(max(vds, table.vds[0]), table.vds[-1])
    vsb = min(max(vsb, table.vsb[0]), table.vsb[-1])
    key = (device["l"], device["w"], current, vds, vsb)
    if key not in table.points:
        table.points[key] = operating_point(table, device["l"], device["w"], current, vds, vsb)
    return table.points[key]


def _at(table, device, vgs, vds, vsb=0.0):
    vds = min(max(vds, table.vds[0]), table.vds[-1])
    return point_at_vgs(table, device["l"], device["w"], vgs, vds, vsb)


def _pair_on_tail(table, device, current, fold, vicm):
    """Input pair whose source and body-to-source voltage sit at the tail node."""
    tail = 0.3
    for _ in range(30):
        point = _op(table, device, current, fold - tail, tail)
        new = min(max(vicm - point["vgs"], table.vsb[0]), table.vsb[-1])
        if abs(new - tail) < 1e-6:
            break
        tail = new
    return point, tail


def _budget_points(spec, tables, design, corner):
    """Operating points at the designed currents, with the sources and sinks at their VDS budgets."""
    devices = _drawn_core(design)
    nmos, pmos = tables[("n", corner.name)], tables[("p", corner.name)]
    vocm = spec.vocm(corner.vdd)
    fold = corner.vdd - VDS_SOURCE_V
    source, branch = design["input_current"] + design["cascode_current"], design["cascode_current"]
    pair, tail = _pair_on_tail(nmos, devices["pair"], design["input_current"], fold, spec.stage["vicm_v"])
    points = {
        "pair": pair,
        "psrc": _op(pmos, devices["psrc"], source, VDS_SOURCE_V, 0.0),
        "pcas": _op(pmos, devices["pcas"], branch, fold - vocm, VDS_SOURCE_V),
        "ncas": _op(nmos, devices["ncas"], branch, vocm - VDS_SINK_V, VDS_SINK_V),
        "nsink": _op(nmos, devices["nsink"], branch, VDS_SINK_V, 0.0),
    }
    supply = BIAS_BRANCHES * spec.stage["ibias_ua"] * 1e-6 + 2 * source
    volts = {"tail": tail, "fold": fold, "sink": VDS_SINK_V, "out": vocm}
    return points, volts, supply


def _relax(update, state, what):
    """Fixed point of update(state) by damped steps."""
    for _ in range(400):
        new = update(state)
        step = max(abs(a - b) for a, b in zip(new, state))
        state = tuple(0.5 * (a + b) for a, b in zip(new, state))
        if step < 1e-6:
            return state
    raise SizingError(f"{what} does not settle")


def _solved_points(spec, tables, devices, corner):
    """DC solution of the core and its bias network at one corner, from ibias alone.

    The output common mode follows the bench's CMFB tie, which holds cmc at vbn plus the output common mode
    minus vocm, so the outputs move by the sinks' VGS minus vbn and the sinks carry the sources' current minus
    the pair's.
    """
    nmos, pmos = tables[("n", corner.name)], tables[("p", corner.name)]
    vdd, vicm, vocm = corner.vdd, spec.stage["vicm_v"], spec.vocm(corner.vdd)
    reference = spec.stage["ibias_ua"] * 1e-6

    # Reference diode, then the bias branches relaxed together. MPB0 and MPB1 sit under PMOS cascodes on vbpc,
    # so their drains rest at the sources' VDS. MNB1 sits under four replicas of the pair, so its drain follows
    # the tail's and its error over the corners tracks the tail's.
    vref = diode_point(nmos, devices["reference"]["l"], devices["reference"]["w"], reference)["vgs"]

    def bias(state):
        vbpc, vbp, vbp_middle, vbnc, feed_middle, vbn, feed_source = state
        vbpc_current = _at(nmos, devices["mirror"], vref, vbpc)["id"]
        new_vbpc = vdd - diode_point(pmos, devices["vbpc"]["l"], devices["vbpc"]["w"], vbpc_current)["vgs"]
        feed = _at(nmos, devices["mirror"], vref, feed_source)["id"]
        replica = _op(nmos, devices["replica"], feed / 4, vbp - feed_source, feed_source)
        new_feed_source = vicm - replica["vgs"]
        new_vbp = vdd - _op(pmos, devices["vbp"], feed, vdd - vbp_middle, 0.0)["vgs"]
        new_vbp_middle = vbpc + _op(pmos, devices["vbp_cascode"], feed, vbp_middle - vbp, vdd - vbp_middle)["vgs"]
        vsg = vdd - vbp
        vbnc_current = _at(pmos, devices["vbp"], vsg, vdd - vbnc)["id"]
        new_vbnc = diode_point(nmos, devices["vbnc"]["l"], devices["vbnc"]["w"], vbnc_current)["vgs"]
        vbn_current = _at(pmos, devices["vbn_feed"], vsg, vdd - feed_middle)["id"]
        new_feed_middle = vbpc + _op(pmos, devices["vbn_feed_cascode"], vbn_current, feed_middle - vbn,
                                     vdd - feed_middle)["vgs"]
        new_vbn = diode_point(nmos, devices["vbn"]["l"], devices["vbn"]["w"], vbn_current)["vgs"]
        return new_vbpc, new_vbp, new_vbp_middle, new_vbnc, new_feed_middle, new_vbn, new_feed_source

    start = (vdd - 0.7, vdd - 0.5, vdd - VDS_SOURCE_V, 0.7, vdd - VDS_SOURCE_V, 0.4, 0.35)
    vbpc, vbp, vbp_middle, vbnc, feed_middle, vbn, feed_source = _relax(bias, start,
                                                                        f"{corner.name}: the bias network")
    vsg = vdd - vbp
    feed_vbpc = _at(nmos, devices["mirror"], vref, vbpc)["id"]
    feed_vbp = _at(nmos, devices["mirror"], vref, feed_source)["id"]
    feed_vbnc = _at(pmos, devices["vbp"], vsg, vdd - vbnc)["id"]
    feed_vbn = _at(pmos, devices["vbn_feed"], vsg, vdd - feed_middle)["id"]

    # Core, relaxed to its fixed point
    tail, fold, sink, out = 0.35, vdd - VDS_SOURCE_V, VDS_SINK_V, vocm
    for _ in range(200):
        tail_current = _at(nmos, devices["tail"], vref, tail)["id"]
        pair = _op(nmos, devices["pair"], tail_current / 2, fold - tail, tail)
        psrc = _at(pmos, devices["psrc"], vsg, vdd - fold)
        branch = psrc["id"] - pair["id"]
        if branch <= 0:
            raise SizingError(f"{corner.name}: the PMOS sources carry less than the input pair")
        pcas = _op(pmos, devices["pcas"], branch, fold - out, vdd - fold)
        ncas = _op(nmos, devices["ncas"], branch, out - sink, sink)
        nsink = _op(nmos, devices["nsink"], branch, sink, 0.0)
        new = (min(max(vicm - pair["vgs"], 0.0), 0.6), vbpc + pcas["vgs"], vbnc - ncas["vgs"],
               vocm + nsink["vgs"] - vbn)
        step = max(abs(a - b) for a, b in zip(new, (tail, fold, sink, out)))
        tail, fold, sink, out = (0.5 * (a + b) for a, b in zip(new, (tail, fold, sink, out)))
        if step < 1e-6:
            break
    else:
        raise SizingError(f"{corner.name}: the operating point does not settle")
    for name, value in (("tail", tail), ("sink", sink), ("PMOS source drain", vdd - fold)):
        if value < 0.025:
            raise SizingError(f"{corner.name}: {name} at {value:.3f} V leaves no headroom")

    points = {"pair": pair, "psrc": psrc, "pcas": pcas, "ncas": ncas, "nsink": nsink}
    supply = reference + feed_vbp + feed_vbpc + feed_vbn + feed_vbnc + 2 * psrc["id"]
    volts = {"tail": tail, "fold": fold, "sink": sink, "out": out, "cmc": nsink["vgs"], "vbn": vbn,
             "vbp": vbp, "vbpc": vbpc, "vbnc": vbnc, "ibias": vref, "feed_source": feed_source, "vbp_diode_vsd": vdd - vbp_middle,
             "vbn_feed_vsd": vdd - feed_middle}
    volts["tail_current_ua"] = tail_current * 1e6
    return points, volts, supply


# Small-signal figures

def _magnitude(frequency, transconductance, fold_admittance, fold_cap, cascode, resistance, cap):
    omega = 2 * math.pi * frequency
    current = transconductance * cascode / abs(complex(cascode + fold_admittance, omega * fold_cap))
    return current / abs(complex(1.0 / resistance, omega * cap))


def _unity_frequency(*args, magnitude=None):
    magnitude = magnitude or _magnitude
    low, high = 1.0, 1e12
    if magnitude(low, *args) <= 1.0:
        return 0.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle, *args) > 1.0:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def _branch_magnitude(frequency, transconductance, fold_admittance, fold_cap, cascode, resistance, cap, branch_cap,
                      branch_resistance):
    """Gain magnitude with a capacitor behind a resistance beside the plain load capacitance."""
    omega = 2 * math.pi * frequency
    current = transconductance * cascode / abs(complex(cascode + fold_admittance, omega * fold_cap))
    branch = 1j * omega * branch_cap / (1 + 1j * omega * branch_resistance * branch_cap)
    return current / abs(1.0 / resistance + 1j * omega * cap + branch)


def amplify_ugf_mhz(result, load_pf, cc_pf, cs_pf, switch_ohm):
    """Unity-gain frequency of the ac testbench in phi2, where Cs hangs on each output behind the two switches."""
    cap = (load_pf + cc_pf) * 1e-12 + result["output_cap_ff"] * 1e-15
    return _unity_frequency(*result["ugf_shape"], cap, cs_pf * 1e-12, switch_ohm,
                            magnitude=_branch_magnitude) / 1e6


def fold_share(pair, source, cascode):
    """Share of the pair's signal current that leaves the folding node through the PMOS cascode.

    The current divides between the cascode's source admittance and the drain conductances of the pair and
    the PMOS source.
    """
    into_cascode = cascode["gm"] + cascode["gmbs"] + cascode["gds"]
    return into_cascode / (into_cascode + pair["gds"] + source["gds"])


def _figures(spec, devices, points, volts, supply):
    stage = spec.stage
    load = stage["load_pf"] * 1e-12
    cmfb = _cmfb_load(stage) * 1e-12
    sampling = stage["sampling_pf"] * 1e-12
    feedback = stage["feedback_pf"] * 1e-12
    pair, psrc, pcas, ncas, nsink = (points[name] for name in ("pair", "psrc", "pcas", "ncas", "nsink"))
    caps = {name: _node_caps(points[name], devices[name]) for name in points}

    # Output resistance of both cascodes, and the share of the pair's current that reaches the output
    fold_conductance = psrc["gds"] + pair["gds"]
    cascode = pcas["gm"] + pcas["gmbs"] + pcas["gds"]
    up = (1.0 + (pcas["gm"] + pcas["gmbs"]) / pcas["gds"]) / fold_conductance + 1.0 / pcas["gds"]
    down = (1.0 + (ncas["gm"] + ncas["gmbs"]) / ncas["gds"]) / nsink["gds"] + 1.0 / ncas["gds"]
    output_resistance = up * down / (up + down)
    transconductance = pair["gm"] * fold_share(pair, psrc, pcas)
    gain = transconductance * output_resistance

    # Node capacitances
    output_cap = caps["pcas"][0] + caps["ncas"][0]
    fold_cap = caps["pair"][0] + caps["psrc"][0] + caps["pcas"][1]
    sink_cap = caps["nsink"][0] + caps["ncas"][1]

    # Poles and crossovers
    fold_pole = (cascode + fold_conductance) / (2 * math.pi * fold_cap)
    sink_pole = (ncas["gm"] + ncas["gmbs"] + ncas["gds"] + nsink["gds"]) / (2 * math.pi * sink_cap)
    shape = (pair["gm"], fold_conductance, fold_cap, cascode, output_resistance)
    ugf_bench = _unity_frequency(*shape, load + output_cap)
    ugf_loaded = _unity_frequency(*shape, load + cmfb + output_cap)
    input_cap = pair["cgg"]
    beta = feedback / (sampling + feedback + input_cap)
    series = feedback * (sampling + input_cap) / (feedback + sampling + input_cap)
    crossover = beta * transconductance / (2 * math.pi * (load + cmfb + output_cap + series))
    margin = 90.0 - math.degrees(math.atan(crossover / fold_pole) + math.atan(crossover / sink_pole))
    return {
        "gain_db": 20 * math.log10(gain),
        "ugf_mhz": ugf_bench / 1e6,
        "ugf_with_cmfb_mhz": ugf_loaded / 1e6,
        "ugf_shape": list(shape),
        "crossover_mhz": crossover / 1e6,
        "pm_deg": margin,
        "fold_pole_mhz": fold_pole / 1e6,
        "sink_pole_mhz": sink_pole / 1e6,
        "feedback_factor": beta,
        "input_cap_ff": input_cap * 1e15,
        "output_cap_ff": output_cap * 1e15,
        "fold_cap_ff": fold_cap * 1e15,
        "fold_share": fold_share(pair, psrc, pcas),
        "idd_ua": supply * 1e6,
        "pair_vgs": pair["vgs"],
        "tail_v": volts["tail"],
        "volts": volts,
        "currents_ua": {"input": pair["id"] * 1e6, "source": psrc["id"] * 1e6, "cascode": pcas["id"] * 1e6},
        "gm_us": {"pair": pair["gm"] * 1e6, "effective": transconductance * 1e6, "psrc": psrc["gm"] * 1e6,
                  "nsink": nsink["gm"] * 1e6},
        "gmid": {name: points[name]["gm"] / points[name]["id"] for name in points},
        "gm_gds": {name: points[name]["gm"] / points[name]["gds"] for name in points},
        "vgs": {name: points[name]["vgs"] for name in points},
    }


def screen(spec, tables, design):
    """Figures of a search candidate at every corner, at its designed currents and VDS budgets."""
    devices = _drawn_core(design)
    results = {}
    for corner in spec.corners:
        points, volts, supply = _budget_points(spec, tables, design, corner)
        results[corner.name] = _figures(spec, devices, points, volts, supply)
        results[corner.name]["points"] = points
    return results


def analyse(spec, tables, devices):
    """Predicted figures of the written devices at every corner, each solved from ibias."""
    results = {}
    for corner in spec.corners:
        points, volts, supply = _solved_points(spec, tables, devices, corner)
        result = _figures(spec, devices, points, volts, supply)
        result["pair_current_ua"] = points["pair"]["id"] * 1e6
        result["cmc_vbn_mv"] = (volts["cmc"] - volts["vbn"]) * 1e3
        result["points"] = points
        results[corner.name] = result
    return results


def offset_of(devices, points, coefficients):
    """Offset budget of the pair, the PMOS sources and the NMOS sinks from their operating points."""
    pair = points["pair"]
    terms, details = {}, {}
    for name, kind in (("pair", "n"), ("psrc", "p"), ("nsink", "n")):
        point = points[name]
        weight = 1.0 if name == "pair" else point["gm"] / pair["gm"]
        device = devices[name]
        total, threshold, beta = pair_offset_mv(coefficients[kind], device["w"] * device["l"],
                                                point["gm"] / point["id"], weight, device["l"], UNITS[name])
        terms[name] = total
        details[name] = {"weight": weight, "threshold_mv": threshold, "beta_mv": beta, "total_mv": total}
    return offset_budget(terms), details


# Bias network

def _per_width(table, length, vgs, vds):
    return point_at_vgs(table, length, table.width, vgs, min(max(vds, table.vds[0]), table.vds[-1]), 0.0)["id"] \
        / table.width


def _weak_diode(table, target_vgs, current, lengths, shortest):
    """Length and width of a diode whose VGS at the bias current equals the target."""
    for length in [value for value in lengths if value >= shortest]:
        width = current / _per_width(table, length, target_vgs, target_vgs)
        if width >= 0.5:
            return length, width
    raise SizingError(f"no diode length reaches VGS = {target_vgs:.3f} V at {current * 1e6:.1f} uA")


def mirror_counts(ratio, units, width_of, at_least=False, most=4, widest=FINGER_WIDEST_UM):
    """Fingers a unit of a mirror and fingers of its reference, all of one finger width.

    width_of(count) gives the mirror's total width for a count ratio. Returns the fingers a unit, the reference
    fingers, the finger width and the count ratio, which comes nearest the current ratio (or is the least one
    not below it).
    """
    best = None
    for reference in range(1, most + 1):
        for fingers in range(1, 65):
            count = units * fingers / reference
            if at_least and count < ratio * (1 - 1e-9):
                continue
            finger = round(width_of(count) / (units * fingers) / 0.01) * 0.01
            if finger < 0.3:
                break
            if finger > widest:
                continue
            key = (round(abs(count / ratio - 1), 9), reference, fingers)
            if best is None or key < best[0]:
                best = (key, (fingers, reference, round(finger, 2), count))
    if best is None:
        raise SizingError(f"no finger count gives a mirror ratio near {ratio:.3f}")
    return best[1]


def _form(unit, fingers, length, count):
    return {"w": round(unit * count, 6), "l": length, "unit": unit, "ng": fingers, "count": count}


def _matched(reference_finger, fingers, length):
    return _form(round(reference_finger * fingers, 2), fingers, length, 1)


def quantise(spec, tables, design, gains=(1.0, 1.0)):
    """Every device as it will be written, with the mirrors drawn in whole fingers of one width.

    The tail, the PMOS sources and the NMOS sinks each share their finger width with their reference, so the
    current ratios are finger counts. The tail's count is the least one not below the pair's current, which
    then becomes the sized pair current.
    """
    reference = spec.stage["ibias_ua"] * 1e-6
    devices = design["devices"]
    core = {}
    for name in ("pair", "pcas", "ncas"):
        unit, fingers = _unit(devices[name]["w"], UNITS[name])
        core[name] = _form(unit, fingers, devices[name]["l"], UNITS[name])

    # Tail and its reference. The tail's drain follows the input common mode and MNB1's sits at vbp, while the
    # reference diode sits at its own VGS, so the typical corner's solved gains of the tail and the vbp feed
    # come in and the finger counts are chosen for them.
    budget = {corner.name: _budget_points(spec, tables, design, corner) for corner in spec.corners}
    tail_v = min(entry[1]["tail"] for entry in budget.values())
    tail_gmid = min(max(2.0 / max(tail_v - HEADROOM_MARGIN_V / 2, 0.05), 10.0), 20.0)
    slow = tables[("n", "ss")]
    tail_density = density_at_gmid(slow, TAIL_LENGTH_UM, tail_gmid, max(tail_v, slow.vds[0]), 0.0)[0]
    tail_gain, feed_gain = gains
    tail_fingers, reference_fingers, tail_finger, tail_ratio = mirror_counts(
        2 * design["input_current"] / (reference * tail_gain), UNITS["tail"],
        lambda count: count * reference / tail_density, at_least=True)
    input_current = tail_ratio * tail_gain * reference / 2
    bias = {"tail": _form(round(tail_finger * tail_fingers, 2), tail_fingers, TAIL_LENGTH_UM, UNITS["tail"]),
            "reference": _matched(tail_finger, reference_fingers, TAIL_LENGTH_UM)}
    bias["mirror"] = dict(bias["reference"])
    feed = reference * feed_gain
    pair_finger = core["pair"]["unit"] / core["pair"]["ng"]
    replica_fingers = max(1, round(core["pair"]["ng"] * feed / input_current))
    bias["replica"] = _matched(pair_finger, replica_fingers, core["pair"]["l"])

    # PMOS sources and the vbp diode
    source_current = design["input_current"] + design["cascode_current"]
    source_density = source_current / devices["psrc"]["w"]
    source_fingers, vbp_fingers, source_finger, source_ratio = mirror_counts(
        source_current / feed, UNITS["psrc"], lambda count: count * feed / source_density)
    core["psrc"] = _form(round(source_finger * source_fingers, 2), source_fingers, devices["psrc"]["l"],
                         UNITS["psrc"])
    bias["vbp"] = _matched(source_finger, vbp_fingers, devices["psrc"]["l"])
    branch = source_ratio * feed - input_current
    if branch < 0.2 * input_current:
        raise SizingError(f"the sources' finger counts leave the cascodes {branch * 1e6:.1f} uA")

    # NMOS sinks and the vbn diode. MPB1 feeds the diode with its own finger count against MPB0's, so that the
    # diode's current per finger can equal the sinks' in whole fingers.
    sink_density = design["cascode_current"] / devices["nsink"]["w"]
    sink_fingers, vbn_fingers, sink_finger, _ = mirror_counts(
        branch / feed, UNITS["nsink"], lambda count: count * feed / sink_density, most=8)
    best = None
    for feed_fingers in range(1, 3 * vbp_fingers + 1):
        for diode_fingers in range(1, 13):
            ratio = UNITS["nsink"] * sink_fingers * feed_fingers / (diode_fingers * vbp_fingers)
            key = (round(abs(ratio * feed / branch - 1), 9), feed_fingers + diode_fingers)
            if best is None or key < best[0]:
                best = (key, feed_fingers, diode_fingers)
    _, feed_fingers, vbn_fingers = best
    core["nsink"] = _form(round(sink_finger * sink_fingers, 2), sink_fingers, devices["nsink"]["l"], UNITS["nsink"])
    bias["vbn"] = _matched(sink_finger, vbn_fingers, devices["nsink"]["l"])
    bias["vbn_feed"] = _matched(source_finger, feed_fingers, devices["psrc"]["l"])

    # Cascodes of the vbp diode and of the vbn feed, at the density of the PMOS cascodes
    finger = core["pcas"]["unit"] / core["pcas"]["ng"]
    for name, current in (("vbp_cascode", feed), ("vbn_feed_cascode", feed * feed_fingers / vbp_fingers)):
        count = max(1, round(UNITS["pcas"] * core["pcas"]["ng"] * current / branch))
        bias[name] = _matched(finger, count, core["pcas"]["l"])

    # Weak diodes of the cascode gates, from the typical corner's cascode VGS
    points = budget["tt"][0]
    nmos, pmos = tables[("n", "tt")], tables[("p", "tt")]
    for name, table, role, step in (("vbpc", pmos, "pcas", VDS_SOURCE_V), ("vbnc", nmos, "ncas", VDS_SINK_V)):
        target = points[role]["vgs"] + step
        length, width = _weak_diode(table, target, reference, tables.lengths, max(core[role]["l"], 1.0))
        unit, fingers = _unit(width, 1)
        bias[name] = _form(unit, fingers, length, 1)
        bias[name]["vgs"] = target
    record = {"input_current": input_current, "source_current": source_ratio * feed, "cascode_current": branch,
              "gains": (tail_gain, feed_gain),
              "tail_ratio": tail_ratio, "source_ratio": source_ratio, "tail_gmid": tail_gmid, "tail_headroom_v": tail_v}
    return dict(core, **bias), record


# Search

def choose_pair(spec, tables, gm_target):
    """Input pairs of every length and gm/ID that give the target gm at the slow corner."""
    slow = spec.corner("ss")
    table = tables[("n", "ss")]
    stage = spec.stage
    feasible = []
    for length in PAIR_LENGTHS_UM:
        if round(length, 6) not in tables.lengths:
            continue
        for gmid in PAIR_GMID:
            try:
                density, vgs = density_at_gmid(table, length, gmid, slow.vdd - VDS_SOURCE_V - 0.2, 0.2)
            except SizingError:
                continue
            current = gm_target / gmid
            width = current / density
            point = table.slice(length, slow.vdd - VDS_SOURCE_V - 0.2, 0.2)
            input_cap = float(np.interp(vgs, table.vgs, point["cgg"])) * width / table.width
            beta = stage["feedback_pf"] / (stage["sampling_pf"] + stage["feedback_pf"] + input_cap * 1e12)
            feasible.append({"l": length, "gmid": gmid, "current": current, "w": width,
                             "beta": beta, "input_cap": input_cap, "vgs": vgs})
    if not feasible:
        raise SizingError("no input pair reaches the unity-gain frequency in the tables")
    return feasible


def worst(analysis, key, sense):
    """Corner and value of the least (sense "min") or greatest (sense "max") figure over the corners."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be min or max, not {sense!r}")
    if not analysis:
        raise SizingError(f"no corner holds {key}")
    pick = min if sense == "min" else max
    corner = pick(analysis, key=lambda name: analysis[name][key])
    return corner, analysis[corner][key]


def target_rows(spec, analysis, offset, sized_input=None):
    """Every target with the worst predicted figure over the corners and whether it holds."""
    targets = spec.targets
    for result in analysis.values():
        result["pole_ratio"] = min(result["fold_pole_mhz"], result["sink_pole_mhz"]) / result["crossover_mhz"]
    rows = []

    def add(name, key, sense, bound, unit):
        corner, value = worst(analysis, key, sense)
        holds = value >= bound if sense == "min" else value <= bound
        rows.append({"name": name, "value": value, "corner": corner, "bound": bound, "sense": sense,
                     "unit": unit, "holds": holds})

    add("DC gain", "gain_db", "min", targets["dc_gain_db"], "dB")
    add("unity-gain frequency with the CMFB load", "ugf_with_cmfb_mhz", "min",
        targets["ugf_mhz"] * targets["ugf_margin"], "MHz")
    rows.append({"name": "offset sigma", "value": offset, "corner": "tt", "bound": targets["offset_sigma_mv"],
                 "sense": "max", "unit": "mV", "holds": offset <= targets["offset_sigma_mv"]})
    add("supply current", "idd_ua", "max", targets["supply_current_ua"], "uA")
    add("feedback factor", "feedback_factor", "min", targets["feedback_factor_min"], "")
    add("folding and sink poles over the x1 crossover", "pole_ratio", "min", targets["folding_pole_ratio"], "")
    if sized_input is not None:
        for result in analysis.values():
            result["cmc_vbn_abs_mv"] = abs(result["cmc_vbn_mv"])
            result["pair_current_error"] = abs(result["pair_current_ua"] / (sized_input * 1e6) - 1.0)
        add("cmc - vbn", "cmc_vbn_abs_mv", "max", CMC_VBN_LIMIT_MV, "mV")
        add("pair current against its sized value", "pair_current_error", "max", PAIR_CURRENT_TOLERANCE, "")
        rows[-1]["blocks"] = False
    return rows


class Progress:
    """The candidates that came furthest, the targets they missed and the best figure reached for each.

    Stages count up from the pair's own checks (0) through the screened design (1) to the written one (2).
    """

    def __init__(self):
        self.best = {}
        self.closest = None

    def note(self, rows, stage):
        missed = [row["name"] for row in rows if not row["holds"] and row.get("blocks", True)]
        for row in rows:
            best = self.best.get((stage, row["name"]))
            if best is None or (row["value"] > best["value"] if row["sense"] == "min" else row["value"] < best["value"]):
                self.best[stage, row["name"]] = row
        if missed and (self.closest is None or (-stage, len(missed)) < (-self.closest[0], len(self.closest[1]))):
            self.closest = (stage, missed)
        return missed

    def refusal(self):
        if self.closest is None:
            return "no design could be evaluated in the tables"
        stage, missed = self.closest
        row = self.best[stage, missed[0]]
        side = "at least" if row["sense"] == "min" else "at most"
        return (f"no design meets the {row['name']} target of {side} {_figure(row['bound'], row['unit'])}; "
                f"the best reached is {_figure(row['value'], row['unit'])} ({row['corner']})")


def _figure(value, unit):
    if not unit:
        return f"{value:.3f}"
    return f"{value:.3g} {unit}" if abs(value) < 10 else f"{value:.1f} {unit}"


def check_headroom(spec, tables):
    """Refuse a vicm_v that leaves the input pair no room above its tail at some corner."""
    vicm = spec.stage["vicm_v"]
    for corner in spec.corners:
        table = tables[("n", corner.name)]
        longest = max(length for length in PAIR_LENGTHS_UM if round(length, 6) in tables.lengths)
        curve = table.slice(longest, min(corner.vdd - VDS_SOURCE_V - 0.2, table.vds[-1]), 0.1)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(curve["id"] > 1e-15, curve["gm"] / curve["id"], 0.0)
        weakest = float(table.vgs[int(np.argmax(ratio < max(PAIR_GMID)) if np.any(ratio < max(PAIR_GMID)) else -1)])
        if vicm - weakest < HEADROOM_MARGIN_V + 0.05:
            raise SizingError(f"stage.vicm_v = {vicm} V leaves the input pair no headroom at {corner.name}: its VGS "
                              f"is at least {weakest:.3f} V and the tail needs {HEADROOM_MARGIN_V + 0.05:.2f} V")


def size_ota(spec, tables, coefficients, log=print):
    """Run the sizing procedure; return the design and its record of choices."""
    stage, targets = spec.stage, spec.targets
    check_headroom(spec, tables)
    fixed_load = (stage["load_pf"] + _cmfb_load(stage)) * 1e-12
    source_gmid = 2.0 / (VDS_SOURCE_V - HEADROOM_MARGIN_V)
    sink_gmid = 2.0 / (VDS_SINK_V - HEADROOM_MARGIN_V)
    lengths = [length for length in LOAD_LENGTHS_UM if round(length, 6) in tables.lengths]
    pair_share = targets["offset_sigma_mv"] / math.sqrt(2.0)
    required_ugf = targets["ugf_mhz"] * targets["ugf_margin"]
    progress = Progress()

    # Pair gm over the effective transconductance, refined from each pass's solved design
    output_cap, scale = 20e-15, 1.15
    chosen = previous = None
    for iteration in range(8):
        load_cap = fixed_load + output_cap
        gm_needed = 2 * math.pi * required_ugf * 1e6 * load_cap
        log(f"  pass {iteration + 1}: load {load_cap * 1e12:.3f} pF, effective gm {gm_needed * 1e6:.0f} uS, "
            f"pair gm {gm_needed * scale * 1e6:.0f} uS")
        best = None
        for pair in sorted(choose_pair(spec, tables, gm_needed * scale),
                           key=lambda item: (item["current"], item["w"] * item["l"])):
            share = pair_offset_mv(coefficients["n"], pair["w"] * pair["l"], pair["gmid"], 1.0, pair["l"],
                                   UNITS["pair"])[0]
            early = [{"name": "feedback factor", "value": pair["beta"], "corner": "ss",
                      "bound": targets["feedback_factor_min"], "sense": "min", "unit": "",
                      "holds": pair["beta"] >= targets["feedback_factor_min"]},
                     {"name": "offset sigma", "value": share * math.sqrt(2.0), "corner": "tt",
                      "bound": targets["offset_sigma_mv"], "sense": "max", "unit": "mV",
                      "holds": share <= pair_share}]
            if progress.note(early, 0):
                continue
            if best is not None and pair["current"] > best["input_current"] * 1.0001:
                break
            candidate = _choose_loads(spec, tables, coefficients, pair, lengths, source_gmid, sink_gmid, progress)
            if candidate and (best is None or candidate["key"] < best["key"]):
                best = candidate
        if best is None:
            scale *= 1.08
            continue
        best.update(load_cap=load_cap, gm_needed=gm_needed, source_gmid=source_gmid, sink_gmid=sink_gmid)
        if chosen is None or best["key"] < chosen["key"]:
            chosen = best
        least_corner, least = worst(best["analysis"], "ugf_with_cmfb_mhz", "min")
        ratio = least / required_ugf
        log(f"    {best['input_current'] * 1e6:.1f} uA a side predicts {least:.1f} MHz with the CMFB at "
            f"{least_corner}")
        output_cap = best["analysis"][least_corner]["output_cap_ff"] * 1e-15
        # Stop once the tail's finger count holds the pair current still from one pass to the next
        if ratio < 1.02 or (previous and abs(previous["input_current"] / best["input_current"] - 1) < 0.01):
            break
        previous = best
        scale = scale / ratio * 1.005
    if chosen is None:
        raise SizingError(progress.refusal())
    return chosen


def _choose_loads(spec, tables, coefficients, pair, lengths, source_gmid, sink_gmid, progress):
    """Branch current and load lengths: least current, then least area, meeting every target when written."""
    slow = spec.corner("ss")
    nmos, pmos = tables[("n", "ss")], tables[("p", "ss")]
    vocm = spec.vocm(slow.vdd)
    found = None
    for ratio in BRANCH_RATIOS:
        branch = ratio * pair["current"]
        source = pair["current"] + branch
        supply = BIAS_BRANCHES * spec.stage["ibias_ua"] * 1e-6 + 2 * source
        if found and supply > found["key"][0] * 1.0001:
            break

        # Skip the lengths of a branch whose current alone breaks the supply target
        bound = spec.targets["supply_current_ua"]
        if progress.note([{"name": "supply current", "value": supply * 1e6, "corner": "ss", "bound": bound,
                           "sense": "max", "unit": "uA", "holds": supply * 1e6 <= bound}], 1):
            continue
        widths = {}
        for length in lengths:
            for name, table, current, gmid, vds, vsb in (
                    ("psrc", pmos, source, source_gmid, VDS_SOURCE_V, 0.0),
                    ("nsink", nmos, branch, sink_gmid, VDS_SINK_V, 0.0),
                    ("pcas", pmos, branch, CASCODE_GMID, slow.vdd - VDS_SOURCE_V - vocm, VDS_SOURCE_V),
                    ("ncas", nmos, branch, CASCODE_GMID, vocm - VDS_SINK_V, VDS_SINK_V)):
                try:
                    widths[(name, length)] = current / density_at_gmid(table, length, gmid, vds, vsb)[0]
                except SizingError:
                    pass
        for lp in lengths:
            for ln in lengths:
                if ("psrc", lp) not in widths or ("nsink", ln) not in widths:
                    continue
                for lpc in lengths:
                    for lnc in lengths:
                        if ("pcas", lpc) not in widths or ("ncas", lnc) not in widths:
                            continue
                        design = {
                            "input_current": pair["current"], "cascode_current": branch,
                            "devices": {
                                "pair": {"w": pair["w"], "l": pair["l"]},
                                "psrc": {"w": widths[("psrc", lp)], "l": lp},
                                "nsink": {"w": widths[("nsink", ln)], "l": ln},
                                "pcas": {"w": widths[("pcas", lpc)], "l": lpc},
                                "ncas": {"w": widths[("ncas", lnc)], "l": lnc},
                            },
                        }
                        area = sum(device["w"] * device["l"] for device in design["devices"].values())
                        key = (round(supply, 9), area)
                        if found and key >= found["key"]:
                            continue
                        try:
                            screened = screen(spec, tables, design)
                            offset = offset_of(_drawn_core(design), screened["tt"]["points"], coefficients)[0]
                            if progress.note(target_rows(spec, screened, offset), 1):
                                continue
                            written = finalise(spec, tables, coefficients, design, pair, source_gmid, sink_gmid)
                        except SizingError:
                            continue
                        if progress.note(written["targets"], 2):
                            continue
                        found = dict(written, key=key)
    return found


def finalise(spec, tables, coefficients, design, pair, source_gmid, sink_gmid):
    """Quantise a candidate, write its devices, and predict its figures from the written devices."""
    # Quantise, solve at the typical corner, then quantise again with the solved gains of the tail and vbp feed
    form, record = quantise(spec, tables, design)
    typical = spec.corner("tt")
    points, volts, _ = _solved_points(spec, tables, form, typical)
    reference = spec.stage["ibias_ua"] * 1e-6
    gains = (2 * points["pair"]["id"] / (record["tail_ratio"] * reference),
             points["psrc"]["id"] / (record["source_ratio"] * reference))
    form, record = quantise(spec, tables, design, gains)
    record.update(pair_gmid=pair["gmid"], pair_beta=pair["beta"], source_gmid=source_gmid, sink_gmid=sink_gmid)
    devices, rows = design_point(spec, form, record)
    written = form_of(devices)
    analysis = analyse(spec, tables, written)
    offset, details = offset_of(written, analysis["tt"]["points"], coefficients)
    for result in analysis.values():
        result["cmc_gate_ff"] = 2 * result["points"]["nsink"]["cgg"] * 1e15
        del result["points"]
    return {"input_current": record["input_current"], "cascode_current": record["cascode_current"],
            "source_current": record["source_current"], "record": record, "devices": devices,
            "layout_rows": rows, "form": written, "analysis": analysis, "offset_mv": offset,
            "offset_terms": details, "targets": target_rows(spec, analysis, offset, record["input_current"])}


# Written devices

ROLES = (
    ("pair", r"MIN[PN]_\d+$"), ("psrc", r"MPS[PN]_\d+$"), ("nsink", r"MNS[PN]_\d+$"), ("pcas", r"MPC[PN]_\d+$"),
    ("ncas", r"MNC[PN]_\d+$"), ("tail", r"MTAIL_\d+$"), ("reference", r"MNB0$"), ("mirror", r"MNB1$"),
    ("vbp", r"MPB0$"), ("vbp_cascode", r"MPB0C$"), ("vbn", r"MNBV$"), ("vbn_feed", r"MPB1$"),
    ("vbn_feed_cascode", r"MPB1C$"), ("replica", r"MR[PN]_\d+$"),
    ("vbpc", r"MPBC$"), ("vbnc", r"MNBC$"), 
)
SIDED = ("pair", "psrc", "nsink", "pcas", "ncas")


def form_of(devices):
    """Role, size and count of every device as written, the input of the predictions."""
    form = {}
    for role, pattern in ROLES:
        found = [device for device in devices if re.fullmatch(pattern, device["name"])]
        if not found:
            raise SizingError(f"no device of role {role} ({pattern}) among the written devices")
        first = found[0]
        if any((device["w"], device["l"], device["ng"]) != (first["w"], first["l"], first["ng"]) for device in found):
            raise SizingError(f"the devices of role {role} differ in size")
        count = len(found) // 2 if role in SIDED else len(found)
        form[role] = _form(first["w"], first["ng"], first["l"], count)
    return form


# Design point

def design_point(spec, form, record):
    """Every instance of the cell, its layout row and the reason for its size."""
    devices, rows = [], []
    nmos, pmos = spec.nmos, spec.pmos

    def add(name, model, device, drain, gate, source, row, reason, dummy=False):
        body = "vss" if model == nmos else "vdd"
        devices.append({"name": name, "model": model, "w": device["unit"], "l": device["l"], "ng": device["ng"],
                        "d": drain, "g": gate, "s": source, "b": body, "row": row, "dummy": dummy, "reason": reason})

    def dummy(name, model, template, row):
        rail = "vss" if model == nmos else "vdd"
        add(name, model, {"unit": template["w"], "l": template["l"], "ng": template["ng"]}, rail, rail, rail, row,
            "row end dummy, all terminals on the rail", dummy=True)

    def matched_row(row, model, prefix, device, order, nets, reason):
        names, counts = [], {"P": 0, "N": 0}
        for side in order:
            counts[side] += 1
            name = f"M{prefix}{side}_{counts[side]}"
            drain, gate, source = nets[side]
            add(name, model, device, drain, gate, source, row, reason)
            names.append(name)
        dummy(f"MD{prefix}1", model, devices[-1], row)
        dummy(f"MD{prefix}2", model, devices[-2], row)
        rows.append({"name": row, "model": model, "units": [f"MD{prefix}1"] + names + [f"MD{prefix}2"]})

    def plain_row(row, model, entries, left, right):
        for name, device, drain, gate, source, reason in entries:
            add(name, model, device, drain, gate, source, row, reason)
        by_name = {device["name"]: device for device in devices}
        dummy(f"MD{row.upper()}1", model, by_name[left], row)
        dummy(f"MD{row.upper()}2", model, by_name[right], row)
        names = [entry[0] for entry in entries]
        rows.append({"name": row, "model": model, "units": [f"MD{row.upper()}1"] + names + [f"MD{row.upper()}2"]})

    # Input pair, two rows crossed
    pair_reason = (f"input pair, L and gm/ID {record['pair_gmid']:.0f} chosen together for the least current that "
                   f"meets the offset share and feedback factor {record['pair_beta']:.2f}")
    pair_nets = {"P": ("foldn", "inp", "tail"), "N": ("foldp", "inn", "tail")}
    counts = {"P": 0, "N": 0}
    for index, order in enumerate((("P", "N", "N", "P"), ("N", "P", "P", "N"))):
        row = f"pair{index + 1}"
        names = []
        for side in order:
            counts[side] += 1
            name = f"MIN{side}_{counts[side]}"
            drain, gate, source = pair_nets[side]
            add(name, nmos, form["pair"], drain, gate, source, row, pair_reason)
            names.append(name)
        dummy(f"MDPAIR{2 * index + 1}", nmos, devices[-1], row)
        dummy(f"MDPAIR{2 * index + 2}", nmos, devices[-2], row)
        rows.append({"name": row, "model": nmos,
                     "units": [f"MDPAIR{2 * index + 1}"] + names + [f"MDPAIR{2 * index + 2}"]})

    # Tail around its reference, one finger width
    reference_ua = spec.stage["ibias_ua"]
    tail_reason = (f"tail, gm/ID {record['tail_gmid']:.1f} from the {record['tail_headroom_v'] * 1000:.0f} mV left "
                   f"below the pair, {form['tail']['ng'] * 4} fingers against the reference's "
                   f"{form['reference']['ng']}, so {record['tail_ratio'] * reference_ua:.1f} uA")
    for index in range(4):
        add(f"MTAIL_{index + 1}", nmos, form["tail"], "tail", "ibias", "vss", "tail", tail_reason)
    add("MNB0", nmos, form["reference"], "ibias", "ibias", "vss", "tail",
        "reference diode of ibias, fingers as wide as the tail's")
    dummy("MDTAIL1", nmos, devices[-2], "tail")
    dummy("MDTAIL2", nmos, devices[-3], "tail")
    rows.append({"name": "tail", "model": nmos,
                 "units": ["MDTAIL1", "MTAIL_1", "MTAIL_2", "MNB0", "MTAIL_3", "MTAIL_4", "MDTAIL2"]})

    # Replicas of the pair over MNB1, crossed like the pair
    replica_reason = "replica of the input pair at its density, holding the drain of MNB1 at the tail's voltage"
    for name, gate in (("MRP_1", "inp"), ("MRN_1", "inn"), ("MRN_2", "inn"), ("MRP_2", "inp")):
        add(name, nmos, form["replica"], "vbp", gate, "feedx", "replica", replica_reason)
    dummy("MDREP1", nmos, devices[-1], "replica")
    dummy("MDREP2", nmos, devices[-2], "replica")
    rows.append({"name": "replica", "model": nmos, "units": ["MDREP1", "MRP_1", "MRN_1", "MRN_2", "MRP_2", "MDREP2"]})

    # Loads
    gain_reason = "length from the gain at every corner"
    matched_row("nsink", nmos, "NS", form["nsink"], ("P", "N", "N", "P"),
                {"P": ("sinkp", "cmc", "vss"), "N": ("sinkn", "cmc", "vss")},
                f"NMOS sink, gm/ID {record['sink_gmid']:.0f} from its {VDS_SINK_V} V budget at 1.08 V, fingers as "
                f"wide as the vbn diode's, {gain_reason}")
    matched_row("ncas", nmos, "NC", form["ncas"], ("P", "N", "N", "P"),
                {"P": ("outp", "vbnc", "sinkp"), "N": ("outn", "vbnc", "sinkn")},
                f"NMOS cascode, gm/ID {CASCODE_GMID:.0f}, {gain_reason}")
    matched_row("pcas", pmos, "PC", form["pcas"], ("P", "N", "N", "P"),
                {"P": ("outp", "vbpc", "foldp"), "N": ("outn", "vbpc", "foldn")},
                f"PMOS cascode, gm/ID {CASCODE_GMID:.0f}, {gain_reason}, folding pole at least "
                f"{spec.targets['folding_pole_ratio']:.0f} times the x1 crossover")
    matched_row("psrc", pmos, "PS", form["psrc"], ("P", "N", "N", "P"),
                {"P": ("foldp", "vbp", "vdd"), "N": ("foldn", "vbp", "vdd")},
                f"PMOS source, gm/ID {record['source_gmid']:.0f} from its {VDS_SOURCE_V} V budget at 1.08 V, "
                f"{form['psrc']['ng'] * 2} fingers a side against the vbp diode's {form['vbp']['ng']}, so "
                f"{record['source_ratio'] * reference_ua:.1f} uA")

    # Bias branches
    plain_row("biasn", nmos, [
        ("MNB1", form["mirror"], "feedx", "ibias", "vss",
         "copy of the reference feeding the vbp branch, its drain held at the tail's voltage by MRP and MRN"),
        ("MNB2", form["mirror"], "vbpc", "ibias", "vss", "copy of the reference feeding the vbpc diode"),
        ("MNBV", form["vbn"], "vbn", "vbn", "vss", "vbn diode, fingers as wide as the sinks'"),
        ("MNBC", form["vbnc"], "vbnc", "vbnc", "vss",
         f"weak diode for vbnc, VGS {form['vbnc']['vgs']:.3f} V = cascode VGS plus the sink's {VDS_SINK_V} V"),
    ], "MNB1", "MNBC")
    plain_row("biasp", pmos, [
        ("MPB0", form["vbp"], "vbpx", "vbp", "vdd",
         "vbp diode, fingers as wide as the sources', its drain held at the sources' VDS by MPB0C"),
        ("MPB0C", form["vbp_cascode"], "vbp", "vbpc", "vbpx", "cascode of the vbp diode at the density of the PMOS cascodes"),
        ("MPB1", form["vbn_feed"], "vbny", "vbp", "vdd",
         f"feed of the vbn diode, {form['vbn_feed']['ng']} fingers against MPB0's {form['vbp']['ng']}, so that the "
         f"diode's current per finger equals the sinks'"),
        ("MPB1C", form["vbn_feed_cascode"], "vbn", "vbpc", "vbny", "cascode of the vbn feed"),
        ("MPB2", form["vbp"], "vbnc", "vbp", "vdd", "copy of the vbp diode feeding the vbnc diode"),
        ("MPBC", form["vbpc"], "vbpc", "vbpc", "vdd",
         f"weak diode for vbpc, VSG {form['vbpc']['vgs']:.3f} V = cascode VSG plus the source's {VDS_SOURCE_V} V"),
    ], "MPB0", "MPBC")

    order = {row["name"]: index for index, row in enumerate(rows)}
    devices.sort(key=lambda device: (order[device["row"]], rows[order[device["row"]]]["units"].index(device["name"])))
    return devices, rows
