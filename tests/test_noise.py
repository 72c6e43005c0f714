"""Tests of the noise bench and the trnoise sources"""

import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from mika_sizer import benches, kit, ngspice, noise, specification, xschem

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LINEAR_OTA = CASES / "noise" / "linear_ota.spice"
DENSITIES = CASES / "noise" / "densities.spice"
TRANSIENT = CASES / "noise" / "cds_transient.spice"
IDEAL_CMFB = CASES / "xschem" / "ideal_cmfb.spice"
SPEC = ROOT / "specs" / "cds_column.yaml"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
SPICEINIT = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
KIT_MODELS = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
CMFB_PORTS = ["outp", "outn", "vocm", "vbn", "cmc", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]
CMFB_DIRECTIONS = {"outp": "in", "outn": "in", "vocm": "in", "vbn": "in", "cmc": "out",
                   "phi1": "in", "phi1b": "in", "phi2": "in", "phi2b": "in"}
BOLTZMANN = 1.380649e-23
ROOM = 300.15

# How close the bench must come to the hand calculation, and ktc_uv to its own arithmetic. The hand calculation
# models the linear stand-in exactly, so the bench must also hold MODEL_BOUND, which catches errors of the
# sequence that stay inside 10 %.
HAND_BOUND = 0.10
MODEL_BOUND = 0.01
ARITHMETIC_BOUND = 1e-4

# Band of the bench's noise runs
BAND_HZ = (1e5, 1e10)

# Stand-ins: an OTA without gain, one whose input noise leads, one whose common-mode output noise leads, and a mix
RO_OTA = 1e6
STAND_INS = {
    "passive": {"gm_ota": 1e-9, "rn_ota": 1.0, "rcm_ota": 1.0, "gcm_ota": 0.0},
    "input": {"gm_ota": 1e-3, "rn_ota": 10e3, "rcm_ota": 1.0, "gcm_ota": 0.0},
    "common_mode": {"gm_ota": 1e-3, "rn_ota": 1.0, "rcm_ota": 5e3, "gcm_ota": 1e-3},
    "mixed": {"gm_ota": 0.5e-3, "rn_ota": 3e3, "rcm_ota": 4e3, "gcm_ota": 0.5e-3},
}

# Transient check: trnoise step, readouts, and the margin on top of three standard errors. The margin covers the
# roll-off of trnoise's linear interpolation, under 1 % of the rms at 30 steps a time constant, and the settling
# left at the end of each phase. ngspice-45 draws trnoise afresh on every run and takes no seed, so these checks
# are statistical.
STEP_S = 0.2e-9
READOUTS = 2000
PERIOD_S = 400e-9
READ_AT_S = 395e-9
TRANSIENT_MARGIN = 0.03

pytestmark = pytest.mark.skipif(not PDK_ROOT or shutil.which("ngspice") is None or not SPICEINIT.is_file(),
                                reason="needs PDK_ROOT, ngspice and the kit's .spiceinit")


# Decks and runs

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Body and short form of the noise bench, netlisted against the project's views."""
    folder = tmp_path_factory.mktemp("design")
    command = "pytest tests/test_noise.py"
    print(f"writing ota and cmfb views and the noise decks into {folder}")
    xschem.write_cell(json.loads((CASES / "ota_design_point.json").read_text()), folder, command)

    # Drive cmc from one device, since xschem's check refuses an output pin that nothing drives
    design = {"cell": "cmfb", "ports": CMFB_PORTS, "directions": CMFB_DIRECTIONS,
              "devices": [{"name": "M1", "model": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "ng": 1,
                           "d": "cmc", "g": "vss", "s": "vss", "b": "vss"}]}
    (folder / "cmfb.sym").write_text(xschem.symbol_text(design))
    (folder / "cmfb.sch").write_text(xschem.schematic_text(design, command))

    parameters = specification.bench_parameters(specification.load(SPEC))
    path = benches.netlist("noise", folder, command, parameters)
    return {"body": path.read_text(), "short": path.with_name("noise.short.spice").read_text(), "folder": folder}


def stage():
    values = specification.load(SPEC).stage
    return {"csample": values["sampling_pf"] * 1e-12, "cfeed": values["feedback_pf"] * 1e-12,
            "cload": values["load_pf"] * 1e-12}


def switch_rc(deck):
    found = re.findall(r"(?im)^\.param\b.*\bswitch_rc=(\S+)", deck)
    assert len(found) == 1, found
    return kit.parse_number(found[0])


def stand_in_header(values, temperature=27):
    line = " ".join(f"{name}={value:.6g}" for name, value in {**values, "ro_ota": RO_OTA}.items())
    return [f".temp {temperature:g}", ".param vdd=1.2", f".include {LINEAR_OTA}", f".include {IDEAL_CMFB}",
            f".param {line}", ".param cc_cmfb=1e-18 cs_cmfb=1e-18"]


