from dataclasses import dataclass, field

import klayout.db as kdb

from witradix.layout import tech as t


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        kdb.DBox(t.snap(min(x1, x2)), t.snap(min(y1, y2)), t.snap(max(x1, x2)), t.snap(max(y1, y2))))


def label(cell, layer, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*t.LABELS[layer])).insert(kdb.DText(text, t.snap(x), t.snap(y)))


def pin(cell, layer, text, x1, y1, x2, y2):
    """Label a port on metal: drawing, pin purpose and text at the box centre."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, t.PINS[layer], x1, y1, x2, y2)
    label(cell, layer, text, (x1 + x2) / 2, (y1 + y2) / 2)


def cut_positions(start, stop, size, space, enclosure):
    """Centres of a row of cuts inside [start, stop], spread evenly."""
    length = stop - start - 2 * enclosure
    if length < size - 1e-9:
        return []
    count = int((length - size) // (size + space) + 1e-9) + 1
    pitch = (length - size) / (count - 1) if count > 1 else 0.0
    first = start + enclosure + size / 2
    if count == 1:
        first = (start + stop) / 2
    return [t.snap(first + index * pitch) for index in range(count)]


def cut_row(cell, layer, size, x_centres, y_centres):
    for x in x_centres:
        for y in y_centres:
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# CONTACT STRIPS

def diff_contacts(cell, x1, y1, x2, y2, metal=True, tap=False):
    """Contacts along a diffusion strip inside (x1, y1, x2, y2), with li1 and, if asked, met1.

    The strip is oriented by its longer side. Returns the li1 box and met1 box (or None).
    """
    vertical = (y2 - y1) >= (x2 - x1)
    end_enclosure = t.LICON_TAP_ENC_END if tap else t.LICON_DIFF_ENC_END
    if vertical:
        xs = [t.snap((x1 + x2) / 2)]
        ys = cut_positions(y1, y2, t.LICON_W, t.LICON_SPACE, end_enclosure)
    else:
        ys = [t.snap((y1 + y2) / 2)]
        xs = cut_positions(x1, x2, t.LICON_W, t.LICON_SPACE, end_enclosure)
    if not xs or not ys:
        raise ValueError(f"no room for a contact in ({x1}, {y1}, {x2}, {y2})")
    cut_row(cell, t.LICON, t.LICON_W, xs, ys)

    half = t.LICON_W / 2
    if vertical:
        li = (xs[0] - half, ys[0] - half - t.LI_LICON_ENC_END, xs[0] + half, ys[-1] + half + t.LI_LICON_ENC_END)
    else:
        li = (xs[0] - half - t.LI_LICON_ENC_END, ys[0] - half, xs[-1] + half + t.LI_LICON_ENC_END, ys[0] + half)
    box(cell, t.LI1, *li)
    if not metal:
        return li, None
    return li, li_to_met1(cell, *li)


def li_to_met1(cell, x1, y1, x2, y2):
    """mcons along an li1 strip and the met1 strip that covers them."""
    vertical = (y2 - y1) >= (x2 - x1)
    half = t.MCON_W / 2
    if vertical:
        xs = [t.snap((x1 + x2) / 2)]
        ys = cut_positions(y1, y2, t.MCON_W, t.MCON_SPACE, 0.0)
        m1 = (xs[0] - half - t.MCON_M1_ENC, ys[0] - half - t.MCON_M1_ENC_END,
              xs[0] + half + t.MCON_M1_ENC, ys[-1] + half + t.MCON_M1_ENC_END)
    else:
        ys = [t.snap((y1 + y2) / 2)]
        xs = cut_positions(x1, x2, t.MCON_W, t.MCON_SPACE, 0.0)
        m1 = (xs[0] - half - t.MCON_M1_ENC_END, ys[0] - half - t.MCON_M1_ENC,
              xs[-1] + half + t.MCON_M1_ENC_END, ys[0] + half + t.MCON_M1_ENC)
    if not xs or not ys:
        raise ValueError(f"no room for an mcon in ({x1}, {y1}, {x2}, {y2})")
    cut_row(cell, t.MCON, t.MCON_W, xs, ys)
    m1 = min_area(m1, t.M1_AREA, vertical)
    box(cell, t.MET1, *m1)
    return m1


def min_area(rect, area, vertical):
    """Stretch a box along its long axis until it meets a minimum area rule."""
    x1, y1, x2, y2 = rect
    if (x2 - x1) * (y2 - y1) >= area - 1e-9:
        return rect
    if vertical:
        grow = t.snap_up((area / (x2 - x1) - (y2 - y1)) / 2 + t.GRID)
        return (x1, y1 - grow, x2, y2 + grow)
    grow = t.snap_up((area / (y2 - y1) - (x2 - x1)) / 2 + t.GRID)
    return (x1 - grow, y1, x2 + grow, y2)


def poly_contact(cell, x, y, horizontal=True):
    """A poly head with one licon at (x, y), its npc, li1 pad, mcon and met1 pad.

    Returns the poly head box and the met1 pad box.
    """
    half = t.LICON_W / 2
    if horizontal:
        head = (x - half - t.LICON_POLY_ENC_END, y - half - t.LICON_POLY_ENC, x + half + t.LICON_POLY_ENC_END, y + half + t.LICON_POLY_ENC)
        li = (x - half - t.LI_LICON_ENC_END, y - half, x + half + t.LI_LICON_ENC_END, y + half)
        m1 = (x - half - t.MCON_M1_ENC_END, y - half - t.MCON_M1_ENC, x + half + t.MCON_M1_ENC_END, y + half + t.MCON_M1_ENC)
    else:
        head = (x - half - t.LICON_POLY_ENC, y - half - t.LICON_POLY_ENC_END, x + half + t.LICON_POLY_ENC, y + half + t.LICON_POLY_ENC_END)
        li = (x - half, y - half - t.LI_LICON_ENC_END, x + half, y + half + t.LI_LICON_ENC_END)
        m1 = (x - half - t.MCON_M1_ENC, y - half - t.MCON_M1_ENC_END, x + half + t.MCON_M1_ENC, y + half + t.MCON_M1_ENC_END)
    box(cell, t.POLY, *head)
    box(cell, t.LICON, x - half, y - half, x + half, y + half)
    box(cell, t.NPC, x - half - t.NPC_ENC, y - half - t.NPC_ENC, x + half + t.NPC_ENC, y + half + t.NPC_ENC)
    box(cell, t.LI1, *li)
    box(cell, t.MCON, x - half, y - half, x + half, y + half)
    box(cell, t.MET1, *m1)
    return head, m1


# VIAS

def via1(cell, x, y):
    half = t.VIA1_W / 2
    box(cell, t.VIA1, x - half, y - half, x + half, y + half)
    box(cell, t.MET1, x - half - t.VIA1_M1_ENC_END, y - half - t.VIA1_M1_ENC, x + half + t.VIA1_M1_ENC_END, y + half + t.VIA1_M1_ENC)
    box(cell, t.MET2, x - half - t.VIA1_M2_ENC, y - half - t.VIA1_M2_ENC_END, x + half + t.VIA1_M2_ENC, y + half + t.VIA1_M2_ENC_END)


def via2(cell, x, y):
    half = t.VIA2_W / 2
    box(cell, t.VIA2, x - half, y - half, x + half, y + half)
    box(cell, t.MET2, x - half - t.VIA2_M2_ENC, y - half - t.VIA2_M2_ENC_END, x + half + t.VIA2_M2_ENC, y + half + t.VIA2_M2_ENC_END)
    box(cell, t.MET3, x - half - t.VIA2_M3_ENC, y - half - t.VIA2_M3_ENC, x + half + t.VIA2_M3_ENC, y + half + t.VIA2_M3_ENC)


def via3(cell, x, y):
    half = t.VIA3_W / 2
    box(cell, t.VIA3, x - half, y - half, x + half, y + half)
    box(cell, t.MET3, x - half - t.VIA3_M3_ENC_END, y - half - t.VIA3_M3_ENC, x + half + t.VIA3_M3_ENC_END, y + half + t.VIA3_M3_ENC)
    box(cell, t.MET4, x - half - t.VIA3_M4_ENC, y - half - t.VIA3_M4_ENC, x + half + t.VIA3_M4_ENC, y + half + t.VIA3_M4_ENC)


# TRANSISTOR

@dataclass
class Mos:
    """Terminals of a drawn device, boxes in um in the cell's coordinates."""
    sources: list = field(default_factory=list)     # met1 boxes (or li1 where metal is off)
    drains: list = field(default_factory=list)
    gate: tuple = None                              # poly bar box
    gate_metal: tuple = None                        # met1 pad over the gate contact
    diffusion: tuple = None
    extent: tuple = None                            # everything but implants and wells


