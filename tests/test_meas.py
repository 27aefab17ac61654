"""Known-answer tests of the measurements"""

import math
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
from benches.meas import MeasError  # noqa: E402
from model.fit import cubic_fit  # noqa: E402

# ngspice outputs, beside the decks that wrote them
CASES = ROOT / "tests" / "cases" / "meas"
F1, F2 = 2.44e9, 2.45e9          # the specification's tones
BEAT = 1.0 / (F2 - F1)           # 100 ns: whole periods of f1, f2 and both IM3


def jittered_grid(t_end, h, seed, mod=0.5):
    """Non-uniform steps of mean ~h: random +-50 % and a step size that follows the
    two-tone beat (as a simulator's step control does), ending exactly at t_end."""
    rng = np.random.default_rng(seed)
    n = int(2.2 * t_end / h)
    steps = h * (1 + 0.5 * (2 * rng.random(n) - 1))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t - 0.5 * mod * BEAT / (2 * np.pi) * np.sin(2 * np.pi * t / BEAT)  # step x (1 -+ mod/2)
    t = t[t < t_end]
    return np.append(t, t_end)


def cubic_two_tone(t, amp, a1, a3):
    x = amp * np.cos(2 * np.pi * F1 * t + 0.4) + amp * np.cos(2 * np.pi * F2 * t - 1.3)
    return a1 * x + a3 * x ** 3


def exact_iip3(pin_dbm, amp, a1, a3):
    """Per tone, y = a1 x + a3 x^3 gives exactly fund = a1 A + (9/4) a3 A^3 and
    IM3 = (3/4) a3 A^3 at both sidebands."""
    fund = a1 * amp + 2.25 * a3 * amp ** 3
    im3 = 0.75 * a3 * amp ** 3
    return pin_dbm + 10 * math.log10(abs(fund / im3))


# reading

def test_read_ac_complex_columns():
    d = meas.read_wrdata(CASES / "loads.txt")
    assert list(d) == ["frequency", "v(src)", "v(a)", "v(b)", "v(c)"]
    assert d["frequency"].dtype == float and d["frequency"][0] == 2.3e9
    assert np.iscomplexobj(d["v(c)"])
    assert d["v(b)"][0] == pytest.approx(2 / 3, abs=1e-9)
    assert d["v(c)"][0].imag == pytest.approx(-6.88680381e-02, abs=1e-12)


def test_read_real_vectors_noise_and_tran():
    d = meas.read_wrdata(CASES / "nf_27.txt")
    assert set(d) == {"frequency", "onoise_spectrum", "inoise_spectrum",
                      "onoise_r.xsrc.r1", "onoise_rt"}
    assert not np.iscomplexobj(d["onoise_spectrum"])
    d = meas.read_wrdata(CASES / "step.txt")
    assert d["time"][0] == 0 and np.all(np.diff(d["time"]) >= 0)


@pytest.mark.parametrize("mutate, message", [
    (lambda s: s[: s.index("\n", 4000) - 7], "truncated"),               # cut mid-line
    (lambda s: s.replace("1.00000000e-09", "1.0000O000e-09", 1), "cannot read"),
    (lambda s: s.replace("1.00000000e-09", "nan", 1), "non-finite"),
    (lambda s: s.replace(" v(b) ", " ", 1), "columns"),                  # header short
    (lambda s: s[s.index("\n") + 1:], "vector names"),                   # no header
    (lambda s: "", "empty"),
    (lambda s: s.split("\n")[0] + "\n", "no data"),
    (lambda s: s.replace(" v(b) ", " time ", 1), "twice"),               # scale repeated
])
def test_read_errors(tmp_path, mutate, message):
    bad = tmp_path / "bad.txt"
    bad.write_text(mutate((CASES / "step.txt").read_text()))
    with pytest.raises(MeasError, match=message):
        meas.read_wrdata(bad)


def test_read_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasError, match="cannot read"):
        meas.read_wrdata(tmp_path / "absent.txt")
    d = meas.read_wrdata(CASES / "step.txt")
    with pytest.raises(MeasError, match="no vector 'v\\(q\\)'"):
        meas.vector(d, "v(q)")
    assert meas.vector(d, "V(A)") is d["v(a)"]


