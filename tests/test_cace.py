# CACE datasheet and path tests

import copy
import dataclasses
import hashlib
import json
import shutil
import tomllib
from pathlib import Path

import pytest
import yaml

from mika_sizer import benches, cace, cli, ngspice, specification, verify
from mika_sizer.cace import CaceError
from mika_sizer.layout import MARKER

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "cace"
VERIFY_CASES = ROOT / "tests" / "cases" / "verify"
SPEC = ROOT / "specs" / "cds_column.yaml"
LOCKED = ROOT / "signoff" / "cds_column.limits.toml"
PORTS = "inp inn outp outn cmc vbn ibias vdd vss"

# Limits and predictions within reach of the stand-in cell of tests/cases/verify
LIMITS = {"dc_gain_db": {"min": 10}, "ugf_mhz": {"min": 10}, "phase_margin_deg": {"min": 60},
          "cmfb_phase_margin_deg": {"min": 45}, "offset_sigma_mv": {"max": 20}, "supply_current_ua": {"max": 300}}
TARGETS = {"dc_gain_db": 10, "ugf_mhz": 10, "offset_sigma_mv": 20, "supply_current_ua": 200}
PREDICTIONS = {
    "tt": {"gain_db": 15.8, "ugf_mhz": 23.8},
    "ss": {"gain_db": 14.3, "ugf_mhz": 19.9},
    "ff": {"gain_db": 17.7, "ugf_mhz": 29.7},
    "ss_cold": {"gain_db": 17.2, "ugf_mhz": 28.9},
    "ff_hot": {"gain_db": 13.9, "ugf_mhz": 20.2},
}


def _bench(*figures):
    return {"title": "", "instances": {"xdut": ("ota", PORTS)}, "figures": figures, "parameters": ()}


# Bench table of the stand-in bodies, with a mismatch stretch bench and a plain stretch bench
STAND_IN_BENCHES = {
    "ac": dict(_bench("gain_db", "ugf_mhz", "idd_ua"), parameters=("cload", "iref", "vicm", "vocm")),
    "loop": _bench("pm_deg", "crossover_mhz"),
    "cmfb": _bench("pm_deg"),
    "offset": _bench("vos_mv"),
    "cmrr": _bench("cmrr_db"),
    "swing": _bench("swing_vpp"),
}

# Every bench that carries a row of the locked file, for the datasheet's limits
FULL_BENCHES = {**STAND_IN_BENCHES, "psrr": _bench("psrr_db"), "noise": _bench("cds_uv", "vn_uv")}


def _spec_data():
    data = yaml.safe_load(SPEC.read_text())
    data.update({"block": "cace_test", "limits": LIMITS})
    data["targets"].update(TARGETS)
    return data


def _spec_file(folder, data=None):
    path = folder / "specification.yaml"
    path.write_text(yaml.safe_dump(data or _spec_data()))
    return path


def _design(folder, spec_path):
    """Stand-in design folder: the cell and bodies of tests/cases/verify, the symbol and stretch bodies of cace."""
    shutil.copytree(VERIFY_CASES / "design", folder)
    for name in ("ota.sch", "ota.sym"):
        shutil.copy(CASES / name, folder / name)
    for body in (CASES / "benches").iterdir():
        shutil.copy(body, folder / "benches" / body.name)
    (folder / MARKER).write_text("size\n")
    design = {"cell": "ota", "specification": str(spec_path), "predictions": PREDICTIONS}
    (folder / "design.json").write_text(json.dumps(design, indent=1) + "\n")
    return folder


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Stand-in design folder with its CACE datasheet, with the stand-in bench table in force."""
    monkeypatch.setattr(benches, "BENCHES", STAND_IN_BENCHES)
    spec_path = _spec_file(tmp_path)
    folder = _design(tmp_path / "design", spec_path)
    cace.write_datasheet(folder, specification.load(spec_path), "tests/test_cace.py stand-in")
    return folder


def _verify(folder, *extra):
    argv = ["verify", str(folder), *extra]
    print("mika-sizer", " ".join(argv))
    return cli.main(argv)


def _report(folder):
    return json.loads((folder / "verify" / "report.json").read_text())


def _sheet(folder):
    return yaml.safe_load((folder / "cace" / "ota.yaml").read_text())


def _write_sheet(folder, sheet):
    (folder / "cace" / "ota.yaml").write_text(cace.dump(sheet))


def _locked_limits(bench_names):
    """Limits of the locked rows, as cace.datasheet_limits gives them."""
    limits = {}
    for row in tomllib.loads(LOCKED.read_text())["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in bench_names:
            continue
        side = "min" if "min" in row else "max"
        statistic = row.get("statistic", "worst" if "samples" in row else None)
        limits[row["figure"]] = (side, float(row[side]), not row.get("stretch", False), statistic)
    return limits


def _full_design(tmp_path, monkeypatch):
    """Design folder with a body of every bench of the locked rows and the bundled specification's datasheet."""
    monkeypatch.setattr(benches, "BENCHES", FULL_BENCHES)
    folder = tmp_path / "full"
    (folder / "benches").mkdir(parents=True)
    shutil.copy(CASES / "ota.sym", folder / "ota.sym")
    for bench in FULL_BENCHES:
        (folder / "benches" / f"{bench}.spice").write_text(f"* {bench} body\n.end\n")
    spec = specification.load(SPEC)
    cace.write_datasheet(folder, spec, "tests/test_cace.py full")
    return folder, spec


