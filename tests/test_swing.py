"""Tests of the swing bench"""

import json
import math
import os
import shutil
from pathlib import Path

import pytest

from mika_sizer import benches, ngspice, specification, xschem

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TANH_OTA = CASES / "xschem" / "tanh_ota.spice"
SHELF_OTA = CASES / "xschem" / "shelf_ota.spice"
IDEAL_OTA = CASES / "xschem" / "ideal_ota.spice"
IDEAL_CMFB = CASES / "xschem" / "ideal_cmfb.spice"
SPEC = ROOT / "specs" / "cds_column.yaml"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
SPICEINIT = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
CMFB_PORTS = ["outp", "outn", "vocm", "vbn", "cmc", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]
CMFB_DIRECTIONS = {"outp": "in", "outn": "in", "vocm": "in", "vbn": "in", "cmc": "out",
                   "phi1": "in", "phi1b": "in", "phi2": "in", "phi2b": "in"}
FIGURES = benches.BENCHES["swing"]["figures"]

# How close the printed ends must come to the closed form
END_BOUND_V = 1e-3
SHELF_BOUND_V = 5e-3
GAIN_BOUND_DB = 0.01

# Stand-in values, set in every run's header
TANH = {"a0": 500.0, "vhigh": 0.6, "vlow": 0.6}
SHELF = {"a0": 20.0, "kh": 1.0, "x1h": 12e-3, "x2h": 28e-3, "x3h": 33e-3,
         "kl": 1.0, "x1l": 12e-3, "x2l": 28e-3, "x3l": 33e-3, "w": 1e-3}

# Tanh limits that make either end the nearer one
LIMITING_CASES = {"low_limits": {"vlow": 0.5, "vhigh": 0.7}, "high_limits": {"vlow": 0.7, "vhigh": 0.5}}

pytestmark = pytest.mark.skipif(not PDK_ROOT or shutil.which("ngspice") is None or not SPICEINIT.is_file(),
                                reason="needs PDK_ROOT, ngspice and the kit's .spiceinit")


# Closed forms

def tanh_end(limit, drop_db=6.0):
    """Output voltage of a tanh stage limiting at the given voltage where its gain is drop_db below mid-scale."""
    return limit * math.sqrt(1 - 10 ** (-drop_db / 20))


def shelf_ramp(u, w):
    return max(u, 0.0) + w * math.log1p(math.exp(-abs(u) / w))


def shelf_step(u, w):
    return 1 / (1 + math.exp(-u / w))


def shelf_vod(values, vid):
    """Output of the shelf stand-in, as its own file writes it."""
    a0, w, k = values["a0"], values["w"], values
    return a0 * (vid - (1 - k["kh"]) * (shelf_ramp(vid - k["x1h"], w) - shelf_ramp(vid - k["x2h"], w))
                 - 0.999 * shelf_ramp(vid - k["x3h"], w)
                 + (1 - k["kl"]) * (shelf_ramp(-vid - k["x1l"], w) - shelf_ramp(-vid - k["x2l"], w))
                 + 0.999 * shelf_ramp(-vid - k["x3l"], w))


def shelf_gain(values, vid):
    a0, w, k = values["a0"], values["w"], values
    return a0 * (1 - (1 - k["kh"]) * (shelf_step(vid - k["x1h"], w) - shelf_step(vid - k["x2h"], w))
                 - 0.999 * shelf_step(vid - k["x3h"], w)
                 - (1 - k["kl"]) * (shelf_step(-vid - k["x1l"], w) - shelf_step(-vid - k["x2l"], w))
                 - 0.999 * shelf_step(-vid - k["x3l"], w))


def shelf_end(values, side):
    """Output voltage of the shelf stand-in's end on one side, 'h' or 'l', nearest to mid-scale."""
    edge = shelf_gain(values, 0.0) * 10 ** (-6 / 20)
    sign = 1.0 if side == "h" else -1.0
    step = values["w"] / 100

    # Walk out from mid-scale to the first point below the edge, then halve the last step
    inner = 0.0
    while shelf_gain(values, sign * (inner + step)) >= edge:
        inner += step
    outer = inner + step
    for _ in range(60):
        middle = (inner + outer) / 2
        inner, outer = (middle, outer) if shelf_gain(values, sign * middle) >= edge else (inner, middle)
    return shelf_vod(values, sign * inner)


