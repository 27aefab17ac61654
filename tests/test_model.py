"""Known-answer tests of the Verilog-A model (model/hualna.va) and its bench (model/bench.py)."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import meas  # noqa: E402
from model import bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
OP = {"im_cgs": -2e-15, "im_cgd": -1e-18, "im_cgb": -0.8e-15, "im_cbd": 1.4e-15,
      "im_cbs": 2.8e-15, "ia_cgs": -1e-15, "ia_cgd": -1e-18, "ia_cgb": -2e-15,
      "ia_cbd": 1.4e-15, "ic_cgs": -50e-15, "ic_cgd": -1e-17, "ic_cgb": -20e-15,
      "ic_cbd": 20e-15, "ic_cbs": 30e-15}
OVER = {dev: {"cgso": 2.5e-10, "cgdo": 2.5e-10} for dev in ("main", "aux", "cas")}


def polynomial_run(tmp_path, k1, k2, k3, amp, gds=0.0, vds0=0.0):
    """One tone of amp volts on the gate of hualna_gm, drain into 1 ohm: the drain
    current's first three harmonics as complex amplitudes of -v(d)."""
    osdi = bench.compile_model(str(tmp_path))
    deck = f"""polynomial known answer
.model poly hualna_gm k1={k1} k2={k2} k3={k3} gds={gds} vds0={vds0}
Vg g 0 dc 0 sin(0 {amp} 1e9 0 0 90)
N1 d g 0 0 poly
R1 d 0 1
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran 1p 10n 0 1p
wrdata poly.dat v(d)
.endc
.end
"""
    (tmp_path / "poly.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "poly.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    data = meas.read_wrdata(str(tmp_path / "poly.dat"))
    t, v = data["time"], -data["v(d)"]
    return meas.tone_amplitude(t, v, [1e9, 2e9, 3e9], 5e-9, 10e-9)


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                    reason="openvaf and ngspice are needed")
@pytest.mark.parametrize("k3", [-0.035, 0.14])
def test_polynomial_harmonics(tmp_path, k3):
    print("model: hualna_gm against i = k1 v + k2 v^2 + k3 v^3 with v = A cos wt")
    k1, k2, amp = 0.02, 0.06, 0.05
    a1, a2, a3 = polynomial_run(tmp_path, k1, k2, k3, amp)
    # cos^2 = (1 + cos 2wt)/2, cos^3 = (3 cos wt + cos 3wt)/4
    assert a1.real == pytest.approx(k1 * amp + 0.75 * k3 * amp ** 3, rel=1e-4)
    assert a2.real == pytest.approx(k2 * amp ** 2 / 2, rel=1e-3)
    assert a3.real == pytest.approx(k3 * amp ** 3 / 4, rel=1e-3)
    assert abs(a1.imag) < 1e-4 * abs(a1)


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                    reason="openvaf and ngspice are needed")
def test_output_conductance_sign(tmp_path):
    print("model: gds loads the drain (no gate drive, vds0 = 0.5 V)")
    a1, _, _ = polynomial_run(tmp_path, 0.0, 0.0, 0.0, 0.0, gds=0.01, vds0=0.5)
    # I = gds (V(d) - vds0) into 1 ohm: V(d) = -gds vds0 / (1 + gds), a DC level only
    assert abs(a1) < 1e-9


def test_one_db_point_compression_and_expansion():
    print("model: 1 dB point of a falling and of a rising gain")
    powers = [-40, -20, -10, 0]
    point, sign = bench.one_db_point(powers, [15.0, 14.9, 14.5, 13.5])
    assert sign == -1 and point == pytest.approx(-10 + 10 * 0.5 / 1.0)
    point, sign = bench.one_db_point(powers, [15.0, 15.2, 16.2, 17.0])
    assert sign == 1 and point == pytest.approx(-20 + 10 * 0.8 / 1.0)
    assert bench.one_db_point(powers, [15.0, 15.1, 15.2, 15.3]) == (None, 0)


@pytest.mark.parametrize("powers, gains", [([0, -10], [1, 2]), ([0], [1]), ([0, 1], [1])])
def test_one_db_point_bad_input(powers, gains):
    with pytest.raises(bench.ModelError):
        bench.one_db_point(powers, gains)


def test_half_span_both_orders():
    print("model: the fit window is the nearer edge of the sweep")
    assert bench.half_span(np.array([0.5, 0.6, 0.9]), 0.7) == pytest.approx(0.2)
    assert bench.half_span(np.array([0.3, 0.6, 0.75]), 0.7) == pytest.approx(0.05)


