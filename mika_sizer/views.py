"""Views of a signed-off design"""

import json
import os
import shutil
import time
from pathlib import Path

CELLS = ("ota", "cmfb", "cds_capacitors", "cds_column")
BUNDLED = Path("build/cds_column")
COMMITTED = Path("views")

# Views that the run checks, written before it by size and layout
CHECKED = tuple(f"{cell}.sym" for cell in CELLS) + tuple(f"{cell}.lef" for cell in CELLS)

# Views written from the run's figures, and the files of the model that stay out of the repository
AFTER_RUN = ("ota.va", "ota_model.txt", "cds_column.rst", "cds_column.png")
UNCOMMITTED = ("ota.osdi",)
FILES = CHECKED + AFTER_RUN + UNCOMMITTED

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")


class ViewsError(Exception):
    pass


def built_path(design_dir, name):
    """Where size or layout writes the checked view NAME."""
    if name.endswith(".lef"):
        return Path(design_dir) / "layout" / name
    return Path(design_dir) / name


def run_identity(run_dir, command, verdict_line):
    """The command, verdict line and report date that name every figure of the views."""
    path = Path(run_dir) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ViewsError(f"{path}: cannot read the run's report ({error.strerror})") from None
    except (UnicodeDecodeError, ValueError) as error:
        raise ViewsError(f"{path}: not a JSON report ({error})") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if verdict not in VERDICTS:
        raise ViewsError(f"{path}: no verdict of signoff")

    # Hold the printed verdict line to the report, so that the views never name another run's line
    if not isinstance(verdict_line, str) or not verdict_line.startswith(f"SIGNOFF {verdict}"):
        raise ViewsError(f"the run's last line {verdict_line!r} is not the verdict SIGNOFF {verdict} of {path}")
    date = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(path.stat().st_mtime))
    return {"command": command, "verdict": verdict_line.strip(), "date": date}


def write(design_dir, run_dir, command, verdict_line, committed=None):
    """Write DESIGN_DIR/views after a sign-off run, and copy it into the committed views for the bundled design."""
    from mika_sizer import datasheet, model

    design_dir, run_dir = Path(design_dir), Path(run_dir)
    run = run_identity(run_dir, command, verdict_line)
    if run["verdict"].startswith("SIGNOFF PARTIAL"):
        raise ViewsError(f"{run_dir}: the run was partial, so no views are written from it")

    # Gather the checked views
    out = design_dir / "views"
    work = design_dir / ".views.partial"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    try:
        for name in CHECKED:
            source = built_path(design_dir, name)
            if not source.is_file():
                raise ViewsError(f"{source} is missing; run mika-sizer size and layout first")
            shutil.copyfile(source, work / name)

        # Write the model and the datasheet from the run
        try:
            checked = model.write(run_dir, design_dir, work, command=command, log=lambda line: None)
        except model.ModelError as error:
            raise ViewsError(f"Verilog-A model: {error}") from None
        try:
            datasheet.write(run_dir, design_dir, work, run, model=checked)
        except datasheet.DatasheetError as error:
            raise ViewsError(f"datasheet: {error}") from None
        stray = sorted(set(os.listdir(work)) - set(FILES))
        if stray:
            raise ViewsError(f"{work}: {stray[0]} is not a view of mika-sizer")
        missing = [name for name in FILES if not (work / name).is_file()]
        if missing:
            raise ViewsError(f"{work}: {missing[0]} was not written")
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    if out.exists():
        shutil.rmtree(out)
    work.rename(out)

    # Copy the views of the bundled design into the repository
    if committed is None and Path(os.path.normpath(design_dir)) == BUNDLED:
        committed = COMMITTED
    if committed is not None:
        committed = Path(committed)
        committed.mkdir(parents=True, exist_ok=True)
        for name in CHECKED + AFTER_RUN:
            shutil.copyfile(out / name, committed / name)
    return out
