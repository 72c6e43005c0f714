"""Tests of the kT/C transient noise study"""

import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from mika_sizer import cli, ktc, ngspice, noise
from mika_sizer.layout import MARKER
from mika_sizer.specification import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ktc"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
SPICEINIT = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
TT = Corner("tt", "mos_tt", 1.2, 27)

# 4kT R of 2 kohm at 27 C, worked out by hand: 4 x 1.380649e-23 x 300.15 x 2000
DENSITY_2K = 3.3152143788e-17
STEP_2K = 80e-12
AMPLITUDE_2K = 455.1932542e-6

# kT/C and kT/2C of 1 pF by hand, in uV
HAND_KTC = {27: (64.37404736, 45.51932542), 85: (70.31923203, 49.72320582)}

needs_ngspice = pytest.mark.skipif(not PDK_ROOT or shutil.which("ngspice") is None or not SPICEINIT.is_file(),
                                   reason="needs PDK_ROOT, ngspice and the kit's .spiceinit")


# Sizing of the trnoise source

def test_known_density_gives_the_hand_amplitude():
    source = ktc.size_source(DENSITY_2K, 27)
    print(f"{DENSITY_2K:.6g} V^2/Hz: R {source.resistance:.6f} ohm, RC {source.rc * 1e9:.6f} ns, "
          f"step {source.step * 1e12:.3f} ps, amplitude {source.amplitude * 1e6:.6f} uV")
    assert source.resistance == pytest.approx(2000, rel=1e-9)
    assert source.step == pytest.approx(STEP_2K, rel=1e-12)
    assert source.rc / source.step >= ktc.LEAST_STEPS_PER_RC
    assert source.amplitude == pytest.approx(AMPLITUDE_2K, rel=1e-8)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_density_off_by_two_misses_the_hand_amplitude(factor):
    # The step is kept, so only the amplitude can carry the error
    source = ktc.size_source(DENSITY_2K, 27)
    wrong = noise.amplitude(factor * DENSITY_2K, source.step)
    print(f"density x {factor:g}: {wrong * 1e6:.3f} uV against {AMPLITUDE_2K * 1e6:.3f} uV")
    assert wrong != pytest.approx(AMPLITUDE_2K, rel=1e-8)
    assert abs(wrong / AMPLITUDE_2K - 1) > 0.25


def test_step_follows_the_rc():
    quick = ktc.size_source(DENSITY_2K / 4, 27)
    slow = ktc.size_source(DENSITY_2K * 4, 27)
    print(f"R 500 ohm: step {quick.step * 1e12:.0f} ps; R 8 kohm: step {slow.step * 1e12:.0f} ps")
    assert quick.step == pytest.approx(20e-12, rel=1e-12)
    assert slow.step == pytest.approx(320e-12, rel=1e-12)


def test_rc_too_short_for_the_grid_is_refused():
    # 100 ohm on 1 pF is 100 ps, which leaves 4 ps a step, and 10 ohm leaves no whole picosecond
    ktc.size_source(4 * ktc.BOLTZMANN * 300.15 * 100, 27)
    with pytest.raises(ktc.KtcError) as caught:
        ktc.size_source(4 * ktc.BOLTZMANN * 300.15 * 10, 27)
    print(caught.value)


@pytest.mark.parametrize("density", [0.0, -1e-17, math.nan, math.inf, "3e-17", True])
def test_unusable_density_is_refused(density):
    with pytest.raises(noise.NoiseError) as caught:
        ktc.size_source(density, 27)
    print(f"{density!r}: {caught.value}")


def test_density_is_read_from_the_noise_log():
    density = ktc.switch_density((CASES / "noise.txt").read_text())
    print(f"noise.txt: {density:.6g} V^2/Hz")
    assert density == pytest.approx(6.084615e-09 ** 2, rel=1e-12)


@pytest.mark.parametrize("case", ["noise_missing.txt", "noise_garbled.txt", "noise_truncated.txt"])
def test_missing_or_garbled_noise_output_fails(case):
    with pytest.raises(noise.NoiseError) as caught:
        ktc.switch_density((CASES / case).read_text())
    print(f"{case}: {caught.value}")


def test_empty_noise_output_fails():
    with pytest.raises(noise.NoiseError):
        ktc.switch_density("")


# Theory

@pytest.mark.parametrize("celsius", [27, 85])
def test_ktc_at_two_temperatures_by_hand(celsius):
    hard, soft = HAND_KTC[celsius]
    found_hard = ktc.expected_volts("hard", celsius) * 1e6
    found_soft = ktc.expected_volts("soft", celsius) * 1e6
    print(f"{celsius} C: kT/C {found_hard:.6f} uV, kT/2C {found_soft:.6f} uV")
    assert found_hard == pytest.approx(hard, rel=1e-8)
    assert found_soft == pytest.approx(soft, rel=1e-8)

    # Celsius taken for kelvin would miss
    assert math.sqrt(ktc.BOLTZMANN * celsius / 1e-12) * 1e6 != pytest.approx(hard, rel=0.05)


