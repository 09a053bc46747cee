import math
import re
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from witradix.lut.kit import Kit, KitError
from witradix.lut.table import LutError
from witradix.size.design import Fet, Filter, SizingError, check_array, extreme, finite, rounded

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

    def edges(self, name, process, width, length):
        """Overlap capacitance of the source edge and of the drain edge, each in F per um of width."""
        device, cards = self._figures(name)
        try:
            number = device.bin(width, length).number
        except KitError as error:
            raise SizingError(f"noise: {error}") from None
        source, drain = (value * self._thinning(oxide, process) * 1e-6 for value, oxide in cards[number])
        return source, drain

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

def worst(rows):
    """Point name and total of the row with the largest total; the first of equal ones."""
    if not rows:
        raise SizingError("noise: no point to pick the worst from")
    for point, row in rows.items():
        if "total" not in row or not math.isfinite(row["total"]):
            raise SizingError(f"noise: the row of {point} has no finite total")
    name = extreme({point: row["total"] for point, row in rows.items()}, largest=True)
    return name, rows[name]["total"]


@dataclass
class Noise:
    filter: Filter
    capacitor: Fet | None
    gate_capacitance: float  # F on the gate line, least over the points
    corner_frequency: float  # Hz, highest over the points
    time_constant: float     # s, longest over the points
    rows: dict               # point name -> contributor -> A/rtHz
    parts: dict              # point name -> part of the stack row -> A/rtHz
    worst: tuple             # (point name, total in A/rtHz)
    budget: dict             # contributor -> A/rtHz
    limit: float             # A/rtHz
    points: dict             # point name -> filter figures there

    def to_json(self):
        capacitor = None
        if self.capacitor is not None:
            capacitor = {"device": self.capacitor.device, "width_um": self.capacitor.width,
                         "length_um": self.capacitor.length, "fingers": self.capacitor.fingers}
        return rounded({
            "filter": {"device": self.filter.device, "width_um": self.filter.width, "length_um": self.filter.length,
                       "squares": self.filter.squares, "ohms": self.filter.ohms},
            "capacitor": capacitor,
            "gate_capacitance_f": self.gate_capacitance,
            "corner_hz": self.corner_frequency,
            "time_constant_s": self.time_constant,
            "frequency_hz": FREQUENCY,
            "margin": MARGIN,
            "budget": self.budget,
            "limit": self.limit,
            "rows": self.rows,
            "stack_parts": self.parts,
            "worst": {"point": self.worst[0], "total": self.worst[1]},
            "points": self.points,
        })

    def lines(self):
        name, _ = self.worst
        row = self.rows[name]
        parts = self.parts[name]
        total = math.sqrt(sum(value ** 2 for value in self.budget.values()))
        lines = [f"noise at {FREQUENCY / 1e6:g} MHz, full-scale code, worst point {name} (pA/rtHz)",
                 f"{'contributor':<12} {'budget':>8} {'predicted':>10}"]
        for contributor in CONTRIBUTORS:
            lines.append(f"{contributor:<12} {self.budget[contributor] * 1e12:8.1f} {row[contributor] * 1e12:10.1f}")
        lines.append(f"{'total':<12} {total * 1e12:8.1f} {row['total'] * 1e12:10.1f}")
        lines.append(f"{'limit':<12} {self.limit * 1e12:8.1f}")
        lines.append(f"stack row: cascodes {parts['cascodes'] * 1e12:.1f}, switches {parts['switches'] * 1e12:.1f}, "
                     f"cascode bias {parts['bias'] * 1e12:.1f} (mirror, pfet pair, vcas diode, vcas filter resistor)")
        lines.append("reference: 2qI of the reference current; the benches' reference source is noiseless")
        return lines


# SMALL SIGNAL

OMEGA = 2 * math.pi * FREQUENCY
BODY_STEP = 0.01             # V either side of VSB for the slope of VTH
GROUPS = ("array", "gate_line", "cascodes", "switches", "bias", "reference")
STACK_PARTS = ("cascodes", "switches", "bias")