def run_bench(folder, deck, values, temperature=27, header=None):
    """Printed figures of one run on the linear stand-in; a run that fails raises ngspice.RunError."""
    header = stand_in_header(values, temperature) if header is None else header
    text = "* noise test run\n" + "\n".join(header) + "\n" + deck
    return ngspice.run(text, folder, required=benches.BENCHES["noise"]["figures"]).figures


# Hand calculation

def stage_matrix(phase, frequency, gm, caps, resistance):
    """Nodal admittance of the stage around the stand-in in phase 1 or 2, and the closed switches by node."""
    cs, cf, cl = caps["csample"], caps["cfeed"], caps["cload"]
    sump, inn, bp, bn, outp, outn = range(6)
    closed = {inn: resistance["sum"], bn: resistance["bottom"], outp: resistance["out"], outn: resistance["out"]}
    if phase == 1:
        closed.update({sump: resistance["sum"], bp: resistance["bottom"]})
    s = 2j * math.pi * frequency
    matrix = np.zeros((6, 6), complex)

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    for node in range(6):
        branch(node, None, 1 / closed.get(node, 1e12))
    for node in (outp, outn):
        branch(node, None, 1 / RO_OTA + s * cl)
    branch(sump, bp, s * cs)
    branch(inn, bn, s * cs)
    branch(outn, sump, s * cf)
    branch(outp, inn, s * cf)
    branch(bp, bn, 1e-12)
    matrix[outp, sump] -= gm / 2
    matrix[outp, inn] += gm / 2
    matrix[outn, sump] += gm / 2
    matrix[outn, inn] -= gm / 2
    return matrix, closed


def hand(values, rc, kelvin=ROOM, switches=True):
    """Figures of the noise bench on the linear stand-in, worked out apart from ngspice.

    kT/C and the amplify share are closed forms. The samplings come from a nodal analysis of the stage in phases 1
    and 2, with every closed switch's 4kTR, the stand-in's input noise and its common-mode current as sources: the
    positive side's charge error and island voltage as frozen in phase 1, the negative side's charge error in phase
    2, and the quasi-static transfer from the frozen island to the negative side's charge error.
    """
    caps = stage()
    cs, cf, cl = caps["csample"], caps["cfeed"], caps["cload"]
    gm, ro = values["gm_ota"], RO_OTA
    input_density = 4 * BOLTZMANN * kelvin * values["rn_ota"]
    common_density = 4 * BOLTZMANN * kelvin * values["rcm_ota"] * values["gcm_ota"] ** 2
    low, high = BAND_HZ
    resistance = {"sum": rc / (cs + cf), "out": rc / (cl + cf), "bottom": rc / cs}
    sump, inn, bp, bn, outp, outn = range(6)

    def error_p(volts):
        return (cs * (volts[sump] - volts[bp]) + cf * (volts[sump] - volts[outn])) / cf

    def island_p(volts):
        return volts[sump] - volts[outn]

    def error_n(volts):
        return (cs * (volts[inn] - volts[bn]) + cf * (volts[inn] - volts[outp])) / cf

    # Four samplings
    ktc = 2 * BOLTZMANN * kelvin * (cs + cf) / cf ** 2

    # Amplify, one pole
    beta = cf / (cs + cf)
    load = cl + cs * cf / (cs + cf)
    dc = gm * ro / (1 + beta * gm * ro)
    corner = (1 + beta * gm * ro) / (2 * math.pi * ro * load)
    amplify = input_density * dc ** 2 * corner * (math.atan(high / corner) - math.atan(low / corner))
    gain = dc / math.hypot(1, low / corner)

    # Negative side's charge error per volt on the frozen positive island
    matrix, _ = stage_matrix(2, low, gm, caps, resistance)
    current = np.zeros(6, complex)
    current[sump] = 1.0
    volts = np.linalg.solve(matrix, current)
    transfer = (error_n(volts) / island_p(volts)).real

    # Variances of each side's share, over the band
    frequencies = np.logspace(math.log10(low), math.log10(high), 2001)
    shares = {1: lambda volts: error_p(volts) - transfer * island_p(volts), 2: error_n}
    sampling = 0.0
    for phase, share in shares.items():
        spectrum = []
        for frequency in frequencies:
            matrix, closed = stage_matrix(phase, frequency, gm, caps, resistance)

            # Sources and their one-sided densities, each as the current it drives into the nodes
            sources = []
            if switches:
                for node, value in closed.items():
                    current = np.zeros(6, complex)
                    current[node] = 1 / value
                    sources.append((current, 4 * BOLTZMANN * kelvin * value))
            current = np.zeros(6, complex)
            current[outp], current[outn] = gm / 2, -gm / 2
            sources.append((current, input_density))
            current = np.zeros(6, complex)
            current[outp] = current[outn] = 1.0
            sources.append((current, common_density))
            spectrum.append(sum(abs(share(np.linalg.solve(matrix, current))) ** 2 * density
                                for current, density in sources))
        sampling += np.trapezoid(np.array(spectrum) * frequencies, np.log(frequencies))

    figures = {"ktc_uv": ktc, "sampling_uv": sampling, "amplify_uv": amplify, "cds_uv": sampling + amplify}
    figures = {name: 1e6 * math.sqrt(value) for name, value in figures.items()}
    figures["vn_uv"] = figures["amplify_uv"] / gain
    figures["transfer"] = transfer
    return figures


