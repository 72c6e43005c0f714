"""IHP SG13G2 kit access"""

import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
MISMATCH_NAMES = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")

_SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class KitError(RuntimeError):
    """The kit or one of its files is missing or unreadable."""


# Folders

def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)
    if not (root / KIT_NAME).is_dir():
        raise KitError(f"kit {KIT_NAME} not found under PDK_ROOT={root} (set PDK_ROOT to the folder holding {KIT_NAME})")
    return root


def pdk_root_note() -> str:
    """Which PDK_ROOT the commands use, and whether it is the fallback."""
    root = os.environ.get("PDK_ROOT")
    if root:
        return f"PDK_ROOT={root}"
    return f"PDK_ROOT is not set, falling back to {DEFAULT_PDK_ROOT}"


def kit_dir() -> Path:
    return pdk_root() / KIT_NAME


def _kit_file(relative: str) -> Path:
    path = kit_dir() / relative
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def spiceinit_path() -> Path:
    return _kit_file("libs.tech/ngspice/.spiceinit")


def mos_corner_lib() -> Path:
    return _kit_file("libs.tech/ngspice/models/cornerMOSlv.lib")


def capacitor_corner_lib() -> Path:
    return _kit_file("libs.tech/ngspice/models/cornerCAP.lib")


def mos_mismatch_lib() -> Path:
    return _kit_file("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")


def xschemrc() -> Path:
    return _kit_file("libs.tech/xschem/xschemrc")


def klayout_dir() -> Path:
    return _kit_file("libs.tech/klayout")


def tech_json_path() -> Path:
    return _kit_file("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")


# Model library

@lru_cache(maxsize=None)
def _corner_sections(path: Path) -> tuple[str, ...]:
    sections = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            sections.append(match.group(1))
    if not sections:
        raise KitError(f"{path}: no .LIB sections found")
    return tuple(sections)


def corner_sections() -> tuple[str, ...]:
    """Section names of the lv MOS corner library, in file order."""
    return _corner_sections(mos_corner_lib())


def check_section(section: str) -> str:
    if section not in corner_sections():
        known = ", ".join(corner_sections())
        raise KitError(f"unknown model section {section!r} (the kit has {known})")
    return section


def capacitor_include(section: str = "cap_typ") -> str:
    """Deck line that loads one section of the capacitor corner library, for the MIM capacitors."""
    path = capacitor_corner_lib()
    if section not in _corner_sections(path):
        raise KitError(f"unknown capacitor section {section!r} (the kit has {', '.join(_corner_sections(path))})")
    return f".lib {path} {section}"


def check_device(device: str) -> str:
    if device not in DEVICES:
        raise KitError(f"unsupported device {device!r} (supported: {', '.join(DEVICES)})")
    return device


def model_include(section: str) -> str:
    """Deck line that loads one section of the lv MOS corner library."""
    return f".lib {mos_corner_lib()} {check_section(section)}"


@lru_cache(maxsize=None)
def _read_params(path: Path) -> dict[str, float]:
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = parse_number(match.group(2))
    return values


def mismatch_parameters() -> dict[str, dict[str, float]]:
    """Per-device mismatch numbers of the kit (delvto_mm in V um, factuo_mm relative um, dw_mm and dl_mm in m)."""
    path = mos_mismatch_lib()
    params = _read_params(path)
    result = {}
    for device in DEVICES:
        stem = device.replace("sg13_", "sg13g2_")
        entry = {}
        for name in MISMATCH_NAMES:
            key = f"{stem}_{name}"
            if key not in params:
                raise KitError(f"{path}: parameter {key} not found")
            entry[name] = params[key]
        result[device] = entry
    return result


# Technology numbers

def parse_number(text) -> float:
    """Plain or SPICE-suffixed number ('1.5m', '0.13u', '40p', 5625.0)."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg])?\s*", str(text),
                         re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = _SI_PREFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@lru_cache(maxsize=None)
def _tech_rules(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
        params = data["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"{path}: unreadable technology file ({error})") from None
    if not isinstance(params, dict) or not params:
        raise KitError(f"{path}: no techParams")
    return dict(params)


def tech_rules() -> dict:
    """Raw techParams of the kit's PCell library (rule values in um, device limits as SPICE strings)."""
    return dict(_tech_rules(tech_json_path()))


def tech_value(name: str) -> float:
    """One technology number in SI units where the kit writes a suffix, else as written (um for rules)."""
    rules = _tech_rules(tech_json_path())
    if name not in rules:
        raise KitError(f"{tech_json_path()}: no technology value {name!r}")
    try:
        return parse_number(rules[name])
    except ValueError:
        raise KitError(f"{tech_json_path()}: {name} = {rules[name]!r} is not a number") from None


def mim_density() -> dict[str, float]:
    """MIM capacitance per area (F/m^2) and per perimeter (F/m)."""
    return {"area": tech_value("cmim_caspec"), "perimeter": tech_value("cmim_cpspec")}
