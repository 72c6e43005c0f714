"""Tests of the bench body decks"""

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
IDEAL_CMFB = CASES / "xschem" / "ideal_cmfb.spice"
TWO_POLE_OTA = CASES / "xschem" / "two_pole_ota.spice"
REJECTION_OTA = CASES / "xschem" / "rejection_ota.spice"
TANH_OTA = CASES / "xschem" / "tanh_ota.spice"
SPEC = ROOT / "specs" / "cds_column.yaml"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
SPICEINIT = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
KIT_MODELS = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
XDUT = "xdut inp inn outp outn cmc vbn ibias vdd vss ota"
XCMFB = "xcmfb outp outn vocm vbn cmc phi1 phi1b phi2 phi2b vdd vss cmfb"
PARAMETERS = [".param cload=1p", ".param iref=10u", ".param vicm=0.65", ".param vocm={vdd/2}"]
CMFB_PORTS = ["outp", "outn", "vocm", "vbn", "cmc", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]
CMFB_DIRECTIONS = {"outp": "in", "outn": "in", "vocm": "in", "vbn": "in", "cmc": "out",
                   "phi1": "in", "phi1b": "in", "phi2": "in", "phi2b": "in"}

# Each output's load from the stand-in CMFB in phi2 (Cc and Cs), and its own supply resistor
CMFB_LOAD = 0.2e-12

# Testbenches of ota and cmfb; settle holds the column and has tests of its own in tests/test_settle.py
OTA_BENCHES = [bench for bench in benches.BENCHES if "xcmfb" in benches.BENCHES[bench]["instances"]]
CMFB_RDD = 120e3

BENCH_PARAMETERS = {
    "ac": PARAMETERS,
    "loop": PARAMETERS + [".param csample=1p", ".param cfeed=1p"],
    "cmfb": PARAMETERS,
    "offset": PARAMETERS[1:],
    "cmrr": PARAMETERS,
    "psrr": PARAMETERS,
    "swing": PARAMETERS[1:],
    "noise": PARAMETERS + [".param csample=1p", ".param cfeed=1p"],
}
INSTANCES = {
    "ac": [XDUT, XCMFB],
    "loop": [XDUT, "xcmfb loadp loadn vocm vbn cmc phi1 phi1b phi2 phi2b vdd vss cmfb"],
    "cmfb": [XDUT, "xcmfb outp outn vocm vbn cmc_cmfb phi1 phi1b phi2 phi2b vdd vss cmfb"],
    "offset": [XDUT, XCMFB],
    "cmrr": [XDUT, XCMFB],
    "psrr": [XDUT, XCMFB],
    "swing": [XDUT, XCMFB],
    "noise": [XDUT, XCMFB],
}
IN_PHI1 = ["Vphi1 phi1 vss {vdd}", "Vphi1b phi1b vss 0", "Vphi2 phi2 vss 0", "Vphi2b phi2b vss {vdd}"]
IN_PHI2 = ["Vphi1 phi1 vss 0", "Vphi1b phi1b vss {vdd}", "Vphi2 phi2 vss {vdd}", "Vphi2b phi2b vss 0"]
CLOCKS = {
    "ac": IN_PHI2,
    "loop": IN_PHI2,
    "cmfb": ["Vphi1 phi1 vss {phase == 1 ? vdd : 0}", "Vphi1b phi1b vss {phase == 1 ? 0 : vdd}",
             "Vphi2 phi2 vss {phase == 2 ? vdd : 0}", "Vphi2b phi2b vss {phase == 2 ? 0 : vdd}"],
    "offset": IN_PHI1,
    "cmrr": IN_PHI2,
    "psrr": IN_PHI2,
    "swing": IN_PHI1,
    "noise": ["Vphi1 phi1 vss {phase < 3 ? vdd : 0}", "Vphi1b phi1b vss {phase < 3 ? 0 : vdd}",
              "Vphi2 phi2 vss {phase == 3 ? vdd : 0}", "Vphi2b phi2b vss {phase == 3 ? 0 : vdd}"],
}

pytestmark = pytest.mark.skipif(not PDK_ROOT, reason="needs PDK_ROOT for the kit's xschem files")
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not SPICEINIT.is_file(),
                                   reason="needs ngspice and the kit's .spiceinit")


