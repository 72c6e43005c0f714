# Layout generator and layout check

import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mika_sizer import layout
from mika_sizer.layout import checks, design

CASES = Path(__file__).parent / "cases"
TINY = CASES / "layout" / "tiny_design.json"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    shutil.copy(TINY, folder / "design.json")
    print(f"drawing {TINY.name} into {folder}")
    gds, _ = layout.draw(folder)
    return folder, gds


def edited(clean, tmp_path, edit):
    """A copy of the clean GDS after edit(top cell)."""
    folder, gds = clean
    source = db.Layout()
    source.read(str(gds))
    edit(source.cell("ota"))
    path = tmp_path / "edited.gds"
    source.write(str(path))
    return path, folder / "design.json"


def row_instances(top, kind, band):
    """Instances of one PCell kind in the band-th row from the bottom, left to right."""
    found = [inst for inst in top.each_inst() if inst.cell.name.split("$")[0] == kind]
    bottoms = sorted({inst.bbox().bottom for inst in found})
    return sorted((inst for inst in found if inst.bbox().bottom == bottoms[band]), key=lambda inst: inst.bbox().left)


def drop_end(kind, band, end):
    def edit(top):
        row_instances(top, kind, band)[end].delete()
    return edit


def untie_gate(band, end):
    def edit(top):
        dummy = row_instances(top, "nmos", band)[end].bbox()
        via = top.layout().layer(19, 0)
        shapes = [shape for shape in top.shapes(via).each()
                  if dummy.left <= shape.bbox().center().x <= dummy.right and 0 < shape.bbox().bottom - dummy.bottom < 3000]
        top.shapes(via).erase(max(shapes, key=lambda shape: shape.bbox().center().y))
    return edit


def drop_side(kind, side):
    def edit(top):
        taps = [inst for inst in top.each_inst() if inst.cell.name.split("$")[0] == kind]
        pick = {"left": lambda inst: inst.bbox().left, "bottom": lambda inst: inst.bbox().bottom}[side]
        candidates = [inst for inst in taps if (inst.bbox().height() > inst.bbox().width()) == (side == "left")]
        min(candidates, key=pick).delete()
    return edit


def test_clean_layout_passes(clean):
    folder, gds = clean
    failures = layout.check(gds, folder / "design.json")
    print("failures:", failures)
    assert failures == []


@pytest.mark.parametrize("band,row", [(0, "pair1"), (1, "pair2")])
@pytest.mark.parametrize("end,side", [(0, "left"), (-1, "right")])
def test_dropped_pair_dummy_fails(clean, tmp_path, band, row, end, side):
    failures = layout.check(*edited(clean, tmp_path, drop_end("nmos", band, end)))
    print("failures:", failures)
    assert any(f"row {row}: missing dummy at the {side} end" in line for line in failures)


@pytest.mark.parametrize("end,side", [(0, "left"), (-1, "right")])
def test_dropped_pmos_dummy_fails(clean, tmp_path, end, side):
    failures = layout.check(*edited(clean, tmp_path, drop_end("pmos", 0, end)))
    print("failures:", failures)
    assert any(f"row load: missing dummy at the {side} end" in line for line in failures)


@pytest.mark.parametrize("end,side", [(0, "left"), (-1, "right")])
def test_untied_dummy_fails(clean, tmp_path, end, side):
    failures = layout.check(*edited(clean, tmp_path, untie_gate(0, end)))
    print("failures:", failures)
    assert any(f"row pair1: missing dummy at the {side} end" in line and "not tied to vss" in line for line in failures)


@pytest.mark.parametrize("kind,name", [("ptap1", "ptap1 guard ring"), ("ntap1", "ntap1 ring")])
@pytest.mark.parametrize("side", ["left", "bottom"])
def test_ring_side_removed_fails(clean, tmp_path, kind, name, side):
    failures = layout.check(*edited(clean, tmp_path, drop_side(kind, side)))
    print("failures:", failures)
    assert f"{name} broken: no closed ring of tap around the {'devices' if kind == 'ptap1' else 'PMOS devices'}" in failures


def test_ring_missing_fails(clean, tmp_path):
    def edit(top):
        for inst in [inst for inst in top.each_inst() if inst.cell.name.startswith("ptap1")]:
            inst.delete()
    failures = layout.check(*edited(clean, tmp_path, edit))
    print("failures:", failures)
    assert any(line.startswith("ptap1 guard ring missing") for line in failures)


def test_missing_gds_fails(clean, tmp_path):
    failures = layout.check(tmp_path / "none.gds", clean[0] / "design.json")
    assert failures and "is missing" in failures[0]


