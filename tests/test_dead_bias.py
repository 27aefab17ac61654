"""Dead-bias test of the stab deck"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "dead_bias_stab.patch"


def _copy(dst):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for f in files:
        src = ROOT / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    for sub, target in (("logic", "logic"), ("gds", "layout"), ("extracted", "layout-all")):
        if not (ROOT / "build" / sub).is_dir():
            pytest.fail(f"build/{sub} is missing: run `make {target}` first")
        shutil.copytree(ROOT / "build" / sub, dst / "build" / sub)
    logic = ROOT / "build" / "logic"
    # point the wrapper's absolute netlist path at the copy
    tr = dst / "build" / "logic" / "wake_seq_tr.spice"
    tr.write_text(tr.read_text().replace(str(logic), str(dst / "build" / "logic")))


def _stab(dst):
    r = subprocess.run(["signoff", "sim", "signoff/hualna.toml", "stab", "--corner", "tt"],
                       cwd=dst, capture_output=True, text=True, timeout=600)
    return r.stdout + r.stderr


@pytest.mark.parametrize("planted", [False, True])
def test_stab_voids_on_dead_bias(tmp_path, planted):
    dst = tmp_path / "proj"
    dst.mkdir()
    _copy(dst)
    # hold EN low in the planted copy
    if planted:
        subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=dst, check=True,
                       capture_output=True)
    out = _stab(dst)
    log = dst / "build/signoff/hualna.sim.stab/spec/stab/tt/run.log"
    assert log.exists(), f"the stab deck left no run.log:\n{out}"
    m = re.search(r"^imain_ma = ([-+0-9.eE]+)", log.read_text(), re.M)
    assert m, f"the deck printed no main branch current:\n{out}"
    # expect no mu_min on a dead bias, one on a live one
    if planted:
        assert float(m.group(1)) < 0.9, out
        assert "mu_min=" not in out, out
        assert "row stability, not measured" in out, out
    else:
        assert float(m.group(1)) > 0.9, out
        assert re.search(r"mu_min=[0-9.]+", out), out
