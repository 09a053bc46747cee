import dataclasses
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from witradix.layout import bias, build
from witradix.layout import tech as t
from witradix.size.stack import Stack

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "dac10" / "sizes.json"
MAX_WIDTH = 170.0
MAX_HEIGHT = 90.0
PAD_GAP = 1.0
ABOVE_MET3 = (t.VIA3, t.MET4, t.MET4_LABEL, t.MET4_PIN, t.VIA4, t.MET5)


@pytest.fixture(scope="module")
def committed():
    return build.read_committed(SIZES, ROOT)[0]


@pytest.fixture(scope="module")
def drawn(committed, tmp_path_factory):
    """The cell as written to GDS and read back, with its ports."""
    layout = build.new_layout()
    cell, ports = bias.draw(layout, committed)
    path = tmp_path_factory.mktemp("bias") / "dac10_bias.gds"
    build.write_gds(layout, cell, path)
    read = kdb.Layout()
    read.read(str(path))
    return read, read.cell("dac10_bias"), ports


def region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def outline(cell):
    return region(cell, t.PR_BOUNDARY).bbox().to_dtype(t.DBU)


def um(box):
    return tuple(round(value * t.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


def changed(committed, **edits):
    """The committed sizes with the named resistor or device replaced."""
    result = dataclasses.replace(committed)
    for name, value in edits.items():
        if name == "gate_filter":
            result.gate_filter = value
        elif name == "vcas_resistor":
            result.vcas_filter = dataclasses.replace(committed.vcas_filter, resistor=value)
        elif name == "capacitor":
            result.vcas_filter = dataclasses.replace(committed.vcas_filter, capacitor=value)
        else:
            result.bias = dataclasses.replace(committed.bias, **{name: value})
    return result


def edited(drawn, edit):
    """A copy of the drawn cell with one edit applied, and the layout that keeps it alive."""
    layout, cell, _ = drawn
    copy = kdb.Layout()
    copy.dbu = layout.dbu
    target = copy.create_cell(cell.name)
    target.copy_tree(cell)
    edit(target)
    return copy, target


# PORTS

def test_every_port_is_a_labelled_met3_pad(drawn):
    layout, cell, ports = drawn
    assert set(ports) == set(bias.PORTS)
    texts = {}
    for shape in cell.shapes(layout.layer(*t.MET3_LABEL)).each():
        texts[shape.text.string] = (round(shape.text.x * t.DBU, 3), round(shape.text.y * t.DBU, 3))
    pins = [um(polygon.bbox()) for polygon in region(cell, t.MET3_PIN).each()]
    metal = region(cell, t.MET3)
    assert set(texts) == set(bias.PORTS)
    for net, (x1, y1, x2, y2) in ports.items():
        assert x2 - x1 >= 1.0 - 1e-9 and y2 - y1 >= 1.0 - 1e-9, net
        assert texts[net] == pytest.approx(((x1 + x2) / 2, (y1 + y2) / 2)), net
        assert (x1, y1, x2, y2) in [pytest.approx(pin) for pin in pins], net
        pad = kdb.Region(kdb.DBox(x1, y1, x2, y2).to_itype(t.DBU))
        assert (pad - metal).is_empty(), net


def test_pads_leave_room_for_the_met4_stubs(drawn):
    _, cell, ports = drawn
    edges = outline(cell)
    spans = sorted((box[0], box[2]) for box in ports.values())
    for (_, right), (left, _) in zip(spans, spans[1:]):
        assert left - right >= PAD_GAP - 1e-9
    for box in ports.values():
        assert edges.left <= box[0] and box[2] <= edges.right
        assert edges.top - 2.0 <= box[3] <= edges.top


def test_nothing_is_drawn_above_met3(drawn):
    _, cell, _ = drawn
    for layer in ABOVE_MET3:
        assert region(cell, layer).is_empty(), layer


# OUTLINE

def test_outline_is_a_closed_guard_ring(drawn):
    _, cell, _ = drawn
    edges = outline(cell)
    assert edges.width() <= MAX_WIDTH and edges.height() <= MAX_HEIGHT
    rings = [polygon for polygon in region(cell, t.TAP).each() if polygon.holes() == 1]
    assert len(rings) == 1
    assert um(rings[0].bbox()) == um(region(cell, t.PR_BOUNDARY).bbox())
    inside = kdb.Region(rings[0]).holes()
    assert (region(cell, t.POLY) - inside).is_empty()


# RESISTORS

def test_resistors_on_the_gds_match_the_sizes(drawn, committed):
    _, cell, _ = drawn
    measured = bias.measure(cell)
    assert measured.resistors == [(0.35, committed.gate_filter.length),
                                  (0.35, committed.vcas_filter.resistor.length)]
    assert bias.check(cell, committed) == []


@pytest.mark.parametrize("name, step", [("gate_filter", -t.GRID), ("vcas_resistor", t.GRID)])
def test_a_changed_committed_length_fails(drawn, committed, name, step):
    _, cell, _ = drawn
    resistor = committed.gate_filter if name == "gate_filter" else committed.vcas_filter.resistor
    other = changed(committed, **{name: dataclasses.replace(resistor, length=resistor.length + step)})
    lines = bias.check(cell, other)
    assert len(lines) == 1 and "a resistor is drawn" in lines[0]


def test_resistor_tolerance_is_half_a_grid_step():
    wanted = [(0.35, 31.85), (0.35, 292.9)]
    assert bias.compare_resistors([(0.35, 31.85), (0.35, 292.9 + t.GRID / 2)], wanted) == []
    assert len(bias.compare_resistors([(0.35, 31.85), (0.35, 292.9 + t.GRID / 2 + 0.001)], wanted)) == 1
    assert len(bias.compare_resistors([(0.35 + t.GRID / 2 + 0.001, 31.85), (0.35, 292.9)], wanted)) == 1


def test_resistors_are_matched_in_either_order():
    assert bias.compare_resistors([(0.35, 292.9), (0.35, 31.85)], [(0.35, 31.85), (0.35, 292.9)]) == []
    assert bias.compare_resistors([(0.35, 31.85), (0.35, 292.9)], [(0.35, 292.9), (0.35, 31.85)]) == []
    assert len(bias.compare_resistors([(0.35, 292.9), (0.35, 31.8)], [(0.35, 31.85), (0.35, 292.9)])) == 1
    assert len(bias.compare_resistors([(0.35, 31.85), (0.35, 293.0)], [(0.35, 292.9), (0.35, 31.85)])) == 1


def test_a_missing_resistor_marker_fails(drawn, committed):
    _, cell = edited(drawn, lambda target: target.clear(target.layout().layer(*t.POLY_RES)))
    lines = bias.check(cell, committed)
    assert lines == ["0 resistors are drawn, and the sizes hold 2"]


def test_a_bent_resistor_marker_is_refused(drawn):
    x1, _, x2, _ = drawn[2]["iref"]
    side = (x1 + x2) / 2 + t.RES_W / 2

    def bend(target):
        target.shapes(target.layout().layer(*t.POLY_RES)).insert(kdb.DBox(side, 30.0, side + 0.3, 30.35))

    _, cell = edited(drawn, bend)
    with pytest.raises(ValueError, match="resistor marker at .* is not a rectangle"):
        bias.measure(cell)


def test_a_resistor_marker_off_poly_is_refused(drawn):
    def stray(target):
        target.shapes(target.layout().layer(*t.POLY_RES)).insert(kdb.DBox(-0.9, 57.0, -0.55, 58.0))

    _, cell = edited(drawn, stray)
    with pytest.raises(ValueError, match="has no poly under it"):
        bias.measure(cell)


def test_vcas_filter_is_folded_into_equal_pieces(drawn):
    _, cell, _ = drawn
    lengths = sorted(round(polygon.bbox().height() * t.DBU, 3) for polygon in region(cell, t.POLY_RES).each())
    assert lengths[:-1] == [29.29] * 10
    assert lengths[-1] == 31.85


# SEGMENTS

def test_segments_are_equal_where_the_grid_allows():
    assert bias.segments(292.9, 34.47) == [29.29] * 10


def test_segments_differ_by_one_grid_step_at_most():
    assert bias.segments(10.015, 4.0) == [3.34, 3.34, 3.335]


def test_segments_just_past_the_longest():
    assert bias.segments(30.0, 30.0) == [30.0]
    assert bias.segments(30.005, 30.0) == [15.005, 15.0]


@pytest.mark.parametrize("length", [0.0, -5.0, 10.0012])
def test_segments_refuse_a_length_off_the_grid(length):
    with pytest.raises(ValueError, match="not a positive multiple"):
        bias.segments(length, 30.0)


# TRANSISTORS

def test_device_widths_and_lengths_match_the_sizes(drawn, committed):
    _, cell, _ = drawn
    assert bias.measure(cell).transistors == bias.wanted(committed).transistors


def test_transistor_count_is_the_sizings(drawn, committed):
    _, cell, _ = drawn
    bias_only = SimpleNamespace(slices=[], reference_cascode=committed.reference_cascode, bias=committed.bias,
                                vcas_filter=committed.vcas_filter)
    assert sum(bias.measure(cell).transistors.values()) == Stack.transistors(bias_only) == 94


def test_a_changed_device_length_fails(drawn, committed):
    _, cell, _ = drawn
    mirror = committed.bias.mirror
    lines = bias.check(cell, changed(committed, mirror=dataclasses.replace(mirror, length=mirror.length + t.GRID)))
    assert len(lines) == 2 and all("nfet fingers of W = 56 um" in line for line in lines)


def test_a_gate_with_no_source_or_drain_is_refused(drawn):
    def sealed(target):
        layout = target.layout()
        target.shapes(layout.layer(*t.DIFF)).insert(kdb.DBox(-0.7, 57.5, -0.6, 57.6))
        target.shapes(layout.layer(*t.POLY)).insert(kdb.DBox(-0.75, 57.45, -0.55, 57.65))

    _, cell = edited(drawn, sealed)
    with pytest.raises(ValueError, match="has no source or drain"):
        bias.measure(cell)


# REFUSALS

def test_a_device_of_the_wrong_kind_is_refused(committed):
    other = changed(committed, mirror=dataclasses.replace(committed.bias.mirror, device="pfet_01v8"))
    with pytest.raises(ValueError, match="Mm is a pfet_01v8"):
        bias.draw(build.new_layout(), other)


def test_a_resistor_of_another_width_is_refused(committed):
    other = changed(committed, gate_filter=dataclasses.replace(committed.gate_filter, width=0.69))
    with pytest.raises(ValueError, match="Rg is a sky130_fd_pr__res_high_po_0p35 0.69 um wide"):
        bias.draw(build.new_layout(), other)


def test_a_second_bias_in_one_layout_is_refused(committed):
    layout = build.new_layout()
    bias.draw(layout, committed)
    with pytest.raises(ValueError, match="already in the layout"):
        bias.draw(layout, committed)
