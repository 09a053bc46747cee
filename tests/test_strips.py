import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from witradix.check import strips
from witradix.layout import array
from witradix.layout.build import array_spec, committed_design
from witradix.size.design import read_sizes
from witradix.size.spec import read as read_spec

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "dac10" / "sizes.json"
CASES = ROOT / "tests" / "cases"
SHEET = 0.125
SHEETS = {"strip": SHEET, "strap": SHEET}


def one_row(islands, inner=(-50.0, 50.0), m=1):
    """A frame of one row pair with real devices at the given island spans."""
    device = array.Device("src0", array.GATE)
    row = array.RowPair(m, [[device, device] for _ in islands], x=list(islands))
    return array.Frame([row], [], inner, (inner[0] - 1, -1, inner[1] + 1, 10), 3.0)


@pytest.fixture(scope="module")
def committed():
    found = read_sizes(SIZES)
    spec = read_spec(ROOT / found.data["spec"], ROOT)
    plan = array.frame(array_spec(found))
    return found, spec, plan, committed_design(found, spec), {p.name: p.temp for p in spec.points}


STRAP = 1 / (1 / 0.047 + 1 / 0.029)   # met4 and met5 in parallel


def run(committed, sheet, design=None):
    """The check of the committed array with its straps, both sheets scaled by sheet / SHEET."""
    found, _, plan, committed_design_, temps = committed
    boxes = array.strap_boxes(plan, found.array.unit.width)
    return strips.check(plan, design or committed_design_, found.array.unit_currents, temps,
                        {"strip": sheet, "strap": STRAP * sheet / SHEET}, (boxes["left"], boxes["right"]))


# STRIP MODEL

def test_one_island_in_the_middle_sees_a_quarter_of_the_strip():
    """Hand calculation: both halves of the strip in parallel, each (L / 2) / w squares."""
    plan = one_row([(-3.5, 3.5)])
    current = 1e-5
    rises = strips.row_rises(plan, {1: current}, SHEETS)
    length = 100.0 + 2 * array.STRIP_OVERHANG
    half = SHEET * (length / 2) / (2 * array.STRIP_M1)
    assert rises[(0, 0)] == pytest.approx(2 * current * half / 2, rel=1e-9)


def test_a_wider_strip_or_half_the_sheet_halves_the_rise():
    islands = [(x - 3.5, x + 3.5) for x in (-30.0, -10.0, 10.0, 30.0)]
    plan = one_row(islands)
    base = strips.row_rises(plan, {1: 1e-6}, SHEETS)
    halved = strips.row_rises(plan, {1: 1e-6}, {"strip": SHEET / 2, "strap": SHEET})
    for key, value in base.items():
        assert value > 0, "a source must sit above the ring, never below it"
        assert halved[key] == pytest.approx(value / 2)


def test_many_islands_approach_the_distributed_strip():
    """A strip fed evenly along its length rises by I R / 8 at its centre."""
    count = 101
    pitch = 100.0 / count
    islands = [(-50 + pitch * (k + 0.5) - 0.1, -50 + pitch * (k + 0.5) + 0.1) for k in range(count)]
    plan = one_row(islands, inner=(-50.0 + array.STRIP_OVERHANG, 50.0 - array.STRIP_OVERHANG))
    current = 1e-7
    rises = strips.row_rises(plan, {1: current}, SHEETS)
    total = 2 * current * count
    resistance = SHEET * 100.0 / (2 * array.STRIP_M1)
    assert max(rises.values()) == pytest.approx(total * resistance / 8, rel=0.02)


def test_a_row_in_the_middle_of_the_straps_lifts_both_strip_ends():
    """Hand calculation: each end current sees both halves of its strap in parallel, (H / 2) / w squares each."""
    plan = one_row([(-3.5, 3.5)])
    middle = plan.rows[0].y + plan.island_height / 2
    height, width = 40.0, 5.0
    straps = ((-60.0, middle - height / 2, -55.0, middle + height / 2),
              (55.0, middle - height / 2, 60.0, middle + height / 2))
    current = 1e-5
    ideal = strips.row_rises(plan, {1: current}, SHEETS)[(0, 0)]
    lifted = strips.row_rises(plan, {1: current}, SHEETS, straps)[(0, 0)]
    half = SHEET * (height / 2) / width
    # the island carries two devices, and each end takes half of their current
    assert lifted - ideal == pytest.approx(current * half / 2, rel=1e-9)


