# Layout generator and layout check

import json
import os
import shutil
import subprocess
import sys
import tempfile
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


# Drawings under process churn


def kit_module_names():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/ihp"
    names = sorted(path.stem for path in folder.glob("*_code.py"))
    assert names, f"no PCell modules under {folder}"
    return names


def test_draw_ignores_a_spoilt_shared_tmpdir(tmp_path, monkeypatch):
    # Block every name the kit's bootstrap writes into TMPDIR, so a draw that shares TMPDIR cannot load
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    for name in kit_module_names():
        (shared / f"{name}_pre.py").mkdir()
    monkeypatch.setenv("TMPDIR", str(shared))
    monkeypatch.setattr(tempfile, "tempdir", None)
    folder = tmp_path / "point"
    folder.mkdir()
    shutil.copy(TINY, folder / "design.json")
    print(f"drawing with TMPDIR={shared} spoilt")
    gds, _ = layout.draw(folder)
    assert gds.is_file()
    assert sorted(path.name for path in shared.iterdir()) == sorted(f"{name}_pre.py" for name in kit_module_names())


CHURN_ROUNDS = 3
CHURN_DRAWS = 8
CHURN_PROCESSES = 3000


def test_parallel_draws_under_process_churn(tmp_path):
    folders = []
    for index in range(CHURN_DRAWS):
        folder = tmp_path / f"copy{index}"
        folder.mkdir()
        shutil.copy(TINY, folder / "design.json")
        folders.append(folder)
    failures = []
    for round_number in range(CHURN_ROUNDS):
        churn = subprocess.Popen(["bash", "-c", f"for j in $(seq {CHURN_PROCESSES}); do true & done; wait"])
        draws = [subprocess.Popen([sys.executable, "-m", "mika_sizer.layout", "draw", str(folder)],
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for folder in folders]
        for folder, draw in zip(folders, draws):
            output, _ = draw.communicate()
            if draw.returncode != 0:
                failures.append(f"round {round_number + 1}, {folder.name}: {output.strip()}")
        churn.wait()
        print(f"round {round_number + 1}: {CHURN_DRAWS} draws beside {CHURN_PROCESSES} short processes, "
              f"{len(failures)} failed so far")
    assert failures == []


# Common centroid

def boxes_at(*xs):
    return [(x, 0, 1) for x in xs]


@pytest.mark.parametrize("offset,good", [(checks.CENTROID_TOLERANCE - 1, True), (checks.CENTROID_TOLERANCE + 1, False)])
@pytest.mark.parametrize("left", ["inp", "inn"])
def test_centroid_tolerance(offset, good, left):
    right = "inn" if left == "inp" else "inp"
    halves = {left: boxes_at(0, 2000), right: boxes_at(offset, 2000 + offset)}
    failures = checks.compare_halves("input pair", halves)
    print(left, offset, failures)
    assert (failures == []) == good
    assert all("um apart" in failure for failure in failures)


@pytest.mark.parametrize("missing", ["inp", "inn"])
def test_centroid_of_a_missing_half_fails(missing):
    halves = {"inp": boxes_at(0, 1000), "inn": boxes_at(0, 1000)}
    halves[missing] = []
    assert checks.compare_halves("input pair", halves) == [f"input pair: no device of the {missing} half in the layout"]


def test_centroid_weights_by_gate_area():
    assert checks.centroid([(0, 0, 3), (4000, 1000, 1)]) == (1000, 250)


def test_drawing_without_pair_fails(clean, tmp_path):
    def relabel(top):
        layout = top.layout()
        for layer in layout.layer_indexes():
            for shape in top.shapes(layer).each(db.Shapes.STexts):
                if shape.text_string in ("inp", "inn"):
                    shape.text_string = shape.text_string.upper()
    path, design_path = edited(clean, tmp_path, relabel)
    failures = layout.check(path, design_path)
    print(failures)
    assert "input pair: no device of the inp or inn half in the layout" in failures


def test_pair_rows_side_by_side_fail(tmp_path):
    point = json.loads(TINY.read_text())
    orders = {"pair1": ["MDPAIR1", "MINP_1", "MINP_2", "MINN_1", "MINN_2", "MDPAIR2"],
              "pair2": ["MDPAIR3", "MINP_3", "MINP_4", "MINN_3", "MINN_4", "MDPAIR4"]}
    for row in point["rows"]:
        row["units"] = orders.get(row["name"], row["units"])
    (tmp_path / "design.json").write_text(json.dumps(point))
    gds, _ = layout.draw(tmp_path)
    failures = layout.check(gds, tmp_path / "design.json")
    print(failures)
    assert len(failures) == 1 and failures[0].startswith("input pair: the centroids of the inp and inn halves are")


def test_matched_group_side_by_side_fails(tmp_path):
    # Add a row of four NMOS sinks on one gate, interleaved and then side by side
    point = json.loads(TINY.read_text())
    template = point["devices"][0]
    sinks = [dict(template, name=f"MS{side}_{index}", d=f"sink{side.lower()}", g="vbn", s="vss", row="sink",
                  dummy=False) for index, side in enumerate("PNNP")]
    dummies = [dict(template, name=name, row="sink") for name in ("MDS1", "MDS2")]
    point["devices"] += sinks + dummies
    point["ports"].append("vbn")
    point["rows"].append({"name": "sink", "model": "sg13_lv_nmos", "units": []})
    for name, order, good in (("interleaved", ["MSP_0", "MSN_1", "MSN_2", "MSP_3"], True),
                              ("side_by_side", ["MSP_0", "MSP_3", "MSN_1", "MSN_2"], False)):
        folder = tmp_path / name
        folder.mkdir()
        point["rows"][-1]["units"] = ["MDS1"] + order + ["MDS2"]
        (folder / "design.json").write_text(json.dumps(point))
        gds, _ = layout.draw(folder)
        failures = layout.check(gds, folder / "design.json")
        print(name, failures)
        assert (failures == []) == good
        assert all(failure.startswith("matched group of 4 NMOS on gate vbn") for failure in failures)
