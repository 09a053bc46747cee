import copy
import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from witradix.lut import spice
from witradix.lut.kit import Kit
from witradix.lut.table import Lut
from witradix.size import noise as noise_stage
from witradix.size import spec as spec_reader
from witradix.size.design import Array, Fet, SizingError, SliceType, Source, Unit, read_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIRST_CUT = CASES / "size_noise_first_cut.json"
SIZES = ROOT / "design" / "dac10" / "sizes.json"
TYPICAL = "tt 27 C"

# The prediction reads the kit's figures back from the tables, and interpolation in current, VGS and W leaves a
# few percent, far from a factor of 2 either way.
BANDS = {"array": (0.95, 1.05), "gate_line": (0.95, 1.05), "total": (0.95, 1.05)}
TIGHT = 4e-12                # A/rtHz, a gate-line share that the longest resistor alone cannot meet


# INPUTS

def quiet(text):
    pass


@pytest.fixture(scope="module")
def spec():
    return spec_reader.read(ROOT / "spec" / "dac10.toml", root=ROOT)


@pytest.fixture(scope="module")
def tables(spec):
    return load_tables(spec.tables, spec.device)


def load_tables(folder, device):
    path = Path(folder) / f"{device}.npz"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make lut to build the lookup tables")
    table = Lut.read(path)
    if table.body is None:
        pytest.fail(f"{path} has no body tables; run make lut to build the lookup tables again")
    return SimpleNamespace(source=table, stack=table, driver=None)


def first_cut(spec, case=FIRST_CUT):
    data = json.loads(case.read_text())
    reference = {int(m): count for m, count in data["reference"].items()}
    unit_current = data["reference_current"] / sum(m * count for m, count in reference.items())
    unit = Unit(data["unit"]["width_um"], data["unit"]["length_um"], unit_current)
    sources = []
    for index, source in enumerate(data["sources"]):
        cells = source["units"] // source["m"]
        assert cells * source["m"] == source["units"], f"{case}: source {index} is not whole cells"
        sources.append(Source(index, source["m"], cells,
                              {point.name: source["units"] * unit_current for point in spec.points}))
    array = Array(unit, sources, reference, {point.name: unit_current for point in spec.points}, data["unit_drain"])

    stand_in = data["stack"]
    device = spec.stack_device
    kind = SliceType("all", [source.index for source in sources],
                     cascode=Fet(device, *(stand_in["cascode"][name] for name in ("width_um", "length_um", "fingers"))),
                     switch=Fet(device, *(stand_in["switch"][name] for name in ("width_um", "length_um", "fingers"))),
                     driver_n=Fet(device, 1.0, 0.15), driver_p=Fet(spec.driver_device, 2.0, 0.15))
    nodes = {point.name: {source.index: {"drain": stand_in["drain"], "tail": stand_in["tail"]} for source in sources}
             for point in spec.points}
    stack = SimpleNamespace(slices=[kind], nodes=nodes, vcas={point.name: stand_in["vcas"] for point in spec.points})
    return array, stack


def committed():
    """The committed design, its currents and node voltages as the sizing wrote them."""
    sizes = read_sizes(SIZES)
    stack = SimpleNamespace(slices=sizes.slices, nodes=sizes.nodes, vcas=sizes.vcas)
    return (sizes.array, stack), sizes.data["noise"]


@pytest.fixture(scope="module")
def design(spec):
    return first_cut(spec)


@pytest.fixture(scope="module")
def committed_result(spec, tables):
    design, written = committed()
    noise = noise_stage.budget(spec, tables, *design, log=quiet)
    assert noise.filter.squares == pytest.approx(written["filter"]["squares"])
    return design, noise


@pytest.fixture(scope="module")
def result(spec, tables, design):
    lines = []
    noise = noise_stage.budget(spec, tables, *design, log=lines.append)
    print("\n".join(lines + noise.lines()))
    return noise


@pytest.fixture(scope="module")
def capacitor_result(spec, tables, design):
    return noise_stage.budget(with_share(spec, TIGHT), tables, *design, log=quiet)


def with_limit(spec, limit):
    return dataclasses.replace(spec, limits=dataclasses.replace(spec.limits, noise=limit))


def with_share(spec, gate_line):
    return dataclasses.replace(spec, noise_budget={**spec.noise_budget, "gate_line": gate_line})


# FIRST CUT

