"""Tests of the cds bench"""

import json
import os
import re
import shutil
import time
import tomllib
from pathlib import Path

import pytest

from mika_sizer import benches, cmfb, column, ngspice, specification, verify, xschem
from mika_sizer.xschem import XschemError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POINT = CASES / "ota_design_point.json"
COLUMN = CASES / "column" / "column.json"
STAND_IN = CASES / "cds" / "stand_in.spice"
SPEC = ROOT / "specs" / "cds_column.yaml"
CONFIG = ROOT / "signoff" / "cds_column.toml"
BUNDLED = ROOT / "build" / "cds_column"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
SPICEINIT = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
FIGURES = benches.BENCHES["cds"]["figures"]
XDUT = "xdut " + " ".join(column.PORTS) + " cds_column"
PARAMETERS = {"cload": "1p", "iref": "10u", "vicm": "0.65", "vocm": "{vdd/2}"}
STOP_S = 11.2e-6

# Project rows of the sign-off configuration for the cds bench: figure -> (min, max)
ROWS = {"gain_x1": (0.98, 1.01), "gain_x2": (1.96, 2.02), "vocm_drift_mv": (None, 30.0)}

# Relative tolerance of the bundled design's gains against the hand calculation, which leaves out charge injection
# and the recovery of the held outputs
HAND_TOLERANCE = 0.01
PREDICTION_TARGET = 0.10

pytestmark = pytest.mark.skipif(not PDK_ROOT, reason="needs PDK_ROOT for the kit's xschem files")
CMFB_SIZED = {"cc_pf": 0.2, "cs_pf": 0.2, "pmos_ratio": 1.5, "top_share": 0.5,
              "widths_um": {"vocm": 3.6, "out": 3.9, "vbn": 0.3, "cmc": 0.3},
              "resistance_kohm": {"vocm": 25.0, "out": 25.0, "vbn": 20.0, "cmc": 20.0}, "rc_ns": {},
              "nodes_v": {"vocm": 0.54, "out": 0.55, "vbn": 0.4, "cmc": 0.41}, "errors_mv": {}}
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not SPICEINIT.is_file(),
                                   reason="needs ngspice and the kit's .spiceinit")


@pytest.fixture(scope="module")
def body(tmp_path_factory):
    folder = tmp_path_factory.mktemp("design")
    print(f"writing the views of ota, cmfb and the column into {folder} and netlisting cds against them")
    xschem.write_cell(json.loads(POINT.read_text()), folder)
    xschem.write_cell(cmfb.cell(CMFB_SIZED, {}, "pytest tests/test_cds.py"), folder)
    column.write_views(json.loads(COLUMN.read_text()), folder, folder, "pytest tests/test_cds.py")
    path = benches.netlist("cds", folder, "pytest tests/test_cds.py", PARAMETERS)
    return path.read_text()


@pytest.fixture(scope="module")
def typical():
    return specification.load(SPEC).corner("tt")


def holds(figure, value):
    low, high = ROWS[figure]
    return (low is None or value >= low) and (high is None or value <= high)


def stand_in(body, corner, gain_x1=1.0, gain_x2=2.0, drift=0.0, early=(0.7, 1.6, 0.1), idd=150e-6, offset=0.0):
    """The bench with the ideal stand-in in place of the column stage's netlist."""
    values = {"gain_x1": gain_x1, "gain_x2": gain_x2, "drift": drift, "gain_early_x1": early[0],
              "gain_early_x2": early[1], "drift_early": early[2], "idd": idd, "offset": offset}
    title, rest = body.split("\n", 1)
    text = f"{title}\n.param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()) + "\n" + rest
    return verify.deck(text, corner, corner.section, 11, [STAND_IN])


def run(folder, deck):
    start = time.monotonic()
    result = ngspice.run(deck, folder, "cds.spice", FIGURES)
    print("  " + ", ".join(f"{name}={result.figures[name]:.6g}" for name in FIGURES)
          + f" ({time.monotonic() - start:.0f} s)")
    return result.figures


PULSE = r"(?m)^V{net} {net} vss pulse\((\S+) (\S+) (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)$"


def second_edge(body, net):
    """Start of the second edge of a pulse clock's period, in ns."""
    match = re.search(PULSE.format(net=net), body)
    assert match, f"no pulse source on {net}"
    return float(match[3]) + float(match[4]) + float(match[6])


