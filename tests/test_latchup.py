import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
PATCH = ROOT / "tests" / "faults" / "bias_upper_tie_dropped.patch"


# the bias cell drawn from a copy of the layout scripts and cells, with the patch applied if given,
# and the latch-up reach check's result on it
def check_bias(tmp_path, patch=None):
    copy = tmp_path / "copy"
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch:
        applied = subprocess.run(["git", "apply", str(patch)], cwd=copy, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stderr
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    gds = tmp_path / "bias.gds"
    built = subprocess.run([KLAYOUT_PYTHON, "layout/bias.py", str(gds)], cwd=copy, capture_output=True, text=True,
                           env={**os.environ, "TMPDIR": str(scratch)})
    assert built.returncode == 0, built.stdout + built.stderr
    return subprocess.run([KLAYOUT_PYTHON, "layout/check_latchup.py", str(gds)], cwd=copy, capture_output=True, text=True)


def test_drawn_bias_keeps_every_nmos_within_reach(tmp_path):
    result = check_bias(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "bias: 0 parts out of reach" in result.stdout, result.stdout


def test_dropped_upper_tie_is_found(tmp_path):
    result = check_bias(tmp_path, PATCH)
    assert result.returncode == 1, result.stdout + result.stderr
    assert any(line.startswith("bias: LU.b: ") for line in result.stdout.splitlines()), result.stdout
