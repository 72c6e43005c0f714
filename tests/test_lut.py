"""Device tables and pair mismatch"""

import json
import math
import os
import random
import shlex
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

from mika_sizer import lut, ngspice
from mika_sizer.layout import MARKER

CASES = Path(__file__).parent / "cases" / "lut"
SMALL = CASES / "sg13_lv_nmos" / "mos_tt_27.npz"
IN_PLACE_WRITER = CASES / "in_place_writer.patch"


@pytest.fixture(scope="module")
def table():
    return lut.Table.load(SMALL)


def small_options():
    """Options of the command that made the small table, read from the README's first line."""
    command = (CASES / "README.txt").read_text().splitlines()[0].split(":", 1)[1]
    words = shlex.split(command)
    return words, words[words.index("mika_sizer.lut") + 1:]


# Small table

def test_readme_names_the_command(table):
    words, arguments = small_options()
    assert "--small" in arguments
    assert table.command == shlex.join(["python3", "-m", "mika_sizer.lut", *arguments])


def test_axes_and_shapes(table):
    print("axes:", {name: len(table.axes[name]) for name in lut.AXES})
    assert list(table.l) == [0.5, 1.0, 2.0]
    assert table.vgs[0] == 0.0 and table.vgs[-1] >= 1.32
    assert table.vds[0] == pytest.approx(0.025) and table.vds[-1] >= 1.32
    assert list(table.vsb) == [0.0, 0.3, 0.6]
    shape = (3, len(table.vgs), len(table.vds), 3)
    for name in lut.QUANTITIES:
        assert table.arrays[name].shape == shape, name
    assert (table.w, table.device, table.section, table.temp) == (10.0, "sg13_lv_nmos", "mos_tt", 27.0)


def test_values_have_the_right_sign(table):
    for name in ("id", "gm", "cgg", "cgs", "cgd", "cdd", "sid", "sfl"):
        assert np.all(table.arrays[name][:, 1:] > 0), name
    assert np.all(table.gds > 0)
    assert 0.1 < table.at("vth", 1.0, 0.6, 0.625, 0.0) < 0.6


def test_gm_over_id_falls_in_strong_inversion(table):
    for index, length in enumerate(table.l):
        for position in range(len(table.vsb)):
            vds_index = int(np.searchsorted(table.vds, 0.6))
            vth = table.vth[index, 0, vds_index, position]
            strong = table.vgs > vth + 0.15
            ratio = table.gm[index, strong, vds_index, position] / table.id[index, strong, vds_index, position]
            print(f"L = {length} um, VSB = {table.vsb[position]} V: gm/ID from {ratio[0]:.1f} to {ratio[-1]:.1f}")
            assert np.all(ratio > 0)
            assert np.all(np.diff(ratio) < 0)


def test_longer_device_has_more_gain(table):
    gains = [table.at("gm", length, 0.5, 0.625, 0.0) / table.at("gds", length, 0.5, 0.625, 0.0)
             for length in table.l]
    print("gm/gds at VGS = 0.5 V:", [round(gain, 1) for gain in gains])
    assert gains[0] < gains[1] < gains[2]


def test_interpolation_exact_on_grid(table):
    for point in ((0, 10, 5, 1), (2, 0, 0, 0), (1, len(table.vgs) - 1, len(table.vds) - 1, 2)):
        l, vgs, vds, vsb = (table.axes[name][index] for name, index in zip(lut.AXES, point))
        for name in ("id", "gm", "cgg"):
            assert table.at(name, l, vgs, vds, vsb) == table.arrays[name][point]


def test_interpolation_is_linear_between_points(table):
    l, vds, vsb = table.l[1], table.vds[6], table.vsb[1]
    low, high = table.vgs[8], table.vgs[9]
    expected = 0.25 * table.id[1, 8, 6, 1] + 0.75 * table.id[1, 9, 6, 1]
    assert table.at("id", l, 0.25 * low + 0.75 * high, vds, vsb) == pytest.approx(expected, rel=1e-12)
    middle = table.at("gm", 0.75, table.vgs[20], vds, vsb)
    assert middle == pytest.approx(0.5 * (table.gm[0, 20, 6, 1] + table.gm[1, 20, 6, 1]), rel=1e-12)


