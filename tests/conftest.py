import klayout.db as kdb
import pytest

from witradix.layout import array, tech


def write(layout, cell, path):
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def small_spec():
    """Three sources and a mixed reference that fill every slot, so that no filler acts as a dummy row."""
    sources = [array.Source("src0", 3, 1), array.Source("src1", 6, 1), array.Source("src2", 48, 8)]
    return array.ArraySpec("small_array", sources, reference={1: 2, 8: 2}, columns={1: 6, 8: 2})


@pytest.fixture(scope="session")
def small_array(tmp_path_factory):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, rows = array.draw(layout, small_spec())
    path = write(layout, cell, tmp_path_factory.mktemp("array") / "small_array.gds")
    return path, rows


def edited(source, target, edit):
    """A copy of the GDS with one edit applied to its flattened top cell."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    edit(layout, top)
    layout.write(str(target))
    return target


def gate_boxes(path):
    """Every channel of a GDS as a box in um, diffusion under poly."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.POLY)))
    diffusion = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.DIFF)))
    return [gate.bbox().to_dtype(layout.dbu) for gate in (poly & diffusion).merged().each()]
