"""Tests of the loop probes"""

import json
import math
import os
import shutil
from pathlib import Path

import pytest

from mika_sizer import benches, ngspice, specification, xschem

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TWO_POLE_OTA = CASES / "xschem" / "two_pole_ota.spice"
IDEAL_CMFB = CASES / "xschem" / "ideal_cmfb.spice"
SPEC = ROOT / "specs" / "cds_column.yaml"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
SPICEINIT = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
CMFB_PORTS = ["outp", "outn", "vocm", "vbn", "cmc", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]
CMFB_DIRECTIONS = {"outp": "in", "outn": "in", "vocm": "in", "vbn": "in", "cmc": "out",
                   "phi1": "in", "phi1b": "in", "phi2": "in", "phi2b": "in"}

# How close a probe must come to the closed form
MARGIN_BOUND_DEG = 1.0
CROSSOVER_BOUND = 0.02

# Stand-in values, set in every run's header
OTA = {"gm1": 1e-3, "r1": 10e3, "c1": 0.38e-12, "gm2": 60e-6, "ro": 1e6, "cin": 0.0,
       "gy": 1e-3, "ry": 10e3, "cy": 0.3e-12, "gcm2": 60e-6, "cg": 0.2e-12}
CMFB = {"cc_cmfb": 0.1e-12, "cs_cmfb": 0.1e-12, "cx1_cmfb": 0.0, "cx2_cmfb": 0.0}

# Loops near 60 and near 45 degrees, the second with input capacitance in the feedback factor
LOOP_CASES = {"near_60": ({"c1": 0.38e-12}, 60), "near_45": ({"c1": 0.9e-12, "cin": 0.2e-12}, 45)}

pytestmark = pytest.mark.skipif(not PDK_ROOT or shutil.which("ngspice") is None or not SPICEINIT.is_file(),
                                reason="needs PDK_ROOT, ngspice and the kit's .spiceinit")


def stage_farads():
    stage = specification.load(SPEC).stage
    return {name: stage[key] * 1e-12 for name, key in
            (("cload", "load_pf"), ("csample", "sampling_pf"), ("cfeed", "feedback_pf"))}


# Closed forms

def two_pole(gain, first, second):
    """Crossover in MHz and phase margin in degrees of gain / ((1 + s/first) (1 + s/second)), poles in rad/s."""
    a = 1 / first ** 2 + 1 / second ** 2
    b = 1 / (first * second) ** 2
    omega = math.sqrt((-a + math.sqrt(a * a + 4 * b * (gain * gain - 1))) / (2 * b))
    return omega / (2 * math.pi * 1e6), 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))


def differential_loop(ota, cmfb, scale=1.0):
    """The x1 loop of the two-pole OTA, with cmc a virtual ground and the CMFB in phi2."""
    caps = stage_farads()
    summing = caps["csample"] + ota["cin"]
    feedback = caps["cfeed"] / (caps["cfeed"] + summing)
    load = caps["cload"] + cmfb["cc_cmfb"] + cmfb["cs_cmfb"] + caps["cfeed"] * summing / (caps["cfeed"] + summing)
    gain = scale * ota["gm1"] * ota["r1"] * ota["gm2"] * ota["ro"] * feedback
    return two_pole(gain, 1 / (ota["ro"] * load), 1 / (ota["r1"] * ota["c1"]))


def common_mode_gain(ota, cmfb, phase, scale=1.0):
    """Sense gain, DC loop gain and poles of the common-mode loop with the clocks static in one phase."""
    sense = cmfb["cc_cmfb"] + (cmfb["cs_cmfb"] if phase == 2 else 0.0)
    shunt = ota["cg"] + cmfb[f"cx{phase}_cmfb"]
    divider = 2 * sense / (2 * sense + shunt)
    load = stage_farads()["cload"] + sense * shunt / (2 * sense + shunt)
    gain = scale * divider * ota["gy"] * ota["ry"] * ota["gcm2"] * ota["ro"]
    return divider, gain, 1 / (ota["ro"] * load), 1 / (ota["ry"] * ota["cy"])


