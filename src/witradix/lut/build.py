import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from witradix.lut import decks, spice
from witradix.lut.decks import QUANTITIES

FORMAT = "witradix-lut-2"
ATTEMPTS = 3  # sweep decks a point, each without the devices that failed before
SINGULAR = re.compile(r"singular matrix:\s+check nodes? m\.(x\d+_\d+)\.")


@dataclass(frozen=True)
class Run:
    kind: str  # sweep, body, mismatch or ratio
    corner: str
    temp: float
    group: int = 0
    seed: int = 1

    @property
    def label(self):
        group = f" group {self.group}" if self.kind == "mismatch" else ""
        return f"{self.kind} {self.corner} {self.temp:g} C{group}"

    @property
    def folder(self):
        temp = f"{self.temp:g}".replace("-", "m")
        return f"{self.kind}_{self.corner}_{temp}_{self.group}"


def plan(device, corners, temps, axes, seed):
    runs = []
    # the body runs are kept apart, so that a mismatch run's seed depends on the other runs only
    body = []
    for corner in corners:
        for temp in temps:
            runs.append(Run("sweep", corner, temp, seed=seed))
            if axes.body_widths:
                body.append(Run("body", corner, temp, seed=seed))
            if axes.ratio_cells:
                runs.append(Run("ratio", corner, temp, seed=seed))
            if axes.mismatch_widths:
                for group in range(len(axes.mismatch_groups())):
                    # every mismatch run draws its own samples, so each gets a seed of its own
                    runs.append(Run("mismatch", corner, temp, group, seed=seed + len(runs)))
    return body + runs


def execute(kit, device, run, axes, folder):
    if folder.exists():
        shutil.rmtree(folder)
    if run.kind in ("sweep", "body"):
        return sweep(kit, device, run, axes, folder)
    if run.kind == "mismatch":
        lengths = axes.mismatch_groups()[run.group]
        corner = kit.mismatch_corner(run.corner)
        deck, sources = decks.mismatch(kit, device, corner, run.temp, axes, lengths)
        spice.run(folder, deck, run.seed, "mismatch")
        return {"mismatch": spice.read_table(folder / "mismatch.txt", sources, len(axes.mismatch_grid))}
    deck, vectors = decks.ratio(kit, device, run.corner, run.temp, axes)
    spice.run(folder, deck, run.seed, "ratio")
    return {"ratio": spice.read_table(folder / "ratio.txt", vectors, len(axes.ratio_currents))}


def sweep(kit, device, run, axes, folder):
    """The sweep or body deck, run again without a device on which the kit's model fails to converge, which is
    then recorded as not converged at this point. A failure that names no device fails the build."""
    skipped = []
    name = run.kind
    for attempt in range(ATTEMPTS):
        if folder.exists():
            shutil.rmtree(folder)
        if name == "body":
            deck, instances, vectors = decks.body(kit, device, run.corner, run.temp, axes, skipped)
        else:
            deck, instances, vectors, noises = decks.sweep(kit, device, run.corner, run.temp, axes, skipped)
        try:
            log = spice.run(folder, deck, run.seed, name)
        except spice.SpiceError:
            log = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").is_file() else ""
            culprit = SINGULAR.search(log)
            if culprit is None or culprit.group(1) not in instances or attempt == ATTEMPTS - 1:
                raise
            skipped.append(culprit.group(1))
            continue
        bins = spice.read_bins(log, instances)
        found = {"instances": instances, "skipped": skipped, "bins": bins}
        if name == "body":
            rows = len(axes.body_vsb) * len(axes.vds) * len(axes.vgs_grid)
            return found | {"body": spice.read_table(folder / "body.txt", vectors, rows)}
        sweep = spice.read_table(folder / "sweep.txt", vectors, len(axes.vds) * len(axes.vgs_grid))
        noise = spice.read_table(folder / "noise.txt", noises, len(axes.vds) * len(axes.noise_grid))
        return found | {"sweep": sweep, "noise": noise}


def _check_bin(run, chosen, expected, width, length):
    if chosen != expected:
        raise spice.SpiceError(f"{run.label}: ngspice chose bin {chosen} for W = {width:g} um, L = {length:g} um, "
                               f"where the kit's bounds give {expected}")


def _check_current(run, name, current):
    """Every curve of a geometry, whatever the axes before VGS, must carry current at the top of the sweep."""
    if not np.all(current[..., -1] > 0):
        raise spice.SpiceError(f"{run.label}: {name} carries no current at the top of the VGS sweep")


def _check_scale(values, expected, what):
    if values.shape != expected.shape or not np.allclose(values, expected, atol=1e-6):
        raise spice.SpiceError(f"{what}: the sweep points are not those the deck asked for")


