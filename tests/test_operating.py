# Operating-point comparison tests

import json
import shutil
from pathlib import Path

import pytest

from mika_sizer import benches, cmfb, operating, specification, xschem
from mika_sizer.operating import CMC_VBN_LIMIT_MV, PAIR_CURRENT_TOLERANCE, OperatingError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "operating"
POINT = ROOT / "tests" / "cases" / "ota_design_point.json"

# Stand-in cell of tests/cases/operating/ota.spice
SIDE_CURRENT_UA = 10.0
LOAD_OHM = 55e3
SINK_SIEMENS = 10e-6
STAND_IN_DEVICES = [
    {"name": name, "model": "sg13_lv_nmos", "w": width, "l": 1.0, "ng": fingers, "d": drain, "g": gate,
     "s": "tail", "b": "vss"}
    for name, width, fingers, drain, gate in (("MINP_1", 2.0, 1, "outn", "inp"), ("MINP_2", 4.0, 2, "outn", "inp"),
                                              ("MINN_1", 4.0, 2, "outp", "inn"), ("MINN_2", 2.0, 1, "outp", "inn"))
]
PREDICTIONS = {
    "tt": {"pair_current_ua": 10.2, "cmc_vbn_mv": 30.0},
    "ss": {"pair_current_ua": 9.8, "cmc_vbn_mv": -5.0},
    "ff": {"pair_current_ua": 10.1, "cmc_vbn_mv": 70.0},
}

GOOD_LOG = "pair_current_ua = 2.575146e+01\ncmc_vbn_mv = 1.247263e+01\n"
BODY = """* ac bench of ota
* Netlisted by xschem
.param cload=1p
.param vicm=0.65
xdut inp inn outp outn cmc vbn ibias vdd vss ota
Vsupply vdd 0 {vdd}
.control
op
ac dec 20 1 10G
.endc
.end
"""


def _simulated(current, cmc):
    return {"pair_current_ua": current, "cmc_vbn_mv": cmc}


def _row(current, cmc, sized=100.0, name="tt"):
    return operating.make_row(name, sized, {"pair_current_ua": sized, "cmc_vbn_mv": 0.0}, _simulated(current, cmc))


def hand_cmc_vbn_mv(vdd):
    """cmc - vbn of the stand-in: the output common mode less vocm = vdd/2, with the sinks closing the loop."""
    return (vdd / 2 - LOAD_OHM * SIDE_CURRENT_UA * 1e-6) / (1 + LOAD_OHM * SINK_SIEMENS) * 1e3


# Table arithmetic

def test_row_arithmetic():
    row = operating.make_row("tt", 20.0, {"pair_current_ua": 19.5, "cmc_vbn_mv": 3.0}, _simulated(20.5, -4.0))
    lines = operating.table([row])
    print("\n".join(lines))
    assert row.error_pct == pytest.approx(2.5)
    assert (row.predicted_ua, row.simulated_ua, row.predicted_mv, row.simulated_mv) == (19.5, 20.5, 3.0, -4.0)
    assert row.current_within and row.cmc_within and not row.failures
    assert lines[1].split() == ["tt", "20.000", "19.500", "20.500", "2.50", "within", "3.00", "-4.00", "within"]
    assert operating.status([row]) == 0


@pytest.mark.parametrize("current, within", [
    (100.0 * (1 + PAIR_CURRENT_TOLERANCE) - 0.01, True),
    (100.0 * (1 + PAIR_CURRENT_TOLERANCE) + 0.01, False),
    (100.0 * (1 - PAIR_CURRENT_TOLERANCE) + 0.01, True),
    (100.0 * (1 - PAIR_CURRENT_TOLERANCE) - 0.01, False),
])
def test_pair_current_bound(current, within):
    row = _row(current, 0.0)
    print(f"pair current {current:.2f} uA against 100 uA: {row.error_pct:+.2f} %, within {row.current_within}")
    assert row.current_within is within
    assert row.cmc_within
    assert len(row.failures) == (0 if within else 1)
    assert operating.status([row]) == (0 if within else 1)
    assert ("within" if within else "outside") in operating.table([row])[1].split()