def write_cmfb_views(folder, command):
    """Symbol and schematic of cmfb that the benches can netlist against, in the style of the cell's own."""
    # Drive cmc from one device, since xschem's check refuses an output pin that nothing drives
    design = {"cell": "cmfb", "ports": CMFB_PORTS, "directions": CMFB_DIRECTIONS,
              "devices": [{"name": "M1", "model": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "ng": 1,
                           "d": "cmc", "g": "vss", "s": "vss", "b": "vss"}]}
    (folder / "cmfb.sym").write_text(xschem.symbol_text(design))
    (folder / "cmfb.sch").write_text(xschem.schematic_text(design, command))


def write_design(folder, spec_path, command):
    print(f"writing ota and cmfb views and the body decks of {spec_path.name} into {folder}")
    xschem.write_cell(json.loads((CASES / "ota_design_point.json").read_text()), folder)
    write_cmfb_views(folder, command)
    parameters = specification.bench_parameters(specification.load(spec_path))
    for bench in OTA_BENCHES:
        benches.netlist(bench, folder, command, parameters)
    return folder


@pytest.fixture(scope="module")
def design_dir(tmp_path_factory):
    return write_design(tmp_path_factory.mktemp("design"), SPEC, "pytest tests/test_benches.py")


@pytest.fixture(scope="module")
def body(design_dir):
    return (design_dir / "benches" / "ac.spice").read_text()


@pytest.fixture(scope="module")
def decks(design_dir):
    """Body and short form of every bench."""
    folder = design_dir / "benches"
    return {bench: ((folder / f"{bench}.spice").read_text(), (folder / f"{bench}.short.spice").read_text())
            for bench in OTA_BENCHES}


@pytest.fixture(scope="module")
def other_design(tmp_path_factory):
    """Design folder of a stage with 2 pF loads, 20 uA reference, common modes of 0.5 V in and 0.55 V out, and
    1.5 pF sampling and 0.75 pF feedback capacitors."""
    data = yaml.safe_load(SPEC.read_text())
    data["stage"].update(load_pf=2.0, ibias_ua=20, vicm_v=0.5, vocm=0.55, sampling_pf=1.5, feedback_pf=0.75)
    folder = tmp_path_factory.mktemp("other")
    spec_path = folder / "other.yaml"
    spec_path.write_text(yaml.safe_dump(data))
    return write_design(folder / "design", spec_path, "pytest tests/test_benches.py other stage")


@pytest.fixture(scope="module")
def other_body(other_design):
    return (other_design / "benches" / "ac.spice").read_text()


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
    write_cmfb_views(tmp_path, "pytest tests/test_benches.py")
    with pytest.raises(xschem.XschemError, match=re.escape("uses {cload} without a .param of cload")):
        benches.netlist("ac", tmp_path)
    assert not (tmp_path / "benches" / "ac.spice").exists()
    assert not (tmp_path / "benches" / "ac.short.spice").exists()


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
    short = (design_dir / "benches" / "ac.short.spice").read_text()
    with pytest.raises(ValueError, match=re.escape(words)):
        benches.netlist("ac", design_dir, parameters=parameters)
    assert (design_dir / "benches" / "ac.spice").read_text() == before
    assert (design_dir / "benches" / "ac.short.spice").read_text() == short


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


# Every bench

def deck_lines(text):
    return text.splitlines()


@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_every_bench_has_title_instances_and_parameters(decks, bench):
    lines = deck_lines(decks[bench][0])
    count = len(BENCH_PARAMETERS[bench])
    print(f"{bench}: {lines[0]}")
    assert lines[0] == benches.BENCHES[bench]["title"]
    assert lines[0].startswith(f"* {bench} bench of ota and cmfb: ")
    assert lines[1] == f"* Netlisted by xschem from benches/{bench}.sch with: pytest tests/test_benches.py"
    assert lines[2:2 + count] == BENCH_PARAMETERS[bench]
    assert lines[2 + count] == f"**.subckt {bench}"
    assert [line for line in lines if line.startswith("x")] == INSTANCES[bench]
    assert lines[-1] == ".end"


@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_every_bench_holds_no_condition_and_no_cell(decks, bench):
    print(f"{bench}: looking for conditions and cells in the body and the short form")
    for text in decks[bench]:
        assert not re.search(r"(?im)^\s*\.(lib|temp|include|model|subckt)\b", text)
        assert not re.search(r"(?im)^\s*\.param\b.*\bvdd\s*=", text)
        assert not re.search(r"(?im)^\s*\.options?\b.*seed", text)
        assert not re.search(r"(?im)^\s*setseed\b", text)
        assert "sch_path" not in text
        assert re.search(r"(?m)^Vsupply vdd 0 \{vdd\}$", text)
        assert all("m=" not in line for line in text.splitlines() if line.startswith("x"))


