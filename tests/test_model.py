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
from model.fit import TERMS, Poly2Fit, poly2_fit, polyn_fit, power_terms  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
OP = {"im_cgs": -2e-15, "im_cgd": -1e-18, "im_cgb": -0.8e-15, "im_cbd": 1.4e-15,
      "im_cbs": 2.8e-15, "ia_cgs": -1e-15, "ia_cgd": -1e-18, "ia_cgb": -2e-15,
      "ia_cbd": 1.4e-15, "ia_cbs": 2.6e-15, "ic_cgs": -50e-15, "ic_cgd": -1e-17,
      "ic_cgb": -20e-15, "ic_cbd": 20e-15, "ic_cbs": 30e-15,
      "rep_id": 20e-6, "rep_cgs": -3e-15, "rep_cgd": -1e-18, "rep_cgb": -0.5e-15,
      "rep_cbd": 1.4e-15, "rep_cbs": 2.5e-15,
      "mir_id": 37e-6, "mir_cgs": -1.5e-15, "mir_cgd": -1e-18, "mir_cgb": -0.2e-15,
      "mir_cbd": 0.7e-15, "mir_cbs": 0.7e-15,
      "dummy_cgs": -0.1e-15, "dummy_cgd": -0.1e-15, "dummy_cgb": -1.2e-15,
      "dummy_cbd": 1.3e-15, "dummy_cbs": 2.4e-15,
      "iaoff_cgs": -0.02e-15, "iaoff_cgd": -1e-19, "iaoff_cgb": -1.5e-15,
      "iaoff_cbd": 1.4e-15, "iaoff_cbs": 2.6e-15}
OVER = {dev: {"cgso": 2.5e-10, "cgdo": 2.5e-10} for dev in bench.GROUPS}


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


def drain_run(tmp_path, card, tones, ratio, vds0=0.5):
    """Cosine tones (list of (amplitude, frequency)) in series on the gate of hualna_gm, its
    drain held at vds0 + ratio V(g): the time and the drain current over 100 to 200 ns."""
    osdi = bench.compile_model(str(tmp_path))
    nodes = ["g"] + [f"g{k}" for k in range(1, len(tones))] + ["0"]
    gate = "".join(f"Vg{k} {nodes[k]} {nodes[k + 1]} dc 0 sin(0 {amp} {freq} 0 0 90)\n"
                   for k, (amp, freq) in enumerate(tones))
    deck = f"""cross-term known answer
.model poly hualna_gm {card} vds0={vds0}
{gate}Ed dd dm g 0 {ratio}
Vd0 dm 0 {vds0}
Vmeas dd d 0
N1 d g 0 0 poly
.control
pre_osdi {osdi}
option reltol=1e-9 abstol=1e-15 vntol=1e-12
set wr_singlescale
set wr_vecnames
tran 2p 200n 90n 2p
wrdata drain.dat i(vmeas)
.endc
.end
"""
    (tmp_path / "drain.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "drain.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    data = meas.read_wrdata(str(tmp_path / "drain.dat"))
    return data["time"], data["i(vmeas)"]


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                    reason="openvaf and ngspice are needed")
@pytest.mark.parametrize("term, m, n", [("gds", 0, 1), ("k11", 1, 1), ("k02", 0, 2),
                                        ("k21", 2, 1), ("k12", 1, 2), ("k03", 0, 3)])