@pytest.mark.parametrize("cmc, within", [
    (CMC_VBN_LIMIT_MV - 0.01, True),
    (CMC_VBN_LIMIT_MV + 0.01, False),
    (-CMC_VBN_LIMIT_MV + 0.01, True),
    (-CMC_VBN_LIMIT_MV - 0.01, False),
])
def test_cmc_vbn_bound(cmc, within):
    row = _row(100.0, cmc)
    print(f"cmc - vbn {cmc:+.2f} mV: within {row.cmc_within}")
    assert row.cmc_within is within
    assert row.current_within
    assert len(row.failures) == (0 if within else 1)
    assert operating.status([row]) == (0 if within else 1)


def test_worst_in_both_orders():
    low = _row(102.0, -9.0, name="low")
    high = _row(97.5, 8.0, name="high")
    for rows in ([low, high], [high, low]):
        print("order", [row.corner for row in rows], *operating.summary(rows), sep="\n  ")
        assert operating.worst(rows, "error_pct") is high
        assert operating.worst(rows, "simulated_mv") is low
        assert "-2.50 % at high" in operating.summary(rows)[0]
        assert "-9.00 mV at low" in operating.summary(rows)[1]


def test_one_outside_corner_sets_the_status():
    rows = [_row(100.0, 0.0, name="tt"), _row(100.0, 20.0, name="ss")]
    print(*operating.table(rows), sep="\n")
    assert operating.status(rows) == 1
    assert operating.status(list(reversed(rows))) == 1


# Missing and garbled inputs

def test_log_figures():
    figures = operating.read_log(GOOD_LOG)
    print("figures of a good log", figures)
    assert figures == {"pair_current_ua": pytest.approx(25.75146), "cmc_vbn_mv": pytest.approx(12.47263)}


@pytest.mark.parametrize("log, words", [
    ("pair_current_ua = 2.575146e+01\n", "figure cmc_vbn_mv is missing"),
    ("cmc_vbn_mv = 1.2e+01\n", "figure pair_current_ua is missing"),
    ("pair_current_ua = nan\ncmc_vbn_mv = 1.2e+01\n", "figure pair_current_ua is garbled"),
    ("pair_current_ua = 2.5e+01\ncmc_vbn_mv = 1.2.3\n", "figure cmc_vbn_mv is garbled"),
    ("", "figure pair_current_ua is missing"),
])
def test_bad_log(log, words):
    with pytest.raises(OperatingError, match=words) as caught:
        operating.read_log(log)
    print("bad log:", caught.value)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("prediction, words", [
    ({"pair_current_ua": 100.0}, "tt: no prediction of cmc_vbn_mv"),
    ({"cmc_vbn_mv": 0.0}, "tt: no prediction of pair_current_ua"),
    (None, "tt: no prediction of pair_current_ua or cmc_vbn_mv"),
    ({"pair_current_ua": "ten", "cmc_vbn_mv": 0.0}, "tt: prediction pair_current_ua is 'ten', not a number"),
    ({"pair_current_ua": 100.0, "cmc_vbn_mv": float("nan")}, "tt: prediction cmc_vbn_mv is nan, not a number"),
])
def test_bad_prediction(prediction, words):
    row = operating.make_row("tt", 100.0, prediction, _simulated(100.0, 0.0))
    print("bad prediction:", row.failures)
    assert row.failures == [words]
    assert operating.status([row]) == 2


