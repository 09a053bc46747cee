import math
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from witradix.lut import spice
from witradix.lut.kit import Kit
from witradix.layout.build import BuildError, read_committed

CELL = "dac10_array"
AGREE = 0.01                 # simulated over sized cell ratio, either way
HELD = 1e-3                  # V, largest error of the reference loop on ref_d
GATE = 0.1                   # V, largest distance of vg from the sizing's gate voltage
SWEEP_ROWS = 5               # points of the deck's dc sweep
PORTS = ("ref_d", "ref_g", "vg", "vss")
STACK, UNIT = "stack", "unit"


class BenchError(ValueError):
    pass


# NETLIST

@dataclass
class Netlist:
    path: Path
    ports: list
    devices: int             # X and M lines, each m times
    dummies: int             # devices with every terminal on one net
    resistors: int
    capacitors: int
    nodes: int
    nets: int                # nodes joined through resistors


TWO_TERMINALS = {"r": "resistors", "c": "capacitors", "l": None, "d": None, "v": None, "i": None}


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def terminals(fields):
    letter = fields[0][0].lower()
    if letter in TWO_TERMINALS:
        return fields[1:3] if len(fields) >= 4 else None
    if letter == "m":
        return fields[1:5] if len(fields) >= 6 else None
    if letter == "x":
        positional = []
        for item in fields[1:]:
            if "=" in item:
                break
            positional.append(item)
        return positional[:-1] if len(positional) >= 2 else None
    return None


class Nets:
    """Nodes joined through resistors, so that the pieces of an extracted wire count as one net."""

    def __init__(self, nodes):
        self.parent = {node: node for node in nodes}

    def add(self, nodes):
        for node in nodes:
            self.parent.setdefault(node, node)

    def find(self, node):
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def count(self):
        return len({self.find(node) for node in self.parent})


def multiplier(fields):
    values = [item.split("=", 1)[1] for item in fields if item.lower().startswith("m=")]
    if not values:
        return 1
    if len(values) > 1 or not values[0].isdigit() or int(values[0]) < 1:
        return None
    return int(values[0])