# Datasheet against the locked limits

def test_datasheet_limits_equal_the_locked_rows(tmp_path, monkeypatch):
    folder, spec = _full_design(tmp_path, monkeypatch)
    sheet = cace.load(folder / "cace" / "ota.yaml")
    found = cace.datasheet_limits(sheet)
    for figure, limit in sorted(found.items()):
        print(f"{figure}: {limit}")
    locked = _locked_limits(FULL_BENCHES)
    assert set(locked) == {"ac.gain_db", "ac.ugf_mhz", "ac.idd_ua", "loop.pm_deg", "cmfb.pm_deg", "offset.vos_mv",
                           "cmrr.cmrr_db", "psrr.psrr_db", "swing.swing_vpp", "noise.cds_uv"}
    assert found == locked
    assert cace.compare_limits(sheet, locked) == []

    # Every corner of the specification, the mismatch benches at tt with the locked sample counts
    rows = {row["figure"].split(".")[0]: row for row in tomllib.loads(LOCKED.read_text())["spec"] if "samples" in row}
    for bench in FULL_BENCHES:
        names = [name for name in sheet["parameters"] if name.startswith(f"{bench}_")]
        if bench in verify.MISMATCH:
            assert names == [f"{bench}_tt"]
            conditions = sheet["parameters"][names[0]]["conditions"]
            assert conditions["corner"] == {"typical": "mos_tt_mismatch"}
            assert len(conditions["seed"]["enumerate"]) == rows[bench]["samples"] == cace.SAMPLES[bench]
            continue
        assert names == [f"{bench}_{corner.name}" for corner in spec.corners]
        for corner in spec.corners:
            conditions = sheet["parameters"][f"{bench}_{corner.name}"]["conditions"]
            assert conditions == {"corner": {"typical": corner.section}, "temperature": {"typical": corner.temp},
                                  "vdd": {"typical": corner.vdd}, "seed": {"typical": cace.SEED}}


def _edit_all(sheet, bench, key, change):
    for name, parameter in sheet["parameters"].items():
        if name.startswith(f"{bench}_"):
            change(parameter["spec"], key)


@pytest.mark.parametrize("bench, key, change, words", [
    ("ac", "gain_db", lambda spec, key: spec[key]["minimum"].update(value=51.999),
     "ac.gain_db is min 51.999 in the datasheet and min 52"),
    ("ac", "idd_ua", lambda spec, key: spec[key]["maximum"].update(value=300.001),
     "ac.idd_ua is max 300.001 in the datasheet and max 300"),
    ("swing", "swing_vpp", lambda spec, key: spec[key]["minimum"].update(value=0.999),
     "swing.swing_vpp is min 0.999 stretch"),
    ("cmrr", "cmrr_db", lambda spec, key: spec[key]["minimum"].pop("fail"),
     "cmrr.cmrr_db is min 60 (worst) in the datasheet and min 60 stretch (worst)"),
    ("loop", "pm_deg", lambda spec, key: spec[key]["minimum"].update(fail=False),
     "loop.pm_deg is min 60 stretch in the datasheet and min 60 in"),
    ("offset", "vos_mv_sigma", lambda spec, key: spec.update(vos_mv=spec.pop(key)),
     "offset.vos_mv is max 2 (worst) in the datasheet and max 2 (sigma)"),
    ("noise", "cds_uv", lambda spec, key: spec.pop(key), "noise.cds_uv is no limit in the datasheet"),
    ("ac", "ugf_mhz", lambda spec, key: spec.update(extra_db={"minimum": {"value": 1}}),
     "ac.extra_db is min 1 in the datasheet and no limit"),
])
def test_changed_limit_in_the_datasheet_fails(tmp_path, monkeypatch, bench, key, change, words):
    folder, _ = _full_design(tmp_path, monkeypatch)
    sheet = cace.load(folder / "cace" / "ota.yaml")
    _edit_all(sheet, bench, key, change)
    differences = cace.compare_limits(sheet, _locked_limits(FULL_BENCHES))
    print("\n".join(differences))
    assert len(differences) == 1 and words in differences[0]


