# Column stage layout generator

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pathlib import Path

import klayout.db as db

import capacitors
import cmfb
import design as design_point
import ota
import rules as kit_rules
from devices import Ring, Shapes, write_gds
from routing import Router, up

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
METAL4_PIN = (50, 2)

# Space between the blocks and the ring, and between the channel and the blocks on either side of it
MARGIN = 1200
CHANNEL_MARGIN = 800
BLOCK_GAP = 3000

# Verticals on Metal4 keep this far apart centre to centre, and free ones are sought on this step. The rails end
# on the wide pads of ring stacks, so they keep further away.
CLEARANCE = 640
RAIL_CLEARANCE = 1000
RAILS = ("vdd", "vss")
STEP = 20

# The array's rows sit over the OTA and its buses over the channel, this far above the OTA's ring
BUS_OVER_CHANNEL = 600

DesignError = design_point.DesignError


def load(design_path):
    """The cds_column entry as {cell, ports, mos, instances}; raises DesignError on anything unusable."""
    entry = design_point.column_entry(design_path, "cds_column")
    mos = []
    try:
        cell, ports = str(entry["cell"]), [str(port) for port in entry["ports"]]
        instances = {str(instance["cell"]): dict(instance["pins"]) for instance in entry["instances"]}
        for device in entry["devices"]:
            name, model = str(device["name"]), device["model"]
            if model not in design_point.MODELS:
                raise ValueError(f"device {name} has model {model}")
            width, length, fingers = design_point.nm(device["w"]), design_point.nm(device["l"]), int(device["ng"])
            nets = {terminal: str(device[terminal]) for terminal in design_point.TERMINALS}
            if width % fingers or (width // fingers) % 10 or width // fingers < 300 or length < 130:
                raise ValueError(f"device {name} has w={device['w']} l={device['l']} ng={fingers}")
            if nets["b"] != design_point.RAILS[model]:
                raise ValueError(f"device {name} has its body on {nets['b']}")
            mos.append({"name": name, "model": model, "w": width, "l": length, "ng": fingers, "nets": nets})
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"design point {design_path}: the cds_column entry is garbled ({error})")
    for needed in ("ota", "cmfb", "cds_capacitors"):
        if needed not in instances:
            raise DesignError(f"design point {design_path}: cds_column has no instance of {needed}")
    return {"cell": cell, "ports": ports, "mos": mos, "instances": instances}


def copy_cell(layout, gds_path, name):
    """A copy of cell NAME of a GDS, with its whole tree, as a cell of LAYOUT."""
    if not Path(gds_path).is_file():
        raise RuntimeError(f"{gds_path} is missing (draw ota and cmfb first)")
    source = db.Layout()
    source.read(str(gds_path))
    cell = source.cell(name)
    if cell is None:
        raise RuntimeError(f"{gds_path} has no cell {name}")
    copy = layout.create_cell(name)
    copy.copy_tree(cell)
    return copy


def pins(layout, cell):
    """{net: [box]} of the Metal4 pins of a cell, in its own frame."""
    layer = layout.layer(*METAL4_PIN)
    boxes = [shape.box for shape in cell.shapes(layer).each(db.Shapes.SBoxes)]
    found = {}
    for shape in cell.shapes(layer).each(db.Shapes.STexts):
        point = shape.text.trans.disp
        for box in boxes:
            if box.contains(db.Point(point.x, point.y)):
                found.setdefault(shape.text.string, []).append(box)
    return found


class Verticals:
    """Metal4 verticals in the channel, each at its own x unless two share a net."""

    def __init__(self):
        self.taken = []

    @staticmethod
    def clearance(first, second):
        return RAIL_CLEARANCE if first in RAILS or second in RAILS else CLEARANCE

    def free(self, x, net):
        return all(abs(x - other) >= self.clearance(net, owner) or owner == net for other, owner in self.taken)

    def take(self, x, net):
        if not self.free(x, net):
            owner = next(owner for other, owner in self.taken
                         if abs(x - other) < self.clearance(net, owner) and owner != net)
            raise RuntimeError(f"{net} and {owner} need Metal4 verticals within {CLEARANCE / 1000:g} um of each other "
                               f"at x = {x / 1000:g} um")
        self.taken.append((x, net))

    def nearest(self, x, net, left, right):
        for step in range(0, 100000):
            for candidate in (x - step * STEP, x + step * STEP):
                if left <= candidate <= right and self.free(candidate, net):
                    return candidate
        raise RuntimeError(f"no free Metal4 vertical for {net} between {left / 1000:g} and {right / 1000:g} um")


