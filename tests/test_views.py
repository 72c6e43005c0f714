"""Tests of the views written after a sign-off run"""

import json
import sys
import types

import pytest

import mika_sizer
from mika_sizer import views


LINE = "SIGNOFF OPEN cds_column: 6 passed, 1 open; not applicable: goals"


class FakeModelError(Exception):
    pass


class FakeDatasheetError(Exception):
    pass


@pytest.fixture
def writers(monkeypatch):
    """Stand-ins for the model and datasheet writers, which write placeholder files and record their calls."""
    calls = {"model": [], "datasheet": [], "fail": None}

    def write_model(run_dir, design_dir, out_dir, command=None, log=print):
        calls["model"].append((run_dir, design_dir, out_dir))
        if calls["fail"] == "model":
            raise FakeModelError("gain 52.1 dB against 59.0 dB extracted")
        for name in ("ota.va", "ota_model.txt", "ota.osdi"):
            (out_dir / name).write_text(f"{name}\n")
        return {"verdict": "pass"}

    def write_datasheet(run_dir, design_dir, out_dir, run, model=None):
        calls["datasheet"].append((run, model))
        if calls["fail"] == "datasheet":
            raise FakeDatasheetError("spec/values.csv: no figure of row dc_gain")
        for name in ("cds_column.rst", "cds_column.png"):
            (out_dir / name).write_text(f"{name}\n")
        if calls["fail"] == "stray":
            (out_dir / "notes.txt").write_text("left by a writer\n")
        return out_dir / "cds_column.rst"

    model = types.SimpleNamespace(write=write_model, ModelError=FakeModelError)
    datasheet = types.SimpleNamespace(write=write_datasheet, DatasheetError=FakeDatasheetError)
    for name, module in (("model", model), ("datasheet", datasheet)):
        monkeypatch.setitem(sys.modules, f"mika_sizer.{name}", module)
        monkeypatch.setattr(mika_sizer, name, module, raising=False)
    return calls


def make_project(root, design="build/cds_column", verdict="OPEN"):
    """A design folder with its symbols and LEF abstracts, and a run folder with a report."""
    design_dir = root / design
    (design_dir / "layout").mkdir(parents=True)
    for cell in views.CELLS:
        (design_dir / f"{cell}.sym").write_text(f"symbol of {cell}\n")
        (design_dir / "layout" / f"{cell}.lef").write_text(f"LEF of {cell}\n")
    run_dir = root / "build" / "signoff" / "cds_column"
    run_dir.mkdir(parents=True)
    (run_dir / "report.json").write_text(json.dumps({"verdict": verdict}))
    return design_dir, run_dir


def test_views_gather_the_checked_views_and_the_run_views(tmp_path, monkeypatch, writers):
    monkeypatch.chdir(tmp_path)
    design_dir, run_dir = make_project(tmp_path)
    print(f"writing the views of {design_dir}")
    out = views.write("build/cds_column", "build/signoff/cds_column", "mika-sizer signoff build/cds_column", LINE)
    assert sorted(path.name for path in out.iterdir()) == sorted(views.FILES)
    assert (out / "ota.lef").read_text() == "LEF of ota\n"
    assert (out / "cds_column.sym").read_text() == "symbol of cds_column\n"
    run, model = writers["datasheet"][0]
    assert run["command"] == "mika-sizer signoff build/cds_column" and run["verdict"] == LINE
    assert model == {"verdict": "pass"}

    # Copy all but the compiled model into the repository
    committed = sorted(path.name for path in (tmp_path / "views").iterdir())
    print(f"committed views: {committed}")
    assert committed == sorted(views.CHECKED + views.AFTER_RUN)


def test_views_of_another_design_stay_in_its_folder(tmp_path, monkeypatch, writers):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, design="build/other")
    print("writing the views of build/other")
    out = views.write("build/other", "build/signoff/cds_column", "mika-sizer signoff build/other", LINE)
    assert (out / "ota.va").is_file()
    assert not (tmp_path / "views").exists()


def test_views_refuse_a_missing_lef(tmp_path, monkeypatch, writers):
    monkeypatch.chdir(tmp_path)
    design_dir, _ = make_project(tmp_path)
    (design_dir / "layout" / "cmfb.lef").unlink()
    print("writing the views without layout/cmfb.lef")
    with pytest.raises(views.ViewsError, match="cmfb.lef is missing"):
        views.write("build/cds_column", "build/signoff/cds_column", "mika-sizer signoff build/cds_column", LINE)
    assert not (design_dir / "views").exists() and not (design_dir / ".views.partial").exists()
    assert not (tmp_path / "views").exists()


@pytest.mark.parametrize("text,says", [(None, "cannot read"), ("{", "not a JSON report"),
                                       ('{"figures": {}}', "no verdict"), ('{"verdict": "SIGNOFF PASS"}', "no verdict"),
                                       ('["PASS"]', "no verdict")])
def test_views_refuse_a_missing_or_garbled_report(tmp_path, monkeypatch, writers, text, says):
    monkeypatch.chdir(tmp_path)
    _, run_dir = make_project(tmp_path)
    if text is None:
        (run_dir / "report.json").unlink()
    else:
        (run_dir / "report.json").write_text(text)
    print(f"writing the views with report.json {text!r}")
    with pytest.raises(views.ViewsError, match=says):
        views.write("build/cds_column", "build/signoff/cds_column", "mika-sizer signoff build/cds_column", LINE)
    assert writers["model"] == []


def test_views_refuse_a_partial_run(tmp_path, monkeypatch, writers):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, verdict="PARTIAL")
    print("writing the views of a partial run")
    with pytest.raises(views.ViewsError, match="partial"):
        views.write("build/cds_column", "build/signoff/cds_column", "mika-sizer signoff build/cds_column",
                    "SIGNOFF PARTIAL cds_column: 2 passed")


@pytest.mark.parametrize("line", [None, "", "SIGNOFF PASS cds_column: 7 passed", "figures: area 13690"])
def test_views_refuse_a_last_line_that_is_not_the_reports_verdict(tmp_path, monkeypatch, writers, line):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, verdict="OPEN")
    print(f"writing the views of an OPEN report after the line {line!r}")
    with pytest.raises(views.ViewsError, match="is not the verdict SIGNOFF OPEN"):
        views.write("build/cds_column", "build/signoff/cds_column", "mika-sizer signoff build/cds_column", line)


@pytest.mark.parametrize("fail,says", [("model", "Verilog-A model: gain"), ("datasheet", "datasheet: spec/values.csv"),
                                       ("stray", "notes.txt is not a view")])
def test_views_keep_the_old_views_when_a_writer_fails(tmp_path, monkeypatch, writers, fail, says):
    monkeypatch.chdir(tmp_path)
    design_dir, _ = make_project(tmp_path)
    (design_dir / "views").mkdir()
    (design_dir / "views" / "ota.va").write_text("old model\n")
    writers["fail"] = fail
    print(f"writing the views with the {fail} writer failing")
    with pytest.raises(views.ViewsError, match=says):
        views.write("build/cds_column", "build/signoff/cds_column", "mika-sizer signoff build/cds_column", LINE)
    assert (design_dir / "views" / "ota.va").read_text() == "old model\n"
    assert not (design_dir / ".views.partial").exists() and not (tmp_path / "views").exists()
