import math
from dataclasses import dataclass

import klayout.db as kdb

from witradix.layout import tech as t
from witradix.layout.cells import new_cell
from witradix.layout.primitives import (RING_WIDTH, box, cut_positions, cut_row, guard_ring, mos, pin, poly_contact,
                                        tap_strip, via1, via2)

CLEARANCE = 0.5             # device extent to the inner edge of the ring
ROW_FINGERS = 25            # cascode fingers in one row
ROWS = 2
SWITCH_GAP = 0.4            # switch diffusion to cascode diffusion
BAND = 1.12                 # met2 strap over three rows of via1
BAND_INSET = 0.4            # strap to the end of the fingers
STRAP_PITCH = 0.4
RISER = (1.6, 3.0)          # com riser of a two-row cascode, from the centre line
TAP_HEIGHT = 0.41
TAP_GAP = 0.65              # top row diffusion to the n-tap, so that the nsdm spacing holds
TAP_OVERHANG = 0.3          # n-tap beyond the outer driver stages
TAP_TO_DRIVER = 0.3         # n-tap to the extent of the driver pfets
DRIVER_GAP = 0.9            # p to n diffusion in a driver stage, room for the input contact
STAGE_PITCH = 1.1
CENTRE_GAP = 0.8            # inv1 to the pass gate, room for the d line
TIE_OFFSET = 0.22           # pass gate ties either side of its gate
WIRE = 0.26
PAD = 1.0
WIDE_PAD = 2.0              # src, outp and outn
PAD_GAP = 1.0               # least x distance between pads that take a stub
PAD_MARGIN = 0.15           # pad to the outline, half the met3 space
SPACING = 0.63              # least gap between the outlines of neighbouring slices; abutting rings are clean too

# pads between outp and outn, centres from the centre line
SLOTS = {"vcas": -3.0, "vdd": -1.0, "d": 1.0, "vss": 3.0}
LEAST_WIDTH = 2 * (max(SLOTS.values()) + PAD / 2 + PAD_GAP + WIDE_PAD + PAD_MARGIN)

# A via1 on a contact strip's met1 line is taller than the line, which lies at exactly the met1 space from its
# device's S/D strips, so the via is moved away from them by the difference.
VIA_SHIFT = round(t.VIA1_W / 2 + t.VIA1_M1_ENC - t.MCON_W / 2 - t.MCON_M1_ENC, 6)

DEVICES = {"cascode": "nfet_01v8", "switch": "nfet_01v8", "driver_n": "nfet_01v8", "driver_p": "pfet_01v8"}

# CONTRACT WITH THE BLOCK
PORTS = ("vdd", "vss", "d", "vcas", "src", "outp", "outn")
WIDE = ("src", "outp", "outn")
STUBS = ("vcas", "vdd", "vss", "outp", "outn", "d")       # each takes a met4 stub up over the cell
BANNED = {"met4": t.MET4, "via3": t.VIA3, "met5": t.MET5, "via4": t.VIA4}
TOLERANCE = 1e-6


@dataclass
class Rows:
    cascode: list           # Mos per cascode row, bottom first
    switch_p: object
    switch_n: object
    vcas_line: tuple        # met1 over the gate bar that takes the vcas via
    vcas_shift: float       # via offset off that line, away from the strips


# CHECKS

