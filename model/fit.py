#!/usr/bin/env python3
"""Cubic fit of a device's Ids(Vgs)"""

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
