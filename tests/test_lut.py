from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from witradix.cli import main
from witradix.lut import spice
from witradix.lut.build import FORMAT, build, plan, temperatures
from witradix.lut.decks import QUANTITIES, Axes, body, mismatch
from witradix.lut.kit import Kit, KitError
from witradix.lut.report import unit_table, write_all
from witradix.lut.table import Lut, LutError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
UT = 0.025852  # kT/q at 300 K
SLOPE = 1.4
GAMMA = 0.4  # V^0.5, body factor of the known curves
PHI = 0.8  # V


# KIT

def test_nokit_is_refused():
    with pytest.raises(KitError, match="kit nokit is not in PDK_ROOT"):
        Kit("nokit")


def test_unknown_device_is_refused():
    with pytest.raises(KitError, match="no device nfet_99v9"):
        Kit().device("nfet_99v9")


def test_unknown_corner_is_refused():
    kit = Kit()
    with pytest.raises(KitError, match="no corner zz"):
        kit.check_corner("zz")
    assert kit.mismatch_corner("ss") == "ss_mm"


def test_bins_follow_the_kit_bounds():
    device = Kit().device("nfet_01v8")
    assert device.polarity == 1 and len(device.bins) == 48
    assert device.bin(7, 0.5).number == 5
    assert device.bin(6.99, 0.5).number == 13
    assert device.bin(0.42, 0.15).number == 48
    assert device.bin(56, 20).number == 1
    assert device.width_bin(7) == (7.0, 1010.0)
    assert device.width_bin(2) == (1.0, 3.0)
    with pytest.raises(KitError, match="no width bin"):
        device.width_bin(0.3)
    assert Kit().device("pfet_01v8").polarity == -1


def test_cli_refuses_garbled_temperatures(capsys):
    with pytest.raises(SystemExit):
        main(["lut", "--device", "nfet_01v8", "--temps", "27,hot"])
    assert "not a comma-separated list of numbers: 27,hot" in capsys.readouterr().err


def test_cli_names_the_bad_input(capsys, tmp_path):
    # a refused build first removes the tables of its output folder, so it must not be build/lut
    out = ["--out", str(tmp_path)]
    assert main(["lut", "--device", "nfet_99v9", "--temps", "27", *out]) == 2
    assert "no device nfet_99v9" in capsys.readouterr().err
    assert main(["lut", "--device", "nfet_01v8", "--corners", "tt,zz", "--temps", "27", *out]) == 2
    assert "no corner zz" in capsys.readouterr().err
    assert main(["lut", "--device", "../nfet_01v8", "--temps", "27", *out]) == 2
    assert "is not a device name" in capsys.readouterr().err
    assert main(["lut", "--device", "nfet_01v8", "--kit", "nokit", "--temps", "27", *out]) == 2
    assert "kit nokit" in capsys.readouterr().err


# SPECIFICATION TEMPERATURES

def test_temperatures_come_from_the_limits():
    assert temperatures(ROOT / "signoff" / "dac10.limits.toml") == [-40.0, 27.0, 125.0]


