import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import edited
from witradix.check.layout import LayoutCheckError, check
from witradix.layout import tech
from witradix.layout.primitives import RING_WIDTH


def replace(layout, top, layer, region):
    index = layout.layer(*layer)
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def drawn(layout, top, layer):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))


def um(value):
    return int(round(value / tech.DBU))


def remove_ring(layout, top):
    tap = drawn(layout, top, tech.TAP)
    inside = tap.bbox().enlarged(-um(RING_WIDTH) - 5, -um(RING_WIDTH) - 5)
    replace(layout, top, tech.TAP, tap & kdb.Region(inside))


def cut_ring(layout, top, side, y):
    """A 1 um gap in one side of the ring only, at height y (um); tap rows stay whole."""
    box = drawn(layout, top, tech.TAP).bbox()
    if side == "top":
        cut = kdb.Box(box.center().x - um(0.5), box.top - um(RING_WIDTH), box.center().x + um(0.5), box.top)
    else:
        cut = kdb.Box(box.left, um(y - 0.5), box.left + um(RING_WIDTH), um(y + 0.5))
    replace(layout, top, tech.TAP, drawn(layout, top, tech.TAP) - kdb.Region(cut))


def remove_band(layout, top, y1, y2):
    band = kdb.Region(kdb.Box(top.bbox().left, um(y1), top.bbox().right, um(y2)))
    replace(layout, top, tech.DIFF, drawn(layout, top, tech.DIFF) - band)


def remove_column(layout, top, x1, x2, y1, y2):
    block = kdb.Region(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
    replace(layout, top, tech.DIFF, drawn(layout, top, tech.DIFF) - block)


def test_intact_array_passes(small_array):
    result = check(small_array[0])
    assert result.passed, result.problems
    assert result.ring
    assert result.dummies > 0 and result.gates > result.dummies
    assert all(count == 0 for count in result.sides.values()) and len(result.sides) == 4


def test_missing_ring_fails(small_array, tmp_path):
    result = check(edited(small_array[0], tmp_path / "no_ring.gds", remove_ring))
    assert not result.passed
    assert "no closed p-tap guard ring holds every gate" in result.problems


@pytest.mark.parametrize("side", ["top", "left"])
def test_ring_with_a_gap_fails(small_array, tmp_path, side):
    # behind the top gap, the tap row over the top dummy row still encloses every gate
    path, rows = small_array
    middle = sum(rows[len(rows) // 2].band) / 2
    result = check(edited(path, tmp_path / f"gap_{side}.gds", lambda ly, top: cut_ring(ly, top, side, middle)))
    assert not result.ring and not result.passed


def test_n_type_ring_fails(small_array, tmp_path):
    def strip_psdm(layout, top):
        replace(layout, top, tech.PSDM, kdb.Region())

    result = check(edited(small_array[0], tmp_path / "ntap_ring.gds", strip_psdm))
    assert not result.passed and any("not p-type" in problem for problem in result.problems)


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_missing_dummy_row_fails(small_array, tmp_path, side):
    path, rows = small_array
    row = rows[0] if side == "bottom" else rows[-1]
    assert row.dummy
    result = check(edited(path, tmp_path / f"no_{side}.gds", lambda ly, top: remove_band(ly, top, *row.band)))
    assert not result.passed
    assert result.sides[side] > 0
    other = "top" if side == "bottom" else "bottom"
    assert result.sides[other] == 0


@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_dummy_column_in_one_row_fails(small_array, tmp_path, side):
    path, rows = small_array
    row = rows[2]
    x1, x2 = row.x[0] if side == "left" else row.x[-1]
    result = check(edited(path, tmp_path / f"no_{side}.gds",
                          lambda ly, top: remove_column(ly, top, x1 - 0.1, x2 + 0.1, *row.band)))
    assert not result.passed
    assert result.sides[side] > 0
    assert result.sides["left" if side == "right" else "right"] == 0


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(LayoutCheckError, match="no GDS"):
        check(tmp_path / "absent.gds")


def test_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    with pytest.raises(LayoutCheckError):
        check(path)


def test_truncated_gds_is_an_error(small_array, tmp_path):
    data = small_array[0].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(LayoutCheckError):
        check(path)


def test_unknown_cell_is_an_error(small_array):
    with pytest.raises(LayoutCheckError, match="no cell"):
        check(small_array[0], "nokit_array")


def test_command_exit_codes(small_array, tmp_path):
    command = [sys.executable, "-m", "witradix", "check-layout"]
    good = subprocess.run(command + [str(small_array[0])], capture_output=True, text=True)
    assert good.returncode == 0 and "LAYOUT CHECK PASS" in good.stdout
    bad_path = edited(small_array[0], tmp_path / "no_ring.gds", remove_ring)
    bad = subprocess.run(command + [str(bad_path)], capture_output=True, text=True)
    assert bad.returncode == 1 and "LAYOUT CHECK FAIL" in bad.stdout
    missing = subprocess.run(command + [str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert missing.returncode == 2 and "no GDS" in missing.stderr


def test_real_gates_match_the_trial_count(tmp_path):
    # 1 + 2 + 4 + 8 + 15 + 30 + 59 single units and 8 in the reference, 13 cells and 2 in the reference
    from conftest import write
    from witradix.layout import array

    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, _ = array.draw(layout, array.trial_spec())
    result = check(write(layout, cell, tmp_path / "dac10_trial.gds"))
    assert result.passed
    assert result.gates - result.dummies == 127 + 15