@dataclass
class _Device:
    gm: float                # S
    gmb: float               # S, zero for a device whose source is on vss
    gds: float               # S
    cgs: float               # F, gate to source and bulk, overlap included
    cgd: float               # F, gate to drain, overlap included
    power: float             # A2/Hz of drain current noise
    current: float           # A
    vgs: float

    @property
    def cgg(self):
        return self.cgs + self.cgd


def _lookup(table, point, fet, vds, what, overlap, count=1, vsb=None, **bias):
    """Operating point of count parallel copies of fet, each of its fingers in parallel; extensive figures are
    summed.

    The tables hold cggb alone. The overlap comes from the kit's cards, and the intrinsic gate-drain part is
    taken as cgg times gds/gm, because below threshold the gate charge follows the drain through DIBL as the
    current does. For the unit at tt 27 C that gives 2.22 fF from gate to drain, against 2.19 fF in an ac
    analysis, where the overlap alone gives 1.71 fF.
    """
    fingers = fet.fingers * count
    width = fet.width / fet.fingers
    if "current" in bias:
        bias["current"] = bias["current"] / fingers
    try:
        op = table.op(point.process, point.temp, width, fet.length, vds, **bias)
        noise = op.noise
        slope = 0.0
        if vsb is not None:
            # The body tables hold no noise, so a device above vss takes its noise from the same device at the
            # same current with its source on vss.
            op = table.op(point.process, point.temp, width, fet.length, vds, vsb=vsb, **bias)
            low, high = max(vsb - BODY_STEP, 0.0), vsb + BODY_STEP
            vth = [table.op(point.process, point.temp, width, fet.length, vds, vgs=op.vgs, vsb=value).vth
                   for value in (low, high)]
            slope = (vth[1] - vth[0]) / (high - low)
        source_edge, drain_edge = overlap.edges(table.device, point.process, width, fet.length)
    except LutError as error:
        raise SizingError(f"noise: {what} at {point.name}: {error}") from None
    figures = (op.gm, op.gds, op.cgg, noise, op.id, slope)
    if not all(math.isfinite(value) for value in figures) or noise <= 0 or op.gm <= 0 or slope < 0:
        raise SizingError(f"noise: {what} at {point.name}: the tables give no usable gm, gds, cgg, body slope "
                          "or noise")
    intrinsic_drain = op.cgg * op.gds / op.gm
    return _Device(fingers * op.gm, fingers * op.gm * slope, fingers * op.gds,
                   fingers * (op.cgg - intrinsic_drain + source_edge * width),
                   fingers * (intrinsic_drain + drain_edge * width), fingers * noise ** 2, fingers * op.id, op.vgs)