def test_temperatures_need_a_readable_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such limits file"):
        temperatures(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(spice.SpiceError, match="garbled.toml"):
        temperatures(garbled)


# NGSPICE OUTPUT

NAMES = ["@m.x0.msky130_fd_pr__nfet_01v8[id]", "@m.x0.msky130_fd_pr__nfet_01v8[gm]"]


def test_wrdata_blocks_are_read():
    table = spice.read_table(CASES / "lut_wrdata_good.txt", NAMES, 4)
    assert table.shape == (4, 3)
    assert table[2, 0] == pytest.approx(0.0) and table[3, 2] == pytest.approx(4.5e-6)


@pytest.mark.parametrize("case, message", [
    ("lut_wrdata_truncated.txt", "3 rows where 4"),
    ("lut_wrdata_garbled.txt", "not a finite number"),
    ("lut_wrdata_nan.txt", "not a finite number"),
    ("lut_wrdata_short_row.txt", "2 columns where 3"),
    ("lut_wrdata_wrong_header.txt", "header does not name"),
    ("lut_wrdata_headless.txt", "data before a header"),
])
def test_bad_wrdata_fails(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(CASES / case, NAMES, 4)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no such file"):
        spice.read_table(tmp_path / "sweep.txt", NAMES, 4)


def test_ngspice_error_lines_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.check_log("Reference value : 0\nError: no such vector onoise.m.x0\n", tmp_path / "sweep.log")
    spice.check_log("Warning: Noise measurement at a single frequency 1e+06 only!\n", tmp_path / "sweep.log")


def test_a_failing_deck_fails(tmp_path):
    deck = "\n".join(["* unknown subcircuit", "vd d 0 0.5", "x1 d d 0 0 sky130_fd_pr__nfet_99v9 w=7 l=0.5",
                      ".control", "op", ".endc", ".end", ""])
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "run", deck, 1, "bad")


# READER, ON A TABLE OF KNOWN CURVES

def ekv(vgs, width, length, vth=0.5):
    """EKV-style drain current and gm of a device of W/L, with a known gm/ID at every VGS."""
    beta = 2e-5 * width / length
    x = (vgs - vth) / (2 * SLOPE * UT)
    soft = np.logaddexp(0, x)
    current = 2 * SLOPE * beta * UT ** 2 * soft ** 2
    gm = 2 * beta * UT * soft / (1 + np.exp(-x))
    return current, gm


def synthetic(widths=(5.0, 7.0, 14.0), lengths=(0.5, 1.0), vds=(0.5, 0.9)):
    kit_bins = Kit().device("nfet_01v8").bins
    vgs = np.round(np.arange(181) * 0.01, 6)
    noise_vgs = np.round(0.2 + 0.05 * np.arange(33), 6)
    shape = (1, 1, len(widths), len(lengths), len(vds))
    tables = {name: np.zeros(shape + (len(vgs),)) for name in QUANTITIES}
    noise = np.zeros(shape + (len(noise_vgs),))
    for w_index, width in enumerate(widths):
        for l_index, length in enumerate(lengths):
            for d_index, drain in enumerate(vds):
                # the longer drain voltage only lifts the current a little, so VDS interpolation is checked
                current, gm = ekv(vgs, width, length)
                scale = 1 + 0.1 * drain
                tables["id"][0, 0, w_index, l_index, d_index] = current * scale
                tables["gm"][0, 0, w_index, l_index, d_index] = gm * scale
                tables["gds"][0, 0, w_index, l_index, d_index] = current * 0.01
                tables["cgg"][0, 0, w_index, l_index, d_index] = 1e-15 * width * length
                tables["vth"][0, 0, w_index, l_index, d_index] = 0.5
                tables["vdsat"][0, 0, w_index, l_index, d_index] = 0.1
                shot, _ = ekv(noise_vgs, width, length)
                noise[0, 0, w_index, l_index, d_index] = np.sqrt(2 * 1.602e-19 * shot * scale)
    data = dict(format=FORMAT, device="nfet_01v8", corners=np.array(["tt"]), temps=np.array([27.0]),
                widths=np.array(widths), lengths=np.array(lengths), vds=np.array(vds), vgs=vgs,
                noise_vgs=noise_vgs, noise=noise, frequency=1e6,
                bins=np.ones((len(widths), len(lengths)), dtype=int), converged=np.ones(shape[:4], dtype=bool),
                bin_edges=np.array([[item.number, item.lmin, item.lmax, item.wmin, item.wmax] for item in kit_bins]),
                **tables)
    return data


def body_shift(vsb):
    return GAMMA * (np.sqrt(PHI + vsb) - np.sqrt(PHI))


def with_body(data, vsb=(0.0, 0.4, 0.8)):
    """Body tables of the same known curves, with the threshold lifted by the body effect."""
    widths, lengths, vds, vgs = data["widths"], data["lengths"], data["vds"], data["vgs"]
    shape = (1, 1, len(widths), len(lengths), len(vsb), len(vds), len(vgs))
    tables = {name: np.zeros(shape) for name in QUANTITIES}
    for w_index, width in enumerate(widths):
        for l_index, length in enumerate(lengths):
            for b_index, source in enumerate(vsb):
                threshold = 0.5 + body_shift(source)
                for d_index, drain in enumerate(vds):
                    current, gm = ekv(vgs, width, length, threshold)
                    place = (0, 0, w_index, l_index, b_index, d_index)
                    tables["id"][place] = current * (1 + 0.1 * drain)
                    tables["gm"][place] = gm * (1 + 0.1 * drain)
                    tables["gds"][place] = current * 0.01
                    tables["cgg"][place] = 1e-15 * width * length
                    tables["vth"][place] = threshold
                    tables["vdsat"][place] = 0.1
    data.update(body_widths=np.array(widths), body_lengths=np.array(lengths), body_vsb=np.array(vsb),
                body_converged=np.ones(shape[:4], dtype=bool),
                **{f"body_{name}": table for name, table in tables.items()})
    return data


def test_gm_id_lookup_matches_the_curve():
    lut = Lut(synthetic())
    for target in (5.0, 10.0, 20.0, 25.0):
        point = lut.op("tt", 27, 7, 0.5, 0.5, gm_id=target)
        assert point.gm_id == pytest.approx(target, rel=2e-3)
        current, gm = ekv(np.array([point.vgs]), 7, 0.5)
        assert gm[0] / current[0] == pytest.approx(target, rel=5e-3)


def test_gm_id_beyond_the_peak_is_refused():
    lut = Lut(synthetic())
    peak = 1 / (SLOPE * UT)
    with pytest.raises(LutError, match="exceeds the largest"):
        lut.op("tt", 27, 7, 0.5, 0.5, gm_id=peak * 1.05)
    with pytest.raises(LutError, match="below the sweep's least"):
        lut.op("tt", 27, 7, 0.5, 0.5, gm_id=0.5)


def test_current_lookup_scales_with_width_in_one_bin():
    lut = Lut(synthetic())
    unit = lut.op("tt", 27, 7, 0.5, 0.5, current=1.5e-7)
    wide = lut.op("tt", 27, 14, 0.5, 0.5, current=3e-7)
    between = lut.op("tt", 27, 10.5, 0.5, 0.5, current=2.25e-7)
    assert unit.vgs == pytest.approx(wide.vgs, abs=1e-6)
    assert between.vgs == pytest.approx(unit.vgs, abs=1e-6)
    assert between.id == pytest.approx(2.25e-7, rel=1e-6)
    assert between.cgg == pytest.approx(1e-15 * 10.5 * 0.5, rel=1e-9)


def test_interpolation_across_a_width_bin_is_refused():
    lut = Lut(synthetic())
    with pytest.raises(LutError, match="across a model width bin"):
        lut.op("tt", 27, 6, 0.5, 0.5, gm_id=20)
    with pytest.raises(LutError, match="outside the table"):
        lut.op("tt", 27, 20, 0.5, 0.5, gm_id=20)


def test_length_and_drain_interpolation():
    lut = Lut(synthetic())
    short = lut.op("tt", 27, 7, 0.5, 0.5, vgs=0.45)
    long = lut.op("tt", 27, 7, 1.0, 0.5, vgs=0.45)
    middle = lut.op("tt", 27, 7, 1 / np.sqrt(2), 0.5, vgs=0.45)
    assert middle.id == pytest.approx((short.id + long.id) / 2, rel=1e-9)
    drain = lut.op("tt", 27, 7, 0.5, 0.7, vgs=0.45)
    assert drain.id == pytest.approx(short.id * 1.07 / 1.05, rel=1e-9)
    with pytest.raises(LutError, match="VDS = 1.2"):
        lut.op("tt", 27, 7, 0.5, 1.2, vgs=0.45)


def test_noise_of_the_known_table_is_shot_noise():
    lut = Lut(synthetic())
    point = lut.op("tt", 27, 7, 0.5, 0.5, current=1.5e-7)
    assert point.noise == pytest.approx(np.sqrt(2 * 1.602e-19 * 1.5e-7), rel=0.02)


def test_an_unconverged_geometry_is_refused():
    data = synthetic()
    data["converged"][0, 0, 1, 1] = False
    for name in QUANTITIES:
        data[name][0, 0, 1, 1] = np.nan
    lut = Lut(data)
    assert lut.op("tt", 27, 7, 0.5, 0.5, vgs=0.5).id > 0
    with pytest.raises(LutError, match="did not converge for W = 7 um, L = 1 um at tt 27 C"):
        lut.op("tt", 27, 7, 0.8, 0.5, vgs=0.5)


def test_reader_refuses_a_point_it_does_not_hold():
    lut = Lut(synthetic())
    with pytest.raises(LutError, match="no corner ss"):
        lut.op("ss", 27, 7, 0.5, 0.5, vgs=0.5)
    with pytest.raises(LutError, match="no temperature 125"):
        lut.op("tt", 125, 7, 0.5, 0.5, vgs=0.5)
    with pytest.raises(LutError, match="exactly one"):
        lut.op("tt", 27, 7, 0.5, 0.5, vgs=0.5, gm_id=10)


# BODY

def test_body_lookup_lifts_the_gate_by_the_threshold_shift():
    lut = Lut(with_body(synthetic()))
    plain = lut.op("tt", 27, 7, 0.5, 0.5, current=1.5e-7)
    assert lut.op("tt", 27, 7, 0.5, 0.5, current=1.5e-7, vsb=0.0).vgs == pytest.approx(plain.vgs, abs=1e-9)
    lifted = lut.op("tt", 27, 7, 0.5, 0.5, current=1.5e-7, vsb=0.8)
    assert lifted.vgs - plain.vgs == pytest.approx(body_shift(0.8), abs=2e-3)
    assert lifted.vth == pytest.approx(0.5 + body_shift(0.8)) and lifted.vsb == 0.8
    assert plain.noise > 0


def test_body_lookup_is_linear_between_source_voltages():
    lut = Lut(with_body(synthetic()))
    low, high = (lut.op("tt", 27, 10.5, 0.7, 0.6, current=2e-7, vsb=value).vgs for value in (0.4, 0.8))
    assert lut.op("tt", 27, 10.5, 0.7, 0.6, current=2e-7, vsb=0.5).vgs == pytest.approx(0.75 * low + 0.25 * high,
                                                                                       abs=1e-9)


def test_body_lookup_takes_the_plain_noise_and_stays_on_its_axis():
    lut = Lut(with_body(synthetic()))
    point = lut.op("tt", 27, 7, 0.5, 0.5, vgs=0.65, vsb=0.4)
    assert point.noise == lut.op("tt", 27, 7, 0.5, 0.5, current=point.id).noise
    assert point.noise == pytest.approx(np.sqrt(2 * 1.602e-19 * point.id), rel=0.02)
    with pytest.raises(LutError, match="VSB = 0.9 lies outside the table"):
        lut.op("tt", 27, 7, 0.5, 0.5, vgs=0.5, vsb=0.9)
    with pytest.raises(LutError, match="VSB = -0.1 lies outside the table"):
        lut.op("tt", 27, 7, 0.5, 0.5, vgs=0.5, vsb=-0.1)
    with pytest.raises(LutError, match="no body tables for nfet_01v8"):
        Lut(synthetic()).op("tt", 27, 7, 0.5, 0.5, vgs=0.5, vsb=0.4)


def test_reader_refuses_broken_body_tables():
    data = with_body(synthetic())
    data["body_gm"][0, 0, 0, 1, 2, 1, 90] = np.nan
    with pytest.raises(LutError, match="body_gm holds a value that is not a finite number"):
        Lut(data)
    data = with_body(synthetic())
    data["body_id"] = data["body_id"][:, :, :, :, :2]
    with pytest.raises(LutError, match="body_id has shape"):
        Lut(data)
    data = with_body(synthetic())
    del data["body_vdsat"]
    with pytest.raises(LutError, match="no body_vdsat"):
        Lut(data)
    data = with_body(synthetic())
    data["body_converged"] = data["body_converged"][:, :, :1]
    with pytest.raises(LutError, match="body_converged has shape"):
        Lut(data)


def test_body_deck_lowers_the_bulk_below_the_source():
    kit = Kit()
    axes = Axes(body_widths=(7.0,), body_lengths=(0.5, 1.0), body_vsb=(0.0, 0.6), vds=(0.1, 0.5))
    deck, instances, vectors = body(kit, kit.device("nfet_01v8"), "tt", 27.0, axes, skip=("x0_1",))
    assert instances == ["x0_0"] and len(vectors) == len(QUANTITIES)
    assert "x0_0 d g 0 b sky130_fd_pr__nfet_01v8 w=7 l=0.5" in deck
    assert deck.count("alter vb dc = -0.6") == 1 and deck.count("dc vg 0 1.8 0.01") == 4
    assert deck.count("showmod") == 1
    deck, _, _ = body(kit, kit.device("pfet_01v8"), "tt", 27.0, axes)
    assert deck.count("alter vb dc = 0.6") == 1 and "dc vg -0 -1.8 -0.01" in deck


def test_reader_refuses_broken_tables(tmp_path):
    data = synthetic()
    data["gm"][0, 0, 1, 0, 0, 40] = np.nan
    with pytest.raises(LutError, match="gm holds a value that is not a finite number"):
        Lut(data)
    data = synthetic()
    del data["noise"]
    with pytest.raises(LutError, match="no noise"):
        Lut(data)
    data = synthetic()
    data["id"] = data["id"][..., :-1]
    with pytest.raises(LutError, match="id has shape"):
        Lut(data)
    data = synthetic()
    data["format"] = "other-1"
    with pytest.raises(LutError, match="format other-1"):
        Lut(data)
    with pytest.raises(LutError, match="no such tables"):
        Lut.read(tmp_path / "nfet_01v8.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"PK\x03\x04 not a zip")
    with pytest.raises(LutError, match="not a table file"):
        Lut.read(garbled)


# BUILD

def test_a_geometry_that_does_not_converge_is_recorded(tmp_path):
    # the kit's nfet_01v8 of W = 0.42 um, L = 20 um gives a singular matrix at ss, so its sweep is dropped
    axes = Axes(widths=(0.42, 7.0), lengths=(0.5, 20.0), vds=(0.1,), mismatch_widths=(), ratio_cells=())
    messages = []
    (tmp_path / "nfet_01v8.npz").write_text("tables of an earlier build")
    (tmp_path / "nfet_01v8_summary.csv").write_text("corner\n")
    with pytest.raises(KitError, match="no corner zz"):
        build(Kit(), "nfet_01v8", ["zz"], [125.0], tmp_path, axes=axes, jobs=1, log=messages.append)
    with pytest.raises(spice.SpiceError, match="no corner or no temperature"):
        build(Kit(), "nfet_01v8", ["ss"], [], tmp_path, axes=axes, jobs=1, log=messages.append)
    assert not (tmp_path / "nfet_01v8_summary.csv").exists() and not (tmp_path / "nfet_01v8.npz").exists()
    path = build(Kit(), "nfet_01v8", ["ss"], [125.0], tmp_path, axes=axes, jobs=1, log=messages.append)
    assert "W 0.42 um L 20 um did not converge" in messages[-1]
    lut = Lut.read(path)
    assert lut.converged[0, 0].tolist() == [[True, False], [True, True]]
    assert lut.op("ss", 125, 7, 20, 0.1, vgs=0.6).id > 0
    with pytest.raises(LutError, match="did not converge for W = 0.42 um, L = 20 um at ss 125 C"):
        lut.op("ss", 125, 0.42, 20, 0.1, vgs=0.6)
    with pytest.raises(LutError, match="no mismatch tables"):
        lut.sigma("ss", 125, 7, 0.5, 1e-7)


def test_body_runs_leave_the_mismatch_seeds_alone():
    device = Kit().device("nfet_01v8")
    plain = Axes(ratio_cells=())
    with_body_runs = Axes(ratio_cells=(), body_widths=(7.0,), body_lengths=(0.5,))

    def seeds(axes):
        runs = plan(device, ["tt", "ss"], [27.0, 125.0], axes, 1)
        return [(run.corner, run.temp, run.group, run.seed) for run in runs if run.kind == "mismatch"]

    assert seeds(with_body_runs) == seeds(plain)
    assert len({seed for *_, seed in seeds(plain)}) == 4 * len(plain.mismatch_groups())
    assert [run.kind for run in plan(device, ["tt"], [27.0], with_body_runs, 1)].count("body") == 1


def test_body_sweep_meets_the_plain_sweep_at_zero_bias(tmp_path):
    axes = Axes(widths=(7.0,), lengths=(0.5,), vds=(0.4,), noise_vgs=(0.2, 1.8, 0.8), mismatch_widths=(),
                ratio_cells=(), body_widths=(7.0,), body_lengths=(0.5,), body_vsb=(0.0, 0.6))
    path = build(Kit(), "nfet_01v8", ["tt"], [27.0], tmp_path, axes=axes, jobs=2, log=lambda text: None)
    lut = Lut.read(path)
    plain = lut.op("tt", 27, 7, 0.5, 0.4, current=1e-6)
    assert lut.op("tt", 27, 7, 0.5, 0.4, current=1e-6, vsb=0.0).vgs == pytest.approx(plain.vgs, abs=1e-4)
    lifted = lut.op("tt", 27, 7, 0.5, 0.4, current=1e-6, vsb=0.6)
    assert 0.08 < lifted.vgs - plain.vgs < 0.2 and lifted.vth > plain.vth + 0.08


def test_mismatch_samples_follow_the_seed(tmp_path):
    kit = Kit()
    device = kit.device("nfet_01v8")
    axes = Axes(mismatch_widths=(7.0,), mismatch_lengths=(0.5,), mismatch_vgs=(0.45, 0.5, 0.05))
    deck, sources = mismatch(kit, device, "tt_mm", 27.0, axes, (0.5,))

    def sample(folder, seed):
        spice.run(tmp_path / folder, deck, seed, "mismatch")
        return spice.read_table(tmp_path / folder / "mismatch.txt", sources, 2)

    with ThreadPoolExecutor(max_workers=2) as pool:
        samples = list(pool.map(sample, ("first", "again", "other"), (5, 5, 6)))
    assert np.array_equal(samples[0], samples[1])
    assert not np.allclose(samples[0], samples[2])
    assert np.std(samples[0][0, 1:]) > 0


def test_summary_and_plots_are_written(tmp_path):
    path = tmp_path / "nfet_01v8.npz"
    np.savez_compressed(path, **synthetic())
    written = write_all(path)
    assert [item.name for item in written] == ["nfet_01v8_summary.csv", "nfet_01v8_gmid.png"]
    rows = (tmp_path / "nfet_01v8_summary.csv").read_text().splitlines()
    assert len(rows) == 1 + 3 * 2
    assert rows[0].startswith("corner,temp_c,w_um,l_um,bin,converged,vth_v,vgs_v_gmid10")
    unit = unit_table(Lut.read(path), 7, 0.5, 1.5e-7)
    assert unit[2].split()[:3] == ["tt", "27", "C"] and unit[2].split()[-1] == "-"