def common_mode_loop(ota, cmfb, phase, scale=1.0):
    """Sense gain, crossover and margin of the common-mode loop with the clocks static in one phase."""
    divider, *loop = common_mode_gain(ota, cmfb, phase, scale)
    return (divider, *two_pole(*loop))


# Decks and runs

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Body and short form of the loop and cmfb benches, netlisted against the project's views."""
    folder = tmp_path_factory.mktemp("design")
    command = "pytest tests/test_probe.py"
    print(f"writing ota and cmfb views and the loop and cmfb decks into {folder}")
    xschem.write_cell(json.loads((CASES / "ota_design_point.json").read_text()), folder, command)

    # Drive cmc from one device, since xschem's check refuses an output pin that nothing drives
    design = {"cell": "cmfb", "ports": CMFB_PORTS, "directions": CMFB_DIRECTIONS,
              "devices": [{"name": "M1", "model": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "ng": 1,
                           "d": "cmc", "g": "vss", "s": "vss", "b": "vss"}]}
    (folder / "cmfb.sym").write_text(xschem.symbol_text(design))
    (folder / "cmfb.sch").write_text(xschem.schematic_text(design, command))

    parameters = specification.bench_parameters(specification.load(SPEC))
    found = {}
    for bench in ("loop", "cmfb"):
        path = benches.netlist(bench, folder, command, parameters)
        found[bench] = {"body": path.read_text(), "short": path.with_name(f"{bench}.short.spice").read_text()}
    return found


def parameter_line(values):
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def run(folder, bench, deck, ota=OTA, cmfb=CMFB, header=None):
    """Printed figures of one run on the stand-ins; a run that fails raises ngspice.RunError."""
    if header is None:
        header = [".temp 27", ".param vdd=1.2", f".include {TWO_POLE_OTA}", f".include {IDEAL_CMFB}",
                  parameter_line(ota), parameter_line(cmfb)]
    text = "* probe test run\n" + "\n".join(header) + "\n" + deck
    return ngspice.run(text, folder, required=benches.BENCHES[bench]["figures"]).figures


def misses(figures, crossover, margin, names=("crossover_mhz", "pm_deg")):
    return (abs(figures[names[1]] - margin) > MARGIN_BOUND_DEG
            or abs(figures[names[0]] / crossover - 1) > CROSSOVER_BOUND)


# Differential probe

@pytest.mark.parametrize("form", ["body", "short"])
@pytest.mark.parametrize("case", list(LOOP_CASES))
def test_loop_probe_matches_the_closed_form(tmp_path, decks, case, form):
    change, nominal = LOOP_CASES[case]
    ota = {**OTA, **change}
    crossover, margin = differential_loop(ota, CMFB)
    figures = run(tmp_path / "run", "loop", decks["loop"][form], ota)
    print(f"loop {case}, {form}: printed {figures['pm_deg']:.3f} deg at {figures['crossover_mhz']:.4f} MHz, "
          f"closed form {margin:.3f} deg at {crossover:.4f} MHz")
    assert abs(margin - nominal) < 2
    assert abs(figures["pm_deg"] - margin) <= MARGIN_BOUND_DEG
    assert figures["crossover_mhz"] == pytest.approx(crossover, rel=CROSSOVER_BOUND)


@pytest.mark.parametrize("scale", [2.0, 0.5])
@pytest.mark.parametrize("case", list(LOOP_CASES))
def test_loop_gain_off_by_two_would_miss_the_bound(case, scale):
    ota = {**OTA, **LOOP_CASES[case][0]}
    crossover, margin = differential_loop(ota, CMFB)
    wrong_crossover, wrong_margin = differential_loop(ota, CMFB, scale)
    print(f"loop {case}: {margin:.2f} deg at {crossover:.3f} MHz, with {scale:g} times the gain "
          f"{wrong_margin:.2f} deg at {wrong_crossover:.3f} MHz")
    assert abs(wrong_margin - margin) > MARGIN_BOUND_DEG
    assert abs(wrong_crossover / crossover - 1) > CROSSOVER_BOUND


