import numpy as np
import pytest

from witradix.model import ModelError, conventional_yield, precorrected_yield


def test_exact_binary_sources_all_pass():
    result = precorrected_yield([1.0, 2.0, 4.0, 8.0], [0.0] * 4, 4, 40, seed=1)
    assert (result.converters, result.inl, result.dnl, result.both) == (40, 40, 40, 40)


def test_a_gap_above_source_two_fails_every_converter():
    # source 3 is 9 units above 7: measured as 7 and saturated, so the step from code 7 to 8 is 3 LSB wide
    result = precorrected_yield([1.0, 2.0, 4.0, 9.0], [0.0] * 4, 3, 40, seed=1)
    assert result.both == 0 and result.dnl == 0


def test_a_source_below_source_zero_is_measured():
    # source 1 can come out below source 0 and be measured as weight 0
    result = precorrected_yield([1.0, 1.0, 2.0, 3.5], [0.1] * 4, 2, 64, seed=1)
    assert result.converters == 64


def test_same_seed_same_yield():
    first = precorrected_yield([0.74, 1.31, 2.42, 4.57, 8.78], [0.06, 0.09, 0.12, 0.16, 0.22], 3, 300, seed=7)
    again = precorrected_yield([0.74, 1.31, 2.42, 4.57, 8.78], [0.06, 0.09, 0.12, 0.16, 0.22], 3, 300, seed=7)
    assert first == again


def test_target_stops_a_hopeless_run():
    stopped = precorrected_yield([1.0, 2.0, 4.0, 9.0], [0.0] * 4, 3, 2000, seed=1, target=0.99)
    assert stopped.stopped and stopped.converters < 2000
    full = precorrected_yield([1.0, 2.0, 4.0, 8.0], [0.0] * 4, 3, 200, seed=1, target=0.99)
    assert not full.stopped and full.converters == 200


def test_mismatched_spreads_refused():
    with pytest.raises(ModelError):
        precorrected_yield([1.0, 2.0], [0.1], 2, 10, seed=1)
    with pytest.raises(ModelError):
        precorrected_yield([1.0, 2.0], [0.1, 0.1], 2, 0, seed=1)


def test_conventional_against_section_four_a():
    # the paper's own model gave 96.27 % DNL and 99.988 % INL yield over one million converters at 0.37 %;
    # 20000 converters hold the DNL yield to about 0.13 % (one sigma), and twice the sigma drops it below 80 %
    result = conventional_yield(12, 0.0037, 20000, seed=1)
    assert result.fraction(result.dnl) == pytest.approx(0.9627, abs=0.006)
    assert result.fraction(result.inl) > 0.999
    doubled = conventional_yield(12, 0.0074, 2000, seed=1)
    assert doubled.fraction(doubled.dnl) < 0.8


def test_conventional_without_mismatch_is_exact():
    result = conventional_yield(6, 0.0, 5, seed=1)
    assert result.both == 5
