import klayout.db as kdb
import pytest

from witradix import schematic
from witradix.layout import cells
from witradix.layout import tech as t

WIDEST_BIN = 7.0            # um, the widest nfet_01v8 bin
PORTS = {
    "dac10_unit": {"d", "g", "vss"},
    "dac10_cell8": {"d", "g", "vss"},
    "dac10_slice": {"vdd", "vss", "d", "vcas", "src", "outp", "outn"},
}
DRAWERS = {
    "dac10_unit": cells.draw_unit,
    "dac10_cell8": cells.draw_cell8,
}


def draw(name):
    """The layout comes back too, because a cell dies with its layout."""
    layout = kdb.Layout()
    layout.dbu = t.DBU
    return layout, DRAWERS[name](layout)


def gates(layout, cell):
    """Widths in um of every channel, measured along the vertical gate fingers."""
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*t.POLY)))
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*t.DIFF)))
    channels = (poly & diffusion).merged()
    return [channel.bbox().height() * layout.dbu for channel in channels.each()]


def labels(cell):
    layout = cell.layout()
    found = set()
    for layer in t.LABELS.values():
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


# DRAWING

@pytest.mark.parametrize("name", sorted(DRAWERS))
def test_cell_draws(name):
    _, cell = draw(name)
    assert cell.name == name
    assert not cell.bbox().empty()
    assert labels(cell) == PORTS[name]


# CURRENT SOURCES

@pytest.mark.parametrize("name", ["dac10_unit", "dac10_cell8"])
def test_current_source_devices_in_widest_bin(name):
    widths = gates(*draw(name))
    assert widths
    assert min(widths) >= WIDEST_BIN - 1e-6, f"{name} has a {min(widths)} um device"


def test_cell8_is_one_device_of_eight_units():
    assert gates(*draw("dac10_cell8")) == pytest.approx([8 * gates(*draw("dac10_unit"))[0]])


# NETLISTS

def test_missing_schematic_raises(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no schematic for dac10_missing"):
        schematic.netlist("dac10_missing", tmp_path, schematic_dir=tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_symbol_raises(tmp_path):
    source = schematic.SCHEMATIC_DIR / "dac10_unit.sch"
    text = source.read_text().replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_missing.sym")
    (tmp_path / "dac10_unit.sch").write_text(text)
    with pytest.raises(schematic.SchematicError, match="can't find"):
        schematic.netlist("dac10_unit", tmp_path / "out", schematic_dir=tmp_path)
    assert not (tmp_path / "out" / "dac10_unit.spice").exists()


def test_missing_xschem_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="xschem is not on PATH"):
        schematic.netlist("dac10_unit", tmp_path)


@pytest.mark.parametrize("name", sorted(PORTS))
def test_netlist_holds_subckt(name, tmp_path):
    path = schematic.netlist(name, tmp_path)
    header = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[1] == name
    assert set(header.split()[2:]) == PORTS[name]
