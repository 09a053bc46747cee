import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from statistics import median_low

import klayout.db as kdb

from witradix.layout import tech as t
from witradix.layout.array import REF_DRAIN, net_order

# The odd device of a net shares the first pair outside the reference group, which puts src0 of
# dac10_trial 2.5 columns from the centre, so the bound is 3 unit pitches and not 2.
CENTROID_BOUND = 3.0
SOURCE_PORT = re.compile(rf"src\d+|{REF_DRAIN}")


class LayoutCheckError(Exception):
    """The check could not run: a missing or unreadable GDS, or a cell that isn't there."""


@dataclass
class Gate:
    box: kdb.Box
    dummy: bool
    width: int = 0                               # channel width, dbu
    terminals: list = field(default_factory=list)


@dataclass
class Centroid:
    net: str
    devices: int
    units: int
    dx: float                                    # unit pitches from the array centre
    dy: float

    @property
    def distance(self):
        return math.hypot(self.dx, self.dy)


@dataclass
class Result:
    cell: str
    gates: int = 0
    dummies: int = 0
    ring: bool = False
    sides: dict = field(default_factory=dict)    # side -> real gates with no dummy beyond them
    centroids: list = field(default_factory=list)
    pitch: tuple = (0.0, 0.0)                    # unit pitch in x and y, um
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    @property
    def worst(self):
        return worst(self.centroids)

    def lines(self):
        out = [f"cell {self.cell}: {self.gates} gates, {self.dummies} of them dummies"]
        out.append(f"guard ring: {'closed p-tap ring around every gate' if self.ring else 'missing'}")
        for side in ("left", "right", "bottom", "top"):
            bare = self.sides.get(side)
            if bare is None:
                continue
            out.append(f"dummies {side}: {'every real gate covered' if bare == 0 else f'{bare} real gates uncovered'}")
        if self.centroids:
            out.append(f"centroids in unit pitches of {self.pitch[0]:.3f} um (x) and {self.pitch[1]:.3f} um (y) "
                       f"from the array centre, bound {CENTROID_BOUND:g}")
            out.append(f"{'net':<8}{'devices':>8}{'units':>8}{'dx':>9}{'dy':>9}{'distance':>10}")
            for c in self.centroids:
                out.append(f"{c.net:<8}{c.devices:>8}{c.units:>8}{c.dx:>9.3f}{c.dy:>9.3f}{c.distance:>10.3f}")
            out.append(f"worst centroid: {self.worst.net}, {self.worst.distance:.3f} unit pitches")
        out.extend(f"fail: {problem}" for problem in self.problems)
        out.append(f"LAYOUT CHECK {'PASS' if self.passed else 'FAIL'} {self.cell}")
        return out


