import re
import subprocess
from importlib import resources
from pathlib import Path

import pytest

from witradix.layout import array, build
from witradix.lut.kit import Kit

SIZES = Path(__file__).resolve().parents[1] / "design" / "dac10" / "sizes.json"
LSB_SHARE = 1 / 40          # the deck's bound on the idle output, in LSB


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    committed, _ = build.read_committed(SIZES)
    build.write_schematics(committed, build.schematic.SCHEMATIC_DIR, folder)
    spec = build.array_spec(committed)
    (folder / "schematic" / f"{spec.name}.spice").write_text(array.netlist(spec))
    build.write_top(committed, folder)
    return folder / "schematic"


def run(folder, schematics, top=None, extra=""):
    """The bench deck at tt 27 C on the schematic, with {vdd} filled in as signoff does."""
    deck = resources.files("witradix.bench").joinpath("fullscale.sp").read_text().replace("{vdd}", "1.8")
    title, _, body = deck.partition("\n")
    netlists = sorted(schematics.glob("*.spice"))
    if top is not None:
        netlists = [path for path in netlists if path.name != "dac10.spice"] + [top]
    header = Kit().section("tt") + [".temp 27", ".option klu"]
    header += [f'.include "{path}"' for path in netlists]
    (folder / "bench.sp").write_text("\n".join([title] + header + [extra, body]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE):
        values.setdefault(name, []).append(float(value))
    return done.returncode, values, done.stdout


def test_every_code_steers_the_whole_array(tmp_path, schematics):
    code, values, log = run(tmp_path, schematics)
    assert code == 0, log
    assert values["full_scale_ma"] == [pytest.approx(1.007, rel=0.01)] * 2
    assert all(abs(value) < 1e-3 for value in values["idle_outn_ua"] + values["idle_outp_ua"])


def test_swapped_switch_pair_of_the_smallest_source_fails(tmp_path, schematics):
    top = (schematics / "dac10.spice").read_text()
    swapped, count = re.subn(r"^(xslice0 vdd vss d\[0\] vcasf src0) outp outn", r"\1 outn outp", top,
                             flags=re.MULTILINE)
    assert count == 1
    (tmp_path / "dac10.spice").write_text(swapped)
    code, _, log = run(tmp_path, schematics, top=tmp_path / "dac10.spice")
    assert code == 1
    assert "outn carries" in log


def test_both_switches_of_the_smallest_source_following_d_fail(tmp_path, schematics):
    # source 0 alone gets a copy of slice0 whose outn switch takes gp, so both switches conduct with d high
    slice0 = (schematics / "dac10_slice0.spice").read_text()
    broken, count = re.subn(r"^(XMsn outn) gn ", r"\1 gp ", slice0.replace(".subckt dac10_slice0 ",
                                                                        ".subckt dac10_slice0_both "),
                            flags=re.MULTILINE)
    assert count == 1
    top = (schematics / "dac10.spice").read_text()
    top, count = re.subn(r"^(xslice0 .*) dac10_slice0$", r"\1 dac10_slice0_both", top, flags=re.MULTILINE)
    assert count == 1
    (tmp_path / "dac10.spice").write_text(top + "\n" + broken)
    code, values, log = run(tmp_path, schematics, top=tmp_path / "dac10.spice")
    assert code == 1, log
    assert "outn carries" in log


@pytest.mark.parametrize("share, fails", [(1.05, True), (0.95, False)])
def test_idle_output_bound(tmp_path, schematics, share, fails):
    # a bench current source that draws share x the bound out of the held outn node, into the block's side
    bound = LSB_SHARE * 1.0067e-3 / 1023
    code, _, log = run(tmp_path, schematics, extra=f"ileak outn vss dc {share * bound:.6e}")
    assert (code == 1) == fails, log
