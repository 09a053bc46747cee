import json
import math
from pathlib import Path

import pytest

from witradix import redundancy
from witradix.model import Yield
from witradix.size import run, sources
from witradix.size import spec as specs
from witradix.size.design import SizingError, Tables, extreme, read_sizes

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "dac10.toml"
CASES = ROOT / "tests" / "cases"
NINE = ["tt -40 C", "tt 27 C", "tt 125 C", "ss -40 C", "ss 27 C", "ss 125 C", "ff -40 C", "ff 27 C", "ff 125 C"]


def variant(tmp_path, old, new, name="dac10.toml"):
    text = SPEC.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def spec():
    return specs.read(SPEC, ROOT)


@pytest.fixture(scope="module")
def tables(spec):
    if not (spec.tables / "nfet_01v8.npz").is_file():
        pytest.fail("no lookup tables in build/lut; run make lut first")
    return Tables(spec)


# SPEC FILE

def test_spec_reads_the_nine_points_and_the_limits(spec):
    assert [point.name for point in spec.points] == NINE
    assert {point.corner: point.vdd for point in spec.points} == {"tt": 1.8, "ss": 1.62, "ff": 1.98}
    assert spec.limits.full_scale == pytest.approx((0.85e-3, 1.15e-3))
    assert spec.limits.noise == pytest.approx(40e-12)
    assert spec.limits.array_area == 120000
    assert spec.lowest_output == pytest.approx(1.15e-3 * 250)


@pytest.mark.parametrize("old, new, key", [
    ("g = 2  ", "# g removed  ", "redundancy.g"),
    ('device = "nfet_01v8"\nmax', 'max', "sources.device"),
    ("unit_drain = 0.3 ", "# no unit drain ", "stack.unit_drain"),
    ("current = 10e-6 ", "# no current ", "reference.current"),
])
def test_missing_key_is_named(tmp_path, old, new, key):
    with pytest.raises(specs.SpecError, match=rf"dac10.toml: no key {key}"):
        specs.read(variant(tmp_path, old, new), ROOT)


def test_garbled_spec_is_named():
    with pytest.raises(specs.SpecError, match="size_spec_garbled.toml: not a TOML file"):
        specs.read(CASES / "size_spec_garbled.toml", ROOT)


def test_missing_spec_is_named(tmp_path):
    with pytest.raises(specs.SpecError, match="no such spec file"):
        specs.read(tmp_path / "none.toml", ROOT)


def test_unknown_device_is_named(tmp_path):
    path = variant(tmp_path, 'device = "nfet_01v8"\nmax', 'device = "nfet_09v9"\nmax')
    with pytest.raises(specs.SpecError, match=r"sources.device = 'nfet_09v9'.*no device"):
        specs.read(path, ROOT)


def test_kit_nokit_is_named(tmp_path):
    path = variant(tmp_path, 'kit = "sky130A"', 'kit = "nokit"')
    with pytest.raises(specs.SpecError, match=r"dac10.toml: kit = 'nokit'"):
        specs.read(path, ROOT)


def test_unknown_key_is_named(tmp_path):
    path = variant(tmp_path, "lambda = 4", "lambda = 4\nsigma = 0.05")
    with pytest.raises(specs.SpecError, match="unknown key redundancy.sigma"):
        specs.read(path, ROOT)


@pytest.mark.parametrize("g", ["1", "0"])
def test_g_below_two_is_refused(tmp_path, g):
    path = variant(tmp_path, "g = 2  ", f"g = {g}  ")
    with pytest.raises(specs.SpecError, match="redundancy.g must be at least 2 cells"):
        specs.read(path, ROOT)


def test_limits_without_a_row_fail(tmp_path):
    limits = (ROOT / "signoff" / "dac10.limits.toml").read_text().replace('name = "noise"', 'name = "hiss"')
    (tmp_path / "limits.toml").write_text(limits)
    path = variant(tmp_path, 'limits = "signoff/dac10.limits.toml"', f'limits = "{tmp_path / "limits.toml"}"')
    with pytest.raises(specs.SpecError, match="limits.toml: no spec row noise"):
        specs.read(path, ROOT)


def test_full_scale_outside_its_row_fails(tmp_path):
    path = variant(tmp_path, "full_scale = 1.0e-3", "full_scale = 1.2e-3")
    with pytest.raises(specs.SpecError, match="output.full_scale"):
        specs.read(path, ROOT)


