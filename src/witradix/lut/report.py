import csv
from pathlib import Path

import numpy as np

from witradix.lut.table import Lut, LutError

GM_ID = (10.0, 15.0, 20.0)
SUMMARY_VDS = 0.5


def summary(lut, path):
    """One row a point and geometry at VDS = 0.5 V: bin, threshold, and VGS, ID/W, sigma and the channel noise
    over 2qI at a few gm/ID."""
    header = ["corner", "temp_c", "w_um", "l_um", "bin", "converged", "vth_v"]
    for gm_id in GM_ID:
        tag = f"gmid{gm_id:g}"
        header += [f"vgs_v_{tag}", f"id_w_ua_um_{tag}", f"sigma_pct_{tag}", f"noise_over_2qi_{tag}"]
    rows = []
    for corner, temp in lut.points:
        for width in lut.widths:
            for length in lut.lengths:
                c, t = lut.corners.index(corner), lut.temps.index(temp)
                converged = bool(lut.converged[c, t, list(lut.widths).index(width), list(lut.lengths).index(length)])
                row = [corner, f"{temp:g}", f"{width:g}", f"{length:g}", lut.bin(width, length),
                       "yes" if converged else "no"]
                vth = None
                for gm_id in GM_ID:
                    try:
                        point = lut.op(corner, temp, width, length, SUMMARY_VDS, gm_id=gm_id)
                    except LutError:
                        row += ["", "", "", ""]
                        continue
                    vth = point.vth
                    try:
                        sigma = f"{100 * lut.sigma(corner, temp, width, length, point.id):.3f}"
                    except LutError:
                        sigma = ""
                    shot = 2 * 1.602176634e-19 * point.id
                    row += [f"{point.vgs:.4f}", f"{point.id / width * 1e6:.5g}", sigma,
                            f"{point.noise ** 2 / shot:.3f}"]
                row.insert(6, "" if vth is None else f"{vth:.4f}")
                rows.append(row)
    _write(path, header, rows)


def ratios(lut, path):
    if "table" not in lut.ratios:
        return None
    header = ["corner", "temp_c", "l_um", "unit_current_a", "cells", "ratio", "vgs_v"]
    rows = []
    table = lut.ratios["table"]
    for c, corner in enumerate(lut.corners):
        for t, temp in enumerate(lut.temps):
            for l_index, length in enumerate(lut.ratios["lengths"]):
                for i_index, current in enumerate(lut.ratios["currents"]):
                    for m_index, cells in enumerate(lut.ratios["cells"]):
                        rows.append([corner, f"{temp:g}", f"{length:g}", f"{current:g}", int(cells),
                                     f"{table[c, t, l_index, i_index, m_index]:.5f}",
                                     f"{lut.ratios['vgs'][c, t, l_index, i_index]:.4f}"])
    _write(path, header, rows)
    return path


def _write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def _panels(plt, count):
    figure, axes = plt.subplots(1, count, figsize=(4.2 * count, 3.8), squeeze=False, sharey=True)
    return figure, axes[0]


def _finish(plt, figure, axes, xlabel, ylabel, path):
    for axis in axes:
        axis.set_xlabel(xlabel)
        axis.grid(True, which="major", alpha=0.3)
    axes[0].set_ylabel(ylabel)
    axes[-1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def plots(lut, folder, unit=7.0):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    vds = int(np.argmin(abs(lut.vds - SUMMARY_VDS)))
    widths = list(lut.widths)
    width = widths.index(unit) if unit in widths else len(widths) - 1
    temp = lut.temps.index(27.0) if 27.0 in lut.temps else 0

    figure, axes = _panels(plt, len(lut.corners))
    for c, corner in enumerate(lut.corners):
        for l_index, length in enumerate(lut.lengths):
            current = lut.tables["id"][c, temp, width, l_index, vds]
            gm = lut.tables["gm"][c, temp, width, l_index, vds]
            keep = current > 1e-12 * lut.widths[width]
            axes[c].semilogx(current[keep] / lut.widths[width], gm[keep] / current[keep], label=f"L {length:g} um")
        axes[c].set_title(f"{lut.device} {corner} {lut.temps[temp]:g} C, W {lut.widths[width]:g} um, "
                          f"VDS {lut.vds[vds]:g} V", fontsize=8)
    written = [_finish(plt, figure, axes, "ID/W (A/um)", "gm/ID (1/V)", folder / f"{lut.device}_gmid.png")]

    if "sigma" in lut.mismatch:
        widths = [float(value) for value in lut.mismatch["widths"]]
        lengths = [float(value) for value in lut.mismatch["lengths"]]
        figure, axes = _panels(plt, len(widths))
        for w_index, value in enumerate(widths):
            for l_index, length in enumerate(lengths):
                mean = lut.mismatch["mean"][0, temp, w_index, l_index]
                sigma = lut.mismatch["sigma"][0, temp, w_index, l_index]
                axes[w_index].semilogx(mean, 100 * sigma, label=f"L {length:g} um")
            axes[w_index].set_title(f"{lut.device} {lut.corners[0]}_mm {lut.temps[temp]:g} C, W {value:g} um, "
                                    f"{int(lut.mismatch['count'])} samples", fontsize=8)
        written.append(_finish(plt, figure, axes, "ID (A)", "sigma(ID)/ID (%)", folder / f"{lut.device}_sigma.png"))
    return written


def write_all(path):
    lut = Lut.read(path)
    folder = Path(path).parent
    written = [folder / f"{lut.device}_summary.csv"]
    summary(lut, written[0])
    ratio_path = ratios(lut, folder / f"{lut.device}_ratio.csv")
    if ratio_path:
        written.append(ratio_path)
    written += plots(lut, folder)
    return written


def unit_table(lut, width, length, current, vds=SUMMARY_VDS):
    """Lines of the unit cell's figures at every point, as printed by witradix lut."""
    lines = [f"{lut.device} W {width:g} um, L {length:g} um at {current * 1e6:g} uA, VDS {vds:g} V",
             f"{'point':<12} {'VGS (V)':>8} {'gm/ID (1/V)':>12} {'sigma (%)':>10} {'noise (pA/rtHz)':>16} "
             f"{'noise/2qI':>10} {'m-cell ratios':>14}"]
    for corner, temp in lut.points:
        point = lut.op(corner, temp, width, length, vds, current=current)
        try:
            sigma = f"{100 * lut.sigma(corner, temp, width, length, current):.2f}"
        except LutError:
            sigma = "-"
        try:
            ratios = " ".join(f"{lut.ratio(corner, temp, length, current, int(cells), unit=width):.4f}"
                              for cells in lut.ratios["cells"])
        except (LutError, KeyError):
            ratios = "-"
        shot = 2 * 1.602176634e-19 * point.id
        lines.append(f"{corner + ' ' + f'{temp:g} C':<12} {point.vgs:>8.4f} {point.gm_id:>12.2f} {sigma:>10} "
                     f"{point.noise * 1e12:>16.4f} {point.noise ** 2 / shot:>10.3f} {ratios:>14}")
    return lines