def move_first_edge(body, net, moment_ns):
    """The body with the first edge of a pulse clock at MOMENT_NS and its second edge left in place."""
    match = re.search(PULSE.format(net=net), body)
    assert match, f"no pulse source on {net}"
    low, high, delay, rise, fall, width, period = match.groups()
    width = float(width) - (moment_ns - float(delay))
    line = f"V{net} {net} vss pulse({low} {high} {moment_ns:g}n {rise}n {fall}n {width:g}n {period}n)"
    return body.replace(match[0], line)


# Netlisted deck

def test_check_body_accepts_the_deck(body):
    print("check_body on the netlisted cds deck")
    benches.check_body(body, "cds")
    lines = body.replace("\n+", " ").splitlines()
    assert lines[0] == benches.BENCHES["cds"]["title"]
    assert [" ".join(line.split()) for line in lines if line.startswith("xdut")] == [XDUT]
    assert lines[2:6] == [".param cload=1p", ".param iref=10u", ".param vicm=0.65", ".param vocm={vdd/2}"]


def top_level(body):
    """Lines of the bench itself, without the copies of the column's inner cells that follow it."""
    text, found, _ = body.partition("\n**.ends")
    assert found, "the cds deck has no end of its top level"
    return [line for line in text.replace("\n+", " ").splitlines() if line and not line.startswith("*")]


def test_cmc_is_left_open_and_started_without_uic(body):
    users = [line for line in top_level(body) if re.search(r"\bcmc\b", line)]
    print("lines on cmc: " + " | ".join(line[:60] for line in users))
    assert len(users) == 2
    assert users[0].startswith("xdut ")
    assert users[1] == ".ic v(cmc)={vocm}"
    assert not re.search(r"(?im)^\s*tran\b.*\buic\b", body)


def test_pixel_is_fed_apart_from_vdd(body):
    lines = top_level(body)
    pixel = [line.split() for line in lines if line.startswith("XM")]
    print("pixel devices: " + " | ".join(" ".join(words[:6]) for words in pixel))
    assert [words[5] for words in pixel] == ["sg13_lv_pmos", "sg13_lv_nmos", "sg13_lv_nmos"]
    assert [line.split()[0] for line in lines if "vdd" in line.split()[1:5]] == ["Vsupply", "Iref"]
    assert "Vpixel vpix vss {vdd}" in lines


def test_short_form_is_the_same_count(body):
    title, rest = benches.short_form(body, "cds").split("\n", 1)
    print(title)
    assert title == benches.BENCHES["cds"]["title"] + " (short form)"
    assert rest == body.split("\n", 1)[1]


def test_early_clocks_lead_by_2_ns(body):
    leads = column.check_clocks(body, stop=STOP_S, parameters={"vdd": 1.2})
    for rule, lead in leads.items():
        print(f"{rule}: least lead {lead:.3f} ns")
    assert set(leads) == {f"{early}:{late}" for early, late, _ in column.CLOCK_RULES}
    assert min(leads.values()) >= column.LEAD_NS


@pytest.mark.parametrize("early, late, edge", column.CLOCK_RULES)
def test_early_clock_with_a_lead_of_1_9_ns_fails(body, early, late, edge):
    verb = "falls" if edge == "fall" else "rises"
    print(f"{early} {verb} 1.9 ns before {late}, the other edges as drawn")
    planted = move_first_edge(body, early, second_edge(body, late) - 1.9)
    with pytest.raises(column.ClockError, match=rf"{early} {verb} 1\.900 ns before {late}\b"):
        column.check_clocks(planted, stop=STOP_S, parameters={"vdd": 1.2})


def test_both_edges_with_a_lead_of_1_9_ns_fail(body):
    print("phi_se and phi_seb both 1.9 ns before phi_s and phi_sb")
    planted = move_first_edge(body, "phi_se", second_edge(body, "phi_s") - 1.9)
    planted = move_first_edge(planted, "phi_seb", second_edge(body, "phi_sb") - 1.9)
    with pytest.raises(column.ClockError, match=r"1\.900 ns before"):
        column.check_clocks(planted, stop=STOP_S, parameters={"vdd": 1.2})


def test_early_clocks_with_a_lead_of_2_ns_pass(body):
    planted = body
    for early, late, _ in column.CLOCK_RULES:
        planted = move_first_edge(planted, early, second_edge(body, late) - 2.0)
    leads = column.check_clocks(planted, stop=STOP_S, parameters={"vdd": 1.2})
    print("leads of 2 ns: " + ", ".join(f"{rule} {lead:.3f}" for rule, lead in leads.items()))
    assert all(lead == pytest.approx(2.0, abs=1e-6) for lead in leads.values())