# tones

def test_tone_amplitude_phase_and_floor():
    t = jittered_grid(1.2 * BEAT, 1e-12, seed=1)
    v = 0.1 * np.cos(2 * np.pi * F1 * t + 0.3) + 0.05 * np.sin(2 * np.pi * F2 * t)
    a = meas.tone_amplitude(t, v, [F1, F2, 2 * F1 - F2, 2 * F2 - F1], 0.1 * BEAT, 1.1 * BEAT)
    assert abs(a[0] - 0.1 * np.exp(0.3j)) < 1e-9           # cos(wt + phi) -> A e^{j phi}
    assert abs(a[1] - (-0.05j)) < 1e-9                      # sin(wt) -> -j
    floor = 20 * np.log10(max(abs(a[2]), abs(a[3])) / 0.1)
    assert floor < -150, floor


def test_repeated_time_points_are_merged():
    # a breakpoint printed twice (9 digits) must not divide by a zero step
    t_end = 50 / F1
    t = jittered_grid(t_end, 1e-12, seed=6)
    t = np.insert(t, [500, 900], [t[500], t[900]])
    v = 0.1 * np.cos(2 * np.pi * F1 * t + 0.3)
    a = meas.tone_amplitude(t, v, F1, 0.0, t_end)
    assert abs(a - 0.1 * np.exp(0.3j)) < 1e-9
    with pytest.raises(MeasError, match="decreases"):
        meas.tone_amplitude(t[::-1], v, F1, 0.0, t_end)


def test_window_must_hold_whole_periods():
    t = jittered_grid(1.2 * BEAT, 4e-12, seed=2)
    v = np.cos(2 * np.pi * F1 * t)
    with pytest.raises(MeasError, match="not a whole number"):
        meas.tone_amplitude(t, v, [F1, F2], 0.0, 0.5 * BEAT)  # 122 periods of f1, 122.5 of f2
    with pytest.raises(MeasError, match="outside the data"):
        meas.tone_amplitude(t, v, F1, 0.5 * BEAT, 1.5 * BEAT)
    with pytest.raises(MeasError, match="NaN"):
        meas.tone_amplitude(t, np.where(t > 1e-9, v, np.nan), F1, 0.0, BEAT)


def test_two_tone_cubic_synthetic():
    a1, a3, amp, pin = 10.0, -400.0 / 3, 0.01, -30.0       # small-signal IIP3 = 0 dBm
    t = jittered_grid(1.1 * BEAT, 1e-12, seed=3)
    r = meas.two_tone(t, cubic_two_tone(t, amp, a1, a3), F1, F2, 0.05 * BEAT, 1.05 * BEAT, pin)
    assert r["iip3_dbm"] == pytest.approx(exact_iip3(pin, amp, a1, a3), abs=1e-4)
    assert r["iip3_dbm"] == pytest.approx(0.0, abs=0.02)   # A_IIP3^2 = 4/3 |a1/a3|
    assert r["im3_lo_dbc"] == pytest.approx(r["im3_hi_dbc"], abs=1e-4)
    assert r["fund_dbv"] == pytest.approx(20 * math.log10(a1 * amp + 2.25 * a3 * amp ** 3),
                                          abs=1e-6)


@pytest.mark.parametrize("lo, hi", [(-60.0, -50.0), (-50.0, -60.0)])
def test_two_tone_picks_worse_sideband(lo, hi):
    t = jittered_grid(BEAT, 2e-12, seed=4)
    fl, fh = 2 * F1 - F2, 2 * F2 - F1
    v = (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t)
         + 10 ** (lo / 20) * np.cos(2 * np.pi * fl * t)
         + 10 ** (hi / 20) * np.cos(2 * np.pi * fh * t))
    for f1, f2 in ((F1, F2), (F2, F1)):                     # tone order must not matter
        r = meas.two_tone(t, v, f1, f2, 0.0, BEAT, -30.0)
        assert r["im3_lo_dbc"] == pytest.approx(lo, abs=1e-3)
        assert r["im3_hi_dbc"] == pytest.approx(hi, abs=1e-3)
        assert r["im3_dbc"] == pytest.approx(-50.0, abs=1e-3)
        assert r["iip3_dbm"] == pytest.approx(-30.0 + 25.0, abs=1e-3)