def test_noise_budget_over_the_row_fails(tmp_path):
    path = variant(tmp_path, "array = 28", "array = 36")
    with pytest.raises(specs.SpecError, match="noise budget"):
        specs.read(path, ROOT)


# PICKING THE WORST

@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_extreme_picks_both_ends_in_either_order(order):
    values = {"a": 0.9, "b": 1.1, "c": 1.0}
    ordered = {name: values[name] for name in order}
    assert extreme(ordered, largest=True) == "b"
    assert extreme(ordered, largest=False) == "a"


def test_extreme_of_nothing_fails():
    with pytest.raises(SizingError):
        extreme({}, largest=True)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_yield_is_the_fewest_passing(order):
    results = [("ss -40 C", Yield(20000, 19990, 19950, 19900)), ("ff 27 C", Yield(20000, 20000, 19990, 19985))]
    picked = dict(results[index] for index in order)
    assert sources.worst_yield(picked) == "ss -40 C"


def test_full_scale_just_inside_the_row_passes(spec):
    sources.check_full_scale(spec, {"ss -40 C": 0.85e-3, "ff 27 C": 1.15e-3})


@pytest.mark.parametrize("value, point", [(0.8499e-3, "ff 125 C"), (1.1501e-3, "ss -40 C")])
def test_full_scale_just_outside_the_row_names_the_point(spec, value, point):
    with pytest.raises(SizingError, match=f"{value * 1e3:.4f} mA at {point}"):
        sources.check_full_scale(spec, {"tt 27 C": 1.0e-3, point: value})


# NUMBER OF SOURCES (R3)

def test_count_just_below_the_target_is_refused():
    least = 19800                          # 99 % of 20000
    below = {"tt 27 C": Yield(20000, 20000, 20000, least - 1), "ss 125 C": Yield(20000, 20000, 20000, 20000)}
    at = {"tt 27 C": Yield(20000, 20000, 20000, least), "ss 125 C": Yield(20000, 20000, 20000, 20000)}
    names = list(at)
    assert not sources.passes(below, 20000, least, names)
    assert sources.passes(at, 20000, least, names)


def test_a_stopped_short_or_missing_point_never_passes():
    whole = Yield(20000, 20000, 20000, 20000)
    assert not sources.passes({"tt 27 C": Yield(320, 300, 300, 300, stopped=True)}, 20000, 19800, ["tt 27 C"])
    assert not sources.passes({"tt 27 C": Yield(2000, 2000, 2000, 2000)}, 20000, 19800, ["tt 27 C"])
    assert not sources.passes({"tt 27 C": whole}, 20000, 19800, ["tt 27 C", "ss 125 C"])


# UNIT CHOICE

def candidate(length, area, **changes):
    floor = sources.Floor({1: 10}, math.sqrt(area), math.sqrt(area), 100, 10)
    found = sources.Candidate(length, 13, 7000, floor, sigma={"tt 27 C": 0.04}, gm_id={"tt 27 C": 24.0},
                              vgs={"tt 27 C": 0.48}, vdsat={"tt 27 C": 0.045, "ss 125 C": 0.05},
                              noise={"tt 27 C": 24e-12, "ss 125 C": 25e-12}, transistors=1500)
    for name, value in changes.items():
        setattr(found, name, value)
    return found


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_least_area_among_the_fit_wins(order):
    found = [candidate(0.5, 90000.0, refusals=["too noisy"]), candidate(1.0, 110000.0), candidate(2.0, 100000.0)]
    assert sources.pick_unit([found[index] for index in order]).length == 2.0


def test_no_fit_length_fails_with_the_reasons():
    with pytest.raises(SizingError, match="L = 0.5 um: too noisy"):
        sources.pick_unit([candidate(0.5, 90000.0, refusals=["too noisy"])])


def test_a_candidate_just_inside_every_limit_is_kept(spec):
    found = candidate(1.0, spec.limits.array_area, transistors=spec.max_transistors,
                      noise={"tt 27 C": spec.noise_budget["array"]},
                      vdsat={"ss 125 C": spec.unit_drain - spec.margin - 1e-6})
    assert sources.refusals_of(spec, found) == []


