"""Folded-cascode sizing by gm/ID"""

import json
import math
from pathlib import Path

import numpy as np

TABLE_WIDTH_UM = 10.0
THERMAL_VOLTAGE = 0.02585
HEADROOM_MARGIN_V = 0.05
VDS_SOURCE_V = 0.25
VDS_SINK_V = 0.25
TAIL_LENGTH_UM = 1.0
BIAS_CURRENT_UA = 10.0
PAIR_LENGTHS_UM = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
PAIR_GMID = (10.0, 12.0, 14.0, 16.0, 18.0, 20.0)
BRANCH_RATIOS = (0.4, 0.5, 0.6, 0.75, 1.0)
CASCODE_GMID = 14.0
LOAD_LENGTHS_UM = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0)
PORTS = ["inp", "inn", "outp", "outn", "cmc", "vbn", "ibias", "vdd", "vss"]
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd")


class SizingError(RuntimeError):
    """No design meets the targets, or a table is missing."""


# Tables

class Table:
    """One device table of one model section and temperature."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise SizingError(f"{path}: table not found (run mika-sizer lut first)")
        try:
            with np.load(path, allow_pickle=False) as data:
                self.l = np.asarray(data["l"], float)
                self.vgs = np.asarray(data["vgs"], float)
                self.vds = np.asarray(data["vds"], float)
                self.vsb = np.asarray(data["vsb"], float)
                self.arrays = {name: np.asarray(data[name], float) for name in QUANTITIES}
                self.width = float(data["w"])
        except (KeyError, ValueError, OSError) as error:
            raise SizingError(f"{path}: garbled table ({error})") from None
        shape = (len(self.l), len(self.vgs), len(self.vds), len(self.vsb))
        for name, array in self.arrays.items():
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise SizingError(f"{path}: garbled table ({name} has shape {array.shape} or holds nan)")
        self.path = path
        self._slices = {}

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
        for value, axis, name in ((vds, self.vds, "VDS"), (vsb, self.vsb, "VSB")):
            if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
                raise SizingError(f"{self.path}: {name} = {value:.3f} V is outside the table")
        index = self.length_index(length)
        result = {}
        for name, array in self.arrays.items():
            plane = array[index]
            along_vds = np.array([[np.interp(vds, self.vds, plane[g, :, b]) for b in range(len(self.vsb))]
                                  for g in range(len(self.vgs))])
            result[name] = np.array([np.interp(vsb, self.vsb, along_vds[g]) for g in range(len(self.vgs))])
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
        devices = json.loads(path.read_text())["devices"]
        result = {}
        for kind, device in (("n", spec.nmos), ("p", spec.pmos)):
            fit = devices[device]["fit"]
            result[kind] = {"avt_a": float(fit["avt_mv_um"]["a"]), "avt_b": float(fit["avt_mv_um"]["b"]),
                            "abeta_a": float(fit["abeta_pct_um"]["a"]),
                            "abeta_b": float(fit["abeta_pct_um"]["b"])}
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: garbled mismatch coefficients ({error})") from None
    for kind, values in result.items():
        if not all(math.isfinite(value) and value >= 0 for value in values.values()) or values["avt_a"] <= 0:
            raise SizingError(f"{path}: mismatch coefficients of {kind}MOS are out of range")
    return result


def offset_budget(terms):
    """Sum of independent offset terms in quadrature, in mV."""
    total = 0.0
    for name, value in terms.items():
        if value is None or not math.isfinite(value) or value < 0:
            raise SizingError(f"offset term {name} is not a positive number: {value!r}")
        total += value * value
    return math.sqrt(total)


# Candidate evaluation

def _corner_voltages(spec, corner, pair_vgs):
    vocm = spec.vocm(corner.vdd)
    tail = spec.stage["vicm_v"] - pair_vgs
    return {
        "vocm": vocm,
        "tail": tail,
        "fold": corner.vdd - VDS_SOURCE_V,
        "sink": VDS_SINK_V,
        "pcas_vsd": corner.vdd - VDS_SOURCE_V - vocm,
        "ncas_vds": vocm - VDS_SINK_V,
    }


def _pair_point(tables, corner, length, width, current, spec):
    vsb = 0.2
    for _ in range(6):
        point = operating_point(tables[("n", corner.name)], length, width, current,
                                corner.vdd - VDS_SOURCE_V - vsb, vsb)
        vsb_new = min(max(spec.stage["vicm_v"] - point["vgs"], 0.0), 0.6)
        if abs(vsb_new - vsb) < 1e-3:
            break
        vsb = vsb_new
    point["vsb"] = vsb
    return point


def analyse(spec, tables, design):
    """Predicted gain, unity-gain frequency, loop crossover and phase margin at every corner."""
    stage = spec.stage
    load = stage["load_pf"] * 1e-12
    cmfb = (stage["cmfb_cc_pf"] + stage["cmfb_cs_pf"]) * 1e-12
    sampling = stage["sampling_pf"] * 1e-12
    feedback = stage["feedback_pf"] * 1e-12
    devices = design["devices"]
    results = {}
    for corner in spec.corners:
        pair = _pair_point(tables, corner, devices["pair"]["l"], devices["pair"]["w"],
                           design["input_current"], spec)
        volts = _corner_voltages(spec, corner, pair["vgs"])
        branch = design["cascode_current"]
        psrc = operating_point(tables[("p", corner.name)], devices["psrc"]["l"], devices["psrc"]["w"],
                               design["input_current"] + branch, VDS_SOURCE_V, 0.0)
        pcas = operating_point(tables[("p", corner.name)], devices["pcas"]["l"], devices["pcas"]["w"],
                               branch, max(volts["pcas_vsd"], 0.05), VDS_SOURCE_V)
        ncas = operating_point(tables[("n", corner.name)], devices["ncas"]["l"], devices["ncas"]["w"],
                               branch, max(volts["ncas_vds"], 0.05), VDS_SINK_V)
        nsink = operating_point(tables[("n", corner.name)], devices["nsink"]["l"], devices["nsink"]["w"],
                                branch, VDS_SINK_V, 0.0)

        # output resistance of both cascodes
        fold_resistance = 1.0 / (psrc["gds"] + pair["gds"])
        up = (1.0 + (pcas["gm"] + pcas["gmbs"]) / pcas["gds"]) * fold_resistance + 1.0 / pcas["gds"]
        down = (1.0 + (ncas["gm"] + ncas["gmbs"]) / ncas["gds"]) / nsink["gds"] + 1.0 / ncas["gds"]
        output_resistance = up * down / (up + down)
        gain = pair["gm"] * output_resistance

        # poles and crossovers
        output_cap = pcas["cdd"] + ncas["cdd"]
        fold_cap = pair["cdd"] + psrc["cdd"] + pcas["cgs"] + pcas["cdd"]
        sink_cap = nsink["cdd"] + ncas["cgs"] + ncas["cdd"]
        fold_pole = (pcas["gm"] + pcas["gmbs"]) / (2 * math.pi * fold_cap)
        sink_pole = (ncas["gm"] + ncas["gmbs"]) / (2 * math.pi * sink_cap)
        ugf_bench = pair["gm"] / (2 * math.pi * (load + output_cap))
        ugf_loaded = pair["gm"] / (2 * math.pi * (load + cmfb + output_cap))
        input_cap = pair["cgg"]
        beta = feedback / (sampling + feedback + input_cap)
        series = feedback * (sampling + input_cap) / (feedback + sampling + input_cap)
        crossover = beta * pair["gm"] / (2 * math.pi * (load + cmfb + output_cap + series))
        margin = 90.0 - math.degrees(math.atan(crossover / fold_pole) + math.atan(crossover / sink_pole))
        results[corner.name] = {
            "gain_db": 20 * math.log10(gain),
            "ugf_mhz": ugf_bench / 1e6,
            "ugf_with_cmfb_mhz": ugf_loaded / 1e6,
            "crossover_mhz": crossover / 1e6,
            "pm_deg": margin,
            "fold_pole_mhz": fold_pole / 1e6,
            "sink_pole_mhz": sink_pole / 1e6,
            "feedback_factor": beta,
            "input_cap_ff": input_cap * 1e15,
            "output_cap_ff": output_cap * 1e15,
            "pair_vgs": pair["vgs"],
            "tail_v": volts["tail"],
            "gm_us": {"pair": pair["gm"] * 1e6, "psrc": psrc["gm"] * 1e6, "nsink": nsink["gm"] * 1e6},
            "gmid": {"pair": pair["gm"] / pair["id"], "psrc": psrc["gm"] / psrc["id"],
                     "pcas": pcas["gm"] / pcas["id"], "ncas": ncas["gm"] / ncas["id"],
                     "nsink": nsink["gm"] / nsink["id"]},
            "gm_gds": {"pcas": pcas["gm"] / pcas["gds"], "ncas": ncas["gm"] / ncas["gds"],
                       "nsink": nsink["gm"] / nsink["gds"], "psrc": psrc["gm"] / psrc["gds"]},
            "vgs": {"pcas": pcas["vgs"], "ncas": ncas["vgs"], "psrc": psrc["vgs"], "nsink": nsink["vgs"]},
        }
    return results


def offset_of(spec, tables, design, coefficients):
    """Offset budget of the pair, the PMOS sources and the NMOS sinks at the typical corner."""
    devices = design["devices"]
    typical = spec.corner("tt")
    point = analyse_points_typical(spec, tables, design, typical)
    pair, psrc, nsink = point["pair"], point["psrc"], point["nsink"]
    terms = {}
    details = {}
    for name, kind, device_point, weight in (
            ("pair", "n", pair, 1.0),
            ("psrc", "p", psrc, psrc["gm"] / pair["gm"]),
            ("nsink", "n", nsink, nsink["gm"] / pair["gm"])):
        device = devices[name]
        total, threshold, beta = pair_offset_mv(
            coefficients[kind], device["w"] * device["l"], device_point["gm"] / device_point["id"], weight,
            device["l"], device["units"])
        terms[name] = total
        details[name] = {"weight": weight, "threshold_mv": threshold, "beta_mv": beta, "total_mv": total}
    return offset_budget(terms), details


def analyse_points_typical(spec, tables, design, corner):
    devices = design["devices"]
    pair = _pair_point(tables, corner, devices["pair"]["l"], devices["pair"]["w"], design["input_current"], spec)
    psrc = operating_point(tables[("p", corner.name)], devices["psrc"]["l"], devices["psrc"]["w"],
                           design["input_current"] + design["cascode_current"], VDS_SOURCE_V, 0.0)
    nsink = operating_point(tables[("n", corner.name)], devices["nsink"]["l"], devices["nsink"]["w"],
                            design["cascode_current"], VDS_SINK_V, 0.0)
    return {"pair": pair, "psrc": psrc, "nsink": nsink}


# Search

def _round_width(width, fingers):
    """Total width whose finger width is a multiple of 10 nm and at least 0.3 um."""
    finger = max(0.3, round(width / fingers / 0.01) * 0.01)
    return round(finger * fingers, 2)


def _fingers(width, widest=4.0):
    fingers = 1
    while width / fingers > widest:
        fingers += 1
    if fingers > 1 and fingers % 2:
        fingers += 1
    return fingers


def choose_pair(spec, tables, load_cap):
    """Input pair length and gm/ID at the least current that meets matching and feedback factor."""
    slow = spec.corner("ss")
    table = tables[("n", "ss")]
    targets = spec.targets
    gm_needed = 2 * math.pi * targets["ugf_mhz"] * 1e6 * targets["ugf_margin"] * load_cap
    pair_share = targets["offset_sigma_mv"] / math.sqrt(2.0)
    feasible = []
    for length in PAIR_LENGTHS_UM:
        if round(length, 6) not in tables.lengths:
            continue
        for gmid in PAIR_GMID:
            try:
                density, vgs = density_at_gmid(table, length, gmid, slow.vdd - VDS_SOURCE_V - 0.2, 0.2)
            except SizingError:
                continue
            current = gm_needed / gmid
            width = current / density
            point = table.slice(length, slow.vdd - VDS_SOURCE_V - 0.2, 0.2)
            input_cap = float(np.interp(vgs, table.vgs, point["cgg"])) * width / table.width
            stage = spec.stage
            beta = stage["feedback_pf"] / (stage["sampling_pf"] + stage["feedback_pf"] + input_cap * 1e12)
            feasible.append({"l": length, "gmid": gmid, "current": current, "w": width,
                             "beta": beta, "input_cap": input_cap, "vgs": vgs})
    if not feasible:
        raise SizingError("no input pair reaches the unity-gain frequency in the tables")
    return feasible, gm_needed, pair_share


def size_ota(spec, tables, coefficients, log=print):
    """Run the sizing procedure; return the design and its record of choices."""
    stage, targets = spec.stage, spec.targets
    load_cap = (stage["load_pf"] + stage["cmfb_cc_pf"] + stage["cmfb_cs_pf"]) * 1e-12 + 100e-15
    source_gmid = 2.0 / (VDS_SOURCE_V - HEADROOM_MARGIN_V)
    sink_gmid = 2.0 / (VDS_SINK_V - HEADROOM_MARGIN_V)
    lengths = [length for length in LOAD_LENGTHS_UM if round(length, 6) in tables.lengths]
    slow = spec.corner("ss")
    best = None

    for iteration in range(3):
        pairs, gm_needed, pair_share = choose_pair(spec, tables, load_cap)
        log(f"  pass {iteration + 1}: load {load_cap * 1e12:.3f} pF, pair gm {gm_needed * 1e6:.0f} uS at ss")
        best = None
        for pair in sorted(pairs, key=lambda item: (item["current"], item["w"] * item["l"])):
            if pair["beta"] < targets["feedback_factor_min"]:
                continue
            pair_offset = pair_offset_mv(coefficients["n"], pair["w"] * pair["l"], pair["gmid"], 1.0, pair["l"], 4)[0]
            if pair_offset > pair_share:
                continue
            if best is not None and pair["current"] > best["input_current"] * 1.0001:
                break
            candidate = _choose_loads(spec, tables, coefficients, pair, lengths,
                                      source_gmid, sink_gmid, slow)
            if candidate and (best is None or candidate["key"] < best["key"]):
                best = candidate
        if best is None:
            raise SizingError("no design meets the gain, offset and phase-margin targets in the tables")
        output_cap = best["analysis"]["ss"]["output_cap_ff"] * 1e-15
        new_load = (stage["load_pf"] + stage["cmfb_cc_pf"] + stage["cmfb_cs_pf"]) * 1e-12 + output_cap
        if abs(new_load - load_cap) < 5e-15:
            break
        load_cap = new_load
    best["load_cap"] = load_cap
    best["gm_needed"] = gm_needed
    best["source_gmid"] = source_gmid
    best["sink_gmid"] = sink_gmid
    return best


def _choose_loads(spec, tables, coefficients, pair, lengths, source_gmid, sink_gmid, slow):
    """Branch current and load lengths: least current, then least area, meeting every target."""
    targets = spec.targets
    nmos, pmos = tables[("n", "ss")], tables[("p", "ss")]
    vocm = spec.vocm(slow.vdd)
    found = None
    for ratio in BRANCH_RATIOS:
        branch = ratio * pair["current"]
        source = pair["current"] + branch
        supply = spec.stage["ibias_ua"] * 1e-6 + 4 * BIAS_CURRENT_UA * 1e-6 + 2 * source
        if found and supply > found["key"][0] * 1.0001:
            break
        widths = {}
        for length in lengths:
            try:
                widths[("psrc", length)] = source / density_at_gmid(pmos, length, source_gmid, VDS_SOURCE_V, 0.0)[0]
                widths[("nsink", length)] = branch / density_at_gmid(nmos, length, sink_gmid, VDS_SINK_V, 0.0)[0]
                widths[("pcas", length)] = branch / density_at_gmid(
                    pmos, length, CASCODE_GMID, slow.vdd - VDS_SOURCE_V - vocm, VDS_SOURCE_V)[0]
                widths[("ncas", length)] = branch / density_at_gmid(
                    nmos, length, CASCODE_GMID, vocm - VDS_SINK_V, VDS_SINK_V)[0]
            except SizingError:
                continue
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
                                "pair": {"w": pair["w"], "l": pair["l"], "units": 4},
                                "psrc": {"w": widths[("psrc", lp)], "l": lp, "units": 2},
                                "nsink": {"w": widths[("nsink", ln)], "l": ln, "units": 2},
                                "pcas": {"w": widths[("pcas", lpc)], "l": lpc, "units": 2},
                                "ncas": {"w": widths[("ncas", lnc)], "l": lnc, "units": 2},
                            },
                        }
                        area = sum(device["w"] * device["l"] for device in design["devices"].values())
                        key = (round(supply, 9), area)
                        if found and key >= found["key"]:
                            continue
                        try:
                            analysis = analyse(spec, tables, design)
                            offset, details = offset_of(spec, tables, design, coefficients)
                        except SizingError:
                            continue
                        if min(result["gain_db"] for result in analysis.values()) < targets["dc_gain_db"]:
                            continue
                        if offset > targets["offset_sigma_mv"]:
                            continue
                        ratio_ok = all(min(result["fold_pole_mhz"], result["sink_pole_mhz"])
                                       >= targets["folding_pole_ratio"] * result["crossover_mhz"]
                                       for result in analysis.values())
                        if not ratio_ok:
                            continue
                        found = dict(design, key=key, analysis=analysis, offset_mv=offset,
                                     offset_terms=details, supply_current=supply, pair=pair,
                                     branch_ratio=ratio)
    return found


# Bias network

def _weak_diode(table, target_vgs, current, lengths, shortest):
    """Length and width of a diode whose VGS at the bias current equals the target."""
    for length in [value for value in lengths if value >= shortest]:
        curve = table.slice(length, min(target_vgs, table.vds[-1]), 0.0)
        per_width = float(np.interp(target_vgs, table.vgs, curve["id"])) / table.width
        width = current / per_width
        if width >= 0.5:
            return length, width
    raise SizingError(f"no diode length reaches VGS = {target_vgs:.3f} V at {current * 1e6:.1f} uA")


def size_bias(spec, tables, best):
    """Tail, reference and cascode bias devices."""
    typical = spec.corner("tt")
    nmos_typical, pmos_typical = tables[("n", "tt")], tables[("p", "tt")]
    bias = BIAS_CURRENT_UA * 1e-6
    reference = spec.stage["ibias_ua"] * 1e-6
    tail_current = 2 * best["input_current"]
    tail_v = min(result["tail_v"] for result in best["analysis"].values())
    tail_gmid = min(max(2.0 / max(tail_v - HEADROOM_MARGIN_V / 2, 0.05), 10.0), 20.0)
    tail_density = density_at_gmid(tables[("n", "ss")], TAIL_LENGTH_UM, tail_gmid,
                                   max(tail_v, tables[("n", "ss")].vds[0]), 0.0)[0]
    tail_width = tail_current / tail_density
    devices = best["devices"]
    typical_result = best["analysis"]["tt"]
    pcas_vgs = typical_result["vgs"]["pcas"]
    ncas_vgs = typical_result["vgs"]["ncas"]
    pbias_length, pbias_width = _weak_diode(pmos_typical, pcas_vgs + VDS_SOURCE_V, bias, tables.lengths,
                                            max(devices["pcas"]["l"], 1.0))
    nbias_length, nbias_width = _weak_diode(nmos_typical, ncas_vgs + VDS_SINK_V, bias, tables.lengths,
                                            max(devices["ncas"]["l"], 1.0))
    return {
        "tail": {"w": tail_width, "l": TAIL_LENGTH_UM, "gmid": tail_gmid, "current": tail_current,
                 "headroom_v": tail_v},
        "reference": {"w": tail_width * reference / tail_current, "l": TAIL_LENGTH_UM},
        "mirror": {"w": tail_width * bias / tail_current, "l": TAIL_LENGTH_UM},
        "vbp": {"w": devices["psrc"]["w"] * bias / (best["input_current"] + best["cascode_current"]),
                "l": devices["psrc"]["l"]},
        "vbn": {"w": devices["nsink"]["w"] * bias / best["cascode_current"], "l": devices["nsink"]["l"]},
        "vbpc": {"w": pbias_width, "l": pbias_length, "vgs": pcas_vgs + VDS_SOURCE_V},
        "vbnc": {"w": nbias_width, "l": nbias_length, "vgs": ncas_vgs + VDS_SINK_V},
        "typical": typical,
    }


# Design point

def _unit(width, units):
    per_unit = width / units
    fingers = _fingers(per_unit)
    return _round_width(per_unit, fingers), fingers


def design_point(spec, best, bias):
    """Every instance of the cell, its layout row and the reason for its size."""
    devices, rows = [], []
    nmos, pmos = spec.nmos, spec.pmos

    def add(name, model, width, length, fingers, drain, gate, source, row, reason, dummy=False):
        body = "vss" if model == nmos else "vdd"
        devices.append({"name": name, "model": model, "w": width, "l": length, "ng": fingers,
                        "d": drain, "g": gate, "s": source, "b": body, "row": row,
                        "dummy": dummy, "reason": reason})

    def dummy(name, model, template, row):
        rail = "vss" if model == nmos else "vdd"
        add(name, model, template["w"], template["l"], template["ng"], rail, rail, rail, row,
            "row end dummy, all terminals on the rail", dummy=True)

    def matched_row(row, model, prefix, device, order, nets, reason):
        width, fingers = _unit(device["w"], device["units"])
        names, counts = [], {"P": 0, "N": 0}
        left, right = f"MD{prefix}1", f"MD{prefix}2"
        for side in order:
            counts[side] += 1
            name = f"M{prefix}{side}_{counts[side]}"
            drain, gate, source = nets[side]
            add(name, model, width, device["l"], fingers, drain, gate, source, row, reason)
            names.append(name)
        template = devices[-1]
        dummy(left, model, template, row)
        dummy(right, model, template, row)
        rows.append({"name": row, "model": model, "units": [left] + names + [right]})

    pair = best["devices"]["pair"]
    pair_reason = (f"input pair, L and gm/ID {best['pair']['gmid']:.0f} chosen together for the least current "
                   f"that meets the offset share and feedback factor {best['pair']['beta']:.2f}")
    pair_nets = {"P": ("foldn", "inp", "tail"), "N": ("foldp", "inn", "tail")}
    pair_width, pair_fingers = _unit(pair["w"], 4)
    counts = {"P": 0, "N": 0}
    for index, order in enumerate((("P", "N", "N", "P"), ("N", "P", "P", "N"))):
        row = f"pair{index + 1}"
        names = []
        for side in order:
            counts[side] += 1
            name = f"MIN{side}_{counts[side]}"
            drain, gate, source = pair_nets[side]
            add(name, nmos, pair_width, pair["l"], pair_fingers, drain, gate, source, row, pair_reason)
            names.append(name)
        template = devices[-1]
        dummy(f"MDPAIR{2 * index + 1}", nmos, template, row)
        dummy(f"MDPAIR{2 * index + 2}", nmos, template, row)
        rows.append({"name": row, "model": nmos,
                     "units": [f"MDPAIR{2 * index + 1}"] + names + [f"MDPAIR{2 * index + 2}"]})

    # tail and reference
    tail = bias["tail"]
    tail_width, tail_fingers = _unit(tail["w"], 4)
    tail_reason = (f"tail, gm/ID {tail['gmid']:.1f} from the {tail['headroom_v'] * 1000:.0f} mV left below the pair, "
                   f"mirrored {tail['current'] / (spec.stage['ibias_ua'] * 1e-6):.1f}:1 from ibias")
    for index in range(4):
        add(f"MTAIL_{index + 1}", nmos, tail_width, tail["l"], tail_fingers, "tail", "ibias", "vss", "tail", tail_reason)
    reference_width, reference_fingers = _unit(bias["reference"]["w"], 1)
    add("MNB0", nmos, reference_width, tail["l"], reference_fingers, "ibias", "ibias", "vss", "tail",
        "reference diode of ibias, same length and density as the tail")
    dummy("MDTAIL1", nmos, devices[-2], "tail")
    dummy("MDTAIL2", nmos, devices[-3], "tail")
    rows.append({"name": "tail", "model": nmos,
                 "units": ["MDTAIL1", "MTAIL_1", "MTAIL_2", "MNB0", "MTAIL_3", "MTAIL_4", "MDTAIL2"]})

    # loads
    analysis = best["analysis"]
    worst_gain = min(analysis, key=lambda name: analysis[name]["gain_db"])
    gain_reason = f"length from the gain at {worst_gain}, the corner with the least gm/gds"
    matched_row("nsink", nmos, "NS", best["devices"]["nsink"], ("P", "N", "N", "P"),
                {"P": ("sinkp", "cmc", "vss"), "N": ("sinkn", "cmc", "vss")},
                f"NMOS sink, gm/ID {best['sink_gmid']:.0f} from its {VDS_SINK_V} V budget at 1.08 V, {gain_reason}")
    matched_row("ncas", nmos, "NC", best["devices"]["ncas"], ("P", "N", "N", "P"),
                {"P": ("outp", "vbnc", "sinkp"), "N": ("outn", "vbnc", "sinkn")},
                f"NMOS cascode, gm/ID {CASCODE_GMID:.0f}, {gain_reason}")
    matched_row("pcas", pmos, "PC", best["devices"]["pcas"], ("P", "N", "N", "P"),
                {"P": ("outp", "vbpc", "foldp"), "N": ("outn", "vbpc", "foldn")},
                f"PMOS cascode, gm/ID {CASCODE_GMID:.0f}, {gain_reason}, folding pole at least "
                f"{spec.targets['folding_pole_ratio']:.0f} times the x1 crossover")
    matched_row("psrc", pmos, "PS", best["devices"]["psrc"], ("P", "N", "N", "P"),
                {"P": ("foldp", "vbp", "vdd"), "N": ("foldn", "vbp", "vdd")},
                f"PMOS source, gm/ID {best['source_gmid']:.0f} from its {VDS_SOURCE_V} V budget at 1.08 V, "
                f"{gain_reason}")

    # bias branches
    mirror_width, mirror_fingers = _unit(bias["mirror"]["w"], 1)
    vbn_width, vbn_fingers = _unit(bias["vbn"]["w"], 1)
    vbnc_width, vbnc_fingers = _unit(bias["vbnc"]["w"], 1)
    add("MNB1", nmos, mirror_width, tail["l"], mirror_fingers, "vbp", "ibias", "vss", "biasn",
        "mirror of ibias feeding the vbp diode")
    add("MNB2", nmos, mirror_width, tail["l"], mirror_fingers, "vbpc", "ibias", "vss", "biasn",
        "mirror of ibias feeding the vbpc diode")
    add("MNBV", nmos, vbn_width, bias["vbn"]["l"], vbn_fingers, "vbn", "vbn", "vss", "biasn",
        "vbn diode at the density of the sinks")
    add("MNBC", nmos, vbnc_width, bias["vbnc"]["l"], vbnc_fingers, "vbnc", "vbnc", "vss", "biasn",
        f"weak diode for vbnc, VGS {bias['vbnc']['vgs']:.3f} V = cascode VGS plus the sink's {VDS_SINK_V} V")
    dummy("MDBN1", nmos, devices[-4], "biasn")
    dummy("MDBN2", nmos, devices[-2], "biasn")
    rows.append({"name": "biasn", "model": nmos, "units": ["MDBN1", "MNB1", "MNB2", "MNBV", "MNBC", "MDBN2"]})
    vbp_width, vbp_fingers = _unit(bias["vbp"]["w"], 1)
    vbpc_width, vbpc_fingers = _unit(bias["vbpc"]["w"], 1)
    add("MPB0", pmos, vbp_width, bias["vbp"]["l"], vbp_fingers, "vbp", "vbp", "vdd", "biasp",
        "vbp diode at the density of the PMOS sources")
    add("MPB1", pmos, vbp_width, bias["vbp"]["l"], vbp_fingers, "vbn", "vbp", "vdd", "biasp",
        "mirror of vbp feeding the vbn diode")
    add("MPB2", pmos, vbp_width, bias["vbp"]["l"], vbp_fingers, "vbnc", "vbp", "vdd", "biasp",
        "mirror of vbp feeding the vbnc diode")
    add("MPBC", pmos, vbpc_width, bias["vbpc"]["l"], vbpc_fingers, "vbpc", "vbpc", "vdd", "biasp",
        f"weak diode for vbpc, VSG {bias['vbpc']['vgs']:.3f} V = cascode VSG plus the source's {VDS_SOURCE_V} V")
    dummy("MDBP1", pmos, devices[-4], "biasp")
    dummy("MDBP2", pmos, devices[-2], "biasp")
    rows.append({"name": "biasp", "model": pmos, "units": ["MDBP1", "MPB0", "MPB1", "MPB2", "MPBC", "MDBP2"]})

    order = {row["name"]: index for index, row in enumerate(rows)}
    devices.sort(key=lambda device: (order[device["row"]], rows[order[device["row"]]]["units"].index(device["name"])))
    return devices, rows