def test_garbled_gds_fails(clean, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    failures = layout.check(path, clean[0] / "design.json")
    print("failures:", failures)
    assert failures and "cannot be read" in failures[0]


def test_gds_without_the_cell_fails(clean, tmp_path):
    other = db.Layout()
    other.create_cell("other")
    path = tmp_path / "other.gds"
    other.write(str(path))
    assert layout.check(path, clean[0] / "design.json") == [f"GDS {path} has no cell ota"]


def test_missing_or_garbled_design_fails(clean, tmp_path):
    gds = clean[1]
    assert "is missing" in layout.check(gds, tmp_path / "none.json")[0]
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "ota", "ports": [')
    assert "cannot be read" in layout.check(gds, garbled)[0]


def finger_case(tmp_path, width, fingers):
    point = json.loads(TINY.read_text())
    point["devices"][1].update(w=width, ng=fingers)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(point))
    return path


@pytest.mark.parametrize("width,fingers,good", [(0.6, 2, True), (0.58, 2, False), (0.62, 2, True), (0.61, 2, False), (0.615, 1, False),
                                                 (0.3, 1, True), (0.29, 1, False)])
def test_finger_width_limits(tmp_path, width, fingers, good):
    path = finger_case(tmp_path, width, fingers)
    if good:
        design.load(path)
    else:
        with pytest.raises(design.DesignError, match="finger width"):
            design.load(path)


def test_generator_refuses_a_narrow_finger(tmp_path):
    finger_case(tmp_path, 0.58, 2)
    with pytest.raises(layout.LayoutError, match="finger width of 0.29 um"):
        layout.draw(tmp_path)
    assert not (tmp_path / "layout" / "ota.gds").exists()


class Box:
    def __init__(self, left, right):
        self.activ = db.Box(left, 0, right, 1000)
        self.kind = "n"


@pytest.mark.parametrize("gap,count", [(checks.RUN_GAP, 1), (checks.RUN_GAP + 5, 2)])
def test_run_gap_limit(gap, count):
    first, second = Box(0, 2000), Box(2000 + gap, 4000 + gap)
    for order in ([first, second], [second, first]):
        assert len(checks.runs(order)) == count


def test_command_line_writes_report(clean, tmp_path):
    folder = tmp_path / "point"
    (folder / "layout").mkdir(parents=True)
    shutil.copy(clean[0] / "design.json", folder / "design.json")
    path, _ = edited(clean, tmp_path, drop_end("nmos", 0, 0))
    shutil.copy(path, folder / "layout" / "ota.gds")
    result = subprocess.run([sys.executable, "-m", "mika_sizer.layout", "check", str(folder)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    report = (folder / "layout" / "check.txt").read_text()
    assert report.startswith("layout check FAIL") and "missing dummy" in report


def test_main_returns_exit_codes(tmp_path):
    folder = tmp_path / "point"
    folder.mkdir()
    shutil.copy(TINY, folder / "design.json")
    print(f"building {folder}")
    assert layout.main(["build", str(folder)]) == 0
    assert (folder / "layout" / "check.txt").read_text().startswith("layout check PASS")

    # Fail the check on a lost GDS, then the draw on a garbled design point
    (folder / "layout" / "ota.gds").unlink()
    assert layout.main(["check", str(folder)]) == 1
    (folder / "design.json").write_text("{")
    assert layout.main(["build", str(folder)]) == 1


def test_body_on_a_signal_fails(tmp_path):
    point = json.loads(TINY.read_text())
    point["devices"][1]["b"] = "tail"
    path = tmp_path / "design.json"
    path.write_text(json.dumps(point))
    with pytest.raises(design.DesignError, match="body on tail"):
        design.load(path)


@pytest.mark.parametrize("fault,says", [("missing_dummy", "row pair1: missing dummy at the left end"),
                                        ("missing_ring", "ptap1 guard ring broken")])
def test_fault_patch_is_caught(tmp_path, fault, says):
    root = Path(__file__).parent.parent
    shutil.copytree(root / "mika_sizer", tmp_path / "mika_sizer")
    patch = root / "tests" / "faults" / f"{fault}.patch"
    print(f"applying {patch.name}")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    (tmp_path / "point").mkdir()
    shutil.copy(TINY, tmp_path / "point" / "design.json")
    result = subprocess.run([sys.executable, "-m", "mika_sizer.layout", "build", "point"], cwd=tmp_path,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert says in result.stdout


def test_command_line_build_passes(tmp_path):
    shutil.copy(TINY, tmp_path / "design.json")
    result = subprocess.run([sys.executable, "-m", "mika_sizer.layout", str(tmp_path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "layout" / "check.txt").read_text().startswith("layout check PASS")
    assert not list((tmp_path / "layout").glob("*.partial*"))
