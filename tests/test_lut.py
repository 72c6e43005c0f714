"""Device tables and pair mismatch"""

import json
import math
import shlex
from pathlib import Path

import numpy as np
import pytest

from mika_sizer import lut, ngspice

CASES = Path(__file__).parent / "cases" / "lut"
SMALL = CASES / "sg13_lv_nmos" / "mos_tt_27.npz"


@pytest.fixture(scope="module")
def table():
    return lut.Table.load(SMALL)


def small_options():
    """Options of the command that made the small table, read from the README's first line."""
    command = (CASES / "README.txt").read_text().splitlines()[0].split(":", 1)[1]
    words = shlex.split(command)
    return words, words[words.index("mika_sizer.lut") + 1:]


# Small table

def test_readme_names_the_command(table):
    words, arguments = small_options()
    assert "--small" in arguments
    assert table.command == shlex.join(["python3", "-m", "mika_sizer.lut", *arguments])


def test_axes_and_shapes(table):
    print("axes:", {name: len(table.axes[name]) for name in lut.AXES})
    assert list(table.l) == [0.5, 1.0, 2.0]
    assert table.vgs[0] == 0.0 and table.vgs[-1] >= 1.32
    assert table.vds[0] == pytest.approx(0.025) and table.vds[-1] >= 1.32
    assert list(table.vsb) == [0.0, 0.3, 0.6]
    shape = (3, len(table.vgs), len(table.vds), 3)
    for name in lut.QUANTITIES:
        assert table.arrays[name].shape == shape, name
    assert (table.w, table.device, table.section, table.temp) == (10.0, "sg13_lv_nmos", "mos_tt", 27.0)


def test_values_have_the_right_sign(table):
    for name in ("id", "gm", "cgg", "cgs", "cgd", "cdd", "sid", "sfl"):
        assert np.all(table.arrays[name][:, 1:] > 0), name
    assert np.all(table.gds > 0)
    assert 0.1 < table.at("vth", 1.0, 0.6, 0.625, 0.0) < 0.6


def test_gm_over_id_falls_in_strong_inversion(table):
    for index, length in enumerate(table.l):
        for position in range(len(table.vsb)):
            vds_index = int(np.searchsorted(table.vds, 0.6))
            vth = table.vth[index, 0, vds_index, position]
            strong = table.vgs > vth + 0.15
            ratio = table.gm[index, strong, vds_index, position] / table.id[index, strong, vds_index, position]
            print(f"L = {length} um, VSB = {table.vsb[position]} V: gm/ID from {ratio[0]:.1f} to {ratio[-1]:.1f}")
            assert np.all(ratio > 0)
            assert np.all(np.diff(ratio) < 0)


def test_longer_device_has_more_gain(table):
    gains = [table.at("gm", length, 0.5, 0.625, 0.0) / table.at("gds", length, 0.5, 0.625, 0.0)
             for length in table.l]
    print("gm/gds at VGS = 0.5 V:", [round(gain, 1) for gain in gains])
    assert gains[0] < gains[1] < gains[2]


def test_interpolation_exact_on_grid(table):
    for point in ((0, 10, 5, 1), (2, 0, 0, 0), (1, len(table.vgs) - 1, len(table.vds) - 1, 2)):
        l, vgs, vds, vsb = (table.axes[name][index] for name, index in zip(lut.AXES, point))
        for name in ("id", "gm", "cgg"):
            assert table.at(name, l, vgs, vds, vsb) == table.arrays[name][point]


def test_interpolation_is_linear_between_points(table):
    l, vds, vsb = table.l[1], table.vds[6], table.vsb[1]
    low, high = table.vgs[8], table.vgs[9]
    expected = 0.25 * table.id[1, 8, 6, 1] + 0.75 * table.id[1, 9, 6, 1]
    assert table.at("id", l, 0.25 * low + 0.75 * high, vds, vsb) == pytest.approx(expected, rel=1e-12)
    middle = table.at("gm", 0.75, table.vgs[20], vds, vsb)
    assert middle == pytest.approx(0.5 * (table.gm[0, 20, 6, 1] + table.gm[1, 20, 6, 1]), rel=1e-12)


def test_interpolation_takes_arrays(table):
    vgs = np.array([0.3, 0.5, 0.7])
    values = table.at("id", 1.0, vgs, 0.6, 0.0)
    assert values.shape == (3,)
    assert values[1] == table.at("id", 1.0, 0.5, 0.6, 0.0)


@pytest.mark.parametrize("point", [(0.3, 0.5, 0.6, 0.0), (2.5, 0.5, 0.6, 0.0), (1.0, 1.4, 0.6, 0.0),
                                   (1.0, -0.01, 0.6, 0.0), (1.0, 0.5, 0.0, 0.0), (1.0, 0.5, 0.6, 0.61),
                                   (1.0, math.nan, 0.6, 0.0)])
def test_out_of_range_fails(table, point):
    with pytest.raises(lut.TableError, match="outside"):
        table.at("id", *point)


