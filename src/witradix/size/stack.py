import math
from dataclasses import dataclass

from witradix.lut.table import LutError
from witradix.size.design import Bias, Fet, Filter, SizingError, SliceType, VcasFilter, check_array, rounded
from witradix.size.noise import (CAP_LENGTH, MOST_FINGERS, MOST_OHMS, ROOM, analog_path, capacitor_finger,
                                 check_stack, kit_context, least_whole, size_gate_filter)

FINGER = 7.0                          # um, every stack finger, in the unit's own width bin
CASCODE_LENGTHS = (0.5, 0.25, 0.15)   # um, longest first
RESERVE = 0.03                        # V above the spec's margin that a longer cascode must keep
SWITCH_LENGTH = 0.15
SWITCH_GM_ID = 10.0                   # /V of one switch finger at tt 27 C
MIRROR_COUNTS = (1, 2, 4, 8, 16)      # bias mirror devices of the reference group's largest type
SLACK = 0.005                         # V of depth in the vcas windows given up for a smaller bias current
DIODE_WIDTHS = (0.42, 1.0, 2.0)
DIODE_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
PMOS_LENGTH = 1.0
DRIVER_LENGTH = 0.15
FANOUT = 4                            # switch gate over driver input capacitance
DRIVER_GRID = 0.05                    # um
DRIVER_LEAST = 0.42                   # um, the narrowest width the kit bins
DRIVER_DEVICES = 8
PASSES = 60                           # fixed-point passes of one set of node voltages
SETTLED = 1e-5                        # V
VDS_RANGE = (0.1, 1.8)                # V, where the tables end
VSB_RANGE = (0.0, 1.8)
# The vcas filter takes the shortest time constant of VCAS_TIMES at which some capacitor keeps the cascode bias
# contributor within BIAS_SHARE of the stack share at every point, because at power-up the cascode gates must
# settle with the gate line, whose own time constant is under 10 us. At that time constant the capacitor is the
# least that does so: a larger capacitor on a shorter resistor lowers only the resistor's own noise. For the
# design of dac10 the time constant is shortest at ff -40 C, where even 400 fingers leave about 2.7 pA/rtHz, so a
# tighter share would cost capacitor fast.
VCAS_TIMES = (10e-6, 15e-6, 20e-6, 30e-6)   # s
BIAS_SHARE = 0.7


@dataclass(frozen=True)
class Margin:
    point: str
    place: str               # source 12, reference or bias
    device: str
    vds: float               # V, magnitudes for a pfet
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat

    def text(self):
        return (f"{self.device} of {self.place} at {self.point}: VDS {self.vds:.3f} V, VDSAT {self.vdsat:.3f} V, "
                f"VDS - VDSAT {self.margin * 1e3:.1f} mV")


