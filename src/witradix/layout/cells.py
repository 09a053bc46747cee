import klayout.db as kdb

from witradix.layout import tech as t
from witradix.layout.primitives import RING_WIDTH, box, guard_ring, mos, pin, poly_contact, tap_strip, via1, via2

UNIT_WIDTH = 7.0            # the widest nfet_01v8 bin
UNIT_LENGTH = 0.5
CELL8_UNITS = 8
RING_CLEARANCE = 0.6        # device extent to the inner edge of the guard ring

SWITCH_WIDTH = 16.0
CASCODE_WIDTH = 32.0
FINGER_WIDTH = 4.0
SHORT = 0.15
INVERTER_N = 1.0
INVERTER_P = 2.0
INVERTER_GAP = 0.9          # n-diffusion to p-diffusion, room for the input contact
INVERTER_PITCH = 1.6
ROW_GAP = 0.7               # diffusion to diffusion, so that the nsdm spacing holds
STRAP_PITCH = 0.4


def _new_cell(layout, name):
    if layout.cells() and abs(layout.dbu - t.DBU) > 1e-12:
        raise ValueError(f"layout has dbu {layout.dbu}, the cells are drawn on {t.DBU}")
    layout.dbu = t.DBU
    if layout.has_cell(name):
        raise ValueError(f"cell {name} is already in the layout")
    return layout.create_cell(name)


