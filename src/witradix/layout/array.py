from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from witradix.layout import primitives as p
from witradix.layout import tech as t

DUMMY = "dummy"
VSS = "vss"
GATE = "vg"
REF_DRAIN = "ref_d"
REF_GATE = "ref_g"

# ISLAND GEOMETRY (um)
DRAIN_HEIGHT = 0.29          # outer S/D: enclosure 0.06, licon, 0.055 to the gate
SOURCE_HEIGHT = 0.30         # shared source, a little over the minimum for met1 clearance to the poly heads
GAP = 0.8                    # between islands: a poly head, a cut and the next endcap
HEAD_OFFSET = 0.285          # poly head licon centre from the diffusion edge
TAP_HEIGHT = 0.41
TAP_GAP = 0.27               # island to tap row (difftap.3); nsdm is drawn out to the psdm
ZONE = 1.0                   # dummy column to the inner edge of the ring
TRACK_PITCH = 0.7            # via bumps on met3 and met4 need more than width plus space
STACK_PITCH = 1.0            # via stacks from the ring's met1 up to a vss strap
STACK_LINE = 0.4             # met1 to met3 lines under the via stacks
STRAP_VIA_ROWS = 5.0         # um between the rows of via4 that join a strap's met4 and met5
STUB_WIDTH = 0.3
STRIP_OVERHANG = 0.2         # vss strip beyond the dummy zone on each side, onto the ring


@dataclass
class Source:
    net: str
    units: int
    m: int                   # units per device