@dataclass
class Stack:
    slices: list             # SliceType, every source in exactly one
    reference_cascode: Fet
    bias: Bias
    vcas: dict               # point name -> V
    gate: dict               # point name -> V of vg and iref
    reference_drain: dict    # point name -> V under the reference cascode
    nodes: dict              # point name -> {source index -> {"drain": V, "tail": V}}
    output: dict             # point name -> V of outp at full scale
    margins: list            # Margin rows
    least: Margin
    vcas_filter: VcasFilter | None = None

    def transistors(self):
        """Devices of every slice, of the bias and of the vcas capacitor, a finger counted as a device of its
        own. A slice's drivers are two inverters on one path and a pass gate and an inverter on the other."""
        count = sum(len(kind.sources) * (kind.cascode.fingers + 2 * kind.switch.fingers + DRIVER_DEVICES)
                    for kind in self.slices)
        bias = self.bias
        count += (self.reference_cascode.fingers + bias.mirror_count + bias.pmos_diode.fingers
                  + bias.pmos_mirror.fingers + bias.diode.fingers)
        if self.vcas_filter is not None:
            count += self.vcas_filter.capacitor.fingers
        return count

    def to_json(self):
        return rounded({
            "slices": [{"name": kind.name, "sources": list(kind.sources), "cascode": _fet(kind.cascode),
                        "switch": _fet(kind.switch), "driver_n": _fet(kind.driver_n),
                        "driver_p": _fet(kind.driver_p)} for kind in self.slices],
            "reference_cascode": _fet(self.reference_cascode),
            "bias": {**{name: _fet(fet) for name, fet in self.bias.devices().items()},
                     "mirror_count": self.bias.mirror_count, "current_A": self.bias.current,
                     "pfet_gate_V": self.bias.pfet_gate},
            "vcas_filter": _vcas_json(self.vcas_filter),
            "vcas_V": self.vcas,
            "gate_V": self.gate,
            "reference_drain_V": self.reference_drain,
            "nodes_V": {point: {str(index): node for index, node in nodes.items()}
                        for point, nodes in self.nodes.items()},
            "output_V": self.output,
            "margins": [_row(row) for row in self.margins],
            "least": _row(self.least),
        })

    def lines(self):
        lines = []
        for kind in self.slices:
            lines.append(f"stack {kind.name}, sources {_span(kind.sources)}: cascode {_geometry(kind.cascode)}, "
                         f"switch {_geometry(kind.switch)}, drivers n {kind.driver_n.width:g} um "
                         f"p {kind.driver_p.width:g} um")
        bias = self.bias
        currents = sorted(bias.current.values())
        lines.append(f"stack bias: {bias.mirror_count} mirror devices of {bias.mirror.width:g} um / "
                     f"{bias.mirror.length:g} um, pfet pair {_geometry(bias.pmos_mirror)}, vcas diode "
                     f"{_geometry(bias.diode)}, {currents[0] * 1e6:.2f} to {currents[-1] * 1e6:.2f} uA")
        lines += _vcas_lines(self.vcas_filter)
        drains = {point: min(node["drain"] for node in nodes.values()) for point, nodes in self.nodes.items()}
        low, high = min(drains, key=drains.get), max(drains, key=drains.get)
        lines.append(f"stack lowest unit drain {drains[low]:.3f} V ({low}) to {drains[high]:.3f} V ({high}), "
                     f"vcas {min(self.vcas.values()):.3f} to {max(self.vcas.values()):.3f} V")
        lines.append(f"stack least margin {self.least.margin * 1e3:.1f} mV: {self.least.device} of "
                     f"{self.least.place} at {self.least.point}")
        return lines


def _fet(fet):
    return {"device": fet.device, "width_um": fet.width, "length_um": fet.length, "fingers": fet.fingers}


def _vcas_json(chosen):
    if chosen is None:
        return None
    resistor = chosen.resistor
    return {"resistor": {"device": resistor.device, "width_um": resistor.width, "length_um": resistor.length,
                         "squares": resistor.squares, "ohms": resistor.ohms},
            "capacitor": _fet(chosen.capacitor), "time_constant_s": chosen.time, "bias_share": BIAS_SHARE,
            "points": chosen.points}


def _vcas_lines(chosen):
    if chosen is None:
        return []
    resistor, capacitor = chosen.resistor, chosen.capacitor
    figures = chosen.points.values()
    capacitances = [item["capacitance_f"] for item in figures]
    corners = [item["corner_hz"] for item in figures]
    name, bias = max(((point, item["bias_A"]) for point, item in chosen.points.items()), key=lambda item: item[1])
    return [f"stack vcas filter for the source cascodes: {resistor.device} of {resistor.squares:g} squares "
            f"(L = {resistor.length:g} um, {resistor.ohms / 1e3:.1f} kohm nominal at {ROOM:g} C), MOS capacitor "
            f"{_geometry(capacitor)} ({min(capacitances) * 1e12:.1f} to {max(capacitances) * 1e12:.1f} pF), "
            f"corner {min(corners) / 1e3:.1f} to {max(corners) / 1e3:.1f} kHz; the reference cascode stays on "
            "the diode's vcas",
            f"stack vcas filter rule: time constant within {chosen.time * 1e6:g} us, the least capacitor for a cascode "
            f"bias contributor within {BIAS_SHARE:g} of the stack share, largest {bias * 1e12:.2f} pA/rtHz at {name}"]


