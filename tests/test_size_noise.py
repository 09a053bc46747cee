import copy
import dataclasses
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from witradix.lut import spice
from witradix.lut.kit import Kit
from witradix.size import noise as noise_stage
from witradix.size import spec as spec_reader
from witradix.size.design import SizingError, Tables, read_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "dac10" / "sizes.json"
TYPICAL = "tt 27 C"
COLD = "ff -40 C"

# Simulated over predicted: the total at both points, each contributor at tt 27 C. The prediction reads the kit's
# figures back from the tables and estimates the units' intrinsic gate-drain capacitance, which the drain nodes
# couple onto the gate line through.
TOTAL_BAND = 0.15
PART_BAND = 0.30
PARTS = ("array", "gate_line", "stack")
TIGHT = 1.8e-12              # A/rtHz, a gate-line share that the longest resistor alone cannot meet


# INPUTS

def quiet(text):
    pass


@pytest.fixture(scope="module")
def spec():
    return spec_reader.read(ROOT / "spec" / "dac10.toml", root=ROOT)


@pytest.fixture(scope="module")
def tables(spec):
    return load_tables(spec)


def load_tables(spec):
    for device in {spec.device, spec.stack_device, spec.driver_device}:
        path = Path(spec.tables) / f"{device}.npz"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make lut to build the lookup tables")
    tables = Tables(spec)
    if tables.stack.body is None:
        pytest.fail(f"{tables.stack.path} has no body tables; run make lut to build the lookup tables again")
    return tables


@pytest.fixture(scope="module")
def committed():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run witradix size and commit its sizes.json")
    return read_sizes(SIZES)


@pytest.fixture(scope="module")
def result(spec, tables, committed):
    """The committed design's budget sized again from the file. Its figures are rounded to four digits there, and
    the gate line's choice lies within a fraction of a percent of its target, so it may move by one square."""
    lines = []
    noise = noise_stage.budget(spec, tables, committed.array, committed, log=lines.append)
    print("\n".join(lines + noise.lines()))
    assert abs(noise.filter.squares - committed.gate_filter.squares) <= 1
    assert noise.capacitor == committed.gate_capacitor
    return noise


@pytest.fixture(scope="module")
def capacitor_result(spec, tables, committed):
    return noise_stage.budget(with_share(spec, TIGHT), tables, committed.array, committed, log=quiet)


def with_limit(spec, limit):
    return dataclasses.replace(spec, limits=dataclasses.replace(spec.limits, noise=limit))


def with_share(spec, gate_line):
    return dataclasses.replace(spec, noise_budget={**spec.noise_budget, "gate_line": gate_line})


def stack_copy(committed):
    """A copy of the committed stack whose voltage tables can be changed."""
    stack = copy.copy(committed)
    stack.nodes = copy.deepcopy(committed.nodes)
    stack.gate = dict(committed.gate)
    stack.bias = copy.deepcopy(committed.bias)
    stack.slices = copy.deepcopy(committed.slices)
    return stack


# BUDGET

def test_budget_rows(spec, result):
    assert set(result.rows) == {point.name for point in spec.points} == set(result.parts)
    for point, row in result.rows.items():
        assert all(row[name] > 0 for name in noise_stage.CONTRIBUTORS), point
        assert row["total"] == pytest.approx(math.sqrt(sum(row[name] ** 2 for name in noise_stage.CONTRIBUTORS)))
        parts = result.parts[point]
        assert row["stack"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())))
        assert row["total"] <= spec.limits.noise
    name, total = result.worst
    assert total == max(row["total"] for row in result.rows.values())
    assert result.rows[name]["total"] == total
    assert result.filter.device.endswith("_0p35")
    assert result.filter.length == pytest.approx(result.filter.squares * result.filter.width)
    lines = result.lines()
    assert name in lines[0] and len(lines) == 10
    assert lines[-2].startswith("stack row: cascodes") and "vcas filter resistor" in lines[-2]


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
    assert set(json.loads(first)["stack_parts"][TYPICAL]) == set(noise_stage.STACK_PARTS)


