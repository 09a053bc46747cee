import math
from dataclasses import dataclass, field


class RedundancyError(ValueError):
    pass


class ConstraintBroken(RedundancyError):
    pass


def conventional_sigma(bits):
    """sigma_u/I_u of equation (2): 0.5 LSB INL at 3 sigma for a binary converter."""
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise RedundancyError(f"bits must be a whole number of at least 1, not {bits!r}")
    return 1.0 / (6.0 * math.sqrt(2 ** (bits - 1)))


def _check_positive(value, name):
    if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0):
        raise RedundancyError(f"{name} must be a positive number, not {value!r}")


def _check_count(count):
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise RedundancyError(f"the number of sources must be a whole number of at least 1, not {count!r}")


def next_alpha(total, variance, sigma, lam):
    """alpha_j of equation (8), given the sum of the smaller sources and the sum their spread is taken from.

    total is sum(alpha_i, i < j) in the first term of x_j and y_j; variance is the same sum in the
    lambda^2 sigma^2 term. The two are equal in equation (8) and differ only in the integer form."""
    spread = (lam * sigma) ** 2
    x = 2.0 * (1.0 + total) + spread
    y = (1.0 + total) ** 2 - spread * variance
    root = x * x - 4.0 * y
    if root < 0:
        raise RedundancyError("equation (8) has no real root")
    return (x - math.sqrt(root)) / 2.0


def alphas(count, sigma, lam):
    """The first count alphas of equation (8), in units of I_u."""
    _check_positive(sigma, "sigma")
    _check_positive(lam, "lambda")
    _check_count(count)
    table = []
    for _ in range(count):
        total = sum(table)
        table.append(next_alpha(total, total, sigma, lam))
    return table


# INTEGER FORM

@dataclass(frozen=True)
class CellType:
    name: str
    units: int                 # unit widths in one device
    from_units: float = 0.0    # smallest source, in units, that is built of this type


@dataclass(frozen=True)
class Point:
    """One corner and temperature: per-unit current and sigma(I)/I of one cell, for each cell type.

    current is in any unit; only the ratio to the smallest cell type at the same point is used."""
    name: str
    current: dict
    sigma: dict


@dataclass
class Source:
    index: int
    cell: CellType
    cells: int
    alpha: float               # equation (8), in the unit of g cells

    @property
    def units(self):
        return self.cells * self.cell.units


@dataclass
class Design:
    g: int
    lam: float
    types: list
    points: list
    sources: list = field(default_factory=list)

    @property
    def unit_type(self):
        return self.types[0]

    def ratio(self, cell, point):
        """Per-unit current of a cell type over that of the smallest type, at one point."""
        return point.current[cell.name] / point.current[self.unit_type.name]

    def currents(self, point):
        """Mean current of each source at one point, in single smallest cells."""
        return [s.cells * s.cell.units * self.ratio(s.cell, point) for s in self.sources]

    def variances(self, point):
        """Variance of each source at one point, in single smallest cells squared."""
        result = []
        for s in self.sources:
            cell_current = s.cell.units * self.ratio(s.cell, point)
            result.append(s.cells * (cell_current * point.sigma[s.cell.name]) ** 2)
        return result

    def spreads(self, point):
        return [math.sqrt(variance) for variance in self.variances(point)]


def _validate(types, points, g, lam):
    if not isinstance(g, int) or isinstance(g, bool) or g < 2:
        raise RedundancyError(f"g must be a whole number of at least 2 cells, not {g!r} (finding R4)")
    _check_positive(lam, "lambda")
    if not types:
        raise RedundancyError("no cell type given")
    if not points:
        raise RedundancyError("no point given")
    names = [t.name for t in types]
    if len(set(names)) != len(names):
        raise RedundancyError(f"cell types are named twice: {names}")
    for position, cell in enumerate(types):
        if not isinstance(cell.units, int) or cell.units < 1:
            raise RedundancyError(f"cell type {cell.name} must hold a whole number of units, not {cell.units!r}")
        if position and cell.units <= types[position - 1].units:
            raise RedundancyError("cell types must be listed from the fewest units up")
    if types[0].from_units != 0:
        raise RedundancyError(f"the smallest cell type {types[0].name} must start at source 0 (from_units 0)")
    for point in points:
        for cell in types:
            for table, what in ((point.current, "current"), (point.sigma, "sigma")):
                _check_positive(table.get(cell.name), f"the {what} of cell type {cell.name} at {point.name}")


def _cell_for(types, units):
    chosen = types[0]
    for cell in types:
        if units >= cell.from_units:
            chosen = cell
    return chosen


def allowed_current(design, cell, point):
    """The largest current of the next source at one point, in single smallest cells, from equation (8).

    Equation (8) is solved in the unit of g cells, with the sum and spread of the sources already chosen at
    this point, and with the spread that a source of this cell type adds for its current."""
    g = design.g
    currents = design.currents(point)
    spread = cell.units * design.ratio(cell, point) * point.sigma[cell.name] ** 2
    total = sum(currents) / g
    variance = sum(design.variances(point)) / (g * spread)
    return g * next_alpha(total, variance, math.sqrt(spread / g), design.lam)


