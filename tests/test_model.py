# Verilog-A model tests

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from mika_sizer import model, ngspice
from mika_sizer.model import ModelError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "model"
RUN = CASES / "run"
DESIGN = CASES / "design"

# The repository ignores *.log, so the loop bench's log is kept under another name and put in place at test time
LOOP_LOG = CASES / "loop_tt_run.txt"

# The stand-in ota of tests/cases/model/run/netlists/ota.spice
STAND_IN_GAIN = 1000.0
STAND_IN_GM = 1e-3
STAND_IN_POLE2 = 300e6

REFERENCE = {"gain_db": 60.0, "ugf_mhz": 100.0, "sense_deg": -0.01, "phase_ugf_deg": -105.0, "idd_ua": 110.0}


def copy_case(folder):
    """The run and design folders of the case, laid out in FOLDER as the sign-off run leaves them."""
    run, design = folder / "run", folder / "design"
    shutil.copytree(RUN, run)
    shutil.copytree(DESIGN, design)
    log = run / "spec" / "loop" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    shutil.copyfile(LOOP_LOG, log)
    return run, design


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    return copy_case(tmp_path_factory.mktemp("case"))


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path} exactly once"
    path.write_text(text.replace(old, new))


def figures(gain_ratio=1.0, ugf_ratio=1.0, sense_deg=-0.01):
    found = dict(REFERENCE)
    found["gain_db"] = REFERENCE["gain_db"] + 20 * math.log10(gain_ratio)
    found["ugf_mhz"] = REFERENCE["ugf_mhz"] * ugf_ratio
    found["sense_deg"] = sense_deg
    return found


# Parameters

def test_parameters_of_the_case(case):
    print("parameters of tests/cases/model")
    params = model.parameters(*case)
    assert params["gain"] == pytest.approx(STAND_IN_GAIN)
    assert params["pole2"] == pytest.approx(STAND_IN_POLE2, rel=1e-5)
    assert params["gm"] == pytest.approx(STAND_IN_GM, rel=1e-3)
    assert params["vos"] == pytest.approx(1.5e-3)
    assert params["idd"] == pytest.approx(100e-6)
    assert params["ribias"] == pytest.approx(30e3)
    assert params["vbn_v"] == pytest.approx(0.3)
    assert params["figures"]["offset_samples"] == 40

    # Check that the gain is 6 dB down at the swing's end
    slope = 1 - (0.5 / params["vlim"]) ** 2
    assert 20 * math.log10(slope) == pytest.approx(-6.0)


def _values(run):
    return run / "spec" / "values.csv"


def _loop_log(run):
    return run / "spec" / "loop" / "tt" / "run.log"


MISSING_FILES = {
    "values.csv": (lambda run: _values(run), lambda run, design: model.parameters(run, design)),
    "loop log": (lambda run: _loop_log(run), lambda run, design: model.parameters(run, design)),
    "report.json": (lambda run: run / "report.json", lambda run, design: model.run_identity(run)),
    "ac deck": (lambda run: run / "spec" / "ac" / "tt" / "run.sp", lambda run, design: model.run_header(run)),
    "extracted ota": (lambda run: run / "netlists" / "ota.spice", lambda run, design: model.extracted_cells(run)),
    "extracted cmfb": (lambda run: run / "netlists" / "cmfb.spice", lambda run, design: model.extracted_cells(run)),
}


@pytest.mark.parametrize("name", list(MISSING_FILES))
def test_missing_file_fails(tmp_path, name):
    print(f"missing {name}")
    run, design = copy_case(tmp_path)
    path, read = MISSING_FILES[name]
    path(run).unlink()
    with pytest.raises(ModelError, match="is missing"):
        read(run, design)