def test_limit_changed_at_one_corner_fails(tmp_path, monkeypatch):
    folder, _ = _full_design(tmp_path, monkeypatch)
    sheet = cace.load(folder / "cace" / "ota.yaml")
    sheet["parameters"]["ac_ss"]["spec"]["gain_db"]["minimum"]["value"] = 52.001
    with pytest.raises(CaceError, match="parameter ac_ss holds ac.gain_db at min 52.001, another parameter at min 52"):
        cace.datasheet_limits(sheet)


@pytest.mark.parametrize("entry, words", [
    ({"minimum": {"value": "52 dB"}}, "is '52 dB', not a number"),
    ({"minimum": {"value": float("nan")}}, "not a number"),
    ({"minimum": {"value": True}}, "not a number"),
    ({"minimum": {"value": 52}, "maximum": {"value": 60}}, "one minimum or maximum"),
    ({"typical": {"value": 52}}, "one minimum or maximum"),
    ({"minimum": {"value": 52, "fail": "yes"}}, "not true or false"),
    (None, "one minimum or maximum"),
])
def test_garbled_limit_in_the_datasheet_fails(tmp_path, monkeypatch, entry, words):
    folder, _ = _full_design(tmp_path, monkeypatch)
    sheet = cace.load(folder / "cace" / "ota.yaml")
    _edit_all(sheet, "ac", "gain_db", lambda spec, key: spec.__setitem__(key, entry))
    with pytest.raises(CaceError, match=words):
        cace.compare_limits(sheet, _locked_limits(FULL_BENCHES))


@pytest.mark.parametrize("text, words", [
    (None, "not found"),
    ("name: [ota\n", "not valid YAML"),
    ("- ota\n", "holds no parameters and paths"),
    ("name: other\npaths: {}\nparameters: {}\n", "describes 'other', not ota"),
    ("name: ota\npaths: {}\nparameters: {ac_tt: {spec: {}, conditions: {}}}\n", "lacks its ngspice template"),
])
def test_garbled_datasheet_is_refused(tmp_path, text, words):
    path = tmp_path / "ota.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CaceError, match=words):
        cace.load(path)


# Templates

def test_template_includes_the_body_deck_by_path(stand_in):
    sheet = _sheet(stand_in)
    for bench in STAND_IN_BENCHES:
        text = (stand_in / "cace" / "templates" / f"{bench}.sch").read_text()
        code = text.split('value="\n', 1)[1].rsplit('\n"}', 1)[0].replace("\\{", "{").replace("\\}", "}").splitlines()
        print(f"{bench}.sch:", *code, sep="\n  ")
        figures = " ".join(f"$&all.{name}" for name in STAND_IN_BENCHES[bench]["figures"])
        assert code == [
            "* conditions",
            ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerMOSlv.lib CACE{corner}",
            ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
            ".temp CACE{temperature}",
            ".param vdd=CACE{vdd}",
            ".option seed=CACE{seed}",
            "* cells and body deck",
            ".include CACE{root}/ota.spice",
            ".control",
            "set num_threads=1",
            ".endc",
            f".include CACE{{root}}/benches/{bench}.spice",
            "* figures for CACE",
            ".control",
            f"echo {figures} > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data",
            ".endc",
        ]

        # Nothing of the body is copied
        body = (stand_in / "benches" / f"{bench}.spice").read_text().splitlines()
        copied = [line for line in body if line.strip() and not line.startswith("*")
                  and line.strip() not in (".control", ".endc") and line in code]
        assert copied == []
        assert sheet["parameters"][f"{bench}_tt"]["tool"]["ngspice"]["template"] == f"{bench}.sch"


def test_template_names_the_cells_of_its_bench(tmp_path):
    text = cace.template_text("ac", ["gain_db"], ["ota", "cmfb"])
    assert ".include CACE\\{root\\}/ota.spice\n.include CACE\\{root\\}/cmfb.spice\n" in text


def test_datasheet_of_a_design_without_a_binding_body_fails(stand_in):
    (stand_in / "benches" / "loop.spice").unlink()
    spec = specification.load(json.loads((stand_in / "design.json").read_text())["specification"])
    with pytest.raises(CaceError, match="loop.spice: body deck not found, and bench loop carries binding rows"):
        cace.write_datasheet(stand_in, spec, "test")


