import os
import subprocess
import sys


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
