"""ngspice runner"""

import os
import shutil

import numpy as np
import pytest

from mika_sizer import kit, ngspice

DIVIDER = """* divider
v1 in 0 1.2
r1 in out 1k
r2 out 0 2k
.control
op
let ratio = v(out)/v(in)
print ratio
.endc
.end
"""

NMOS_OP = f"""* one sg13_lv_nmos operating point
{kit.model_include("mos_tt")}
xm1 d g 0 0 sg13_lv_nmos w=10u l=1u
vg g 0 0.6
vd d 0 0.6
.control
op
let gm_ms = @n.xm1.nsg13_lv_nmos[gm]*1e3
print gm_ms
.endc
.end
"""

MEASURED = """* divider sweep with measures
v1 in 0 1.2
r1 in out 1k
r2 out 0 2k
.dc v1 0 1.2 0.1
.meas dc vout find v(out) at=1.2
.meas dc vhigh find v(out) when v(in)={level}
.end
"""


# Runs that pass

def test_divider(tmp_path):
    result = ngspice.run(DIVIDER, tmp_path / "divider", required=["ratio"])
    print("divider ratio", result.figures["ratio"], f"in {result.seconds:.2f} s")
    assert result.figures["ratio"] == pytest.approx(2 / 3, rel=1e-6)
    folder = tmp_path / "divider"
    assert (folder / ".spiceinit").read_text() == kit.spiceinit_path().read_text()
    assert "set num_threads=1" in (folder / "deck.spice").read_text()
    assert (folder / "run.log").exists()
    assert not (folder / "body.sha256").exists()


def test_nmos_operating_point(tmp_path):
    result = ngspice.run(NMOS_OP, tmp_path / "nmos", required=["gm_ms"], body_hash="ab" * 32)
    print("gm", result.figures["gm_ms"], "mS")
    assert 0.5 < result.figures["gm_ms"] < 3.0
    assert (tmp_path / "nmos" / "body.sha256").read_text().strip() == "ab" * 32


def test_dot_measure_passes(tmp_path):
    result = ngspice.run(MEASURED.format(level=0.9), tmp_path / "meas", required=["vout", "vhigh"])
    assert result.figures["vout"] == pytest.approx(0.8)
    assert result.figures["vhigh"] == pytest.approx(0.6)


# Runs that fail

def test_syntax_error_fails(tmp_path):
    deck = DIVIDER.replace("r2 out 0 2k", "q2 out 0 2k")
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.run(deck, tmp_path / "syntax", required=["ratio"])
    print(caught.value)
    assert "\n" not in str(caught.value)


def test_failed_measure_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="vhigh"):
        ngspice.run(MEASURED.format(level=5), tmp_path / "meas", required=["vout", "vhigh"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="gain_db is missing"):
        ngspice.run(DIVIDER, tmp_path / "missing", required=["ratio", "gain_db"])


def test_time_out_fails(tmp_path):
    deck = DIVIDER.replace("print ratio", "let k = 0\nwhile k < 1\nlet k = 0\nend")
    with pytest.raises(ngspice.RunError, match="time-out"):
        ngspice.run(deck, tmp_path / "forever", timeout=2)


def test_missing_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.RunError, match="PDK_ROOT"):
        ngspice.run(DIVIDER, tmp_path / "run", required=["ratio"])


def test_missing_spiceinit_fails(monkeypatch, tmp_path):
    shutil.copytree(kit.kit_dir() / "libs.tech" / "ngspice" / "models", tmp_path / "pdk" / kit.KIT_NAME / "libs.tech"
                    / "ngspice" / "models")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(ngspice.RunError, match="spiceinit"):
        ngspice.run(DIVIDER, tmp_path / "run", required=["ratio"])


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "NGSPICE", "ngspice-nokit")
    with pytest.raises(ngspice.RunError, match="not found"):
        ngspice.run(DIVIDER, tmp_path / "run")


# Pool

