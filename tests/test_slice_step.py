import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from witradix.bench import slice_step
from witradix.bench.slice_step import FALL, RISE, StepError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "dac10" / "sizes.json"
CASES = ROOT / "tests" / "cases"
VDD = 1.62
STEP = 1e-12
LSB = 2e-3 / 1023


def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


def triangle(time, centre, half_width, height):
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def waves(dips=(0.2, 0.15), moves=(1e-4, 2e-4), taus=(0.3e-9, 0.4e-9), current=5e-4, stop=41e-9, top=VDD,
          drift=0.0):
    """A synthetic slice run: d rises at 1 ns and falls at 21 ns, both in 50 ps."""
    time = np.arange(0, stop + STEP / 2, STEP)
    d = ramp(time, 1e-9, 50e-12, 0, VDD) - ramp(time, 21e-9, 50e-12, 0, VDD)
    gp = ramp(time, 1.1e-9, 200e-12, 0, top) - ramp(time, 21.1e-9, 100e-12, 0, top)
    gn = ramp(time, 1.1e-9, 100e-12, VDD, 0) + ramp(time, 21.03e-9, 200e-12, 0, VDD)
    com = 0.73 - triangle(time, 1.15e-9, 50e-12, dips[0]) - triangle(time, 21.15e-9, 50e-12, dips[1])
    src = 0.21 - triangle(time, 1.5e-9, 0.5e-9, moves[0]) - triangle(time, 21.5e-9, 0.5e-9, moves[1])
    rise, fall = 1.025e-9, 21.025e-9
    output = np.full_like(time, -current)
    after = time > rise
    output[after] = current - 2 * current * np.exp(-(time[after] - rise) / taus[0])
    after = time > fall
    output[after] = -current + 2 * current * np.exp(-(time[after] - fall) / taus[1])
    output += drift * np.clip((time - 20e-9) / 1e-9, 0, None) * (time <= 21e-9)
    return {"time": time, "d": d, "gp": gp, "gn": gn, "com": com, "src": src,
            "ioutp": (current + output) / 2, "ioutn": (current - output) / 2}


# EDGES

def test_edge_time_of_a_ramp():
    time = np.arange(0, 3e-9, STEP)
    # 0 to 1.8 V in 200 ps from 1 ns: 10 % at 1.02 ns, 90 % at 1.18 ns
    rising = ramp(time, 1e-9, 200e-12, 0, 1.8)
    assert slice_step.edge_time(time, rising, 0, 1.8, 0, RISE) == pytest.approx(160e-12, abs=1e-15)
    # 1.8 to 0 V in 100 ps from 2 ns: 90 % at 2.01 ns, 10 % at 2.09 ns
    falling = ramp(time, 2e-9, 100e-12, 1.8, 0)
    assert slice_step.edge_time(time, falling, 0, 1.8, 0, FALL) == pytest.approx(80e-12, abs=1e-15)


def test_an_edge_that_stops_short_of_90_percent_is_an_error():
    time = np.arange(0, 3e-9, STEP)
    short = ramp(time, 1e-9, 200e-12, 0, 0.89 * 1.8)
    with pytest.raises(StepError, match="does not rise"):
        slice_step.edge_time(time, short, 0, 1.8, 0, RISE)


# SETTLING

def test_settling_of_an_rc_step():
    # 1 mA with a 1 ns time constant is within 0.5 LSB (1e-3 / 1023 A) after ln(1023) ns = 6.9305 ns
    time = np.arange(0, 21e-9, STEP)
    values = 1e-3 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 1e-9))
    found = slice_step.settling_time(time, values, 1e-9, time[-1], 1e-3, LSB / 2)
    assert found == pytest.approx(6.9305e-9, abs=1e-12)


@pytest.mark.parametrize("height, settles", [(1.001, True), (0.999, False)])
def test_a_spike_just_past_the_band_counts(height, settles):
    time = np.arange(0, 3e-9, STEP)
    values = triangle(time, 1.5e-9, 0.1e-9, height * LSB / 2)
    found = slice_step.settling_time(time, values, 1e-9, time[-1], 0.0, LSB / 2)
    assert (found > 0) == settles
    if settles:
        # back inside 0.1 ns * (1 - 1 / 1.001) after the peak at 1.5 ns
        assert found == pytest.approx(0.5e-9 + 0.1e-9 * (1 - 1 / 1.001), abs=1e-15)


