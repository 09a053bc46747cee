import math
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as kdb

from witradix.layout import primitives as p
from witradix.layout.cells import new_cell
from witradix.layout import tech as t

PORTS = ("vdd", "vss", "iref", "ref_d", "vg", "vcas", "vcasf")
RESISTOR = "sky130_fd_pr__res_high_po_0p35"

CLEARANCE = 0.6             # drawn shapes to the inner edge of the guard ring
PAD = 1.0                   # met3 port pad, square
PAD_PITCH = 2.0             # a pad and the gap the block's met4 stubs need
RISER_W = 0.4               # met3
ROUTE_W = 0.3               # met2
RES_PITCH = t.RES_W + t.RES_SPACE
RES_CLEAR = 1.0             # resistor poly to nfet diffusion, over rpm.3 + rpm.6 and the nsdm
RES_WELL_CLEAR = 0.8        # resistor poly to the pfets' n-well
SMALL_GAP = 0.7             # mirror's tap strip to the reference cascode's diffusion
DIODE_GAP = 0.5             # vcas riser to the vcas diode
PFET_GAP = 0.6              # between the pfet diffusions
PFET_RISE = 1.5             # small nfets' top to the pfet diffusion
TAP_GAP = 0.2               # capacitor gate bar to the tap strip above it
TAP_W = 0.41
TAP_DIFF_GAP = 0.3          # tap strip to the next row's diffusion
NTAP_GAP = 0.45             # pfet diffusion to its n-tap strip
JOINT_W = 0.23              # met1 between two resistor heads
STUB_W = 0.23               # met1 from a pad's vias down to its net
PAD_RISE = 0.45             # mirror's top to the pad centres, so the vss vias clear the gate metal
GATE_INSET = 0.6            # capacitor diffusion's left end to the vcasf riser


def _finger(fet):
    return fet.width / fet.fingers


def _centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def _stack(cell, x, y):
    """via1 and via2 at one point, from met1 to met3."""
    p.via1(cell, x, y)
    p.via2(cell, x, y)


def _route(cell, x1, x2, y):
    p.box(cell, t.MET2, x1, y - ROUTE_W / 2, x2, y + ROUTE_W / 2)


def _strap(cell, strips, y, *more):
    """via1 on each met1 strip at height y and the met2 route that joins them and reaches the x of more."""
    xs = [_centre(strip)[0] for strip in strips]
    for x in xs:
        p.via1(cell, x, y)
    _route(cell, min(xs + list(more)), max(xs + list(more)), y)


def _riser(cell, x, y1, y2):
    p.box(cell, t.MET3, x - RISER_W / 2, y1, x + RISER_W / 2, y2)


