import math
import re

import pytest

from witradix.lut import spice
from witradix.lut.build import build
from witradix.lut.decks import Axes
from witradix.lut.kit import Kit
from witradix.lut.table import Lut

ELECTRON = 1.602176634e-19  # C
CORNER = "tt"
TEMP = 27.0
WIDTH = 7.0  # um
LENGTH = 0.5  # um
VDS = 0.5  # V
UNIT = 1.5e-7  # A
STEP = 0.002  # V, half the span of the finite difference
LOW = 10.0  # Hz

GM_ID_BAND = (0.97, 1.03)
# 200 samples leave about 5 % spread on a sigma, so 15 % is three of those and still far from a factor of 2
SIGMA_BAND = (0.85, 1.15)
# The model's holistic channel noise (TNOIMOD 1) runs 1.24 to 1.38 times 2qI in amplitude below threshold at this
# geometry and 1.26 at the unit current, so the table must sit 10 to 45 % above a 2qI-plus-flicker reference.
NOISE_BAND = (1.1, 1.45)


def within(ratio, band):
    return band[0] < ratio < band[1]


def subckt_text(kit, device):
    text = kit.models.read_text()
    start = re.search(rf"^\.subckt\s+{device.subckt}\s", text, re.MULTILINE)
    assert start, f"{device.subckt} is not in {kit.models}"
    end = re.search(r"^\.ends", text[start.end():], re.MULTILINE)
    return text[start.end():start.end() + end.start()]


def model_parameter(kit, device, number, name):
    body = subckt_text(kit, device)
    card = re.search(rf"^\.model\s+{device.model}\.{number}\s.*?(?=^\.model|\Z)", body, re.MULTILINE | re.DOTALL)
    assert card, f"{device.model}.{number} is not in {device.subckt}"
    value = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", card.group(0))
    assert value, f"{device.model}.{number} has no {name}"
    return float(value.group(1))


# REFERENCES

def gm_id_ratio(gm_id, sweep):
    vgs, current = sweep[:, 0], sweep[:, 1]
    slope = (math.log(current[1]) - math.log(current[0])) / (vgs[1] - vgs[0])
    return gm_id / slope


def sigma_vth(coefficient, width, length):
    # delvto of sky130_fd_pr__nfet_01v8, mismatch_factor 1 and MC_MM_SWITCH 1 in tt_mm
    return (coefficient / math.sqrt(width * length) * (0.008 * 8 / length + 0.992)
            * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999))


def sigma_ratio(sigma, gm_id, coefficient, width, length):
    return sigma / (gm_id * sigma_vth(coefficient, width, length))


def noise_ratio(noise, current, low_density, exponent, frequency):
    flicker = low_density ** 2 * (LOW / frequency) ** exponent
    return noise / math.sqrt(2 * ELECTRON * current + flicker)


# FIXTURES

@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def device(kit):
    return kit.device("nfet_01v8")


@pytest.fixture(scope="module")
def lut(kit, tmp_path_factory):
    axes = Axes(widths=(7.0, 28.0), lengths=(0.5, 1.0), vds=(0.5, 0.9), mismatch_widths=(7.0,),
                mismatch_lengths=(0.5,), ratio_lengths=(0.5,), ratio_currents=(1e-7, 1.5e-7))
    path = build(kit, "nfet_01v8", [CORNER], [TEMP], tmp_path_factory.mktemp("lut"), axes=axes, jobs=3,
                 seed=1, log=lambda text: None)
    return Lut.read(path)


@pytest.fixture(scope="module")
def point(lut):
    return lut.op(CORNER, TEMP, WIDTH, LENGTH, VDS, current=UNIT)