@pytest.mark.parametrize("name", ["design.json", "ac.spice"])
def test_missing_design_file_fails(tmp_path, name):
    print(f"missing {name}")
    run, design = copy_case(tmp_path)
    if name == "design.json":
        (design / name).unlink()
        with pytest.raises(ModelError, match="is missing"):
            model.parameters(run, design)
    else:
        (design / "benches" / name).unlink()
        with pytest.raises(ModelError, match="is missing"):
            model.ac_body(design)



@pytest.mark.parametrize("verdict, expected", [("PASS", "SIGNOFF PASS"), ("SIGNOFF FAIL", "SIGNOFF FAIL"),
                                               ("OPEN", "SIGNOFF OPEN"), ("MAYBE", None), ("", None), (None, None),
                                               (3, None)])
def test_run_verdict(tmp_path, verdict, expected):
    print(f"report.json with the verdict {verdict!r}")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": verdict}))
    if expected is None:
        with pytest.raises(ModelError, match="no verdict of signoff"):
            model.run_identity(tmp_path)
    else:
        assert model.run_identity(tmp_path)["verdict"] == expected


def test_garbled_report_fails(tmp_path):
    print("report.json that is not JSON")
    (tmp_path / "report.json").write_text('{"verdict": "PASS"')
    with pytest.raises(ModelError, match="not a JSON report"):
        model.run_identity(tmp_path)

MISSING_FIGURES = {
    "unity_gain_frequency at tt": ("values.csv", "unity_gain_frequency,tt,100.61,MHz,layout\n", "",
                                   "unity_gain_frequency at tt is missing"),
    "offset_sigma": ("values.csv", 'offset_sigma,"tt, sigma of 40 samples",1.5,mV,layout\n', "",
                     "no single sigma of offset_sigma"),
    "output_swing at tt": ("values.csv", "output_swing,tt,1.0,Vpp,layout\n", "", "output_swing at tt is missing"),
    "crossover_mhz": ("loop", "crossover_mhz = 3.0000000000e+01\n", "", "figure crossover_mhz is missing"),
    "vbn": ("design", '"vbn": 0.3, ', "", "predictions.tt.volts.vbn is missing"),
}


def _path_of(kind, run, design):
    return {"values.csv": _values(run), "loop": _loop_log(run), "design": design / "design.json"}[kind]


@pytest.mark.parametrize("name", list(MISSING_FIGURES))
def test_missing_figure_fails(tmp_path, name):
    print(f"missing figure {name}")
    run, design = copy_case(tmp_path)
    kind, old, new, words = MISSING_FIGURES[name]
    edit(_path_of(kind, run, design), old, new)
    with pytest.raises(ModelError, match=re.escape(words)):
        model.parameters(run, design)


