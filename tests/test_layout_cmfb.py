# Layout of the CMFB and its check

import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mika_sizer import cmfb, layout
from mika_sizer.layout import checks

TINY = Path(__file__).parent / "cases" / "layout" / "tiny_design.json"

# Switch widths and capacitors of the cds_column design point
SIZED = {"cc_pf": 0.22, "cs_pf": 0.22, "widths_um": {"vocm": 3.6, "out": 3.89, "vbn": 0.3, "cmc": 0.3},
         "pmos_ratio": 1.5, "resistance_kohm": {"vocm": 22.7, "out": 22.7, "vbn": 19.6, "cmc": 21.5},
         "nodes_v": {"vocm": 0.54, "out": 0.549, "vbn": 0.343, "cmc": 0.353}}
PIN = 2


def design_point(sized=SIZED):
    point = json.loads(TINY.read_text())
    point["cmfb"] = {"cell": "cmfb", "ports": list(cmfb.PORTS), "devices": cmfb.devices(sized)}
    return point


def write_point(folder, point):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.json").write_text(json.dumps(point, indent=1))
    return folder / "design.json"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmfb")
    write_point(folder, design_point())
    print(f"drawing ota and cmfb into {folder}")
    layout.draw(folder)
    return folder, folder / "layout" / "cmfb.gds"


def edited(clean, tmp_path, edit):
    """A copy of the clean cmfb GDS after edit(top cell)."""
    folder, gds = clean
    source = db.Layout()
    source.read(str(gds))
    edit(source.cell("cmfb"))
    path = tmp_path / "edited.gds"
    source.write(str(path))
    return path, folder / "design.json"


def instances(top, kind):
    return [inst for inst in top.each_inst() if inst.cell.name.split("$")[0] == kind]


def drawn(gds):
    """Transistor sizes, MIM sizes and the extraction of a cmfb GDS."""
    source = db.Layout()
    source.read(str(gds))
    top = source.cell("cmfb")
    mims = checks.mim_sizes(source, top)
    extracted = checks.Extracted(source, top)
    return sorted(mos.size() for mos in extracted.transistors), sorted(mims), extracted


# Clean drawing

def test_clean_cmfb_passes(clean):
    folder, gds = clean
    assert gds.is_file()
    failures = checks.check_cmfb(gds, folder / "design.json")
    print("failures:", failures)
    assert failures == []


def test_every_device_is_drawn_with_its_size(clean):
    folder, gds = clean
    sizes, mims, _ = drawn(gds)
    devices = json.loads((folder / "design.json").read_text())["cmfb"]["devices"]
    kinds = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
    wanted = sorted((kinds[device["model"]], round(device["w"] * 1000), round(device["l"] * 1000), device["ng"])
                    for device in devices if device["model"] in kinds)
    plates = sorted((round(device["w"] * 1000), round(device["l"] * 1000))
                    for device in devices if device["model"] == "cap_cmim")
    print("transistors", sizes)
    print("MIM plates", mims)
    assert len(wanted) == 16 and len(plates) == 4
    assert sizes == wanted
    assert mims == plates


def test_ring_and_labels(clean):
    _, gds = clean
    _, _, extracted = drawn(gds)
    rails = {"n": extracted.label_net("vss"), "p": extracted.label_net("vdd")}
    assert checks.check_rings(extracted, rails) == []
    labels = {text for text, metal, _ in extracted.labels if metal == "Metal4"}
    print("labels", sorted(labels))
    assert labels == set(cmfb.PORTS)


def test_capacitor_pairs_share_a_centroid(clean):
    # Cc plates are the MIM plates whose Metal5 reaches the outp or outn label
    _, gds = clean
    source = db.Layout()
    source.read(str(gds))
    top = source.cell("cmfb")
    plates = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(source.layer(*checks.MIM))).merged().each()]
    extracted = checks.Extracted(source, top)
    outputs = extracted.label_net("outp") | extracted.label_net("outn")
    feedback = [box for box in plates if extracted.net_at("Metal5", box.center()) in outputs]
    sense = [box for box in plates if box not in feedback]
    assert len(feedback) == 2 and len(sense) == 2
    centres = [checks.centroid([(box.center().x, box.center().y, box.area()) for box in pair]) for pair in (feedback, sense)]
    print("Cc and Cs centroids", centres)
    assert centres[0] == pytest.approx(centres[1], abs=checks.CENTROID_TOLERANCE)


