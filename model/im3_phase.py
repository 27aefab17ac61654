#!/usr/bin/env python3
"""IM3 phase of Maux against the main stage"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import meas  # noqa: E402

F1, F2 = 2.440e9, 2.450e9


def referred_im3(t, v, t0, t1, f1=F1, f2=F2):
    """(lo, hi) IM3 phasors over the phases of A1^2 A2* and A2^2 A1*."""
    a1, a2, lo, hi = meas.tone_amplitude(t, v, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], t0, t1)
    if a1 == 0 or a2 == 0:
        raise meas.MeasError("im3_phase: a fundamental is zero")
    ref_lo = a1 * a1 * np.conj(a2)
    ref_hi = a2 * a2 * np.conj(a1)
    return lo / (ref_lo / abs(ref_lo)), hi / (ref_hi / abs(ref_hi))


def compare(on, off):
    """Angle of aux = on - off against -main, |aux/main|, and the best residual in dB.

    The trim scales aux by a real factor only, so the least residual is |main sin(angle)|.
    """
    main = off
    aux = on - off
    if main == 0 or aux == 0:
        raise meas.MeasError("im3_phase: a zero IM3 phasor")
    ang = float(np.degrees(np.angle(aux / -main)))
    s = abs(np.sin(np.radians(ang)))
    best = float("inf") if s == 0 else float(-20 * np.log10(s))
    return ang, abs(aux) / abs(main), best


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("on")
    ap.add_argument("off")
    ap.add_argument("--node", default="v(rfout)")
    ap.add_argument("--t0", type=float, default=45e-9)
    ap.add_argument("--t1", type=float, default=145e-9)
    a = ap.parse_args()
    try:
        res = []
        for path in (a.on, a.off):
            d = meas.read_wrdata(path)
            res.append(referred_im3(meas.vector(d, "time", path), meas.vector(d, a.node, path),
                                    a.t0, a.t1))
        rows = []
        for k, side in enumerate(("lo", "hi")):
            ang, ratio, best = compare(res[0][k], res[1][k])
            rows += [(f"{side}_angle_deg", ang), (f"{side}_aux_over_main", ratio),
                     (f"{side}_best_residual_db", best)]
    except meas.MeasError as err:
        print(f"im3_phase: error: {err}", file=sys.stderr)
        return 1
    print("".join(f"{n} = {v:.4g}\n" for n, v in rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
