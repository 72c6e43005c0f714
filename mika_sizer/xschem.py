"""xschem views of a cell"""

import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

FILE_VERSION = "xschem version=3.4.7 file_version=1.2"
KIT_SYMBOLS = {
    "sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
}
CAPACITORS = ("cap_cmim",)
DEVICE_KEYS = ("name", "model", "w", "l", "ng", "d", "g", "s", "b")
CAPACITOR_KEYS = ("name", "model", "w", "l", "plus", "minus")
TERMINALS = ("d", "g", "s", "b")
CAPACITOR_TERMINALS = ("plus", "minus")

# Symbol pin of each capacitor terminal; the top plate (PLUS of the kit's model) is c0
CAPACITOR_PINS = {"plus": "c0", "minus": "c1"}
PLAIN_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
DIRECTIONS = {
    "inp": "in", "inn": "in", "cmc": "in", "ibias": "in",
    "outp": "out", "outn": "out", "vbn": "out",
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
GROUND_NAMES = ("vss", "gnd", "avss", "dvss")

# Placement grid of the cell schematic, in xschem units
DEVICE_PITCH = 280
ROW_PITCH = 220
PORT_COLUMN = -360


class XschemError(RuntimeError):
    """xschem failed, or wrote a netlist that does not match its source."""


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set, so the kit's xschem files cannot be found")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "xschem")
    if not (folder / "xschemrc").is_file():
        raise XschemError(f"no xschemrc of ihp-sg13g2 in {folder}")
    return folder


def xschem_command(schematic, out_dir, netlist_name, tcl=()):
    # Keep undo in memory, because many starts in one second can fail or cut a netlist otherwise
    script = "; ".join(["set undo_type memory", *tcl])
    return [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(kit_folder() / "xschemrc"),
        "--tcl", script,
        "-o", str(out_dir), "-N", netlist_name,
        str(schematic),
    ]


def tcl_word(text):
    return "{" + str(text) + "}"


def run_xschem(command, cwd, netlist):
    """Run a batch netlist and return the netlist's text."""
    # Create the user folder, since xschem can exit 1 with no netlist without it
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    # Set PDK to this kit, because the kit's xschemrc sources the files of whatever PDK names
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)

    # Judge by exit status, ERC errors and missing symbols
    text = netlist.read_text() if netlist.exists() else ""
    output = done.stdout + done.stderr
    errors = re.findall(r"(?m)^Error: (.*)$", output)
    missing = re.findall(r"(?m)^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", text)
    if missing:
        reason = f"symbol {missing[0][1]} of {missing[0][0]} not found"
    elif errors:
        reason = "; ".join(errors[:3])
    elif done.returncode != 0 or not text.strip():
        lines = output.strip().splitlines()
        reason = lines[-1] if lines else "no message and no netlist"
    else:
        return text
    raise XschemError(f"xschem could not netlist {Path(command[-1]).name} (exit {done.returncode}): {reason}")


# Design point

def check_design(design):
    if not isinstance(design, dict):
        raise ValueError("the design point is not a JSON object")
    for key in ("cell", "ports", "devices"):
        if key not in design:
            raise ValueError(f"the design point has no '{key}'")

    cell = design["cell"]
    if not isinstance(cell, str) or not PLAIN_NAME.fullmatch(cell):
        raise ValueError(f"the design point's cell name {cell!r} is empty or not a plain name")

    ports = check_ports(design)

    devices = design["devices"]
    if not isinstance(devices, list) or not devices:
        raise ValueError(f"the design point of {cell} has no devices")
    names = set()
    for index, device in enumerate(devices):
        check_device(device, index, names)

    used = {device[terminal].lower() for device in devices for terminal in terminals(device)}
    unused = [port for port in ports if port.lower() not in used]
    if unused:
        raise ValueError(f"port {unused[0]} of {cell} reaches no device")