def test_drain_terms_harmonics(tmp_path, term, m, n):
    print(f"model: {term} v^{m} u^{n} alone, u = 0.5 v and v = A cos wt")
    k, ratio, amp = 0.08, 0.5, 0.05
    t, i = drain_run(tmp_path, f"{term}={k}", [(amp, 1e9)], ratio)
    a1, a2, a3 = meas.tone_amplitude(t, i, [1e9, 2e9, 3e9], 100e-9, 200e-9)
    # k v^m (ratio v)^n is a power m + n of v alone
    c = k * ratio ** n
    order = m + n
    expect = {1: (c * amp, 0.0, 0.0), 2: (0.0, c * amp ** 2 / 2, 0.0),
              3: (0.75 * c * amp ** 3, 0.0, c * amp ** 3 / 4)}[order]
    for got, want in zip((a1, a2, a3), expect):
        assert got.real == pytest.approx(want, rel=1e-3, abs=1e-12 + 1e-4 * c * amp ** order)
        assert abs(got.imag) < 1e-4 * c * amp ** order + 1e-12


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                    reason="openvaf and ngspice are needed")
@pytest.mark.parametrize("term, m, n", [("k40", 4, 0), ("k31", 3, 1), ("k50", 5, 0),
                                        ("k25", 2, 5), ("k70", 7, 0), ("k07", 0, 7)])
def test_high_terms_harmonics(tmp_path, term, m, n):
    print(f"model: {term} v^{m} u^{n} alone, u = -0.8 v and v = A cos wt")
    k, ratio, amp = 0.5, -0.8, 0.3
    t, i = drain_run(tmp_path, f"{term}={k}", [(amp, 1e9)], ratio)
    harmonics = meas.tone_amplitude(t, i, [1e9, 2e9, 3e9, 4e9, 5e9], 100e-9, 200e-9)
    # cos^d holds harmonic h (d - h even) at C(d, (d - h)/2) / 2^(d - 1)
    c, order = k * ratio ** n, m + n
    for h, got in enumerate(harmonics, start=1):
        share = math.comb(order, (order - h) // 2) / 2 ** (order - 1) if (
            h <= order and (order - h) % 2 == 0) else 0.0
        assert got.real == pytest.approx(c * amp ** order * share, rel=2e-3,
                                         abs=1e-4 * abs(c) * amp ** order), h
        assert abs(got.imag) < 1e-4 * abs(c) * amp ** order + 1e-12


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"),
                    reason="openvaf and ngspice are needed")
def test_cross_term_im3_matches_equivalent_k3(tmp_path):
    print("model: two tones, K21 v^2 u with u = -v gives the IM3 of K3 = -K21")
    k21, amp, f1, f2 = 0.04, 0.03, 1.00e9, 1.05e9
    tones = [(amp, f1), (amp, f2)]
    t, i = drain_run(tmp_path, f"k1=0.02 k21={k21}", tones, -1.0)
    lo, hi = meas.tone_amplitude(t, i, [2 * f1 - f2, 2 * f2 - f1], 100e-9, 200e-9)
    # i = -K21 v^3, and v^3 of two tones of A holds (3/4) A^3 at 2f1 - f2 and 2f2 - f1
    for side in (lo, hi):
        assert side.real == pytest.approx(-0.75 * k21 * amp ** 3, rel=2e-3)
    t, i = drain_run(tmp_path, f"k1=0.02 k3={-k21}", tones, 0.0)
    lo_k3, hi_k3 = meas.tone_amplitude(t, i, [2 * f1 - f2, 2 * f2 - f1], 100e-9, 200e-9)
    assert abs(lo - lo_k3) < 1e-3 * abs(lo_k3) and abs(hi - hi_k3) < 1e-3 * abs(hi_k3)


def test_compression_point_falling_and_expanding():
    print("model: 1 dB compression point and peak expansion of known gain curves")
    powers = [-30, -20, -10, -8, -6]
    point, peak, at = bench.compression_point(powers, [15.0, 14.9, 14.5, 14.2, 13.4])
    assert point == pytest.approx(-8 + 2 * 0.2 / 0.8) and peak == 0.0 and at == -30
    # an expansion of more than 1 dB is no compression, and its peak stops at the drop
    point, peak, at = bench.compression_point(powers, [15.0, 15.4, 16.2, 15.1, 13.5])
    assert point == pytest.approx(-8 + 2 * 1.1 / 1.6)
    assert peak == pytest.approx(1.2) and at == -10
    assert bench.compression_point(powers, [15.0, 15.1, 15.2, 15.3, 15.2]) == (
        None, pytest.approx(0.3), -8)


