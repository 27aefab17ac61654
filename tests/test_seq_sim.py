"""Sequencer bench on clean and mutated logic"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MUTATION = ROOT / "tests" / "cases" / "ready_without_run.patch"


def _seq_sim(folder, patch=None):
    # Copy the logic and plant the patch
    shutil.copytree(ROOT / "logic", folder / "logic")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(patch)], check=True)

    # Run the bench in the copy
    run = folder / "run"
    run.mkdir()
    result = subprocess.run(["tclsh", str(folder / "logic" / "seq_sim.tcl")], cwd=folder,
                            env=dict(os.environ, SIGNOFF_DIR=str(run)),
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Read the figures
    figures = re.findall(r"^(failures|unknowns) = (\d+)$", result.stdout, re.M)
    assert sorted(name for name, _ in figures) == ["failures", "unknowns"], result.stdout
    return {name: int(value) for name, value in figures}


def test_clean_logic(tmp_path):
    assert _seq_sim(tmp_path) == {"failures": 0, "unknowns": 0}


def test_ready_without_run(tmp_path):
    figures = _seq_sim(tmp_path, MUTATION)
    assert figures["failures"] + figures["unknowns"] > 0
