import math
import re
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from witradix.lut.kit import Kit, KitError
from witradix.lut.table import LutError
from witradix.size.design import Fet, SizingError, rounded

BOLTZMANN = 1.380649e-23     # J/K
ELECTRON = 1.602176634e-19   # C
FREQUENCY = 1e6              # Hz, the noise row
CONTRIBUTORS = ("array", "gate_line", "stack", "reference")
MARGIN = 0.8                 # the filter is sized for this fraction of the gate-line share
MOST_OHMS = 2e6              # nominal resistor beyond which a MOS capacitor is added instead
ROOM = 27.0                  # C, where Filter.ohms is given
CAP_LENGTH = 8.0             # um, one finger of the MOS capacitor
MOST_FINGERS = 400
DIFFUSION = 0.29             # um, end source or drain column of a drawn device
REFERENCE_SPREAD = 0.1       # largest error of the reference group's current against iref
RESISTOR = "sky130_fd_pr__res_high_po"


# KIT

def _parameter(path, name):
    """A corner parameter written as {A+corner_factor*B}, with corner_factor = 1 as in every corner section."""
    if not path.is_file():
        raise SizingError(f"noise: the kit has no {path.name}")
    found = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                      r"([-+0-9.eE]+)\s*\}", path.read_text(), re.MULTILINE)
    if found is None:
        raise SizingError(f"noise: {path.name} has no parameter {name} in the form {{A+corner_factor*B}}")
    return float(found.group(1)) + float(found.group(2))