@pytest.mark.parametrize("powers, gains", [([0, -10], [1, 2]), ([0], [1]), ([0, 1], [1]),
                                           ([0, 1], [1, float("nan")])])
def test_compression_point_bad_input(powers, gains):
    with pytest.raises(bench.ModelError):
        bench.compression_point(powers, gains)


def test_half_span_both_orders():
    print("model: the fit window is the nearer edge of the sweep")
    assert bench.half_span(np.array([0.5, 0.6, 0.9]), 0.7) == pytest.approx(0.2)
    assert bench.half_span(np.array([0.3, 0.6, 0.75]), 0.7) == pytest.approx(0.05)


def capacitor(lines, name):
    """Value and nodes of one capacitor line of the core model."""
    found = [ln.split() for ln in lines if ln.split()[0] == name]
    assert len(found) == 1, f"{name}: {len(found)} lines"
    return float(found[0][3]), tuple(found[0][1:3])


def test_core_model_devices_and_wiring():
    print("model: lna_core_model from a reduced core netlist")
    text = bench.core_model(str(CASES / "lna_core_small.spice"), OP, OVER)
    lines = text.splitlines()
    assert lines[0].split()[1] == "lna_core_model"
    assert lines[0].split()[2:] == list(bench.CORE_PORTS)
    assert "Nmain X G S VSS main" in lines and "Ncas RFOUT CASG X VSS cas" in lines
    # two units of 4 um: intrinsic 2 fF plus the 1 fF overlap, each
    assert capacitor(lines, "Cmain_gs") == (pytest.approx(2 * (2e-15 + 2.5e-10 * 4e-6)),
                                            ("G", "S"))
    # CASG sits behind the bias resistance and Ccasg, so Mcas's gate-bulk charge loads it
    assert capacitor(lines, "Ccas_gs") == (pytest.approx(50e-15 + 2.5e-10 * 96e-6),
                                           ("CASG", "X"))
    assert capacitor(lines, "Ccas_gb") == (pytest.approx(20e-15), ("CASG", "VSS"))
    assert "C1 G X 1.5f" in lines and "C2 ENB VSS 0.3f" in lines
    # ENB lost its switch, so it gets a DC path
    assert any(ln.startswith("Rdc") and " ENB VSS " in ln for ln in lines)
    assert not any(ln.upper().startswith("XM") for ln in lines)


def test_core_model_tap_sa():
    print("model: Maux, Mrep, Mmir and the dummies on SA, scaled by their unit counts")
    lines = bench.core_model(str(CASES / "lna_core_small.spice"), OP, OVER).splitlines()
    assert "Naux X GA SA VSS aux" in lines
    # Maux's gate charge splits between its source on SA and its bulk on VSS
    assert capacitor(lines, "Caux_gs") == (pytest.approx(3 * (1e-15 + 1e-15)), ("GA", "SA"))
    assert capacitor(lines, "Caux_gb") == (pytest.approx(3 * 2e-15), ("GA", "VSS"))
    assert capacitor(lines, "Caux_sb") == (pytest.approx(3 * 2.6e-15), ("SA", "VSS"))
    # Mrep and Mmir load SA from their held gates, and carry their DC current into it
    assert capacitor(lines, "Crep_gs") == (pytest.approx(2 * (3e-15 + 1e-15)), ("VREP", "SA"))
    assert capacitor(lines, "Crep_sb") == (pytest.approx(2 * 2.5e-15), ("SA", "VSS"))
    assert capacitor(lines, "Cmir_gs") == (pytest.approx(1.5e-15 + 0.5e-15),
                                           ("VB_MAIN", "SA"))
    assert capacitor(lines, "Cmir_sb") == (pytest.approx(0.7e-15), ("SA", "VSS"))
    assert not any(ln.split()[0] in ("Crep_gb", "Crep_db", "Crep_gd", "Cmir_db")
                   for ln in lines)
    current = {ln.split()[0]: ln.split()[1:] for ln in lines if ln.startswith("I")}
    assert current["Irep"][:2] == ["VREP", "SA"]
    assert float(current["Irep"][2]) == pytest.approx(2 * 20e-6)
    assert current["Imir"][:2] == ["VB_MAIN", "SA"]
    assert float(current["Imir"][2]) == pytest.approx(37e-6)
    # a dummy is all SA but for its bulk
    assert capacitor(lines, "Cdummy_gb") == (pytest.approx(1.2e-15), ("SA", "VSS"))
    assert capacitor(lines, "Cdummy_db") == (pytest.approx(1.3e-15), ("SA", "VSS"))
    assert capacitor(lines, "Cdummy_sb") == (pytest.approx(2.4e-15), ("SA", "VSS"))
    assert "Idummy" not in current and not any(ln.startswith("Cdummy_gs") for ln in lines)
    assert "C3 SA VSS 12f" in lines


