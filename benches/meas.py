#!/usr/bin/env python3
"""hualna bench measurements"""

import argparse
import math
import re
import sys

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K
T_REF = 290.0               # K, noise-figure reference temperature
Z0 = 50.0                   # ohm, reference impedance of every port
DB_FLOOR = -300.0           # dB, where an exact zero is clipped (e.g. S11 of a 50-ohm load)
EDGE_RTOL = 1e-6            # relative slack on band edges (wrdata prints 9 digits)
PERIOD_RTOL = 1e-9          # relative slack on a window's whole number of periods
GAUSS_X, GAUSS_W = np.polynomial.legendre.leggauss(8)  # 8 points per segment
CHUNK = 100_000             # segments integrated at a time (bounds memory)


class MeasError(Exception):
    """A figure cannot be formed from the data given, and no default stands in."""


# read wrdata files

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_wrdata(path):
    """{lower-case name: array} of a wrdata file with wr_singlescale and wr_vecnames.

    A complex vector's two columns of the same name come back as one complex array.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            text = fh.read()
    except OSError as err:
        raise MeasError(f"{path}: cannot read: {err.strerror}") from None
    if not text.strip():
        raise MeasError(f"{path}: empty file")
    if not text.endswith("\n"):
        # a cut last row can still parse as numbers
        raise MeasError(f"{path}: last line has no newline (truncated file?)")
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    header = lines[0].split()
    if not header:
        raise MeasError(f"{path}: line 1 is blank, expected vector names")
    if _NUMBER.match(header[0]):
        raise MeasError(f"{path}: line 1 holds numbers, not vector names "
                        "(the bench must 'set wr_vecnames')")
    cols = []  # (name, first column, is complex)
    i = 0
    while i < len(header):
        name = header[i].lower()
        cplx = i + 1 < len(header) and header[i + 1].lower() == name
        cols.append((name, i, cplx))
        i += 2 if cplx else 1
    names = [c[0] for c in cols]
    for name in set(names):
        if names.count(name) > 1:
            hint = (" (the bench must 'set wr_singlescale')" if name == names[0] else "")
            raise MeasError(f"{path}: vector '{name}' appears twice in the header{hint}")
    if len(lines) < 2:
        raise MeasError(f"{path}: header but no data rows")
    try:
        table = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as err:
        raise MeasError(_first_bad_line(path, lines, len(header)) or
                        f"{path}: {err}") from None
    if table.shape[1] != len(header):
        raise MeasError(f"{path}: {table.shape[1]} data columns but {len(header)} "
                        "names in the header")
    bad = ~np.isfinite(table)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasError(f"{path}: line {_data_line(lines, row)}: non-finite value "
                        f"'{table[row, col]}' in column {col + 1} ({header[col]})")
    out = {}
    for name, j, cplx in cols:
        out[name] = table[:, j] + 1j * table[:, j + 1] if cplx else table[:, j].copy()
    return out


def _data_line(lines, row):
    """File line number (1-based) of data row `row`, blank lines skipped."""
    seen = -1
    for n, line in enumerate(lines[1:], start=2):
        if line.strip():
            seen += 1
            if seen == row:
                return n
    return len(lines)


def _first_bad_line(path, lines, ncol):
    for n, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        for tok in tokens:
            if not _NUMBER.match(tok) and tok.lower() not in ("nan", "inf", "-inf", "+inf"):
                return f"{path}: line {n}: cannot read '{tok}' as a number"
        if len(tokens) != ncol:
            return (f"{path}: line {n}: {len(tokens)} columns, the header names {ncol} "
                    "(truncated file?)")
    return None


def vector(data, name, path="data"):
    """data[name], case-insensitive, or MeasError naming what is there."""
    key = name.lower()
    if key not in data:
        raise MeasError(f"{path}: no vector '{name}'; it holds: {', '.join(data)}")
    return data[key]


# shared helpers

def worst(values, kind="min"):
    """(index, value) of the least (kind="min") or largest (kind="max") value;
    the first such index on a tie."""
    arr = np.asarray(values, dtype=float)
    if arr.ndim != 1 or arr.size == 0:
        raise MeasError("worst: no values to pick from")
    if not np.all(np.isfinite(arr)):
        raise MeasError("worst: NaN or infinite value among the candidates")
    if kind == "min":
        i = int(np.argmin(arr))
    elif kind == "max":
        i = int(np.argmax(arr))
    else:
        raise MeasError(f"worst: kind must be 'min' or 'max', not '{kind}'")
    return i, float(arr[i])


def _finite(name, a):
    a = np.asarray(a)
    if a.size == 0:
        raise MeasError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise MeasError(f"{name}: NaN or infinite value")
    return a


def db20(x):
    """20 log10 |x|, an exact zero clipped to DB_FLOOR."""
    mag = np.abs(np.asarray(x))
    with np.errstate(divide="ignore"):
        return np.maximum(20.0 * np.log10(mag), DB_FLOOR)


def _transient(t, v):
    """Checked (t, v), with near-duplicate time points dropped.

    A point within 1e-6 of the median step of the previous one is a breakpoint printed
    twice or a 9-digit rounding.
    """
    t = _finite("time", np.asarray(t, dtype=float))
    v = _finite("signal", np.asarray(v, dtype=float))
    if t.shape != v.shape or t.ndim != 1:
        raise MeasError(f"time and signal differ in shape: {t.shape} vs {v.shape}")
    if t.size < 4:
        raise MeasError(f"transient: {t.size} points, at least 4 needed")
    dt = np.diff(t)
    if np.any(dt < 0):
        k = int(np.argmax(dt < 0))
        raise MeasError(f"transient: time decreases after t = {t[k]:.9g} s")
    tiny = 1e-6 * float(np.median(dt[dt > 0])) if np.any(dt > 0) else 0.0
    keep = np.ones(t.size, dtype=bool)
    keep[1:] = dt > tiny  # keep the earlier point of a near-duplicate pair
    t, v = t[keep], v[keep]
    if t.size < 4:
        raise MeasError("transient: fewer than 4 distinct time points")
    return t, v


def _same_length(f, **arrays):
    for name, a in arrays.items():
        if np.ndim(a) != 1 or len(a) != len(f):
            raise MeasError(f"{name}: {np.shape(a)} values for {len(f)} frequency points")


def _band(f, f_lo, f_hi):
    """Mask of the points in [f_lo, f_hi]; the data must reach both edges."""
    f = _finite("frequency", np.real(np.asarray(f)))
    if not 0 < f_lo <= f_hi:
        raise MeasError(f"band {f_lo:g}..{f_hi:g} Hz is not a band")
    if f.min() > f_lo * (1 + EDGE_RTOL) or f.max() < f_hi * (1 - EDGE_RTOL):
        raise MeasError(f"data span {f.min():.6g}..{f.max():.6g} Hz, short of the band "
                        f"{f_lo:.6g}..{f_hi:.6g} Hz")
    mask = (f >= f_lo * (1 - EDGE_RTOL)) & (f <= f_hi * (1 + EDGE_RTOL))
    if not mask.any():
        raise MeasError(f"no frequency point in {f_lo:.6g}..{f_hi:.6g} Hz")
    return f, mask


# tones

def check_whole_periods(f, t0, t1, rtol=PERIOD_RTOL):
    """Raise unless c = f (t1 - t0) is a whole number n >= 1, |c - n| <= rtol c."""
    c = f * (t1 - t0)
    n = round(c)
    if n < 1 or abs(c - n) > rtol * c:
        raise MeasError(f"window {t0:.9g}..{t1:.9g} s holds {c:.9g} periods of "
                        f"{f:.9g} Hz, not a whole number")


def tone_amplitude(t, v, f, t0, t1):
    """Complex peak amplitude of f (scalar or list) in v over whole periods [t0, t1].

    v between samples is the cubic through the four nearest samples, integrated with
    8-point Gauss-Legendre, because straight lines leave too high a floor.
    """
    t, v = _transient(t, v)
    amp = _amplitudes(t, v, np.atleast_1d(np.asarray(f, dtype=float)), t0, t1)
    return amp if np.ndim(f) else complex(amp[0])


def _amplitudes(t, v, fs, t0, t1):
    """tone_amplitude on data already through _transient."""
    if not t1 > t0:
        raise MeasError(f"window {t0:.9g}..{t1:.9g} s is empty")
    span = t1 - t0
    if t0 < t[0] - 1e-9 * span or t1 > t[-1] + 1e-9 * span:
        raise MeasError(f"window {t0:.9g}..{t1:.9g} s lies outside the data "
                        f"{t[0]:.9g}..{t[-1]:.9g} s")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    for fk in fs:
        if not fk > 0:
            raise MeasError(f"tone frequency {fk} Hz is not positive")
        check_whole_periods(fk, t0, t1)
    n = t.size
    k_first = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    k_last = min(int(np.searchsorted(t, t1, side="left")), n - 1)  # segments k_first..k_last-1
    acc = np.zeros(fs.size, dtype=complex)
    for c0 in range(k_first, k_last, CHUNK):
        k = np.arange(c0, min(c0 + CHUNK, k_last))
        s = np.clip(k - 1, 0, n - 4)           # four nodes s..s+3 hold k and k+1
        nodes = s[:, None] + np.arange(4)[None, :]
        tk = t[k]
        tn = t[nodes] - tk[:, None]            # node times, local to the segment start
        vn = v[nodes]
        a = np.maximum(tk, t0) - tk            # integration limits, local
        b = np.minimum(t[k + 1], t1) - tk
        half = 0.5 * (b - a)
        tau = (0.5 * (a + b))[:, None] + half[:, None] * GAUSS_X[None, :]
        val = np.zeros_like(tau)
        for i in range(4):
            basis = np.ones_like(tau)
            for j in range(4):
                if j != i:
                    basis *= (tau - tn[:, j:j + 1]) / (tn[:, i:i + 1] - tn[:, j:j + 1])
            val += vn[:, i:i + 1] * basis
        wv = val * (half[:, None] * GAUSS_W[None, :])
        rel = (tk - t0)[:, None] + tau         # t - t0 at the Gauss points
        for m, fk in enumerate(fs):
            acc[m] += np.sum(wv * np.exp(-2j * np.pi * fk * rel))
    return 2.0 / span * acc * np.exp(-2j * np.pi * fs * t0)


def _im3(t, v, f1, f2, t0, t1):
    if not (f1 > 0 and f2 > 0 and f1 != f2 and 2 * min(f1, f2) > max(f1, f2)):
        raise MeasError(f"tones {f1:g} and {f2:g} Hz: need 0 < f1 != f2 and 2f1-f2, "
                        "2f2-f1 > 0")
    fa, fb = 2 * f1 - f2, 2 * f2 - f1
    a1, a2, aa, ab = np.abs(tone_amplitude(t, v, [f1, f2, fa, fb], t0, t1))
    if a1 == 0 or a2 == 0:
        raise MeasError("a fundamental has zero amplitude: wrong node or window")
    fund_db = 0.5 * (db20(a1) + db20(a2))
    lo, hi = (aa, ab) if fa < fb else (ab, aa)
    r = {
        "fund1_dbv": float(db20(a1)),
        "fund2_dbv": float(db20(a2)),
        "fund_dbv": float(fund_db),
        "im3_lo_dbc": float(db20(lo) - fund_db),
        "im3_hi_dbc": float(db20(hi) - fund_db),
    }
    r["im3_dbc"] = worst([r["im3_lo_dbc"], r["im3_hi_dbc"]], "max")[1]
    return r


def two_tone(t, v, f1, f2, t0, t1, pin_dbm):
    """Two-tone IM3 and IIP3 of v over whole periods of both tones.

    im3_dbc is the worse sideband against the mean fundamental, and
    iip3_dbm = pin_dbm - im3_dbc/2 with pin_dbm each tone's available power.
    """
    r = _im3(t, v, f1, f2, t0, t1)
    r["iip3_dbm"] = float(pin_dbm - 0.5 * r["im3_dbc"])
    return r


def two_tone_floor(t, v, f1, f2, t0, t1):
    """The same on a linear reference run: floor_dbc = worse IM3 re the mean
    fundamental (simulator and measurement together), with both sidebands."""
    r = _im3(t, v, f1, f2, t0, t1)
    return {"floor_dbc": r["im3_dbc"], "floor_lo_dbc": r["im3_lo_dbc"],
            "floor_hi_dbc": r["im3_hi_dbc"]}


def tone_gains(t, v_ref, v_outs, f, t0, t1):
    """Gain in dB of each of v_outs against v_ref at the tone f over [t0, t1]
    (whole periods of f): 20 log10 |A_out / A_ref|, one value per output."""
    a_ref = tone_amplitude(t, v_ref, f, t0, t1)
    if a_ref == 0:
        raise MeasError(f"tone_gains: no tone at {f:.6g} Hz in the reference")
    return [float(db20(tone_amplitude(t, v, f, t0, t1) / a_ref)) for v in v_outs]


def linear_iip3_change(d_gain_db, d_drive_db):
    """IIP3 change from gain and gate-drive changes alone, at a fixed K3, in dB."""
    for name, x in (("gain change", d_gain_db), ("drive change", d_drive_db)):
        if not math.isfinite(x):
            raise MeasError(f"linear_iip3_change: {name} is not finite")
    return 0.5 * d_gain_db - 1.5 * d_drive_db


# time domain

def settle_grid(t, f, t_en, n_cycles=10):
    """(W, count): window length W = n_cycles/f and the number of whole windows
    from t_en to the end of the data (at least 4, else MeasError)."""
    if not f > 0 or n_cycles < 1:
        raise MeasError("settle: need f > 0 and n_cycles >= 1")
    w = n_cycles / f
    count = int(math.floor((t[-1] - t_en) / w * (1 + 1e-12)))
    if t_en < t[0] or count < 4:
        raise MeasError(f"settle: data {t[0]:.9g}..{t[-1]:.9g} s hold {max(count, 0)} "
                        f"windows of {n_cycles} cycles after t_en = {t_en:.9g} s; "
                        "at least 4 needed")
    return w, count


def settle_windows(t, v, f, t_en, n_cycles=10):
    """(window starts, |A_k|) for consecutive windows of n_cycles periods of f
    from t_en to the end of the data."""
    t, v = _transient(t, v)
    w, count = settle_grid(t, f, t_en, n_cycles)
    starts = t_en + w * np.arange(count)
    fs = np.array([float(f)])
    amps = np.array([abs(_amplitudes(t, v, fs, s, s + w)[0]) for s in starts])
    return starts, amps


def envelope_settle(t, v, f, t_en, n_cycles=10, tol_db=1.0):
    """(settle_s, final amplitude) of f after t_en, in windows of n_cycles periods.

    The final amplitude is the mean of the last three windows, which must agree within
    tol_db/10. Settling ends with the last window more than tol_db from it.
    """
    starts, amps = settle_windows(t, v, f, t_en, n_cycles)
    final = float(np.mean(amps[-3:]))
    if final == 0:
        raise MeasError("settle: zero final amplitude: wrong node or frequency")
    dev = db20(amps / final)
    spread = float(np.max(dev[-3:]) - np.min(dev[-3:]))
    if spread > tol_db / 10:
        raise MeasError(f"settle: the last three windows span {spread:.3g} dB "
                        f"(> {tol_db / 10:.3g} dB), the amplitude still moves: run longer")
    dev = np.abs(dev)
    out = np.nonzero(dev > tol_db)[0]
    if out.size == 0:
        return 0.0, final
    k = int(out[-1])  # not one of the last three: they lie within tol_db/10 of final
    return float(starts[k] + n_cycles / f - t_en), final


def edge_time(t, v, level, rising=True, after=None):
    """First crossing of level at or after `after`, linearly interpolated."""
    t, v = _transient(t, v)
    after = t[0] if after is None else after
    s = v - level
    if rising:
        k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        k = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    tc = tc[tc >= after]
    if tc.size == 0:
        raise MeasError(f"no {'rising' if rising else 'falling'} crossing of {level:g} "
                        f"after t = {after:.9g} s")
    return float(tc[0])


# small signal

def s11_db(f, v_rfin, vs, f_lo, f_hi):
    """(dB, Hz) of the worst S11 = 2 V(RFIN)/Vs - 1 in the band, Vs the source's EMF."""
    f, mask = _band(f, f_lo, f_hi)
    vin = _finite("v(rfin)", np.asarray(v_rfin, dtype=complex))
    vs = np.asarray(vs, dtype=complex)
    _same_length(f, v_rfin=vin, **({"source EMF": vs} if vs.ndim else {}))
    vs = _finite("source EMF", np.broadcast_to(vs, vin.shape))
    if np.any(vs == 0):
        raise MeasError("source EMF is zero")
    s11 = 2.0 * vin / vs - 1.0
    i, val = worst(db20(s11[mask]), "max")
    return val, float(f[mask][i])