class AnalogPath:
    """Small-signal analog path at one point, at FREQUENCY and full-scale code: the gate line, the reference and
    bias branches, and the drain and tail of every source. A node named None is an AC ground (vss, vdd, a held
    output or a switch gate). The filters are given at each solve, so that they can be sized on one path.
    """

    def __init__(self, point, temp_k, corner):
        self.point = point
        self.temp_k = temp_k
        self.corner = corner             # resistor corner figures for ResistorModel.ohms
        self.index = {}
        self.stamps = []                 # (row, column, S)
        self.sources = []                # (group, {row: sign}, A2/Hz, gain straight to the output)
        self.output = {}                 # row -> A/V of output current
        self.gate_voltage = 0.0
        self.line_capacitance = 0.0      # F, every gate on vg
        self.cascode_capacitance = 0.0   # F, every source cascode's gate
        self.gm_total = 0.0              # S, the sources' gm summed
        self.reference_capacitance = 0.0
        self._matrix = None

    def _node(self, name):
        if name is None:
            return None
        return self.index.setdefault(name, len(self.index))

    def admittance(self, a, b, value, stamps=None):
        stamps = self.stamps if stamps is None else stamps
        a, b = self._node(a), self._node(b)
        if a == b:
            return
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row is not None and column is not None:
                stamps.append((row, column, sign * value))

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * OMEGA * farads)

    def transistor(self, group, drain, gate, source, device, output=False):
        """output: the drain is the held output, whose current is the one measured."""
        rows = [self._node(name) for name in (drain, gate, source)]
        d, g, s = rows
        # channel current from drain to source
        terms = [(g, device.gm), (d, device.gds), (s, -(device.gm + device.gmb + device.gds))]
        for row, sign in ((d, 1), (s, -1)):
            if row is not None:
                self.stamps += [(row, column, sign * value) for column, value in terms if column is not None]
        if output:
            for column, value in terms:
                if column is not None:
                    self.output[column] = self.output.get(column, 0.0) + value
        self.capacitor(gate, source, device.cgs)
        self.capacitor(gate, drain, device.cgd)
        injection = {row: sign for row, sign in ((d, -1), (s, 1)) if row is not None}
        self.sources.append((group, injection, device.power, 1.0 if output else 0.0))

    def noise(self, gate_ohms, gate_capacitance, vcas_ohms, vcas_capacitance, shot=0.0):
        """Output noise power (A2/Hz) of every group with the gate-line filter (gate_ohms None leaves vg on its
        own capacitance), the vcas filter and a reference current noise of shot (A2/Hz)."""
        if self._matrix is None or self._matrix.shape[0] != len(self.index):
            self._matrix = self._assemble(self.stamps)
        stamps = []
        sources = list(self.sources)
        thermal = 4 * BOLTZMANN * self.temp_k
        for group, a, b, ohms in (("gate_line", "iref", "vg", gate_ohms), ("bias", "vcas", "vcasf", vcas_ohms)):
            if ohms is not None:
                self.admittance(a, b, 1 / ohms, stamps)
                sources.append((group, {self._node(a): 1, self._node(b): -1}, thermal / ohms, 0.0))
        self.admittance("vg", None, 1j * OMEGA * gate_capacitance, stamps)
        self.admittance("vcasf", None, 1j * OMEGA * vcas_capacitance, stamps)
        sources.append(("reference", {self._node("iref"): 1}, shot, 0.0))
        matrix = self._matrix + self._assemble(stamps)

        weights = np.zeros(len(self.index), dtype=complex)
        for column, value in self.output.items():
            weights[column] = value
        try:
            # one solve of the transposed matrix gives the output's gain from a current at every node
            gains = np.linalg.solve(matrix.T, weights)
        except np.linalg.LinAlgError:
            raise SizingError(f"noise: the analog path at {self.point.name} has a singular admittance matrix") \
                from None
        powers = dict.fromkeys(GROUPS, 0.0)
        for group, injection, power, direct in sources:
            gain = direct + sum(sign * gains[row] for row, sign in injection.items())
            powers[group] += abs(gain) ** 2 * power
        return powers

    def _assemble(self, stamps):
        size = len(self.index)
        matrix = np.zeros((size, size), dtype=complex)
        for row, column, value in stamps:
            matrix[row, column] += value
        return matrix