GARBLED = {
    "gain value": ("values.csv", "dc_gain,tt,60,", "dc_gain,tt,6O,", "is not a number"),
    "short line": ("values.csv", "supply_current,tt,110,uA,layout", "supply_current,tt,110,uA", "4 fields"),
    "far corner line": ("values.csv", "output_swing,ss,0.85,Vpp,layout", "output_swing,ss,0.85,Vpp,layout,x",
                        "6 fields"),
    "header": ("values.csv", "row,where,value,unit,netlist", "row,where,value,netlist", "the first line"),
    "phase margin": ("loop", "pm_deg              =  8.428941e+01", "pm_deg              =  8.4289x1e+01",
                     "figure pm_deg is garbled"),
    "design value": ("design", '"ibias": 0.3', '"ibias": "0.3 V"', "predictions.tt.volts.ibias is '0.3 V'"),
    "design text": ("design", '"cell": "ota",', '"cell": "ota"', "not a JSON design point"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_line_fails(tmp_path, name):
    print(f"garbled {name}")
    run, design = copy_case(tmp_path)
    kind, old, new, words = GARBLED[name]
    edit(_path_of(kind, run, design), old, new)
    with pytest.raises(ModelError, match=re.escape(words)):
        model.parameters(run, design)


def test_figure_of_the_schematic_fails(tmp_path):
    print("dc_gain measured on the schematic")
    run, design = copy_case(tmp_path)
    edit(_values(run), "dc_gain,tt,60,dB,layout", "dc_gain,tt,60,dB,schematic")
    with pytest.raises(ModelError, match="measured on the schematic"):
        model.parameters(run, design)


def test_figure_given_twice_fails(tmp_path):
    print("dc_gain at tt given twice")
    run, design = copy_case(tmp_path)
    edit(_values(run), "dc_gain,tt,60,dB,layout\n", "dc_gain,tt,60,dB,layout\ndc_gain,tt,61,dB,layout\n")
    with pytest.raises(ModelError, match="given twice"):
        model.parameters(run, design)


@pytest.mark.parametrize("margin", ["9.000000e+01", "9.500000e+01", "0.000000e+00"])
def test_margin_without_second_pole_fails(tmp_path, margin):
    print(f"phase margin {margin} deg")
    run, design = copy_case(tmp_path)
    edit(_loop_log(run), "8.428941e+01", margin)
    with pytest.raises(ModelError, match="gives no second pole"):
        model.parameters(run, design)


def test_header_without_cells_line_fails(tmp_path):
    print("ac deck without its cells line")
    run, _ = copy_case(tmp_path)
    edit(run / "spec" / "ac" / "tt" / "run.sp", ".include cells.spice\n", "")
    with pytest.raises(ModelError, match="cells.spice"):
        model.run_header(run)


def test_body_without_the_ota_fails(tmp_path):
    print("ac body without xdut")
    _, design = copy_case(tmp_path)
    edit(design / "benches" / "ac.spice", "xdut inp inn outp outn cmc vbn ibias vdd vss ota\n", "")
    with pytest.raises(ModelError, match="no instance of ota on its ports"):
        model.ac_body(design)


def test_extracted_ota_with_other_ports_fails(tmp_path):
    print("extracted ota with its ports in another order")
    run, _ = copy_case(tmp_path)
    edit(run / "netlists" / "ota.spice", ".subckt ota inp inn outp", ".subckt ota inn inp outp")
    with pytest.raises(ModelError, match="no .subckt ota inp inn"):
        model.extracted_cells(run)


# Comparison

@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_gain_bound(ratio, passed):
    print(f"model gain {ratio} times the extracted")
    result = model.compare(figures(), figures(gain_ratio=ratio))
    assert result["passed"] is passed
    assert result["failed"]["gain"] is not passed
    assert not result["failed"]["ugf"]
    assert result["gain_error"] == pytest.approx(ratio - 1)


@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_ugf_bound(ratio, passed):
    print(f"model UGF {ratio} times the extracted")
    result = model.compare(figures(), figures(ugf_ratio=ratio))
    assert result["passed"] is passed
    assert result["failed"]["ugf"] is not passed
    assert not result["failed"]["gain"]


@pytest.mark.parametrize("extracted, candidate, passed", [
    (-0.01, -0.02, True),
    (-0.01, 359.9, True),
    (-0.01, 179.9, False),
    (-179.9, 0.1, False),
    (180.1, -179.8, True),
    (-0.01, 90.0, False),
    (-90.0, -0.01, False),
])
def test_sense(extracted, candidate, passed):
    print(f"phase {extracted} deg extracted, {candidate} deg model")
    result = model.compare(figures(sense_deg=extracted), figures(sense_deg=candidate))
    assert result["passed"] is passed
    assert result["failed"]["sense"] is not passed


@pytest.mark.parametrize("phase, expected", [(0, 1), (45, 1), (-45, 1), (46, None), (134, None), (135, -1),
                                             (-180, -1), (360, 1), (-315, 1)])
def test_sense_of_phase(phase, expected):
    assert model.sense(phase) == expected


@pytest.mark.parametrize("name, value", [("gain_db", math.nan), ("ugf_mhz", None), ("sense_deg", "0"),
                                         ("ugf_mhz", 0.0)])
def test_garbled_figure_fails(name, value):
    print(f"model figure {name} = {value!r}")
    candidate = figures()
    candidate[name] = value
    with pytest.raises(ModelError):
        model.compare(figures(), candidate)
    with pytest.raises(ModelError):
        model.compare(candidate, figures())


# Compiled model in ngspice

@pytest.fixture(scope="module")
def compiled(tmp_path_factory, case):
    """The model text of the case, and the model compiled from it."""
    folder = tmp_path_factory.mktemp("model")
    run, design = case
    text = model.model_text(model.parameters(run, design), run, design, model.run_identity(run))
    va = folder / "ota.va"
    va.write_text(text)
    print(f"compiling {va}")
    return text, model.compile_model(va, folder / "ota.osdi")


def _bench():
    cells = model.extracted_cells(RUN)
    return cells["cmfb"], model.run_header(RUN), model.ac_body(DESIGN)


def _compiled_copy(folder, text):
    folder.mkdir()
    (folder / "ota.va").write_text(text)
    return model.compile_model(folder / "ota.va", folder / "ota.osdi")


def test_model_against_itself_passes(compiled, tmp_path):
    print("model against itself")
    _, osdi = compiled
    extracted, candidate, result = model.check(model.wrapper(osdi, "reference"), model.wrapper(osdi), *_bench(),
                                               tmp_path)
    print(f"  gain {result['gain_error']:+.3%}, UGF {result['ugf_error']:+.3%}")
    assert result["passed"], result["failures"]
    assert extracted["gain_db"] == pytest.approx(candidate["gain_db"], abs=1e-6)
    assert extracted["gain_db"] == pytest.approx(60.0, abs=0.01)


def test_model_with_doubled_gain_fails(compiled, tmp_path):
    print("model against a copy with doubled gain")
    text, osdi = compiled
    match = re.search(r"parameter real gain = (\S+) ", text)
    doubled = text.replace(match.group(0), f"parameter real gain = {2 * float(match.group(1)):.7g} ")
    copy = _compiled_copy(tmp_path / "doubled", doubled)
    _, candidate, result = model.check(model.wrapper(osdi, "reference"), model.wrapper(copy), *_bench(), tmp_path)
    print(f"  gain {result['gain_error']:+.3%}, UGF {result['ugf_error']:+.3%}")
    assert not result["passed"]
    assert result["failed"]["gain"]
    assert result["gain_error"] == pytest.approx(1.0, rel=1e-3)


def test_model_with_swapped_sense_fails(compiled, tmp_path):
    print("model against a copy with its inputs swapped")
    text, osdi = compiled
    line = "I(second) <+ V(second) - V(inp, inn) - vos;"
    assert text.count(line) == 1
    copy = _compiled_copy(tmp_path / "swapped", text.replace(line, line.replace("V(inp, inn)", "V(inn, inp)")))
    _, candidate, result = model.check(model.wrapper(osdi, "reference"), model.wrapper(copy), *_bench(), tmp_path)
    print(f"  phase at 10 Hz {candidate['sense_deg']:.2f} deg")
    assert not result["passed"]
    assert result["failed"]["sense"]
    assert result["senses"] == {"extracted": 1, "model": -1}



def test_port_capacitances(compiled, tmp_path):
    print("capacitance of inp and cmc in the compiled model")
    _, osdi = compiled
    deck = (CASES / "ports.spice").read_text().replace("pre_osdi OSDI", f"pre_osdi {osdi}")
    result = ngspice.run(deck, tmp_path, required=("c_inp_ff", "c_cmc_ff", "c_cmc_10_ff"))
    print("  " + ", ".join(f"{name}={result.figures[name]:.4g}" for name in ("c_inp_ff", "c_cmc_ff", "c_cmc_10_ff")))
    assert result.figures["c_inp_ff"] == pytest.approx(150.0, rel=1e-3)
    assert result.figures["c_cmc_ff"] == pytest.approx(200.0, rel=1e-3)
    assert result.figures["c_cmc_10_ff"] == pytest.approx(200.0, rel=1e-3)

def test_write_against_the_stand_in(tmp_path):
    print("model.write on the stand-in run")
    run, design = copy_case(tmp_path)
    out, runs = tmp_path / "views", tmp_path / "runs"
    checked = model.write(run, design, out, runs_dir=runs)
    assert sorted(path.name for path in out.iterdir()) == ["ota.osdi", "ota.va", "ota_model.txt"]
    first = (out / "ota.va").read_text().splitlines()[0]
    assert first.startswith(f"// Generated by mika_sizer.model from the sign-off run in {run} (SIGNOFF OPEN")
    assert "module ota(inp, inn, outp, outn, cmc, vbn, ibias, vdd, vss);" in (out / "ota.va").read_text()
    report = (out / "ota_model.txt").read_text()
    assert "Verdict: PASS" in report
    assert str(runs / "extracted" / "deck.spice") in report
    assert checked["verdict"] == "PASS" and checked["corner"] == "tt"
    assert {row["figure"] for row in checked["rows"]} >= {"DC gain", "unity-gain frequency"}
    for row in checked["rows"]:
        assert set(row) >= {"figure", "unit", "model", "extracted", "error_pct"}
        if "bound_pct" in row:
            assert abs(row["error_pct"]) <= row["bound_pct"]
    json.dumps(checked)


def test_write_fails_past_the_gain_bound(tmp_path):
    print("model.write on a run whose gain is 26 % above the stand-in's")
    run, design = copy_case(tmp_path)
    edit(_values(run), "dc_gain,tt,60,dB,layout", "dc_gain,tt,62,dB,layout")
    out = tmp_path / "views"
    with pytest.raises(ModelError, match=r"DC gain \+25\.9% off"):
        model.write(run, design, out, runs_dir=tmp_path / "runs")
    assert "Verdict: FAIL (DC gain +25.9% off)" in (out / "ota_model.txt").read_text()


def test_compile_failure_fails(tmp_path):
    print("openvaf on a garbled model")
    va = tmp_path / "ota.va"
    va.write_text("module ota(inp);\n  electrical inp;\n  analog begin\n    I(inp) <+ undefined_name;\n  end\n")
    with pytest.raises(ModelError, match="openvaf failed"):
        model.compile_model(va, tmp_path / "ota.osdi")
    assert not (tmp_path / "ota.osdi").exists()


def test_runs_folder_of_another_command_is_refused(tmp_path):
    print("check runs into a folder that model did not make")
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "keep.txt").write_text("mine\n")
    with pytest.raises(ModelError, match="not a folder of mika_sizer.model"):
        model.prepare_runs(runs)
    assert (runs / "keep.txt").read_text() == "mine\n"


def test_command_line_reports_a_missing_run(tmp_path, capsys):
    print("python3 -m mika_sizer.model on a missing run folder")
    code = model.main([str(DESIGN), str(tmp_path / "nothing"), "-o", str(tmp_path / "out"),
                       "--runs", str(tmp_path / "runs")])
    assert code == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("mika_sizer.model: ") and "is missing" in error[0]


def test_missing_compiled_model_fails(tmp_path):
    print("check bench with a compiled model that is not there")
    cmfb, header, body = _bench()
    with pytest.raises(ModelError, match="Error opening osdi lib"):
        model.simulate(model.wrapper(tmp_path / "absent.osdi"), cmfb, header, body, tmp_path / "run")


def test_output_path_that_is_a_file_fails(tmp_path):
    print("model.write into a path that is a file")
    taken = tmp_path / "views"
    taken.write_text("not a folder\n")
    with pytest.raises(ModelError, match="views"):
        model.write(*copy_case(tmp_path), taken, runs_dir=tmp_path / "runs", log=lambda line: None)
    assert taken.read_text() == "not a folder\n"
