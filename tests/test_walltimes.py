# Wall times of the testbench runs

import os

import pytest

from mika_sizer import walltimes


def run_folder(root, bench, corner, seconds, deck=True, log=True):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    start = 1_800_000_000
    if deck:
        (folder / "run.sp").write_text("* deck\n")
        os.utime(folder / "run.sp", (start, start))
    if log:
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.log", (start + seconds, start + seconds))
    return folder


@pytest.mark.parametrize("first, second", [(120.0, 480.0), (480.0, 120.0)])
def test_the_longest_run_is_named_in_both_orders(tmp_path, first, second):
    run_folder(tmp_path, "settle", "ff", first)
    run_folder(tmp_path, "settle", "ss", second)
    run_folder(tmp_path, "ac", "tt", 4.0)
    found = walltimes.bench_times(tmp_path)
    print(walltimes.table(found))
    longest = "ff" if first > second else "ss"
    assert found["settle"] == (2, 480.0, longest, 600.0)
    assert found["ac"] == (1, 4.0, "tt", 4.0)


def test_mismatch_samples_count_as_runs(tmp_path):
    for index, seconds in enumerate((2.0, 3.0, 5.0)):
        run_folder(tmp_path, "offset", f"tt_sample_{index + 1}", seconds)
    assert walltimes.bench_times(tmp_path)["offset"] == (3, 5.0, "tt_sample_3", 10.0)


@pytest.mark.parametrize("case, words", [
    ("no log", "has no run.log"),
    ("no deck", "has no run.sp"),
    ("log older", "older than its deck"),
    ("empty bench", "holds no run"),
    ("no folder", "is not a folder"),
    ("nothing", "holds no testbench folder"),
])
def test_missing_or_garbled_runs_fail(tmp_path, case, words):
    root = tmp_path / "spec"
    root.mkdir()
    if case == "no log":
        run_folder(root, "cds", "tt", 1.0, log=False)
    elif case == "no deck":
        run_folder(root, "cds", "tt", 1.0, deck=False)
    elif case == "log older":
        run_folder(root, "cds", "tt", -5.0)
    elif case == "empty bench":
        (root / "cds").mkdir()
    elif case == "no folder":
        root = tmp_path / "absent"
    with pytest.raises(walltimes.WallTimeError, match=words) as error:
        walltimes.bench_times(root)
    print(case, error.value)
    assert walltimes.main([str(root)]) == 1