def mos(cell, x, y, width, length, fingers=1, kind="n", gate_contact="top", implant=True):
    """Draw a MOS device with vertical gate fingers at (x, y), the lower left of its diffusion.

    Source/drain columns alternate S D S D ..., each with licon, li1, mcon and a met1 strip.
    Fingers are joined by a poly bar above (gate_contact='top') or below the diffusion;
    'none' leaves the fingers open for the caller to join.
    """
    if width < t.DIFF_MIN_W - 1e-9:
        raise ValueError(f"width {width} um is under the minimum {t.DIFF_MIN_W} um")
    inner = t.LICON_W + 2 * t.LICON_GATE_SPACE
    outer = t.LICON_GATE_SPACE + t.LICON_W + t.LICON_DIFF_ENC_END
    outer = t.snap_up(max(outer, t.SD_EXT))
    columns = []
    cursor = x
    for index in range(fingers + 1):
        span = outer if index in (0, fingers) else inner
        columns.append((cursor, cursor + span))
        cursor += span
        if index < fingers:
            cursor += length
    diff = (x, y, cursor, y + width)
    box(cell, t.DIFF, *diff)

    result = Mos(diffusion=diff)
    for index, (c1, c2) in enumerate(columns):
        centre = (c1 + c2) / 2
        _, m1 = diff_contacts(cell, centre - t.LICON_W / 2, y, centre + t.LICON_W / 2, y + width)
        (result.sources if index % 2 == 0 else result.drains).append(m1)

    gates = []
    for index in range(fingers):
        g1 = columns[index][1]
        gates.append((g1, g1 + length))
    bottom = y - t.POLY_ENDCAP
    top = y + width + t.POLY_ENDCAP
    strips = result.sources + result.drains
    bar_height = t.LICON_W + 2 * t.LICON_POLY_ENC
    # the gate's li1 and met1 run across the S/D strips' ends, so clear those first
    if gate_contact == "top":
        strip_top = max(s[3] for s in strips)
        centre = max(y + width + t.PLICON_DIFF_SPACE + t.LICON_W / 2,
                     y + width + t.NPC_GATE_SPACE + t.NPC_ENC + t.LICON_W / 2,
                     strip_top + t.M1_SPACE + t.LICON_W / 2 + t.MCON_M1_ENC,
                     y + width + t.LI_LICON_ENC_END + t.LI_SPACE + t.LICON_W / 2)
        bar_y1 = t.snap_up(centre - bar_height / 2)
        bar_y2 = bar_y1 + bar_height
        top = bar_y2
    elif gate_contact == "bottom":
        strip_bottom = min(s[1] for s in strips)
        centre = min(y - t.PLICON_DIFF_SPACE - t.LICON_W / 2,
                     y - t.NPC_GATE_SPACE - t.NPC_ENC - t.LICON_W / 2,
                     strip_bottom - t.M1_SPACE - t.LICON_W / 2 - t.MCON_M1_ENC,
                     y - t.LI_LICON_ENC_END - t.LI_SPACE - t.LICON_W / 2)
        bar_y2 = t.snap_down(centre + bar_height / 2)
        bar_y1 = bar_y2 - bar_height
        bottom = bar_y1
    for g1, g2 in gates:
        box(cell, t.POLY, g1, bottom, g2, top)

    x_lo, x_hi = diff[0], diff[2]
    if gate_contact in ("top", "bottom"):
        bar_x1 = gates[0][0]
        bar_x2 = gates[-1][1]
        bar_x1 = min(bar_x1, (bar_x1 + bar_x2) / 2 - t.LICON_W / 2 - t.LICON_POLY_ENC_END)
        bar_x2 = max(bar_x2, (gates[0][0] + gates[-1][1]) / 2 + t.LICON_W / 2 + t.LICON_POLY_ENC_END)
        box(cell, t.POLY, bar_x1, bar_y1, bar_x2, bar_y2)
        cy = (bar_y1 + bar_y2) / 2
        xs = cut_positions(bar_x1, bar_x2, t.LICON_W, t.LICON_SPACE, t.LICON_POLY_ENC_END)
        cut_row(cell, t.LICON, t.LICON_W, xs, [cy])
        half = t.LICON_W / 2
        box(cell, t.NPC, xs[0] - half - t.NPC_ENC, cy - half - t.NPC_ENC, xs[-1] + half + t.NPC_ENC, cy + half + t.NPC_ENC)
        li = (xs[0] - half - t.LI_LICON_ENC_END, cy - half, xs[-1] + half + t.LI_LICON_ENC_END, cy + half)
        box(cell, t.LI1, *li)
        result.gate_metal = li_to_met1(cell, *li)
        result.gate = (bar_x1, bar_y1, bar_x2, bar_y2)
        x_lo = min(x_lo, bar_x1, result.gate_metal[0])
        x_hi = max(x_hi, bar_x2, result.gate_metal[2])
    else:
        result.gate = (gates[0][0], bottom, gates[-1][1], top)

    result.extent = (x_lo, bottom, x_hi, top)
    if implant:
        implant_layer = t.NSDM if kind == "n" else t.PSDM
        e = t.IMPLANT_ENC
        box(cell, implant_layer, diff[0] - e, diff[1] - e, diff[2] + e, diff[3] + e)
        if kind == "p":
            w = t.NWELL_ENC_PDIFF
            box(cell, t.NWELL, diff[0] - w, diff[1] - w, diff[2] + w, diff[3] + w)
    return result


