"""Tests of the settle bench"""

import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

import json

from mika_sizer import benches, cmfb, column, ngspice, xschem
from mika_sizer.xschem import XschemError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POINT = CASES / "ota_design_point.json"
COLUMN = CASES / "column" / "column.json"
SPEC = ROOT / "specs" / "cds_column.yaml"
LIMITS = ROOT / "signoff" / "cds_column.limits.toml"
FIRST_ORDER = ROOT / "tests" / "cases" / "settle" / "first_order.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
SPICEINIT = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
FIGURES = benches.BENCHES["settle"]["figures"]
XDUT = "xdut " + " ".join(column.PORTS) + " cds_column"
CLOCK_RULES = (("phi_se", "phi_s", "fall"), ("phi_seb", "phi_sb", "rise"),
               ("phi_re", "phi_r", "fall"), ("phi_reb", "phi_rb", "rise"))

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
    print(f"writing the views of ota, cmfb and the column into {folder} and netlisting settle against them")
    xschem.write_cell(json.loads(POINT.read_text()), folder)
    xschem.write_cell(cmfb.cell(CMFB_SIZED, {}, "pytest tests/test_settle.py"), folder)
    column.write_views(json.loads(COLUMN.read_text()), folder, folder, "pytest tests/test_settle.py")
    parameters = {"cload": "1p", "iref": "10u", "vicm": "0.65", "vocm": "{vdd/2}"}
    path = benches.netlist("settle", folder, "pytest tests/test_settle.py", parameters)
    return path.read_text()


def limit(figure):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"] == f"settle.{figure}"]
    assert len(rows) == 1, figure
    return rows[0]["max"]


def stand_in(body, tau_x1, tau_x2, amp_x1=0.5, amp_x2=-0.5, ramp_x2=0):
    """The bench's own measures on a first-order response in place of the column stage."""
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", body)
    assert control, "the settle deck holds no .control block"
    return (f"* settle stand-in, tau_x1={tau_x1:g} tau_x2={tau_x2:g}\n"
            f".param vdd=1.2 amp_x1={amp_x1:g} amp_x2={amp_x2:g} tau_x1={tau_x1:.9g} tau_x2={tau_x2:.9g} "
            f"ramp_x2={ramp_x2}\n{FIRST_ORDER.read_text()}{control[0]}.end\n")


def settle_ns(x_ns):
    """Time constant whose 0.1 % settling time is x_ns."""
    return x_ns * 1e-9 / math.log(1000)


def run(tmp_path, deck):
    result = ngspice.run(deck, tmp_path, "settle.spice", FIGURES)
    print("  " + ", ".join(f"{name}={result.figures[name]:.5g}" for name in FIGURES))
    return result.figures


def pulse_edges(body, net):
    """Start of the first fall and of the first rise of a pulse clock, in ns."""
    match = re.search(rf"(?m)^V{net} {net} vss pulse\((\S+) (\S+) (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)$", body)
    assert match, f"no pulse source on {net}"
    first, _, delay, rise, fall, width, _ = match.groups()
    delay, rise, width = float(delay), float(rise), float(width)
    second_edge = delay + rise + width
    return {"fall": delay, "rise": second_edge} if first == "{vdd}" else {"rise": delay, "fall": second_edge}


# Netlisted deck

def test_check_body_accepts_the_deck(body):
    print("check_body on the netlisted settle deck")
    benches.check_body(body, "settle")
    lines = body.replace("\n+", " ").splitlines()
    assert lines[0] == benches.BENCHES["settle"]["title"]
    assert [" ".join(line.split()) for line in lines if line.startswith("xdut")] == [XDUT]
    assert lines[2:6] == [".param cload=1p", ".param iref=10u", ".param vicm=0.65", ".param vocm={vdd/2}"]


def test_early_clocks_lead_by_2_ns(body):
    for early, late, edge in CLOCK_RULES:
        lead = pulse_edges(body, late)[edge] - pulse_edges(body, early)[edge]
        print(f"{early} {edge}s {lead:g} ns before {late}")
        assert lead >= 2


