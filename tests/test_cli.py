# Command line tests

import json
import os
import shutil
import stat
import tomllib
from pathlib import Path

import pytest

from mika_sizer import cli, cmfb, design, lut
from mika_sizer.layout import MARKER

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POINT = CASES / "ota_design_point.json"
COLUMN = CASES / "column" / "column.json"
SPEC = ROOT / "specs" / "cds_column.yaml"
CONFIG = ROOT / "signoff" / "cds_column.toml"

pytestmark = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs PDK_ROOT for the kit's xschem files")


def small_point(spec, lut_dir, command, log=print):
    """A design point of the written devices of ota_design_point.json, with one corner of predictions."""
    log("size: sizing replaced by the test's design point")
    point = json.loads(POINT.read_text())
    tt = {"gain_db": 60.0, "ugf_mhz": 80.0, "ugf_with_cmfb_mhz": 75.0, "crossover_mhz": 40.0, "pm_deg": 70.0,
          "feedback_factor": 0.5, "fold_pole_mhz": 300.0, "idd_ua": 150.0, "pair_current_ua": 20.0, "cmc_vbn_mv": 1.0}
    point.update(command=command, specification=str(spec.path), lut=str(lut_dir),
                 stage={"load_pf": 1.0, "cmfb_pf": 0.2}, currents_ua={"input": 20.0}, predictions={"tt": tt},
                 targets=[], offset={"sigma_mv": 1.0, "target_mv": 1.5, "terms": {}})
    sized = {"cc_pf": 0.2, "cs_pf": 0.2, "pmos_ratio": 1.5, "top_share": 0.7,
             "widths_um": {"vocm": 3.9, "out": 4.9, "vbn": 0.5, "cmc": 0.5},
             "resistance_kohm": {"vocm": 25.0, "out": 25.0, "vbn": 20.0, "cmc": 20.0},
             "rc_ns": {"phi1": 9.0, "phi2": 9.0}, "nodes_v": {"vocm": 0.54, "out": 0.55, "vbn": 0.4, "cmc": 0.41},
             "errors_mv": {"tt": {"refresh_mv": 0.8, "cmc_step_mv": 0.3}}}
    loop = {"tt": {"sense_phi1": 0.7, "sense_phi2": 0.8, "crossover_phi1_mhz": 20.0, "crossover_phi2_mhz": 21.0,
                   "pm_deg": 85.0}}
    point["cmfb"] = cmfb.cell(sized, loop, command)
    point["column"] = json.loads(COLUMN.read_text())
    return point


def snapshot(folder):
    """Every path under FOLDER with its mode and, for a file, its bytes."""
    found = {}
    for path in sorted(Path(folder).rglob("*")):
        relative = str(path.relative_to(folder))
        found[relative] = (path.lstat().st_mode, path.read_bytes() if path.is_file() and not path.is_symlink() else None)
    return found