# Missing devices, labels and ring sides

@pytest.mark.parametrize("kind,index,says", [("nmos", 0, "is not in the layout"), ("pmos", -1, "is not in the layout"),
                                             ("cmim", 0, "of MIM) is not in the layout")])
def test_missing_device_fails(clean, tmp_path, kind, index, says):
    def edit(top):
        instances(top, kind)[index].delete()
    failures = checks.check_cmfb(*edited(clean, tmp_path, edit))
    print("failures:", failures)
    assert any(says in failure for failure in failures)


def test_extra_device_fails(clean, tmp_path):
    def edit(top):
        first = instances(top, "nmos")[0]
        top.insert(db.CellInstArray(first.cell_index, db.Trans(first.trans.disp + db.Vector(0, 60000))))
    failures = checks.check_cmfb(*edited(clean, tmp_path, edit))
    print("failures:", failures)
    assert any("unlisted NMOS" in failure for failure in failures)


@pytest.mark.parametrize("port", cmfb.PORTS)
def test_missing_port_label_fails(clean, tmp_path, port):
    def edit(top):
        shapes = top.shapes(top.layout().layer(50, PIN))
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text_string == port:
                shapes.erase(shape)
    failures = checks.check_cmfb(*edited(clean, tmp_path, edit))
    print("failures:", failures)
    assert f"no label {port} on metal in cell cmfb" in failures


@pytest.mark.parametrize("kind,name", [("ptap1", "ptap1 guard ring"), ("ntap1", "ntap1 ring")])
@pytest.mark.parametrize("side", ["left", "bottom"])
def test_ring_side_removed_fails(clean, tmp_path, kind, name, side):
    def edit(top):
        taps = instances(top, kind)
        pick = {"left": lambda inst: inst.bbox().left, "bottom": lambda inst: inst.bbox().bottom}[side]
        candidates = [inst for inst in taps if (inst.bbox().height() > inst.bbox().width()) == (side == "left")]
        min(candidates, key=pick).delete()
    failures = checks.check_cmfb(*edited(clean, tmp_path, edit))
    print("failures:", failures)
    assert any(failure.startswith(f"{name} broken") for failure in failures)


# Sizes just past the drawn ones, both ways

@pytest.mark.parametrize("field,step", [("w", 0.01), ("w", -0.01), ("l", 0.01)])
def test_size_off_by_one_step_fails(clean, tmp_path, field, step):
    point = json.loads((clean[0] / "design.json").read_text())
    device = next(device for device in point["cmfb"]["devices"] if device["name"] == "MOUTN_P")
    device[field] = round(device[field] + step, 2)
    design = write_point(tmp_path, point)
    failures = checks.check_cmfb(clean[1], design)
    print("failures:", failures)
    assert any(failure.startswith("device MOUTN_P") for failure in failures)
    assert any("unlisted NMOS" in failure for failure in failures)


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_capacitor_off_by_one_step_fails(clean, tmp_path, step):
    point = json.loads((clean[0] / "design.json").read_text())
    device = next(device for device in point["cmfb"]["devices"] if device["name"] == "CSN")
    device["w"] = round(device["w"] + step, 2)
    failures = checks.check_cmfb(clean[1], write_point(tmp_path, point))
    print("failures:", failures)
    assert any(failure.startswith("capacitor CSN") for failure in failures)
    assert any("unlisted MIM plate" in failure for failure in failures)


# Missing and garbled inputs

