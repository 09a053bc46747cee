import math

import pytest

from witradix.model import Yield, needed
from witradix.redundancy import (CellType, Design, Point, RedundancyError, Source, alphas, check_constraint,
                                 conventional_sigma, integer_sources, margins, search_sources, smallest_count)

# Table I of the paper, 12 bits, sigma_u/I_u 7.5 %, lambda 4
TABLE_I = [0.7416, 1.3118, 2.4190, 4.5702, 8.7762, 17.0474, 33.3877, 65.7807,
           130.1583, 258.3352, 513.8702, 1023.7815, 2041.9654, 4076.0152, 8140.8366, 16265.8430]

FIRST_CUT = [1, 2, 4, 8, 15, 30, 59, 104, 208, 416, 832, 1656, 3312]

UNIT = CellType("unit", 1)
CELL8 = CellType("cell8", 8, from_units=100)


def point(name, ratio, sigma=0.049):
    return Point(name, {"unit": 0.15, "cell8": 0.15 * ratio}, {"unit": sigma, "cell8": sigma / math.sqrt(8)})


def units_only(counts, g, sigma, lam=4):
    design = Design(g=g, lam=lam, types=[UNIT], points=[Point("tt", {"unit": 1.0}, {"unit": sigma})])
    design.sources = [Source(index, UNIT, cells, 0.0) for index, cells in enumerate(counts)]
    return design


# EQUATIONS (2) AND (8)

def test_table_one():
    assert [round(alpha, 4) for alpha in alphas(16, 0.075, 4)] == TABLE_I


def test_first_alpha_by_hand():
    # x0 = 2 + 16 * 0.075^2 = 2.09, y0 = 1
    assert alphas(1, 0.075, 4)[0] == pytest.approx((2.09 - math.sqrt(2.09 ** 2 - 4)) / 2, abs=1e-12)


def test_conventional_sigma():
    assert round(100 * conventional_sigma(12), 2) == 0.37
    assert conventional_sigma(12) == pytest.approx(0.0036828, abs=1e-7)    # 1 / (6 * 45.255)
    assert conventional_sigma(10) == pytest.approx(0.0073657, abs=1e-7)    # 1 / (6 * 22.627)


@pytest.mark.parametrize("bits", [0, -3, 2.5, "12"])
def test_conventional_sigma_refuses_bad_bits(bits):
    with pytest.raises(RedundancyError):
        conventional_sigma(bits)


@pytest.mark.parametrize("count, sigma, lam", [(0, 0.075, 4), (4, 0.0, 4), (4, -0.1, 4), (4, 0.075, 0),
                                                (4, float("nan"), 4)])
def test_alphas_refuse_bad_input(count, sigma, lam):
    with pytest.raises(RedundancyError):
        alphas(count, sigma, lam)


# CONSTRAINT (4) IN CELLS

def test_constraint_met_exactly_passes():
    # g = 3, lambda sigma = 0.5, sums 1, 4, 9: source 1 has 3 - 3 + 1 = 1 against 0.5 * sqrt(4) = 1
    design = units_only([1, 3, 5], g=3, sigma=0.125)
    assert margins(design, design.points[0])[1] == (1.0, 1.0)
    check_constraint(design)


def test_constraint_broken_by_one_cell_fails():
    design = units_only([1, 4, 5], g=3, sigma=0.125)
    with pytest.raises(RedundancyError, match="source 1 .* breaks constraint"):
        check_constraint(design)