def test_temperature_below_absolute_zero_is_refused():
    with pytest.raises(ktc.KtcError):
        ktc.ktc_volts(-300)


@pytest.mark.parametrize("rms_uv, within", [(64.37 + 4.2, True), (64.37 + 4.3, False), (64.37 - 4.2, True),
                                            (64.37 - 4.3, False)])
def test_agreement_just_inside_and_past_the_bound(rms_uv, within):
    # One standard error of 1 uV and 5 % of 64.37 uV make a bound of 4.2185 uV
    found, bound = ktc.agreement(rms_uv * 1e-6, 1e-6, 64.37e-6)
    print(f"{rms_uv:.2f} uV against 64.37 uV: bound {bound * 1e6:.4f} uV, within {found}")
    assert bound == pytest.approx(4.2185e-6, rel=1e-9)
    assert found is within


# Spread of the samples

def test_rms_and_its_uncertainty_by_hand():
    # Mean 4.5, squared deviations summing to 42 over 7 degrees of freedom
    values = [1e-6 * value for value in (1, 2, 3, 4, 5, 6, 7, 8)]
    for order in (values, values[::-1]):
        sigma, error = ktc.rms(order)
        print(f"rms {sigma * 1e6:.6f} uV, standard error {error * 1e6:.6f} uV")
        assert sigma == pytest.approx(1e-6 * math.sqrt(6), rel=1e-12)
        assert error == pytest.approx(1e-6 * math.sqrt(6) / math.sqrt(14), rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [math.inf, 1.0]])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(ktc.KtcError) as caught:
        ktc.rms(values)
    print(f"{values}: {caught.value}")


def test_samples_are_taken_at_each_cycle():
    found = ktc.timing(80e-12, 2e-9, 4)
    times = np.linspace(0, found.stop, 10001)
    volts = np.floor(times / found.period)
    values = ktc.sample(times, volts, found)
    print(f"period {found.period * 1e9:.4f} ns, sample {found.sample_at * 1e9:.4f} ns in: {values}")
    assert list(values) == [0.0, 1.0, 2.0, 3.0]


def test_transient_that_ends_early_fails():
    found = ktc.timing(80e-12, 2e-9, 4)
    times = np.linspace(0, found.stop - found.period, 1001)
    with pytest.raises(ktc.KtcError) as caught:
        ktc.sample(times, np.zeros_like(times), found)
    print(caught.value)


# Reset edges against the trnoise grid

def test_every_edge_sits_half_a_step_off_the_grid():
    source = ktc.size_source(DENSITY_2K, 27)
    found = ktc.timing(source.step, source.rc, 5)
    for mode in ktc.MODES:
        deck = ktc.transient_deck(TT, mode, source, found, 11)
        clearance = ktc.check_timing(deck, found)
        print(f"{mode}: nearest edge {clearance * 1e12:.3f} ps off the {found.step * 1e12:.0f} ps grid")
        assert clearance == pytest.approx(found.step / 2, rel=1e-6)


@pytest.mark.parametrize("source_name", ["Vprecharge", "Vgate"])
def test_edge_on_the_grid_is_refused(source_name):
    # Move one pulse, first the one listed after the other and then the one before, onto the grid
    source = ktc.size_source(DENSITY_2K, 27)
    found = ktc.timing(source.step, source.rc, 5)
    deck = ktc.transient_deck(TT, "hard", source, found, 11)
    pulse = found.precharge if source_name == "Vprecharge" else found.gate
    old = " ".join(ktc._number(value) for value in pulse)
    new = " ".join(ktc._number(value) for value in (pulse[0] + found.step / 2, *pulse[1:]))
    assert deck.count(old) == 1
    with pytest.raises(ktc.KtcError) as caught:
        ktc.check_timing(deck.replace(old, new), found)
    print(f"{source_name} on the grid: {caught.value}")


def test_too_few_cycles_are_refused():
    with pytest.raises(ktc.KtcError):
        ktc.timing(80e-12, 2e-9, 1)


# Output folder and command