def one_error_line(capsys):
    error = capsys.readouterr().err.strip().splitlines()
    print(f"stderr: {error}")
    assert len(error) == 1 and error[0].startswith("mika-sizer:"), error
    return error[0]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the specification, the sign-off configuration and a build folder, made the cwd."""
    (tmp_path / "specs").mkdir()
    shutil.copy(SPEC, tmp_path / "specs" / "cds_column.yaml")
    (tmp_path / "signoff").mkdir()
    shutil.copy(CONFIG, tmp_path / "signoff" / "cds_column.toml")
    (tmp_path / "build").mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(design, "build", small_point)
    return tmp_path


def size(output, spec="specs/cds_column.yaml"):
    print(f"mika-sizer size {spec} -o {output}")
    return cli.main(["size", spec, "-o", str(output), "--lut", "build/lut"])


# Output of size

@pytest.mark.parametrize("output", ["specs/cds_column.yaml", "specs"])
def test_size_refuses_its_own_specification(project, capsys, output):
    before = snapshot(project)
    spec_bytes = (project / "specs" / "cds_column.yaml").read_bytes()
    assert size(output) != 0
    message = one_error_line(capsys)
    assert output in message
    assert (project / "specs" / "cds_column.yaml").read_bytes() == spec_bytes
    assert snapshot(project) == before


def test_size_refuses_a_path_through_a_file(project, capsys):
    before = snapshot(project)
    assert size("specs/cds_column.yaml/design") != 0
    one_error_line(capsys)
    assert snapshot(project) == before


@pytest.mark.parametrize("contents", [{}, {"notes.txt": "mine\n"}, {MARKER: "lut\n"}, {MARKER: ""}])
def test_size_refuses_a_folder_it_did_not_make(project, capsys, contents):
    folder = project / "build" / "mine"
    folder.mkdir()
    for name, text in contents.items():
        (folder / name).write_text(text)
    before = snapshot(project)
    assert size(folder) != 0
    assert "not a design folder" in one_error_line(capsys)
    assert snapshot(project) == before


def test_size_writes_a_marked_folder_with_the_usual_mode(project, capsys):
    old = os.umask(0o022)
    try:
        assert size("build/design") == 0
    finally:
        os.umask(old)
    folder = project / "build" / "design"
    mode = stat.S_IMODE(folder.stat().st_mode)
    print(f"design folder mode {mode:o}")
    assert mode == 0o755
    assert (folder / MARKER).read_text().strip() == "size"
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        [MARKER, "benches", *design.SIZE_FOLDERS, *design.SIZE_FILES])
    assert sorted(path.name for path in (folder / "benches").iterdir()) == sorted(design.SIZE_BENCH_FILES)
    assert [path.name for path in (project / "build").iterdir()] == ["design"]
    output = capsys.readouterr().out
    assert "size: PDK_ROOT=" in output and "size: tables from build/lut" in output


# A user's file inside verify/ or cace/ is still accepted and removed by the rerun: listed miss case:rerun_keeps_subfolders
KEPT_WHOLE = pytest.mark.xfail(strict=True, reason="listed miss case:rerun_keeps_subfolders: verify/ and cace/ "
                                                   "are accepted whole")


@pytest.mark.parametrize("foreign", ["notes.txt", "benches/mine.spice", "layout/mine.gds", "design.json.orig",
                                     "extra/", "link", pytest.param("verify/notes.txt", marks=KEPT_WHOLE),
                                     pytest.param("cace/notes.txt", marks=KEPT_WHOLE)])
def test_size_refuses_a_design_folder_holding_a_user_file(project, capsys, foreign):
    folder = project / "build" / "design"
    assert size(folder) == 0
    capsys.readouterr()
    (folder / "layout").mkdir()
    (folder / "layout" / "ota.gds").write_text("old layout")
    path = folder / foreign.rstrip("/")
    if foreign == "link":
        path.symlink_to(project / "specs")
    elif foreign.endswith("/"):
        path.mkdir()
    else:
        path.parent.mkdir(exist_ok=True)
        path.write_text("the user's file\n")
    before = snapshot(project)
    assert size(folder) != 0
    message = one_error_line(capsys)
    assert str(path) in message
    assert snapshot(project) == before


def test_size_rerun_replaces_its_own_folder(project, capsys):
    folder = project / "build" / "design"
    assert size(folder) == 0
    layout = [f"layout/{cell}{suffix}" for cell in ("ota", "cmfb", "cds_capacitors", "cds_column")
              for suffix in (".gds", ".lef")]
    for name in layout + ["layout/check.txt", "operating/tt/op.spice", "views/ota.lef"]:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("old\n")
    capsys.readouterr()
    assert size(folder) == 0
    output = capsys.readouterr().out
    print(output)
    assert "removed the old layout/, operating/ and views/ from" in output and "old design point" in output
    assert not (folder / "layout").exists() and not (folder / "operating").exists()
    assert (folder / MARKER).read_text().strip() == "size"
    assert [path.name for path in (project / "build").iterdir()] == ["design"]


# Output of lut

@pytest.mark.parametrize("contents", [None, {}, {"notes.txt": "mine\n"}, {MARKER: "size\n"}])
def test_lut_refuses_a_file_or_a_foreign_folder(project, capsys, monkeypatch, contents):
    calls = []
    monkeypatch.setattr(lut, "main", lambda *args: calls.append(args) or 0)
    output = project / "build" / "tables"
    if contents is None:
        output.write_text("mine\n")
    else:
        output.mkdir()
        for name, text in contents.items():
            (output / name).write_text(text)
    before = snapshot(project)
    print(f"mika-sizer lut -o {output}")
    assert cli.main(["lut", "--device", "sg13_lv_nmos", "--corners", "mos_tt", "-o", str(output)]) != 0
    one_error_line(capsys)
    assert calls == []
    assert snapshot(project) == before


@pytest.mark.parametrize("marked", [False, True])
def test_lut_takes_a_new_folder_or_its_own(project, monkeypatch, marked):
    calls = []
    monkeypatch.setattr(lut, "main", lambda *args: calls.append(args) or 0)
    output = project / "build" / "tables"
    if marked:
        output.mkdir()
        (output / MARKER).write_text("lut\n")
    print(f"mika-sizer lut -o {output}, marked {marked}")
    assert cli.main(["lut", "--device", "sg13_lv_nmos", "--corners", "mos_tt", "-o", str(output)]) == 0
    assert calls == [(["sg13_lv_nmos"], ["mos_tt"], output, None)]


# Design folder of layout and signoff

@pytest.fixture
def calls(monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "pass_through", lambda command: seen.append(command) or (7, "SIGNOFF FAIL"))
    return seen


@pytest.mark.parametrize("folder", ["/tmp/design", "other/design", "build/../other", "build", "build/..",
                                    "build/my design"])
def test_signoff_refuses_a_folder_outside_build(project, capsys, calls, folder):
    print(f"mika-sizer signoff {folder}")
    assert cli.main(["signoff", folder]) != 0
    one_error_line(capsys)
    assert calls == []


def test_signoff_refuses_an_absolute_design_folder(project, capsys, calls):
    assert size("build/design") == 0
    capsys.readouterr()
    print(f"mika-sizer signoff {project / 'build' / 'design'}")
    assert cli.main(["signoff", str(project / "build" / "design")]) != 0
    assert "absolute" in one_error_line(capsys)
    assert calls == []


def make_plain(project, marker, point):
    folder = project / "build" / "plain"
    folder.mkdir()
    if marker is not None:
        (folder / MARKER).write_text(marker)
    if point is not None:
        (folder / "design.json").write_text(point)
    return "build/plain"


@pytest.mark.parametrize("marker,point", [(None, None), (None, POINT.read_text()), ("lut\n", POINT.read_text()),
                                          ("size\n", None), ("size\n", "{"), ("size\n", '{"cell": "ota"}')])
def test_signoff_and_layout_refuse_a_folder_that_is_no_design_folder(project, capsys, calls, marker, point):
    folder = make_plain(project, marker, point)
    before = snapshot(project)
    for command in ("signoff", "layout"):
        print(f"mika-sizer {command} {folder} (marker {marker!r}, design.json {str(point)[:20]!r})")
        assert cli.main([command, folder]) != 0
        one_error_line(capsys)
    assert calls == []
    assert snapshot(project) == before


def test_signoff_names_the_design_folder(project, capsys, calls):
    assert size("build/design") == 0
    print("mika-sizer signoff build/design/ -v --only bench")
    assert cli.main(["signoff", "build/design/", "-v", "--only", "bench"]) == 7
    print(calls)
    assert calls == [["signoff", "run", "signoff/cds_column.toml", "-D", "design=build/design", "-v", "--only", "bench"]]


def test_configuration_takes_every_path_from_the_design_variable():
    config = tomllib.loads(CONFIG.read_text())
    print(f"vars {config['vars']}")
    assert config["vars"] == {"design": "build/cds_column"}
    text = CONFIG.read_text().replace('design = "build/cds_column"', "")
    assert "build/cds_column" not in text
    for cell in config["cell"]:
        # A cell that is not laid out yet has an empty layout
        assert cell["layout"] == "" or cell["layout"].startswith("$design/")
        assert cell["schematic"].startswith("$design/")
    for bench in config["bench"]:
        assert bench["deck"].startswith("$design/")
    for fault in config["fault"]:
        for key in ("build", "command"):
            if key in fault:
                assert "$design" in fault[key], f"{fault['name']}: {key} = {fault[key]}"


# PDK_ROOT

@pytest.mark.parametrize("root,says", [(None, "PDK_ROOT is not set, falling back to /opt/pdk"),
                                       ("/opt/pdk", "PDK_ROOT=/opt/pdk")])
def test_every_command_says_its_pdk_root(project, capsys, monkeypatch, root, says):
    for argv in (["verify", "build/design"], ["layout", "build/none"], ["signoff", "/tmp/design"],
                 ["size", "specs/cds_column.yaml", "-o", "specs"], ["lut", "--device", "x", "--corners", "y", "-o", "specs"]):
        if root is None:
            monkeypatch.delenv("PDK_ROOT", raising=False)
        else:
            monkeypatch.setenv("PDK_ROOT", root)
        with capsys.disabled():
            print(f"mika-sizer {' '.join(argv)} with PDK_ROOT {root}")
        assert cli.main(argv) != 0
        first = capsys.readouterr().out.splitlines()[0]
        assert first == f"{argv[0]}: {says}"


def test_rerun_refuses_a_foreign_file_in_operating(tmp_path):
    folder = tmp_path / "design"
    (folder / "operating" / "tt").mkdir(parents=True)
    (folder / MARKER).write_text("size\n")
    (folder / "operating" / "tt" / "op.spice").write_text("* op\n")
    print("a clean operating folder, then one with a notes file")
    design.check_output(folder)
    (folder / "operating" / "tt" / "notes.txt").write_text("mine\n")
    with pytest.raises(design.OutputError, match="notes.txt was not written by mika-sizer"):
        design.check_output(folder)


# Views after the sign-off run

@pytest.fixture
def written(monkeypatch):
    from mika_sizer import views

    seen = []
    monkeypatch.setattr(views, "write", lambda design_dir, run_dir, command, line: seen.append((design_dir, run_dir, command, line)))
    return seen


@pytest.mark.parametrize("status", [0, 1])
def test_signoff_writes_the_views_after_a_whole_run(project, capsys, monkeypatch, written, status):
    assert size("build/design") == 0
    monkeypatch.setattr(cli, "pass_through", lambda command: (status, "SIGNOFF OPEN cds_column"))
    print(f"mika-sizer signoff build/design with signoff exiting {status}")
    assert cli.main(["signoff", "build/design"]) == status
    print(written)
    assert written == [(Path("build/design"), Path("build/signoff/cds_column"), "mika-sizer signoff build/design",
                        "SIGNOFF OPEN cds_column")]


@pytest.mark.parametrize("extra,run_dir", [(["--out", "build/signoff/other"], "build/signoff/other"),
                                           (["-v", "--out=build/x"], "build/x")])
def test_signoff_reads_the_run_where_out_puts_it(project, monkeypatch, written, extra, run_dir):
    assert size("build/design") == 0
    monkeypatch.setattr(cli, "pass_through", lambda command: (0, "SIGNOFF PASS cds_column"))
    print(f"mika-sizer signoff build/design {' '.join(extra)}")
    assert cli.main(["signoff", "build/design", *extra]) == 0
    assert written[0][1] == Path(run_dir)


@pytest.mark.parametrize("extra,status", [(["--only", "lvs"], 0), (["--only=drc"], 0), (["--early", "x.odb"], 0),
                                          ([], 2)])
def test_signoff_writes_no_views_after_a_partial_or_unread_run(project, monkeypatch, written, extra, status):
    assert size("build/design") == 0
    monkeypatch.setattr(cli, "pass_through", lambda command: (status, "SIGNOFF OPEN cds_column"))
    print(f"mika-sizer signoff build/design {' '.join(extra)} with signoff exiting {status}")
    assert cli.main(["signoff", "build/design", *extra]) == status
    assert written == []


def test_signoff_fails_on_views_that_cannot_be_written(project, capsys, monkeypatch):
    from mika_sizer import views

    def refuse(design_dir, run_dir, command, line):
        raise views.ViewsError("build/signoff/cds_column/report.json: cannot read the run's report")

    assert size("build/design") == 0
    capsys.readouterr()
    monkeypatch.setattr(cli, "pass_through", lambda command: (0, "SIGNOFF PASS cds_column"))
    monkeypatch.setattr(views, "write", refuse)
    print("mika-sizer signoff build/design with an unreadable report")
    assert cli.main(["signoff", "build/design"]) == 1
    assert "report.json" in one_error_line(capsys)


def test_configuration_holds_the_committed_views_to_the_built_ones():
    config = tomllib.loads(CONFIG.read_text())
    print(f"rebuilt {config['rebuilt']}")
    assert {(entry["committed"], entry["built"]) for entry in config["rebuilt"]} == {
        ("views/*.sym", "$design/*.sym"), ("views/*.lef", "$design/layout/*.lef")}


def test_signoff_passes_the_output_and_status_through(capsys):
    with capsys.disabled():
        print("pass_through of a command that prints three lines and exits 3")
    status, last = cli.pass_through(["sh", "-c", "echo one; echo; echo 'SIGNOFF FAIL x: 1 failed'; exit 3"])
    assert (status, last) == (3, "SIGNOFF FAIL x: 1 failed")
    assert capsys.readouterr().out == "one\n\nSIGNOFF FAIL x: 1 failed\n"


def test_signoff_fails_when_signoff_cannot_start(project, capsys, monkeypatch):
    assert size("build/design") == 0
    capsys.readouterr()
    monkeypatch.setenv("PATH", str(project))
    print("mika-sizer signoff build/design with no signoff on PATH")
    assert cli.main(["signoff", "build/design"]) == 2
    assert "cannot run signoff" in one_error_line(capsys)