@pytest.mark.parametrize("edit, words", [
    (lambda text: re.sub(r"(?m)^xdut .*\n(?:\+.*\n)*", "", text), "0 instances named xdut"),
    (lambda text: re.sub(r"\n\.end\s*$", "\n", text), "cut off"),
    (lambda text: text.replace("print vocm_drift_mv", "print vocm_drift"), "never prints vocm_drift_mv"),
    (lambda text: text.replace(" gain2 gain2b ", " gain2b gain2 ", 1), "not 'xdut"),
    (lambda text: text.replace("Vsupply vdd 0 {vdd}", "Vsupply vdd 0 1.2"), "supply"),
    (lambda text: text.replace(".param vocm={vdd/2}\n", ""), "without a .param of vocm"),
])
def test_check_body_rejects_a_garbled_deck(body, edit, words):
    print(f"garbled deck, expecting '{words}'")
    with pytest.raises(XschemError, match=re.escape(words)):
        benches.check_body(edit(body), "cds")


def test_configuration_holds_the_project_rows():
    config = tomllib.loads(CONFIG.read_text())
    rows = {row["figure"]: row for row in config.get("spec", [])}
    for figure, (low, high) in ROWS.items():
        row = rows.get(f"cds.{figure}")
        print(f"cds.{figure}: {row}")
        assert row is not None, f"{CONFIG.name} has no row of cds.{figure}"
        assert (row.get("min"), row.get("max")) == (low, high)
        assert row.get("cell") == "cds_column"
    assert any(bench["deck"] == "$design/benches/cds.short.spice" for bench in config["bench"])


# Measures on the ideal stand-in

@needs_ngspice
@pytest.mark.parametrize("gain_x1, gain_x2, drift, early", [
    (0.981, 2.019, 0.0299, (1.3, 1.7, -0.1)),
    (0.979, 2.021, 0.0301, (0.7, 2.3, 0.1)),
    (1.009, 1.961, -0.0299, (0.7, 2.3, 0.1)),
    (1.011, 1.959, -0.0301, (1.3, 1.7, -0.1)),
])
def test_rows_just_inside_and_outside(tmp_path, body, typical, gain_x1, gain_x2, drift, early):
    print(f"stand-in of gain {gain_x1:g} and {gain_x2:g}, drift {drift * 1e3:+g} mV, earlier readouts {early}")
    found = run(tmp_path, stand_in(body, typical, gain_x1, gain_x2, drift, early))
    assert found["gain_x1"] == pytest.approx(gain_x1, rel=1e-5)
    assert found["gain_x2"] == pytest.approx(gain_x2, rel=1e-5)
    assert found["vocm_drift_mv"] == pytest.approx(abs(drift) * 1e3, rel=1e-5)
    for figure, wanted in (("gain_x1", gain_x1), ("gain_x2", gain_x2), ("vocm_drift_mv", abs(drift) * 1e3)):
        assert holds(figure, found[figure]) == holds(figure, wanted), figure
    inside = abs(drift) < 0.03
    assert holds("gain_x1", found["gain_x1"]) == inside
    assert holds("gain_x2", found["gain_x2"]) == inside
    assert holds("vocm_drift_mv", found["vocm_drift_mv"]) == inside


@needs_ngspice
def test_readout_and_supply_current(tmp_path, body, typical):
    print("stand-in of gain 1 and 2 drawing 150 uA from vdd besides the reference")
    found = run(tmp_path, stand_in(body, typical, idd=150e-6))
    signal = found["col_reset_v"] - found["col_signal_v"]
    print(f"  column samples {found['col_signal_v']:.4f} and {found['col_reset_v']:.4f} V")
    assert 0.1 < signal < 0.25
    assert found["readout_mv"] == pytest.approx(signal * 1e3, rel=1e-5)
    assert found["idd_ua"] == pytest.approx(160.0, rel=1e-6)


@needs_ngspice
@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_an_offset_leaves_the_gains(tmp_path, body, typical, offset):
    # A single readout would read 1.0 + 5 mV / 176 mV, about 1.03, past the row
    print(f"stand-in of gain 1 and 2 with an offset of {offset * 1e3:+g} mV at the output")
    found = run(tmp_path, stand_in(body, typical, offset=offset))
    assert found["gain_x1"] == pytest.approx(1.0, rel=1e-5)
    assert found["gain_x2"] == pytest.approx(2.0, rel=1e-5)
    assert found["offset_x1_mv"] == pytest.approx(offset * 1e3, abs=1e-3)


