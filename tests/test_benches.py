"""Tests of the ac bench"""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from mika_sizer import benches, specification, xschem

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL_OTA = CASES / "xschem" / "ideal_ota.spice"
SPEC = ROOT / "specs" / "cds_column.yaml"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
SPICEINIT = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
KIT_MODELS = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
XDUT = "xdut inp inn outp outn cmc vbn ibias vdd vss ota"
PARAMETERS = [".param cload=1p", ".param iref=10u", ".param vicm=0.65", ".param vocm={vdd/2}"]

pytestmark = pytest.mark.skipif(not PDK_ROOT, reason="needs PDK_ROOT for the kit's xschem files")
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not SPICEINIT.is_file(),
                                   reason="needs ngspice and the kit's .spiceinit")


def write_design(folder, spec_path, command):
    print(f"writing ota views and the ac body deck of {spec_path.name} into {folder}")
    xschem.write_cell(json.loads((CASES / "ota_design_point.json").read_text()), folder)
    parameters = specification.bench_parameters(specification.load(spec_path))
    benches.netlist("ac", folder, command, parameters)
    return folder


@pytest.fixture(scope="module")
def design_dir(tmp_path_factory):
    return write_design(tmp_path_factory.mktemp("design"), SPEC, "pytest tests/test_benches.py")


@pytest.fixture(scope="module")
def body(design_dir):
    return (design_dir / "benches" / "ac.spice").read_text()


@pytest.fixture(scope="module")
def other_body(tmp_path_factory):
    """Body deck of a stage with 2 pF loads, 20 uA reference and common modes of 0.5 V in and 0.55 V out."""
    data = yaml.safe_load(SPEC.read_text())
    data["stage"].update(load_pf=2.0, ibias_ua=20, vicm_v=0.5, vocm=0.55)
    folder = tmp_path_factory.mktemp("other")
    spec_path = folder / "other.yaml"
    spec_path.write_text(yaml.safe_dump(data))
    design = write_design(folder / "design", spec_path, "pytest tests/test_benches.py other stage")
    return (design / "benches" / "ac.spice").read_text()


def before_end(text, lines):
    return re.sub(r"\n\.end\s*$", lambda match: f"\n{lines}\n.end\n", text)


# Body deck

def test_body_has_title_and_instance(body):
    lines = body.splitlines()
    assert lines[0].startswith("* ac bench of ota")
    assert "pytest tests/test_benches.py" in lines[1]
    assert lines[2:6] == PARAMETERS
    assert lines[6] == "**.subckt ac"
    assert [line for line in lines if line.startswith("xdut")] == [XDUT]
    assert lines[-1] == ".end"


def test_body_holds_no_condition(body):
    assert not re.search(r"(?im)^\s*\.(lib|temp|include|model)\b", body)
    assert not re.search(r"(?im)^\s*\.param\b.*\bvdd\s*=", body)
    assert not re.search(r"(?im)^\s*\.options?\b.*seed", body)
    assert re.search(r"(?m)^Vsupply vdd 0 \{vdd\}$", body)


def test_body_drops_the_cell(body):
    assert not re.search(r"(?im)^\.subckt", body)
    assert "sch_path" not in body


def test_no_m_on_the_cell(body):
    line = next(line for line in body.splitlines() if line.startswith("xdut"))
    assert "m=" not in line


def test_bench_elements(body):
    for line in ("Iref vdd ibias {iref}", "Cloadp outp vss {cload}", "Cloadn outn vss {cload}", "Lcm cmset cmc 1T",
                 "Lfbp fbp inp 1T", "Lfbn fbn inn 1T", "Cinp acp inp 1 ", "Cinn acn inn 1 "):
        assert any(text.startswith(line) for text in body.splitlines()), line
    assert "Bcm cmset vss V = v(vbn) + (v(outp) + v(outn))/2 - {vocm}" in body
    assert "Bfbp fbp vss V = {vicm} - (v(outp) - v(outn))/2" in body
    assert "Bfbn fbn vss V = {vicm} + (v(outp) - v(outn))/2" in body
    for line in PARAMETERS:
        assert body.splitlines().count(line) == 1, line