def deviation(printed, wanted):
    return abs(printed / wanted - 1)


# Bench against the hand calculation

@pytest.mark.parametrize("form", ["body", "short"])
@pytest.mark.parametrize("case", list(STAND_INS))
def test_bench_matches_the_hand_calculation(tmp_path, decks, case, form):
    values = STAND_INS[case]
    figures = run_bench(tmp_path / "run", decks[form], values)
    wanted = hand(values, switch_rc(decks[form]))
    # The passive stand-in has no amplify loop, so its amplify share is only the open switches' noise
    names = ["ktc_uv", "sampling_uv", "cds_uv"] + (["amplify_uv", "vn_uv"] if case != "passive" else [])
    print(f"{case}, {form}: " + ", ".join(f"{name} {figures[name]:.3f} against {wanted[name]:.3f}" for name in names))
    assert deviation(figures["ktc_uv"], wanted["ktc_uv"]) <= ARITHMETIC_BOUND
    for name in names:
        assert deviation(figures[name], wanted[name]) <= HAND_BOUND, name
        assert deviation(figures[name], wanted[name]) <= MODEL_BOUND, name


@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_four_samplings_on_one_picofarad(tmp_path, decks, temperature):
    kelvin = temperature + 273.15
    figures = run_bench(tmp_path / "run", decks["short"], STAND_INS["passive"], temperature)
    samplings = 1e6 * math.sqrt(4 * BOLTZMANN * kelvin / 1e-12)
    print(f"passive stand-in at {temperature} C: ktc_uv {figures['ktc_uv']:.3f}, cds_uv {figures['cds_uv']:.3f}, "
          f"four samplings on 1 pF {samplings:.3f} uV")
    assert stage() == {"csample": 1e-12, "cfeed": 1e-12, "cload": 1e-12}
    assert deviation(figures["ktc_uv"], samplings) <= ARITHMETIC_BOUND
    assert deviation(figures["cds_uv"], samplings) <= HAND_BOUND
    if temperature == 27:
        assert figures["ktc_uv"] == pytest.approx(128.75, abs=0.01)


def test_hand_calculation_of_an_active_ota(decks):
    rc = switch_rc(decks["short"])
    passive = hand({**STAND_INS["passive"], "rn_ota": 1e-6}, rc)
    active = hand({**STAND_INS["input"], "rn_ota": 1e-6}, rc)
    print(f"switches alone around a passive OTA: {passive['sampling_uv']:.2f} uV, transfer {passive['transfer']:.2e}; "
          f"around the input stand-in: {active['sampling_uv']:.2f} uV, transfer {active['transfer']:.3f}; "
          f"kT/C {passive['ktc_uv']:.2f} uV")

    # A passive OTA samples kT/C alone, and one with gain moves the negative side and feeds back switch noise
    assert deviation(passive["sampling_uv"], passive["ktc_uv"]) < 0.01
    assert abs(passive["transfer"]) < 1e-4
    assert active["transfer"] < -0.5
    assert active["sampling_uv"] > (1 + HAND_BOUND) * active["ktc_uv"]


