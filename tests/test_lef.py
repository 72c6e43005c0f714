# LEF abstracts of the drawn cells

import json
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from mika_sizer import layout
from mika_sizer.layout import lef

CASES = Path(__file__).parent / "cases"
LEF_CASES = CASES / "lef"
OTA = CASES / "ota_design_point.json"
KIT_METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
              ("TopMetal1", 126), ("TopMetal2", 134)]


def small_gds(path, name="small", label_y=1000):
    """Two labelled pins (a on Metal4, vdd on Metal5) and other metal, some of it in a subcell."""
    cells = db.Layout()
    cells.dbu = 0.001
    top = cells.create_cell(name)
    piece = cells.create_cell("piece")

    def shapes(cell, number, purpose):
        return cell.shapes(cells.layer(number, purpose))

    # Pin a on the lower part of a Metal4 wire
    shapes(top, 50, 0).insert(db.Box(0, 0, 200, 5000))
    shapes(top, 50, 2).insert(db.Box(0, 0, 200, 2000))
    shapes(top, 50, 2).insert(db.Text("a", db.Trans(db.Vector(100, label_y))))

    # Pin vdd covering its whole Metal5 strap
    shapes(top, 67, 0).insert(db.Box(1000, 0, 3000, 400))
    shapes(top, 67, 2).insert(db.Box(1000, 0, 3000, 400))
    shapes(top, 67, 2).insert(db.Text("vdd", db.Trans(db.Vector(2000, 200))))

    # Add a labelled pin that is no port and an unlabelled pin shape
    shapes(top, 50, 0).insert(db.Box(1000, 3000, 1200, 4000))
    shapes(top, 50, 2).insert(db.Box(1000, 3000, 1200, 4000))
    shapes(top, 50, 2).insert(db.Text("x", db.Trans(db.Vector(1100, 3500))))
    shapes(top, 30, 2).insert(db.Box(2000, 2000, 2500, 2500))

    # Place a subcell with Metal1 and a labelled Metal4 pin of its own
    shapes(piece, 8, 0).insert(db.Box(0, 0, 500, 300))
    shapes(piece, 50, 2).insert(db.Box(0, 500, 200, 700))
    shapes(piece, 50, 2).insert(db.Text("a", db.Trans(db.Vector(100, 600))))
    top.insert(db.CellInstArray(piece.cell_index(), db.Trans(db.Vector(2000, 1000))))

    # Set the bounding box by a TopMetal2 plate on the left and by Activ at the bottom
    shapes(top, 134, 0).insert(db.Box(-500, -100, 4000, 6000))
    shapes(top, 1, 0).insert(db.Box(0, -300, 100, -200))
    cells.write(str(path))
    return path


def parse(text):
    """Header statements, pins as {name: {DIRECTION, USE, layers}} and OBS as {layer: [rectangles]}."""
    header, pins, obstructions = {}, {}, {}
    pin, target, layer = None, None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] in ("ORIGIN", "SIZE", "CLASS", "FOREIGN", "VERSION"):
            header[words[0]] = " ".join(words[1:])
        elif words[0] == "PIN":
            pin = pins[words[1]] = {"layers": {}}
            target = pin["layers"]
        elif words[0] in ("DIRECTION", "USE") and pin is not None:
            pin[words[0]] = words[1]
        elif words[0] == "OBS":
            target = obstructions
        elif words[0] == "LAYER":
            layer = target.setdefault(words[1], [])
        elif words[0] == "RECT":
            layer.append(tuple(float(value) for value in words[1:]))
        elif words[0] == "POLYGON":
            raise AssertionError(f"unexpected polygon: {line}")
    return header, pins, obstructions


@pytest.fixture(scope="module")
def metals():
    return lef.kit_metals()


# Kit layer names

def test_metals_carry_the_kit_lef_names(metals):
    print(metals)
    assert metals == KIT_METALS