def read_netlist(path, cell=CELL):
    """The subcircuit cell of a SPICE file, counted: a missing, unreadable or unparsed netlist is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: not a readable SPICE file ({error})") from None
    try:
        lines = logical_lines(text)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None

    starts = [index for index, (_, line) in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell]
    if len(starts) != 1:
        raise BenchError(f"{path}: {len(starts)} subcircuits {cell} where exactly one was expected")
    first = starts[0]
    ports = lines[first][1].split()[2:]
    body = []
    for number, line in lines[first + 1:]:
        if line.split()[0].lower() == ".ends":
            break
        body.append((number, line))
    else:
        raise BenchError(f"{path}: subcircuit {cell} has no .ends")

    counts = {"resistors": 0, "capacitors": 0}
    nets = Nets(ports)
    devices = []
    for number, line in body:
        fields = line.split()
        if fields[0].startswith("."):
            raise BenchError(f"{path}:{number}: {fields[0]} inside subcircuit {cell}")
        found = terminals(fields)
        if found is None:
            raise BenchError(f"{path}:{number}: cannot read the line '{line[:60]}'")
        nets.add(found)
        letter = fields[0][0].lower()
        if letter in ("x", "m"):
            count = multiplier(fields)
            if count is None:
                raise BenchError(f"{path}:{number}: cannot read the m of '{line[:60]}'")
            devices.append((count, found))
        elif letter == "r":
            nets.join(*found)
        if TWO_TERMINALS.get(letter):
            counts[TWO_TERMINALS[letter]] += 1
    if not devices:
        raise BenchError(f"{path}: subcircuit {cell} holds no device")
    dummies = sum(count for count, found in devices if len({nets.find(node) for node in found}) == 1)
    return Netlist(path, ports, sum(count for count, _ in devices), dummies, nodes=len(nets.parent),
                   nets=nets.count(), **counts)


# BENCH

@dataclass
class SourceCurrent:
    net: str
    m: int                   # units per cell
    cells: int
    drain: float             # V, at the stack's point
    current: float = math.nan          # A, at the stack's point
    ratio: float = math.nan            # over units times the reference's per-unit current
    unit_current: float = math.nan     # A, every drain at the unit drain

    @property
    def units(self):
        return self.m * self.cells


@dataclass
class CellRatio:
    m: int
    simulated: float         # per-unit current of the m-unit sources over that of the single units
    sized: float

    @property
    def agrees(self):
        return agrees(self.simulated, self.sized)


@dataclass
class Currents:
    netlist: Netlist
    sizes: str
    point: str
    reference_current: float # A
    reference_units: int
    reference_drain: float   # V, the stack's point
    unit_drain: float        # V
    held: dict               # point of the bench -> V on ref_d
    gate: dict               # point of the bench -> V on vg
    sources: list
    full_scale: float        # A, sum at the stack's point
    sized_full_scale: float  # A
    ratios: list = field(default_factory=list)

    @property
    def passed(self):
        return all(ratio.agrees for ratio in self.ratios)

    def lines(self):
        netlist = self.netlist
        out = [f"netlist {netlist.path}: {netlist.devices} devices ({netlist.dummies} dummies), {netlist.nets} nets "
               f"of {netlist.nodes} nodes, {netlist.resistors} resistors, {netlist.capacitors} capacitors",
               f"sizes {self.sizes} at {self.point}, {self.reference_current * 1e6:g} uA into "
               f"{self.reference_units} reference units",
               f"drains at the stack's nodes, ref_d {self.held[STACK]:.4f} V "
               f"(reference drain {self.reference_drain:g} V), vg {self.gate[STACK]:.4f} V",
               f"{'net':<7}{'units':>7}{'cells':>7}{'drain V':>9}{'I uA':>11}{'ratio':>9}"]
        for source in self.sources:
            out.append(f"{source.net:<7}{source.units:>7}{source.cells:>7}{source.drain:>9.4f}"
                       f"{source.current * 1e6:>11.4f}{source.ratio:>9.4f}")
        out.append(f"full scale {self.full_scale * 1e3:.4f} mA, sizing {self.sized_full_scale * 1e3:g} mA, "
                   f"{100 * (self.full_scale / self.sized_full_scale - 1):+.2f} %")
        out.append(f"every drain at {self.unit_drain:g} V, ref_d {self.held[UNIT]:.4f} V, vg {self.gate[UNIT]:.4f} V")
        for ratio in self.ratios:
            verdict = "agrees" if ratio.agrees else "DISAGREES"
            out.append(f"m{ratio.m} ratio {ratio.simulated:.4f}, sizing {ratio.sized:g}, "
                       f"{100 * (ratio.simulated / ratio.sized - 1):+.2f} %, {verdict} within {AGREE * 100:g} %")
        out.append(f"CURRENTS {'PASS' if self.passed else 'FAIL'} {netlist.path}")
        return out


def agrees(simulated, sized):
    return abs(simulated / sized - 1) <= AGREE


def number(value):
    return f"{value:.10g}"


def include(netlist, sources, figures):
    """The per-source part of the deck: kit, netlist, the array and a held drain for each source."""
    lines = [f'.lib "{figures["library"]}" {figures["process"]}', f".temp {figures['temp']:g}",
             f".param reference_current = {number(figures['reference_current'])}",
             f".param unit_drain = {number(figures['unit_drain'])}",
             f".param reference_drain = {number(figures['reference_drain'])}",
             f'.include "{netlist.path.resolve()}"',
             f"xarray {' '.join(netlist.ports)} {CELL}"]
    for source in sources:
        lines.append(f"v{source.net} {source.net} hold_{source.net} {{unit_drain}}")
        lines.append(f"ehold_{source.net} hold_{source.net} 0 at 0 {number(source.drain - figures['unit_drain'])}")
    # the sweep starts with every drain at the unit drain
    lines.append(f".nodeset v(ref_g)={number(figures['gate'])} v(ref_d)={number(figures['unit_drain'])}")
    lines.append(".save " + " ".join([f"i(v{source.net})" for source in sources] + ["v(ref_d)", "v(vg)"]))
    return "\n".join(lines) + "\n"


def branch(source):
    return f"v{source.net}#branch".lower()


def swept(folder, sources):
    """Saved values at both ends of the deck's sweep, by point; a missing vector or row is an error."""
    path = Path(folder) / "currents.txt"
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no such file")
    header = path.read_text().split("\n", 1)[0].split()
    names = [branch(source) for source in sources] + ["ref_d", "vg"]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise BenchError(f"{path}: ngspice wrote no {', '.join(missing)}")
    try:
        table = spice.read_table(path, header[1:], SWEEP_ROWS)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if table[0, 0] != 0 or table[-1, 0] != 1:
        raise BenchError(f"{path}: the sweep runs from {table[0, 0]:g} to {table[-1, 0]:g}, not from 0 to 1")
    column = {name: header.index(name) for name in names}
    return {point: {name: float(table[row, index]) for name, index in column.items()}
            for point, row in ((UNIT, 0), (STACK, -1))}


