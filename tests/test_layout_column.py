# Layouts of the capacitor array and the column, and their checks

import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from mika_sizer import cmfb, layout
from mika_sizer.layout import checks

CASES = Path(__file__).parent / "cases"
OTA = CASES / "ota_design_point.json"
COLUMN = CASES / "column" / "column.json"
SIZED = {"cc_pf": 0.22, "cs_pf": 0.22, "widths_um": {"vocm": 3.6, "out": 3.89, "vbn": 0.3, "cmc": 0.3},
         "pmos_ratio": 1.5, "resistance_kohm": {"vocm": 22.7, "out": 22.7, "vbn": 19.6, "cmc": 21.5},
         "nodes_v": {"vocm": 0.54, "out": 0.549, "vbn": 0.343, "cmc": 0.353}}
PIN = 2


def design_point():
    point = json.loads(OTA.read_text())
    point["cmfb"] = {"cell": "cmfb", "ports": list(cmfb.PORTS), "devices": cmfb.devices(SIZED)}
    point["column"] = json.loads(COLUMN.read_text())
    return point


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    (folder / "design.json").write_text(json.dumps(design_point(), indent=1))
    print(f"drawing ota, cmfb, the array and the column into {folder}")
    gds, output = layout.draw(folder)
    print(output)
    return folder


def copy_design(clean, tmp_path, edit=None):
    """A design folder holding the clean layouts, with the design point after edit(point)."""
    folder = tmp_path / "design"
    shutil.copytree(clean, folder)
    if edit:
        point = json.loads((folder / "design.json").read_text())
        edit(point)
        (folder / "design.json").write_text(json.dumps(point))
    return folder


def edit_gds(path, cell_name, edit):
    source = db.Layout()
    source.read(str(path))
    edit(source, source.cell(cell_name))
    source.write(str(path))


# Clean drawing

def test_clean_array_and_column_pass(clean):
    failures, text = layout.check_dir(clean)
    print(text)
    assert failures == []
    assert "cds_capacitors.gds" in text and "cds_column.gds" in text


def test_the_array_has_every_unit_with_its_nets(clean):
    source = db.Layout()
    source.read(str(clean / "layout" / "cds_capacitors.gds"))
    units = checks.array_units(source, source.cell("cds_capacitors"))
    found = {}
    for top, bottom, _ in units:
        found[(top, bottom)] = found.get((top, bottom), 0) + 1
    print(found)
    assert found == {("sump", "botp"): 4, ("sumn", "botn"): 4, ("sump", "outn"): 2, ("sumn", "outp"): 2,
                     ("halfp_top", "halfp_bottom"): 2, ("halfn_top", "halfn_bottom"): 2}


def test_array_centroid_against_hand_calculation(clean):
    # Eight columns on a pitch of the unit plus the column gap share their centre with the middle of the array
    point = json.loads((clean / "design.json").read_text())
    side = point["column"]["cds_capacitors"]["unit_side_um"]
    source = db.Layout()
    source.read(str(clean / "layout" / "cds_capacitors.gds"))
    units = checks.array_units(source, source.cell("cds_capacitors"))
    sampling = [(box.center().x, box.center().y, box.area()) for top, bottom, box in units if bottom == "botp"]
    x, y = checks.centroid(sampling)
    pitch = side * 1000 + 2900
    left = min(box.left for _, _, box in units)
    expected = left + 3.5 * pitch + side * 1000 / 2
    print(f"sampling p centroid {x / 1000:.3f} um, by hand {expected / 1000:.3f} um")
    assert abs(x - expected) <= 10


def test_column_labels_every_port_and_vbn(clean):
    source = db.Layout()
    source.read(str(clean / "layout" / "cds_column.gds"))
    top = source.cell("cds_column")
    texts = {shape.text.string for layer in (source.layer(50, PIN),)
             for shape in top.shapes(layer).each(db.Shapes.STexts)}
    ports = json.loads(COLUMN.read_text())["cds_column"]["ports"]
    print(sorted(texts))
    assert set(ports) | {"vbn"} <= texts


# Planted faults in a copy

