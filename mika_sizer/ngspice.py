"""Batch ngspice runs"""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np

from mika_sizer import kit

NGSPICE = "ngspice"
DEFAULT_TIMEOUT_S = 600
MAX_WORKERS = 3

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]()#:/+-]*)\s*=\s*(\S+)(?:\s+(?:at|from|to|targ|trig)\s*=.*)?\s*$")
_ERROR_LINES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\w*\b.*\bfailed!?\s*$", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
]


class RunError(RuntimeError):
    """An ngspice run that failed, with a one-line reason."""


class FigureError(ValueError):
    """A required figure is missing or not a number."""


@dataclass
class Result:
    folder: Path
    log: str
    figures: dict[str, float]
    returncode: int
    seconds: float


@dataclass
class Job:
    deck: str
    folder: Path
    name: str = "deck.spice"
    required: Sequence[str] = ()
    body_hash: str | None = None
    timeout: float = DEFAULT_TIMEOUT_S
    label: str = ""
    extra: dict = field(default_factory=dict)


# Figures

def figures(text: str, required: Iterable[str] = ()) -> dict[str, float]:
    """Every 'name = number' line of a log; a required name must be present and hold a real number."""
    found = {}
    garbled = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        if re.fullmatch(_NUMBER, value) and math.isfinite(float(value)):
            found[name] = float(value)
            garbled.pop(name, None)
        else:
            garbled[name] = value
            found.pop(name, None)
    for name in required:
        if name in garbled:
            raise FigureError(f"figure {name} is garbled: {garbled[name]!r}")
        if name not in found:
            raise FigureError(f"figure {name} is missing")
    return found


def error_line(text: str) -> str | None:
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in _ERROR_LINES):
            return line.strip()
    return None


# Deck preparation

def single_thread(deck: str) -> str:
    """Deck with 'set num_threads=1' at the top of its first .control block.

    ngspice runs two OpenMP threads for OSDI devices unless told otherwise, and the setting must come from a
    .control block because no .option sets it. In batch mode the block's 'set' lines take effect before the
    deck's own analyses.
    """
    if re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.IGNORECASE | re.MULTILINE):
        return deck
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\s*\.control\b", line, re.IGNORECASE):
            lines.insert(index + 1, "set num_threads=1")
            return "\n".join(lines) + "\n"
    for index in range(len(lines) - 1, -1, -1):
        if re.match(r"\s*\.end\s*$", lines[index], re.IGNORECASE):
            lines[index:index] = [".control", "set num_threads=1", ".endc"]
            return "\n".join(lines) + "\n"
    raise RunError("deck has no .end line")


def environment() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root())
    env["PDK"] = kit.KIT_NAME
    env["OMP_NUM_THREADS"] = "1"
    return env


# Single run

def run(deck: str, folder: Path, name: str = "deck.spice", required: Sequence[str] = (),
        body_hash: str | None = None, timeout: float = DEFAULT_TIMEOUT_S) -> Result:
    """Run one deck in its own folder and judge its log."""
    folder = Path(folder)
    try:
        spiceinit = kit.spiceinit_path()
        env = environment()
    except kit.KitError as error:
        raise RunError(str(error)) from None
    if shutil.which(NGSPICE) is None:
        raise RunError(f"{NGSPICE} not found on PATH")

    # Lay out the run folder
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", "run.out", "body.sha256"):
        (folder / stale).unlink(missing_ok=True)
    (folder / name).write_text(single_thread(deck))
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    if body_hash is not None:
        (folder / "body.sha256").write_text(body_hash + "\n")

    # Run ngspice in its own process group so a time-out can end every child
    start = time.monotonic()
    with open(folder / "run.out", "w") as output:
        process = subprocess.Popen([NGSPICE, "-b", name, "-o", "run.log"], cwd=folder, env=env,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise RunError(f"{folder}: time-out after {timeout:g} s") from None
    seconds = time.monotonic() - start

    # Judge the log
    log_path = folder / "run.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    text = log + "\n" + (folder / "run.out").read_text(errors="replace")
    if returncode != 0:
        reason = error_line(text) or "no error line"
        raise RunError(f"{folder}: ngspice exit {returncode}: {reason}")
    if not log:
        raise RunError(f"{folder}: ngspice wrote no log")
    reason = error_line(text)
    if reason:
        raise RunError(f"{folder}: {reason}")
    try:
        found = figures(text, required)
    except FigureError as error:
        raise RunError(f"{folder}: {error}") from None
    return Result(folder, log, found, returncode, seconds)


# Worker pool

def available_cores() -> int:
    """Cores this process may run on, which a container or taskset can make fewer than the machine has."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0)) or 1
    return os.cpu_count() or 1


def default_workers() -> int:
    return max(1, min(MAX_WORKERS, available_cores()))


def run_many(jobs: Sequence[Job], workers: int | None = None, log=print) -> list[Result]:
    """Run jobs over a pool, one folder each; the first failure stops the jobs not yet started."""
    workers = default_workers() if workers is None else workers
    if workers < 1:
        raise ValueError(f"workers must be 1 or more, not {workers}")
    results: list[Result | None] = [None] * len(jobs)
    failures = []
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job.deck, job.folder, job.name, job.required, job.body_hash, job.timeout): index
                   for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            index = futures[future]
            job = jobs[index]
            done += 1
            label = job.label or str(job.folder)
            try:
                results[index] = future.result()
            except RunError as error:
                failures.append(error)
                log(f"[{done}/{len(jobs)}] FAIL {label}: {error}")
                for other in futures:
                    other.cancel()
                continue
            except Exception as error:
                failures.append(RunError(f"{job.folder}: {type(error).__name__}: {error}"))
                log(f"[{done}/{len(jobs)}] FAIL {label}: {error}")
                for other in futures:
                    other.cancel()
                continue
            log(f"[{done}/{len(jobs)}] ok {label} ({results[index].seconds:.1f} s)")
            sys.stdout.flush()
    if failures:
        raise RunError(f"{len(failures)} of {len(jobs)} runs failed, first: {failures[0]}")
    if any(result is None for result in results):
        raise RunError("some runs did not finish")
    return results


# Raw files

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of the one real plot in an ngspice binary raw file, by name."""
    path = Path(path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    variables = []
    points = None
    flags = ""
    in_variables = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.startswith("\t"):
            variables.append(line.split("\t")[2])
    if "complex" in flags:
        raise RunError(f"{path}: complex raw files are not read here")
    if points is None or not variables:
        raise RunError(f"{path}: raw header lacks points or variables")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if body.size != points * len(variables):
        raise RunError(f"{path}: {body.size} values where {points} x {len(variables)} were announced")
    table = body.reshape(points, len(variables))
    return {name: table[:, column].copy() for column, name in enumerate(variables)}
