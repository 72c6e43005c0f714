"""Bench body decks"""

import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import column, specification
from .xschem import XschemError, run_xschem, tcl_word, xschem_command

BENCH_FOLDER = Path(__file__).resolve().parent.parent / "benches"
OTA = ("ota", "inp inn outp outn cmc vbn ibias vdd vss")
CMFB_CLOCKS = "phi1 phi1b phi2 phi2b vdd vss"
BENCHES = {
    "ac": {
        "title": "* ac bench of ota and cmfb: open-loop gain, unity-gain frequency and supply current",
        "instances": {"xdut": OTA, "xcmfb": ("cmfb", f"outp outn vocm vbn cmc {CMFB_CLOCKS}")},
        "figures": ("gain_db", "ugf_mhz", "idd_ua"),
        "parameters": ("cload", "iref", "vicm", "vocm"),
        "short_points": 20,
    },
    "loop": {
        "title": "* loop bench of ota and cmfb: phase margin and crossover of the x1 loop",
        "instances": {"xdut": OTA, "xcmfb": ("cmfb", f"loadp loadn vocm vbn cmc {CMFB_CLOCKS}")},
        "figures": ("pm_deg", "crossover_mhz"),
        "parameters": ("cload", "iref", "vicm", "vocm", "csample", "cfeed"),
        "short_points": 20,
    },
    "cmfb": {
        "title": "* cmfb bench of ota and cmfb: phase margin of the common-mode loop in phi1 and in phi2",
        "instances": {"xdut": OTA, "xcmfb": ("cmfb", f"outp outn vocm vbn cmc_cmfb {CMFB_CLOCKS}")},
        "figures": ("pm_deg", "pm_phi1_deg", "pm_phi2_deg", "crossover_phi1_mhz", "crossover_phi2_mhz"),
        "parameters": ("cload", "iref", "vicm", "vocm"),
        "short_points": 20,
    },
    "offset": {
        "title": "* offset bench of ota and cmfb: input-referred offset of one mismatch sample",
        "instances": {"xdut": OTA, "xcmfb": ("cmfb", f"outp outn vocm vbn cmc {CMFB_CLOCKS}")},
        "figures": ("vos_mv",),
        "parameters": ("iref", "vicm", "vocm"),
        "short_points": None,
    },
    "cmrr": {
        "title": "* cmrr bench of ota and cmfb: common-mode rejection at 1 kHz of one mismatch sample",
        "instances": {"xdut": OTA, "xcmfb": ("cmfb", f"outp outn vocm vbn cmc {CMFB_CLOCKS}")},
        "figures": ("cmrr_db", "gain_1k_db"),
        "parameters": ("cload", "iref", "vicm", "vocm"),
        "short_points": None,
    },
    "psrr": {
        "title": "* psrr bench of ota and cmfb: supply rejection at 1 kHz of one mismatch sample",
        "instances": {"xdut": OTA, "xcmfb": ("cmfb", f"outp outn vocm vbn cmc {CMFB_CLOCKS}")},
        "figures": ("psrr_db", "gain_1k_db"),
        "parameters": ("cload", "iref", "vicm", "vocm"),
        "short_points": None,
    },
    "swing": {
        "title": "* swing bench of ota and cmfb: differential output range within 6 dB of the mid-scale gain",
        "instances": {"xdut": OTA, "xcmfb": ("cmfb", f"outp outn vocm vbn cmc {CMFB_CLOCKS}")},
        "figures": ("swing_vpp", "swing_low_v", "swing_high_v", "gain_mid_db"),
        "parameters": ("iref", "vicm", "vocm"),
        "short_points": None,
    },
    "noise": {
        "title": "* noise bench of ota and cmfb: input-referred noise and rms output noise of one CDS readout at x1",
        "instances": {"xdut": OTA, "xcmfb": ("cmfb", f"outp outn vocm vbn cmc {CMFB_CLOCKS}")},
        "figures": ("vn_uv", "cds_uv", "ktc_uv", "sampling_uv", "amplify_uv"),
        "parameters": ("cload", "iref", "vicm", "vocm", "csample", "cfeed"),
        "short_points": 20,
    },
    "settle": {
        "title": "* settle bench of cds_column: settling of the differential output after phi_a rises, at x1 and at x2",
        "instances": {"xdut": ("cds_column", " ".join(column.PORTS))},
        "figures": ("x1_ns", "x2_ns", "step_x1_v", "step_x2_v"),
        "parameters": ("cload", "iref", "vicm", "vocm"),
        "short_points": None,
    },
    "cds": {
        "title": "* cds bench of cds_column: whole readouts of a 3T pixel at x1 and at x2 from power-up",
        "instances": {"xdut": ("cds_column", " ".join(column.PORTS))},
        "figures": ("gain_x1", "gain_x2", "readout_mv", "vocm_drift_mv", "idd_ua", "col_signal_v", "col_reset_v",
                    "offset_x1_mv"),
        "parameters": ("cload", "iref", "vicm", "vocm"),
        "short_points": None,
    },
}
STAGE_PARAMETERS = tuple(dict.fromkeys(name for bench in BENCHES.values() for name in bench["parameters"]))
AC_POINTS = re.compile(r"(?im)^(\s*(?:ac|noise\s+\S+\s+\S+)\s+dec\s+)(\d+)(?=\s)")
CONDITIONS = (
    (r"^\s*\.lib\b", "a .lib line"),
    (r"^\s*\.include\b", "an .include line"),
    (r"^\s*\.model\b", "a .model line"),
    (r"^\s*\.temp\b", "a .temp line"),
    (r"^\s*\.param\b.*\bvdd\s*=", "a .param of vdd"),
    (r"^\s*\.options?\b.*\bseed\b", "an .option seed"),
    (r"^\s*setseed\b", "a setseed command"),
)