def test_two_tone_ngspice_cubic_and_floor():
    d = meas.read_wrdata(CASES / "twotone_cubic.txt")
    f1, f2, t1 = 2.4e9, 3.0e9, 1 / 0.6e9
    r = meas.two_tone(d["time"], d["v(y)"], f1, f2, 0.0, t1, -30.0)
    assert r["iip3_dbm"] == pytest.approx(exact_iip3(-30.0, 0.01, 10.0, -400.0 / 3), abs=1e-3)
    fl = meas.two_tone_floor(d["time"], d["v(z)"], f1, f2, 0.0, t1)
    assert fl["floor_dbc"] < -150


# time domain

def test_envelope_settle_exponential():
    f, tau, t_en, n_cyc = F1, 50e-9, 20e-9, 10
    w = n_cyc / f
    t = np.sort(np.concatenate([jittered_grid(t_en + 150 * w, 5e-12, seed=5, mod=0.0), [t_en]]))
    env = np.where(t > t_en, 1 - np.exp(-(t - t_en) / tau), 0.0)
    v = 0.3 * env * np.sin(2 * np.pi * f * t)
    # expected from the window means of the envelope, 1 - (tau/W) e^{-kW/tau}(1 - e^{-W/tau})
    k = np.arange(150)
    mean = 1 - tau / w * np.exp(-k * w / tau) * (1 - np.exp(-w / tau))
    dev = np.abs(20 * np.log10(mean / mean[-3:].mean()))
    k_out = np.nonzero(dev > 1.0)[0][-1]
    assert np.min(np.abs(dev - 1.0)) > 0.02                # no window sits on the threshold
    settle, final = meas.envelope_settle(t, v, f, t_en, n_cyc, 1.0)
    assert settle == pytest.approx((k_out + 1) * w, rel=1e-9)
    assert 100e-9 < settle < 120e-9                         # ~ tau ln(1/(1 - 10^(-1/20)))
    assert final == pytest.approx(0.3, rel=1e-4)
    steady = 0.3 * np.sin(2 * np.pi * f * t)
    assert meas.envelope_settle(t, steady, f, t_en)[0] == 0.0
    with pytest.raises(MeasError, match="run longer"):      # still rising at the end
        slow = 0.3 * np.where(t > t_en, (t - t_en) / t[-1], 0) * np.sin(2 * np.pi * f * t)
        meas.envelope_settle(t, slow, f, t_en)
    with pytest.raises(MeasError, match="at least 4"):
        meas.envelope_settle(t, v, f, t[-1] - 3.5 * w)
    # final = mean of the last three windows: amplitude 1 then 1.000, 1.004, 1.008
    k_of_t = np.floor((t - t_en) / w).astype(int)
    step_env = np.where(k_of_t >= 147, 1 + 0.004 * (k_of_t - 147), 1.0)
    settle, final = meas.envelope_settle(t, step_env * np.sin(2 * np.pi * f * t), f, t_en)
    assert settle == 0.0 and final == pytest.approx(1.004, rel=1e-5)  # steps cost 2e-6


def test_edge_time_rising_and_falling():
    d = meas.read_wrdata(CASES / "step.txt")
    t, va = d["time"], d["v(a)"]
    assert meas.edge_time(t, va, 0.5, rising=True) == pytest.approx(1.005e-9, abs=1e-15)
    assert meas.edge_time(t, va, 0.5, rising=False) == pytest.approx(6.015e-9, abs=1e-15)
    assert meas.edge_time(t, va, 0.5, rising=False, after=2e-9) == pytest.approx(6.015e-9,
                                                                                 abs=1e-15)
    with pytest.raises(MeasError, match="no rising crossing"):
        meas.edge_time(t, va, 0.5, rising=True, after=2e-9)
    # RC node: 1 ns time constant after a 10 ps ramp, 0.5 V near 1.005 ns + ln 2 ns
    tb = meas.edge_time(t, d["v(b)"], 0.5)
    assert tb == pytest.approx(1.005e-9 + math.log(2) * 1e-9, abs=20e-12)