def analog_path(spec, tables, array, stack, point, context):
    """The analog path of the array and stack at point, every device read from the tables."""
    unit = array.unit
    source_table, stack_table, driver = tables.source, tables.stack, tables.driver
    overlap = context.overlap
    name = point.name
    gate, vcas = stack.gate[name], stack.vcas[name]
    reference_drain, pfet_gate = stack.reference_drain[name], stack.bias.pfet_gate[name]
    vout = point.vdd - spec.dc_drop
    junction = context.corners[name]["junction"]
    path = AnalogPath(point, point.temp + 273.15, context.corners[name]["resistor"])
    path.gate_voltage = gate

    # REFERENCE BRANCH
    group = [_lookup(source_table, point, Fet(spec.device, m * unit.width, unit.length), reference_drain,
                     f"the reference devices of {m} units", overlap, count=count, vgs=gate)
             for m, count in sorted(array.reference.items())]
    carried = sum(device.current for device in group)
    if abs(carried / spec.reference_current - 1) > REFERENCE_SPREAD:
        raise SizingError(f"noise: the reference group carries {carried * 1e6:.3g} uA at {name} on the gate that "
                          f"the stack solved, not {spec.reference_current * 1e6:.3g} uA")
    for device in group:
        path.transistor("gate_line", "rd", "iref", None, device)
        path.reference_capacitance += device.cgg
    cascode = _lookup(stack_table, point, stack.reference_cascode, gate - reference_drain, "the reference cascode",
                      overlap, vsb=reference_drain, current=spec.reference_current)
    path.transistor("cascodes", "iref", "vcas", "rd", cascode)

    # BIAS BRANCH
    bias = stack.bias
    mirror = _lookup(source_table, point, bias.mirror, pfet_gate, "the bias mirror", overlap,
                     count=bias.mirror_count, vgs=gate)
    pfet_diode = _lookup(driver, point, bias.pmos_diode, point.vdd - pfet_gate, "the bias pfet diode", overlap,
                         current=mirror.current)
    pfet_mirror = _lookup(driver, point, bias.pmos_mirror, point.vdd - vcas, "the bias pfet mirror", overlap,
                          vgs=point.vdd - pfet_gate)
    diode = _lookup(stack_table, point, bias.diode, vcas, "the vcas diode", overlap, current=pfet_mirror.current)
    path.transistor("bias", "pg", "vg", None, mirror)
    path.transistor("bias", "pg", "pg", None, pfet_diode)
    path.transistor("bias", "vcas", "pg", None, pfet_mirror)
    path.transistor("bias", "vcas", "vcas", None, diode)
    path.line_capacitance += mirror.cgg

    # SOURCES
    # junctions at zero bias from the kit's area capacitance
    kinds = {index: kind for kind in stack.slices for index in kind.sources}
    for source in array.sources:
        kind = kinds[source.index]
        nodes = stack.nodes[name][source.index]
        drain, tail = nodes["drain"], nodes["tail"]
        current = source.currents[name]
        what = f"source {source.index}"
        units = _lookup(source_table, point, Fet(spec.device, source.m * unit.width, unit.length), drain,
                        f"the devices of {what}", overlap, count=source.cells, current=current)
        cascode = _lookup(stack_table, point, kind.cascode, tail - drain, f"the cascode of {what}", overlap,
                          vsb=drain, current=current)
        switch = _lookup(stack_table, point, kind.switch, vout - tail, f"the switch of {what}", overlap, vsb=tail,
                         current=current)
        d, t = f"d{source.index}", f"t{source.index}"
        path.transistor("array", d, "vg", None, units)
        path.transistor("cascodes", t, "vcasf", d, cascode)
        path.transistor("switches", None, None, t, switch, output=True)
        path.capacitor(d, None, junction * (source.units * unit.width + kind.cascode.width) * DIFFUSION)
        path.capacitor(t, None, junction * (kind.cascode.width + 2 * kind.switch.width) * DIFFUSION)
        path.line_capacitance += units.cgg
        path.cascode_capacitance += cascode.cgg
        path.gm_total += units.gm
    return path


def capacitor_finger(tables, array, point, voltage, context):
    """Gate capacitance of one MOS capacitor finger (the unit's width by CAP_LENGTH) with its gate at voltage and
    drain, source and bulk on vss."""
    # the tables start at their lowest VDS
    lut = tables.source
    return _lookup(lut, point, Fet(lut.device, array.unit.width, CAP_LENGTH), float(lut.vds[0]),
                   "the MOS capacitor", context.overlap, vgs=voltage).cgg


# INPUTS

def check_stack(spec, array, stack):
    """The stack's slices and every node voltage the analog path reads, at every point."""
    covered = [index for kind in stack.slices for index in kind.sources]
    indices = sorted(source.index for source in array.sources)
    if sorted(covered) != indices:
        raise SizingError(f"noise: the slice types cover sources {sorted(covered)}, not each of {indices} once")
    for point in spec.points:
        for what, table in (("vg", stack.gate), ("vcas", stack.vcas), ("the reference drain", stack.reference_drain),
                            ("the pfet gates of the bias", stack.bias.pfet_gate)):
            if not finite(table.get(point.name)) or not 0 < table[point.name] < point.vdd:
                raise SizingError(f"noise: the stack gives no voltage of {what} at {point.name}")
        nodes = stack.nodes.get(point.name)
        if not isinstance(nodes, dict):
            raise SizingError(f"noise: the stack gives no node voltages at {point.name}")
        for source in array.sources:
            node = nodes.get(source.index)
            if not isinstance(node, dict) or not all(finite(node.get(name)) for name in ("drain", "tail")):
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