@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_clocks_are_static(decks, bench):
    lines = deck_lines(decks[bench][0])
    found = [line.strip() for line in lines if line.startswith("Vphi")]
    print(f"{bench}: {found}")
    assert found == CLOCKS[bench]


def test_cmfb_bench_runs_phi1_then_phi2(decks):
    lines = deck_lines(decks["cmfb"][0])
    print(f"cmfb: {[line for line in lines if 'phase' in line or line == 'reset']}")
    assert ".param phase=1" in lines
    assert lines.index("alterparam phase=2") + 1 == lines.index("reset")
    assert lines.index("meas ac pm_phi1_deg find margin_deg at=crossover_phi1_hz") < lines.index("reset")
    assert lines.index("reset") < lines.index("meas ac pm_phi2_deg find margin_deg at=crossover_phi2_hz")


@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_every_bench_prints_its_figures(decks, bench):
    text = decks[bench][0]
    print(f"{bench}: {', '.join(benches.BENCHES[bench]['figures'])}")
    for figure in benches.BENCHES[bench]["figures"]:
        assert re.search(rf"(?m)^(print {figure}|meas (ac|op|dc) {figure} )", text), figure


@pytest.mark.parametrize("bench, wanted", [
    ("ac", [".param cload=2p", ".param iref=20u", ".param vicm=0.5", ".param vocm=0.55"]),
    ("loop", [".param cload=2p", ".param iref=20u", ".param vicm=0.5", ".param vocm=0.55", ".param csample=1.5p",
              ".param cfeed=0.75p"]),
    ("cmfb", [".param cload=2p", ".param iref=20u", ".param vicm=0.5", ".param vocm=0.55"]),
    ("offset", [".param iref=20u", ".param vicm=0.5", ".param vocm=0.55"]),
    ("cmrr", [".param cload=2p", ".param iref=20u", ".param vicm=0.5", ".param vocm=0.55"]),
    ("psrr", [".param cload=2p", ".param iref=20u", ".param vicm=0.5", ".param vocm=0.55"]),
    ("swing", [".param iref=20u", ".param vicm=0.5", ".param vocm=0.55"]),
    ("noise", [".param cload=2p", ".param iref=20u", ".param vicm=0.5", ".param vocm=0.55", ".param csample=1.5p",
               ".param cfeed=0.75p"]),
])
def test_every_bench_follows_the_specification(other_design, bench, wanted):
    for name in (f"{bench}.spice", f"{bench}.short.spice"):
        text = (other_design / "benches" / name).read_text()
        found = [line.strip() for line in re.findall(r"(?im)^\s*\.param\b.*$", text)]
        print(f"other stage, {name}: {found}")
        assert found[:len(wanted)] == wanted
        own = {"cmfb": [".param phase=1"], "noise": [".param phase=1 switch_rc=10n transfer=0"]}
        assert found[len(wanted):] == own.get(bench, [])
        benches.check_body(text, bench)


def test_loop_network_takes_the_stage(decks):
    lines = deck_lines(decks["loop"][0])
    print(f"loop: {len(lines)} lines")
    for line in ("Csp inp bottom {csample}", "Csn inn bottom {csample}", "Cfp loadn inp {cfeed}",
                 "Cfn loadp inn {cfeed}", "Cloadp loadp vss {cload}", "Cloadn loadn vss {cload}",
                 "Vinjp outp loadp dc 0 ac 1", "Vinjn outn loadn dc 0 ac 1 180", "Iinjp vss loadp dc 0 ac 0",
                 "Iinjn vss loadn dc 0 ac 0 180", "Lbottom bottom vss 1T", "Lcm cmset cmc 1T"):
        assert any(text.startswith(line) for text in lines), line


def test_cmfb_probe_breaks_cmc_between_the_cells(decks):
    lines = deck_lines(decks["cmfb"][0])
    print(f"cmfb: {len(lines)} lines")
    for line in ("Vprobe cmc_cmfb cmc dc 0 ac 1", "Iprobe vss cmc dc 0 ac 0", "Cloadp outp vss {cload}",
                 "Cloadn outn vss {cload}", "Cinp inp vss 1 ", "Cinn inn vss 1 ", "Lcm cmset cmc 1T"):
        assert any(text.startswith(line) for text in lines), line


