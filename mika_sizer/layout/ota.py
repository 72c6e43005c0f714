# OTA layout generator

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import design as design_point
import rules as kit_rules
from devices import Mos, Ring, Shapes
from routing import Router, up

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
DEVICE_GAP = 280
TAP = 780
TAP_TO_NMOS = 400
WELL_GAP = 500
WELL_TO_PTAP = 400
GATE_BAR = (180, 500)
GATE_METAL = (200, 520)
GATE_VIA = 360
GATE_TRACK = 440
STUB_CLEARANCE = 220

# The layout check splits a band of devices into rows at gaps over 1 um, so rows sharing a line keep 1.5 um apart
ROW_GAP = 1500


class Row:
    def __init__(self, layout, entry, devices):
        self.name, self.model = entry["name"], entry["model"]
        self.mos = [Mos(layout, devices[unit]) for unit in entry["units"]]
        self.width = sum(mos.width for mos in self.mos) + DEVICE_GAP * (len(self.mos) - 1)
        self.shared = not self.name.startswith("pair")


class Line:
    """Rows of one model side by side on one set of tracks."""

    def __init__(self, row):
        self.rows = [row]
        self.model = row.model
        self.rail = design_point.RAILS[self.model]
        self.y = self.height = 0

    @property
    def width(self):
        return sum(row.width for row in self.rows) + ROW_GAP * (len(self.rows) - 1)

    @property
    def mos(self):
        return [mos for row in self.rows for mos in row.mos]

    def plan(self, router):
        nets = self.mos
        self.sd_nets = ordered({net for mos in nets for net in (mos.device["nets"]["s"], mos.device["nets"]["d"])}, self.rail)
        self.gate_nets = ordered({mos.device["nets"]["g"] for mos in nets}, self.rail)
        self.edge = router.m2_pad[1] // 2 + 5
        tallest = max(mos.height for mos in nets)
        self.height = up(max(tallest, 2 * self.edge + (len(self.sd_nets) - 1) * router.pitch))

    def place(self, top, x):
        for row in self.rows:
            for mos in row.mos:
                mos.place(top, x, self.y)
                x += mos.width + DEVICE_GAP
            x += ROW_GAP - DEVICE_GAP

    def sd_track(self, net, router):
        return self.y + self.edge + self.sd_nets.index(net) * router.pitch

    def gate_track(self, net, router):
        return self.y + self.height + GATE_TRACK + self.gate_nets.index(net) * router.pitch

    def gate_top(self, router):
        return self.gate_track(self.gate_nets[-1], router)

    def next_y(self, router):
        return up(self.gate_top(router) + router.reach + STUB_CLEARANCE)

    def bar_top(self):
        return self.y + self.height + GATE_BAR[1]


def ordered(nets, rail):
    return [rail] * (rail in nets) + sorted(nets - {rail})


def pack(rows, limit):
    """Lines of rows in the given order; a row other than the input pair joins the first line it fits beside."""
    lines = []
    for row in rows:
        for line in lines:
            if row.shared and all(other.shared for other in line.rows) and line.width + ROW_GAP + row.width <= limit:
                line.rows.append(row)
                break
        else:
            lines.append(Line(row))
    return lines