def build(kit, device_name, corners, temps, out, axes=None, jobs=None, seed=1, command="", log=None):
    """Run every deck over the cores and write OUT/DEVICE.npz; returns its path."""
    if not re.fullmatch(r"\w+", device_name):
        raise spice.SpiceError(f"{device_name!r} is not a device name")

    # a failed build must not leave the last one's tables behind as if they were its own
    out = Path(out)
    for stale in [out / f"{device_name}.npz", *out.glob(f"{device_name}_*.*")]:
        stale.unlink(missing_ok=True)

    axes = axes or decks.axes_for(device_name)
    log = log or (lambda text: print(text, file=sys.stderr, flush=True))
    device = kit.device(device_name)
    corners = [kit.check_corner(corner) for corner in corners]
    if axes.mismatch_widths:
        for corner in corners:
            kit.mismatch_corner(corner)
    for widths, lengths in ((axes.widths, axes.lengths), (axes.body_widths, axes.body_lengths)):
        for width in widths:
            for length in lengths:
                device.bin(width, length)
    if not corners or not temps:
        raise spice.SpiceError("no corner or no temperature to run")

    runs = plan(device, corners, temps, axes, seed)
    folders = out / "runs" / device.name
    # the cores this process may run on, which taskset can hold below the machine's count
    jobs = max(1, jobs or len(os.sched_getaffinity(0)))
    results = {}
    start = time.monotonic()
    log(f"lut {device.name}: {len(runs)} ngspice runs on {jobs} cores")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        waiting = {pool.submit(execute, kit, device, run, axes, folders / run.folder): run for run in runs}
        for done, future in enumerate(as_completed(waiting), 1):
            run = waiting[future]
            try:
                results[run] = future.result()
            except BaseException:
                for other in waiting:
                    other.cancel()
                raise
            body = run.kind == "body"
            places = decks.geometries(axes, body)
            widths, lengths = (axes.body_widths, axes.body_lengths) if body else (axes.widths, axes.lengths)
            failed = "".join(f", W {widths[places[name][0]]:g} um L {lengths[places[name][1]]:g} um "
                             "did not converge" for name in results[run].get("skipped", []))
            log(f"lut {device.name}: {done}/{len(runs)} {run.label} ({time.monotonic() - start:.0f} s){failed}")

    tables = assemble(device, corners, temps, axes, runs, results)
    tables.update(format=FORMAT, device=device.name, kit=kit.name, command=command, seed=seed)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{device.name}.npz"
    partial = out / f".{device.name}.npz"
    np.savez_compressed(partial, **tables)
    partial.replace(path)
    return path