@pytest.mark.parametrize("case, old, new, figure, bound", [
    ("passive", "2*1.380649e-23", "1.380649e-23", "ktc_uv", HAND_BOUND),
    ("passive", "(temper + 273.15)", "temper", "ktc_uv", HAND_BOUND),
    ("passive", "{$positive_run}.onoise_total^2 + {$negative_run}.onoise_total^2", "{$positive_run}.onoise_total^2",
     "cds_uv", HAND_BOUND),
    ("passive", "{$positive_run}.onoise_total^2 + {$negative_run}.onoise_total^2",
     "2*{$positive_run}.onoise_total^2 + 2*{$negative_run}.onoise_total^2", "cds_uv", HAND_BOUND),
    ("passive", "Berrorp errorp vss V = ({csample}*(v(sump) - v(bp)) + ",
     "Berrorp errorp vss V = (", "cds_uv", HAND_BOUND),
    ("common_mode", "Rsump sump vicm {phase == 1 ?", "Rsump sump vicm {phase < 3 ?", "cds_uv", MODEL_BOUND),
    ("common_mode", "alterparam transfer = $&island_transfer\n", "", "cds_uv", HAND_BOUND),
    ("common_mode", "- {transfer}*(v(sump) - v(outn))", "+ {transfer}*(v(sump) - v(outn))", "cds_uv", HAND_BOUND),
    ("input", "cds_uv = sqrt(sampling_uv^2 + amplify_uv^2)", "cds_uv = sqrt(sampling_uv^2)", "cds_uv", HAND_BOUND),
    ("input", "1e6*{$amplify_run}.onoise_total", "1e6*{$negative_run}.onoise_total", "cds_uv", HAND_BOUND),
    ("input", "1e6*{$amplify_run}.onoise_total", "1e6*sqrt(2)*{$amplify_run}.onoise_total", "cds_uv", HAND_BOUND),
    ("input", "let vn_uv = amplify_uv/noise_gain", "let vn_uv = amplify_uv", "vn_uv", HAND_BOUND),
], ids=["kt_once", "celsius_for_kelvin", "negative_side_dropped", "samplings_doubled", "sampling_capacitor_dropped",
        "negative_side_with_positive_held", "island_ignored", "island_sign_swapped", "amplify_dropped",
        "amplify_from_sampling_run", "amplify_doubled", "vn_not_referred"])
def test_wrong_arithmetic_misses_the_hand_bound(tmp_path, decks, case, old, new, figure, bound):
    body = decks["body"]
    assert body.count(old) == 1, old
    wanted = hand(STAND_INS[case], switch_rc(body))[figure]
    try:
        figures = run_bench(tmp_path / "run", body.replace(old, new), STAND_INS[case])
    except ngspice.RunError as error:
        print(f"{case} with '{old}' changed: the run voids ({str(error).splitlines()[0]})")
        return
    print(f"{case} with '{old}' changed: {figure} {figures[figure]:.3f} against {wanted:.3f}, bound {bound:g}")
    assert deviation(figures[figure], wanted) > bound


@pytest.mark.parametrize("change", ["input_off", "common_mode_off", "switches_off"])
def test_switching_a_noise_off_changes_the_figure(tmp_path, decks, change):
    values = dict(STAND_INS["mixed"])
    body = decks["short"]
    rc = switch_rc(body)
    if change == "input_off":
        values["rn_ota"] = 1e-6
    elif change == "common_mode_off":
        values["gcm_ota"] = 0.0
    else:
        resistors = re.findall(r"(?m)^R(?:sum|out|b)[pn] .* m=1$", body)
        assert len(resistors) == 6
        for line in resistors:
            body = body.replace(line, line.replace(" m=1", " noisy=0 m=1"))
    before = run_bench(tmp_path / "before", decks["short"], STAND_INS["mixed"])["cds_uv"]
    after = run_bench(tmp_path / "after", body, values)["cds_uv"]
    wanted = hand(values, rc, switches=change != "switches_off")["cds_uv"]
    print(f"mixed stand-in, {change}: cds_uv {before:.2f} uV before, {after:.2f} uV after, hand {wanted:.2f} uV")
    assert after < (1 - 5 * MODEL_BOUND) * before
    assert deviation(after, wanted) <= MODEL_BOUND


# Missing or garbled input

@pytest.mark.parametrize("drop", [f".include {LINEAR_OTA}", f".include {IDEAL_CMFB}", ".param vdd=1.2"],
                         ids=["no_ota", "no_cmfb", "no_vdd"])
def test_missing_input_voids_the_run(tmp_path, decks, drop):
    header = stand_in_header(STAND_INS["mixed"])
    header.remove(drop)
    with pytest.raises(ngspice.RunError) as caught:
        run_bench(tmp_path / "run", decks["short"], STAND_INS["mixed"], header=header)
    print(f"noise without '{drop}': {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("old, new, words", [
    ("print cds_uv\n", "", "figure cds_uv is missing"),
    ("print vn_uv\n", "", "figure vn_uv is missing"),
    ("let amplify_uv = 1e6*{$amplify_run}.onoise_total", "let amplify_uv = 1e6*{$amplify}.onoise_total",
     "amplify: no such variable"),
    ("Vnoise sump inp dc 0 ac 1", "Vnoise sump inp dc 0", "simulation(s) aborted"),
    ("noise v(outp,outn) vnoise dec 20 100k 10G", "noise v(outp,outn) vnone dec 20 100k 10G", "simulation(s) aborted"),
])
def test_garbled_deck_voids_the_run(tmp_path, decks, old, new, words):
    short = decks["short"]
    assert short.count(old) == 1, old
    with pytest.raises(ngspice.RunError, match=re.escape(words)) as caught:
        run_bench(tmp_path / "run", short.replace(old, new), STAND_INS["mixed"])
    print(f"noise with '{old.strip()}' garbled: {str(caught.value).splitlines()[0]}")


# The bench in the kit