def test_datasheet_leaves_out_a_stretch_bench_without_a_body(stand_in, capsys):
    (stand_in / "benches" / "swing.spice").unlink()
    spec = specification.load(json.loads((stand_in / "design.json").read_text())["specification"])
    cace.write_datasheet(stand_in, spec, "test")
    output = capsys.readouterr().out
    print(output)
    assert "no body deck benches/swing.spice, so the datasheet leaves bench swing out" in output
    assert not [name for name in _sheet(stand_in)["parameters"] if name.startswith("swing_")]
    assert not (stand_in / "cace" / "templates" / "swing.sch").exists()


@pytest.mark.parametrize("what, words", [("kit", "kit nokit is not ihp-sg13g2"), ("symbol", "symbol not readable"),
                                         ("pins", "no pins found")])
def test_datasheet_refuses_a_wrong_kit_or_symbol(stand_in, what, words):
    spec = specification.load(json.loads((stand_in / "design.json").read_text())["specification"])
    if what == "kit":
        spec = dataclasses.replace(spec, kit="nokit")
    elif what == "symbol":
        (stand_in / "ota.sym").unlink()
    else:
        (stand_in / "ota.sym").write_text("v {xschem version=3.4.7 file_version=1.2\n}\nK {type=subcircuit}\n")
    before = (stand_in / "cace" / "ota.yaml").read_text()
    with pytest.raises(CaceError, match=words):
        cace.write_datasheet(stand_in, spec, "test")
    assert (stand_in / "cace" / "ota.yaml").read_text() == before


# Reading a CACE run folder

GOOD_LOG = "idd_ua = 1.857390e+02\ngain_db             =  5.811006e+01\nugf_mhz = 9.677457e+01\n"
FIGURES = ["gain_db", "ugf_mhz", "idd_ua"]


@pytest.fixture
def run_folder(tmp_path):
    """A run folder as CACE leaves it: conditions, the netlisted deck, the result file and the ngspice output."""
    body = tmp_path / "design" / "benches" / "ac.spice"
    body.parent.mkdir(parents=True)
    body.write_text("* ac body\n.end\n")
    folder = tmp_path / "run_0"
    folder.mkdir()
    conditions = {"N": 0, "filename": "ac", "corner": "mos_tt", "temperature": "27.0", "vdd": "1.2", "seed": "11"}
    (folder / "conditions.yaml").write_text(yaml.safe_dump(conditions))
    (folder / "ac.spice").write_text(f"** sch_path: ac.sch\n.include {tmp_path}/design/ota.spice\n"
                                     f".include {body}\n.end\n")
    (folder / "ac_0.data").write_text("58.1101 96.7746 185.739 \n")
    (folder / "ngspice_stdout.out").write_text(GOOD_LOG)
    return folder, body


def test_run_folder_gives_its_figures(run_folder):
    folder, body = run_folder
    conditions = cace.read_conditions(folder)
    values = cace.read_figures(folder, conditions, FIGURES, body)
    print(values)
    assert values == {"gain_db": 58.1101, "ugf_mhz": 96.7746, "idd_ua": 185.739}


@pytest.mark.parametrize("factor, good", [(1 + 0.99e-5, True), (1 + 1.01e-5, False), (1 - 0.99e-5, True),
                                          (1 - 1.01e-5, False)])
def test_result_file_just_past_the_log_fails(run_folder, factor, good):
    folder, body = run_folder
    (folder / "ac_0.data").write_text(f"{58.11006 * factor:.9g} 96.7746 185.739\n")
    print(f"gain_db {58.11006 * factor:.9g} against 58.11006 in the log: {'agrees' if good else 'disagrees'}")
    conditions = cace.read_conditions(folder)
    if good:
        assert cace.read_figures(folder, conditions, FIGURES, body)["gain_db"] == pytest.approx(58.11006 * factor)
        return
    with pytest.raises(CaceError, match="gives gain_db = .* where the log prints 58.1101"):
        cace.read_figures(folder, conditions, FIGURES, body)