def settled(values, figures):
    """ref_d and vg at both points, once the loop is seen to hold ref_d with vg near the sizing's gate voltage."""
    held = {name: values[name]["ref_d"] for name in (STACK, UNIT)}
    gate = {name: values[name]["vg"] for name in (STACK, UNIT)}
    for name, target in ((STACK, figures["reference_drain"]), (UNIT, figures["unit_drain"])):
        if abs(held[name] - target) > HELD:
            raise BenchError(f"the loop left ref_d at {held[name]:.4f} V, not {target:g} V, at the {name} point")
        if abs(gate[name] - figures["gate"]) > GATE:
            raise BenchError(f"vg settled at {gate[name]:.4f} V at the {name} point, more than {GATE:g} V from "
                             f"the sizing's {figures['gate']:g} V, so the loop found an operating point other "
                             "than the mirror's")
    return held, gate


def sized_figures(sizes, point, root):
    """What the bench reads of a sizes file and its spec at one point."""
    try:
        committed, spec = read_committed(sizes, root)
    except BuildError as error:
        raise BenchError(str(error)) from None
    data = committed.data
    named = {item.name: item for item in spec.points}
    if point not in named:
        raise BenchError(f"point {point!r} is not one of {', '.join(named)}")
    try:
        nodes = committed.nodes[point]
        sources = [SourceCurrent(source.net, source.m, source.cells, nodes[source.index]["drain"])
                   for source in committed.array.sources]
        figures = {
            "library": Kit(spec.kit).library, "process": named[point].process, "temp": named[point].temp,
            "reference_current": data["reference"]["current_A"],
            "reference_units": committed.array.reference_units(),
            "reference_drain": committed.reference_drain[point],
            "unit_drain": committed.array.unit_drain,
            "gate": committed.gate[point],
            "full_scale": data["full_scale"]["mA"][point] * 1e-3,
            "ratios": {m: data["unit"]["cells"][f"m{m}"]["ratio"][point]
                       for m in sorted({source.m for source in sources}) if m != 1},
        }
    except KeyError as error:
        raise BenchError(f"{sizes}: no figure {error.args[0]!r} at {point}") from None
    if 1 not in {source.m for source in sources}:
        raise BenchError(f"{sizes}: no source of single units to take the cell ratios against")
    for m, sized in figures["ratios"].items():
        if not (isinstance(sized, (int, float)) and math.isfinite(sized) and sized > 0):
            raise BenchError(f"{sizes}: the m{m} ratio at {point} is {sized!r}, not a positive number")
    return sources, figures


def measure(netlist, sizes, point, folder, root=None):
    """Source currents of a dac10_array netlist at the sizing's drains and at the unit drain, in one ngspice run."""
    root = Path(root) if root is not None else Path.cwd()
    read = read_netlist(netlist)
    sources, figures = sized_figures(sizes, point, root)
    expected = sorted({source.net for source in sources} | set(PORTS))
    if sorted(read.ports) != expected:
        raise BenchError(f"{netlist}: {CELL} has the ports {' '.join(read.ports)}, where the sizes ask for "
                         f"{' '.join(expected)}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "array.inc").write_text(include(read, sources, figures))
    (folder / "currents.txt").unlink(missing_ok=True)
    deck = resources.files("witradix.bench").joinpath("currents.sp").read_text()
    spice.run(folder, deck, name="currents")
    values = swept(folder, sources)

    held, gate = settled(values, figures)

    per_unit = figures["reference_current"] / figures["reference_units"]
    for source in sources:
        source.current = -values[STACK][branch(source)]
        source.unit_current = -values[UNIT][branch(source)]
        source.ratio = source.current / (source.units * per_unit)

    def unit_mean(m):
        members = [source for source in sources if source.m == m]
        return sum(source.unit_current for source in members) / sum(source.units for source in members)

    if unit_mean(1) <= 0:
        raise BenchError(f"{netlist}: the single-unit sources carry no current at the unit drain")
    ratios = [CellRatio(m, unit_mean(m) / unit_mean(1), sized) for m, sized in figures["ratios"].items()]
    return Currents(read, str(sizes), point, figures["reference_current"], figures["reference_units"],
                    figures["reference_drain"], figures["unit_drain"], held, gate, sources,
                    sum(source.current for source in sources), figures["full_scale"], ratios)
