# Specification tests

import copy
import tomllib
from pathlib import Path

import pytest
import yaml

from mika_sizer import cli, specification
from mika_sizer.specification import SpecError

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "specs" / "cds_column.yaml"
LIMITS = ROOT / "signoff" / "cds_column.limits.toml"
ROWS = {"dc_gain_db": "dc_gain", "ugf_mhz": "unity_gain_frequency", "phase_margin_deg": "phase_margin",
        "cmfb_phase_margin_deg": "cmfb_phase_margin", "offset_sigma_mv": "offset_sigma",
        "supply_current_ua": "supply_current"}


def _raw():
    return yaml.safe_load(SPEC.read_text())


def _write(tmp_path, data):
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_bundled_specification_loads():
    spec = specification.load(SPEC)
    assert [corner.name for corner in spec.corners] == ["tt", "ss", "ff"]
    assert spec.corner("ss").vdd == 1.08
    assert spec.vocm(1.2) == pytest.approx(0.6)


def test_limits_equal_the_signoff_limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    limits = specification.load(SPEC).limits
    for key, row in ROWS.items():
        side = "min" if "min" in limits[key] else "max"
        assert limits[key][side] == rows[row][side], key


def test_corners_equal_the_signoff_corners():
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    for corner in specification.load(SPEC).corners:
        assert corners[corner.name]["vdd"] == corner.vdd
        assert corners[corner.name]["temp"] == corner.temp
        assert corner.section == f"mos_{corners[corner.name]['process']}"


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        specification.load(tmp_path / "none.yaml")


def test_bad_yaml(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text("block: [unclosed\n")
    with pytest.raises(SpecError, match="not valid YAML"):
        specification.load(path)


def _edit(change):
    data = copy.deepcopy(_raw())
    change(data)
    return data


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("stage"), "stage"),
    (lambda data: data.__setitem__("extra", 1), "unknown key"),
    (lambda data: data["stage"].__setitem__("load_pf", "one"), "must be a number"),
    (lambda data: data["corners"][1].__setitem__("vdd", 1.33), "outside"),
    (lambda data: data["corners"][1].__setitem__("temp", 86), "outside"),
    (lambda data: data["corners"][0].__setitem__("section", "nokit_tt"), "model section"),
    (lambda data: data.__setitem__("kit", "nokit"), "not supported"),
    (lambda data: data["devices"].__setitem__("nmos", "nokit_nmos"), "not a device"),
    (lambda data: data["targets"].__setitem__("offset_sigma_mv", 2.01), "above its limit"),
    (lambda data: data["targets"].__setitem__("ugf_mhz", 49.9), "below its limit"),
    (lambda data: data["limits"].__setitem__("dc_gain_db", {"max": 52}), "must be"),
    (lambda data: data.__setitem__("corners", data["corners"][:2]), "corner 'ff' is missing"),
])
def test_bad_specification(tmp_path, change, words):
    with pytest.raises(SpecError, match=words):
        specification.load(_write(tmp_path, _edit(change)))


def test_corner_just_inside_the_supply(tmp_path):
    spec = specification.load(_write(tmp_path, _edit(lambda data: data["corners"][1].__setitem__("vdd", 1.32))))
    assert spec.corner("ss").vdd == 1.32


def test_error_is_one_line(tmp_path):
    with pytest.raises(SpecError) as error:
        specification.load(_write(tmp_path, _edit(lambda data: data["stage"].pop("vicm_v"))))
    assert "\n" not in str(error.value)


def test_size_on_garbled_spec_leaves_nothing(tmp_path, capsys):
    path = tmp_path / "spec.yaml"
    path.write_text("block: cds_column\ncell: ota\n")
    out = tmp_path / "out" / "design"
    (tmp_path / "out").mkdir()
    status = cli.main(["size", str(path), "-o", str(out), "--lut", str(tmp_path / "lut")])
    error = capsys.readouterr().err.strip().splitlines()
    assert status != 0
    assert len(error) == 1 and error[0].startswith("mika-sizer:")
    assert list((tmp_path / "out").iterdir()) == []


def test_size_without_tables_leaves_nothing(tmp_path, capsys):
    out = tmp_path / "out" / "design"
    (tmp_path / "out").mkdir()
    status = cli.main(["size", str(SPEC), "-o", str(out), "--lut", str(tmp_path / "lut")])
    error = capsys.readouterr().err.strip().splitlines()
    assert status != 0 and "table not found" in error[0]
    assert list((tmp_path / "out").iterdir()) == []
