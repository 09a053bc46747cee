from collections import Counter
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import gate_boxes, write
from witradix import schematic
from witradix.layout import slices
from witradix.layout import tech as t
from witradix.layout.build import read_committed
from witradix.size.design import Fet, SliceType

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = read_committed(ROOT / "design/dac10/sizes.json", ROOT)[0].slices
KINDS = {kind.name: kind for kind in COMMITTED}
TOTAL_WIDTH = 250.0         # um, all 13 slices side by side
HEIGHT = 45.0               # um, each slice


def slice_type(cascode_fingers=1, switch_fingers=1, n_width=0.45, p_width=1.15, **changes):
    kind = SliceType("test", [0], Fet("nfet_01v8", 7.0 * cascode_fingers, 0.25, cascode_fingers),
                     Fet("nfet_01v8", 7.0 * switch_fingers, 0.15, switch_fingers), Fet("nfet_01v8", n_width, 0.15),
                     Fet("pfet_01v8", p_width, 0.15))
    return replace(kind, **changes)


def draw(kind, name="dac10_test"):
    """The layout comes back too, because a cell dies with its layout."""
    layout = kdb.Layout()
    layout.dbu = t.DBU
    cell, ports = slices.draw(layout, kind, name)
    return layout, cell, ports


def outline(layout, cell):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*t.PR_BOUNDARY))).bbox().to_dtype(layout.dbu)


def channels(layout, cell, tmp_path):
    """(W, L) of every channel, the gates being vertical."""
    path = write(layout, cell, tmp_path / f"{cell.name}.gds")
    return [(round(gate.height(), 3), round(gate.width(), 3)) for gate in gate_boxes(path)]


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


# COMMITTED TYPES

@pytest.mark.parametrize("name", sorted(KINDS))
def test_committed_type_keeps_the_contract(name):
    layout, cell, ports = draw(KINDS[name], f"dac10_{name}")
    assert cell.name == f"dac10_{name}"
    assert set(ports) == set(slices.PORTS)
    slices.check_ports(cell, ports)


def test_slices_fit_the_block():
    widths = 0.0
    for kind in COMMITTED:
        layout, cell, _ = draw(kind)
        box = outline(layout, cell)
        assert box.height() <= HEIGHT, kind.name
        widths += box.width() * len(kind.sources)
    assert widths <= TOTAL_WIDTH


@pytest.mark.parametrize("name", sorted(KINDS))
def test_devices_match_the_sizes(name, tmp_path):
    kind = KINDS[name]
    layout, cell, _ = draw(kind)
    expected = Counter({(kind.cascode.width / kind.cascode.fingers, kind.cascode.length): kind.cascode.fingers})
    expected[(kind.switch.width / kind.switch.fingers, kind.switch.length)] += 2 * kind.switch.fingers
    expected[(kind.driver_n.width, kind.driver_n.length)] += 4
    expected[(kind.driver_p.width, kind.driver_p.length)] += 4
    assert Counter(channels(layout, cell, tmp_path)) == expected