def test_interpolation_takes_arrays(table):
    vgs = np.array([0.3, 0.5, 0.7])
    values = table.at("id", 1.0, vgs, 0.6, 0.0)
    assert values.shape == (3,)
    assert values[1] == table.at("id", 1.0, 0.5, 0.6, 0.0)


@pytest.mark.parametrize("point", [(0.3, 0.5, 0.6, 0.0), (2.5, 0.5, 0.6, 0.0), (1.0, 1.4, 0.6, 0.0),
                                   (1.0, -0.01, 0.6, 0.0), (1.0, 0.5, 0.0, 0.0), (1.0, 0.5, 0.6, 0.61),
                                   (1.0, math.nan, 0.6, 0.0)])
def test_out_of_range_fails(table, point):
    with pytest.raises(lut.TableError, match="outside"):
        table.at("id", *point)


def test_unknown_quantity_fails(table):
    with pytest.raises(lut.TableError, match="no quantity"):
        table.at("gain", 1.0, 0.5, 0.6, 0.0)


# Broken tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.TableError, match="not found"):
        lut.Table.load(tmp_path / "mos_tt_27.npz")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "mos_tt_27.npz"
    path.write_bytes(SMALL.read_bytes()[:5000])
    with pytest.raises(lut.TableError, match="unreadable"):
        lut.Table.load(path)


def test_damaged_copies_fail_in_one_line(tmp_path):
    # Spoil bytes anywhere, in the central directory and in the first header, with a fixed seed
    data = SMALL.read_bytes()
    directory = data.find(b"PK\x01\x02")
    draw = random.Random(5)
    path = tmp_path / "mos_tt_27.npz"
    outcomes = {"loaded": 0, "refused": 0}
    for _ in range(400):
        damaged = bytearray(data)
        start, end = draw.choice([(0, len(data)), (directory, len(data)), (0, 200)])
        for _ in range(draw.choice([1, 2, 8])):
            damaged[draw.randrange(start, end)] = draw.randrange(256)
        if draw.random() < 0.2:
            damaged = damaged[:draw.randrange(len(damaged))]
        path.write_bytes(bytes(damaged))
        try:
            lut.Table(path)
        except lut.TableError as error:
            assert str(path) in str(error) and "\n" not in str(error), str(error)
            outcomes["refused"] += 1
        else:
            outcomes["loaded"] += 1
    print("damaged copies:", outcomes)
    assert outcomes["refused"] > 300


def rewrite(tmp_path, change):
    with np.load(SMALL) as data:
        contents = {name: data[name] for name in data.files}
    change(contents)
    path = tmp_path / "mos_tt_27.npz"
    lut.write_npz(path, **contents)
    return path


def test_missing_array_fails(tmp_path):
    path = rewrite(tmp_path, lambda contents: contents.pop("gds"))
    with pytest.raises(lut.TableError, match="missing gds"):
        lut.Table.load(path)


def test_wrong_shape_fails(tmp_path):
    path = rewrite(tmp_path, lambda contents: contents.update(cgg=contents["cgg"][:, :-1]))
    with pytest.raises(lut.TableError, match="cgg has shape"):
        lut.Table.load(path)


def test_not_finite_value_fails(tmp_path):
    def spoil(contents):
        contents["gm"] = contents["gm"].copy()
        contents["gm"][1, 5, 3, 0] = np.nan
    with pytest.raises(lut.TableError, match="gm"):
        lut.Table.load(rewrite(tmp_path, spoil))


def test_falling_axis_fails(tmp_path):
    path = rewrite(tmp_path, lambda contents: contents.update(l=contents["l"][::-1]))
    with pytest.raises(lut.TableError, match="axis l"):
        lut.Table.load(path)