def _garble(folder, tmp_path, what):
    data, log = folder / "ac_0.data", folder / "ngspice_stdout.out"
    changes = {
        "no result file": lambda: data.unlink(),
        "two values": lambda: data.write_text("58.1101 96.7746\n"),
        "four values": lambda: data.write_text("58.1101 96.7746 185.739 1\n"),
        "empty result file": lambda: data.write_text(""),
        "two lines": lambda: data.write_text("58.1101 96.7746\n185.739\n"),
        "word": lambda: data.write_text("58.1101 high 185.739\n"),
        "nan": lambda: data.write_text("58.1101 nan 185.739\n"),
        "no log": lambda: log.unlink(),
        "error alone in stderr": lambda: (log.unlink(), (folder / "ngspice_stderr.out").write_text(
            "Error: Could not find include file x.spice\n")),
        "error in the log": lambda: log.write_text(GOOD_LOG + "Error: no such vector ugf_mhz\n"),
        "error in stderr": lambda: (folder / "ngspice_stderr.out").write_text("Error: timestep too small\n"),
        "log lacks a figure": lambda: log.write_text(GOOD_LOG.replace("ugf_mhz = 9.677457e+01\n", "")),
        "log garbles a figure": lambda: log.write_text(GOOD_LOG.replace("9.677457e+01", "nan")),
        "no deck": lambda: (folder / "ac.spice").unlink(),
        "deck without the body": lambda: (folder / "ac.spice").write_text(".include /elsewhere/ac.spice\n.end\n"),
        "no conditions": lambda: (folder / "conditions.yaml").unlink(),
        "garbled conditions": lambda: (folder / "conditions.yaml").write_text("N: [0\n"),
        "conditions without an index": lambda: (folder / "conditions.yaml").write_text("filename: ac\n"),
        "index not a number": lambda: (folder / "conditions.yaml").write_text("filename: ac\nN: '0'\n"),
    }
    changes[what]()


@pytest.mark.parametrize("what, words", [
    ("no result file", "no result file ac_0.data"),
    ("two values", "holds 2 values in 1 lines where 3"),
    ("four values", "holds 4 values in 1 lines where 3"),
    ("empty result file", "holds 0 values in 0 lines"),
    ("two lines", "holds 3 values in 2 lines"),
    ("word", "ugf_mhz is 'high', not a number"),
    ("nan", "ugf_mhz is 'nan', not a number"),
    ("no log", "ngspice wrote no output"),
    ("error alone in stderr", "ngspice: Error: Could not find include file"),
    ("error in the log", "ngspice: Error: no such vector"),
    ("error in stderr", "ngspice: Error: timestep too small"),
    ("log lacks a figure", "ngspice log: figure ugf_mhz is missing"),
    ("log garbles a figure", "ngspice log: figure ugf_mhz is garbled"),
    ("no deck", "xschem wrote no deck ac.spice"),
    ("deck without the body", "does not include the body deck"),
    ("no conditions", "conditions.yaml is missing or garbled"),
    ("garbled conditions", "conditions.yaml is missing or garbled"),
    ("conditions without an index", "names no filename and run index"),
    ("index not a number", "names no filename and run index"),
])
def test_garbled_run_folder_fails(run_folder, tmp_path, what, words):
    folder, body = run_folder
    _garble(folder, tmp_path, what)
    print(f"{what}: expecting '{words}'")
    with pytest.raises(CaceError, match=words):
        cace.read_figures(folder, cace.read_conditions(folder), FIGURES, body)


def test_run_folders_need_exactly_one_run(tmp_path):
    with pytest.raises(CaceError, match="made 0 run folders"):
        cace.run_folders(tmp_path)
    (tmp_path / "RUN_1" / "parameters" / "ac_tt" / "run_0").mkdir(parents=True)
    (tmp_path / "RUN_1" / "parameters" / "ac_tt" / "run_0" / "conditions.yaml").write_text("N: 0\n")
    tag, found = cace.run_folders(tmp_path)
    assert tag.name == "RUN_1" and [path.name for path in found["ac_tt"]] == ["run_0"]
    (tmp_path / "RUN_2").mkdir()
    with pytest.raises(CaceError, match="made 2 run folders"):
        cace.run_folders(tmp_path)


# Conditions of a run against its point

def _point(seed=11, sample=None):
    spec = specification.load(SPEC)
    return verify.Run("ac", spec.corner("ss"), "mos_ss", seed, "runs/ac/ss", sample)


@pytest.mark.parametrize("change, words", [
    ({}, None),
    ({"vdd": "1.08000000001"}, None),
    ({"vdd": "1.0800001"}, "vdd 1.0800001, where the point is at 1.08"),
    ({"vdd": "1.2"}, "vdd 1.2, where the point is at 1.08"),
    ({"temperature": "27"}, "temperature 27, where the point is at 85"),
    ({"corner": "mos_tt"}, "corner mos_tt, where the point is at mos_ss"),
    ({"seed": "12"}, "seed 12, where the point is at 11"),
    ({"seed": None}, "seed None"),
    ({"vdd": "CACE{vdd}"}, "vdd CACE{vdd}"),
])
def test_conditions_of_a_cace_run(change, words):
    conditions = {"corner": "mos_ss", "temperature": "85.0", "vdd": "1.08", "seed": "11", **change}
    reason = verify.check_conditions(conditions, _point())
    print(f"{change}: {reason}")
    if words is None:
        assert reason is None
    else:
        assert words in reason


