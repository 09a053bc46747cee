import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import gate_boxes
from witradix import schematic
from witradix.layout import array
from witradix.layout import build as builder
from witradix.size.design import read_sizes
from witradix.size.spec import read as read_spec

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "dac10" / "sizes.json"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    names = builder.build(SIZES, out, root=ROOT)
    return out, names


@pytest.fixture(scope="module")
def design():
    return json.loads(SIZES.read_text())


def subckt(path):
    """Device lines of the one subcircuit in a netlist, by instance name."""
    lines = [line for line in path.read_text().splitlines() if line and line[0] not in "*."]
    return {line.split()[0]: line for line in lines}


def value(line, key):
    found = re.search(rf"\b{key}=(\S+)", line)
    assert found, f"no {key} in {line}"
    return float(found.group(1))


def variant(tmp_path, edit):
    data = json.loads(SIZES.read_text())
    edit(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


# VIEWS

def test_build_writes_every_view(built, design):
    out, names = built
    slices = [f"dac10_{kind['name']}" for kind in design["stack"]["slices"]]
    assert set(names) == {"dac10_unit", "dac10_cell8", "dac10_bias", "dac10_trial", "dac10_array", "dac10",
                          *slices}
    for name in names:
        assert (out / "gds" / f"{name}.gds").is_file()
    for name in names:
        assert (out / "schematic" / f"{name}.spice").is_file()
    assert (out / "dac10" / "dac10_array_floor.png").stat().st_size > 0
    assert (out / "dac10" / "dac10_floor.png").stat().st_size > 0
    assert not list(out.glob(".build-*"))


def test_array_netlist_has_each_source_with_its_cell_count(built, design):
    out, _ = built
    lines = subckt(out / "schematic" / "dac10_array.spice")
    unit = design["unit"]
    for source in design["sources"]:
        line = lines[f"X{source['net']}"]
        assert line.split()[1] == source["net"]
        assert value(line, "m") == source["cells"]
        assert value(line, "W") == pytest.approx(source["m"] * unit["W_um"])
        assert value(line, "L") == pytest.approx(unit["L_um"])
    for name, count in design["reference"]["cells"].items():
        assert value(lines[f"Xref{name[1:]}"], "m") == count


def test_unit_and_cell_schematics_carry_the_committed_unit(built, design):
    out, _ = built
    unit = design["unit"]
    for name, units in (("dac10_unit", 1), ("dac10_cell8", 8)):
        line = subckt(out / "schematic" / f"{name}.spice")["XM1"]
        assert value(line, "W") == pytest.approx(units * unit["W_um"])
        assert value(line, "L") == pytest.approx(unit["L_um"])


def test_unit_layout_has_the_committed_length(built, design):
    out, _ = built
    gate, = gate_boxes(out / "gds" / "dac10_unit.gds")
    assert sorted([gate.width(), gate.height()]) == pytest.approx(sorted([design["unit"]["L_um"],
                                                                          design["unit"]["W_um"]]))


def test_slice_schematics_carry_each_slice_type(built, design):
    out, _ = built
    for kind in design["stack"]["slices"]:
        lines = subckt(out / "schematic" / f"dac10_{kind['name']}.spice")
        for instance, part in (("XMcas", "cascode"), ("XMsp", "switch"), ("XMsn", "switch"),
                               *((f"XMn{name}", "driver_n") for name in ("1", "2", "3", "t")),
                               *((f"XMp{name}", "driver_p") for name in ("1", "2", "3", "t"))):
            fet = kind[part]
            assert value(lines[instance], "W") == pytest.approx(fet["width_um"]), (kind["name"], instance)
            assert value(lines[instance], "L") == pytest.approx(fet["length_um"])
            assert value(lines[instance], "nf") == fet["fingers"]


def test_bias_schematic_carries_the_branches_and_filters(built, design):
    out, _ = built
    lines = subckt(out / "schematic" / "dac10_bias.spice")
    stack, noise = design["stack"], design["noise"]
    assert value(lines["XRg"], "L") == pytest.approx(noise["filter"]["length_um"])
    assert value(lines["XRc"], "L") == pytest.approx(stack["vcas_filter"]["resistor"]["length_um"])
    assert value(lines["XMm"], "m") == stack["bias"]["mirror_count"]
    assert value(lines["XMcap"], "nf") == stack["vcas_filter"]["capacitor"]["fingers"]
    assert value(lines["XMrc"], "W") == pytest.approx(stack["reference_cascode"]["width_um"])
    # the reference cascode sits between iref and the reference group's drain, on the unfiltered line
    assert lines["XMrc"].split()[1:4] == ["iref", "vcas", "ref_d"]
    assert sorted(lines["XRg"].split()[1:3]) == ["iref", "vg"]
    assert sorted(lines["XRc"].split()[1:3]) == ["vcas", "vcasf"]


def test_slice_drivers_are_two_matched_paths(built):
    out, _ = built
    lines = subckt(out / "schematic" / "dac10_slice0.spice")
    # an inverter pair to gp, and a pass gate and an inverter to gn
    assert lines["XMn1"].split()[1:3] == ["da", "d"] and lines["XMn2"].split()[1:3] == ["gp", "da"]
    assert sorted(lines["XMnt"].split()[1:4:2]) == ["d", "dt"] and lines["XMnt"].split()[2] == "vdd"
    assert sorted(lines["XMpt"].split()[1:4:2]) == ["d", "dt"] and lines["XMpt"].split()[2] == "vss"
    assert lines["XMn3"].split()[1:3] == ["gn", "dt"]
    assert lines["XMsp"].split()[1:3] == ["outp", "gp"] and lines["XMsn"].split()[1:3] == ["outn", "gn"]


def test_top_schematic_places_every_source_once(built, design):
    out, _ = built
    lines = subckt(out / "schematic" / "dac10.spice")
    header = next(line for line in (out / "schematic" / "dac10.spice").read_text().splitlines()
                  if line.startswith(".subckt"))
    bits = len(design["sources"])
    assert header.split()[2:] == ["vdd", "vss", "iref", "outp", "outn"] + [f"d[{k}]" for k in reversed(range(bits))]
    assert lines["xarray"].split()[-5:] == ["ref_d", "iref", "vg", "vss", "dac10_array"]
    for kind in design["stack"]["slices"]:
        for index in kind["sources"]:
            assert lines[f"xslice{index}"].split()[1:] == [
                "vdd", "vss", f"d[{index}]", "vcasf", f"src{index}", "outp", "outn", f"dac10_{kind['name']}"]
    assert len([name for name in lines if name.startswith("xslice")]) == bits


def test_block_holds_the_sized_transistor_count(built, design):
    out, _ = built
    summary = (out / "dac10" / "dac10_block.txt").read_text()
    count = int(re.search(r"(\d+) transistors \(cap (\d+)\)", summary).group(1))
    assert count == design["area"]["transistors"]
    assert count <= design["area"]["transistor_cap"]


def test_block_labels_every_port_on_metal_in_its_top_cell(built, design):
    import klayout.db as kdb

    out, _ = built
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "dac10.gds"))
    top = layout.cell("dac10")
    found = set()
    for layer, purpose in ((70, 5), (71, 5)):
        index = layout.find_layer(layer, purpose)
        if index is not None:
            found |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    bits = len(design["sources"])
    assert found == {"vdd", "vss", "iref", "outp", "outn"} | {f"d[{k}]" for k in range(bits)}