# Output folder

def lay_out_old_folder(folder):
    """A table folder holding the small case: the NMOS table, its mismatch entry and the README."""
    (folder / "sg13_lv_nmos").mkdir(parents=True)
    (folder / MARKER).write_text("lut\n")
    shutil.copy(SMALL, folder / "sg13_lv_nmos" / SMALL.name)
    shutil.copy(CASES / "mismatch.json", folder / "mismatch.json")
    shutil.copy(CASES / "README.txt", folder / "README.txt")


def snapshot(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(Path(folder).rglob("*"))
            if path.is_file()}


def changes(before, after):
    return sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))


def fake_run(lut_module, out_dir, scratch, temps, stop_at=None, error=None):
    """lut.main on the NMOS in mos_tt without ngspice: every sweep gives the small table's arrays, and sweep
    number stop_at raises error instead. Returns the exit status."""
    with np.load(SMALL) as data:
        arrays = {name: data[name] for name in lut_module.QUANTITIES}
    calls = []

    def assemble(folder, device, lengths, grid):
        calls.append(folder)
        print(f"sweep {len(calls)} of {len(temps)}: {Path(folder).name}")
        if len(calls) == stop_at:
            raise error
        return arrays

    saved = lut_module.assemble, lut_module.ngspice.run_many
    lut_module.assemble = assemble
    lut_module.ngspice.run_many = lambda jobs, workers=None, log=print: [None] * len(jobs)
    try:
        return lut_module.main(["sg13_lv_nmos"], ["mos_tt"], out_dir, 1, temps=list(temps), lengths=[0.5, 1.0, 2.0],
                               grid="small", mismatch=False, scratch=scratch, command="test")
    finally:
        lut_module.assemble, lut_module.ngspice.run_many = saved


def failed_run_problems(lut_module, root, error):
    """Run lut into a folder holding the small case and fail it after two of its three tables were built.

    Returns the exit status and what the run left wrong: a changed old folder, or anything beside it.
    """
    out_dir = root / "out" / "lut"
    lay_out_old_folder(out_dir)
    before = snapshot(out_dir)
    status = fake_run(lut_module, out_dir, root / "runs", (-40, 27, 85), stop_at=3, error=error)
    problems = []
    changed = changes(before, snapshot(out_dir))
    if changed:
        problems.append(f"the old folder changed: {', '.join(changed)}")
    left = sorted(path.name for path in (root / "out").iterdir() if path.name != "lut")
    if left:
        problems.append(f"left beside it: {', '.join(left)}")
    return status, problems


def test_write_is_atomic(tmp_path, capsys):
    status, problems = failed_run_problems(lut, tmp_path, lut.TableError("sweep_0.raw: simulated failure"))
    printed = capsys.readouterr()
    print(printed.out, printed.err, "problems:", problems)
    assert status == 1
    assert problems == []
    assert printed.err.startswith("mika-sizer: lut failed:") and printed.err.count("\n") == 1
    assert "simulated failure" in printed.err


def test_interrupt_leaves_the_folder(tmp_path, capsys):
    status, problems = failed_run_problems(lut, tmp_path, KeyboardInterrupt())
    printed = capsys.readouterr()
    print(printed.out, printed.err, "problems:", problems)
    assert status == 130
    assert problems == []
    assert printed.err == f"mika-sizer: interrupted, {tmp_path / 'out' / 'lut'} is left as it was\n"


