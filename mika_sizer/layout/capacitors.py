# Capacitor array layout generator

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import design as design_point
import rules as kit_rules
from devices import MIM_LAYERS, Capacitor, Shapes, write_gds

CAPACITOR = "cap_cmim"
TOP_LAYERS = {"TopVia2": (133, 0), "TopMetal2": (134, 0)}

# Gaps between MIM plates. A column gap holds the Metal5 lead of the lower unit's bottom plate between the two
# bottom plates, and the row gap keeps the bottom plates of the two rows apart. Both keep 0.6 um of Metal5 space
# (M5.f), since the plates are wider than 5 um.
COLUMN_GAP = 2900
ROW_GAP = 1860

# Leads. Every unit sends both plates up to the buses over the array, on TopMetal1 leads four to a column pitch.
# The lower unit's top plate climbs over the upper unit on TopMetal2, and its bottom plate on Metal5 in the gap.
LEAD_WIDTH = 1900
LEAD_PITCH = 3540
GAP_LEAD_WIDTH = 400
BUS_WIDTH = 660
BUS_PITCH = 1000

# Buses run the whole width of the array, and two neighbours 1 um apart couple by about 20 fF, 2 % of a 1 pF
# capacitor. The top-plate buses are therefore grouped apart from the bottom-plate buses, so that a summing node
# only neighbours another summing node or a switched half, which load the loop alike, and every top-plate lead
# crosses all of the bottom-plate buses, whose couplings cancel between the two sides.
GROUP_GAP = 3000
TOP_ORDER = ("halfp_top", "sump", "sumn", "halfn_top")


DesignError = design_point.DesignError


def load(path):
    """The cds_capacitors entry as {cell, ports, order, units by name}; raises DesignError on anything unusable."""
    entry = design_point.column_entry(path, "cds_capacitors")
    try:
        cell, ports, order = str(entry["cell"]), [str(port) for port in entry["ports"]], entry["order"]
        units = {}
        for device in entry["devices"]:
            if device["model"] != CAPACITOR:
                raise ValueError(f"device {device['name']} has model {device['model']}")
            name = str(device["name"])
            units[name] = {"name": name, "w": design_point.nm(device["w"]), "l": design_point.nm(device["l"]),
                           "plus": str(device["plus"]), "minus": str(device["minus"])}
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"design point {path}: the cds_capacitors entry is garbled ({error})")
    if not isinstance(order, list) or len(order) != 2 or not all(isinstance(row, list) for row in order):
        raise DesignError(f"design point {path}: the array order is not two rows")
    if len(order[0]) != len(order[1]) or not order[0]:
        raise DesignError(f"design point {path}: the two rows of the array differ in length")
    placed = [name for row in order for name in row]
    if sorted(placed) != sorted(units):
        raise DesignError(f"design point {path}: the array order and the devices of cds_capacitors differ")
    sizes = {(unit["w"], unit["l"]) for unit in units.values()}
    if len(sizes) != 1:
        raise DesignError(f"design point {path}: the units of cds_capacitors differ in size")
    nets = {net for unit in units.values() for net in (unit["plus"], unit["minus"])}
    if nets != set(ports):
        raise DesignError(f"design point {path}: the units of cds_capacitors connect {', '.join(sorted(nets))}, "
                          f"not its ports")
    return {"cell": cell, "ports": ports, "order": order, "units": units}