@dataclass(frozen=True)
class ResistorModel:
    """The kit's high-resistance poly: a head and a body in series, the body with its own tc1 and tc2."""
    folder: object           # the kit's continuous model folder
    head_sheet: float        # ohm per square of the head
    head_width: float        # um added to the effective width for the head
    length_offset: float     # um added to the drawn length for the body
    width_offset: float      # um, fixed part of the body's width change
    polycd_gain: float       # um of width change per metre of sw_polycd
    crowding: float          # um of width lost per um below crowding_width
    crowding_width: float    # um
    tc1: float               # 1/K
    tc2: float               # 1/K2
    tnom: float              # C
    widths: dict             # allowed drawn width (um) -> the kit's subcircuit of that width

    @classmethod
    def read(cls, kit):
        path = kit.combined / "continuous" / "models_resistors.spice"
        if not path.is_file():
            raise SizingError(f"noise: kit {kit.name} has no {path.name}")
        text = path.read_text()
        start = re.search(rf"^\.subckt\s+{RESISTOR}\s", text, re.MULTILINE)
        end = start and re.search(rf"^\.ends\s+{RESISTOR}\b", text[start.end():], re.MULTILINE)
        if not end:
            raise SizingError(f"noise: {path.name} has no subcircuit {RESISTOR}")
        body = text[start.end():start.end() + end.start()]

        def find(pattern, what):
            found = re.search(pattern, body, re.MULTILINE)
            if found is None:
                raise SizingError(f"noise: cannot read the {what} of {RESISTOR} in {path.name}; the kit's "
                                  "model differs from the one this reader was written for")
            return [float(value) for value in found.groups()]

        number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
        width_offset, polycd_gain = find(rf"rbody_dw\s*=\s*\{{{number}\+sw_polycd\*{number}\}}", "width change")
        head_sheet, = find(rf"rhead_ps\s*=\s*{number}", "head sheet resistance")
        crowding, crowding_width = find(rf"weff\s*=\s*\{{w\+rbody_dw-{number}\*max\({number}-w,0\)\+2\*sw_polycd\}}",
                                        "effective width")
        length_offset, = find(rf"leff\s*=\s*\{{l\+{number}\}}", "effective length")
        head_width, = find(rf"^rhead\s.*\bw\s*=\s*\{{weff\+{number}\}}\s+l\s*=\s*1\s*$", "head geometry")
        find(r"^\.model\s+rbody_model\s+r\s*\n\+\s*rsh\s*=\s*\{sw_sky130_fd_pr__res_high_po_rs\*", "body model")
        find(r"^\.model\s+rhead_model\s+r\s*\n\+\s*rsh\s*=\s*\{rhead_ps\*sw_poly_head_res\*", "head model")
        coefficients = re.search(r"tc1\s*=\s*\{(\w+)\}\s+tc2\s*=\s*\{(\w+)\}\s+tnom\s*=\s*([0-9.]+)", body)
        if coefficients is None:
            raise SizingError(f"noise: cannot read the temperature coefficients of {RESISTOR} in {path.name}")
        values = []
        for name in coefficients.groups()[:2]:
            found = re.search(rf"^\.param\s+{name}\s*=\s*{number}", text, re.MULTILINE)
            if found is None:
                raise SizingError(f"noise: {path.name} has no parameter {name}")
            values.append(float(found.group(1)))

        # the kit's fixed-width subcircuits are the widths its rules allow
        fixed = kit.combined / "rescap" / "sky130_fd_pr__model__res.model.spice"
        if not fixed.is_file():
            raise SizingError(f"noise: kit {kit.name} has no rescap/{fixed.name}")
        widths = {}
        for match in re.finditer(rf"^\.subckt\s+({RESISTOR}_\w+)\s.*\n\s*x\w*\s.*\b{RESISTOR}\b.*\bw\s*=\s*{number}",
                                 fixed.read_text(), re.MULTILINE):
            widths[float(match.group(2))] = match.group(1)
        if not widths:
            raise SizingError(f"noise: {fixed.name} holds no fixed-width {RESISTOR}")
        return cls(path.parent, head_sheet, head_width, length_offset, width_offset, polycd_gain, crowding,
                   crowding_width, values[0], values[1], float(coefficients.group(3)), widths)

    def corner(self, process, resistance):
        """Sheet resistance, head factor and poly CD of one fet corner and one resistor corner."""
        fets = self.folder / f"parameters_fet_{process}.spice"
        resistors = self.folder / f"parameters_res_{resistance}.spice"
        return (_parameter(resistors, "sw_sky130_fd_pr__res_high_po_rs"),
                _parameter(resistors, "sw_poly_head_res"),
                _parameter(fets, "sw_polycd"))

    def ohms(self, width, length, corner, temp):
        sheet, head_factor, polycd = corner
        change = self.width_offset + polycd * self.polycd_gain
        effective = width + change - self.crowding * max(self.crowding_width - width, 0.0) + 2 * polycd
        head = self.head_sheet * head_factor / (effective + self.head_width)
        rise = temp - self.tnom
        body = sheet * (length + self.length_offset) / effective * (1 + self.tc1 * rise + self.tc2 * rise ** 2)
        return head + body


