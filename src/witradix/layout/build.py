import re
import shutil
import tempfile
from pathlib import Path

import klayout.db as kdb

from witradix import redundancy, schematic
from witradix.layout import array, block, cells, tech
from witradix.size import sources
from witradix.size.design import SizingError, read_sizes
from witradix.size.spec import SpecError, read as read_spec


class BuildError(RuntimeError):
    pass


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def write_gds(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


# COMMITTED SIZES

def read_committed(sizes, root=None):
    """The committed sizes and the spec they name, read from the project folder root."""
    root = Path(root) if root is not None else Path.cwd()
    try:
        committed = read_sizes(sizes)
        spec = read_spec(root / committed.data["spec"], root)
    except KeyError:
        raise BuildError(f"{sizes}: no key spec") from None
    except (SizingError, SpecError) as error:
        raise BuildError(str(error)) from None
    return committed, spec


def array_spec(committed):
    """The generator's dac10_array from the committed counts and the sizing's column choice."""
    try:
        columns = {int(name[1:]): count for name, count in committed.data["area"]["columns"].items()}
    except (KeyError, ValueError, AttributeError, TypeError):
        raise BuildError(f"{committed.path}: area.columns does not map cell types to column counts") from None
    return sources.array_spec(committed.array, columns)


def committed_design(committed, spec):
    """The committed counts as a redundancy design, with the cell ratios and spreads that the sizing wrote and
    its spread margin."""
    types = sources.cell_types(spec)
    by_units = {cell.units: cell for cell in types}
    try:
        figures = committed.data["unit"]["cells"]
        points = [redundancy.Point(name,
                                   current={cell.name: figures[cell.name]["ratio"][name] for cell in types},
                                   sigma={cell.name: figures[cell.name]["sigma"][name] * spec.spread_margin
                                          for cell in types})
                  for name in committed.array.unit_currents]
    except (KeyError, TypeError) as error:
        raise BuildError(f"{committed.path}: no cell ratio or spread for {error}") from None
    members = []
    for source in sorted(committed.array.sources, key=lambda item: item.index):
        if source.m not in by_units:
            raise BuildError(f"{committed.path}: source {source.index} is built of cells of {source.m} units, "
                             f"which {spec.path} does not list")
        members.append(redundancy.Source(source.index, by_units[source.m], source.cells, alpha=0.0))
    return redundancy.Design(g=spec.g, lam=spec.lam, types=types, points=points, sources=members)


def check_counts(committed, spec):
    """Raise BuildError unless the committed counts meet constraint (4) at every point."""
    try:
        redundancy.check_constraint(committed_design(committed, spec))
    except redundancy.RedundancyError as error:
        raise BuildError(f"{committed.path}: {error}") from None


def constraint_break(committed, spec):
    """The message when the committed counts break constraint (4), or None when they meet it.

    Figures that the check cannot judge (a cell type, ratio or spread missing or out of range, a source with no
    cell) raise BuildError."""
    try:
        redundancy.check_constraint(committed_design(committed, spec))
    except redundancy.ConstraintBroken as error:
        return f"{committed.path}: {error}"
    except redundancy.RedundancyError as error:
        raise BuildError(f"{committed.path}: {error}") from None
    return None


def check_slices(committed):
    """Raise BuildError unless the slice types hold every source exactly once."""
    held = [index for kind in committed.slices for index in kind.sources]
    indices = sorted(source.index for source in committed.array.sources)
    for kind in committed.slices:
        if not kind.sources:
            raise BuildError(f"{committed.path}: slice type {kind.name} holds no source")
    if sorted(held) != indices:
        missing = sorted(set(indices) - set(held))
        repeated = sorted({index for index in held if held.count(index) > 1})
        extra = sorted(set(held) - set(indices))
        raise BuildError(f"{committed.path}: the slice types must hold every source once (missing {missing}, "
                         f"repeated {repeated}, unknown {extra})")


# SCHEMATICS

def _fet(fet, count=1):
    return {"W": f"{fet.width:g}", "L": f"{fet.length:g}", "nf": fet.fingers, "mult": count}


def filled(committed):
    """Every xschem schematic that the sizes fill: cell name -> (template, {instance: properties})."""
    unit = committed.array.unit
    result = {
        "dac10_unit": ("dac10_unit", {"M1": {"W": f"{unit.width:g}", "L": f"{unit.length:g}"}}),
        "dac10_cell8": ("dac10_cell8", {"M1": {"W": f"{cells.CELL8_UNITS * unit.width:g}",
                                               "L": f"{unit.length:g}"}}),
    }
    for kind in committed.slices:
        result[f"dac10_{kind.name}"] = ("dac10_slice", {
            "Mcas": _fet(kind.cascode), "Msp": _fet(kind.switch), "Msn": _fet(kind.switch),
            **{f"Mn{name}": _fet(kind.driver_n) for name in ("1", "2", "3", "t")},
            **{f"Mp{name}": _fet(kind.driver_p) for name in ("1", "2", "3", "t")}})
    bias = committed.bias
    result["dac10_bias"] = ("dac10_bias", {
        "Mrc": _fet(committed.reference_cascode),
        "Rg": {"L": f"{committed.gate_filter.length:g}"},
        "Mm": _fet(bias.mirror, bias.mirror_count),
        "Mpd": _fet(bias.pmos_diode), "Mpm": _fet(bias.pmos_mirror), "Md": _fet(bias.diode),
        "Rc": {"L": f"{committed.vcas_filter.resistor.length:g}"},
        "Mcap": _fet(committed.vcas_filter.capacitor)})
    return result


def write_schematics(committed, templates, folder):
    """Fill the templates, write them under folder/xschem and their netlists under folder/schematic."""
    if committed.gate_capacitor is not None:
        raise BuildError(f"{committed.path}: the sizes hold a gate-line capacitor, which dac10_bias does not place")
    written = []
    for name, (template, values) in filled(committed).items():
        source = Path(templates) / f"{template}.sch"
        if not source.is_file():
            raise BuildError(f"no template for {name}: {source} is missing")
        target = folder / "xschem" / f"{name}.sch"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(schematic.fill(source.read_text(), values, str(source)))
        schematic.netlist(name, folder / "schematic", target.parent)
        written.append(name)
    return written


def check_count(top, cap):
    """The transistors of the drawn block, refused over the cap."""
    count = block.transistors(top)
    if count > cap:
        raise BuildError(f"{top.name} holds {count} transistors, over the cap of {cap}")
    return count


# TOP SCHEMATIC

TOP = "dac10"
PIN_PITCH = 20              # xschem units between the pins of a generated symbol


def subckt_ports(path, cell):
    """The port list of .subckt cell in a netlist, continuation lines included."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise BuildError(f"{path} holds no .subckt {cell}")
    return found.group(1).split()


def symbol(ports):
    """An xschem symbol that netlists as an instance of the subcircuit named after it, with no schematic below
    it, so that each cell's own netlist defines the subcircuit."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}",
             'K {type=primitive\nformat="@name @pinlist @symname"\ntemplate="name=x1"}']
    for index, port in enumerate(ports):
        y = index * PIN_PITCH
        lines.append(f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={port} dir=inout}}")
    lines.append(f"L 4 0 -10 60 -10 {{}}")
    return "\n".join(lines) + "\n"