def test_unknown_quantity_fails(table):
    with pytest.raises(lut.TableError, match="no quantity"):
        table.at("gain", 1.0, 0.5, 0.6, 0.0)


# Broken tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.TableError, match="not found"):
        lut.Table.load(tmp_path / "mos_tt_27.npz")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "mos_tt_27.npz"
    path.write_bytes(SMALL.read_bytes()[:5000])
    with pytest.raises(lut.TableError, match="unreadable"):
        lut.Table.load(path)


def rewrite(tmp_path, change):
    with np.load(SMALL) as data:
        contents = {name: data[name] for name in data.files}
    change(contents)
    path = tmp_path / "mos_tt_27.npz"
    lut.write_npz(path, **contents)
    return path


def test_missing_array_fails(tmp_path):
    path = rewrite(tmp_path, lambda contents: contents.pop("gds"))
    with pytest.raises(lut.TableError, match="missing gds"):
        lut.Table.load(path)


def test_wrong_shape_fails(tmp_path):
    path = rewrite(tmp_path, lambda contents: contents.update(cgg=contents["cgg"][:, :-1]))
    with pytest.raises(lut.TableError, match="cgg has shape"):
        lut.Table.load(path)


def test_not_finite_value_fails(tmp_path):
    def spoil(contents):
        contents["gm"] = contents["gm"].copy()
        contents["gm"][1, 5, 3, 0] = np.nan
    with pytest.raises(lut.TableError, match="gm"):
        lut.Table.load(rewrite(tmp_path, spoil))


def test_falling_axis_fails(tmp_path):
    path = rewrite(tmp_path, lambda contents: contents.update(l=contents["l"][::-1]))
    with pytest.raises(lut.TableError, match="axis l"):
        lut.Table.load(path)


def test_write_is_atomic(tmp_path):
    path = rewrite(tmp_path, lambda contents: None)
    assert [item.name for item in tmp_path.iterdir()] == [path.name]


# Same command, same table

def test_small_table_is_reproduced(tmp_path, table):
    _, arguments = small_options()
    arguments[arguments.index("-o") + 1] = str(tmp_path / "lut")
    arguments[arguments.index("--scratch") + 1] = str(tmp_path / "runs")
    assert lut.command(arguments + ["-j", "2"]) == 0
    fresh = lut.Table.load(tmp_path / "lut" / "sg13_lv_nmos" / "mos_tt_27.npz")
    for name in lut.QUANTITIES:
        assert np.allclose(fresh.arrays[name], table.arrays[name], rtol=1e-9, atol=0), name
    report = json.loads((tmp_path / "lut" / "mismatch.json").read_text())
    assert report["devices"] == json.loads((CASES / "mismatch.json").read_text())["devices"]


def test_pmos_table_reads_as_magnitudes(tmp_path):
    status = lut.main(["sg13_lv_pmos"], ["mos_ss"], tmp_path, 1, temps=[85], lengths=[1.0, 2.0], grid="small",
                      mismatch=False, command="test")
    assert status == 0
    table = lut.Table.load(tmp_path / "sg13_lv_pmos" / "mos_ss_85.npz")
    assert table.device == "sg13_lv_pmos" and table.temp == 85.0
    for name in ("id", "gm", "vth", "cgg", "cdd"):
        assert np.all(table.arrays[name][:, 4:] > 0), name
    assert table.at("id", 1.0, 1.0, 1.0, 0.0) > 10 * table.at("id", 1.0, 0.5, 1.0, 0.0)
    assert table.at("id", 1.0, 0.7, 0.6, 0.6) < table.at("id", 1.0, 0.7, 0.6, 0.0)


@pytest.mark.parametrize("devices, corners, word", [(["nokit_nmos"], ["mos_tt"], "nokit_nmos"),
                                                    (["sg13_lv_nmos"], ["mos_xx"], "mos_xx"),
                                                    (["sg13_lv_nmos"], [], "at least one")])
def test_bad_names_fail(tmp_path, capsys, devices, corners, word):
    assert lut.main(devices, corners, tmp_path, None) != 0
    printed = capsys.readouterr().out.strip()
    assert word in printed and "\n" not in printed
    assert not any(tmp_path.iterdir())


def test_failed_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lut, "sweep_deck", lambda *arguments: "* broken\nq1 a b c nomodel\n.end\n")
    assert lut.main(["sg13_lv_nmos"], ["mos_tt"], tmp_path, 1, temps=[27], lengths=[1.0], grid="small",
                    mismatch=False) == 1
    assert "FAIL" in capsys.readouterr().out
    assert not (tmp_path / "sg13_lv_nmos").exists()


# Mismatch fit

def test_fit_against_hand_calculation():
    # A = 5 mV um and B = 0.2 mV give 25/12 + 0.04 and 25/3 + 0.04 mV^2
    sigmas = [math.sqrt(25 / 12 + 0.04), math.sqrt(25 / 3 + 0.04)]
    a, b = lut.fit_pelgrom([12.0, 3.0], sigmas)
    assert (a, b) == (pytest.approx(5.0, rel=1e-9), pytest.approx(0.2, rel=1e-9))
    assert lut.fit_pelgrom([3.0, 12.0], sigmas[::-1]) == (pytest.approx(a, rel=1e-12), pytest.approx(b, rel=1e-12))