def cells(bench):
    return list(dict.fromkeys(cell for cell, _ in BENCHES[bench]["instances"].values()))


def drop_subcircuits(text, names):
    """Take out the definitions of the given cells, with xschem's comments about them."""
    pattern = "|".join(re.escape(name) for name in names)
    text = re.sub(rf"(?im)^\* expanding\s+symbol:\s+(?:{pattern})\.sym\b.*\n(?:\*\*.*\n)*", "", text)
    return re.sub(rf"(?ims)^\.subckt\s+(?:{pattern})\s.*?^\.ends\b.*?(?:\n|\Z)", "", text)


def check_body(text, bench):
    """Fail unless the body wires its cells as the bench means and holds no condition of its own."""
    for pattern, what in CONDITIONS:
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            raise XschemError(f"the {bench} body deck holds {what}: {match[0].strip()}")
    if not re.search(r"(?im)^v\w*\s+vdd\s+\S+\s+(?:dc\s+)?\{vdd\}\s*$", text):
        raise XschemError(f"the {bench} body deck does not feed its supply from {{vdd}}")

    # Read the stage from deck parameters, each set once
    for name in BENCHES[bench]["parameters"]:
        used = re.search(rf"\{{[^{{}}]*\b{name}\b[^{{}}]*\}}", text, re.IGNORECASE)
        given = len(re.findall(rf"(?im)^\s*\.param\b.*\b{name}\s*=", text))
        if not used:
            raise XschemError(f"the {bench} body deck never uses {{{name}}}, so the schematic fixes it")
        if not given:
            raise XschemError(f"the {bench} body deck uses {used[0]} without a .param of {name}")
        if given > 1:
            raise XschemError(f"the {bench} body deck sets {name} in {given} .param lines, not one")

    # Refuse a stage parameter that another bench takes and this one does not
    for name in STAGE_PARAMETERS:
        if name not in BENCHES[bench]["parameters"] and re.search(rf"(?im)^\s*\.param\b.*\b{name}\s*=", text):
            raise XschemError(f"the {bench} body deck sets {name}, which bench {bench} does not use")

    # Print every figure of the bench
    for figure in BENCHES[bench]["figures"]:
        if not re.search(rf"(?im)^\s*(?:print\b.*\b{figure}\b|meas\s+\w+\s+{figure}\s)", text):
            raise XschemError(f"the {bench} body deck never prints {figure}")

    lines = [line for line in text.replace("\n+", " ").splitlines() if line.strip()]
    if not lines or lines[-1].strip().lower() != ".end":
        raise XschemError(f"the {bench} body deck does not end in .end, so it was cut off")

    for name, (cell, nets) in BENCHES[bench]["instances"].items():
        found = [line.split() for line in lines if line.split()[0].lower() == name]
        if len(found) != 1:
            raise XschemError(f"the {bench} body deck holds {len(found)} instances named {name}, not one")
        words = found[0]
        if any(word.lower().startswith("m=") for word in words):
            raise XschemError(f"{name} in the {bench} body deck carries m=")
        if words[-1] != cell or words[1:-1] != nets.split():
            raise XschemError(f"{name} in the {bench} body deck reads '{' '.join(words)}', not '{name} {nets} {cell}'")
        if re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
            raise XschemError(f"the {bench} body deck still defines {cell}")


