import json
from pathlib import Path

import pytest

from witradix.bench import currents
from witradix.layout import array as generator

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "dac10" / "sizes.json"
AGREE = 0.01                 # simulated over predicted full scale, either way
POINT = "tt 27 C"


@pytest.fixture(scope="module")
def design():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run witradix size and commit its sizes.json")
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def array(design):
    """The committed design as the generator's array, with the sizing's full scale at tt 27 C."""
    unit = design["unit"]
    sources = [generator.Source(source["net"], source["units"], source["m"]) for source in design["sources"]]
    reference = {int(name[1:]): count for name, count in design["reference"]["cells"].items()}
    columns = {m: 4 for m in {source.m for source in sources} | set(reference)}
    built = generator.ArraySpec("dac10_array", sources, reference, unit_width=unit["W_um"], length=unit["L_um"],
                                columns=columns)
    return built, design["full_scale"]["mA"][POINT] * 1e-3


def simulate(design, built, folder):
    """Full scale of the schematic array with every drain where the stack holds it, from the currents bench."""
    netlist = folder / "dac10_array.spice"
    netlist.write_text(generator.netlist(built))
    result = currents.measure(netlist, SIZES, POINT, folder / "run", root=ROOT)
    assert result.held[currents.STACK] == pytest.approx(design["stack"]["reference_drain_V"][POINT], abs=2e-3)
    return result.full_scale


@pytest.fixture(scope="module")
def simulated(design, array, tmp_path_factory):
    built, _ = array
    return simulate(design, built, tmp_path_factory.mktemp("fullscale"))


def agrees(predicted, simulated):
    return abs(simulated / predicted - 1) <= AGREE


def test_predicted_full_scale_matches_the_operating_point(array, simulated):
    _, predicted = array
    assert agrees(predicted, simulated), f"predicted {predicted * 1e3:.4f} mA, simulated {simulated * 1e3:.4f} mA"


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_prediction_off_by_two_would_be_caught(array, simulated, scale):
    _, predicted = array
    assert not agrees(predicted * scale, simulated)


def test_a_swapped_mirror_would_be_caught(array, simulated):
    """Reference over array in place of array over reference."""
    _, predicted = array
    reference = 10e-6
    swapped = reference ** 2 / predicted
    assert not agrees(swapped, simulated)
