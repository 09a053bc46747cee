import numpy as np
import pytest

from witradix.bench import second
from witradix.bench.second import BenchError

FIGURES = {"full_scale": {"sized_ma": 1.007, "sized_hz": 21820.0, "sized_cascode_hz": 18360.0},
           "nodes": {"sized": {"src12": 0.2105, "vcasf": 0.8853}}}


def write_filter(path, corner_hz, lines=None):
    frequencies = np.logspace(2, 8, 241)
    ratio = 1 / np.sqrt(1 + (frequencies / corner_hz) ** 2)
    rows = lines if lines is not None else [f"{f:.8e} {r:.8e}" for f, r in zip(frequencies, ratio)]
    path.write_text("frequency ratio\n" + "\n".join(rows) + "\n")
    return path


# FILTER CORNER

def test_corner_of_a_first_order_filter(tmp_path):
    assert second.corner(write_filter(tmp_path / "filter.txt", 21820.0)) == pytest.approx(21820.0, rel=0.005)


@pytest.mark.parametrize("lines", [["1e2 0.99", "1e3 oops"], ["1e2"], [], ["1e2 0.99"]])
def test_garbled_or_short_filter_table_fails(tmp_path, lines):
    with pytest.raises(BenchError):
        second.corner(write_filter(tmp_path / "filter.txt", 1.0, lines))


def test_filter_that_never_falls_fails(tmp_path):
    with pytest.raises(BenchError, match="never falls"):
        second.corner(write_filter(tmp_path / "filter.txt", 1e12))


def test_filter_that_starts_under_the_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="already under"):
        second.corner(write_filter(tmp_path / "filter.txt", 10.0))


def test_missing_filter_table_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        second.corner(tmp_path / "filter.txt")


# PRINTED VALUES

def test_values_are_read(tmp_path):
    (tmp_path / "values.txt").write_text("\nfull_scale_ma = 1.0067\nsrc0 = 0.4021\n")
    assert second.read_values(tmp_path / "values.txt", ["full_scale_ma", "src0"]) == {
        "full_scale_ma": 1.0067, "src0": 0.4021}


@pytest.mark.parametrize("text", ["src0 = 0.4\n", "full_scale_ma = one\n", "full_scale_ma = nan\n", ""])
def test_missing_or_garbled_value_fails(tmp_path, text):
    (tmp_path / "values.txt").write_text(text)
    with pytest.raises(BenchError):
        second.read_values(tmp_path / "values.txt", ["full_scale_ma"])


# BOUNDS

def verdicts(full_scale=1.007, corner=21820.0, cascode=18360.0, src12=0.2105, vcasf=0.8853):
    return {figure.name.split()[0] + figure.name.split()[1]: figure.agrees
            for figure in second.compare(full_scale, corner, cascode, {"src12": src12, "vcasf": vcasf}, FIGURES)}


def test_sized_figures_agree():
    assert all(verdicts().values())


@pytest.mark.parametrize("scale", [1.0199, 1 / 1.0199])
def test_full_scale_just_inside(scale):
    assert verdicts(full_scale=1.007 * scale)["fullscale"]


@pytest.mark.parametrize("scale", [1.0201, 0.9799, 2.0, 0.0])
def test_full_scale_just_past_or_swapped_fails(scale):
    assert not verdicts(full_scale=1.007 * scale)["fullscale"]


@pytest.mark.parametrize("scale", [1.24, 1 / 1.24])
def test_corner_just_inside(scale):
    assert verdicts(corner=21820.0 * scale)["gatefilter"]


@pytest.mark.parametrize("scale", [1.26, 1 / 1.26, 2.0, 0.5])
def test_corner_just_past_fails(scale):
    assert not verdicts(corner=21820.0 * scale)["gatefilter"]


@pytest.mark.parametrize("scale", [1.24, 1 / 1.24])
def test_vcas_corner_just_inside(scale):
    assert verdicts(cascode=18360.0 * scale)["vcasfilter"]


@pytest.mark.parametrize("scale", [1.26, 1 / 1.26, 25.0])
def test_vcas_corner_just_past_or_without_its_capacitor_fails(scale):
    # without the MOS capacitor only the cascodes' gates load vcasf, about 25 times less
    assert not verdicts(cascode=18360.0 * scale)["vcasfilter"]


@pytest.mark.parametrize("shift", [0.019, -0.019])
def test_node_just_inside(shift):
    found = verdicts(src12=0.2105 + shift, vcasf=0.8853 - shift)
    assert found["src12V"] and found["vcasfV"]


@pytest.mark.parametrize("shift", [0.021, -0.021, 0.2105])
def test_node_just_past_fails(shift):
    found = verdicts(src12=0.2105 + shift, vcasf=0.8853 - shift)
    assert not found["src12V"] and not found["vcasfV"]


# PORTS

def test_block_ports_are_checked():
    lines, bits = second.sources(["vdd", "vss", "iref", "outp", "outn", "d[1]", "d[0]"], 1.8, 1.675, 1.8)
    assert bits == 2
    assert "xdut vdd vss iref outp outn d[1] d[0] dac10" in lines
    with pytest.raises(BenchError):
        second.sources(["vdd", "vss", "iref", "outp", "outn", "d[2]", "d[0]"], 1.8, 1.675, 1.8)
    with pytest.raises(BenchError):
        second.sources(["vdd", "vss", "outp", "outn", "d[0]"], 1.8, 1.675, 1.8)


def test_netlist_without_the_block_fails(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(BenchError, match="no .subckt dac10"):
        second.ports(tmp_path / "other.spice")


# KIT SECTION

def test_kit_section_includes_its_own_corner_files():
    from pathlib import Path

    from witradix.lut.kit import Kit

    lines = Kit().section("ss")
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert includes and all(Path(path).is_file() for path in includes)
    assert any(path.endswith("parameters_fet_ss.spice") for path in includes)
    assert not any("_tt" in Path(path).name for path in includes)


def test_kit_section_of_an_unknown_corner_fails():
    from witradix.lut.kit import Kit, KitError

    with pytest.raises(KitError):
        Kit().section("nokit")