def test_in_place_writer_is_caught(tmp_path):
    # Run the same check against a copy of the package that writes its tables in place; it must report the damage
    root = Path(__file__).parent.parent
    shutil.copytree(root / "mika_sizer", tmp_path / "copy" / "mika_sizer",
                    ignore=shutil.ignore_patterns("__pycache__"))
    print(f"applying {IN_PLACE_WRITER.name}")
    subprocess.run(["patch", "-p1", "-s", "-i", str(IN_PLACE_WRITER)], cwd=tmp_path / "copy", check=True)
    script = (f"import json, sys\n"
              f"sys.path[:0] = [{str(tmp_path / 'copy')!r}, {str(Path(__file__).parent)!r}]\n"
              f"from pathlib import Path\n"
              f"import test_lut\n"
              f"from mika_sizer import lut\n"
              f"print('package', lut.__file__)\n"
              f"status, problems = test_lut.failed_run_problems(lut, Path({str(tmp_path / 'run')!r}), "
              f"lut.TableError('simulated failure'))\n"
              f"print('problems', json.dumps(problems))\n")
    (tmp_path / "run").mkdir()
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert f"package {tmp_path / 'copy' / 'mika_sizer' / 'lut.py'}" in lines
    problems = json.loads(next(line for line in lines if line.startswith("problems "))[len("problems "):])
    assert any(problem.startswith("the old folder changed") and "sg13_lv_nmos/mos_tt_27.npz" in problem
               for problem in problems)


def test_rebuilt_tables_replace_and_the_rest_is_kept(tmp_path, capsys):
    out_dir = tmp_path / "out" / "lut"
    lay_out_old_folder(out_dir)
    before = snapshot(out_dir)
    assert fake_run(lut, out_dir, tmp_path / "runs", (27, 85)) == 0
    after = snapshot(out_dir)
    print("changed:", changes(before, after))
    assert changes(before, after) == ["sg13_lv_nmos/mos_tt_27.npz", "sg13_lv_nmos/mos_tt_85.npz"]
    assert lut.Table(out_dir / "sg13_lv_nmos" / "mos_tt_27.npz").command == "test"
    assert lut.Table(out_dir / "sg13_lv_nmos" / "mos_tt_85.npz").temp == 85.0
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["lut"]
    assert (out_dir / MARKER).read_text() == "lut\n"
    assert capsys.readouterr().err == ""


def test_linked_output_folder_stays_a_link(tmp_path):
    lay_out_old_folder(tmp_path / "real")
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "lut").symlink_to(tmp_path / "real")
    assert fake_run(lut, tmp_path / "out" / "lut", tmp_path / "runs", (85,)) == 0
    print("out/lut ->", os.readlink(tmp_path / "out" / "lut"))
    assert (tmp_path / "out" / "lut").is_symlink()
    assert (tmp_path / "real" / "sg13_lv_nmos" / "mos_tt_85.npz").is_file()
    assert (tmp_path / "real" / "sg13_lv_nmos" / "mos_tt_27.npz").read_bytes() == SMALL.read_bytes()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out", "real"]


def test_subset_run_keeps_the_other_device(tmp_path):
    out_dir = tmp_path / "out" / "lut"
    lay_out_old_folder(out_dir)
    before = snapshot(out_dir)
    old_report = json.loads((out_dir / "mismatch.json").read_text())
    status = lut.main(["sg13_lv_pmos"], ["mos_tt"], out_dir, 2, temps=[27], lengths=[1.0, 2.0], grid="small",
                      pairs=40, decks=1, scratch=tmp_path / "runs", command="test")
    assert status == 0
    after = snapshot(out_dir)
    print("changed:", changes(before, after))
    assert changes(before, after) == ["mismatch.json", "sg13_lv_pmos/mos_tt_27.npz"]
    report = json.loads((out_dir / "mismatch.json").read_text())
    assert sorted(report["devices"]) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert report["devices"]["sg13_lv_nmos"] == {**old_report["devices"]["sg13_lv_nmos"],
                                                 "command": old_report["command"]}
    assert report["command"] == "test" and report["devices"]["sg13_lv_pmos"]["sizes"][0]["samples"] == 40
    assert lut.Table(out_dir / "sg13_lv_pmos" / "mos_tt_27.npz").device == "sg13_lv_pmos"
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["lut"]