def _row(row):
    return {"point": row.point, "place": row.place, "device": row.device, "vds_V": row.vds, "vdsat_V": row.vdsat,
            "margin_V": row.margin}


def _geometry(fet):
    return f"{fet.fingers} x {fet.width / fet.fingers:g} um / {fet.length:g} um"


def _span(indices):
    indices = sorted(indices)
    if indices == list(range(indices[0], indices[-1] + 1)) and len(indices) > 1:
        return f"{indices[0]}-{indices[-1]}"
    return ", ".join(str(index) for index in indices)


def least(rows):
    """The row of the smallest VDS - VDSAT, the first listed where two are equal."""
    if not rows:
        raise SizingError("stack: no margin to pick from")
    return min(rows, key=lambda row: row.margin)


def check(rows, margin):
    worst = least(rows)
    if worst.margin < margin:
        raise SizingError(f"stack headroom: {worst.text()}, below the margin of {margin * 1e3:g} mV")
    return worst


# LOOKUPS

@dataclass(frozen=True)
class _Figures:
    vgs: float
    current: float           # A, all fingers
    vdsat: float


def _clip(value, limits):
    return min(max(value, limits[0]), limits[1])


def _lookup(table, point, fet, vds, what, *, vsb=None, clamp=False, **bias):
    """Operating point of fet with its fingers in parallel. clamp holds VDS and VSB inside the tables, for the
    passes of a fixed point; the final figures are read without it."""
    if clamp:
        vds = _clip(vds, VDS_RANGE)
        vsb = None if vsb is None else _clip(vsb, VSB_RANGE)
    if "current" in bias:
        bias["current"] = bias["current"] / fet.fingers
    try:
        op = table.op(point.process, point.temp, fet.width / fet.fingers, fet.length, vds, vsb=vsb, **bias)
    except LutError as error:
        raise SizingError(f"stack: {what} at {point.name}: {error}") from None
    return _Figures(op.vgs, op.id * fet.fingers, op.vdsat)


def _settle(step, start, what, point):
    """Fixed point of step from start; step takes and returns a tuple of voltages."""
    value = start
    for _ in range(PASSES):
        new = step(value)
        if max(abs(a - b) for a, b in zip(new, value)) < SETTLED:
            return new
        value = new
    raise SizingError(f"stack: {what} at {point.name} does not settle in {PASSES} passes")


# INPUTS

def _check_inputs(spec, tables, array):
    if not spec.points:
        raise SizingError("stack: the spec names no point")
    check_array(array, spec.points, "stack")
    if getattr(tables.stack, "body", None) is None:
        raise SizingError(f"stack: {tables.stack.path} holds no body tables, which the cascodes and switches need; "
                          "build them again with witradix lut")


def _nominal(spec):
    for point in spec.points:
        if point.process == "tt" and abs(point.temp - 27) < 1e-9:
            return point
    raise SizingError("stack: the points hold no tt 27 C")


# SIZES

def _drivers(spec, tables, switch, nominal):
    """Inverter pair of one slice: the pfet as strong as the nfet, the two together FANOUT times lighter than
    the switch gate."""
    half = spec.vdd / 2
    n = Fet(spec.stack_device, 1.0, DRIVER_LENGTH)
    p = Fet(spec.driver_device, 1.0, DRIVER_LENGTH)
    strength = (_lookup(tables.stack, nominal, n, spec.vdd, "the driver nfet", vgs=spec.vdd).current
                / _lookup(tables.driver, nominal, p, spec.vdd, "the driver pfet", vgs=spec.vdd).current)
    load = _gate_capacitance(tables.stack, nominal, switch, half) / FANOUT
    width = load / (_gate_capacitance(tables.stack, nominal, n, half)
                    + strength * _gate_capacitance(tables.driver, nominal, p, half))

    def snap(value):
        return round(max(DRIVER_LEAST, round(value / DRIVER_GRID) * DRIVER_GRID), 3)

    width_n = snap(width)
    return Fet(spec.stack_device, width_n, DRIVER_LENGTH), Fet(spec.driver_device, snap(strength * width_n),
                                                                DRIVER_LENGTH)