def top_instances(committed):
    """(instance, cell, {port: net}) of every cell that dac10 places."""
    array_nets = {source.net: source.net for source in committed.array.sources}
    array_nets.update({array.REF_DRAIN: "ref_d", array.REF_GATE: "iref", array.GATE: "vg", array.VSS: "vss"})
    placed = [("xarray", "dac10_array", array_nets),
              ("xbias", "dac10_bias", {net: net for net in
                                       ("vdd", "vss", "iref", "ref_d", "vg", "vcas", "vcasf")})]
    for kind in committed.slices:
        for index in kind.sources:
            placed.append((f"xslice{index}", f"dac10_{kind.name}",
                           {"vdd": "vdd", "vss": "vss", "d": f"d[{index}]", "vcas": "vcasf", "src": f"src{index}",
                            "outp": "outp", "outn": "outn"}))
    return sorted(placed, key=lambda item: (item[1] != "dac10_array", item[1] != "dac10_bias",
                                            int(item[0][6:]) if item[0].startswith("xslice") else 0))


def top_schematic(committed, ports):
    """dac10.sch: every instance with a net label on each pin, and the block's pins."""
    bits = len(committed.array.sources)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    pins = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "iref"), ("iopin", "outp"), ("iopin", "outn"),
            ("ipin", f"d[{bits - 1}:0]")]
    for index, (kind, net) in enumerate(pins):
        lines.append(f"C {{{kind}.sym}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={net}}}")
    label = 0
    for column, (instance, cell, nets) in enumerate(top_instances(committed)):
        x = column * 200
        lines.append(f"C {{{cell}.sym}} {x} 0 0 0 {{name={instance}}}")
        missing = [port for port in ports[cell] if port not in nets]
        if missing or set(nets) - set(ports[cell]):
            raise BuildError(f"{cell} has the ports {ports[cell]}, and dac10 connects {sorted(nets)}")
        for index, port in enumerate(ports[cell]):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x} {index * PIN_PITCH} 0 0 {{name=l{label} lab={nets[port]}}}")
    return "\n".join(lines) + "\n"


