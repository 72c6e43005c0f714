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
    assert [corner.name for corner in spec.corners] == ["tt", "ss", "ff", "ss_cold", "ff_hot"]
    assert spec.corner("ss").vdd == 1.08
    assert spec.vocm(1.2) == pytest.approx(0.6)


def test_limits_equal_the_signoff_limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    limits = specification.load(SPEC).limits
    for key, row in ROWS.items():
        side = "min" if "min" in limits[key] else "max"
        assert limits[key][side] == rows[row][side], key


def test_corners_equal_the_signoff_corners():
    config = ROOT / "signoff" / "cds_column.toml"
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    corners.update({corner["name"]: corner for corner in tomllib.loads(config.read_text())["corner"]})
    sized = specification.load(SPEC).corners
    assert sorted(corner.name for corner in sized) == sorted(corners)
    for corner in sized:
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


# Ranges of the limits

def _limit(key, side, value, target=None):
    def change(data):
        data["limits"][key] = {side: value}
        if target is not None:
            data["targets"][key] = target
    return change


# Each limit just inside and just outside both ends of its range; a tight limit also moves its target
LIMIT_EDGES = [
    ("dc_gain_db", "min", 0, None, -0.001),
    ("dc_gain_db", "min", 120, 120, 120.001),
    ("ugf_mhz", "min", 0.001, None, 0),
    ("ugf_mhz", "min", 10000, 10000, 10000.001),
    ("phase_margin_deg", "min", 0, None, -0.001),
    ("phase_margin_deg", "min", 90, None, 90.001),
    ("cmfb_phase_margin_deg", "min", 0, None, -0.001),
    ("cmfb_phase_margin_deg", "min", 90, None, 90.001),
    ("offset_sigma_mv", "max", 0.01, 0.01, 0),
    ("offset_sigma_mv", "max", 100, None, 100.001),
    ("supply_current_ua", "max", 0.1, 0.1, 0),
    ("supply_current_ua", "max", 100000, None, 100000.001),
]


@pytest.mark.parametrize("key, side, inside, target, outside", LIMIT_EDGES)
def test_limit_range_edges(tmp_path, key, side, inside, target, outside):
    print(f"limits.{key}.{side}: {inside} inside, {outside} outside")
    spec = specification.load(_write(tmp_path, _edit(_limit(key, side, inside, target))))
    assert spec.limits[key][side] == inside
    with pytest.raises(SpecError, match=rf"^limits\.{key}\.{side} = ") as error:
        specification.load(_write(tmp_path, _edit(_limit(key, side, outside, target))))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("key, side, target", [("offset_sigma_mv", "max", 0.01), ("supply_current_ua", "max", 0.1)])
def test_limit_just_above_zero(tmp_path, key, side, target):
    # No target may lie under the lowest of its range, so the target check refuses what the range check passed
    print(f"limits.{key}.{side} = 0.001 passes its range and fails only on its target {target}")
    with pytest.raises(SpecError, match=rf"targets\.{key} is above its limit"):
        specification.load(_write(tmp_path, _edit(_limit(key, side, 0.001, target))))


def test_negative_ugf_limit_is_refused(tmp_path):
    print("limits.ugf_mhz.min = -50")
    with pytest.raises(SpecError) as error:
        specification.load(_write(tmp_path, _edit(_limit("ugf_mhz", "min", -50))))
    assert str(error.value).startswith("limits.ugf_mhz.min = -50 ")
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("value", ["fifty", None, True, [52], float("nan"), float("inf")])
def test_garbled_limit_is_refused(tmp_path, value):
    print(f"limits.dc_gain_db.min = {value!r}")
    with pytest.raises(SpecError, match=r"^limits\.dc_gain_db\.min "):
        specification.load(_write(tmp_path, _edit(_limit("dc_gain_db", "min", value))))


# Common modes against the supply

@pytest.mark.parametrize("key", ["vicm_v", "vocm"])
@pytest.mark.parametrize("value, good", [(0.001, True), (0, False), (-0.1, False), (0.83, True), (0.831, False),
                                         (3.0, False)])
def test_common_mode_against_the_lowest_supply(tmp_path, key, value, good):
    print(f"stage.{key} = {value} at supply.min_v 1.08 V: {'passes' if good else 'fails'}")
    path = _write(tmp_path, _edit(lambda data: data["stage"].__setitem__(key, value)))
    if good:
        assert specification.load(path).stage[key] == value
        return
    with pytest.raises(SpecError) as error:
        specification.load(path)
    message = str(error.value)
    assert message.startswith(f"stage.{key} = ") and "supply.min_v 1.08 V" in message and "\n" not in message


@pytest.mark.parametrize("vicm, good", [(0.6, True), (0.65, False)])
def test_common_mode_follows_the_supply(tmp_path, vicm, good):
    def change(data):
        data["supply"]["min_v"] = 0.85
        data["corners"][1]["vdd"] = 0.85
        data["stage"]["vicm_v"] = vicm
    print(f"stage.vicm_v = {vicm} at supply.min_v 0.85 V: {'passes' if good else 'fails'}")
    path = _write(tmp_path, _edit(change))
    if good:
        assert specification.load(path).stage["vicm_v"] == vicm
        return
    with pytest.raises(SpecError, match=r"^stage\.vicm_v = 0\.65 .*at most 0\.6 V, supply\.min_v 0\.85 V"):
        specification.load(path)


