"""Device tables and pair mismatch from ngspice"""

import argparse
import json
import math
import os
import shlex
import shutil
import signal
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mika_sizer import kit, ngspice
from mika_sizer.layout import MARKER

WIDTH_UM = 10.0
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0)
TEMPS_C = (-40, 27, 85)
VGS_MAX_V = 1.32


@dataclass(frozen=True)
class Grid:
    vgs_step: float
    vds_step: float
    vds_first: float
    vsb: tuple[float, ...]

    # Both axes run to the first point at or above VGS_MAX_V
    @property
    def vgs(self):
        return np.round(self.vgs_step * np.arange(math.ceil(VGS_MAX_V / self.vgs_step - 1e-9) + 1), 6)

    @property
    def vds(self):
        count = math.ceil((VGS_MAX_V - self.vds_first) / self.vds_step - 1e-9) + 1
        return np.round(self.vds_first + self.vds_step * np.arange(count), 6)


GRIDS = {
    "full": Grid(0.025, 0.05, 0.025, (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)),
    "small": Grid(0.05, 0.1, 0.025, (0.0, 0.3, 0.6)),
}

# Table quantity from PSP operating-point values, summed. The model's cgg, cgs, cgd and cdd are intrinsic only, so
# the overlap and drain junction capacitances are added to give what an AC bench sees (junction at ng = 1).
QUANTITIES = {
    "id": ("ids",),
    "gm": ("gm",),
    "gds": ("gds",),
    "gmbs": ("gmb",),
    "vth": ("vth",),
    "cgg": ("cgg", "cgsol", "cgdol"),
    "cgs": ("cgs", "cgsol"),
    "cgd": ("cgd", "cgdol"),
    "cdd": ("cdd", "cgdol", "cjd"),
    "cjd": ("cjd",),
    "cjs": ("cjs",),
    "sid": ("sid",),
    "sfl": ("sfl",),
}
OP_NAMES = sorted({name for parts in QUANTITIES.values() for name in parts})
AXES = ("l", "vgs", "vds", "vsb")

# Pair Monte Carlo
MISMATCH_SECTION = "mos_tt_mismatch"
MISMATCH_TEMP_C = 27
PAIR_SIZES_UM = ((12.0, 1.0), (3.0, 1.0))
PAIRS_PER_DECK = 100
DECKS_PER_SIZE = 2
SEED = 1
CURRENT_DENSITY_A_PER_UM = {"sg13_lv_nmos": 2.5e-6, "sg13_lv_pmos": 0.6e-6}


class TableError(RuntimeError):
    """A table is missing, garbled, or asked for a point outside its grid."""


class FitError(ValueError):
    """Mismatch samples that cannot be fitted."""


class OutputError(RuntimeError):
    """An output folder that cannot be updated without losing what it holds."""


def _op_vector(index, device, name):
    return f"@n.x{index}.n{device}[{name}]"


# Sweep deck