@pytest.mark.skipif(not KIT_MODELS.is_file(), reason="needs the kit's MOS models")
def test_bench_runs_in_the_kit(tmp_path, decks):
    header = [f".lib {KIT_MODELS} mos_tt", ".temp 27", ".param vdd=1.2", f".include {decks['folder'] / 'ota.spice'}",
              f".include {IDEAL_CMFB}"]
    found = {}
    for form in ("body", "short"):
        found[form] = run_bench(tmp_path / form, decks[form], {}, header=header)
        print(f"hand-written design point with the ideal CMFB at tt, 27 C, {form}: {found[form]}")
    for name in benches.BENCHES["noise"]["figures"]:
        assert math.isfinite(found["body"][name]) and found["body"][name] > 0, name
        assert found["short"][name] == pytest.approx(found["body"][name], rel=0.01), name
    assert deviation(found["body"]["ktc_uv"], 1e6 * math.sqrt(4 * BOLTZMANN * ROOM / 1e-12)) <= ARITHMETIC_BOUND
    assert found["body"]["cds_uv"] >= found["body"]["amplify_uv"]


# Sizing of a trnoise source

# The first case is exact: 2e-16 V^2/Hz with a 0.1 ns step needs 1 mV rms
AMPLITUDE_BOUND = 1e-9


@pytest.mark.parametrize("density, step, wanted", [
    (2e-16, 1e-10, 1e-3),
    (4 * BOLTZMANN * ROOM * 5e3, 0.2e-9, 4.551932542e-4),
    (1e-20, 1e-12, math.sqrt(5e-9)),
])
def test_amplitude_of_a_white_density(density, step, wanted):
    found = noise.amplitude(density, step)
    print(f"{density:g} V^2/Hz with a {step * 1e9:g} ns step: {found:.10g} V rms, wanted {wanted:.10g} V")
    assert found == pytest.approx(wanted, rel=AMPLITUDE_BOUND)

    # A one-sided density taken as two-sided, or the reverse, must miss
    for wrong in (2 * density, density / 2):
        assert abs(noise.amplitude(wrong, step) / wanted - 1) > 1000 * AMPLITUDE_BOUND


@pytest.mark.parametrize("density, step", [(0.0, 1e-10), (-1e-16, 1e-10), (1e-16, 0.0), (1e-16, -1e-10),
                                           (math.nan, 1e-10), (1e-16, math.inf), ("1e-16", 1e-10), (None, 1e-10),
                                           (True, 1e-10)])
def test_amplitude_refuses_a_bad_input(density, step):
    with pytest.raises(noise.NoiseError) as caught:
        noise.amplitude(density, step)
    print(f"amplitude({density!r}, {step!r}): {caught.value}")


@pytest.mark.parametrize("text, density", [
    ("sum_density = 9.103864e-09\n", 9.103864e-09 ** 2),
    ("x = 1\nsum_density = 2e-9\nsum_density = 3e-9\n", 9e-18),
])
def test_read_density(text, density):
    found = noise.read_density(text, "sum_density")
    print(f"{text.strip()!r}: {found:g} V^2/Hz")
    assert found == pytest.approx(density, rel=1e-12)


@pytest.mark.parametrize("text, words", [
    ("", "sum_density is missing"),
    ("out_density = 1e-9\n", "sum_density is missing"),
    ("sum_density = nan\n", "garbled"),
    ("sum_density = inf\n", "garbled"),
    ("sum_density = 1e-9x\n", "garbled"),
    ("sum_density = 0.000000e+00\n", "not above zero"),
    ("sum_density = -1e-9\n", "not above zero"),
])
def test_read_density_refuses_a_missing_or_garbled_figure(text, words):
    with pytest.raises(noise.NoiseError, match=re.escape(words)) as caught:
        noise.read_density(text, "sum_density")
    print(f"{text.strip()!r}: {caught.value}")


def density_header(values, resistances):
    line = " ".join(f"{name}={value:.6g}" for name, value in {**values, "ro_ota": RO_OTA}.items())
    return ["* noise densities", ".temp 27", f".include {LINEAR_OTA}", f".param {line}",
            ".param " + " ".join(f"{name}={value:.6g}" for name, value in resistances.items())]


def densities(folder, values, resistances, deck=None):
    """One-sided densities of the stand-in's noises and switches, read from its .noise runs."""
    deck = DENSITIES.read_text() if deck is None else deck
    log = ngspice.run("\n".join(density_header(values, resistances)) + "\n" + deck, folder).log
    return {name: noise.read_density(log, f"{name}_density") for name in ("input", "common", "sum", "out", "bottom")}


