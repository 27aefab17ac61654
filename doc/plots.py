#!/usr/bin/env python3
"""Datasheet plots of hualna from the last whole sign-off run (`make plots`, after `make`).

Reads the benches' data in build/signoff/hualna/spec/ (ac at every corner; wake at tt) and
writes doc/gain_s11.png and doc/wake_tt.png (GENERATED; small PNGs for the README).
Needs matplotlib (plots only; nothing in the sign-off imports it).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import meas  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "build", "signoff", "hualna", "spec")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main():
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for c in CORNERS:
        p = os.path.join(SPEC, "ac", c, "ac.dat")
        d = meas.read_wrdata(p)
        f = meas.vector(d, "frequency", p) / 1e9
        vin, vout, vs = (meas.vector(d, n, p) for n in ("v(rfin)", "v(rfout)", "v(src)"))
        a1.plot(f, 20 * np.log10(np.abs(vout / vin)), label=c)
        a2.plot(f, 20 * np.log10(np.abs(2 * vin / vs - 1)), label=c)
    a1.axhline(11, color="k", lw=0.8, ls="--")
    a2.axhline(-7, color="k", lw=0.8, ls="--")
    a1.set(xlabel="GHz", ylabel="dB", title="gain, RFIN pin to RFOUT")
    a2.set(xlabel="GHz", ylabel="dB", title="S11")
    a1.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "gain_s11.png"))

    p = os.path.join(SPEC, "wake", "tt", "wake.dat")
    d = meas.read_wrdata(p)
    t = meas.vector(d, "time", p)
    en = meas.vector(d, "v(en)", p)
    t_en = meas.edge_time(t, en, 0.9, True)
    w, _ = meas.settle_grid(t, 2.44e9, t_en)
    starts, amp = meas.settle_windows(t, meas.vector(d, "v(rfout)", p), 2.44e9, t_en)
    tw = (starts + w - t_en) * 1e9
    fig, ax = plt.subplots(figsize=(6, 3), dpi=90)
    ax.plot(tw, 20 * np.log10(np.abs(amp) / np.abs(amp[-1])), label="RFOUT tone, 10-cycle windows")
    rdy = meas.vector(d, "v(ready)", p)
    ax.plot((t - t_en) * 1e9, rdy / rdy.max() * 2 - 6, label="READY (scaled)")
    ax.axhline(-1, color="k", lw=0.8, ls="--")
    ax.set(xlabel="ns after EN", ylabel="dB from final", title="wake-up at tt", ylim=(-8, 2))
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "wake_tt.png"))
    print("wrote doc/gain_s11.png and doc/wake_tt.png")


if __name__ == "__main__":
    main()