def _gate_capacitance(table, point, fet, vgs):
    try:
        op = table.op(point.process, point.temp, fet.width / fet.fingers, fet.length, vgs, vgs=vgs)
    except LutError as error:
        raise SizingError(f"stack: gate capacitance of {fet.device} at {point.name}: {error}") from None
    return op.cgg * fet.fingers


def _fingers(current, per_finger, round_up=False):
    ratio = current / per_finger
    return max(1, math.ceil(ratio - 1e-9) if round_up else math.floor(ratio + 0.5))


def _slices(spec, tables, array, length, nominal):
    """One slice type for every set of sources with the same cascode and switch finger counts. The cascodes
    carry the reference cascode's current per finger, so their sources sit near the reference drain."""
    switch_finger = _lookup(tables.stack, nominal, Fet(spec.stack_device, FINGER, SWITCH_LENGTH), 0.5,
                            "a switch finger", gm_id=SWITCH_GM_ID).current
    groups = {}
    for source in sorted(array.sources, key=lambda item: item.index):
        top = max(source.currents[point.name] for point in spec.points)
        key = (_fingers(top, spec.reference_current), _fingers(top, switch_finger, round_up=True))
        groups.setdefault(key, []).append(source.index)
    slices = []
    for number, ((cascode, switch), indices) in enumerate(sorted(groups.items())):
        switch_fet = Fet(spec.stack_device, switch * FINGER, SWITCH_LENGTH, switch)
        driver_n, driver_p = _drivers(spec, tables, switch_fet, nominal)
        slices.append(SliceType(f"slice{number}", indices, Fet(spec.stack_device, cascode * FINGER, length, cascode),
                                switch_fet, driver_n, driver_p))
    return slices


# TAILS

def _tails(spec, tables, array, kinds, point):
    """Tail of every source with its switch on and outp at the lowest swing; the switch gate sits at vdd."""
    out = point.vdd - spec.lowest_output
    tails = {}
    for source in array.sources:
        switch = kinds[source.index].switch
        current = source.currents[point.name]
        what = f"the switch of source {source.index}"

        def step(value, switch=switch, current=current, what=what):
            tail = value[0]
            vgs = _lookup(tables.stack, point, switch, out - tail, what, vsb=tail, clamp=True, current=current).vgs
            return (point.vdd - vgs,)

        tails[source.index] = _settle(step, (point.vdd - 0.8,), f"the tail of source {source.index}", point)[0]
    return tails


# WINDOWS

