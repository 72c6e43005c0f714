# Layout check of dummies and tap rings

from pathlib import Path

import klayout.db as db

from . import design as design_point
from .rules import LAYERS, PIN_PURPOSE, TEXT_PURPOSE

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
RUN_GAP = 1000
KIND = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class Gate:
    def __init__(self, box, kind, gate, sources):
        self.box, self.kind, self.gate, self.sources = box, kind, gate, sources


class Transistor:
    """One diffusion island and the gate fingers on it."""

    def __init__(self, activ, gates):
        self.activ = activ
        self.gates = gates
        self.kind = gates[0].kind
        self.fingers = len(gates)
        self.width = sum(gate.width for gate in gates)
        self.length = max(gate.length for gate in gates)

    def size(self):
        return self.kind, self.width, self.length, self.fingers

    def nets(self):
        return {gate.gate for gate in self.gates} | {net for gate in self.gates for net in gate.sources}


class Extracted:
    """Nets, transistors and taps of a flattened layout."""

    def __init__(self, layout, cell):
        cell.flatten(True)
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layer = {name: self.l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()
                 if name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", *METALS, *VIAS)}
        self.activ, self.poly, self.well = layer["Activ"], layer["GatPoly"], layer["NWell"]
        self.gates = self.activ & self.poly
        self.diffusion = self.activ - self.poly
        self.l2n.register(self.diffusion, "diffusion")
        p_plus = layer["pSD"]

        # Connect diffusion and poly up through the metals
        self.l2n.connect(self.diffusion)
        self.l2n.connect(self.poly)
        self.l2n.connect(self.diffusion, layer["Cont"])
        self.l2n.connect(self.poly, layer["Cont"])
        self.l2n.connect(layer["Cont"], layer["Metal1"])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            self.l2n.connect(layer[lower], layer[via])
            self.l2n.connect(layer[via], layer[upper])
        self.labels = []
        for metal in METALS:
            for purpose in (PIN_PURPOSE, TEXT_PURPOSE):
                index = layout.layer(LAYERS[metal][0], purpose)
                texts = self.l2n.make_text_layer(index, f"{metal}_{purpose}")
                self.l2n.connect(layer[metal], texts)
                for text in cell.shapes(index).each(db.Shapes.STexts):
                    self.labels.append((text.text_string, metal, text.text.trans.disp))
        self.metal = layer
        self.l2n.extract_netlist()

        # Taps and gates
        self.ptap = ((self.activ & p_plus) - self.well).merged()
        self.ntap = ((self.activ - p_plus) & self.well).merged()
        self.p_plus = p_plus
        self.transistors = self._transistors()

    def net_at(self, region, point):
        net = self.l2n.probe_net(region, point)
        return net.cluster_id if net else None

    def name_of(self, cluster):
        names = sorted({text for text, metal, point in self.labels if self.net_at(self.metal[metal], point) == cluster})
        return "/".join(names) if names else "an unlabelled net"

    def label_net(self, name):
        nets = {self.net_at(self.metal[metal], point) for text, metal, point in self.labels if text == name}
        nets.discard(None)
        return nets

    def _transistors(self):
        islands = list((self.activ.interacting(self.gates)).merged().each())
        fingers = {index: [] for index in range(len(islands))}
        p_gates = self.gates & self.p_plus
        for polygon in self.gates.merged().each():
            box = polygon.bbox()
            centre = box.center()
            left, right = db.Point(box.left - 5, centre.y), db.Point(box.right + 5, centre.y)
            if not self.diffusion.interacting(db.Region(db.Box(left, left + db.Vector(1, 1)))).is_empty():
                ends, length, width = (left, right), box.width(), box.height()
            else:
                ends = (db.Point(centre.x, box.bottom - 5), db.Point(centre.x, box.top + 5))
                length, width = box.height(), box.width()
            kind = "p" if not p_gates.interacting(db.Region(box)).is_empty() else "n"
            gate = Gate(box, kind, self.net_at(self.poly, centre), [self.net_at(self.diffusion, end) for end in ends])
            gate.length, gate.width = length, width
            for index, island in enumerate(islands):
                if island.inside(centre):
                    fingers[index].append(gate)
                    break
        return [Transistor(islands[index].bbox(), sorted(gates, key=lambda gate: gate.box.left))
                for index, gates in fingers.items() if gates]


def runs(transistors):
    """Transistors in rows: the same type, overlapping in height, closer than RUN_GAP side by side."""
    found = []
    for kind in ("n", "p"):
        members = sorted((mos for mos in transistors if mos.kind == kind), key=lambda mos: (mos.activ.bottom, mos.activ.left))
        bands = []
        for mos in members:
            for band in bands:
                if mos.activ.bottom < band[-1].activ.top and band[-1].activ.bottom < mos.activ.top:
                    band.append(mos)
                    break
            else:
                bands.append([mos])
        for band in bands:
            band.sort(key=lambda mos: mos.activ.left)
            run = [band[0]]
            for mos in band[1:]:
                if mos.activ.left - run[-1].activ.right > RUN_GAP:
                    found.append(run)
                    run = []
                run.append(mos)
            found.append(run)
    return sorted(found, key=lambda run: (run[0].kind, run[0].activ.bottom, run[0].activ.left))


def check(gds_path, design_path):
    """Failures of the layout against its design point, one line each; an empty list is a pass."""
    try:
        point = design_point.load(design_path)
    except design_point.DesignError as error:
        return [str(error)]
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        return [f"GDS {gds_path} is missing"]
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        return [f"GDS {gds_path} cannot be read: {str(error).splitlines()[0]}"]
    cell = layout.cell(point["cell"])
    if cell is None:
        return [f"GDS {gds_path} has no cell {point['cell']}"]
    extracted = Extracted(layout, cell)
    failures = []

    # Rails from the port labels
    rails = {}
    for model, rail in design_point.RAILS.items():
        nets = extracted.label_net(rail)
        if not nets:
            failures.append(f"no label {rail} on metal in cell {point['cell']}")
        rails[KIND[model]] = nets

    failures += check_rows(point, extracted, rails)
    failures += check_rings(extracted, rails)
    return failures


def check_rows(point, extracted, rails):
    failures = []
    found = runs(extracted.transistors)
    used = set()
    for row in point["rows"]:
        units = [point["devices"][unit] for unit in row["units"]]
        wanted = [(KIND[unit["model"]], unit["w"], unit["l"], unit["ng"]) for unit in units]
        kind, rail = KIND[row["model"]], design_point.RAILS[row["model"]]
        match = None
        for first, last in ((0, len(units)), (1, len(units)), (0, len(units) - 1), (1, len(units) - 1)):
            for index, run in enumerate(found):
                if index not in used and [mos.size() for mos in run] == wanted[first:last]:
                    match = index, first, last
                    break
            if match:
                break
        if not match:
            failures.append(f"row {row['name']}: no row of its {len(units)} devices in the layout")
            continue
        index, first, last = match
        used.add(index)
        run = found[index]
        for side, end, mos, unit in (("left", first, run[0], units[first]), ("right", last - 1, run[-1], units[last - 1])):
            tied = mos.nets() <= rails[kind] if rails[kind] else False
            if end not in (0, len(units) - 1):
                failures.append(f"row {row['name']}: missing dummy at the {side} end, the outermost device is "
                                f"{unit['name']} with its gate on {gate_name(extracted, mos)}")
            elif not tied:
                failures.append(f"row {row['name']}: missing dummy at the {side} end, {unit['name']} is drawn but "
                                f"not tied to {rail} (gate on {gate_name(extracted, mos)})")

    # Rows that match nothing in the design point
    for index, run in enumerate(found):
        if index in used:
            continue
        kind = run[0].kind
        for side, mos in (("left", run[0]), ("right", run[-1])):
            if not (rails[kind] and mos.nets() <= rails[kind]):
                where = f"({run[0].activ.left / 1000:.2f}, {run[0].activ.bottom / 1000:.2f}) um"
                failures.append(f"unlisted row of {len(run)} devices at {where}: missing dummy at the {side} end")
    return failures


def gate_name(extracted, mos):
    return extracted.name_of(mos.gates[0].gate)


def check_rings(extracted, rails):
    failures = []
    everything = extracted.gates | extracted.well
    p_gates = db.Region([db.Polygon(gate.box) for mos in extracted.transistors if mos.kind == "p" for gate in mos.gates])
    rings = [("ptap1 guard ring", extracted.ptap, everything, "n", "the devices"),
             ("ntap1 ring", extracted.ntap, p_gates, "p", "the PMOS devices")]
    for name, taps, inside, kind, what in rings:
        if kind == "p" and p_gates.is_empty():
            continue
        if taps.is_empty():
            failures.append(f"{name} missing: no {'substrate' if kind == 'n' else 'n-well'} tap in the layout")
            continue
        closed = None
        for polygon in taps.each():
            for hole in range(polygon.holes()):
                region = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (inside - region).is_empty():
                    closed = polygon
        if closed is None:
            failures.append(f"{name} broken: no closed ring of tap around {what}")
            continue
        net = extracted.net_at(extracted.diffusion, closed.bbox().p1 + db.Vector(1, 1))
        if rails[kind] and net not in rails[kind]:
            failures.append(f"{name} not tied to {'vss' if kind == 'n' else 'vdd'}")
    return failures


def report(failures, gds_path, design_path):
    verdict = "FAIL" if failures else "PASS"
    lines = [f"layout check {verdict}: {gds_path} against {design_path}"]
    lines += [f"FAIL {failure}" for failure in failures]
    return "\n".join(lines) + "\n"
