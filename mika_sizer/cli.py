"""mika-sizer command line"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

DEFAULT_LUT = Path("build/lut")


def _fail(message):
    print(f"mika-sizer: {message}", file=sys.stderr)
    return 2


def command_lut(args):
    from mika_sizer import lut

    devices = [name for name in args.device.split(",") if name]
    corners = [name for name in args.corners.split(",") if name]
    return lut.main(devices, corners, Path(args.output), args.jobs)


def command_size(args):
    from mika_sizer import design
    from mika_sizer.sizing import SizingError
    from mika_sizer.specification import SpecError
    from mika_sizer.xschem import XschemError

    try:
        design.run(Path(args.specification), Path(args.output), Path(args.lut))
    except (SpecError, SizingError, XschemError, ValueError) as error:
        return _fail(str(error))
    return 0


def command_verify(args):
    return _fail("verify is not built yet; it stands in signoff/pending as release:verify")


def command_layout(args):
    from mika_sizer.layout.__main__ import main as layout_main

    design_dir = Path(args.design)
    if not (design_dir / "design.json").is_file():
        return _fail(f"{design_dir}: no design.json (run mika-sizer size first)")
    return layout_main(["build", str(design_dir)])


def command_signoff(args):
    design_dir = Path(args.design)
    if not (design_dir / "design.json").is_file():
        return _fail(f"{design_dir}: no design.json (run mika-sizer size first)")
    config = Path(args.config)
    if not config.is_file():
        return _fail(f"{config}: sign-off configuration not found")

    # pass the command's output and status through unchanged
    return subprocess.call(["signoff", "run", str(config)] + args.extra)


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

    verify = commands.add_parser("verify", help="simulate the schematic at every corner (not built yet)")
    verify.add_argument("design")
    verify.add_argument("--corners", default="mos_tt,mos_ss,mos_ff")
    verify.add_argument("--mc", type=int, default=40)
    verify.add_argument("--seed", type=int, default=11)
    verify.set_defaults(handler=command_verify)

    layout = commands.add_parser("layout", help="draw the cells and run the layout check")
    layout.add_argument("design")
    layout.set_defaults(handler=command_layout)

    signoff = commands.add_parser("signoff", help="run signoff on the design folder")
    signoff.add_argument("design")
    signoff.add_argument("--config", default="signoff/cds_column.toml")
    signoff.add_argument("extra", nargs=argparse.REMAINDER)
    signoff.set_defaults(handler=command_signoff)

    args = parser.parse_args(argv)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