@pytest.fixture(scope="module")
def single(kit, device, point, tmp_path_factory):
    """One device at the table's gate voltage: ID at VGS -/+ STEP, and the drain noise density at LOW (A/rtHz)."""
    probe = f"@m.x1.{device.instance}[id]"
    lines = [
        "* single device at the table's bias",
        f'.lib "{kit.library}" {CORNER}',
        f".temp {TEMP:g}",
        f"vg g 0 dc {point.vgs:.6f} ac 1",
        f"vd d 0 dc {VDS:g}",
        "hout out 0 vd 1",
        f"x1 d g 0 0 {device.subckt} w={WIDTH:g} l={LENGTH:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probe}",
        f"dc vg {point.vgs - STEP:.6f} {point.vgs + STEP:.6f} {2 * STEP:g}",
        f"wrdata sweep.txt {probe}",
        "destroy all",
        # the save list would also hide the noise output
        "delete all",
        f"noise v(out) vg dec 1 {LOW:g} {LOW:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
        ""]
    folder = tmp_path_factory.mktemp("single")
    spice.run(folder, "\n".join(lines), 1, "single")
    sweep = spice.read_table(folder / "sweep.txt", [probe], 2)
    noise = spice.read_table(folder / "noise.txt", ["onoise_spectrum"], 1)
    assert noise[0, 0] == pytest.approx(LOW)
    return sweep, float(noise[0, 1])


@pytest.fixture(scope="module")
def sweep(single):
    return single[0]


@pytest.fixture(scope="module")
def low_noise(single):
    return single[1]


@pytest.fixture(scope="module")
def flicker_exponent(kit, device, lut):
    return model_parameter(kit, device, lut.bin(WIDTH, LENGTH), "ef")


# GM/ID

def test_gm_id_matches_finite_difference(point, sweep):
    assert point.id == pytest.approx(UNIT, rel=1e-6)
    ratio = gm_id_ratio(point.gm_id, sweep)
    assert within(ratio, GM_ID_BAND), f"table gm/ID {point.gm_id:.3f} /V is {ratio:.3f} of the finite difference"


def test_gm_id_check_rejects_a_factor_of_two(point, sweep):
    for factor in (2.0, 0.5, -1.0):
        assert not within(gm_id_ratio(factor * point.gm_id, sweep), GM_ID_BAND)


# MISMATCH

def test_kit_mismatch_formula(kit, device):
    body = re.sub(r"\s+", "", subckt_text(kit, device))
    assert f"sw_mm_vth0_{device.subckt}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in body
    assert "delvto={swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in body


def test_sigma_matches_kit_formula(lut, point, device):
    sigma = lut.sigma(CORNER, TEMP, WIDTH, LENGTH, UNIT)
    ratio = sigma_ratio(sigma, point.gm_id, device.mismatch_vth, WIDTH, LENGTH)
    assert within(ratio, SIGMA_BAND), f"table sigma(ID)/ID {sigma:.4f} is {ratio:.3f} of gm/ID times sigma(VT)"


def test_sigma_check_rejects_a_factor_of_two(lut, point, device):
    sigma = lut.sigma(CORNER, TEMP, WIDTH, LENGTH, UNIT)
    for factor in (2.0, 0.5):
        assert not within(sigma_ratio(factor * sigma, point.gm_id, device.mismatch_vth, WIDTH, LENGTH), SIGMA_BAND)


# NOISE

def test_flicker_dominates_at_low_frequency(point, low_noise):
    assert 2 * ELECTRON * point.id < 1e-2 * low_noise ** 2


def test_noise_matches_shot_and_flicker(lut, point, low_noise, flicker_exponent):
    ratio = noise_ratio(point.noise, point.id, low_noise, flicker_exponent, lut.frequency)
    assert within(ratio, NOISE_BAND), f"table noise {point.noise:.3e} A/rtHz is {ratio:.3f} of 2qI plus flicker"


def test_noise_check_rejects_a_factor_of_two(lut, point, low_noise, flicker_exponent):
    for factor in (2.0, 0.5):
        ratio = noise_ratio(factor * point.noise, point.id, low_noise, flicker_exponent, lut.frequency)
        assert not within(ratio, NOISE_BAND)