# small signal

def test_s11_of_known_loads():
    d = meas.read_wrdata(CASES / "loads.txt")
    f = d["frequency"]
    db, fw = meas.s11_db(f, d["v(b)"], d["v(src)"], 2.4e9, 2.4835e9)
    assert db == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert 2.4e9 <= fw <= 2.4835e9
    db, _ = meas.s11_db(f, d["v(a)"], 1.0, 2.4e9, 2.4835e9)
    assert db == meas.DB_FLOOR                              # 50 ohm: clipped, not -inf
    with pytest.raises(MeasError, match="short of the band"):
        meas.s11_db(f, d["v(b)"], 1.0, 2.0e9, 2.4835e9)
    # an open end (V = E) must read 0 dB, a short (V = 0) too: sign of the 1
    assert meas.s11_db(f, np.ones(f.size), 1.0, 2.4e9, 2.5e9)[0] == pytest.approx(0, abs=1e-12)
    assert meas.s11_db(f, np.zeros(f.size), 1.0, 2.4e9, 2.5e9)[0] == pytest.approx(0, abs=1e-12)


def test_gain_least_in_band():
    d = meas.read_wrdata(CASES / "loads.txt")
    db, fw = meas.gain_db(d["frequency"], d["v(c)"], d["v(src)"], 2.4e9, 2.4835e9)
    assert fw == 2.48e9                                     # low-pass: least at the top
    assert db == pytest.approx(-10 * math.log10(1 + (2 * math.pi * 2.48e9 * 1e-9) ** 2), abs=1e-6)


def test_s_matrix_two_runs_and_mu():
    d1 = meas.read_wrdata(CASES / "sp_p1.txt")
    d2 = meas.read_wrdata(CASES / "sp_p2.txt")
    f = d1["frequency"]
    s = meas.s_matrix(d1["v(p1)"], d1["v(p2)"], d2["v(p1)"], d2["v(p2)"])
    # ABCD of 50 ohm series then (100 ohm || 1 pF) shunt, to S in 50 ohm
    y = 1 / 100 + 2j * np.pi * f * 1e-12
    a_, b_, c_, d_ = 1 + 50 * y, 50.0, y, np.ones_like(y)
    den = a_ + b_ / 50 + c_ * 50 + d_
    s_ref = np.empty_like(s)
    s_ref[:, 0, 0] = (a_ + b_ / 50 - c_ * 50 - d_) / den
    s_ref[:, 0, 1] = 2 * (a_ * d_ - b_ * c_) / den
    s_ref[:, 1, 0] = 2 / den
    s_ref[:, 1, 1] = (-a_ + b_ / 50 - c_ * 50 + d_) / den
    assert np.max(np.abs(s - s_ref)) < 1e-7
    assert s[0, 0, 0].real == pytest.approx(0.25, abs=1e-3)  # near DC: 0.25, 0.5, 0.5, 0
    mu_ref = meas.mu_values(s_ref)
    mu, fw = meas.mu_min(f, s, 1e8, 1e10)
    assert fw == f[np.argmin(mu_ref)] and mu == pytest.approx(mu_ref.min(), abs=1e-6)
    # hand, without the 1 pF (6 % of the shunt admittance at 100 MHz): 0.9375 / 0.3125 = 3
    assert meas.mu_values(s)[0] == pytest.approx(3.0, abs=0.03)
    # the ports swapped give the other answer (mu' = 2 near DC): the run order matters
    swapped = meas.s_matrix(d2["v(p2)"], d2["v(p1)"], d1["v(p2)"], d1["v(p1)"])
    assert meas.mu_values(swapped)[0] == pytest.approx(2.0, abs=0.03)


def test_s_matrix_by_hand():
    # a non-reciprocal two-port, E = 2 V: run 1 (port 1 driven) V1 = 0.6, V2 = 3;
    # run 2 (port 2 driven) V1 = 0.1, V2 = 1.4
    s = meas.s_matrix([0.6], [3.0], [0.1], [1.4], emf=2.0)[0]
    assert s[0, 0] == pytest.approx(2 * 0.6 / 2 - 1)       # S11 = -0.4
    assert s[1, 0] == pytest.approx(2 * 3.0 / 2)           # S21 = 3
    assert s[0, 1] == pytest.approx(2 * 0.1 / 2)           # S12 = 0.1
    assert s[1, 1] == pytest.approx(2 * 1.4 / 2 - 1)       # S22 = 0.4