def _ring_around(cell, extent, clearance=RING_CLEARANCE):
    """A guard ring and the boundary around extent; returns the ring's met1 centre line."""
    x1, y1, x2, y2 = extent
    margin = clearance + RING_WIDTH
    outer = (x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    guard_ring(cell, *outer)
    box(cell, t.PR_BOUNDARY, *outer)
    half = RING_WIDTH / 2
    return (outer[0] + half, outer[1] + half, outer[2] - half, outer[3] - half)


# CURRENT SOURCES

def _source_cell(layout, name, width, length):
    cell = _new_cell(layout, name)
    device = mos(cell, 0.0, 0.0, width, length, fingers=1, kind="n", gate_contact="top")
    ring = _ring_around(cell, device.extent)

    source = device.sources[0]
    box(cell, t.MET1, source[0], ring[1], source[2], source[3])
    pin(cell, t.MET1, "d", *device.drains[0])
    pin(cell, t.MET1, "g", *device.gate_metal)
    pin(cell, t.MET1, "vss", source[0], ring[1], source[2], device.diffusion[1])
    return cell


def draw_unit(layout, width=UNIT_WIDTH, length=UNIT_LENGTH):
    return _source_cell(layout, "dac10_unit", width, length)


def draw_cell8(layout, width=UNIT_WIDTH, length=UNIT_LENGTH):
    return _source_cell(layout, "dac10_cell8", CELL8_UNITS * width, length)


# SOURCE SLICE

def _diffusion_span(fingers):
    # draw on a scratch layout, so the span always follows mos()
    scratch = kdb.Layout()
    scratch.dbu = t.DBU
    device = mos(scratch.create_cell("scratch"), 0.0, 0.0, FINGER_WIDTH, SHORT, fingers=fingers)
    return device.diffusion[2] - device.diffusion[0]


def _strap(cell, strips, y_low, count=2):
    """Via1 rows on a set of S/D strips and the met2 bar over them; returns the bar."""
    centres = [(strip[0] + strip[2]) / 2 for strip in strips]
    rows = [y_low + 0.16 + index * STRAP_PITCH for index in range(count)]
    for x in centres:
        for y in rows:
            via1(cell, x, y)
    bar = (min(centres) - 0.13, y_low, max(centres) + 0.13, rows[-1] + 0.16)
    box(cell, t.MET2, *bar)
    return bar


def _inverter(cell, x, y):
    """An nfet at (x, y) under a pfet on one poly gate, with the input contact left of the gate.

    Returns the input met1 pad, the output met1 across the gap and both devices.
    """
    nfet = mos(cell, x, y, INVERTER_N, SHORT, kind="n", gate_contact="none")
    p_y = y + INVERTER_N + INVERTER_GAP
    pfet = mos(cell, x, p_y, INVERTER_P, SHORT, kind="p", gate_contact="none")
    box(cell, t.POLY, nfet.gate[0], y + INVERTER_N, nfet.gate[2], p_y)

    # the source strips end at their diffusion, so the input contact can sit on their side of the gate
    head, pad = poly_contact(cell, x - 0.3, y + INVERTER_N + INVERTER_GAP / 2)
    box(cell, t.POLY, head[0], head[1], nfet.gate[2], head[3])

    drain_n, drain_p = nfet.drains[0], pfet.drains[0]
    output = (drain_n[0], drain_n[3], drain_n[2], drain_p[1])
    box(cell, t.MET1, *output)
    return pad, output, nfet, pfet


def _centre_x(rect):
    return (rect[0] + rect[2]) / 2


def draw_slice(layout):
    cell = _new_cell(layout, "dac10_slice")

    # SWITCH PAIR
    switch_fingers = round(SWITCH_WIDTH / FINGER_WIDTH)
    switch_y = FINGER_WIDTH + ROW_GAP
    switch_p = mos(cell, 0.0, switch_y, FINGER_WIDTH, SHORT, fingers=switch_fingers, gate_contact="top")
    switch_n = mos(cell, switch_p.diffusion[2] + ROW_GAP, switch_y, FINGER_WIDTH, SHORT,
                   fingers=switch_fingers, gate_contact="top")
    switch_right = switch_n.diffusion[2]

    # CASCODE
    cascode_fingers = round(CASCODE_WIDTH / FINGER_WIDTH)
    cascode_x = t.snap((switch_right - _diffusion_span(cascode_fingers)) / 2)
    cascode = mos(cell, cascode_x, 0.0, FINGER_WIDTH, SHORT, fingers=cascode_fingers, gate_contact="bottom")

    # STRAPS
    src_bar = _strap(cell, cascode.sources, 0.3)
    common_low = _strap(cell, cascode.drains, FINGER_WIDTH - 1.3)
    common_high = _strap(cell, switch_p.sources + switch_n.sources, switch_y + 0.3)
    box(cell, t.MET2, min(common_low[0], common_high[0]), common_low[1],
        max(common_low[2], common_high[2]), common_high[3])
    outp_bar = _strap(cell, switch_p.drains, switch_y + FINGER_WIDTH - 1.3)
    outn_bar = _strap(cell, switch_n.drains, switch_y + FINGER_WIDTH - 1.3)

    # DRIVER
    driver_x = switch_right + 1.1
    driver_y = switch_y - 0.6
    input_1, output_1, nfet_1, pfet_1 = _inverter(cell, driver_x, driver_y)
    input_2, output_2, nfet_2, pfet_2 = _inverter(cell, driver_x + INVERTER_PITCH, driver_y)
    driver_right = nfet_2.diffusion[2] + 0.3
    box(cell, t.MET1, output_1[0], input_2[1], input_2[2], input_2[3])
    d_pad = (input_1[0], input_1[1] - 0.25, input_1[2], input_1[3])
    box(cell, t.MET1, *d_pad)

    _, ptap = tap_strip(cell, driver_x - 0.6, driver_y - 0.85, driver_right, driver_y - 0.44, kind="p")
    for source in (nfet_1.sources[0], nfet_2.sources[0]):
        box(cell, t.MET1, source[0], ptap[1], source[2], source[1])

    p_top = pfet_1.diffusion[3]
    _, ntap = tap_strip(cell, driver_x, p_top + 0.44, driver_right, p_top + 0.85, kind="n")
    for source in (pfet_1.sources[0], pfet_2.sources[0]):
        box(cell, t.MET1, source[0], source[3], source[2], ntap[3])
    box(cell, t.NWELL, driver_x - t.NWELL_ENC_NTAP, driver_y + INVERTER_N + 0.6,
        driver_right + t.NWELL_ENC_NTAP, p_top + 0.85 + t.NWELL_ENC_NTAP)

    # SWITCH GATES
    # db runs on met3 at the height of the gate vias, dbuf one track above it, so neither crosses the output bars
    input_y = (input_1[1] + input_1[3]) / 2
    via_y = switch_p.gate_metal[3] + 0.25
    track_y = via_y + 0.8
    half = t.M3_W / 2
    for device in (switch_p, switch_n):
        centre = _centre_x(device.gate_metal)
        box(cell, t.MET1, centre - 0.16, device.gate_metal[1], centre + 0.16, via_y)
        via1(cell, centre, via_y)

    outn_x, db_x = _centre_x(switch_n.gate_metal), _centre_x(output_1)
    via2(cell, outn_x, via_y)
    box(cell, t.MET3, outn_x - half, via_y - half, db_x + half, via_y + half)
    box(cell, t.MET3, db_x - half, input_y - half, db_x + half, via_y + half)
    via1(cell, db_x, input_y)
    via2(cell, db_x, input_y)

    outp_x, dbuf_x = _centre_x(switch_p.gate_metal), _centre_x(output_2)
    box(cell, t.MET2, outp_x - 0.13, via_y, outp_x + 0.13, track_y)
    via2(cell, outp_x, track_y)
    box(cell, t.MET3, outp_x - half, track_y - half, dbuf_x + half, track_y + half)
    box(cell, t.MET3, dbuf_x - half, input_y - half, dbuf_x + half, track_y + half)
    via1(cell, dbuf_x, input_y)
    via2(cell, dbuf_x, input_y)

    # GUARD RING
    bounds = cell.dbbox()
    ring = _ring_around(cell, (bounds.left, bounds.bottom, bounds.right, bounds.top), clearance=0.5)
    vss_strap = (ptap[2], ptap[1], ring[2], ptap[3])
    box(cell, t.MET1, *vss_strap)

    # PORTS
    pin(cell, t.MET1, "vdd", *ntap)
    pin(cell, t.MET1, "vss", *vss_strap)
    pin(cell, t.MET1, "d", *d_pad)
    pin(cell, t.MET1, "vcas", *cascode.gate_metal)
    pin(cell, t.MET2, "src", *src_bar)
    pin(cell, t.MET2, "outp", *outp_bar)
    pin(cell, t.MET2, "outn", *outn_bar)
    return cell
