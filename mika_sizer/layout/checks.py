# Layout check of dummies, tap rings and centroids

from pathlib import Path

import klayout.db as db

from . import design as design_point
from .rules import LAYERS, PIN_PURPOSE, TEXT_PURPOSE

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
# Devices further apart than this side by side belong to different rows
RUN_GAP = 1000
KIND = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
# Two halves of a matched group must share their centroid within 0.1 um. That is ten steps of the 10 nm
# placement grid, so rounding passes, and far below the several um that moving one unit shifts a centroid.
CENTROID_TOLERANCE = 100


class Gate:
    def __init__(self, box, kind, gate, sources, width, length):
        self.box, self.kind, self.gate, self.sources = box, kind, gate, sources
        self.width, self.length = width, length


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


class Tracer:
    """Nets as sets of touching polygons, joined through the cuts between layers."""

    GRID = 2000

    def __init__(self, conductors, cuts):
        self.polygons, self.grid, self.parent = {}, {}, {}
        for name, region in conductors.items():
            self.polygons[name] = list(region.merged().each())
            for index, polygon in enumerate(self.polygons[name]):
                self.parent[name, index] = (name, index)
                for key in self._keys(polygon.bbox()):
                    self.grid.setdefault((name, key), []).append(index)
        for lowers, cut, upper in cuts:
            for shape in cut.each():
                box = shape.bbox()
                touched = [node for name in (*lowers, upper) for node in self.find(name, box)]
                for node in touched[1:]:
                    self.join(touched[0], node)

    def _keys(self, box):
        for i in range(box.left // self.GRID, box.right // self.GRID + 1):
            for j in range(box.bottom // self.GRID, box.top // self.GRID + 1):
                yield i, j

    def find(self, name, box):
        found = set()
        for key in self._keys(box):
            for index in self.grid.get((name, key), ()):
                if index not in found and self.polygons[name][index].touches(box):
                    found.add(index)
        return [(name, index) for index in sorted(found)]

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)

    def net_at(self, name, point):
        nodes = self.find(name, db.Box(point, point))
        return self.root(nodes[0]) if nodes else None


class Extracted:
    """Nets, transistors and taps of a flattened layout."""

    def __init__(self, layout, cell):
        cell.flatten(True)
        self.layout, self.cell = layout, cell
        layer = {name: db.Region(cell.begin_shapes_rec(layout.layer(*number))) for name, number in LAYERS.items()}
        self.activ, self.poly, self.well, p_plus = layer["Activ"], layer["GatPoly"], layer["NWell"], layer["pSD"]
        self.gates = (self.activ & self.poly).merged()
        self.diffusion = self.activ - self.poly

        # Connect diffusion and poly up through the metals
        conductors = {"diffusion": self.diffusion, "GatPoly": self.poly, **{metal: layer[metal] for metal in METALS}}
        cuts = [(("diffusion", "GatPoly"), layer["Cont"], "Metal1")]
        cuts += [((lower,), layer[via], upper) for lower, via, upper in zip(METALS, VIAS, METALS[1:])]
        self.tracer = Tracer(conductors, cuts)
        self.labels = []
        for metal in METALS:
            for purpose in (PIN_PURPOSE, TEXT_PURPOSE):
                for text in cell.shapes(layout.layer(LAYERS[metal][0], purpose)).each(db.Shapes.STexts):
                    disp = text.text.trans.disp
                    self.labels.append((text.text_string, metal, db.Point(disp.x, disp.y)))

        # Find the taps and gates
        self.ptap = ((self.activ & p_plus) - self.well).merged()
        self.ntap = ((self.activ - p_plus) & self.well).merged()
        self.p_plus = p_plus
        self.transistors = self._transistors()

    def net_at(self, layer, point):
        return self.tracer.net_at(layer, point)

    def labels_of(self, net):
        return {text for text, metal, point in self.labels if net is not None and self.net_at(metal, point) == net}

    def name_of(self, net):
        names = sorted(self.labels_of(net))
        return "/".join(names) if names else "an unlabelled net"

    def label_net(self, name):
        nets = {self.net_at(metal, point) for text, metal, point in self.labels if text == name}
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
            gate = Gate(box, kind, self.net_at("GatPoly", centre), [self.net_at("diffusion", end) for end in ends],
                        width, length)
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


def read_cell(gds_path, name):
    """The extracted top cell NAME of a GDS, or one line saying why it cannot be read."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        return f"GDS {gds_path} is missing"
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        return f"GDS {gds_path} cannot be read: {str(error).splitlines()[0]}"
    cell = layout.cell(name)
    if cell is None:
        return f"GDS {gds_path} has no cell {name}"
    return Extracted(layout, cell)


def check(gds_path, design_path):
    """Failures of the layout against its design point, one line each; an empty list is a pass."""
    try:
        point = design_point.load(design_path)
    except design_point.DesignError as error:
        return [str(error)]
    extracted = read_cell(gds_path, point["cell"])
    if isinstance(extracted, str):
        return [extracted]
    failures = []

    # Find the rails from the port labels
    rails = {}
    for model, rail in design_point.RAILS.items():
        nets = extracted.label_net(rail)
        if not nets:
            failures.append(f"no label {rail} on metal in cell {point['cell']}")
        rails[KIND[model]] = nets

    failures += check_rows(point, extracted, rails)
    failures += check_rings(extracted, rails)
    failures += check_centroids(extracted, rails)
    return failures


def check_rows(point, extracted, rails):
    failures = []
    found = runs(extracted.transistors)
    ports = set(point["ports"]) - set(design_point.RAILS.values())
    gate_labels = {id(mos): extracted.labels_of(mos.gates[0].gate) for run in found for mos in run}

    def fits(unit, mos):
        size = (KIND[unit["model"]], unit["w"], unit["l"], unit["ng"])
        gate = unit["nets"]["g"]
        return mos.size() == size and (gate not in ports or gate in gate_labels[id(mos)])

    # Match whole rows first, then rows short of an end
    matches, used = {}, set()
    for first, cut in ((0, 0), (1, 0), (0, 1), (1, 1)):
        for row in point["rows"]:
            if row["name"] in matches:
                continue
            units = [point["devices"][unit] for unit in row["units"]][first:len(row["units"]) - cut]
            for index, run in enumerate(found):
                if index not in used and len(run) == len(units) and all(map(fits, units, run)):
                    matches[row["name"]] = index, first, len(row["units"]) - cut
                    used.add(index)
                    break

    for row in point["rows"]:
        units = [point["devices"][unit] for unit in row["units"]]
        kind, rail = KIND[row["model"]], design_point.RAILS[row["model"]]
        if row["name"] not in matches:
            failures.append(f"row {row['name']}: no row of its {len(units)} devices in the layout")
            continue
        index, first, last = matches[row["name"]]
        run = found[index]
        for side, end, mos in (("left", first, run[0]), ("right", last - 1, run[-1])):
            unit = units[end]
            if end not in (0, len(units) - 1):
                failures.append(f"row {row['name']}: missing dummy at the {side} end, the outermost device is "
                                f"{unit['name']} with its gate on {gate_name(extracted, mos)}")
            elif not (rails[kind] and mos.nets() <= rails[kind]):
                failures.append(f"row {row['name']}: missing dummy at the {side} end, {unit['name']} is drawn but "
                                f"not tied to {rail} (gate on {gate_name(extracted, mos)})")

    # Report rows that match nothing in the design point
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
        net = extracted.net_at("diffusion", closed.bbox().p1 + db.Vector(1, 1))
        if rails[kind] and net not in rails[kind]:
            failures.append(f"{name} not tied to {'vss' if kind == 'n' else 'vdd'}")
    return failures


def centroid(gates):
    """Centre of a list of (x, y, area) gate boxes, weighted by area."""
    total = sum(area for _, _, area in gates)
    return (sum(x * area for x, _, area in gates) / total, sum(y * area for _, y, area in gates) / total)


def compare_halves(what, halves, tolerance=CENTROID_TOLERANCE):
    """Failures of two halves {name: [(x, y, area)]} that do not share their centroid."""
    names = list(halves)
    if len(names) != 2:
        return [f"{what}: {len(names)} halves found, not two"]
    empty = [name for name in names if not halves[name]]
    if empty:
        return [f"{what}: no device of the {' or '.join(empty)} half in the layout"]
    (x1, y1), (x2, y2) = (centroid(halves[name]) for name in names)
    distance = ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5
    if distance > tolerance:
        return [f"{what}: the centroids of the {names[0]} and {names[1]} halves are {distance / 1000:.3f} um apart "
                f"(at most {tolerance / 1000:.3f} um)"]
    return []


def gate_boxes(mos):
    return [(gate.box.center().x, gate.box.center().y, gate.box.area()) for gate in mos.gates]


def check_centroids(extracted, rails):
    """The input pair's halves by their gates on inp and inn, then every other interleaved group."""
    failures = []
    active = [mos for mos in extracted.transistors if not (rails[mos.kind] and mos.nets() <= rails[mos.kind])]

    # Input pair
    halves = {}
    for port in ("inp", "inn"):
        nets = extracted.label_net(port)
        halves[port] = [box for mos in active if mos.gates[0].gate in nets for box in gate_boxes(mos)]
    failures += compare_halves("input pair", halves)

    # Groups of one size and one gate net that split into two classes by their diffusion nets
    groups = {}
    for mos in active:
        gate = mos.gates[0].gate
        groups.setdefault((mos.size(), gate), []).append(mos)
    for (size, gate), members in groups.items():
        if extracted.labels_of(gate) & {"inp", "inn"}:
            continue
        classes = {}
        for mos in members:
            key = frozenset(net for finger in mos.gates for net in finger.sources)
            classes.setdefault(key, []).append(mos)
        if len(classes) != 2 or any(len(devices) < 2 for devices in classes.values()):
            continue
        (first_key, first), (second_key, second) = classes.items()
        if len(first) != len(second):
            continue
        corner = min(mos.activ.left for mos in members) / 1000, min(mos.activ.bottom for mos in members) / 1000
        what = (f"matched group of {len(members)} {size[0].upper()}MOS on gate {extracted.name_of(gate)} "
                f"at ({corner[0]:.2f}, {corner[1]:.2f}) um")
        names = [own_nets(extracted, first_key - second_key), own_nets(extracted, second_key - first_key)]
        if names[0] == names[1]:
            names = ["first", "second"]
        failures += compare_halves(what, {names[0]: [box for mos in first for box in gate_boxes(mos)],
                                          names[1]: [box for mos in second for box in gate_boxes(mos)]})
    return failures


def own_nets(extracted, nets):
    """A half named by the nets that only it touches."""
    return "+".join(sorted(extracted.name_of(net) for net in nets)) or "an unnamed"


def report(failures, gds_path, design_path):
    verdict = "FAIL" if failures else "PASS"
    lines = [f"layout check {verdict}: {gds_path} against {design_path}"]
    lines += [f"FAIL {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


# CMFB

MIM = (36, 0)
CAPACITOR = "cap_cmim"


def load_cmfb(design_path):
    """The cmfb entry as {cell, ports, mos, capacitors} with sizes in nm; raises DesignError on anything unusable."""
    path = Path(design_path)
    data = design_point.read(path)
    entry = data.get("cmfb") if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise design_point.DesignError(f"design point {path} has no 'cmfb' entry")
    mos, capacitors = [], []
    try:
        cell, ports = str(entry["cell"]), [str(port) for port in entry["ports"]]
        for device in entry["devices"]:
            name, model = str(device["name"]), device["model"]
            width, length = design_point.nm(device["w"]), design_point.nm(device["l"])
            if model == CAPACITOR:
                capacitors.append({"name": name, "w": width, "l": length})
            elif model in KIND:
                mos.append({"name": name, "size": (KIND[model], width, length, int(device["ng"]))})
            else:
                raise ValueError(f"device {name} has model {model}")
    except (KeyError, TypeError, ValueError) as error:
        raise design_point.DesignError(f"design point {path}: the cmfb entry is garbled ({error})")
    return {"cell": cell, "ports": ports, "mos": mos, "capacitors": capacitors}


def check_cmfb(gds_path, design_path):
    """Failures of the cmfb layout against the cmfb entry of its design point; an empty list is a pass."""
    try:
        point = load_cmfb(design_path)
    except design_point.DesignError as error:
        return [str(error)]
    extracted = read_cell(gds_path, point["cell"])
    if isinstance(extracted, str):
        return [extracted]
    failures = []

    # Find the ports and rails from their labels
    for port in point["ports"]:
        if not extracted.label_net(port):
            failures.append(f"no label {port} on metal in cell {point['cell']}")
    rails = {KIND[model]: extracted.label_net(rail) for model, rail in design_point.RAILS.items()}

    failures += check_rings(extracted, rails)
    failures += check_inventory(point, extracted.transistors, mim_sizes(extracted.layout, extracted.cell))
    return failures


def mim_sizes(layout, cell):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*MIM))).merged()
    return [(box.width(), box.height()) for box in (polygon.bbox() for polygon in region.each())]


