import argparse
import math
import sys
from importlib import resources
from pathlib import Path

import numpy as np

from witradix.bench.currents import BenchError, read_netlist
from witradix.layout import array
from witradix.layout.build import BuildError, read_committed, write_schematics
from witradix.lut import spice
from witradix.lut.kit import Kit, KitError
from witradix.schematic import SchematicError

VECTORS = ("d", "gp", "gn", "com", "src", "ioutp", "ioutn")
PORTS = ["vdd", "vss", "d", "vcas", "src", "outp", "outn"]
DATA = "slice_step.txt"
SETTLED = 1e-9               # s, end of each half of the run averaged as the settled value
STILL = 0.1                  # largest spread of the output current over that end, in settling bands
EDGE = (0.1, 0.9)            # of the supply, for the switch-gate edge times
DEPART = 1e-3                # of the supply, the most that d may stray while it holds a level
RISE, FALL = 1, -1


class StepError(ValueError):
    pass


# WAVEFORMS

def read_waves(path):
    """The deck's wrdata file as {name: array}, time first; an empty, garbled or short file is an error."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path}: ngspice wrote no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise StepError(f"{path}: empty")
    header = lines[0]
    if header[1:] != list(VECTORS):
        raise StepError(f"{path}: the header names {' '.join(header)}, not the scale and {' '.join(VECTORS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise StepError(f"{path}:{number}: {len(fields)} columns where {len(header)} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StepError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise StepError(f"{path}:{number}: a field is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise StepError(f"{path}: {len(rows)} rows, too few for a transient")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise StepError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(["time", *VECTORS])}


# MEASURES

def crossings(time, values, level, start=-math.inf, direction=None):
    """Times after start where values pass level, interpolated, with the direction of each."""
    found = []
    above = values >= level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        sense = RISE if above[index + 1] else FALL
        if direction not in (None, sense):
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        when = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if when >= start:
            found.append((when, sense))
    return found


def crossing(time, values, level, start, direction, name="signal"):
    found = crossings(time, values, level, start, direction)
    if not found:
        sense = "rise" if direction == RISE else "fall"
        raise StepError(f"{name} does not {sense} through {level:.4g} after {start * 1e9:.4g} ns")
    return found[0][0]


def edge_time(time, values, low, high, start, direction, name="signal"):
    """10-90 % time of the first edge after start in the given direction, between the levels low and high."""
    first, last = (low + EDGE[0] * (high - low), low + EDGE[1] * (high - low))
    if direction == FALL:
        first, last = last, first
    begins = crossing(time, values, first, start, direction, name)
    return crossing(time, values, last, begins, direction, name) - begins


def settled(time, values, end, name="signal"):
    """Mean of values over the last SETTLED before end, weighted by time."""
    inside = (time >= end - SETTLED) & (time <= end)
    span = time[inside]
    if span.size < 2 or span[-1] - span[0] < SETTLED / 2:
        raise StepError(f"{name}: too few samples in the {SETTLED * 1e9:g} ns before {end * 1e9:.4g} ns")
    part = values[inside]
    return float(np.sum((part[1:] + part[:-1]) / 2 * np.diff(span)) / (span[-1] - span[0]))


def window(time, values, start, end):
    inside = (time >= start) & (time <= end)
    return values[inside]


def settling_time(time, values, start, end, final, band, name="signal"):
    """Time from start until values last enter final +- band, 0 when they never leave it."""
    inside = (time >= start) & (time <= end)
    span = time[inside]
    deviation = values[inside] - final
    if span.size < 2:
        raise StepError(f"{name}: fewer than two samples between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == span.size - 1:
        raise StepError(f"{name} is still outside {band:.4g} of its final value at {end * 1e9:.4g} ns")
    level = math.copysign(band, deviation[last])
    fraction = (level - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(span[last] + fraction * (span[last + 1] - span[last]) - start)


def worst(figures):
    """The largest of named figures, as (name, value), the first named where two are equal."""
    if not figures:
        raise StepError("no figure to pick from")
    largest = max(figures.values())
    return next((name, value) for name, value in figures.items() if value == largest)


def departure(time, values, level, tolerance, after):
    """The last sample at which values hold level, from the first one after a given time that does."""
    holds = np.abs(values - level) <= tolerance
    reached = np.nonzero(holds & (time >= after))[0]
    if reached.size == 0:
        raise StepError(f"nothing settles at {level:.4g} after {after * 1e9:.4g} ns")
    strays = np.nonzero(~holds[reached[0]:])[0]
    if strays.size == 0:
        raise StepError(f"nothing leaves {level:.4g} after {after * 1e9:.4g} ns")
    return float(time[reached[0] + strays[0] - 1])


def edges(waves):
    """d's rising and falling edge, each as (where d leaves its level, where it passes mid level), and the
    low and high levels of d."""
    time, d = waves["time"], waves["d"]
    low, high = float(d[0]), float(np.max(d))
    if high - low <= 0:
        raise StepError("d never leaves its starting level")
    found = crossings(time, d, (low + high) / 2)
    if [sense for _, sense in found] != [RISE, FALL]:
        raise StepError(f"d has {len(found)} edges where one rise and then one fall were expected")
    tolerance = DEPART * (high - low)
    rise = departure(time, d, low, tolerance, time[0])
    fall = departure(time, d, high, tolerance, found[0][0])
    return (rise, found[0][0]), (fall, found[1][0]), low, high


def measure(waves, lsb):
    """Figures of one run as {name: value}, in the units that their names carry."""
    time = waves["time"]
    rise, fall, low, high = edges(waves)
    end = float(time[-1])
    # each half runs from where d leaves a level to where it leaves the next, and is timed from d's mid level
    halves = {"rise": (rise[0], rise[1], fall[0]), "fall": (fall[0], fall[1], end)}
    for label, (_, start, stop) in halves.items():
        if stop - start < 2 * SETTLED:
            raise StepError(f"the half after the d {label} lasts {(stop - start) * 1e9:.4g} ns, under "
                            f"{2 * SETTLED * 1e9:g} ns")
    mid = (low + high) / 2
    band = lsb / 2
    output = waves["ioutp"] - waves["ioutn"]

    edge, skew, dip, move, settle, level, finals = {}, {}, {}, {}, {}, {}, {}
    for label, (departs, start, stop) in halves.items():
        # gp follows d and gn opposes it
        gp_sense = RISE if label == "rise" else FALL
        gn_sense = -gp_sense
        gp_name, gn_name = ("gp_rise_ps", "gn_fall_ps") if label == "rise" else ("gp_fall_ps", "gn_rise_ps")
        edge[gp_name] = 1e12 * edge_time(time, waves["gp"], low, high, start, gp_sense, "gp")
        edge[gn_name] = 1e12 * edge_time(time, waves["gn"], low, high, start, gn_sense, "gn")
        gp_mid = crossing(time, waves["gp"], mid, start, gp_sense, "gp")
        gn_mid = crossing(time, waves["gn"], mid, start, gn_sense, "gn")
        skew[f"skew_{label}_ps"] = 1e12 * (gp_mid - gn_mid)

        com = settled(time, waves["com"], stop, "com")
        dip[f"com_dip_{label}_mV"] = 1e3 * (com - float(np.min(window(time, waves["com"], departs, stop))))
        src = settled(time, waves["src"], stop, "src")
        move[f"src_move_{label}_mV"] = 1e3 * float(np.max(np.abs(window(time, waves["src"], departs, stop) - src)))
        level[f"com_{label}_V"] = com
        level[f"src_{label}_V"] = src

        final = settled(time, output, stop, "I(outp) - I(outn)")
        spread = float(np.max(np.abs(window(time, output, stop - SETTLED, stop) - final)))
        if spread > STILL * band:
            raise StepError(f"I(outp) - I(outn) still moves by {spread * 1e6:.4g} uA in the last "
                            f"{SETTLED * 1e9:g} ns after the d {label}, over {STILL:g} of the "
                            f"{band * 1e6:.4g} uA band")
        finals[label] = final
        settle[f"settle_{label}_ns"] = 1e9 * settling_time(time, output, start, stop, final, band,
                                                           "I(outp) - I(outn)")

    figures = {**edge, **skew}
    for group, name in ((dip, "com_dip_mV"), (move, "src_move_mV"), (settle, "settle_ns")):
        figures.update(group)
        figures[name] = worst(group)[1]
    figures.update(level)
    figures["current_uA"] = 1e6 * (finals["rise"] - finals["fall"]) / 2
    return figures


# BENCH

def device_line(name, net, gate, device, width, length, count):
    """A source of the array as drawn: each cell has its own drain strip and half of a shared source strip."""
    drain_area = width * array.DRAIN_HEIGHT
    drain_perimeter = 2 * (width + array.DRAIN_HEIGHT)
    source_area = width * array.SOURCE_HEIGHT / 2
    source_perimeter = width + array.SOURCE_HEIGHT
    return (f"{name} {net} {gate} vss vss sky130_fd_pr__{device} W={width:g} L={length:g} "
            f"ad={drain_area:.6g} pd={drain_perimeter:.6g} as={source_area:.6g} ps={source_perimeter:.6g} m={count}")


def bench(slice_name, source_index, point_name, folder, sizes, netlist=None, root=None):
    """Write the deck's include for one slice, source and point; returns the LSB and the sizing's figures there."""
    root = Path(root) if root is not None else Path.cwd()
    try:
        committed, spec = read_committed(sizes, root)
    except BuildError as error:
        raise StepError(str(error)) from None
    kinds = {kind.name: kind for kind in committed.slices}
    if slice_name not in kinds:
        raise StepError(f"{sizes}: no slice {slice_name!r} (the slices are {', '.join(kinds)})")
    kind = kinds[slice_name]
    if source_index not in kind.sources:
        raise StepError(f"{sizes}: {slice_name} steers sources {kind.sources}, not source {source_index}")
    source = next(item for item in committed.array.sources if item.index == source_index)
    points = {point.name: point for point in spec.points}
    if point_name not in points:
        raise StepError(f"point {point_name!r} is not one of {', '.join(points)}")
    point = points[point_name]
    try:
        models = Kit(spec.kit).section(point.process)
    except KitError as error:
        raise StepError(str(error)) from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = f"dac10_{slice_name}"
    if netlist is None:
        try:
            write_schematics(committed, root / "xschem", folder)
        except (BuildError, SchematicError, OSError) as error:
            raise StepError(str(error)) from None
        netlist = folder / "schematic" / f"{cell}.spice"
    try:
        ports = read_netlist(netlist, cell).ports
    except BenchError as error:
        raise StepError(str(error)) from None
    if ports != PORTS:
        raise StepError(f"{netlist}: {cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    try:
        unit = committed.data["unit"]
        figures = {"vdd": point.vdd, "vg": committed.gate[point.name], "vcas": committed.vcas[point.name],
                   "drain": committed.nodes[point.name][source_index]["drain"],
                   "tail": committed.nodes[point.name][source_index]["tail"],
                   "current": source.currents[point.name], "device": unit["device"]}
    except KeyError as error:
        raise StepError(f"{sizes}: no figure {error.args[0]!r} at {point.name}") from None
    width = source.m * committed.array.unit.width
    lines = models + [f".temp {point.temp:g}",
             f".param vdd = {figures['vdd']:g} vg = {figures['vg']:g} vcas = {figures['vcas']:g}",
             f".param load = {spec.load:g} cap = {spec.capacitance:g}",
             f'.include "{Path(netlist).resolve()}"',
             f"xslice {' '.join(PORTS)} {cell}",
             device_line("xsource", "src", "vg", figures["device"], width, committed.array.unit.length, source.cells)]
    (folder / "slice.inc").write_text("\n".join(lines) + "\n")
    lsb = 2 * spec.full_scale / (2 ** spec.bits - 1)
    return lsb, figures


def run(slice_name, source_index, point_name, folder, sizes, netlist=None, root=None):
    """One transient of a slice over one of its sources; the figures with the sizing's own beside them."""
    lsb, sized = bench(slice_name, source_index, point_name, folder, sizes, netlist, root)
    (Path(folder) / DATA).unlink(missing_ok=True)
    deck = resources.files("witradix.bench").joinpath("slice_step.sp").read_text()
    try:
        spice.run(folder, deck, name="slice_step")
    except spice.SpiceError as error:
        raise StepError(str(error)) from None
    figures = measure(read_waves(Path(folder) / DATA), lsb)
    figures.update({"src_sized_V": sized["drain"], "com_sized_V": sized["tail"],
                    "current_sized_uA": 1e6 * sized["current"], "lsb_uA": 1e6 * lsb})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witradix.bench.slice_step",
                                     description="Transient of one dac10 slice over one source at one point.")
    parser.add_argument("--slice", required=True, help="slice type, e.g. slice6")
    parser.add_argument("--source", required=True, type=int, help="source index, one of the slice's")
    parser.add_argument("--point", required=True, help="corner and temperature, e.g. 'ss 125 C'")
    parser.add_argument("--out", required=True, type=Path, help="folder of the run")
    parser.add_argument("--sizes", default="design/dac10/sizes.json")
    parser.add_argument("--netlist", type=Path, help="slice netlist in place of the one the sizes fill")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.slice, arguments.source, arguments.point, arguments.out, arguments.sizes,
                      arguments.netlist)
    except StepError as error:
        print(f"slice_step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
