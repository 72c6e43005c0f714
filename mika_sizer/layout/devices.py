# Kit PCells and their geometry

import os

import klayout.db as db

from rules import LAYERS, PIN_PURPOSE

LIBRARY = "SG13_dev"

# Layers that only the capacitors use
MIM_LAYERS = {"MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0)}


def write_gds(layout, out_path):
    """Write LAYOUT to OUT_PATH through a temporary name, so that a failed write leaves no partial GDS there."""
    out_path = str(out_path)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    partial = out_path + ".partial.gds"
    layout.write(partial)
    os.replace(partial, out_path)


def um(value):
    return f"{value / 1000:g}u"


class Shapes:
    """Boxes drawn into one cell on the kit's layers, all in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def pin(self, layer, box, text):
        pin = self.layout.layer(LAYERS[layer][0], PIN_PURPOSE)
        self.cell.shapes(pin).insert(box)
        self.cell.shapes(pin).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))


class Pcell:
    """One variant of a kit PCell, with its Activ box, Metal1 strips and gate fingers in its own frame."""

    def __init__(self, layout, name, params):
        self.cell = layout.create_cell(name, LIBRARY, params)
        if self.cell is None:
            raise RuntimeError(f"the kit PCell {LIBRARY}.{name} is not available (is KLAYOUT_PATH set?)")
        activ = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
        if activ.is_empty():
            raise RuntimeError(f"the kit PCell {name} {params} drew no Activ")
        self.activ = activ.bbox()
        metal = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
        poly = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).merged()
        self.strips = sorted({box.center().x for box in (polygon.bbox() for polygon in metal.each())})
        self.fingers = sorted({(box.left, box.right) for box in (polygon.bbox() for polygon in poly.each())})


class Mos:
    """A transistor placed with its Activ's lower left corner at (x, y)."""

    def __init__(self, layout, device):
        self.device = device
        self.kind = "nmos" if device["model"].endswith("nmos") else "pmos"
        params = {"w": um(device["w"]), "l": um(device["l"]), "ng": str(device["ng"])}
        self.pcell = Pcell(layout, self.kind, params)
        if len(self.pcell.fingers) != device["ng"] or len(self.pcell.strips) != device["ng"] + 1:
            raise RuntimeError(f"{device['name']}: the PCell drew {len(self.pcell.fingers)} gates and "
                               f"{len(self.pcell.strips)} contact strips for ng={device['ng']}")
        self.width = self.pcell.activ.width()
        self.height = self.pcell.activ.height()
        self.x = self.y = 0

    def place(self, top, x, y):
        self.x, self.y = x, y
        shift = db.Trans(x - self.pcell.activ.left, y - self.pcell.activ.bottom)
        top.insert(db.CellInstArray(self.pcell.cell.cell_index(), shift))

    def strips(self):
        """(x, net) of every source and drain strip, left to right; the PCell starts with a source."""
        nets = self.device["nets"]
        offset = self.x - self.pcell.activ.left
        return [(x + offset, nets["s"] if index % 2 == 0 else nets["d"]) for index, x in enumerate(self.pcell.strips)]

    def fingers(self):
        offset = self.x - self.pcell.activ.left
        return [(left + offset, right + offset) for left, right in self.pcell.fingers]

    def gate_x(self):
        left, right = self.fingers()[(len(self.pcell.fingers) - 1) // 2]
        return (left + right) // 2


class Ring:
    """A closed ring of ptap1 or ntap1 segments that abut and never overlap, with a Metal1 frame over its loop."""

    INSET = 90

    def __init__(self, layout, shapes, kind, box, width):
        self.layout, self.shapes = layout, shapes
        self.kind, self.width, self.box = kind, width, box
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        self.sides = {
            "bottom": db.Box(left, bottom, right, bottom + width),
            "top": db.Box(left, top - width, right, top),
            "left": db.Box(left, bottom + width, left + width, top - width),
            "right": db.Box(right - width, bottom + width, right, top - width),
        }

    def draw(self, top):
        inset = self.INSET
        for name, side in self.sides.items():
            tap = Pcell(self.layout, self.kind, {"w": um(side.width()), "l": um(side.height())})
            shift = db.Trans(side.left - tap.activ.left, side.bottom - tap.activ.bottom)
            top.insert(db.CellInstArray(tap.cell.cell_index(), shift))

            # Join the segments on Metal1, since the PCell's own metal stops short of its ends
            if name in ("top", "bottom"):
                self.shapes.box("Metal1", side.left + inset, side.bottom + inset, side.right - inset, side.top - inset)
            else:
                self.shapes.box("Metal1", side.left + inset, self.box.bottom + inset, side.right - inset, self.box.top - inset)

    def centre(self, name):
        side = self.sides[name]
        return side.center().x, side.center().y


class Capacitor:
    """A kit cmim placed with its MIM's lower left corner at (x, y); the top plate is TopMetal1, the bottom Metal5."""

    BRIDGE_OFFSET = 400

    def __init__(self, layout, entry):
        self.entry = entry
        params = {"w": um(entry["w"]), "l": um(entry["l"])}
        self.cell = layout.create_cell("cmim", LIBRARY, params)
        if self.cell is None:
            raise RuntimeError(f"the kit PCell {LIBRARY}.cmim is not available (is KLAYOUT_PATH set?)")
        mim = db.Region(self.cell.begin_shapes_rec(layout.layer(*MIM_LAYERS["MIM"])))
        if mim.is_empty():
            raise RuntimeError(f"the kit PCell cmim {params} drew no MIM")
        self.frame = mim.bbox()
        self.width, self.height = self.frame.width(), self.frame.height()
        if (self.width, self.height) != (entry["w"], entry["l"]):
            raise RuntimeError(f"{entry['name']}: the PCell drew a MIM of {self.width / 1000:g} x {self.height / 1000:g} um "
                               f"for w={entry['w'] / 1000:g} l={entry['l'] / 1000:g} um")
        self.x = self.y = 0

    def place(self, top, x, y):
        self.x, self.y = x, y
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(x - self.frame.left, y - self.frame.bottom)))

    def mim(self):
        return db.Box(self.x, self.y, self.x + self.width, self.y + self.height)

    def plate_vias(self, rules, count=5):
        """Heights of the Via4 cuts from the bottom plate down to its spine, about the plate's centre."""
        pitch = 2 * (rules["Vn_a"] + rules["Vn_b"])
        mim = self.mim()
        heights = [mim.center().y + (index - count // 2) * pitch for index in range(count)]
        return [y for y in heights if mim.bottom + pitch <= y <= mim.top - pitch] or [mim.center().y]

    def bridge(self, shapes, direction, x, y, rules):
        """TopMetal1 from the top plate out to a TopVia1 on a Metal5 island at (x, y); returns the height of its Via4."""
        mim = self.mim()
        dx, dy = direction
        offset = self.BRIDGE_OFFSET
        if dy:
            top_via, via4 = y - dy * offset, y + dy * offset
        else:
            top_via, via4 = y + offset, y - offset
        cut, over = rules["TV1_a"], rules["TV1_d"]
        half = rules["TM1_a"] // 2
        reach = cut // 2 + over

        # Bridge out of the plate
        if dx:
            inner = mim.center().x
            shapes.box("TopMetal1", min(inner, x + dx * reach), top_via - half, max(inner, x + dx * reach), top_via + half)
        else:
            inner = mim.center().y
            shapes.box("TopMetal1", x - half, min(inner, top_via + dy * reach), x + half, max(inner, top_via + dy * reach))
        shapes.centred("TopVia1", x, top_via, cut, cut)

        # Island under the cut, long enough for the Via4 beside it
        island = cut + 2 * rules["TV1_c"]
        shapes.box("Metal5", x - island // 2, min(top_via, via4) - island // 2, x + island // 2, max(top_via, via4) + island // 2)
        return via4