# TAPS AND RING

def tap_strip(cell, x1, y1, x2, y2, kind="p", metal=True):
    """A substrate (p) or well (n) tap strip with contacts; returns its li1 and met1 boxes."""
    box(cell, t.TAP, x1, y1, x2, y2)
    e = t.IMPLANT_ENC
    box(cell, t.PSDM if kind == "p" else t.NSDM, x1 - e, y1 - e, x2 + e, y2 + e)
    if kind == "n":
        w = t.NWELL_ENC_NTAP
        box(cell, t.NWELL, x1 - w, y1 - w, x2 + w, y2 + w)
    return diff_contacts(cell, x1, y1, x2, y2, metal=metal, tap=True)


RING_WIDTH = 0.41


def guard_ring(cell, x1, y1, x2, y2, width=RING_WIDTH):
    """A closed p-tap ring whose outer edge is (x1, y1, x2, y2), contacted on all four sides up to met1."""
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
    ]
    for side in sides:
        box(cell, t.TAP, *side)
    e = t.IMPLANT_ENC
    # the implant is a ring too, so the inside stays free for nsdm
    layout = cell.layout()
    outer = kdb.Region(kdb.Box(int(round((x1 - e) / t.DBU)), int(round((y1 - e) / t.DBU)),
                               int(round((x2 + e) / t.DBU)), int(round((y2 + e) / t.DBU))))
    inner = kdb.Region(kdb.Box(int(round((x1 + width + e) / t.DBU)), int(round((y1 + width + e) / t.DBU)),
                               int(round((x2 - width - e) / t.DBU)), int(round((y2 - width - e) / t.DBU))))
    cell.shapes(layout.layer(*t.PSDM)).insert(outer - inner)
    metals = []
    margin = width + 0.3
    for side_index, side in enumerate(sides):
        sx1, sy1, sx2, sy2 = side
        if side_index < 2:
            sx1, sx2 = sx1 + margin, sx2 - margin
        else:
            sy1, sy2 = sy1 + margin, sy2 - margin
        _, m1 = diff_contacts(cell, sx1, sy1, sx2, sy2, tap=True)
        metals.append(m1)
    # li1 and met1 rings close the corners
    for layer, w in ((t.LI1, t.LI_W), (t.MET1, 0.23)):
        c = width / 2
        for bx in (
            (x1 + c - w / 2, y1 + c - w / 2, x2 - c + w / 2, y1 + c + w / 2),
            (x1 + c - w / 2, y2 - c - w / 2, x2 - c + w / 2, y2 - c + w / 2),
            (x1 + c - w / 2, y1 + c - w / 2, x1 + c + w / 2, y2 - c + w / 2),
            (x2 - c - w / 2, y1 + c - w / 2, x2 - c + w / 2, y2 - c + w / 2),
        ):
            box(cell, layer, *bx)
    return metals