def _check(kind, name):
    for role, device in DEVICES.items():
        fet = getattr(kind, role)
        if fet.device != device:
            raise ValueError(f"{name}: the {role} is a {fet.device}, the slice is drawn for a {device}")
        if not isinstance(fet.fingers, int) or fet.fingers < 1:
            raise ValueError(f"{name}: the {role} has {fet.fingers} fingers")
        finger = fet.width / fet.fingers
        if finger < t.DIFF_MIN_W - 1e-9 or abs(t.snap(finger) - finger) > 1e-9:
            raise ValueError(f"{name}: the {role}'s finger of {finger:g} um is not a drawable width")
        if fet.length < t.POLY_W - 1e-9 or abs(t.snap(fet.length) - fet.length) > 1e-9:
            raise ValueError(f"{name}: the {role}'s length of {fet.length:g} um is not drawable")
    for role in ("driver_n", "driver_p"):
        if getattr(kind, role).fingers != 1:
            raise ValueError(f"{name}: the {role} has {getattr(kind, role).fingers} fingers, the drivers are drawn "
                             "with one")
    rows = math.ceil(kind.cascode.fingers / ROW_FINGERS)
    if rows > ROWS:
        raise ValueError(f"{name}: {kind.cascode.fingers} cascode fingers need {rows} rows of {ROW_FINGERS}, "
                         f"the slice holds {ROWS}")


# HELPERS

def _finger(fet):
    return t.snap(fet.width / fet.fingers)


def _probe(fet, gate_contact, kind="n", fingers=None):
    """The device drawn at the origin of a scratch layout, so that spans and offsets always follow mos()."""
    scratch = kdb.Layout()
    scratch.dbu = t.DBU
    return mos(scratch.create_cell("probe"), 0.0, 0.0, _finger(fet), fet.length, fingers=fingers or fet.fingers,
               kind=kind, gate_contact=gate_contact)


def _centre_x(rect):
    return (rect[0] + rect[2]) / 2


def _centre_y(rect):
    return (rect[1] + rect[3]) / 2


def _ordered(device):
    """S/D strips left to right."""
    return sorted(device.sources + device.drains, key=_centre_x)


def _bands(device):
    """The low and high strap bands (y1, y2) of a device's fingers."""
    y1, y2 = device.diffusion[1], device.diffusion[3]
    return (y1 + BAND_INSET, y1 + BAND_INSET + BAND), (y2 - BAND_INSET - BAND, y2 - BAND_INSET)


def _strap(cell, strips, band):
    """Via1 rows on a set of S/D strips and the met2 bar over them; returns the bar."""
    centres = [_centre_x(strip) for strip in strips]
    first = band[0] + t.VIA1_W / 2 + t.VIA1_M2_ENC_END
    count = round((BAND - t.VIA1_W - 2 * t.VIA1_M2_ENC_END) / STRAP_PITCH) + 1
    for x in centres:
        for index in range(count):
            via1(cell, x, first + index * STRAP_PITCH)
    half = t.VIA1_W / 2 + t.VIA1_M2_ENC
    bar = (min(centres) - half, band[0], max(centres) + half, band[1])
    box(cell, t.MET2, *bar)
    return bar


def _via2_array(cell, x1, y1, x2, y2):
    """Via2 cuts spread over a box that met2 and met3 both cover."""
    enclosure = max(t.VIA2_M2_ENC_END, t.VIA2_M3_ENC)
    xs = cut_positions(x1, x2, t.VIA2_W, t.VIA2_SPACE, enclosure)
    ys = cut_positions(y1, y2, t.VIA2_W, t.VIA2_SPACE, enclosure)
    if not xs or not ys:
        raise ValueError(f"no room for a via2 in ({x1}, {y1}, {x2}, {y2})")
    cut_row(cell, t.VIA2, t.VIA2_W, xs, ys)


def _plate(cell, x1, y1, x2, y2):
    """Met2 and met3 over one box, joined by a via2 array."""
    box(cell, t.MET2, x1, y1, x2, y2)
    box(cell, t.MET3, x1, y1, x2, y2)
    _via2_array(cell, x1, y1, x2, y2)


def _line(cell, layer, x1, y1, x2, y2, width=WIRE):
    """A straight wire between two centre points, squared off half a width beyond each."""
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def _stack(cell, x, y, pad_y):
    """Via1 and via2 at (x, y) under a met3 pad centred on (x, pad_y); returns the pad."""
    via1(cell, x, y)
    via2(cell, x, y)
    pad = (x - PAD / 2, pad_y - PAD / 2, x + PAD / 2, pad_y + PAD / 2)
    box(cell, t.MET3, *pad)
    return pad


