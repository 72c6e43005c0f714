"""kT/C transient noise study"""

import json
import math
import os
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mika_sizer import kit, ngspice, noise, specification
from mika_sizer.layout import MARKER, folder_kind

BOLTZMANN = 1.380649e-23
KELVIN_AT_ZERO_C = 273.15
CAPACITANCE_F = 1e-12
SWITCH = "sg13_lv_nmos w=1u l=0.13u ng=1"
SPEC = Path(__file__).resolve().parent.parent / "specs" / "cds_column.yaml"

# Hard reset drain level below VDD, which leaves the switch well above threshold at every corner
HARD_HEADROOM_V = 0.8

# trnoise step against the switch's RC. Linear interpolation between trnoise values rolls the density off near
# 1/(2 step), so the step must stay well short of RC.
STEPS_PER_RC = 25
LEAST_STEPS_PER_RC = 10
DENSITY_AT_HZ = 1e6

# Cycle in units of RC: precharge, gap, reset, hold
PRECHARGE_RC = 2
GAP_RC = 1
RESET_RC = 40
HOLD_RC = 5
RAMP_S = 0.2e-9

# Agreement of hard reset with kT/C on top of one standard error
HARD_MARGIN = 0.05

CI_CORNERS = ("tt",)
CI_CYCLES = 200
DEFAULT_CYCLES = 300
DEFAULT_SEED = 11

# Figures of the reference thesis, Appendix A, in uV
THESIS = {"hard": {"simulated": 64.3, "theory": 64.3}, "soft": {"simulated": 51.3, "theory": 45.5}}

MODES = ("hard", "soft")


class KtcError(RuntimeError):
    """A study that cannot run, size its source or judge its samples."""


@dataclass
class Source:
    density: float
    resistance: float
    rc: float
    step: float
    amplitude: float


@dataclass
class Timing:
    step: float
    precharge: tuple
    gate: tuple
    period: float
    sample_at: float
    cycles: int

    @property
    def stop(self):
        return self.cycles * self.period


# Theory

def kelvin(celsius):
    value = float(celsius) + KELVIN_AT_ZERO_C
    if not math.isfinite(value) or value <= 0:
        raise KtcError(f"{celsius!r} C is not a temperature above absolute zero")
    return value


def ktc_volts(celsius, capacitance=CAPACITANCE_F, share=1.0):
    """rms of kT/(share C) at CELSIUS; share 2 gives the soft-reset kT/2C."""
    capacitance = noise._positive(capacitance, "the capacitance")
    return math.sqrt(BOLTZMANN * kelvin(celsius) / (share * capacitance))


def expected_volts(mode, celsius, capacitance=CAPACITANCE_F):
    return ktc_volts(celsius, capacitance, {"hard": 1.0, "soft": 2.0}[mode])


def agreement(rms, error, wanted, margin=HARD_MARGIN):
    """Whether RMS lies within ERROR plus MARGIN of WANTED, and the bound in volts."""
    bound = error + margin * wanted
    return abs(rms - wanted) <= bound, bound


# Source sizing

def size_source(density, celsius, capacitance=CAPACITANCE_F, steps_per_rc=STEPS_PER_RC):
    """trnoise source that stands for a switch of one-sided white DENSITY in V^2/Hz on CAPACITANCE.

    The density 4kTR of the closed switch gives its R, and the step is RC/STEPS_PER_RC rounded down to whole
    picoseconds.
    """
    density = noise._positive(density, "the one-sided noise density")
    capacitance = noise._positive(capacitance, "the capacitance")
    resistance = density / (4 * BOLTZMANN * kelvin(celsius))
    rc = resistance * capacitance
    step = math.floor(rc / steps_per_rc * 1e12 + 1e-6) * 1e-12
    if step <= 0 or rc / step < LEAST_STEPS_PER_RC:
        raise KtcError(f"an RC of {rc * 1e12:.3g} ps leaves no whole-picosecond trnoise step "
                       f"{LEAST_STEPS_PER_RC} times shorter")
    return Source(density, resistance, rc, step, noise.amplitude(density, step))


