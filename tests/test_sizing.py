# Sizing tests

import json
import math
from pathlib import Path

import numpy as np
import pytest

from mika_sizer import lut, sizing, specification

CASES = Path(__file__).parent / "cases"
SMALL_TABLE = CASES / "lut" / "sg13_lv_nmos" / "mos_tt_27.npz"
SPEC = Path(__file__).parent.parent / "specs" / "cds_column.yaml"
COEFFICIENTS = {"avt_a": 5.0, "avt_b": 0.2, "abeta_a": 0.9, "abeta_b": 0.24}


# offset budget

def test_pair_offset_against_hand_sum():
    # threshold: hypot(5/sqrt(12), 0.2/1/sqrt(4)) = 1.446835 mV
    # current factor: hypot(0.9/sqrt(12), 0.24/sqrt(4)) = 0.286182 % over gm/ID 15 = 0.190788 mV
    total, threshold, beta = sizing.pair_offset_mv(COEFFICIENTS, 12.0, 15.0, 1.0, 1.0, 4)
    assert threshold == pytest.approx(1.446835, abs=1e-5)
    assert beta == pytest.approx(0.190788, abs=1e-5)
    assert total == pytest.approx(1.459361, abs=1e-5)


def test_pair_offset_weight_and_length():
    # weight 0.5, L = 2 um, one instance, area 8 um2, gm/ID 10
    # threshold hypot(5/sqrt(8), 0.2/2) = 1.770593, beta hypot(0.9/sqrt(8), 0.12) = 0.340074 % over 10 = 0.340074 mV
    total, threshold, beta = sizing.pair_offset_mv(COEFFICIENTS, 8.0, 10.0, 0.5, 2.0, 1)
    assert threshold == pytest.approx(0.5 * 1.770593, abs=1e-5)
    assert beta == pytest.approx(0.5 * 0.340074, abs=1e-5)
    assert total == pytest.approx(0.5 * math.hypot(1.770593, 0.340074), abs=1e-5)


def test_offset_budget_is_quadrature_sum():
    # 1.2, 0.6 and 0.4 mV add to sqrt(1.44 + 0.36 + 0.16) = 1.4 mV
    assert sizing.offset_budget({"pair": 1.2, "psrc": 0.6, "nsink": 0.4}) == pytest.approx(1.4, abs=1e-9)
    assert sizing.offset_budget({"pair": 0.4, "psrc": 1.2, "nsink": 0.6}) == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("bad", [-0.1, float("nan"), None])
def test_offset_budget_rejects_bad_term(bad):
    with pytest.raises(sizing.SizingError):
        sizing.offset_budget({"pair": 1.0, "psrc": bad})


# mismatch coefficients

def _spec():
    return specification.load(SPEC)


def test_coefficients_load(tmp_path):
    fit_n = {"avt_mv_um": {"a": 5.47, "b": 0.21}, "abeta_pct_um": {"a": 0.88, "b": 0.24}}
    fit_p = {"avt_mv_um": {"a": 3.17, "b": 0.17}, "abeta_pct_um": {"a": 0.47, "b": 0.30}}
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps({"devices": {"sg13_lv_nmos": {"fit": fit_n}, "sg13_lv_pmos": {"fit": fit_p}}}))
    values = sizing.load_coefficients(path, _spec())
    assert values["n"] == {"avt_a": 5.47, "avt_b": 0.21, "abeta_a": 0.88, "abeta_b": 0.24}
    assert values["p"]["avt_a"] == 3.17


def test_coefficients_missing(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.load_coefficients(tmp_path / "mismatch.json", _spec())


@pytest.mark.parametrize("text", ["{", '{"devices": {}}', '{"devices": {"sg13_lv_nmos": {"fit": {"avt_mv_um": 3}}}}',
                                  "[]", '{"devices": []}', b"\xff\xfe{"])
def test_coefficients_garbled(tmp_path, text):
    path = tmp_path / "mismatch.json"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(Exception) as caught:
        sizing.load_coefficients(path, _spec())
    print(type(caught.value).__name__, caught.value)
    assert type(caught.value) is sizing.SizingError
    assert str(caught.value).startswith(f"{path}: garbled mismatch coefficients")
    assert "\n" not in str(caught.value)


def test_coefficients_negative(tmp_path):
    fit = {"avt_mv_um": {"a": 5.0, "b": 0.1}, "abeta_pct_um": {"a": -0.9, "b": 0.2}}
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps({"devices": {"sg13_lv_nmos": {"fit": fit}, "sg13_lv_pmos": {"fit": fit}}}))
    with pytest.raises(sizing.SizingError, match="out of range"):
        sizing.load_coefficients(path, _spec())