def assemble(device, corners, temps, axes, runs, results):
    polarity = device.polarity
    vgs = axes.vgs_grid
    noise_vgs = axes.noise_grid
    shape = (len(corners), len(temps), len(axes.widths), len(axes.lengths), len(axes.vds))
    # a geometry on which the kit's model did not converge stays NaN and unconverged
    tables = {name: np.full(shape + (len(vgs),), np.nan) for name in QUANTITIES}
    noise = np.full(shape + (len(noise_vgs),), np.nan)
    converged = np.zeros(shape[:4], dtype=bool)
    bins = np.array([[device.bin(width, length).number for length in axes.lengths] for width in axes.widths])

    mismatch_shape = (len(corners), len(temps), len(axes.mismatch_widths), len(axes.mismatch_lengths),
                      len(axes.mismatch_grid))
    mismatch_mean = np.empty(mismatch_shape)
    mismatch_sigma = np.empty(mismatch_shape)
    mismatch_seeds = np.zeros((len(corners), len(temps), len(axes.mismatch_groups())), dtype=int)
    ratio_shape = (len(corners), len(temps), len(axes.ratio_lengths), len(axes.ratio_currents))
    ratio = np.empty(ratio_shape + (len(axes.ratio_cells),))
    ratio_vgs = np.empty(ratio_shape)
    body_shape = (len(corners), len(temps), len(axes.body_widths), len(axes.body_lengths))
    body = {name: np.full(body_shape + (len(axes.body_vsb), len(axes.vds), len(vgs)), np.nan) for name in QUANTITIES}
    body_converged = np.zeros(body_shape, dtype=bool)
    body_bins = np.array([[device.bin(width, length).number for length in axes.body_lengths]
                          for width in axes.body_widths], dtype=int).reshape(body_shape[2:])

    for run in runs:
        corner = corners.index(run.corner)
        temp = temps.index(run.temp)
        result = results[run]
        if run.kind == "sweep":
            data = result["sweep"]
            _check_scale(data[:, 0], polarity * np.tile(vgs, len(axes.vds)), run.label)
            values = data[:, 1:].reshape(len(axes.vds), len(vgs), len(result["instances"]), len(QUANTITIES))
            noises = result["noise"]
            _check_scale(noises[:, 0], np.full(len(noises), axes.frequency), run.label + " noise")
            noises = noises[:, 1:].reshape(len(axes.vds), len(noise_vgs), len(result["instances"]))
            places = decks.geometries(axes)
            for column, name in enumerate(result["instances"]):
                w, l = places[name]
                _check_bin(run, result["bins"][column], bins[w, l], axes.widths[w], axes.lengths[l])
                converged[corner, temp, w, l] = True
                # ngspice gives pmos id, vth and vdsat as magnitudes, as it does for nmos
                for index, quantity in enumerate(QUANTITIES):
                    tables[quantity][corner, temp, w, l] = values[:, :, column, index]
                noise[corner, temp, w, l] = noises[:, :, column]
                _check_current(run, name, tables["id"][corner, temp, w, l])
        elif run.kind == "body":
            data = result["body"]
            _check_scale(data[:, 0], polarity * np.tile(vgs, len(axes.body_vsb) * len(axes.vds)), run.label)
            values = data[:, 1:].reshape(len(axes.body_vsb), len(axes.vds), len(vgs), len(result["instances"]),
                                         len(QUANTITIES))
            places = decks.geometries(axes, body=True)
            for column, name in enumerate(result["instances"]):
                w, l = places[name]
                _check_bin(run, result["bins"][column], body_bins[w, l], axes.body_widths[w], axes.body_lengths[l])
                body_converged[corner, temp, w, l] = True
                for index, quantity in enumerate(QUANTITIES):
                    body[quantity][corner, temp, w, l] = values[:, :, :, column, index]
                _check_current(run, name, body["id"][corner, temp, w, l])
        elif run.kind == "mismatch":
            lengths = axes.mismatch_groups()[run.group]
            data = result["mismatch"]
            _check_scale(data[:, 0], polarity * axes.mismatch_grid, run.label)
            currents = -polarity * data[:, 1:].reshape(len(axes.mismatch_grid), len(lengths),
                                                      len(axes.mismatch_widths), axes.mismatch_count)
            first = list(axes.mismatch_lengths).index(lengths[0])
            mean = currents.mean(axis=3)
            sigma = currents.std(axis=3, ddof=1) / mean
            mismatch_mean[corner, temp, :, first:first + len(lengths)] = mean.transpose(2, 1, 0)
            mismatch_sigma[corner, temp, :, first:first + len(lengths)] = sigma.transpose(2, 1, 0)
            mismatch_seeds[corner, temp, run.group] = run.seed
        else:
            data = result["ratio"][:, 1:]
            step = 2 + len(axes.ratio_cells)
            values = data.reshape(len(axes.ratio_currents), len(axes.ratio_lengths), step)
            ratio_vgs[corner, temp] = polarity * values[:, :, 0].T
            unit = values[:, :, 1]
            for index, cell in enumerate(axes.ratio_cells):
                ratio[corner, temp, :, :, index] = (values[:, :, 2 + index] / (cell * unit)).T

    edges = np.array([[item.number, item.lmin, item.lmax, item.wmin, item.wmax] for item in device.bins])
    tables.update(
        polarity=polarity, corners=np.array(corners), temps=np.array(temps, dtype=float),
        widths=np.array(axes.widths), lengths=np.array(axes.lengths), vds=np.array(axes.vds), vgs=vgs,
        noise=noise, noise_vgs=noise_vgs, frequency=axes.frequency, bins=bins, bin_edges=edges, converged=converged,
        mismatch_vth=device.mismatch_vth)
    if axes.mismatch_widths:
        tables.update(
            mismatch_widths=np.array(axes.mismatch_widths), mismatch_lengths=np.array(axes.mismatch_lengths),
            mismatch_vgs=axes.mismatch_grid, mismatch_vds=axes.mismatch_vds, mismatch_count=axes.mismatch_count,
            mismatch_mean=mismatch_mean, mismatch_sigma=mismatch_sigma, mismatch_seeds=mismatch_seeds)
    if axes.body_widths:
        tables.update(
            body_widths=np.array(axes.body_widths), body_lengths=np.array(axes.body_lengths),
            body_vsb=np.array(axes.body_vsb), body_converged=body_converged,
            **{f"body_{name}": table for name, table in body.items()})
    if axes.ratio_cells:
        tables.update(
            ratio_unit=axes.ratio_unit, ratio_cells=np.array(axes.ratio_cells),
            ratio_lengths=np.array(axes.ratio_lengths), ratio_currents=np.array(axes.ratio_currents),
            ratio=ratio, ratio_vgs=ratio_vgs)
    return tables


def temperatures(limits):
    """Every temperature that the specification names: those of its corners and of its rows' at.temp."""
    import tomllib

    path = Path(limits)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no such limits file to take the temperatures from")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise spice.SpiceError(f"{path}: {error}") from None
    found = set()
    for corner in data.get("corner", []):
        if "temp" in corner:
            found.add(float(corner["temp"]))
    for row in data.get("spec", []):
        temps = row.get("at", {}).get("temp", [])
        found.update(float(value) for value in (temps if isinstance(temps, list) else [temps]))
    if not found:
        raise spice.SpiceError(f"{path}: names no temperature")
    return sorted(found)