# Path of every figure

def test_cace_serves_every_figure(stand_in):
    listing = sorted(path.relative_to(stand_in) for path in stand_in.rglob("*"))
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "3", "--seed", "21") == 0
    report = _report(stand_in)
    print(json.dumps(report["cace"], indent=1))
    assert report["path"] == "CACE" and report["cace"]["ran"] and report["cace"]["status"] in (0, 2)
    assert report["cace"]["served"] == report["cace"]["runs"] == 4 + 3 + 3
    assert all(run["path"] == "CACE" and run["path_reason"] is None for run in report["runs"])
    rows = report["rows"] + report["stretch"] + report["figures"]
    assert {row["path"] for row in rows if row["value"] is not None} == {"CACE"}
    assert {row["path"] for row in rows if row["value"] is None} == {None}

    # Stretch rows are judged and do not fail
    stretch = {row["figure"]: row for row in report["stretch"]}
    print(json.dumps(stretch, indent=1))
    assert stretch["swing.swing_vpp"]["state"] == "fail" and stretch["swing.swing_vpp"]["value"] == 0.9
    cmrr = stretch["cmrr.cmrr_db"]
    assert cmrr["statistic"] == "worst" and cmrr["count"] == 3 and cmrr["seeds"] == [21, 22, 23]
    assert cmrr["value"] == min(cmrr["samples"]) and len(set(cmrr["samples"])) == 3
    assert stretch["noise.cds_uv"]["state"] == "not measured" and stretch["noise.cds_uv"]["reason"] == "no bench noise"
    assert report["failures"] == []

    # Every CACE run folder holds the body hash, equal to the body deck's
    for bench, state in report["benches"].items():
        digest = hashlib.sha256((stand_in / "benches" / f"{bench}.spice").read_bytes()).hexdigest()
        assert state["sha256"] == digest and state["cace"] == [digest] and state["equal"]
        for run in report["runs"]:
            if run["bench"] != bench:
                continue
            folder = stand_in / "verify" / run["folder"]
            assert run["folder"].startswith("cace/runs/RUN_")
            assert (folder / "body.sha256").read_text().strip() == digest
            deck = (folder / f"{bench}.spice").read_text()
            assert deck.index("set num_threads=1") < deck.index(f"benches/{bench}.spice")

    # CACE wrote nothing into the design folder outside verify/
    after = sorted(path.relative_to(stand_in) for path in stand_in.rglob("*") if path.parts[len(stand_in.parts)] !=
                   "verify")
    assert after == listing
    text = (stand_in / "verify" / "report.rst").read_text()
    assert "\npath: CACE\n" in text and "It gave the figures of 10 of 10 runs" in text


def test_cace_and_batch_agree(stand_in, monkeypatch):
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    by_cace = {(run["bench"], run["seed"]): run["figures"] for run in _report(stand_in)["runs"]}
    monkeypatch.setattr(cace, "available", lambda: None)
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    report = _report(stand_in)
    assert report["path"] == "batch ngspice"
    for run in report["runs"]:
        for name, value in run["figures"].items():
            print(f"{run['bench']} seed {run['seed']}: {name} {value:.6g} batch, "
                  f"{by_cace[run['bench'], run['seed']][name]:.6g} CACE")
            assert by_cace[run["bench"], run["seed"]][name] == pytest.approx(value, rel=1e-5, abs=1e-9)


def test_cace_missing_runs_batch(stand_in, monkeypatch):
    monkeypatch.setattr(cace, "available", lambda: None)
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    report = _report(stand_in)
    assert report["path"] == "batch ngspice" and not report["cace"]["ran"]
    assert report["path_reason"] == "CACE did not run: CACE is not installed (no Python module cace)"
    assert {run["path_reason"] for run in report["runs"]} == {"CACE is not installed (no Python module cace)"}
    assert {row["path"] for row in report["rows"]} == {"batch ngspice"}
    assert not (stand_in / "verify" / "cace").exists()
    assert "CACE did not run, because CACE is not installed" in (stand_in / "verify" / "report.rst").read_text()