def test_a_rise_lowers_the_current_by_the_thermal_voltage():
    plan = one_row([(-3.5, 3.5)])
    rises = {(0, 0): 1e-3}
    (_, change), = strips.net_errors(plan, rises, 27.0).values()
    assert change == pytest.approx(math.exp(-1e-3 / (strips.BOLTZMANN_OVER_Q * 300.15)) - 1)
    assert change < 0


# CHECK

def test_committed_array_passes(committed):
    result = run(committed, SHEET)
    kit = strips.check_sizes(SIZES, ROOT)
    assert (kit.worst[0], kit.worst[1].net) == (result.worst[0], result.worst[1].net)
    assert kit.worst[1].left == pytest.approx(result.worst[1].left, rel=1e-3)
    assert result.passed, "\n".join(result.lines())
    nets = [row.net for row in result.rows[result.worst[0]]]
    assert nets == [f"src{index}" for index in range(13)] + [array.REF_DRAIN]


def margin_at(committed, scale):
    return run(committed, SHEET * scale).worst[1].left


def test_a_sheet_just_past_the_margin_fails(committed):
    low, high = 1.0, 64.0
    assert margin_at(committed, low) > 0 > margin_at(committed, high)
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if margin_at(committed, middle) > 0 else (low, middle)
    assert run(committed, SHEET * low * 0.99).passed
    failed = run(committed, SHEET * high * 1.01)
    assert not failed.passed
    assert any(line.startswith(f"fail: {failed.worst[1].net} at {failed.worst[0]}") for line in failed.lines())


def test_the_worst_point_does_not_hang_on_their_order(committed):
    _, _, _, design, _ = committed
    forward = run(committed, SHEET * 4)
    reversed_design = type(design)(g=design.g, lam=design.lam, types=design.types, points=design.points[::-1],
                                   sources=design.sources)
    backward = run(committed, SHEET * 4, reversed_design)
    assert forward.worst[0] == backward.worst[0]
    assert forward.worst[1].net == backward.worst[1].net
    assert forward.worst[1].left == pytest.approx(backward.worst[1].left)


def test_a_net_missing_from_the_floor_plan_is_an_error(committed):
    found, spec, _, design, temps = committed
    plan = one_row([(-3.5, 3.5)])
    with pytest.raises(strips.StripError, match="no reference device|no device of"):
        strips.check(plan, design, found.array.unit_currents, temps, SHEETS)


# KIT AND COMMAND

def test_sheet_resistance_comes_from_the_kit():
    assert strips.sheet_resistance(1) == pytest.approx(SHEET)
    assert strips.sheet_resistance(4) == pytest.approx(0.047)
    assert strips.sheet_resistance(5) == pytest.approx(0.029)


def test_a_kit_without_the_figure_or_the_file_is_an_error(tmp_path, monkeypatch):
    folder = tmp_path / "nokit" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "nokit.tech").write_text("resist (allm2)/metal2 125\n")
    with pytest.raises(strips.StripError, match="no sheet resistance of metal1"):
        strips.sheet_resistance(1, "nokit", tmp_path)
    with pytest.raises(strips.StripError, match="no Magic technology file"):
        strips.sheet_resistance(1, "nokit", tmp_path / "elsewhere")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(strips.StripError, match="PDK_ROOT is not set"):
        strips.sheet_resistance(1, "nokit")


@pytest.mark.parametrize("sizes", [Path("missing.json"), CASES / "size_sizes_garbled.json"])
def test_command_cannot_check_missing_or_garbled_sizes(sizes):
    result = subprocess.run([sys.executable, "-m", "witradix", "strips", str(sizes)], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert result.returncode == 2
    assert result.stdout.strip().endswith("STRIPS ERROR")