def _window(spec, tables, array, kinds, reference_cascode, tails, point):
    """Lowest and highest vcas at which every unit, cascode and the reference keep the spec's margin, the lowest
    above the highest where none does; the switch does not depend on vcas. Each edge is found at the drain and
    mapped to vcas through the cascode's VGS."""
    unit = array.unit
    margin = spec.margin
    source_table, stack = tables.source, tables.stack
    gate = _lookup(source_table, point, Fet(spec.device, unit.width, unit.length), array.unit_drain,
                   "the single unit", current=array.unit_currents[point.name]).vgs
    lows, highs = [], []

    # an edge can lie below the tables' least VDS, where VGS hardly depends on it
    def vcas_at(fet, drain, top, current, what):
        return drain + _lookup(stack, point, fet, top - drain, what, vsb=drain, clamp=True, current=current).vgs

    def cascode_high(fet, top, current, what):
        drain = top / 2
        for _ in range(3):
            vdsat = _lookup(stack, point, fet, max(top - drain, VDS_RANGE[0]), what, vsb=max(drain, 0.0),
                            clamp=True, current=current).vdsat
            drain = top - vdsat - margin
        return drain

    group = max(_lookup(source_table, point, Fet(spec.device, m * unit.width, unit.length), array.unit_drain,
                        f"the reference device of {m} units", clamp=True, vgs=gate).vdsat for m in array.reference)
    low = group + margin
    high = cascode_high(reference_cascode, gate, spec.reference_current, "the reference cascode")
    lows.append(vcas_at(reference_cascode, low, gate, spec.reference_current, "the reference cascode"))
    highs.append(vcas_at(reference_cascode, high, gate, spec.reference_current, "the reference cascode"))

    for source in array.sources:
        current = source.currents[point.name]
        cascode = kinds[source.index].cascode
        what = f"the cascode of source {source.index}"
        device = Fet(spec.device, source.m * unit.width, unit.length)
        drain = array.unit_drain
        for _ in range(2):
            drain = _lookup(source_table, point, device, drain, f"the units of source {source.index}", clamp=True,
                            current=current / source.cells).vdsat + margin
        high = cascode_high(cascode, tails[source.index], current, what)
        lows.append(vcas_at(cascode, drain, tails[source.index], current, what))
        highs.append(vcas_at(cascode, high, tails[source.index], current, what))
    return max(lows), min(highs)


# BIAS BRANCH

def _mirror_type(array):
    return max(array.reference)


def _diodes(spec, tables, array, nominal):
    """vcas that each candidate diode gives at every point, its current read at a drain of 0.9 V."""
    unit = array.unit
    m = _mirror_type(array)
    mirror = Fet(spec.device, m * unit.width, unit.length)
    per_device = {}
    for point in spec.points:
        gate = _lookup(tables.source, point, Fet(spec.device, unit.width, unit.length), array.unit_drain,
                       "the single unit", current=array.unit_currents[point.name]).vgs
        per_device[point.name] = _lookup(tables.source, point, mirror, 0.9, "the bias mirror", vgs=gate).current
    found = {}
    for count in MIRROR_COUNTS:
        for width in DIODE_WIDTHS:
            for length in DIODE_LENGTHS:
                diode = Fet(spec.stack_device, width, length)
                try:
                    found[(count, width, length)] = {
                        point.name: _lookup(tables.stack, point, diode, 0.9, "the vcas diode",
                                            current=count * per_device[point.name]).vgs for point in spec.points}
                except SizingError:
                    continue
    return found


def _pick_diode(diodes, windows):
    """Of the candidates within SLACK of the deepest inside every point's vcas window, the one of the least
    current, then of the least area."""
    scores = {key: min(min(values[name] - low, high - values[name]) for name, (low, high) in windows.items())
              for key, values in diodes.items()}
    deepest = max(scores.values())
    near = [key for key, score in scores.items() if score >= deepest - SLACK]
    count, width, length = min(near, key=lambda key: (key[0], key[1] * key[2], key[1], key[2]))
    return count, width, length, scores[(count, width, length)]


def _bias(spec, tables, array, count, width, length, nominal):
    unit = array.unit
    m = _mirror_type(array)
    current = count * m * array.unit_currents[nominal.name]
    fingers = _fingers(current, spec.reference_current, round_up=True)
    pmos = Fet(spec.driver_device, fingers * FINGER, PMOS_LENGTH, fingers)
    return Bias(Fet(spec.device, m * unit.width, unit.length), count, pmos, pmos,
                Fet(spec.stack_device, width, length))


# OPERATING POINT

@dataclass
class _Solved:
    gate: float
    vcas: float
    reference_drain: float
    bias_current: float
    pfet_gate: float         # V of the pfet pair's gates
    nodes: dict
    rows: list