# tables

def test_table_missing(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found") as caught:
        sizing.Table(tmp_path / "none.npz")
    print(caught.value)
    assert str(caught.value).startswith(str(tmp_path / "none.npz"))


def test_table_keeps_the_sizing_quantities():
    table = sizing.Table(SMALL_TABLE)
    print("quantities:", sorted(table.arrays))
    assert sorted(table.arrays) == sorted(sizing.QUANTITIES)
    assert table.width == 10.0 and table.path == SMALL_TABLE
    assert table.points == {} and table._slices == {}


def _copy_table(tmp_path, change):
    with np.load(SMALL_TABLE) as data:
        arrays = {key: data[key] for key in data.files}
    change(arrays)
    path = tmp_path / "table.npz"
    np.savez(path, **arrays)
    return path


@pytest.mark.parametrize("change", [
    lambda arrays: arrays.pop("gm"),
    lambda arrays: arrays.__setitem__("gds", arrays["gds"][:, :-1]),
    lambda arrays: arrays["cgg"].__setitem__((0, 0, 0, 0), np.nan),
])
def test_table_garbled(tmp_path, change):
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.Table(_copy_table(tmp_path, change))


@pytest.mark.parametrize("spoil", ["truncated", "no zip", "empty", "one array"])
def test_table_not_npz(tmp_path, spoil):
    path = tmp_path / "table.npz"
    if spoil == "truncated":
        path.write_bytes(SMALL_TABLE.read_bytes()[:5000])
    elif spoil == "no zip":
        path.write_bytes(b"not a table")
    elif spoil == "empty":
        path.write_bytes(b"")
    else:
        with open(path, "wb") as handle:
            np.save(handle, np.zeros(3))
    with pytest.raises(sizing.SizingError, match="garbled") as caught:
        sizing.Table(path)
    message = str(caught.value)
    print(spoil, "->", message)
    assert message.startswith(f"{path}: ") and "\n" not in message

    # The sizing and lut read a table through the same checks
    with pytest.raises(lut.TableError) as direct:
        lut.Table(path)
    assert str(direct.value) == message
    assert isinstance(caught.value, lut.TableError)


def test_density_at_gmid_gives_the_gmid_asked_for():
    table = sizing.Table(SMALL_TABLE)
    density, vgs = sizing.density_at_gmid(table, 1.0, 12.0, 0.525, 0.0)
    curve = table.slice(1.0, 0.525, 0.0)
    gm = np.interp(vgs, table.vgs, curve["gm"])
    current = np.interp(vgs, table.vgs, curve["id"])
    assert gm / current == pytest.approx(12.0, rel=0.03)
    assert density == pytest.approx(current / table.width, rel=1e-9)


def test_operating_point_round_trip():
    table = sizing.Table(SMALL_TABLE)
    density, vgs = sizing.density_at_gmid(table, 1.0, 12.0, 0.525, 0.0)
    point = sizing.operating_point(table, 1.0, 20.0, density * 20.0, 0.525, 0.0)
    assert point["vgs"] == pytest.approx(vgs, abs=5e-3)
    assert point["gm"] / point["id"] == pytest.approx(12.0, rel=0.05)


def test_operating_point_out_of_range():
    table = sizing.Table(SMALL_TABLE)
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.operating_point(table, 1.0, 1.0, 1.0, 0.525, 0.0)
    with pytest.raises(sizing.SizingError, match="outside"):
        table.slice(1.0, 2.0, 0.0)
    with pytest.raises(sizing.SizingError, match="not in the table"):
        table.slice(0.77, 0.525, 0.0)


def test_gmid_out_of_reach():
    table = sizing.Table(SMALL_TABLE)
    with pytest.raises(sizing.SizingError, match="out of reach"):
        sizing.density_at_gmid(table, 1.0, 60.0, 0.525, 0.0)


# finger rounding

@pytest.mark.parametrize("width", [0.61, 3.33, 7.9, 14.28, 20.0])
def test_fingers_are_legal(width):
    fingers = sizing._fingers(width)
    total = sizing._round_width(width, fingers)
    finger = total / fingers
    assert finger >= 0.3
    assert abs(finger * 100 - round(finger * 100)) < 1e-6
    assert abs(total - width) <= 0.01 * fingers