# Decks and runs

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Body and short form of the swing bench, netlisted against the project's views."""
    folder = tmp_path_factory.mktemp("design")
    command = "pytest tests/test_swing.py"
    print(f"writing ota and cmfb views and the swing decks into {folder}")
    xschem.write_cell(json.loads((CASES / "ota_design_point.json").read_text()), folder, command)

    # Drive cmc from one device, since xschem's check refuses an output pin that nothing drives
    design = {"cell": "cmfb", "ports": CMFB_PORTS, "directions": CMFB_DIRECTIONS,
              "devices": [{"name": "M1", "model": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "ng": 1,
                           "d": "cmc", "g": "vss", "s": "vss", "b": "vss"}]}
    (folder / "cmfb.sym").write_text(xschem.symbol_text(design))
    (folder / "cmfb.sch").write_text(xschem.schematic_text(design, command))

    parameters = specification.bench_parameters(specification.load(SPEC))
    path = benches.netlist("swing", folder, command, parameters)
    return {"body": path.read_text(), "short": path.with_name("swing.short.spice").read_text()}


def parameter_line(values):
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def run(folder, deck, ota=TANH_OTA, values=TANH, header=None):
    """Printed figures of one run on a stand-in; a run that fails raises ngspice.RunError."""
    if header is None:
        header = [".temp 27", ".param vdd=1.2", f".include {ota}", f".include {IDEAL_CMFB}", parameter_line(values)]
    text = "* swing test run\n" + "\n".join(header) + "\n" + deck
    return ngspice.run(text, folder, required=FIGURES).figures


# Smooth limiting

@pytest.mark.parametrize("form", ["body", "short"])
@pytest.mark.parametrize("case", list(LIMITING_CASES))
def test_tanh_ends_match_the_closed_form(tmp_path, decks, case, form):
    values = {**TANH, **LIMITING_CASES[case]}
    low, high = -tanh_end(values["vlow"]), tanh_end(values["vhigh"])
    figures = run(tmp_path / "run", decks[form], values=values)
    print(f"{case}, {form}: printed {figures['swing_low_v']:.5f} V to {figures['swing_high_v']:.5f} V, "
          f"{figures['swing_vpp']:.5f} Vpp at {figures['gain_mid_db']:.3f} dB; closed form {low:.5f} V to "
          f"{high:.5f} V at {20 * math.log10(values['a0']):.3f} dB")
    assert abs(figures["swing_low_v"] - low) <= END_BOUND_V
    assert abs(figures["swing_high_v"] - high) <= END_BOUND_V
    assert figures["swing_vpp"] == pytest.approx(figures["swing_high_v"] - figures["swing_low_v"], abs=1e-6)
    assert abs(figures["gain_mid_db"] - 20 * math.log10(values["a0"])) <= GAIN_BOUND_DB

    # The nearer end is on the side that the case limits
    nearer = "low" if case == "low_limits" else "high"
    assert (-figures["swing_low_v"] < figures["swing_high_v"]) == (nearer == "low")

    # A point 5.9 dB down on either side lies inside the range, and one 6.1 dB down lies outside
    assert figures["swing_low_v"] < -tanh_end(values["vlow"], 5.9)
    assert figures["swing_high_v"] > tanh_end(values["vhigh"], 5.9)
    assert figures["swing_low_v"] > -tanh_end(values["vlow"], 6.1)
    assert figures["swing_high_v"] < tanh_end(values["vhigh"], 6.1)


@pytest.mark.parametrize("limit", [0.5, 0.7])
def test_end_bound_separates_5_9_from_6_1_db(limit):
    inside, end, outside = (tanh_end(limit, drop) for drop in (5.9, 6.0, 6.1))
    print(f"limit {limit} V: 5.9 dB at {inside:.5f} V, 6 dB at {end:.5f} V, 6.1 dB at {outside:.5f} V")
    assert end - inside > END_BOUND_V
    assert outside - end > END_BOUND_V


@pytest.mark.parametrize("swing_vpp", [0.99, 1.01])
def test_swing_on_either_side_of_the_row(tmp_path, decks, swing_vpp):
    limit = swing_vpp / (2 * tanh_end(1.0))
    figures = run(tmp_path / "run", decks["short"], values={**TANH, "vhigh": limit, "vlow": limit})
    print(f"limits of {limit:.5f} V: printed {figures['swing_vpp']:.5f} Vpp, closed form {swing_vpp:.5f} Vpp")
    assert abs(figures["swing_vpp"] - swing_vpp) <= 2 * END_BOUND_V
    assert (figures["swing_vpp"] >= 1.0) == (swing_vpp >= 1.0)


# Shelf just either side of 6 dB

@pytest.mark.parametrize("drop_db", [5.9, 6.1], ids=["inside", "outside"])
@pytest.mark.parametrize("side", ["h", "l"], ids=["high", "low"])
def test_shelf_either_side_of_6_db(tmp_path, decks, side, drop_db):
    values = {**SHELF, f"k{side}": 10 ** (-drop_db / 20)}
    low, high = shelf_end(values, "l"), shelf_end(values, "h")
    figures = run(tmp_path / "run", decks["short"], SHELF_OTA, values)
    print(f"shelf {drop_db} dB down on the {('low', 'high')[side == 'h']} side: printed "
          f"{figures['swing_low_v']:.4f} V to {figures['swing_high_v']:.4f} V, closed form {low:.4f} V to {high:.4f} V")
    assert abs(figures["swing_low_v"] - low) <= SHELF_BOUND_V
    assert abs(figures["swing_high_v"] - high) <= SHELF_BOUND_V
    assert abs(figures["gain_mid_db"] - 20 * math.log10(values["a0"])) <= GAIN_BOUND_DB


