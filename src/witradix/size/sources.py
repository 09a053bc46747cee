import math
from dataclasses import dataclass, field

import numpy as np

from witradix import redundancy
from witradix.layout import array as generator
from witradix.lut.table import LutError
from witradix.model import needed, precorrected_yield
from witradix.size.design import Array, SizingError, Source, Unit, extreme

PASSES = 6                   # fixed-point passes of the unit current against the unit count
SCREEN_SHARE = 10            # the unit screen runs one tenth of the converters
MOST_EXTRA = 8               # sources beyond bits that the count search tries


def type_name(m):
    return f"m{m}"


# PER-POINT FIGURES

@dataclass
class CellFigures:
    m: int
    ratio: float             # per-unit current over that of a single unit at the same gate
    sigma: float             # sigma(ID)/ID of one device of this type
    vgs: float
    gm_id: float
    vdsat: float
    noise: float             # A/rtHz of one device at 1 MHz


@dataclass
class PointFigures:
    point: object            # spec.Point
    unit_current: float      # A
    cells: dict              # m -> CellFigures
    margin: float = 1.0      # on the tables' spread, for the spread of its own estimate

    def redundancy_point(self):
        return redundancy.Point(self.point.name,
                                current={type_name(m): cell.ratio for m, cell in self.cells.items()},
                                sigma={type_name(m): cell.sigma * self.margin for m, cell in self.cells.items()})


def _lookup(what, call):
    try:
        return call()
    except LutError as error:
        raise SizingError(f"{what}: {error}") from None


def cell_figures(spec, tables, point, width, length, unit_current, vds, types):
    """Each cell type's ratio, spread and bias at the gate voltage that one unit at unit_current sets."""
    lut = tables.source
    where = f"unit W = {width:g} um, L = {length:g} um at {point.name}"
    unit = _lookup(where, lambda: lut.op(point.process, point.temp, width, length, vds, current=unit_current))
    figures = {}
    for m in types:
        if m == 1:
            cell = unit
        else:
            cell = _lookup(f"cell of {m} units, {where}",
                           lambda: lut.op(point.process, point.temp, m * width, length, vds, vgs=unit.vgs))
        ratio = cell.id / (m * unit.id)
        sigma = _lookup(f"mismatch of the cell of {m} units, {where}",
                        lambda: lut.sigma(point.process, point.temp, m * width, length, cell.id))
        figures[m] = CellFigures(m, ratio, sigma, cell.vgs, cell.gm_id, cell.vdsat, cell.noise)
    return figures


def point_figures(spec, tables, width, length, reference, vds, types):
    """Figures at every point, with the unit current that the reference group sets there."""
    result = []
    nominal = spec.reference_current / sum(m * count for m, count in reference.items())
    for point in spec.points:
        current = nominal
        for _ in range(2):
            cells = cell_figures(spec, tables, point, width, length, current, vds, types)
            group = sum(m * count * cells[m].ratio for m, count in reference.items())
            current = spec.reference_current / group
        result.append(PointFigures(point, current, cell_figures(spec, tables, point, width, length, current,
                                                                 vds, types), spec.spread_margin))
    return result


# REFERENCE GROUP

def reference_group(spec, sources, figures):
    """Diode devices per cell type, in about the array's own mix, so that the full scale lies nearest the
    spec's at the worst point; with mix = units, single units only.

    The largest type takes the whole cells its share rounds to either way, and the smaller types may take up
    to one large cell more of units, which trims the mirror ratio in steps of one unit."""
    units = {}
    for source in sources:
        units[source.m] = units.get(source.m, 0) + source.units
    total = sum(units.values())
    if spec.reference_mix == "units":
        share = total / spec.mirror_ratio
        options = [{1: count} for count in range(max(1, math.floor(share)), math.ceil(share) + 1)]
    else:
        largest = max(units)
        options = [{}]
        for m, count in sorted(units.items()):
            share = count / (m * spec.mirror_ratio)
            high = math.ceil(share) if m == largest else math.ceil(share) + largest // m
            choices = range(max(1, math.floor(share)), high + 1)
            options = [{**option, m: choice} for option in options for choice in choices]

    def error(option):
        return max(abs(full_scale(spec, sources, option, item) - spec.full_scale) for item in figures)

    return min(options, key=lambda option: (error(option), sum(option.values()), sorted(option.items())))