def test_densities_of_the_stand_in(tmp_path):
    values = STAND_INS["mixed"]
    resistances = {"rsum": 5e3, "rout": 5e3, "rbottom": 10e3}
    found = densities(tmp_path / "run", values, resistances)
    wanted = {"input": values["rn_ota"], "common": values["rcm_ota"] * values["gcm_ota"] ** 2,
              "sum": resistances["rsum"], "out": resistances["rout"], "bottom": resistances["rbottom"]}
    for name, value in wanted.items():
        print(f"{name}: {found[name]:.6g} V^2/Hz, 4kTR {4 * BOLTZMANN * ROOM * value:.6g}")
        assert found[name] == pytest.approx(4 * BOLTZMANN * ROOM * value, rel=1e-5)


@pytest.mark.parametrize("old, new, words", [
    ("Vin inp 0 dc 0.65 ac 1", "Vin inp 0 dc 0.65", "simulation(s) aborted"),
    ("print sum_density\n", "", "sum_density is missing"),
    ("let sum_density = noise5.onoise_spectrum[0]", "let sum_density = noise5.onoise_spectrum[0]/0", "garbled"),
])
def test_missing_or_garbled_noise_output_fails(tmp_path, old, new, words):
    deck = DENSITIES.read_text()
    assert deck.count(old) == 1
    with pytest.raises((ngspice.RunError, noise.NoiseError), match=re.escape(words)) as caught:
        densities(tmp_path / "run", STAND_INS["mixed"], {"rsum": 5e3, "rout": 5e3, "rbottom": 10e3},
                  deck.replace(old, new))
    print(f"densities with '{old.strip()}' changed: {str(caught.value).splitlines()[0]}")


# Clock edges against the noise grid

@pytest.mark.parametrize("edge, fails", [(150e-9, True), (150e-9 + 9.9e-12, True), (150e-9 - 9.9e-12, True),
                                         (150e-9 + 10.1e-12, False), (150e-9 - 10.1e-12, False),
                                         (150.013e-9, False), (150.1e-9, False)])
def test_edge_clearance_limit(edge, fails):
    print(f"edge at {edge * 1e9:.4f} ns on a 0.2 ns grid: {'refused' if fails else 'kept'}")
    if fails:
        with pytest.raises(noise.NoiseError, match="trnoise grid"):
            noise.check_edges([10.013e-9, edge], STEP_S)
        with pytest.raises(noise.NoiseError, match="trnoise grid"):
            noise.check_edges([edge, 10.013e-9], STEP_S)
    else:
        assert noise.check_edges([edge, 10.013e-9], STEP_S) == pytest.approx(
            min(abs(edge - round(edge / STEP_S) * STEP_S), 13e-12), abs=1e-16)


def test_pulse_edges():
    text = "V1 a 0 pulse(1 0 150.013n 1n 1n 249n 400n)\nV2 b 0 dc 0 PULSE(0, 1, 1u, 2n, 3n, 4n, 1u)\nR1 a b 1k\n"
    edges = noise.pulse_edges(text, 1.5e-6)
    wanted = [150.013e-9, 151.013e-9, 400.013e-9, 401.013e-9, 550.013e-9, 551.013e-9, 800.013e-9, 801.013e-9,
              950.013e-9, 951.013e-9, 1200.013e-9, 1201.013e-9, 1350.013e-9, 1351.013e-9, 1e-6, 1.002e-6, 1.006e-6,
              1.009e-6]
    print(f"{len(edges)} edges up to 1.5 us")
    assert sorted(edges) == pytest.approx(sorted(wanted), abs=1e-18)


@pytest.mark.parametrize("text, words", [
    ("R1 a b 1k\n", "no pulse source"),
    ("V1 a 0 pulse(1 0 150n 1n 1n 249n)\n", "all seven values"),
    ("V1 a 0 pulse(1 0 150x 1n 1n 249n 400n)\n", "not a number"),
    ("V1 a 0 pulse(1 0 150n 1n 1n 249n 0)\n", "no period"),
    ("V1 a 0 pulse(1 0 2u 1n 1n 249n 400n)\n", "no pulse source"),
])
def test_pulse_edges_refuse_a_garbled_deck(text, words):
    with pytest.raises(noise.NoiseError, match=re.escape(words)) as caught:
        noise.pulse_edges(text, 1e-6)
    print(f"{text.strip()}: {caught.value}")


def test_transient_edges_sit_off_the_noise_grid():
    edges = noise.pulse_edges(TRANSIENT.read_text(), 8 * 252 * PERIOD_S)
    found = noise.check_edges(edges, STEP_S)
    print(f"{len(edges)} edges, the nearest {found * 1e12:.2f} ps from the {STEP_S * 1e9:g} ns grid")
    assert found == pytest.approx(13e-12, abs=1e-15)


# Spread of the readouts