def test_shelf_ends_lie_apart_by_more_than_the_bound():
    for side in ("h", "l"):
        inside = shelf_end({**SHELF, f"k{side}": 10 ** (-5.9 / 20)}, side)
        outside = shelf_end({**SHELF, f"k{side}": 10 ** (-6.1 / 20)}, side)
        print(f"side {side}: end at {inside:.4f} V with the shelf 5.9 dB down, {outside:.4f} V with it 6.1 dB down")
        assert abs(inside - outside) > 4 * SHELF_BOUND_V


# Wrong arithmetic

@pytest.mark.parametrize("old, new, ota, values", [
    ("rise=last to=", "rise=1 to=", SHELF_OTA, {**SHELF, "kl": 10 ** (-6.1 / 20)}),
    ("fall=1 from=", "fall=last from=", SHELF_OTA, {**SHELF, "kh": 10 ** (-6.1 / 20)}),
    ("let gain = deriv(vod)/deriv(vid)", "let gain = deriv(vod)", TANH_OTA, TANH),
    ("10^(-6/20)", "10^(-3/20)", TANH_OTA, TANH),
    ("10^(-6/20)", "10^(-6/10)", TANH_OTA, TANH),
], ids=["far_crossing_low", "far_crossing_high", "gain_against_the_target", "3_db", "6_db_as_power"])
def test_wrong_arithmetic_misses_the_closed_form(tmp_path, decks, old, new, ota, values):
    body = decks["short"]
    assert body.count(old) == 1
    if ota == SHELF_OTA:
        low, high = shelf_end(values, "l"), shelf_end(values, "h")
        bound = SHELF_BOUND_V
    else:
        low, high = -tanh_end(values["vlow"]), tanh_end(values["vhigh"])
        bound = END_BOUND_V
    try:
        figures = run(tmp_path / "run", body.replace(old, new), ota, values)
    except ngspice.RunError as error:
        print(f"'{old}' as '{new}': the run voids ({str(error).splitlines()[0]})")
        return
    print(f"'{old}' as '{new}': {figures['swing_low_v']:.4f} V to {figures['swing_high_v']:.4f} V against "
          f"{low:.4f} V to {high:.4f} V")
    assert abs(figures["swing_low_v"] - low) > bound or abs(figures["swing_high_v"] - high) > bound


# Missing or garbled sweep

@pytest.mark.parametrize("old, new, words", [
    ("dc vtarget -1.5 1.5 5m\n", "", "v\\(outp\\) - v\\(outn\\)"),
    ("dc vtarget -1.5 1.5 5m", "dc vtarget -0.2 0.2 5m", "swing_low_v"),
    ("dc vtarget -1.5 1.5 5m", "dc vtarget 0.1 1.5 5m", "target_mid"),
    ("dc vtarget -1.5 1.5 5m", "dc vnone -1.5 1.5 5m", "vnone"),
    ("print swing_vpp\n", "", "figure swing_vpp is missing"),
], ids=["no_sweep", "sweep_short_of_the_ends", "sweep_misses_mid_scale", "sweep_of_no_source", "no_print"])
def test_garbled_sweep_voids_the_run(tmp_path, decks, old, new, words):
    body = decks["short"]
    assert body.count(old) == 1
    with pytest.raises(ngspice.RunError, match=words) as caught:
        run(tmp_path / "run", body.replace(old, new))
    print(f"'{old.strip()}' garbled: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("ota, values", [(IDEAL_OTA, {}), (TANH_OTA, {**TANH, "a0": 0.0})],
                         ids=["gain_never_falls", "no_gain"])
def test_stand_in_without_ends_voids_the_run(tmp_path, decks, ota, values):
    with pytest.raises(ngspice.RunError) as caught:
        run(tmp_path / "run", decks["short"], ota, values)
    print(f"{ota.name} with {values or 'its own values'}: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("drop", [f".include {TANH_OTA}", f".include {IDEAL_CMFB}", ".param vdd=1.2"],
                         ids=["no_ota", "no_cmfb", "no_vdd"])
def test_missing_input_voids_the_run(tmp_path, decks, drop):
    header = [".temp 27", ".param vdd=1.2", f".include {TANH_OTA}", f".include {IDEAL_CMFB}", parameter_line(TANH)]
    header.remove(drop)
    with pytest.raises(ngspice.RunError) as caught:
        run(tmp_path / "run", decks["short"], header=header)
    print(f"without '{drop}': {str(caught.value).splitlines()[0]}")