@pytest.mark.parametrize("change, words", [
    ("noise", "array noise"), ("vdsat", "VDSAT"), ("transistors", "transistors over the cap"),
    ("area", "array area"),
])
def test_a_candidate_just_past_each_limit_is_refused(spec, change, words):
    found = candidate(1.0, 100000.0)
    if change == "noise":
        found.noise = {"tt 27 C": 1e-12, "ss 125 C": spec.noise_budget["array"] * 1.0001}
    elif change == "vdsat":
        found.vdsat = {"tt 27 C": 0.04, "ss 125 C": spec.unit_drain - spec.margin + 1e-4}
    elif change == "transistors":
        found.transistors = spec.max_transistors + 1
    else:
        found.floor = sources.Floor({1: 10}, spec.limits.array_area / 100 + 0.01, 100.0, 100, 10)
    refusals = sources.refusals_of(spec, found)
    assert len(refusals) == 1 and words in refusals[0]
    if change in ("noise", "vdsat"):
        assert "ss 125 C" in refusals[0]


# SIZES FILE

def test_rounding_keeps_four_digits_and_refuses_nan():
    assert run.rounded({"a": [1.234567e-9, 3], "b": "x"}) == {"a": [1.235e-9, 3], "b": "x"}
    with pytest.raises(SizingError, match="nan"):
        run.rounded({"a": float("nan")})
    with pytest.raises(SizingError, match="type"):
        run.rounded({"a": object()})


# CURRENT SOURCES ON THE TABLES

def first_figures(spec, tables, width=7.0, length=1.0):
    return sources.point_figures(spec, tables, width, length, {1: 8, 8: 8}, spec.unit_drain, [1, 8])


def test_r1_narrow_bin_cells_with_a_unit_diode_are_refused(tmp_path, tables, monkeypatch):
    """Cells of four 0.42 um units across the kit's width bins, mirrored by a diode of single units.

    The mismatch tables hold the widest bin only, so a flat 5 % spread stands in for the narrow devices; the
    refusal comes from the ratios alone."""
    monkeypatch.setattr(tables.source, "sigma", lambda *args: 0.05)
    path = variant(tmp_path, "units = 8\nfrom_units = 64", "units = 4\nfrom_units = 64")
    text = path.read_text().replace('mix = "replica"', 'mix = "units"').replace(
        'device = "nfet_01v8"\nmax', 'device = "nfet_01v8"\nunit_width = 0.42\nmax')
    path.write_text(text)
    narrow = specs.read(path, ROOT)
    trial = sources.settle(narrow, tables, 0.42, 1.0, 13, narrow.unit_drain)
    values = {item.point.name: sources.full_scale(narrow, trial.sources, trial.reference, item)
              for item in trial.figures}
    with pytest.raises(SizingError, match=r"predicted full scale .* mA at (tt|ss|ff) -?\d+ C lies outside"):
        sources.check_full_scale(narrow, values)


def test_r1_the_same_mix_in_the_widest_bin_stays_in_the_row(spec, tables):
    trial = sources.settle(spec, tables, 7.0, 1.0, 13, spec.unit_drain)
    values = {item.point.name: sources.full_scale(spec, trial.sources, trial.reference, item)
              for item in trial.figures}
    sources.check_full_scale(spec, values)


def test_r2_counts_rounded_at_tt_fail_at_the_first_multi_unit_source(spec, tables):
    """Rounded with the tt 27 C currents, checked with those of ss 125 C, the point of finding R2, where the
    unit's spread is smaller but a cell of 8 units carries more."""
    points = {item.point.name: item.redundancy_point() for item in first_figures(spec, tables)}
    design = redundancy.integer_sources(13, spec.g, spec.lam, sources.cell_types(spec), [points["tt 27 C"]])
    first = min(source.index for source in design.sources if source.cell.units > 1)
    assert points["ss 125 C"].sigma["m1"] < points["tt 27 C"].sigma["m1"]
    assert points["ss 125 C"].current["m8"] > points["tt 27 C"].current["m8"]
    design.points = [points["ss 125 C"]]
    with pytest.raises(redundancy.RedundancyError, match=rf"source {first} \(.*cells of m8\) breaks constraint"):
        redundancy.check_constraint(design)


def test_r2_counts_rounded_at_the_worst_point_pass(spec, tables):
    points = [item.redundancy_point() for item in first_figures(spec, tables)]
    design = redundancy.integer_sources(13, spec.g, spec.lam, sources.cell_types(spec), points)
    redundancy.check_constraint(design)