def test_first_cut_passes_with_two_cells():
    design = units_only(FIRST_CUT[:7], g=2, sigma=0.049)
    design.types = [UNIT, CELL8]
    design.points = [point("tt", 1.0)]
    design.sources += [Source(7 + index, CELL8, count // 8, 0.0) for index, count in enumerate(FIRST_CUT[7:])]
    check_constraint(design)

    # the largest source: 2 - 3312 + 3335 = 25 cells against 4 * 0.049 * sqrt(6647) = 15.98
    slack, required = margins(design, design.points[0])[-1]
    assert slack == 25.0
    assert required == pytest.approx(4 * 0.049 * math.sqrt(sum(FIRST_CUT)))


@pytest.mark.parametrize("g", [1, 0, 2.0, True])
def test_g_below_two_refused(g):
    with pytest.raises(RedundancyError, match="g must be"):
        integer_sources(4, g, 4, [UNIT, CELL8], [point("tt", 1.0)])
    with pytest.raises(RedundancyError, match="g must be"):
        check_constraint(units_only([1, 2], g=g, sigma=0.05))


def test_source_without_a_cell_is_named():
    # sigma 0.3 at g = 2 puts alpha_0 below half a unit, so source 0 rounds to no cell
    with pytest.raises(RedundancyError, match="source 0 gets no cell"):
        integer_sources(3, 2, 4, [UNIT, CELL8], [point("tt", 1.0, sigma=0.3)])


# ROUNDING OVER POINTS

def test_counts_rounded_with_one_ratio_fail_where_it_is_larger():
    design = integer_sources(13, 2, 4, [UNIT, CELL8], [point("tt", 1.0)])
    design.points = [point("tt", 1.0), point("ss", 1.063)]
    with pytest.raises(RedundancyError, match="source 7 .* at ss"):
        check_constraint(design)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_rounding_takes_the_largest_ratio(order):
    points = {"tt": point("tt", 1.0), "ss": point("ss", 1.063)}
    design = integer_sources(13, 2, 4, [UNIT, CELL8], [points[name] for name in order])
    only_ss = integer_sources(13, 2, 4, [UNIT, CELL8], [points["ss"]])
    only_tt = integer_sources(13, 2, 4, [UNIT, CELL8], [points["tt"]])
    assert [s.cells for s in design.sources] == [s.cells for s in only_ss.sources]

    # source 7 may carry 117.9 unit currents: 13 cells of 8 * 1.063, or 14 of 8
    assert design.sources[7].alpha * 2 == pytest.approx(117.94, abs=0.01)
    assert design.sources[7].cells == 13
    assert only_tt.sources[7].cells == 14


def test_first_cut_from_the_worst_ratio():
    design = integer_sources(13, 2, 4, [UNIT, CELL8], [point("tt", 1.0), point("ss", 1.063)])
    assert [s.units for s in design.sources] == FIRST_CUT


def test_single_units_then_multi_unit_cells():
    design = integer_sources(13, 2, 4, [UNIT, CELL8], [point("tt", 1.0)])
    assert [s.cell.name for s in design.sources] == ["unit"] * 7 + ["cell8"] * 6
    assert [s.units for s in design.sources[:7]] == FIRST_CUT[:7]


def test_point_without_a_cell_type_refused():
    bad = Point("ss", {"unit": 1.0}, {"unit": 0.05, "cell8": 0.02})
    with pytest.raises(RedundancyError, match="current of cell type cell8 at ss must be a positive number"):
        integer_sources(4, 2, 4, [UNIT, CELL8], [bad])


def test_cell_types_out_of_order_refused():
    with pytest.raises(RedundancyError, match="fewest units"):
        integer_sources(4, 2, 4, [CELL8, UNIT], [point("tt", 1.0)])


# NUMBER OF SOURCES

def passing(both, converters=20000, stopped=False):
    return Yield(converters, both, both, both, stopped)


def test_needed_converters():
    assert needed(0.99, 20000) == 19800
    assert needed(0.99, 100) == 99
    with pytest.raises(ValueError):
        needed(1.5, 100)


def test_search_refuses_a_design_just_below_target():
    counts = {12: passing(15000), 13: passing(19799), 14: passing(19800)}
    count, trials = smallest_count(12, lambda n: {"tt": counts[n]}, 0.99, 20000, 20)
    assert count == 14
    assert [trial.passed for trial in trials] == [False, False, True]


def test_search_never_passes_a_stopped_or_short_run():
    counts = {4: passing(100, converters=100, stopped=True), 5: passing(19999, converters=19999), 6: passing(20000)}
    count, _ = smallest_count(4, lambda n: {"tt": counts[n]}, 0.99, 20000, 8)
    assert count == 6


def test_search_without_a_passing_count_fails():
    with pytest.raises(RedundancyError, match="no count of sources from 4 to 5"):
        smallest_count(4, lambda n: {"tt": passing(10)}, 0.99, 20000, 5)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_point_decides(order):
    values = {"tt": passing(19900), "ss": passing(19700)}
    count, trials = smallest_count(4, lambda n: {name: values[name] for name in order} if n == 4
                                   else {"tt": passing(20000)}, 0.99, 20000, 6)
    assert count == 5
    assert not trials[0].passed and set(trials[0].yields) == {"tt", "ss"}


def test_integer_search_small_converter():
    points = [point("tt", 1.0), point("ss", 1.063)]
    design, trials = search_sources(6, 2, 4, [UNIT, CELL8], points, converters=400, seed=3)
    assert trials[-1].passed and not any(trial.passed for trial in trials[:-1])
    assert len(design.sources) == trials[-1].count
    assert set(trials[-1].yields) == {"tt", "ss"}