@pytest.mark.parametrize("fingers, cap, refused", [(3, 3, False), (4, 3, True)])
def test_transistor_cap(fingers, cap, refused):
    import klayout.db as kdb

    from witradix.layout import primitives, tech

    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("dac10")
    primitives.mos(cell, 0.0, 0.0, 1.0, 0.15, fingers=fingers)
    if refused:
        with pytest.raises(builder.BuildError, match=f"{fingers} transistors, over the cap of {cap}"):
            builder.check_count(cell, cap)
    else:
        assert builder.check_count(cell, cap) == fingers


# REFUSALS

def assert_nothing_left(out):
    for folder in ("gds", "schematic", "xschem"):
        assert not list((out / folder).glob("dac10*")) if (out / folder).exists() else True
    assert not list(out.glob(".build-*"))


def test_missing_sizes_fail_and_leave_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(builder.BuildError, match="nothing.json: no sizes file"):
        builder.build(tmp_path / "nothing.json", out, root=ROOT)
    assert_nothing_left(out)


def test_garbled_sizes_fail(tmp_path):
    with pytest.raises(builder.BuildError, match="size_sizes_garbled.json: not a JSON file"):
        builder.build(CASES / "size_sizes_garbled.json", tmp_path / "out", root=ROOT)


def test_a_failed_build_removes_an_earlier_one(tmp_path, built):
    out = tmp_path / "out"
    (out / "gds").mkdir(parents=True)
    stale = out / "gds" / "dac10_array.gds"
    stale.write_bytes((built[0] / "gds" / "dac10_array.gds").read_bytes())
    with pytest.raises(builder.BuildError):
        builder.build(CASES / "size_sizes_garbled.json", out, root=ROOT)
    assert not stale.exists()


