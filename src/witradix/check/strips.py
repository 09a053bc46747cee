import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from witradix import redundancy
from witradix.layout import array

BOLTZMANN_OVER_Q = 8.617333e-5   # V/K


class StripError(ValueError):
    pass


def sheet_resistance(layer, kit="sky130A", root=None):
    """Sheet resistance of metal layer 1 to 5 in ohm per square, from the kit's Magic technology file."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise StripError("PDK_ROOT is not set, so the kit's Magic technology file can't be found")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.tech"
    if not path.is_file():
        raise StripError(f"no Magic technology file at {path}")
    found = re.search(rf"^\s*resist\s+\(allm{layer}\)/metal{layer}\s+(\d+(?:\.\d+)?)", path.read_text(),
                      re.MULTILINE)
    if found is None:
        raise StripError(f"{path} gives no sheet resistance of metal{layer}")
    return float(found.group(1)) / 1000


# STRIP MODEL

def ladder(positions, sheet, width, feeds, what):
    """Node voltages of a line held at 0 V at its two ends and fed with currents at the inner positions."""
    resistances = [sheet * (b - a) / width for a, b in zip(positions, positions[1:])]
    if min(resistances) <= 0:
        raise StripError(f"{what} has feeds outside it or on top of each other")
    count = len(feeds)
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
    volts = np.linalg.solve(matrix, np.array(feeds, dtype=float))
    ends = (volts[0] / resistances[0], volts[-1] / resistances[-1])
    return volts, ends


def row_rises(plan, currents, sheets, straps=None):
    """Source voltage of every real device above the array's vss, as {(row index, island index): V}.

    Each row pair's vss strip is a met1 line of the generator's width from ring to ring, fed at each island by
    the currents of its devices (currents maps m to A of one device). sheets gives ohm per square of the
    "strip" and of the "strap" (met4 and met5 in parallel). With straps, a (left box, right box) pair, the
    strips end on the straps, which are held at 0 V at their top and bottom ends; without, the strips end on an
    ideal ring."""
    width = 2 * array.STRIP_M1
    left, right = plan.inner[0] - array.STRIP_OVERHANG, plan.inner[1] + array.STRIP_OVERHANG
    strips = {}
    for row_index, row in enumerate(plan.rows):
        taps = []
        for island_index, ((x1, x2), island) in enumerate(zip(row.x, row.islands)):
            real = sum(device.drain != array.DUMMY for device in island)
            if real:
                taps.append((island_index, (x1 + x2) / 2, real * currents[row.m]))
        if taps:
            volts, ends = ladder([left] + [x for _, x, _ in taps] + [right], sheets["strip"], width,
                                 [current for _, _, current in taps], f"the strip of row pair {row_index}")
            strips[row_index] = (taps, volts, ends)

    sides = {row_index: (0.0, 0.0) for row_index in strips}
    if straps is not None and strips:
        order = sorted(strips, key=lambda index: plan.rows[index].y)
        ys = [plan.rows[index].y + plan.island_height / 2 for index in order]
        held = [[], []]
        for side, strap in enumerate(straps):
            feeds = [strips[index][2][side] for index in order]
            volts, _ = ladder([strap[1]] + ys + [strap[3]], sheets["strap"], strap[2] - strap[0], feeds,
                              f"the {('left', 'right')[side]} strap")
            held[side] = volts
        sides = {index: (held[0][k], held[1][k]) for k, index in enumerate(order)}

    rises = {}
    for row_index, (taps, volts, _) in strips.items():
        low, high = sides[row_index]
        for (island_index, x, _), value in zip(taps, volts):
            rises[(row_index, island_index)] = float(value + low + (high - low) * (x - left) / (right - left))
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
    sheets: dict             # "strip" and "strap" -> ohm per square
    length: float            # um of each strip, ring to ring
    straps: tuple = None     # (left, right) met4 boxes, or None for an ideal ring
    rows: dict = field(default_factory=dict)      # point name -> [Row]
    worst: tuple = ("", None)                      # (point name, Row) with the least margin left

    @property
    def passed(self):
        return self.worst[1] is not None and self.worst[1].left >= 0

    def lines(self):
        point, least = self.worst
        out = [f"vss strips: met1 {self.sheets['strip'] * 1000:g} mohm/sq, {2 * array.STRIP_M1:.3f} um wide, "
               f"{self.length:.1f} um ring to ring"]
        if self.straps is None:
            out.append("the strips end on an ideal ring")
        else:
            strap = self.straps[0]
            out.append(f"vss straps: met4 and met5, {self.sheets['strap'] * 1000:.3g} mohm/sq together, "
                       f"{strap[2] - strap[0]:.2f} um wide, "
                       f"{strap[3] - strap[1]:.1f} um long, held at their top and bottom ends")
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


def check(plan, design, unit_currents, temps, sheets, straps=None):
    """Constraint (4) with each source shifted by the drop along its strips, at every point.

    unit_currents and temps map a point name to A of one single unit and to C; design is the committed
    redundancy design, whose sources and point names must match the plan's nets. sheets and straps are those
    of row_rises."""
    names = [point.name for point in design.points]
    if not names or set(names) - set(unit_currents) or set(names) - set(temps):
        raise StripError("the design's points have no unit current or temperature")
    result = Result(sheets, plan.inner[1] - plan.inner[0] + 2 * array.STRIP_OVERHANG, straps)
    for point in design.points:
        currents = {cell.units: unit_currents[point.name] * cell.units * design.ratio(cell, point)
                    for cell in design.types}
        errors = net_errors(plan, row_rises(plan, currents, sheets, straps), temps[point.name])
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


def check_sizes(sizes, root=None):
    """The check of the array that the committed sizes give, with its straps and the kit's sheets."""
    from witradix.layout.build import array_spec, committed_design, read_committed

    committed, spec = read_committed(sizes, root)
    layout = array_spec(committed)
    plan = array.frame(layout)
    straps = array.strap_boxes(plan, layout.unit_width)
    sheets = {"strip": sheet_resistance(1, spec.kit),
              "strap": 1 / (1 / sheet_resistance(4, spec.kit) + 1 / sheet_resistance(5, spec.kit))}
    return check(plan, committed_design(committed, spec), committed.array.unit_currents,
                 {point.name: point.temp for point in spec.points}, sheets, (straps["left"], straps["right"]))
