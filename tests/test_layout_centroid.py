import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import edited, write
from witradix.check.layout import (CENTROID_BOUND, Gate, LayoutCheckError, centroid_problems, centroids, check,
                                   pitches, source_devices, unit_width, worst)
from witradix.layout import array, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PITCH = tech.snap(7.0 + array.GAP)


def um(value):
    return int(round(value / tech.DBU))


# CENTROIDS OF DEVICE POSITIONS

def offsets(**nets):
    """Each net as one single-unit device at (dx, dy) pitches from the origin, in pitches of 10 by 4."""
    members = {net: [(dx * 10, dy * 4, 1)] for net, (dx, dy) in nets.items()}
    return centroids(members, (0, 0), (10, 4))


@pytest.mark.parametrize("dx, fails", [(CENTROID_BOUND + 1, True), (CENTROID_BOUND + 0.01, True),
                                       (CENTROID_BOUND, False), (CENTROID_BOUND - 0.01, False)])
def test_bound_along_x(dx, fails):
    found = offsets(src3=(dx, 0))
    assert found[0].distance == pytest.approx(dx)
    assert bool(centroid_problems(found)) == fails


def test_bound_is_on_the_distance():
    side = CENTROID_BOUND / 2 ** 0.5 + 0.01
    problems = centroid_problems(offsets(src3=(side, -side)))
    assert problems == [f"src3 centroid is {2 ** 0.5 * side:.2f} unit pitches from the array centre, "
                        f"more than {CENTROID_BOUND:g}"]
    assert not centroid_problems(offsets(src3=(side - 0.02, -(side - 0.02))))


@pytest.mark.parametrize("offset", [(2.0, 0.5), (0.5, -2.5)])
def test_worse_of_two_in_either_order(offset):
    near, far = (0.25, 0.25), offset
    for first, second, expected in ((near, far, "src2"), (far, near, "src1")):
        found = offsets(src1=first, src2=second)
        assert worst(found).net == expected
        assert worst(found).distance == pytest.approx((offset[0] ** 2 + offset[1] ** 2) ** 0.5)


def test_devices_are_weighted_by_units():
    # one unit at +9 and an eight-unit cell at -1 balance at the centre
    found = centroids({"src7": [(90, 0, 1), (-10, 0, 8)]}, (0, 0), (10, 4))
    assert found[0].dx == pytest.approx(1 / 9) and found[0].units == 9 and found[0].devices == 2


def test_port_without_a_device_is_an_error():
    with pytest.raises(LayoutCheckError, match="port src4 has no device"):
        centroids({"src3": [(0, 0, 1)], "src4": []}, (0, 0), (10, 4))


def test_no_source_net_is_an_error():
    with pytest.raises(LayoutCheckError, match="no current-source net"):
        centroids({}, (0, 0), (10, 4))


# DEVICES OF A PORT

PORTS = {11: "src3", 12: "src7"}                 # net -> port
VSS_NET = 10


def device(x, width, terminals):
    return Gate(kdb.Box(x, 0, x + width, 500), False, width, terminals)


def test_devices_by_port_and_units():
    found = [device(0, 7000, [11, VSS_NET]), device(8000, 56000, [VSS_NET, 12]), device(65000, 7000, [VSS_NET, 99])]
    assert source_devices(found, PORTS, 7000) == {"src3": [(3500, 250, 1)], "src7": [(36000, 250, 8)]}


def test_unit_is_the_narrowest_real_gate():
    # a narrower dummy does not count
    gates = [device(0, 7000, [11, VSS_NET]), device(8000, 56000, [12, VSS_NET]), Gate(kdb.Box(0, 0, 10, 10), True, 10)]
    assert unit_width(gates) == 7000
    assert unit_width(gates[::-1]) == 7000


@pytest.mark.parametrize("width", [7001, 55999])
def test_width_off_a_whole_unit_is_an_error(width):
    with pytest.raises(LayoutCheckError, match="not a whole number of 7000 dbu units"):
        source_devices([device(0, width, [11, VSS_NET])], PORTS, 7000)


def test_gate_between_two_ports_is_an_error():
    with pytest.raises(LayoutCheckError, match="terminals on both src3 and src7"):
        source_devices([device(0, 7000, [12, 11])], PORTS, 7000)


# PITCHES

def gate(x, y, width):
    return Gate(kdb.Box(x, y, x + width, y + 5), False, width)


def test_pitches_of_a_grid():
    # row pairs 30 apart with 10 inside a pair, and a wide cell beside the single units
    gates = [gate(x, y, 7) for x in (0, 12, 24) for y in (0, 10, 30, 40)]
    gates.append(gate(40, 0, 56))
    assert pitches(gates, 7) == (12, 15)