def integer_sources(count, g, lam, types, points):
    """Sources in whole cells, one at a time from equation (8), each checked against constraint (4).

    At every point, alpha_j follows from that point's sum of the sources already chosen and is rounded down
    with that point's per-unit current of the source's cell type. The count is the least over the points, so
    the point with the largest per-unit current normally sets it."""
    _validate(types, points, g, lam)
    _check_count(count)
    design = Design(g=g, lam=lam, types=list(types), points=list(points))

    for index in range(count):
        cell = _cell_for(types, min(allowed_current(design, types[0], point) for point in points))
        allowed = [allowed_current(design, cell, point) for point in points]
        cells = min(math.floor(current / (cell.units * design.ratio(cell, point)) + 1e-9)
                    for current, point in zip(allowed, points))
        if cells < 1:
            raise RedundancyError(f"source {index} gets no cell of {cell.name}: equation (8) allows "
                                  f"{min(allowed):.3f} unit currents")
        design.sources.append(Source(index=index, cell=cell, cells=cells, alpha=min(allowed) / g))
    check_constraint(design)
    return design


def margins(design, point):
    """Constraint (4) at one point, in single smallest cells: (slack, required) per source.

    slack is g - I_j + sum(I_i, i < j); required is lambda times the spread of sum(I_i, i <= j)."""
    result = []
    below = 0.0
    variance = 0.0
    for current, share in zip(design.currents(point), design.variances(point)):
        variance += share
        result.append((design.g - current + below, design.lam * math.sqrt(variance)))
        below += current
    return result


def check_constraint(design):
    """Raise ConstraintBroken naming the first source and point where constraint (4) fails, RedundancyError on
    figures it cannot judge."""
    _validate(design.types, design.points, design.g, design.lam)
    for source in design.sources:
        if not isinstance(source.cells, int) or source.cells < 1:
            raise RedundancyError(f"source {source.index} has no cell")
    table = {point.name: margins(design, point) for point in design.points}
    for position, source in enumerate(design.sources):
        for point in design.points:
            slack, required = table[point.name][position]
            if slack < required:
                raise ConstraintBroken(
                    f"source {source.index} ({source.cells} cells of {source.cell.name}) breaks constraint (4) "
                    f"at {point.name}: g - I_j + sum below = {slack:.3f} cells, lambda sigma = {required:.3f}")


# NUMBER OF SOURCES

@dataclass
class Trial:
    count: int
    yields: dict               # point name -> model.Yield
    passed: bool


def smallest_count(bits, evaluate, target, converters, most):
    """The smallest count from bits up whose every yield reaches the target; evaluate(count) gives the yields.

    A yield reaches the target when its run was not stopped and at least needed(target, converters) of its
    converters pass both INL and DNL."""
    from witradix.model import needed

    least = needed(target, converters)
    trials = []
    for count in range(bits, most + 1):
        yields = evaluate(count)
        if not yields:
            raise RedundancyError(f"no yield was computed for {count} sources")
        passed = all(not y.stopped and y.converters == converters and y.both >= least for y in yields.values())
        trials.append(Trial(count, yields, passed))
        if passed:
            return count, trials
    raise RedundancyError(f"no count of sources from {bits} to {most} reaches a yield of {target:.2%}")


def search_alphas(bits, sigma, lam, target=0.99, converters=20000, seed=1, most=None):
    """The table of equation (8) with the fewest sources whose pre-corrected yield reaches the target.

    Source j is Gaussian with mean alpha_j and spread sigma sqrt(alpha_j), in units of I_u."""
    from witradix.model import precorrected_yield

    _check_positive(sigma, "sigma")
    _check_positive(lam, "lambda")

    def evaluate(count):
        table = alphas(count, sigma, lam)
        spreads = [sigma * math.sqrt(alpha) for alpha in table]
        return {"nominal": precorrected_yield(table, spreads, bits, converters, seed, target=target)}

    count, trials = smallest_count(bits, evaluate, target, converters, most or bits + 12)
    return alphas(count, sigma, lam), trials


def search_sources(bits, g, lam, types, points, target=0.99, converters=20000, seed=1, most=None):
    """The integer design with the fewest sources whose yield reaches the target at every point.

    Every point draws the same normal deviates, so the points differ only by their currents and spreads."""
    from witradix.model import precorrected_yield

    most = most or bits + 12

    def evaluate(count):
        design = integer_sources(count, g, lam, types, points)
        yields = {}
        for point in points:
            result = precorrected_yield(design.currents(point), design.spreads(point), bits, converters, seed,
                                        target=target)
            yields[point.name] = result
            if result.stopped:
                break
        return yields

    count, trials = smallest_count(bits, evaluate, target, converters, most)
    return integer_sources(count, g, lam, types, points), trials