def write_top(committed, folder):
    """Symbols of the placed cells from their netlists, the top schematic and its netlist."""
    cells_placed = {cell for _, cell, _ in top_instances(committed)}
    ports = {}
    for cell in sorted(cells_placed):
        ports[cell] = subckt_ports(folder / "schematic" / f"{cell}.spice", cell)
        (folder / "xschem" / f"{cell}.sym").write_text(symbol(ports[cell]))
    (folder / "xschem" / f"{TOP}.sch").write_text(top_schematic(committed, ports))
    schematic.netlist(TOP, folder / "schematic", folder / "xschem")
    return [TOP]


# LAYOUTS

def draw_cells(committed, templates, folder, cap):
    unit = committed.array.unit
    for name, draw in (("dac10_unit", cells.draw_unit), ("dac10_cell8", cells.draw_cell8)):
        layout = new_layout()
        write_gds(layout, draw(layout, unit.width, unit.length), folder / "gds" / f"{name}.gds")

    # the trial array stays as a probe of the generator, extracted with its wire resistance
    layout = new_layout()
    trial, _ = array.draw(layout, array.trial_spec())
    write_gds(layout, trial, folder / "gds" / "dac10_trial.gds")
    (folder / "schematic" / "dac10_trial.spice").write_text(array.netlist(array.trial_spec()))

    # the block and every cell that it places come from one layout
    spec = array_spec(committed)
    layout = new_layout()
    top, placed = block.draw(layout, committed, spec)
    count = check_count(top, cap)
    names = sorted({layout.cell(index).name for index in top.each_child_cell()}) + [top.name]
    for name in names:
        write_gds(layout, layout.cell(name), folder / "gds" / f"{name}.gds")
    (folder / "schematic" / f"{spec.name}.spice").write_text(array.netlist(spec))
    plot_floor(spec, folder / "dac10" / f"{spec.name}_floor.png")
    plot_block(top, folder / "dac10" / f"{top.name}_floor.png")
    bounds = top.dbbox()
    summary = [f"{top.name}: {bounds.width():.1f} x {bounds.height():.1f} um, {count} transistors (cap {cap})"]
    for item in placed:
        box = item.cell.dbbox().moved(item.x, item.y)
        summary.append(f"{item.name:<10} {item.cell.name:<13} at ({box.left:.2f}, {box.bottom:.2f}) um, "
                       f"{box.width():.2f} x {box.height():.2f} um")
    (folder / "dac10" / f"{top.name}_block.txt").write_text("\n".join(summary) + "\n")
    return ["dac10_trial", spec.name]


# BUILD

def build(sizes, out, templates=None, root=None, say=print):
    """Every view of dac10 that the committed sizes give, under out/gds, out/schematic and out/xschem.

    Counts that break constraint (4) are drawn as committed, with the constraint's message passed to say, because
    a fault plants such counts to show what the benches make of them. ``witradix constraint`` is the gate.

    The views are made in a scratch folder inside out and moved into place only when all are made, and the
    views of an earlier build are removed first, whether this one succeeds or fails, so that none is taken for
    this one's."""
    out = Path(out)
    templates = Path(templates) if templates is not None else schematic.SCHEMATIC_DIR
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".build-", dir=out))
    try:
        committed, spec = read_committed(sizes, root)
        broken = constraint_break(committed, spec)
        if broken is not None:
            say(f"warning: {broken} (drawn as committed, witradix constraint refuses it)")
        check_slices(committed)
        names = write_schematics(committed, templates, scratch)
        names += draw_cells(committed, templates, scratch, spec.max_transistors)
        names += write_top(committed, scratch)
    except (BuildError, schematic.SchematicError, ValueError) as error:
        _remove_views(out, scratch)
        raise BuildError(str(error)) from None
    except BaseException:
        _remove_views(out, scratch)
        raise

    _remove_views(out)
    for path in sorted(scratch.rglob("*")):
        if path.is_file():
            target = out / path.relative_to(scratch)
            target.parent.mkdir(parents=True, exist_ok=True)
            path.replace(target)
    shutil.rmtree(scratch)
    return names