def sweep_deck(device, section, temp, lengths, grid):
    """One deck sweeping every length at once, one instance a length on shared nodes."""
    sign = 1 if device == "sg13_lv_nmos" else -1
    vgs, vds = grid.vgs, grid.vds
    lines = [f"* {device} {section} {temp} C table sweep, W = {WIDTH_UM:g} um",
             kit.model_include(section),
             f".temp {temp}"]
    for index, length in enumerate(lengths):
        lines.append(f"x{index} d g 0 b {device} w={WIDTH_UM:g}u l={length:g}u")
    lines += ["vg g 0 0", f"vd d 0 {sign * vds[0]:g}", "vb b 0 0"]

    # Save and write only the operating-point values and the two sweep nodes
    vectors = ["v(g)", "v(d)"] + [_op_vector(index, device, name)
                                  for index in range(len(lengths)) for name in OP_NAMES]
    lines += [".save " + " ".join(vectors[:2])]
    lines += [f".save {vector}" for vector in vectors[2:]]
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    sweep = (f"dc vg 0 {sign * vgs[-1]:g} {sign * grid.vgs_step:g} "
             f"vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * grid.vds_step:g}")
    for position, vsb in enumerate(grid.vsb):
        lines += [f"alter vb dc = {-sign * vsb:g}", sweep, f"write sweep_{position}.raw " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _vector(raw, name, path):
    for key in (name, f"i({name})", f"v({name})"):
        if key in raw:
            return raw[key]
    raise TableError(f"{path}: vector {name} missing")


def assemble(folder, device, lengths, grid):
    """4-D arrays (l, vgs, vds, vsb) from the raw files of one sweep run."""
    vgs, vds = grid.vgs, grid.vds
    shape = (len(lengths), len(vgs), len(vds), len(grid.vsb))
    arrays = {name: np.zeros(shape) for name in QUANTITIES}
    for position in range(len(grid.vsb)):
        path = Path(folder) / f"sweep_{position}.raw"
        try:
            raw = ngspice.read_raw(path)
        except (OSError, ngspice.RunError) as error:
            raise TableError(f"{path}: {error}") from None

        # Check the sweep order against the grid, VGS running fastest
        if _vector(raw, "v(g)", path).size != len(vds) * len(vgs):
            raise TableError(f"{path}: {_vector(raw, 'v(g)', path).size} sweep points, not {len(vds)} x {len(vgs)}")
        gate = np.abs(_vector(raw, "v(g)", path)).reshape(len(vds), len(vgs))
        drain = np.abs(_vector(raw, "v(d)", path)).reshape(len(vds), len(vgs))
        if not (np.allclose(gate, vgs[None, :], atol=1e-6) and np.allclose(drain, vds[:, None], atol=1e-6)):
            raise TableError(f"{path}: sweep points do not match the grid")

        for index in range(len(lengths)):
            values = {name: _vector(raw, _op_vector(index, device, name), path).reshape(len(vds), len(vgs)).T
                      for name in OP_NAMES}
            for quantity, parts in QUANTITIES.items():
                arrays[quantity][index, :, :, position] = sum(values[part] for part in parts)
    arrays["id"] = np.abs(arrays["id"])
    for name, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise TableError(f"{folder}: {name} holds values that are not finite")
    return arrays


def write_npz(path, **contents):
    """Write a compressed npz through a temporary file and a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    with open(temporary, "wb") as handle:
        np.savez_compressed(handle, **contents)
    os.replace(temporary, path)


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(temporary, path)


def table_name(section, temp):
    return f"{section}_{int(temp)}.npz"


# Lookup

def _one_line(error):
    return " ".join(str(error).split())


class Table:
    """One device table with multilinear lookup on its grid, checked in full when read."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: table not found (run mika-sizer lut first)")

        # A damaged npz raises BadZipFile, EOFError, zlib.error, ValueError, NotImplementedError, RuntimeError or
        # TokenError, depending on where the damage lies, so every error of the read counts as unreadable
        try:
            data = np.load(path, allow_pickle=False)
            if isinstance(data, np.lib.npyio.NpzFile):
                with data:
                    contents = {name: data[name] for name in data.files}
        except Exception as error:
            raise TableError(f"{path}: garbled table, unreadable ({type(error).__name__}: {_one_line(error)})") \
                from None
        if not isinstance(data, np.lib.npyio.NpzFile):
            raise TableError(f"{path}: garbled table (a single array, not an npz archive)")

        # Check names, axes and arrays
        missing = [name for name in (*AXES, *QUANTITIES, "w", "device", "section", "temp", "command")
                   if name not in contents]
        if missing:
            raise TableError(f"{path}: garbled table (missing {', '.join(missing)})")
        try:
            axes = {name: np.asarray(contents[name], dtype=float) for name in AXES}
            arrays = {name: np.asarray(contents[name], dtype=float) for name in QUANTITIES}
            meta = {"w": float(contents["w"]), "device": str(contents["device"]),
                    "section": str(contents["section"]), "temp": float(contents["temp"]),
                    "command": str(contents["command"])}
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}: garbled table ({_one_line(error)})") from None
        for name, axis in axes.items():
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{path}: garbled table (axis {name} is not a rising list)")
        shape = tuple(len(axes[name]) for name in AXES)
        for name, array in arrays.items():
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise TableError(f"{path}: garbled table ({name} has shape {array.shape} (not {shape}) "
                                 "or values that are not finite)")
        if not (math.isfinite(meta["w"]) and meta["w"] > 0):
            raise TableError(f"{path}: garbled table (width {meta['w']:g} um)")

        self.path = path
        self.axes = axes
        self.arrays = arrays
        self.meta = meta
        for name, value in {**axes, **arrays, **meta}.items():
            setattr(self, name, value)

    @classmethod
    def load(cls, path):
        return cls(path)

    def at(self, name, l, vgs, vds, vsb):
        """Value of one quantity at any point inside the grid, interpolated linearly along every axis."""
        if name not in self.arrays:
            raise TableError(f"{self.path}: no quantity {name!r}")
        points = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l, vgs, vds, vsb)))
        lower, weight = [], []
        for axis_name, point in zip(AXES, points):
            axis = self.axes[axis_name]
            outside = (point < axis[0] - 1e-9) | (point > axis[-1] + 1e-9) | ~np.isfinite(point)
            if np.any(outside):
                bad = point[outside].flat[0]
                raise TableError(f"{self.path}: {axis_name} = {bad:g} is outside {axis[0]:g} to {axis[-1]:g}")
            index = np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2)
            lower.append(index)
            weight.append(np.clip((point - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
        array = self.arrays[name]
        result = np.zeros(points[0].shape)
        for corner in range(16):
            offsets = [(corner >> bit) & 1 for bit in range(4)]
            factor = np.ones(points[0].shape)
            for offset, fraction in zip(offsets, weight):
                factor = factor * (fraction if offset else 1.0 - fraction)
            result = result + factor * array[tuple(index + offset for index, offset in zip(lower, offsets))]
        return float(result) if result.ndim == 0 else result


# Pair mismatch

def fit_pelgrom(areas_um2, sigmas):
    """Fit sigma^2 = A^2/area + B^2 by least squares; B is held at zero where the free fit would make B^2 negative.

    Returns (A, B) in the units of sigma times um and of sigma.
    """
    try:
        areas = np.asarray(areas_um2, dtype=float)
        values = np.asarray(sigmas, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"mismatch samples are not numbers ({error})") from None
    if areas.ndim != 1 or areas.shape != values.shape:
        raise FitError(f"{areas.size} areas against {values.size} sigmas")
    if not (np.all(np.isfinite(areas)) and np.all(np.isfinite(values))):
        raise FitError("area or sigma is not finite")
    if np.any(areas <= 0) or np.any(values < 0):
        raise FitError("areas must be positive and sigmas not negative")
    if len(np.unique(areas)) < 2:
        raise FitError("the fit needs at least two different areas")

    # Solve the line with exactly rounded sums rather than LAPACK, whose kernel and last digits follow the processor
    inverse = [1.0 / float(area) for area in areas]
    square = [float(value) ** 2 for value in values]
    mean_inverse, mean_square = math.fsum(inverse) / len(inverse), math.fsum(square) / len(square)
    spread = math.fsum((x - mean_inverse) ** 2 for x in inverse)
    slope = math.fsum((x - mean_inverse) * (y - mean_square) for x, y in zip(inverse, square)) / spread
    offset = mean_square - slope * mean_inverse
    if offset < 0:
        slope, offset = math.fsum(x * y for x, y in zip(inverse, square)) / math.fsum(x * x for x in inverse), 0.0
    if slope < 0:
        raise FitError("sigma grows with area, so no area term can be fitted")
    return math.sqrt(slope), math.sqrt(offset)


def pair_deck(device, w_um, l_um, pairs, seed, current):
    """Matched pairs of one size in the mismatch section.

    Set c is diode connected on a current source. Set v shares the gate and drain voltage of a device without
    mismatch carrying the same current, so its pairs see equal VGS and VDS.
    """
    sign = 1 if device == "sg13_lv_nmos" else -1
    size = f"w={w_um:g}u l={l_um:g}u"
    feed = (lambda node: f"0 {node}") if sign > 0 else (lambda node: f"{node} 0")
    lines = [f"* {device} pair mismatch, W/L = {w_um:g}/{l_um:g} um, seed {seed}",
             f".options seed={seed}",
             kit.model_include(MISMATCH_SECTION),
             f".temp {MISMATCH_TEMP_C}",
             f"xnom gn gn 0 0 {device} {size} mm_ok=0",
             f"inom {feed('gn')} {current:g}",
             "edrain dn 0 gn 0 1"]
    for k in range(pairs):
        for side in "ab":
            lines += [f"xc{side}{k} c{side}{k} c{side}{k} 0 0 {device} {size}",
                      f"ic{side}{k} {feed(f'c{side}{k}')} {current:g}",
                      f"xv{side}{k} dn gn 0 0 {device} {size}"]
    lines += [".control", "set num_threads=1", "op"]
    for k in range(pairs):
        lines.append("print " + " ".join(_pair_figures(device, k)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _pair_figures(device, k):
    names = []
    for side in "ab":
        names += [f"v(c{side}{k})", f"@n.xc{side}{k}.n{device}[vth]", f"@n.xc{side}{k}.n{device}[delvto]",
                  f"@n.xv{side}{k}.n{device}[ids]", f"@n.xv{side}{k}.n{device}[gm]", f"@n.xv{side}{k}.n{device}[vth]"]
    return names


def pair_required(device, pairs):
    return [name for k in range(pairs) for name in _pair_figures(device, k)]


def pair_samples(found, device, pairs):
    """Per-pair differences: dVGS and dVth in mV, dbeta/beta in percent, and each device's drawn delvto in mV."""
    def value(name):
        if name not in found:
            raise FitError(f"pair figure {name} is missing")
        return found[name]

    dvgs, dvth, dbeta, gmid, delvto = [], [], [], [], []
    for k in range(pairs):
        a, b = f"ca{k}", f"cb{k}"
        dvgs.append(1e3 * (abs(value(f"v({a})")) - abs(value(f"v({b})"))))
        dvth.append(1e3 * (value(f"@n.x{a}.n{device}[vth]") - value(f"@n.x{b}.n{device}[vth]")))
        delvto += [1e3 * value(f"@n.x{a}.n{device}[delvto]"), 1e3 * value(f"@n.x{b}.n{device}[delvto]")]

        # Take the current factor from equal-VGS currents: dI/I = dbeta/beta - (gm/ID) dVth, so the threshold
        # part is added back with each side's own op vth
        ids = [abs(value(f"@n.xv{side}{k}.n{device}[ids]")) for side in "ab"]
        gms = [abs(value(f"@n.xv{side}{k}.n{device}[gm]")) for side in "ab"]
        vths = [value(f"@n.xv{side}{k}.n{device}[vth]") for side in "ab"]
        mean_id = 0.5 * (ids[0] + ids[1])
        ratio = 0.5 * (gms[0] + gms[1]) / mean_id
        dbeta.append(100.0 * ((ids[0] - ids[1]) / mean_id + ratio * (vths[0] - vths[1])))
        gmid.append(ratio)
    return {"dvgs_mv": np.array(dvgs), "dvth_mv": np.array(dvth), "dbeta_pct": np.array(dbeta),
            "gmid": np.array(gmid), "delvto_mv": np.array(delvto)}


def mismatch_jobs(devices, scratch, pairs, decks, seed):
    jobs = []
    counter = 0
    for device in devices:
        current_density = CURRENT_DENSITY_A_PER_UM[device]
        for w_um, l_um in PAIR_SIZES_UM:
            for deck_index in range(decks):
                deck_seed = seed + counter
                counter += 1
                folder = Path(scratch) / "mismatch" / f"{device}_{w_um:g}x{l_um:g}_{deck_index}"
                jobs.append(ngspice.Job(
                    deck=pair_deck(device, w_um, l_um, pairs, deck_seed, current_density * w_um),
                    folder=folder, required=pair_required(device, pairs), label=folder.name,
                    extra={"device": device, "w": w_um, "l": l_um, "seed": deck_seed}))
    return jobs


def mismatch_summary(jobs, results, pairs, command, devices):
    mismatch = kit.mismatch_parameters()
    report = {"command": command, "section": MISMATCH_SECTION, "temp": MISMATCH_TEMP_C,
              "model": "sigma^2 = A^2/(W L) + B^2 over the pair sizes, sigma of the difference of two devices",
              "devices": {}}
    for device in devices:
        sizes = []
        for w_um, l_um in PAIR_SIZES_UM:
            chosen = [(job, result) for job, result in zip(jobs, results)
                      if job.extra["device"] == device and job.extra["w"] == w_um and job.extra["l"] == l_um]
            samples = [pair_samples(result.figures, device, pairs) for _, result in chosen]
            merged = {name: np.concatenate([sample[name] for sample in samples]) for name in samples[0]}
            sizes.append({
                "w_um": w_um, "l_um": l_um, "samples": int(merged["dvgs_mv"].size),
                "seeds": [job.extra["seed"] for job, _ in chosen],
                "sigma_dvgs_mv": float(np.std(merged["dvgs_mv"], ddof=1)),
                "sigma_dvth_mv": float(np.std(merged["dvth_mv"], ddof=1)),
                "sigma_dbeta_pct": float(np.std(merged["dbeta_pct"], ddof=1)),
                "mean_dvgs_mv": float(np.mean(merged["dvgs_mv"])),
                "gm_id": float(np.mean(merged["gmid"])),
                "sigma_delvto_mv": float(np.std(merged["delvto_mv"], ddof=1)),
                "delvto_pair_correlation": float(np.corrcoef(merged["delvto_mv"][0::2],
                                                             merged["delvto_mv"][1::2])[0, 1]),
            })
        areas = [size["w_um"] * size["l_um"] for size in sizes]
        fits = {}
        for key, sigma in (("avgs", "sigma_dvgs_mv"), ("avt", "sigma_dvth_mv"), ("abeta", "sigma_dbeta_pct")):
            a, b = fit_pelgrom(areas, [size[sigma] for size in sizes])
            fits[key] = {"a": a, "b": b}
        report["devices"][device] = {
            "pair_avgs_mv_um": fits["avgs"]["a"],
            "pair_avt_mv_um": fits["avt"]["a"],
            "pair_abeta_pct_um": fits["abeta"]["a"],
            "fit": {"avgs_mv_um": fits["avgs"], "avt_mv_um": fits["avt"], "abeta_pct_um": fits["abeta"]},
            "current_density_ua_per_um": CURRENT_DENSITY_A_PER_UM[device] * 1e6,
            "sizes": sizes,
            "kit": mismatch[device],
        }
    return report


# Output folder

def run_folder(out_dir, scratch=None):
    """Run folders, beside the output folder unless given; never inside it, because that folder is replaced."""
    target = Path(os.path.abspath(out_dir))
    folder = Path(scratch) if scratch else target.with_name(f"{target.name}-runs")
    real_target, real_folder = Path(os.path.realpath(target)), Path(os.path.realpath(folder))
    if real_folder == real_target or real_target in real_folder.parents:
        raise OutputError(f"{folder}: the run folders must lie outside the output folder {out_dir}")
    return folder


def kept_mismatch(out_dir):
    """Device entries of the output folder's mismatch.json, each with the command that fitted it."""
    path = Path(out_dir) / "mismatch.json"
    if not path.exists():
        return {}
    try:
        report = json.loads(path.read_text())
        devices = report["devices"]
        if not (isinstance(devices, dict) and all(isinstance(entry, dict) for entry in devices.values())):
            raise TypeError("devices is not a table of device entries")
        command = report.get("command")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise OutputError(f"{path}: garbled mismatch coefficients, so the entries of other devices cannot be kept "
                          f"({type(error).__name__}: {_one_line(error)}); move it away and run again") from None
    kept = {}
    for device, entry in devices.items():
        kept[device] = dict(entry)
        if command and "command" not in entry:
            kept[device]["command"] = command
    return kept


def carry_over(old, new):
    """Link every file of the old folder that the new one lacks into it; returns their count."""
    if not Path(old).is_dir():
        return 0
    count = 0
    for folder, folders, names in os.walk(old):
        relative = Path(folder).relative_to(old)
        (Path(new) / relative).mkdir(parents=True, exist_ok=True)
        links = [name for name in folders if (Path(folder) / name).is_symlink()]
        for name in names + links:
            source, destination = Path(folder) / name, Path(new) / relative / name
            if os.path.lexists(destination):
                continue
            if source.is_symlink():
                os.symlink(os.readlink(source), destination)
            else:
                try:
                    os.link(source, destination)
                except OSError:
                    shutil.copy2(source, destination)
            count += 1
    return count


def swap_in(new, target):
    """Rename the new folder into place, moving the old one aside and removing it afterwards."""
    # Ignore Ctrl-C while the folders change places, so that no interrupt leaves the target missing. The run is
    # complete by then, so nothing is lost.
    previous = signal.getsignal(signal.SIGINT) if threading.current_thread() is threading.main_thread() else None
    if previous is not None:
        signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        if not target.exists():
            os.rename(new, target)
            return
        aside = target.with_name(f".{target.name}.old-{os.getpid()}")
        os.rename(target, aside)
        try:
            os.rename(new, target)
        except OSError:
            os.rename(aside, target)
            raise
        shutil.rmtree(aside)
    finally:
        if previous is not None:
            signal.signal(signal.SIGINT, previous)


# Runs that Ctrl-C can stop

def stop_runs():
    """Kill the process group of every ngspice run started by this process."""
    own = os.getpid()
    name = Path(ngspice.NGSPICE).name[:15]
    try:
        entries = [entry for entry in Path("/proc").iterdir() if entry.name.isdigit()]
    except OSError:
        return
    for entry in entries:
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue

        # The command name stands in parentheses and may hold spaces; parent and group follow the state
        command = stat[stat.find("(") + 1:stat.rfind(")")]
        fields = stat[stat.rfind(")") + 2:].split()
        pid = int(entry.name)
        if command == name and int(fields[1]) == own and int(fields[2]) == pid:
            try:
                os.killpg(pid, signal.SIGKILL)
            except OSError:
                pass


def run_all(jobs, workers, log=print):
    """ngspice.run_many, with Ctrl-C stopping the runs under way and the jobs not yet started."""
    outcome = {}
    stopping = threading.Event()
    finished = threading.Event()

    def quiet(line):
        if not stopping.is_set():
            log(line)

    def pool():
        try:
            outcome["results"] = ngspice.run_many(jobs, workers, log=quiet)
        except Exception as error:
            outcome["error"] = error
        finally:
            finished.set()

    # Wait on an event rather than Thread.join, because a join broken by Ctrl-C leaves is_alive() false on
    # Python 3.11 while the thread still runs
    threading.Thread(target=pool, name="lut-runs", daemon=True).start()
    try:
        finished.wait()
    except KeyboardInterrupt:
        # Each ngspice runs in a session of its own, so Ctrl-C reaches none of them and the pool would go on
        # through every queued job. Kill the runs under way until the pool ends: its first failure cancels the
        # jobs not yet started, and a run started before that is caught by the next pass.
        stopping.set()
        while not finished.is_set():
            stop_runs()
            try:
                finished.wait(0.1)
            except KeyboardInterrupt:
                pass
        raise
    if "error" in outcome:
        raise outcome["error"]
    return outcome["results"]


# Command

def _command_line():
    program = Path(sys.argv[0]).name
    if program in ("lut.py", "__main__.py", "-m"):
        program = "python3 -m mika_sizer.lut"
    elif program == "cli.py":
        program = "python3 -m mika_sizer.cli"
    return " ".join([program, *(shlex.quote(argument) for argument in sys.argv[1:])])


def build(devices, corners, out_dir, workers=None, temps=TEMPS_C, lengths=LENGTHS_UM, grid="full",
          pairs=PAIRS_PER_DECK, decks=DECKS_PER_SIZE, seed=SEED, mismatch=True, scratch=None, command=None,
          log=print):
    """Build the tables and the mismatch fit in a new folder and rename it into place of out_dir when complete.

    Files of out_dir that this run does not rebuild are carried over, and so are the mismatch entries of the
    devices it does not fit. A failure or an interrupt removes the new folder and leaves out_dir as it was.
    """
    out_dir = Path(out_dir)
    target = Path(os.path.realpath(out_dir))
    scratch = run_folder(out_dir, scratch)
    command = command or _command_line()
    chosen_grid = GRIDS[grid]
    lengths = tuple(sorted(float(length) for length in lengths))
    start = time.monotonic()
    if target.exists() and not target.is_dir():
        raise OutputError(f"{out_dir}: not a folder")
    kept = kept_mismatch(target) if mismatch else {}

    # Queue the sweeps and the pair decks together
    sweeps = []
    for device in devices:
        for section in corners:
            for temp in temps:
                folder = scratch / device / f"{section}_{int(temp)}"
                sweeps.append(ngspice.Job(deck=sweep_deck(device, section, temp, lengths, chosen_grid), folder=folder,
                                          label=f"{device} {section} {temp} C",
                                          extra={"device": device, "section": section, "temp": temp}))
    pair_jobs = mismatch_jobs(devices, scratch, pairs, decks, seed) if mismatch else []

    # Build in a new folder beside the target; a folder left by an earlier process of the same id is stale
    new = target.with_name(f".{target.name}.partial-{os.getpid()}")
    if new.exists():
        shutil.rmtree(new)
    new.mkdir(parents=True)
    try:
        (new / MARKER).write_text("lut\n")
        log(f"lut: {len(sweeps)} sweeps and {len(pair_jobs)} pair decks on {workers} workers")
        results = run_all(sweeps + pair_jobs, workers, log=log)

        # Write one table a sweep
        for job in sweeps:
            device, section, temp = job.extra["device"], job.extra["section"], job.extra["temp"]
            arrays = assemble(job.folder, device, lengths, chosen_grid)
            name = Path(device) / table_name(section, temp)
            write_npz(new / name, l=np.array(lengths), vgs=chosen_grid.vgs, vds=chosen_grid.vds,
                      vsb=np.array(chosen_grid.vsb), w=np.array(WIDTH_UM), device=np.array(device),
                      section=np.array(section), temp=np.array(float(temp)), command=np.array(command), **arrays)
            for raw in job.folder.glob("sweep_*.raw"):
                raw.unlink()
            log(f"built {name}")

        # Fit the pair coefficients and keep the entries of the other devices
        if mismatch:
            report = mismatch_summary(pair_jobs, results[len(sweeps):], pairs, command, devices)
            for device, entry in report["devices"].items():
                size = entry["sizes"][0]
                log(f"{device}: pair A_VGS {entry['pair_avgs_mv_um']:.2f} mV um, "
                    f"A_VT {entry['pair_avt_mv_um']:.2f} mV um, A_beta {entry['pair_abeta_pct_um']:.3f} % um; "
                    f"{size['w_um']:g}/{size['l_um']:g} um gives {size['sigma_dvgs_mv']:.2f} mV over "
                    f"{size['samples']} pairs")
            merged = {**kept, **report["devices"]}
            report["devices"] = {device: merged[device] for device in sorted(merged)}
            write_json(new / "mismatch.json", report)
            others = sorted(set(kept) - set(devices))
            log(f"built mismatch.json, kept the entries of {', '.join(others) or 'no other device'}")

        carried = carry_over(target, new)
        swap_in(new, target)
    except BaseException:
        shutil.rmtree(new, ignore_errors=True)
        raise
    log(f"lut: wrote {out_dir} with {len(sweeps)} new tables and {carried} files carried over, "
        f"in {time.monotonic() - start:.1f} s")


def _fail(message, status):
    print(f"mika-sizer: {_one_line(message)}", file=sys.stderr)
    return status


def main(devices, corners, out_dir, workers=None, **options):
    """Entry point of 'mika-sizer lut'; returns the exit status, 130 after Ctrl-C."""
    try:
        return _main(devices, corners, out_dir, workers, **options)
    except KeyboardInterrupt:
        return _fail(f"interrupted, {out_dir} is left as it was", 130)


def _main(devices, corners, out_dir, workers, **options):
    try:
        for device in devices:
            kit.check_device(device)
        for section in corners:
            kit.check_section(section)
        if options.get("mismatch", True):
            kit.check_section(MISMATCH_SECTION)
    except kit.KitError as error:
        return _fail(error, 2)
    if not devices or not corners:
        return _fail("lut needs at least one device and one model section", 2)
    if workers is not None and workers < 1:
        return _fail(f"lut workers must be 1 or more, not {workers}", 2)
    workers = workers or ngspice.default_workers()
    try:
        build(list(devices), list(corners), Path(out_dir), workers, **options)
    except (ngspice.RunError, TableError, FitError, OutputError, kit.KitError, OSError) as error:
        return _fail(f"lut failed: {error}", 1)
    return 0


def _split(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def command(argv=None):
    """Stand-alone command line, the same path as 'mika-sizer lut' with extra options for small tables."""
    parser = argparse.ArgumentParser(prog="python3 -m mika_sizer.lut")
    parser.add_argument("--device", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("-o", "--output", default="build/lut")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--temps", default=",".join(str(temp) for temp in TEMPS_C))
    parser.add_argument("--lengths", default=",".join(f"{length:g}" for length in LENGTHS_UM))
    parser.add_argument("--small", action="store_true", help="coarse VGS, VDS and VSB grid")
    parser.add_argument("--pairs", type=int, default=PAIRS_PER_DECK, help="matched pairs in each Monte Carlo deck")
    parser.add_argument("--decks", type=int, default=DECKS_PER_SIZE, help="Monte Carlo decks for each pair size")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--no-mismatch", action="store_true")
    parser.add_argument("--scratch", default=None, help="run folders (default OUTPUT-runs beside OUTPUT)")
    arguments = parser.parse_args(argv)
    try:
        temps = [int(temp) for temp in _split(arguments.temps)]
        lengths = [float(length) for length in _split(arguments.lengths)]
    except ValueError as error:
        return _fail(f"lut: {error}", 2)
    return main(_split(arguments.device), _split(arguments.corners), Path(arguments.output), arguments.jobs,
                temps=temps, lengths=lengths, grid="small" if arguments.small else "full", pairs=arguments.pairs,
                decks=arguments.decks, seed=arguments.seed, mismatch=not arguments.no_mismatch,
                scratch=arguments.scratch)


if __name__ == "__main__":
    sys.exit(command())