@pytest.mark.parametrize("key, value", [("vicm_v", "0.65 V"), ("vicm_v", None), ("vocm", "half"), ("vocm", None)])
def test_garbled_common_mode_is_refused(tmp_path, key, value):
    print(f"stage.{key} = {value!r}")
    with pytest.raises(SpecError, match=rf"^stage\.{key} must be a number"):
        specification.load(_write(tmp_path, _edit(lambda data: data["stage"].__setitem__(key, value))))


# Bench parameters

def test_bench_parameters_of_the_bundled_specification():
    parameters = specification.bench_parameters(specification.load(SPEC))
    print(f"bundled specification: {parameters}")
    assert list(parameters.items()) == [("cload", "1p"), ("iref", "10u"), ("vicm", "0.65"), ("vocm", "{vdd/2}"),
                                        ("csample", "1p"), ("cfeed", "1p")]


def test_bench_parameters_follow_the_stage(tmp_path):
    def change(data):
        data["stage"].update(load_pf=2.0, ibias_ua=20, vicm_v=0.5, vocm=0.55, sampling_pf=1.5, feedback_pf=0.75)
    parameters = specification.bench_parameters(specification.load(_write(tmp_path, _edit(change))))
    print(f"2 pF, 20 uA, 0.5 V, 0.55 V, 1.5 pF sampling, 0.75 pF feedback: {parameters}")
    assert parameters == {"cload": "2p", "iref": "20u", "vicm": "0.5", "vocm": "0.55", "csample": "1.5p",
                          "cfeed": "0.75p"}

    parameters = specification.bench_parameters(specification.load(_write(tmp_path, _edit(
        lambda data: data["stage"].update(load_pf=0.5, ibias_ua=12.5, vicm_v=0.725)))))
    print(f"0.5 pF, 12.5 uA, 0.725 V: {parameters}")
    assert parameters == {"cload": "0.5p", "iref": "12.5u", "vicm": "0.725", "vocm": "{vdd/2}", "csample": "1p",
                          "cfeed": "1p"}


# Stretch limits

STRETCH_ROWS = {"cmrr_db": "cmrr", "psrr_db": "psrr", "cds_output_noise_uv": "cds_output_noise",
                "output_swing_vpp": "output_swing"}


def test_stretch_equals_the_locked_stretch_rows():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    stretch = specification.load(SPEC).stretch
    print(f"stretch: {stretch}")
    assert set(stretch) == set(STRETCH_ROWS)
    for key, name in STRETCH_ROWS.items():
        row = rows[name]
        assert row.get("stretch") is True, name
        side = "min" if "min" in row else "max"
        assert stretch[key] == {side: row[side]}, key

    # Every stretch row of the ota is held, settling and area belong to the column
    held = {name for name, row in rows.items() if row.get("stretch") and row.get("cell") == "ota"}
    assert held == set(STRETCH_ROWS.values())


CASE_SPECIFICATIONS = sorted(path for path in (ROOT / "tests" / "cases").rglob("*.yaml")
                             if "\nlimits:" in path.read_text())


def test_case_specifications_are_found():
    assert len(CASE_SPECIFICATIONS) >= 3


@pytest.mark.parametrize("path", CASE_SPECIFICATIONS, ids=lambda path: path.name)
def test_case_specifications_carry_the_stretch_limits(path):
    data = yaml.safe_load(path.read_text())
    print(f"{path.relative_to(ROOT)}: {data['stretch']}")
    assert data["stretch"] == _raw()["stretch"]


STRETCH_EDGES = [
    ("cmrr_db", "min", 0, -0.001),
    ("cmrr_db", "min", 200, 200.001),
    ("psrr_db", "min", 0, -0.001),
    ("psrr_db", "min", 200, 200.001),
    ("cds_output_noise_uv", "max", 0.001, 0),
    ("cds_output_noise_uv", "max", 100000, 100000.001),
    ("output_swing_vpp", "min", 0.001, 0),
    ("output_swing_vpp", "min", 10, 10.001),
]


@pytest.mark.parametrize("key, side, inside, outside", STRETCH_EDGES)
def test_stretch_range_edges(tmp_path, key, side, inside, outside):
    print(f"stretch.{key}.{side}: {inside} inside, {outside} outside")
    spec = specification.load(_write(tmp_path, _edit(lambda data: data["stretch"].__setitem__(key, {side: inside}))))
    assert spec.stretch[key][side] == inside
    with pytest.raises(SpecError, match=rf"^stretch\.{key}\.{side} = ") as error:
        specification.load(_write(tmp_path, _edit(lambda data: data["stretch"].__setitem__(key, {side: outside}))))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("stretch"), "'stretch' is missing or is not a mapping"),
    (lambda data: data.__setitem__("stretch", [60]), "'stretch' is missing or is not a mapping"),
    (lambda data: data["stretch"].pop("psrr_db"), r"stretch\.psrr_db must be \{min: number\}"),
    (lambda data: data["stretch"].__setitem__("cmrr_db", {"max": 60}), r"stretch\.cmrr_db must be \{min: number\}"),
    (lambda data: data["stretch"].__setitem__("cmrr_db", {"min": 60, "max": 90}), r"stretch\.cmrr_db must be"),
    (lambda data: data["stretch"].__setitem__("cmrr_db", {"min": "sixty"}), r"stretch\.cmrr_db\.min must be a number"),
    (lambda data: data["stretch"].__setitem__("cmrr_db", {"min": float("nan")}), r"stretch\.cmrr_db\.min = nan"),
    (lambda data: data["stretch"].__setitem__("settling_ns", {"max": 200}), "unknown key 'settling_ns'"),
])
def test_garbled_stretch_is_refused(tmp_path, change, words):
    with pytest.raises(SpecError, match=words):
        specification.load(_write(tmp_path, _edit(change)))