def check_inventory(point, transistors, mims):
    """Every transistor and capacitor of the design point drawn once with its size, and nothing more."""
    failures = []

    # Pair each listed transistor with a drawn one of its size
    drawn = [mos.size() for mos in transistors]
    for device in point["mos"]:
        if device["size"] in drawn:
            drawn.remove(device["size"])
        else:
            kind, width, length, fingers = device["size"]
            failures.append(f"device {device['name']} ({kind.upper()}MOS w={width / 1000:g} l={length / 1000:g} "
                            f"ng={fingers}) is not in the layout")
    for kind, width, length, fingers in drawn:
        failures.append(f"the layout holds an unlisted {kind.upper()}MOS w={width / 1000:g} l={length / 1000:g} "
                        f"ng={fingers}")

    # Pair each capacitor with a MIM plate of its size
    plates = list(mims)
    for capacitor in point["capacitors"]:
        size = (capacitor["w"], capacitor["l"])
        if size in plates:
            plates.remove(size)
        else:
            failures.append(f"capacitor {capacitor['name']} ({size[0] / 1000:g} x {size[1] / 1000:g} um of MIM) "
                            "is not in the layout")
    for width, height in plates:
        failures.append(f"the layout holds an unlisted MIM plate of {width / 1000:g} x {height / 1000:g} um")
    return failures


