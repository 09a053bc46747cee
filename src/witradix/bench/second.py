import math
from dataclasses import dataclass
from pathlib import Path

from witradix.bench.currents import BenchError, logical_lines
from witradix.layout.build import BuildError, read_committed
from witradix.lut import spice
from witradix.lut.kit import Kit

CELL = "dac10"
FULL_SCALE_POINT = "tt 27 C"
NODE_POINT = "ss 125 C"
FULL_SCALE_AGREE = 0.02     # measured over sized full scale, either way
NODE_AGREE = 0.02           # V, unit drains and the cascode line
CORNER_AGREE = 1.25         # measured over sized filter corner, either way
HEADROOM = 0.125            # V, outputs below vdd in the full-scale bench
REFERENCE_AC = 1e-9         # A, small-signal current into iref


@dataclass
class Figure:
    name: str
    measured: float
    sized: float
    bound: str
    agrees: bool

    def line(self):
        verdict = "agrees" if self.agrees else "DISAGREES"
        return f"{self.name:<26}{self.measured:>12.5g}{self.sized:>12.5g}  {verdict} ({self.bound})"


def ports(netlist):
    """Port list of .subckt dac10 in a netlist."""
    for _, line in logical_lines(Path(netlist).read_text()):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == CELL:
            return fields[2:]
    raise BenchError(f"{netlist}: no .subckt {CELL}")


def header(kit, process, temp, netlists):
    lines = kit.section(process) + [f".temp {temp:g}", ".option klu"]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return lines


def sources(names, vdd, outputs, level):
    """Supplies, the reference, held outputs and every d at level, and the block."""
    bits = sorted((name for name in names if name.startswith("d[")), key=lambda name: int(name[2:-1]))
    expected = {"vdd", "vss", "iref", "outp", "outn"} | set(bits)
    if set(names) != expected or [int(name[2:-1]) for name in bits] != list(range(len(bits))):
        raise BenchError(f"{CELL} has the ports {' '.join(names)}, not vdd vss iref outp outn and d[k-1:0]")
    lines = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"iiref vdd iref dc 10u ac {REFERENCE_AC:g}",
             f"voutp outp 0 {outputs:.6g}", f"voutn outn 0 {outputs:.6g}"]
    lines += [f"vd{name[2:-1]} {name} 0 {level:g}" for name in bits]
    lines.append(f"xdut {' '.join(names)} {CELL}")
    return lines, len(bits)


def read_values(path, names):
    """name = value lines that a deck printed; a missing or garbled one is an error."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: ngspice wrote no such file")
    found = {}
    for line in Path(path).read_text().splitlines():
        parts = [part.strip() for part in line.split("=")]
        if len(parts) == 2 and parts[0] in names:
            try:
                found[parts[0]] = float(parts[1])
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{path}: no value of {', '.join(missing)}")
    return found


def full_scale_deck(figures, names):
    lines, _ = sources(names, figures["vdd"], figures["vdd"] - HEADROOM, figures["vdd"])
    body = header(figures["kit"], figures["process"], figures["temp"], figures["netlists"]) + lines
    body += [".control", "set wr_singlescale", "set wr_vecnames", "op", "let fs = -i(voutp) * 1e3",
             'echo "full_scale_ma = $&fs" > values.txt',
             "ac dec 40 100 100meg", "let ratio = vm(xdut.vg) / vm(iref)", "wrdata filter.txt ratio",
             "let ratio = vm(xdut.vcasf) / vm(xdut.vcas)", "wrdata cascode.txt ratio",
             ".endc", ".end"]
    return "witradix second: full scale and both filters\n" + "\n".join(body) + "\n"


def node_deck(figures, names, nodes):
    lines, _ = sources(names, figures["vdd"], figures["output"], figures["vdd"])
    body = header(figures["kit"], figures["process"], figures["temp"], figures["netlists"]) + lines
    body += [".control", "op", "echo > values.txt"]
    for index, node in enumerate(nodes):
        body += [f"let node{index} = v(xdut.{node})", f'echo "{node} = $&node{index}" >> values.txt']
    body += [".endc", ".end"]
    return "witradix second: stack voltages\n" + "\n".join(body) + "\n"


def corner(path):
    """Frequency where the filter's transfer falls through 1/sqrt(2), from a wrdata table of ratio."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        fields = line.split()
        try:
            frequency, ratio = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not a frequency and a ratio") from None
        rows.append((frequency, ratio))
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} rows, too few for a corner")
    level = 1 / math.sqrt(2)
    if rows[0][1] < level:
        raise BenchError(f"{path}: the transfer starts at {rows[0][1]:.3g}, already under the corner")
    for (f1, r1), (f2, r2) in zip(rows, rows[1:]):
        if r1 >= level > r2:
            share = (r1 - level) / (r1 - r2)
            return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
    raise BenchError(f"{path}: the transfer never falls to 1/sqrt(2) up to {rows[-1][0]:g} Hz")


