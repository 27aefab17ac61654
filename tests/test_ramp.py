"""Ramp bench: supply scan and post script"""

import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # one BLAS thread a process

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import meas  # noqa: E402

COARSE = [round(1.95 - 0.05 * k, 2) for k in range(20)]    # benches/ramp.sp, 1.95 down to 1.00
FINE = [0.04, 0.03, 0.02, 0.01]


def scan_down(gain, v_top):
    """The supplies benches/ramp.sp solves, top first, stopping at the first one 1 dB off."""
    g_top = gain(v_top)
    points = [v_top]
    v_out = None
    for v in COARSE:
        if v < v_top - 0.005:
            points.append(v)
            if abs(gain(v) - g_top) > 1:
                v_out = v
                break
    if v_out is not None:
        for dv in FINE:
            v = round(v_out + dv, 2)
            if v < v_top - 0.005:
                points.append(v)
                if abs(gain(v) - g_top) > 1:
                    break
    return points


def full_grid(v_top):
    return [v_top] + [v for v in np.round(np.arange(1.0, 1.955, 0.01), 2) if v < v_top - 0.005]


@pytest.mark.parametrize("v_top", [1.62, 1.8, 1.98])
@pytest.mark.parametrize("knee", [0.8, 0.9, 1.05, 1.2, 1.33, 1.5, 1.58])
def test_scan_down_matches_full_grid(v_top, knee):
    # saturating gain curves with the 1 dB point anywhere from below 1.00 V to just under the top
    def gain(v):
        return 17 - 8 * np.exp(-(v - knee) / 0.06)

    points = scan_down(gain, v_top)
    assert len(set(points)) == len(points)
    full = full_grid(v_top)
    expected = meas.supply_settle(full, [gain(v) for v in full], 1.0)
    found = meas.supply_settle(points, [gain(v) for v in points], 1.0)
    print(f"top {v_top} V, knee {knee} V: {len(points)} points, settle {found[0]} V")
    assert found == pytest.approx(expected)


def write_point(folder, name, vsup, gdb):
    (folder / f"ramp_gain_{name}.dat").write_text(
        " frequency vsup gdb\n"
        f" 2.4400000000e+09 {vsup:.10e} {gdb:.10e}\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "ramp"], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines())}


def test_post_ramp_figures(tmp_path):
    # top 17 dB at 1.8 V, 1.30 V 1 dB off, so the gain settles at 1.31 V (72.78 us)
    write_point(tmp_path, "top", 1.8, 17.0)
    write_point(tmp_path, "c1.35", 1.35, 16.5)
    write_point(tmp_path, "c1.30", 1.3, 15.5)
    write_point(tmp_path, "f0.01", 1.31, 16.1)
    (tmp_path / "ramp_ready.txt").write_text("ramp_ready_s 8.0e-05\nramp_pok_s 7.87e-05\n")
    p = run_post(tmp_path)
    print(p.stdout, p.stderr)
    assert p.returncode == 0
    f = figures(p.stdout)
    assert f["ramp_settle_vdd"] == pytest.approx(1.31)
    assert f["ramp_gain_db"] == pytest.approx(17.0)
    assert f["ramp_ready_lag_ns"] == pytest.approx(80000 - 1.31 / 1.8 * 1e5, rel=1e-5)
    assert f["ramp_pok_vdd"] == pytest.approx(78.7 / 100 * 1.8, rel=1e-5)
    assert f["ramp_pok_ready_ns"] == pytest.approx(1300, rel=1e-5)


@pytest.mark.parametrize("text", ["ramp_ready_s 8.0e-05\n",
                                  "ramp_ready_s 8.0e-05\nramp_ready_s 8.1e-05\n",
                                  "ramp_ready_s 8.0e-05\nramp_pok_s\n",
                                  ""])
def test_post_ramp_rejects_times(tmp_path, text):
    # a missing, repeated or garbled time gives no figures
    write_point(tmp_path, "top", 1.8, 17.0)
    write_point(tmp_path, "c1.75", 1.75, 16.9)
    (tmp_path / "ramp_ready.txt").write_text(text)
    p = run_post(tmp_path)
    print(p.stderr)
    assert p.returncode == 1 and p.stdout == "" and "error" in p.stderr