def kit_context(spec, tables):
    """The kit's resistor model, overlap cards and corner figures, read once."""
    for table in (tables.source, tables.stack, tables.driver):
        if not math.isclose(table.frequency, FREQUENCY):
            raise SizingError(f"noise: {table.path} holds noise at {table.frequency:g} Hz, not {FREQUENCY:g} Hz")
    try:
        kit = Kit(spec.kit)
    except KitError as error:
        raise SizingError(f"noise: {error}") from None
    resistor = ResistorModel.read(kit)
    return SimpleNamespace(resistor=resistor, corners=_corners(spec, kit, resistor), overlap=Overlap(kit))


def vcas_filter_figures(tables, array, stack, paths, context):
    """Resistance and capacitance of the stack's vcas filter at each path's point."""
    chosen = stack.vcas_filter
    figures = []
    for path in paths:
        point = path.point
        ohms = context.resistor.ohms(chosen.resistor.width, chosen.resistor.length, path.corner, point.temp)
        capacitance = chosen.capacitor.fingers * capacitor_finger(tables, array, point, stack.vcas[point.name],
                                                                  context)
        figures.append((ohms, capacitance))
    return figures


# FILTER

def least_whole(high, enough):
    """Least whole number from 1 to high for which enough holds; enough must hold at high and rise with it."""
    low = 1
    while low < high:
        middle = (low + high) // 2
        if enough(middle):
            high = middle
        else:
            low = middle + 1
    return low


def size_gate_filter(spec, tables, array, context, paths, vcas, log):
    """The least resistor, then the least MOS capacitor beside the longest one, that keeps the gate line within
    MARGIN of its share at every point with the vcas filter of vcas (ohms and farads at each path's point)."""
    resistor = context.resistor
    share = spec.noise_budget["gate_line"]
    target = MARGIN * share
    width = min(resistor.widths)
    device = resistor.widths[width]
    nominal = resistor.corner("tt", "nom")

    def ohms(squares, path):
        return resistor.ohms(width, squares * width, path.corner, path.point.temp)

    def gate_line(squares, capacitance, index):
        path = paths[index]
        return math.sqrt(path.noise(ohms(squares, path), capacitance[index], *vcas[index])["gate_line"])

    def worst_ratio(squares, capacitance):
        ratios = [(gate_line(squares, capacitance, index) / target, path) for index, path in enumerate(paths)]
        return max(ratios, key=lambda item: item[0])

    # resistor first, up to MOST_OHMS
    start = resistor.ohms(width, 0.0, nominal, ROOM)
    most = int((MOST_OHMS - start) / (resistor.ohms(width, 1.0, nominal, ROOM) - start) / width)
    if most < 1:
        raise SizingError(f"noise: one square of {device} is over {MOST_OHMS / 1e3:g} kohm")
    finger = [0.0] * len(paths)
    fingers = 0

    def capacitance(count):
        return [count * one for one in finger]

    if worst_ratio(most, capacitance(0))[0] <= 1:
        squares = least_whole(most, lambda count: worst_ratio(count, capacitance(0))[0] <= 1)
    else:
        # then a MOS capacitor beside the longest resistor
        squares = most
        finger = [capacitor_finger(tables, array, path.point, path.gate_voltage, context) for path in paths]
        ratio, path = worst_ratio(squares, capacitance(MOST_FINGERS))
        if ratio > 1:
            raise SizingError(f"noise: the gate line stays at {ratio * target * 1e12:.3g} pA/rtHz at "
                              f"{path.point.name} with {ohms(squares, path) / 1e3:.0f} kohm and a MOS capacitor of "
                              f"{MOST_FINGERS} fingers, over {MARGIN:g} of its share of {share * 1e12:.3g} pA/rtHz")
        fingers = least_whole(MOST_FINGERS, lambda count: worst_ratio(squares, capacitance(count))[0] <= 1)

    length = round(squares * width, 4)
    chosen = Filter(device, width, length, squares, resistor.ohms(width, length, nominal, ROOM))
    capacitor = None
    if fingers:
        capacitor = Fet(spec.device, fingers * array.unit.width, CAP_LENGTH, fingers)
    extra = capacitance(fingers)
    ratio, decisive = worst_ratio(squares, extra)
    index = paths.index(decisive)

    text = "no MOS capacitor"
    if fingers:
        text = f"MOS capacitor of {fingers} fingers of {array.unit.width:g} um x {CAP_LENGTH:g} um"
    log(f"noise filter: {device}, W = {width:g} um, L = {length:g} um ({squares} squares), "
        f"{chosen.ohms / 1e3:.1f} kohm nominal at {ROOM:g} C, {text}")
    log(f"noise filter: decided at {decisive.point.name}: gate line {ratio * target * 1e12:.2f} pA/rtHz against "
        f"{target * 1e12:.2f} ({MARGIN:g} of the {share * 1e12:g} pA/rtHz share) with "
        f"R = {ohms(squares, decisive) / 1e3:.1f} kohm, "
        f"C = {(decisive.line_capacitance + extra[index]) * 1e12:.2f} pF, "
        f"gm_total = {decisive.gm_total * 1e3:.2f} mS")
    return chosen, capacitor, [ohms(squares, path) for path in paths], extra


