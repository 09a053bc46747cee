import copy
import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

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
# The first-cut slice, the committed design's slice and the body check all sit at ss 125 C, so one deck, with
# each part's nodes and devices under a prefix of its own, loads the kit once for all three.

def instance(kit, name, drain, gate, source, bulk, fet, count=None):
    device = kit.device(fet.device)
    return (f"{name} {drain} {gate} {source} {bulk} {device.subckt} w={fet.width / fet.fingers:g} "
            f"l={fet.length:g} m={fet.fingers if count is None else count}")


def slice_lines(spec, tables, kit, stack, array, prefix):
    """The largest source's slice with the reference and bias branches, outputs held at the lowest swing; every
    node and device named under prefix. Returns the lines, the place of each device by its probe, and the
    vectors."""
    point = point_named(spec, POINT)
    source = array.sources[-1]
    kind = next(kind for kind in stack.slices if source.index in kind.sources)
    unit = Fet(spec.device, source.m * array.unit.width, array.unit.length)
    drain = stack.nodes[POINT][source.index]["drain"]
    gate = tables.source.op(point.process, point.temp, unit.width, unit.length, drain,
                            current=source.currents[POINT] / source.cells).vgs
    output = stack.output[POINT]
    bias = stack.bias

    def node(name):
        return "0" if name == "0" else f"{prefix}{name}"

    def part(name, drain, gate, source, bulk, fet, count=None):
        return instance(kit, f"x{prefix}{name}", node(drain), node(gate), node(source), node(bulk), fet, count)

    lines = [f"* slice of source {source.index} ({prefix})",
             f"v{prefix}dd {node('vdd')} 0 {point.vdd:g}",
             f"v{prefix}outp {node('outp')} 0 {output:.6f}",
             f"v{prefix}outn {node('outn')} 0 {output:.6f}",
             f"v{prefix}gate {node('g')} 0 {gate:.6f}",
             f"v{prefix}bit {node('bit')} 0 0",
             f"v{prefix}bitn {node('bitn')} 0 {point.vdd:g}",
             f"i{prefix}ref {node('vdd')} {node('iref')} {spec.reference_current:g}",
             part("unit", "d", "g", "0", "0", unit, source.cells),
             part("cas", "tail", "vcas", "d", "0", kind.cascode),
             part("swp", "outp", "gp", "tail", "0", kind.switch),
             part("swn", "outn", "gn", "tail", "0", kind.switch),
             part("dpn", "gp", "bit", "0", "0", kind.driver_n),
             part("dpp", "gp", "bit", "vdd", "vdd", kind.driver_p),
             part("dnn", "gn", "bitn", "0", "0", kind.driver_n),
             part("dnp", "gn", "bitn", "vdd", "vdd", kind.driver_p),
             part("rc", "iref", "vcas", "dref", "0", stack.reference_cascode),
             part("r1", "dref", "iref", "0", "0", Fet(spec.device, array.unit.width, array.unit.length),
                  array.reference[1]),
             part("r8", "dref", "iref", "0", "0", Fet(spec.device, 8 * array.unit.width, array.unit.length),
                  array.reference[8]),
             part("bm", "pg", "iref", "0", "0", bias.mirror, bias.mirror_count),
             part("pd", "pg", "pg", "vdd", "vdd", bias.pmos_diode),
             part("pm", "vcas", "pg", "vdd", "vdd", bias.pmos_mirror),
             part("nd", "vcas", "vcas", "0", "0", bias.diode)]
    place = f"source {source.index}"
    names = {"unit": (place, "cell of 8 units"), "cas": (place, "cascode"), "swp": (place, "switch"),
             "rc": ("reference", "reference cascode"), "r1": ("reference", "reference unit"),
             "r8": ("reference", "reference cell of 8 units"), "bm": ("bias", "mirror"),
             "pd": ("bias", "pfet diode"), "pm": ("bias", "pfet mirror"), "nd": ("bias", "vcas diode")}
    places, vectors = {}, []
    for short, where in names.items():
        device = kit.device(spec.driver_device if short in ("pd", "pm") else spec.stack_device)
        probe = f"@m.x{prefix}{short}.{device.instance}"
        places[probe] = where
        vectors += [f"{probe}[vds]", f"{probe}[vdsat]"]
    return lines, places, vectors