@dataclass
class ArraySpec:
    name: str
    sources: list
    reference: dict          # m -> devices in the reference group
    unit_width: float = 7.0
    length: float = 0.5
    columns: dict = field(default_factory=dict)   # m -> islands per row pair

    def devices(self):
        """Drain nets of every device by m, sources first and then the reference."""
        by_type = defaultdict(list)
        for source in self.sources:
            if source.units % source.m:
                raise ValueError(f"{source.net}: {source.units} units is not a whole number of m = {source.m} cells")
            if source.units <= 0:
                raise ValueError(f"{source.net} has no units")
            by_type[source.m].extend([source.net] * (source.units // source.m))
        for m, count in self.reference.items():
            by_type[m].extend([REF_DRAIN] * count)
        return dict(by_type)


@dataclass
class Device:
    drain: str               # net of the drain, DUMMY for a dummy
    gate: str


@dataclass
class RowPair:
    m: int                   # unit widths per device, which sets the island width
    islands: list            # [lower Device, upper Device] per island, left to right, dummy columns included
    dummy: bool = False
    y: float = 0.0           # bottom of the island diffusion
    x: list = field(default_factory=list)
    band: tuple = (0.0, 0.0)
    tracks: dict = field(default_factory=dict)   # (half, net) -> track centre y


HEAD_PAD = t.VIA1_W / 2 + t.VIA1_M1_ENC                 # half height of the met1 under a head's via1
HEAD_PAD_WIDE = t.VIA1_W / 2 + t.VIA1_M1_ENC_END        # and its half width
STRIP_M1 = t.MCON_W / 2 + t.MCON_M1_ENC                 # half height of a contact strip's met1


def minimum_length():
    """Shortest stripe whose head pad clears the drain and source met1 strips."""
    drain_side = 2 * (t.M1_SPACE + HEAD_PAD + STRIP_M1 - (DRAIN_HEIGHT - t.LICON_DIFF_ENC_END - t.LICON_W / 2))
    source_side = 2 * (t.M1_SPACE + HEAD_PAD + STRIP_M1 - SOURCE_HEIGHT / 2)
    return t.snap_up(max(drain_side, source_side, t.LICON_W + 2 * t.LICON_POLY_ENC))


def island_height(length):
    return 2 * DRAIN_HEIGHT + SOURCE_HEIGHT + 2 * length


# PLACEMENT

def place(spec):
    """Assign every device to a slot so that each net's centroid sits at the array centre.

    Slots come in point-symmetric pairs. Nets take pairs from the centre outward, the
    reference first, then the sources from the smallest. An odd device shares a pair with
    the next odd one; slots left at the end become dummies.
    """
    devices = spec.devices()
    types = sorted(devices)
    if not types:
        raise ValueError("the array has no devices")
    inner = types[0]
    rows = {}
    for m in types:
        columns = spec.columns.get(m)
        if not columns or columns < 1:
            raise ValueError(f"no column count for cells of m = {m}")
        # slots come in point-symmetric pairs, and an odd number of nets of odd count pads with one dummy
        counts = defaultdict(int)
        for net in devices[m]:
            counts[net] += 1
        odd = sum(1 for n in counts.values() if n % 2)
        needed = len(devices[m]) + odd % 2
        needed += needed % 2
        row_pairs = -(-needed // (2 * columns))
        if m != inner and row_pairs % 2:
            row_pairs += 1
        rows[m] = row_pairs

    # row order, the smallest cells in the middle and the others split above and below
    order = [inner] * rows[inner]
    for m in types[1:]:
        half = rows[m] // 2
        order = [m] * half + order + [m] * half
    count = len(order)
    centre_row = (count - 1) / 2

    grid = [[[None, None] for _ in range(spec.columns[m])] for m in order]
    for m in types:
        slots = []
        for row_index, row_m in enumerate(order):
            if row_m != m:
                continue
            columns = spec.columns[m]
            for column in range(columns):
                for half in (0, 1):
                    dy = (row_index - centre_row) * 2 + (half - 0.5)
                    dx = column - (columns - 1) / 2
                    slots.append((row_index, column, half, dx, dy))
        pairs = []
        seen = set()
        for slot in sorted(slots, key=lambda s: (abs(s[4]), abs(s[3]), s[4], s[3])):
            key = (slot[0], slot[1], slot[2])
            if key in seen:
                continue
            mirror = (count - 1 - slot[0], spec.columns[m] - 1 - slot[1], 1 - slot[2])
            seen.add(key)
            seen.add(mirror)
            pairs.append((key, mirror))
        ordered = [slot for pair in pairs for slot in pair]
        by_net = defaultdict(int)
        for net in devices[m]:
            by_net[net] += 1
        reference = by_net.pop(REF_DRAIN, 0)
        # The odd device of each net, the reference group's included, pairs with another's next to the
        # reference, so that every even remainder fills whole pairs. An odd reference placed whole would
        # shift every later net by one slot and break its pairs.
        odd = [REF_DRAIN] if reference % 2 else []
        odd += [net for net, n in sorted(by_net.items(), key=lambda item: (item[1], item[0])) if n % 2]
        if len(odd) % 2:
            odd.append(DUMMY)
        sequence = [REF_DRAIN] * (reference - reference % 2) + odd
        for net, n in sorted(by_net.items(), key=lambda item: (item[1], item[0])):
            sequence.extend([net] * (n - n % 2))
        if len(sequence) > len(ordered):
            raise ValueError(f"{len(sequence)} devices of m = {m} do not fit {len(ordered)} slots")
        for slot, net in zip(ordered, sequence):
            gate = {REF_DRAIN: REF_GATE, DUMMY: VSS}.get(net, GATE)
            grid[slot[0]][slot[1]][slot[2]] = Device(net, gate)
        for slot in ordered[len(sequence):]:
            grid[slot[0]][slot[1]][slot[2]] = Device(DUMMY, VSS)

    # fillers to one end of their half-row, so that the shared gate stays one run from an end
    for row_index, m in enumerate(order):
        mirror_row = count - 1 - row_index
        if mirror_row < row_index:
            continue
        for half in (0, 1):
            if mirror_row == row_index and half == 1:
                continue
            columns = spec.columns[m]
            pairs = [(grid[row_index][c][half], grid[mirror_row][columns - 1 - c][1 - half]) for c in range(columns)]
            if all(a.drain != DUMMY and b.drain != DUMMY for a, b in pairs):
                continue
            pairs.sort(key=lambda pair: (pair[0].drain == DUMMY) + (pair[1].drain == DUMMY))
            for c, (a, b) in enumerate(pairs):
                grid[row_index][c][half] = a
                grid[mirror_row][columns - 1 - c][1 - half] = b

    row_pairs = []
    for row_index, m in enumerate(order):
        islands = [[Device(DUMMY, VSS), Device(DUMMY, VSS)]] + grid[row_index] + [[Device(DUMMY, VSS), Device(DUMMY, VSS)]]
        row_pairs.append(RowPair(m, islands))

    # dummy rows above and below, of the same cell type as their neighbour
    def dummy_row(m):
        columns = spec.columns[m] + 2
        return RowPair(m, [[Device(DUMMY, VSS), Device(DUMMY, VSS)] for _ in range(columns)], dummy=True)

    return [dummy_row(order[0])] + row_pairs + [dummy_row(order[-1])]


def island_widths(spec, row):
    """Dummy columns are single units wide in every row."""
    widths = [row.m * spec.unit_width] * len(row.islands)
    widths[0] = widths[-1] = spec.unit_width
    return widths


# STRIPES AND HEADS

def segments(row, half):
    """Runs of islands that share a gate net along one poly stripe: (gate, first, last)."""
    runs = []
    for index, island in enumerate(row.islands):
        gate = island[half].gate
        if runs and runs[-1][0] == gate:
            runs[-1][2] = index
        else:
            runs.append([gate, index, index])
    return runs


def head_places(row, half):
    """Where each run's poly head goes: ('left' | 'right', island index it hangs from)."""
    runs = segments(row, half)
    last = len(row.islands) - 1
    taken = set()
    heads = []
    for gate, first, end in runs:
        if gate == VSS and first == 0:
            heads.append((gate, first, end, "left", first))
        elif gate == VSS and end == last:
            heads.append((gate, first, end, "right", end))
        elif gate == GATE:
            # A met2 jumper crosses dummies to the gate line, which only dummies leave room for. Heads go at
            # every end whose jumper crosses only islands that are dummies in both rows, because the other
            # row's drain stubs can reach across a jumper, and a run fed from both ends has a quarter of the
            # poly noise. A run with no such end keeps one head on a side that is free in its own row.
            gates = [island[half].gate for island in row.islands]
            beyond = {"left": range(0, first), "right": range(end + 1, len(row.islands))}
            free = [side for side in ("left", "right") if all(gates[index] == VSS for index in beyond[side])]
            if not free:
                raise ValueError("a run of the shared gate has other gates on both sides")
            clear = [side for side in free
                     if all(device.drain == DUMMY for index in beyond[side] for device in row.islands[index])]
            sides = clear or free[:1]
            heads.extend((gate, first, end, side, first if side == "left" else end) for side in sides)
        else:
            # inner gaps belong to the islands on both sides, so take one no end run needs
            if first - 1 >= 1 and ("gap", first - 1) not in taken:
                taken.add(("gap", first - 1))
                heads.append((gate, first, end, "left", first))
            elif end + 1 <= last - 1 and ("gap", end) not in taken:
                taken.add(("gap", end))
                heads.append((gate, first, end, "right", end))
            else:
                raise ValueError(f"no free gap for the poly head of a {gate} run")
    return heads


# DRAWING

@dataclass
class Frame:
    rows: list
    taps: list               # (y1, y2) of every tap row, bottom up
    inner: tuple             # x of the dummy zone's outer edges, left and right
    outer: tuple             # the guard ring's outer box
    island_height: float

    @property
    def width(self):
        return self.outer[2] - self.outer[0]

    @property
    def height(self):
        return self.outer[3] - self.outer[1]

    def count(self, dummy):
        return sum((device.drain == DUMMY) == dummy for row in self.rows for island in row.islands
                   for device in island)

    @property
    def devices(self):
        return self.count(dummy=False)

    @property
    def dummies(self):
        return self.count(dummy=True)


def _half_nets(row, half):
    nets = []
    for island in row.islands:
        net = island[half].drain
        if net != DUMMY and net not in nets:
            nets.append(net)
    if any(h[0] == REF_GATE for h in head_places(row, half)):
        nets.append(REF_GATE)
    return nets


def frame(spec):
    """Place every device and set the x and y of every row, the tap rows and the ring, without drawing."""
    rows = place(spec)
    length = spec.length
    if length < minimum_length() - 1e-9:
        raise ValueError(f"L = {length} um leaves no room for a poly contact on the stripe (at least {minimum_length()} um)")
    height = island_height(length)

    # x positions: every row centred on x = 0
    for row in rows:
        widths = island_widths(spec, row)
        total = sum(widths) + GAP * (len(widths) - 1)
        x = -total / 2
        row.x = []
        for w in widths:
            x = t.snap(x)
            row.x.append((x, t.snap(x + w)))
            x += w + GAP

    # y positions, with the track needs of each row pair
    y = 0.0
    taps = []
    for row in rows:
        taps.append((y, y + TAP_HEIGHT))
        y += TAP_HEIGHT
        lower, upper = _half_nets(row, 0), _half_nets(row, 1)
        needed = (len(lower) + len(upper)) * TRACK_PITCH - TAP_HEIGHT
        band = max(height + 2 * TAP_GAP, needed)
        band = t.snap_up(band)
        row.band = (y, y + band)
        row.y = t.snap(y + (band - height) / 2)
        start = y - TAP_HEIGHT / 2 + (t.M3_W + t.M3_SPACE) / 2     # so that neighbouring bands keep met3 spacing
        for k, net in enumerate(lower + upper):
            half = 0 if k < len(lower) else 1
            row.tracks[(half, net)] = t.snap(start + k * TRACK_PITCH)
        y += band
    taps.append((y, y + TAP_HEIGHT))
    y += TAP_HEIGHT

    inner = (min(r.x[0][0] for r in rows) - ZONE, max(r.x[-1][1] for r in rows) + ZONE)
    outer = (inner[0] - p.RING_WIDTH, -ZONE - p.RING_WIDTH, inner[1] + p.RING_WIDTH, y + ZONE + p.RING_WIDTH)
    return Frame(rows, taps, inner, outer, height)


def draw(layout, spec):
    plan = frame(spec)
    cell = layout.create_cell(spec.name)
    top_edge = plan.outer[3]

    draw_implants(cell, plan)
    draw_tap_rows(cell, plan)
    heads, stubs = draw_row_pairs(cell, plan, spec.length)
    buses = bus_positions(stubs)
    route_gate(cell, heads, plan.taps[-1], top_edge, len(buses))
    tracks = draw_stubs(cell, stubs)
    lowest = draw_tracks(cell, tracks, buses)
    draw_buses(cell, buses, lowest, top_edge)
    p.guard_ring(cell, *plan.outer)
    straps = draw_vss_straps(cell, plan, spec.unit_width)
    draw_ports(cell, buses, top_edge, straps["left"])
    return cell, plan.rows


# ROW PAIRS

def draw_implants(cell, plan):
    """nsdm over each row pair, filling its band up to the psdm of the tap rows."""
    for row in plan.rows:
        below = max(tap[1] for tap in plan.taps if tap[1] <= row.y + 1e-6)
        above = min(tap[0] for tap in plan.taps if tap[0] >= row.y + plan.island_height - 1e-6)
        p.box(cell, t.NSDM, row.x[0][0] - t.IMPLANT_ENC, below + t.IMPLANT_ENC,
              row.x[-1][1] + t.IMPLANT_ENC, above - t.IMPLANT_ENC)


def draw_tap_rows(cell, plan):
    inner_left, inner_right = plan.inner
    for y1, y2 in plan.taps:
        p.box(cell, t.TAP, inner_left - 0.01, y1, inner_right + 0.01, y2)
        p.box(cell, t.PSDM, inner_left, y1 - t.IMPLANT_ENC, inner_right, y2 + t.IMPLANT_ENC)
        p.diff_contacts(cell, inner_left + 0.5, y1, inner_right - 0.5, y2, metal=False, tap=True)


def strip_spans(row, length):
    """(y1, y2) of a row pair's strips, bottom up: drain, gate, shared source, gate, drain."""
    spans = []
    y = row.y
    for height in (DRAIN_HEIGHT, length, SOURCE_HEIGHT, length, DRAIN_HEIGHT):
        spans.append((y, y + height))
        y += height
    return spans


def draw_row_pairs(cell, plan, length):
    """Devices, vss lines and poly stripes of every row pair.

    Returns the shared gate's heads by side, [(x, y)], and by net the via1 of every other drain
    and head with the track it goes to, [(x, y, track y)].
    """
    inner_left, inner_right = plan.inner
    heads = {"left": [], "right": []}
    stubs = defaultdict(list)
    for row in plan.rows:
        drain_lo, gate_lo, source, gate_hi, drain_hi = strip_spans(row, length)

        # vss line along the shared source, ring to ring
        source_centre = (source[0] + source[1]) / 2
        vss_line = (inner_left - STRIP_OVERHANG, source_centre - STRIP_M1, inner_right + STRIP_OVERHANG,
                    source_centre + STRIP_M1)
        p.box(cell, t.MET1, *vss_line)

        for net, stub in draw_islands(cell, row, (drain_lo, source, drain_hi), vss_line):
            stubs[net].append(stub)
        row_heads, row_stubs = draw_stripes(cell, row, (gate_lo, gate_hi), source_centre)
        for side, head in row_heads:
            heads[side].append(head)
        for net, stub in row_stubs:
            stubs[net].append(stub)
    return heads, stubs


def draw_islands(cell, row, spans, vss_line):
    """Diffusion and contact strips of every island; returns the drain stubs as (net, (x, y, track y))."""
    drain_lo, _, drain_hi = spans
    stubs = []
    for index, (x1, x2) in enumerate(row.x):
        p.box(cell, t.DIFF, x1, drain_lo[0], x2, drain_hi[1])
        contact_boxes = []
        for span in spans:
            _, m1 = p.diff_contacts(cell, x1, span[0], x2, span[1])
            contact_boxes.append(m1)

        if all(device.drain == DUMMY for device in row.islands[index]):
            p.box(cell, t.MET1, contact_boxes[0][0], contact_boxes[0][1], contact_boxes[2][2], contact_boxes[2][3])
            continue

        for half in (0, 1):
            device = row.islands[index][half]
            m1 = contact_boxes[0 if half == 0 else 2]
            if device.drain == DUMMY:
                p.box(cell, t.MET1, m1[0], min(m1[1], vss_line[1]), m1[2], max(m1[3], vss_line[3]))
                continue
            fraction = 0.25 if half == 0 else 0.75
            stub_x = t.snap(x1 + (x2 - x1) * fraction)
            stub_y = (m1[1] + m1[3]) / 2
            p.via1(cell, stub_x, stub_y)
            stubs.append((device.drain, (stub_x, stub_y, row.tracks[(half, device.drain)])))
    return stubs


def draw_stripes(cell, row, gates, source_centre):
    """Poly stripes with their heads.

    Returns the shared gate's heads as (side, (x, y)) and the reference gate's as stubs,
    (net, (x, y, track y)).
    """
    heads = []
    stubs = []
    for half in (0, 1):
        g1, g2 = gates[half]
        gate_centre = (g1 + g2) / 2
        for gate, first, end, side, anchor in head_places(row, half):
            left = row.x[first][0] - t.POLY_ENDCAP
            right = row.x[end][1] + t.POLY_ENDCAP
            if side == "left":
                head_x = row.x[anchor][0] - HEAD_OFFSET
                left = head_x - t.LICON_W / 2 - t.LICON_POLY_ENC_END
            else:
                head_x = row.x[anchor][1] + HEAD_OFFSET
                right = head_x + t.LICON_W / 2 + t.LICON_POLY_ENC_END
            p.box(cell, t.POLY, left, g1, right, g2)
            head_x = t.snap(head_x)
            p.poly_contact(cell, head_x, gate_centre)

            if gate == VSS:
                # one solid strap to the vss line and the island edge, so that no met1 hole is left
                edge = row.x[anchor][0] if side == "left" else row.x[anchor][1]
                p.box(cell, t.MET1, min(head_x - HEAD_PAD_WIDE, edge), min(gate_centre - HEAD_PAD, source_centre),
                      max(head_x + HEAD_PAD_WIDE, edge), max(gate_centre + HEAD_PAD, source_centre))
                continue
            p.via1(cell, head_x, gate_centre)
            if gate == GATE:
                heads.append((side, (head_x, gate_centre)))
            else:
                stubs.append((gate, (head_x, gate_centre, row.tracks[(half, gate)])))
    return heads, stubs


# SHARED GATE

def route_gate(cell, heads, top_tap, top_edge, bus_count):
    """A met2 line on each side, joined over the top tap row, and port vg left of the drain buses."""
    join_y = (top_tap[0] + top_tap[1]) / 2
    line_x = {}
    for side, points in heads.items():
        if not points:
            raise ValueError(f"no run of the shared gate reaches the {side} side")
        xs = [x for x, _ in points]
        x = min(xs) if side == "left" else max(xs)
        line_x[side] = x
        low = min(y for _, y in points) - 0.2
        p.box(cell, t.MET2, x - 0.15, low, x + 0.15, join_y + 0.15)
        for head_x, head_y in points:
            if abs(head_x - x) > 1e-6:
                p.box(cell, t.MET2, min(head_x, x) - 0.13, head_y - 0.13, max(head_x, x) + 0.13, head_y + 0.13)
    p.box(cell, t.MET2, line_x["left"] - 0.15, join_y - 0.15, line_x["right"] + 0.15, join_y + 0.15)

    gate_x = t.snap(-(bus_count + 1) / 2 * TRACK_PITCH - 1.0)
    p.box(cell, t.MET2, gate_x - 0.15, join_y - 0.15, gate_x + 0.15, top_edge)
    p.pin(cell, t.MET2, GATE, gate_x - 0.15, top_edge - 0.6, gate_x + 0.15, top_edge)


# DRAIN ROUTING

def bus_positions(stubs):
    """x of each net's met4 bus, in net order and centred on x = 0."""
    nets = sorted(stubs, key=net_order)
    return {net: t.snap((k - (len(nets) - 1) / 2) * TRACK_PITCH) for k, net in enumerate(nets)}


def draw_stubs(cell, stubs):
    """met2 from every via1 to its track, with the via2; returns the stub x on each track by (net, track y)."""
    tracks = defaultdict(list)
    half_width = STUB_WIDTH / 2
    for net, points in stubs.items():
        for x, y_from, y_track in points:
            if y_track < y_from:
                lo = y_track - t.VIA2_W / 2 - t.VIA2_M2_ENC_END
                hi = y_from + t.VIA1_W / 2 + t.VIA1_M2_ENC_END
            else:
                lo = y_from - t.VIA1_W / 2 - t.VIA1_M2_ENC_END
                hi = y_track + t.VIA2_W / 2 + t.VIA2_M2_ENC_END
            p.box(cell, t.MET2, x - half_width, lo, x + half_width, hi)
            p.via2(cell, x, y_track)
            tracks[(net, y_track)].append(x)
    return tracks


def draw_tracks(cell, tracks, buses):
    """met3 tracks out to their net's bus, with the via3; returns the lowest track of each net."""
    lowest = {}
    for (net, y), xs in tracks.items():
        xs = xs + [buses[net]]
        p.box(cell, t.MET3, min(xs) - 0.25, y - t.M3_W / 2, max(xs) + 0.25, y + t.M3_W / 2)
        p.via3(cell, buses[net], y)
        lowest[net] = min(lowest.get(net, y), y)
    return lowest


def draw_buses(cell, buses, lowest, top_edge):
    for net, x in buses.items():
        p.box(cell, t.MET4, x - t.M4_W / 2, lowest[net] - 0.2, x + t.M4_W / 2, top_edge)


# PORTS

def draw_ports(cell, buses, top_edge, strap):
    """Drain pins on the met4 buses and the vss pin on the left strap, all at the top edge."""
    for net, x in buses.items():
        p.pin(cell, t.MET4, net, x - t.M4_W / 2, top_edge - 0.6, x + t.M4_W / 2, top_edge)
    p.pin(cell, t.MET4, VSS, strap[0], top_edge - 0.6, strap[2], top_edge)


# VSS STRAPS

def strap_boxes(plan, unit_width):
    """The met4 vss strap over each side: the ring, the dummy zone and the outermost dummy column."""
    x1, y1, x2, y2 = plan.outer
    reach = plan.inner[0] + ZONE + unit_width - x1
    return {"left": (x1, y1, x1 + reach, y2), "right": (x2 - reach, y1, x2, y2)}


def draw_vss_straps(cell, plan, unit_width):
    """Each row pair's vss strip ends on the ring, whose met1 is too narrow to carry the array's current to one
    pin. Via stacks every STACK_PITCH along the left and right sides of the ring lift the current onto a wide
    strap of met4 and met5 on each side, which the block ties to vss at its top and bottom ends.

    The straps' own drop along y sets a bow that point symmetry does not cancel, because the reference group
    sits in the middle rows and the largest sources in the outer ones, so both metals carry it."""
    straps = strap_boxes(plan, unit_width)
    _, y1, _, y2 = plan.outer
    half_ring = p.RING_WIDTH / 2
    count = int((y2 - y1 - 2 * p.RING_WIDTH - 2 * STACK_LINE) // STACK_PITCH) + 1
    start = (y1 + y2) / 2 - (count - 1) * STACK_PITCH / 2
    for side, strap in straps.items():
        x = strap[0] + half_ring if side == "left" else strap[2] - half_ring
        x = t.snap(x)
        ys = [t.snap(start + k * STACK_PITCH) for k in range(count)]
        # a solid line on each metal, so that no via pad leaves a slot against a strip's end
        for layer in (t.MET1, t.MET2, t.MET3):
            p.box(cell, layer, x - STACK_LINE / 2, ys[0] - STACK_LINE, x + STACK_LINE / 2, ys[-1] + STACK_LINE)
        for y in ys:
            p.via1(cell, x, y)
            p.via2(cell, x, y)
            p.via3(cell, x, y)
        p.box(cell, t.MET4, *strap)
        p.box(cell, t.MET5, *strap)
        draw_via4_grid(cell, strap)
    return straps


def draw_via4_grid(cell, box):
    """Rows of via4 across a met4 and met5 box, STRAP_VIA_ROWS apart."""
    x1, y1, x2, y2 = box
    margin = t.VIA4_M5_ENC
    pitch = t.VIA4_W + t.VIA4_SPACE
    columns = int((x2 - x1 - 2 * margin - t.VIA4_W) // pitch) + 1
    rows = int((y2 - y1 - 2 * margin - t.VIA4_W) // STRAP_VIA_ROWS) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"a vss strap of {x2 - x1:.2f} x {y2 - y1:.2f} um holds no via4")
    first_x = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    first_y = (y1 + y2) / 2 - (rows - 1) * STRAP_VIA_ROWS / 2
    half = t.VIA4_W / 2
    for row in range(rows):
        for column in range(columns):
            x, y = t.snap(first_x + column * pitch), t.snap(first_y + row * STRAP_VIA_ROWS)
            p.box(cell, t.VIA4, x - half, y - half, x + half, y + half)


def net_order(net):
    if net.startswith("src") and net[3:].isdigit():
        return (0, int(net[3:]))
    return (1, net)


# SCHEMATIC

def netlist(spec, model="sky130_fd_pr__nfet_01v8"):
    """The array's SPICE subcircuit, one line per source with m = device count. Dummies are left out."""
    devices = spec.devices()
    nets = sorted({n for names in devices.values() for n in names if n != REF_DRAIN}, key=net_order)
    ports = nets + [REF_DRAIN, REF_GATE, GATE, VSS]
    lines = [f".subckt {spec.name} {' '.join(ports)}"]
    for source in sorted(spec.sources, key=lambda s: net_order(s.net)):
        width = source.m * spec.unit_width
        lines.append(f"X{source.net} {source.net} {GATE} {VSS} {VSS} {model} W={width:g} L={spec.length:g} m={source.units // source.m}")
    for m, count in sorted(spec.reference.items()):
        width = m * spec.unit_width
        lines.append(f"Xref{m} {REF_DRAIN} {REF_GATE} {VSS} {VSS} {model} W={width:g} L={spec.length:g} m={count}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# FIRST-CUT DESIGNS

FIRST_CUT_UNITS = [1, 2, 4, 8, 15, 30, 59, 104, 208, 416, 832, 1656, 3312]
CELL_M = 8


def first_cut_sources(count):
    sources = []
    for index, units in enumerate(FIRST_CUT_UNITS[:count]):
        m = 1 if index < 7 else CELL_M
        sources.append(Source(f"src{index}", units, m))
    return sources


def trial_spec():
    """The first eight first-cut sources with a reference group in the array's own mix."""
    return ArraySpec("dac10_trial", first_cut_sources(8), reference={1: 8, CELL_M: 2}, columns={1: 14, CELL_M: 2})