class Overlap:
    """Gate overlap capacitance from the kit's model cards.

    The tables' cgg is BSIM4's intrinsic cggb, which leaves out cgso and cgdo. For the unit at tt 27 C the gate
    capacitance in an ac analysis was 1.29 times the table's, and cgso plus cgdo times W gives the difference.
    """

    def __init__(self, kit):
        self.kit = kit
        self._cards = {}
        self._oxides = {}

    def _figures(self, name):
        if name not in self._cards:
            try:
                device = self.kit.device(name)
            except KitError as error:
                raise SizingError(f"noise: {error}") from None
            text = self.kit.models.read_text()
            start = re.search(rf"^\.subckt\s+{re.escape(device.subckt)}\s", text, re.MULTILINE)
            end = re.search(rf"^\.ends\s+{re.escape(device.subckt)}\b", text[start.end():], re.MULTILINE)
            body = text[start.end():start.end() + end.start()] if end else ""
            cards = {}
            for item in device.bins:
                card = re.search(rf"^\.model\s+{device.model}\.{item.number}\s.*?(?=^\.model|\Z)", body,
                                 re.MULTILINE | re.DOTALL)
                values = []
                for key in ("cgso", "cgdo"):
                    found = card and re.search(rf"\b{key}\s*=\s*\{{([0-9.eE+-]+)/sw_func_tox_(\w+?)_ratio\}}",
                                               card.group(0))
                    if not found:
                        raise SizingError(f"noise: cannot read {key} of {device.model}.{item.number} in "
                                          f"{self.kit.models.name}")
                    values.append((float(found.group(1)), found.group(2)))
                cards[item.number] = values
            self._cards[name] = (device, cards)
        return self._cards[name]

    def per_um(self, name, process, width, length):
        """Overlap capacitance of both gate edges in F per um of width."""
        device, cards = self._figures(name)
        try:
            number = device.bin(width, length).number
        except KitError as error:
            raise SizingError(f"noise: {error}") from None
        return sum(value * self._thinning(oxide, process) for value, oxide in cards[number]) * 1e-6

    def _thinning(self, oxide, process):
        """Nominal over corner oxide thickness, which scales cgso and cgdo in the kit's cards."""
        if (oxide, process) not in self._oxides:
            corner = _parameter(self.kit.combined / "continuous" / f"parameters_fet_{process}.spice",
                                f"sw_tox_{oxide}_corner")
            found = re.search(rf"\bsw_tox_{oxide}_nom\s*=\s*([0-9.eE+-]+)", self.kit.globals.read_text())
            if found is None:
                raise SizingError(f"noise: {self.kit.globals.name} has no sw_tox_{oxide}_nom")
            self._oxides[oxide, process] = float(found.group(1)) / corner
        return self._oxides[oxide, process]


# RECORDS

@dataclass(frozen=True)
class Filter:
    device: str              # the kit's fixed-width subcircuit
    width: float             # um
    length: float            # um
    squares: float           # drawn, length over width
    ohms: float              # at the kit's nominal sheet resistance and 27 C


def worst(rows):
    """Point name and total of the row with the largest total; the first of equal ones."""
    if not rows:
        raise SizingError("noise: no point to pick the worst from")
    name = None
    for point, row in rows.items():
        if "total" not in row or not math.isfinite(row["total"]):
            raise SizingError(f"noise: the row of {point} has no finite total")
        if name is None or row["total"] > rows[name]["total"]:
            name = point
    return name, rows[name]["total"]


@dataclass
class Noise:
    filter: Filter
    capacitor: Fet | None
    gate_capacitance: float  # F on the gate line, least over the points
    corner_frequency: float  # Hz, highest over the points
    time_constant: float     # s, longest over the points
    rows: dict               # point name -> contributor -> A/rtHz
    worst: tuple             # (point name, total in A/rtHz)
    budget: dict             # contributor -> A/rtHz
    limit: float             # A/rtHz
    points: dict             # point name -> filter figures there

    def to_json(self):
        capacitor = None
        if self.capacitor is not None:
            capacitor = {"device": self.capacitor.device, "width_um": rounded(self.capacitor.width),
                         "length_um": rounded(self.capacitor.length), "fingers": self.capacitor.fingers}
        return {
            "filter": {"device": self.filter.device, "width_um": rounded(self.filter.width),
                       "length_um": rounded(self.filter.length), "squares": rounded(self.filter.squares),
                       "ohms": rounded(self.filter.ohms)},
            "capacitor": capacitor,
            "gate_capacitance_f": rounded(self.gate_capacitance),
            "corner_hz": rounded(self.corner_frequency),
            "time_constant_s": rounded(self.time_constant),
            "frequency_hz": FREQUENCY,
            "margin": MARGIN,
            "budget": {name: rounded(value) for name, value in self.budget.items()},
            "limit": rounded(self.limit),
            "rows": {point: {name: rounded(value) for name, value in row.items()} for point, row in self.rows.items()},
            "worst": {"point": self.worst[0], "total": rounded(self.worst[1])},
            "points": {point: {name: rounded(value) for name, value in figures.items()}
                       for point, figures in self.points.items()},
        }

    def lines(self):
        name, _ = self.worst
        row = self.rows[name]
        total = math.sqrt(sum(value ** 2 for value in self.budget.values()))
        lines = [f"noise at {FREQUENCY / 1e6:g} MHz, full-scale code, worst point {name} (pA/rtHz)",
                 f"{'contributor':<12} {'budget':>8} {'predicted':>10}"]
        for contributor in CONTRIBUTORS:
            lines.append(f"{contributor:<12} {self.budget[contributor] * 1e12:8.1f} {row[contributor] * 1e12:10.1f}")
        lines.append(f"{'total':<12} {total * 1e12:8.1f} {row['total'] * 1e12:10.1f}")
        lines.append(f"{'limit':<12} {self.limit * 1e12:8.1f}")
        lines.append("reference: 2qI of the reference current; the benches' reference source is noiseless")
        return lines