def test_garbled_old_mismatch_fails(tmp_path, capsys):
    out_dir = tmp_path / "lut"
    lay_out_old_folder(out_dir)
    (out_dir / "mismatch.json").write_text('{"devices": [')
    before = snapshot(out_dir)
    assert lut.main(["sg13_lv_nmos"], ["mos_tt"], out_dir, 1, temps=[27], lengths=[1.0], grid="small") == 1
    printed = capsys.readouterr().err
    print(printed)
    assert str(out_dir / "mismatch.json") in printed and printed.count("\n") == 1
    assert snapshot(out_dir) == before
    assert [path.name for path in tmp_path.iterdir()] == ["lut"]


@pytest.mark.parametrize("scratch", ["lut", "lut/runs"])
def test_run_folders_inside_the_output_fail(tmp_path, capsys, scratch):
    lay_out_old_folder(tmp_path / "lut")
    before = snapshot(tmp_path / "lut")
    assert lut.main(["sg13_lv_nmos"], ["mos_tt"], tmp_path / "lut", 1, temps=[27], lengths=[1.0], grid="small",
                    mismatch=False, scratch=tmp_path / scratch) == 1
    printed = capsys.readouterr().err
    print(printed)
    assert "outside the output folder" in printed and printed.count("\n") == 1
    assert snapshot(tmp_path / "lut") == before


def ngspice_children():
    own = os.getpid()
    found = []
    for entry in Path("/proc").iterdir():
        try:
            stat = (entry / "stat").read_text() if entry.name.isdigit() else ""
        except OSError:
            continue
        if stat and stat[stat.find("(") + 1:stat.rfind(")")] == "ngspice" \
                and int(stat[stat.rfind(")") + 2:].split()[1]) == own:
            found.append(int(entry.name))
    return found


# A sweep deck that counts for a long time and then says so
COUNTING_DECK = """* counting
r1 a 0 1k
.control
let k = 0
while k < 600000
let k = k + 1
end
echo counted
.endc
.end
"""


def test_ctrl_c_stops_the_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lut, "sweep_deck", lambda *arguments: COUNTING_DECK)
    out_dir = tmp_path / "lut"
    lay_out_old_folder(out_dir)
    before = snapshot(out_dir)

    # Send Ctrl-C once two runs are under way, polling a bounded number of times
    def interrupt():
        for _ in range(3000):
            if len(ngspice_children()) >= 2:
                print("ngspice runs under way:", ngspice_children())
                os.kill(os.getpid(), signal.SIGINT)
                return
            threading.Event().wait(0.01)

    sender = threading.Thread(target=interrupt)
    sender.start()
    status = lut.main(["sg13_lv_nmos"], ["mos_tt"], out_dir, 2, temps=[-40, 0, 27, 50, 85, 100], lengths=[1.0],
                      grid="small", mismatch=False, scratch=tmp_path / "runs", command="test")
    sender.join()
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 130
    assert printed.err == f"mika-sizer: interrupted, {out_dir} is left as it was\n"
    assert ngspice_children() == []

    # The runs under way were stopped before they finished and the queue was dropped
    started = [folder for folder in (tmp_path / "runs" / "sg13_lv_nmos").iterdir() if (folder / "deck.spice").exists()]
    print("runs started:", sorted(folder.name for folder in started))
    assert 2 <= len(started) < 6
    for folder in started:
        assert "counted" not in (folder / "run.out").read_text() + (folder / "run.log").read_text(errors="replace")
    assert snapshot(out_dir) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lut", "runs"]


# Same command, same table

def test_small_table_is_reproduced(tmp_path, table):
    _, arguments = small_options()
    arguments[arguments.index("-o") + 1] = str(tmp_path / "lut")
    arguments[arguments.index("--scratch") + 1] = str(tmp_path / "runs")
    assert lut.command(arguments + ["-j", "2"]) == 0
    fresh = lut.Table.load(tmp_path / "lut" / "sg13_lv_nmos" / "mos_tt_27.npz")
    for name in lut.QUANTITIES:
        assert np.allclose(fresh.arrays[name], table.arrays[name], rtol=1e-9, atol=0), name
    report = json.loads((tmp_path / "lut" / "mismatch.json").read_text())
    assert report["devices"] == json.loads((CASES / "mismatch.json").read_text())["devices"]