CONDUCTORS = ["sd", "tap", "poly", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
STACK = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
         ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4")]


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path} can't be read as GDS: {error}") from error
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutCheckError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutCheckError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def check(path, cell_name=None):
    layout, top = load(path, cell_name)
    result = Result(top.name)
    layout.flatten(top.cell_index(), -1, True)

    # CONNECTIVITY
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    drawn = {
        "diff": t.DIFF, "tap": t.TAP, "poly": t.POLY, "psdm": t.PSDM, "licon": t.LICON, "li1": t.LI1,
        "mcon": t.MCON, "met1": t.MET1, "via1": t.VIA1, "met2": t.MET2, "via2": t.VIA2, "met3": t.MET3,
        "via3": t.VIA3, "met4": t.MET4,
    }
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in drawn.items()}
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    def flat(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*drawn[name]))).merged()

    tap = flat("tap")
    psdm = flat("psdm")
    gates = (flat("diff") & flat("poly")).merged()
    if gates.is_empty():
        raise LayoutCheckError(f"{top.name} has no transistor gates")

    def net_at(name, point):
        net = l2n.probe_net(layers[name], point)
        return None if net is None else net.cluster_id

    # RING
    # The ring is drawn as a rectangle, so its filled outline must be its bounding box. A gap
    # lets the outline bend inwards, and a tap row behind the gap can't stand in for the ring.
    ring_net = None
    for polygon in tap.each():
        if not polygon.holes():
            continue
        outline = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
        if not (kdb.Region(polygon.bbox()) - outline).is_empty():
            continue
        inside = kdb.Region()
        for hole in range(polygon.holes()):
            inside.insert(kdb.Polygon(list(polygon.each_point_hole(hole))))
        if not (gates - inside).is_empty():
            continue
        if not (kdb.Region(polygon) - psdm).is_empty():
            result.problems.append("the tap ring around the gates is not p-type (psdm does not cover it)")
            continue
        result.ring = True
        ring_net = net_at("tap", next(iter(polygon.each_point_hull())))
        break
    if not result.ring:
        result.problems.append("no closed p-tap guard ring holds every gate")

    # DUMMIES
    found = []
    step = 10                                    # 10 nm past the gate edge, inside the S/D diffusion
    for gate_polygon in gates.each():
        box = gate_polygon.bbox()
        centre = box.center()
        gate_net = net_at("poly", centre)
        probes = {
            "top": kdb.Point(centre.x, box.top + step), "bottom": kdb.Point(centre.x, box.bottom - step),
            "left": kdb.Point(box.left - step, centre.y), "right": kdb.Point(box.right + step, centre.y),
        }
        sides = {side: net_at("sd", point) for side, point in probes.items()}
        terminals = [net for net in sides.values() if net is not None]
        if len(terminals) < 2:
            raise LayoutCheckError(f"gate at {box} has {len(terminals)} source/drain terminals")
        across = sides["top"] is not None and sides["bottom"] is not None
        along = sides["left"] is not None and sides["right"] is not None
        if across == along:
            raise LayoutCheckError(f"gate at {box} has no single channel direction")
        nets = [gate_net] + terminals
        dummy = ring_net is not None and all(net == ring_net for net in nets)
        found.append(Gate(box, dummy, box.width() if across else box.height(), terminals))
    result.gates = len(found)
    result.dummies = sum(g.dummy for g in found)
    real = [g for g in found if not g.dummy]
    dummies = [g for g in found if g.dummy]
    if not real:
        result.problems.append("every gate is a dummy")
        return result
    if result.ring:
        dummy_sides(result, real, dummies)

    # CENTROIDS
    ports = source_ports(layout, top, net_at)
    unit = unit_width(found)
    members = source_devices(found, ports, unit)
    pitch = pitches(found, unit)
    extent = gates.bbox()
    middle = ((extent.left + extent.right) / 2, (extent.bottom + extent.top) / 2)
    result.centroids = centroids(members, middle, pitch)
    result.pitch = tuple(value * layout.dbu for value in pitch)
    result.problems.extend(centroid_problems(result.centroids))
    return result


def dummy_sides(result, real, dummies):
    """The outermost real gate of each row and column must have a dummy beyond it."""

    def overlaps(a1, a2, b1, b2):
        return min(a2, b2) > max(a1, b1)

    def same_row(a, b):
        return overlaps(a.box.bottom, a.box.top, b.box.bottom, b.box.top)

    def same_column(a, b):
        return overlaps(a.box.left, a.box.right, b.box.left, b.box.right)

    rules = {
        "left": lambda g, o: same_row(g, o) and o.box.right <= g.box.left,
        "right": lambda g, o: same_row(g, o) and o.box.left >= g.box.right,
        "bottom": lambda g, o: same_column(g, o) and o.box.top <= g.box.bottom,
        "top": lambda g, o: same_column(g, o) and o.box.bottom >= g.box.top,
    }
    for side, beyond in rules.items():
        bare = 0
        for gate in real:
            if any(beyond(gate, other) for other in real):
                continue
            if not any(beyond(gate, other) for other in dummies):
                bare += 1
        result.sides[side] = bare
        if bare:
            result.problems.append(f"{bare} real gates have no dummy beyond them on the {side}")


# CENTROIDS

