import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from witradix import redundancy
from witradix.layout import array

BOLTZMANN_OVER_Q = 8.617333e-5   # V/K
STRIP_OVERHANG = 0.2             # um of vss strip beyond the dummy zone on each side, into the ring


class StripError(ValueError):
    pass


def sheet_resistance(kit="sky130A", root=None):
    """met1 sheet resistance in ohm per square, from the kit's Magic technology file."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise StripError("PDK_ROOT is not set, so the kit's Magic technology file can't be found")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.tech"
    if not path.is_file():
        raise StripError(f"no Magic technology file at {path}")
    found = re.search(r"^\s*resist\s+\(allm1\)/metal1\s+(\d+(?:\.\d+)?)", path.read_text(), re.MULTILINE)
    if found is None:
        raise StripError(f"{path} gives no sheet resistance of metal1")
    return float(found.group(1)) / 1000


# STRIP MODEL

def row_rises(plan, currents, sheet):
    """Source voltage of every real device above the ring, as {(row index, island index): V}.

    Each row pair's vss strip is a met1 line of the generator's width from ring to ring, fed at each island by
    the currents of its devices (currents maps m to A of one device) and held at 0 V at both ends."""
    width = 2 * array.STRIP_M1
    left, right = plan.inner[0] - STRIP_OVERHANG, plan.inner[1] + STRIP_OVERHANG
    rises = {}
    for row_index, row in enumerate(plan.rows):
        taps = []
        for island_index, ((x1, x2), island) in enumerate(zip(row.x, row.islands)):
            real = sum(device.drain != array.DUMMY for device in island)
            if real:
                taps.append((island_index, (x1 + x2) / 2, real * currents[row.m]))
        if not taps:
            continue
        positions = [left] + [x for _, x, _ in taps] + [right]
        resistances = [sheet * (b - a) / width for a, b in zip(positions, positions[1:])]
        if min(resistances) <= 0:
            raise StripError(f"row pair {row_index} has islands outside its strip or on top of each other")
        count = len(taps)
        matrix = np.zeros((count, count))
        for k, ohms in enumerate(resistances):
            lower, upper = k - 1, k
            if lower >= 0:
                matrix[lower, lower] += 1 / ohms
            if upper < count:
                matrix[upper, upper] += 1 / ohms
            if lower >= 0 and upper < count:
                matrix[lower, upper] -= 1 / ohms
                matrix[upper, lower] -= 1 / ohms
        volts = np.linalg.solve(matrix, np.array([current for _, _, current in taps]))
        for (island_index, _, _), value in zip(taps, volts):
            rises[(row_index, island_index)] = float(value)
    return rises


def net_errors(plan, rises, temp):
    """Relative current change of every net, units-weighted, as {net: (mean rise in V, change)}.

    A source rise of dV takes exp(-dV / UT) off a device in weak inversion, the largest share it can take at
    any inversion level, so the change is an upper bound."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    sums = {}
    for (row_index, island_index), rise in rises.items():
        row = plan.rows[row_index]
        for device in row.islands[island_index]:
            if device.drain == array.DUMMY:
                continue
            weight, total, change = sums.get(device.drain, (0, 0.0, 0.0))
            sums[device.drain] = (weight + row.m, total + row.m * rise,
                                  change + row.m * (math.exp(-rise / thermal) - 1))
    return {net: (total / weight, change / weight) for net, (weight, total, change) in sums.items()}


# CHECK

@dataclass
class Row:
    net: str
    units: int
    rise: float              # V, mean source rise
    change: float            # relative to the reference group's
    shift: float             # single-unit currents
    left: float              # constraint (4) margin left after the shift, single-unit currents


@dataclass
class Result:
    sheet: float
    width: float
    length: float
    rows: dict = field(default_factory=dict)      # point name -> [Row]
    worst: tuple = ("", None)                      # (point name, Row) with the least margin left

    @property
    def passed(self):
        return self.worst[1] is not None and self.worst[1].left >= 0

    def lines(self):
        point, least = self.worst
        out = [f"vss strips: met1 {self.sheet * 1000:g} mohm/sq, {self.width:.3f} um wide, {self.length:.1f} um "
               "ring to ring; the ring is taken as ideal"]
        out.append(f"at {point}, the point with the least margin left")
        out.append(f"{'net':<7}{'units':>7}{'rise mV':>9}{'change %':>10}{'shift':>9}{'left':>9}")
        for row in self.rows.get(point, []):
            out.append(f"{row.net:<7}{row.units:>7}{row.rise * 1e3:>9.3f}{row.change * 100:>10.3f}"
                       f"{row.shift:>9.3f}{row.left:>9.3f}")
        if least is not None and least.left < 0:
            out.append(f"fail: {least.net} at {point}: the strips shift it {least.shift:+.3f} single units, "
                       f"{-least.left:.3f} past the margin of constraint (4)")
        out.append(f"STRIPS {'PASS' if self.passed else 'FAIL'}")
        return out


def check(plan, design, unit_currents, temps, sheet):
    """Constraint (4) with each source shifted by the drop along its strips, at every point.

    unit_currents and temps map a point name to A of one single unit and to C; design is the committed
    redundancy design, whose sources and point names must match the plan's nets."""
    names = [point.name for point in design.points]
    if not names or set(names) - set(unit_currents) or set(names) - set(temps):
        raise StripError("the design's points have no unit current or temperature")
    result = Result(sheet, 2 * array.STRIP_M1, plan.inner[1] - plan.inner[0] + 2 * STRIP_OVERHANG)
    for point in design.points:
        currents = {cell.units: unit_currents[point.name] * cell.units * design.ratio(cell, point)
                    for cell in design.types}
        errors = net_errors(plan, row_rises(plan, currents, sheet), temps[point.name])
        if array.REF_DRAIN not in errors:
            raise StripError("the floor plan holds no reference device")
        reference = errors[array.REF_DRAIN][1]
        margins = redundancy.margins(design, point)
        rows = []
        below = 0.0
        for source, current, (slack, required) in zip(design.sources, design.currents(point), margins):
            net = f"src{source.index}"
            if net not in errors:
                raise StripError(f"the floor plan holds no device of {net}")
            rise, change = errors[net]
            change = (1 + change) / (1 + reference) - 1
            shift = current * change
            rows.append(Row(net, source.units, rise, change, shift, slack - required - (shift - below)))
            below += shift
        rows.append(Row(array.REF_DRAIN, 0, errors[array.REF_DRAIN][0], 0.0, 0.0, math.inf))
        result.rows[point.name] = rows
        least = min(rows, key=lambda row: row.left)
        if result.worst[1] is None or least.left < result.worst[1].left:
            result.worst = (point.name, least)
    return result
