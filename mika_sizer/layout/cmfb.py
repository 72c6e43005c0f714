# CMFB layout generator

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import json
from pathlib import Path

import klayout.db as db

import design as design_point
import ota
import rules as kit_rules
from devices import MIM_LAYERS, Capacitor, Ring, Shapes
from routing import Router, up

CAPACITOR = "cap_cmim"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Capacitors by grid column and row: each Cc pair and each Cs pair sits on a diagonal, so both pairs share the
# array's centre
GRID = {"CCP": (0, 1), "CSN": (1, 1), "CSP": (0, 0), "CCN": (1, 0)}

# MIM to MIM in both directions. A top-plate bridge, its TopVia1 and its Metal5 island sit in the gap, and the
# bridge must keep TopMetal1 spacing (1.64 um) from the next plate, which needs 3.82 um.
CAPACITOR_GAP = 4000
ARRAY_MARGIN = 300

# Spines of the bottom plates sit this far from their column's centre, or a quarter of the plate's width
PLATE_SPINE = 2500
SPINE_STEP = 420
# The rail stacks are 0.7 um wide on Metal2 to Metal4, so other spines keep this far from a rail's spine
RAIL_CLEARANCE = 1000
SPINE_CLEARANCE = 840


DesignError = design_point.DesignError


def load(path):
    """The cmfb entry of a design point as {cell, ports, mos, capacitors}; raises DesignError on anything unusable."""
    path = Path(path)
    data = design_point.read(path)
    entry = data.get("cmfb") if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise DesignError(f"design point {path} has no 'cmfb' entry")
    for key in ("cell", "ports", "devices"):
        if key not in entry:
            raise DesignError(f"design point {path}: cmfb has no '{key}'")
    if not isinstance(entry["ports"], list) or not all(isinstance(port, str) for port in entry["ports"]):
        raise DesignError(f"design point {path}: cmfb 'ports' is not a list of names")

    # Check every device
    mos, capacitors = [], {}
    for device in entry["devices"]:
        try:
            name, model = str(device["name"]), device["model"]
            if model == CAPACITOR:
                width, length = design_point.nm(device["w"]), design_point.nm(device["l"])
                plus, minus = str(device["plus"]), str(device["minus"])
            else:
                width, length, fingers = design_point.nm(device["w"]), design_point.nm(device["l"]), int(device["ng"])
                nets = {terminal: str(device[terminal]) for terminal in design_point.TERMINALS}
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"design point {path}: cmfb device entry {device!r:.60} is garbled ({error})")
        if model == CAPACITOR:
            if name not in GRID:
                raise DesignError(f"design point {path}: cmfb capacitor {name} is none of {', '.join(GRID)}")
            if width < 1140 or length < 1140:
                raise DesignError(f"design point {path}: cmfb capacitor {name} is {width / 1000:g} x {length / 1000:g} um, "
                                  "under the 1.14 um MIM width")
            capacitors[name] = {"name": name, "w": width, "l": length, "plus": plus, "minus": minus}
            continue
        if model not in design_point.MODELS:
            raise DesignError(f"design point {path}: cmfb device {name} has model {model}")
        if fingers < 1 or length < 130 or length % 10 or width <= 0:
            raise DesignError(f"design point {path}: cmfb device {name} has w={device['w']} l={device['l']} ng={fingers}")
        if width % fingers or (width // fingers) % 10 or width // fingers < 300:
            raise DesignError(f"design point {path}: cmfb device {name} has a finger width of "
                              f"{width / fingers / 1000:g} um (w/ng must be a multiple of 10 nm and at least 0.3 um)")
        if nets["b"] != design_point.RAILS[model]:
            raise DesignError(f"design point {path}: cmfb device {name} has its body on {nets['b']}")
        mos.append({"name": name, "model": model, "w": width, "l": length, "ng": fingers, "nets": nets})
    if missing := sorted(set(GRID) - set(capacitors)):
        raise DesignError(f"design point {path}: cmfb has no capacitor {', '.join(missing)}")
    return {"cell": str(entry["cell"]), "ports": list(entry["ports"]), "mos": mos, "capacitors": capacitors}


def switch_rows(point):
    """One row of NMOS in their given order and one of PMOS, each below or above its transmission-gate partner."""
    nmos = [device for device in point["mos"] if device["model"] == NMOS]
    pmos = [device for device in point["mos"] if device["model"] == PMOS]
    ordered = []
    for device in nmos:
        ends = {device["nets"]["d"], device["nets"]["s"]}
        partner = next((other for other in pmos if other not in ordered
                        and {other["nets"]["d"], other["nets"]["s"]} == ends), None)
        if partner:
            ordered.append(partner)
    ordered += [device for device in pmos if device not in ordered]
    rows = []
    for model, devices in ((NMOS, nmos), (PMOS, ordered)):
        if devices:
            rows.append({"name": f"switches_{design_point.MODELS[model]}", "model": model,
                         "units": [device["name"] for device in devices]})
    return rows


def draw(design_path, out_path):
    point = load(design_path)
    rules = kit_rules.load()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(point["cell"])
    shapes = Shapes(layout, top)
    shapes.index.update({name: layout.layer(*number) for name, number in MIM_LAYERS.items()})
    router = Router(shapes, rules)

    # Plan one line of NMOS switches and one of PMOS
    devices = {device["name"]: device for device in point["mos"]}
    rows = [ota.Row(layout, entry, devices) for entry in switch_rows(point)]
    nmos = [ota.Line(row) for row in rows if row.model == NMOS]
    pmos = [ota.Line(row) for row in rows if row.model == PMOS]
    if not nmos or not pmos:
        raise RuntimeError("cmfb needs NMOS and PMOS switches")
    lines = nmos + pmos
    for line in lines:
        line.plan(router)

    # Size the capacitor array
    capacitors = {name: Capacitor(layout, entry) for name, entry in point["capacitors"].items()}
    enclosure = rules["Mim_c"]
    column = [max(capacitors[name].width for name in GRID if GRID[name][0] == index) for index in (0, 1)]
    row_height = [max(capacitors[name].height for name in GRID if GRID[name][1] == index) for index in (0, 1)]
    array_width = sum(column) + CAPACITOR_GAP + 2 * enclosure
    array_height = sum(row_height) + CAPACITOR_GAP + 2 * enclosure

    # Stack the lines bottom up, as the OTA does
    well_over_tap = rules["NW_e"]
    line = nmos[0]
    line.y = ota.TAP + ota.TAP_TO_NMOS

    # The ntap1 PCell draws nBuLay as far out as its well, which must keep NBL.e from the NMOS diffusion
    nmos_top = line.y + max(mos.height for mos in line.mos)
    ntap_bottom = up(max(line.bar_top() + 300, nmos_top + rules["NBL_e"] + well_over_tap + 100))
    line = pmos[0]
    line.y = max(up(ntap_bottom + ota.TAP + ota.WELL_GAP), nmos[0].next_y(router))
    stack_half = router.ring_pad()[1] // 2
    ntap_top = up(max(line.y + line.height + ota.WELL_GAP,
                      line.bar_top() + rules["Gat_d"] + 200,
                      line.gate_top(router) + router.reach + ota.STUB_CLEARANCE + stack_half - ota.TAP // 2) + ota.TAP)

    # Size the ring to hold the lines and the array over them
    pmos_margin = ota.WELL_GAP + ota.TAP + well_over_tap + ota.WELL_TO_PTAP
    inner = up(max(nmos[0].width + 2 * ota.TAP_TO_NMOS, pmos[0].width + 2 * pmos_margin,
                   array_width + 2 * ARRAY_MARGIN - 2 * ota.TAP), 20)
    ptap_top = up(max(ntap_top + well_over_tap + ota.WELL_TO_PTAP + ota.TAP, array_height + 2 * ARRAY_MARGIN), 20)
    centre = ota.TAP + inner // 2
    for line in lines:
        line.place(top, up(centre - line.width // 2))
    ptap = Ring(layout, shapes, "ptap1", db.Box(0, 0, inner + 2 * ota.TAP, ptap_top), ota.TAP)
    half = up(pmos[0].width // 2 + ota.WELL_GAP + ota.TAP)
    ntap = Ring(layout, shapes, "ntap1", db.Box(centre - half, ntap_bottom, centre + half, ntap_top), ota.TAP)
    well = ntap.box.enlarged(well_over_tap, well_over_tap)
    shapes.box("NWell", well.left, well.bottom, well.right, well.top)

    # Place the capacitors
    left = centre - array_width // 2 + enclosure
    bottom = up(ptap_top // 2 - array_height // 2 + enclosure)
    columns = [left, left + column[0] + CAPACITOR_GAP]
    rows_y = [bottom, bottom + row_height[0] + CAPACITOR_GAP]
    for name, (index, row) in GRID.items():
        capacitors[name].place(top, columns[index], rows_y[row])
    gap_x = columns[0] + column[0] + CAPACITOR_GAP // 2
    gap_y = rows_y[0] + row_height[0] + CAPACITOR_GAP // 2

    # Wire the switches
    for line in lines:
        ota.draw_line(line, shapes, router, rules)

    # Fix the spines that the capacitor plates need
    spines, plates, bridges = {}, [], []
    for name, capacitor in capacitors.items():
        index, row = GRID[name]
        mim = capacitor.mim()
        if name.startswith("CC"):
            spine = gap_x
            direction = (1, 0) if index == 0 else (-1, 0)
            bridges.append((capacitor, direction, (gap_x, mim.center().y)))
        else:
            spine = mim.center().x
            direction = (0, -1) if row == 1 else (0, 1)
            bridges.append((capacitor, direction, (spine, gap_y)))
        claim(spines, capacitor.entry["plus"], spine)
        offset = min(PLATE_SPINE, up(capacitor.width // 4))
        plate_spine = mim.center().x + (-offset if (name in ("CCP", "CCN")) == (index == 0) else offset)
        claim(spines, capacitor.entry["minus"], plate_spine)
        plates.append((capacitor, plate_spine))

    # Give every other net a free spine, the rails nearest the centre
    nets = router.nets()
    free = [net for net in ["vdd", "vss"] + [port for port in point["ports"] if port in nets] + nets
            if net not in spines]
    for net in dict.fromkeys(free):
        spines[net] = free_spine(spines, centre, ntap.box.left + ota.TAP, ntap.box.right - ota.TAP,
                                 rail=net in ("vdd", "vss"))
    router.ring_stack("vss", spines["vss"], ptap.centre("bottom")[1])
    router.ring_stack("vdd", spines["vdd"], ntap.centre("top")[1])

    # Join the plates to their spines
    for capacitor, spine in plates:
        for y in capacitor.plate_vias(rules):
            router.reach_spine(capacitor.entry["minus"], y)
            shapes.centred("Via4", spine, y, router.via, router.via)
    for capacitor, direction, (x, y) in bridges:
        via_y = capacitor.bridge(shapes, direction, x, y, rules)
        router.reach_spine(capacitor.entry["plus"], via_y)
        shapes.centred("Via4", x, via_y, router.via, router.via)
    boxes = router.finish(spines)

    # Label the ports
    missing = [port for port in point["ports"] if port not in boxes]
    if missing:
        raise RuntimeError(f"cmfb ports with no device or capacitor: {', '.join(missing)}")
    for port in point["ports"]:
        shapes.pin("Metal4", boxes[port], port)
    ptap.draw(top)
    ntap.draw(top)

    # Write under a temporary name
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    partial = out_path + ".partial.gds"
    layout.write(partial)
    os.replace(partial, out_path)
    box = top.dbbox()
    print(f"layout: wrote {out_path}, {len(point['mos'])} switches and {len(capacitors)} capacitors, "
          f"{box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")


def claim(spines, net, x):
    if net in spines and spines[net] != x:
        raise RuntimeError(f"cmfb net {net} needs spines at {spines[net] / 1000:g} and {x / 1000:g} um")
    spines[net] = x


def free_spine(spines, centre, left, right, rail):
    """The free x nearest the centre, clear of every spine taken; a rail stays within [left, right]."""
    clearance = RAIL_CLEARANCE if rail else SPINE_CLEARANCE
    for step in range(1, 200):
        for x in (centre - step * SPINE_STEP, centre + step * SPINE_STEP):
            if rail and not left <= x <= right:
                continue
            if all(abs(x - other) >= max(clearance, RAIL_CLEARANCE if net in ("vdd", "vss") else 0)
                   for net, other in spines.items()):
                return x
    raise RuntimeError("cmfb has no room for another spine")


if "design" in globals():
    try:
        draw(design, out)  # noqa: F821 (set by klayout -rd)
    except (DesignError, kit_rules.KitError, RuntimeError) as error:
        print(f"layout: error: {error}")
        sys.exit(1)