def sized_figures(sizes, root):
    try:
        committed, spec = read_committed(sizes, root)
    except BuildError as error:
        raise BenchError(str(error)) from None
    named = {item.name: item for item in spec.points}
    kit = Kit(spec.kit)
    try:
        fs_point, node_point = named[FULL_SCALE_POINT], named[NODE_POINT]
        data = committed.data
        figures = {
            "full_scale": {"kit": kit, "process": fs_point.process, "temp": fs_point.temp,
                           "vdd": fs_point.vdd, "sized_ma": data["full_scale"]["mA"][FULL_SCALE_POINT],
                           "sized_hz": data["noise"]["points"][FULL_SCALE_POINT]["corner_hz"],
                           "sized_cascode_hz": data["stack"]["vcas_filter"]["points"][FULL_SCALE_POINT]["corner_hz"]},
            "nodes": {"kit": kit, "process": node_point.process, "temp": node_point.temp,
                      "vdd": node_point.vdd, "output": data["stack"]["output_V"][NODE_POINT],
                      "sized": {**{source.net: committed.nodes[NODE_POINT][source.index]["drain"]
                                   for source in committed.array.sources},
                                "vcasf": committed.vcas[NODE_POINT]}},
        }
    except KeyError as error:
        raise BenchError(f"{sizes}: no figure {error.args[0]!r}") from None
    return figures


def compare(full_scale_ma, corner_hz, cascode_hz, nodes, figures):
    """Every figure against the sizing's."""
    sized = figures["full_scale"]
    result = [Figure("full scale mA (tt 27 C)", full_scale_ma, sized["sized_ma"], f"{FULL_SCALE_AGREE:.0%}",
                     abs(full_scale_ma / sized["sized_ma"] - 1) <= FULL_SCALE_AGREE),
              Figure("gate filter corner Hz", corner_hz, sized["sized_hz"], f"x {CORNER_AGREE:g}",
                     1 / CORNER_AGREE <= corner_hz / sized["sized_hz"] <= CORNER_AGREE),
              Figure("vcas filter corner Hz", cascode_hz, sized["sized_cascode_hz"], f"x {CORNER_AGREE:g}",
                     1 / CORNER_AGREE <= cascode_hz / sized["sized_cascode_hz"] <= CORNER_AGREE)]
    for node, value in nodes.items():
        target = figures["nodes"]["sized"][node]
        result.append(Figure(f"{node} V (ss 125 C)", value, target, f"{NODE_AGREE * 1e3:g} mV",
                             abs(value - target) <= NODE_AGREE))
    return result


def measure(netlists, sizes, folder, root=None):
    """Full scale and the corners of the gate-line and vcas filters at tt 27 C, and the stack voltages at ss 125 C, of a dac10 netlist
    (the first file; the others hold the cells it places) against the sizing."""
    root = Path(root) if root is not None else Path.cwd()
    netlists = [Path(path) for path in netlists]
    for path in netlists:
        if not path.is_file():
            raise BenchError(f"{path}: no such netlist")
    names = ports(netlists[0])
    figures = sized_figures(sizes, root)
    folder = Path(folder)

    run = folder / "tt"
    run.mkdir(parents=True, exist_ok=True)
    for stale in ("values.txt", "filter.txt", "cascode.txt"):
        (run / stale).unlink(missing_ok=True)
    spice.run(run, full_scale_deck({**figures["full_scale"], "netlists": netlists}, names), name="second")
    full_scale_ma = read_values(run / "values.txt", ["full_scale_ma"])["full_scale_ma"]
    corner_hz = corner(run / "filter.txt")
    cascode_hz = corner(run / "cascode.txt")

    run = folder / "ss"
    run.mkdir(parents=True, exist_ok=True)
    (run / "values.txt").unlink(missing_ok=True)
    nodes = list(figures["nodes"]["sized"])
    spice.run(run, node_deck({**figures["nodes"], "netlists": netlists}, names, nodes), name="second")
    values = read_values(run / "values.txt", nodes)
    return compare(full_scale_ma, corner_hz, cascode_hz, values, figures)