def test_gate_filter_is_the_smallest_that_meets_the_share(spec, tables, committed, result):
    target = noise_stage.MARGIN * spec.noise_budget["gate_line"]
    assert all(row["gate_line"] <= target for row in result.rows.values())

    context = noise_stage.kit_context(spec, tables)
    paths = [noise_stage.analog_path(spec, tables, committed.array, committed, point, context)
             for point in spec.points]
    vcas = noise_stage.vcas_filter_figures(tables, committed.array, committed, paths, context)
    shorter = result.filter.length - result.filter.width
    worst = 0.0
    for path, figures in zip(paths, vcas):
        ohms = context.resistor.ohms(result.filter.width, shorter, path.corner, path.point.temp)
        worst = max(worst, math.sqrt(path.noise(ohms, 0.0, *figures)["gate_line"]))
    assert worst > target


def test_cascode_bias_is_counted_in_the_stack_row(spec, tables, committed, result):
    """Without the vcas filter the bias branch alone takes the stack row far over the noise row; with it the bias
    part is what the stack's rule allowed."""
    context = noise_stage.kit_context(spec, tables)
    point = next(point for point in spec.points if point.name == TYPICAL)
    path = noise_stage.analog_path(spec, tables, committed.array, committed, point, context)
    figures = result.points[TYPICAL]
    bare = path.noise(figures["ohms"], 0.0, 1e-3, 0.0)
    assert math.sqrt(bare["bias"]) > spec.limits.noise
    written = committed.data["noise"]["stack_parts"]
    for point, figures in committed.vcas_filter.points.items():
        assert written[point]["bias"] == pytest.approx(figures["bias_A"], rel=1e-3)


def test_committed_rows_come_out_again(committed, result):
    for point, row in committed.data["noise"]["rows"].items():
        for name, value in row.items():
            assert result.rows[point][name] == pytest.approx(value, rel=0.01), (point, name)


# LIMITS

def test_total_just_over_the_limit_fails_naming_the_point(spec, tables, committed, result):
    name, total = result.worst
    with pytest.raises(SizingError, match=f"at {name}, over the noise row"):
        noise_stage.budget(with_limit(spec, total * 0.999), tables, committed.array, committed, log=quiet)


def test_total_just_under_the_limit_passes(spec, tables, committed, result):
    noise = noise_stage.budget(with_limit(spec, result.worst[1] * 1.001), tables, committed.array, committed,
                               log=quiet)
    assert noise.worst == result.worst


def test_stack_row_over_its_share_is_printed(spec, tables, committed, result):
    name, _ = result.worst
    share = result.rows[name]["stack"] * 0.99
    lines = []
    noise_stage.budget(dataclasses.replace(spec, noise_budget={**spec.noise_budget, "stack": share}),
                       tables, committed.array, committed, log=lines.append)
    assert any(line.startswith("noise: stack is") and name in line for line in lines)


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


def test_unreachable_gate_line_share_fails(spec, tables, committed):
    with pytest.raises(SizingError, match="MOS capacitor of 400 fingers"):
        noise_stage.budget(with_share(spec, 0.5e-12), tables, committed.array, committed, log=quiet)


# GARBLED INPUTS

def test_source_without_current_fails(spec, tables, committed):
    array = copy.deepcopy(committed.array)
    del array.sources[5].currents["ss 125 C"]
    with pytest.raises(SizingError, match="source 5 has no current at ss 125 C"):
        noise_stage.budget(spec, tables, array, committed, log=quiet)


def test_garbled_unit_current_fails(spec, tables, committed):
    array = copy.deepcopy(committed.array)
    array.unit_currents["ff -40 C"] = float("nan")
    with pytest.raises(SizingError, match="no unit current at ff -40 C"):
        noise_stage.budget(spec, tables, array, committed, log=quiet)


def test_gate_that_misses_the_reference_current_fails(spec, tables, committed):
    stack = stack_copy(committed)
    stack.gate["tt 27 C"] += 0.1
    with pytest.raises(SizingError, match="reference group carries .* at tt 27 C"):
        noise_stage.budget(spec, tables, committed.array, stack, log=quiet)