def gain_db(f, v_out, v_in, f_lo, f_hi, kind="min"):
    """(dB, Hz) of the least or, with kind="max", greatest voltage gain in the band."""
    f, mask = _band(f, f_lo, f_hi)
    vo = _finite("v_out", np.asarray(v_out, dtype=complex))
    vi = _finite("v_in", np.asarray(v_in, dtype=complex))
    _same_length(f, v_out=vo, v_in=vi)
    if np.any(vi[mask] == 0):
        raise MeasError("gain: input voltage is zero in the band")
    i, val = worst(db20(vo[mask] / vi[mask]), kind)
    return val, float(f[mask][i])


def nf_db(f, onoise_total, onoise_source, temp_c, f0, inoise_total=None, r_source=Z0):
    """Noise figure at f0 from one .noise run with per-device densities in V/sqrt(Hz).

    F = (S_tot - S_src + S_src 290/T) / (S_src 290/T) on squared densities, T the bench's.
    Given inoise_total, the source's part must be 4kT r_source within 1 %, which catches
    a wrong vector or `set sqrnoise`.
    """
    f = _finite("frequency", np.real(np.asarray(f)))
    _same_length(f, onoise_total=np.asarray(onoise_total),
                 onoise_source=np.asarray(onoise_source),
                 **({} if inoise_total is None else {"inoise_total": np.asarray(inoise_total)}))
    hit = np.nonzero(np.abs(f - f0) <= EDGE_RTOL * f0)[0]
    if hit.size == 0:
        raise MeasError(f"noise: {f0:.9g} Hz is not a point of the sweep "
                        f"({f.min():.6g}..{f.max():.6g} Hz, {f.size} points)")
    k = int(hit[0])
    tot = float(_finite("onoise_spectrum", np.asarray(onoise_total, dtype=float))[k])
    src = float(_finite("source contribution", np.asarray(onoise_source, dtype=float))[k])
    temp = temp_c + 273.15
    if not temp > 0:
        raise MeasError(f"noise: temperature {temp_c} C is below absolute zero")
    s_tot, s_src = tot * tot, src * src
    if not 0 < s_src <= s_tot * (1 + 1e-6):
        raise MeasError(f"noise: source density {src:.4g} not within (0, total {tot:.4g}]")
    if inoise_total is not None:
        inz = float(_finite("inoise_spectrum", np.asarray(inoise_total, dtype=float))[k])
        if not inz > 0:
            raise MeasError("noise: input-referred density is zero")
        t_src = s_src * (inz * inz / s_tot) / (4 * K_BOLTZMANN * r_source)
        if abs(t_src - temp) > 0.01 * temp:
            raise MeasError(f"noise: the source contribution implies {t_src:.4g} K for "
                            f"{r_source:g} ohm, the bench says {temp:.5g} K: wrong vector, "
                            "resistance, temperature or 'set sqrnoise'")
    ref = s_src * T_REF / temp
    return float(10.0 * math.log10((s_tot - s_src + ref) / ref))


