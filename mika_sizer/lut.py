"""Device tables and pair mismatch from ngspice"""

import argparse
import json
import math
import os
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mika_sizer import kit, ngspice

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

class Table:
    """One device table with multilinear lookup on its grid."""

    def __init__(self, path, axes, arrays, meta):
        self.path = Path(path)
        self.axes = axes
        self.arrays = arrays
        self.meta = meta
        for name, value in {**axes, **arrays, **meta}.items():
            setattr(self, name, value)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: table not found")
        try:
            with np.load(path, allow_pickle=False) as data:
                contents = {name: data[name] for name in data.files}
        except Exception as error:
            raise TableError(f"{path}: unreadable table ({type(error).__name__}: {error})") from None
        missing = [name for name in (*AXES, *QUANTITIES, "w", "device", "section", "temp", "command")
                   if name not in contents]
        if missing:
            raise TableError(f"{path}: missing {', '.join(missing)}")
        axes = {}
        for name in AXES:
            axis = np.asarray(contents[name], dtype=float)
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{path}: axis {name} is not a rising list")
            axes[name] = axis
        shape = tuple(len(axes[name]) for name in AXES)
        arrays = {}
        for name in QUANTITIES:
            array = np.asarray(contents[name], dtype=float)
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise TableError(f"{path}: {name} has shape {array.shape} (not {shape}) or values that are not finite")
            arrays[name] = array
        meta = {"w": float(contents["w"]), "device": str(contents["device"]), "section": str(contents["section"]),
                "temp": float(contents["temp"]), "command": str(contents["command"])}
        return cls(path, axes, arrays, meta)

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
    inverse = 1.0 / areas
    square = values**2
    design = np.column_stack([inverse, np.ones_like(inverse)])
    (slope, offset), *_ = np.linalg.lstsq(design, square, rcond=None)
    if offset < 0:
        slope, offset = float(inverse @ square / (inverse @ inverse)), 0.0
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


# Command

def _command_line():
    program = Path(sys.argv[0]).name
    if program in ("lut.py", "__main__.py", "-m"):
        program = "python3 -m mika_sizer.lut"
    return " ".join([program, *(shlex.quote(argument) for argument in sys.argv[1:])])


def build(devices, corners, out_dir, workers=None, temps=TEMPS_C, lengths=LENGTHS_UM, grid="full",
          pairs=PAIRS_PER_DECK, decks=DECKS_PER_SIZE, seed=SEED, mismatch=True, scratch=None, command=None,
          log=print):
    """Build every table and the mismatch fit; raises on the first failed run."""
    out_dir = Path(out_dir)
    scratch = Path(scratch) if scratch else out_dir / "runs"
    command = command or _command_line()
    chosen_grid = GRIDS[grid]
    lengths = tuple(sorted(float(length) for length in lengths))
    start = time.monotonic()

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
    log(f"lut: {len(sweeps)} sweeps and {len(pair_jobs)} pair decks on {workers} workers")
    results = ngspice.run_many(sweeps + pair_jobs, workers, log=log)

    # Write one table a sweep
    for job in sweeps:
        device, section, temp = job.extra["device"], job.extra["section"], job.extra["temp"]
        arrays = assemble(job.folder, device, lengths, chosen_grid)
        path = out_dir / device / table_name(section, temp)
        write_npz(path, l=np.array(lengths), vgs=chosen_grid.vgs, vds=chosen_grid.vds, vsb=np.array(chosen_grid.vsb),
                  w=np.array(WIDTH_UM), device=np.array(device), section=np.array(section),
                  temp=np.array(float(temp)), command=np.array(command), **arrays)
        for raw in job.folder.glob("sweep_*.raw"):
            raw.unlink()
        log(f"wrote {path}")

    # Fit the pair coefficients
    if mismatch:
        report = mismatch_summary(pair_jobs, results[len(sweeps):], pairs, command, devices)
        path = out_dir / "mismatch.json"
        write_json(path, report)
        for device, entry in report["devices"].items():
            size = entry["sizes"][0]
            log(f"{device}: pair A_VGS {entry['pair_avgs_mv_um']:.2f} mV um, A_VT {entry['pair_avt_mv_um']:.2f} mV um, "
                f"A_beta {entry['pair_abeta_pct_um']:.3f} % um; {size['w_um']:g}/{size['l_um']:g} um gives "
                f"{size['sigma_dvgs_mv']:.2f} mV over {size['samples']} pairs")
        log(f"wrote {path}")
    log(f"lut: done in {time.monotonic() - start:.1f} s")


def main(devices, corners, out_dir, workers=None, **options):
    """Entry point of 'mika-sizer lut'; returns the exit status."""
    try:
        for device in devices:
            kit.check_device(device)
        for section in corners:
            kit.check_section(section)
        if options.get("mismatch", True):
            kit.check_section(MISMATCH_SECTION)
    except kit.KitError as error:
        print(f"lut: {error}")
        return 2
    if not devices or not corners:
        print("lut: give at least one device and one model section")
        return 2
    if workers is not None and workers < 1:
        print(f"lut: workers must be 1 or more, not {workers}")
        return 2
    workers = workers or ngspice.default_workers()
    try:
        build(list(devices), list(corners), Path(out_dir), workers, **options)
    except (ngspice.RunError, TableError, FitError, kit.KitError) as error:
        print(f"lut: FAIL {error}")
        return 1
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
    parser.add_argument("--scratch", default=None, help="run folders (default OUTPUT/runs)")
    arguments = parser.parse_args(argv)
    try:
        temps = [int(temp) for temp in _split(arguments.temps)]
        lengths = [float(length) for length in _split(arguments.lengths)]
    except ValueError as error:
        print(f"lut: {error}")
        return 2
    return main(_split(arguments.device), _split(arguments.corners), Path(arguments.output), arguments.jobs,
                temps=temps, lengths=lengths, grid="small" if arguments.small else "full", pairs=arguments.pairs,
                decks=arguments.decks, seed=arguments.seed, mismatch=not arguments.no_mismatch,
                scratch=arguments.scratch)


if __name__ == "__main__":
    sys.exit(command())