def _switch_nets(device, inner_right):
    """Out and com strips of a switch; the strip next to the cascode is com."""
    strips = _ordered(device)
    inner = len(strips) - 1 if inner_right else 0
    out = [strip for index, strip in enumerate(strips) if (index - inner) % 2]
    com = [strip for index, strip in enumerate(strips) if not (index - inner) % 2]
    return out, com


# FLOOR PLAN

def _counts(kind):
    fingers = kind.cascode.fingers
    rows = math.ceil(fingers / ROW_FINGERS)
    first = math.ceil(fingers / rows)
    return [first, fingers - first][:rows]


def _width(kind):
    """Outline width: the pads' least width or the top row with its switches, whichever is wider.

    A lower row holds at most one finger more than the top row, so it is always the narrower.
    """
    counts = _counts(kind)
    switch = _probe(kind.switch, "top").extent
    top = _probe(kind.cascode, "bottom" if len(counts) == 1 else "none", fingers=counts[-1]).extent
    row = 2 * (switch[2] - switch[0]) + 2 * SWITCH_GAP + top[2] - top[0]
    width = max(LEAST_WIDTH, 2 * (RING_WIDTH + CLEARANCE) + row)
    return math.ceil(width / (2 * t.GRID) - 1e-9) * 2 * t.GRID


# MAIN ROWS

def _draw_rows(cell, kind, width):
    """Cascode rows centred on the outline, the top one between the switches, which sit at the ends."""
    cascode, switch = kind.cascode, kind.switch
    counts = _counts(kind)
    inner = RING_WIDTH + CLEARANCE
    centre = width / 2

    def cascode_row(y, count, gate_contact):
        extent = _probe(cascode, gate_contact, fingers=count).extent
        x = t.snap(centre - (extent[2] - extent[0]) / 2 - extent[0])
        return mos(cell, x, y, _finger(cascode), cascode.length, fingers=count, kind="n", gate_contact=gate_contact)

    if len(counts) == 1:
        y = t.snap(inner - _probe(cascode, "bottom", fingers=counts[0]).extent[1])
        top = cascode_row(y, counts[0], "bottom")
        rows = [top]
        vcas_line, vcas_shift = top.gate_metal, -VIA_SHIFT
    else:
        y = t.snap(inner - _probe(cascode, "top", fingers=counts[0]).extent[1])
        bottom = cascode_row(y, counts[0], "top")
        # the upper row's fingers hang from the lower row's gate bar, a mirror image across it, with room for the
        # vcas via on both sides of the bar's metal
        bar = bottom.gate
        y = t.snap(bar[3] + bar[1] - bottom.diffusion[3] + 2 * VIA_SHIFT)
        top = cascode_row(y, counts[1], "none")
        box(cell, t.POLY, top.gate[0], bar[1], top.gate[2], top.gate[1])
        rows = [bottom, top]
        vcas_line, vcas_shift = bottom.gate_metal, VIA_SHIFT

    extent = _probe(switch, "top").extent
    y = top.diffusion[1]
    switch_p = mos(cell, t.snap(inner - extent[0]), y, _finger(switch), switch.length, fingers=switch.fingers,
                   kind="n", gate_contact="top")
    switch_n = mos(cell, t.snap(width - inner - extent[2]), y, _finger(switch), switch.length,
                   fingers=switch.fingers, kind="n", gate_contact="top")
    # one nsdm over the row, because the gaps between the devices are under the implant space
    e = t.IMPLANT_ENC
    box(cell, t.NSDM, switch_p.diffusion[0] - e, y - e, switch_n.diffusion[2] + e, top.diffusion[3] + e)
    return Rows(rows, switch_p, switch_n, vcas_line, vcas_shift)