def test_fit_holds_offset_at_zero():
    # sigma^2 * area is larger at the small area, so the free fit would need B^2 < 0; through the origin
    # A^2 = sum(xy)/sum(x^2)
    areas, sigmas = [12.0, 3.0], [1.3, 2.9]
    x, y = 1 / np.array(areas), np.array(sigmas) ** 2
    a, b = lut.fit_pelgrom(areas, sigmas)
    assert b == 0.0
    assert a == pytest.approx(math.sqrt(x @ y / (x @ x)), rel=1e-12)


@pytest.mark.parametrize("areas, sigmas", [([12.0, 3.0], [1.4, math.nan]), ([12.0, 3.0], [1.4, -2.8]),
                                           ([12.0, 0.0], [1.4, 2.8]), ([12.0, 12.0], [1.4, 1.5]),
                                           ([12.0, 3.0], [1.4]), ([12.0, 3.0], ["1.4", "x"]),
                                           ([12.0, 3.0], [2.8, 1.4])])
def test_bad_fit_input_fails(areas, sigmas):
    with pytest.raises(lut.FitError):
        lut.fit_pelgrom(areas, sigmas)


def hand_figures(device, values):
    figures = {}
    for k, (vgs_a, vgs_b, vth_a, vth_b, id_a, id_b, gm_a, gm_b) in enumerate(values):
        figures.update({f"v(ca{k})": vgs_a, f"v(cb{k})": vgs_b,
                        f"@n.xca{k}.n{device}[vth]": vth_a, f"@n.xcb{k}.n{device}[vth]": vth_b,
                        f"@n.xca{k}.n{device}[delvto]": 0.001, f"@n.xcb{k}.n{device}[delvto]": -0.001,
                        f"@n.xva{k}.n{device}[ids]": id_a, f"@n.xvb{k}.n{device}[ids]": id_b,
                        f"@n.xva{k}.n{device}[gm]": gm_a, f"@n.xvb{k}.n{device}[gm]": gm_b,
                        f"@n.xva{k}.n{device}[vth]": vth_a, f"@n.xvb{k}.n{device}[vth]": vth_b})
    return figures


def test_pair_samples_against_hand_calculation():
    # 101 and 99 uA with gm/ID = 10 and 1 mV apart: dI/I = 2 %, plus 10 * 1 mV = 1 %, so dbeta/beta = 3 %
    device = "sg13_lv_pmos"
    figures = hand_figures(device, [(-0.4012, -0.4000, 0.3011, 0.3001, -101e-6, -99e-6, 1.01e-3, 0.99e-3)])
    samples = lut.pair_samples(figures, device, 1)
    assert samples["dvgs_mv"][0] == pytest.approx(1.2)
    assert samples["dvth_mv"][0] == pytest.approx(1.0)
    assert samples["dbeta_pct"][0] == pytest.approx(3.0)
    assert samples["gmid"][0] == pytest.approx(10.0)
    del figures["@n.xvb0.nsg13_lv_pmos[gm]"]
    with pytest.raises(lut.FitError, match="missing"):
        lut.pair_samples(figures, device, 1)


# Pair Monte Carlo in ngspice

def pair_run(tmp_path, name, seed):
    deck = lut.pair_deck("sg13_lv_nmos", 3.0, 1.0, 4, seed, 7.5e-6)
    result = ngspice.run(deck, tmp_path / name, required=lut.pair_required("sg13_lv_nmos", 4))
    return lut.pair_samples(result.figures, "sg13_lv_nmos", 4)


def test_seed_fixes_the_draw(tmp_path):
    first, again, other = (pair_run(tmp_path, name, seed) for name, seed in (("a", 7), ("b", 7), ("c", 8)))
    print("delvto of seed 7:", np.round(first["delvto_mv"], 3), "seed 8:", np.round(other["delvto_mv"], 3))
    assert np.array_equal(first["dvgs_mv"], again["dvgs_mv"])
    assert np.array_equal(first["delvto_mv"], again["delvto_mv"])
    assert not np.any(np.isclose(first["delvto_mv"], other["delvto_mv"]))
    assert len(np.unique(first["delvto_mv"])) == first["delvto_mv"].size


def test_mismatch_file():
    report = json.loads((CASES / "mismatch.json").read_text())
    entry = report["devices"]["sg13_lv_nmos"]
    for key in ("pair_avgs_mv_um", "pair_avt_mv_um", "pair_abeta_pct_um"):
        assert entry[key] > 0
    assert [size["w_um"] for size in entry["sizes"]] == [12.0, 3.0]
    assert all(size["samples"] == 20 for size in entry["sizes"])
    assert report["section"] == "mos_tt_mismatch" and report["temp"] == 27