def test_pitches_ignore_a_tall_band_in_either_order():
    # a taller middle band, and a wider gap once along a row
    gates = [gate(x, y, 7) for x in (0, 12, 24, 40) for y in (0, 10, 30, 40, 80, 90, 110, 120)]
    assert pitches(gates, 7) == (12, 15)
    assert pitches(gates[::-1], 7) == (12, 15)


def test_no_single_unit_neighbours_is_an_error():
    gates = [gate(x, y, 7) for x, y in ((0, 0), (0, 10), (0, 20))] + [gate(12, 0, 56)]
    with pytest.raises(LayoutCheckError, match="x pitch is unknown"):
        pitches(gates, 7)


def test_two_gate_rows_are_too_few():
    gates = [gate(x, y, 7) for x in (0, 12) for y in (0, 10)]
    with pytest.raises(LayoutCheckError, match="too few to give the y pitch"):
        pitches(gates, 7)


# CONNECTIVITY OF A DRAWN ARRAY

def centroid_spec():
    """Ten columns of single units in two row pairs, every slot filled."""
    sources = [array.Source("src0", 1, 1), array.Source("src1", 2, 1), array.Source("src2", 4, 1),
               array.Source("src3", 8, 1), array.Source("src4", 23, 1)]
    return array.ArraySpec("centroid_array", sources, reference={1: 2}, columns={1: 10})


@pytest.fixture(scope="module")
def centroid_array(tmp_path_factory):
    spec = centroid_spec()
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, rows = array.draw(layout, spec)
    return write(layout, cell, tmp_path_factory.mktemp("centroid") / "centroid_array.gds"), rows, spec


def disconnect(rows, spec, net, keep):
    """Remove the drain via1 of every device of net whose island centre x (um) fails keep."""
    height = array.island_height(spec.length)

    def edit(layout, top):
        shapes = top.shapes(layout.layer(*tech.VIA1))
        for row in rows:
            for (x1, x2), island in zip(row.x, row.islands):
                for half, device in enumerate(island):
                    if device.drain != net or keep((x1 + x2) / 2):
                        continue
                    y1 = row.y if half == 0 else row.y + height - array.DRAIN_HEIGHT
                    drain = kdb.Box(um(x1), um(y1), um(x2), um(y1 + array.DRAIN_HEIGHT))
                    for shape in list(shapes.each_overlapping(drain)):
                        shapes.erase(shape)
    return edit


def kept_dx(rows, net, keep):
    xs = [(x1 + x2) / 2 for row in rows for (x1, x2), island in zip(row.x, row.islands)
          for device in island if device.drain == net and keep((x1 + x2) / 2)]
    return sum(xs) / len(xs) / PITCH


def by_net(result):
    return {c.net: c for c in result.centroids}


def test_drawn_array_is_centred(centroid_array):
    result = check(centroid_array[0])
    assert result.passed, result.problems
    assert result.pitch[0] == pytest.approx(PITCH)
    assert [c.net for c in result.centroids] == ["src0", "src1", "src2", "src3", "src4", "ref_d"]
    assert by_net(result)["src4"].devices == 23


def test_source_pulled_past_the_bound_fails(centroid_array, tmp_path):
    path, rows, spec = centroid_array

    def keep(x):
        return x > 3 * PITCH

    result = check(edited(path, tmp_path / "pulled.gds", disconnect(rows, spec, "src4", keep)))
    src4 = by_net(result)["src4"]
    assert src4.dx == pytest.approx(kept_dx(rows, "src4", keep), abs=1e-3)
    assert src4.devices == 5 and CENTROID_BOUND + 0.5 < src4.distance < CENTROID_BOUND + 1.5
    assert not result.passed and result.worst.net == "src4"
    assert result.problems == [f"src4 centroid is {src4.distance:.2f} unit pitches from the array centre, "
                               f"more than {CENTROID_BOUND:g}"]


def test_source_pulled_to_inside_the_bound_passes(centroid_array, tmp_path):
    path, rows, spec = centroid_array

    def keep(x):
        return x > 0

    result = check(edited(path, tmp_path / "inside.gds", disconnect(rows, spec, "src4", keep)))
    src4 = by_net(result)["src4"]
    assert src4.dx == pytest.approx(kept_dx(rows, "src4", keep), abs=1e-3)
    assert CENTROID_BOUND - 0.5 < src4.distance <= CENTROID_BOUND
    assert result.passed, result.problems