def _draw_straps(cell, rows, centre):
    """Met2 straps of src, com, outp and outn; returns the bars that the pads land on."""
    top = rows.cascode[-1]
    out_p, com_p = _switch_nets(rows.switch_p, inner_right=True)
    out_n, com_n = _switch_nets(rows.switch_n, inner_right=False)
    low, high = _bands(top)
    for row in rows.cascode:
        _strap(cell, row.sources, _bands(row)[0])
    _strap(cell, top.drains + com_p + com_n, high)
    bars = {"outp": _strap(cell, out_p, low), "outn": _strap(cell, out_n, low)}

    if len(rows.cascode) == 2:
        # com of the lower row and src of the upper row cross the other row on met3
        bottom = rows.cascode[0]
        _, high_0 = _bands(bottom)
        _strap(cell, bottom.drains, high_0)
        x1, x2 = centre + RISER[0], centre + RISER[1]
        _plate(cell, x1, high_0[0], x2, high_0[1])
        _plate(cell, x1, high[0], x2, high[1])
        box(cell, t.MET3, x1, high_0[0], x2, high[1])
        _plate(cell, centre - WIDE_PAD / 2, low[0], centre + WIDE_PAD / 2, low[1])
    return bars


# DRIVERS

def _draw_drivers(cell, kind, centre, tap_y):
    """The two driver paths over an n-tap strip, mirrored about the centre line.

    Left of the line d drives inv1 and inv1 drives inv2 (gp); right of it the pass gate takes d to inv3 (gn).
    Pfets sit on the n-tap side and nfets on the ring side, so the sources reach their supplies directly.
    Returns the points and strips that the slice joins up.
    """
    fet_n, fet_p = kind.driver_n, kind.driver_p
    probe = _probe(fet_p, "bottom", kind="p")
    span = probe.diffusion[2] - probe.diffusion[0]
    p_y = t.snap(tap_y + TAP_HEIGHT + TAP_TO_DRIVER - probe.extent[1])
    n_y = t.snap(p_y + fet_p.width + DRIVER_GAP)
    middle = t.snap(p_y + fet_p.width + DRIVER_GAP / 2)

    # STAGES
    # side -1 is the gp path, +1 the gn path; each stage's inner strip faces the centre line
    inv1_x = t.snap(centre - CENTRE_GAP / 2 - span)
    pass_x = t.snap(centre + CENTRE_GAP / 2)
    stages = {"inv2": (inv1_x - STAGE_PITCH, -1), "inv1": (inv1_x, -1),
              "pass": (pass_x, 1), "inv3": (pass_x + STAGE_PITCH, 1)}
    tap_box = (inv1_x - STAGE_PITCH - TAP_OVERHANG, tap_y, pass_x + STAGE_PITCH + span + TAP_OVERHANG,
               tap_y + TAP_HEIGHT)
    _, tap = tap_strip(cell, *tap_box, kind="n")
    tap_mid = _centre_y(tap)

    result = {"to_ring": [], "vdd": tap_mid}
    drawn = {}
    for name, (x, side) in stages.items():
        gated = name == "pass"
        pfet = mos(cell, x, p_y, fet_p.width, fet_p.length, kind="p", gate_contact="bottom" if gated else "none")
        nfet = mos(cell, x, n_y, fet_n.width, fet_n.length, kind="n", gate_contact="top" if gated else "none")
        p_strips, n_strips = _ordered(pfet), _ordered(nfet)
        inner, outer = (1, 0) if side < 0 else (0, 1)
        stage = drawn[name] = {"p": pfet, "n": nfet, "inner": n_strips[inner], "outer": n_strips[outer],
                               "p_outer": p_strips[outer]}
        for index in ([inner, outer] if gated else [outer]):
            box(cell, t.MET1, n_strips[index][0], p_strips[index][3], n_strips[index][2], n_strips[index][1])
        if gated:
            continue

        # one poly gate through both devices, the input contact over the gap between the source strips
        box(cell, t.POLY, nfet.gate[0], pfet.gate[3], nfet.gate[2], nfet.gate[1])
        head, stage["input"] = poly_contact(cell, _centre_x(p_strips[inner]), middle)
        box(cell, t.POLY, min(head[0], nfet.gate[0]), head[1], max(head[2], nfet.gate[2]), head[3])
        source = p_strips[inner]
        box(cell, t.MET1, source[0], tap[1], source[2], source[1])
        result["to_ring"].append(n_strips[inner])

    # SIGNAL LINES
    inv1, inv2, inv3, pass_gate = drawn["inv1"], drawn["inv2"], drawn["inv3"], drawn["pass"]
    box(cell, t.MET1, inv1["input"][0], inv1["input"][1], pass_gate["inner"][2], inv1["input"][3])
    via1(cell, centre, middle)
    result["d"] = (centre, middle)
    box(cell, t.MET1, inv2["input"][0], inv2["input"][1], inv1["outer"][2], inv2["input"][3])
    box(cell, t.MET1, pass_gate["outer"][0], inv3["input"][1], inv3["input"][2], inv3["input"][3])
    # gn's via is placed as gp's mirror image, so that grid snapping treats both alike
    x, y = t.snap(_centre_x(inv2["p_outer"])), _centre_y(inv2["p"].diffusion)
    for net, via_x in (("gp", x), ("gn", 2 * centre - x)):
        via1(cell, via_x, y)
        result[net] = (via_x, y)

    # PASS GATE TIES
    # the nfet's gate goes down to the n-tap and the pfet's up to the ring, on met2 either side of the gate
    pfet, nfet = pass_gate["p"], pass_gate["n"]
    gate_x = _centre_x(nfet.gate_metal)
    x, y = gate_x - TIE_OFFSET, _centre_y(nfet.gate_metal) + VIA_SHIFT
    via1(cell, x, y)
    _line(cell, t.MET2, x, y, x, tap_mid)
    via1(cell, x, tap_mid)
    x, y = gate_x + TIE_OFFSET, _centre_y(pfet.gate_metal) - VIA_SHIFT
    via1(cell, x, y)
    result["tie_to_ring"] = (x, y)

    # IMPLANTS AND WELL
    e = t.IMPLANT_ENC
    left, right = inv2["p"].diffusion[0], inv3["p"].diffusion[2]
    box(cell, t.PSDM, left - e, p_y - e, right + e, p_y + fet_p.width + e)
    box(cell, t.NSDM, left - e, n_y - e, right + e, n_y + fet_n.width + e)
    box(cell, t.NWELL, min(left - t.NWELL_ENC_PDIFF, tap_box[0] - t.NWELL_ENC_NTAP), tap_y - t.NWELL_ENC_NTAP,
        max(right + t.NWELL_ENC_PDIFF, tap_box[2] + t.NWELL_ENC_NTAP), p_y + fet_p.width + t.NWELL_ENC_PDIFF)

    result["top"] = max(stage[part].extent[3] for stage in drawn.values() for part in ("p", "n"))
    return result


