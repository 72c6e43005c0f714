# OTA layout generator

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import design as design_point
import rules as kit_rules
from devices import Mos, Ring, Shapes
from routing import Router, up

DEVICE_GAP = 280
TAP = 780
TAP_TO_NMOS = 400
NBL_SIDE = 240
GATE_BAR = (180, 500)
GATE_METAL = (200, 520)
GATE_VIA = 360
GATE_TRACK = 560
STUB_CLEARANCE = 360


class Row:
    def __init__(self, layout, entry, devices):
        self.name, self.model = entry["name"], entry["model"]
        self.rail = design_point.RAILS[self.model]
        self.mos = [Mos(layout, devices[unit]) for unit in entry["units"]]
        self.width = sum(mos.width for mos in self.mos) + DEVICE_GAP * (len(self.mos) - 1)
        self.sd_nets = ordered({net for mos in self.mos for net in (mos.device["nets"]["s"], mos.device["nets"]["d"])},
                               self.rail)
        self.gate_nets = ordered({mos.device["nets"]["g"] for mos in self.mos}, self.rail)
        self.x = self.y = self.height = 0

    def plan(self, router):
        tallest = max(mos.height for mos in self.mos)
        edge = router.m2_pad[1] // 2 + 5
        self.height = up(max(tallest, 2 * edge + (len(self.sd_nets) - 1) * router.pitch))
        self.edge = edge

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


def draw(design_path, out_path):
    point = design_point.load(design_path)
    rules = kit_rules.load()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(point["cell"])
    shapes = Shapes(layout, top)
    router = Router(shapes, rules)

    # Build the rows
    rows = [Row(layout, entry, point["devices"]) for entry in design_point.ordered_rows(point)]
    for row in rows:
        row.plan(router)
    nmos = [row for row in rows if row.model == "sg13_lv_nmos"]
    pmos = [row for row in rows if row.model == "sg13_lv_pmos"]
    core = max(row.width for row in rows)
    nbl_gap = NBL_SIDE + rules["NBL_f"]
    nmos_to_nbl = NBL_SIDE + rules["NBL_e"]

    # Stack the rows bottom up
    y = TAP + TAP_TO_NMOS
    for row in nmos:
        row.y = y
        y = row.next_y(router)
    ntap_box = None
    if pmos:
        last = nmos[-1] if nmos else None
        ntap_bottom = up(last.y + last.height + nmos_to_nbl) if last else TAP + nbl_gap
        y = up(ntap_bottom + TAP + nbl_gap)
        if last:
            y = max(y, last.next_y(router))
        for row in pmos:
            row.y = y
            y = row.next_y(router)
        last = pmos[-1]
        stack_half = router.ring_pad()[1] // 2
        ntap_top = up(max(last.y + last.height + nbl_gap,
                          last.bar_top() + rules["Gat_d"] + 200,
                          last.gate_top(router) + router.reach + STUB_CLEARANCE + stack_half - TAP // 2) + TAP)
        ptap_top = up(ntap_top + nbl_gap + TAP)
    else:
        ptap_top = up(nmos[-1].bar_top() + TAP_TO_NMOS + TAP)

    # Place the rows about one centre line
    pmos_margin = (nbl_gap + TAP + NBL_SIDE + rules["NBL_f"]) if pmos else 0
    nmos_margin = TAP_TO_NMOS
    inner = max(max((row.width for row in nmos), default=0) + 2 * nmos_margin,
                max((row.width for row in pmos), default=0) + 2 * pmos_margin)
    inner = up(inner, 20)
    centre = TAP + inner // 2
    for row in rows:
        x = up(centre - row.width // 2)
        row.x = x
        for mos in row.mos:
            mos.place(top, x, row.y)
            x += mos.width + DEVICE_GAP
    ptap = Ring(layout, shapes, "ptap1", db.Box(0, 0, inner + 2 * TAP, ptap_top), TAP)
    if pmos:
        half = max(row.width for row in pmos) // 2 + nbl_gap + TAP
        ntap_box = db.Box(centre - up(half), ntap_bottom, centre + up(half), ntap_top)
        ntap = Ring(layout, shapes, "ntap1", ntap_box, TAP)
        well = ntap_box.enlarged(NBL_SIDE, NBL_SIDE)
        shapes.box("NWell", well.left, well.bottom, well.right, well.top)

    # Wire every row
    for row in rows:
        draw_row(row, shapes, router)

    # Spines and rails
    nets = router.nets()
    ports = [port for port in point["ports"] if port in nets]
    order = ports + [net for net in nets if net not in ports]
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
    print(f"layout: wrote {out_path}, {sum(len(row.mos) for row in rows)} devices in {len(rows)} rows, "
          f"{box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")


def draw_row(row, shapes, router):
    top = row.y + row.height
    gates = {}
    for mos in row.mos:
        fingers = mos.fingers()
        activ_top = mos.y + mos.height

        # Stretch strips and fingers to the row's height
        for x, net in mos.strips():
            if activ_top < top:
                shapes.box("Metal1", x - 80, activ_top - 100, x + 80, top)
            router.strip_stack(net, x, row.sd_track(net, router))
        for left, right in fingers:
            shapes.box("GatPoly", left, activ_top, right, top + GATE_BAR[1])

        # Gate bar with one contact a finger
        centres = [(left + right) // 2 for left, right in fingers]
        contact = 160
        bar_left = min(fingers[0][0], centres[0] - contact // 2 - 70)
        bar_right = max(fingers[-1][1], centres[-1] + contact // 2 + 70)
        shapes.box("GatPoly", bar_left, top + GATE_BAR[0], bar_right, top + GATE_BAR[1])
        for x in centres:
            shapes.centred("Cont", x, top + 340, contact, contact)
        shapes.box("Metal1", centres[0] - 145, top + GATE_METAL[0], centres[-1] + 145, top + GATE_METAL[1])
        net = mos.device["nets"]["g"]
        x = mos.gate_x()
        router.gate_stub(x, top + GATE_VIA, row.gate_track(net, router))
        gates.setdefault(net, []).append(x)

    # Tracks of the row
    for net in row.sd_nets:
        xs = [x for mos in row.mos for x, strip_net in mos.strips() if strip_net == net]
        router.track(net, row.sd_track(net, router), xs)
    for net, xs in gates.items():
        router.track(net, row.gate_track(net, router), xs)


if __name__ == "__main__" or "design" in globals():
    try:
        draw(design, out)  # noqa: F821 (set by klayout -rd)
    except (design_point.DesignError, kit_rules.KitError, RuntimeError) as error:
        print(f"layout: error: {error}")
        sys.exit(1)
