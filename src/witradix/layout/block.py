from dataclasses import dataclass

import klayout.db as kdb

from witradix.layout import array, bias, slices
from witradix.layout import primitives as p
from witradix.layout import tech as t

TOP = "dac10"
FAN_GAP = 2.0               # array edge to the centre of the first fan-out track
FAN_WIDTH = 0.8             # met3 fan-out track
FAN_PITCH = 1.6
CELL_GAP = 3.0              # between placed cells, and from the last track to the row of cells
STUB = 1.2                  # least met4 stub width, which encloses a via4
RAIL_GAP = 3.0              # top of the cells to the first rail
RAIL_SPACE = 1.6            # met5 spacing
TIE = 3.0                   # met5 over the array's top and bottom ring
PIN = 1.0                   # pin height at the top edge
TOP_GAP = 2.0               # last rail to the top edge
VIA_MARGIN = 0.1            # via3 grids keep this much more than the enclosure rules
RAILS = (("vss", 2.0), ("vcasf", 1.6), ("vdd", 2.0), ("outn", 3.2), ("outp", 3.2))
PORT_RAILS = ("vdd", "vss", "outp", "outn")


@dataclass
class Placed:
    name: str
    cell: object
    x: float                # the instance's displacement
    y: float
    ports: dict             # net in the block -> pad box in the block


def _moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def place(top, cell, x, y):
    """Put cell's lower left corner at (x, y)."""
    bounds = cell.dbbox()
    dx, dy = t.snap(x - bounds.left), t.snap(y - bounds.bottom)
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(dx, dy)))
    return dx, dy


# VIAS