def test_parameters_follow_the_specification(other_body):
    lines = other_body.splitlines()
    print(f"other stage: {lines[2:6]}")
    assert lines[0].startswith("* ac bench of ota")
    assert lines[2:6] == [".param cload=2p", ".param iref=20u", ".param vicm=0.5", ".param vocm=0.55"]
    for line in ("Iref vdd ibias {iref}", "Cloadp outp vss {cload}", "Cloadn outn vss {cload}"):
        assert any(text.startswith(line) for text in lines), line
    assert len(re.findall(r"(?im)^\s*\.param\b", other_body)) == 4
    benches.check_body(other_body, "ac")


def test_netlist_without_parameters_fails(tmp_path):
    print("netlisting the ac bench with no parameters")
    xschem.write_cell(json.loads((CASES / "ota_design_point.json").read_text()), tmp_path)
    with pytest.raises(xschem.XschemError, match=re.escape("uses {cload} without a .param of cload")):
        benches.netlist("ac", tmp_path)
    assert not (tmp_path / "benches" / "ac.spice").exists()


@pytest.mark.parametrize("parameters, words", [
    ({"cload": "1p", "vdd": "1.2"}, "takes no parameter 'vdd'"),
    ({"cload": "1p", "cloud": "1p"}, "takes no parameter 'cloud'"),
    ({"cload": "1 p"}, "one word"),
    ({"cload": "1p\n.param vdd=1.2"}, "one word"),
    ({"cload": ""}, "one word"),
    ({"cload": 1e-12}, "one word"),
])
def test_netlist_refuses_bad_parameters(design_dir, parameters, words):
    print(f"netlisting the ac bench with {parameters}")
    before = (design_dir / "benches" / "ac.spice").read_text()
    with pytest.raises(ValueError, match=re.escape(words)):
        benches.netlist("ac", design_dir, parameters=parameters)
    assert (design_dir / "benches" / "ac.spice").read_text() == before


def test_netlist_refuses_a_stage_constant_of_the_schematic(tmp_path, monkeypatch, design_dir):
    print("netlisting an ac schematic that sets vicm itself")
    schematic = (benches.BENCH_FOLDER / "ac.sch").read_text()
    assert schematic.count("value=\"\n.control") == 1
    (tmp_path / "ac.sch").write_text(schematic.replace("value=\"\n.control", "value=\"\n.param vicm=0.65\n.control"))
    monkeypatch.setattr(benches, "BENCH_FOLDER", tmp_path)
    before = (design_dir / "benches" / "ac.spice").read_text()
    parameters = specification.bench_parameters(specification.load(SPEC))
    with pytest.raises(xschem.XschemError, match=re.escape("benches/ac.sch sets a parameter of the stage itself: "
                                                           ".param vicm=0.65")):
        benches.netlist("ac", design_dir, parameters=parameters)
    assert (design_dir / "benches" / "ac.spice").read_text() == before


def test_unknown_bench_fails(design_dir):
    with pytest.raises(ValueError, match="no bench named 'nobench'"):
        benches.netlist("nobench", design_dir)


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(ValueError, match="has no ota.sym"):
        benches.netlist("ac", tmp_path)
    assert not (tmp_path / "benches").exists()


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("**.subckt ac", ".lib /x/cornerMOSlv.lib mos_tt"), "a .lib line"),
    (lambda text: text.replace("**.subckt ac", ".temp 27"), "a .temp line"),
    (lambda text: text.replace("**.subckt ac", ".param vdd=1.2"), "a .param of vdd"),
    (lambda text: text.replace("**.subckt ac", ".param vicm=0.6 vdd=1.2"), "a .param of vdd"),
    (lambda text: text.replace("**.subckt ac", ".option seed=3"), "an .option seed"),
    (lambda text: text.replace("**.subckt ac", ".include ota.spice"), "an .include line"),
    (lambda text: text.replace("{vdd}", "1.2", 1), "from {vdd}"),
    (lambda text: text.replace(XDUT, XDUT + " m=2"), "carries m="),
    (lambda text: text.replace(XDUT, "xdut inn inp outp outn cmc vbn ibias vdd vss ota"), "reads"),
    (lambda text: text.replace(XDUT, XDUT + "\n" + XDUT), "2 instances"),
    (lambda text: text.replace(XDUT, ""), "0 instances"),
    (lambda text: before_end(text, ".subckt ota a b\n.ends"), "still defines ota"),
    (lambda text: text.rsplit(".end", 1)[0], "cut off"),
    (lambda text: text.replace(".param cload=1p\n", ""), "uses {cload} without a .param of cload"),
    (lambda text: text.replace(".param iref=10u\n", ""), "uses {iref} without a .param of iref"),
    (lambda text: text.replace(".param vicm=0.65\n", ""), "uses {vicm} without a .param of vicm"),
    (lambda text: text.replace(".param vocm={vdd/2}\n", ""), "uses {vocm} without a .param of vocm"),
    (lambda text: text.replace(".param cload=1p\n", ".param cload=1p\n.param cload=2p\n"),
     "sets cload in 2 .param lines"),
    (lambda text: text.replace(".param iref=10u\n", ".param iref=10u vicm=0.6\n"), "sets vicm in 2 .param lines"),
    (lambda text: text.replace("Iref vdd ibias {iref}", "Iref vdd ibias 10u"), "never uses {iref}"),
    (lambda text: text.replace("{cload}", "1p"), "never uses {cload}"),
])
def test_check_body_rejects(body, edit, words):
    changed = edit(body)
    assert changed != body
    with pytest.raises(xschem.XschemError, match=re.escape(words)):
        benches.check_body(changed, "ac")


