import copy
import dataclasses
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from witradix.lut import spice
from witradix.lut.kit import Kit
from witradix.size import noise as noise_stage
from witradix.size import stack as stack_stage
from witradix.size.design import Array, Fet, Filter, SizingError, Source, Tables, Unit, VcasFilter, read_sizes
from witradix.size.spec import read
from witradix.size.stack import Margin, check, least, size_stack

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "design" / "dac10" / "sizes.json"
POINT = "ss 125 C"

# FIRST-CUT ARRAY
UNITS = (1, 2, 4, 8, 15, 30, 59, 104, 208, 416, 832, 1656, 3312)
SINGLE_SOURCES = 7           # sources 0 to 6 are single units, the rest cells of 8
UNIT_CURRENT = 10e-6 / 65    # A
UNIT_DRAIN = 0.3             # V

# Each device's VDS - VDSAT in the second simulation must lie this close to the prediction. The prediction
# interpolates VDS and VSB linearly between table points, which left at most 10 mV at ss 125 C; a margin of
# 0.1 V doubled or of the wrong sign misses by 0.1 V or more.
TOLERANCE = 0.02             # V

# Direct operating point of one stack finger with its source above vss, between two VSB rows of the tables
BODY_FET = Fet("nfet_01v8", 7.0, 0.5)
BODY_VSB = 0.45              # V
BODY_VDS = 0.4               # V
BODY_CURRENT = 10e-6         # A
BODY_CURRENT_BAND = (0.97, 1.03)
BODY_VOLTAGE_BAND = 0.003    # V, on VDSAT and VT