def body_lines(kit, vgs_body, vgs_plain):
    """One stack finger with its source at BODY_VSB, once at the gate the body tables give and once at the one
    the plain tables give."""
    device = kit.device(BODY_FET.device)
    vectors = [f"@m.{name}.{device.instance}[{quantity}]" for name in ("xbody", "xplain")
               for quantity in ("id", "vdsat", "vth")]
    lines = [f"* {BODY_FET.device} at VSB = {BODY_VSB:g} V",
             f"vbs bs 0 {BODY_VSB:g}",
             f"vbd bd 0 {BODY_VSB + BODY_VDS:g}",
             f"vgb gb 0 {BODY_VSB + vgs_body:.6f}",
             f"vgp gp 0 {BODY_VSB + vgs_plain:.6f}",
             instance(kit, "xbody", "bd", "gb", "bs", "0", BODY_FET),
             instance(kit, "xplain", "bd", "gp", "bs", "0", BODY_FET)]
    return lines, vectors


@pytest.fixture(scope="module")
def simulations(spec, tables, stack, tmp_path_factory):
    """Margins of the first-cut slice and of the committed slice, the committed stack sized again from
    design/dac10/sizes.json (which must give the committed slices), and the body check, from one operating
    point."""
    kit = Kit(spec.kit)
    point = point_named(spec, POINT)
    sizes = read_sizes(SIZES)
    committed = size_stack(spec, tables, sizes.array)
    assert committed.slices == sizes.slices
    first_lines, first_places, first_vectors = slice_lines(spec, tables, kit, stack, first_cut(spec), "a")
    committed_lines, committed_places, committed_vectors = slice_lines(spec, tables, kit, committed, sizes.array,
                                                                       "c")
    lookup = dict(corner=point.process, temp=point.temp, width=BODY_FET.width, length=BODY_FET.length,
                  vds=BODY_VDS, current=BODY_CURRENT)
    body_point = tables.stack.op(**lookup, vsb=BODY_VSB)
    plain_point = tables.stack.op(**lookup)
    lines_of_body, body_vectors = body_lines(kit, body_point.vgs, plain_point.vgs)
    vectors = first_vectors + committed_vectors + body_vectors
    deck = "\n".join([f"* stack second simulation at {POINT}", f'.lib "{kit.library}" {point.process}',
                      f".temp {point.temp:g}", *first_lines, *committed_lines, *lines_of_body,
                      ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors), "op",
                      "wrdata op.txt " + " ".join(vectors), ".endc", ".end", ""])
    folder = tmp_path_factory.mktemp("stack")
    spice.run(folder, deck, 1, "stack")
    values = dict(zip(vectors, spice.read_table(folder / "op.txt", vectors, 1)[0, 1:]))

    def margins(places):
        return {where: abs(values[f"{probe}[vds]"]) - abs(values[f"{probe}[vdsat]"]) for probe, where in places.items()}

    body_values = [values[vector] for vector in body_vectors]
    return SimpleNamespace(first=margins(first_places), committed=margins(committed_places),
                           committed_stack=committed, body_point=body_point, body_values=body_values)


def disagreements(predicted, simulated):
    return [place for place, margin in simulated.items() if abs(predicted[place] - margin) > TOLERANCE]


def predicted(stack, factor=1.0):
    return {(row.place, row.device): factor * row.margin for row in stack.margins if row.point == POINT}


def test_second_simulation_agrees_with_the_predicted_margins(stack, simulations):
    simulated = simulations.first
    assert set(simulated) <= set(predicted(stack))
    assert not disagreements(predicted(stack), simulated), {
        place: (round(predicted(stack)[place], 4), round(margin, 4)) for place, margin in simulated.items()}


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_second_simulation_rejects_a_scaled_prediction(stack, simulations, factor):
    assert disagreements(predicted(stack, factor), simulations.first)


def test_body_lookup_matches_a_direct_operating_point(simulations):
    body_point, values = simulations.body_point, simulations.body_values
    current, vdsat, vth, plain_current = values[0], values[1], values[2], values[3]
    assert BODY_CURRENT_BAND[0] < current / BODY_CURRENT < BODY_CURRENT_BAND[1]
    assert vdsat == pytest.approx(body_point.vdsat, abs=BODY_VOLTAGE_BAND)
    assert vth == pytest.approx(body_point.vth, abs=BODY_VOLTAGE_BAND)
    # the plain tables' gate, with the body effect left out, misses the current by far more than the band
    assert plain_current / BODY_CURRENT < BODY_CURRENT_BAND[0] / 2


# COMMITTED DESIGN

def test_committed_slice_agrees_with_the_predicted_margins(simulations):
    stack, simulated = simulations.committed_stack, simulations.committed
    assert set(simulated) <= set(predicted(stack))
    assert not disagreements(predicted(stack), simulated), {
        place: (round(predicted(stack)[place], 4), round(margin, 4)) for place, margin in simulated.items()}


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_committed_slice_rejects_a_scaled_prediction(simulations, factor):
    assert disagreements(predicted(simulations.committed_stack, factor), simulations.committed)
