"""Wall times of the testbench runs of a sign-off run"""

import sys
from pathlib import Path


class WallTimeError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the writing of a run's deck to the last write of its log."""
    deck, log = Path(folder) / "run.sp", Path(folder) / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise WallTimeError(f"{folder} has no {path.name}")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise WallTimeError(f"the log of {folder} is older than its deck")
    return seconds


def bench_times(spec_folder):
    """{bench: (runs, longest seconds, corner of the longest, total seconds)} of every bench folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise WallTimeError(f"{spec_folder} is not a folder of a sign-off run")
    found = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = sorted({path.parent for name in ("run.sp", "run.log") for path in bench.rglob(name)})
        if not runs:
            raise WallTimeError(f"{bench} holds no run")
        seconds = {run.relative_to(bench).as_posix(): run_seconds(run) for run in runs}
        longest = max(seconds, key=seconds.get)
        found[bench.name] = (len(seconds), seconds[longest], longest, sum(seconds.values()))
    if not found:
        raise WallTimeError(f"{spec_folder} holds no testbench folder")
    return found


def table(found):
    lines = [f"{'testbench':<12} {'runs':>5} {'longest s':>10} {'at':<16} {'total s':>9}"]
    for bench, (runs, longest, where, total) in found.items():
        lines.append(f"{bench:<12} {runs:>5} {longest:>10.1f} {where:<16} {total:>9.1f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m mika_sizer.walltimes SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(bench_times(argv[0])))
    except (OSError, WallTimeError) as error:
        print(f"walltimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