def s_matrix(v1_p1, v2_p1, v1_p2, v2_p2, emf=1.0):
    """S matrices, shape (N, 2, 2), from run 1 with port 1 driven and run 2 with port 2.

    Each port is fed through 50 ohm, the driven one from an EMF E.
    """
    arrs = [_finite(n, np.asarray(x, dtype=complex)) for n, x in
            (("v1 run 1", v1_p1), ("v2 run 1", v2_p1), ("v1 run 2", v1_p2), ("v2 run 2", v2_p2))]
    if len({a.shape for a in arrs}) != 1:
        raise MeasError("s_matrix: the four voltage vectors differ in length")
    if emf == 0:
        raise MeasError("s_matrix: zero EMF")
    s = np.empty(arrs[0].shape + (2, 2), dtype=complex)
    s[..., 0, 0] = 2 * arrs[0] / emf - 1
    s[..., 1, 0] = 2 * arrs[1] / emf
    s[..., 0, 1] = 2 * arrs[2] / emf
    s[..., 1, 1] = 2 * arrs[3] / emf - 1
    return s


def mu_values(s):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - conj(S11) D| + |S12 S21|),
    D = S11 S22 - S12 S21, per frequency; mu > 1 is unconditional stability."""
    s = _finite("S matrix", np.asarray(s, dtype=complex))
    if s.ndim < 2 or s.shape[-2:] != (2, 2):
        raise MeasError(f"mu: S has shape {s.shape}, not (..., 2, 2)")
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    den = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(den == 0):
        raise MeasError("mu: zero denominator (the two-port has no transmission and a "
                        "matched output)")
    return (1 - np.abs(s11) ** 2) / den


def mu_min(f, s, f_lo, f_hi):
    """Least Edwards-Sinsky mu over [f_lo, f_hi]. Returns (mu, Hz)."""
    f, mask = _band(f, f_lo, f_hi)
    mu = mu_values(s)
    _same_length(f, mu=mu)
    i, val = worst(mu[mask], "min")
    return val, float(f[mask][i])



def supply_settle(vsup, gain_db, tol_db=1.0):
    """(v_settle, top gain): the lowest supply above which the gain stays within tol_db.

    The points may come in any order.
    """
    v = np.asarray(vsup, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if v.ndim != 1 or v.shape != g.shape or v.size < 2:
        raise MeasError("supply_settle: need at least two (supply, gain) points of equal count")
    _finite("supply", v)
    _finite("gain", g)
    order = np.argsort(v, kind="stable")
    v, g = v[order], g[order]
    if np.any(np.diff(v) <= 0):
        raise MeasError("supply_settle: the same supply appears twice")
    top = g[-1]
    outside = np.nonzero(np.abs(g - top) > tol_db)[0]
    if outside.size == 0:
        return float(v[0]), float(top)
    last = outside[-1]
    return float(v[last + 1]), float(top)

# command line

def _tran_vec(path, node):
    data = read_wrdata(path)
    return vector(data, "time", path), vector(data, node, path)


def _cmd_twotone(a):
    t, v = _tran_vec(a.file, a.node)
    r = two_tone(t, v, a.f1, a.f2, a.t0, a.t1, a.pin)
    return [(k, r[k]) for k in ("fund_dbv", "im3_lo_dbc", "im3_hi_dbc", "im3_dbc",
                                "iip3_dbm")]


def _cmd_floor(a):
    t, v = _tran_vec(a.file, a.node)
    return list(two_tone_floor(t, v, a.f1, a.f2, a.t0, a.t1).items())


def _cmd_settle(a):
    data = read_wrdata(a.file)
    t = vector(data, "time", a.file)
    v = vector(data, a.node, a.file)
    if (a.t_en is None) == (a.en is None):
        raise MeasError("settle: give exactly one of --t-en and --en")
    if a.en is not None:
        if a.level is None:
            raise MeasError("settle: --en needs --level")
        t_en = edge_time(t, vector(data, a.en, a.file), a.level, True)
    else:
        t_en = a.t_en
    settle, final = envelope_settle(t, v, a.f, t_en, a.n_cycles, a.tol_db)
    out = [("settle_ns", settle * 1e9), ("final_v", final)]
    if a.ref is not None:
        w, count = settle_grid(t, a.f, t_en, a.n_cycles)
        t_end = t_en + count * w
        amp_in = abs(tone_amplitude(t, vector(data, a.ref, a.file), a.f, t_end - 3 * w, t_end))
        if amp_in == 0:
            raise MeasError(f"settle: zero amplitude on {a.ref}")
        out.append(("gain_db", float(db20(final / amp_in))))
    if a.ready is not None:
        if a.level is None:
            raise MeasError("settle: --ready needs --level")
        t_ready = edge_time(t, vector(data, a.ready, a.file), a.level, True, after=t_en)
        out += [("ready_ns", (t_ready - t_en) * 1e9),
                ("ready_lag_ns", (t_ready - t_en - settle) * 1e9)]
    return out


def _cmd_s11(a):
    data = read_wrdata(a.file)
    vs = vector(data, a.src, a.file) if a.src else a.emf
    db, fw = s11_db(vector(data, "frequency", a.file), vector(data, a.node, a.file),
                    vs, a.f_lo, a.f_hi)
    return [("s11_db", db), ("s11_hz", fw)]


def _cmd_gain(a):
    data = read_wrdata(a.file)
    db, fw = gain_db(vector(data, "frequency", a.file), vector(data, a.out, a.file),
                     vector(data, a.inp, a.file), a.f_lo, a.f_hi)
    return [("gain_db", db), ("gain_hz", fw)]


def _cmd_nf(a):
    data = read_wrdata(a.file)
    nf = nf_db(vector(data, "frequency", a.file), vector(data, "onoise_spectrum", a.file),
               vector(data, a.src_vec, a.file), a.temp, a.f,
               inoise_total=vector(data, "inoise_spectrum", a.file), r_source=a.rsrc)
    return [("nf_db", nf)]


def _cmd_mu(a):
    d1, d2 = read_wrdata(a.file), read_wrdata(a.file2)
    f1, f2 = vector(d1, "frequency", a.file), vector(d2, "frequency", a.file2)
    if f1.shape != f2.shape or np.any(np.abs(f1 - f2) > EDGE_RTOL * np.abs(f1)):
        raise MeasError(f"{a.file} and {a.file2} have different frequency points")
    s = s_matrix(vector(d1, a.port1, a.file), vector(d1, a.port2, a.file),
                 vector(d2, a.port1, a.file2), vector(d2, a.port2, a.file2), a.emf)
    m, fw = mu_min(f1, s, a.f_lo, a.f_hi)
    return [("mu_min", m), ("mu_hz", fw)]


def _parser():
    p = argparse.ArgumentParser(prog="meas.py", description=__doc__.split("\n")[0])
    p.add_argument("--prefix", default="", help="prepended to every printed name")
    sub = p.add_subparsers(dest="cmd", required=True)

    def add(name, func, help_):
        sp = sub.add_parser(name, help=help_)
        sp.add_argument("file")
        sp.add_argument("--prefix", default=argparse.SUPPRESS,
                        help="prepended to every printed name")
        sp.set_defaults(func=func)
        return sp

    for name, func, help_ in (("twotone", _cmd_twotone, "IM3 and IIP3 of a two-tone run"),
                              ("floor", _cmd_floor, "IM3 floor of a linear two-tone run")):
        sp = add(name, func, help_)
        sp.add_argument("--node", required=True)
        sp.add_argument("--f1", type=float, required=True)
        sp.add_argument("--f2", type=float, required=True)
        sp.add_argument("--t0", type=float, required=True)
        sp.add_argument("--t1", type=float, required=True)
        if name == "twotone":
            sp.add_argument("--pin", type=float, required=True,
                            help="available power of each tone, dBm")

    sp = add("settle", _cmd_settle, "settling of a tone's amplitude after enable")
    sp.add_argument("--node", required=True)
    sp.add_argument("--f", type=float, required=True)
    sp.add_argument("--t-en", type=float, help="enable time, s")
    sp.add_argument("--en", help="enable node (rising crossing of --level)")
    sp.add_argument("--level", type=float, help="logic threshold for --en and --ready, V")
    sp.add_argument("--ref", help="input node: also print gain_db over the final windows")
    sp.add_argument("--ready", help="ready node: also print ready_ns and ready_lag_ns")
    sp.add_argument("--n-cycles", type=int, default=10)
    sp.add_argument("--tol-db", type=float, default=1.0)

    sp = add("s11", _cmd_s11, "worst input reflection in a band")
    sp.add_argument("--node", required=True)
    sp.add_argument("--src", help="source EMF node (default: --emf)")
    sp.add_argument("--emf", type=float, default=1.0)
    sp.add_argument("--f-lo", type=float, required=True)
    sp.add_argument("--f-hi", type=float, required=True)

    sp = add("gain", _cmd_gain, "least voltage gain in a band")
    sp.add_argument("--out", required=True)
    sp.add_argument("--in", dest="inp", required=True)
    sp.add_argument("--f-lo", type=float, required=True)
    sp.add_argument("--f-hi", type=float, required=True)

    sp = add("nf", _cmd_nf, "noise figure at one frequency")
    sp.add_argument("--src-vec", required=True,
                    help="the source resistor's output contribution, e.g. onoise_r.xsrc.r1")
    sp.add_argument("--temp", type=float, required=True, help="bench temperature, C")
    sp.add_argument("--f", type=float, required=True)
    sp.add_argument("--rsrc", type=float, default=Z0)

    sp = add("mu", _cmd_mu, "least Edwards-Sinsky mu in a band")
    sp.add_argument("file2", help="run with port 2 driven (FILE: port 1 driven)")
    sp.add_argument("--port1", required=True)
    sp.add_argument("--port2", required=True)
    sp.add_argument("--emf", type=float, default=1.0)
    sp.add_argument("--f-lo", type=float, required=True)
    sp.add_argument("--f-hi", type=float, required=True)
    return p


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        rows = args.func(args)
        for name, val in rows:
            if not math.isfinite(val):
                raise MeasError(f"{name} is not a finite number")
    except MeasError as err:
        print(f"meas.py {args.cmd}: error: {err}", file=sys.stderr)
        return 1
    text = "".join(f"{args.prefix}{name} = {val:.6g}\n" for name, val in rows)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