def test_core_model_devices_and_wiring():
    print("model: lna_core_model from a reduced core netlist")
    op = dict(OP, n_main=2, n_aux=3)
    text = bench.core_model(str(CASES / "lna_core_small.spice"), op, OVER)
    lines = text.splitlines()
    assert lines[0].split()[1] == "lna_core_model"
    assert "Nmain X G S VSS main" in lines and "Naux X GA VSS VSS aux" in lines
    assert "Ncas RFOUT CASG X VSS cas" in lines
    # two units of 4 um: intrinsic 2 fF plus the 1 fF overlap, each
    c_gs = [ln for ln in lines if ln.startswith("Cmain_gs ")][0]
    assert float(c_gs.split()[3]) == pytest.approx(2 * (2e-15 + 2.5e-10 * 4e-6))
    c_aux = [ln for ln in lines if ln.startswith("Caux_gs ")][0]
    assert float(c_aux.split()[3]) == pytest.approx(3 * (1e-15 + 2e-15 + 1e-15))
    # Mcas's gate-bulk charge joins CASG to VSS, both held, so X sees only its Cgs
    c_cas = [ln for ln in lines if ln.startswith("Ccas_gs ")][0]
    assert float(c_cas.split()[3]) == pytest.approx(50e-15 + 2.5e-10 * 96e-6)
    assert "C1 G X 1.5f" in lines and "C2 ENB VSS 0.3f" in lines
    # ENB lost its switch, so it gets a DC path
    assert any(ln.startswith("Rdc") and " ENB VSS " in ln for ln in lines)
    assert not any(ln.upper().startswith("XM") for ln in lines)


def test_core_model_rejects_other_elements(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "lna_core_small.spice").read_text().replace(
        "C2 ENB VSS 0.3f", "R2 ENB VSS 1k"))
    with pytest.raises(bench.ModelError, match="neither a device nor a capacitor"):
        bench.core_model(str(bad), dict(OP, n_main=2, n_aux=3), OVER)


def test_core_model_negative_capacitance_fails():
    op = dict(OP, n_main=2, n_aux=3, im_cbd=-1e-15)
    with pytest.raises(bench.ModelError, match="negative"):
        bench.core_model(str(CASES / "lna_core_small.spice"), op, OVER)


def test_core_cell_missing(tmp_path):
    empty = tmp_path / "none.spice"
    empty.write_text("* nothing\n.subckt other a b\n.ends other\n")
    with pytest.raises(bench.ModelError, match="no .subckt lna_core"):
        bench.core_cell(str(empty))


def test_printed_and_missing_operating_point(tmp_path):
    print("model: the fit run's printed values, and a garbled file")
    (tmp_path / "fit_op.txt").write_text("vg0 = 8.4e-01\n\nvs0 = 1.6e-03\n")
    values = bench.printed(str(tmp_path / "fit_op.txt"))
    assert values == {"vg0": 0.84, "vs0": 1.6e-3}
    (tmp_path / "bad.txt").write_text("vg0 = 8.4e-01\ngarbage line\n")
    with pytest.raises(bench.ModelError, match="unparsed line"):
        bench.printed(str(tmp_path / "bad.txt"))
    (tmp_path / "bad.txt").write_text("vg0 = nonsense\n")
    with pytest.raises(bench.ModelError, match="not a number"):
        bench.printed(str(tmp_path / "bad.txt"))
    with pytest.raises(bench.ModelError, match="lacks"):
        bench.operating_point(str(tmp_path), str(CASES / "lna_core_small.spice"))
    with pytest.raises(bench.ModelError, match="cannot read"):
        bench.printed(str(tmp_path / "absent.txt"))


def test_overlaps_need_both(tmp_path):
    (tmp_path / "o.txt").write_text(" BSIM4v5 models\n       cgdo           2.4e-10\n")
    with pytest.raises(bench.ModelError, match="no cgso and cgdo"):
        bench.overlaps(str(tmp_path / "o.txt"))
    (tmp_path / "o.txt").write_text("cgso 2.1e-10\ncgdo 2.4e-10\n")
    assert bench.overlaps(str(tmp_path / "o.txt")) == {"cgso": 2.1e-10, "cgdo": 2.4e-10}


def test_coils_from_the_top_level():
    assert bench.coil("XLG") == pytest.approx(11.2e-9)
    assert bench.coil("XLS") == pytest.approx(0.6e-9)
    assert bench.coil("XLD") == pytest.approx(20e-9)