def switch_density(text):
    """One-sided density of the closed switch from the log of its .noise run."""
    return noise.read_density(text, "density")


# Cycle timing

def timing(step, rc, cycles):
    """Pulses of the precharge and the reset gate, every edge half a step off the trnoise grid."""
    step = noise._positive(step, "the trnoise step")
    rc = noise._positive(rc, "the RC")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise KtcError(f"the study needs two cycles or more, not {cycles!r}")

    # Count every length in whole steps
    ramp = max(1, round(RAMP_S / step))
    per_rc = rc / step
    precharge_width = math.ceil(PRECHARGE_RC * per_rc)
    gap = math.ceil(GAP_RC * per_rc)
    reset_width = math.ceil(RESET_RC * per_rc)
    hold = math.ceil(HOLD_RC * per_rc)

    # Place the first edge half a step in
    precharge_delay = 0.5
    gate_delay = precharge_delay + ramp + precharge_width + ramp + gap
    sample_at = gate_delay + ramp + reset_width + ramp + hold
    period = math.ceil(sample_at + gap)

    def pulse(delay, width):
        return (delay * step, ramp * step, ramp * step, width * step, period * step)

    return Timing(step, pulse(precharge_delay, precharge_width), pulse(gate_delay, reset_width), period * step,
                  sample_at * step, cycles)


def check_timing(deck, found):
    """Refuse a deck whose pulse edges come near the trnoise grid."""
    try:
        return noise.check_edges(noise.pulse_edges(deck, found.stop), found.step)
    except noise.NoiseError as error:
        raise KtcError(str(error)) from None


# Decks

def _number(value):
    return f"{value:.12g}"