def test_pmos_table_reads_as_magnitudes(tmp_path):
    status = lut.main(["sg13_lv_pmos"], ["mos_ss"], tmp_path / "lut", 1, temps=[85], lengths=[1.0, 2.0],
                      grid="small", mismatch=False, command="test")
    assert status == 0
    table = lut.Table.load(tmp_path / "lut" / "sg13_lv_pmos" / "mos_ss_85.npz")
    assert table.device == "sg13_lv_pmos" and table.temp == 85.0
    for name in ("id", "gm", "vth", "cgg", "cdd"):
        assert np.all(table.arrays[name][:, 4:] > 0), name
    assert table.at("id", 1.0, 1.0, 1.0, 0.0) > 10 * table.at("id", 1.0, 0.5, 1.0, 0.0)
    assert table.at("id", 1.0, 0.7, 0.6, 0.6) < table.at("id", 1.0, 0.7, 0.6, 0.0)


@pytest.mark.parametrize("devices, corners, word", [(["nokit_nmos"], ["mos_tt"], "nokit_nmos"),
                                                    (["sg13_lv_nmos"], ["mos_xx"], "mos_xx"),
                                                    (["sg13_lv_nmos"], [], "at least one")])
def test_bad_names_fail(tmp_path, capsys, devices, corners, word):
    assert lut.main(devices, corners, tmp_path, None) != 0
    captured = capsys.readouterr()
    printed = captured.err.strip()
    print(printed)
    assert word in printed and "\n" not in printed
    assert printed.startswith("mika-sizer: ") and captured.out == ""
    assert not any(tmp_path.iterdir())


def test_failed_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lut, "sweep_deck", lambda *arguments: "* broken\nq1 a b c nomodel\n.end\n")
    out_dir = tmp_path / "lut"
    assert lut.main(["sg13_lv_nmos"], ["mos_tt"], out_dir, 1, temps=[27], lengths=[1.0], grid="small",
                    mismatch=False) == 1
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert "FAIL" in printed.out
    assert printed.err.startswith("mika-sizer: lut failed:") and printed.err.count("\n") == 1
    assert not (out_dir / "sg13_lv_nmos").exists()

    # The run folders stay beside the output for the log the message names, and no new folder is left
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lut-runs"]
    assert (tmp_path / "lut-runs" / "sg13_lv_nmos" / "mos_tt_27" / "run.out").exists()


# Mismatch fit

def test_fit_against_hand_calculation():
    # A = 5 mV um and B = 0.2 mV give 25/12 + 0.04 and 25/3 + 0.04 mV^2
    sigmas = [math.sqrt(25 / 12 + 0.04), math.sqrt(25 / 3 + 0.04)]
    a, b = lut.fit_pelgrom([12.0, 3.0], sigmas)
    assert (a, b) == (pytest.approx(5.0, rel=1e-9), pytest.approx(0.2, rel=1e-9))
    assert lut.fit_pelgrom([3.0, 12.0], sigmas[::-1]) == (pytest.approx(a, rel=1e-12), pytest.approx(b, rel=1e-12))


def test_fit_holds_offset_at_zero():
    # sigma^2 * area is larger at the small area, so the free fit would need B^2 < 0; through the origin
    # A^2 = sum(xy)/sum(x^2)
    areas, sigmas = [12.0, 3.0], [1.3, 2.9]
    x, y = 1 / np.array(areas), np.array(sigmas) ** 2
    a, b = lut.fit_pelgrom(areas, sigmas)
    assert b == 0.0
    assert a == pytest.approx(math.sqrt(x @ y / (x @ x)), rel=1e-12)