def test_cmrr_drives_the_common_mode_through_its_own_source(decks):
    lines = deck_lines(decks["cmrr"][0])
    print(f"cmrr: {len(lines)} lines")
    for line in ("Vacp acp cmac dc 0 ac 0.5", "Vacn acn cmac dc 0 ac 0.5 180", "Vcmac cmac vss dc 0 ac 0",
                 "Cinp acp inp 1 ", "Cinn acn inn 1 ", "Lfbp fbp inp 1T", "Lfbn fbn inn 1T", "Lcm cmset cmc 1T",
                 "Cloadp outp vss {cload}", "Cloadn outn vss {cload}", "ac lin 1 1k 1k", "alter @vacp[acmag] = 0",
                 "alter @vacn[acmag] = 0", "alter @vcmac[acmag] = 1"):
        assert any(text.startswith(line) for text in lines), line
    assert lines.count("ac lin 1 1k 1k") == 2
    assert lines.index("alter @vcmac[acmag] = 1") < lines.index("ac lin 1 1k 1k", lines.index("print gain_1k_db"))


def test_psrr_drives_vdd_through_the_supply(decks):
    lines = deck_lines(decks["psrr"][0])
    print(f"psrr: {len(lines)} lines")
    for line in ("Vsupply vdd 0 {vdd}", "Vacp acp vss dc 0 ac 0.5", "Vacn acn vss dc 0 ac 0.5 180", "Cinp acp inp 1 ",
                 "Cinn acn inn 1 ", "Lcm cmset cmc 1T", "Cloadp outp vss {cload}", "ac lin 1 1k 1k",
                 "alter @vacp[acmag] = 0", "alter @vacn[acmag] = 0", "alter @vsupply[acmag] = 1"):
        assert any(text.startswith(line) for text in lines), line
    assert lines.count("ac lin 1 1k 1k") == 2
    assert lines.index("alter @vsupply[acmag] = 1") < lines.index("ac lin 1 1k 1k", lines.index("print gain_1k_db"))


def test_swing_servo_sets_the_output(decks):
    text = decks["swing"][0]
    print("swing: servo and sweep")
    assert "Vtarget target vss dc 0" in text
    assert "Bfbp inp vss V = {vicm} + (v(target) - v(outp) + v(outn))/2" in text
    assert "Bfbn inn vss V = {vicm} - (v(target) - v(outp) + v(outn))/2" in text
    assert "Lcm cmset cmc 1T" in text
    assert re.findall(r"(?m)^dc .*$", text) == ["dc vtarget -1.5 1.5 5m"]
    assert "let gain = deriv(vod)/deriv(vid)" in text


@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_short_form(decks, bench):
    body, short = decks[bench]
    points = benches.BENCHES[bench]["short_points"]
    body_lines, short_lines = deck_lines(body), deck_lines(short)
    print(f"{bench}: {short_lines[0]}")
    assert short_lines[0].startswith(body_lines[0] + " (short form")
    assert len(short_lines) == len(body_lines)
    changed = [(old, new) for old, new in zip(body_lines[1:], short_lines[1:]) if old != new]
    if points is None:
        assert changed == []
        return
    assert changed
    sweep = r"noise v\(\S+\) vnoise dec" if bench == "noise" else "ac dec"
    for old, new in changed:
        assert re.fullmatch(rf"{sweep} \d+ \S+ \S+", old)
        assert new == re.sub(rf"^({sweep}) \d+", rf"\g<1> {points}", old)
        assert int(old.split()[-3]) > points
    assert len(changed) == len(re.findall(rf"(?m)^{sweep} ", body))
    benches.check_body(short, bench)


@pytest.mark.parametrize("text, words", [
    ("* title\n.control\nop\n.endc\n.end\n", "no 'ac dec' line to shorten"),
    ("* title\n.control\nac dec 20 1k 10G\n.endc\n.end\n",
     "runs 20 AC points per decade, not more than the short form's 20"),
    ("* title\n.control\nac dec 50 1k 10G\nac dec 19 1k 10G\n.endc\n.end\n", "runs 19 AC points per decade"),
])
def test_short_form_refuses_a_body_it_cannot_shorten(text, words):
    print(f"shortening {text.splitlines()[2:-2]}")
    with pytest.raises(xschem.XschemError, match=re.escape(words)):
        benches.short_form(text, "loop")


def test_short_form_of_offset_changes_only_the_title():
    print("shortening an offset body")
    assert benches.short_form("* offset title\nop\n.end\n", "offset") == "* offset title (short form)\nop\n.end\n"