def segments(length, longest):
    """Straight pieces of a resistor no longer than longest, all equal on the grid where a count of at most
    twice the least count allows it, else differing by one grid step."""
    steps = round(length / t.GRID)
    if steps <= 0 or abs(steps * t.GRID - length) > 1e-9:
        raise ValueError(f"resistor length {length} um is not a positive multiple of {t.GRID} um")
    least = math.ceil(length / longest - 1e-9)
    for count in range(least, 2 * least + 1):
        if steps % count == 0 and steps // count * t.GRID <= longest + 1e-9:
            return [t.snap(steps // count * t.GRID)] * count
    share, extra = divmod(steps, least)
    return [t.snap((share + (index < extra)) * t.GRID) for index in range(least)]


def _devices(committed):
    """(name, kind, Fet, count) of every transistor of the bias."""
    bias = committed.bias
    return [("Mrc", "n", committed.reference_cascode, 1), ("Mm", "n", bias.mirror, bias.mirror_count),
            ("Mpd", "p", bias.pmos_diode, 1), ("Mpm", "p", bias.pmos_mirror, 1), ("Md", "n", bias.diode, 1),
            ("Mcap", "n", committed.vcas_filter.capacitor, 1)]


def _check_devices(committed):
    for name, kind, fet, count in _devices(committed):
        if fet.device != f"{kind}fet_01v8":
            raise ValueError(f"{name} is a {fet.device}, and the bias draws it as {kind}fet_01v8")
        if fet.fingers < 1 or count < 1:
            raise ValueError(f"{name} has {fet.fingers} fingers and {count} devices")
    for name, filter_ in (("Rg", committed.gate_filter), ("Rc", committed.vcas_filter.resistor)):
        if filter_.device != RESISTOR or abs(filter_.width - t.RES_W) > 1e-9:
            raise ValueError(f"{name} is a {filter_.device} {filter_.width} um wide, and the bias draws it as "
                             f"{RESISTOR} {t.RES_W} um wide")


# DRAWING

def draw(layout, committed, name="dac10_bias"):
    _check_devices(committed)
    cell = new_cell(layout, name)
    bias = committed.bias
    mirror, reference, diode = bias.mirror, committed.reference_cascode, bias.diode
    capacitor = committed.vcas_filter.capacitor
    gate_filter, vcas_filter = committed.gate_filter, committed.vcas_filter.resistor

    # MIRROR
    mm = p.mos(cell, 0.0, 0.0, _finger(mirror), mirror.length, fingers=mirror.fingers * bias.mirror_count,
               kind="n", gate_contact="top")
    top = mm.extent[3]
    tap_x = t.snap(mm.diffusion[2] + TAP_DIFF_GAP)
    _, mirror_tap = p.tap_strip(cell, tap_x, mm.diffusion[1], tap_x + TAP_W, mm.diffusion[3], kind="p")

    # REFERENCE CASCODE AND VCAS DIODE
    mrc = p.mos(cell, t.snap(tap_x + TAP_W + SMALL_GAP), 0.0, _finger(reference), reference.length,
                fingers=reference.fingers, kind="n", gate_contact="top")
    iref_x = t.snap(_centre(mrc.drains[0])[0])
    vcas_x = iref_x + PAD_PITCH
    md_x = t.snap(max(vcas_x + DIODE_GAP, mrc.diffusion[2] + 2 * DIODE_GAP))
    md = p.mos(cell, md_x, 0.0, _finger(diode), diode.length, fingers=diode.fingers, kind="n", gate_contact="top")
    vcas_bar = (mrc.gate_metal[0], mrc.gate_metal[1], md.drains[-1][2], mrc.gate_metal[3])
    p.box(cell, t.MET1, *vcas_bar)
    for strip in md.drains:
        p.box(cell, t.MET1, strip[0], min(strip[1], vcas_bar[1]), strip[2],
              max(md.gate_metal[3], vcas_bar[3]))
    vcas_y = _centre(vcas_bar)[1]
    _stack(cell, vcas_x, vcas_y)

    # PFET PAIR
    pfet_y = t.snap_up(max(mrc.extent[3], md.extent[3]) + PFET_RISE)
    pd_fet, pm_fet = bias.pmos_diode, bias.pmos_mirror
    mpd = p.mos(cell, mrc.diffusion[0], pfet_y, _finger(pd_fet), pd_fet.length, fingers=pd_fet.fingers,
                kind="p", gate_contact="bottom")
    mpm = p.mos(cell, t.snap(mpd.diffusion[2] + PFET_GAP), pfet_y, _finger(pm_fet), pm_fet.length,
                fingers=pm_fet.fingers, kind="p", gate_contact="bottom")
    p.box(cell, t.MET1, mpd.gate_metal[2], mpd.gate_metal[1], mpm.gate_metal[0], mpd.gate_metal[3])
    for strip in mpd.drains:
        p.box(cell, t.MET1, strip[0], mpd.gate_metal[1], strip[2], strip[3])

    ref_d_x = vcas_x + PAD_PITCH
    vdd_x = ref_d_x + PAD_PITCH
    pfet_top = max(mpd.diffusion[3], mpm.diffusion[3])
    ntap_x2 = max(mpm.diffusion[2], vdd_x + 0.5)
    _, ntap = p.tap_strip(cell, mpd.diffusion[0], pfet_top + NTAP_GAP, ntap_x2, pfet_top + NTAP_GAP + TAP_W,
                          kind="n")
    for strip in mpd.sources + mpm.sources:
        p.box(cell, t.MET1, strip[0], strip[1], strip[2], ntap[3])
    well = (mpd.diffusion[0] - t.NWELL_ENC_PDIFF, mpd.diffusion[1] - t.NWELL_ENC_PDIFF,
            ntap_x2 + t.NWELL_ENC_NTAP, pfet_top + NTAP_GAP + TAP_W + t.NWELL_ENC_NTAP)
    p.box(cell, t.NWELL, *well)
    p.box(cell, t.PSDM, mpd.diffusion[0] - t.IMPLANT_ENC, pfet_y - t.IMPLANT_ENC, mpm.diffusion[2] + t.IMPLANT_ENC,
          pfet_top + t.IMPLANT_ENC)
    _stack(cell, vdd_x, _centre(ntap)[1])

    # RESISTOR BANK
    # the gate filter sits on the iref riser, the vcas filter's pieces follow it to the right
    outer = t.RES_HEAD - t.RES_SLOT_ENC
    res_top = top
    res_bottom = well[3] + RES_WELL_CLEAR
    longest = t.snap_down(res_top - res_bottom - 2 * outer)
    if gate_filter.length > longest + 1e-9:
        raise ValueError(f"gate filter resistor of {gate_filter.length} um does not fit the bank's {longest} um")
    pieces = segments(vcas_filter.length, longest)
    heads = []
    for index, length in enumerate([gate_filter.length] + pieces):
        x = iref_x + index * RES_PITCH
        heads.append(p.res_high_po(cell, x, t.snap(res_top - outer - length), length))
    bank_right = iref_x + len(pieces) * RES_PITCH + t.RES_W / 2
    bank = (iref_x - t.RES_W / 2, res_top - max(gate_filter.length, *pieces) - 2 * outer, bank_right, res_top)
    rpm_side = t.RES_RPM_W / 2 - t.RES_W / 2
    p.box(cell, t.RPM, bank[0] - rpm_side, bank[1] - t.RES_RPM_ENC, bank[2] + rpm_side, bank[3] + t.RES_RPM_ENC)
    for layer, enclosure in ((t.PSDM, t.RES_PSDM_ENC), (t.NPC, t.RES_NPC_ENC)):
        p.box(cell, layer, bank[0] - enclosure, bank[1] - enclosure, bank[2] + enclosure, bank[3] + enclosure)

    # pieces join at their tops and bottoms in turn
    for index in range(len(pieces) - 1):
        end = 1 if index % 2 == 0 else 0
        left, right = heads[1 + index][end], heads[2 + index][end]
        y1 = right[3] - JOINT_W if end else right[1]
        p.box(cell, t.MET1, left[0], y1, right[2], y1 + JOINT_W)
    iref_head, gate_head = heads[0]
    vcas_head = heads[1][0]
    vcasf_head = heads[-1][0] if len(pieces) % 2 == 0 else heads[-1][1]
    p.box(cell, t.MET1, mm.gate_metal[2], mm.gate_metal[1], gate_head[2], mm.gate_metal[3])

    # CAPACITOR
    implant_right = max(ntap_x2, mpm.diffusion[2]) + t.IMPLANT_ENC
    cap_x = t.snap_up(max(bank_right + RES_CLEAR, well[2] + t.NWELL_SPACE_NDIFF,
                          implant_right + t.IMPLANT_SPACE + t.IMPLANT_ENC))
    per_row = _per_row(capacitor, top)
    cap_rows, taps = [], []
    y, left = 0.0, capacitor.fingers
    while left:
        row = p.mos(cell, cap_x, y, _finger(capacitor), capacitor.length, fingers=min(per_row, left), kind="n",
                    gate_contact="top")
        cap_rows.append(row)
        left -= min(per_row, left)
        if left:
            tap_y = t.snap(row.extent[3] + TAP_GAP)
            _, tap = p.tap_strip(cell, row.diffusion[0], tap_y, row.diffusion[2], tap_y + TAP_W, kind="p")
            taps.append(tap)
            y = t.snap(tap_y + TAP_W + TAP_DIFF_GAP)
    for row, tap in zip(cap_rows[1:], taps):
        for strip in row.sources + row.drains:
            p.box(cell, t.MET1, strip[0], tap[1], strip[2], strip[3])
    vcasf_x = max(vdd_x + PAD_PITCH, t.snap(cap_x + GATE_INSET))
    if any(vcasf_x + GATE_INSET > row.gate_metal[2] for row in cap_rows):
        raise ValueError(f"a row of the vcas filter capacitor is too short for the vcasf riser at x = {vcasf_x} um")
    gate_ys = [t.snap(_centre(row.gate_metal)[1]) for row in cap_rows]
    for gate_y in gate_ys:
        _stack(cell, vcasf_x, gate_y)

    # MET2 ROUTES
    _strap(cell, mm.drains + mpd.drains, t.snap(_centre(mpd.drains[0])[1]))

    mirror_y = t.snap(mpm.diffusion[1] + 0.25 * _finger(pm_fet))
    _strap(cell, mpm.drains, mirror_y, vcas_x)
    p.via2(cell, vcas_x, mirror_y)

    iref_y = t.snap(mrc.diffusion[1] + 0.3 * _finger(reference))
    _strap(cell, mrc.drains, iref_y)
    p.via2(cell, iref_x, iref_y)
    _stack(cell, iref_x, t.snap(_centre(iref_head)[1]))

    ref_d_y = t.snap(mrc.diffusion[1] + 0.7 * _finger(reference))
    _strap(cell, mrc.sources, ref_d_y, ref_d_x)
    p.via2(cell, ref_d_x, ref_d_y)

    head_y = t.snap(_centre(vcas_head)[1])
    _strap(cell, [vcas_head], head_y, vcas_x)
    p.via2(cell, vcas_x, head_y)

    # the vcasf route lands on a capacitor gate's stack where one is level with the head
    level = [gate_y for gate_y in gate_ys if vcasf_head[1] + 0.2 <= gate_y <= vcasf_head[3] - 0.2]
    route_y = level[0] if level else t.snap(_centre(vcasf_head)[1])
    _strap(cell, [vcasf_head], route_y, vcasf_x)
    if not level:
        p.via2(cell, vcasf_x, route_y)

    # PADS
    pad_y = t.snap(top + PAD_RISE)
    vg_x = iref_x - PAD_PITCH
    vss_x = vg_x - PAD_PITCH
    _stack(cell, vg_x, pad_y)
    p.box(cell, t.MET1, vg_x - STUB_W / 2, mm.gate_metal[1], vg_x + STUB_W / 2, pad_y)
    _stack(cell, vss_x, pad_y)
    lowest = {"iref": iref_y, "vcas": vcas_y, "ref_d": ref_d_y, "vdd": _centre(ntap)[1],
              "vcasf": _centre(cap_rows[0].gate_metal)[1]}
    columns = {"vss": vss_x, "vg": vg_x, "iref": iref_x, "vcas": vcas_x, "ref_d": ref_d_x, "vdd": vdd_x,
               "vcasf": vcasf_x}
    for net, y_low in lowest.items():
        _riser(cell, columns[net], y_low - RISER_W / 2, pad_y)
    ports = {net: (x - PAD / 2, pad_y - PAD / 2, x + PAD / 2, pad_y + PAD / 2) for net, x in columns.items()}
    for net in PORTS:
        p.pin(cell, t.MET3, net, *ports[net])

    # GUARD RING
    bounds = cell.dbbox()
    margin = CLEARANCE + p.RING_WIDTH
    outline = (t.snap_down(bounds.left - margin), t.snap_down(bounds.bottom - margin),
               t.snap_up(bounds.right + margin), t.snap_up(bounds.top + margin))
    p.guard_ring(cell, *outline)
    p.box(cell, t.PR_BOUNDARY, *outline)
    half = p.RING_WIDTH / 2
    ring_bottom, ring_right, ring_top = outline[1] + half, outline[2] - half, outline[3] - half

    # VSS
    for strip in mm.sources + md.sources + cap_rows[0].sources + cap_rows[0].drains + [mirror_tap]:
        p.box(cell, t.MET1, strip[0], ring_bottom, strip[2], strip[3])
    for tap in taps:
        p.box(cell, t.MET1, tap[2], tap[1], ring_right, tap[3])
    p.box(cell, t.MET1, vss_x - STUB_W / 2, pad_y, vss_x + STUB_W / 2, ring_top)

    # the drawn resistors and fingers, measured back, must be the committed ones
    problems = check(cell, committed)
    if problems:
        raise ValueError(f"{name} does not match the sizes: " + "; ".join(problems))
    return cell, ports


def _per_row(capacitor, height):
    """Fingers in each row of the MOS capacitor, with as many rows as fit the mirror's height."""
    scratch = kdb.Layout()
    scratch.dbu = t.DBU
    row = p.mos(scratch.create_cell("row"), 0.0, 0.0, _finger(capacitor), capacitor.length, kind="n",
                gate_contact="top")
    pitch = row.extent[3] + TAP_GAP + TAP_W + TAP_DIFF_GAP
    rows = max(1, min(capacitor.fingers, int((height - row.extent[3]) // pitch) + 1))
    return math.ceil(capacitor.fingers / rows)


# MEASUREMENT

@dataclass
class Drawn:
    """What a bias layout holds, as the sizes file describes it."""
    resistors: list = field(default_factory=list)           # (W, L) of each chain of bodies, by L
    transistors: Counter = field(default_factory=Counter)    # (kind, finger W, L) -> fingers


def wanted(committed):
    """The resistors and transistors that the committed sizes ask for."""
    drawn = Drawn()
    for _, kind, fet, count in _devices(committed):
        drawn.transistors[(kind, round(_finger(fet), 3), round(fet.length, 3))] += fet.fingers * count
    drawn.resistors = sorted(((filter_.width, filter_.length)
                              for filter_ in (committed.gate_filter, committed.vcas_filter.resistor)),
                             key=lambda item: item[1])
    return drawn


def _region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def _um(value):
    return round(value * t.DBU, 3)


def _rectangle(polygon, what):
    if not polygon.is_box():
        box = polygon.bbox()
        raise ValueError(f"{what} at ({_um(box.left)}, {_um(box.bottom)}) is not a rectangle")
    return polygon.bbox()


def measure(cell):
    """Resistor chains and transistor fingers of a drawn bias cell.

    A chain is a set of resistor bodies whose heads meet in pairs on met1 that carries no via, so the pieces
    of a folded resistor count as one. Raises ValueError for a body or gate that is not a rectangle, a body
    with no poly under it and a gate with no diffusion on either side.
    """
    poly, diffusion = _region(cell, t.POLY), _region(cell, t.DIFF)
    well, metal, vias = _region(cell, t.NWELL), _region(cell, t.MET1), _region(cell, t.VIA1)
    drawn = Drawn()

    bodies = [_rectangle(polygon, "resistor marker") for polygon in _region(cell, t.POLY_RES).each()]
    heads = []
    for body in bodies:
        if not (kdb.Region(body) - poly).is_empty():
            raise ValueError(f"resistor marker at ({_um(body.left)}, {_um(body.bottom)}) has no poly under it")
        heads.append(poly.interacting(kdb.Region(body)) - kdb.Region(body))

    chains = list(range(len(bodies)))

    def root(index):
        while chains[index] != index:
            index = chains[index]
        return index

    for joint in metal.each():
        joint = kdb.Region(joint)
        touched = [index for index, ends in enumerate(heads) if not ends.interacting(joint).is_empty()]
        if len(touched) == 2 and vias.interacting(joint).is_empty():
            chains[root(touched[0])] = root(touched[1])
    groups = {}
    for index, body in enumerate(bodies):
        groups.setdefault(root(index), []).append(body)
    for members in groups.values():
        widths = {min(body.width(), body.height()) for body in members}
        width = _um(widths.pop()) if len(widths) == 1 else None
        drawn.resistors.append((width, round(sum(_um(max(body.width(), body.height())) for body in members), 3)))
    drawn.resistors.sort(key=lambda item: item[1])

    channels = poly & diffusion
    terminals = diffusion - poly
    for polygon in channels.each():
        gate = _rectangle(polygon, "gate")
        across = kdb.Region(gate.enlarged(1, 0)) - kdb.Region(gate)
        along = kdb.Region(gate.enlarged(0, 1)) - kdb.Region(gate)
        if not (across & terminals).is_empty():
            width, length = gate.height(), gate.width()
        elif not (along & terminals).is_empty():
            width, length = gate.width(), gate.height()
        else:
            raise ValueError(f"gate at ({_um(gate.left)}, {_um(gate.bottom)}) has no source or drain")
        kind = "p" if not (well & kdb.Region(gate)).is_empty() else "n"
        drawn.transistors[(kind, _um(width), _um(length))] += 1
    return drawn


def compare_resistors(drawn, wanted_resistors, tolerance=t.GRID / 2):
    """Lines that say where the drawn chains (W, L) differ from the wanted ones, matched by length."""
    drawn = sorted(drawn, key=lambda item: item[1] if item[1] is not None else math.inf)
    wanted_resistors = sorted(wanted_resistors, key=lambda item: item[1])
    if len(drawn) != len(wanted_resistors):
        return [f"{len(drawn)} resistors are drawn, and the sizes hold {len(wanted_resistors)}"]
    lines = []
    for (width, length), (wanted_width, wanted_length) in zip(drawn, wanted_resistors):
        if width is None or abs(width - wanted_width) > tolerance or abs(length - wanted_length) > tolerance:
            lines.append(f"a resistor is drawn W = {width} um, L = {length} um, and the sizes hold "
                         f"W = {wanted_width:g} um, L = {wanted_length:g} um")
    return lines


def check(cell, committed):
    """Lines that say where a drawn bias cell differs from the committed sizes; none when it matches."""
    drawn, sizes = measure(cell), wanted(committed)
    lines = compare_resistors(drawn.resistors, sizes.resistors)
    for key in sorted(set(drawn.transistors) | set(sizes.transistors)):
        if drawn.transistors[key] != sizes.transistors[key]:
            kind, width, length = key
            lines.append(f"{drawn.transistors[key]} {kind}fet fingers of W = {width:g} um, L = {length:g} um are "
                         f"drawn, and the sizes hold {sizes.transistors[key]}")
    return lines