@pytest.mark.parametrize("name", sorted(KINDS))
def test_paths_are_drawn_alike(name, tmp_path):
    # every channel has its mirror image across the centre line
    layout, cell, _ = draw(KINDS[name])
    centre = outline(layout, cell).center().x
    path = write(layout, cell, tmp_path / "slice.gds")
    gates = {(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
             for box in gate_boxes(path)}
    assert gates == {(round(2 * centre - x2, 3), y1, round(2 * centre - x1, 3), y2) for x1, y1, x2, y2 in gates}


@pytest.mark.parametrize("name", sorted(KINDS))
def test_gate_lines_are_mirror_images(name):
    # met2 between the switch row and the n-tap holds only the gp and gn lines
    layout, cell, _ = draw(KINDS[name])
    centre = outline(layout, cell).center().x
    well = region(layout, cell, t.NWELL)
    tap = (region(layout, cell, t.TAP) & well).bbox()
    row_top = max(part.bbox().top for part in region(layout, cell, t.DIFF).each() if part.bbox().top < tap.bottom)
    band = kdb.Region(kdb.Box(cell.bbox().left, row_top, cell.bbox().right, tap.bottom))
    lines = region(layout, cell, t.MET2) & band
    mirrored = lines.transformed(kdb.Trans(kdb.Trans.M90, round(2 * centre / layout.dbu), 0))
    assert lines.count() == 2
    assert (lines ^ mirrored).is_empty()


@pytest.mark.parametrize("name", sorted(KINDS))
def test_pfets_sit_in_a_tapped_well(name):
    layout, cell, _ = draw(KINDS[name])
    well = region(layout, cell, t.NWELL)
    pdiff = region(layout, cell, t.DIFF) & region(layout, cell, t.PSDM)
    assert not pdiff.is_empty() and (pdiff - well).is_empty()
    assert not (region(layout, cell, t.TAP) & well & region(layout, cell, t.NSDM)).is_empty()


def test_ports_are_the_schematics_pins(tmp_path):
    _, _, ports = draw(KINDS["slice0"])
    path = schematic.netlist("dac10_slice", tmp_path)
    header = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert set(header.split()[2:]) == set(ports)


# FLOOR PLAN

def test_pads_set_the_width_of_a_short_cascode():
    layout, cell, _ = draw(slice_type(cascode_fingers=1))
    assert outline(layout, cell).width() == pytest.approx(slices.LEAST_WIDTH)


def test_the_row_sets_the_width_of_a_long_cascode():
    layout, cell, _ = draw(slice_type(cascode_fingers=25, switch_fingers=2))
    assert outline(layout, cell).width() > slices.LEAST_WIDTH + 1.0


@pytest.mark.parametrize("fingers, rows", [(25, 1), (26, 2), (50, 2)])
def test_cascode_folds_into_rows(fingers, rows, tmp_path):
    layout, cell, _ = draw(slice_type(cascode_fingers=fingers))
    path = write(layout, cell, tmp_path / "slice.gds")
    cascode = [box for box in gate_boxes(path) if round(box.width(), 3) == 0.25]
    assert len(cascode) == fingers
    assert len({round(box.bottom, 3) for box in cascode}) == rows


# BAD INPUT

@pytest.mark.parametrize("changes, says", [
    ({"cascode": Fet("nfet_01v8", 357.0, 0.25, 51)}, "need 3 rows"),
    ({"cascode": Fet("pfet_01v8", 7.0, 0.25, 1)}, "the cascode is a pfet_01v8"),
    ({"switch": Fet("nokit_nfet", 7.0, 0.15, 1)}, "the switch is a nokit_nfet"),
    ({"driver_n": Fet("nfet_01v8", 0.9, 0.15, 2)}, "drawn with one"),
    ({"driver_n": Fet("nfet_01v8", 0.415, 0.15, 1)}, "0.415 um is not a drawable width"),
    ({"cascode": Fet("nfet_01v8", 7.001, 0.25, 1)}, "7.001 um is not a drawable width"),
    ({"switch": Fet("nfet_01v8", 7.0, 0.145, 1)}, "length of 0.145 um"),
    ({"switch": Fet("nfet_01v8", 7.0, 0.15, 0)}, "has 0 fingers"),
])
def test_bad_sizes_raise(changes, says):
    with pytest.raises(ValueError, match=says):
        draw(slice_type(**changes))


def test_least_driver_width_draws():
    _, cell, ports = draw(slice_type(n_width=0.42))
    slices.check_ports(cell, ports)


def test_name_in_use_raises():
    layout, _, _ = draw(slice_type())
    with pytest.raises(ValueError, match="already in the layout"):
        slices.draw(layout, slice_type(), "dac10_test")


# CONTRACT CHECK

def moved(ports, net, dx1=0.0, dy1=0.0, dx2=0.0, dy2=0.0):
    x1, y1, x2, y2 = ports[net]
    return {**ports, net: (round(x1 + dx1, 6), round(y1 + dy1, 6), round(x2 + dx2, 6), round(y2 + dy2, 6))}


def widened(cell, ports, net, **moves):
    """The pad grown on met3 and its pin layer too, so that only its place can be wrong."""
    ports = moved(ports, net, **moves)
    for layer in (t.MET3, t.MET3_PIN):
        cell.shapes(cell.layout().layer(*layer)).insert(kdb.DBox(*ports[net]))
    return ports


def erase(cell, layer, keep=lambda shape: False):
    shapes = cell.shapes(cell.layout().layer(*layer))
    for shape in list(shapes.each()):
        if not keep(shape):
            shapes.erase(shape)


def test_limits_are_met_exactly_by_the_least_slice():
    # the checks below move these edges by one grid step past each limit
    _, cell, ports = draw(slice_type())
    assert ports["vcas"][0] - ports["outp"][2] == pytest.approx(slices.PAD_GAP)
    assert ports["vdd"][0] - ports["vcas"][2] == pytest.approx(slices.PAD_GAP)
    assert ports["vcas"][2] - ports["vcas"][0] == pytest.approx(slices.PAD)
    assert ports["src"][2] - ports["src"][0] == pytest.approx(slices.WIDE_PAD)
    slices.check_ports(cell, ports)


@pytest.mark.parametrize("net, moves, says", [
    ("vcas", {"dx1": 0.0025, "dx2": -0.0025}, "vcas's pad is 0.995 x 1 um, under 1 x 1"),
    ("vcas", {"dy1": 0.0025, "dy2": -0.0025}, "vcas's pad is 1 x 0.995 um, under 1 x 1"),
    ("src", {"dx1": 0.0025, "dx2": -0.0025}, "src's pad is 1.995 x"),
    ("src", {"dy1": 0.005}, "src's pad starts at y"),
    ("d", {"dy2": -0.005}, "d's pad ends at y"),
])
def test_pad_just_past_a_limit_fails(net, moves, says):
    _, cell, ports = draw(slice_type())
    with pytest.raises(ValueError, match=says):
        slices.check_ports(cell, moved(ports, net, **moves))


@pytest.mark.parametrize("moves, other", [({"dx1": -0.005}, "outp"), ({"dx2": 0.005}, "vdd")])
def test_stub_pads_just_too_close_fail(moves, other):
    # the neighbour lies left of vcas in one case and right of it in the other
    _, cell, ports = draw(slice_type())
    ports = widened(cell, ports, "vcas", **moves)
    with pytest.raises(ValueError, match=f"vcas's and {other}'s pads are 0.995 um apart"):
        slices.check_ports(cell, ports)


@pytest.mark.parametrize("layer", ["met4", "via3", "met5", "via4"])
def test_block_layers_fail(layer):
    _, cell, ports = draw(slice_type())
    cell.shapes(cell.layout().layer(*slices.BANNED[layer])).insert(kdb.DBox(1.0, 1.0, 2.0, 2.0))
    with pytest.raises(ValueError, match=f"holds {layer}"):
        slices.check_ports(cell, ports)


@pytest.mark.parametrize("pad", [(1.0, 2.0, 3.0), ("a", 0.0, 1.0, 1.0), (2.0, 0.0, 1.0, 1.0), None])
def test_garbled_pad_fails(pad):
    _, cell, ports = draw(slice_type())
    with pytest.raises(ValueError, match="d's pad .* is not a box"):
        slices.check_ports(cell, {**ports, "d": pad})


def test_missing_port_fails():
    _, cell, ports = draw(slice_type())
    del ports["vss"]
    with pytest.raises(ValueError, match="the ports are"):
        slices.check_ports(cell, ports)


def test_unlabelled_pad_fails():
    _, cell, ports = draw(slice_type())
    erase(cell, t.MET3_LABEL, keep=lambda shape: shape.text.string != "vdd")
    with pytest.raises(ValueError, match="vdd's pad holds no met3 label"):
        slices.check_ports(cell, ports)


def test_pad_without_pin_shape_fails():
    _, cell, ports = draw(slice_type())
    erase(cell, t.MET3_PIN)
    with pytest.raises(ValueError, match="not covered by a met3 pin shape"):
        slices.check_ports(cell, ports)


def test_pad_off_met3_fails():
    _, cell, ports = draw(slice_type())
    ports = moved(ports, "vcas", dy1=-2.0, dy2=-2.0)
    pad = kdb.DBox(*ports["vcas"])
    cell.shapes(cell.layout().layer(*t.MET3_PIN)).insert(pad)
    cell.shapes(cell.layout().layer(*t.MET3_LABEL)).insert(kdb.DText("vcas", kdb.DTrans(pad.center())))
    with pytest.raises(ValueError, match="vcas's pad is not covered by met3"):
        slices.check_ports(cell, ports)


def test_open_ring_fails():
    layout, cell, ports = draw(slice_type())
    tap = layout.layer(*t.TAP)
    cut = region(layout, cell, t.TAP) - kdb.Region(kdb.DBox(-1.0, 5.0, 1.0, 5.5).to_itype(layout.dbu))
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(cut)
    with pytest.raises(ValueError, match="no closed tap ring"):
        slices.check_ports(cell, ports)


def test_missing_boundary_fails():
    _, cell, ports = draw(slice_type())
    erase(cell, t.PR_BOUNDARY)
    with pytest.raises(ValueError, match="no single boundary box"):
        slices.check_ports(cell, ports)


def test_diffusion_outside_the_ring_fails():
    layout, cell, ports = draw(slice_type())
    box = outline(layout, cell)
    cell.shapes(layout.layer(*t.DIFF)).insert(kdb.DBox(box.right - 0.3, 5.0, box.right - 0.1, 6.0))
    with pytest.raises(ValueError, match="diffusion lies outside the guard ring"):
        slices.check_ports(cell, ports)