def test_a_step_still_outside_the_band_at_the_end_is_an_error():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(StepError, match="still outside"):
        slice_step.settling_time(time, np.full_like(time, 1e-3), 1e-9, time[-1], 0.0, LSB / 2)


# WORST OF THE TWO EDGES

@pytest.mark.parametrize("figures, expected", [({"rise": 1.0, "fall": 2.0}, ("fall", 2.0)),
                                               ({"rise": 2.0, "fall": 1.0}, ("rise", 2.0))])
def test_worst_takes_the_larger_in_either_order(figures, expected):
    assert slice_step.worst(figures) == expected


def test_worst_of_nothing_is_an_error():
    with pytest.raises(StepError):
        slice_step.worst({})


@pytest.mark.parametrize("order", [0, 1])
def test_measure_takes_the_worse_edge_in_either_order(order):
    dips, moves, taus = (0.2, 0.15), (1e-4, 2e-4), (0.3e-9, 0.4e-9)
    if order:
        dips, moves, taus = dips[::-1], moves[::-1], taus[::-1]
    figures = slice_step.measure(waves(dips, moves, taus), LSB)
    assert figures["com_dip_mV"] == pytest.approx(200, abs=0.01)
    assert figures["src_move_mV"] == pytest.approx(0.2, abs=1e-4)
    # ln(1023) times the slower time constant
    assert figures["settle_ns"] == pytest.approx(0.4 * math.log(1023), abs=1e-3)
    labels = ("rise", "fall") if not order else ("fall", "rise")
    assert figures[f"com_dip_{labels[0]}_mV"] == pytest.approx(200, abs=0.01)
    assert figures[f"com_dip_{labels[1]}_mV"] == pytest.approx(150, abs=0.01)
    assert figures[f"settle_{labels[1]}_ns"] == pytest.approx(0.4 * math.log(1023), abs=1e-3)


def test_measure_reads_the_drawn_edges():
    figures = slice_step.measure(waves(), LSB)
    assert figures["gp_rise_ps"] == pytest.approx(160, abs=0.01)
    assert figures["gn_fall_ps"] == pytest.approx(80, abs=0.01)
    assert figures["gp_fall_ps"] == pytest.approx(80, abs=0.01)
    assert figures["gn_rise_ps"] == pytest.approx(160, abs=0.01)
    assert figures["skew_rise_ps"] == pytest.approx(50, abs=0.01)
    assert figures["skew_fall_ps"] == pytest.approx(20, abs=0.01)
    assert figures["current_uA"] == pytest.approx(500, abs=1e-3)
    assert figures["com_rise_V"] == pytest.approx(0.73) and figures["src_fall_V"] == pytest.approx(0.21)


# LIMITS

@pytest.mark.parametrize("spread, fails", [(0.11, True), (0.09, False)])
def test_an_output_still_moving_at_the_end_of_a_half(spread, fails):
    # a ramp of twice the spread over the last ns leaves the mean at its middle
    drawn = waves(drift=2 * spread * LSB / 2)
    if fails:
        with pytest.raises(StepError, match="still moves"):
            slice_step.measure(drawn, LSB)
    else:
        slice_step.measure(drawn, LSB)


@pytest.mark.parametrize("length, fails", [(1.9e-9, True), (2.1e-9, False)])
def test_a_half_too_short_to_settle(length, fails):
    drawn = waves(taus=(0.05e-9, 0.05e-9), stop=21.025e-9 + length)
    if fails:
        with pytest.raises(StepError, match="lasts"):
            slice_step.measure(drawn, LSB)
    else:
        slice_step.measure(drawn, LSB)


def test_a_switch_gate_short_of_the_rail_is_an_error():
    with pytest.raises(StepError, match="gp does not rise"):
        slice_step.measure(waves(top=0.89 * VDD), LSB)