def test_a_missing_template_instance_fails(tmp_path):
    templates = tmp_path / "xschem"
    templates.mkdir()
    for source in schematic.SCHEMATIC_DIR.glob("*.sch"):
        (templates / source.name).write_text(source.read_text())
    text = (templates / "dac10_bias.sch").read_text()
    (templates / "dac10_bias.sch").write_text(text.replace("{name=Rc\n", "{name=Rx\n"))
    with pytest.raises(builder.BuildError, match="has no instance Rc"):
        builder.build(SIZES, tmp_path / "out", templates, root=ROOT)
    assert_nothing_left(tmp_path / "out")


def test_fill_refuses_a_missing_property():
    text = "C {sym} 0 0 0 0 {name=M1\nW=7\nnf=1\n}\n"
    assert schematic.fill(text, {"M1": {"W": "14"}}) == text.replace("W=7", "W=14")
    with pytest.raises(schematic.SchematicError, match="0 lines of L"):
        schematic.fill(text, {"M1": {"L": "1"}})


# CONSTRAINT (4)

def cells_allowed(index):
    """The most cells source index can hold with every other count as committed, by constraint (4)."""
    committed = read_sizes(SIZES)
    spec = read_spec(ROOT / committed.data["spec"], ROOT)
    source = next(item for item in committed.array.sources if item.index == index)
    committed_cells = source.cells
    cells = committed_cells
    while True:
        source.cells = cells + 1
        try:
            builder.check_counts(committed, spec)
        except builder.BuildError:
            break
        cells += 1
    source.cells = committed_cells
    return cells


def constraint(sizes, capsys, monkeypatch):
    """Exit code and output lines of witradix constraint, run from the project folder."""
    from witradix import cli

    monkeypatch.chdir(ROOT)
    code = cli.main(["constraint", str(sizes)])
    printed = capsys.readouterr()
    return code, printed.out.splitlines(), printed.err


def resized(tmp_path, index, cells):
    def edit(data):
        source = next(item for item in data["sources"] if item["index"] == index)
        source["cells"], source["units"] = cells, cells * source["m"]
    return variant(tmp_path, edit)


def test_committed_counts_meet_constraint_4(capsys, monkeypatch):
    code, lines, _ = constraint(SIZES, capsys, monkeypatch)
    assert code == 0
    assert lines == [f"CONSTRAINT PASS {SIZES}: 13 sources meet constraint (4) at 9 points"]


@pytest.mark.parametrize("index", [5, 9])
def test_a_source_one_cell_past_constraint_4_is_refused(tmp_path, capsys, monkeypatch, index):
    allowed = cells_allowed(index)
    committed = next(item for item in json.loads(SIZES.read_text())["sources"] if item["index"] == index)
    assert committed["cells"] <= allowed

    code, lines, _ = constraint(resized(tmp_path, index, allowed), capsys, monkeypatch)
    assert code == 0 and lines[-1].startswith("CONSTRAINT PASS")
    code, lines, _ = constraint(resized(tmp_path, index, allowed + 1), capsys, monkeypatch)
    assert code == 1
    assert lines[-1] == "CONSTRAINT FAIL"
    assert re.fullmatch(rf"fail: .*sizes\.json: source {index} \({allowed + 1} cells of m\d+\) "
                        r"breaks constraint \(4\) at .* C: .*", lines[0])


@pytest.mark.parametrize("sizes, words", [
    (CASES / "size_sizes_garbled.json", "not a JSON file"),
    (CASES / "nothing.json", "no sizes file"),
])
def test_constraint_fails_on_a_missing_or_garbled_file(capsys, monkeypatch, sizes, words):
    code, lines, error = constraint(sizes, capsys, monkeypatch)
    assert code == 2
    assert lines == ["CONSTRAINT ERROR"]
    assert words in error


def negative_ratio(data):
    data["unit"]["cells"]["m8"]["ratio"]["tt 27 C"] = -1.0


