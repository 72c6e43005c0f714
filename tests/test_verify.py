# Verification tests

import hashlib
import json
import math
import shutil
from pathlib import Path

import pytest
import yaml

from mika_sizer import benches, cli, ngspice, specification, verify
from mika_sizer.layout import MARKER
from mika_sizer.verify import Prediction, Row, Run, VerifyError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "verify"
SPEC = ROOT / "specs" / "cds_column.yaml"
PORTS = "inp inn outp outn cmc vbn ibias vdd vss"
SECTIONS = ("mos_tt", "mos_tt_mismatch", "mos_ss", "mos_ss_mismatch", "mos_ff", "mos_ff_mismatch", "mos_sf")

# Corners of the stand-in, and limits and targets within its reach
CORNERS = [
    {"name": "tt", "section": "mos_tt", "vdd": 1.2, "temp": 27},
    {"name": "ss", "section": "mos_ss", "vdd": 1.08, "temp": 85},
    {"name": "ff", "section": "mos_ff", "vdd": 1.32, "temp": -40},
    {"name": "ss_cold", "section": "mos_ss", "vdd": 1.08, "temp": -40},
    {"name": "ff_hot", "section": "mos_ff", "vdd": 1.08, "temp": 85},
]
LIMITS = {"dc_gain_db": {"min": 10}, "ugf_mhz": {"min": 10}, "phase_margin_deg": {"min": 60},
          "cmfb_phase_margin_deg": {"min": 45}, "offset_sigma_mv": {"max": 20}, "supply_current_ua": {"max": 300}}
TARGETS = {"dc_gain_db": 10, "ugf_mhz": 10, "offset_sigma_mv": 20, "supply_current_ua": 200}

# Predictions within a few percent of what the stand-in simulates
PREDICTIONS = {
    "tt": {"gain_db": 15.8, "ugf_mhz": 23.8},
    "ss": {"gain_db": 14.3, "ugf_mhz": 19.9},
    "ff": {"gain_db": 17.7, "ugf_mhz": 29.7},
    "ss_cold": {"gain_db": 17.2, "ugf_mhz": 28.9},
    "ff_hot": {"gain_db": 13.9, "ugf_mhz": 20.2},
}

# Bench table of the stand-in bodies in tests/cases/verify/design/benches
STAND_IN_BENCHES = {
    "ac": {"title": "", "instances": {"xdut": ("ota", PORTS)}, "figures": ("gain_db", "ugf_mhz", "idd_ua"),
           "parameters": ("cload", "iref", "vicm", "vocm")},
    "loop": {"title": "", "instances": {"xdut": ("ota", PORTS)}, "figures": ("pm_deg", "crossover_mhz"),
             "parameters": ()},
    "cmfb": {"title": "", "instances": {"xdut": ("ota", PORTS)}, "figures": ("pm_deg",), "parameters": ()},
    "offset": {"title": "", "instances": {"xdut": ("ota", PORTS)}, "figures": ("vos_mv",), "parameters": ()},
}


def _spec_file(folder):
    data = yaml.safe_load(SPEC.read_text())
    data.update({"block": "verify_test", "corners": CORNERS, "limits": LIMITS})
    data["targets"].update(TARGETS)
    path = folder / "specification.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.fixture
