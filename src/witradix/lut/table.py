import bisect
import math
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from witradix.lut.build import FORMAT
from witradix.lut.decks import QUANTITIES
from witradix.lut.kit import within

# scale with the width; the rest do not
EXTENSIVE = ("id", "gm", "gds", "cgg", "noise_power")
LOGARITHMIC = ("id", "gm", "gds")


class LutError(ValueError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    vgs: float
    id: float
    gm: float
    gds: float
    cgg: float
    vth: float
    vdsat: float
    drain_noise: float | None = None  # A/rtHz at the table's frequency
    vsb: float | None = None  # V, where the point was read from the body tables
    plain: object = field(default=None, repr=False, compare=False)

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def noise(self):
        """Drain current noise density at the table's frequency, A/rtHz. The body sweep runs no .noise, so a point
        read at a VSB takes the noise of the plain tables at the same drain current and VDS."""
        if self.drain_noise is not None:
            return self.drain_noise
        if self.plain is None:
            raise LutError("this operating point carries no noise")
        return self.plain().noise


def _weights(value, axis, what, log=False):
    """Neighbours of value on a sorted axis and their linear weights; never outside the axis."""
    # plain floats, since the sizing calls this thousands of times on axes of a few points
    axis = np.asarray(axis, dtype=float).tolist()
    value = float(value)
    for index, item in enumerate(axis):
        if abs(item - value) <= 1e-12 + 1e-9 * abs(value):
            return [(index, 1.0)]
    if not axis[0] < value < axis[-1]:
        raise LutError(f"{what} = {value:g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
    upper = bisect.bisect_left(axis, value)
    low, high, point = axis[upper - 1], axis[upper], value
    if log:
        low, high, point = math.log(low), math.log(high), math.log(point)
    fraction = (point - low) / (high - low)
    return [(upper - 1, 1.0 - fraction), (upper, fraction)]


class Lut:
    def __init__(self, data, path="tables"):
        self.path = str(path)
        self._width_bins = {}
        try:
            if str(data["format"]) != FORMAT:
                raise LutError(f"{self.path}: format {data['format']} is not {FORMAT}")
            self.device = str(data["device"])
            self.corners = [str(corner) for corner in data["corners"]]
            self.temps = [float(temp) for temp in data["temps"]]
            self.widths = np.array(data["widths"], dtype=float)
            self.lengths = np.array(data["lengths"], dtype=float)
            self.vds = np.array(data["vds"], dtype=float)
            self.vgs = np.array(data["vgs"], dtype=float)
            self.noise_vgs = np.array(data["noise_vgs"], dtype=float)
            self.frequency = float(data["frequency"])
            self.bins = np.array(data["bins"], dtype=int)
            self.bin_edges = np.array(data["bin_edges"], dtype=float)
            self.tables = {name: np.array(data[name], dtype=float) for name in QUANTITIES}
            self.noise = np.array(data["noise"], dtype=float)
            self.converged = np.array(data["converged"], dtype=bool)
            self.mismatch = {key[9:]: np.array(data[key]) for key in data if key.startswith("mismatch_")}
            self.ratios = {key[6:]: np.array(data[key]) for key in data if key.startswith("ratio_")}
            if "ratio" in data:
                self.ratios["table"] = np.array(data["ratio"], dtype=float)
            self.body = None
            if "body_vsb" in data:
                self.body = {name: np.array(data[f"body_{name}"], dtype=float) for name in
                             ("widths", "lengths", "vsb", *QUANTITIES)}
                self.body["converged"] = np.array(data["body_converged"], dtype=bool)
        except KeyError as error:
            raise LutError(f"{self.path}: no {error.args[0]} in the tables") from None
        shape = (len(self.corners), len(self.temps), len(self.widths), len(self.lengths), len(self.vds))
        if self.converged.shape != shape[:4]:
            raise LutError(f"{self.path}: converged has shape {self.converged.shape}, not {shape[:4]}")
        for name, table in [*self.tables.items(), ("noise", self.noise)]:
            columns = len(self.noise_vgs) if name == "noise" else len(self.vgs)
            if table.shape != shape + (columns,):
                raise LutError(f"{self.path}: {name} has shape {table.shape}, not {shape + (columns,)}")
            if not np.all(np.isfinite(table[self.converged])):
                raise LutError(f"{self.path}: {name} holds a value that is not a finite number")
        if self.body is not None:
            shape = (len(self.corners), len(self.temps), len(self.body["widths"]), len(self.body["lengths"]))
            if self.body["converged"].shape != shape:
                raise LutError(f"{self.path}: body_converged has shape {self.body['converged'].shape}, not {shape}")
            shape += (len(self.body["vsb"]), len(self.vds), len(self.vgs))
            for name in QUANTITIES:
                table = self.body[name]
                if table.shape != shape:
                    raise LutError(f"{self.path}: body_{name} has shape {table.shape}, not {shape}")
                if not np.all(np.isfinite(table[self.body["converged"]])):
                    raise LutError(f"{self.path}: body_{name} holds a value that is not a finite number")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise LutError(f"{path}: no such tables; build them with witradix lut")
        try:
            with np.load(path, allow_pickle=False) as data:
                return cls({key: data[key] for key in data.files}, path)
        except LutError:
            raise
        except (OSError, ValueError, zipfile.BadZipFile) as error:
            raise LutError(f"{path}: not a table file ({error})") from None

    @property
    def points(self):
        return [(corner, temp) for corner in self.corners for temp in self.temps]

    def _point(self, corner, temp):
        if corner not in self.corners:
            raise LutError(f"{self.path}: no corner {corner} (tables hold {', '.join(self.corners)})")
        matches = [index for index, value in enumerate(self.temps) if abs(value - temp) < 1e-9]
        if not matches:
            raise LutError(f"{self.path}: no temperature {temp:g} C (tables hold "
                           f"{', '.join(f'{value:g}' for value in self.temps)})")
        return self.corners.index(corner), matches[0]

    def width_bin(self, width):
        if width not in self._width_bins:
            found = [(float(low), float(high)) for _, _, _, low, high in self.bin_edges if within(width, low, high)]
            if not found:
                raise LutError(f"{self.device}: W = {width:g} um lies in no width bin")
            self._width_bins[width] = found[0]
        return self._width_bins[width]

    def bin(self, width, length):
        """Model bin of a tabulated width and length, as ngspice chose it."""
        for row, tabulated in enumerate(self.widths):
            if np.isclose(tabulated, width):
                for column, value in enumerate(self.lengths):
                    if np.isclose(value, length):
                        return int(self.bins[row, column])
        raise LutError(f"{self.device}: W = {width:g} um, L = {length:g} um is not a tabulated geometry")

    def _width_weights(self, width, widths):
        neighbours = _weights(width, widths, "W")
        own = self.width_bin(width)
        for index, _ in neighbours:
            if self.width_bin(widths[index]) != own:
                raise LutError(f"{self.device}: W = {width:g} um would be interpolated from W = "
                               f"{widths[index]:g} um across a model width bin ({own[0]:g} to {own[1]:g} um); "
                               "the kit does not scale across bins")
        return neighbours

    def op(self, corner, temp, width, length, vds, *, vgs=None, gm_id=None, current=None, vsb=None):
        """Operating point from exactly one of vgs, gm_id and current (A), interpolated in gm/ID, L, VDS and
        W within its bin. With vsb (V) it is read from the body tables, linearly in VSB."""
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("current", current)) if value is not None]
        if len(given) != 1:
            raise LutError("give exactly one of vgs, gm_id and current")
        c, t = self._point(corner, temp)
        if vsb is None:
            widths, lengths, converged, tables = self.widths, self.lengths, self.converged, self.tables
            slices = [(None, 1.0)]
        else:
            if self.body is None:
                raise LutError(f"{self.path}: no body tables for {self.device}; build them again with witradix lut")
            widths, lengths, converged = self.body["widths"], self.body["lengths"], self.body["converged"]
            tables = {name: self.body[name] for name in QUANTITIES}
            slices = _weights(vsb, self.body["vsb"], "VSB")
        density = None if current is None else current / width
        total = {}
        for w_index, w_weight in self._width_weights(width, widths):
            tabulated = widths[w_index]
            for l_index, l_weight in _weights(length, lengths, "L", log=True):
                if not converged[c, t, w_index, l_index]:
                    raise LutError(f"{self.device}: the kit's model did not converge for W = {tabulated:g} um, "
                                   f"L = {lengths[l_index]:g} um at {corner} {temp:g} C")
                for b_index, b_weight in slices:
                    for d_index, d_weight in _weights(vds, self.vds, "VDS"):
                        place = (c, t, w_index, l_index) if b_index is None else (c, t, w_index, l_index, b_index)
                        curves = {name: table[place + (d_index,)] for name, table in tables.items()}
                        noise = None if b_index is not None else self.noise[c, t, w_index, l_index, d_index]
                        where = f"{corner} {temp:g} C, W = {tabulated:g} um, L = {lengths[l_index]:g} um, " \
                                f"VDS = {self.vds[d_index]:g} V"
                        if b_index is not None:
                            where += f", VSB = {self.body['vsb'][b_index]:g} V"
                        bias = vgs
                        if gm_id is not None:
                            bias = self._vgs_at_gm_id(curves, gm_id, where)
                        elif density is not None:
                            bias = self._vgs_at_current(curves["id"], density * tabulated, where)
                        values = self._at(curves, noise, bias, where)
                        weight = w_weight * l_weight * b_weight * d_weight
                        for name, value in values.items():
                            if name in EXTENSIVE:
                                value = value / tabulated
                            total[name] = total.get(name, 0.0) + weight * value
        for name in EXTENSIVE:
            if name in total:
                total[name] *= width
        values = {name: float(value) for name, value in total.items()}
        if vsb is None:
            return OperatingPoint(drain_noise=float(np.sqrt(values.pop("noise_power"))), **values)

        def plain():
            return self.op(corner, temp, width, length, vds, current=values["id"])

        return OperatingPoint(vsb=float(vsb), plain=plain, **values)

    def _at(self, curves, noise, vgs, where):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise LutError(f"VGS = {vgs:g} V lies outside the sweep at {where}")
        values = {}
        if noise is not None:
            if not self.noise_vgs[0] <= vgs <= self.noise_vgs[-1]:
                raise LutError(f"VGS = {vgs:g} V lies outside the noise grid ({self.noise_vgs[0]:g} to "
                               f"{self.noise_vgs[-1]:g} V) at {where}")
            values["noise_power"] = float(np.exp(np.interp(vgs, self.noise_vgs, np.log(np.maximum(noise, 1e-30) ** 2))))
        for name, curve in curves.items():
            # current, its derivatives and noise are close to exponential in VGS below threshold
            if name in LOGARITHMIC:
                values[name] = float(np.exp(np.interp(vgs, self.vgs, np.log(np.maximum(curve, 1e-30)))))
            else:
                values[name] = float(np.interp(vgs, self.vgs, curve))
        values["vgs"] = vgs
        return values

    def _vgs_at_gm_id(self, curves, gm_id, where):
        ratio = curves["gm"] / np.maximum(curves["id"], 1e-30)
        # above the peak gm/ID falls with VGS; below it leakage makes it meaningless
        peak = int(np.argmax(ratio))
        branch = ratio[peak:]
        if gm_id > branch[0]:
            raise LutError(f"gm/ID = {gm_id:g} /V exceeds the largest in the table ({branch[0]:.3g} /V) at {where}")
        if gm_id < branch[-1]:
            raise LutError(f"gm/ID = {gm_id:g} /V is below the sweep's least ({branch[-1]:.3g} /V) at {where}")
        if np.any(np.diff(branch) > 0):
            raise LutError(f"gm/ID does not fall steadily with VGS above its peak at {where}")
        # log of gm/ID, to match the logarithmic interpolation of gm and ID in _at
        return float(np.interp(np.log(gm_id), np.log(branch[::-1]), self.vgs[peak:][::-1]))

    def _vgs_at_current(self, current, target, where):
        if target <= 0:
            raise LutError(f"current {target:g} A is not positive")
        if not current[0] < target < current[-1]:
            raise LutError(f"ID = {target:g} A lies outside the sweep ({current[0]:.3g} to {current[-1]:.3g} A) "
                           f"at {where}")
        if np.any(np.diff(current) <= 0):
            raise LutError(f"ID does not rise steadily with VGS at {where}")
        return float(np.interp(np.log(target), np.log(current), self.vgs))

    def sigma(self, corner, temp, width, length, current):
        """sigma(ID)/ID of one device at drain current current (A), from the mismatch corner of corner."""
        if "sigma" not in self.mismatch:
            raise LutError(f"{self.path}: no mismatch tables for {self.device}")
        c, t = self._point(corner, temp)
        widths = np.array(self.mismatch["widths"], dtype=float)
        lengths = np.array(self.mismatch["lengths"], dtype=float)
        total = 0.0
        for w_index, w_weight in self._width_weights(width, widths):
            for l_index, l_weight in _weights(length, lengths, "L", log=True):
                mean = self.mismatch["mean"][c, t, w_index, l_index]
                sigma = self.mismatch["sigma"][c, t, w_index, l_index]
                where = f"{corner}_mm {temp:g} C, W = {widths[w_index]:g} um, L = {lengths[l_index]:g} um"
                target = current / width * widths[w_index]
                if not mean[0] < target < mean[-1]:
                    raise LutError(f"ID = {target:g} A lies outside the mismatch sweep ({mean[0]:.3g} to "
                                   f"{mean[-1]:.3g} A) at {where}")
                value = float(np.interp(np.log(target), np.log(mean), sigma))
                # spread falls as one over the root of the area, so interpolate the area-normalised figure
                total += w_weight * l_weight * value * np.sqrt(widths[w_index] * lengths[l_index])
        return float(total / np.sqrt(width * length))

    def ratio(self, corner, temp, length, current, cells, unit=None):
        """Current of a cell of cells unit widths over cells times that of a unit, at the gate voltage that a
        unit fed current (A) sets."""
        if "table" not in self.ratios:
            raise LutError(f"{self.path}: no ratio tables for {self.device}")
        c, t = self._point(corner, temp)
        if unit is not None and not np.isclose(unit, float(self.ratios["unit"])):
            raise LutError(f"ratios are tabulated for a unit of W = {float(self.ratios['unit']):g} um, "
                           f"not {unit:g} um")
        counts = [int(value) for value in self.ratios["cells"]]
        if cells not in counts:
            raise LutError(f"no ratio for cells of {cells} units (tables hold {counts})")
        total = 0.0
        for l_index, l_weight in _weights(length, self.ratios["lengths"], "L", log=True):
            for i_index, i_weight in _weights(current, self.ratios["currents"], "unit current", log=True):
                total += l_weight * i_weight * self.ratios["table"][c, t, l_index, i_index, counts.index(cells)]
        return float(total)