def _remove_views(out, scratch=None):
    for folder, suffix in (("gds", ".gds"), ("schematic", ".spice"), ("xschem", ".sch"), ("xschem", ".sym"),
                           ("dac10", "_floor.png"), ("dac10", "_block.txt")):
        for path in (out / folder).glob(f"dac10*{suffix}"):
            path.unlink()
    if scratch is not None:
        shutil.rmtree(scratch, ignore_errors=True)


# FLOOR PLAN

def plot_floor(spec, path):
    """Each device of the array as a box coloured by its net, the dummies grey, inside the guard ring's outline."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Rectangle

    plan = array.frame(spec)
    nets = sorted({device.drain for row in plan.rows for island in row.islands for device in island
                   if device.drain not in (array.DUMMY, array.REF_DRAIN)}, key=array.net_order)
    palette = plt.get_cmap("tab20")
    colours = {net: palette(index % 20) for index, net in enumerate(nets)}
    colours[array.REF_DRAIN] = "black"
    colours[array.DUMMY] = "0.8"

    half = (plan.island_height - array.SOURCE_HEIGHT) / 2
    figure, axis = plt.subplots(figsize=(8, 8 * plan.height / plan.width + 0.8))
    for row in plan.rows:
        for (x1, x2), island in zip(row.x, row.islands):
            for index, device in enumerate(island):
                y = row.y + index * (half + array.SOURCE_HEIGHT)
                axis.add_patch(Rectangle((x1, y), x2 - x1, half, color=colours[device.drain], linewidth=0))
    x1, y1, x2, y2 = plan.outer
    axis.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="tab:green", linewidth=1))
    axis.set_xlim(x1 - 2, x2 + 2)
    axis.set_ylim(y1 - 2, y2 + 2)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{spec.name}: {plan.width:.1f} x {plan.height:.1f} um, {plan.devices} devices, "
                   f"{plan.dummies} dummies", fontsize=9)
    handles = [Patch(color=colours[net], label=net) for net in nets + [array.REF_DRAIN, array.DUMMY]]
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def plot_block(top, path):
    """Outlines of the placed cells and the block's own wiring on met2 to met5."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Rectangle

    layout = top.layout()
    colours = {tech.MET2: "tab:cyan", tech.MET3: "tab:green", tech.MET4: "tab:red", tech.MET5: "tab:purple"}
    bounds = top.dbbox()
    figure, axis = plt.subplots(figsize=(10, 10 * bounds.height() / bounds.width() + 0.6))
    for layer, colour in colours.items():
        for shape in top.shapes(layout.layer(*layer)).each():
            box = shape.dbbox()
            axis.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), facecolor=colour,
                                     edgecolor=colour, alpha=0.4, linewidth=0.2))
    for instance in top.each_inst():
        box = instance.dbbox()
        axis.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False, edgecolor="black",
                                 linewidth=0.8))
        name = layout.cell(instance.cell_index).name.replace("dac10_", "")
        axis.text(box.center().x, box.center().y, name, ha="center", va="center", fontsize=6, rotation=90
                  if box.height() > 2 * box.width() else 0)
    axis.set_xlim(bounds.left - 2, bounds.right + 2)
    axis.set_ylim(bounds.bottom - 2, bounds.top + 2)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{top.name}: {bounds.width():.1f} x {bounds.height():.1f} um", fontsize=9)
    names = {tech.MET2: "met2", tech.MET3: "met3", tech.MET4: "met4", tech.MET5: "met5"}
    axis.legend(handles=[Patch(color=colour, alpha=0.4, label=names[layer]) for layer, colour in colours.items()],
                loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