@pytest.mark.parametrize("old, new", [
    ("Iinjp vss loadp dc 0 ac 0\nIinjn vss loadn dc 0 ac 0 180",
     "Iinjp loadp vss dc 0 ac 0\nIinjn loadn vss dc 0 ac 0 180"),
    ("Vinjp outp loadp dc 0 ac 1\nVinjn outn loadn dc 0 ac 1 180",
     "Vinjp loadp outp dc 0 ac 1\nVinjn loadn outn dc 0 ac 1 180"),
    ("Iinjp vss loadp dc 0 ac 0\nIinjn vss loadn dc 0 ac 0 180",
     "Iinjp vss outp dc 0 ac 0\nIinjn vss outn dc 0 ac 0 180"),
    ("Vinjn outn loadn dc 0 ac 1 180\nIinjp vss loadp dc 0 ac 0\nIinjn vss loadn dc 0 ac 0 180",
     "Vinjn outn loadn dc 0 ac 1\nIinjp vss loadp dc 0 ac 0\nIinjn vss loadn dc 0 ac 0"),
    ("let ti = -ia/(ia + 2)", "let ti = -ia/(ia + 1)"),
    ("let ti = -ia/(ia + 2)", "let ti = ia/(ia + 2)"),
], ids=["current_sense_swapped", "voltage_sense_swapped", "current_on_the_ota_side", "injections_in_phase",
        "antiphase_current_counted_once", "current_ratio_sign_swapped"])
def test_wrong_loop_probe_misses_the_bound(tmp_path, decks, old, new):
    crossover, margin = differential_loop(OTA, CMFB)
    body = decks["loop"]["body"]
    assert body.count(old) == 1
    try:
        figures = run(tmp_path / "run", "loop", body.replace(old, new))
    except ngspice.RunError as error:
        print(f"{new.splitlines()[0]}: the run voids ({str(error).splitlines()[0]})")
        return
    print(f"{new.splitlines()[0]}: {figures['pm_deg']:.2f} deg at {figures['crossover_mhz']:.3f} MHz against "
          f"{margin:.2f} deg at {crossover:.3f} MHz")
    assert misses(figures, crossover, margin)


def sweep_end_stand_in(crossover_hz):
    """A loop with its crossover near the given frequency, which the sweep of 1 kHz to 10 GHz brackets or not."""
    caps = stage_farads()
    omega = 2 * math.pi * crossover_hz
    load = caps["cload"] + CMFB["cc_cmfb"] + CMFB["cs_cmfb"] + caps["cfeed"] * caps["csample"] / (
        caps["cfeed"] + caps["csample"])
    feedback = caps["cfeed"] / (caps["cfeed"] + caps["csample"])
    if crossover_hz > 1e6:
        # A second pole far above the sweep and a gain-bandwidth at the crossover
        return {**OTA, "c1": 1e-18, "gm2": omega * load / (OTA["gm1"] * OTA["r1"] * feedback)}

    # A dominant pole at 400 Hz and the gain that crosses at the given frequency
    ro = 1 / (2 * math.pi * 400 * load)
    gain = math.sqrt(1 + (omega / (2 * math.pi * 400)) ** 2)
    return {**OTA, "ro": ro, "gm2": gain / (OTA["gm1"] * OTA["r1"] * feedback * ro)}


