# Design point reader

import json
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vdd"}
TERMINALS = ("d", "g", "s", "b")


class DesignError(Exception):
    pass


def nm(value):
    return round(float(value) * 1000)


def read(path):
    """The parsed design.json at PATH; raises DesignError where it is missing or not JSON."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"design point {path} is missing")
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise DesignError(f"design point {path} cannot be read: {error}")


def column_entry(path, name):
    """The entry of cell NAME under the design point's column; raises DesignError where there is none."""
    data = read(path)
    column = data.get("column") if isinstance(data, dict) else None
    entry = column.get(name) if isinstance(column, dict) else None
    if not isinstance(entry, dict):
        raise DesignError(f"design point {path} has no column entry for {name}")
    return entry


def load(path):
    """The design point as {cell, ports, devices by name, rows}; raises DesignError on anything unusable."""
    path = Path(path)
    data = read(path)
    if not isinstance(data, dict):
        raise DesignError(f"design point {path} is not a JSON object")
    for key in ("cell", "ports", "devices", "rows"):
        if key not in data:
            raise DesignError(f"design point {path} has no '{key}'")
    if not isinstance(data["ports"], list) or not all(isinstance(port, str) for port in data["ports"]):
        raise DesignError(f"design point {path}: 'ports' is not a list of names")

    # Check every device
    devices = {}
    for entry in data["devices"]:
        try:
            name = str(entry["name"])
            model = entry["model"]
            width, length, fingers = nm(entry["w"]), nm(entry["l"]), int(entry["ng"])
            nets = {terminal: str(entry[terminal]) for terminal in TERMINALS}
            dummy = bool(entry["dummy"])
            row = str(entry["row"])
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"design point {path}: device entry {entry!r:.60} is garbled ({error})")
        if name in devices:
            raise DesignError(f"design point {path}: device {name} is listed twice")
        if model not in MODELS:
            raise DesignError(f"design point {path}: device {name} has model {model}, not sg13_lv_nmos or sg13_lv_pmos")
        if fingers < 1 or length < 130 or width <= 0:
            raise DesignError(f"design point {path}: device {name} has w={entry['w']} l={entry['l']} ng={fingers}")
        if width % fingers or (width // fingers) % 10 or width // fingers < 300:
            raise DesignError(f"design point {path}: device {name} has a finger width of {width / fingers / 1000:g} um "
                              "(w/ng must be a multiple of 10 nm and at least 0.3 um)")
        if nets["b"] != RAILS[model]:
            raise DesignError(f"design point {path}: device {name} has its body on {nets['b']}, "
                              f"but every {MODELS[model]} body in this layout is {RAILS[model]}")
        if length % 10:
            raise DesignError(f"design point {path}: device {name} has l={entry['l']} um, not a multiple of 10 nm")
        devices[name] = {"name": name, "model": model, "w": width, "l": length, "ng": fingers, "nets": nets,
                         "dummy": dummy, "row": row}

    # Check the rows
    rows, placed, names = [], set(), set()
    for entry in data["rows"]:
        try:
            name, model, units = str(entry["name"]), entry["model"], [str(unit) for unit in entry["units"]]
        except (KeyError, TypeError) as error:
            raise DesignError(f"design point {path}: row entry {entry!r:.60} is garbled ({error})")
        if model not in MODELS:
            raise DesignError(f"design point {path}: row {name} has model {model}")
        if name in names:
            raise DesignError(f"design point {path}: row {name} is listed twice")
        names.add(name)
        if len(units) < 3:
            raise DesignError(f"design point {path}: row {name} holds {len(units)} units, fewer than two dummies and a device")
        for unit in units:
            if unit not in devices:
                raise DesignError(f"design point {path}: row {name} names {unit}, which is not a device")
            if unit in placed:
                raise DesignError(f"design point {path}: {unit} is placed in two rows")
            if devices[unit]["model"] != model:
                raise DesignError(f"design point {path}: {unit} in row {name} is not a {model}")
            placed.add(unit)
        for end in (units[0], units[-1]):
            nets = devices[end]["nets"]
            if not devices[end]["dummy"] or any(net != RAILS[model] for net in nets.values()):
                raise DesignError(f"design point {path}: row {name} does not end in a dummy tied to {RAILS[model]} ({end})")
        rows.append({"name": name, "model": model, "units": units})
    if missing := sorted(set(devices) - placed):
        raise DesignError(f"design point {path}: devices in no row: {', '.join(missing[:5])}")
    return {"cell": str(data["cell"]), "ports": list(data["ports"]), "devices": devices, "rows": rows}


def ordered_rows(design):
    """NMOS rows bottom up in their given order, then PMOS rows above them."""
    rows = design["rows"]
    return [row for row in rows if row["model"] == "sg13_lv_nmos"] + [row for row in rows if row["model"] == "sg13_lv_pmos"]
