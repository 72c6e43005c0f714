"""Kit access"""

import pytest

from mika_sizer import kit


def fake_kit(root, mismatch_text=None, corner_text=None):
    models = root / kit.KIT_NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if mismatch_text is not None:
        (models / "sg13g2_moslv_mismatch.lib").write_text(mismatch_text)
    if corner_text is not None:
        (models / "cornerMOSlv.lib").write_text(corner_text)
    return root


MADE_UP_MISMATCH = """* made-up numbers
.param sg13g2_lv_nmos_delvto_mm  = 0.0071
.param sg13g2_lv_nmos_factuo_mm  = 0.012
.param sg13g2_lv_nmos_dw_mm      = 5e-9
.param sg13g2_lv_nmos_dl_mm      = 3e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0061
.param sg13g2_lv_pmos_factuo_mm  = 0.011
.param sg13g2_lv_pmos_dw_mm      = 6e-9
.param sg13g2_lv_pmos_dl_mm      = 7e-9
"""


# Folders

def test_kit_found():
    root = kit.pdk_root()
    print("kit under", root)
    assert (root / kit.KIT_NAME).is_dir()
    for path in (kit.spiceinit_path(), kit.mos_corner_lib(), kit.mos_mismatch_lib(), kit.xschemrc(),
                 kit.klayout_dir(), kit.tech_json_path()):
        assert path.exists(), path


def test_missing_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()
    with pytest.raises(kit.KitError):
        kit.spiceinit_path()


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(kit.KitError, match="spiceinit"):
        kit.spiceinit_path()
    with pytest.raises(kit.KitError, match="cornerMOSlv"):
        kit.corner_sections()


# Model sections

def test_corner_sections():
    sections = kit.corner_sections()
    print("sections:", ", ".join(sections))
    for name in ("mos_tt", "mos_ss", "mos_ff", "mos_tt_mismatch"):
        assert name in sections
    assert kit.check_section("mos_ss") == "mos_ss"
    assert kit.model_include("mos_tt").endswith("cornerMOSlv.lib mos_tt")


def test_unknown_section_and_device_fail():
    with pytest.raises(kit.KitError, match="mos_xx"):
        kit.check_section("mos_xx")
    with pytest.raises(kit.KitError, match="nokit_nmos"):
        kit.check_device("nokit_nmos")
    assert kit.check_device("sg13_lv_pmos") == "sg13_lv_pmos"


def test_sections_from_a_file(monkeypatch, tmp_path):
    text = ".LIB mos_aa\n.param x = 1\n.ENDL mos_aa\n.lib mos_bb\n.endl mos_bb\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, corner_text=text)))
    assert kit.corner_sections() == ("mos_aa", "mos_bb")


def test_empty_corner_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, corner_text="* nothing here\n")))
    with pytest.raises(kit.KitError, match="no .LIB sections"):
        kit.corner_sections()


# Mismatch numbers

def test_mismatch_parameters_of_the_kit():
    values = kit.mismatch_parameters()
    print(values)
    for device in kit.DEVICES:
        assert set(values[device]) == set(kit.MISMATCH_NAMES)
        assert 0 < values[device]["delvto_mm"] < 0.05
        assert 0 < values[device]["dl_mm"] < 1e-7


def test_mismatch_parameters_are_read_not_typed(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, mismatch_text=MADE_UP_MISMATCH)))
    values = kit.mismatch_parameters()
    assert values["sg13_lv_nmos"] == {"delvto_mm": 0.0071, "factuo_mm": 0.012, "dw_mm": 5e-9, "dl_mm": 3e-9}
    assert values["sg13_lv_pmos"]["dl_mm"] == 7e-9


def test_missing_mismatch_parameter_fails(monkeypatch, tmp_path):
    text = MADE_UP_MISMATCH.replace(".param sg13g2_lv_pmos_factuo_mm  = 0.011\n", "")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, mismatch_text=text)))
    with pytest.raises(kit.KitError, match="sg13g2_lv_pmos_factuo_mm"):
        kit.mismatch_parameters()


def test_garbled_mismatch_parameter_fails(monkeypatch, tmp_path):
    text = MADE_UP_MISMATCH.replace("0.0071", "0.00x1")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, mismatch_text=text)))
    with pytest.raises(ValueError, match="0.00x1"):
        kit.mismatch_parameters()


# Technology numbers

def test_numbers():
    assert kit.parse_number("1.5m") == pytest.approx(1.5e-3)
    assert kit.parse_number("0.13u") == pytest.approx(1.3e-7)
    assert kit.parse_number("40p") == pytest.approx(4e-11)
    assert kit.parse_number("2meg") == pytest.approx(2e6)
    assert kit.parse_number(5625.0) == 5625.0
    for text in ("abc", "1.5x", "", "No value", True):
        with pytest.raises(ValueError):
            kit.parse_number(text)


def test_tech_rules():
    rules = kit.tech_rules()
    print(len(rules), "technology values")
    assert kit.tech_value("Gat_a") == pytest.approx(0.13)
    assert kit.tech_value("nmos_minL") == pytest.approx(0.13e-6)
    assert kit.mim_density()["area"] == pytest.approx(1.5e-3)
    with pytest.raises(kit.KitError, match="no technology value"):
        kit.tech_value("Nokit_a")
    with pytest.raises(kit.KitError, match="not a number"):
        kit.tech_value("techName")