def test_core_model_aux_off_charges():
    print("model: the aux-off core takes Maux's charges with its gate at VSS")
    lines = bench.core_model(str(CASES / "lna_core_small.spice"), OP, OVER,
                             aux_on=False).splitlines()
    assert capacitor(lines, "Caux_gs") == (pytest.approx(3 * (0.02e-15 + 1e-15)), ("GA", "SA"))
    assert capacitor(lines, "Caux_gb") == (pytest.approx(3 * 1.5e-15), ("GA", "VSS"))
    # every other device keeps its charges at the bias
    assert capacitor(lines, "Cmain_gs") == (pytest.approx(2 * (2e-15 + 2.5e-10 * 4e-6)),
                                            ("G", "S"))
    assert "Naux X GA SA VSS aux" in lines


@pytest.mark.parametrize("old, new, match", [
    ("G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS SA",
     "G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS", "ports"),
    ("XMa1 X GA SA VSS", "XMa1 X GA VSS VSS", "differs from"),
    ("XMa1 X GA SA VSS", "XMa1 X GA S VSS", "differs from"),
    ("XMa2 X GA SA VSS sky130_fd_pr__nfet_01v8 w=4", "XMa2 X GA SA VSS sky130_fd_pr__nfet_01v8 w=2",
     "differs from")])
def test_core_model_rejects_other_pins(tmp_path, old, new, match):
    print(f"model: '{new}' in place of '{old}' fails")
    bad = tmp_path / "bad.spice"
    text = (CASES / "lna_core_small.spice").read_text()
    assert old in text
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(bench.ModelError, match=match):
        bench.core_model(str(bad), OP, OVER)


def test_core_model_aux_source_on_vss_fails(tmp_path):
    print("model: the fit reads Maux on SA, so a core with every Maux on VSS fails")
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "lna_core_small.spice").read_text().replace(
        "X GA SA VSS", "X GA VSS VSS"))
    with pytest.raises(bench.ModelError, match="the fit reads it on X GA SA VSS"):
        bench.core_model(str(bad), OP, OVER)


def test_core_model_rejects_other_elements(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "lna_core_small.spice").read_text().replace(
        "C2 ENB VSS 0.3f", "R2 ENB VSS 1k"))
    with pytest.raises(bench.ModelError, match="neither a device nor a capacitor"):
        bench.core_model(str(bad), OP, OVER)


@pytest.mark.parametrize("key", ["im_cbd", "ia_cbs", "rep_cbs", "dummy_cbd"])
def test_core_model_negative_capacitance_fails(key):
    with pytest.raises(bench.ModelError, match="negative"):
        bench.core_model(str(CASES / "lna_core_small.spice"), dict(OP, **{key: -1e-15}), OVER)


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