def _solve(spec, tables, array, kinds, reference_cascode, bias, tails, point):
    unit = array.unit
    out = point.vdd - spec.lowest_output
    stack, source_table, driver = tables.stack, tables.source, tables.driver
    single = Fet(spec.device, unit.width, unit.length)
    iref = spec.reference_current

    def step(value):
        gate, source_gate, vcas, drain = value
        gate = _lookup(source_table, point, single, drain, "the single unit", clamp=True,
                       current=array.unit_currents[point.name]).vgs
        mirror = bias.mirror_count * _lookup(source_table, point, bias.mirror, point.vdd - source_gate,
                                             "the bias mirror", clamp=True, vgs=gate).current
        source_gate = _lookup(driver, point, bias.pmos_diode, source_gate, "the bias pfet diode", clamp=True,
                              current=mirror).vgs
        current = _lookup(driver, point, bias.pmos_mirror, point.vdd - vcas, "the bias pfet mirror", clamp=True,
                          vgs=source_gate).current
        vcas = _lookup(stack, point, bias.diode, vcas, "the vcas diode", clamp=True, current=current).vgs
        drain = vcas - _lookup(stack, point, reference_cascode, gate - drain, "the reference cascode",
                               vsb=drain, clamp=True, current=iref).vgs
        return gate, source_gate, vcas, drain

    gate, source_gate, vcas, reference_drain = _settle(step, (0.5, 0.7, 0.9, array.unit_drain),
                                                       "the reference and bias branch", point)
    rows = []

    def row(place, device, vds, vdsat):
        rows.append(Margin(point.name, place, device, vds, vdsat))

    # REFERENCE AND BIAS
    cascode = _lookup(stack, point, reference_cascode, gate - reference_drain, "the reference cascode",
                      vsb=reference_drain, current=iref)
    row("reference", "reference cascode", gate - reference_drain, cascode.vdsat)
    for m in sorted(array.reference):
        device = _lookup(source_table, point, Fet(spec.device, m * unit.width, unit.length), reference_drain,
                         f"the reference device of {m} units", vgs=gate)
        row("reference", "reference unit" if m == 1 else f"reference cell of {m} units", reference_drain, device.vdsat)
    mirror = _lookup(source_table, point, bias.mirror, point.vdd - source_gate, "the bias mirror", vgs=gate)
    row("bias", "mirror", point.vdd - source_gate, mirror.vdsat)
    pfet_diode = _lookup(driver, point, bias.pmos_diode, source_gate, "the bias pfet diode",
                         current=bias.mirror_count * mirror.current)
    row("bias", "pfet diode", source_gate, pfet_diode.vdsat)
    pfet_mirror = _lookup(driver, point, bias.pmos_mirror, point.vdd - vcas, "the bias pfet mirror", vgs=source_gate)
    row("bias", "pfet mirror", point.vdd - vcas, pfet_mirror.vdsat)
    diode = _lookup(stack, point, bias.diode, vcas, "the vcas diode", current=pfet_mirror.current)
    row("bias", "vcas diode", vcas, diode.vdsat)

    # SOURCES
    nodes = {}
    for source in array.sources:
        kind = kinds[source.index]
        current = source.currents[point.name]
        tail = tails[source.index]
        place = f"source {source.index}"
        what = f"the cascode of {place}"

        def step(value, kind=kind, current=current, tail=tail, what=what):
            drain = value[0]
            return (vcas - _lookup(stack, point, kind.cascode, tail - drain, what, vsb=drain, clamp=True,
                                   current=current).vgs,)

        drain = _settle(step, (reference_drain,), f"the drain of {place}", point)[0]
        nodes[source.index] = {"drain": drain, "tail": tail}
        device = Fet(spec.device, source.m * unit.width, unit.length)
        units = _lookup(source_table, point, device, drain, f"the units of {place}", current=current / source.cells)
        cascode = _lookup(stack, point, kind.cascode, tail - drain, what, vsb=drain, current=current)
        switch = _lookup(stack, point, kind.switch, out - tail, f"the switch of {place}", vsb=tail, current=current)
        row(place, "unit" if source.m == 1 else f"cell of {source.m} units", drain, units.vdsat)
        row(place, "cascode", tail - drain, cascode.vdsat)
        row(place, "switch", out - tail, switch.vdsat)
    return _Solved(gate, vcas, reference_drain, pfet_mirror.current, point.vdd - source_gate, nodes, rows)


