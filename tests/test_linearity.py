import ctypes
import json
from pathlib import Path

import numpy as np
import pytest

from witradix import model
from witradix.bench import linearity as bench
from witradix.bench import ngshared
from witradix.bench.currents import BenchError
from witradix.bench.ngshared import SpiceError
from witradix.weights import parse as parse_weights

from test_model import FALLING, NARROW, TIE, WIDE

ROOT = Path(__file__).resolve().parents[1]


class Summing:
    """A block whose outputs are sums of known source currents, with an idle leak on outp."""

    def __init__(self, currents, idle=0.0):
        self.currents = np.asarray(currents, dtype=float)
        self.idle = idle
        self.points = 0

    def outputs(self, pattern):
        self.points += 1
        pattern = np.asarray(pattern, dtype=bool)
        return self.idle + (pattern * self.currents).sum(), (~pattern * self.currents).sum()


# COMPARATOR ON KNOWN CURRENTS

@pytest.mark.parametrize("case", [WIDE, NARROW, FALLING, TIE], ids=["wide", "narrow", "falling", "tie"])
def test_comparator_gives_the_model_weights_on_the_hand_cases(case):
    currents, selected, weights, saturated = case
    block = Summing(currents, idle=0.25)
    measured = bench.measure(lambda pattern: block.outputs(pattern)[0], len(currents))
    assert measured.measurement.weights.tolist() == weights
    assert measured.measurement.selected.astype(int).tolist() == selected
    assert measured.measurement.saturated.tolist() == saturated
    assert measured.currents == pytest.approx(currents)
    assert measured.idle == 0.25


def test_a_pattern_met_twice_is_one_point():
    currents, _, _, _ = WIDE
    block = Summing(currents)
    measured = bench.measure(lambda pattern: block.outputs(pattern)[0], len(currents))
    patterns = {tuple(d.trial) for d in measured.decisions}
    assert block.points == 1 + len(currents) + len(patterns - {(i,) for i in range(len(currents))})


def test_weights_against_outn_fail_the_model_comparison():
    currents = [16.0, 18.0, 38.0, 55.0, 120.0]
    block = Summing(currents)
    wrong = bench.measure(lambda pattern: block.outputs(pattern)[1], len(currents))
    # the currents are the phase-1 points, which here read outn too
    wrong.currents = np.asarray(currents)
    with pytest.raises(BenchError, match="with no decision inside"):
        bench.against_model(wrong, 4, noise=1e-6)


def test_weights_measured_from_source_zero_up_fail_the_model_comparison():
    currents = np.array(WIDE[0])
    measured = bench.measure(lambda pattern: Summing(currents).outputs(pattern)[0], currents.size)
    # the loop of Fig. 4 run the wrong way round, on the same decisions' currents
    ascending = np.zeros_like(measured.measurement.selected)
    weights = np.ones(currents.size, dtype=np.int64)
    for j in range(1, currents.size):
        total = 0.0
        for i in range(j):
            if total + currents[i] <= currents[j]:
                total += currents[i]
                ascending[j, i] = True
        weights[j] = (ascending[j] * weights).sum()
    measured.measurement = model.Measurement(weights, ascending, measured.measurement.saturated)
    with pytest.raises(BenchError, match="source 3"):
        bench.against_model(measured, 2, noise=1e-6)


def test_a_weight_that_differs_on_a_tie_is_accepted():
    currents = np.array([16.0, 18.0, 34.0005])
    measured = bench.measure(lambda pattern: Summing(currents).outputs(pattern)[0], 3)
    assert measured.measurement.weights.tolist() == [1, 1, 2]
    # the bench's point of {1, 0} read above I_2 by less than the noise
    measured.measurement = model.Measurement(np.array([1, 1, 1]), measured.measurement.selected,
                                             measured.measurement.saturated)
    measured.decisions[-1].phase2 = 34.0006
    reference, difference = bench.against_model(measured, 2, noise=1e-3)
    assert reference.tolist() == [1, 1, 2]
    assert difference >= 0


def test_a_failed_point_is_never_a_decision():
    currents = [16.0, 18.0, 38.0, 55.0]
    block = Summing(currents)
    calls = []

    def outp(pattern):
        calls.append(pattern)
        if len(calls) == 7:
            raise SpiceError("ngspice: 'op' failed: no convergence")
        return block.outputs(pattern)[0]

    with pytest.raises(SpiceError):
        bench.measure(outp, len(currents))


# RESIDUES AND GAPS

def test_residues_in_currents_of_source_zero():
    currents = [16.0, 18.0, 38.0, 55.0]
    measured = bench.measure(lambda pattern: Summing(currents).outputs(pattern)[0], 4)
    # 18 - 16, 38 - 34, 55 - 54
    assert bench.residues(measured) == pytest.approx([0.0, 2 / 16, 4 / 16, 1 / 16])


