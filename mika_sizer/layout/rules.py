# Kit rules and layers

import json
import os
from pathlib import Path

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}

PIN_PURPOSE = 2
TEXT_PURPOSE = 25


class KitError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"the kit ihp-sg13g2 is not under {root}")
    return kit


def tech_json():
    return kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def load(path=None):
    """Design rules in nm, keyed as the kit names them (Cnt_a, V1_b, Mn_d in nm2)."""
    path = Path(path) if path else tech_json()
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the kit rules in {path}: {error}")
    rules = {}
    for key, value in params.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            area = key.endswith("_d") and key[:2] in ("M1", "Mn")
            rules[key] = round(value * (1e6 if area else 1e3))
    return rules