@pytest.mark.parametrize("edit, words", [
    (lambda text: re.sub(r"\n\.end\s*$", "\n", text), "cut off"),
    (lambda text: text.replace("print x2_ns", "print x2"), "never prints x2_ns"),
    (lambda text: text.replace(" gain2 gain2b ", " gain2b gain2 ", 1), "not 'xdut"),
    (lambda text: text.replace("Vsupply vdd 0 {vdd}", "Vsupply vdd 0 1.2"), "supply"),
    (lambda text: text.replace(".param iref=10u\n", ""), "without a .param of iref"),
])
def test_check_body_rejects_a_garbled_deck(body, edit, words):
    print(f"garbled deck, expecting '{words}'")
    with pytest.raises(XschemError, match=re.escape(words)):
        benches.check_body(edit(body), "settle")


# Measures on the first-order stand-in

@needs_ngspice
@pytest.mark.parametrize("x1_ns, x2_ns", [(100, 50), (50, 100)])
def test_settling_time_of_a_first_order_response(tmp_path, body, x1_ns, x2_ns):
    print(f"stand-in settling in {x1_ns} ns at x1 and {x2_ns} ns at x2")
    found = run(tmp_path, stand_in(body, settle_ns(x1_ns), settle_ns(x2_ns)))
    assert found["x1_ns"] == pytest.approx(x1_ns, rel=0.02)
    assert found["x2_ns"] == pytest.approx(x2_ns, rel=0.02)
    assert found["step_x1_v"] == pytest.approx(0.5, rel=0.01)
    assert found["step_x2_v"] == pytest.approx(0.5, rel=0.01)


@needs_ngspice
@pytest.mark.parametrize("x1_ns, x2_ns, passes", [
    (199, 150, {"x1_ns": True, "x2_ns": True}),
    (201, 150, {"x1_ns": False, "x2_ns": True}),
    (150, 201, {"x1_ns": True, "x2_ns": False}),
    (150, 199, {"x1_ns": True, "x2_ns": True}),
])
def test_limit_of_200_ns(tmp_path, body, x1_ns, x2_ns, passes):
    print(f"stand-in settling in {x1_ns} ns at x1 and {x2_ns} ns at x2 against the limits file")
    found = run(tmp_path, stand_in(body, settle_ns(x1_ns), settle_ns(x2_ns)))
    for figure, wanted in passes.items():
        assert limit(figure) == 200
        assert (found[figure] <= limit(figure)) == wanted, figure


@needs_ngspice
def test_unsettled_output_fails(tmp_path, body):
    print("stand-in whose x2 output still ramps at the end of amplify")
    with pytest.raises(ngspice.RunError, match="x2_ns is garbled"):
        run(tmp_path, stand_in(body, settle_ns(100), settle_ns(100), ramp_x2=1))


@needs_ngspice
def test_output_without_step_fails(tmp_path, body):
    print("stand-in whose x1 output never moves")
    with pytest.raises(ngspice.RunError):
        run(tmp_path, stand_in(body, settle_ns(100), settle_ns(100), amp_x1=0))


@needs_ngspice
def test_missing_figure_fails(tmp_path, body):
    print("stand-in whose deck no longer prints step_x2_v")
    deck = stand_in(body, settle_ns(100), settle_ns(100)).replace("print step_x2_v\n", "")
    with pytest.raises(ngspice.RunError, match="step_x2_v is missing"):
        run(tmp_path, deck)


@needs_ngspice
def test_garbled_measure_fails(tmp_path, body):
    print("stand-in whose deck measures a vector that does not exist")
    deck = stand_in(body, settle_ns(100), settle_ns(100)).replace("find vd at=$&before_x1", "find vdx at=$&before_x1")
    with pytest.raises(ngspice.RunError):
        run(tmp_path, deck)


def test_figures_of_a_log_without_x2_fail():
    log = "x1_ns = 4.8e+01\nstep_x1_v = 5.0e-01\nstep_x2_v = 5.0e-01\n"
    with pytest.raises(ngspice.FigureError, match="x2_ns is missing"):
        ngspice.figures(log, FIGURES)