@pytest.mark.parametrize("swap, named", [
    ((0, 1), "capacitor array CSP and CSN: the centroids of the CSP and CSN halves are"),
    ((2, 5), "capacitor array CFP and CFN: the centroids of the CFP and CFN halves are"),
])
def test_an_order_off_centroid_is_drawn_and_fails(clean, tmp_path, swap, named):
    # The generator draws whatever order the design point gives, so the check must judge the drawing
    def edit(point):
        row = point["column"]["cds_capacitors"]["order"][0]
        row[swap[0]], row[swap[1]] = row[swap[1]], row[swap[0]]
        print("upper row drawn as", row)
    folder = copy_design(clean, tmp_path, edit)
    gds = folder / "layout" / "cds_capacitors.gds"
    layout.run_script("capacitors.py", folder / "design.json", gds)
    failures = checks.check_capacitors(gds, folder / "design.json")
    print(failures)
    assert any(failure.startswith(named) for failure in failures)


def test_a_unit_on_nets_of_no_group_fails(clean, tmp_path):
    folder = copy_design(clean, tmp_path)
    gds = folder / "layout" / "cds_capacitors.gds"

    def relabel(source, cell):
        layer = source.layer(67, PIN)
        for shape in list(cell.shapes(layer).each(db.Shapes.STexts)):
            if shape.text.string == "botp":
                shape.text = db.Text("botx", shape.text.trans)
    edit_gds(gds, "cds_capacitors", relabel)
    failures = checks.check_capacitors(gds, folder / "design.json")
    print(failures)
    assert any("joins sump and botx" in failure for failure in failures)
    assert any("group CSP has 0 units drawn, not 4" in failure for failure in failures)


def test_a_group_short_of_a_unit_fails(clean, tmp_path):
    folder = copy_design(clean, tmp_path, edit=lambda point: point["column"]["cds_capacitors"]["devices"].append(
        dict(point["column"]["cds_capacitors"]["devices"][0], name="CSN9")))
    failures = checks.check_capacitors(folder / "layout" / "cds_capacitors.gds", folder / "design.json")
    print(failures)
    group = json.loads((folder / "design.json").read_text())["column"]["cds_capacitors"]["devices"][0]["group"]
    assert any(f"group {group} has" in failure for failure in failures)


def test_column_without_a_port_label_fails(clean, tmp_path):
    folder = copy_design(clean, tmp_path)
    gds = folder / "layout" / "cds_column.gds"

    def unlabel(source, cell):
        layer = source.layer(50, PIN)
        for shape in list(cell.shapes(layer).each(db.Shapes.STexts)):
            if shape.text.string == "phi_se":
                shape.delete()
    edit_gds(gds, "cds_column", unlabel)
    failures = checks.check_column(gds, folder / "design.json")
    print(failures)
    assert failures == ["no label phi_se on metal in cell cds_column"]


def test_column_with_a_broken_ring_fails(clean, tmp_path):
    folder = copy_design(clean, tmp_path)
    gds = folder / "layout" / "cds_column.gds"

    def cut(source, cell):
        # Take out the ring's left side, the tap instance lowest and furthest left
        taps = [inst for inst in cell.each_inst() if inst.cell.name.split("$")[0] == "ptap1"]
        left = min(taps, key=lambda inst: (inst.bbox().width(), inst.bbox().left))
        left.delete()
    edit_gds(gds, "cds_column", cut)
    failures = checks.check_column(gds, folder / "design.json")
    print(failures)
    assert any(failure.startswith("ptap1 guard ring") for failure in failures)


@pytest.mark.parametrize("case", ["missing", "garbled", "no column"])
def test_missing_or_garbled_inputs_fail(clean, tmp_path, case):
    folder = copy_design(clean, tmp_path)
    if case == "missing":
        (folder / "layout" / "cds_column.gds").unlink()
        failures = checks.check_column(folder / "layout" / "cds_column.gds", folder / "design.json")
        assert failures and "is missing" in failures[0]
    elif case == "garbled":
        (folder / "layout" / "cds_capacitors.gds").write_text("not a GDS")
        failures = checks.check_capacitors(folder / "layout" / "cds_capacitors.gds", folder / "design.json")
        assert failures and "cannot be read" in failures[0]
    else:
        point = json.loads((folder / "design.json").read_text())
        del point["column"]
        (folder / "design.json").write_text(json.dumps(point))
        failures = checks.check_capacitors(folder / "layout" / "cds_capacitors.gds", folder / "design.json")
        assert failures and "no column entry" in failures[0]
    print(case, failures)


def test_column_needs_the_drawn_blocks(clean, tmp_path):
    folder = copy_design(clean, tmp_path)
    (folder / "layout" / "cmfb.gds").unlink()
    with pytest.raises(layout.LayoutError, match="cmfb.gds is missing"):
        layout.run_script("column.py", folder / "design.json", folder / "layout" / "cds_column.gds")