def test_missing_node_voltages_fail(spec, tables, committed):
    stack = stack_copy(committed)
    del stack.nodes["tt 125 C"][12]
    with pytest.raises(SizingError, match="no drain and tail voltage of source 12 at tt 125 C"):
        noise_stage.budget(spec, tables, committed.array, stack, log=quiet)


def test_tail_below_the_drain_fails(spec, tables, committed):
    stack = stack_copy(committed)
    stack.nodes["ss -40 C"][3] = {"drain": 0.7, "tail": 0.3}
    with pytest.raises(SizingError, match="source 3 at ss -40 C"):
        noise_stage.budget(spec, tables, committed.array, stack, log=quiet)


def test_missing_bias_voltage_fails(spec, tables, committed):
    stack = stack_copy(committed)
    del stack.bias.pfet_gate["ff 125 C"]
    with pytest.raises(SizingError, match="no voltage of the pfet gates of the bias at ff 125 C"):
        noise_stage.budget(spec, tables, committed.array, stack, log=quiet)


def test_stack_without_vcas_filter_fails(spec, tables, committed):
    stack = stack_copy(committed)
    stack.vcas_filter = None
    with pytest.raises(SizingError, match="no vcas filter"):
        noise_stage.budget(spec, tables, committed.array, stack, log=quiet)


def test_source_without_slice_fails(spec, tables, committed):
    stack = stack_copy(committed)
    next(kind for kind in stack.slices if 7 in kind.sources).sources.remove(7)
    with pytest.raises(SizingError, match="not each of"):
        noise_stage.budget(spec, tables, committed.array, stack, log=quiet)


def test_table_without_noise_at_the_bias_fails(spec, tables, committed):
    cut = copy.copy(tables.source)
    keep = cut.noise_vgs >= 0.6
    cut.noise_vgs = cut.noise_vgs[keep]
    cut.noise = cut.noise[..., keep]
    with pytest.raises(SizingError, match="outside the noise grid"):
        noise_stage.budget(spec, SimpleNamespace(source=cut, stack=cut, driver=tables.driver), committed.array,
                           committed, log=quiet)


def test_table_at_another_frequency_fails(spec, tables, committed):
    other = copy.copy(tables.driver)
    other.frequency = 1e4
    with pytest.raises(SizingError, match="not 1e\\+06 Hz"):
        noise_stage.budget(spec, SimpleNamespace(source=tables.source, stack=tables.stack, driver=other),
                           committed.array, committed, log=quiet)


def test_unknown_kit_fails(spec, tables, committed):
    with pytest.raises(SizingError, match="nokit"):
        noise_stage.budget(dataclasses.replace(spec, kit="nokit"), tables, committed.array, committed, log=quiet)


@pytest.mark.parametrize("change, words", [("filter", "no key vcas_filter"), ("pfet", "no key pfet_gate_V"),
                                           ("capacitor", "wrong form")])
def test_sizes_without_the_vcas_filter_or_bias_fail(tmp_path, change, words):
    data = json.loads(SIZES.read_text())
    if change == "filter":
        del data["stack"]["vcas_filter"]
    elif change == "pfet":
        del data["stack"]["bias"]["pfet_gate_V"]
    else:
        data["stack"]["vcas_filter"]["capacitor"] = 72
    (tmp_path / "sizes.json").write_text(json.dumps(data))
    with pytest.raises(SizingError, match=words):
        read_sizes(tmp_path / "sizes.json")