def test_port_left_without_devices_is_an_error(centroid_array, tmp_path):
    path, rows, spec = centroid_array
    bare = edited(path, tmp_path / "bare.gds", disconnect(rows, spec, "src2", lambda x: False))
    with pytest.raises(LayoutCheckError, match="port src2 has no device"):
        check(bare)


def test_gate_inside_its_diffusion_is_an_error(centroid_array, tmp_path):
    # a poly square inside a diffusion square leaves source/drain on all four sides
    def island(layout, top):
        left, bottom = top.bbox().right + um(5), top.bbox().bottom
        top.shapes(layout.layer(*tech.DIFF)).insert(kdb.Box(left, bottom, left + um(2), bottom + um(2)))
        top.shapes(layout.layer(*tech.POLY)).insert(kdb.Box(left + um(0.75), bottom + um(0.75),
                                                            left + um(1.25), bottom + um(1.25)))

    with pytest.raises(LayoutCheckError, match="no single channel direction"):
        check(edited(centroid_array[0], tmp_path / "square_gate.gds", island))


def labels(layout, top):
    return top.shapes(layout.layer(*tech.MET4_LABEL))


def test_unlabelled_array_is_an_error(centroid_array, tmp_path):
    path = edited(centroid_array[0], tmp_path / "unlabelled.gds", lambda ly, top: labels(ly, top).clear())
    with pytest.raises(LayoutCheckError, match="no current-source port"):
        check(path)


def test_label_off_the_metal_is_an_error(centroid_array, tmp_path):
    def move(layout, top):
        for shape in labels(layout, top).each():
            if shape.text.string == "src3":
                shape.text = kdb.Text("src3", kdb.Trans(top.bbox().left - 1000, top.bbox().bottom - 1000))

    with pytest.raises(LayoutCheckError, match="label src3 at .* is on no met4 shape"):
        check(edited(centroid_array[0], tmp_path / "loose_label.gds", move))


def test_label_on_two_nets_is_an_error(centroid_array, tmp_path):
    def copy(layout, top):
        spots = {shape.text.string: shape.text.trans for shape in labels(layout, top).each()}
        labels(layout, top).insert(kdb.Text("src3", spots["src2"]))

    with pytest.raises(LayoutCheckError, match="label src3 names two separate met4 nets"):
        check(edited(centroid_array[0], tmp_path / "split_label.gds", copy))


def test_two_ports_on_one_net_are_an_error(centroid_array, tmp_path):
    def relabel(layout, top):
        for shape in list(labels(layout, top).each()):
            if shape.text.string == "src1":
                labels(layout, top).insert(kdb.Text("src9", shape.text.trans))

    with pytest.raises(LayoutCheckError, match="ports src1 and src9 are one net"):
        check(edited(centroid_array[0], tmp_path / "twice.gds", relabel))


# COMMAND

def witradix(*arguments):
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(sys.path))
    return subprocess.run([sys.executable, "-m", "witradix", *map(str, arguments)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_command_fails_a_pulled_source(centroid_array, tmp_path):
    path, rows, spec = centroid_array
    pulled = edited(path, tmp_path / "pulled.gds", disconnect(rows, spec, "src4", lambda x: x > 3 * PITCH))
    run = witradix("check-layout", pulled)
    assert run.returncode == 1
    assert "fail: src4 centroid is" in run.stdout and "LAYOUT CHECK FAIL centroid_array" in run.stdout


@pytest.mark.parametrize("path", [Path("absent.gds"), CASES / "layout_garbled.gds2"])
def test_command_cannot_check_a_missing_or_garbled_gds(path, tmp_path):
    run = witradix("check-layout", path if path.is_absolute() else tmp_path / path)
    assert run.returncode == 2
    assert "LAYOUT CHECK ERROR" in run.stdout and "error:" in run.stderr
    assert ("no GDS" if path.name == "absent.gds" else "can't be read as GDS") in run.stderr


def test_drawn_trial_passes(tmp_path):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, _ = array.draw(layout, array.trial_spec())
    run = witradix("check-layout", write(layout, cell, tmp_path / "dac10_trial.gds"))
    assert run.returncode == 0, run.stdout
    table = {line.split()[0]: line.split() for line in run.stdout.splitlines() if line.split()}
    for net in [f"src{index}" for index in range(8)] + ["ref_d"]:
        assert net in table and len(table[net]) == 6, net
    assert table["src7"][1:3] == ["13", "104"]
    assert "LAYOUT CHECK PASS dac10_trial" in run.stdout
