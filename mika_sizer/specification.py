"""Amplifier specification"""

from dataclasses import dataclass, field
from pathlib import Path

import yaml


class SpecError(ValueError):
    """A specification that is missing, garbled or out of range."""


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@dataclass
class Specification:
    path: Path
    block: str
    cell: str
    kit: str
    nmos: str
    pmos: str
    supply: dict
    temperature: dict
    corners: list
    stage: dict
    limits: dict
    targets: dict
    stretch: dict = field(default_factory=dict)
    raw: dict = field(repr=False, default_factory=dict)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner named {name}")

    def vocm(self, vdd):
        if self.stage["vocm"] == "half_supply":
            return vdd / 2
        return float(self.stage["vocm"])


KITS = {"ihp-sg13g2": {"nmos": ["sg13_lv_nmos"], "pmos": ["sg13_lv_pmos"]}}
SECTIONS = {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"}
STAGE_KEYS = {
    "load_pf": (0.01, 100.0),
    "sampling_pf": (0.01, 100.0),
    "feedback_pf": (0.01, 100.0),
    "ibias_ua": (0.1, 1000.0),
    "swing_vpp": (0.0, 3.3),
}

# Side and range of each limit, a low bound of None meaning above zero
LIMIT_KEYS = {
    "dc_gain_db": ("min", 0.0, 120.0),
    "ugf_mhz": ("min", None, 10000.0),
    "phase_margin_deg": ("min", 0.0, 90.0),
    "cmfb_phase_margin_deg": ("min", 0.0, 90.0),
    "offset_sigma_mv": ("max", None, 100.0),
    "supply_current_ua": ("max", None, 100000.0),
}

# Stretch limits, judged and reported without failing a run
STRETCH_KEYS = {
    "cmrr_db": ("min", 0.0, 200.0),
    "psrr_db": ("min", 0.0, 200.0),
    "cds_output_noise_uv": ("max", None, 100000.0),
    "output_swing_vpp": ("min", None, 10.0),
}
TARGET_KEYS = {
    "dc_gain_db": (0.0, 120.0),
    "ugf_mhz": (0.1, 10000.0),
    "ugf_margin": (1.0, 3.0),
    "offset_sigma_mv": (0.01, 100.0),
    "supply_current_ua": (0.1, 100000.0),
    "folding_pole_ratio": (1.0, 20.0),
    "feedback_factor_min": (0.05, 1.0),
    "cmfb_refresh_error_mv": (0.01, 100.0),
    "switch_rc_ns": (0.1, 1000.0),
}

# The input and output common modes must leave the PMOS sources this much VDS at the lowest supply
SOURCE_VDS_V = 0.25


def _number(value, where, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where} must be a number, not {value!r}")
    if low is not None and not low <= value <= high:
        raise SpecError(f"{where} = {value} is outside {low} to {high}")
    return float(value)


def _positive(value, where, high, reason=""):
    value = _number(value, where)
    if not 0.0 < value <= high:
        raise SpecError(f"{where} = {value:g} must lie above 0 and at most {high:g}{reason}")
    return value


def _common_mode(value, where, supply):
    high = round(supply["min_v"] - SOURCE_VDS_V, 9)
    return _positive(value, where, high, f" V, supply.min_v {supply['min_v']:g} V less {SOURCE_VDS_V:g} V "
                                         f"of VDS for the PMOS sources")


def _spice_value(value, suffix=""):
    return f"{value:.12g}{suffix}"


def _mapping(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise SpecError(f"{where}: '{key}' is missing or is not a mapping")
    return value


def _unknown(data, known, where):
    extra = sorted(set(data) - set(known))
    if extra:
        raise SpecError(f"{where}: unknown key '{extra[0]}'")


def _limits(data, name, keys, where):
    """A mapping of limits, each {side: number} inside its range."""
    limits = _mapping(data, name, where)
    _unknown(limits, keys, f"{where}: {name}")
    for key, (side, low, high) in keys.items():
        entry = limits.get(key)
        if not isinstance(entry, dict) or set(entry) != {side}:
            raise SpecError(f"{where}: {name}.{key} must be {{{side}: number}}")
        if low is None:
            _positive(entry[side], f"{name}.{key}.{side}", high)
        else:
            _number(entry[side], f"{name}.{key}.{side}", low, high)
    return limits


def load(path):
    """Read and check a specification; raise SpecError with one line."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: specification not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        line = f" at line {mark.line + 1}" if mark else ""
        raise SpecError(f"{path}: not valid YAML{line}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: not a mapping of keys")
    return parse(data, path)


def parse(data, path=Path("<specification>")):
    where = str(path)
    _unknown(data, {"block", "cell", "kit", "devices", "supply", "temperature",
                    "corners", "stage", "limits", "stretch", "targets"}, where)
    for key in ("block", "cell", "kit"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise SpecError(f"{where}: '{key}' is missing or not a name")
    if data["cell"] != "ota":
        raise SpecError(f"{where}: cell '{data['cell']}' has no sizing procedure (only ota)")
    if data["kit"] not in KITS:
        raise SpecError(f"{where}: kit '{data['kit']}' is not supported (ihp-sg13g2 only)")

    # devices
    devices = _mapping(data, "devices", where)
    _unknown(devices, {"nmos", "pmos"}, f"{where}: devices")
    for kind in ("nmos", "pmos"):
        if devices.get(kind) not in KITS[data["kit"]][kind]:
            raise SpecError(f"{where}: devices.{kind} '{devices.get(kind)}' is not a device of {data['kit']}")

    # operating range
    supply = _mapping(data, "supply", where)
    _unknown(supply, {"nominal_v", "min_v", "max_v"}, f"{where}: supply")
    for key in ("nominal_v", "min_v", "max_v"):
        _number(supply.get(key), f"supply.{key}", 0.5, 5.0)
    if not supply["min_v"] <= supply["nominal_v"] <= supply["max_v"]:
        raise SpecError(f"{where}: supply.nominal_v is not between min_v and max_v")
    temperature = _mapping(data, "temperature", where)
    _unknown(temperature, {"min_c", "max_c"}, f"{where}: temperature")
    for key in ("min_c", "max_c"):
        _number(temperature.get(key), f"temperature.{key}", -55, 175)
    if temperature["min_c"] >= temperature["max_c"]:
        raise SpecError(f"{where}: temperature.min_c is not below max_c")

    # corners
    corners = data.get("corners")
    if not isinstance(corners, list) or not corners:
        raise SpecError(f"{where}: 'corners' is missing or empty")
    parsed = []
    for index, corner in enumerate(corners):
        label = f"corners[{index}]"
        if not isinstance(corner, dict):
            raise SpecError(f"{where}: {label} is not a mapping")
        _unknown(corner, {"name", "section", "vdd", "temp"}, f"{where}: {label}")
        if corner.get("section") not in SECTIONS:
            raise SpecError(f"{where}: {label}.section '{corner.get('section')}' is not a model section")
        vdd = _number(corner.get("vdd"), f"{label}.vdd", supply["min_v"], supply["max_v"])
        temp = _number(corner.get("temp"), f"{label}.temp", temperature["min_c"], temperature["max_c"])
        if not isinstance(corner.get("name"), str):
            raise SpecError(f"{where}: {label}.name is missing")
        parsed.append(Corner(corner["name"], corner["section"], vdd, temp))
    names = [corner.name for corner in parsed]
    for needed in ("tt", "ss", "ff"):
        if needed not in names:
            raise SpecError(f"{where}: corner '{needed}' is missing")
    if len(set(names)) != len(names):
        raise SpecError(f"{where}: a corner name is repeated")

    # stage
    stage = _mapping(data, "stage", where)
    _unknown(stage, set(STAGE_KEYS) | {"vicm_v", "vocm"}, f"{where}: stage")
    for key, (low, high) in STAGE_KEYS.items():
        stage[key] = _number(stage.get(key), f"stage.{key}", low, high)
    stage["vicm_v"] = _common_mode(stage.get("vicm_v"), "stage.vicm_v", supply)
    if stage.get("vocm") != "half_supply":
        _common_mode(stage.get("vocm"), "stage.vocm", supply)

    # limits, stretch limits and targets
    limits = _limits(data, "limits", LIMIT_KEYS, where)
    stretch = _limits(data, "stretch", STRETCH_KEYS, where)
    targets = _mapping(data, "targets", where)
    _unknown(targets, TARGET_KEYS, f"{where}: targets")
    for key, (low, high) in TARGET_KEYS.items():
        targets[key] = _number(targets.get(key), f"targets.{key}", low, high)

    # targets no looser than limits
    for key in ("dc_gain_db", "ugf_mhz"):
        if targets[key] < limits[key]["min"]:
            raise SpecError(f"{where}: targets.{key} is below its limit")
    for key in ("offset_sigma_mv", "supply_current_ua"):
        if targets[key] > limits[key]["max"]:
            raise SpecError(f"{where}: targets.{key} is above its limit")

    return Specification(path=Path(path), block=data["block"], cell=data["cell"], kit=data["kit"],
                         nmos=devices["nmos"], pmos=devices["pmos"], supply=supply,
                         temperature=temperature, corners=parsed, stage=stage, limits=limits,
                         targets=targets, stretch=stretch, raw=data)


def bench_parameters(spec):
    """Deck parameters of the benches, as SPICE value text, in the order of the .param lines."""
    vocm = spec.stage["vocm"]
    return {
        "cload": _spice_value(spec.stage["load_pf"], "p"),
        "iref": _spice_value(spec.stage["ibias_ua"], "u"),
        "vicm": _spice_value(spec.stage["vicm_v"]),
        "vocm": "{vdd/2}" if vocm == "half_supply" else _spice_value(float(vocm)),
        "csample": _spice_value(spec.stage["sampling_pf"], "p"),
        "cfeed": _spice_value(spec.stage["feedback_pf"], "p"),
    }
