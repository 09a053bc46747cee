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