@pytest.mark.parametrize("residue, gap", [(2.001, True), (1.999, False), (2.0, False)])
def test_gap_just_past_g(residue, gap):
    assert bench.gaps([0.0, 0.5, residue, 0.1], 2) == ([2] if gap else [])


# LINEARITY FIGURES

def test_worst_codes_in_both_orders():
    found = bench.Linearity(inl=np.array([0.0, 0.3, -0.4, 0.0]), dnl=np.array([0.3, -0.7, 0.4]))
    assert (found.inl_lsb, found.inl_code, found.dnl_lsb, found.dnl_code) == (0.4, 2, 0.7, 2)
    found = bench.Linearity(inl=np.array([0.0, -0.4, 0.3, 0.0]), dnl=np.array([0.4, -0.7, 0.3]))
    assert (found.inl_lsb, found.inl_code, found.dnl_lsb, found.dnl_code) == (0.4, 1, 0.7, 2)


def test_nominal_weights_of_binary_units_are_sums_of_smaller_ones():
    assert bench.nominal_weights([1, 2, 4, 8]).tolist() == [1, 1, 2, 4]


# DIRECT CODES

def test_direct_codes_hold_the_ends_and_the_major_carry():
    weights = [1, 1, 2, 4, 8, 15, 30, 56, 111, 222, 441, 881, 1758]
    codes = bench.direct_codes(weights, 10)
    assert len(codes) == 8 and len(set(codes)) == 8
    assert {0, 1023, 511, 512} <= set(codes)
    patterns, _ = model.precorrect(np.array(weights), np.arange(1024), 10)
    switched = (patterns[1:] != patterns[:-1]).sum(axis=-1)
    most = int(np.argmax(switched))
    assert {most, most + 1} <= set(codes)


def line_with_bow(bow, lsb=1e-6):
    codes = np.array([0, 100, 511, 512, 900, 1023])
    summed = codes * lsb + 3e-8
    direct = summed + bow * lsb * 4 * codes * (1023 - codes) / 1023 ** 2
    return codes, summed, direct


@pytest.mark.parametrize("bow, passes", [(0.099, True), (0.101, False)])
def test_direct_bend_just_inside_and_past(bow, passes):
    bent = bench.bending(*line_with_bow(bow))
    assert (bent <= bench.DIRECT_BOUND) is passes
    assert bent == pytest.approx(bow, rel=1e-3)


def test_direct_bend_ignores_gain_and_offset():
    codes, summed, _ = line_with_bow(0.0)
    assert bench.bending(codes, summed, 1.02 * summed + 5e-8) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("codes, summed, direct", [
    ([0, 511, 1023], [0.0, 5.11e-4, 1.023e-3], [0.0, float("nan"), 1.0e-3]),
    ([0, 511, 1023], [0.0, 5.11e-4, 1.023e-3], [0.0, 1.0e-3]),
    ([1, 511, 1023], [0.0, 5.11e-4, 1.023e-3], [0.0, 5.1e-4, 1.0e-3]),
    ([0, 511, 1023], [1.023e-3, 5.11e-4, 0.0], [1.0e-3, 5.1e-4, 0.0]),
    ([0, 1023], [0.0, 1.023e-3], [0.0, 1.0e-3]),
], ids=["nan", "short", "no-zero", "falling", "two-codes"])
def test_direct_bend_refuses_garbled_sets(codes, summed, direct):
    with pytest.raises(BenchError):
        bench.bending(codes, summed, direct)


# WEIGHTS FILE

def test_weights_file_keeps_residues_and_currents():
    from witradix.weights import dump
    text = dump(2, [1, 1, 2], [1], "linearity tt", residues=[0.0, 0.1, 0.2], currents=[1e-7, 1.2e-7, 2.1e-7])
    read = parse_weights(text)
    assert read.residues == [0.0, 0.1, 0.2] and read.currents[2] == 2.1e-7 and read.run == "linearity tt"


@pytest.mark.parametrize("extra", [{"residues": [0.0, 0.1]}, {"currents": [1e-7, "x", 2e-7]},
                                   {"currents": [1e-7, 0.0, 2e-7]}, {"residues": "none"}])
def test_weights_file_refuses_garbled_measurements(extra):
    from witradix.weights import WeightsError
    data = {"bits": 2, "weights": [1, 1, 2]}
    data.update(extra)
    with pytest.raises(WeightsError):
        parse_weights(json.dumps(data))


# NGSPICE SESSION

@pytest.fixture(scope="module")
def spice():
    try:
        return ngshared.session()
    except SpiceError as error:
        pytest.fail(f"ngspice's shared library is needed: {error}")


