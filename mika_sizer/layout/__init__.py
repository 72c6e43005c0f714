# Layouts of the OTA and the CMFB

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Marker of the folders that mika-sizer makes, holding the command's name (size or lut)
MARKER = ".mika-sizer"


class LayoutError(Exception):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


def folder_kind(folder):
    """The command named in FOLDER/.mika-sizer, or None where the folder holds no readable marker."""
    try:
        return (Path(folder) / MARKER).read_text().strip() or None
    except (OSError, UnicodeDecodeError):
        return None


def check_design_folder(folder):
    """Raise LayoutError unless FOLDER was made by mika-sizer size and holds a readable design point."""
    from .design import DesignError, load

    folder = Path(folder)
    if not folder.is_dir():
        raise LayoutError(f"{folder} is not a folder (run mika-sizer size -o {folder} first)")
    if folder_kind(folder) != "size":
        raise LayoutError(f"{folder} is not a design folder of mika-sizer size (no {MARKER} marker holding 'size')")
    try:
        load(folder / "design.json")
    except DesignError as error:
        raise LayoutError(str(error)) from None


def klayout_env():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(root) / "ihp-sg13g2/libs.tech/klayout")
    return env


def has_cmfb(design_path):
    """True where the design point holds a cmfb entry; an unreadable design point is left to the OTA's reader."""
    try:
        data = json.loads(Path(design_path).read_text())
    except (OSError, UnicodeDecodeError, ValueError):
        return False
    return isinstance(data, dict) and "cmfb" in data


def run_script(script, design, gds):
    """Run one KLayout generator; returns its output or raises LayoutError with its last line."""
    command = ["klayout", "-zz", "-r", str(HERE / script), "-rd", f"design={design}", "-rd", f"out={gds}"]

    # Give every run its own TMPDIR. The kit's PCell bootstrap writes each preprocessed PCell module to
    # TMPDIR/NAME_pre.py and removes it after import, so runs sharing /tmp delete each other's files
    # (FileNotFoundError in sg13g2_pycell_lib/__init__.py, seen with parallel fault builds).
    env = klayout_env()
    scratch = tempfile.mkdtemp(prefix="mika-klayout-")
    env["TMPDIR"] = scratch
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise LayoutError("klayout is not on PATH")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        lines = [line for line in output.splitlines() if line.strip()]
        last = lines[-1].removeprefix("layout: error: ") if lines else f"klayout exited with {result.returncode}"
        raise LayoutError(last, output)
    return output


def has_column(design_path):
    """True where the design point holds the column's cells beside a cmfb."""
    try:
        data = json.loads(Path(design_path).read_text())
    except (OSError, UnicodeDecodeError, ValueError):
        return False
    return isinstance(data, dict) and "cmfb" in data and isinstance(data.get("column"), dict)


def draw(design_dir):
    """Draw DESIGN_DIR/layout/ota.gds, and cmfb.gds beside it where the design point holds a cmfb, and the
    capacitor array and the column where it holds the column, each with its LEF abstract (CELL.lef); returns the
    path of ota.gds and the generators' output."""
    from . import lef

    design_dir = Path(design_dir)
    design = design_dir / "design.json"
    gds = design_dir / "layout" / "ota.gds"
    output = run_script("ota.py", design, gds)
    drawn = [gds]
    if has_cmfb(design):
        output += "\n" + run_script("cmfb.py", design, design_dir / "layout" / "cmfb.gds")
        drawn.append(design_dir / "layout" / "cmfb.gds")
    else:
        output += f"\nlayout: {design} has no cmfb entry, so only ota is drawn"
    if has_column(design):
        output += "\n" + run_script("capacitors.py", design, design_dir / "layout" / "cds_capacitors.gds")
        output += "\n" + run_script("column.py", design, design_dir / "layout" / "cds_column.gds")
        drawn += [design_dir / "layout" / "cds_capacitors.gds", design_dir / "layout" / "cds_column.gds"]

    # Write the LEF abstract of every cell drawn
    try:
        metals = lef.kit_metals()
        for path in drawn:
            output += "\n" + lef.write(path, design, path.stem, path.with_suffix(".lef"), metals)
    except lef.LefError as error:
        raise LayoutError(str(error)) from None
    return gds, output


def check(gds_path, design_path):
    from .checks import check as run

    return run(gds_path, design_path)


def check_dir(design_dir):
    """Check DESIGN_DIR/layout/ota.gds, cmfb.gds where the design point holds a cmfb, and the array and the
    column where it holds the column, and write DESIGN_DIR/layout/check.txt; returns (failures, report)."""
    from .checks import check_capacitors, check_cmfb, check_column, report

    design_dir = Path(design_dir)
    gds, design = design_dir / "layout" / "ota.gds", design_dir / "design.json"
    failures = check(gds, design)
    checked, notes = [gds], ""
    if has_cmfb(design):
        cmfb = design_dir / "layout" / "cmfb.gds"
        failures += [f"cmfb: {failure}" for failure in check_cmfb(cmfb, design)]
        checked.append(cmfb)
    else:
        notes += f"note: {design} has no cmfb entry, so only ota is checked\n"
    if has_column(design):
        array, column = design_dir / "layout" / "cds_capacitors.gds", design_dir / "layout" / "cds_column.gds"
        failures += [f"cds_capacitors: {failure}" for failure in check_capacitors(array, design)]
        failures += [f"cds_column: {failure}" for failure in check_column(column, design)]
        checked += [array, column]
    elif has_cmfb(design):
        notes += f"note: {design} has no column entry, so the array and the column are not checked\n"
    names = " and ".join([", ".join(str(path) for path in checked[:-1]), str(checked[-1])] if len(checked) > 1
                         else [str(checked[0])])
    text = report(failures, names, design) + notes
    if design_dir.is_dir():
        (design_dir / "layout").mkdir(exist_ok=True)
        partial = design_dir / "layout" / "check.txt.partial"
        partial.write_text(text)
        partial.replace(design_dir / "layout" / "check.txt")
    return failures, text


def main(argv=None):
    """The command line of python3 -m mika_sizer.layout; returns its exit code."""
    from .__main__ import main as run

    return run(argv)