def full_scale(spec, sources, reference, figures):
    """I(outp) + I(outn) with every source on outp: the reference current times the mirror's ratio."""
    array = sum(source.units * figures.cells[source.m].ratio for source in sources)
    group = sum(m * count * figures.cells[m].ratio for m, count in reference.items())
    return spec.reference_current * array / group


def full_scale_at_drains(spec, tables, array, stack):
    """Full scale at each point with every drain where the stack holds it: each source's units at their own
    drain, the reference group at the reference cascode's source, all on the gate that the stack solved."""
    lut = tables.source
    unit = array.unit
    result = {}
    for point in spec.points:
        gate = stack.gate[point.name]

        def current(m, drain, what):
            return _lookup(f"{what} at {point.name}", lambda: lut.op(point.process, point.temp, m * unit.width,
                                                                     unit.length, drain, vgs=gate)).id

        group = sum(count * current(m, stack.reference_drain[point.name], f"reference cell of {m} units")
                    for m, count in array.reference.items())
        total = sum(source.cells * current(source.m, stack.nodes[point.name][source.index]["drain"],
                                           f"cell of source {source.index}") for source in array.sources)
        result[point.name] = spec.reference_current * total / group
    return result


def check_full_scale(spec, values):
    low, high = spec.limits.full_scale
    for name, value in values.items():
        if not low <= value <= high:
            raise SizingError(f"predicted full scale {value * 1e3:.4f} mA at {name} lies outside the full_scale "
                              f"row ({low * 1e3:g} to {high * 1e3:g} mA of {spec.limits.path})")


# SOURCES

def cell_types(spec):
    return [redundancy.CellType(type_name(cell.units), cell.units, cell.from_units) for cell in spec.cells]


def integer_design(spec, count, figures):
    points = [item.redundancy_point() for item in figures]
    try:
        return redundancy.integer_sources(count, spec.g, spec.lam, cell_types(spec), points)
    except redundancy.RedundancyError as error:
        raise SizingError(f"{count} sources: {error}") from None


def to_sources(design):
    return [Source(index=s.index, m=s.cell.units, cells=s.cells) for s in design.sources]


@dataclass
class Trial:
    count: int
    design: object           # redundancy.Design
    sources: list
    reference: dict
    figures: list            # PointFigures
    yields: dict = field(default_factory=dict)
    passed: bool = False


def settle(spec, tables, width, length, count, vds):
    """Design of count sources with the unit current that its own reference group gives.

    The unit current sets the spreads, the spreads the rounding, and the rounding the reference group and so
    the unit current. Where that loop cycles, the sources are rounded against every point of every group in
    the cycle, and the group that this design gives back is taken."""
    types = [cell.units for cell in spec.cells]
    # a start only: redundant designs hold about six units a step of the code
    reference = {1: max(1, round(2 ** spec.bits * 6 / spec.mirror_ratio))}
    history = []
    for _ in range(PASSES):
        if reference in history:
            return _settle_cycle(spec, tables, width, length, count, vds, types, history[history.index(reference):])
        history.append(reference)
        figures = point_figures(spec, tables, width, length, reference, vds, types)
        design = integer_design(spec, count, figures)
        sources = to_sources(design)
        new_reference = reference_group(spec, sources, figures)
        if new_reference == reference:
            return Trial(count, design, sources, reference, figures)
        reference = new_reference
    raise SizingError(f"{count} sources: the design did not settle in {PASSES} passes")


def _settle_cycle(spec, tables, width, length, count, vds, types, cycle):
    sets = [point_figures(spec, tables, width, length, reference, vds, types) for reference in cycle]
    design = integer_design(spec, count, [item for figures in sets for item in figures])
    sources = to_sources(design)
    for reference, figures in zip(cycle, sets):
        if reference_group(spec, sources, figures) == reference:
            return Trial(count, design, sources, reference, figures)
    raise SizingError(f"{count} sources: the design does not settle between the unit current and the unit count "
                      f"(reference groups {cycle})")