@pytest.mark.parametrize("contents", [None, {}, {"notes.txt": "mine\n"}, {MARKER: "lut\n"}])
def test_a_file_or_a_foreign_folder_is_refused(tmp_path, capsys, contents):
    output = tmp_path / "study"
    if contents is None:
        output.write_text("mine\n")
    else:
        output.mkdir()
        for name, text in contents.items():
            (output / name).write_text(text)
    before = sorted(path.name for path in tmp_path.rglob("*"))
    print(f"mika-sizer ktc -o {output}")
    assert cli.main(["ktc", "--cycles", "4", "-o", str(output)]) != 0
    error = capsys.readouterr().err
    print(error.strip())
    assert error.startswith("mika-sizer: ") and error.count("\n") == 1
    assert sorted(path.name for path in tmp_path.rglob("*")) == before


def test_unknown_corner_is_refused(tmp_path, capsys):
    assert cli.main(["ktc", "--corners", "nokit", "-o", str(tmp_path / "study")]) != 0
    error = capsys.readouterr().err
    print(error.strip())
    assert "unknown corner nokit" in error
    assert not (tmp_path / "study").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main(["ktc", "--cycles", "4", "-o", str(tmp_path / "study")]) != 0
    error = capsys.readouterr().err
    print(error.strip())
    assert "ngspice not found" in error


@needs_ngspice
def test_failed_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ktc, "noise_deck", lambda corner: "* broken\nxsw a b c 0 nokit_switch\n.end\n")
    assert cli.main(["ktc", "--cycles", "4", "-o", str(tmp_path / "study")]) != 0
    error = capsys.readouterr().err
    print(error.strip())
    assert error.startswith("mika-sizer: ")
    assert not (tmp_path / "study" / "ktc.txt").exists()


@needs_ngspice
def test_short_run_writes_its_table(tmp_path, capsys):
    output = tmp_path / "study"
    assert cli.main(["ktc", "--cycles", "6", "--seed", "5", "-o", str(output)]) == 0
    out = capsys.readouterr().out
    print(out)
    figures = json.loads((output / "ktc.json").read_text())
    text = (output / "ktc.txt").read_text()
    assert figures["command"] == f"mika-sizer ktc --cycles 6 --seed 5 -o {output}"
    assert text.startswith(f"command: {figures['command']}\ndate: {figures['date']}\n")
    assert (output / MARKER).read_text() == "ktc\n"
    row = figures["corners"][0]
    assert (row["corner"], row["temp"], row["cycles"], row["seed"]) == ("tt", 27, 6, 5)
    assert row["step"] * ktc.LEAST_STEPS_PER_RC <= row["rc"]
    for mode in ktc.MODES:
        assert row[mode]["samples"] == 6
        assert row[mode]["rms_uv"] > 0 and row[mode]["error_uv"] > 0
        assert row[mode]["expected_uv"] == pytest.approx(HAND_KTC[27][ktc.MODES.index(mode)], rel=1e-8)
    assert len([line for line in text.splitlines() if line.startswith("tt ")]) == 2

    # A second run replaces its own folder
    assert cli.main(["ktc", "--cycles", "4", "-o", str(output)]) == 0
    assert json.loads((output / "ktc.json").read_text())["corners"][0]["hard"]["samples"] == 4


# Against ngspice

@needs_ngspice
@pytest.mark.transient
def test_hard_reset_gives_ktc(tmp_path):
    output = tmp_path / "study"
    rows = ktc.main(["tt"], ktc.DEFAULT_CYCLES, ktc.DEFAULT_SEED, output, command="pytest tests/test_ktc.py")
    hard = rows[0]["hard"]
    print(f"hard reset: {hard['rms_uv']:.2f} +- {hard['error_uv']:.2f} uV over {hard['samples']} samples, "
          f"kT/C {hard['expected_uv']:.2f} uV, bound {hard['bound_uv']:.2f} uV")
    assert hard["samples"] == ktc.DEFAULT_CYCLES
    assert hard["within"]
    assert abs(hard["rms_uv"] - hard["expected_uv"]) <= hard["bound_uv"]


# Soft reset comes out near a third of kT/2C, because one trnoise source at the closed switch's density cannot
# follow the shot noise of a current that dies away as the capacitor charges (case:ktc_soft_reset)
@needs_ngspice
@pytest.mark.transient
@pytest.mark.xfail(strict=True, reason="listed miss case:ktc_soft_reset: soft reset reads about a third of kT/2C")
def test_soft_reset_gives_ktc_over_two(tmp_path):
    output = tmp_path / "study"
    rows = ktc.main(["tt"], ktc.DEFAULT_CYCLES, ktc.DEFAULT_SEED, output, command="pytest tests/test_ktc.py")
    soft = rows[0]["soft"]
    print(f"soft reset: {soft['rms_uv']:.2f} +- {soft['error_uv']:.2f} uV over {soft['samples']} samples, "
          f"kT/2C {soft['expected_uv']:.2f} uV")
    assert abs(soft["rms_uv"] - soft["expected_uv"]) <= soft["error_uv"] + 0.05 * soft["expected_uv"]