# SLICE

def draw(layout, kind, name):
    """Cascode, switch pair and drivers of one slice type as the cell name; returns the cell and the met3 pad of
    each port."""
    _check(kind, name)
    cell = new_cell(layout, name)
    width = _width(kind)
    centre = width / 2
    rows = _draw_rows(cell, kind, width)
    bars = _draw_straps(cell, rows, centre)
    top = rows.cascode[-1]

    driver = _draw_drivers(cell, kind, centre, top.diffusion[3] + TAP_GAP)
    height = t.snap_up(driver["top"] + CLEARANCE + RING_WIDTH)
    ring_y = height - RING_WIDTH / 2
    for strip in driver["to_ring"]:
        box(cell, t.MET1, strip[0], strip[3], strip[2], ring_y)
    x, y = driver["tie_to_ring"]
    _line(cell, t.MET2, x, y, x, ring_y)
    via1(cell, x, ring_y)

    # SWITCH GATES
    gate_x = t.snap(_centre_x(rows.switch_p.gate_metal))
    gate_y = _centre_y(rows.switch_p.gate_metal) + VIA_SHIFT
    for x, (driver_x, driver_y) in ((gate_x, driver["gp"]), (2 * centre - gate_x, driver["gn"])):
        via1(cell, x, gate_y)
        _line(cell, t.MET2, x, gate_y, driver_x, gate_y)
        _line(cell, t.MET2, driver_x, gate_y, driver_x, driver_y)

    # GUARD RING
    guard_ring(cell, 0.0, 0.0, width, height)
    box(cell, t.PR_BOUNDARY, 0.0, 0.0, width, height)
    # The ring's psdm sets the bounding box 0.125 um outside the outline, and the src and d pads run out to it.
    bounds = cell.dbbox()

    ports = {net: tuple(t.snap(value) for value in pad)
             for net, pad in _draw_pads(cell, rows, bars, driver, width, height, bounds).items()}
    for net, pad in ports.items():
        pin(cell, t.MET3, net, *pad)
    check_ports(cell, ports)
    return cell, ports