# Capacitor array and column

TOP_CONDUCTORS = {"Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
TOP_CUTS = [(("Metal5",), (125, 0), "TopMetal1"), (("TopMetal1",), (133, 0), "TopMetal2")]


def load_array(design_path):
    """The cds_capacitors entry as {cell, ports, groups: {group: (top net, bottom net, count)}}."""
    path = Path(design_path)
    entry = design_point.column_entry(path, "cds_capacitors")
    groups = {}
    try:
        cell, ports = str(entry["cell"]), [str(port) for port in entry["ports"]]
        for device in entry["devices"]:
            if device["model"] != CAPACITOR:
                raise ValueError(f"device {device['name']} has model {device['model']}")
            group, nets = str(device["group"]), (str(device["plus"]), str(device["minus"]))
            if groups.setdefault(group, [nets, 0])[0] != nets:
                raise ValueError(f"the units of group {group} differ in their nets")
            groups[group][1] += 1
    except (KeyError, TypeError, ValueError) as error:
        raise design_point.DesignError(f"design point {path}: the cds_capacitors entry is garbled ({error})")
    return {"cell": cell, "ports": ports, "groups": {name: (*nets, count) for name, (nets, count) in groups.items()}}


def array_units(layout, cell):
    """(top net name, bottom net name, MIM box) of every unit of a capacitor array cell, from its plates' labels."""
    cell.flatten(True)
    conductors = {name: db.Region(cell.begin_shapes_rec(layout.layer(*number))) for name, number in TOP_CONDUCTORS.items()}
    cuts = [(lowers, db.Region(cell.begin_shapes_rec(layout.layer(*number))), upper) for lowers, number, upper in TOP_CUTS]
    tracer = Tracer(conductors, cuts)
    names = {}
    for metal in TOP_CONDUCTORS:
        for purpose in (PIN_PURPOSE, TEXT_PURPOSE):
            layer = layout.find_layer(TOP_CONDUCTORS[metal][0], purpose)
            if layer is None:
                continue
            for text in cell.shapes(layer).each(db.Shapes.STexts):
                disp = text.text.trans.disp
                net = tracer.net_at(metal, db.Point(disp.x, disp.y))
                if net is not None:
                    names.setdefault(net, set()).add(text.text_string)
    units = []
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*MIM))).merged().each():
        box = polygon.bbox()
        top, bottom = tracer.net_at("TopMetal1", box.center()), tracer.net_at("Metal5", box.center())
        units.append(tuple("/".join(sorted(names.get(net, ()))) or "an unlabelled net" for net in (top, bottom)) + (box,))
    return units


