import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from witradix.lut.table import Lut, LutError


DIGITS = 4                   # significant digits of every figure in sizes.json


class SizingError(ValueError):
    pass


def rounded(value):
    """Numbers to DIGITS significant digits, so that the file is the same wherever it is made."""
    if isinstance(value, bool) or value is None or isinstance(value, str):
        return value
    if isinstance(value, int):
        return value
    if isinstance(value, float):
        if not math.isfinite(value):
            raise SizingError(f"a figure of the sizing is {value}")
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, dict):
        return {str(key): rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    if hasattr(value, "item"):
        return rounded(value.item())
    raise SizingError(f"a figure of the sizing has the type {type(value).__name__}")


@dataclass(frozen=True)
class Unit:
    width: float             # um
    length: float            # um
    current: float           # A, the reference current over the reference group's units


@dataclass
class Source:
    index: int
    m: int                   # unit widths per device
    cells: int
    currents: dict = field(default_factory=dict)   # point name -> A

    @property
    def units(self):
        return self.m * self.cells

    @property
    def net(self):
        return f"src{self.index}"


@dataclass
class Array:
    """What the current-source stage hands on: the unit, the sources and the reference group."""
    unit: Unit
    sources: list
    reference: dict          # m -> devices in the diode group
    unit_currents: dict      # point name -> A, current of one single unit
    unit_drain: float        # V, drain voltage of the units that the ratios were read at

    def devices(self):
        return sum(source.cells for source in self.sources) + sum(self.reference.values())

    def units(self):
        return sum(source.units for source in self.sources)

    def reference_units(self):
        return sum(m * count for m, count in self.reference.items())


class Tables:
    """The lookup tables of the devices a spec names, read once."""

    def __init__(self, spec):
        self.folder = Path(spec.tables)
        self._tables = {}
        for name in {spec.device, spec.stack_device, spec.driver_device}:
            self._tables[name] = self._read(name)
        self.source = self._tables[spec.device]
        self.stack = self._tables[spec.stack_device]
        self.driver = self._tables[spec.driver_device]

    def _read(self, name):
        try:
            return Lut.read(self.folder / f"{name}.npz")
        except LutError as error:
            raise SizingError(str(error)) from None


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def extreme(values, largest):
    """The key of the largest or least value, the first named where two are equal."""
    if not values:
        raise SizingError("no value to pick from")
    pick = max if largest else min
    best = pick(values.values())
    return next(key for key, value in values.items() if value == best)


def check_array(array, points, stage):
    """Raise, naming the stage, unless the array has sources of whole cells, a reference group, and a unit and
    source current above zero at every point."""
    if not array.sources:
        raise SizingError(f"{stage}: the array has no source")
    indices = [source.index for source in array.sources]
    if len(set(indices)) != len(indices):
        raise SizingError(f"{stage}: source indices {indices} repeat")
    if not array.reference or not all(isinstance(m, int) and m > 0 and isinstance(count, int) and count > 0
                                      for m, count in array.reference.items()):
        raise SizingError(f"{stage}: the reference group {array.reference!r} is not a map of unit counts to devices")
    for source in array.sources:
        if source.cells < 1 or source.m < 1:
            raise SizingError(f"{stage}: source {source.index} has {source.cells} devices of {source.m} units")
    for point in points:
        current = array.unit_currents.get(point.name)
        if not finite(current) or current <= 0:
            raise SizingError(f"{stage}: no unit current at {point.name}")
        for source in array.sources:
            current = source.currents.get(point.name)
            if not finite(current) or current <= 0:
                raise SizingError(f"{stage}: source {source.index} has no current at {point.name}")


# ANALOG PATH

@dataclass(frozen=True)
class Fet:
    device: str              # kit device name, e.g. nfet_01v8
    width: float             # um, all fingers together
    length: float            # um
    fingers: int = 1


@dataclass(frozen=True)
class Filter:
    """A resistor of the kit's high-resistance poly."""
    device: str              # the kit's fixed-width subcircuit
    width: float             # um
    length: float            # um
    squares: float           # drawn, length over width
    ohms: float              # at the kit's nominal sheet resistance and 27 C


@dataclass
class Bias:
    """Cascode bias branch: mirror devices on the gate line feed a pfet mirror, which feeds the vcas diode."""
    mirror: Fet              # one device of the array's type, gate on vg
    mirror_count: int
    pmos_diode: Fet
    pmos_mirror: Fet
    diode: Fet               # gate and drain on vcas, source on vss
    current: dict = field(default_factory=dict)     # point name -> A through the vcas diode
    pfet_gate: dict = field(default_factory=dict)   # point name -> V of the pfet pair's gates

    def devices(self):
        return {"mirror": self.mirror, "pmos_diode": self.pmos_diode, "pmos_mirror": self.pmos_mirror,
                "diode": self.diode}


@dataclass
class VcasFilter:
    """Series resistor from the vcas diode and MOS capacitor on the source cascodes' gates (vcasf)."""
    resistor: Filter
    capacitor: Fet           # gate on vcasf, drain, source and bulk on vss
    time: float              # s, the longest time constant the rule allowed
    points: dict = field(default_factory=dict)      # point name -> figures of the sizing rule


@dataclass
class SliceType:
    """Cascode, switch pair and driver that several sources of similar current share."""
    name: str
    sources: list            # source indices
    cascode: Fet
    switch: Fet              # each device of the pair
    driver_n: Fet
    driver_p: Fet


# COMMITTED SIZES

SIZES_FORMAT = "witradix-sizes-1"


@dataclass
class Committed:
    """A sizes file read back: the array and the stack as the sizing wrote them. It carries what the noise
    budget reads of a stack, so it can stand in for one."""
    path: str
    data: dict
    array: Array
    slices: list
    nodes: dict              # point name -> {source index -> {"drain": V, "tail": V}}
    vcas: dict               # point name -> V
    gate: dict               # point name -> V of vg and iref
    reference_drain: dict    # point name -> V
    reference_cascode: Fet
    bias: Bias
    vcas_filter: VcasFilter
    gate_filter: Filter
    gate_capacitor: Fet | None


def read_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizes file; run witradix size")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a JSON file ({error})") from None
    if not isinstance(data, dict) or data.get("format") != SIZES_FORMAT:
        raise SizingError(f"{path}: not a sizes file of format {SIZES_FORMAT}")

    def fet(item):
        return Fet(item["device"], item["width_um"], item["length_um"], item["fingers"])

    def resistor(item):
        return Filter(item["device"], item["width_um"], item["length_um"], item["squares"], item["ohms"])

    try:
        unit = data["unit"]
        sources = [Source(item["index"], item["m"], item["cells"], dict(item["current_A"]))
                   for item in data["sources"]]
        reference = {int(name[1:]): count for name, count in data["reference"]["cells"].items()}
        array = Array(Unit(unit["W_um"], unit["L_um"], unit["current_A"]), sources, reference,
                      {name: figures["current_A"] for name, figures in unit["at"].items()}, unit["drain_V"])
        stack = data["stack"]
        slices = [SliceType(kind["name"], list(kind["sources"]), fet(kind["cascode"]), fet(kind["switch"]),
                            fet(kind["driver_n"]), fet(kind["driver_p"])) for kind in stack["slices"]]
        nodes = {point: {int(index): node for index, node in figures.items()}
                 for point, figures in stack["nodes_V"].items()}
        written = stack["bias"]
        bias = Bias(fet(written["mirror"]), written["mirror_count"], fet(written["pmos_diode"]),
                    fet(written["pmos_mirror"]), fet(written["diode"]), dict(written["current_A"]),
                    dict(written["pfet_gate_V"]))
        filtered = stack["vcas_filter"]
        vcas_filter = VcasFilter(resistor(filtered["resistor"]), fet(filtered["capacitor"]),
                                 filtered["time_constant_s"], dict(filtered["points"]))
        noise = data["noise"]
        gate_capacitor = None if noise["capacitor"] is None else fet(noise["capacitor"])
        committed = Committed(str(path), data, array, slices, nodes, dict(stack["vcas_V"]), dict(stack["gate_V"]),
                              dict(stack["reference_drain_V"]), fet(stack["reference_cascode"]), bias, vcas_filter,
                              resistor(noise["filter"]), gate_capacitor)
    except KeyError as error:
        raise SizingError(f"{path}: no key {error.args[0]}") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"{path}: a value has the wrong form ({error})") from None
    for source in sources:
        if source.units != next(item["units"] for item in data["sources"] if item["index"] == source.index):
            raise SizingError(f"{path}: source {source.index} holds {source.cells} cells of {source.m} units, "
                              "not its units")
    return committed