def test_first_cut_budget(spec, result):
    assert set(result.rows) == {point.name for point in spec.points}
    for point, row in result.rows.items():
        assert all(row[name] > 0 for name in noise_stage.CONTRIBUTORS), point
        assert row["total"] == pytest.approx(math.sqrt(sum(row[name] ** 2 for name in noise_stage.CONTRIBUTORS)))
        assert row["total"] <= spec.limits.noise
    name, total = result.worst
    assert total == max(row["total"] for row in result.rows.values())
    assert result.rows[name]["total"] == total
    assert result.capacitor is None
    assert result.filter.device.endswith("_0p35")
    assert result.filter.length == pytest.approx(result.filter.squares * result.filter.width)
    assert 1e5 < result.filter.ohms < noise_stage.MOST_OHMS
    lines = result.lines()
    assert name in lines[0] and len(lines) == 9


def test_json_is_rounded_and_stable(result):
    first = json.dumps(result.to_json(), sort_keys=True)
    assert first == json.dumps(result.to_json(), sort_keys=True)

    def numbers(value):
        if isinstance(value, dict):
            for item in value.values():
                yield from numbers(item)
        elif isinstance(value, float):
            yield value

    for value in numbers(json.loads(first)):
        assert value == float(f"{value:.4g}")


def test_filter_is_the_smallest_that_meets_the_share(spec, tables, design, result):
    target = noise_stage.MARGIN * spec.noise_budget["gate_line"]
    assert all(row["gate_line"] <= target for row in result.rows.values())

    array, stack = design
    context = noise_stage._setup(spec, tables)
    shorter = result.filter.length - result.filter.width
    worst = 0.0
    for point in spec.points:
        figures = noise_stage._bias(spec, tables, array, stack, point, context)
        ohms = context.resistor.ohms(result.filter.width, shorter, figures.corner, point.temp)
        worst = max(worst, figures.gate(ohms, figures.line_capacitance)[0])
    assert worst > target


# LIMITS

def test_total_just_over_the_limit_fails_naming_the_point(spec, tables, design, result):
    name, total = result.worst
    with pytest.raises(SizingError, match=f"at {name}, over the noise row"):
        noise_stage.budget(with_limit(spec, total * 0.999), tables, *design, log=quiet)


def test_total_just_under_the_limit_passes(spec, tables, design, result):
    noise = noise_stage.budget(with_limit(spec, result.worst[1] * 1.001), tables, *design, log=quiet)
    assert noise.worst == result.worst


def test_contributor_over_its_share_is_printed(spec, tables, design, result):
    name, _ = result.worst
    array_share = result.rows[name]["array"] * 0.99
    lines = []
    noise_stage.budget(dataclasses.replace(spec, noise_budget={**spec.noise_budget, "array": array_share}),
                       tables, *design, log=lines.append)
    assert any(line.startswith("noise: array is") and name in line for line in lines)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_largest_total_in_either_order(order):
    totals = {"a": 2e-11, "b": 3e-11}
    rows = {name: {"total": totals[name]} for name in order}
    assert noise_stage.worst(rows) == ("b", 3e-11)


def test_worst_refuses_a_row_without_total():
    with pytest.raises(SizingError, match="no finite total"):
        noise_stage.worst({"a": {"total": 1e-11}, "b": {"array": 1e-11}})
    with pytest.raises(SizingError, match="no point"):
        noise_stage.worst({})


# CAPACITOR

def test_capacitor_is_added_when_the_resistor_is_not_enough(capacitor_result):
    noise = capacitor_result
    assert noise.capacitor is not None and noise.capacitor.fingers >= 1
    assert noise.filter.ohms <= noise_stage.MOST_OHMS
    assert all(row["gate_line"] <= noise_stage.MARGIN * TIGHT for row in noise.rows.values())


def test_unreachable_gate_line_share_fails(spec, tables, design):
    with pytest.raises(SizingError, match="MOS capacitor of 400 fingers"):
        noise_stage.budget(with_share(spec, 0.5e-12), tables, *design, log=quiet)


# GARBLED INPUTS

def test_source_without_current_fails(spec, tables):
    array, stack = first_cut(spec)
    del array.sources[5].currents["ss 125 C"]
    with pytest.raises(SizingError, match="source 5 has no current at ss 125 C"):
        noise_stage.budget(spec, tables, array, stack, log=quiet)


def test_garbled_unit_current_fails(spec, tables):
    array, stack = first_cut(spec)
    array.unit_currents["ff -40 C"] = float("nan")
    with pytest.raises(SizingError, match="no unit current at ff -40 C"):
        noise_stage.budget(spec, tables, array, stack, log=quiet)


def test_unit_current_that_misses_the_reference_fails(spec, tables):
    array, stack = first_cut(spec)
    array.unit_currents["tt 27 C"] *= 2
    with pytest.raises(SizingError, match="reference group carries"):
        noise_stage.budget(spec, tables, array, stack, log=quiet)


