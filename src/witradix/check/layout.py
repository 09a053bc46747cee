from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from witradix.layout import tech as t


class LayoutCheckError(Exception):
    """The check could not run: a missing or unreadable GDS, or a cell that isn't there."""


@dataclass
class Gate:
    box: kdb.Box
    dummy: bool


@dataclass
class Result:
    cell: str
    gates: int = 0
    dummies: int = 0
    ring: bool = False
    sides: dict = field(default_factory=dict)    # side -> real gates with no dummy beyond them
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        out = [f"cell {self.cell}: {self.gates} gates, {self.dummies} of them dummies"]
        out.append(f"guard ring: {'closed p-tap ring around every gate' if self.ring else 'missing'}")
        for side in ("left", "right", "bottom", "top"):
            bare = self.sides.get(side)
            if bare is None:
                continue
            out.append(f"dummies {side}: {'every real gate covered' if bare == 0 else f'{bare} real gates uncovered'}")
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
        terminals = []
        for point in (kdb.Point(centre.x, box.top + step), kdb.Point(centre.x, box.bottom - step),
                      kdb.Point(box.left - step, centre.y), kdb.Point(box.right + step, centre.y)):
            net = net_at("sd", point)
            if net is not None:
                terminals.append(net)
        if len(terminals) < 2:
            raise LayoutCheckError(f"gate at {box} has {len(terminals)} source/drain terminals")
        nets = [gate_net] + terminals
        dummy = ring_net is not None and all(net == ring_net for net in nets)
        found.append(Gate(box, dummy))
    result.gates = len(found)
    result.dummies = sum(g.dummy for g in found)
    real = [g for g in found if not g.dummy]
    dummies = [g for g in found if g.dummy]
    if not real:
        result.problems.append("every gate is a dummy")
        return result
    if not result.ring:
        return result

    def overlaps(a1, a2, b1, b2):
        return min(a2, b2) > max(a1, b1)

    def same_row(a, b):
        return overlaps(a.box.bottom, a.box.top, b.box.bottom, b.box.top)

    def same_column(a, b):
        return overlaps(a.box.left, a.box.right, b.box.left, b.box.right)

    # the outermost real gate of each row and column must have a dummy beyond it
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
    return result