def test_operating_point_unit_counts(tmp_path):
    print("model: the unit counts come from the netlist, not the fit run")
    names = ["vg0", "vs0", "vga0", "vsa0", "vx0", "vo0", "vss0", "vdd0", "vbm0", "vba0",
             "vcasg0", "vlsa0", "im_gmb", "ia_gmb", "ic_id", "ic_gmb", "rep_id", "mir_id",
             "c_in", "c_gsx", "c_aux", "c_casg", "r_in", "r_bm", "r_ba", "r_l1", "r_l2", "r_l3",
             "r_l4", "r_ls", "r_lsa", "r_casg"] + list(OP)
    (tmp_path / "fit_op.txt").write_text("".join(f"{n} = 1e-3\n" for n in dict.fromkeys(names)))
    op = bench.operating_point(str(tmp_path), str(CASES / "lna_core_small.spice"))
    assert (op["n_main"], op["n_aux"], op["n_cas"]) == (2, 3, 1)
    for absent in ("rep_cbs", "iaoff_cgs", "r_casg"):
        (tmp_path / "fit_op.txt").write_text("".join(f"{n} = 1e-3\n"
                                                     for n in dict.fromkeys(names) if n != absent))
        with pytest.raises(bench.ModelError, match=f"lacks {absent}"):
            bench.operating_point(str(tmp_path), str(CASES / "lna_core_small.spice"))


def test_overlaps_need_both(tmp_path):
    (tmp_path / "o.txt").write_text(" BSIM4v5 models\n       cgdo           2.4e-10\n")
    with pytest.raises(bench.ModelError, match="no cgso and cgdo"):
        bench.overlaps(str(tmp_path / "o.txt"))
    (tmp_path / "o.txt").write_text("cgso 2.1e-10\ncgdo 2.4e-10\n")
    assert bench.overlaps(str(tmp_path / "o.txt")) == {"cgso": 2.1e-10, "cgdo": 2.4e-10}


def test_coils_from_the_top_level():
    print("model: the four coils of a reduced top level, Ls tapped at SA")
    top = str(CASES / "hualna_top.spice")
    assert bench.coil("XLG", top) == pytest.approx(10.8e-9)
    assert bench.coil("XLS", top) == pytest.approx(0.24e-9)
    assert bench.coil("XLSA", top) == pytest.approx(0.36e-9)
    assert bench.coil("XLD", top) == pytest.approx(20e-9)


@pytest.mark.parametrize("name, old, new, match", [
    ("XLS", "XLS S SA", "XLS S VSS", "places it"),
    ("XLSA", "XLSA SA VSS", "XLSA VSS SA", "places it"),
    ("XLSA", "XLSA SA VSS ind_q10 L=0.36n\n", "", "0 instances"),
    ("XLSA", "XLS S SA", "XLSA S SA", "2 instances"),
    ("XLSA", "L=0.36n", "L=0.36x", "not a number"),
    ("XLSA", "L=0.36n", "", "no L=")])
def test_coils_garbled(tmp_path, name, old, new, match):
    print(f"model: a top level with '{new}' in place of '{old}' fails")
    text = (CASES / "hualna_top.spice").read_text()
    assert old in text
    bad = tmp_path / "top.spice"
    bad.write_text(text.replace(old, new))
    with pytest.raises(bench.ModelError, match=match):
        bench.coil(name, str(bad))


def test_macro_matches_the_model_network():
    print("model: cells/hualna.spice has the model network's coils, and the network places "
          "lna_core_model by the core's ports")
    for name in bench.COILS:
        assert bench.coil(name) > 0
    words = [ln.split() for ln in (ROOT / "model" / "network.spice").read_text().splitlines()
             if ln.startswith("XCORE ")]
    assert len(words) == 1 and words[0][-1] == "lna_core_model"
    nodes = words[0][1:-1]
    assert len(nodes) == len(bench.CORE_PORTS)
    for port, node in zip(bench.CORE_PORTS, nodes):
        assert node == port or port in bench.HELD, f"{port} placed on {node}"


