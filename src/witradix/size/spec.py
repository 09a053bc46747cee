import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from witradix.lut.kit import Kit, KitError


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One corner at one temperature of the full_scale row."""
    corner: str              # corner name in the limits file
    process: str             # model section in the kit and the tables
    vdd: float
    temp: float
    res: str = "nom"         # resistor corner: nom, high or low

    @property
    def name(self):
        return f"{self.corner} {self.temp:g} C"


@dataclass(frozen=True)
class CellType:
    units: int               # unit widths in one device
    from_units: int          # smallest source built of this type


@dataclass(frozen=True)
class Limits:
    path: str
    full_scale: tuple        # (min, max) in A
    noise: float             # A/rtHz at 1 MHz
    array_area: float        # um2
    lsb: float               # largest |INL| and |DNL|, LSB


@dataclass
class Spec:
    path: str
    root: Path               # the project folder, from which the spec's paths are read
    kit: str
    tables: Path
    bits: int
    vdd: float
    reference_current: float
    reference_mix: str
    full_scale: float
    dc_drop: float
    load: float
    capacitance: float
    lam: float
    g: int
    spread_margin: float
    target_yield: float
    converters: int
    seed: int
    device: str
    unit_width: float | None
    cells: list
    max_transistors: int
    stack_device: str
    driver_device: str
    margin: float
    unit_drain: float
    noise_budget: dict       # contributor -> A/rtHz
    limits: Limits
    points: list = field(default_factory=list)

    @property
    def mirror_ratio(self):
        return self.full_scale / self.reference_current

    @property
    def lowest_output(self):
        """Output voltage below vdd at full scale in the transient load, with the largest full scale allowed."""
        return self.limits.full_scale[1] * self.load


def _toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such {what}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from None


class _Reader:
    """Typed access to one TOML table, naming the file and the dotted key in every error."""

    def __init__(self, path, data, prefix=""):
        self.path = path
        self.data = data
        self.prefix = prefix

    def key(self, name):
        return f"{self.prefix}{name}"

    def raw(self, name):
        if not isinstance(self.data, dict) or name not in self.data:
            raise SpecError(f"{self.path}: no key {self.key(name)}")
        return self.data[name]

    def table(self, name):
        value = self.raw(name)
        if not isinstance(value, dict):
            raise SpecError(f"{self.path}: {self.key(name)} must be a table")
        return _Reader(self.path, value, f"{self.key(name)}.")

    def number(self, name, low=None, high=None, positive=False):
        value = self.raw(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{self.path}: {self.key(name)} must be a number, not {value!r}")
        if positive and value <= 0:
            raise SpecError(f"{self.path}: {self.key(name)} must be above zero, not {value!r}")
        if (low is not None and value < low) or (high is not None and value > high):
            raise SpecError(f"{self.path}: {self.key(name)} = {value!r} lies outside {low} to {high}")
        return float(value)

    def whole(self, name, low=None):
        value = self.raw(name)
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{self.path}: {self.key(name)} must be a whole number, not {value!r}")
        if low is not None and value < low:
            raise SpecError(f"{self.path}: {self.key(name)} must be at least {low}, not {value!r}")
        return value

    def text(self, name, choices=None):
        value = self.raw(name)
        if not isinstance(value, str) or not value:
            raise SpecError(f"{self.path}: {self.key(name)} must be a name, not {value!r}")
        if choices and value not in choices:
            raise SpecError(f"{self.path}: {self.key(name)} must be one of {', '.join(choices)}, not {value!r}")
        return value

    def known(self, names):
        extra = sorted(set(self.data) - set(names))
        if extra:
            raise SpecError(f"{self.path}: unknown key {self.key(extra[0])}")


# LIMITS

def _rows(reader):
    rows = reader.raw("spec")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SpecError(f"{reader.path}: spec must be a list of tables")
    return {row.get("name"): _Reader(reader.path, row, f"spec.{row.get('name')}.") for row in rows}


def read_limits(path):
    reader = _Reader(str(path), _toml(path, "limits file"))
    rows = _rows(reader)
    for name in ("full_scale", "noise", "array_area", "inl", "dnl"):
        if name not in rows:
            raise SpecError(f"{path}: no spec row {name}")
    full_scale = rows["full_scale"]
    noise = rows["noise"]
    area = rows["array_area"]
    for row, unit in ((full_scale, "mA"), (noise, "pA/rtHz"), (area, "um2"), (rows["inl"], "LSB"),
                      (rows["dnl"], "LSB")):
        if row.raw("unit") != unit:
            raise SpecError(f"{path}: {row.key('unit')} is {row.raw('unit')!r}, not {unit}")
    lsb = min(rows["inl"].number("max", positive=True), rows["dnl"].number("max", positive=True))
    limits = Limits(path=str(path),
                    full_scale=(full_scale.number("min", positive=True) * 1e-3,
                                full_scale.number("max", positive=True) * 1e-3),
                    noise=noise.number("max", positive=True) * 1e-12,
                    array_area=area.number("max", positive=True),
                    lsb=lsb)
    if limits.full_scale[0] >= limits.full_scale[1]:
        raise SpecError(f"{path}: spec.full_scale.min is not below its max")

    temps = full_scale.table("at").raw("temp")
    if not isinstance(temps, list) or not temps or not all(
            isinstance(temp, (int, float)) and not isinstance(temp, bool) for temp in temps):
        raise SpecError(f"{path}: spec.full_scale.at.temp must be a list of temperatures, not {temps!r}")
    corners = reader.raw("corner")
    if not isinstance(corners, list) or not corners:
        raise SpecError(f"{path}: no corner")
    points = []
    for index, data in enumerate(corners):
        corner = _Reader(str(path), data, f"corner[{index}].")
        name = corner.text("name")
        process = corner.text("process")
        vdd = corner.number("vdd", positive=True)
        corner.number("temp")
        res = corner.text("res", ("high", "low")) if "res" in corner.data else "nom"
        points += [Point(name, process, vdd, float(temp), res) for temp in temps]
    return limits, points


# SPEC

def read(path, root=None):
    path = Path(path)
    root = Path(root) if root is not None else Path.cwd()
    reader = _Reader(str(path), _toml(path, "spec file"))
    reader.known({"limits", "tables", "kit", "bits", "supply", "reference", "output", "redundancy", "sources",
                  "stack", "noise"})

    kit_name = reader.text("kit")
    try:
        kit = Kit(kit_name)
    except KitError as error:
        raise SpecError(f"{path}: kit = {kit_name!r}: {error}") from None

    limits_path = root / reader.text("limits")
    limits, points = read_limits(limits_path)

    supply = reader.table("supply")
    reference = reader.table("reference")
    output = reader.table("output")
    redundancy = reader.table("redundancy")
    sources = reader.table("sources")
    stack = reader.table("stack")
    noise = reader.table("noise")
    supply.known({"vdd"})
    reference.known({"current", "mix"})
    output.known({"full_scale", "dc_drop", "load", "capacitance"})
    redundancy.known({"lambda", "g", "spread_margin", "yield", "converters", "seed"})
    sources.known({"device", "unit_width", "max_transistors", "cell"})
    stack.known({"device", "driver", "margin", "unit_drain"})

    def device(table, name):
        value = table.text(name)
        try:
            kit.device(value)
        except KitError as error:
            raise SpecError(f"{path}: {table.key(name)} = {value!r}: {error}") from None
        return value

    g = redundancy.whole("g")
    if g < 2:
        raise SpecError(f"{path}: redundancy.g must be at least 2 cells, not {g} (with one cell alpha_0 of "
                        "equation (8) rounds to no cell, finding R4)")

    unit_width = None
    if "unit_width" in sources.data:
        unit_width = sources.number("unit_width", positive=True)
    cells = []
    raw_cells = sources.raw("cell")
    if not isinstance(raw_cells, list) or not raw_cells:
        raise SpecError(f"{path}: sources.cell must list the cell types")
    for index, data in enumerate(raw_cells):
        cell = _Reader(str(path), data, f"sources.cell[{index}].")
        cell.known({"units", "from_units"})
        units = cell.whole("units", low=1)
        start = cell.whole("from_units", low=0) if "from_units" in cell.data else 0
        cells.append(CellType(units, start))
    if cells[0].units != 1 or cells[0].from_units != 0:
        raise SpecError(f"{path}: sources.cell[0] must be the single unit from source 0 (units = 1)")
    for before, after in zip(cells, cells[1:]):
        if after.units <= before.units or after.from_units <= before.from_units:
            raise SpecError(f"{path}: sources.cell must rise in units and from_units")

    budget = {name: noise.number(name, positive=True) * 1e-12 for name in ("array", "gate_line", "stack", "reference")}
    noise.known(budget)

    spec = Spec(
        path=str(path), root=root, kit=kit_name, tables=root / reader.text("tables"),
        bits=reader.whole("bits", low=2),
        vdd=supply.number("vdd", positive=True),
        reference_current=reference.number("current", positive=True),
        reference_mix=reference.text("mix", ("replica", "units")),
        full_scale=output.number("full_scale", positive=True),
        dc_drop=output.number("dc_drop", positive=True),
        load=output.number("load", positive=True),
        capacitance=output.number("capacitance", positive=True),
        lam=redundancy.number("lambda", positive=True),
        g=g,
        spread_margin=redundancy.number("spread_margin", low=1.0, high=2.0),
        target_yield=redundancy.number("yield", low=0.5, high=1.0),
        converters=redundancy.whole("converters", low=100),
        seed=redundancy.whole("seed", low=0),
        device=device(sources, "device"),
        unit_width=unit_width,
        cells=cells,
        max_transistors=sources.whole("max_transistors", low=1),
        stack_device=device(stack, "device"),
        driver_device=device(stack, "driver"),
        margin=stack.number("margin", positive=True),
        unit_drain=stack.number("unit_drain", positive=True),
        noise_budget=budget,
        limits=limits,
        points=points,
    )
    if spec.full_scale < spec.reference_current:
        raise SpecError(f"{path}: output.full_scale lies below reference.current")
    if not limits.full_scale[0] <= spec.full_scale <= limits.full_scale[1]:
        raise SpecError(f"{path}: output.full_scale = {spec.full_scale:g} A lies outside the full_scale row of "
                        f"{limits.path}")
    if math.sqrt(sum(value ** 2 for value in budget.values())) > limits.noise:
        raise SpecError(f"{path}: the noise budget sums to more than the noise row of {limits.path}")
    return spec