def test_cace_failing_for_one_condition(stand_in):
    # Run ac at ss at the wrong supply, as a datasheet with a default vdd would
    sheet = _sheet(stand_in)
    sheet["parameters"]["ac_ss"]["conditions"]["vdd"] = {"typical": 1.2}
    _write_sheet(stand_in, sheet)
    assert _verify(stand_in, "--corners", "mos_tt,mos_ss", "--mc", "2") == 0
    report = _report(stand_in)
    runs = {(run["bench"], run["corner"]): run for run in report["runs"] if run["sample"] is None}
    for key, run in sorted(runs.items()):
        print(f"{key}: {run['path']} {run['path_reason'] or ''}")
    assert runs["ac", "ss"]["path"] == "batch ngspice"
    assert runs["ac", "ss"]["path_reason"] == "CACE ran it at vdd 1.2, where the point is at 1.08"
    assert all(run["path"] == "CACE" for key, run in runs.items() if key != ("ac", "ss"))
    assert report["path"] == "CACE and batch ngspice"
    rows = {(row["figure"], row["corner"]): row for row in report["rows"]}
    assert rows["ac.gain_db", "ss"]["path"] == "batch ngspice" and rows["ac.gain_db", "tt"]["path"] == "CACE"
    assert "1.08" in rows["ac.gain_db", "ss"]["path_reason"]

    # The body hash of ac is equal across the two paths
    state = report["benches"]["ac"]
    assert state["cace_runs"] == 2 and state["batch_runs"] == 1 and state["cace"] == state["batch"] and state["equal"]
    text = (stand_in / "verify" / "report.rst").read_text()
    assert "CACE ran it at vdd 1.2, where the point is at 1.08" in text


def test_cace_ngspice_failure_falls_back(stand_in):
    template = stand_in / "cace" / "templates" / "loop.sch"
    template.write_text(template.read_text().replace("* cells and body deck", ".include /nonexistent/missing.spice"))
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    report = _report(stand_in)
    loop = next(run for run in report["runs"] if run["bench"] == "loop")
    print(loop["path_reason"])
    assert loop["path"] == "batch ngspice" and loop["path_reason"].startswith("CACE gave no figure: ngspice: ")
    assert report["cace"]["status"] == 1


def test_garbled_cace_result_is_not_taken(stand_in):
    # An extra value in the result file must not shift a figure into the wrong column
    template = stand_in / "cace" / "templates" / "ac.sch"
    template.write_text(template.read_text().replace("echo $&all.gain_db", "echo 1 $&all.gain_db"))
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    report = _report(stand_in)
    ac = next(run for run in report["runs"] if run["bench"] == "ac")
    print(ac["path_reason"], ac["figures"])
    assert ac["path"] == "batch ngspice"
    assert ac["path_reason"] == "CACE gave no figure: ac_0.data holds 4 values in 1 lines where 3 " \
                                "(gain_db ugf_mhz idd_ua) were due in one"
    assert ac["figures"]["gain_db"] > 1


def test_datasheet_with_a_changed_limit_is_not_used(stand_in):
    sheet = _sheet(stand_in)
    _edit_all(sheet, "ac", "gain_db", lambda spec, key: spec[key]["minimum"].update(value=9.999))
    _write_sheet(stand_in, sheet)
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    report = _report(stand_in)
    print(report["path_reason"])
    assert report["path"] == "batch ngspice" and not report["cace"]["ran"]
    assert "differ from the specification: ac.gain_db is min 9.999 in the datasheet and min 10" \
           in report["path_reason"]


def test_datasheet_without_a_parameter_leaves_its_runs_to_batch(stand_in):
    sheet = _sheet(stand_in)
    del sheet["parameters"]["cmfb_tt"]
    sheet["parameters"]["loop_tt"]["tool"]["ngspice"]["variables"] = ["crossover_mhz", "pm_deg"]
    _write_sheet(stand_in, sheet)
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    runs = {run["bench"]: run for run in _report(stand_in)["runs"] if run["sample"] is None}
    assert runs["cmfb"]["path_reason"] == "the datasheet has no parameter cmfb_tt"
    assert runs["loop"]["path_reason"] == ("parameter loop_tt collects crossover_mhz pm_deg, not the figures of "
                                           "bench loop (pm_deg crossover_mhz)")
    assert runs["ac"]["path"] == "CACE"


