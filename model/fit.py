#!/usr/bin/env python3
"""Polynomial fits of a device's drain current"""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

try:
    from benches.meas import MeasError, read_wrdata, vector
except ImportError:  # run as a script: put the repository root on the path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from benches.meas import MeasError, read_wrdata, vector

MIN_POINTS = 8


class CubicFit(NamedTuple):
    i0: float
    k1: float
    k2: float
    k3: float
    rms: float


def cubic_fit(vgs, ids, v0, window):
    """Least-squares Ids = I0 + K1 v + K2 v^2 + K3 v^3, v = Vgs - v0, over |v| <= window.

    The fit is solved on v/window for conditioning. The CubicFit is in A, A/V, A/V^2,
    A/V^3 and A (rms residual).
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if vgs.shape != ids.shape or vgs.ndim != 1:
        raise MeasError(f"cubic_fit: Vgs and Ids differ in shape: {vgs.shape} vs {ids.shape}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise MeasError("cubic_fit: NaN or infinite value in the sweep")
    if not window > 0:
        raise MeasError(f"cubic_fit: window {window} V is not positive")
    v = vgs - v0
    sel = np.abs(v) <= window * (1 + 1e-9)
    if sel.sum() < MIN_POINTS:
        raise MeasError(f"cubic_fit: {int(sel.sum())} points within {window:g} V of "
                        f"{v0:g} V, at least {MIN_POINTS} needed")
    x = v[sel] / window
    a = np.vander(x, 4, increasing=True)
    c, *_ = np.linalg.lstsq(a, ids[sel], rcond=None)
    resid = ids[sel] - a @ c
    rms = float(np.sqrt(np.mean(resid * resid)))
    return CubicFit(float(c[0]), float(c[1] / window), float(c[2] / window ** 2),
                    float(c[3] / window ** 3), rms)


# terms of the two-variable polynomial, (power of v, power of u), in the order of Poly2Fit
TERMS = ((0, 0), (1, 0), (2, 0), (3, 0), (0, 1), (1, 1), (0, 2), (2, 1), (1, 2), (0, 3))
MIN_GRID_POINTS = 2 * len(TERMS)


class Poly2Fit(NamedTuple):
    i0: float
    k1: float
    k2: float
    k3: float
    gds: float
    k11: float
    k02: float
    k21: float
    k12: float
    k03: float
    rms: float


def poly2_fit(v, u, ids, v_window, u_window):
    """Least-squares Ids = sum of k_mn v^m u^n over m + n <= 3, v and u the gate and drain
    voltages about the operating point, over every point given (the sweep is the window).

    The fit is solved on v/v_window and u/u_window for conditioning. Coefficients are in
    A/V^(m+n).
    """
    v, u, ids = (np.asarray(a, dtype=float) for a in (v, u, ids))
    if not v.shape == u.shape == ids.shape or v.ndim != 1:
        raise MeasError(f"poly2_fit: v, u and Ids differ in shape: {v.shape}, {u.shape}, "
                        f"{ids.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(u)) and np.all(np.isfinite(ids))):
        raise MeasError("poly2_fit: NaN or infinite value in the sweep")
    if not (v_window > 0 and u_window > 0):
        raise MeasError(f"poly2_fit: windows {v_window}, {u_window} V are not both positive")
    if v.size < MIN_GRID_POINTS:
        raise MeasError(f"poly2_fit: {v.size} points, at least {MIN_GRID_POINTS} needed")
    x, y = v / v_window, u / u_window
    a = np.column_stack([x ** m * y ** n for m, n in TERMS])

    # a sweep that steps one voltage only cannot separate the cross terms
    if np.linalg.matrix_rank(a) < len(TERMS):
        raise MeasError("poly2_fit: the sweep does not span both voltages")
    c, *_ = np.linalg.lstsq(a, ids, rcond=None)
    resid = ids - a @ c
    scaled = [value / (v_window ** m * u_window ** n) for value, (m, n) in zip(c, TERMS)]
    return Poly2Fit(*(float(s) for s in scaled), float(np.sqrt(np.mean(resid * resid))))


# order of the full polynomials that carry one tone past the 1 dB compression point; their
# sweeps' range is set in model/fit.spice
FULL_ORDER = 7


def power_terms(order):
    """(m, n) of every term v^m u^n with m + n <= order, degree by degree."""
    return tuple((d - n, n) for d in range(order + 1) for n in range(d + 1))


def polyn_fit(v, u, ids, v_window, u_window, order):
    """Least-squares Ids = sum of k_mn v^m u^n over m + n <= order, as poly2_fit does for
    order 3, over every point given. Returns ({(m, n): k_mn in A/V^(m+n)}, rms residual in A).
    """
    v, u, ids = (np.asarray(a, dtype=float) for a in (v, u, ids))
    if not v.shape == u.shape == ids.shape or v.ndim != 1:
        raise MeasError(f"polyn_fit: v, u and Ids differ in shape: {v.shape}, {u.shape}, "
                        f"{ids.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(u)) and np.all(np.isfinite(ids))):
        raise MeasError("polyn_fit: NaN or infinite value in the sweep")
    if not (v_window > 0 and u_window > 0):
        raise MeasError(f"polyn_fit: windows {v_window}, {u_window} V are not both positive")
    terms = power_terms(order)
    if v.size < 2 * len(terms):
        raise MeasError(f"polyn_fit: {v.size} points, at least {2 * len(terms)} needed for "
                        f"order {order}")
    x, y = v / v_window, u / u_window
    a = np.column_stack([x ** m * y ** n for m, n in terms])

    # a sweep that steps one voltage only cannot separate the cross terms
    if np.linalg.matrix_rank(a) < len(terms):
        raise MeasError(f"polyn_fit: the sweep does not span both voltages to order {order}")
    c, *_ = np.linalg.lstsq(a, ids, rcond=None)
    resid = ids - a @ c
    coeffs = {(m, n): float(value / (v_window ** m * u_window ** n))
              for value, (m, n) in zip(c, terms)}
    return coeffs, float(np.sqrt(np.mean(resid * resid)))


def main(argv=None):
    p = argparse.ArgumentParser(prog="fit.py", description=__doc__.split("\n")[0])
    p.add_argument("file")
    p.add_argument("--vgs", required=True)
    p.add_argument("--ids", required=True)
    p.add_argument("--v0", type=float, required=True)
    p.add_argument("--window", type=float, required=True)
    p.add_argument("--prefix", default="")
    a = p.parse_args(argv)
    try:
        data = read_wrdata(a.file)
        r = cubic_fit(vector(data, a.vgs, a.file), vector(data, a.ids, a.file),
                      a.v0, a.window)
    except MeasError as err:
        print(f"fit.py: error: {err}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{a.prefix}{k} = {val:.6g}\n" for k, val in r._asdict().items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