@needs_ngspice
def test_readout_without_signal_fails(tmp_path, body, typical):
    print("stand-in with the same photocurrent in every readout, so that the two readouts of a gain give no slope")
    deck = stand_in(body, typical).replace("Iphoto_even photodiode vss pulse(0 35n ", "Iphoto_even photodiode vss pulse(0 0 ")
    assert deck.count("pulse(0 0 810n") == 1
    with pytest.raises(ngspice.RunError, match="gain_x1 is garbled"):
        run(tmp_path, deck)


@needs_ngspice
def test_failed_measure_voids_the_run(tmp_path, body, typical):
    print("stand-in run cut to 13 readouts, so the measures of the last x2 readout fail")
    deck = stand_in(body, typical).replace("tran 1n 11200n", "tran 1n 10400n")
    with pytest.raises(ngspice.RunError, match="measure +ts_x2"):
        run(tmp_path, deck)


@needs_ngspice
def test_missing_figure_fails(tmp_path, body, typical):
    print("stand-in run whose deck no longer prints idd_ua")
    deck = stand_in(body, typical).replace("print idd_ua\n", "")
    with pytest.raises(ngspice.RunError, match="idd_ua is missing"):
        run(tmp_path, deck)


def test_figures_of_a_log_without_gain_x2_fail():
    log = "gain_x1 = 9.99e-01\ngain_x2 = no_signal\nreadout_mv = 1.5e+02\n"
    with pytest.raises(ngspice.FigureError, match="gain_x2 is garbled"):
        ngspice.figures(log, FIGURES)


# Bundled design

def hand_gains(point, spec):
    """Gain at x1 and x2 of Cs/Cf over 1 + 1/(A beta) with the design point's gain and input capacitance."""
    gain = 10 ** (point["gain_db"] / 20)
    sampling, feedback = spec.stage["sampling_pf"], spec.stage["feedback_pf"]
    input_pf = point["input_cap_ff"] / 1e3
    found = {}
    for figure, cf in (("gain_x1", feedback), ("gain_x2", feedback / 2)):
        beta = cf / (sampling + cf + input_pf)
        found[figure] = sampling / cf / (1 + 1 / (gain * beta))
    return found


@pytest.mark.tables
@needs_ngspice
def test_bundled_design_at_tt(tmp_path):
    assert (BUNDLED / "design.json").is_file(), f"{BUNDLED} is missing; run make size first"
    design = json.loads((BUNDLED / "design.json").read_text())
    spec = specification.load(SPEC)
    corner = spec.corner("tt")

    # Netlist the bench against copies of the bundled views
    folder = tmp_path / "design"
    folder.mkdir()
    for cell in ("ota", "cmfb", "cds_capacitors", "cds_column"):
        for suffix in (".sch", ".sym", ".spice"):
            shutil.copyfile(BUNDLED / f"{cell}{suffix}", folder / f"{cell}{suffix}")
    path = benches.netlist("cds", folder, "pytest tests/test_cds.py", specification.bench_parameters(spec))
    print(f"cds on the schematics of {BUNDLED} at tt, about two minutes")
    found = run(tmp_path / "run", verify.deck(path.read_text(), corner, corner.section, 11,
                                               [folder / "cds_column.spice"]))

    # Gains against the hand calculation
    point = design["predictions"]["tt"]
    expected = hand_gains(point, spec)
    for figure, value in expected.items():
        print(f"{figure}: {found[figure]:.5f} simulated, {value:.5f} by hand")
        assert found[figure] == pytest.approx(value, rel=HAND_TOLERANCE)
        assert holds(figure, found[figure])
    assert holds("vocm_drift_mv", found["vocm_drift_mv"])

    # Column levels inside the switches' range, and the x2 output within 0.5 V
    low, high = column.COLUMN_V
    assert low <= found["col_signal_v"] < found["col_reset_v"] <= high
    x2_v = found["gain_x2"] * (found["col_reset_v"] - found["col_signal_v"])
    print(f"x2 output {x2_v:.3f} V differential")
    assert 0.2 < x2_v <= 0.5

    # Supply current against the design point's prediction
    error = found["idd_ua"] / point["idd_ua"] - 1
    print(f"idd_ua {found['idd_ua']:.1f} uA simulated, {point['idd_ua']:.1f} uA predicted, {error * 100:+.1f} %")
    assert abs(error) <= PREDICTION_TARGET