def first_cut(spec):
    sources = []
    for index, units in enumerate(UNITS):
        m = 1 if index < SINGLE_SOURCES else 8
        sources.append(Source(index, m, units // m, {point.name: units * UNIT_CURRENT for point in spec.points}))
    return Array(Unit(7.0, 0.5, UNIT_CURRENT), sources, {1: 1, 8: 8},
                 {point.name: UNIT_CURRENT for point in spec.points}, UNIT_DRAIN)


def point_named(spec, name):
    return next(point for point in spec.points if point.name == name)


@pytest.fixture(scope="module")
def spec():
    return read(ROOT / "spec" / "dac10.toml", ROOT)


@pytest.fixture(scope="module")
def tables(spec):
    try:
        tables = Tables(spec)
    except SizingError as error:
        pytest.fail(f"{error}; run make lut")
    if tables.stack.body is None:
        pytest.fail(f"{tables.stack.path} holds no body tables; run make lut")
    return tables


@pytest.fixture(scope="module")
def stack(spec, tables):
    return size_stack(spec, tables, first_cut(spec))


# FIRST CUT

def test_first_cut_keeps_the_margin_at_every_point(spec, stack):
    assert stack.least.margin >= spec.margin
    assert stack.least is least(stack.margins)
    devices = len(UNITS) * 3 + 1 + 2 + 4
    assert len(stack.margins) == len(spec.points) * devices
    assert {row.point for row in stack.margins} == {point.name for point in spec.points}


def test_every_source_sits_in_one_slice_and_its_nodes_rise(spec, stack):
    covered = sorted(index for kind in stack.slices for index in kind.sources)
    assert covered == list(range(len(UNITS)))
    for point in spec.points:
        output = stack.output[point.name]
        assert output == pytest.approx(point.vdd - spec.limits.full_scale[1] * spec.load)
        for index, node in stack.nodes[point.name].items():
            assert 0 < node["drain"] < node["tail"] < output
            assert node["drain"] < stack.vcas[point.name]


def test_cascodes_at_the_reference_density_share_its_drain(spec, stack):
    largest = len(UNITS) - 1
    for point in spec.points:
        drain = stack.nodes[point.name][largest]["drain"]
        assert drain == pytest.approx(stack.reference_drain[point.name], abs=0.01)


def test_the_file_is_plain_and_rounded(stack):
    data = stack.to_json()
    text = json.dumps(data, sort_keys=True)
    assert json.loads(text) == data

    def numbers(value):
        if isinstance(value, float):
            yield value
        elif isinstance(value, dict):
            for item in value.values():
                yield from numbers(item)
        elif isinstance(value, list):
            for item in value:
                yield from numbers(item)

    assert all(value == float(f"{value:.4g}") for value in numbers(data))
    assert data["least"]["margin_V"] == min(row["margin_V"] for row in data["margins"])
    assert set(data["nodes_V"][POINT]) == {str(index) for index in range(len(UNITS))}


def test_summary_lines_name_each_slice_and_the_least(stack):
    lines = stack.lines()
    for kind in stack.slices:
        assert any(line.startswith(f"stack {kind.name}, sources ") for line in lines)
    assert lines[-1].startswith("stack least margin") and stack.least.point in lines[-1]


# VCAS FILTER

@pytest.fixture(scope="module")
def rule(spec, tables, stack):
    return stack_stage.VcasRule(spec, tables, first_cut(spec), stack, stack.vcas_filter.time)


def test_vcas_filter_is_the_least_capacitor_within_the_time_constant(spec, stack, rule):
    chosen = stack.vcas_filter
    fingers, squares = chosen.capacitor.fingers, chosen.resistor.squares
    assert chosen.capacitor.length == noise_stage.CAP_LENGTH and chosen.capacitor.width == fingers * 7.0
    assert squares == rule.squares(fingers)
    assert rule.fits(squares, fingers) and not rule.fits(squares + 1, fingers)
    for point in spec.points:
        figures = chosen.points[point.name]
        assert figures["time_constant_s"] <= chosen.time
        assert figures["bias_A"] <= stack_stage.BIAS_SHARE * spec.noise_budget["stack"]
    assert not rule.enough(fingers - 1)


def test_vcas_filter_takes_the_shortest_time_constant_that_can_meet_the_share(spec, tables, stack):
    """The first cut's bias branch is noisier than dac10's, so its filter needs more than the shortest time
    constant; the one before the chosen one cannot meet the share with any capacitor."""
    times = stack_stage.VCAS_TIMES
    chosen = times.index(stack.vcas_filter.time)
    assert chosen > 0
    shorter = stack_stage.VcasRule(spec, tables, first_cut(spec), stack, times[chosen - 1])
    assert not shorter.enough(noise_stage.MOST_FINGERS)


@pytest.mark.parametrize("order", [1, -1])
def test_vcas_summary_names_the_largest_bias_in_either_order(order):
    figures = [("tt 27 C", 2e-12), ("ff -40 C", 3e-12)][::order]
    chosen = VcasFilter(Filter("sky130_fd_pr__res_high_po_0p35", 0.35, 100.0, 285.7, 1e5),
                        Fet("nfet_01v8", 70.0, 8.0, 10), 1e-5,
                        {name: {"capacitance_f": 4e-12, "corner_hz": 4e5, "bias_A": bias} for name, bias in figures})
    assert "largest 3.00 pA/rtHz at ff -40 C" in stack_stage._vcas_lines(chosen)[1]


def test_vcas_capacitor_counts_as_transistors_and_shows(stack):
    fingers = stack.vcas_filter.capacitor.fingers
    bare = dataclasses.replace(stack, vcas_filter=None)
    assert stack.transistors() == bare.transistors() + fingers
    data = stack.to_json()["vcas_filter"]
    assert data["capacitor"]["fingers"] == fingers
    assert data["resistor"]["squares"] == stack.vcas_filter.resistor.squares
    assert set(data["points"]) == set(stack.vcas)
    lines = [line for line in stack.lines() if line.startswith("stack vcas filter")]
    assert len(lines) == 2 and f"{fingers} x 7 um / 8 um" in lines[0] and "reference cascode stays" in lines[0]


def test_first_cut_noise_budget_passes(spec, tables, stack):
    lines = []
    noise = noise_stage.budget(spec, tables, first_cut(spec), stack, log=lines.append)
    assert noise.worst[1] <= spec.limits.noise
    for point, parts in noise.parts.items():
        assert parts["bias"] == pytest.approx(stack.vcas_filter.points[point]["bias_A"], rel=1e-6)


def test_a_bias_share_that_no_capacitor_meets_fails(spec, tables, stack, monkeypatch):
    monkeypatch.setattr(stack_stage, "BIAS_SHARE", 0.2)
    with pytest.raises(SizingError, match=r"cascode bias stays at .+ at \w+ -?\d+ C with a vcas capacitor of 400 "
                                          r"fingers and a time constant of 30 us"):
        stack_stage.size_vcas_filter(spec, tables, first_cut(spec), stack)


# MARGIN

def test_a_margin_just_above_the_least_fails_and_just_below_passes(stack):
    worst = stack.least
    assert check(stack.margins, worst.margin - 0.001) is worst
    with pytest.raises(SizingError) as error:
        check(stack.margins, worst.margin + 0.001)
    message = str(error.value)
    assert f"{worst.device} of {worst.place} at {worst.point}" in message and "below the margin" in message


def test_a_spec_whose_margin_cannot_be_kept_fails(spec, tables):
    tight = dataclasses.replace(spec, margin=0.2)
    with pytest.raises(SizingError, match=r"stack headroom: .+ of .+ at \w+ -?\d+ C: .+ below the margin of 200 mV"):
        size_stack(tight, tables, first_cut(spec))


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_smallest_in_either_order(order):
    rows = [Margin("tt 27 C", "source 3", "cascode", 0.50, 0.30), Margin("ss 125 C", "reference", "unit", 0.20, 0.12)]
    rows = rows[::order]
    assert least(rows).point == "ss 125 C"
    with pytest.raises(SizingError, match="unit of reference at ss 125 C"):
        check(rows, 0.1)
    assert check(rows, 0.05).margin == pytest.approx(0.08)


def test_no_row_is_an_error():
    with pytest.raises(SizingError, match="no margin"):
        least([])


# INPUTS

def broken(spec, change):
    array = first_cut(spec)
    change(array)
    return array


@pytest.mark.parametrize("change, message", [
    (lambda array: array.sources[3].currents.pop(POINT), f"source 3 has no current at {POINT}"),
    (lambda array: array.sources[3].currents.update({POINT: math.nan}), f"source 3 has no current at {POINT}"),
    (lambda array: array.sources[5].currents.update({POINT: "1e-6"}), f"source 5 has no current at {POINT}"),
    (lambda array: array.sources[2].currents.update({POINT: -1e-6}), f"source 2 has no current at {POINT}"),
    (lambda array: array.unit_currents.pop(POINT), f"no unit current at {POINT}"),
    (lambda array: array.reference.clear(), "reference group"),
    (lambda array: setattr(array.sources[4], "cells", 0), "source 4 has 0 devices"),
    (lambda array: array.sources.clear(), "no source"),
])
def test_garbled_inputs_fail(spec, tables, change, message):
    with pytest.raises(SizingError, match=message):
        size_stack(spec, tables, broken(spec, change))


def test_tables_without_the_body_sweep_fail(spec, tables):
    plain = copy.copy(tables)
    plain.stack = copy.copy(tables.stack)
    plain.stack.body = None
    with pytest.raises(SizingError, match="holds no body tables"):
        size_stack(spec, plain, first_cut(spec))


def test_a_spec_without_the_nominal_point_fails(spec, tables):
    hot = dataclasses.replace(spec, points=[point for point in spec.points if point.temp != 27])
    with pytest.raises(SizingError, match="no tt 27 C"):
        size_stack(hot, tables, first_cut(spec))


# SECOND SIMULATION

def instance(kit, name, drain, gate, source, bulk, fet, count=None):
    device = kit.device(fet.device)
    return (f"{name} {drain} {gate} {source} {bulk} {device.subckt} w={fet.width / fet.fingers:g} "
            f"l={fet.length:g} m={fet.fingers if count is None else count}")


def slice_deck(spec, tables, kit, stack, array):
    """The largest source's slice with the reference and bias branches, outputs held at the lowest swing."""
    point = point_named(spec, POINT)
    source = array.sources[-1]
    kind = next(kind for kind in stack.slices if source.index in kind.sources)
    unit = Fet(spec.device, source.m * array.unit.width, array.unit.length)
    drain = stack.nodes[POINT][source.index]["drain"]
    gate = tables.source.op(point.process, point.temp, unit.width, unit.length, drain,
                            current=source.currents[POINT] / source.cells).vgs
    output = stack.output[POINT]
    bias = stack.bias
    lines = [f"* slice of source {source.index} at {POINT}",
             f'.lib "{kit.library}" {point.process}',
             f".temp {point.temp:g}",
             f"vdd vdd 0 {point.vdd:g}",
             f"voutp outp 0 {output:.6f}",
             f"voutn outn 0 {output:.6f}",
             f"vgate g 0 {gate:.6f}",
             "vbit bit 0 0",
             f"vbitn bitn 0 {point.vdd:g}",
             f"iref vdd iref {spec.reference_current:g}",
             instance(kit, "xunit", "d", "g", "0", "0", unit, source.cells),
             instance(kit, "xcas", "tail", "vcas", "d", "0", kind.cascode),
             instance(kit, "xswp", "outp", "gp", "tail", "0", kind.switch),
             instance(kit, "xswn", "outn", "gn", "tail", "0", kind.switch),
             instance(kit, "xdpn", "gp", "bit", "0", "0", kind.driver_n),
             instance(kit, "xdpp", "gp", "bit", "vdd", "vdd", kind.driver_p),
             instance(kit, "xdnn", "gn", "bitn", "0", "0", kind.driver_n),
             instance(kit, "xdnp", "gn", "bitn", "vdd", "vdd", kind.driver_p),
             instance(kit, "xrc", "iref", "vcas", "dref", "0", stack.reference_cascode),
             instance(kit, "xr1", "dref", "iref", "0", "0", Fet(spec.device, array.unit.width, array.unit.length),
                      array.reference[1]),
             instance(kit, "xr8", "dref", "iref", "0", "0", Fet(spec.device, 8 * array.unit.width, array.unit.length),
                      array.reference[8]),
             instance(kit, "xbm", "pg", "iref", "0", "0", bias.mirror, bias.mirror_count),
             instance(kit, "xpd", "pg", "pg", "vdd", "vdd", bias.pmos_diode),
             instance(kit, "xpm", "vcas", "pg", "vdd", "vdd", bias.pmos_mirror),
             instance(kit, "xnd", "vcas", "vcas", "0", "0", bias.diode)]
    place = f"source {source.index}"
    places = {"xunit": (place, "cell of 8 units"), "xcas": (place, "cascode"),
              "xswp": (place, "switch"), "xrc": ("reference", "reference cascode"),
              "xr1": ("reference", "reference unit"), "xr8": ("reference", "reference cell of 8 units"),
              "xbm": ("bias", "mirror"), "xpd": ("bias", "pfet diode"), "xpm": ("bias", "pfet mirror"),
              "xnd": ("bias", "vcas diode")}
    vectors = []
    for name in places:
        device = kit.device(spec.driver_device if name in ("xpd", "xpm") else spec.stack_device)
        vectors += [f"@m.{name}.{device.instance}[vds]", f"@m.{name}.{device.instance}[vdsat]"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors), "op",
              "wrdata op.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), places, vectors


def body_deck(spec, kit, vgs_body, vgs_plain):
    """One stack finger with its source at BODY_VSB, once at the gate the body tables give and once at the one
    the plain tables give."""
    point = point_named(spec, POINT)
    device = kit.device(BODY_FET.device)
    vectors = [f"@m.{name}.{device.instance}[{quantity}]" for name in ("xbody", "xplain")
               for quantity in ("id", "vdsat", "vth")]
    lines = [f"* {BODY_FET.device} at VSB = {BODY_VSB:g} V, {POINT}",
             f'.lib "{kit.library}" {point.process}',
             f".temp {point.temp:g}",
             f"vs s 0 {BODY_VSB:g}",
             f"vd d 0 {BODY_VSB + BODY_VDS:g}",
             f"vgb gb 0 {BODY_VSB + vgs_body:.6f}",
             f"vgp gp 0 {BODY_VSB + vgs_plain:.6f}",
             instance(kit, "xbody", "d", "gb", "s", "0", BODY_FET),
             instance(kit, "xplain", "d", "gp", "s", "0", BODY_FET),
             ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors), "op",
             "wrdata op.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), vectors


@pytest.fixture(scope="module")
def simulations(spec, tables, stack, tmp_path_factory):
    kit = Kit(spec.kit)
    point = point_named(spec, POINT)
    slice_text, places, slice_vectors = slice_deck(spec, tables, kit, stack, first_cut(spec))
    lookup = dict(corner=point.process, temp=point.temp, width=BODY_FET.width, length=BODY_FET.length,
                  vds=BODY_VDS, current=BODY_CURRENT)
    body_point = tables.stack.op(**lookup, vsb=BODY_VSB)
    plain_point = tables.stack.op(**lookup)
    body_text, body_vectors = body_deck(spec, kit, body_point.vgs, plain_point.vgs)
    folder = tmp_path_factory.mktemp("stack")

    def run(name, deck, vectors):
        spice.run(folder / name, deck, 1, name)
        return spice.read_table(folder / name / "op.txt", vectors, 1)[0, 1:]

    with ThreadPoolExecutor(max_workers=2) as pool:
        slice_run = pool.submit(run, "slice", slice_text, slice_vectors)
        body_run = pool.submit(run, "body", body_text, body_vectors)
        slice_values, body_values = slice_run.result(), body_run.result()
    simulated = {places[name]: abs(slice_values[2 * index]) - abs(slice_values[2 * index + 1])
                 for index, name in enumerate(places)}
    return simulated, body_point, body_values


def disagreements(predicted, simulated):
    return [place for place, margin in simulated.items() if abs(predicted[place] - margin) > TOLERANCE]


def test_second_simulation_agrees_with_the_predicted_margins(stack, simulations):
    simulated = simulations[0]
    predicted = {(row.place, row.device): row.margin for row in stack.margins if row.point == POINT}
    assert set(simulated) <= set(predicted)
    assert not disagreements(predicted, simulated), {
        place: (round(predicted[place], 4), round(margin, 4)) for place, margin in simulated.items()}


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_second_simulation_rejects_a_scaled_prediction(stack, simulations, factor):
    simulated = simulations[0]
    scaled = {(row.place, row.device): factor * row.margin for row in stack.margins if row.point == POINT}
    assert disagreements(scaled, simulated)


def test_body_lookup_matches_a_direct_operating_point(simulations):
    _, body_point, values = simulations
    current, vdsat, vth, plain_current = values[0], values[1], values[2], values[3]
    assert BODY_CURRENT_BAND[0] < current / BODY_CURRENT < BODY_CURRENT_BAND[1]
    assert vdsat == pytest.approx(body_point.vdsat, abs=BODY_VOLTAGE_BAND)
    assert vth == pytest.approx(body_point.vth, abs=BODY_VOLTAGE_BAND)
    # the plain tables' gate, with the body effect left out, misses the current by far more than the band
    assert plain_current / BODY_CURRENT < BODY_CURRENT_BAND[0] / 2


# COMMITTED DESIGN

@pytest.fixture(scope="module")
def committed(spec, tables, tmp_path_factory):
    """The stack sized again from the committed array, which must give the committed slices, and its slice
    simulated at ss 125 C."""
    sizes = read_sizes(SIZES)
    stack = size_stack(spec, tables, sizes.array)
    assert stack.slices == sizes.slices
    # the file's figures are rounded to four digits, which may move the least capacitor by one finger
    assert abs(stack.vcas_filter.capacitor.fingers - sizes.vcas_filter.capacitor.fingers) <= 1
    text, places, vectors = slice_deck(spec, tables, Kit(spec.kit), stack, sizes.array)
    folder = tmp_path_factory.mktemp("committed_slice")
    spice.run(folder, text, 1, "slice")
    values = spice.read_table(folder / "op.txt", vectors, 1)[0, 1:]
    simulated = {places[name]: abs(values[2 * index]) - abs(values[2 * index + 1]) for index, name in enumerate(places)}
    return stack, simulated


def test_committed_slice_agrees_with_the_predicted_margins(committed):
    stack, simulated = committed
    predicted = {(row.place, row.device): row.margin for row in stack.margins if row.point == POINT}
    assert set(simulated) <= set(predicted)
    assert not disagreements(predicted, simulated), {
        place: (round(predicted[place], 4), round(margin, 4)) for place, margin in simulated.items()}


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_committed_slice_rejects_a_scaled_prediction(committed, factor):
    stack, simulated = committed
    scaled = {(row.place, row.device): factor * row.margin for row in stack.margins if row.point == POINT}
    assert disagreements(scaled, simulated)