def test_run_many_keeps_order(tmp_path):
    jobs = [ngspice.Job(DIVIDER.replace("2k", f"{k}k"), tmp_path / f"job{k}", required=["ratio"]) for k in (1, 2, 3)]
    results = ngspice.run_many(jobs, workers=2)
    assert [round(result.figures["ratio"], 4) for result in results] == [0.5, 0.6667, 0.75]


def test_run_many_fails_on_one_bad_run(tmp_path):
    jobs = [ngspice.Job(DIVIDER, tmp_path / "good", required=["ratio"]),
            ngspice.Job(DIVIDER, tmp_path / "bad", required=["gain_db"])]
    with pytest.raises(ngspice.RunError, match="1 of 2 runs failed"):
        ngspice.run_many(jobs, workers=2)


@pytest.mark.parametrize("cores, expected", [({0}, 1), ({2, 5}, 2), (set(range(8)), ngspice.MAX_WORKERS)])
def test_default_workers_follow_affinity(monkeypatch, cores, expected):
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: cores, raising=False)
    print(f"affinity {sorted(cores)} of 8 cores gives {ngspice.default_workers()} workers")
    assert ngspice.default_workers() == expected


@pytest.mark.parametrize("count, expected", [(2, 2), (None, 1)])
def test_default_workers_without_affinity(monkeypatch, count, expected):
    monkeypatch.delattr(os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: count)
    assert ngspice.default_workers() == expected


# Figures and log lines

def test_figures_parse_measure_and_print_lines():
    text = ("gain_db             =  5.41e+01 at=  1.000000e+03\n"
            "ugf = 1.23e+07\n"
            "tdelay              =  1.5e-09 targ=  2.5e-09 trig=  1.0e-09\n"
            "@n.xm1.nsg13_lv_nmos[gm] = 1.263e-03\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    found = ngspice.figures(text, required=["gain_db", "ugf", "tdelay", "@n.xm1.nsg13_lv_nmos[gm]"])
    assert found == {"gain_db": 54.1, "ugf": 1.23e7, "tdelay": 1.5e-9, "@n.xm1.nsg13_lv_nmos[gm]": 1.263e-3}


@pytest.mark.parametrize("value", ["5.4e+0x", "nan", "inf", "failed", "1.0,2.0", "--"])
def test_garbled_figure_fails(value):
    text = f"gain_db = {value}\nugf = 1e7\n"
    with pytest.raises(ngspice.FigureError, match="gain_db"):
        ngspice.figures(text, required=["gain_db"])
    assert ngspice.figures(text, required=["ugf"]) == {"ugf": 1e7}


def test_later_garbled_value_replaces_a_good_one():
    with pytest.raises(ngspice.FigureError, match="garbled"):
        ngspice.figures("gain_db = 54\ngain_db = oops\n", required=["gain_db"])


def test_error_lines():
    assert ngspice.error_line("ok\nError: measure  vbad  find(AT) : out of interval\n").startswith("Error")
    assert ngspice.error_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert ngspice.error_line(" meas dc vbad find v(out) when v(in)=5 failed!\n")
    assert ngspice.error_line("osdi error: could not load\n")
    assert ngspice.error_line("error_mv = 1.0\nvth = 0.3\n") is None


def test_single_thread_is_added():
    assert ngspice.single_thread(DIVIDER).splitlines()[4:6] == [".control", "set num_threads=1"]
    plain = ngspice.single_thread(MEASURED)
    assert plain.splitlines()[-4:] == [".control", "set num_threads=1", ".endc", ".end"]
    with pytest.raises(ngspice.RunError, match=".end"):
        ngspice.single_thread("* no end\nr1 a 0 1k\n")


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ta\tvoltage\n"
                     b"\t1\tb\tvoltage\nBinary:\n" + np.zeros(5).tobytes())
    with pytest.raises(ngspice.RunError, match="announced"):
        ngspice.read_raw(path)
    path.write_text("Title: x\nValues:\n")
    with pytest.raises(ngspice.RunError, match="not a binary raw"):
        ngspice.read_raw(path)