def check_array(layout, cell, point):
    """Failures of a drawn capacitor array: units that match no group, counts, and groups off the shared centroid."""
    failures = []
    by_nets = {(top, bottom): group for group, (top, bottom, _) in point["groups"].items()}
    drawn = {group: [] for group in point["groups"]}
    for top, bottom, box in array_units(layout, cell):
        group = by_nets.get((top, bottom))
        if group is None:
            failures.append(f"the unit at ({box.left / 1000:.2f}, {box.bottom / 1000:.2f}) um joins {top} and {bottom}, "
                            "as no group of the design point does")
            continue
        drawn[group].append((box.center().x, box.center().y, box.area()))
    for group, (_, _, count) in point["groups"].items():
        if len(drawn[group]) != count:
            failures.append(f"group {group} has {len(drawn[group])} units drawn, not {count}")
    if failures:
        return failures

    # Compare each group with its twin of the other side, then the sampling units with the feedback units
    for group in sorted(drawn):
        twin = group[:-1] + "N"
        if group.endswith("P") and twin in drawn:
            failures += compare_halves(f"capacitor array {group} and {twin}", {group: drawn[group], twin: drawn[twin]})
    for side in ("P", "N"):
        sampling = [unit for group, units in drawn.items() if group == f"CS{side}" for unit in units]
        feedback = [unit for group, units in drawn.items() if group in (f"CF{side}", f"CH{side}") for unit in units]
        if sampling and feedback:
            failures += compare_halves(f"capacitor array side {side.lower()}", {"sampling": sampling, "feedback": feedback})
    return failures