def _draw_pads(cell, rows, bars, driver, width, height, bounds):
    centre = width / 2
    low = _bands(rows.cascode[-1])[0]
    ports = {}

    # SUPPLIES AND BIAS
    line = rows.vcas_line
    x, y = centre + SLOTS["vcas"], _centre_y(line) + rows.vcas_shift
    box(cell, t.MET1, min(line[0], x - WIRE), line[1], max(line[2], x + WIRE), line[3])
    ports["vcas"] = _stack(cell, x, y, y)
    ports["vdd"] = _stack(cell, centre + SLOTS["vdd"], driver["vdd"], driver["vdd"])
    ports["vss"] = _stack(cell, centre + SLOTS["vss"], height - RING_WIDTH / 2, height - PAD / 2)

    # INPUT
    # d lands on the centre line, so that both paths see the same branch; a met3 jog reaches the pad
    x, y = driver["d"]
    pad = (centre + SLOTS["d"] - PAD / 2, bounds.top - PAD, centre + SLOTS["d"] + PAD / 2, bounds.top)
    jog_y = _centre_y(pad)
    _line(cell, t.MET2, x, y, x, jog_y)
    via2(cell, x, jog_y)
    half = t.VIA2_W / 2 + t.VIA2_M3_ENC
    box(cell, t.MET3, x - half, jog_y - half, pad[0], jog_y + half)
    ports["d"] = pad

    # SOURCE
    band = _bands(rows.cascode[0])[0]
    pad = (centre - WIDE_PAD / 2, bounds.bottom, centre + WIDE_PAD / 2, band[1])
    _plate(cell, pad[0], band[0], pad[2], band[1])
    box(cell, t.MET3, pad[0], pad[1], pad[2], low[1])
    ports["src"] = pad

    # OUTPUTS
    y = (low[0] + low[1]) / 2
    bar = bars["outp"]
    pad = (PAD_MARGIN, y - WIDE_PAD / 2, PAD_MARGIN + WIDE_PAD, y + WIDE_PAD / 2)
    box(cell, t.MET2, pad[0], low[0], bar[2], low[1])
    _via2_array(cell, pad[0], low[0], min(pad[2], bar[2]), low[1])
    ports["outp"] = pad
    bar = bars["outn"]
    pad = (width - PAD_MARGIN - WIDE_PAD, y - WIDE_PAD / 2, width - PAD_MARGIN, y + WIDE_PAD / 2)
    box(cell, t.MET2, bar[0], low[0], pad[2], low[1])
    _via2_array(cell, max(pad[0], bar[0]), low[0], pad[2], low[1])
    ports["outn"] = pad
    return ports


# CONTRACT