# SMALL SIGNAL

@dataclass
class _Device:
    gm: float                # S
    gds: float               # S
    cgg: float               # F
    power: float             # A2/Hz of drain current noise
    current: float           # A
    vgs: float


def _lookup(table, point, width, length, vds, what, overlap, fingers=1, vsb=None, **bias):
    """One operating point of fingers parallel devices of total width width; extensive figures are summed and
    cgg carries the overlap."""
    if "current" in bias:
        bias["current"] = bias["current"] / fingers
    try:
        op = table.op(point.process, point.temp, width / fingers, length, vds, **bias)
        noise = op.noise
        if vsb is not None:
            # The body tables hold no noise, so a device above vss takes its noise from the same device at the
            # same current with its source on vss.
            op = table.op(point.process, point.temp, width / fingers, length, vds, vsb=vsb, **bias)
    except LutError as error:
        raise SizingError(f"noise: {what} at {point.name}: {error}") from None
    figures = (op.gm, op.gds, op.cgg, noise, op.id)
    if not all(math.isfinite(value) for value in figures) or noise <= 0 or op.gm <= 0:
        raise SizingError(f"noise: {what} at {point.name}: the tables give no usable gm, gds, cgg or noise")
    cgg = fingers * op.cgg + width * overlap.per_um(table.device, point.process, width / fingers, length)
    return _Device(fingers * op.gm, fingers * op.gds, cgg, fingers * noise ** 2, fingers * op.id, op.vgs)


def _transfers(source, cascode, switch, drain_capacitance, tail_capacitance):
    """Output current per unit of noise current of the source devices, the cascode and the switch.

    Nodes are the unit drain d and the tail t; the switch drain sits at an ideal source, the gates are quiet.
    gmb is not in the tables and is left out, which slightly understates the cascode's degeneration.
    """
    omega = 2 * math.pi * FREQUENCY
    drain = source.gds + 1j * omega * drain_capacitance
    cascode_out = cascode.gm + cascode.gds
    switch_in = switch.gm + switch.gds
    matrix = np.array([[cascode_out + drain, -cascode.gds],
                       [cascode_out, -(switch_in + cascode.gds + 1j * omega * tail_capacitance)]], dtype=complex)
    # columns: source current drawn from d, cascode current from t to d, switch current from out to t
    excitations = np.array([[-1, 1, 0], [0, 1, -1]], dtype=complex)
    voltages = np.linalg.solve(matrix, excitations)
    outputs = -switch_in * voltages[1] + np.array([0, 0, 1])
    return complex(outputs[0]), complex(outputs[1]), complex(outputs[2])