def test_mu_by_hand():
    # S11 = 0.5, S22 = 0.4, S12 = 0.1, S21 = 2: D = 0.2 - 0.2 = 0,
    # mu = (1 - 0.25) / (|0.4| + 0.2) = 1.25
    s = np.array([[[0.5, 0.1], [2.0, 0.4]]])
    assert meas.mu_values(s)[0] == pytest.approx(1.25, abs=1e-12)
    # S11 = 0.5j: D = 0.2j - 0.2, conj(S11) D = -0.5j (0.2j - 0.2) = 0.1 + 0.1j,
    # |0.4 - 0.1 - 0.1j| = sqrt(0.1), mu = 0.75 / (sqrt(0.1) + 0.2)
    s = np.array([[[0.5j, 0.1], [2.0, 0.4]]])
    assert meas.mu_values(s)[0] == pytest.approx(0.75 / (math.sqrt(0.1) + 0.2), abs=1e-12)
    # least over a band, with its frequency
    s3 = np.array([[[0.5, 0.1], [2.0, 0.4]], [[0.5j, 0.1], [2.0, 0.4]], [[0.6, 0.1], [2.0, 0.4]]])
    mu, fw = meas.mu_min([1e9, 2e9, 3e9], s3, 1e9, 3e9)
    # third: D = 0.24 - 0.2 = 0.04, |0.4 - 0.024| = 0.376, mu = 0.64 / 0.576
    assert fw == 3e9 and mu == pytest.approx(0.64 / 0.576, abs=1e-12)


def test_worst_in_both_orders():
    assert meas.worst([1.0, 3.0, 2.0], "min") == (0, 1.0)
    assert meas.worst([3.0, 1.0, 2.0], "min") == (1, 1.0)
    assert meas.worst([1.0, 3.0, 2.0], "max") == (1, 3.0)
    assert meas.worst([3.0, 1.0, 2.0], "max") == (0, 3.0)
    assert meas.worst([-5.0, -7.0], "max") == (0, -5.0)
    assert meas.worst([-7.0, -5.0], "max") == (1, -5.0)
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(MeasError):
            meas.worst(bad, "min")
    with pytest.raises(MeasError, match="kind"):
        meas.worst([1.0], "mean")


# noise

@pytest.mark.parametrize("name, temp_c", [("nf_27.txt", 27.0), ("nf_85.txt", 85.0)])
def test_nf_of_known_deck(name, temp_c):
    d = meas.read_wrdata(CASES / name)
    nf = meas.nf_db(d["frequency"], d["onoise_spectrum"], d["onoise_r.xsrc.r1"], temp_c,
                    2.44e9, inoise_total=d["inoise_spectrum"])
    temp = temp_c + 273.15
    assert nf == pytest.approx(10 * math.log10(1 + 0.5 * temp / 290), abs=1e-5)


def test_nf_errors():
    d = meas.read_wrdata(CASES / "nf_85.txt")
    args = (d["frequency"], d["onoise_spectrum"], d["onoise_r.xsrc.r1"])
    with pytest.raises(MeasError, match="implies"):         # 85 C run, told 27 C
        meas.nf_db(*args, 27.0, 2.44e9, inoise_total=d["inoise_spectrum"])
    with pytest.raises(MeasError, match="not a point"):
        meas.nf_db(*args, 85.0, 2.45e9)
    with pytest.raises(MeasError, match="implies"):         # the termination is not the source
        meas.nf_db(d["frequency"], d["onoise_spectrum"], d["onoise_rt"], 85.0, 2.44e9,
                   inoise_total=d["inoise_spectrum"])


def test_nf_at_290k_is_total_over_source():
    f = np.array([1e9])
    nf = meas.nf_db(f, np.array([2.0]), np.array([1.0]), 290.0 - 273.15, 1e9)
    assert nf == pytest.approx(10 * math.log10(4.0), abs=1e-12)


