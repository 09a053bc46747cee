import klayout.db as kdb
import pytest

from witradix.layout import block
from witradix.layout import tech as t


def route(net, start, pad_x):
    return block.Route(net, start, t.MET4, (pad_x - 1.0, 50.0, pad_x + 1.0, 52.0))


# TRACK ORDER

@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_a_rise_over_a_bus_takes_the_higher_track(first, second):
    # the rise of first lands on second's bus, so second's track must lie below first's
    routes = [route(first, 0.0, 20.0), route(second, 20.0, 40.0)]
    tracks = block.order_tracks(routes, 10.0)
    assert tracks[second] < tracks[first]
    assert sorted(tracks.values()) == [10.0, 10.0 + block.FAN_PITCH]


def test_rises_clear_of_every_bus_keep_their_own_tracks():
    tracks = block.order_tracks([route("a", 0.0, -30.0), route("b", 5.0, 30.0)], 10.0)
    assert sorted(tracks.values()) == [10.0, 10.0 + block.FAN_PITCH]


def test_rises_over_each_other_bus_have_no_order():
    with pytest.raises(ValueError, match="no track order"):
        block.order_tracks([route("a", 0.0, 20.0), route("b", 20.0, 0.0)], 10.0)


# VIAS

def via_count(cell, layer):
    return cell.shapes(cell.layout().layer(*layer)).size()


@pytest.mark.parametrize("width, count", [(2 * t.VIA4_M4_ENC + t.VIA4_W, 1), (2 * t.VIA4_M4_ENC + t.VIA4_W - 0.01, 0)])
def test_via4_needs_the_stub_to_enclose_it(width, count):
    layout = kdb.Layout()
    layout.dbu = t.DBU
    cell = layout.create_cell("stub")
    if count:
        block.via4_grid(cell, (0.0, 0.0, width, 2.0))
        assert via_count(cell, t.VIA4) == count
    else:
        with pytest.raises(ValueError, match="no via4 fits"):
            block.via4_grid(cell, (0.0, 0.0, width, 2.0))


def test_stub_is_widened_to_hold_a_via4():
    assert block.stub_span((10.0, 0.0, 11.0, 1.0)) == (9.9, 11.1)
    assert block.stub_span((10.0, 0.0, 12.0, 1.0)) == (10.0, 12.0)