@dataclass
class _Point:
    point: object
    gate_voltage: float      # V, the gate line and the iref node
    coherent_gm: float       # S, |sum of gm times transfer| over the sources
    gm_total: float          # S, plain sum of the sources' gm
    array_power: float       # A2/Hz at the output
    stack_power: float       # A2/Hz at the output
    line_capacitance: float  # F, cgg of every source device on the gate line
    reference: _Device       # the diode group
    temp_k: float
    corner: tuple            # resistor corner figures for ResistorModel.ohms

    def gate(self, ohms, capacitance):
        """Output noise of the gate line (resistor and diode group) and of a 2qI reference current."""
        omega = 2 * math.pi * FREQUENCY
        iref_node = self.reference.gm + 1j * omega * self.reference.cgg
        conductance = 1 / ohms
        determinant = (iref_node + conductance) * (conductance + 1j * omega * capacitance) - conductance ** 2
        resistor = abs(iref_node / determinant) ** 2 * 4 * BOLTZMANN * self.temp_k / ohms
        diode = abs(conductance / determinant) ** 2 * self.reference.power
        line = self.coherent_gm * math.sqrt(resistor + diode)
        return line, self.coherent_gm * abs(conductance / determinant)


def _bias(spec, tables, array, stack, point, context, held=False):
    """Small-signal figures of one point. held puts every source drain on an ideal source at array.unit_drain
    with no cascode, as in the second simulation."""
    unit = array.unit
    lut = tables.source
    vout = point.vdd - spec.dc_drop
    corner = context.corners[point.name]
    overlap = context.overlap

    unit_op = _lookup(lut, point, unit.width, unit.length, array.unit_drain, "the single unit", overlap,
                      current=array.unit_currents[point.name])
    gate_voltage = unit_op.vgs
    parts = [_lookup(lut, point, m * unit.width, unit.length, array.unit_drain, f"the reference device of {m} units",
                     overlap, vgs=gate_voltage) for m in array.reference]
    counts = list(array.reference.values())
    reference = _Device(sum(n * d.gm for n, d in zip(counts, parts)), sum(n * d.gds for n, d in zip(counts, parts)),
                        sum(n * d.cgg for n, d in zip(counts, parts)), sum(n * d.power for n, d in zip(counts, parts)),
                        sum(n * d.current for n, d in zip(counts, parts)), gate_voltage)
    if abs(reference.current / spec.reference_current - 1) > REFERENCE_SPREAD:
        raise SizingError(f"noise: the reference group carries {reference.current * 1e6:.3g} uA at {point.name} "
                          f"with the unit current given there, not {spec.reference_current * 1e6:.3g} uA")

    slices = {} if held else {index: kind for kind in stack.slices for index in kind.sources}
    coherent = 0j
    gm_total = array_power = stack_power = line_capacitance = 0.0
    for source in array.sources:
        what = f"source {source.index}"
        nodes = None if held else stack.nodes[point.name][source.index]
        drain = array.unit_drain if held else nodes["drain"]
        current = source.currents[point.name]
        device = _lookup(lut, point, source.m * unit.width, unit.length, drain, f"the devices of {what}",
                         overlap, current=current / source.cells)
        total = _Device(source.cells * device.gm, source.cells * device.gds, source.cells * device.cgg,
                        source.cells * device.power, current, device.vgs)
        line_capacitance += total.cgg
        gm_total += total.gm
        if held:
            coherent += total.gm
            array_power += total.power
            continue

        kind = slices[source.index]
        cascode = _lookup(tables.stack, point, kind.cascode.width, kind.cascode.length, nodes["tail"] - drain,
                          f"the cascode of {what}", overlap, fingers=kind.cascode.fingers, vsb=drain, current=current)
        switch = _lookup(tables.stack, point, kind.switch.width, kind.switch.length, vout - nodes["tail"],
                         f"the switch of {what}", overlap, fingers=kind.switch.fingers, vsb=nodes["tail"],
                         current=current)
        # junctions at zero bias from the kit's area capacitance; the cascode's cgg stands for its gate-source part
        drain_capacitance = cascode.cgg + corner["junction"] * (source.cells * source.m * unit.width
                                                                + kind.cascode.width) * DIFFUSION
        tail_capacitance = switch.cgg + corner["junction"] * (kind.cascode.width + 2 * kind.switch.width) * DIFFUSION
        to_source, to_cascode, to_switch = _transfers(total, cascode, switch, drain_capacitance, tail_capacitance)
        coherent += total.gm * to_source
        array_power += abs(to_source) ** 2 * total.power
        stack_power += abs(to_cascode) ** 2 * cascode.power + abs(to_switch) ** 2 * switch.power

    return _Point(point, gate_voltage, abs(coherent), gm_total, array_power, stack_power, line_capacitance, reference,
                  point.temp + 273.15, corner["resistor"])


