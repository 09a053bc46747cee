from witradix.layout import tech as t
from witradix.layout.primitives import RING_WIDTH, box, guard_ring, mos, pin

UNIT_WIDTH = 7.0            # the widest nfet_01v8 bin
UNIT_LENGTH = 0.5
CELL8_UNITS = 8
RING_CLEARANCE = 0.6        # device extent to the inner edge of the guard ring


def new_cell(layout, name):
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
    cell = new_cell(layout, name)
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
