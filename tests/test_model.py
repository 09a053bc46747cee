import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from witradix.model import ModelError, corrected_levels, ideal_comparator, linearity, measure, precorrect

ROOT = Path(__file__).resolve().parents[1]


# MEASUREMENT CASES
# Each case holds currents, S_ij by rows j, weights and saturated flags. A comparison is written as
# trial set, its current > I_j, outcome.

# source 2 above I_0 + I_1
# j = 1: {0} 16 > 18 no, keep 0
# j = 2: {1} 18 > 38 no, keep 1
#        {1, 0} 34 > 38 no, keep 0
# j = 3: {2} 38 > 55 no, keep 2
#        {2, 1} 56 > 55 yes, drop 1
#        {2, 0} 54 > 55 no, keep 0
WIDE = (
    [16.0, 18.0, 38.0, 55.0],
    [[0, 0, 0, 0], [1, 0, 0, 0], [1, 1, 0, 0], [1, 0, 1, 0]],
    [1, 1, 2, 3],
    [False, True, True, False],
)

# source 2 below I_0 + I_1
# j = 1: {0} 16 > 18 no, keep 0
# j = 2: {1} 18 > 30 no, keep 1
#        {1, 0} 34 > 30 yes, drop 0
# j = 3: {2} 30 > 47 no, keep 2
#        {2, 1} 48 > 47 yes, drop 1
#        {2, 0} 46 > 47 no, keep 0
NARROW = (
    [16.0, 18.0, 30.0, 47.0],
    [[0, 0, 0, 0], [1, 0, 0, 0], [0, 1, 0, 0], [1, 0, 1, 0]],
    [1, 1, 1, 2],
    [False, True, False, False],
)

# source 1 below source 0
# j = 1: {0} 18 > 16 yes, drop 0
# j = 2: {1} 16 > 40 no, keep 1
#        {1, 0} 34 > 40 no, keep 0
FALLING = (
    [18.0, 16.0, 40.0],
    [[0, 0, 0], [0, 0, 0], [1, 1, 0]],
    [1, 0, 1],
    [False, False, True],
)

# equal currents do not exceed
# j = 1: {0} 4 > 4 no, keep 0
TIE = ([4.0, 4.0], [[0, 0], [1, 0]], [1, 1], [False, True])


@pytest.mark.parametrize("case", [WIDE, NARROW, FALLING, TIE], ids=["wide", "narrow", "falling", "tie"])
def test_measure_by_hand(case):
    currents, selected, weights, saturated = case
    result = measure(ideal_comparator(currents), len(currents))
    assert result.selected.astype(int).tolist() == selected
    assert result.weights.tolist() == weights
    assert result.saturated.tolist() == saturated


def test_measure_batch_keeps_rows_apart():
    currents = np.array([WIDE[0], NARROW[0]])
    result = measure(ideal_comparator(currents), 4, shape=(2,))
    assert result.selected.astype(int).tolist() == [WIDE[1], NARROW[1]]
    assert result.weights.tolist() == [WIDE[2], NARROW[2]]
    assert result.saturated.tolist() == [WIDE[3], NARROW[3]]