# INPUTS

def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_array(array, points):
    if not array.sources:
        raise SizingError("noise: the array has no source")
    if not array.reference or not all(isinstance(m, int) and m > 0 and isinstance(count, int) and count > 0
                                      for m, count in array.reference.items()):
        raise SizingError(f"noise: the reference group {array.reference!r} is not a map of unit counts to devices")
    for source in array.sources:
        if source.cells < 1 or source.m < 1:
            raise SizingError(f"noise: source {source.index} has {source.cells} devices of {source.m} units")
    for point in points:
        current = array.unit_currents.get(point.name)
        if not _finite(current) or current <= 0:
            raise SizingError(f"noise: no unit current at {point.name}")
        for source in array.sources:
            current = source.currents.get(point.name)
            if not _finite(current) or current <= 0:
                raise SizingError(f"noise: source {source.index} has no current at {point.name}")


def _check_stack(spec, array, stack):
    covered = [index for kind in stack.slices for index in kind.sources]
    indices = sorted(source.index for source in array.sources)
    if sorted(covered) != indices:
        raise SizingError(f"noise: the slice types cover sources {sorted(covered)}, not each of {indices} once")
    for point in spec.points:
        nodes = stack.nodes.get(point.name)
        if not isinstance(nodes, dict):
            raise SizingError(f"noise: the stack gives no node voltages at {point.name}")
        for source in array.sources:
            node = nodes.get(source.index)
            if not isinstance(node, dict) or not all(_finite(node.get(name)) for name in ("drain", "tail")):
                raise SizingError(f"noise: the stack gives no drain and tail voltage of source {source.index} "
                                  f"at {point.name}")
            if not 0 < node["drain"] < node["tail"] < point.vdd - spec.dc_drop:
                raise SizingError(f"noise: source {source.index} at {point.name} has its drain at {node['drain']:g} V "
                                  f"and its tail at {node['tail']:g} V, not rising from vss to the output")


def _corners(spec, kit, resistor):
    """Kit figures of each point: the resistor corner and the junction capacitance in F/um2."""
    result = {}
    for point in spec.points:
        junction = _parameter(resistor.folder / f"parameters_fet_{point.process}.spice", "sw_nsd_pw_cj")
        result[point.name] = {"resistor": resistor.corner(point.process, point.res),
                              "junction": junction * 1e-12}
    return result


def _setup(spec, tables):
    for table in (tables.source, tables.stack):
        if not math.isclose(table.frequency, FREQUENCY):
            raise SizingError(f"noise: {table.path} holds noise at {table.frequency:g} Hz, not {FREQUENCY:g} Hz")
    try:
        kit = Kit(spec.kit)
    except KitError as error:
        raise SizingError(f"noise: {error}") from None
    resistor = ResistorModel.read(kit)
    return SimpleNamespace(resistor=resistor, corners=_corners(spec, kit, resistor), overlap=Overlap(kit))


# FILTER