def test_missing_tables_fail_with_the_make_target(spec, tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make lut"):
        load_tables(dataclasses.replace(spec, tables=str(tmp_path)))


# FILTER BY HAND

def test_resistor_and_corner_by_hand(spec, tables, committed, result):
    # sky130_fd_pr__res_high_po at tt: 325 ohm/sq body on an effective width of 0.35 - 0.001 - 0.0672 x 0.34 um
    # and a length 0.247 um longer than drawn, tc1 0.514e-3 and tc2 0.122e-5 from 30 C, and a head of
    # 345.8312 ohm/sq over 0.1558 um more than that width
    width = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    rise = 27 - 30

    def ohms(length):
        body = 325.0 * (length + 0.247) / width * (1 + 0.514e-3 * rise + 0.122e-5 * rise ** 2)
        return body + 345.8312 / (width + 0.1558)

    assert result.filter.width == 0.35
    assert result.filter.ohms == pytest.approx(ohms(result.filter.length), rel=1e-6)
    assert result.points[TYPICAL]["ohms"] == pytest.approx(ohms(result.filter.length), rel=1e-6)
    vcas = committed.vcas_filter
    assert vcas.resistor.ohms == pytest.approx(ohms(vcas.resistor.length), rel=1e-3)

    # gate capacitance as one unit's times every source unit, the 56 um devices taken as 8 units, and the bias
    # mirror's devices as their units; a unit has the table's intrinsic cgg and the kit's cgso and cgdo of
    # 2.449068e-10 F/m each at tt along its 7 um
    array = committed.array
    point = next(point for point in spec.points if point.name == TYPICAL)
    unit = tables.source.op(point.process, point.temp, array.unit.width, array.unit.length, array.unit_drain,
                            current=array.unit.current)
    mirror = committed.bias.mirror_count * committed.bias.mirror.width / array.unit.width
    capacitance = (unit.cgg + 2 * 2.449068e-10 * array.unit.width * 1e-6) * (array.units() + mirror)
    assert result.points[TYPICAL]["gate_capacitance_f"] == pytest.approx(capacitance, rel=0.05)
    corner = 1 / (2 * math.pi * ohms(result.filter.length) * capacitance)
    assert result.points[TYPICAL]["corner_hz"] == pytest.approx(corner, rel=0.05)


# SECOND SIMULATION

NFET = "nfet_01v8"
PFET = "pfet_01v8"


def corner_lines(kit, point):
    """The kit's section of the point's fet corner with the point's resistor corner, includes made absolute."""
    text = kit.library.read_text()
    found = re.search(rf"^\.lib\s+{point.process}\s*\n(.*?)^\.endl\s+{point.process}\b", text,
                      re.MULTILINE | re.DOTALL)
    if found is None:
        pytest.fail(f"{kit.library} has no section {point.process}")
    body = found.group(1)
    nominal = "continuous/parameters_res_nom.spice"
    if body.count(nominal) != 1:
        pytest.fail(f"section {point.process} of {kit.library} does not include {nominal} once")
    body = body.replace(nominal, f"continuous/parameters_res_{point.res}.spice")
    lines = []
    for line in body.splitlines():
        include = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        lines.append(f'.include "{kit.combined / include.group(1)}"' if include else line)
    return lines


def deck(kit, spec, sizes, point, filtered=True):
    """The whole analog path at full-scale code from the sizes file: reference branch, gate-line filter, bias
    branch, vcas filter, and every source with its cascode and switch pair, outputs held at vdd - dc_drop."""
    nfet, pfet = kit.device(NFET).subckt, kit.device(PFET).subckt
    array, stack = sizes.array, sizes
    unit = array.unit
    vout = point.vdd - spec.dc_drop

    def fet(name, drain, gate, source, bulk, subckt, width, length, count):
        # the junction areas the budget assumes
        area = width * noise_stage.DIFFUSION
        return (f"{name} {drain} {gate} {source} {bulk} {subckt} w={width:g} l={length:g} ad={area:g} as={area:g} "
                f"m={count}")

    def finger(name, drain, gate, source, bulk, subckt, item, count=1):
        return fet(name, drain, gate, source, bulk, subckt, item.width / item.fingers, item.length,
                   item.fingers * count)

    lines = [f"* dac10 analog path at {point.name}", *corner_lines(kit, point), f".temp {point.temp:g}",
             ".option klu",
             f"vdd vdd 0 dc {point.vdd:g}",
             f"iref vdd iref dc {spec.reference_current:g} ac 1",
             f"voutp outp 0 dc {vout:g}",
             f"voutn outn 0 dc {vout:g}",
             "hp np 0 voutp 1",
             "hn nn 0 voutn 1"]

    # REFERENCE AND GATE LINE
    lines.append(finger("xrc", "iref", "vcas", "rd", "0", nfet, stack.reference_cascode))
    for m, count in sorted(array.reference.items()):
        lines.append(fet(f"xr{m}", "rd", "iref", "0", "0", nfet, m * unit.width, unit.length, count))
    lines.append(f"xrg iref vg 0 {sizes.gate_filter.device} l={sizes.gate_filter.length:g}")
    if sizes.gate_capacitor is not None:
        lines.append(finger("xcg", "0", "vg", "0", "0", nfet, sizes.gate_capacitor))

    # BIAS AND VCAS FILTER
    bias = stack.bias
    lines += [finger("xbm", "pg", "vg", "0", "0", nfet, bias.mirror, bias.mirror_count),
              finger("xpd", "pg", "pg", "vdd", "vdd", pfet, bias.pmos_diode),
              finger("xpm", "vcas", "pg", "vdd", "vdd", pfet, bias.pmos_mirror),
              finger("xcd", "vcas", "vcas", "0", "0", nfet, bias.diode)]
    vcas = stack.vcas_filter
    if filtered:
        lines += [f"xrv vcas vcasf 0 {vcas.resistor.device} l={vcas.resistor.length:g}",
                  finger("xcv", "0", "vcasf", "0", "0", nfet, vcas.capacitor)]
    else:
        lines.append("vshort vcas vcasf dc 0")

    # SOURCES
    kinds = {index: kind for kind in stack.slices for index in kind.sources}
    for source in array.sources:
        j, kind = source.index, kinds[source.index]
        lines += [fet(f"xs{j}", f"d{j}", "vg", "0", "0", nfet, source.m * unit.width, unit.length, source.cells),
                  finger(f"xc{j}", f"t{j}", "vcasf", f"d{j}", "0", nfet, kind.cascode),
                  finger(f"xp{j}", "outp", "vdd", f"t{j}", "0", nfet, kind.switch),
                  finger(f"xn{j}", "outn", "0", f"t{j}", "0", nfet, kind.switch)]

    def device_noise(name, subckt):
        return f"onoise.m.{name}.m{subckt}"

    def resistor_noise(name):
        return [f"onoise_r.{name}.x0.rhead", f"onoise_r.{name}.x0.rbody"]

    indices = [source.index for source in array.sources]
    groups = {
        "array": [device_noise(f"xs{j}", nfet) for j in indices],
        "gate_line": [device_noise(f"xr{m}", nfet) for m in sorted(array.reference)] + resistor_noise("xrg")
        + ([device_noise("xcg", nfet)] if sizes.gate_capacitor is not None else []),
        "cascodes": [device_noise(f"xc{j}", nfet) for j in indices] + [device_noise("xrc", nfet)],
        "switches": [device_noise(f"x{side}{j}", nfet) for j in indices for side in "pn"],
        "bias": [device_noise(name, nfet) for name in ("xbm", "xcd")]
        + [device_noise(name, pfet) for name in ("xpd", "xpm")]
        + (resistor_noise("xrv") + [device_noise("xcv", nfet)] if filtered else []),
    }
    names = ["onoise_spectrum"] + [name for group in groups.values() for name in group]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata op.txt v(vg) v(vcas) v(vcasf) i(voutp) i(voutn)",
              # ngspice 45 refuses .noise with KLU
              "option sparse",
              "noise v(np,nn) iref dec 1 1e6 1e6 1", "setplot noise1",
              "wrdata noise.txt " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), groups, names