def test_reference_group_follows_the_mix(spec, tables):
    trial = sources.settle(spec, tables, 7.0, 1.0, 13, spec.unit_drain)
    assert set(trial.reference) == {1, 8}
    share = sum(s.units for s in trial.sources if s.m == 8) / (8 * spec.mirror_ratio)
    assert math.floor(share) <= trial.reference[8] <= math.ceil(share)
    values = [sources.full_scale(spec, trial.sources, trial.reference, item) for item in trial.figures]
    assert max(abs(value - spec.full_scale) for value in values) < 0.01 * spec.full_scale


def test_conventional_unit_meets_equation_two_by_a_hair(spec, tables):
    unit = sources.conventional(spec, tables)
    assert unit.sigma == pytest.approx(1 / (6 * math.sqrt(2 ** 9)))
    assert unit.achieved <= unit.sigma
    assert unit.achieved == pytest.approx(unit.sigma, rel=1e-3)
    assert unit.gate_area == pytest.approx(1023 * unit.devices * unit.width * unit.length)


def test_conventional_length_by_the_area_law(spec, tables):
    """By hand: sigma falls as one over the root of the gate length, so each tabulated neighbour gives
    L = L_t (sigma_t / target)^2, and the length found lies between the two estimates."""
    unit = sources.conventional(spec, tables)
    lengths = [float(length) for length in tables.source.mismatch["lengths"]]
    below = max(length for length in lengths if length < unit.length)
    above = min(length for length in lengths if length > unit.length)

    def estimate(length):
        spread = max(tables.source.sigma(point.process, point.temp, unit.width, length, unit.current / unit.devices)
                     for point in spec.points) / math.sqrt(unit.devices)
        return length * (spread / unit.sigma) ** 2

    low, high = sorted([estimate(below), estimate(above)])
    assert low <= unit.length <= high
    assert high < 2 * low


def test_limits_with_a_garbled_resistor_corner_fail():
    with pytest.raises(specs.SpecError, match=r"size_limits_res_garbled.toml: corner\[1\].res must be one of"):
        specs.read_limits(CASES / "size_limits_res_garbled.toml")


def test_resistor_corners_come_from_the_limits(spec):
    assert {point.corner: point.res for point in spec.points} == {"tt": "nom", "ss": "high", "ff": "low"}


# COMMITTED SIZES

SIZES = ROOT / "design" / "dac10" / "sizes.json"


def test_committed_sizes_read_back():
    sizes = read_sizes(SIZES)
    assert sizes.array.units() == sum(item["units"] for item in sizes.data["sources"])
    assert sizes.array.reference_units() == sizes.data["reference"]["units"]
    assert sorted(index for kind in sizes.slices for index in kind.sources) == list(range(len(sizes.array.sources)))
    assert set(sizes.nodes) == set(NINE)


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(SizingError, match="no sizes file"):
        read_sizes(tmp_path / "sizes.json")


def test_garbled_sizes_fail():
    with pytest.raises(SizingError, match="size_sizes_garbled.json: not a JSON file"):
        read_sizes(CASES / "size_sizes_garbled.json")


def test_sizes_of_another_format_fail(tmp_path):
    data = json.loads(SIZES.read_text())
    data["format"] = "witradix-sizes-0"
    (tmp_path / "sizes.json").write_text(json.dumps(data))
    with pytest.raises(SizingError, match="not a sizes file of format"):
        read_sizes(tmp_path / "sizes.json")


@pytest.mark.parametrize("change, words", [("unit", "no key unit"), ("cells", "no key cells"),
                                           ("units", "not its units")])
def test_sizes_without_a_key_or_with_wrong_units_fail(tmp_path, change, words):
    data = json.loads(SIZES.read_text())
    if change == "unit":
        del data["unit"]
    elif change == "cells":
        del data["sources"][3]["cells"]
    else:
        data["sources"][3]["units"] += 1
    (tmp_path / "sizes.json").write_text(json.dumps(data))
    with pytest.raises(SizingError, match=words):
        read_sizes(tmp_path / "sizes.json")


@pytest.mark.xfail(strict=True, reason="review S3: the mismatch tables hold W = 7, 28 and 56 um only, so the "
                                       "conventional unit is searched in the widest bin and comes out larger")
def test_conventional_unit_no_larger_than_a_narrow_unit(spec, tables):
    """A W = 1 um, L = 16 um unit met equation (2) at every corner in the review's 400-sample Monte Carlo, with
    1023 x 16 um2 = 16368 um2 of gate."""
    assert sources.conventional(spec, tables).gate_area <= 1023 * 1.0 * 16.0