def _capacitor_cgg(tables, array, figures, context):
    """Gate capacitance of one finger of the MOS capacitor at the gate line's voltage."""
    lut = tables.source
    # drain and source sit at vss; the tables start at their lowest VDS
    return _lookup(lut, figures.point, array.unit.width, CAP_LENGTH, float(lut.vds[0]), "the MOS capacitor",
                   context.overlap, vgs=figures.gate_voltage).cgg


def _least(high, enough):
    """Least whole number from 1 to high for which enough holds; enough must hold at high and rise with it."""
    low = 1
    while low < high:
        middle = (low + high) // 2
        if enough(middle):
            high = middle
        else:
            low = middle + 1
    return low


def _size(spec, tables, array, context, figures, log):
    resistor = context.resistor
    share = spec.noise_budget["gate_line"]
    target = MARGIN * share
    width = min(resistor.widths)
    device = resistor.widths[width]
    nominal = resistor.corner("tt", "nom")

    def ohms(squares, point):
        return resistor.ohms(width, squares * width, point.corner, point.temp_k - 273.15)

    def worst_ratio(squares, capacitance):
        ratios = [(point.gate(ohms(squares, point), capacitance[index])[0] / target, point)
                  for index, point in enumerate(figures)]
        return max(ratios, key=lambda item: item[0])

    # resistor first, up to MOST_OHMS
    start = resistor.ohms(width, 0.0, nominal, ROOM)
    most = int((MOST_OHMS - start) / (resistor.ohms(width, 1.0, nominal, ROOM) - start) / width)
    if most < 1:
        raise SizingError(f"noise: one square of {device} is over {MOST_OHMS / 1e3:g} kohm")
    line = [point.line_capacitance for point in figures]
    finger = [0.0] * len(figures)
    fingers = 0

    def capacitance(count):
        return [base + count * one for base, one in zip(line, finger)]

    if worst_ratio(most, line)[0] <= 1:
        squares = _least(most, lambda count: worst_ratio(count, line)[0] <= 1)
    else:
        # then a MOS capacitor beside the longest resistor
        squares = most
        finger = [_capacitor_cgg(tables, array, point, context) for point in figures]
        ratio, point = worst_ratio(squares, capacitance(MOST_FINGERS))
        if ratio > 1:
            raise SizingError(f"noise: the gate line stays at {ratio * target * 1e12:.3g} pA/rtHz at "
                              f"{point.point.name} with {ohms(squares, point) / 1e3:.0f} kohm and a MOS capacitor of "
                              f"{MOST_FINGERS} fingers, over {MARGIN:g} of its share of {share * 1e12:.3g} pA/rtHz")
        fingers = _least(MOST_FINGERS, lambda count: worst_ratio(squares, capacitance(count))[0] <= 1)

    length = round(squares * width, 4)
    chosen = Filter(device, width, length, squares, resistor.ohms(width, length, nominal, ROOM))
    capacitor = None
    if fingers:
        capacitor = Fet(spec.device, fingers * array.unit.width, CAP_LENGTH, fingers)
    totals = capacitance(fingers)
    ratio, decisive = worst_ratio(squares, totals)

    extra = "no MOS capacitor"
    if fingers:
        extra = f"MOS capacitor of {fingers} fingers of {array.unit.width:g} um x {CAP_LENGTH:g} um"
    log(f"noise filter: {device}, W = {width:g} um, L = {length:g} um ({squares} squares), "
        f"{chosen.ohms / 1e3:.1f} kohm nominal at {ROOM:g} C, {extra}")
    log(f"noise filter: decided at {decisive.point.name}: gate line {ratio * target * 1e12:.2f} pA/rtHz against "
        f"{target * 1e12:.2f} ({MARGIN:g} of the {share * 1e12:g} pA/rtHz share) with "
        f"R = {ohms(squares, decisive) / 1e3:.1f} kohm, C = {totals[figures.index(decisive)] * 1e12:.2f} pF, "
        f"gm_total = {decisive.gm_total * 1e3:.2f} mS")
    return chosen, capacitor, [ohms(squares, point) for point in figures], totals


