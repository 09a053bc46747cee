from pathlib import Path

import klayout.db as kdb

from witradix import schematic
from witradix.layout import array, cells, tech

XSCHEM_CELLS = {
    "dac10_unit": cells.draw_unit,
    "dac10_cell8": cells.draw_cell8,
    "dac10_slice": cells.draw_slice,
}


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


def build_cells(out, schematics=None):
    """Draw the central cells and write their schematics: out/gds/CELL.gds, out/schematic/CELL.spice."""
    out = Path(out)
    written = []
    for name, draw in XSCHEM_CELLS.items():
        layout = new_layout()
        cell = draw(layout)
        write_gds(layout, cell, out / "gds" / f"{name}.gds")
        schematic.netlist(name, out / "schematic", schematics)
        written.append(name)

    spec = array.trial_spec()
    layout = new_layout()
    cell, _ = array.draw(layout, spec)
    write_gds(layout, cell, out / "gds" / f"{spec.name}.gds")
    (out / "schematic").mkdir(parents=True, exist_ok=True)
    (out / "schematic" / f"{spec.name}.spice").write_text(array.netlist(spec))
    written.append(spec.name)
    return written