# fit

def test_cubic_fit_recovers_coefficients():
    vgs = np.linspace(0.3, 0.9, 121)
    v = vgs - 0.6
    ids = 1e-3 + 2e-2 * v + 5e-2 * v ** 2 - 7e-2 * v ** 3
    r = cubic_fit(vgs, ids, 0.6, 0.1)
    assert (r.i0, r.k1, r.k2, r.k3) == pytest.approx((1e-3, 2e-2, 5e-2, -7e-2), rel=1e-9)
    assert r.rms < 1e-15
    # a quartic term outside the model: the residual is its own least-squares remainder
    r4 = cubic_fit(vgs, ids + 0.5 * v ** 4, 0.6, 0.1)
    x = v[np.abs(v) <= 0.1 + 1e-12]
    a = np.vander(x, 4, increasing=True)
    res = 0.5 * x ** 4 - a @ np.linalg.lstsq(a, 0.5 * x ** 4, rcond=None)[0]
    assert r4.rms == pytest.approx(np.sqrt(np.mean(res ** 2)), rel=1e-6)
    assert r4.k3 == pytest.approx(-7e-2, abs=1e-9)          # an even term leaves K3 alone


def test_cubic_fit_needs_eight_points():
    vgs = np.linspace(0.0, 1.8, 19)                         # 0.1 V steps: 7 within 0.3 V
    with pytest.raises(MeasError, match="at least 8"):
        cubic_fit(vgs, vgs ** 2, 0.9, 0.3)


# command line

def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "meas.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_cli_prints_figures():
    p = run_cli("twotone", str(CASES / "twotone_cubic.txt"), "--node", "v(y)", "--f1", "2.4e9",
                "--f2", "3.0e9", "--t0", "0", "--t1", repr(1 / 0.6e9), "--pin", "-30",
                "--prefix", "agree_")
    assert p.returncode == 0, p.stderr
    lines = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert float(lines["agree_iip3_dbm"]) == pytest.approx(-0.013, abs=0.01)
    p = run_cli("mu", str(CASES / "sp_p1.txt"), str(CASES / "sp_p2.txt"), "--port1", "v(p1)",
                "--port2", "v(p2)", "--f-lo", "1e8", "--f-hi", "1e10")
    assert p.returncode == 0 and p.stdout.startswith("mu_min = ")


@pytest.mark.parametrize("args", [
    ("nf", str(CASES / "nf_85.txt"), "--src-vec", "onoise_r.xsrc.r1", "--temp", "27",
     "--f", "2.44e9"),
    ("s11", str(CASES / "absent.txt"), "--node", "v(b)", "--f-lo", "2.4e9", "--f-hi", "2.5e9"),
    ("gain", str(CASES / "loads.txt"), "--out", "v(q)", "--in", "v(src)", "--f-lo", "2.4e9",
     "--f-hi", "2.5e9"),
])
def test_cli_error_prints_no_figure(args):
    p = run_cli(*args)
    assert p.returncode != 0 and p.stdout == "" and "error" in p.stderr


def test_supply_settle_known_curve():
    # gain(V) = 17 - 8 exp(-(V - 1) / 0.1): within 1 dB of the top (V = 1.8, gain ~16.997)
    # above V = 1 + 0.1 ln(8 / 0.997) = 1.2083 V; on a 10 mV grid the first point inside is 1.21
    v = np.round(np.arange(1.0, 1.8001, 0.01), 6)
    g = 17 - 8 * np.exp(-(v - 1) / 0.1)
    v_set, g_top = meas.supply_settle(v, g, 1.0)
    assert v_set == pytest.approx(1.21, abs=1e-9)
    assert g_top == pytest.approx(g[-1])
    # a factor of 2 in the tolerance moves the answer: 2 dB is reached at 1.1 + 0.1 ln(8/1.997)
    v2, _ = meas.supply_settle(v, g, 2.0)
    assert v2 == pytest.approx(1.14, abs=1e-9)