# STAGE

@dataclass
class _Design:
    slices: list
    reference_cascode: Fet
    bias: Bias
    solved: dict             # point name -> _Solved
    least: Margin


def _design(spec, tables, array, length, nominal, diodes, tails_of):
    slices = _slices(spec, tables, array, length, nominal)
    kinds = {index: kind for kind in slices for index in kind.sources}
    reference_cascode = Fet(spec.stack_device, FINGER, length, 1)
    tails = {point.name: tails_of(kinds, point) for point in spec.points}
    windows = {point.name: _window(spec, tables, array, kinds, reference_cascode, tails[point.name], point)
               for point in spec.points}
    count, width, diode_length, _ = _pick_diode(diodes, windows)
    bias = _bias(spec, tables, array, count, width, diode_length, nominal)
    solved = {point.name: _solve(spec, tables, array, kinds, reference_cascode, bias, tails[point.name], point)
              for point in spec.points}
    rows = [row for item in solved.values() for row in item.rows]
    return _Design(slices, reference_cascode, bias, solved, least(rows))


def size_stack(spec, tables, array):
    """Cascode, switch pair and drivers of every source, the reference cascode and the cascode bias branch, with
    the headroom of every stack device at every point of the spec."""
    _check_inputs(spec, tables, array)
    nominal = _nominal(spec)
    diodes = _diodes(spec, tables, array, nominal)
    if not diodes:
        raise SizingError("stack: no candidate vcas diode lies inside the tables")
    cache = {}

    def tails_of(kinds, point):
        key = (point.name, tuple(sorted((index, kind.switch) for index, kind in kinds.items())))
        if key not in cache:
            cache[key] = _tails(spec, tables, array, kinds, point)
        return cache[key]

    chosen = None
    failures = []
    for length in CASCODE_LENGTHS:
        try:
            design = _design(spec, tables, array, length, nominal, diodes, tails_of)
        except SizingError as error:
            failures.append(str(error))
            continue
        if chosen is None or design.least.margin > chosen.least.margin:
            chosen = design
        if design.least.margin >= spec.margin + RESERVE:
            chosen = design
            break
    if chosen is None:
        raise SizingError(failures[0])

    rows = [row for item in chosen.solved.values() for row in item.rows]
    worst = check(rows, spec.margin)
    chosen.bias.current = {name: item.bias_current for name, item in chosen.solved.items()}
    chosen.bias.pfet_gate = {name: item.pfet_gate for name, item in chosen.solved.items()}
    stack = Stack(
        slices=chosen.slices,
        reference_cascode=chosen.reference_cascode,
        bias=chosen.bias,
        vcas={name: item.vcas for name, item in chosen.solved.items()},
        gate={name: item.gate for name, item in chosen.solved.items()},
        reference_drain={name: item.reference_drain for name, item in chosen.solved.items()},
        nodes={name: item.nodes for name, item in chosen.solved.items()},
        output={point.name: point.vdd - spec.lowest_output for point in spec.points},
        margins=rows,
        least=worst,
    )
    stack.vcas_filter = size_vcas_filter(spec, tables, array, stack)
    return stack


# VCAS FILTER