def check_ports(cell, ports):
    """Raise ValueError unless the cell and its port pads keep the contract with the block's router."""
    name = cell.name
    if set(ports) != set(PORTS):
        raise ValueError(f"{name}: the ports are {sorted(ports)}, the slice has {sorted(PORTS)}")
    pads, problems = {}, []
    for net in PORTS:
        try:
            x1, y1, x2, y2 = (float(value) for value in ports[net])
        except (TypeError, ValueError):
            problems.append(f"{net}'s pad {ports[net]!r} is not a box (x1, y1, x2, y2)")
            continue
        if not (x1 < x2 and y1 < y2):
            problems.append(f"{net}'s pad {ports[net]!r} is not a box (x1, y1, x2, y2)")
            continue
        pads[net] = (x1, y1, x2, y2)
    if problems:
        raise ValueError(f"{name}: " + "; ".join(problems))

    layout, bounds = cell.layout(), cell.dbbox()
    regions = {}

    def region(layer):
        if layer not in regions:
            index = layout.find_layer(*layer)
            regions[layer] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
        return regions[layer]

    def covered(layer, pad):
        return (kdb.Region(kdb.DBox(*pad).to_itype(layout.dbu)) - region(layer)).is_empty()

    # PADS
    labels = {}
    index = layout.find_layer(*t.MET3_LABEL)
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append(shape.dtext.position())
    for net, pad in pads.items():
        least = WIDE_PAD if net in WIDE else PAD
        if min(pad[2] - pad[0], pad[3] - pad[1]) < least - TOLERANCE:
            problems.append(f"{net}'s pad is {pad[2] - pad[0]:g} x {pad[3] - pad[1]:g} um, under {least:g} x {least:g}")
        if not covered(t.MET3, pad):
            problems.append(f"{net}'s pad is not covered by met3")
        if not covered(t.MET3_PIN, pad):
            problems.append(f"{net}'s pad is not covered by a met3 pin shape")
        area = kdb.DBox(*pad)
        if not any(area.contains(point) for point in labels.get(net, [])):
            problems.append(f"{net}'s pad holds no met3 label {net}")
        if not area.inside(bounds.enlarged(TOLERANCE, TOLERANCE)):
            problems.append(f"{net}'s pad leaves the cell's bounding box")
    if "src" in pads and abs(pads["src"][1] - bounds.bottom) > TOLERANCE:
        problems.append(f"src's pad starts at y = {pads['src'][1]:g}, not on the bottom edge ({bounds.bottom:g})")
    if "d" in pads and abs(pads["d"][3] - bounds.top) > TOLERANCE:
        problems.append(f"d's pad ends at y = {pads['d'][3]:g}, not on the top edge ({bounds.top:g})")
    stubs = [net for net in STUBS if net in pads]
    for first, net in enumerate(stubs):
        for other in stubs[first + 1:]:
            a, b = pads[net], pads[other]
            gap = max(b[0] - a[2], a[0] - b[2])
            if gap < PAD_GAP - TOLERANCE:
                problems.append(f"the x ranges of {net}'s and {other}'s pads are {gap:g} um apart, under {PAD_GAP:g}")

    # LAYERS
    for layer_name, layer in BANNED.items():
        if not region(layer).is_empty():
            problems.append(f"the cell holds {layer_name}, which the block keeps for itself")

    # RING AND OUTLINE
    boundary = region(t.PR_BOUNDARY)
    outline = boundary.bbox().to_dtype(layout.dbu) if boundary.count() == 1 and boundary.is_box() else None
    rings = [polygon for polygon in region(t.TAP).each()
             if outline is not None and polygon.bbox().to_dtype(layout.dbu) == outline and polygon.holes()]
    if outline is None:
        problems.append("the cell has no single boundary box")
    elif not rings:
        problems.append("no closed tap ring runs along the boundary")
    else:
        inside = kdb.Region(kdb.Polygon(list(rings[0].each_point_hull()))) - kdb.Region(rings[0])
        if not (region(t.DIFF) - inside).is_empty():
            problems.append("diffusion lies outside the guard ring")
    if problems:
        raise ValueError(f"{name}: " + "; ".join(problems))