@pytest.mark.parametrize("bench, edit, words", [
    ("loop", lambda text: text.replace(".param csample=1p\n", ""), "uses {csample} without a .param of csample"),
    ("loop", lambda text: text.replace(".param cfeed=1p\n", ""), "uses {cfeed} without a .param of cfeed"),
    ("loop", lambda text: text.replace("{cfeed}", "1p"), "never uses {cfeed}"),
    ("ac", lambda text: text.replace(".param cload=1p\n", ".param cload=1p\n.param csample=1p\n"),
     "sets csample, which bench ac does not use"),
    ("offset", lambda text: text.replace(".param iref=10u\n", ".param cload=1p\n.param iref=10u\n"),
     "sets cload, which bench offset does not use"),
    ("cmfb", lambda text: text.replace(".param cload=1p\n", ".param cload=1p\n.param cfeed=1p\n"),
     "sets cfeed, which bench cmfb does not use"),
    ("cmfb", lambda text: text.replace("print pm_deg\n", ""), "never prints pm_deg"),
    ("cmfb", lambda text: text.replace("meas ac pm_phi2_deg", "meas ac pm_two_deg"), "never prints pm_phi2_deg"),
    ("loop", lambda text: text.replace("print crossover_mhz\n", ""), "never prints crossover_mhz"),
    ("offset", lambda text: text.replace("print vos_mv\n", "print vos\n"), "never prints vos_mv"),
    ("loop", lambda text: text.replace("xcmfb loadp loadn", "xcmfb outp outn"), "reads"),
    ("cmfb", lambda text: text.replace("cmc_cmfb phi1", "cmc phi1"), "reads"),
    ("offset", lambda text: text.replace("vbn cmc phi1 phi1b phi2 phi2b", "vbn cmc phi2 phi2b phi1 phi1b"), "reads"),
    ("ac", lambda text: text.replace(XCMFB, ""), "holds 0 instances named xcmfb"),
    ("ac", lambda text: text.replace(XCMFB, XCMFB + "\n" + XCMFB), "holds 2 instances named xcmfb"),
    ("offset", lambda text: text.replace(XCMFB, XCMFB + " m=2"), "carries m="),
    ("loop", lambda text: before_end(text, ".subckt cmfb a b\n.ends"), "still defines cmfb"),
    ("cmfb", lambda text: text.replace("Vsupply vdd 0 {vdd}", "Vsupply vdd 0 1.2"), "from {vdd}"),
    ("offset", lambda text: text.replace("**.subckt offset", ".option seed=12"), "an .option seed"),
    ("offset", lambda text: text.replace("**.subckt offset", ".lib cornerMOSlv.lib mos_tt_mismatch"), "a .lib line"),
    ("loop", lambda text: text.rsplit(".end", 1)[0], "cut off"),
    ("cmrr", lambda text: text.replace("print cmrr_db\n", ""), "never prints cmrr_db"),
    ("psrr", lambda text: text.replace("print psrr_db\n", "print psrr\n"), "never prints psrr_db"),
    ("swing", lambda text: text.replace("meas dc swing_low_v", "meas dc swing_low"), "never prints swing_low_v"),
    ("swing", lambda text: text.replace(".param iref=10u\n", ".param cload=1p\n.param iref=10u\n"),
     "sets cload, which bench swing does not use"),
    ("psrr", lambda text: text.replace("Vsupply vdd 0 {vdd}", "Vsupply vdd 0 1.2"), "from {vdd}"),
    ("cmrr", lambda text: text.replace("**.subckt cmrr", ".option seed=12"), "an .option seed"),
    ("swing", lambda text: text.replace(XCMFB, XCMFB + " m=2"), "carries m="),
])
def test_check_body_rejects_in_every_bench(decks, bench, edit, words):
    print(f"{bench}: expecting '{words}'")
    for text in decks[bench]:
        changed = edit(text)
        assert changed != text
        with pytest.raises(xschem.XschemError, match=re.escape(words)):
            benches.check_body(changed, bench)


@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_check_body_accepts_every_bench(decks, bench):
    print(f"{bench}: checking the body and the short form")
    for text in decks[bench]:
        benches.check_body(text, bench)


def test_missing_cmfb_symbol_fails(tmp_path):
    print("netlisting the loop bench without cmfb views")
    xschem.write_cell(json.loads((CASES / "ota_design_point.json").read_text()), tmp_path)
    parameters = specification.bench_parameters(specification.load(SPEC))
    with pytest.raises(ValueError, match="has no cmfb.sym"):
        benches.netlist("loop", tmp_path, parameters=parameters)
    assert not (tmp_path / "benches" / "loop.spice").exists()