def test_spread_of_known_values():
    # Mean 5, squared deviations summing to 32 over 7 degrees of freedom
    sigma, error = noise.spread([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    wanted = math.sqrt(32 / 7)
    print(f"spread {sigma:.6f}, standard error {error:.6f}")
    assert sigma == pytest.approx(wanted, rel=1e-12)
    assert error == pytest.approx(wanted / math.sqrt(14), rel=1e-12)


@pytest.mark.parametrize("samples", [[], [1.0], [1.0, math.nan], [1.0, math.inf], [[1.0, 2.0], [3.0, 4.0]]])
def test_spread_refuses_too_few_or_garbled_readouts(samples):
    with pytest.raises(noise.NoiseError) as caught:
        noise.spread(samples)
    print(f"{samples}: {caught.value}")


# trnoise against ngspice

RC_SAMPLES = 2000
RC_MARGIN = 0.02


@pytest.mark.transient
def test_trnoise_of_a_resistor_gives_its_ktc(tmp_path):
    resistance, capacitance, step = 10e3, 1e-12, 0.2e-9
    log = ngspice.run("* density\n.temp 27\nVin a 0 dc 0 ac 1\nR1 b 0 10k\nRx a b 1e12 noisy=0\n.control\n"
                      "noise v(b) vin dec 1 1meg 10meg\nlet density = noise1.onoise_spectrum[0]\nprint density\n"
                      ".endc\n.end\n", tmp_path / "density").log
    density = noise.read_density(log, "density")
    amplitude = noise.amplitude(density, step)
    spacing = 100e-9
    deck = (f"* trnoise into RC\n.temp 27\nVn a 0 dc 0 trnoise({amplitude:.9g} {step:g} 0 0)\n"
            f"R1 a b {resistance:g}\nC1 b 0 {capacitance:g}\n.option interp\n.control\nsave b\n"
            f"tran {spacing:g} {(RC_SAMPLES + 10) * spacing:g} {10 * spacing:g} {step:g}\nwrdata samples.txt v(b)\n"
            ".endc\n.end\n")
    ngspice.run(deck, tmp_path / "run")
    samples = np.loadtxt(tmp_path / "run" / "samples.txt")[:, 1]
    sigma, error = noise.spread(samples)
    wanted = math.sqrt(BOLTZMANN * ROOM / capacitance)
    bound = 3 * error + RC_MARGIN * wanted
    print(f"{density:.6g} V^2/Hz, {amplitude * 1e3:.6f} mV rms every {step * 1e9:g} ns: {len(samples)} samples give "
          f"{sigma * 1e6:.2f} +- {error * 1e6:.2f} uV, kT/C {wanted * 1e6:.2f} uV, bound {bound * 1e6:.2f} uV")
    assert len(samples) >= RC_SAMPLES
    assert abs(sigma - wanted) <= bound

    # The density taken as two-sided would miss the bound
    assert abs(math.sqrt(2) * sigma - wanted) > bound
    assert abs(sigma / math.sqrt(2) - wanted) > bound


# Readouts with trnoise against the bench

def transient_header(values, resistances, found):
    caps = stage()
    amplitudes = {f"na_{name}": noise.amplitude(found[name], STEP_S)
                  for name in ("input", "common", "sum", "out", "bottom")}
    line = " ".join(f"{name}={value:.6g}" for name, value in {**values, "ro_ota": RO_OTA}.items())
    return ["* cds readouts with trnoise", ".temp 27", f".include {LINEAR_OTA}", f".param {line}",
            ".param " + " ".join(f"{name}={value:.6g}" for name, value in {**caps, **resistances}.items()),
            ".param " + " ".join(f"{name}={value:.6g}" for name, value in {"step": STEP_S, **amplitudes}.items())]


@pytest.mark.transient
def test_transient_readouts_match_the_bench(tmp_path, decks):
    values = STAND_INS["mixed"]
    caps = stage()
    rc = switch_rc(decks["body"])
    resistances = {"rsum": rc / (caps["csample"] + caps["cfeed"]), "rout": rc / (caps["cload"] + caps["cfeed"]),
                   "rbottom": rc / caps["csample"]}
    figures = run_bench(tmp_path / "bench", decks["body"], values)
    found = densities(tmp_path / "densities", values, resistances)
    print(f"mixed stand-in: bench {figures}")
    print("densities: " + ", ".join(f"{name} {value:.4g} V^2/Hz" for name, value in found.items()))

    deck = TRANSIENT.read_text()
    noise.check_edges(noise.pulse_edges(deck, 8 * 252 * PERIOD_S), STEP_S)
    result = ngspice.run("\n".join(transient_header(values, resistances, found)) + "\n" + deck, tmp_path / "run",
                         timeout=600)
    print(f"{READOUTS} readouts in {result.seconds:.0f} s")
    table = np.loadtxt(tmp_path / "run" / "readouts.txt")
    times = table[:, 0]
    index = (times - READ_AT_S) / PERIOD_S
    assert len(times) == READOUTS
    assert np.all(np.abs(index - np.round(index)) < 1e-6)

    sigma, error = noise.spread(table[:, 1])
    transient = sigma * 1e6
    bound = 3 * error * 1e6 + TRANSIENT_MARGIN * figures["cds_uv"]
    samplings_and_amplify = math.hypot(figures["ktc_uv"], figures["amplify_uv"])
    print(f"transient {transient:.2f} +- {error * 1e6:.2f} uV against the bench's {figures['cds_uv']:.2f} uV, "
          f"bound {bound:.2f} uV; kT/C and amplify alone {samplings_and_amplify:.2f} uV")
    assert abs(transient - figures["cds_uv"]) <= bound

    # The kT/C of the four samplings with the amplify share alone would miss
    assert abs(transient - samplings_and_amplify) > bound


# Structure of the decks

def test_noise_network_takes_the_stage(decks):
    lines = decks["body"].splitlines()
    print(f"noise: {len(lines)} lines")
    for line in ("Csp sump bp {csample}", "Csn inn bn {csample}", "Cfp outn sump {cfeed}", "Cfn outp inn {cfeed}",
                 "Cloadp outp vss {cload}", "Cloadn outn vss {cload}", "Vnoise sump inp dc 0 ac 1",
                 "Iisland vss sump dc 0 ac 0",
                 "Rsump sump vicm {phase == 1 ? switch_rc/(csample + cfeed) : 1e12}",
                 "Rsumn inn vicm {phase < 3 ? switch_rc/(csample + cfeed) : 1e12}",
                 "Routp outp vocm {phase < 3 ? switch_rc/(cload + cfeed) : 1e12}",
                 "Routn outn vocm {phase < 3 ? switch_rc/(cload + cfeed) : 1e12}",
                 "Rbp bp vicm {phase == 1 ? switch_rc/csample : 1e12}",
                 "Rbn bn vicm {phase < 3 ? switch_rc/csample : 1e12}",
                 "Rjoin bp bn {phase == 3 ? 1 : 1e12} noisy=0", "Lcm cmset cmc 1T", "Lfbp fbp sump 1T",
                 "Lfbn fbn inn 1T", "Lbp bp vicm 1T", "Lbn bn vicm 1T"):
        assert any(text.startswith(line) for text in lines), line

    # Every noise run over the same band, the negative side first so that its transfer is known for the positive
    sweeps = re.findall(r"(?m)^noise v\((\S+)\) vnoise dec 50 100k 10G$", decks["body"])
    assert sweeps == ["errorn", "errorp", "outp,outn"]
    order = [lines.index(line) for line in ("alterparam phase=2", "noise v(errorn) vnoise dec 50 100k 10G",
                                            "alter @iisland[acmag] = 1", "alterparam phase=1",
                                            "alterparam transfer = $&island_transfer",
                                            "noise v(errorp) vnoise dec 50 100k 10G", "alterparam phase=3",
                                            "noise v(outp,outn) vnoise dec 50 100k 10G")]
    assert order == sorted(order)
    assert not re.search(r"(?im)^\s*\.temp\b", decks["body"])
    assert "temper" in next(line for line in lines if line.startswith("Bktc "))


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("print cds_uv\n", ""), "never prints cds_uv"),
    (lambda text: text.replace("print vn_uv\n", "print vn\n"), "never prints vn_uv"),
    (lambda text: text.replace(".param csample=1p\n", ""), "uses {csample} without a .param of csample"),
    (lambda text: text.replace(".param cfeed=1p\n", ".param cfeed=1p\n.param cfeed=2p\n"), "sets cfeed in 2 .param"),
    (lambda text: text.replace("{cload}", "1p").replace("cload + cfeed", "2p"), "never uses {cload}"),
    (lambda text: text.replace("**.subckt noise", ".temp 27"), "a .temp line"),
    (lambda text: text.replace("xcmfb outp outn", "xcmfb outn outp"), "reads"),
    (lambda text: text.rsplit(".end", 1)[0], "cut off"),
])
def test_check_body_rejects_a_wrong_noise_deck(decks, edit, words):
    for form in ("body", "short"):
        changed = edit(decks[form])
        assert changed != decks[form]
        with pytest.raises(xschem.XschemError, match=re.escape(words)) as caught:
            benches.check_body(changed, "noise")
        print(f"{form}: {caught.value}")


def test_short_form_has_fewer_points(decks):
    body, short = decks["body"].splitlines(), decks["short"].splitlines()
    changed = [(old, new) for old, new in zip(body[1:], short[1:]) if old != new]
    print(f"{short[0]}: {len(changed)} lines changed")
    assert short[0] == body[0] + " (short form, 20 AC points per decade)"
    assert len(body) == len(short)
    assert changed == [(old, old.replace(" dec 50 ", " dec 20 ")) for old, _ in changed]
    assert len(changed) == 3
    for text in (decks["body"], decks["short"]):
        benches.check_body(text, "noise")