def simulate(kit, spec, sizes, point, folder, filtered=True):
    text, groups, names = deck(kit, spec, sizes, point, filtered)
    spice.run(folder, text, name="path")
    values = dict(zip(names, spice.read_table(folder / "noise.txt", names, 1)[0, 1:]))
    vg, vcas, vcasf, outp, outn = spice.read_table(folder / "op.txt", ["v(vg)", "v(vcas)", "v(vcasf)", "i(voutp)",
                                                                       "i(voutn)"], 1)[0, 1:]
    simulated = {group: math.sqrt(sum(values[name] ** 2 for name in members)) for group, members in groups.items()}
    simulated["stack"] = math.sqrt(sum(simulated[part] ** 2 for part in noise_stage.STACK_PARTS))
    simulated["total"] = values["onoise_spectrum"]
    return SimpleNamespace(noise=simulated, vg=vg, vcas=vcas, vcasf=vcasf, full_scale=-(outp + outn))


def predicted_at(rows, name):
    """The sizing's row at a point without the reference row, whose 2qI the ideal iref of the deck lacks."""
    row = rows[name]
    return {"array": row["array"], "gate_line": row["gate_line"], "stack": row["stack"],
            "total": math.sqrt(row["total"] ** 2 - row["reference"] ** 2)}