def source_ports(layout, top, net_at):
    """Net of every current-source port labelled on met4, as net -> port name."""
    named = {}
    for shape in top.shapes(layout.layer(*t.MET4_LABEL)).each(kdb.Shapes.STexts):
        text = shape.text
        if not SOURCE_PORT.fullmatch(text.string):
            continue
        point = kdb.Point(text.x, text.y)
        net = net_at("met4", point)
        if net is None:
            raise LayoutCheckError(f"label {text.string} at {point} is on no met4 shape")
        if named.setdefault(text.string, net) != net:
            raise LayoutCheckError(f"label {text.string} names two separate met4 nets")
    if not named:
        raise LayoutCheckError(f"{top.name} has no current-source port labelled on met4")
    ports = {}
    for name in sorted(named, key=net_order):
        net = named[name]
        if net in ports:
            raise LayoutCheckError(f"ports {ports[net]} and {name} are one net")
        ports[net] = name
    return ports


def unit_width(found):
    """Width of the narrowest real gate, which counts as one unit."""
    return min(gate.width for gate in found if not gate.dummy)


def source_devices(found, ports, unit):
    """Devices of each port as port -> [(x, y, units)], a device being a gate with a terminal on the port."""
    members = {name: [] for name in ports.values()}
    for gate in found:
        names = sorted({ports[net] for net in gate.terminals if net in ports}, key=net_order)
        if len(names) > 1:
            raise LayoutCheckError(f"gate at {gate.box} has its terminals on both {names[0]} and {names[1]}")
        if not names:
            continue
        units, rest = divmod(gate.width, unit)
        if rest:
            raise LayoutCheckError(f"gate at {gate.box} of {names[0]} is {gate.width} dbu wide, "
                                   f"not a whole number of {unit} dbu units")
        centre = gate.box.center()
        members[names[0]].append((centre.x, centre.y, units))
    return members


def gate_rows(found):
    """Gates in rows of overlapping y spans, bottom up, as (bottom, top, gates)."""
    rows = []
    for gate in sorted(found, key=lambda g: (g.box.bottom, g.box.left)):
        if rows and gate.box.bottom < rows[-1][1]:
            rows[-1][1] = max(rows[-1][1], gate.box.top)
            rows[-1][2].append(gate)
        else:
            rows.append([gate.box.bottom, gate.box.top, [gate]])
    return rows


def pitches(found, unit):
    """Unit pitch in x and y, in the units of the gate boxes.

    x is the spacing of neighbouring single-unit gates in a row. The rows of an array come in pairs
    that share a source strip, so their spacing alternates, and y is half the spacing of every
    second row.
    """
    rows = gate_rows(found)
    spacings = []
    for _, _, row in rows:
        row = sorted(row, key=lambda g: g.box.left)
        for left, right in zip(row, row[1:]):
            if left.width == unit and right.width == unit:
                spacings.append(right.box.center().x - left.box.center().x)
    if not spacings:
        raise LayoutCheckError("no two single-unit gates are neighbours in a row, so the x pitch is unknown")
    centres = [(bottom + top) / 2 for bottom, top, _ in rows]
    doubles = [upper - lower for lower, upper in zip(centres, centres[2:])]
    if not doubles:
        raise LayoutCheckError(f"{len(rows)} gate rows are too few to give the y pitch")
    return median_low(spacings), median_low(doubles) / 2


def centroids(members, centre, pitch):
    """Centroid of the units of each net, in pitches from the centre; members is net -> [(x, y, units)]."""
    if not members:
        raise LayoutCheckError("no current-source net to check")
    found = []
    for net in sorted(members, key=net_order):
        devices = members[net]
        if not devices:
            raise LayoutCheckError(f"port {net} has no device")
        units = sum(count for _, _, count in devices)
        x = sum(x * count for x, _, count in devices) / units
        y = sum(y * count for _, y, count in devices) / units
        found.append(Centroid(net, len(devices), units, (x - centre[0]) / pitch[0], (y - centre[1]) / pitch[1]))
    return found


def worst(found):
    return max(found, key=lambda c: c.distance, default=None)


def centroid_problems(found):
    return [f"{c.net} centroid is {c.distance:.2f} unit pitches from the array centre, more than {CENTROID_BOUND:g}"
            for c in found if c.distance > CENTROID_BOUND]