def test_cace_time_out_leaves_every_run_to_batch(stand_in, monkeypatch):
    monkeypatch.setattr(verify, "CACE_SETUP_S", 0)
    monkeypatch.setattr(ngspice, "DEFAULT_TIMEOUT_S", 0.01)
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    report = _report(stand_in)
    print(report["path_reason"])
    assert report["path"] == "batch ngspice"
    assert "did not finish in" in report["cace"]["reason"] and "was stopped" in report["cace"]["reason"]
    assert {run["path"] for run in report["runs"]} == {"batch ngspice"}


def test_body_changed_during_the_cace_run_fails(stand_in, monkeypatch):
    original = cace.run

    def changing(*args, **kwargs):
        status = original(*args, **kwargs)
        body = stand_in / "benches" / "loop.spice"
        body.write_text(body.read_text().replace("let pm_deg = 70", "let pm_deg = 71"))
        return status

    monkeypatch.setattr(cace, "run", changing)
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 1
    report = _report(stand_in)
    print("\n".join(report["failures"]))
    assert not report["benches"]["loop"]["equal"]
    assert any(failure.startswith("bench loop: the run folders hold body hashes") for failure in report["failures"])


# Supply reaches the body through CACE

def _supply_run(folder, tmp_path, log=print):
    """Run CACE on ac at tt at 1.08 V and 1.32 V; return idd_ua by supply."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    sheet = cace.load(folder / "cace" / "ota.yaml")
    copied = copy.deepcopy(sheet)
    copied["paths"].update(root=str(folder), netlist=str(tmp_path / "netlist"), runs=str(tmp_path / "runs"))
    copied["parameters"] = {"ac_tt": copied["parameters"]["ac_tt"]}
    copied["parameters"]["ac_tt"]["conditions"]["vdd"] = {"enumerate": [1.08, 1.32]}
    path = tmp_path / "supply.yaml"
    path.write_text(cace.dump(copied))
    status = cace.run(path, ["ac_tt"], 2, tmp_path / "runs", tmp_path / "cace.log", 600, log=log)
    print(f"CACE exit {status}")
    _, found = cace.run_folders(tmp_path / "runs")
    figures = list(benches.BENCHES["ac"]["figures"])
    idd = {}
    for run in found["ac_tt"]:
        conditions = cace.read_conditions(run)
        values = cace.read_figures(run, conditions, figures, folder / "benches" / "ac.spice")
        print(f"{run.name}: vdd {conditions['vdd']} V, idd_ua {values['idd_ua']:.4f}")
        idd[float(conditions["vdd"])] = values["idd_ua"]
    return idd


def test_cace_supply_reaches_the_stand_in_body(stand_in, tmp_path):
    idd = _supply_run(stand_in, tmp_path / "supply")
    assert sorted(idd) == [1.08, 1.32]
    assert abs(idd[1.32] - idd[1.08]) > 1e-3 * idd[1.08]


@pytest.mark.tables
def test_cace_supply_reaches_the_bundled_ac_body(tmp_path, monkeypatch):
    source = ROOT / "build" / "cds_column"
    assert (source / "design.json").is_file(), f"{source} holds no design point; run make size first"
    folder = tmp_path / "cds_column"
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("verify", "layout", "operating", "views"))
    if not (folder / "cace" / "ota.yaml").is_file():
        design = json.loads((folder / "design.json").read_text())
        monkeypatch.chdir(ROOT)
        cace.write_datasheet(folder, specification.load(design["specification"]), "tests/test_cace.py")
    idd = _supply_run(folder, tmp_path / "supply")
    print(f"ac at tt: idd_ua {idd[1.08]:.3f} at 1.08 V, {idd[1.32]:.3f} at 1.32 V")
    assert sorted(idd) == [1.08, 1.32]
    assert abs(idd[1.32] - idd[1.08]) > 0.1


def test_limits_compare_only_the_benches_asked_for(tmp_path, monkeypatch):
    folder, _ = _full_design(tmp_path, monkeypatch)
    sheet = cace.load(folder / "cace" / "ota.yaml")
    locked = _locked_limits(FULL_BENCHES)
    _edit_all(sheet, "noise", "cds_uv", lambda spec, key: spec[key]["maximum"].update(value=200.001))
    assert cace.compare_limits(sheet, locked) == [
        "noise.cds_uv is max 200.001 stretch in the datasheet and max 200 stretch in the specification"]
    without_noise = {figure: limit for figure, limit in locked.items() if not figure.startswith("noise.")}
    assert cace.compare_limits(sheet, without_noise, ["ac", "loop", "cmfb", "offset"]) == []
    assert cace.compare_limits(sheet, without_noise, ["ac", "noise"]) == [
        "noise.cds_uv is max 200.001 stretch in the datasheet and no limit in the specification"]
