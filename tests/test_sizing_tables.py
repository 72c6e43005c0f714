# Sizing against the full tables of mika-sizer lut, run after make lut size

import copy
import json
from pathlib import Path

import pytest
import yaml

from mika_sizer import sizing, specification

pytestmark = pytest.mark.tables

ROOT = Path(__file__).parent.parent
LUT = ROOT / "build" / "lut"
DESIGN = ROOT / "build" / "cds_column" / "design.json"
SPEC = ROOT / "specs" / "cds_column.yaml"


@pytest.fixture(scope="module")
def spec():
    assert DESIGN.is_file(), f"{DESIGN} is missing; run make size first"
    cell = json.loads(DESIGN.read_text())["cmfb"]
    return sizing.with_cmfb(specification.load(SPEC), cell["cc_pf"], cell["cs_pf"])


@pytest.fixture(scope="module")
def tables(spec):
    assert (LUT / "mismatch.json").is_file(), f"{LUT} holds no tables; run make lut first"
    return sizing.Tables(LUT, spec)


@pytest.fixture(scope="module")
def point():
    assert DESIGN.is_file(), f"{DESIGN} is missing; run make size first"
    return json.loads(DESIGN.read_text())


def test_predictions_come_from_the_written_devices(spec, tables, point):
    analysis = sizing.analyse(spec, tables, sizing.form_of(point["devices"]))
    for corner, result in analysis.items():
        print(f"{corner}: {result['gain_db']:.2f} dB and {result['ugf_mhz']:.1f} MHz against "
              f"{point['predictions'][corner]['gain_db']:.2f} dB and {point['predictions'][corner]['ugf_mhz']:.1f} MHz")
        assert result["gain_db"] == pytest.approx(point["predictions"][corner]["gain_db"], abs=1e-3)
        assert result["ugf_mhz"] == pytest.approx(point["predictions"][corner]["ugf_mhz"], rel=1e-4)


def test_a_shorter_cascode_changes_the_prediction(spec, tables, point):
    devices = copy.deepcopy(point["devices"])
    lengths = tables.lengths
    for device in devices:
        if device["name"].startswith("MPC"):
            shorter = max(length for length in lengths if length < device["l"] - 1e-9) \
                if device["l"] > min(lengths) else None
            device["l"] = shorter if shorter is not None else max(lengths)
    changed = sizing.analyse(spec, tables, sizing.form_of(devices))
    for corner, result in changed.items():
        print(f"{corner}: {point['predictions'][corner]['gain_db']:.2f} dB as written, {result['gain_db']:.2f} dB "
              f"with the PMOS cascodes changed")
        assert abs(result["gain_db"] - point["predictions"][corner]["gain_db"]) > 0.3


def test_a_missing_role_is_refused(point):
    devices = [device for device in point["devices"] if device["name"] != "MNB0"]
    with pytest.raises(sizing.SizingError, match="reference"):
        sizing.form_of(devices)


def _changed_spec(tmp_path, edit):
    data = yaml.safe_load(SPEC.read_text())
    edit(data)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return specification.load(path)


def test_current_limit_below_the_least_current_is_refused(tmp_path, tables):
    def edit(data):
        data["limits"]["supply_current_ua"]["max"] = 80
        data["targets"]["supply_current_ua"] = 80
    spec = sizing.with_cmfb(_changed_spec(tmp_path, edit), 0.0, 0.0)
    coefficients = sizing.load_coefficients(LUT / "mismatch.json", spec)
    with pytest.raises(sizing.SizingError) as error:
        sizing.size_ota(spec, tables, coefficients, log=print)
    print(error.value)
    assert "supply current target of at most 80.0 uA" in str(error.value)


def test_low_input_common_mode_names_vicm(tmp_path, tables):
    spec = _changed_spec(tmp_path, lambda data: data["stage"].__setitem__("vicm_v", 0.35))
    with pytest.raises(sizing.SizingError, match=r"stage\.vicm_v = 0\.35 V leaves the input pair no headroom"):
        sizing.check_headroom(spec, tables)


def test_bundled_input_common_mode_has_headroom(spec, tables):
    sizing.check_headroom(spec, tables)
