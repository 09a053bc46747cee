import os
import subprocess
import sys

import pytest


def run(arguments, path):
    environment = dict(os.environ, PATH=str(path), PYTHONPATH=os.pathsep.join(sys.path))
    return subprocess.run([sys.executable, "-m", "witradix", *arguments], capture_output=True, text=True, env=environment)


def test_signoff_without_the_command_fails(tmp_path):
    result = run(["signoff"], tmp_path)
    assert result.returncode == 2
    assert "signoff is not on PATH" in result.stderr


def test_signoff_hands_over_to_signoff_run(tmp_path):
    # a stand-in signoff that echoes its arguments
    stand_in = tmp_path / "signoff"
    stand_in.write_text('#!/bin/sh\necho "called with: $*"\n')
    stand_in.chmod(0o755)
    result = run(["signoff", "--only", "drc"], f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode == 0
    assert result.stdout.strip() == "called with: run signoff/dac10.toml --only drc"


def test_check_layout_needs_a_file(tmp_path):
    result = run(["check-layout"], os.environ["PATH"])
    assert result.returncode == 2


# REDUNDANCY AND CORRECTION

CASES = os.path.join(os.path.dirname(__file__), "cases")


def witradix(*arguments):
    return run([str(argument) for argument in arguments], os.environ["PATH"])


def test_radix_prints_table_one():
    from test_redundancy import TABLE_I

    result = witradix("radix", "--bits", "12", "--sigma", "0.075", "--lambda", "4")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert rows == [[str(index), f"{alpha:.4f}"] for index, alpha in enumerate(TABLE_I)]
    assert "# 15 sources:" in result.stdout and "below target" in result.stdout


def test_radix_refuses_a_bad_sigma():
    result = witradix("radix", "--bits", "6", "--sigma", "-0.1")
    assert result.returncode == 2
    assert "sigma must be a positive number" in result.stderr


@pytest.mark.parametrize("bits, printed", [(12, "0.37 %"), (10, "0.74 %")])
def test_conv(bits, printed):
    result = witradix("conv", "--bits", bits)
    assert result.returncode == 0
    assert printed in result.stdout


def test_conv_refuses_zero_bits():
    result = witradix("conv", "--bits", "0")
    assert result.returncode == 2
    assert "bits must be" in result.stderr


def test_correct_worked_case():
    # W = 12, M = 7, code 4 starts at 12/7: 6 to outp (-4.29), 3 to outn (-1.29), 2 to outn (0.71), 1 to outp
    result = witradix("correct", os.path.join(CASES, "weights_redundant.json"), 4)
    assert result.returncode == 0, result.stderr
    assert "pattern 1001 " in result.stdout
    assert "residue -0.2857" in result.stdout
    switches = [line.split()[2] for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert switches == ["outp", "outn", "outn", "outp"]


@pytest.mark.parametrize("name, message", [
    ("weights_garbled.json", "not JSON"),
    ("weights_too_few.json", "cannot give 4 bits"),
    ("weights_unknown_key.json", "unknown key weight"),
    ("weights_negative.json", "weight of source 2 must be a number of at least zero"),
    ("weights_bits_not_whole.json", "bits must be a whole number"),
    ("weights_all_zero.json", "every weight is zero"),
    ("no_such_file.json", "cannot read"),
])
def test_correct_refuses_bad_weights(name, message):
    result = witradix("correct", os.path.join(CASES, name), 1)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_correct_names_saturated_weights():
    result = witradix("correct", os.path.join(CASES, "weights_saturated.json"), 3)
    assert result.returncode == 0, result.stderr
    assert "sources 1, 3" in result.stdout


def test_correct_prints_the_residues_of_a_measured_file():
    result = witradix("correct", os.path.join(CASES, "weights_measured.json"), 4)
    assert result.returncode == 0, result.stderr
    assert "weights of linearity tt" in result.stdout
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert [(row[0], row[3]) for row in rows] == [("3", "1.750"), ("2", "0.500"), ("1", "0.250"), ("0", "0.000")]


@pytest.mark.parametrize("code", [-1, 8])
def test_correct_refuses_a_code_out_of_range(code):
    result = witradix("correct", os.path.join(CASES, "weights_redundant.json"), code)
    assert result.returncode == 2
    assert "outside 0 to 7" in result.stderr


def test_yields_report():
    result = witradix("yields", "--converters", "64", "--seed", "5")
    assert result.returncode == 0, result.stderr
    assert "64 converters a design, seed 5" in result.stdout
    assert "pre-corrected, 16 sources" in result.stdout and "99.9986 %" in result.stdout
    assert "conventional binary" in result.stdout and "96.2706 %" in result.stdout


def test_size_names_a_missing_spec(tmp_path):
    result = run(["size", str(tmp_path / "dac10.toml"), "--out", str(tmp_path / "out")], os.environ["PATH"])
    assert result.returncode == 2
    assert "no such spec file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_size_names_missing_tables(tmp_path):
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    spec = tmp_path / "dac10.toml"
    spec.write_text((root / "spec" / "dac10.toml").read_text()
                    .replace('tables = "build/lut"', f'tables = "{tmp_path / "lut"}"')
                    .replace('limits = "signoff/dac10.limits.toml"',
                             f'limits = "{root / "signoff" / "dac10.limits.toml"}"'))
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "sizes.json").write_text("{}")
    result = run(["size", str(spec), "--out", str(tmp_path / "out")], os.environ["PATH"])
    assert result.returncode == 2
    assert "no such tables; build them with witradix lut" in result.stderr
    assert not (tmp_path / "out" / "sizes.json").exists()