def test_netlist_writes_no_deck_of_a_failing_bench(tmp_path, monkeypatch, design_dir):
    print("netlisting a loop schematic whose control block lost its AC sweeps")
    schematic = (benches.BENCH_FOLDER / "loop.sch").read_text()
    assert schematic.count("ac dec 50 1k 10G") == 2
    (tmp_path / "loop.sch").write_text(schematic.replace("ac dec 50 1k 10G", "op"))
    monkeypatch.setattr(benches, "BENCH_FOLDER", tmp_path)
    before = [(design_dir / "benches" / name).read_text() for name in ("loop.spice", "loop.short.spice")]
    parameters = specification.bench_parameters(specification.load(SPEC))
    with pytest.raises(xschem.XschemError, match=re.escape("no 'ac dec' line to shorten")):
        benches.netlist("loop", design_dir, parameters=parameters)
    assert [(design_dir / "benches" / name).read_text() for name in ("loop.spice", "loop.short.spice")] == before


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


def ideal_header(*overrides, ota=IDEAL_OTA):
    return [".temp 27", ".param vdd=1.2", f".include {ota}", f".include {IDEAL_CMFB}", *overrides]


def ideal_figures(gm, ro, cload=1e-12, vdd=1.2, rdd=12e3, iref=10e-6):
    """Hand calculation of the ac figures of the one-pole ideal OTA with the ideal CMFB in phi2."""
    gain = gm * ro
    pole = 1 / (2 * math.pi * ro * (cload + CMFB_LOAD))
    return {
        "gain_db": 20 * math.log10(gain / math.sqrt(1 + (10 / pole) ** 2)),
        "ugf_mhz": pole * math.sqrt(gain ** 2 - 1) / 1e6,
        "idd_ua": (vdd / rdd + iref + vdd / CMFB_RDD) * 1e6,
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
    figures, voids = run_deck(tmp_path / "run", [".temp 27", ".param vdd=1.32", f".include {IDEAL_OTA}",
                                                 f".include {IDEAL_CMFB}"], body)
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
    gm = 2 * math.pi * 9.5e9 * (1e-12 + CMFB_LOAD)
    figures, voids = run_deck(tmp_path / "run", ideal_header(f".param gm={gm:.6g} ro={1000 / gm:.6g}"), body)
    assert voids == []
    assert figures["ugf_mhz"] == pytest.approx(ideal_figures(gm, 1000 / gm)["ugf_mhz"], rel=0.01)


@needs_ngspice
@pytest.mark.parametrize("gm, ro", [
    (2 * math.pi * 10.5e9 * (1e-12 + CMFB_LOAD), 1000 / (2 * math.pi * 10.5e9 * (1e-12 + CMFB_LOAD))),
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
    header = [f".lib {KIT_MODELS} mos_tt", ".temp 27", ".param vdd=1.2", f".include {design_dir / 'ota.spice'}",
              f".include {IDEAL_CMFB}"]
    figures, voids = run_deck(tmp_path / "run", header, body)
    print(f"hand-written design point with the ideal CMFB at tt, 27 C, 1.2 V: {figures}")
    assert voids == []
    for name in benches.BENCHES["ac"]["figures"]:
        assert math.isfinite(figures[name]), name
    assert figures["idd_ua"] > 10


# Every bench on the stand-ins

def stand_in(bench):
    if bench == "swing":
        return TANH_OTA
    return TWO_POLE_OTA if bench in ("loop", "cmfb") else IDEAL_OTA


@needs_ngspice
@pytest.mark.parametrize("form", [0, 1], ids=["body", "short"])
@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_every_bench_runs_on_the_stand_ins(tmp_path, decks, bench, form):
    figures, voids = run_deck(tmp_path / "run", ideal_header(ota=stand_in(bench)), decks[bench][form])
    print(f"{bench}, {('body', 'short form')[form]}, on {stand_in(bench).name}: {figures}")
    assert voids == []
    for name in benches.BENCHES[bench]["figures"]:
        assert math.isfinite(figures[name]), name


@needs_ngspice
@pytest.mark.parametrize("vos", [1e-3, -2e-3])
def test_offset_is_signed(tmp_path, decks, vos):
    # The ideal OTA acts on v(inp) + vos, with a differential gain of gm*ro = 1000
    figures, voids = run_deck(tmp_path / "run", ideal_header(f".param vos={vos:g}"), decks["offset"][0])
    wanted = vos * 1e3 * 1000 / 1001
    print(f"offset of {vos * 1e3:g} mV: printed {figures.get('vos_mv')} mV, hand {wanted:.6g} mV")
    assert voids == []
    assert figures["vos_mv"] == pytest.approx(wanted, abs=1e-4)


@needs_ngspice
@pytest.mark.parametrize("missing", ["ota", "cmfb"])
@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_missing_cell_voids_every_bench(tmp_path, decks, bench, missing):
    kept = IDEAL_CMFB if missing == "ota" else stand_in(bench)
    figures, voids = run_deck(tmp_path / "run", [".temp 27", ".param vdd=1.2", f".include {kept}"], decks[bench][1])
    print(f"{bench} without {missing}: {voids[:1]}")
    assert voids
    assert not set(figures) & set(benches.BENCHES[bench]["figures"])


@needs_ngspice
@pytest.mark.skipif(not KIT_MODELS.is_file(), reason="needs the kit's MOS models")
@pytest.mark.parametrize("bench", ["loop", "cmfb", "offset", "cmrr", "psrr", "swing"])
def test_every_bench_runs_in_the_kit(tmp_path, design_dir, decks, bench):
    header = [f".lib {KIT_MODELS} mos_tt", ".temp 27", ".param vdd=1.2", f".include {design_dir / 'ota.spice'}",
              f".include {IDEAL_CMFB}"]
    figures, voids = run_deck(tmp_path / "run", header, decks[bench][1])
    print(f"{bench}: hand-written design point with the ideal CMFB at tt, 27 C, 1.2 V: {figures}")
    assert voids == []
    for name in benches.BENCHES[bench]["figures"]:
        assert math.isfinite(figures[name]), name


# Rejection benches on a stand-in

# How close cmrr_db and psrr_db must come to the closed form; a factor of 2 is 6 dB
REJECTION_BOUND_DB = 0.05
GAIN_1K_BOUND_DB = 0.01

# A pole near 1 kHz, so a run at another frequency reads another gain
REJECTION = {"gm": 100e-6, "ro": 100e6}


def rejection_header(values):
    return ideal_header(".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items()),
                        ota=REJECTION_OTA)


def rejection_figures(gm, ro, gcd=0.0, gdd=0.0, cload=1e-12):
    """Hand calculation of the cmrr and psrr figures of the rejection stand-in with the ideal CMFB in phi2."""
    pole = 1 / (2 * math.pi * ro * (cload + CMFB_LOAD))
    gain = gm * ro / math.sqrt(1 + (1e3 / pole) ** 2)
    return {"gain_1k_db": 20 * math.log10(gain),
            "cmrr_db": min(200.0, 20 * math.log10(gm / abs(gcd))) if gcd else 200.0,
            "psrr_db": min(200.0, 20 * math.log10(gm / abs(gdd))) if gdd else 200.0}


def rejection(decibels):
    """Transconductance of a conversion path that gives the stand-in the rejection asked for."""
    return REJECTION["gm"] * 10 ** (-decibels / 20)


REJECTION_CASES = {
    "common_mode_80_supply_70": {"gcd": rejection(80), "gdd": rejection(70)},
    "common_mode_70_supply_80": {"gcd": rejection(70), "gdd": rejection(80)},
    "negative_sense": {"gcd": -rejection(66), "gdd": -rejection(75)},
    "no_mismatch": {"gcd": 0.0, "gdd": 0.0},
    "just_inside_the_cap": {"gcd": rejection(190), "gdd": rejection(190)},
    "past_the_cap": {"gcd": rejection(210), "gdd": rejection(210)},
    "common_mode_above_the_difference": {"gcd": 2 * REJECTION["gm"], "gdd": 2 * REJECTION["gm"]},
}


@needs_ngspice
@pytest.mark.parametrize("form", [0, 1], ids=["body", "short"])
@pytest.mark.parametrize("case", list(REJECTION_CASES))
@pytest.mark.parametrize("bench", ["cmrr", "psrr"])
def test_rejection_matches_the_closed_form(tmp_path, decks, bench, case, form):
    values = {**REJECTION, **REJECTION_CASES[case]}
    wanted = rejection_figures(**values)
    figures, voids = run_deck(tmp_path / "run", rejection_header(values), decks[bench][form])
    name = f"{bench}_db"
    print(f"{bench} {case}, {('body', 'short form')[form]}: printed {figures.get(name)} dB at "
          f"{figures.get('gain_1k_db')} dB, hand {wanted[name]:.4f} dB at {wanted['gain_1k_db']:.4f} dB")
    assert voids == []
    assert abs(figures[name] - wanted[name]) <= REJECTION_BOUND_DB
    assert abs(figures["gain_1k_db"] - wanted["gain_1k_db"]) <= GAIN_1K_BOUND_DB


def test_rejection_bounds_catch_a_factor_of_two():
    values = {**REJECTION, **REJECTION_CASES["common_mode_80_supply_70"]}
    wanted = rejection_figures(**values)
    halved = rejection_figures(values["gm"] / 2, values["ro"], values["gcd"], values["gdd"])
    at_10_hz = 20 * math.log10(values["gm"] * values["ro"] / math.sqrt(
        1 + (10 * 2 * math.pi * values["ro"] * (1e-12 + CMFB_LOAD)) ** 2))
    print(f"cmrr {wanted['cmrr_db']:.3f} dB, with half the gain {halved['cmrr_db']:.3f} dB; gain at 1 kHz "
          f"{wanted['gain_1k_db']:.3f} dB, at 10 Hz {at_10_hz:.3f} dB")
    assert abs(halved["cmrr_db"] - wanted["cmrr_db"]) > 100 * REJECTION_BOUND_DB
    assert abs(halved["psrr_db"] - wanted["psrr_db"]) > 100 * REJECTION_BOUND_DB
    assert abs(at_10_hz - wanted["gain_1k_db"]) > 100 * GAIN_1K_BOUND_DB


@needs_ngspice
@pytest.mark.parametrize("gain", [0.95, 1.05], ids=["below_one", "above_one"])
@pytest.mark.parametrize("bench", ["cmrr", "psrr"])
def test_differential_gain_near_one(tmp_path, decks, bench, gain):
    # Scale gm so that the gain at 1 kHz is the one asked for
    attenuation = 10 ** (rejection_figures(**REJECTION)["gain_1k_db"] / 20) / (REJECTION["gm"] * REJECTION["ro"])
    gm = gain / (REJECTION["ro"] * attenuation)
    values = {"gm": gm, "ro": REJECTION["ro"], "gcd": gm * 1e-3, "gdd": gm * 1e-3}
    figures, voids = run_deck(tmp_path / "run", rejection_header(values), decks[bench][1])
    print(f"{bench} with a gain of {gain} at 1 kHz: {figures}, {voids[:1]}")
    assert figures["gain_1k_db"] == pytest.approx(20 * math.log10(gain), abs=GAIN_1K_BOUND_DB)
    if gain < 1:
        assert any("differential gain at 1 kHz is below 1" in line for line in voids)
        assert f"{bench}_db" not in figures
    else:
        assert voids == []
        assert figures[f"{bench}_db"] == pytest.approx(60, abs=REJECTION_BOUND_DB)


@needs_ngspice
@pytest.mark.parametrize("bench, old, new", [
    ("cmrr", "alter @vcmac[acmag] = 1\n", ""),
    ("cmrr", "alter @vacn[acmag] = 0\n", ""),
    ("cmrr", "Vacp acp cmac dc 0 ac 0.5", "Vacp acp vss dc 0 ac 0.5"),
    ("psrr", "alter @vsupply[acmag] = 1\n", ""),
    ("psrr", "alter @vacp[acmag] = 0\n", ""),
    ("cmrr", "ac lin 1 1k 1k\nlet cm_gain", "ac lin 1 10 10\nlet cm_gain"),
    ("psrr", "let gain_1k = {$differential_run}.gain_1k\n", ""),
], ids=["no_common_mode", "difference_left_on", "common_mode_on_one_side", "no_supply", "difference_left_on_psrr",
        "common_mode_at_10_hz", "gain_of_the_wrong_run"])
def test_wrong_rejection_bench_misses_the_bound(tmp_path, decks, bench, old, new):
    values = {**REJECTION, **REJECTION_CASES["common_mode_80_supply_70"]}
    wanted = rejection_figures(**values)[f"{bench}_db"]
    body = decks[bench][0]
    assert body.count(old) == 1
    figures, voids = run_deck(tmp_path / "run", rejection_header(values), body.replace(old, new))
    name = f"{bench}_db"
    print(f"{bench} with '{old.strip()}' changed: {figures.get(name)} dB against {wanted:.3f} dB, {voids[:1]}")
    assert voids or abs(figures[name] - wanted) > REJECTION_BOUND_DB