def yields(spec, trial, converters, points=None):
    """Behavioural yield of the rounded design at each point (all points unless given), up to the first point
    that cannot reach the target."""
    result = {}
    for item in trial.figures:
        if points is not None and item.point.name not in points:
            continue
        point = item.redundancy_point()
        outcome = precorrected_yield(trial.design.currents(point), trial.design.spreads(point), spec.bits,
                                     converters, spec.seed, target=spec.target_yield, limit=spec.limits.lsb)
        result[item.point.name] = outcome
        if outcome.stopped:
            break
    return result


def search(spec, tables, width, length, vds, converters=None, points=None, progress=None):
    """The fewest sources whose yield reaches the target at every point."""
    converters = converters or spec.converters
    least = needed(spec.target_yield, converters)
    trials = []
    for count in range(spec.bits, spec.bits + MOST_EXTRA + 1):
        trial = settle(spec, tables, width, length, count, vds)
        trial.yields = yields(spec, trial, converters, points)
        trial.passed = passes(trial.yields, converters, least, points or [f.point.name for f in trial.figures])
        trials.append(trial)
        if progress:
            progress(trial, converters)
        if trial.passed:
            return trial, trials
    raise SizingError(f"no count of sources from {spec.bits} to {spec.bits + MOST_EXTRA} reaches a yield of "
                      f"{spec.target_yield:.2%} over {converters} converters")


def passes(result, converters, least, names):
    """Every named point ran whole and at least `least` converters passed both INL and DNL."""
    if set(result) != set(names):
        return False
    return all(not y.stopped and y.converters == converters and y.both >= least for y in result.values())


def worst_yield(result):
    """The point of the fewest converters passing both INL and DNL."""
    return extreme({name: y.both / y.converters for name, y in result.items()}, largest=False)


def build_array(spec, trial, width, length, vds):
    sources = trial.sources
    for source in sources:
        source.currents = {figures.point.name: source.units * figures.cells[source.m].ratio * figures.unit_current
                           for figures in trial.figures}
    return Array(unit=Unit(width, length, spec.reference_current / sum(m * c for m, c in trial.reference.items())),
                 sources=sources, reference=dict(trial.reference),
                 unit_currents={f.point.name: f.unit_current for f in trial.figures}, unit_drain=vds)


# AREA

COLUMN_CHOICES = range(2, 61)
ASPECT = 2.0                 # longest side over shortest, at most


def array_spec(array, columns):
    sources = [generator.Source(source.net, source.units, source.m) for source in array.sources]
    return generator.ArraySpec("dac10_array", sources, reference=dict(array.reference),
                               unit_width=array.unit.width, length=array.unit.length, columns=dict(columns))


@dataclass
class Floor:
    columns: dict
    width: float
    height: float
    devices: int
    dummies: int
    tried: int = 0           # column choices the generator was asked to place
    refused: int = 0         # of those, the ones it could not place

    @property
    def area(self):
        return self.width * self.height


def _column_choices(array):
    """Islands a row pair for each cell type: the single units' count, and the wider types matched to
    the same row width, one fewer and one more."""
    types = sorted({source.m for source in array.sources} | set(array.reference))
    inner = types[0]
    pitch = {m: m * array.unit.width + generator.GAP for m in types}
    for columns in COLUMN_CHOICES:
        options = [{inner: columns}]
        for m in types[1:]:
            middle = round(columns * pitch[inner] / pitch[m])
            options = [{**option, m: count} for option in options
                       for count in sorted({max(1, middle - 1), max(1, middle), middle + 1})]
        yield from options


