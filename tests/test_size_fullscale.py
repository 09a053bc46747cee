import json
import re
from pathlib import Path

import pytest

from witradix.layout import array as generator
from witradix.lut import spice
from witradix.lut.kit import Kit
from witradix.size import spec as specs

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


def deck(design, built):
    """The schematic array at tt 27 C with every drain where the stack holds it: each source's at its own
    voltage, and the reference group's at the reference cascode's source, fed 10 uA by a loop on the gate."""
    spec = specs.read(ROOT / design["spec"], ROOT)
    nodes = design["stack"]["nodes_V"][POINT]
    reference_drain = design["stack"]["reference_drain_V"][POINT]
    netlist = generator.netlist(built)
    ports = netlist.splitlines()[0].split()[2:]
    lines = ["* full scale of the schematic dac10_array at tt 27 C",
             f'.lib "{Kit(spec.kit).library}" tt', ".temp 27", ".option klu", netlist,
             f"xarray {' '.join(ports)} dac10_array", "vss vss 0 0"]
    for source in design["sources"]:
        lines.append(f"v{source['net']} {source['net']} 0 {nodes[str(source['index'])]['drain']}")
    lines += [f"iref 0 ref_d {spec.reference_current}",
              f"vset set 0 {reference_drain}",
              "eloop ref_g 0 ref_d set 1000",
              "vline vg ref_g 0",
              f".nodeset v(ref_g)={design['stack']['gate_V'][POINT]} v(ref_d)={reference_drain}",
              ".control", "op",
              "let full = " + " + ".join(f"-i(v{source['net']})" for source in design["sources"]),
              "print full", "print v(ref_d)", ".endc", ".end", ""]
    return "\n".join(lines), reference_drain


def simulate(design, built, folder):
    text, reference_drain = deck(design, built)
    log = spice.run(folder, text, name="fullscale")
    found = re.search(r"^full\s*=\s*(\S+)", log, re.MULTILINE)
    held = re.search(r"^v\(ref_d\)\s*=\s*(\S+)", log, re.MULTILINE)
    assert found and held, "ngspice printed no full scale"
    assert float(held.group(1)) == pytest.approx(reference_drain, abs=2e-3)
    return float(found.group(1))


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