def test_supply_settle_order_and_dip():
    # unsorted input gives the same answer in both orders; a dip above a settled stretch
    # counts: the gain must STAY within the tolerance
    v = np.array([1.0, 1.1, 1.2, 1.3, 1.4, 1.5])
    g = np.array([10.0, 15.5, 16.0, 14.0, 15.8, 16.0])
    for order in (np.arange(6), np.arange(6)[::-1]):
        v_set, _ = meas.supply_settle(v[order], g[order], 1.0)
        assert v_set == pytest.approx(1.4)
    # always inside: the lowest supply
    assert meas.supply_settle([1.0, 1.2], [16.0, 16.5], 1.0)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("v, g", [([1.0], [1.0]), ([1.0, 1.0], [1.0, 2.0]),
                                  ([1.0, 1.1], [1.0, float("nan")])])
def test_supply_settle_errors(v, g):
    with pytest.raises(MeasError):
        meas.supply_settle(v, g, 1.0)


def test_im3_phase_known_rotation():
    # main stage y = x - 0.1 x^3, aux +0.09 x^3 rotated by a known angle
    from model.im3_phase import compare
    main = -0.1 * 0.75 + 0j
    for deg in (0.0, 10.0, -15.0):
        aux = 0.09 * 0.75 * np.exp(1j * np.radians(deg))
        ang, ratio, best = compare(main + aux, main)
        assert ang == pytest.approx(deg, abs=1e-9)
        assert ratio == pytest.approx(0.9)
        if deg:
            assert best == pytest.approx(-20 * np.log10(abs(np.sin(np.radians(deg)))))


def test_im3_phase_from_transient():
    # y = x + c3 x^3 gives a real referred IM3 with the sign of c3, whatever the tones' phases
    from model.im3_phase import referred_im3
    t = jittered_grid(BEAT, 1e-12, seed=5)
    for c3, p1, p2 in ((-0.2, 0.3, -1.1), (0.2, 2.0, 0.7)):
        x = 0.1 * np.cos(2 * np.pi * F1 * t + p1) + 0.1 * np.cos(2 * np.pi * F2 * t + p2)
        lo, hi = referred_im3(t, x + c3 * x * x * x, 0.0, BEAT)
        for z in (lo, hi):
            assert abs(z.imag) < 1e-9
            assert z.real == pytest.approx(0.75 * c3 * 1e-3, rel=1e-6)


def test_tone_gains_known_ratios():
    t = np.linspace(0, 100e-9, 200001)
    f = 2.44e9
    vin = 0.01 * np.cos(2 * np.pi * f * t) + 0.01 * np.cos(2 * np.pi * 2.45e9 * t)
    out = 0.063 * np.cos(2 * np.pi * f * t + 1.0)
    drive = 0.005 * np.cos(2 * np.pi * f * t - 0.3)
    g, d = meas.tone_gains(t, vin, [out, drive], f, 0.0, 100e-9)
    assert g == pytest.approx(20 * math.log10(6.3), abs=1e-4)
    assert d == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    with pytest.raises(MeasError):
        meas.tone_gains(t, 0 * vin, [out], f, 0.0, 100e-9)


def test_linear_iip3_change_signs_and_weights():
    assert meas.linear_iip3_change(2.0, 0.0) == pytest.approx(1.0)
    assert meas.linear_iip3_change(0.0, -1.0) == pytest.approx(1.5)
    assert meas.linear_iip3_change(0.88, -0.23) == pytest.approx(0.785)
    assert meas.linear_iip3_change(-0.88, 0.23) == pytest.approx(-0.785)
    with pytest.raises(MeasError):
        meas.linear_iip3_change(float("nan"), 0.0)


def test_gain_greatest_in_band():
    f = np.linspace(1e9, 3e9, 21)
    vo = np.array([1.0 + 0.1 * k for k in range(21)])
    g, gf = meas.gain_db(f, vo, np.ones(21), 1e9, 3e9, kind="max")
    assert g == pytest.approx(20 * math.log10(3.0))
    assert gf == pytest.approx(3e9)
    g, gf = meas.gain_db(f, vo[::-1], np.ones(21), 1e9, 3e9, kind="max")
    assert gf == pytest.approx(1e9)
    with pytest.raises(MeasError):
        meas.gain_db(f, vo, np.ones(21), 1e9, 3e9, kind="median")