@pytest.mark.parametrize("crossover_hz", [9.5e9, 1.5e3], ids=["top", "bottom"])
def test_loop_crossover_just_inside_each_end_of_the_sweep(tmp_path, decks, crossover_hz):
    ota = sweep_end_stand_in(crossover_hz)
    crossover, margin = differential_loop(ota, CMFB)
    figures = run(tmp_path / "run", "loop", decks["loop"]["short"], ota)
    print(f"crossover near {crossover_hz:g} Hz: printed {figures['pm_deg']:.3f} deg at "
          f"{figures['crossover_mhz']:.6g} MHz, closed form {margin:.3f} deg at {crossover:.6g} MHz")
    assert abs(figures["pm_deg"] - margin) <= MARGIN_BOUND_DEG
    assert figures["crossover_mhz"] == pytest.approx(crossover, rel=CROSSOVER_BOUND)


@pytest.mark.parametrize("crossover_hz", [10.5e9, 0.9e3], ids=["top", "bottom"])
def test_loop_crossover_past_each_end_of_the_sweep_voids_the_run(tmp_path, decks, crossover_hz):
    ota = sweep_end_stand_in(crossover_hz)
    print(f"crossover near {crossover_hz:g} Hz, closed form {differential_loop(ota, CMFB)[0]:.6g} MHz")
    with pytest.raises(ngspice.RunError, match="crossover_hz"):
        run(tmp_path / "run", "loop", decks["loop"]["short"], ota)


# Common-mode probe

@pytest.mark.parametrize("form", ["body", "short"])
def test_cmfb_probe_matches_the_closed_form(tmp_path, decks, form):
    figures = run(tmp_path / "run", "cmfb", decks["cmfb"][form])
    for phase in (1, 2):
        divider, crossover, margin = common_mode_loop(OTA, CMFB, phase)
        printed = figures[f"pm_phi{phase}_deg"], figures[f"crossover_phi{phase}_mhz"]
        print(f"cmfb {form}, phi{phase}: sense gain {divider:.3f}, printed {printed[0]:.3f} deg at "
              f"{printed[1]:.4f} MHz, closed form {margin:.3f} deg at {crossover:.4f} MHz")
        assert abs(printed[0] - margin) <= MARGIN_BOUND_DEG
        assert printed[1] == pytest.approx(crossover, rel=CROSSOVER_BOUND)


@pytest.mark.parametrize("scale", [2.0, 0.5])
@pytest.mark.parametrize("phase", [1, 2])
def test_common_mode_gain_off_by_two_would_miss_the_bound(phase, scale):
    _, crossover, margin = common_mode_loop(OTA, CMFB, phase)
    _, wrong_crossover, wrong_margin = common_mode_loop(OTA, CMFB, phase, scale)
    print(f"phi{phase}: {margin:.2f} deg at {crossover:.3f} MHz, with {scale:g} times the gain "
          f"{wrong_margin:.2f} deg at {wrong_crossover:.3f} MHz")
    assert abs(wrong_margin - margin) > MARGIN_BOUND_DEG
    assert abs(wrong_crossover / crossover - 1) > CROSSOVER_BOUND


@pytest.mark.parametrize("change, lower", [({}, 2), ({"cx2_cmfb": 1e-12}, 1)], ids=["phi2_lower", "phi1_lower"])
def test_cmfb_prints_the_lower_margin(tmp_path, decks, change, lower):
    cmfb = {**CMFB, **change}
    closed = {phase: common_mode_loop(OTA, cmfb, phase) for phase in (1, 2)}
    figures = run(tmp_path / "run", "cmfb", decks["cmfb"]["short"], cmfb=cmfb)
    printed = {phase: figures[f"pm_phi{phase}_deg"] for phase in (1, 2)}
    print(f"cmfb with {change or 'the stand-in as written'}: phi1 {printed[1]:.3f} deg, phi2 {printed[2]:.3f} deg, "
          f"pm_deg {figures['pm_deg']:.3f}; closed form phi1 {closed[1][2]:.3f}, phi2 {closed[2][2]:.3f}")

    # The two phases must differ by more than the bound, in the order the case names
    higher = 3 - lower
    assert closed[lower][2] < closed[higher][2] - 4 * MARGIN_BOUND_DEG
    assert printed[lower] < printed[higher] - 2 * MARGIN_BOUND_DEG
    assert figures["pm_deg"] == pytest.approx(printed[lower], abs=1e-4)
    assert abs(figures["pm_deg"] - closed[lower][2]) <= MARGIN_BOUND_DEG