def test_missing_or_garbled_gds_fails(clean, tmp_path):
    design = clean[0] / "design.json"
    assert "is missing" in checks.check_cmfb(tmp_path / "none.gds", design)[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    assert "cannot be read" in checks.check_cmfb(garbled, design)[0]
    assert checks.check_cmfb(clean[0] / "layout" / "ota.gds", design) == [
        f"GDS {clean[0] / 'layout' / 'ota.gds'} has no cell cmfb"]


@pytest.mark.parametrize("text,says", [(None, "is missing"), ('{"cmfb": {', "cannot be read"),
                                       ('{"cell": "ota"}', "has no 'cmfb' entry"),
                                       ('{"cmfb": {"cell": "cmfb", "ports": []}}', "the cmfb entry is garbled"),
                                       ('{"cmfb": {"cell": "cmfb", "ports": [], "devices": [{"name": "X"}]}}',
                                        "the cmfb entry is garbled")])
def test_missing_or_garbled_design_fails(clean, tmp_path, text, says):
    design = tmp_path / "design.json"
    if text is not None:
        design.write_text(text)
    failures = checks.check_cmfb(clean[1], design)
    print("failures:", failures)
    assert len(failures) == 1 and says in failures[0]


@pytest.mark.parametrize("edit,says", [(lambda device: device.update(w=0.29), "finger width of 0.29 um"),
                                       (lambda device: device.update(b="vdd"), "body on vdd"),
                                       (lambda device: device.pop("g"), "is garbled")])
def test_generator_refuses_a_bad_switch(tmp_path, edit, says):
    point = design_point()
    edit(next(device for device in point["cmfb"]["devices"] if device["name"] == "MVBNN_P"))
    write_point(tmp_path, point)
    with pytest.raises(layout.LayoutError, match=says):
        layout.draw(tmp_path)
    assert not (tmp_path / "layout" / "cmfb.gds").exists()


def test_generator_refuses_a_missing_capacitor(tmp_path):
    point = design_point()
    point["cmfb"]["devices"] = [device for device in point["cmfb"]["devices"] if device["name"] != "CCN"]
    write_point(tmp_path, point)
    with pytest.raises(layout.LayoutError, match="cmfb has no capacitor CCN"):
        layout.draw(tmp_path)
    assert not (tmp_path / "layout" / "cmfb.gds").exists()


# Command line

def test_command_line_builds_and_checks_both_cells(tmp_path):
    write_point(tmp_path, design_point())
    result = subprocess.run([sys.executable, "-m", "mika_sizer.layout", str(tmp_path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "layout" / "cmfb.gds").is_file()
    report = (tmp_path / "layout" / "check.txt").read_text()
    assert report.startswith("layout check PASS") and "cmfb.gds" in report
    assert not list((tmp_path / "layout").glob("*.partial*"))


def test_check_fails_on_a_lost_cmfb(clean, tmp_path):
    folder = tmp_path / "point"
    shutil.copytree(clean[0], folder)
    (folder / "layout" / "cmfb.gds").unlink()
    assert layout.main(["check", str(folder)]) == 1
    report = (folder / "layout" / "check.txt").read_text()
    print(report)
    assert report.startswith("layout check FAIL") and "FAIL cmfb: GDS" in report and "is missing" in report


def test_check_fails_on_a_broken_cmfb_ring(clean, tmp_path):
    folder = tmp_path / "point"
    shutil.copytree(clean[0], folder)
    path, _ = edited(clean, tmp_path, lambda top: min(instances(top, "ptap1"), key=lambda inst: inst.bbox().left).delete())
    shutil.copy(path, folder / "layout" / "cmfb.gds")
    result = subprocess.run([sys.executable, "-m", "mika_sizer.layout", "check", str(folder)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert "FAIL cmfb: ptap1 guard ring broken" in result.stdout


def test_design_without_cmfb_says_so(tmp_path):
    shutil.copy(TINY, tmp_path / "design.json")
    _, output = layout.draw(tmp_path)
    assert "has no cmfb entry, so only ota is drawn" in output
    failures, report = layout.check_dir(tmp_path)
    print(report)
    assert failures == [] and "has no cmfb entry, so only ota is checked" in report
    assert not (tmp_path / "layout" / "cmfb.gds").exists()
