# LEF abstracts of the drawn cells

import json
import os
import re
from pathlib import Path

import klayout.db as db

from mika_sizer import xschem

PIN_PURPOSE = 2
TEXT_PURPOSE = 25
DRAWING_PURPOSE = 0
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
USES = {"vdd": "POWER", "vss": "GROUND"}
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


class LefError(Exception):
    pass


def kit_metals(root=None):
    """(LEF name, GDS layer number) of the metals, bottom up, named as the kit's technology LEF names them."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set")
    root = Path(root)
    try:
        tech = (root / TECH_LEF).read_text()
        mapping = (root / LAYER_MAP).read_text()
    except OSError as error:
        raise LefError(f"cannot read the kit's layer names: {error}")

    # Routing layers of the technology LEF
    routing = re.findall(r"(?m)^\s*LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING\s*;", tech)

    # GDS numbers of their drawn shapes in the kit's LEF/DEF map
    numbers = {}
    for line in mapping.splitlines():
        words = line.split()
        if len(words) == 4 and "NET" in words[1].split(",") and words[2].isdigit() and words[3].isdigit():
            numbers[words[0]] = (int(words[2]), int(words[3]))

    metals = []
    for name in METALS:
        if name not in routing:
            raise LefError(f"{name} is not a routing layer of the kit's {root / TECH_LEF}")
        if name not in numbers or numbers[name][1] != DRAWING_PURPOSE:
            raise LefError(f"{name} has no drawn layer in the kit's {root / LAYER_MAP}")
        metals.append((name, numbers[name][0]))
    return metals


def cell_ports(design_path, cell):
    """[(port, DIRECTION, USE)] of CELL in the design point, in its own order."""
    try:
        data = json.loads(Path(design_path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise LefError(f"cannot read the design point {design_path}: {error}")
    if not isinstance(data, dict):
        raise LefError(f"design point {design_path} is not an object")

    # Find the cell's entry
    column = data.get("column") if isinstance(data.get("column"), dict) else {}
    entries = [data, data.get("cmfb"), *column.values()]
    found = [entry for entry in entries if isinstance(entry, dict) and entry.get("cell") == cell]
    if not found:
        raise LefError(f"design point {design_path} has no entry for cell {cell}")
    entry = found[0]

    # Check its ports and directions as the symbol's writer does
    try:
        ports = xschem.check_ports(entry)
    except ValueError as error:
        raise LefError(f"design point {design_path}: {error}") from None
    # Take each direction as the symbol does, so that the LEF and the symbol agree
    return [(port, DIRECTIONS[xschem.direction(port, entry)], USES.get(port, "SIGNAL")) for port in ports]


def read_cell(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read {path}: {str(error).splitlines()[0]}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{path} has a database unit of {layout.dbu} um, not 0.001")
    if not layout.has_cell(cell):
        raise LefError(f"{path} has no cell {cell}")
    return layout, layout.cell(cell)


def labelled_pins(layout, top, number):
    """Own pin shapes of the top cell on metal NUMBER as {label: Region}, from texts inside them."""
    shapes, texts = [], []
    for purpose in (PIN_PURPOSE, TEXT_PURPOSE):
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.append((shape.text.string, db.Point(shape.text.trans.disp)))
            elif purpose == PIN_PURPOSE and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                shapes.append(shape.polygon)

    # Match each text to the shapes it sits in or on the edge of
    pins = {}
    for label, point in texts:
        for polygon in shapes:
            if polygon.inside(point):
                pins.setdefault(label, db.Region()).insert(polygon)
    return {label: region.merged() for label, region in pins.items()}


def flat_metal(layout, top, number):
    region = db.Region()
    for purpose in (DRAWING_PURPOSE, PIN_PURPOSE):
        index = layout.find_layer(number, purpose)
        if index is not None:
            region.insert(db.Region(top.begin_shapes_rec(index)))
    return region.merged()


def pieces(region):
    """Rectangles (or polygons where no rectangle fits) covering REGION, sorted."""
    found = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if polygon.is_box():
            box = polygon.bbox()
            found.append((0, box.left, box.bottom, box.right, box.top))
        else:
            found.append((1, *(value for point in polygon.each_point_hull() for value in (point.x, point.y))))
    return sorted(found)


def um(value):
    return f"{value / 1000:.3f}"


def geometry(lines, name, region, indent):
    found = pieces(region)
    lines.append(f"{indent}LAYER {name} ;")
    for piece in found:
        values = " ".join(um(value) for value in piece[1:])
        lines.append(f"{indent}  {'RECT' if piece[0] == 0 else 'POLYGON'} {values} ;")
    return len(found)


def abstract(gds_path, design_path, cell, metals=None):
    """The LEF text of CELL in GDS_PATH, with the ports of DESIGN_PATH; returns (text, pins, obstructions)."""
    metals = metals or kit_metals()
    ports = cell_ports(design_path, cell)
    layout, top = read_cell(gds_path, cell)

    # Collect the pins of every port
    shapes = {port: [] for port, _, _ in ports}
    pinned = {name: db.Region() for name, _ in metals}
    for name, number in metals:
        for label, region in labelled_pins(layout, top, number).items():
            if label in shapes:
                shapes[label].append((name, region))
                pinned[name] += region
    missing = [port for port, found in shapes.items() if not found]
    if missing:
        raise LefError(f"{gds_path}: port {missing[0]} of {cell} has no labelled pin shape on metal")

    # Write the header and the pins
    box = top.bbox()
    if box.empty():
        raise LefError(f"{gds_path}: cell {cell} is empty")
    lines = [f"# Generated by mika_sizer.layout.lef from the GDS of {cell} and its ports in the design point",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;"]
    for port, direction, use in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, region in shapes[port]:
            geometry(lines, name, region, "      ")
        lines += ["    END", f"  END {port}"]

    # Cover the rest of the metal
    obstructions = 0
    lines.append("  OBS")
    for name, number in metals:
        rest = flat_metal(layout, top, number) - pinned[name]
        if not rest.is_empty():
            obstructions += geometry(lines, name, rest, "    ")
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines), len(ports), obstructions


def write(gds_path, design_path, cell, lef_path, metals=None):
    """Write the LEF of CELL beside its GDS; returns a line for the log."""
    text, pins, obstructions = abstract(gds_path, design_path, cell, metals)
    lef_path = Path(lef_path)
    partial = lef_path.with_name(lef_path.name + ".partial")
    partial.write_text(text)
    partial.replace(lef_path)
    return f"layout: wrote {lef_path} ({pins} pins, {obstructions} obstruction shapes)"