def _header(title, corner):
    return [f"* {title}", kit.model_include(corner.section), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def drain_level(mode, vdd):
    return vdd - HARD_HEADROOM_V if mode == "hard" else vdd


def noise_deck(corner):
    """Closed switch in hard reset, with the density printed at DENSITY_AT_HZ and the integral up to 100 GHz."""
    lines = _header("ktc closed reset switch", corner) + [
        f"Vdrain drain 0 dc {_number(drain_level('hard', corner.vdd))} ac 1",
        "Vgate gate 0 dc {vdd}",
        f"xsw drain gate cap 0 {SWITCH}",
        f"Ccap cap 0 {_number(CAPACITANCE_F)}",
        ".control",
        f"noise v(cap) vdrain dec 10 {_number(DENSITY_AT_HZ)} 100G",
        "let density = noise1.onoise_spectrum[0]",
        "print density",
        "let total_uv = 1e6*noise2.onoise_total",
        "print total_uv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient_deck(corner, mode, source, found, seed):
    """Reset cycles with the trnoise source between the switch and the capacitor.

    A noiseless switch pulls the capacitor to ground before every reset, so soft reset starts each cycle alike.
    """
    precharge = " ".join(_number(value) for value in found.precharge)
    gate = " ".join(_number(value) for value in found.gate)
    lines = _header(f"ktc {mode} reset", corner) + [
        f"Vdrain drain 0 dc {_number(drain_level(mode, corner.vdd))}",
        f"Vgate gate 0 pulse(0 {_number(corner.vdd)} {gate})",
        f"Vprecharge precharge 0 pulse(0 1 {precharge})",
        f"xsw drain gate channel 0 {SWITCH}",
        f"Vnoise channel cap dc 0 trnoise({_number(source.amplitude)} {_number(source.step)} 0 0)",
        f"Ccap cap 0 {_number(CAPACITANCE_F)}",
        "Sprecharge cap 0 precharge 0 precharge_switch",
        ".model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15",
        ".ic v(cap)=0",
        ".control",
        # ngspice-45 takes rndseed for sgauss and friends only, and trnoise stays unseeded
        f"set rndseed={seed}",
        "set filetype=binary",
        "save v(cap)",
        f"tran {_number(found.step)} {_number(found.stop)} 0 {_number(found.step)} uic",
        "write samples.raw v(cap)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Samples

def sample(times, volts, found):
    """Capacitor voltage at the sample instant of every cycle."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    instants = found.sample_at + found.period * np.arange(found.cycles)
    if times.size < 2 or times[-1] < instants[-1]:
        last = times[-1] if times.size else 0.0
        raise KtcError(f"the transient ends at {last * 1e9:.6g} ns, before the last sample at "
                       f"{instants[-1] * 1e9:.6g} ns")
    return np.interp(instants, times, volts)


def rms(samples):
    """Spread of the samples about their mean and its standard error, in volts."""
    try:
        return noise.spread(samples)
    except noise.NoiseError as error:
        raise KtcError(str(error)) from None


# Runs

def corner_table(names, spec=SPEC):
    corners = {corner.name: corner for corner in specification.load(spec).corners}
    unknown = [name for name in names if name not in corners]
    if unknown or not names:
        raise KtcError(f"unknown corner {', '.join(unknown) or '(none)'} (the specification has "
                       f"{', '.join(corners)})")
    return [corners[name] for name in names]


def run_corner(corner, folder, cycles, seed, workers, log=print):
    """Size the source from .noise, run both resets and return their figures."""
    try:
        result = ngspice.run(noise_deck(corner), folder / "noise", required=["density", "total_uv"])
        source = size_source(switch_density(result.log), corner.temp)
    except (ngspice.RunError, noise.NoiseError) as error:
        raise KtcError(str(error)) from None
    found = timing(source.step, source.rc, cycles)
    log(f"ktc {corner.name}: {math.sqrt(source.density) * 1e9:.4g} nV/sqrt(Hz), R {source.resistance:.4g} ohm, "
        f"RC {source.rc * 1e9:.4g} ns, trnoise {source.amplitude * 1e6:.4g} uV every {source.step * 1e12:.0f} ps, "
        f"{cycles} cycles of {found.period * 1e9:.4g} ns")

    # Run both resets
    jobs = []
    for mode in MODES:
        deck = transient_deck(corner, mode, source, found, seed)
        check_timing(deck, found)
        jobs.append(ngspice.Job(deck, folder / mode, label=f"{corner.name} {mode} reset"))
    try:
        results = ngspice.run_many(jobs, workers, log=log)
    except ngspice.RunError as error:
        raise KtcError(str(error)) from None

    # Judge the samples
    figures = {"corner": corner.name, "section": corner.section, "temp": corner.temp, "vdd": corner.vdd,
               "density": source.density, "resistance": source.resistance, "rc": source.rc, "step": source.step,
               "amplitude": source.amplitude, "noise_total_uv": result.figures["total_uv"], "cycles": cycles,
               "seed": seed}
    for mode, done in zip(MODES, results):
        vectors = ngspice.read_raw(done.folder / "samples.raw")
        if "time" not in vectors or "v(cap)" not in vectors:
            raise KtcError(f"{done.folder}/samples.raw lacks time or v(cap)")
        values = sample(vectors["time"], vectors["v(cap)"], found)

        # Keep the samples and drop the raw file, which holds about 90 kB a cycle
        instants = found.sample_at + found.period * np.arange(found.cycles)
        np.savetxt(done.folder / "samples.txt", np.column_stack([instants, values]), fmt="%.12g",
                   header="time_s v_cap")
        (done.folder / "samples.raw").unlink()
        sigma, error = rms(values)
        wanted = expected_volts(mode, corner.temp)
        within, bound = agreement(sigma, error, wanted)
        figures[mode] = {"rms_uv": sigma * 1e6, "error_uv": error * 1e6, "expected_uv": wanted * 1e6,
                         "bound_uv": bound * 1e6, "within": within, "samples": int(values.size),
                         "mean_v": float(np.mean(values)), "seconds": done.seconds}
    return figures


def table(rows, command, date):
    """Results as a plain-text table, one line per corner and reset."""
    header = ["corner", "temp C", "reset", "samples", "rms uV", "+- uV", "theory", "uV", "ratio", "thesis uV",
              "within"]
    lines = []
    for row in rows:
        for mode in MODES:
            figure = row[mode]
            thesis = THESIS[mode]
            within = ("yes" if figure["within"] else "NO") if mode == "hard" else "score"
            lines.append([row["corner"], f"{row['temp']:g}", mode, str(figure["samples"]),
                          f"{figure['rms_uv']:.2f}", f"{figure['error_uv']:.2f}",
                          "kT/C" if mode == "hard" else "kT/2C", f"{figure['expected_uv']:.2f}",
                          f"{figure['rms_uv'] / figure['expected_uv']:.3f}",
                          f"{thesis['simulated']:g} / {thesis['theory']:g}", within])
    widths = [max(len(line[index]) for line in lines + [header]) for index in range(len(header))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header] + lines]
    return "\n".join([f"command: {command}", f"date: {date}", ""] + text) + "\n"


def check_output(output):
    """Refuse a file or a folder that the study did not make."""
    output = Path(output)
    if output.is_symlink() or (output.exists() and not output.is_dir()):
        raise KtcError(f"{output} exists and is not a folder; give -o a new folder or one of mika-sizer ktc")
    if output.exists() and folder_kind(output) != "ktc":
        raise KtcError(f"{output} exists and is not a folder of mika-sizer ktc (no {MARKER} marker); "
                       "give -o a new folder or one of mika-sizer ktc")
    return output


def main(corners, cycles, seed, output, workers=None, command="", log=print):
    """Entry point of 'mika-sizer ktc'. The hard-reset comparison is printed as a score and fails nothing."""
    if shutil.which(ngspice.NGSPICE) is None:
        raise KtcError(f"{ngspice.NGSPICE} not found on PATH")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise KtcError(f"--cycles must be 2 or more, not {cycles!r}")
    chosen = corner_table(corners)
    workers = min(2, ngspice.default_workers()) if workers is None else workers
    output = check_output(output)
    date = time.strftime("%Y-%m-%d")
    start = time.monotonic()

    # Write into a new folder that replaces the old one once every corner has run
    partial = output.with_name(f".{output.name}.partial-{os.getpid()}")
    if partial.exists():
        shutil.rmtree(partial)
    partial.mkdir(parents=True)
    try:
        (partial / MARKER).write_text("ktc\n")
        rows = []
        for corner in chosen:
            row = run_corner(corner, partial / corner.name, cycles, seed, workers, log)
            rows.append(row)
            for mode in MODES:
                figure = row[mode]
                verdict = ("within" if figure["within"] else "outside") + f" {figure['bound_uv']:.2f} uV"
                log(f"ktc {corner.name} {mode}: {figure['rms_uv']:.2f} +- {figure['error_uv']:.2f} uV over "
                    f"{figure['samples']} samples against {'kT/C' if mode == 'hard' else 'kT/2C'} "
                    f"{figure['expected_uv']:.2f} uV" + (f", {verdict}" if mode == "hard" else ""))

        # Write the figures and the table
        text = table(rows, command, date)
        (partial / "ktc.txt").write_text(text)
        (partial / "ktc.json").write_text(json.dumps({"command": command, "date": date, "corners": rows},
                                                     indent=1) + "\n")
        if output.exists():
            shutil.rmtree(output)
        partial.rename(output)
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise
    log(text.rstrip())
    log(f"ktc: wrote {output} in {time.monotonic() - start:.0f} s. ngspice-45 draws trnoise unseeded, so the "
        "comparison with kT/C is a score and not a gate.")
    return rows