# HIGH-RESISTANCE POLY RESISTOR

def res_high_po(cell, x, y, length, vertical=True):
    """A sky130_fd_pr__res_high_po_0p35 whose body starts at (x, y), centred across its width, and runs
    length um up (vertical) or to the right, with a poly head, licon slot, li1, mcons and met1 at each end.

    The length is the kit's L, from one slot's inner edge to the other's, which is also the span of the
    resistor marker. Returns the met1 boxes of the head at (x, y) and of the far head.
    """
    if length <= 0 or abs(t.snap(length) - length) > 1e-9:
        raise ValueError(f"resistor length {length} um is not a positive multiple of {t.GRID} um")

    def place(layer, along1, across1, along2, across2):
        if vertical:
            box(cell, layer, x + across1, y + along1, x + across2, y + along2)
        else:
            box(cell, layer, x + along1, y + across1, x + along2, y + across2)

    half = t.RES_W / 2
    outer = t.RES_HEAD - t.RES_SLOT_ENC
    place(t.POLY, -outer, -half, length + outer, half)
    place(t.POLY_RES, 0.0, -half, length, half)
    for enclosure, layer in ((t.RES_PSDM_ENC, t.PSDM), (t.RES_NPC_ENC, t.NPC)):
        place(layer, -outer - enclosure, -half - enclosure, length + outer + enclosure, half + enclosure)
    rpm_half = max(half + t.RES_RPM_ENC, t.RES_RPM_W / 2)
    place(t.RPM, -outer - t.RES_RPM_ENC, -rpm_half, length + outer + t.RES_RPM_ENC, rpm_half)

    # the li1 covers each head exactly, as Magic's xpc does
    heads = []
    slot = t.RES_SLOT_W / 2
    for start, stop in ((-t.RES_SLOT_L, 0.0), (length, length + t.RES_SLOT_L)):
        place(t.LICON, start, -slot, stop, slot)
        if vertical:
            li = (x - half, y + start - t.RES_SLOT_ENC, x + half, y + stop + t.RES_SLOT_ENC)
        else:
            li = (x + start - t.RES_SLOT_ENC, y - half, x + stop + t.RES_SLOT_ENC, y + half)
        box(cell, t.LI1, *li)
        heads.append(li_to_met1(cell, *li))
    return heads[0], heads[1]