class Array:
    """Two rows of units with their leads and one Metal5 bus for every net above them."""

    def __init__(self, layout, point, rules):
        self.layout, self.point, self.rules = layout, point, rules
        self.cell = layout.create_cell(point["cell"])
        self.shapes = Shapes(layout, self.cell)
        self.shapes.index.update({name: layout.layer(*number) for name, number in {**MIM_LAYERS, **TOP_LAYERS}.items()})
        width, height = next(iter(point["units"].values()))["w"], next(iter(point["units"].values()))["l"]
        self.unit = width, height
        self.pitch = width + COLUMN_GAP
        self.quarter = self.pitch // 4 // 10 * 10
        if self.quarter < LEAD_PITCH:
            raise DesignError(f"a unit of {width / 1000:g} um leaves no room for four leads a column")
        self.buses = {}

    def lead_x(self, column, which):
        """x of a lead in a column: the lower unit's top plate, the upper's bottom and top plates, the gap lead."""
        left = column * self.pitch - COLUMN_GAP // 2
        return left + self.quarter * {"lower top": 1, "upper bottom": 2, "upper top": 3}[which] if which != "gap" \
            else column * self.pitch + self.unit[0] + COLUMN_GAP // 2

    def draw(self):
        rules, shapes = self.rules, self.shapes
        width, height = self.unit
        rows = self.point["order"]
        lower_y, upper_y = 0, height + ROW_GAP
        enclosure = rules["Mim_c"]

        # Place the units, the upper row first in the design point
        leads = []
        for column in range(len(rows[0])):
            x = column * self.pitch
            lower = Capacitor(self.layout, self.point["units"][rows[1][column]])
            upper = Capacitor(self.layout, self.point["units"][rows[0][column]])
            lower.place(self.cell, x, lower_y)
            upper.place(self.cell, x, upper_y)
            leads.append((column, lower, upper))

        # Start every lead above the upper row, clear of its TopMetal1 plate
        plate_top = upper_y + height - 130
        landing = plate_top + rules["TM1_b"] + LEAD_WIDTH // 2 + 60
        bus_bottom = landing + 310 + rules["Mn_e"] + 60
        units = self.point["units"].values()
        plates = sorted({unit["minus"] for unit in units})
        tops = {unit["plus"] for unit in units}
        tops = [net for net in TOP_ORDER if net in tops] + sorted(tops - set(TOP_ORDER))
        y = bus_bottom + BUS_WIDTH // 2
        for group in (plates, tops):
            for net in group:
                self.buses[net] = y
                y += BUS_PITCH
            y += GROUP_GAP - BUS_PITCH

        ends = []
        for column, lower, upper in leads:
            x_lower_top = self.lead_x(column, "lower top")
            x_upper_bottom = self.lead_x(column, "upper bottom")
            x_upper_top = self.lead_x(column, "upper top")
            x_gap = self.lead_x(column, "gap")

            # Lower top plate: TopVia2 up onto TopMetal2 over the upper unit, then down to TopMetal1
            mid = lower_y + height // 2
            shapes.centred("TopVia2", x_lower_top, mid, rules["TV2_a"], rules["TV2_a"])
            shapes.box("TopMetal2", x_lower_top - rules["TM2_a"] // 2, mid - rules["TM2_a"] // 2,
                       x_lower_top + rules["TM2_a"] // 2, landing + rules["TM2_a"] // 2)
            shapes.centred("TopVia2", x_lower_top, landing, rules["TV2_a"], rules["TV2_a"])
            ends.append((lower.entry["plus"], x_lower_top, landing - LEAD_WIDTH // 2))

            # Lower bottom plate: Metal5 out to the gap and up beside the upper unit
            shapes.box("Metal5", column * self.pitch + width + enclosure - 100, mid - 310, x_gap + GAP_LEAD_WIDTH // 2, mid + 310)
            shapes.box("Metal5", x_gap - GAP_LEAD_WIDTH // 2, mid - 310, x_gap + GAP_LEAD_WIDTH // 2, landing)
            self.top_via(x_gap, landing)
            ends.append((lower.entry["minus"], x_gap, landing - LEAD_WIDTH // 2))

            # Upper bottom plate: Metal5 straight up from the plate
            shapes.box("Metal5", x_upper_bottom - 310, upper_y + height, x_upper_bottom + 310, landing + 310)
            self.top_via(x_upper_bottom, landing)
            ends.append((upper.entry["minus"], x_upper_bottom, landing - LEAD_WIDTH // 2))

            # Upper top plate: TopMetal1 straight out of the plate
            ends.append((upper.entry["plus"], x_upper_top, upper_y + height - 1000))

        # Run each lead up to its bus and drop onto it
        for net, x, bottom in ends:
            bus = self.buses[net]
            shapes.box("TopMetal1", x - LEAD_WIDTH // 2, bottom, x + LEAD_WIDTH // 2, bus + LEAD_WIDTH // 2)
            self.top_via(x, bus)

        # Draw the buses across every lead
        xs = [x for _, x, _ in ends]
        self.left, self.right = min(xs) - LEAD_WIDTH // 2, max(xs) + LEAD_WIDTH // 2
        boxes = {}
        for net, y in self.buses.items():
            boxes[net] = db.Box(self.left, y - BUS_WIDTH // 2, self.right, y + BUS_WIDTH // 2)
            shapes.box("Metal5", *(boxes[net].left, boxes[net].bottom, boxes[net].right, boxes[net].top))
            shapes.pin("Metal5", boxes[net], net)
        return boxes

    def top_via(self, x, y):
        """A TopVia1 from Metal5 to TopMetal1 with the Metal5 pad under it."""
        cut = self.rules["TV1_a"]
        self.shapes.centred("TopVia1", x, y, cut, cut)
        self.shapes.centred("Metal5", x, y, cut + 2 * self.rules["TV1_c"], cut + 2 * self.rules["TV1_c"])


def draw_into(layout, design_path, rules=None):
    """Draw the array as a cell of LAYOUT; returns the cell and its bus boxes by net."""
    point = load(design_path)
    array = Array(layout, point, rules or kit_rules.load())
    boxes = array.draw()
    return array.cell, boxes


def draw(design_path, out_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell, boxes = draw_into(layout, design_path)

    write_gds(layout, out_path)
    box = cell.dbbox()
    print(f"layout: wrote {out_path}, {len(boxes)} buses, {box.width():.2f} x {box.height():.2f} um = "
          f"{box.width() * box.height():.0f} um2")


if "design" in globals():
    try:
        draw(design, out)  # noqa: F821 (set by klayout -rd)
    except (DesignError, kit_rules.KitError, RuntimeError) as error:
        print(f"layout: error: {error}")
        sys.exit(1)