def test_missing_node_voltages_fail(spec, tables):
    array, stack = first_cut(spec)
    del stack.nodes["tt 125 C"][12]
    with pytest.raises(SizingError, match="no drain and tail voltage of source 12 at tt 125 C"):
        noise_stage.budget(spec, tables, array, stack, log=quiet)


def test_tail_below_the_drain_fails(spec, tables):
    array, stack = first_cut(spec)
    stack.nodes["ss -40 C"][3] = {"drain": 0.7, "tail": 0.3}
    with pytest.raises(SizingError, match="source 3 at ss -40 C"):
        noise_stage.budget(spec, tables, array, stack, log=quiet)


def test_source_without_slice_fails(spec, tables):
    array, stack = first_cut(spec)
    stack.slices[0].sources.remove(7)
    with pytest.raises(SizingError, match="not each of"):
        noise_stage.budget(spec, tables, array, stack, log=quiet)


def test_table_without_noise_at_the_bias_fails(spec, tables, design):
    cut = copy.copy(tables.source)
    keep = cut.noise_vgs >= 0.6
    cut.noise_vgs = cut.noise_vgs[keep]
    cut.noise = cut.noise[..., keep]
    with pytest.raises(SizingError, match="outside the noise grid"):
        noise_stage.budget(spec, SimpleNamespace(source=cut, stack=tables.stack), *design, log=quiet)


def test_table_at_another_frequency_fails(spec, tables, design):
    other = copy.copy(tables.source)
    other.frequency = 1e4
    with pytest.raises(SizingError, match="not 1e\\+06 Hz"):
        noise_stage.budget(spec, SimpleNamespace(source=tables.source, stack=other), *design, log=quiet)


def test_unknown_kit_fails(spec, tables, design):
    with pytest.raises(SizingError, match="nokit"):
        noise_stage.budget(dataclasses.replace(spec, kit="nokit"), tables, *design, log=quiet)


def test_missing_tables_fail_with_the_make_target(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make lut"):
        load_tables(tmp_path, "nfet_01v8")


# FILTER BY HAND

def test_resistor_and_corner_by_hand(spec, tables, design, result):
    # sky130_fd_pr__res_high_po at tt: 325 ohm/sq body on an effective width of 0.35 - 0.001 - 0.0672 x 0.34 um
    # and a length 0.247 um longer than drawn, tc1 0.514e-3 and tc2 0.122e-5 from 30 C, and a head of
    # 345.8312 ohm/sq over 0.1558 um more than that width
    width = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    rise = 27 - 30
    body = 325.0 * (result.filter.length + 0.247) / width * (1 + 0.514e-3 * rise + 0.122e-5 * rise ** 2)
    head = 345.8312 / (width + 0.1558)
    assert result.filter.width == 0.35
    assert result.filter.ohms == pytest.approx(body + head, rel=1e-6)
    assert result.points[TYPICAL]["ohms"] == pytest.approx(body + head, rel=1e-6)

    # gate capacitance as one unit's times every source unit, the 56 um devices taken as 8 units; a unit has the
    # table's intrinsic cgg and the kit's cgso and cgdo of 2.449068e-10 F/m at tt along its 7 um
    array, _ = design
    point = next(point for point in spec.points if point.name == TYPICAL)
    unit = tables.source.op(point.process, point.temp, 7.0, 0.5, array.unit_drain, current=array.unit.current)
    capacitance = (unit.cgg + 2 * 2.449068e-10 * 7e-6) * array.units()
    assert result.points[TYPICAL]["gate_capacitance_f"] == pytest.approx(capacitance, rel=0.05)
    corner = 1 / (2 * math.pi * (body + head) * capacitance)
    assert result.points[TYPICAL]["corner_hz"] == pytest.approx(corner, rel=0.05)
    assert result.points[TYPICAL]["time_constant_s"] == pytest.approx(1 / (2 * math.pi * corner), rel=0.05)


# SECOND SIMULATION

def deck(kit, spec, array, noise, point):
    """Sources with their drains on one ideal source, the diode group on an ideal cascode, the filter."""
    unit = array.unit
    device = "sky130_fd_pr__nfet_01v8"
    lines = [f"* dac10 sources, reference group and gate-line filter at {point.name}",
             f'.lib "{kit.library}" {point.process}', f".temp {point.temp:g}", ".option klu",
             f"iref 0 iref dc {spec.reference_current:g} ac 1",
             # the diode group's drain is held at the unit drain and its current taken from iref by a CCCS
             f"vhold dref 0 dc {array.unit_drain:g}",
             "fcascode iref 0 vhold -1"]
    for m, count in array.reference.items():
        lines.append(f"xref{m} dref iref 0 0 {device} w={m * unit.width:g} l={unit.length:g} m={count}")
    lines.append(f"xfilter iref vg 0 {noise.filter.device} l={noise.filter.length:g}")
    if noise.capacitor is not None:
        capacitor = noise.capacitor
        lines.append(f"xcap 0 vg 0 0 {device} w={capacitor.width / capacitor.fingers:g} l={capacitor.length:g} "
                     f"m={capacitor.fingers}")
    for source in array.sources:
        lines.append(f"xs{source.index} drains vg 0 0 {device} w={source.m * unit.width:g} l={unit.length:g} "
                     f"m={source.cells}")
    lines += [f"vdrains drains 0 dc {array.unit_drain:g}", "hout out 0 vdrains 1",
              "vprobe probe 0 dc 0.1", f"xprobe probe 0 0 {noise.filter.device} l={noise.filter.length:g}"]

    sources = [f"onoise.m.xs{source.index}.m{device}" for source in array.sources]
    line = [f"onoise.m.xref{m}.m{device}" for m in array.reference] + \
           ["onoise_r.xfilter.x0.rhead", "onoise_r.xfilter.x0.rbody"]
    if noise.capacitor is not None:
        line.append(f"onoise.m.xcap.m{device}")
    names = ["onoise_spectrum", *sources, *line]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "wrdata op.txt v(iref) v(vg) i(vprobe)",
              # ngspice refuses .noise with KLU, so the noise analysis switches to Sparse
              "option sparse", "noise v(out) iref dec 1 1e6 1e6 1", "setplot noise1",
              "wrdata noise.txt " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), sources, line, names