def test_a_second_rise_of_d_is_an_error():
    drawn = waves()
    drawn["d"] = drawn["d"] + ramp(drawn["time"], 30e-9, 50e-12, 0, VDD)
    with pytest.raises(StepError, match="3 edges"):
        slice_step.measure(drawn, LSB)


def test_a_d_that_never_moves_is_an_error():
    drawn = waves()
    drawn["d"] = np.zeros_like(drawn["time"])
    with pytest.raises(StepError, match="never leaves"):
        slice_step.measure(drawn, LSB)


# WAVEFORM FILES

@pytest.mark.parametrize("case, message", [("slice_step_empty.txt", "empty"),
                                           ("slice_step_garbled.txt", "not a number"),
                                           ("slice_step_headless.txt", "header"),
                                           ("slice_step_truncated.txt", "columns"),
                                           ("slice_step_nan.txt", "not finite"),
                                           ("slice_step_missing.txt", "no such file")])
def test_a_bad_waveform_file_is_refused(case, message):
    with pytest.raises(StepError, match=message):
        slice_step.read_waves(CASES / case)


def test_a_written_waveform_file_reads_back(tmp_path):
    drawn = waves(stop=3e-9)
    names = ["time", *slice_step.VECTORS]
    table = np.column_stack([drawn[name] for name in names])
    path = tmp_path / "slice_step.txt"
    np.savetxt(path, table, header=" ".join(names), comments=" ")
    read = slice_step.read_waves(path)
    assert np.allclose(read["gp"], drawn["gp"]) and np.allclose(read["time"], drawn["time"])


# BENCH

def test_source_lines_carry_the_drawn_strips():
    line = slice_step.device_line("xsource", "src", "vg", "nfet_01v8", 56.0, 1.0, 443)
    assert "ad=16.24 pd=112.58" in line and "as=8.4 ps=56.3" in line and line.endswith("m=443")


@pytest.mark.parametrize("arguments, message", [(("slice9", 12, "ss 125 C"), "no slice"),
                                                (("slice6", 0, "ss 125 C"), "not source 0"),
                                                (("slice6", 12, "ss 85 C"), "not one of")])
def test_a_slice_source_or_point_not_in_the_sizes_is_refused(tmp_path, arguments, message):
    with pytest.raises(StepError, match=message):
        slice_step.bench(*arguments, tmp_path, SIZES, root=ROOT)


def test_a_kit_not_installed_is_refused(tmp_path):
    for name in ("spec/dac10.toml", "signoff/dac10.limits.toml", "design/dac10/sizes.json"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    spec = tmp_path / "spec" / "dac10.toml"
    spec.write_text(spec.read_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    with pytest.raises(StepError, match="nokit"):
        slice_step.bench("slice6", 12, "ss 125 C", tmp_path / "run", tmp_path / "design/dac10/sizes.json",
                         root=tmp_path)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slice")
    slice_step.bench("slice0", 0, "ss 125 C", folder, SIZES, root=ROOT)
    return folder / "schematic" / "dac10_slice0.spice"


def test_a_netlist_with_other_ports_is_refused(netlist, tmp_path):
    changed = tmp_path / "dac10_slice0.spice"
    changed.write_text(netlist.read_text().replace("src outp outn", "src outn outp", 1))
    with pytest.raises(StepError, match="ports"):
        slice_step.bench("slice0", 0, "ss 125 C", tmp_path / "run", SIZES, changed, root=ROOT)


def test_a_missing_ngspice_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StepError, match="ngspice is not on PATH"):
        slice_step.run("slice0", 0, "ss 125 C", tmp_path / "run", SIZES, netlist, root=ROOT)


def test_slice6_over_source12_carries_the_sized_current(tmp_path):
    figures = slice_step.run("slice6", 12, "ss 125 C", tmp_path, SIZES, root=ROOT)
    assert figures["current_uA"] == pytest.approx(figures["current_sized_uA"], rel=0.01)
    assert figures["src_rise_V"] == pytest.approx(figures["src_sized_V"], abs=0.005)
    assert figures["lsb_uA"] == pytest.approx(1.955, abs=1e-3)