def clear_of(metal4, box, spacing, what):
    """Fail where an extension BOX comes within SPACING of Metal4 of another net of a block."""
    own = metal4.interacting(db.Region(box))
    others = metal4 - own
    if not (others & db.Region(box.enlarged(spacing, spacing))).is_empty():
        raise RuntimeError(f"{what} crosses Metal4 of another net")


def draw(design_path, out_path):
    point = load(design_path)
    rules = kit_rules.load()
    folder = Path(out_path).parent
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(point["cell"])
    shapes = Shapes(layout, top)
    router = Router(shapes, rules)
    spacing = rules["Mn_b"]

    # Take the drawn blocks
    core = copy_cell(layout, folder / "ota.gds", "ota")
    control = copy_cell(layout, folder / "cmfb.gds", "cmfb")
    array, buses = capacitors.draw_into(layout, design_path, rules)
    core_box, control_box, array_box = core.bbox(), control.bbox(), array.bbox()
    core_pins, control_pins = pins(layout, core), pins(layout, control)

    # Plan the switches as cmfb does, one line of NMOS and one of PMOS
    devices = {device["name"]: device for device in point["mos"]}
    rows = [ota.Row(layout, entry, devices) for entry in cmfb.switch_rows(point)]
    nmos = next(ota.Line(row) for row in rows if row.model == NMOS)
    pmos = next(ota.Line(row) for row in rows if row.model == PMOS)
    for line in (nmos, pmos):
        line.plan(router)
    well_over_tap = rules["NW_e"]
    pmos_margin = ota.WELL_GAP + ota.TAP + well_over_tap + ota.WELL_TO_PTAP
    switch_width = max(nmos.width, pmos.width + 2 * pmos_margin)

    # Fix the ring's inner width from the widest of the three tiers
    inner = up(max(core_box.width(), array_box.width(),
                   switch_width + BLOCK_GAP + control_box.width()) + 2 * MARGIN, 20)
    left = ota.TAP
    centre = left + inner // 2

    # Place the OTA at the bottom, and the channel over it
    core_x = up(centre - core_box.width() // 2 - core_box.left)
    core_y = ota.TAP + MARGIN - core_box.bottom
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(core_x, core_y)))
    core_top = core_y + core_box.top
    channel_bottom = core_top + CHANNEL_MARGIN

    # Stack the array with its buses just over the OTA's ring
    lowest_bus = min(box.bottom for box in buses.values())
    array_y = up(core_top + BUS_OVER_CHANNEL - lowest_bus)
    array_x = up(centre - array_box.width() // 2 - array_box.left)
    if array_y + array_box.bottom < core_y + core_box.bottom:
        raise RuntimeError("the capacitor array is taller than the OTA it sits on")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(array_x, array_y)))
    bus_boxes = {net: box.moved(array_x, array_y) for net, box in buses.items()}

    # Collect the channel's nets from the blocks below and above it
    channel = {}
    verticals = Verticals()
    core_metal4 = db.Region(core.begin_shapes_rec(layout.layer(50, 0))).merged()
    for port, net in point["instances"]["ota"].items():
        for box in core_pins.get(port, []):
            x = core_x + box.center().x
            verticals.take(x, net)
            channel.setdefault(net, []).append(("core", x, core_y + box.top, box))
    if missing := [port for port in point["instances"]["ota"] if port not in core_pins]:
        raise RuntimeError(f"ota.gds has no Metal4 pin {', '.join(missing)}")

    # Place the switches left of the CMFB over the channel, spacing the tracks the nets need
    names = sorted(set(channel) | {net for device in point["mos"] for net in device["nets"].values()}
                   | set(point["instances"]["cmfb"].values()) | set(buses))
    # Keep the summing nodes' tracks between the rails, away from clocks and outputs
    crossing = crossing_nets(point, buses)
    quiet = [net for net in ("vss", "sump", "sumn", "vdd") if net in crossing]
    channel_nets = quiet + [net for net in names if net in crossing and net not in quiet]
    tracks = {net: channel_bottom + router.reach + index * router.pitch for index, net in enumerate(channel_nets)}
    channel_top = max(max(tracks.values()) + router.reach, max(box.top for box in bus_boxes.values()))
    block_bottom = max(channel_top + CHANNEL_MARGIN, array_y + array_box.top + rules["TM1_b"])
    switch_left = up(centre - (switch_width + BLOCK_GAP + control_box.width()) // 2)

    # Place the CMFB where none of its pins meets a vertical from below
    control_x = None
    for shift in range(0, 40000, STEP):
        x = switch_left + switch_width + BLOCK_GAP + shift - control_box.left
        if all(verticals.free(x + box.center().x, point["instances"]["cmfb"][port])
               for port, boxes in control_pins.items() if port in point["instances"]["cmfb"] for box in boxes):
            control_x = x
            break
    if control_x is None:
        raise RuntimeError("no place for the cmfb clear of the OTA's pins")
    control_y = block_bottom - control_box.bottom
    top.insert(db.CellInstArray(control.cell_index(), db.Trans(control_x, control_y)))
    control_metal4 = db.Region(control.begin_shapes_rec(layout.layer(50, 0))).merged()
    for port, net in point["instances"]["cmfb"].items():
        if port not in control_pins:
            raise RuntimeError(f"cmfb.gds has no Metal4 pin {port}")
        for box in control_pins[port]:
            x = control_x + box.center().x
            verticals.take(x, net)
            channel.setdefault(net, []).append(("control", x, control_y + box.bottom, box))

    # Stack the switch lines as cmfb does
    nmos.y = block_bottom + ota.TAP_TO_NMOS
    nmos_top = nmos.y + max(mos.height for mos in nmos.mos)
    ntap_bottom = up(max(nmos.bar_top() + 300, nmos_top + rules["NBL_e"] + well_over_tap + 100))
    pmos.y = max(up(ntap_bottom + ota.TAP + ota.WELL_GAP), nmos.next_y(router))
    stack_half = router.ring_pad()[1] // 2
    ntap_top = up(max(pmos.y + pmos.height + ota.WELL_GAP,
                      pmos.bar_top() + rules["Gat_d"] + 200,
                      pmos.gate_top(router) + router.reach + ota.STUB_CLEARANCE + stack_half - ota.TAP // 2) + ota.TAP)
    switch_centre = switch_left + switch_width // 2
    for line in (nmos, pmos):
        line.place(top, up(switch_centre - line.width // 2))
    half = up(pmos.width // 2 + ota.WELL_GAP + ota.TAP)
    ntap = Ring(layout, shapes, "ntap1", db.Box(switch_centre - half, ntap_bottom, switch_centre + half, ntap_top),
                ota.TAP)
    well = ntap.box.enlarged(well_over_tap, well_over_tap)
    shapes.box("NWell", well.left, well.bottom, well.right, well.top)
    for line in (nmos, pmos):
        ota.draw_line(line, shapes, router, rules)

    # Close the ring over the taller of the switches and the CMFB
    ring_top = up(max(well.top + ota.WELL_TO_PTAP, control_y + control_box.top + MARGIN) + ota.TAP, 20)
    ring = Ring(layout, shapes, "ptap1", db.Box(0, 0, inner + 2 * ota.TAP, ring_top), ota.TAP)

    # Give every switch net a spine clear of the verticals
    spines = {}
    for net in ["vss", "vdd"] + [port for port in point["ports"] if port in router.nets()] + router.nets():
        if net in spines:
            continue
        x = verticals.nearest(switch_centre, net, switch_left, switch_left + switch_width)
        verticals.take(x, net)
        spines[net] = x
    router.ring_stack("vss", spines["vss"], ring.centre("top")[1])
    router.ring_stack("vdd", spines["vdd"], ntap.centre("top")[1])

    # Drop each bus onto a vertical near the middle of the channel
    for net, box in bus_boxes.items():
        x = verticals.nearest(centre, net, box.left + 400, box.right - 400)
        verticals.take(x, net)
        channel.setdefault(net, []).append(("bus", x, box.center().y, box))

    # Draw the channel: a Metal3 track a net, the verticals and their cuts
    labels = {}
    for net in channel_nets:
        y = tracks[net]
        xs = [x for _, x, _, _ in channel.get(net, [])]
        if net in spines:
            xs.append(spines[net])
            router.reach_spine(net, y)
            router.cut("Via3", spines[net], y)
        if len(xs) < 2:
            raise RuntimeError(f"net {net} reaches the channel from one place only")
        shapes.box("Metal3", min(xs) - router.reach, y - router.wire // 2, max(xs) + router.reach, y + router.wire // 2)
        for source, x, end, box in channel.get(net, []):
            if source == "core":
                bottom, top_y = end - router.reach, y + router.reach
                extension = db.Box(x - router.wire // 2, bottom, x + router.wire // 2, top_y)
                clear_of(core_metal4, db.Box(box.left, box.top, box.right, core_box.top + 1),
                         spacing, f"the {net} pin of ota on its way up")
            elif source == "control":
                bottom, top_y = y - router.reach, end + router.reach
                extension = db.Box(x - router.wire // 2, bottom, x + router.wire // 2, top_y)
                clear_of(control_metal4, db.Box(box.left, control_box.bottom - 1, box.right, box.bottom),
                         spacing, f"the {net} pin of cmfb on its way down")
            else:
                bottom, top_y = min(y, end) - router.reach, max(y, end) + router.reach
                extension = db.Box(x - router.wire // 2, bottom, x + router.wire // 2, top_y)
                shapes.centred("Via4", x, end, router.via, router.via)
            if extension.height() < router.min_length:
                extension = db.Box(extension.left, extension.bottom, extension.right, extension.bottom + router.min_length)
            shapes.box("Metal4", extension.left, extension.bottom, extension.right, extension.top)
            router.cut("Via3", x, y)
            labels.setdefault(net, extension)

    # Reach the pins of nets that cross no channel, for their labels
    for port, net in point["instances"]["ota"].items():
        if net not in channel_nets and net in point["ports"]:
            box = core_pins[port][0]
            x = core_x + box.center().x
            clear_of(core_metal4, db.Box(box.left, box.top, box.right, core_box.top + 1), spacing,
                     f"the {net} pin of ota on its way up")
            extension = db.Box(x - router.wire // 2, core_y + box.top - router.reach, x + router.wire // 2,
                               core_top + router.min_length)
            shapes.box("Metal4", extension.left, extension.bottom, extension.right, extension.top)
            verticals.take(x, net)
            labels.setdefault(net, extension)
    for port, net in point["instances"]["cmfb"].items():
        if net not in channel_nets and net in point["ports"] and net not in spines:
            box = control_pins[port][0]
            x = control_x + box.center().x
            clear_of(control_metal4, db.Box(box.left, control_box.bottom - 1, box.right, box.bottom), spacing,
                     f"the {net} pin of cmfb on its way down")
            extension = db.Box(x - router.wire // 2, control_y + control_box.bottom - router.min_length,
                               x + router.wire // 2, control_y + box.bottom + router.reach)
            shapes.box("Metal4", extension.left, extension.bottom, extension.right, extension.top)
            labels.setdefault(net, extension)
    boxes = router.finish(spines)

    # Label the ports, and vbn for the benches' probes
    for net in point["ports"] + ["vbn"]:
        box = boxes.get(net) or labels.get(net)
        if box is None:
            raise RuntimeError(f"cds_column port {net} reaches no metal of the top cell")
        shapes.pin("Metal4", box, net)
    ring.draw(top)
    ntap.draw(top)

    write_gds(layout, out_path)
    box = top.dbbox()
    print(f"layout: wrote {out_path}, ota, cmfb, {len(buses)} buses of the array and {len(point['mos'])} switches, "
          f"{box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")


def crossing_nets(point, buses):
    """Nets that two or more of the blocks share, or that the switches share with a block below the channel."""
    blocks = {
        "ota": set(point["instances"]["ota"].values()),
        "cmfb": set(point["instances"]["cmfb"].values()),
        "array": set(buses),
        "switches": {net for device in point["mos"] for net in device["nets"].values()},
    }
    counts = {}
    for nets in blocks.values():
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    return {net for net, count in counts.items() if count > 1}


if "design" in globals():
    try:
        draw(design, out)  # noqa: F821 (set by klayout -rd)
    except (DesignError, kit_rules.KitError, RuntimeError) as error:
        print(f"layout: error: {error}")
        sys.exit(1)