def test_check_body_accepts_the_body(body):
    benches.check_body(body, "ac")
    assert ".param vocm={vdd/2}" in body


def test_check_body_accepts_an_expression_of_a_parameter(body):
    changed = body.replace("{cload}", "{cload*1}")
    assert changed.count("{cload*1}") == 2
    benches.check_body(changed, "ac")
    changed = changed.replace(".param cload=1p\n", "")
    with pytest.raises(xschem.XschemError, match=re.escape("uses {cload*1} without a .param of cload")):
        benches.check_body(changed, "ac")


def test_drop_subcircuits():
    text = ("xdut a b ota\n\n* expanding   symbol:  ota.sym # of pins=2\n** sym_path: /d/ota.sym\n"
            "** sch_path: /d/ota.sch\n.subckt ota a b\nXM1 a b a a sg13_lv_nmos\n.ends\n\n"
            ".subckt other a b\nR1 a b 1k\n.ends\n.end\n")
    kept = benches.drop_subcircuits(text, ["ota"])
    assert kept == "xdut a b ota\n\n\n.subckt other a b\nR1 a b 1k\n.ends\n.end\n"


# Simulation of the body deck

def run_deck(folder, header, body_text):
    """Run ngspice -b as the paths do and return the printed figures and the lines that void the run."""
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text("* ac bench test run\n" + "\n".join(header) + "\n" + body_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", text)}
    voids = [line.strip() for line in text.splitlines() if re.match(r"\s*Error\b", line) or "failed!" in line]
    if done.returncode != 0:
        voids.append(f"exit {done.returncode}")
    return figures, voids


def ideal_header(*overrides):
    return [".temp 27", ".param vdd=1.2", f".include {IDEAL_OTA}", *overrides]


def ideal_figures(gm, ro, cload=1e-12, vdd=1.2, rdd=12e3, iref=10e-6):
    """Hand calculation of the ac figures of the one-pole ideal OTA."""
    gain = gm * ro
    pole = 1 / (2 * math.pi * ro * cload)
    return {
        "gain_db": 20 * math.log10(gain / math.sqrt(1 + (10 / pole) ** 2)),
        "ugf_mhz": pole * math.sqrt(gain ** 2 - 1) / 1e6,
        "idd_ua": (vdd / rdd + iref) * 1e6,
    }


@needs_ngspice
def test_figures_match_hand_calculation(tmp_path, body):
    figures, voids = run_deck(tmp_path / "run", ideal_header(), body)
    wanted = ideal_figures(100e-6, 10e6)
    print(f"ideal OTA: printed {figures}, hand {wanted}")
    assert voids == []
    assert figures["gain_db"] == pytest.approx(wanted["gain_db"], abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(wanted["ugf_mhz"], rel=0.005)
    assert figures["idd_ua"] == pytest.approx(wanted["idd_ua"], rel=1e-4)


@needs_ngspice
def test_figures_follow_the_specification(tmp_path, other_body):
    probe = before_end(other_body, ".control\nop\nlet vicm_v = (v(inp) + v(inn))/2\nprint vicm_v\n"
                                   "let vocm_v = (v(outp) + v(outn))/2\nprint vocm_v\n.endc")
    figures, voids = run_deck(tmp_path / "run", ideal_header(), probe)
    wanted = ideal_figures(100e-6, 10e6, cload=2e-12, iref=20e-6)
    print(f"ideal OTA, 2 pF, 20 uA: printed {figures}, hand {wanted}")
    assert voids == []
    assert figures["gain_db"] == pytest.approx(wanted["gain_db"], abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(wanted["ugf_mhz"], rel=0.005)
    assert figures["idd_ua"] == pytest.approx(wanted["idd_ua"], rel=1e-4)
    assert figures["vicm_v"] == pytest.approx(0.5, abs=1e-6)
    # The ideal cell's common-mode loop has a gain of 100 about its own 0.6 V
    assert figures["vocm_v"] == pytest.approx((0.6 + 100 * 0.55) / 101, abs=1e-6)


@needs_ngspice
def test_supply_current_follows_vdd(tmp_path, body):
    figures, voids = run_deck(tmp_path / "run", [".temp 27", ".param vdd=1.32", f".include {IDEAL_OTA}"], body)
    assert voids == []
    assert figures["idd_ua"] == pytest.approx(ideal_figures(100e-6, 10e6, vdd=1.32)["idd_ua"], rel=1e-4)


@needs_ngspice
def test_dc_feedback_is_negative(tmp_path, body):
    # An offset of +1 mV must leave the outputs 1 mV apart, not -1 mV, in negative feedback
    probe = before_end(body, ".control\nop\nlet vod_mv = (v(outp) - v(outn))*1e3\nprint vod_mv\n"
                             "let vocm_v = (v(outp) + v(outn))/2\nprint vocm_v\n.endc")
    figures, voids = run_deck(tmp_path / "run", ideal_header(".param vos=1m"), probe)
    assert voids == []
    assert figures["vod_mv"] == pytest.approx(1000 / 1001, rel=1e-3)
    assert figures["vocm_v"] == pytest.approx(0.6, abs=1e-6)


@needs_ngspice
def test_crossing_just_inside_the_sweep(tmp_path, body):
    gm = 2 * math.pi * 9.5e9 * 1e-12
    figures, voids = run_deck(tmp_path / "run", ideal_header(f".param gm={gm:.6g} ro={1000 / gm:.6g}"), body)
    assert voids == []
    assert figures["ugf_mhz"] == pytest.approx(ideal_figures(gm, 1000 / gm)["ugf_mhz"], rel=0.01)


@needs_ngspice
@pytest.mark.parametrize("gm, ro", [
    (2 * math.pi * 10.5e9 * 1e-12, 1000 / (2 * math.pi * 10.5e9 * 1e-12)),
    (1e-8, 10e6),
])
def test_missing_crossing_voids_the_run(tmp_path, body, gm, ro):
    figures, voids = run_deck(tmp_path / "run", ideal_header(f".param gm={gm:.6g} ro={ro:.6g}"), body)
    assert "ugf_mhz" not in figures
    assert any("ugf_hz" in line for line in voids)


@needs_ngspice
def test_missing_cell_voids_the_run(tmp_path, body):
    figures, voids = run_deck(tmp_path / "run", [".temp 27", ".param vdd=1.2"], body)
    assert voids
    assert "ugf_mhz" not in figures


@needs_ngspice
@pytest.mark.skipif(not KIT_MODELS.is_file(), reason="needs the kit's MOS models")
def test_design_point_runs_in_the_kit(tmp_path, design_dir, body):
    header = [f".lib {KIT_MODELS} mos_tt", ".temp 27", ".param vdd=1.2", f".include {design_dir / 'ota.spice'}"]
    figures, voids = run_deck(tmp_path / "run", header, body)
    print(f"hand-written design point at tt, 27 C, 1.2 V: {figures}")
    assert voids == []
    for name in benches.BENCHES["ac"]["figures"]:
        assert math.isfinite(figures[name]), name
    assert figures["idd_ua"] > 10