def spec(tmp_path):
    return specification.load(_spec_file(tmp_path))


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Design folder of the stand-in cell, with the stand-in bench table in force."""
    folder = tmp_path / "design"
    shutil.copytree(CASES / "design", folder)
    (folder / MARKER).write_text("size\n")
    design = {"cell": "ota", "specification": str(_spec_file(tmp_path)), "predictions": PREDICTIONS}
    (folder / "design.json").write_text(json.dumps(design, indent=1) + "\n")
    monkeypatch.setattr(benches, "BENCHES", STAND_IN_BENCHES)
    return folder


def _make_kit(root, monkeypatch, sections=SECTIONS, caps=("cap_typ", "cap_wcs")):
    """Model libraries that hold nothing but their section names, in a new folder since kit caches each file."""
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("".join(f".LIB {name}\n.ENDL {name}\n" for name in sections))
    if caps is not None:
        (models / "cornerCAP.lib").write_text("".join(f".LIB {name}\n.ENDL {name}\n" for name in caps))
    monkeypatch.setenv("PDK_ROOT", str(root))
    return models


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    return _make_kit(tmp_path / "pdk", monkeypatch)


def _verify(folder, *extra):
    argv = ["verify", str(folder), *extra]
    print("mika-sizer", " ".join(argv))
    return cli.main(argv)


def _report(folder):
    return json.loads((folder / "verify" / "report.json").read_text())


# Header and decks

def test_deck_puts_the_header_after_the_title(fake_kit, spec):
    body = "* ac bench title\n* netlisted\nxdut a b ota\n.end\n"
    corner = spec.corner("ss_cold")
    text = verify.deck(body, corner, "mos_ss", 17, [Path("/d/ota.spice"), Path("/d/cmfb.spice")])
    print(text)
    assert text.splitlines() == [
        "* ac bench title",
        f".lib {fake_kit / 'cornerMOSlv.lib'} mos_ss",
        f".lib {fake_kit / 'cornerCAP.lib'} cap_typ",
        ".temp -40",
        ".param vdd=1.08",
        ".option seed=17",
        ".include /d/ota.spice",
        ".include /d/cmfb.spice",
        "* netlisted",
        "xdut a b ota",
        ".end",
    ]


def test_mismatch_section_comes_from_the_kit(fake_kit, tmp_path, monkeypatch):
    assert verify.mismatch_section("mos_tt") == "mos_tt_mismatch"
    _make_kit(tmp_path / "short", monkeypatch, sections=("mos_tt", "mos_ss", "mos_ff"))
    with pytest.raises(VerifyError, match="mos_tt_mismatch"):
        verify.mismatch_section("mos_tt")


@pytest.mark.parametrize("section, includes, words", [
    ("mos_xx", [Path("/d/ota.spice")], "unknown model section 'mos_xx'"),
    ("mos_tt", [Path("/d d/ota.spice")], "blanks"),
])
def test_header_refuses(fake_kit, spec, section, includes, words):
    with pytest.raises(VerifyError, match=words):
        verify.header(spec.corner("tt"), section, 11, includes)


def test_header_without_the_kit_fails(spec, tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(VerifyError, match="not found under PDK_ROOT"):
        verify.header(spec.corner("tt"), "mos_tt", 11, [])


def test_header_without_cap_typ_fails(spec, tmp_path, monkeypatch):
    _make_kit(tmp_path / "wcs", monkeypatch, caps=("cap_wcs",))
    with pytest.raises(VerifyError, match="unknown capacitor section .cap_typ."):
        verify.header(spec.corner("tt"), "mos_tt", 11, [])
    _make_kit(tmp_path / "none", monkeypatch, caps=None)
    with pytest.raises(VerifyError, match="kit file missing"):
        verify.header(spec.corner("tt"), "mos_tt", 11, [])


def test_deck_of_a_title_alone_fails(fake_kit, spec):
    with pytest.raises(VerifyError, match="title line"):
        verify.deck("* title only\n", spec.corner("tt"), "mos_tt", 11, [])


def test_plan_runs_every_corner_and_the_samples_at_tt(fake_kit, stand_in):
    spec = specification.load(json.loads((stand_in / "design.json").read_text())["specification"])
    corners = verify.select_corners(spec, ["mos_ss"])
    runs, jobs, hashes = verify.plan(stand_in, spec, corners, 3, 40)
    for run, job in zip(runs, jobs):
        print(f"{run.folder}: {run.section}, seed {run.seed}")
        assert job.body_hash == hashes[run.bench]
        assert f".option seed={run.seed}" in job.deck
        assert f" {run.section}\n" in job.deck
        assert f".include {stand_in / 'ota.spice'}" in job.deck
    assert [(run.bench, run.corner.name, run.section, run.seed) for run in runs if run.bench == "ac"] == \
        [("ac", "ss", "mos_ss", 40), ("ac", "ss_cold", "mos_ss", 40)]
    offset = [run for run in runs if run.bench == "offset"]
    assert [(run.corner.name, run.section, run.seed, run.folder) for run in offset] == [
        ("tt", "mos_tt_mismatch", 40, "runs/offset/tt/sample_000"),
        ("tt", "mos_tt_mismatch", 41, "runs/offset/tt/sample_001"),
        ("tt", "mos_tt_mismatch", 42, "runs/offset/tt/sample_002"),
    ]
    assert hashes["ac"] == hashlib.sha256((stand_in / "benches" / "ac.spice").read_bytes()).hexdigest()


def test_ugf_prediction_follows_the_cells_of_ac(monkeypatch):
    table = {"ac": dict(STAND_IN_BENCHES["ac"])}
    monkeypatch.setattr(benches, "BENCHES", table)
    assert verify.ugf_prediction_key() == "ugf_mhz"
    table["ac"]["instances"] = {"xdut": ("ota", PORTS), "xcmfb": ("cmfb", "outp outn vocm vbn cmc")}
    assert verify.ugf_prediction_key() == "ugf_with_cmfb_mhz"


# Corner selection

@pytest.mark.parametrize("sections, names", [
    (["mos_ss"], ["ss", "ss_cold"]),
    (["mos_tt", "mos_ff"], ["tt", "ff", "ff_hot"]),
    (["mos_ff", "mos_tt"], ["tt", "ff", "ff_hot"]),
    (["mos_ff", "mos_ss", "mos_tt", ""], ["tt", "ss", "ff", "ss_cold", "ff_hot"]),
])
def test_corner_selection(fake_kit, spec, sections, names):
    chosen = [corner.name for corner in verify.select_corners(spec, sections)]
    print(f"{','.join(sections)}: {' '.join(chosen)}")
    assert chosen == names


@pytest.mark.parametrize("sections, words", [
    ([], "lists no model section"),
    ([""], "lists no model section"),
    (["mos_tt", "mos_xx"], "unknown model section 'mos_xx'"),
    (["mos_sf"], "no corner of .* uses section mos_sf"),
    (["mos_tt_mismatch"], "mismatch section"),
])
def test_corner_selection_refuses(fake_kit, spec, sections, words):
    with pytest.raises(VerifyError, match=words):
        verify.select_corners(spec, sections)


# Statistics and margins

def test_sigma_hand_value():
    # Deviations from the mean 7/3 are -4/3, -1/3 and 5/3, so the variance is (42/9)/2
    hand = math.sqrt(21 / 9)
    for values in ([1.0, 2.0, 4.0], [4.0, 1.0, 2.0], [11.0, 12.0, 14.0]):
        print(f"sigma of {values}: {verify.sigma(values):.6f} (hand {hand:.6f})")
        assert verify.sigma(values) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.5]])
def test_sigma_needs_two_samples(values):
    with pytest.raises(ValueError, match="2 or more"):
        verify.sigma(values)


@pytest.mark.parametrize("side, limit, value, state", [
    ("min", 52.0, 52.001, "pass"),
    ("min", 52.0, 52.0, "pass"),
    ("min", 52.0, 51.999, "fail"),
    ("max", 300.0, 299.999, "pass"),
    ("max", 300.0, 300.0, "pass"),
    ("max", 300.0, 300.001, "fail"),
])
def test_margin_at_each_limit(side, limit, value, state):
    row = Row("ac.figure", "tt", value, "key", side, limit)
    print(f"{side} {limit:g}: {value:g} has margin {row.margin:+.4f}, {row.state}")
    assert row.state == state
    assert row.margin == pytest.approx(value - limit if side == "min" else limit - value)


def test_margin_of_an_unknown_side_fails():
    with pytest.raises(ValueError, match="neither min nor max"):
        verify.margin("mid", 1.0, 2.0)


def test_unmeasured_row_is_not_a_pass():
    row = Row("ac.gain_db", "tt", None, "dc_gain_db", "min", 52.0, "figure gain_db is missing")
    assert row.state == "not measured" and row.margin is None


def test_worst_in_both_orders():
    low = Row("ac.gain_db", "ss", 52.5, "dc_gain_db", "min", 52.0)
    high = Row("ac.gain_db", "ff", 60.0, "dc_gain_db", "min", 52.0)
    unmeasured = Row("ac.gain_db", "tt", None, "dc_gain_db", "min", 52.0)
    for rows in ([low, high, unmeasured], [unmeasured, high, low]):
        assert verify.worst(rows) is low
    near = Row("ac.idd_ua", "ff", 299.0, "supply_current_ua", "max", 300.0)
    far = Row("ac.idd_ua", "ss", 150.0, "supply_current_ua", "max", 300.0)
    for rows in ([near, far], [far, near]):
        assert verify.worst(rows) is near


def _samples(corner, values, seed=11):
    return [Run("offset", corner, "mos_tt_mismatch", seed + index, f"runs/offset/tt/sample_{index:03d}", index,
                {"vos_mv": value}) for index, value in enumerate(values)]


@pytest.mark.parametrize("spread, state", [(1.999, "pass"), (2.001, "fail")])
def test_offset_row_is_a_sigma_about_the_mean(spec, spread, state):
    # Two samples at mean +- spread/sqrt(2) have a sigma of spread, whatever the mean
    values = [25.0 + spread / math.sqrt(2), 25.0 - spread / math.sqrt(2)]
    row = verify.mismatch_row("offset.vos_mv", "vos_mv", _samples(spec.corner("tt"), values), "offset_sigma_mv",
                              "max", 2.0)
    print(f"samples {values}: sigma {row.value:.4f} mV, {row.state}")
    assert row.value == pytest.approx(spread)
    assert row.statistic["mean"] == pytest.approx(25.0)
    assert row.statistic["count"] == 2 and row.statistic["seeds"] == [11, 12]
    assert row.state == state


def test_offset_row_of_a_failed_sample_is_not_measured(spec):
    runs = _samples(spec.corner("tt"), [0.1, 0.2, 0.3])
    runs[1].figures, runs[1].error = None, "bench offset failed"
    row = verify.mismatch_row("offset.vos_mv", "vos_mv", runs, "offset_sigma_mv", "max", 2.0)
    assert row.state == "not measured"
    runs = _samples(spec.corner("tt"), [0.1, 0.2, 0.3])
    runs[2].figures = {}
    assert verify.mismatch_row("offset.vos_mv", "vos_mv", runs).reason == "figure vos_mv is missing"


def test_failed_run_and_missing_figure_leave_rows_unmeasured(spec, monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", {"ac": STAND_IN_BENCHES["ac"]})
    corners = [spec.corner("tt"), spec.corner("ss")]
    runs = [Run("ac", corners[0], "mos_tt", 11, "runs/ac/tt", figures={"gain_db": 60.0, "ugf_mhz": 80.0}),
            Run("ac", corners[1], "mos_ss", 11, "runs/ac/ss", error="bench ac failed")]
    rows = {(row.figure, row.corner): row for row in verify.limit_rows(spec, runs, corners)}
    for row in rows.values():
        print(f"{row.figure} at {row.corner}: {row.state} {row.reason}")
    assert rows["ac.gain_db", "tt"].state == "pass"
    assert rows["ac.idd_ua", "tt"].state == "not measured"
    assert rows["ac.idd_ua", "tt"].reason == "figure idd_ua is missing"
    assert rows["ac.gain_db", "ss"].state == "not measured"
    assert rows["loop.pm_deg", "every corner"].reason == "no bench loop"
    assert rows["offset.vos_mv", "tt"].reason == "no bench offset"


def test_failed_bench_and_missing_figure_fail_the_judgement(spec, monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", {"ac": STAND_IN_BENCHES["ac"]})
    monkeypatch.setattr(verify, "LIMITS", {key: value for key, value in verify.LIMITS.items() if key.startswith("ac.")})
    corners = [spec.corner("tt"), spec.corner("ss")]
    predicted = {name: {"gain_db": 60.0, "ugf_mhz": 80.0} for name in ("tt", "ss")}
    good = {"gain_db": 60.0, "ugf_mhz": 80.0, "idd_ua": 150.0}

    def runs(tt, ss):
        return [Run("ac", corners[0], "mos_tt", 11, "runs/ac/tt", figures=tt),
                Run("ac", corners[1], "mos_ss", 11, "runs/ac/ss", figures=ss)]

    assert verify.judge(spec, corners, runs(good, good), {}, predicted, set())["failures"] == []
    judged = verify.judge(spec, corners, runs(good, {"gain_db": 60.0, "idd_ua": 150.0}), {}, predicted, set())
    print("\n".join(judged["failures"]))
    assert judged["failures"] == ["ac.ugf_mhz at ss is not measured (figure ugf_mhz is missing)",
                                  "prediction:ugf_mhz:ss is not compared (figure ugf_mhz is missing)"]
    failed = runs(None, None)
    for run in failed:
        run.error = "bench ac failed"
    judged = verify.judge(spec, corners, failed, {"ac": "1 of 2 runs failed, first: runs/ac/ss: ngspice exit 1"},
                          predicted, set())
    print("\n".join(judged["failures"]))
    assert judged["failures"] == ["bench ac: 1 of 2 runs failed, first: runs/ac/ss: ngspice exit 1"]
    assert {row.state for row in judged["rows"]} == {"not measured"}


# Predictions

@pytest.mark.parametrize("figure", ["gain_db", "ugf_mhz"])
@pytest.mark.parametrize("ratio, state", [(0.901, "within"), (1.099, "within"), (0.899, "miss"), (1.101, "miss")])
def test_prediction_target(figure, ratio, state):
    simulated = 55.0 if figure == "gain_db" else 80.0
    predicted = simulated + 20 * math.log10(ratio) if figure == "gain_db" else simulated * ratio
    row = Prediction(figure, "ss", predicted, simulated, verify.prediction_error(figure, predicted, simulated))
    print(f"{figure}: predicted {predicted:.4f} against {simulated:g}, error {row.error * 100:+.2f} %, {row.state}")
    assert row.error == pytest.approx(ratio - 1)
    assert row.state == state


def test_prediction_against_a_non_positive_figure_fails():
    with pytest.raises(ValueError, match="no relative error"):
        verify.prediction_error("ugf_mhz", 80.0, 0.0)


def _predictions(errors):
    return [Prediction("gain_db", corner, 55.0, 55.0, error) for corner, error in errors]


@pytest.mark.parametrize("order", [(("tt", 0.02), ("ss", -0.112)), (("ss", -0.112), ("tt", 0.02))])
def test_listed_miss_passes_and_unlisted_fails(order):
    rows = _predictions(order)
    print("rows in order", [row.corner for row in rows])
    assert verify.against_pending(rows, {"prediction:gain_db:ss"}) == ([], [], [])
    assert verify.against_pending(rows, set()) == (["prediction:gain_db:ss"], [], [])


@pytest.mark.parametrize("order", [(("tt", 0.02), ("ss", -0.099)), (("ss", -0.099), ("tt", 0.02))])
def test_listed_row_that_no_longer_misses_fails(order):
    assert verify.against_pending(_predictions(order), {"prediction:gain_db:ss"}) == \
        ([], ["prediction:gain_db:ss"], [])


def test_listed_row_of_a_corner_not_run_is_not_judged():
    rows = _predictions([("tt", 0.02)]) + [Prediction("gain_db", "ss", 55.0, None, reason="bench ac failed")]
    assert verify.against_pending(rows, {"prediction:gain_db:ss", "prediction:ugf_mhz:ff"}) == \
        ([], [], ["prediction:gain_db:ss", "prediction:ugf_mhz:ff"])


def test_pending_rows_are_read(spec):
    text = ("cds_column:spec:offset_sigma   not yet\n"
            "prediction:gain_db:ss          11.2 % low\n"
            "\n"
            "prediction:ugf_mhz:ff_hot      low\n")
    assert verify.pending_rows(text, spec) == {"prediction:gain_db:ss", "prediction:ugf_mhz:ff_hot"}


@pytest.mark.parametrize("line, words", [
    ("prediction:gain_db:ss\n", "gives no reason"),
    ("prediction:gain:ss   low\n", "is not prediction:FIGURE:CORNER"),
    ("prediction:gain_db:nowhere   low\n", "is not prediction:FIGURE:CORNER"),
    ("prediction:gain_db   low\n", "is not prediction:FIGURE:CORNER"),
])
def test_garbled_pending_row_fails(spec, line, words):
    with pytest.raises(VerifyError, match=words):
        verify.pending_rows(line, spec)


# Whole runs of the stand-in cell

def test_stand_in_passes(stand_in, monkeypatch):
    # Name the folder relative to the cwd, as the report's command must give it
    monkeypatch.chdir(stand_in.parent)
    assert _verify(Path(stand_in.name), "--mc", "4", "--seed", "21", "-j", "2") == 0
    report = _report(stand_in)
    assert report["status"] == "pass" and not report["failures"]
    assert report["path"] == "batch ngspice"
    assert {(row["figure"], row["corner"]) for row in report["rows"]} >= {
        ("ac.gain_db", "ss_cold"), ("ac.ugf_mhz", "ff_hot"), ("loop.pm_deg", "tt"), ("cmfb.pm_deg", "ff"),
        ("ac.idd_ua", "ss"), ("offset.vos_mv", "tt")}
    offset = next(row for row in report["rows"] if row["figure"] == "offset.vos_mv")
    print(f"offset: samples {offset['samples']}, sigma {offset['sigma']:.4f} mV")
    assert offset["seeds"] == [21, 22, 23, 24] and offset["count"] == 4
    assert len(set(offset["samples"])) == 4
    assert all(row["state"] == "within" for row in report["predictions"])
    assert len(report["predictions"]) == 10
    assert report["command"] == f"mika-sizer verify {stand_in.name} --corners mos_tt,mos_ss,mos_ff --mc 4 --seed 21"

    # Check the report and the run folders
    text = (stand_in / "verify" / "report.rst").read_text()
    assert "\npath: batch ngspice\n" in text and "the design folder holds no CACE datasheet cace/ota.yaml" in text
    assert "Verification passed." in text
    assert (stand_in / "verify" / "offset_histogram.png").read_bytes()[:4] == b"\x89PNG"
    for bench, entry in report["benches"].items():
        digest = hashlib.sha256((stand_in / "benches" / f"{bench}.spice").read_bytes()).hexdigest()
        assert entry["sha256"] == digest
        folders = [run["folder"] for run in report["runs"] if run["bench"] == bench]
        for folder in folders:
            run = stand_in / "verify" / folder
            assert (run / "body.sha256").read_text().strip() == digest
            assert "set num_threads=1" in (run / f"{bench}.spice").read_text()
    assert not list(stand_in.glob(".verify-*"))


def test_offset_samples_repeat_with_their_seeds(stand_in):
    samples = []
    for _ in range(2):
        assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2", "--seed", "5") == 0
        samples.append(next(row for row in _report(stand_in)["rows"] if row["figure"] == "offset.vos_mv")["samples"])
    print("samples of two runs with seed 5:", samples)
    assert samples[0] == samples[1] and samples[0][0] != samples[0][1]


@pytest.mark.parametrize("margin, code", [(60.1, 0), (59.9, 1)])
def test_phase_margin_just_past_its_limit_fails(stand_in, margin, code):
    body = stand_in / "benches" / "loop.spice"
    body.write_text(body.read_text().replace("let pm_deg = 70", f"let pm_deg = {margin}"))
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == code
    row = next(row for row in _report(stand_in)["rows"] if row["figure"] == "loop.pm_deg")
    print(f"pm {margin}: {row['state']}, margin {row['margin']:+.2f}")
    assert row["state"] == ("pass" if code == 0 else "fail")


@pytest.mark.parametrize("old, new, words", [
    ("print ugf_mhz", "if 0\nprint ugf_mhz\nend", "figure ugf_mhz is missing"),
    ("when vod_db=0 fall=1", "when vod_db=500 fall=1", "failed"),
])
def test_missing_figure_or_failed_measure_fails(stand_in, capsys, old, new, words):
    # Pass first, so that the failed run must replace a finished report
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    body = stand_in / "benches" / "ac.spice"
    body.write_text(body.read_text().replace(old, new))
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 1
    output = capsys.readouterr().out
    report = _report(stand_in)
    print("\n".join(report["failures"]))
    assert report["status"] == "fail"
    assert any(failure.startswith("bench ac:") and words in failure for failure in report["failures"])
    assert {row["state"] for row in report["rows"] if row["figure"].startswith("ac.")} == {"not measured"}
    assert "Verification failed." in (stand_in / "verify" / "report.rst").read_text()
    assert "verify: FAIL" in output


def test_crash_keeps_the_old_report(stand_in, monkeypatch):
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    before = (stand_in / "verify" / "report.json").read_text()

    def broken(*args, **kwargs):
        raise OSError("disk full")

    monkeypatch.setattr(verify, "write_report", broken)
    with pytest.raises(OSError):
        verify.run(stand_in, ["mos_tt"], 2, 11)
    assert (stand_in / "verify" / "report.json").read_text() == before
    assert not list(stand_in.glob(".verify-*"))


def test_broken_histogram_fails(stand_in, monkeypatch):
    def broken(path, row):
        raise RuntimeError("no backend")

    monkeypatch.setattr(verify, "histogram", broken)
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 1
    report = _report(stand_in)
    assert report["status"] == "fail" and "histogram not drawn" in report["failures"][0]
    assert not (stand_in / "verify" / "offset_histogram.png").exists()


def test_failed_bench_run_fails(stand_in, monkeypatch):
    def failing(jobs, workers=None, log=print):
        raise ngspice.RunError(f"1 of {len(jobs)} runs failed, first: {jobs[0].folder}: ngspice exit 1")

    monkeypatch.setattr(ngspice, "run_many", failing)
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 1
    report = _report(stand_in)
    print("\n".join(report["failures"]))
    assert report["failures"][0] == "bench ac: 1 of 1 runs failed, first: runs/ac/tt: ngspice exit 1"
    assert all(row["state"] == "not measured" for row in report["rows"])
    assert all(row["state"] == "not compared" for row in report["predictions"])


def test_prediction_misses_against_the_pending_list(stand_in, tmp_path, capsys):
    pending = tmp_path / "pending"

    # A miss that is listed passes
    design = json.loads((stand_in / "design.json").read_text())
    design["predictions"]["tt"]["ugf_mhz"] = 23.8 * 1.2
    (stand_in / "design.json").write_text(json.dumps(design))
    pending.write_text("prediction:ugf_mhz:tt   20 % high\n")
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2", "--pending", str(pending)) == 0
    assert "prediction:ugf_mhz:tt" in capsys.readouterr().out

    # The same miss not listed fails
    pending.write_text("cds_column:spec:offset_sigma   other rows do not count\n")
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2", "--pending", str(pending)) == 1
    assert "FAIL prediction:ugf_mhz:tt misses the 10 % target and is not listed" in capsys.readouterr().out

    # Without a pending list a miss is reported and does not fail
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    assert [row["key"] for row in _report(stand_in)["predictions"] if row["state"] == "miss"] == \
        ["prediction:ugf_mhz:tt"]

    # A listed row that no longer misses fails
    design["predictions"]["tt"]["ugf_mhz"] = 23.8
    (stand_in / "design.json").write_text(json.dumps(design))
    pending.write_text("prediction:ugf_mhz:tt   20 % high\nprediction:gain_db:ss   corner not run\n")
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2", "--pending", str(pending)) == 1
    output = capsys.readouterr().out
    print(output)
    assert "FAIL prediction:ugf_mhz:tt is listed in" in output
    assert "prediction:gain_db:ss is listed in" in output and "not judged" in output
    assert _report(stand_in)["pending"]["stale"] == ["prediction:ugf_mhz:tt"]


# Refused inputs

def _garble(folder, change):
    path = folder / "design.json"
    if change == "not json":
        path.write_text("{ predictions")
        return
    design = json.loads(path.read_text())
    if change == "no predictions":
        del design["predictions"]
    elif change == "prediction not a number":
        design["predictions"]["ss"]["gain_db"] = "high"
    elif change == "corner without predictions":
        del design["predictions"]["ff_hot"]
    elif change == "no specification file":
        design["specification"] = str(folder / "missing.yaml")
    path.write_text(json.dumps(design))


@pytest.mark.parametrize("change, words", [
    ("not json", "not valid JSON"),
    ("no predictions", "no 'predictions'"),
    ("prediction not a number", "prediction gain_db of corner ss is 'high'"),
    ("corner without predictions", "no predictions for corner ff_hot"),
    ("no specification file", "missing.yaml"),
])
def test_garbled_design_json_is_refused(stand_in, capsys, change, words):
    _garble(stand_in, change)
    assert _verify(stand_in, "--mc", "2") == 2
    error = capsys.readouterr().err
    print(change, "->", error.strip())
    assert error.count("\n") == 1 and words in error
    assert not (stand_in / "verify").exists()


def _remove(folder, what):
    if what == "folder":
        shutil.rmtree(folder)
    elif what == "marker":
        (folder / MARKER).unlink()
    elif what == "body deck":
        (folder / "benches" / "offset.spice").unlink()
    elif what == "cell netlist":
        (folder / "ota.spice").unlink()
    elif what == "foreign verify folder":
        (folder / "verify").mkdir()
        (folder / "verify" / "notes.txt").write_text("mine\n")
    elif what == "verify file":
        (folder / "verify").write_text("mine\n")
    elif what == "body with a .lib":
        body = folder / "benches" / "loop.spice"
        body.write_text(body.read_text().replace("Vground", ".lib models.lib mos_tt\nVground"))


@pytest.mark.parametrize("what, extra, words", [
    ("folder", [], "is not a folder"),
    ("marker", [], "is not a design folder of mika-sizer size"),
    ("body deck", [], "offset.spice: body deck not found"),
    ("cell netlist", [], "netlist of cell ota not found"),
    ("foreign verify folder", [], "is not a folder of mika-sizer verify"),
    ("verify file", [], "is not a folder of mika-sizer verify"),
    ("body with a .lib", [], "holds a .lib line"),
    (None, ["--mc", "0"], "--mc 0 is below 1"),
    (None, ["--seed", "-1"], "--seed -1 is negative"),
    (None, ["-j", "0"], "-j 0 is below 1"),
    (None, ["--corners", "mos_tt,mos_xx"], "unknown model section 'mos_xx'"),
    (None, ["--pending", "/nonexistent/pending"], "pending list not readable"),
])
def test_bad_input_is_refused(stand_in, capsys, what, extra, words):
    if what:
        _remove(stand_in, what)
    assert _verify(stand_in, "--mc", "2", *extra) == 2
    error = capsys.readouterr().err
    print(what or " ".join(extra), "->", error.strip())
    assert error.count("\n") == 1 and words in error


# Bundled design

@pytest.mark.tables
def test_bundled_design_against_the_pending_list(tmp_path, monkeypatch, capsys):
    source = ROOT / "build" / "cds_column"
    assert (source / "design.json").is_file(), f"{source} holds no design point; run make size first"
    folder = tmp_path / "cds_column"
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("verify", "layout", "operating", "views"))
    monkeypatch.chdir(ROOT)
    code = _verify(folder, "--mc", "2", "--pending", str(ROOT / "signoff" / "pending"))
    output = capsys.readouterr()
    print(output.out)
    assert code in (0, 1), f"verify refused the bundled design: {output.err.strip()}"
    report = _report(folder)
    print("\n".join(report["failures"]))
    assert code == (0 if report["status"] == "pass" else 1)

    # Every bench ran at every corner, the samples at tt
    states = {row["state"] for row in report["rows"] + report["figures"]}
    assert "not measured" not in states
    assert {row["corner"] for row in report["rows"] if row["figure"] == "ac.gain_db"} == \
        {"tt", "ss", "ff", "ss_cold", "ff_hot"}
    offset = [row for row in report["rows"] if row["figure"] == "offset.vos_mv"]
    assert [row["seeds"] for row in offset] == [[11, 12]]
    for bench, entry in report["benches"].items():
        digest = hashlib.sha256((folder / "benches" / f"{bench}.spice").read_bytes()).hexdigest()
        assert entry["sha256"] == digest
        for run in report["runs"]:
            if run["bench"] == bench:
                assert (folder / "verify" / run["folder"] / "body.sha256").read_text().strip() == digest

    # The prediction misses are exactly the rows of signoff/pending
    assert all(row["state"] != "not compared" for row in report["predictions"])
    assert report["pending"]["unlisted"] == [] and report["pending"]["stale"] == []


# Stretch rows

def test_stretch_limits_follow_the_specification(spec):
    assert verify.STRETCH == {"cmrr.cmrr_db": "cmrr_db", "psrr.psrr_db": "psrr_db",
                              "swing.swing_vpp": "output_swing_vpp", "noise.cds_uv": "cds_output_noise_uv"}
    assert set(verify.STRETCH.values()) == set(spec.stretch) == set(specification.STRETCH_KEYS)


@pytest.mark.parametrize("side, values, index", [
    ("min", [65.0, 59.9, 70.0], 1),
    ("min", [70.0, 65.0, 59.9], 2),
    ("min", [59.9, 70.0, 65.0], 0),
    ("min", [61.0, 61.0, 62.0], 0),
    ("max", [150.0, 210.0, 190.0], 1),
    ("max", [210.0, 150.0, 190.0], 0),
    ("max", [190.0, 150.0, 210.0], 2),
])
def test_worst_sample_in_every_order(side, values, index):
    print(f"{side}: {values} -> sample {verify.worst_sample(values, side)}")
    assert verify.worst_sample(values, side) == index


@pytest.mark.parametrize("values, side", [([], "min"), ([1.0], "mid")])
def test_worst_sample_refuses(values, side):
    with pytest.raises(ValueError):
        verify.worst_sample(values, side)


def _table_with(*names):
    extra = {
        "swing": {"title": "", "instances": {"xdut": ("ota", PORTS)}, "figures": ("swing_vpp", "gain_mid_db"),
                  "parameters": ()},
        "cmrr": {"title": "", "instances": {"xdut": ("ota", PORTS)}, "figures": ("cmrr_db", "gain_1k_db"),
                 "parameters": ()},
    }
    return {**{name: STAND_IN_BENCHES[name] for name in ("ac",)}, **{name: extra[name] for name in names}}


def _cmrr_runs(spec, values):
    return [Run("cmrr", spec.corner("tt"), "mos_tt_mismatch", 11 + index, f"runs/cmrr/tt/sample_{index:03d}", index,
                {"cmrr_db": value, "gain_1k_db": 50.0 + index}) for index, value in enumerate(values)]


@pytest.mark.parametrize("values, state", [
    ([65.0, 60.001, 70.0], "pass"),
    ([65.0, 59.999, 70.0], "fail"),
    ([59.999, 70.0, 65.0], "fail"),
    ([70.0, 65.0, 59.999], "fail"),
])
def test_cmrr_stretch_row_holds_every_sample_and_never_fails(spec, monkeypatch, values, state):
    monkeypatch.setattr(benches, "BENCHES", _table_with("cmrr"))
    monkeypatch.setattr(verify, "LIMITS", {key: value for key, value in verify.LIMITS.items() if key.startswith("ac.")})
    corners = [spec.corner("tt")]
    good = Run("ac", corners[0], "mos_tt", 11, "runs/ac/tt", figures={"gain_db": 60.0, "ugf_mhz": 80.0,
                                                                      "idd_ua": 150.0})
    judged = verify.judge(spec, corners, [good, *_cmrr_runs(spec, values)], {},
                          {"tt": {"gain_db": 60.0, "ugf_mhz": 80.0}}, set())
    row = next(row for row in judged["stretch"] if row.figure == "cmrr.cmrr_db")
    print(f"cmrr samples {values}: worst {row.value} at seed {row.statistic['worst_seed']}, {row.state}")
    assert row.value == min(values) and row.state == state and not row.binding
    assert row.statistic["worst_seed"] == 11 + values.index(min(values))
    assert judged["failures"] == []
    assert [(row.figure, row.state) for row in judged["mismatch"]] == [("cmrr.cmrr_db", state),
                                                                       ("psrr.psrr_db", "not measured")]
    other = next(row for row in judged["others"] if row.figure == "cmrr.gain_1k_db")
    assert other.statistic["statistic"] == "sigma" and not other.binding


@pytest.mark.parametrize("value, state", [(1.001, "pass"), (0.999, "fail")])
def test_swing_stretch_row_just_past_its_limit_does_not_fail(spec, monkeypatch, value, state):
    monkeypatch.setattr(benches, "BENCHES", _table_with("swing"))
    monkeypatch.setattr(verify, "LIMITS", {key: value for key, value in verify.LIMITS.items() if key.startswith("ac.")})
    corners = [spec.corner("tt"), spec.corner("ss")]
    runs = [Run("ac", corner, corner.section, 11, f"runs/ac/{corner.name}",
                figures={"gain_db": 60.0, "ugf_mhz": 80.0, "idd_ua": 150.0}) for corner in corners]
    runs += [Run("swing", corners[0], "mos_tt", 11, "runs/swing/tt", figures={"swing_vpp": 1.2, "gain_mid_db": 50.0}),
             Run("swing", corners[1], "mos_ss", 11, "runs/swing/ss", figures={"swing_vpp": value, "gain_mid_db": 50.0})]
    predicted = {name: {"gain_db": 60.0, "ugf_mhz": 80.0} for name in ("tt", "ss")}
    judged = verify.judge(spec, corners, runs, {}, predicted, set())
    rows = {row.corner: row for row in judged["stretch"] if row.figure == "swing.swing_vpp"}
    print(f"swing at ss {value}: {rows['ss'].state}, margin {rows['ss'].margin:+.3f}")
    assert rows["ss"].state == state and rows["tt"].state == "pass"
    assert judged["failures"] == []


def test_failed_run_of_a_stretch_bench_fails(spec, monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", _table_with("swing"))
    monkeypatch.setattr(verify, "LIMITS", {key: value for key, value in verify.LIMITS.items() if key.startswith("ac.")})
    corners = [spec.corner("tt")]
    runs = [Run("ac", corners[0], "mos_tt", 11, "runs/ac/tt", figures={"gain_db": 60.0, "ugf_mhz": 80.0,
                                                                       "idd_ua": 150.0}),
            Run("swing", corners[0], "mos_tt", 11, "runs/swing/tt", error="bench swing failed")]
    judged = verify.judge(spec, corners, runs, {"swing": "1 of 1 runs failed, first: runs/swing/tt: ngspice exit 1"},
                          {"tt": {"gain_db": 60.0, "ugf_mhz": 80.0}}, set())
    print(judged["failures"])
    assert judged["failures"] == ["bench swing: 1 of 1 runs failed, first: runs/swing/tt: ngspice exit 1"]


def test_absent_benches(spec, monkeypatch, stand_in):
    # A stretch bench without its body is reported and does not fail; a binding bench missing from the table fails
    monkeypatch.setattr(benches, "BENCHES", {**STAND_IN_BENCHES, **_table_with("swing", "cmrr")})
    absent = verify.absent_benches(stand_in)
    print(absent)
    assert absent == {"swing": "the design folder has no body deck benches/swing.spice",
                      "cmrr": "the design folder has no body deck benches/cmrr.spice"}
    corners = [spec.corner("tt")]
    judged = verify.judge(spec, corners, [], {}, {}, set(), absent=absent)
    stretch = {row.figure: row for row in judged["stretch"]}
    assert stretch["swing.swing_vpp"].reason == absent["swing"] and stretch["swing.swing_vpp"].state == "not measured"
    assert stretch["noise.cds_uv"].reason == "no bench noise"
    others = {row.figure: row for row in judged["others"]}
    assert others["cmrr.gain_1k_db"].reason == absent["cmrr"] and not others["cmrr.gain_1k_db"].binding
    assert others["noise.vn_uv"].state == "not measured" and not others["noise.vn_uv"].binding
    assert not any("swing" in failure or "cmrr" in failure or "noise" in failure for failure in judged["failures"])

    monkeypatch.setattr(benches, "BENCHES", {name: STAND_IN_BENCHES[name] for name in ("ac", "cmfb", "offset")})
    judged = verify.judge(spec, corners, [], {}, {}, set(), absent={})
    print("\n".join(judged["failures"]))
    assert "loop.pm_deg at every corner is not measured (no bench loop)" in judged["failures"]


def test_stand_in_without_stretch_bodies_passes(stand_in, monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", {**STAND_IN_BENCHES, **_table_with("swing", "cmrr")})
    assert _verify(stand_in, "--corners", "mos_tt", "--mc", "2") == 0
    report = _report(stand_in)
    assert report["absent"] == {"swing": "the design folder has no body deck benches/swing.spice",
                                "cmrr": "the design folder has no body deck benches/cmrr.spice"}
    assert {row["state"] for row in report["stretch"]} == {"not measured"}
    assert not any(run["bench"] in ("swing", "cmrr") for run in report["runs"])
    assert "Benches not run:" in (stand_in / "verify" / "report.rst").read_text()


# Body hashes of the two paths

def _hashed(spec, path, digest, corner="tt"):
    return Run("ac", spec.corner(corner), "mos_tt", 11, f"runs/ac/{corner}", figures={"gain_db": 1.0}, path=path,
               body_hash=digest)


@pytest.mark.parametrize("cace_hash, batch_hash, equal", [
    ("a" * 64, "a" * 64, True),
    ("b" * 64, "a" * 64, False),
    ("a" * 64, "b" * 64, False),
    (None, "a" * 64, False),
    ("a" * 64, None, False),
])
def test_body_hashes_across_paths(spec, cace_hash, batch_hash, equal):
    runs = [_hashed(spec, verify.CACE, cace_hash, "tt"), _hashed(spec, verify.BATCH, batch_hash, "ss")]
    states = verify.body_states({"ac": "a" * 64}, runs)
    print(f"CACE {str(cace_hash)[:4]}, batch {str(batch_hash)[:4]}: {states['ac']}")
    assert states["ac"]["equal"] is equal
    assert states["ac"]["cace_runs"] == 1 and states["ac"]["batch_runs"] == 1
    failures = verify.judge(spec, [spec.corner("tt")], [], {}, {}, set(), bodies=states)["failures"]
    body_failures = [failure for failure in failures if failure.startswith("bench ac: the run folders")]
    assert len(body_failures) == (0 if equal else 1)


def test_body_hash_is_read_from_the_run_folder(spec, tmp_path):
    runs = [_hashed(spec, verify.BATCH, "a" * 64, "tt"), _hashed(spec, verify.BATCH, "a" * 64, "ss")]
    (tmp_path / "runs" / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "runs" / "ac" / "tt" / "body.sha256").write_text("a" * 64 + "\n")
    verify.read_hashes(tmp_path, runs)
    assert runs[0].body_hash == "a" * 64 and runs[1].body_hash is None
    assert not verify.body_states({"ac": "a" * 64}, runs)["ac"]["equal"]