def check_capacitors(gds_path, design_path, cell_name=None):
    """Failures of the cds_capacitors cell, alone or inside another GDS; an empty list is a pass."""
    try:
        point = load_array(design_path)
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
    return check_array(layout, cell, point)


def load_column(design_path):
    path = Path(design_path)
    entry = design_point.column_entry(path, "cds_column")
    try:
        return {"cell": str(entry["cell"]), "ports": [str(port) for port in entry["ports"]]}
    except (KeyError, TypeError, ValueError) as error:
        raise design_point.DesignError(f"design point {path} has no readable cds_column entry ({error!r})")


def check_column(gds_path, design_path):
    """Failures of the column: its ports labelled, one ring of substrate taps around everything, and the array."""
    try:
        point = load_column(design_path)
    except design_point.DesignError as error:
        return [str(error)]
    extracted = read_cell(gds_path, point["cell"])
    if isinstance(extracted, str):
        return [extracted]
    failures = [f"no label {port} on metal in cell {point['cell']}" for port in point["ports"]
                if not extracted.label_net(port)]
    rails = {KIND[model]: extracted.label_net(rail) for model, rail in design_point.RAILS.items()}
    failures += [failure for failure in check_rings(extracted, rails) if failure.startswith("ptap1")]
    failures += [f"array: {failure}" for failure in check_capacitors(gds_path, design_path)]
    return failures