def test_ascending_measurement(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the ascending_measurement fault cannot be planted")
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    fault = ROOT / "tests" / "faults" / "ascending_measurement.patch"
    applied = subprocess.run(["patch", "--forward", "-p1", "-i", str(fault)], cwd=tmp_path, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # loaded under another name, so the real witradix.model stays in place
    spec = importlib.util.spec_from_file_location("ascending_model", tmp_path / "src" / "witradix" / "model.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)

    # ascending j = 3: {0} keep, {0, 1} 34 keep, {0, 1, 2} 72 > 55 drop, giving 1 + 1 units
    currents, _, weights, _ = WIDE
    assert measure(ideal_comparator(currents), 4).weights.tolist() == weights
    assert patched.measure(patched.ideal_comparator(currents), 4).weights.tolist() == [1, 1, 2, 2]


# MEASUREMENT INPUT

@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_measure_rejects_count(count):
    with pytest.raises(ModelError):
        measure(ideal_comparator([1.0, 2.0]), count)


def scalar_answer(j, trial):
    return False


def short_answer(j, trial):
    return np.zeros(1, dtype=bool)


def integer_answer(j, trial):
    return trial.sum(axis=-1)


@pytest.mark.parametrize("compare", [scalar_answer, short_answer, integer_answer])
def test_measure_rejects_comparator(compare):
    with pytest.raises(ModelError):
        measure(compare, 3, shape=(2,))


# PRE-CORRECTION CASES
# Each case holds weights, patterns by code (sources 0 up, 1 = outp) and final residues, for bits = 2.

# M = 3, W = 12, code c starts from (2c - 3) * 4
# c = 0: -12, 7 outn -5, 3 outn -2, 2 outn 0
# c = 1: -4, 7 outn 3, 3 outp 0, 2 outp -2
# c = 2: 4, 7 outp -3, 3 outn 0, 2 outp -2
# c = 3: 12, 7 outp 5, 3 outp 2, 2 outp 0
GAPPED = ([2, 3, 7], [[0, 0, 0], [1, 1, 0], [1, 0, 1], [1, 1, 1]], [0, -2, -2, 0])

# M = 3, W = 7, code c starts from (2c - 3) * 7/3
# c = 0: -7, 4 outn -3, 2 outn -1, 1 outn 0
# c = 1: -7/3, 4 outn 5/3, 2 outp -1/3, 1 outn 2/3
# c = 2: 7/3, 4 outp -5/3, 2 outn 1/3, 1 outp -2/3
# c = 3: 7, 4 outp 3, 2 outp 1, 1 outp 0
BINARY = ([1, 2, 4], [[0, 0, 0], [0, 1, 0], [1, 0, 1], [1, 1, 1]], [0, 2 / 3, -2 / 3, 0])


@pytest.mark.parametrize("case", [GAPPED, BINARY], ids=["gapped", "binary"])
def test_precorrect_by_hand(case):
    weights, patterns, residues = case
    result, residue = precorrect(np.array(weights), np.arange(4), 2)
    assert result.astype(int).tolist() == patterns
    np.testing.assert_allclose(residue, residues, rtol=0, atol=1e-12)


# 2**28 units push the residue past int32
@pytest.mark.parametrize("dtype, scale", [(np.float64, 1), (np.int64, 2 ** 28)], ids=["float", "int64"])
def test_precorrect_residue_types(dtype, scale):
    weights, patterns, residues = GAPPED
    result, residue = precorrect(np.array(weights, dtype=dtype) * scale, np.arange(4), 2)
    assert result.astype(int).tolist() == patterns
    np.testing.assert_allclose(residue, np.array(residues) * scale, rtol=0, atol=1e-9)


def test_precorrect_int16_weights():
    # M times the largest weight (1023 * 700) does not fit in int16
    weights = np.array([200, 300, 700])
    codes = np.arange(1024)
    expected, _ = precorrect(weights, codes, 10)
    result, _ = precorrect(weights.astype(np.int16), codes, 10)
    np.testing.assert_array_equal(result, expected)


@pytest.mark.parametrize("rows", [0, slice(None)], ids=["single", "batch"])
def test_corrected_levels_sum_outp(rows):
    weights = np.array([[2, 3, 7], [1, 2, 4]])[rows]
    currents = np.array([[2.25, 2.75, 7.5], [1.25, 1.75, 4.5]])[rows]
    patterns, _ = precorrect(weights, np.arange(4), 2)
    levels = corrected_levels(weights, currents, 2)
    np.testing.assert_allclose(levels, (patterns * currents[..., None, :]).sum(axis=-1))
    np.testing.assert_allclose(levels, np.array([[0.0, 5.0, 9.75, 12.5], [0.0, 1.75, 5.75, 7.5]])[rows])


# PRE-CORRECTION INPUT

@pytest.mark.parametrize("weights", [[0, 0, 0], [1, -2, 4], [1, np.nan, 4], [], ["a", "b"]],
                         ids=["all_zero", "negative", "nan", "empty", "text"])
def test_precorrect_rejects_weights(weights):
    with pytest.raises(ModelError):
        precorrect(weights, [0, 1], 2)


def test_precorrect_takes_a_zero_weight():
    # the FALLING case measures source 1 as 0; W = 2, M = 3, so the codes start at -2, -2/3, 2/3, 2
    # code 1: 1 to outn (1/3), 0 to outp (1/3), 1 to outp (-2/3)
    # code 2: 1 to outp (-1/3), 0 to outn (-1/3), 1 to outn (2/3)
    result, residue = precorrect(np.array(FALLING[2]), np.arange(4), 2)
    assert result.astype(int).tolist() == [[0, 0, 0], [1, 1, 0], [0, 0, 1], [1, 1, 1]]
    np.testing.assert_allclose(residue, [0, -2 / 3, 2 / 3, 0], rtol=0, atol=1e-12)


@pytest.mark.parametrize("codes, bits", [([-1], 2), ([4], 2), ([0], 0), ([0], 25), ([0.0, 1.0], 2), ([1.5], 2)],
                         ids=["negative", "full_scale", "bits_0", "bits_25", "float", "fraction"])
def test_precorrect_rejects_codes(codes, bits):
    with pytest.raises(ModelError):
        precorrect([1, 2, 4], codes, bits)


# LINEARITY

def test_linearity_three_bits():
    # LSB = (4.5 - 1.0) / 7 = 0.5
    levels = [1.0, 1.5, 2.05, 2.45, 3.1, 3.5, 3.9, 4.5]
    inl, dnl = linearity(levels)
    np.testing.assert_allclose(inl, [0, 0, 0.1, -0.1, 0.2, 0, -0.2, 0], rtol=0, atol=1e-12)
    np.testing.assert_allclose(dnl, [0, 0.1, -0.2, 0.3, -0.2, -0.2, 0.2], rtol=0, atol=1e-12)


@pytest.mark.parametrize("level, passes", [(3.51, False), (3.49, True)], ids=["outside", "inside"])
def test_linearity_half_lsb(level, passes):
    inl, dnl = linearity([0.0, 1.0, 2.0, level, 4.0, 5.0, 6.0, 7.0])
    step = level - 3.0
    np.testing.assert_allclose(inl, [0, 0, 0, step, 0, 0, 0, 0], rtol=0, atol=1e-12)
    np.testing.assert_allclose(dnl, [0, 0, step, -step, 0, 0, 0], rtol=0, atol=1e-12)
    assert (np.abs(inl).max() <= 0.5) == passes
    assert (np.abs(dnl).max() <= 0.5) == passes


@pytest.mark.parametrize("levels", [[1.0], [], 2.0, [0.0, np.nan, 2.0], [0.0, np.inf], [7.0, 4.0, 0.0], [3.0, 3.0]],
                         ids=["one", "empty", "scalar", "nan", "inf", "falling", "flat"])
def test_linearity_rejects(levels):
    with pytest.raises(ModelError):
        linearity(levels)