def floor(array):
    """The generator's floor plan with the column counts that give the least area within the aspect bound."""
    best = None
    tried = refused = 0
    for choice in _column_choices(array):
        tried += 1
        try:
            plan = generator.frame(array_spec(array, choice))
        except ValueError:
            refused += 1
            continue
        if max(plan.width, plan.height) > ASPECT * min(plan.width, plan.height):
            continue
        found = Floor(choice, plan.width, plan.height, plan.devices, plan.dummies)
        if best is None or found.area < best.area:
            best = found
    if best is None:
        raise SizingError(f"the generator placed no floor plan within {ASPECT:g}:1 ({refused} of {tried} column "
                          "choices refused)")
    best.tried, best.refused = tried, refused
    return best


# UNIT

@dataclass
class Candidate:
    length: float
    count: int
    units: int
    floor: Floor | None      # None where the generator placed no floor plan
    sigma: dict              # point name -> sigma(ID)/ID of one unit
    gm_id: dict
    vgs: dict
    vdsat: dict
    noise: dict              # point name -> A/rtHz of the whole array
    transistors: int
    refusals: list = field(default_factory=list)

    def at(self, table, largest):
        name = extreme(table, largest)
        return name, table[name]


STACK_DEVICES = 7            # cascode, switch pair and two inverters a source, before the stack is sized


def array_noise(array, figures):
    """Shot and flicker noise of every source device at full scale, summed as powers, at each point."""
    result = {}
    for item in figures:
        power = sum(source.cells * item.cells[source.m].noise ** 2 for source in array.sources)
        result[item.point.name] = math.sqrt(power)
    return result


def candidate(spec, tables, width, length, trial):
    array = build_array(spec, trial, width, length, spec.unit_drain)
    refusals = []
    try:
        plan = floor(array)
        transistors = plan.devices + plan.dummies + STACK_DEVICES * len(array.sources)
    except SizingError as error:
        plan = None
        transistors = array.devices() + STACK_DEVICES * len(array.sources)
        refusals.append(str(error))
    unit = {f.point.name: f.cells[1] for f in trial.figures}
    found = Candidate(length, trial.count, array.units(), plan,
                      sigma={name: cell.sigma for name, cell in unit.items()},
                      gm_id={name: cell.gm_id for name, cell in unit.items()},
                      vgs={name: cell.vgs for name, cell in unit.items()},
                      vdsat={name: cell.vdsat for name, cell in unit.items()},
                      noise=array_noise(array, trial.figures), transistors=transistors, refusals=refusals)
    found.refusals += refusals_of(spec, found)
    return found


def refusals_of(spec, found):
    """What keeps a unit length out: the array's noise share, the units' headroom, the cap and the area row."""
    refusals = []
    name, value = found.at(found.noise, largest=True)
    if value > spec.noise_budget["array"]:
        refusals.append(f"array noise {value * 1e12:.2f} pA/rtHz at {name} over its share of "
                        f"{spec.noise_budget['array'] * 1e12:g}")
    name, value = found.at(found.vdsat, largest=True)
    if value + spec.margin > spec.unit_drain:
        refusals.append(f"VDSAT {value * 1e3:.0f} mV at {name} leaves less than {spec.margin * 1e3:g} mV "
                        f"below the drain at {spec.unit_drain:g} V")
    if found.transistors > spec.max_transistors:
        refusals.append(f"{found.transistors} transistors over the cap of {spec.max_transistors}")
    if found.floor is not None and found.floor.area > spec.limits.array_area:
        refusals.append(f"array area {found.floor.area:.0f} um2 over the array_area row")
    return refusals


def pick_unit(candidates):
    """The least array area among the lengths that nothing refused; the shorter length on a tie."""
    fit = [found for found in candidates if not found.refusals]
    if not fit:
        raise SizingError("no unit length meets the array's noise share, the headroom, the transistor cap and "
                          "the area row: " + "; ".join(f"L = {c.length:g} um: {', '.join(c.refusals)}"
                                                      for c in candidates))
    return min(fit, key=lambda found: (found.floor.area, found.length))


def unit_width(spec, tables):
    """The spec's unit width, or the lower edge of the device's widest width bin."""
    if spec.unit_width is not None:
        return spec.unit_width
    edges = tables.source.bin_edges
    return float(max(edges[:, 3]))