def test_metal_missing_from_the_kit_lef_fails(tmp_path):
    tech = tmp_path / lef.TECH_LEF
    tech.parent.mkdir(parents=True)
    original = (Path(os.environ["PDK_ROOT"]) / lef.TECH_LEF).read_text()
    tech.write_text(original.replace("LAYER TopMetal2", "LAYER OtherMetal2"))
    mapping = tmp_path / lef.LAYER_MAP
    mapping.parent.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / lef.LAYER_MAP, mapping)
    with pytest.raises(lef.LefError, match="TopMetal2 is not a routing layer"):
        lef.kit_metals(tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(lef.LefError, match="PDK_ROOT is not set"):
        lef.kit_metals()


def test_missing_kit_fails(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read the kit's layer names"):
        lef.kit_metals(tmp_path)


# Small cell

def test_small_cell_pins_and_obstructions(tmp_path, metals):
    gds = small_gds(tmp_path / "small.gds")
    print(lef.write(gds, LEF_CASES / "small.json", "small", tmp_path / "small.lef", metals))
    text = (tmp_path / "small.lef").read_text()
    print(text)
    header, pins, obstructions = parse(text)

    assert header["VERSION"] == "5.8" and header["CLASS"] == "BLOCK" and header["FOREIGN"] == "small"
    assert header["ORIGIN"] == "0.500 0.300"
    assert header["SIZE"] == "4.500 BY 6.300"
    assert list(pins) == ["a", "vdd"]
    assert pins["a"] == {"DIRECTION": "INPUT", "USE": "SIGNAL", "layers": {"Metal4": [(0.0, 0.0, 0.2, 2.0)]}}
    assert pins["vdd"] == {"DIRECTION": "INOUT", "USE": "POWER", "layers": {"Metal5": [(1.0, 0.0, 3.0, 0.4)]}}
    assert obstructions == {
        "Metal1": [(2.0, 1.0, 2.5, 1.3)],
        "Metal3": [(2.0, 2.0, 2.5, 2.5)],
        "Metal4": [(0.0, 2.0, 0.2, 5.0), (1.0, 3.0, 1.2, 4.0), (2.0, 1.5, 2.2, 1.7)],
        "TopMetal2": [(-0.5, -0.1, 4.0, 6.0)],
    }


def test_label_on_the_pin_edge_counts(tmp_path, metals):
    gds = small_gds(tmp_path / "small.gds", label_y=2000)
    _, pins, _ = parse(lef.abstract(gds, LEF_CASES / "small.json", "small", metals)[0])
    print(pins["a"])
    assert pins["a"]["layers"] == {"Metal4": [(0.0, 0.0, 0.2, 2.0)]}


def test_label_just_past_the_pin_fails(tmp_path, metals):
    gds = small_gds(tmp_path / "small.gds", label_y=2001)
    with pytest.raises(lef.LefError, match="port a of small has no labelled pin shape"):
        lef.abstract(gds, LEF_CASES / "small.json", "small", metals)


def test_rebuild_gives_the_same_bytes(tmp_path, metals):
    gds = small_gds(tmp_path / "small.gds")
    lef.write(gds, LEF_CASES / "small.json", "small", tmp_path / "first.lef", metals)
    small_gds(gds)
    lef.write(gds, LEF_CASES / "small.json", "small", tmp_path / "second.lef", metals)
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


# Refused inputs

def test_port_without_pin_shape_fails(tmp_path, metals):
    gds = small_gds(tmp_path / "small.gds")
    with pytest.raises(lef.LefError, match="port b of small has no labelled pin shape"):
        lef.write(gds, LEF_CASES / "unpinned.json", "small", tmp_path / "small.lef", metals)
    assert not (tmp_path / "small.lef").exists()


def test_missing_gds_fails(tmp_path, metals):
    with pytest.raises(lef.LefError, match="does not exist"):
        lef.abstract(tmp_path / "none.gds", LEF_CASES / "small.json", "small", metals)


def test_garbled_gds_fails(tmp_path, metals):
    # Write the garbled stream here, since the repository keeps no GDS
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS stream, only text\n")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.abstract(garbled, LEF_CASES / "small.json", "small", metals)


def test_gds_without_the_cell_fails(tmp_path, metals):
    gds = small_gds(tmp_path / "small.gds", name="other")
    with pytest.raises(lef.LefError, match="has no cell small"):
        lef.abstract(gds, LEF_CASES / "small.json", "small", metals)


@pytest.mark.parametrize("case,message", [("garbled.json", "cannot read the design point"),
                                          ("sideways.json", "direction other than"),
                                          ("none.json", "cannot read the design point")])
def test_bad_design_point_fails(tmp_path, metals, case, message):
    gds = small_gds(tmp_path / "small.gds")
    with pytest.raises(lef.LefError, match=message):
        lef.abstract(gds, LEF_CASES / case, "small", metals)


def test_draw_reports_a_lef_failure_in_one_line(tmp_path, monkeypatch, capsys):
    point = json.loads((LEF_CASES / "unpinned.json").read_text())
    point["cell"] = "ota"
    (tmp_path / "design.json").write_text(json.dumps(point))
    (tmp_path / layout.MARKER).write_text("size\n")

    def fake_script(script, design, gds):
        Path(gds).parent.mkdir(exist_ok=True)
        small_gds(gds, name="ota")
        return f"layout: wrote {gds}"

    monkeypatch.setattr(layout, "run_script", fake_script)
    assert layout.main(["draw", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.strip().splitlines() == ["layout: error: "
                                          f"{tmp_path}/layout/ota.gds: port b of ota has no labelled pin shape on metal"]


# Drawn OTA

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    shutil.copy(OTA, folder / "design.json")
    print(f"drawing {OTA.name} into {folder}")
    _, output = layout.draw(folder)
    print(output)
    return folder, output


def region_of(cells, top, number, purpose):
    index = cells.find_layer(number, purpose)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def test_draw_writes_the_ota_lef(drawn):
    folder, output = drawn
    assert (folder / "layout" / "ota.lef").is_file()
    lines = [line for line in output.splitlines() if ".lef" in line]
    assert len(lines) == 1 and lines[0].startswith(f"layout: wrote {folder}/layout/ota.lef (9 pins, ")


def test_drawn_ota_pins_lie_on_their_labelled_metal(drawn, metals):
    folder, _ = drawn
    text = (folder / "layout" / "ota.lef").read_text()
    _, pins, obstructions = parse(text)
    cells = db.Layout()
    cells.read(str(folder / "layout" / "ota.gds"))
    top = cells.cell("ota")
    numbers = dict(metals)
    ports = json.loads(OTA.read_text())["ports"]
    assert list(pins) == ports

    # Check every pin rectangle against the labelled pin shape and the drawn metal
    labels = {}
    for shape in top.shapes(cells.layer(50, 2)).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(db.Point(shape.text.trans.disp))
    for port, pin in pins.items():
        print(f"{port}: {pin['layers']}")
        assert list(pin["layers"]) == ["Metal4"]
        rectangles = db.Region()
        for left, bottom, right, top_edge in pin["layers"]["Metal4"]:
            rectangles.insert(db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000),
                                     round(top_edge * 1000)))
        assert (rectangles - region_of(cells, top, 50, 2)).is_empty()
        assert (rectangles - region_of(cells, top, 50, 0)).is_empty()
        assert any(polygon.inside(point) for point in labels[port] for polygon in rectangles.each())

    # Check that pins and obstructions cover all metal
    for name, number in metals:
        covered = db.Region()
        for box in [*obstructions.get(name, []),
                    *(box for pin in pins.values() for box in pin["layers"].get(name, []))]:
            covered.insert(db.Box(*(round(value * 1000) for value in box)))
        metal = region_of(cells, top, numbers[name], 0) + region_of(cells, top, numbers[name], 2)
        print(f"{name}: {metal.count()} shapes, uncovered {(metal - covered).count()}")
        assert (metal - covered).is_empty()


def test_drawn_ota_lef_rebuilds_the_same(drawn, metals, tmp_path):
    folder, _ = drawn
    lef.write(folder / "layout" / "ota.gds", folder / "design.json", "ota", tmp_path / "ota.lef", metals)
    assert (tmp_path / "ota.lef").read_bytes() == (folder / "layout" / "ota.lef").read_bytes()


def test_drawn_ota_pins_take_the_directions_of_its_symbol(drawn):
    from mika_sizer import xschem

    folder, _ = drawn
    point = json.loads(OTA.read_text())
    header, pins, _ = parse((folder / "layout" / "ota.lef").read_text())
    found = {port: pin["DIRECTION"] for port, pin in pins.items()}
    print(f"LEF directions of ota: {found}")
    assert found == {port: lef.DIRECTIONS[xschem.direction(port, point)] for port in point["ports"]}
    assert (found["inp"], found["outp"], found["vbn"], found["vdd"]) == ("INPUT", "OUTPUT", "OUTPUT", "INOUT")


@pytest.mark.parametrize("ports,message", [(["a", "A", "b"], "name a net twice"),
                                           (["a", "b c"], "not a plain net name")])
def test_ports_are_checked_as_the_symbol_checks_them(tmp_path, metals, ports, message):
    point = json.loads((LEF_CASES / "small.json").read_text())
    point["ports"] = ports
    point["directions"] = {}
    (tmp_path / "point.json").write_text(json.dumps(point))
    gds = small_gds(tmp_path / "small.gds")
    with pytest.raises(lef.LefError, match=message):
        lef.abstract(gds, tmp_path / "point.json", "small", metals)