def misses(simulated, predicted, parts):
    """Names outside their band, simulated over predicted."""
    bands = {"total": TOTAL_BAND, **{part: PART_BAND for part in parts}}
    return [name for name, band in bands.items() if abs(simulated[name] / predicted[name] - 1) > band]


@pytest.fixture(scope="module")
def second(spec, committed, tmp_path_factory):
    """tt 27 C and ff -40 C with the vcas filter and tt 27 C without it, two ngspice runs at a time."""
    kit = Kit(spec.kit)
    points = {point.name: point for point in spec.points}
    folder = tmp_path_factory.mktemp("noise_path")
    jobs = {(TYPICAL, True): "typical", (COLD, True): "cold", (TYPICAL, False): "bare"}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(simulate, kit, spec, committed, points[key[0]], folder / name, key[1])
                   for key, name in jobs.items()}
        runs = {key: future.result() for key, future in futures.items()}
    for (name, filtered), run in runs.items():
        predicted = predicted_at(committed.data["noise"]["rows"], name)
        print(f"\nanalog path at {name}{'' if filtered else ' without the vcas filter'}: " + ", ".join(
            f"{part} {run.noise[part] * 1e12:.2f} simulated, {predicted[part] * 1e12:.2f} predicted"
            for part in ("total", *PARTS)) + " pA/rtHz; " + ", ".join(
            f"{part} {run.noise[part] * 1e12:.2f}" for part in noise_stage.STACK_PARTS))
    return runs


@pytest.mark.parametrize("name, parts", [(TYPICAL, PARTS), (COLD, ())])
def test_analog_path_agrees_with_the_budget(second, committed, name, parts):
    run = second[name, True]
    predicted = predicted_at(committed.data["noise"]["rows"], name)
    assert not misses(run.noise, predicted, parts), {
        part: (round(run.noise[part] * 1e12, 2), round(predicted[part] * 1e12, 2)) for part in ("total", *parts)}
    # every device is in a group: the groups add up to the simulated total
    named = math.sqrt(sum(run.noise[part] ** 2 for part in ("array", "gate_line", "stack")))
    assert named == pytest.approx(run.noise["total"], rel=1e-3)


def test_analog_path_operating_point(second, committed, spec):
    run = second[TYPICAL, True]
    assert run.vg == pytest.approx(committed.gate[TYPICAL], abs=0.005)
    assert run.vcas == pytest.approx(committed.vcas[TYPICAL], abs=0.005)
    assert run.vcasf == pytest.approx(run.vcas, abs=1e-4)
    assert run.full_scale == pytest.approx(committed.data["full_scale"]["mA"][TYPICAL] * 1e-3, rel=0.01)


SWAPS = {"array and gate line": ("array", "gate_line"), "gate line and stack": ("gate_line", "stack")}


@pytest.mark.parametrize("change", ["double", "half", *SWAPS])
def test_analog_path_rejects_a_wrong_prediction(second, committed, change):
    run = second[TYPICAL, True]
    predicted = predicted_at(committed.data["noise"]["rows"], TYPICAL)
    if change == "double":
        predicted = {name: 2 * value for name, value in predicted.items()}
    elif change == "half":
        predicted = {name: value / 2 for name, value in predicted.items()}
    else:
        first, other = SWAPS[change]
        predicted[first], predicted[other] = predicted[other], predicted[first]
    assert misses(run.noise, predicted, PARTS)


def test_analog_path_without_the_vcas_filter_fails_the_noise_row(second, committed, spec):
    run = second[TYPICAL, False]
    assert run.noise["total"] > spec.limits.noise
    assert run.noise["bias"] > spec.limits.noise
    assert misses(run.noise, predicted_at(committed.data["noise"]["rows"], TYPICAL), PARTS)
