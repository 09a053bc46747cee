from collections import Counter, defaultdict

import klayout.db as kdb
import pytest

from conftest import gate_boxes
from witradix.layout import array


def gate_widths(path):
    return [max(box.width(), box.height()) for box in gate_boxes(path)]


def test_current_source_devices_in_widest_bin(small_array):
    # every gate of the array, the reference group and dummies included, is a 7 um unit or wider
    widths = gate_widths(small_array[0])
    assert widths and min(widths) >= 7.0 - 1e-6


def test_trial_array_holds_first_eight_sources():
    spec = array.trial_spec()
    assert [s.units for s in spec.sources] == [1, 2, 4, 8, 15, 30, 59, 104]
    assert spec.devices()[8].count("src7") == 13
    rows = array.place(spec)
    placed = Counter(d.drain for row in rows for island in row.islands for d in island)
    assert placed["src7"] == 13 and placed["src6"] == 59 and placed["src0"] == 1
    assert placed[array.REF_DRAIN] == 10


def device_positions(rows):
    """Slot coordinates of each net: column from the row centre, half-row from the array centre."""
    real = [r for r in rows if not r.dummy]
    centre = (len(real) - 1) / 2
    positions = defaultdict(list)
    for row_index, row in enumerate(real):
        inner = row.islands[1:-1]
        for column, island in enumerate(inner):
            for half, device in enumerate(island):
                if device.drain != array.DUMMY:
                    dx = (column - (len(inner) - 1) / 2) * row.m
                    dy = (row_index - centre) * 2 + half - 0.5
                    positions[device.drain].append((dx, dy))
    return positions


def test_even_nets_are_point_symmetric():
    positions = device_positions(array.place(array.trial_spec()))
    for net, points in positions.items():
        if len(points) % 2:
            continue
        mirrored = sorted((-x, -y) for x, y in points)
        assert sorted(points) == mirrored, net


def test_single_unit_source_sits_next_to_the_reference():
    positions = device_positions(array.place(array.trial_spec()))
    (x, y), = positions["src0"]
    assert abs(y) <= 0.5 and abs(x) <= 3


def test_netlist_has_a_line_per_source_with_its_count():
    text = array.netlist(array.trial_spec())
    assert text.startswith(".subckt dac10_trial src0 src1 src2 src3 src4 src5 src6 src7 ref_d ref_g vg vss\n")
    assert "Xsrc7 src7 vg vss vss sky130_fd_pr__nfet_01v8 W=56 L=0.5 m=13" in text
    assert "Xsrc4 src4 vg vss vss sky130_fd_pr__nfet_01v8 W=7 L=0.5 m=15" in text
    assert "Xref1 ref_d ref_g vss vss sky130_fd_pr__nfet_01v8 W=7 L=0.5 m=8" in text
    assert "Xref8 ref_d ref_g vss vss sky130_fd_pr__nfet_01v8 W=56 L=0.5 m=2" in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("source", [array.Source("src0", 12, 8), array.Source("src0", 0, 1)])
def test_refuses_a_source_that_is_not_whole_cells(source):
    spec = array.ArraySpec("bad", [source], reference={1: 2}, columns={1: 4, 8: 1})
    with pytest.raises(ValueError, match="src0"):
        spec.devices()


def test_refuses_a_length_too_short_for_the_poly_heads():
    spec = array.ArraySpec("short", [array.Source("src0", 4, 1)], reference={1: 2}, length=0.45, columns={1: 4})
    layout = kdb.Layout()
    with pytest.raises(ValueError, match="poly contact"):
        array.draw(layout, spec)


def test_refuses_a_row_too_small_for_its_devices():
    spec = array.ArraySpec("crowded", [array.Source("src0", 4, 1)], reference={1: 2}, columns={})
    with pytest.raises(ValueError, match="column count"):
        array.place(spec)


def gate_heads(islands, half=0):
    row = array.RowPair(1, [[array.Device(lower, array.GATE if lower != array.DUMMY else array.VSS),
                             array.Device(upper, array.GATE if upper != array.DUMMY else array.VSS)]
                            for lower, upper in islands])
    return sorted(side for gate, _, _, side, _ in array.head_places(row, half) if gate == array.GATE)


def test_a_shared_gate_run_is_contacted_at_both_ends_past_whole_dummies():
    d = array.DUMMY
    assert gate_heads([(d, d), ("src1", "src1"), ("src1", "src1"), (d, d)]) == ["left", "right"]


def test_no_second_head_crosses_an_island_with_a_real_device_in_the_other_row():
    """The other row's drain stub may reach across the jumper, so the far end keeps no head."""
    d = array.DUMMY
    assert gate_heads([(d, d), ("src1", "src1"), (d, "src2"), (d, d)]) == ["left"]
    assert gate_heads([(d, d), (d, "src2"), ("src1", "src1"), (d, d)]) == ["right"]
