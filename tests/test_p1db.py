"""Known-answer tests of the transistors' P1dB record (runs/p1db.py)"""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from runs import p1db  # noqa: E402

DEVICES = {f"{dev}_{name}": value for dev in ("main", "aux", "cas")
           for name, value in (("vgs_min", 0.5), ("vgs_max", 1.1), ("vds_min", 0.1),
                               ("vds_max", 0.7))}


def run(gain, cpu=40.0):
    return dict(DEVICES, gain_db=gain, gain_pin_db=gain + 1.2, drift_db=0.001, cpu_s=cpu)


def test_curve_point_brackets_the_drop():
    print("p1db: the 1 dB point and the two runs about it")
    results = {-30.0: run(15.0), -20.0: run(15.1), -10.0: run(14.6), -8.0: run(13.8)}
    point, bracket = p1db.curve_point(results)
    assert point == pytest.approx(-10 + 2 * 0.6 / 0.8) and bracket == (-10.0, -8.0)
    # no drop yet, a failed run, or no run at the start power gives none
    assert p1db.curve_point({-30.0: run(15.0), -20.0: run(14.5)}) == (None, None)
    assert p1db.curve_point({-30.0: {"error": "bias dead"}, -20.0: run(13.0),
                             -10.0: run(12.0)}) == (None, None)


def test_corner_section_keeps_a_failed_run():
    print("p1db: a failed run stays in the table as a failure and is counted")
    results = {-30.0: run(15.0), -28.0: {"error": "timestep too small", "cpu_s": 12.0},
               -26.0: run(15.2), -24.0: run(13.9)}
    lines, summary, ran = p1db.corner_section("tt", results)
    assert [p for p, _ in ran] == [-30.0, -26.0, -24.0]
    assert summary["failed"] == 1 and summary["runs"] == 4
    assert summary["point"] == pytest.approx(-26 + 2 * 1.2 / 1.3)
    assert summary["peak"] == pytest.approx(0.2) and summary["peak_at"] == -26.0
    assert summary["cpu"] == pytest.approx(3 * 40.0 + 12.0)
    failed = [ln for ln in lines if ln.startswith("| -28 ")]
    assert len(failed) == 1 and "failed: timestep too small" in failed[0]
    # every table row has as many cells as the header
    table = [ln for ln in lines if ln.startswith("|")]
    assert len({ln.count("|") for ln in table}) == 1


def test_corner_section_without_the_start_power():
    print("p1db: with the -30 dBm run failed, no small-signal gain and no P1dB")
    results = {-30.0: {"error": "no run folder"}, -28.0: run(15.0), -26.0: run(13.0)}
    _, summary, _ = p1db.corner_section("tt", results)
    assert summary["g0"] is None and summary["point"] is None and summary["failed"] == 1