def unit_lengths(tables):
    return [float(length) for length in tables.source.lengths if length >= generator.minimum_length() - 1e-9]


def choose_unit(spec, tables, progress=None):
    """Every tabulated length the generator can draw, each with the count that a screen of one tenth of the
    converters at the point of the largest unit spread gives; the least array area among those that meet
    the array's noise share, the units' headroom, the transistor cap and the area row wins."""
    width = unit_width(spec, tables)
    screen = max(1, spec.converters // SCREEN_SHARE)
    candidates = []
    for length in unit_lengths(tables):
        first = settle(spec, tables, width, length, spec.bits, spec.unit_drain)
        spreads = {f.point.name: f.cells[1].sigma for f in first.figures}
        worst = extreme(spreads, largest=True)
        trial, _ = search(spec, tables, width, length, spec.unit_drain, converters=screen, points=[worst])
        found = candidate(spec, tables, width, length, trial)
        candidates.append(found)
        if progress:
            progress(found)
    return width, pick_unit(candidates), candidates


# CONVENTIONAL DESIGN

@dataclass
class Conventional:
    sigma: float             # sigma_u/I_u of equation (2)
    current: float           # A, one unit
    devices: int             # parallel devices a unit
    width: float             # um, each
    length: float
    achieved: float          # sigma of the unit at its worst point
    point: str
    gate_area: float         # um2, every unit of the converter

    @property
    def unit_area(self):
        return self.devices * self.width * self.length


MOST_PARALLEL = 8
BISECTIONS = 40


def _least_current(lut, width):
    """The current below which the mismatch sweep of this tabulated width ends at some point or length."""
    index = [float(w) for w in lut.mismatch["widths"]].index(width)
    return float(np.max(lut.mismatch["mean"][:, :, index, :, 0]))


def conventional(spec, tables):
    """The binary converter of the same bits and full scale with the least gate area whose unit meets
    equation (2) at every point: for each tabulated width and each count of parallel devices, the length
    that just meets it, found between the tabulated lengths."""
    lut = tables.source
    target = redundancy.conventional_sigma(spec.bits)
    steps = 2 ** spec.bits - 1
    current = spec.full_scale / steps
    widths = [float(w) for w in lut.mismatch.get("widths", [])]
    lengths = [float(l) for l in lut.mismatch.get("lengths", []) if l >= generator.minimum_length() - 1e-9]
    if not widths or not lengths:
        raise SizingError(f"{lut.path}: no mismatch tables for the conventional unit")

    def worst(width, length, devices):
        spreads = {}
        for point in spec.points:
            value = _lookup(f"conventional unit of {devices} x W = {width:g} um, L = {length:g} um",
                            lambda: lut.sigma(point.process, point.temp, width, length, current / devices))
            spreads[point.name] = value / math.sqrt(devices)
        name = extreme(spreads, largest=True)
        return name, spreads[name]

    best = None
    for width in widths:
        for devices in range(1, MOST_PARALLEL + 1):
            # more devices carry less current each, until the mismatch sweep ends below them
            if current / devices <= _least_current(lut, width):
                break
            meets = [length for length in lengths if worst(width, length, devices)[1] <= target]
            if not meets:
                continue
            high = meets[0]
            if high > lengths[0]:
                low = max(length for length in lengths if length < high)
                for _ in range(BISECTIONS):
                    middle = math.sqrt(low * high)
                    if worst(width, middle, devices)[1] <= target:
                        high = middle
                    else:
                        low = middle
            name, achieved = worst(width, high, devices)
            found = Conventional(target, current, devices, width, high, achieved, name,
                                 steps * devices * width * high)
            if best is None or (found.gate_area, found.devices) < (best.gate_area, best.devices):
                best = found
    if best is None:
        raise SizingError(f"no conventional unit of up to {MOST_PARALLEL} devices meets sigma_u/I_u = "
                          f"{target:.4%}")
    return best


def gate_area(array):
    return sum(source.units for source in array.sources) * array.unit.width * array.unit.length