@pytest.mark.parametrize("areas, sigmas", [([12.0, 3.0], [1.4, math.nan]), ([12.0, 3.0], [1.4, -2.8]),
                                           ([12.0, 0.0], [1.4, 2.8]), ([12.0, 12.0], [1.4, 1.5]),
                                           ([12.0, 3.0], [1.4]), ([12.0, 3.0], ["1.4", "x"]),
                                           ([12.0, 3.0], [2.8, 1.4])])
def test_bad_fit_input_fails(areas, sigmas):
    with pytest.raises(lut.FitError):
        lut.fit_pelgrom(areas, sigmas)


def hand_figures(device, values):
    figures = {}
    for k, (vgs_a, vgs_b, vth_a, vth_b, id_a, id_b, gm_a, gm_b) in enumerate(values):
        figures.update({f"v(ca{k})": vgs_a, f"v(cb{k})": vgs_b,
                        f"@n.xca{k}.n{device}[vth]": vth_a, f"@n.xcb{k}.n{device}[vth]": vth_b,
                        f"@n.xca{k}.n{device}[delvto]": 0.001, f"@n.xcb{k}.n{device}[delvto]": -0.001,
                        f"@n.xva{k}.n{device}[ids]": id_a, f"@n.xvb{k}.n{device}[ids]": id_b,
                        f"@n.xva{k}.n{device}[gm]": gm_a, f"@n.xvb{k}.n{device}[gm]": gm_b,
                        f"@n.xva{k}.n{device}[vth]": vth_a, f"@n.xvb{k}.n{device}[vth]": vth_b})
    return figures


def test_pair_samples_against_hand_calculation():
    # 101 and 99 uA with gm/ID = 10 and 1 mV apart: dI/I = 2 %, plus 10 * 1 mV = 1 %, so dbeta/beta = 3 %
    device = "sg13_lv_pmos"
    figures = hand_figures(device, [(-0.4012, -0.4000, 0.3011, 0.3001, -101e-6, -99e-6, 1.01e-3, 0.99e-3)])
    samples = lut.pair_samples(figures, device, 1)
    assert samples["dvgs_mv"][0] == pytest.approx(1.2)
    assert samples["dvth_mv"][0] == pytest.approx(1.0)
    assert samples["dbeta_pct"][0] == pytest.approx(3.0)
    assert samples["gmid"][0] == pytest.approx(10.0)
    del figures["@n.xvb0.nsg13_lv_pmos[gm]"]
    with pytest.raises(lut.FitError, match="missing"):
        lut.pair_samples(figures, device, 1)


# Pair Monte Carlo in ngspice

def pair_run(tmp_path, name, seed):
    deck = lut.pair_deck("sg13_lv_nmos", 3.0, 1.0, 4, seed, 7.5e-6)
    result = ngspice.run(deck, tmp_path / name, required=lut.pair_required("sg13_lv_nmos", 4))
    return lut.pair_samples(result.figures, "sg13_lv_nmos", 4)


def test_seed_fixes_the_draw(tmp_path):
    first, again, other = (pair_run(tmp_path, name, seed) for name, seed in (("a", 7), ("b", 7), ("c", 8)))
    print("delvto of seed 7:", np.round(first["delvto_mv"], 3), "seed 8:", np.round(other["delvto_mv"], 3))
    assert np.array_equal(first["dvgs_mv"], again["dvgs_mv"])
    assert np.array_equal(first["delvto_mv"], again["delvto_mv"])
    assert not np.any(np.isclose(first["delvto_mv"], other["delvto_mv"]))
    assert len(np.unique(first["delvto_mv"])) == first["delvto_mv"].size


def test_mismatch_file():
    report = json.loads((CASES / "mismatch.json").read_text())
    entry = report["devices"]["sg13_lv_nmos"]
    for key in ("pair_avgs_mv_um", "pair_avt_mv_um", "pair_abeta_pct_um"):
        assert entry[key] > 0
    assert [size["w_um"] for size in entry["sizes"]] == [12.0, 3.0]
    assert all(size["samples"] == 20 for size in entry["sizes"])
    assert report["section"] == "mos_tt_mismatch" and report["temp"] == 27