def draw(design_path, out_path):
    point = design_point.load(design_path)
    rules = kit_rules.load()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(point["cell"])
    shapes = Shapes(layout, top)
    router = Router(shapes, rules)

    # Pack the rows into lines no wider than the widest row allows
    rows = [Row(layout, entry, point["devices"]) for entry in design_point.ordered_rows(point)]
    well_over_tap = rules["NW_e"]
    nmos_margin = TAP_TO_NMOS
    pmos_margin = WELL_GAP + TAP + well_over_tap + WELL_TO_PTAP
    widest = {model: max((row.width for row in rows if row.model == model), default=0) for model in (NMOS, PMOS)}
    inner = up(max(widest[NMOS] + 2 * nmos_margin, widest[PMOS] + 2 * pmos_margin if widest[PMOS] else 0), 20)
    nmos = pack([row for row in rows if row.model == NMOS], inner - 2 * nmos_margin)
    pmos = pack([row for row in rows if row.model == PMOS], inner - 2 * pmos_margin)
    lines = nmos + pmos
    for line in lines:
        line.plan(router)

    # Stack the lines bottom up
    y = TAP + TAP_TO_NMOS
    for line in nmos:
        line.y = y
        y = line.next_y(router)
    if pmos:
        last = nmos[-1] if nmos else None
        ntap_bottom = up(last.bar_top() + 300) if last else TAP + WELL_TO_PTAP + well_over_tap
        y = up(ntap_bottom + TAP + WELL_GAP)
        if last:
            y = max(y, last.next_y(router))
        for line in pmos:
            line.y = y
            y = line.next_y(router)
        last = pmos[-1]
        stack_half = router.ring_pad()[1] // 2
        ntap_top = up(max(last.y + last.height + WELL_GAP,
                          last.bar_top() + rules["Gat_d"] + 200,
                          last.gate_top(router) + router.reach + STUB_CLEARANCE + stack_half - TAP // 2) + TAP)
        ptap_top = up(ntap_top + well_over_tap + WELL_TO_PTAP + TAP)
    else:
        ptap_top = up(nmos[-1].bar_top() + TAP_TO_NMOS + TAP)

    # Centre the lines and draw the rings
    centre = TAP + inner // 2
    for line in lines:
        line.place(top, up(centre - line.width // 2))
    ptap = Ring(layout, shapes, "ptap1", db.Box(0, 0, inner + 2 * TAP, ptap_top), TAP)
    if pmos:
        half = up(max(line.width for line in pmos) // 2 + WELL_GAP + TAP)
        ntap = Ring(layout, shapes, "ntap1", db.Box(centre - half, ntap_bottom, centre + half, ntap_top), TAP)
        well = ntap.box.enlarged(well_over_tap, well_over_tap)
        shapes.box("NWell", well.left, well.bottom, well.right, well.top)

    # Wire every line
    for line in lines:
        draw_line(line, shapes, router, rules)

    # Place the spines and tie the rails
    nets = router.nets()
    ports = [port for port in point["ports"] if port in nets]
    order = ports + [net for net in nets if net not in ports]
    core = max(line.width for line in lines)
    left, right = centre - core // 2 + 300, centre + core // 2 - 300
    step = max(router.pitch, (right - left) // max(len(order) - 1, 1) // 10 * 10)
    spines = {net: left + index * step for index, net in enumerate(order)}
    if "vss" in spines:
        router.ring_stack("vss", spines["vss"], ptap.centre("bottom")[1])
    if pmos and "vdd" in spines:
        router.ring_stack("vdd", spines["vdd"], ntap.centre("top")[1])
    boxes = router.finish(spines)

    # Label the ports
    missing = [port for port in point["ports"] if port not in boxes]
    if missing:
        raise RuntimeError(f"ports with no device: {', '.join(missing)}")
    for port in point["ports"]:
        shapes.pin("Metal4", boxes[port], port)

    ptap.draw(top)
    if pmos:
        ntap.draw(top)

    # Write under a temporary name
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    partial = out_path + ".partial.gds"
    layout.write(partial)
    os.replace(partial, out_path)
    box = top.dbbox()
    print(f"layout: wrote {out_path}, {len([mos for line in lines for mos in line.mos])} devices in {len(rows)} rows "
          f"on {len(lines)} lines, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")


def draw_line(line, shapes, router, rules):
    top = line.y + line.height
    contact, cover = rules["Cnt_a"], rules["Cnt_d"]
    gates = {}
    for mos in line.mos:
        fingers = mos.fingers()
        activ_top = mos.y + mos.height

        # Stretch strips and fingers to the line's height
        for x, net in mos.strips():
            if activ_top < top:
                shapes.box("Metal1", x - 80, activ_top - 100, x + 80, top)
            router.strip_stack(net, x, line.sd_track(net, router))
        for left, right in fingers:
            shapes.box("GatPoly", left, activ_top, right, top + GATE_BAR[1])

        # Draw the gate bar with one contact a finger
        centres = [(left + right) // 2 for left, right in fingers]
        bar_left = min(fingers[0][0], centres[0] - contact // 2 - cover)
        bar_right = max(fingers[-1][1], centres[-1] + contact // 2 + cover)
        shapes.box("GatPoly", bar_left, top + GATE_BAR[0], bar_right, top + GATE_BAR[1])
        for x in centres:
            shapes.centred("Cont", x, top + 340, contact, contact)
        shapes.box("Metal1", centres[0] - 145, top + GATE_METAL[0], centres[-1] + 145, top + GATE_METAL[1])
        net = mos.device["nets"]["g"]
        x = mos.gate_x()
        router.gate_stub(x, top + GATE_VIA, line.gate_track(net, router))
        gates.setdefault(net, []).append(x)

    # Collect the tracks of the line
    for net in line.sd_nets:
        xs = [x for mos in line.mos for x, strip_net in mos.strips() if strip_net == net]
        router.track(net, line.sd_track(net, router), xs)
    for net, xs in gates.items():
        router.track(net, line.gate_track(net, router), xs)


if "design" in globals():
    try:
        draw(design, out)  # noqa: F821 (set by klayout -rd)
    except (design_point.DesignError, kit_rules.KitError, RuntimeError) as error:
        print(f"layout: error: {error}")
        sys.exit(1)