def write_sweep(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    header = "v-sweep " + " ".join(names)
    np.savetxt(path, np.column_stack([rows[:, 0], rows]), header=header, comments="")


# known polynomials: (i0, k1, k2, k3, gds, k11, k02, k21, k12, k03) in A and V
KNOWN = {"main": (1.8e-3, 0.019, 0.06, -0.04, 1.3e-3, 0.0097, -2.6e-4, 0.011, -0.0041, 5.9e-4),
         "aux": (0.35e-3, 0.0063, 0.05, 0.19, 4.1e-4, 0.0066, -1.8e-5, 0.037, -4.6e-4, 3.9e-5),
         "cas": (2.15e-3, 0.023, 0.085, -0.063, 1.1e-3, 0.0096, 2.5e-5, 0.0067, -2.1e-4, 3e-6)}
GMB = {"main": 3.5e-3, "aux": 1.1e-3, "cas": 2.5e-3}


def known(dev, v, u, w):
    """A device's known drain current, its bulk term included."""
    return sum(k * v ** m * u ** n for k, (m, n) in zip(KNOWN[dev], TERMS)) + GMB[dev] * w


def synthetic_sweeps(tmp_path, op):
    """Sweep files as model/fit.spice writes them, from the known polynomials: Mmain's and
    Maux's currents move S and SA through the coils' resistances, and the clamp on X takes
    what Mcas does not carry."""
    i_dc = 0.3e-3
    grids = {"main": ("vg0", "vx0", 0.057, 0.058), "aux": ("vga0", "vx0", 0.054, 0.058),
             "cas": ("vx0", "uo0", 0.056, 0.059)}
    for suffix, scale, (n_1, n_2) in (("", 1, (9, 7)), ("_full", 8, (11, 11))):
        for dev, (first, second, span_1, span_2) in grids.items():
            a, b = np.meshgrid(np.linspace(-1, 1, n_1) * span_1 * scale,
                               np.linspace(-1, 1, n_2) * span_2 * scale)
            a, b = a.ravel(), b.ravel()
            g, ga = np.full_like(a, op["vg0"]), np.full_like(a, op["vga0"])
            x, uo = np.full_like(a, op["vx0"]), np.full_like(a, op["uo0"])
            if dev == "main":
                g, x = g + a, x + b
            elif dev == "aux":
                ga, x = ga + a, x + b
            else:
                x, uo = x + a, uo + b
            vss = np.full_like(a, op["vss0"])
            # move S and SA with the gates, as the currents do; the fit reads every node
            sa = op["vsa0"] + 5e-4 * (g - op["vg0"]) + 2e-4 * (ga - op["vga0"])
            s = sa + (op["vs0"] - op["vsa0"]) + 3e-3 * (g - op["vg0"])
            rel = lambda p, q, p0, q0: (p - q) - (p0 - q0)  # noqa: E731
            i_main = known("main", rel(g, s, op["vg0"], op["vs0"]),
                           rel(x, s, op["vx0"], op["vs0"]), rel(vss, s, op["vss0"], op["vs0"]))
            i_aux = known("aux", rel(ga, sa, op["vga0"], op["vsa0"]),
                          rel(x, sa, op["vx0"], op["vsa0"]), rel(vss, sa, op["vss0"], op["vsa0"]))
            casg = np.full_like(a, op["vcasg0"])
            i_cas = known("cas", rel(casg, x, op["vcasg0"], op["vx0"]), uo - op["uo0"],
                          rel(vss, x, op["vss0"], op["vx0"]))
            write_sweep(tmp_path / f"fit_{dev}{suffix}.dat",
                        {"v(xdut.g)": g, "v(xdut.s)": s, "v(xdut.ga)": ga, "v(xdut.sa)": sa,
                         "v(xdut.xls.m)": sa + i_main * op["r_ls"],
                         "v(xdut.xlsa.m)": vss + (i_main + i_aux + i_dc) * op["r_lsa"],
                         "v(vssm)": vss, "v(xdut.xcore.x)": x, "v(rfout)": x + uo,
                         "v(xdut.casg)": casg, "i(vcx)": i_cas - i_main - i_aux})
    return i_dc


def test_fit_devices_recover_known_polynomials(tmp_path):
    print("model: the fits recover known polynomials in gate and drain voltage from the "
          "whole macro's sweeps")
    op = {"vg0": 0.85, "vs0": 0.0020, "vga0": 0.69, "vsa0": 0.0013, "vx0": 0.46, "vo0": 1.75,
          "vcasg0": 1.34, "vss0": 0.0, "r_ls": 0.368, "r_lsa": 0.0552,
          "n_main": 1, "n_aux": 1, "n_cas": 1, "im_gmb": GMB["main"], "ia_gmb": GMB["aux"],
          "ic_gmb": GMB["cas"]}
    op["ic_id"] = KNOWN["main"][0] + KNOWN["aux"][0]
    i_dc = synthetic_sweeps(tmp_path, dict(op, uo0=op["vo0"] - op["vx0"]))
    op["vlsa0"] = op["vss0"] + (op["ic_id"] + i_dc) * op["r_lsa"]
    fits = bench.fit_devices(str(tmp_path), op, full=True)
    for dev in ("main", "aux", "cas"):
        assert list(fits["tone"][dev][:10]) == pytest.approx(KNOWN[dev], rel=1e-6, abs=1e-12)
        # the full polynomial holds the same cubic and nothing above it
        full = fits["full"][dev]
        assert [full[t] for t in TERMS] == pytest.approx(KNOWN[dev], rel=1e-6, abs=1e-9)
        assert all(abs(k) < 1e-6 for t, k in full.items() if sum(t) > 3)
    assert fits["tone"]["w_main"] == pytest.approx((0.057, 0.058), rel=1e-2)
    assert fits["full"]["w_main"] == pytest.approx((8 * 0.057, 8 * 0.058), rel=1e-2)
    assert "full" not in bench.fit_devices(str(tmp_path), op)


def test_poly2_fit_known_and_bad_sweeps():
    print("model: poly2_fit on a grid, and on sweeps that cannot separate the terms")
    v, u = np.meshgrid(np.linspace(-0.05, 0.05, 9), np.linspace(-0.03, 0.06, 9))
    v, u = v.ravel(), u.ravel()
    coeffs = (1e-3, 0.02, 0.05, 0.2, 1e-3, 0.01, -3e-4, 0.04, -5e-3, 6e-4)
    i = sum(k * v ** m * u ** n for k, (m, n) in zip(coeffs, TERMS))
    assert list(poly2_fit(v, u, i, 0.05, 0.06)[:10]) == pytest.approx(coeffs, rel=1e-8,
                                                                         abs=1e-14)
    with pytest.raises(meas.MeasError, match="does not span both"):
        poly2_fit(v, -v, i, 0.05, 0.05)
    with pytest.raises(meas.MeasError, match="at least"):
        poly2_fit(v[:10], u[:10], i[:10], 0.05, 0.05)
    with pytest.raises(meas.MeasError, match="not both positive"):
        poly2_fit(v, u, i, 0.05, 0.0)


def test_polyn_fit_known_order_seven():
    print("model: polyn_fit recovers a known polynomial of order 7 from a grid")
    v, u = np.meshgrid(np.linspace(-0.45, 0.45, 11), np.linspace(-0.3, 0.5, 11))
    v, u = v.ravel(), u.ravel()
    rng = np.random.default_rng(7)
    known = {t: 10.0 ** -(2 + sum(t) / 4) * rng.uniform(-1, 1) for t in power_terms(7)}
    i = sum(k * v ** m * u ** n for (m, n), k in known.items())
    fit, rms = polyn_fit(v, u, i, 0.45, 0.5, 7)
    assert set(fit) == set(known) and len(fit) == 36
    for t, k in known.items():
        assert fit[t] == pytest.approx(k, rel=1e-7, abs=1e-15), t
    assert rms < 1e-15
    # the cubic alone, fitted by both functions, agrees term by term
    cubic = {t: k for t, k in known.items() if sum(t) <= 3}
    i3 = sum(k * v ** m * u ** n for (m, n), k in cubic.items())
    got3, _ = polyn_fit(v, u, i3, 0.45, 0.5, 3)
    assert [got3[t] for t in TERMS] == pytest.approx(list(poly2_fit(v, u, i3, 0.45, 0.5)[:10]),
                                                     rel=1e-9, abs=1e-15)


def test_polyn_fit_bad_sweeps():
    v, u = np.meshgrid(np.linspace(-0.1, 0.1, 7), np.linspace(-0.1, 0.1, 7))
    v, u = v.ravel(), u.ravel()
    with pytest.raises(meas.MeasError, match="at least 72"):
        polyn_fit(v, u, v, 0.1, 0.1, 7)
    v, u = np.meshgrid(np.linspace(-0.1, 0.1, 6), np.linspace(-0.1, 0.1, 13))
    with pytest.raises(meas.MeasError, match="does not span"):
        polyn_fit(v.ravel(), u.ravel(), v.ravel(), 0.1, 0.1, 7)


def test_model_cards_full_terms():
    print("model: a full fit's card names every term, the cubic's by their own names")
    op = {"vg0": 0.85, "vs0": 0.002, "vga0": 0.69, "vsa0": 0.0013, "vx0": 0.46, "vo0": 1.75,
          "vcasg0": 1.34, "vss0": 0.0, "n_main": 24, "n_aux": 40, "n_cas": 1,
          "im_gmb": 1e-4, "ia_gmb": 3e-5, "ic_gmb": 2.5e-3}
    fits = {dev: {t: 1e-3 * (1 + m) * (2 + n) for t in power_terms(7) for m, n in [t]}
            for dev in ("main", "aux", "cas")}
    cards = {ln.split()[1]: dict(w.split("=") for w in ln.split()[3:])
             for ln in bench.model_cards(op, fits).splitlines()}
    assert float(cards["main"]["k21"]) == pytest.approx(1e-3 * 3 * 3)
    assert float(cards["aux"]["gds"]) == pytest.approx(1e-3 * 1 * 3)
    assert float(cards["cas"]["k07"]) == pytest.approx(1e-3 * 1 * 9)
    assert float(cards["cas"]["k52"]) == pytest.approx(1e-3 * 6 * 4)
    assert len(cards["main"]) == 36 + 4


def test_model_cards_aux_off_and_second_order():
    print("model: the cards carry every term; the aux off carries nothing")
    op = {"vg0": 0.85, "vs0": 0.002, "vga0": 0.69, "vsa0": 0.0013, "vx0": 0.46, "vo0": 1.75,
          "vcasg0": 1.34, "vss0": 0.0, "n_main": 24, "n_aux": 40, "n_cas": 1,
          "im_gmb": 1e-4, "ia_gmb": 3e-5, "ic_gmb": 2.5e-3}
    fits = {dev: Poly2Fit(*KNOWN[dev], 0.0) for dev in KNOWN}
    cards = {ln.split()[1]: dict(w.split("=") for w in ln.split()[3:])
             for ln in bench.model_cards(op, fits).splitlines()}
    assert float(cards["main"]["k21"]) == pytest.approx(0.011)
    assert float(cards["main"]["gmb"]) == pytest.approx(24e-4)
    assert float(cards["cas"]["gmb"]) == pytest.approx(2.5e-3)
    assert float(cards["cas"]["vbs0"]) == pytest.approx(-0.46)
    assert float(cards["aux"]["vds0"]) == pytest.approx(0.46 - 0.0013)
    off = {ln.split()[1]: dict(w.split("=") for w in ln.split()[3:])
           for ln in bench.model_cards(op, fits, aux_on=False, k2_on=False).splitlines()}
    assert all(float(off["aux"][k]) == 0.0 for k in bench.POLY_TERMS + ("gmb",))
    assert all(float(off[dev][k]) == 0.0 for dev in ("main", "cas")
               for k in bench.SECOND_ORDER)
    assert float(off["main"]["k3"]) == pytest.approx(-0.04)