class VcasRule:
    """The vcas filter's rule on one stack: for a capacitor of some fingers, the longest resistor within the time
    constant and the cascode bias contributor at every point, each judged with the gate-line filter that the
    noise stage picks beside it."""

    def __init__(self, spec, tables, array, stack, time=VCAS_TIMES[0]):
        check_stack(spec, array, stack)
        self.spec, self.tables, self.array = spec, tables, array
        self.context = kit_context(spec, tables)
        resistor = self.context.resistor
        self.paths = [analog_path(spec, tables, array, stack, point, self.context) for point in spec.points]
        self.finger = [capacitor_finger(tables, array, path.point, stack.vcas[path.point.name], self.context)
                       for path in self.paths]
        self.width = min(resistor.widths)
        self.device = resistor.widths[self.width]
        self.target = BIAS_SHARE * spec.noise_budget["stack"]
        self.time = time                 # s
        nominal = resistor.corner("tt", "nom")
        start = resistor.ohms(self.width, 0.0, nominal, ROOM)
        self.most = int((MOST_OHMS - start) / (resistor.ohms(self.width, 1.0, nominal, ROOM) - start) / self.width)

    def ohms(self, squares, path):
        return self.context.resistor.ohms(self.width, squares * self.width, path.corner, path.point.temp)

    def fits(self, squares, fingers):
        return all(self.ohms(squares, path) * fingers * one <= self.time for path, one in zip(self.paths, self.finger))

    def squares(self, fingers):
        """Longest resistor, up to MOST_OHMS, within the time constant at every point; 0 where one square is too
        long."""
        if not self.fits(1, fingers):
            return 0
        return least_whole(self.most, lambda count: not self.fits(count + 1, fingers))

    def bias(self, fingers):
        """Cascode bias contributor (A/rtHz) at every point with the longest resistor for fingers."""
        squares = self.squares(fingers)
        if squares == 0:
            return [math.inf] * len(self.paths)
        vcas = [(self.ohms(squares, path), fingers * one) for path, one in zip(self.paths, self.finger)]
        _, _, resistances, extra = size_gate_filter(self.spec, self.tables, self.array, self.context, self.paths,
                                                    vcas, lambda text: None)
        return [math.sqrt(path.noise(gate_ohms, added, *figures)["bias"])
                for path, gate_ohms, added, figures in zip(self.paths, resistances, extra, vcas)]

    def enough(self, fingers):
        return max(self.bias(fingers)) <= self.target


def size_vcas_filter(spec, tables, array, stack):
    """Resistor from the vcas diode and MOS capacitor on the source cascodes' gates."""
    rule = VcasRule(spec, tables, array, stack)
    for time in VCAS_TIMES:
        rule.time = time
        noise = rule.bias(MOST_FINGERS)
        if max(noise) <= rule.target:
            break
    else:
        worst = max(range(len(noise)), key=noise.__getitem__)
        raise SizingError(f"stack: the cascode bias stays at {noise[worst] * 1e12:.3g} pA/rtHz at "
                          f"{rule.paths[worst].point.name} with a vcas capacitor of {MOST_FINGERS} fingers and a "
                          f"time constant of {rule.time * 1e6:g} us, over {BIAS_SHARE:g} of the stack share of "
                          f"{spec.noise_budget['stack'] * 1e12:g} pA/rtHz")
    fingers = least_whole(MOST_FINGERS, rule.enough)
    squares = rule.squares(fingers)

    length = round(squares * rule.width, 4)
    resistor = rule.context.resistor
    chosen = Filter(rule.device, rule.width, length, squares,
                    resistor.ohms(rule.width, length, resistor.corner("tt", "nom"), ROOM))
    points = {}
    for path, one, value in zip(rule.paths, rule.finger, rule.bias(fingers)):
        ohms, capacitance = rule.ohms(squares, path), fingers * one
        points[path.point.name] = {"ohms": ohms, "capacitance_f": capacitance,
                                   "cascode_capacitance_f": path.cascode_capacitance,
                                   "corner_hz": 1 / (2 * math.pi * ohms * capacitance),
                                   "time_constant_s": ohms * capacitance, "bias_A": value}
    return VcasFilter(chosen, Fet(spec.device, fingers * array.unit.width, CAP_LENGTH, fingers), rule.time, points)