def no_cell(data):
    source = next(item for item in data["sources"] if item["index"] == 3)
    source["cells"], source["units"] = 0, 0


@pytest.mark.parametrize("edit, words", [
    (negative_ratio, "current of cell type m8 at tt 27 C"),
    (no_cell, "source 3 has no cell"),
])
def test_figures_the_constraint_cannot_judge_stop_the_build(tmp_path, capsys, monkeypatch, edit, words):
    sizes = variant(tmp_path, edit)
    with pytest.raises(builder.BuildError, match=words):
        builder.build(sizes, tmp_path / "out", root=ROOT, say=pytest.fail)
    assert_nothing_left(tmp_path / "out")
    code, lines, error = constraint(sizes, capsys, monkeypatch)
    assert code == 2 and lines == ["CONSTRAINT ERROR"] and words in error


def test_build_draws_a_doubled_source_7_with_a_warning(tmp_path, capsys, monkeypatch, built, design):
    """The counts of the fault double_mid_source: source 7 at 28 cells of m8 instead of 14."""
    from witradix import cli

    sizes = resized(tmp_path, 7, 28)
    out = tmp_path / "out"
    monkeypatch.chdir(ROOT)
    assert cli.main(["build", str(sizes), "--out", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    warnings = [line for line in lines if line.startswith("warning:")]
    assert len(warnings) == 1
    assert re.match(r"warning: .*sizes\.json: source 7 \(28 cells of m8\) breaks constraint \(4\) at ", warnings[0])

    # 14 more cells of eight units on src7, the other sources as committed
    doubled, committed = (subckt(folder / "schematic" / "dac10_array.spice") for folder in (out, built[0]))
    assert value(committed["Xsrc7"], "m") == 14 and value(doubled["Xsrc7"], "m") == 28
    assert value(doubled["Xsrc7"], "W") == pytest.approx(8 * design["unit"]["W_um"])
    for source in design["sources"]:
        if source["index"] != 7:
            assert value(doubled[f"X{source['net']}"], "m") == source["cells"]

    plan = array.frame(builder.array_spec(read_sizes(sizes)))
    drains = [device.drain for row in plan.rows for island in row.islands for device in island]
    assert drains.count("src7") == 28
    assert len(gate_boxes(out / "gds" / "dac10_array.gds")) == plan.devices + plan.dummies
    summary = (out / "dac10" / "dac10_block.txt").read_text()
    count, cap = map(int, re.search(r"(\d+) transistors \(cap (\d+)\)", summary).groups())
    assert design["area"]["transistors"] + 14 <= count <= cap


def test_cli_names_the_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "witradix", "build", str(tmp_path / "none.json"),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT / "src"), "PATH": "", "HOME": str(tmp_path)})
    assert result.returncode == 2
    assert "none.json: no sizes file" in result.stderr


def test_every_array_device_lies_in_the_widest_bin(built):
    """Finding R1: every gate of dac10_array, the reference group and the dummies included, is a unit or wider."""
    out, _ = built
    widths = [max(gate.width(), gate.height()) for gate in gate_boxes(out / "gds" / "dac10_array.gds")]
    plan = array.frame(builder.array_spec(read_sizes(SIZES)))
    assert len(widths) == plan.devices + plan.dummies
    assert min(widths) >= 7.0 - 1e-6


def test_a_later_build_leaves_no_view_of_an_earlier_one(tmp_path):
    """A slice type that a later build no longer has must not stay behind as if it were built."""
    out = tmp_path / "out"
    (out / "schematic").mkdir(parents=True)
    stale = out / "schematic" / "dac10_slice7.spice"
    stale.write_text("* an earlier build's view\n")
    builder.build(SIZES, out, root=ROOT)
    assert not stale.exists()
    assert (out / "schematic" / "dac10_slice6.spice").is_file()


@pytest.mark.parametrize("edit, words", [
    (lambda kinds: kinds[-1]["sources"].append(0), "repeated \\[0\\]"),
    (lambda kinds: kinds[-1]["sources"].clear(), "holds no source"),
    (lambda kinds: kinds[0]["sources"].remove(3), "missing \\[3\\]"),
])
def test_slice_types_must_hold_every_source_once(tmp_path, edit, words):
    sizes = variant(tmp_path, lambda data: edit(data["stack"]["slices"]))
    with pytest.raises(builder.BuildError, match=words):
        builder.build(sizes, tmp_path / "out", root=ROOT)