def parameter_lines(bench, parameters):
    """The .param lines of the parameters that the bench takes, in the order given."""
    lines = []
    for name, value in parameters.items():
        if name not in STAGE_PARAMETERS:
            raise ValueError(f"bench {bench} takes no parameter {name!r} "
                             f"(known: {', '.join(BENCHES[bench]['parameters'])})")
        if not isinstance(value, str) or not value or re.search(r"\s", value):
            raise ValueError(f"parameter {name} of bench {bench} must be one word of SPICE, not {value!r}")
        if name in BENCHES[bench]["parameters"]:
            lines.append(f".param {name}={value}\n")
    return "".join(lines)


def short_form(deck, bench):
    """The deck that sign-off runs: the body with fewer AC points per decade and its own title."""
    title, rest = deck.split("\n", 1)
    points = BENCHES[bench]["short_points"]
    if points is None:
        return f"{title} (short form)\n{rest}"

    found = [int(match[2]) for match in AC_POINTS.finditer(rest)]
    if not found:
        raise XschemError(f"the {bench} body deck has no 'ac dec' line to shorten")
    if min(found) <= points:
        raise XschemError(f"the {bench} body deck runs {min(found)} AC points per decade, "
                          f"not more than the short form's {points}")
    rest = AC_POINTS.sub(lambda match: f"{match[1]}{points}", rest)
    return f"{title} (short form, {points} AC points per decade)\n{rest}"


def netlist(bench, design_dir, command=None, parameters=None):
    """Netlist benches/BENCH.sch into DESIGN_DIR/benches/BENCH.spice and its short form BENCH.short.spice."""
    if bench not in BENCHES:
        raise ValueError(f"no bench named {bench!r} (known: {', '.join(BENCHES)})")
    params = parameter_lines(bench, parameters or {})
    source = BENCH_FOLDER / f"{bench}.sch"
    if not source.is_file():
        raise ValueError(f"bench schematic {source} is missing")
    design_dir = Path(design_dir).resolve()
    for cell in cells(bench):
        for suffix in (".sym", ".sch"):
            if not (design_dir / f"{cell}{suffix}").is_file():
                raise ValueError(f"{design_dir} has no {cell}{suffix}, so bench {bench} cannot be netlisted")
    command = command or f"mika_sizer.benches.netlist('{bench}', '{design_dir}')"

    out_dir = design_dir / "benches"
    out_dir.mkdir(parents=True, exist_ok=True)
    names = {"body": f"{bench}.spice", "short": f"{bench}.short.spice"}
    work = Path(tempfile.mkdtemp(prefix=f".{bench}-", dir=out_dir))
    try:
        # Netlist with the design folder first on the symbol path, so its cells win over any namesake
        tcl = [f"set XSCHEM_LIBRARY_PATH [join [list {tcl_word(design_dir)} $XSCHEM_LIBRARY_PATH] :]"]
        text = run_xschem(xschem_command(source, work, names["body"], tcl), work, work / names["body"])

        # Drop the cells, since every path supplies its own
        body = text.split("\n", 1)[1] if text.startswith("** sch_path:") else text
        body = drop_subcircuits(body, cells(bench))

        # Refuse a stage parameter that the schematic sets, since the specification sets it
        for line in re.findall(r"(?im)^\s*\.param\b.*$", body):
            if any(re.search(rf"(?i)\b{parameter}\s*=", line) for parameter in STAGE_PARAMETERS):
                raise XschemError(f"benches/{bench}.sch sets a parameter of the stage itself: {line.strip()}")
        decks = {"body": (f"{BENCHES[bench]['title']}\n* Netlisted by xschem from benches/{bench}.sch with: "
                          f"{command}\n{params}{body}")}
        decks["short"] = short_form(decks["body"], bench)
        for deck in decks.values():
            check_body(deck, bench)

        # Move both decks into place only when both are whole
        for key, name in names.items():
            (work / name).write_text(decks[key])
        for name in names.values():
            os.replace(work / name, out_dir / name)
        return out_dir / names["body"]
    finally:
        shutil.rmtree(work, ignore_errors=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m mika_sizer.benches BENCH DESIGN_DIR SPECIFICATION", file=sys.stderr)
        return 2
    command = shlex.join(["python3", "-m", "mika_sizer.benches", *argv])
    print(f"netlisting bench {argv[0]} against {argv[1]} with the stage of {argv[2]}")
    try:
        parameters = specification.bench_parameters(specification.load(argv[2]))
        path = netlist(argv[0], argv[1], command, parameters)
    except (OSError, ValueError, XschemError, subprocess.TimeoutExpired) as error:
        print(f"mika_sizer.benches: {error}", file=sys.stderr)
        return 1
    print(f"  body deck: {path}")
    print(f"  short form: {path.with_name(f'{argv[0]}.short.spice')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