def test_missing_design_json(tmp_path, capsys):
    assert operating.main([str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print("missing design.json:", error.strip())
    assert error.count("\n") == 1
    assert "design.json: design point not found" in error


@pytest.mark.parametrize("change, words", [
    (lambda design: design.pop("currents_ua"), "no 'currents_ua'"),
    (lambda design: design["currents_ua"].__setitem__("input", 0.0), "not a positive current"),
    (lambda design: design.__setitem__("predictions", []), "not a mapping of corners"),
    (lambda design: design.__setitem__("specification", str(CASES / "none.yaml")), "none.yaml of .* not found"),
])
def test_bad_design_json(tmp_path, change, words):
    design = {"specification": str(CASES / "specification.yaml"), "currents_ua": {"input": 10.0},
              "predictions": {}, "devices": STAND_IN_DEVICES}
    change(design)
    (tmp_path / "design.json").write_text(json.dumps(design))
    with pytest.raises(OperatingError, match=words) as caught:
        operating.compare(tmp_path, log=lambda line: None)
    print("bad design.json:", caught.value)


def test_garbled_design_json(tmp_path):
    (tmp_path / "design.json").write_text("{\"cell\": ")
    with pytest.raises(OperatingError, match="not valid JSON") as caught:
        operating.load_design(tmp_path)
    print("garbled design.json:", caught.value)


# Deck

def test_deck_keeps_the_body_and_swaps_the_control_block():
    corner = specification.Corner("ss", "mos_ss", 1.08, 85.0)
    pair = [("xminp_1", "sg13_lv_nmos"), ("xminp_2", "sg13_lv_nmos")]
    text = operating.deck(corner, [Path("/design/ota.spice"), Path("/design/cmfb.spice")], BODY, pair)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* operating point of ota at corner ss"
    assert lines[1].startswith(".lib ") and lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2].startswith(".lib ") and lines[2].endswith("cornerCAP.lib cap_typ")
    assert lines[3:7] == [".temp 85", ".param vdd=1.08", ".include /design/ota.spice", ".include /design/cmfb.spice"]
    assert lines[7:13] == BODY.splitlines()[:6]
    assert "ac dec 20 1 10G" not in text
    assert text.count(".control") == 1 and lines[-1] == ".end"
    assert ("let pair_current_ua = (@n.xdut.xminp_1.nsg13_lv_nmos[ide] + "
            "@n.xdut.xminp_2.nsg13_lv_nmos[ide])*1e6") in lines


def test_pmos_pair_turns_the_sign():
    lines = operating.control_block([("xminp_1", "sg13_lv_pmos")])
    print(lines[3])
    assert lines[3] == "let pair_current_ua = -(@n.xdut.xminp_1.nsg13_lv_pmos[ide])*1e6"


@pytest.mark.parametrize("body, words", [
    (BODY.replace(".control\nop\nac dec 20 1 10G\n.endc\n", ""), "0 .control and 0 .endc"),
    (BODY.replace(".end\n", ".control\nop\n.endc\n.end\n"), "2 .control and 2 .endc"),
    (BODY.replace("xdut", "xother"), "no instance xdut of ota"),
])
def test_bad_body(body, words):
    corner = specification.Corner("tt", "mos_tt", 1.2, 27.0)
    with pytest.raises(OperatingError, match=words) as caught:
        operating.deck(corner, [Path("/design/ota.spice")], body, [("xminp_1", "sg13_lv_nmos")])
    print("bad body:", caught.value)


def test_pair_instances_follow_the_design():
    netlist = (CASES / "ota.spice").read_text()
    design = {"devices": STAND_IN_DEVICES}
    pair = operating.pair_instances(netlist, design)
    print("pair of the stand-in", pair)
    assert pair == [("xminp_1", "sg13_lv_nmos"), ("xminp_2", "sg13_lv_nmos")]
    with pytest.raises(OperatingError, match="holds xminp_1 xminp_2 but design.json lists xminp_1$") as caught:
        operating.pair_instances(netlist, {"devices": STAND_IN_DEVICES[:1]})
    print("one pair device short:", caught.value)
    with pytest.raises(OperatingError, match="no MINP_ devices"):
        operating.pair_instances(netlist.replace("XMINP_", "XMOTHER_"), design)


# Real runs

CMFB_SIZED = {"cc_pf": 0.2, "cs_pf": 0.2, "pmos_ratio": 1.5, "top_share": 0.7,
              "widths_um": {"vocm": 3.9, "out": 4.9, "vbn": 0.5, "cmc": 0.5},
              "resistance_kohm": {"vocm": 25.0, "out": 25.0, "vbn": 20.0, "cmc": 20.0}, "rc_ns": {},
              "nodes_v": {"vocm": 0.54, "out": 0.55, "vbn": 0.4, "cmc": 0.41}, "errors_mv": {}}

@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """Design folder of the stand-in cell, with the ac body netlisted from the project's bench."""
    folder = tmp_path_factory.mktemp("operating") / "design"
    spec = specification.load(CASES / "specification.yaml")
    print(f"\nbuilding the stand-in design folder in {folder}")

    # Netlist the committed design point, a CMFB of the sizer's topology and the ac bench as the sizer does
    xschem.write_cell(json.loads(POINT.read_text()), folder)
    xschem.write_cell(cmfb.cell(CMFB_SIZED, {}, "pytest tests/test_operating.py"), folder)
    benches.netlist("ac", folder, parameters=specification.bench_parameters(spec))

    # Put the stand-in cell in place of the netlisted one
    shutil.copyfile(CASES / "ota.spice", folder / "ota.spice")
    design = {"cell": "ota", "specification": str(CASES / "specification.yaml"),
              "currents_ua": {"input": SIDE_CURRENT_UA}, "predictions": PREDICTIONS, "devices": STAND_IN_DEVICES}
    (folder / "design.json").write_text(json.dumps(design, indent=1) + "\n")
    return folder


def test_stand_in_matches_hand_values(stand_in):
    rows = operating.compare(stand_in)
    vdd = {corner.name: corner.vdd for corner in specification.load(CASES / "specification.yaml").corners}
    assert [row.corner for row in rows] == ["tt", "ss", "ff"]
    for row in rows:
        hand = hand_cmc_vbn_mv(vdd[row.corner])
        print(f"{row.corner}: pair {row.simulated_ua:.4f} uA (hand {SIDE_CURRENT_UA:g}), "
              f"cmc - vbn {row.simulated_mv:.3f} mV (hand {hand:.3f})")
        assert row.simulated_ua == pytest.approx(SIDE_CURRENT_UA, rel=0.01)
        assert row.simulated_mv == pytest.approx(hand, abs=0.5)
        assert row.predicted_ua == PREDICTIONS[row.corner]["pair_current_ua"]
        assert row.predicted_mv == PREDICTIONS[row.corner]["cmc_vbn_mv"]
        assert row.current_within

    # Only ss keeps cmc - vbn inside the bound
    assert [row.cmc_within for row in rows] == [False, True, False]
    assert operating.status(rows) == 1

    # Check the run folders
    for name in ("tt", "ss", "ff"):
        run = stand_in / "operating" / name
        assert (run / ".spiceinit").is_file()
        assert "set num_threads=1" in (run / "op.spice").read_text()


def test_failed_run_fails(stand_in, tmp_path, capsys):
    broken = tmp_path / "broken"
    shutil.copytree(stand_in, broken)
    netlist = (broken / "ota.spice").read_text()
    (broken / "ota.spice").write_text(netlist.replace("Rbias ibias vss 10k", "Xbias ibias vss missing_cell"))
    assert operating.main([str(broken)]) == 2
    error = capsys.readouterr().err
    print("broken netlist:", error.strip())
    assert error.count("\n") == 1
    assert "runs failed" in error


# Misses held to the pending list

def _rows_with(errors_pct):
    return [operating.make_row(corner, 100.0, {"pair_current_ua": 100.0, "cmc_vbn_mv": 0.0},
                               _simulated(100.0 * (1 + error / 100), 0.0)) for corner, error in errors_pct]


@pytest.mark.parametrize("order", [(("tt", 0.0), ("ss_cold", -6.9)), (("ss_cold", -6.9), ("tt", 0.0))])
def test_listed_miss_passes_and_unlisted_fails(order):
    rows = _rows_with(order)
    listed = "operating:pair_current:ss_cold   6.9 % short, listed\n"
    print("rows in order", [row.corner for row in rows])
    assert operating.against_pending(rows, listed) == ([], [])
    assert operating.against_pending(rows, "") == (["operating:pair_current:ss_cold"], [])


def test_stale_pending_row_fails():
    rows = _rows_with([("tt", 0.0), ("ss_cold", 2.99)])
    assert operating.against_pending(rows, "operating:pair_current:ss_cold  listed\n") == \
        ([], ["operating:pair_current:ss_cold"])


def test_pending_row_without_reason_fails():
    with pytest.raises(operating.OperatingError, match="gives no reason"):
        operating.against_pending(_rows_with([("tt", 5.0)]), "operating:pair_current:tt\n")