def check_ports(design):
    """The ports of a cell's design point, checked with their directions; raises ValueError."""
    cell = design.get("cell")
    ports = design.get("ports")
    if not isinstance(ports, list) or not ports:
        raise ValueError(f"the ports of {cell} are not a list of names")
    for port in ports:
        if not isinstance(port, str) or not PLAIN_NAME.fullmatch(port):
            raise ValueError(f"port {port!r} of {cell} is empty or not a plain net name")
    if len({port.lower() for port in ports}) != len(ports):
        raise ValueError(f"the ports of {cell} name a net twice")

    directions = design.get("directions", {})
    if not isinstance(directions, dict) or any(port not in ports or side not in PIN_SYMBOLS
                                                for port, side in directions.items()):
        raise ValueError(f"the port directions of {cell} name a port it lacks or a direction other than "
                         f"{', '.join(PIN_SYMBOLS)}")
    return ports


def terminals(device):
    return CAPACITOR_TERMINALS if device.get("model") in CAPACITORS else TERMINALS


def check_device(device, index, names):
    if not isinstance(device, dict):
        raise ValueError(f"device {index} of the design point is not an object")
    label = device.get("name") or f"number {index}"
    for key in (CAPACITOR_KEYS if device.get("model") in CAPACITORS else DEVICE_KEYS):
        if key not in device:
            raise ValueError(f"device {label} has no '{key}'")

    name = device["name"]
    if not isinstance(name, str) or not PLAIN_NAME.fullmatch(name):
        raise ValueError(f"device name {name!r} is empty or not a plain name")
    if name.lower() in names:
        raise ValueError(f"device name {name} is used twice")
    names.add(name.lower())

    if device["model"] not in KIT_SYMBOLS:
        raise ValueError(f"device {name} has unknown model {device['model']!r} (known: {', '.join(KIT_SYMBOLS)})")
    for key in ("w", "l"):
        value = device[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"device {name} has {key} = {value!r}, not a positive size in um")
    if device["model"] not in CAPACITORS:
        fingers = device["ng"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise ValueError(f"device {name} has ng = {fingers!r}, not a whole number of fingers")
    for terminal in terminals(device):
        net = device[terminal]
        if not isinstance(net, str) or not PLAIN_NAME.fullmatch(net):
            raise ValueError(f"device {name} has {terminal} = {net!r}, which is empty or not a plain net name")


def direction(port, design=None):
    if design and port in design.get("directions", {}):
        return design["directions"][port]
    if port.lower() in DIRECTIONS:
        return DIRECTIONS[port.lower()]
    return "inout"


# Kit symbols

def symbol_pins(path):
    """Pin name to pin centre, in the order of the symbol's pin boxes."""
    pins = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", Path(path).read_text()):
        attributes = dict(re.findall(r"(\w+)=(\S+)", match[5]))
        if "name" in attributes:
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            pins[attributes["name"].lower()] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def kit_pins():
    """Pin centres of each kit symbol, by the design point's terminal names."""
    found = {}
    for model, symbol in KIT_SYMBOLS.items():
        pins = symbol_pins(kit_folder() / symbol)
        if model in CAPACITORS:
            if set(pins) != set(CAPACITOR_PINS.values()):
                raise XschemError(f"kit symbol {symbol} has pins {' '.join(sorted(pins))}, not c0 c1")
            pins = {terminal: pins[pin] for terminal, pin in CAPACITOR_PINS.items()}
        elif set(pins) != set(TERMINALS):
            raise XschemError(f"kit symbol {symbol} has pins {' '.join(sorted(pins))}, not b d g s")
        found[model] = pins
    return found


# Schematic and symbol text

def size(value):
    return f"{value:.6g}u"


def coordinate(value):
    return f"{value:g}"


def file_header(command):
    return f"v {{{FILE_VERSION}\n* Generated by mika_sizer.xschem with: {command}\n}}"


def instance(symbol, x, y, properties, flip=0):
    text = " ".join(f"{key}={value}" for key, value in properties.items())
    return f"C {{{symbol}}} {coordinate(x)} {coordinate(y)} 0 {flip} {{{text}}}"


def label_place(px, py):
    """Where the label of a pin goes. The stubs keep labels off the symbol's parameter texts."""
    if px < 0:
        return px, py
    if py < 0:
        return px, py - 20
    if py > 0:
        return px, py + 20
    return px + 70, py


def schematic_text(design, command):
    cell = design["cell"]
    pins = kit_pins()
    lines = [file_header(command), "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{cell}, drawn from the design point by mika_sizer.xschem}} {PORT_COLUMN} -140 0 0 0.4 0.4 {{}}")

    # Place the ports in design order
    for index, port in enumerate(design["ports"]):
        symbol = PIN_SYMBOLS[direction(port, design)]
        lines.append(instance(symbol, PORT_COLUMN, 20 * index, {"name": f"p{index + 1}", "lab": port}))

    # Place one schematic row per layout row
    rows = {}
    for device in design["devices"]:
        rows.setdefault(str(device.get("row", "")), []).append(device)
    count = 0
    for row_index, (row, members) in enumerate(rows.items()):
        y = ROW_PITCH * row_index
        if row:
            lines.append(f"T {{{row}}} -120 {coordinate(y - 10)} 0 1 0.4 0.4 {{}}")
        for column, device in enumerate(members):
            x = DEVICE_PITCH * column
            properties = {"name": device["name"], "l": size(device["l"]), "w": size(device["w"])}
            if device["model"] not in CAPACITORS:
                properties["ng"] = device["ng"]
            properties.update({"m": 1, "model": device["model"], "spiceprefix": "X"})
            lines.append(instance(KIT_SYMBOLS[device["model"]], x, y, properties))

            # Label each pin with its net
            for terminal in terminals(device):
                net = device[terminal]
                px, py = pins[device["model"]][terminal]
                lx, ly = label_place(px, py)
                if (lx, ly) != (px, py):
                    ends = " ".join(coordinate(value) for value in (x + px, y + py, x + lx, y + ly))
                    lines.append(f"N {ends} {{lab={net}}}")
                count += 1
                lines.append(instance("lab_pin.sym", x + lx, y + ly,
                                      {"name": f"l{count}", "sig_type": "std_logic", "lab": net},
                                      flip=0 if lx < 0 else 1))
    return "\n".join(lines) + "\n"


def symbol_places(ports, design=None):
    """Pin and stub ends of every port: inputs left, outputs right, supplies above and grounds below."""
    left = [port for port in ports if direction(port, design) == "in"]
    right = [port for port in ports if direction(port, design) == "out"]
    bottom = [port for port in ports if direction(port, design) == "inout" and port.lower() in GROUND_NAMES]
    top = [port for port in ports if direction(port, design) == "inout" and port not in bottom]

    rows = max(len(left), len(right), 1)
    first = -20 * (rows // 2)
    body_top, body_bottom = first - 20, first + 20 * rows
    half_width = max(80, 20 * max(len(top), len(bottom)) + 20)

    places = {}
    for side, edge in ((left, -half_width), (right, half_width)):
        for index, port in enumerate(side):
            y = first + 20 * index
            places[port] = (edge + (40 if edge > 0 else -40), y, edge, y)
    for side, edge, end in ((top, body_top, body_top - 40), (bottom, body_bottom, body_bottom + 40)):
        for index, port in enumerate(side):
            x = 40 * index - 20 * (len(side) - 1)
            places[port] = (x, end, x, edge)
    return places, (-half_width, body_top, half_width, body_bottom)


def symbol_text(design):
    # Keep the command line out of the header, so that the committed symbol in views/ matches every rebuild
    ports = design["ports"]
    places, (x1, y1, x2, y2) = symbol_places(ports, design)
    header = f"v {{{FILE_VERSION}\n* Generated by mika_sizer.xschem from the ports of {design['cell']} in the design point\n}}"
    lines = [header, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]

    # Draw the body
    for corner in ((x1, y1, x2, y1), (x2, y1, x2, y2), (x2, y2, x1, y2), (x1, y2, x1, y1)):
        lines.append("L 4 " + " ".join(map(coordinate, corner)) + " {}")

    # Write the pin boxes in port order, which sets the order of @pinlist
    for port in ports:
        px, py, _, _ = places[port]
        box = " ".join(coordinate(value) for value in (px - 2.5, py - 2.5, px + 2.5, py + 2.5))
        lines.append(f"B 5 {box} {{name={port} dir={direction(port, design)}}}")

    # Draw the stubs and pin names
    for port in ports:
        px, py, ex, ey = places[port]
        lines.append("L 4 " + " ".join(map(coordinate, (px, py, ex, ey))) + " {}")
        if py == ey:
            x, flip = (ex + 5, 0) if px < ex else (ex - 5, 1)
            lines.append(f"T {{{port}}} {coordinate(x)} {coordinate(ey - 6)} 0 {flip} 0.2 0.2 {{}}")
        else:
            y = ey + 5 if py < ey else ey - 17
            lines.append(f"T {{{port}}} {coordinate(ex - 10)} {coordinate(y)} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {coordinate(x1)} {coordinate(y2 + 5)} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {coordinate(x1)} {coordinate(y1 - 25)} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# Netlist

def expected_line(device):
    nets = " ".join(device[terminal] for terminal in terminals(device))
    if device["model"] in CAPACITORS:
        return f"X{device['name']} {nets} {device['model']} w={size(device['w'])} l={size(device['l'])} m=1"
    return f"X{device['name']} {nets} {device['model']} w={size(device['w'])} l={size(device['l'])} ng={device['ng']} m=1"


def check_netlist(text, design):
    """Fail unless the netlist holds the cell's .subckt in port order and exactly the design's devices."""
    cell = design["cell"]
    lines = text.replace("\n+", " ").splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt ")]
    if len(heads) != 1 or heads[0][1] != cell:
        raise XschemError(f"the netlist of {cell} holds {len(heads)} .subckt lines, not one of {cell}")
    if heads[0][2:] != list(design["ports"]):
        raise XschemError(f"the netlist of {cell} has ports {' '.join(heads[0][2:])}, "
                          f"not the design point's {' '.join(design['ports'])}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise XschemError(f"the netlist of {cell} has no .ends, so it was cut off")

    found = [" ".join(line.split()) for line in lines if line[:1] in "xX"]
    wanted = [expected_line(device) for device in design["devices"]]
    if len(found) != len(wanted):
        raise XschemError(f"the netlist of {cell} holds {len(found)} X lines for {len(wanted)} devices")
    missing = [line for line in wanted if line not in found]
    if missing:
        raise XschemError(f"the netlist of {cell} lacks the line '{missing[0]}'")


def netlist_header(text, cell, command):
    # Replace the first line, which names the temporary folder
    body = text.split("\n", 1)[1] if text.startswith("** sch_path:") else text
    return f"** {cell}, netlisted by xschem from {cell}.sch\n** Generated by mika_sizer.xschem with: {command}\n{body}"


def write_cell(design, out_dir, command=None):
    """Write CELL.sch, CELL.sym and CELL.spice into out_dir and return their paths."""
    check_design(design)
    cell = design["cell"]
    out_dir = Path(out_dir)
    command = command or f"mika_sizer.xschem.write_cell(design, '{out_dir}')"
    names = {"schematic": f"{cell}.sch", "symbol": f"{cell}.sym", "netlist": f"{cell}.spice"}

    out_dir.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{cell}-xschem-", dir=out_dir))
    try:
        # Draw the views
        (work / names["schematic"]).write_text(schematic_text(design, command))
        (work / names["symbol"]).write_text(symbol_text(design))

        # Netlist with the top level as a .subckt
        script = xschem_command(work / names["schematic"], work, names["netlist"], ["set top_is_subckt 1"])
        text = run_xschem(script, work, work / names["netlist"])
        check_netlist(text, design)
        (work / names["netlist"]).write_text(netlist_header(text, cell, command))

        # Move the finished files into place
        paths = {}
        for key, name in names.items():
            os.replace(work / name, out_dir / name)
            paths[key] = out_dir / name
        return paths
    finally:
        shutil.rmtree(work, ignore_errors=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m mika_sizer.xschem DESIGN_JSON OUT_DIR", file=sys.stderr)
        return 2
    source, out_dir = Path(argv[0]), Path(argv[1])
    command = shlex.join(["python3", "-m", "mika_sizer.xschem", *argv])
    try:
        design = json.loads(source.read_text())
        print(f"writing xschem views of {source} into {out_dir}")
        paths = write_cell(design, out_dir, command)
    except (OSError, ValueError, XschemError, subprocess.TimeoutExpired) as error:
        print(f"mika_sizer.xschem: {source}: {error}", file=sys.stderr)
        return 1
    for key, path in paths.items():
        print(f"  {key}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