@pytest.mark.parametrize("old, new, phase", [
    ("Iprobe vss cmc dc 0 ac 0", "Iprobe cmc vss dc 0 ac 0", 1),
    ("Vprobe cmc_cmfb cmc dc 0 ac 1", "Vprobe cmc cmc_cmfb dc 0 ac 1", 1),
    ("alterparam phase=2\n", "", 2),
], ids=["current_sense_swapped", "voltage_sense_swapped", "phi2_never_set"])
def test_wrong_cmfb_probe_misses_the_bound(tmp_path, decks, old, new, phase):
    _, crossover, margin = common_mode_loop(OTA, CMFB, phase)
    body = decks["cmfb"]["body"]
    assert body.count(old) == 1
    try:
        figures = run(tmp_path / "run", "cmfb", body.replace(old, new))
    except ngspice.RunError as error:
        print(f"{old.strip()} changed: the run voids ({str(error).splitlines()[0]})")
        return
    names = (f"crossover_phi{phase}_mhz", f"pm_phi{phase}_deg")
    print(f"{old.strip()} changed: phi{phase} {figures[names[1]]:.2f} deg at {figures[names[0]]:.3f} MHz against "
          f"{margin:.2f} deg at {crossover:.3f} MHz")
    assert misses(figures, crossover, margin, names)


def test_cmfb_loop_without_gain_voids_the_run(tmp_path, decks):
    ota = {**OTA, "gcm2": 1e-9}
    gains = [common_mode_gain(ota, CMFB, phase)[1] for phase in (1, 2)]
    print(f"common-mode loop gain at DC: {gains[0]:.2g} in phi1, {gains[1]:.2g} in phi2")
    assert max(gains) < 1
    with pytest.raises(ngspice.RunError, match="crossover_phi1_hz"):
        run(tmp_path / "run", "cmfb", decks["cmfb"]["short"], ota)


# Missing or garbled input

@pytest.mark.parametrize("bench", ["loop", "cmfb"])
@pytest.mark.parametrize("drop", [f".include {TWO_POLE_OTA}", f".include {IDEAL_CMFB}", ".param vdd=1.2"],
                         ids=["no_ota", "no_cmfb", "no_vdd"])
def test_missing_input_voids_the_run(tmp_path, decks, bench, drop):
    header = [".temp 27", ".param vdd=1.2", f".include {TWO_POLE_OTA}", f".include {IDEAL_CMFB}",
              parameter_line(OTA), parameter_line(CMFB)]
    header.remove(drop)
    with pytest.raises(ngspice.RunError) as caught:
        run(tmp_path / "run", bench, decks[bench]["short"], header=header)
    print(f"{bench} without '{drop}': {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("bench, old, new, words", [
    ("loop", "print crossover_mhz\n", "", "figure crossover_mhz is missing"),
    ("cmfb", "print pm_deg\n", "", "figure pm_deg is missing"),
    ("loop", "let tv = {$voltage_run}.tv", "let tv = {$voltage}.tv", "voltage: no such variable"),
    ("cmfb", "let pm_phi1_deg = {$phi1_run}.pm_phi1_deg", "let pm_phi1_deg = {$phi1}.pm_phi1_deg",
     "phi1: no such variable"),
])
def test_garbled_control_block_voids_the_run(tmp_path, decks, bench, old, new, words):
    body = decks[bench]["short"]
    assert body.count(old) == 1
    with pytest.raises(ngspice.RunError, match=words) as caught:
        run(tmp_path / "run", bench, body.replace(old, new))
    print(f"{bench} with '{old.strip()}' garbled: {str(caught.value).splitlines()[0]}")