# BUDGET

def budget(spec, tables, array, stack, *, log=print):
    """Gate-line filter and the output noise at 1 MHz at full-scale code at every point of the spec."""
    check_array(array, spec.points, "noise")
    check_stack(spec, array, stack)
    if getattr(stack, "vcas_filter", None) is None:
        raise SizingError("noise: the stack has no vcas filter")
    context = kit_context(spec, tables)
    paths = [analog_path(spec, tables, array, stack, point, context) for point in spec.points]
    vcas = vcas_filter_figures(tables, array, stack, paths, context)
    chosen, capacitor, resistances, extra = size_gate_filter(spec, tables, array, context, paths, vcas, log)

    # The reference row takes the shot noise of iref, which the benches' ideal source leaves out.
    rows, parts, points = {}, {}, {}
    shot = 2 * ELECTRON * spec.reference_current
    for path, ohms, added, (vcas_ohms, vcas_capacitance) in zip(paths, resistances, extra, vcas):
        powers = path.noise(ohms, added, vcas_ohms, vcas_capacitance, shot)
        name = path.point.name
        parts[name] = {part: math.sqrt(powers[part]) for part in STACK_PARTS}
        row = {"array": math.sqrt(powers["array"]), "gate_line": math.sqrt(powers["gate_line"]),
               "stack": math.sqrt(sum(powers[part] for part in STACK_PARTS)),
               "reference": math.sqrt(powers["reference"])}
        row["total"] = math.sqrt(sum(row[contributor] ** 2 for contributor in CONTRIBUTORS))
        rows[name] = row
        capacitance = path.line_capacitance + added
        constant = ohms * capacitance
        points[name] = {"ohms": ohms, "gate_capacitance_f": capacitance,
                        "reference_capacitance_f": path.reference_capacitance,
                        "corner_hz": 1 / (2 * math.pi * constant), "time_constant_s": constant,
                        "gm_total_s": path.gm_total, "gate_voltage": path.gate_voltage}

    name, total = worst(rows)
    result = Noise(chosen, capacitor,
                   gate_capacitance=min(figures["gate_capacitance_f"] for figures in points.values()),
                   corner_frequency=max(figures["corner_hz"] for figures in points.values()),
                   time_constant=max(figures["time_constant_s"] for figures in points.values()),
                   rows=rows, parts=parts, worst=(name, total), budget=dict(spec.noise_budget),
                   limit=spec.limits.noise, points=points)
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