def _grid(x1, x2, size, space, margin):
    span = x2 - x1 - 2 * margin
    count = int((span - size) // (size + space) + 1e-9) + 1 if span >= size else 0
    first = (x1 + x2) / 2 - (count - 1) * (size + space) / 2
    return [t.snap(first + index * (size + space)) for index in range(count)]


def via_grid(cell, name, layer, size, space, box, margin_x, margin_y):
    xs = _grid(box[0], box[2], size, space, margin_x)
    ys = _grid(box[1], box[3], size, space, margin_y)
    if not xs or not ys:
        raise ValueError(f"no {name} fits in {box}")
    half = size / 2
    for x in xs:
        for y in ys:
            p.box(cell, layer, x - half, y - half, x + half, y + half)


def via3_grid(cell, box):
    """via3 over the met3 and met4 overlap box."""
    margin = max(t.VIA3_M3_ENC_END, t.VIA3_M4_ENC) + VIA_MARGIN
    via_grid(cell, "via3", t.VIA3, t.VIA3_W, t.VIA3_SPACE, box, margin, margin)


def via4_grid(cell, box):
    """via4 where a vertical met4 stub crosses a horizontal met5 rail: box is the crossing, so the stub's
    edges bound x and the rail's edges bound y."""
    via_grid(cell, "via4", t.VIA4, t.VIA4_W, t.VIA4_SPACE, box, t.VIA4_M4_ENC, t.VIA4_M5_ENC)


def stub_span(pad):
    """x range of the met4 stub on a pad: the pad's, widened to hold a via4."""
    centre, width = (pad[0] + pad[2]) / 2, max(pad[2] - pad[0], STUB)
    return t.snap(centre - width / 2), t.snap(centre + width / 2)


# FAN-OUT

@dataclass
class Route:
    net: str
    start: float            # x of the array's port
    layer: tuple            # the array port's metal, met4 for the drains and met2 for vg
    pad: tuple              # destination pad, reached from below


def order_tracks(routes, y_base):
    """Track heights such that no net's met4 rise to its pad crosses another net's met4 bus below its track.

    A rise over a bus must start above that bus's track, so the bus's net takes a lower track. The highest
    track goes to a net whose bus no other rise crosses, and so on down."""
    def over(rise, bus):
        x1, x2 = stub_span(rise.pad)
        half = t.M4_W / 2 + t.M4_SPACE + 0.2
        return bus.layer == t.MET4 and x1 < bus.start + half and x2 > bus.start - half

    remaining = sorted(routes, key=lambda route: abs((route.pad[0] + route.pad[2]) / 2 - route.start))
    ordered = []
    while remaining:
        for route in remaining:
            if not any(other is not route and over(other, route) for other in remaining):
                break
        else:
            raise ValueError("the fan-out has no track order: " + ", ".join(r.net for r in remaining))
        ordered.append(route)
        remaining.remove(route)
    # the first taken rises over no bus that is left, so it takes the highest track
    ordered.reverse()
    return {route.net: t.snap(y_base + index * FAN_PITCH) for index, route in enumerate(ordered)}


def draw_fanout(top, routes, y_array, tracks):
    for route in routes:
        y = tracks[route.net]
        half = FAN_WIDTH / 2
        if route.layer == t.MET4:
            p.box(top, t.MET4, route.start - t.M4_W / 2, y_array - 0.3, route.start + t.M4_W / 2, y + 0.2)
            p.via3(top, route.start, y)
        else:
            p.box(top, t.MET2, route.start - 0.15, y_array - 0.3, route.start + 0.15, y + 0.2)
            p.via2(top, route.start, y)
        x1, x2 = stub_span(route.pad)
        p.box(top, t.MET3, min(route.start - 0.3, x1), y - half, max(route.start + 0.3, x2), y + half)
        p.box(top, t.MET4, x1, y - half, x2, route.pad[3])
        via3_grid(top, (x1, y - half, x2, y + half))
        via3_grid(top, (max(x1, route.pad[0]), route.pad[1], min(x2, route.pad[2]), route.pad[3]))


# RAILS

def draw_rails(top, rails, stubs, x_left, x_right):
    """met5 rails across the block, each fed by met4 stubs from its pads below."""
    for net, (y1, y2) in rails.items():
        p.box(top, t.MET5, x_left, y1, x_right, y2)
    for net, pad in stubs:
        y1, y2 = rails[net]
        x1, x2 = stub_span(pad)
        p.box(top, t.MET4, x1, pad[1], x2, y2)
        via3_grid(top, (max(x1, pad[0]), pad[1], min(x2, pad[2]), pad[3]))
        via4_grid(top, (x1, y1, x2, y2))


# BLOCK

def draw(layout, committed, spec):
    """dac10: the array, the bias on the left of a row of slices above it, the fan-out of the array's ports
    to the cells, met5 rails over the cells and every port at the top edge."""
    array_cell, _ = array.draw(layout, spec)
    plan = array.frame(spec)
    x_left, y_bottom, x_right, y_array = plan.outer
    top = layout.create_cell(TOP)
    top.insert(kdb.DCellInstArray(array_cell.cell_index(), kdb.DTrans()))

    drawn = {kind.name: slices.draw(layout, kind, f"dac10_{kind.name}") for kind in committed.slices}
    bias_cell, bias_ports = bias.draw(layout, committed)
    order = sorted(((index, kind.name) for kind in committed.slices for index in kind.sources))

    # CELLS
    cells = [("xbias", bias_cell, bias_ports, {})]
    for index, kind in order:
        cell, ports = drawn[kind]
        cells.append((f"xslice{index}", cell, ports, {"src": f"src{index}", "d": f"d[{index}]", "vcas": "vcasf"}))
    row_width = sum(cell.dbbox().width() for _, cell, _, _ in cells) + CELL_GAP * len(cells)
    row_width += 3 * STUB * len(PORT_RAILS)
    tracks_needed = len(order) + 3          # the drains, ref_d, ref_g and vg
    y_row = t.snap(y_array + FAN_GAP + (tracks_needed - 1) * FAN_PITCH + FAN_WIDTH / 2 + CELL_GAP)
    cursor = t.snap(-row_width / 2)
    placed = []
    for instance, cell, ports, nets in cells:
        dx, dy = place(top, cell, cursor, y_row)
        placed.append(Placed(instance, cell, dx, dy,
                             {nets.get(port, port): _moved(box, dx, dy) for port, box in ports.items()}))
        cursor = cell.dbbox().right + dx + CELL_GAP
    pins_x = cursor
    x_end = pins_x + 3 * STUB * len(PORT_RAILS)
    row_top = max(item.cell.dbbox().top + item.y for item in placed)

    # FAN-OUT
    port_x = {text.string: text.x * layout.dbu for text in _labels(array_cell)}
    pads = {net: box for item in placed for net, box in item.ports.items()}
    routes = [Route(source.net, port_x[source.net], t.MET4, pads[source.net]) for source in committed.array.sources]
    routes.append(Route("ref_d", port_x[array.REF_DRAIN], t.MET4, pads["ref_d"]))
    routes.append(Route("iref", port_x[array.REF_GATE], t.MET4, pads["iref"]))
    routes.append(Route("vg", port_x[array.GATE], t.MET2, pads["vg"]))
    tracks = order_tracks(routes, y_array + FAN_GAP)
    draw_fanout(top, routes, y_array, tracks)

    # RAILS
    rails, y = {}, t.snap(row_top + RAIL_GAP)
    for net, width in RAILS:
        rails[net] = (y, t.snap(y + width))
        y = t.snap(y + width + RAIL_SPACE)
    y_top = t.snap(y - RAIL_SPACE + TOP_GAP)
    stubs = [(net, box) for item in placed for net, box in item.ports.items() if net in rails]
    row_left = placed[0].cell.dbbox().left + placed[0].x
    draw_rails(top, rails, stubs, min(x_left, row_left), max(x_right, x_end))

    # VSS TIES
    straps = array.strap_boxes(plan, spec.unit_width)
    left, right = straps["left"], straps["right"]
    p.box(top, t.MET5, left[0], y_array - TIE, right[2], y_array)
    p.box(top, t.MET5, left[0], y_bottom, right[2], y_bottom + TIE)
    p.box(top, t.MET5, left[0], y_array - TIE, left[0] + TIE, rails["vss"][1])

    # PORTS
    for item in placed:
        for net, box in item.ports.items():
            if net.startswith("d["):
                p.box(top, t.MET3, box[0], box[3] - 0.1, box[2], y_top)
                p.pin(top, t.MET3, net, box[0], y_top - PIN, box[2], y_top)
    iref = pads["iref"]
    x1, x2 = stub_span(iref)
    p.box(top, t.MET4, x1, iref[1], x2, y_top)
    p.pin(top, t.MET4, "iref", x1, y_top - PIN, x2, y_top)
    x = pins_x
    for net in PORT_RAILS:
        y1, y2 = rails[net]
        p.box(top, t.MET4, x, y1, x + 2 * STUB, y_top)
        via4_grid(top, (x, y1, x + 2 * STUB, y2))
        p.pin(top, t.MET4, net, x, y_top - PIN, x + 2 * STUB, y_top)
        x += 3 * STUB
    return top, placed


def transistors(cell):
    """Channels in the flattened cell: each finger of poly over diffusion counts once."""
    layout = cell.layout()
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*t.POLY)))
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*t.DIFF)))
    return (poly & diffusion).merged().count()


def _labels(cell):
    layout = cell.layout()
    for layer in t.LABELS.values():
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                yield shape.text