# BUDGET

def budget(spec, tables, array, stack, *, log=print):
    """Gate-line filter and the output noise at 1 MHz at full-scale code at every point of the spec."""
    _check_array(array, spec.points)
    _check_stack(spec, array, stack)
    context = _setup(spec, tables)
    figures = [_bias(spec, tables, array, stack, point, context) for point in spec.points]
    chosen, capacitor, resistances, capacitances = _size(spec, tables, array, context, figures, log)

    # The reference row takes the shot noise of iref, which the benches' ideal source leaves out.
    rows = {}
    points = {}
    shot = 2 * ELECTRON * spec.reference_current
    for point, ohms, capacitance in zip(figures, resistances, capacitances):
        line, reference_gain = point.gate(ohms, capacitance)
        row = {"array": math.sqrt(point.array_power), "gate_line": line, "stack": math.sqrt(point.stack_power),
               "reference": reference_gain * math.sqrt(shot)}
        row["total"] = math.sqrt(sum(row[name] ** 2 for name in CONTRIBUTORS))
        rows[point.point.name] = row
        constant = ohms * capacitance
        points[point.point.name] = {"ohms": ohms, "gate_capacitance_f": capacitance,
                                    "reference_capacitance_f": point.reference.cgg,
                                    "corner_hz": 1 / (2 * math.pi * constant), "time_constant_s": constant,
                                    "gm_total_s": point.gm_total, "gate_voltage": point.gate_voltage}

    name, total = worst(rows)
    result = Noise(chosen, capacitor,
                   gate_capacitance=min(capacitances),
                   corner_frequency=max(figures["corner_hz"] for figures in points.values()),
                   time_constant=max(figures["time_constant_s"] for figures in points.values()),
                   rows=rows, worst=(name, total), budget=dict(spec.noise_budget), limit=spec.limits.noise,
                   points=points)
    log(f"noise filter: corner {result.corner_frequency / 1e3:.2f} kHz and time constant "
        f"{result.time_constant * 1e6:.1f} us at the extremes, gate capacitance "
        f"{result.gate_capacitance * 1e12:.1f} pF or more")
    log(f"noise: worst point {name}, total {total * 1e12:.2f} pA/rtHz against {spec.limits.noise * 1e12:g}")
    for point, row in rows.items():
        for contributor in CONTRIBUTORS:
            if row[contributor] > spec.noise_budget[contributor]:
                log(f"noise: {contributor} is {row[contributor] * 1e12:.2f} pA/rtHz at {point}, over its share of "
                    f"{spec.noise_budget[contributor] * 1e12:g}")

    over = [point for point, row in sorted(rows.items(), key=lambda item: -item[1]["total"])
            if row["total"] > spec.limits.noise]
    if over:
        also = f" (also over at {', '.join(over[1:])})" if over[1:] else ""
        raise SizingError(f"noise: the predicted output noise is {rows[over[0]]['total'] * 1e12:.2f} pA/rtHz at "
                          f"{over[0]}, over the noise row of {spec.limits.noise * 1e12:g} pA/rtHz{also}")
    return result


def held(spec, tables, array, noise, point):
    """Array and gate-line output noise at point with every source drain on an ideal source at array.unit_drain,
    no cascode and a noiseless reference, as in the second simulation."""
    _check_array(array, [point])
    context = _setup(spec, tables)
    figures = _bias(spec, tables, array, None, point, context, held=True)
    ohms = context.resistor.ohms(noise.filter.width, noise.filter.length, figures.corner, point.temp)
    capacitance = figures.line_capacitance
    if noise.capacitor is not None:
        capacitance += noise.capacitor.fingers * _capacitor_cgg(tables, array, figures, context)
    line, _ = figures.gate(ohms, capacitance)
    return {"array": math.sqrt(figures.array_power), "gate_line": line, "ohms": ohms, "capacitance": capacitance}