def agreement(simulated, predicted):
    ratios = {name: predicted[name] / simulated[name] for name in BANDS}
    return ratios, [name for name, (low, high) in BANDS.items() if not low < ratios[name] < high]


@pytest.fixture(scope="module", params=["resistor", "capacitor", "committed"])
def second(request, spec, tables, design, tmp_path_factory):
    array, _ = design
    if request.param == "committed":
        (array, _), result = request.getfixturevalue("committed_result")
    else:
        result = request.getfixturevalue("result" if request.param == "resistor" else "capacitor_result")
    point = next(point for point in spec.points if point.name == TYPICAL)
    kit = Kit(spec.kit)
    text, sources, line, names = deck(kit, spec, array, result, point)
    folder = tmp_path_factory.mktemp("noise_second")
    spice.run(folder, text, name="noise")
    values = dict(zip(names, spice.read_table(folder / "noise.txt", names, 1)[0, 1:]))
    op = spice.read_table(folder / "op.txt", ["v(iref)", "v(vg)", "i(vprobe)"], 1)[0, 1:]
    simulated = {"array": math.sqrt(sum(values[name] ** 2 for name in sources)),
                 "gate_line": math.sqrt(sum(values[name] ** 2 for name in line)),
                 "total": values["onoise_spectrum"]}
    predicted = noise_stage.held(spec, tables, array, result, point)
    predicted["total"] = math.hypot(predicted["array"], predicted["gate_line"])
    ratios, failed = agreement(simulated, predicted)
    print(f"\nsecond simulation with the {request.param} at {TYPICAL}: " + ", ".join(
        f"{name} {simulated[name] * 1e12:.3f} simulated, {predicted[name] * 1e12:.3f} predicted pA/rtHz "
        f"(ratio {ratios[name]:.4f})" for name in BANDS))
    return SimpleNamespace(simulated=simulated, predicted=predicted, ratios=ratios, failed=failed, op=op,
                           result=result)


def test_second_simulation_agrees(second):
    assert second.failed == [], f"outside the bands: {second.ratios}"
    # every contributor is named: the parts add up to the simulated total
    parts = math.hypot(second.simulated["array"], second.simulated["gate_line"])
    assert parts == pytest.approx(second.simulated["total"], rel=1e-3)


def test_second_simulation_operating_point(second):
    iref, gate, probe = second.op
    figures = second.result.points[TYPICAL]
    assert gate == pytest.approx(iref, abs=1e-6)
    assert 0.1 / -probe == pytest.approx(figures["ohms"], rel=2e-3)
    assert gate == pytest.approx(figures["gate_voltage"], abs=0.01)


@pytest.mark.parametrize("change", ["double", "half", "swapped"])
def test_second_simulation_rejects_a_wrong_prediction(second, change):
    predicted = dict(second.predicted)
    if change == "double":
        predicted = {name: 2 * value for name, value in predicted.items()}
    elif change == "half":
        predicted = {name: value / 2 for name, value in predicted.items()}
    else:
        predicted["array"], predicted["gate_line"] = predicted["gate_line"], predicted["array"]
    _, failed = agreement(second.simulated, predicted)
    assert failed
