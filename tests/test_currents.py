import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from witradix.bench import currents
from witradix.layout.build import build

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "dac10" / "sizes.json"
CASES = ROOT / "tests" / "cases"
POINT = "tt 27 C"

# Every source drain lies above the reference drain (0.17 to 0.33 V against 0.169 V) and a higher drain carries
# more, so a source may exceed its hand figure by up to 5 % (src0, 0.16 V above, is 4 % over). It may fall short
# only by about the 1 % that the sized cell ratio is allowed to be off.
HAND_ABOVE = 0.05
HAND_BELOW = 0.01


def witradix(*arguments, path=None):
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(sys.path))
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([sys.executable, "-m", "witradix", *map(str, arguments)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


@pytest.fixture(scope="module")
def design():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    build(SIZES, folder, ROOT / "xschem", root=ROOT)
    return folder / "schematic"


@pytest.fixture(scope="module")
def measured(built, tmp_path_factory):
    return currents.measure(built / "dac10_array.spice", SIZES, POINT, tmp_path_factory.mktemp("currents"), root=ROOT)


# CELL RATIO

def test_m8_ratio_agrees_with_the_sizing(measured, design):
    [ratio] = measured.ratios
    assert ratio.m == 8 and ratio.sized == design["unit"]["cells"]["m8"]["ratio"][POINT]
    assert ratio.agrees, f"m8 ratio {ratio.simulated:.4f} against {ratio.sized}"
    assert measured.passed


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_ratio_off_by_two_is_refused(measured, scale):
    [ratio] = measured.ratios
    assert not currents.agrees(ratio.simulated * scale, ratio.sized)


def test_a_ratio_of_m1_over_m8_is_refused(measured):
    [ratio] = measured.ratios
    assert not currents.agrees(1 / ratio.simulated, ratio.sized)


@pytest.mark.parametrize("simulated, agree", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_agreement_ends_at_one_percent_either_way(simulated, agree):
    assert currents.agrees(simulated, 1.0) is agree


# STACK POINT AGAINST A HAND CALCULATION

def hand(design, swapped=False):
    """Ratio of a single unit and of an 8-unit cell when 10 uA splits over 7 single units and 8 cells of 8."""
    ratio = design["unit"]["cells"]["m8"]["ratio"][POINT]
    ratio = 1 / ratio if swapped else ratio
    cells = design["reference"]["cells"]
    single = design["reference"]["units"] / (cells["m1"] + 8 * cells["m8"] * ratio)
    return {1: single, 8: single * ratio}


def off_hand(sources, expected):
    return [source.net for source, ratio in sources
            if not -HAND_BELOW <= ratio / expected[source.m] - 1 <= HAND_ABOVE]


def test_every_drain_lies_above_the_reference_drain(measured):
    assert all(source.drain >= measured.reference_drain for source in measured.sources)


def test_source_ratios_match_the_hand_calculation(measured, design):
    sources = [(source, source.ratio) for source in measured.sources]
    assert off_hand(sources, hand(design)) == []


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_ratios_off_by_two_or_of_the_wrong_sign_leave_the_hand_calculation(measured, design, scale):
    sources = [(source, source.ratio * scale) for source in measured.sources]
    assert len(off_hand(sources, hand(design))) == len(sources)


def test_a_swapped_cell_ratio_leaves_the_hand_calculation(measured, design):
    sources = [(source, source.ratio) for source in measured.sources]
    assert off_hand(sources, hand(design, swapped=True)) != []


@pytest.mark.parametrize("deviation, within", [(0.049, True), (0.051, False), (-0.009, True), (-0.011, False)])
def test_hand_window_ends(measured, design, deviation, within):
    expected = hand(design)
    source = measured.sources[0]
    assert (off_hand([(source, expected[source.m] * (1 + deviation))], expected) == []) is within


def test_full_scale_is_the_sum_of_the_sources(measured, design):
    assert measured.full_scale == pytest.approx(sum(source.current for source in measured.sources), rel=1e-12)
    assert abs(measured.full_scale / (design["full_scale"]["mA"][POINT] * 1e-3) - 1) <= 0.01


# NETLIST

def test_schematic_netlist_is_counted(built):
    netlist = currents.read_netlist(built / "dac10_array.spice")
    counted = (netlist.devices, netlist.dummies, netlist.nets, netlist.nodes, netlist.resistors, netlist.capacitors)
    assert counted == (1013, 0, 17, 17, 0, 0)
    assert netlist.ports[:2] == ["src0", "src1"] and netlist.ports[-4:] == list(currents.PORTS)


def test_garbled_netlist_is_refused():
    with pytest.raises(currents.BenchError, match="no .ends"):
        currents.read_netlist(CASES / "currents_garbled.spice")


def test_nets_join_the_pieces_of_a_wire_and_find_the_dummies(tmp_path):
    netlist = tmp_path / "wired.spice"
    netlist.write_text("\n".join([
        ".subckt dac10_array d g s",
        "X1 d__1 g s__1 s__2 sky130_fd_pr__nfet_01v8 w=7 l=1 m=2",
        "X2 s__3 s g s__2 sky130_fd_pr__nfet_01v8 w=7 l=1",
        "X3 s__1 s__3 s__2 s sky130_fd_pr__nfet_01v8 w=7 l=1",
        "R1 d d__1 10", "R2 s s__1 10", "R3 s__2 s__1 10", "R4 s__3 s__2 1e9", "C1 d s 1f", ".ends", ""]))
    counted = currents.read_netlist(netlist)
    assert (counted.devices, counted.dummies, counted.nets, counted.nodes) == (4, 1, 3, 7)
    assert (counted.resistors, counted.capacitors) == (4, 1)


# SWEEP

def sweep_sources():
    return [currents.SourceCurrent(f"src{index}", 1, 1, 0.3) for index in range(13)]


def test_sweep_gives_the_unit_point_first_and_the_stack_point_last(tmp_path):
    (tmp_path / "currents.txt").write_text((CASES / "currents_sweep_good.txt").read_text())
    values = currents.swept(tmp_path, sweep_sources())
    assert values[currents.UNIT]["ref_d"] == pytest.approx(0.300474426)
    assert values[currents.UNIT]["vg"] == pytest.approx(0.474425712)
    assert values[currents.STACK]["ref_d"] == pytest.approx(0.16937539)
    assert values[currents.STACK]["vsrc0#branch"] == pytest.approx(-1.43115593e-07)


@pytest.mark.parametrize("case, says", [("truncated", "4 rows where 5"), ("no_vg", "wrote no vg"),
                                        ("reversed", "not from 0 to 1")])
def test_a_bad_sweep_is_refused(tmp_path, case, says):
    (tmp_path / "currents.txt").write_text((CASES / f"currents_sweep_{case}.txt").read_text())
    with pytest.raises(currents.BenchError, match=says):
        currents.swept(tmp_path, sweep_sources())


def test_a_sweep_that_was_not_written_is_refused(tmp_path):
    with pytest.raises(currents.BenchError, match="wrote no such file"):
        currents.swept(tmp_path, sweep_sources())


FIGURES = {"reference_drain": 0.17, "unit_drain": 0.3, "gate": 0.48}


def loop(ref_d_error=0.0, vg_error=0.0):
    return {currents.STACK: {"ref_d": 0.17 + ref_d_error, "vg": 0.48 + vg_error},
            currents.UNIT: {"ref_d": 0.3, "vg": 0.48}}


@pytest.mark.parametrize("field, error, within, says", [
    ("ref_d", 0.0009, True, ""), ("ref_d", 0.0011, False, "left ref_d"),
    ("ref_d", -0.0009, True, ""), ("ref_d", -0.0011, False, "left ref_d"),
    ("vg", 0.099, True, ""), ("vg", 0.101, False, "other than the mirror's"),
    ("vg", -0.099, True, ""), ("vg", -0.101, False, "other than the mirror's"),
])
def test_the_loop_must_hold_ref_d_and_vg_near_their_targets(field, error, within, says):
    """ref_d within a millivolt of its target, vg within 0.1 V of the sizing's gate voltage."""
    values = loop(**{f"{field}_error": error})
    if within:
        currents.settled(values, FIGURES)
    else:
        with pytest.raises(currents.BenchError, match=says):
            currents.settled(values, FIGURES)


# COMMAND

def test_command_passes_the_schematic(built, tmp_path):
    result = witradix("currents", built / "dac10_array.spice", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("src")]
    assert [row[0] for row in rows] == [f"src{index}" for index in range(13)]
    assert "m8 ratio" in result.stdout and "CURRENTS PASS" in result.stdout


def test_command_fails_a_ratio_the_sizing_does_not_hold(built, design, tmp_path):
    changed = json.loads(json.dumps(design))
    changed["unit"]["cells"]["m8"]["ratio"][POINT] *= 2
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(changed))
    result = witradix("currents", built / "dac10_array.spice", "--sizes", sizes, "--out", tmp_path / "run")
    assert result.returncode == 1, result.stderr
    assert "DISAGREES" in result.stdout and "CURRENTS FAIL" in result.stdout


@pytest.mark.parametrize("netlist, says", [("missing.spice", "no such netlist"),
                                            ("garbled", "no .ends"),
                                            ("trial", "0 subcircuits dac10_array")])
def test_command_cannot_run_on_a_bad_netlist(built, tmp_path, netlist, says):
    path = {"garbled": CASES / "currents_garbled.spice", "trial": built / "dac10_trial.spice"}.get(
        netlist, tmp_path / netlist)
    result = witradix("currents", path, "--out", tmp_path / "run")
    assert result.returncode == 2
    assert says in result.stderr


def test_command_refuses_a_netlist_without_a_source_port(built, tmp_path):
    netlist = tmp_path / "dac10_array.spice"
    lines = (built / "dac10_array.spice").read_text().splitlines()
    lines[0] = lines[0].replace(" src12", "")
    netlist.write_text("\n".join(line for line in lines if not line.startswith("Xsrc12")) + "\n")
    result = witradix("currents", netlist, "--out", tmp_path / "run")
    assert result.returncode == 2
    assert "ports" in result.stderr


def test_command_refuses_an_unknown_point(built, tmp_path):
    result = witradix("currents", built / "dac10_array.spice", "--point", "tt 99 C", "--out", tmp_path)
    assert result.returncode == 2
    assert "not one of" in result.stderr


def test_command_without_ngspice_cannot_run(built, tmp_path):
    result = witradix("currents", built / "dac10_array.spice", "--out", tmp_path, path=tmp_path)
    assert result.returncode == 2
    assert "ngspice is not on PATH" in result.stderr