def load(spice, tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    spice.command(f"source {deck}")


def test_session_reads_a_divider(spice, tmp_path):
    load(spice, tmp_path, "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.end\n")
    values = spice.operating_point(["v(b)", "i(v1)"])
    assert values["v(b)"] == pytest.approx(1.5)
    assert values["i(v1)"] == pytest.approx(-0.5e-3)
    assert not spice.plot().startswith("op")
    spice.command("remcirc")


def test_session_fails_a_point_that_does_not_converge(spice, tmp_path):
    load(spice, tmp_path, "* relaxation\nb1 a 0 v = v(a) > 0.5 ? 0 : 1\nr1 a 0 1k\n"
                          ".option itl1=20 gminsteps=0 srcsteps=0\n.end\n")
    with pytest.raises(SpiceError, match="failed"):
        spice.operating_point(["v(a)"])
    spice.command("remcirc")


def test_session_fails_a_missing_vector(spice, tmp_path):
    load(spice, tmp_path, "* divider\nv1 a 0 2\nr1 a 0 1k\n.end\n")
    with pytest.raises(SpiceError, match="no vector i\\(vnone\\)"):
        spice.operating_point(["i(vnone)"])
    spice.command("remcirc")


class FakeLibrary:
    """Answers of a library that garbles its vectors."""

    def __init__(self, session, values, plot=b"op7", exit_status=None):
        self.session = session
        self.values = values
        self.plot = b"const"
        self.next_plot = plot
        self.exit_status = exit_status
        self.keep = []

    def ngSpice_Command(self, text):
        if text == b"op":
            self.plot = self.next_plot
            if self.exit_status is not None:
                self.session._exit(self.exit_status, False, False, 0, None)
        return 0

    def ngSpice_CurPlot(self):
        return self.plot

    def ngGet_Vec_Info(self, name):
        if self.values is None:
            return ctypes.POINTER(ngshared._Vector)()
        data = (ctypes.c_double * max(len(self.values), 1))(*self.values)
        vector = ngshared._Vector(name, 0, 0, ctypes.cast(data, ctypes.POINTER(ctypes.c_double)), None,
                                  len(self.values))
        self.keep += [data, vector]
        return ctypes.pointer(vector)


def fake_session(values, **options):
    session = ngshared.Session.__new__(ngshared.Session)
    session.stdout, session.stderr, session.exited, session.log = [], [], None, None
    session._lib = FakeLibrary(session, values, **options)
    return session


@pytest.mark.parametrize("values, says", [
    ([float("nan")], "not a finite number"),
    ([float("inf")], "not a finite number"),
    ([], "holds no real value"),
    (None, "no vector"),
    ([1e-3, 2e-3], "holds 2 values"),
], ids=["nan", "inf", "empty", "missing", "two-values"])
def test_session_refuses_a_garbled_answer(values, says):
    with pytest.raises(SpiceError, match=says):
        fake_session(values).operating_point(["i(vsensep)"])


def test_session_refuses_a_point_without_a_new_plot():
    with pytest.raises(SpiceError, match="no new operating-point plot"):
        fake_session([1e-3], plot=b"const").operating_point(["i(vsensep)"])


def test_session_refuses_an_exit():
    with pytest.raises(SpiceError, match="exited"):
        fake_session([1e-3], exit_status=1).operating_point(["i(vsensep)"])


# THE BENCH ON THE SCHEMATIC NETLIST

def test_main_refuses_missing_inputs(tmp_path, capsys):
    assert bench.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice"),
                       "--out", str(tmp_path)]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert bench.main(["--out", str(tmp_path)]) == 2


def test_bench_on_the_schematic_block_agrees_with_the_model(spice, tmp_path):
    """The whole bench at tt on the schematic netlist of build/schematic: weights and INL as the model gives them."""
    folder = ROOT / "build" / "schematic"
    cells = sorted(folder.glob("dac10*.spice"))
    if folder / "dac10.spice" not in cells:
        pytest.fail(f"{folder}/dac10.spice is missing: run make layout first")
    netlist = tmp_path / "dac10.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in cells if path.stem != "dac10_trial"))
    from witradix.lut.kit import Kit
    from witradix.size.spec import read as read_spec
    header = tmp_path / "header.spice"
    header.write_text("\n".join(Kit("sky130A").section("tt") + [".temp 27", ".option klu"]) + "\n")
    spec = read_spec(ROOT / "spec" / "dac10.toml", ROOT)
    lines = []

    class Out:
        def write(self, text):
            lines.append(text)

    found, within = bench.run(header, netlist, tmp_path / "run", spec, "linearity schematic tt", out=Out(),
                              session=spice)
    printed = dict(line.split(" = ") for line in "".join(lines).splitlines() if " = " in line)
    assert float(printed["model_inl_diff_lsb"]) <= bench.MODEL_AGREE
    assert float(printed["direct_lsb"]) <= bench.DIRECT_BOUND
    assert int(printed["points"]) <= 100
    written = parse_weights((tmp_path / "run" / "weights.json").read_text())
    assert len(written.weights) == 13 and written.weights[0] == 1
    assert written.weights[12] == pytest.approx(written.currents[12] / written.currents[0] / 2, rel=0.05)
    assert within == 1
