"""mika-sizer command line"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from mika_sizer import kit
from mika_sizer.layout import MARKER, LayoutError, check_design_folder, folder_kind

DEFAULT_LUT = Path("build/lut")


def _fail(message):
    print(f"mika-sizer: {message}", file=sys.stderr)
    return 2


def command_lut(args):
    from mika_sizer import lut

    # Refuse a file or a folder that lut did not make, since lut replaces its folder whole
    output = Path(args.output)
    if os.path.lexists(output):
        if not output.is_dir():
            return _fail(f"{output} exists and is not a folder; give -o a new folder or a table folder")
        if folder_kind(output) != "lut":
            return _fail(f"{output} exists and is not a table folder of mika-sizer lut (no {MARKER} marker); "
                         "give -o a new folder or a table folder")

    devices = [name for name in args.device.split(",") if name]
    corners = [name for name in args.corners.split(",") if name]
    return lut.main(devices, corners, output, args.jobs)


def command_size(args):
    from mika_sizer import design
    from mika_sizer.sizing import SizingError
    from mika_sizer.specification import SpecError
    from mika_sizer.xschem import XschemError

    print(f"size: tables from {args.lut}", flush=True)
    try:
        design.run(Path(args.specification), Path(args.output), Path(args.lut))
    except (design.OutputError, SpecError, SizingError, XschemError, ValueError) as error:
        return _fail(str(error))
    return 0


def command_verify(args):
    from mika_sizer import verify

    sections = [name for name in args.corners.split(",") if name]
    try:
        return verify.run(Path(args.design), sections, args.mc, args.seed, workers=args.jobs,
                          pending=Path(args.pending) if args.pending else None)
    except verify.VerifyError as error:
        return _fail(str(error))


def command_layout(args):
    from mika_sizer.layout.__main__ import main as layout_main

    try:
        check_design_folder(args.design)
    except LayoutError as error:
        return _fail(str(error))
    return layout_main(["build", args.design])


def command_signoff(args):
    # Take only a relative folder under build/, because a fault build works in a copy of the project
    design_dir = Path(args.design)
    if design_dir.is_absolute():
        return _fail(f"{design_dir} is absolute; give the design folder relative to the project, under build/")
    design_dir = Path(os.path.normpath(design_dir))
    if design_dir.parts[:1] != ("build",) or len(design_dir.parts) < 2:
        return _fail(f"{args.design} is not under build/; a fault build works in a copy of the project, "
                     "so the design folder must lie in build/")

    # Keep to names that the build and check commands of the configuration can carry unquoted
    if not re.fullmatch(r"[\w.+/-]+", str(design_dir)):
        return _fail(f"{args.design}: a design folder name may hold only letters, digits and _ . + - /")
    try:
        check_design_folder(design_dir)
    except LayoutError as error:
        return _fail(str(error))
    config = Path(args.config)
    if not config.is_file():
        return _fail(f"{config}: sign-off configuration not found")

    # Pass the run's output and status through unchanged
    command = ["signoff", "run", str(config), "-D", f"design={design_dir}"] + args.extra
    try:
        status, last_line = pass_through(command)
    except OSError as error:
        return _fail(f"cannot run signoff ({error.strerror})")
    if status not in (0, 1) or partial_run(args.extra):
        return status

    # Write the views from a whole run, saying nothing unless they fail, so that the verdict stays the last line
    from mika_sizer import views

    run_dir = Path(option_value(args.extra, "--out") or Path("build/signoff") / config.stem)
    try:
        views.write(design_dir, run_dir, " ".join(["mika-sizer", *args.argv]), last_line)
    except views.ViewsError as error:
        print(f"mika-sizer: views of {design_dir}: {error}", file=sys.stderr)
        return 1
    return status


def pass_through(command):
    """Run COMMAND with its output copied line by line; returns its exit status and its last line."""
    last = None
    with subprocess.Popen(command, stdout=subprocess.PIPE, text=True, errors="replace") as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            if line.strip():
                last = line.rstrip("\n")
    return process.returncode, last


def option_value(arguments, name):
    """The value of option NAME among arguments passed on to signoff run, or None."""
    for index, word in enumerate(arguments):
        if word == name and index + 1 < len(arguments):
            return arguments[index + 1]
        if word.startswith(name + "="):
            return word[len(name) + 1:]
    return None


def partial_run(arguments):
    return any(word in ("--only", "--early") or word.startswith(("--only=", "--early=")) for word in arguments)


def command_ktc(args):
    from mika_sizer import ktc, noise
    from mika_sizer.specification import SpecError

    corners = [name for name in args.corners.split(",") if name]
    command = " ".join(["mika-sizer", *args.argv])
    try:
        ktc.main(corners, args.cycles, args.seed, Path(args.output), args.jobs, command=command)
    except (ktc.KtcError, noise.NoiseError, kit.KitError, SpecError) as error:
        return _fail(str(error))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mika-sizer",
                                     description="Size, lay out and sign off a fully differential OTA.")
    commands = parser.add_subparsers(dest="command", required=True)

    lut = commands.add_parser("lut", help="build gm/ID tables and mismatch coefficients with ngspice")
    lut.add_argument("--device", required=True, help="devices, e.g. sg13_lv_nmos,sg13_lv_pmos")
    lut.add_argument("--corners", required=True, help="model sections, e.g. mos_tt,mos_ss,mos_ff")
    lut.add_argument("-o", "--output", default=str(DEFAULT_LUT))
    lut.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs")
    lut.set_defaults(handler=command_lut)

    size = commands.add_parser("size", help="size the OTA and write its design point and schematics")
    size.add_argument("specification")
    size.add_argument("-o", "--output", required=True)
    size.add_argument("--lut", default=str(DEFAULT_LUT))
    size.set_defaults(handler=command_size)

    verify = commands.add_parser("verify", help="simulate the schematic netlists at every corner and over mismatch")
    verify.add_argument("design")
    verify.add_argument("--corners", default="mos_tt,mos_ss,mos_ff", help="model sections, e.g. mos_tt,mos_ss,mos_ff")
    verify.add_argument("--mc", type=int, default=40, help="mismatch samples at the typical corner")
    verify.add_argument("--seed", type=int, default=11, help="seed of the first sample and of the corner runs")
    verify.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs")
    verify.add_argument("--pending", default=None, help="pending list that the prediction misses are held to")
    verify.set_defaults(handler=command_verify)

    layout = commands.add_parser("layout", help="draw the cells and run the layout check")
    layout.add_argument("design")
    layout.set_defaults(handler=command_layout)

    signoff = commands.add_parser("signoff", help="run signoff on the design folder")
    signoff.add_argument("design")
    signoff.add_argument("--config", default="signoff/cds_column.toml")
    signoff.add_argument("extra", nargs=argparse.REMAINDER)
    signoff.set_defaults(handler=command_signoff)

    ktc = commands.add_parser("ktc", help="transient noise of a reset switch on 1 pF against kT/C and kT/2C")
    ktc.add_argument("--corners", default="tt", help="corners of the specification, e.g. tt,ss,ff")
    ktc.add_argument("--cycles", type=int, default=300, help="reset cycles, one sample each")
    ktc.add_argument("--seed", type=int, default=11, help="rndseed of the decks (ngspice-45 leaves trnoise unseeded)")
    ktc.add_argument("-o", "--output", default="build/ktc")
    ktc.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs, at most 2 by default")
    ktc.set_defaults(handler=command_ktc)

    args = parser.parse_args(argv)
    args.argv = sys.argv[1:] if argv is None else list(argv)
    print(f"{args.command}: {kit.pdk_root_note()}", flush=True)
    if not os.environ.get("PDK_ROOT"):
        os.environ["PDK_ROOT"] = kit.DEFAULT_PDK_ROOT
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
