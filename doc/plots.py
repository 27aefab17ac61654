#!/usr/bin/env python3
"""Datasheet plots of hualna"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import meas  # noqa: E402
from benches.post import F1, F2, PIN, TT_WINDOW as WINDOW  # noqa: E402
from runs import record  # noqa: E402

SPEC = os.path.join(ROOT, "build", "signoff", "hualna", "spec")
MODEL_DIR = os.path.join(SPEC, "model", "tt")
DOC = os.path.join(ROOT, "doc")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PROCESS = {"tt": "tt", "ss_cold": "ss", "ss_hot": "ss", "ff_cold": "ff", "ff_hot": "ff"}
SIZE, DPI = (600 / 90, 300 / 90), 90


class PlotError(Exception):
    """A plot's data are missing or cannot be read."""


def comb_spectrum(t, v, f1, f2, t0, t1, lines=5):
    """Levels in dBV (peak) of v at f1 + k (f2 - f1) for k = -lines .. lines + 1, over a
    window of whole periods of the spacing. Returns (frequencies, levels)."""
    if not (f1 > 0 and f2 > f1):
        raise meas.MeasError(f"comb: tones {f1:g} and {f2:g} Hz need 0 < f1 < f2")
    if lines < 1 or f1 - lines * (f2 - f1) <= 0:
        raise meas.MeasError(f"comb: {lines} lines below {f1:g} Hz reach 0 Hz")
    freqs = f1 + (f2 - f1) * np.arange(-lines, lines + 2)
    amps = meas.tone_amplitude(t, v, list(freqs), t0, t1)
    return freqs, meas.db20(amps)


def read_columns(path, names):
    """Columns of a whitespace table whose first line names them exactly; every other line
    must hold as many numbers."""
    try:
        with open(path) as handle:
            lines = [ln.split() for ln in handle.read().splitlines() if ln.strip()]
    except OSError as err:
        raise PlotError(f"{path}: cannot read: {err.strerror}") from None
    if not lines or lines[0] != names:
        raise PlotError(f"{path}: header {lines[0] if lines else 'missing'}, expected {names}")
    if len(lines) < 2:
        raise PlotError(f"{path}: header but no rows")
    rows = []
    for n, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise PlotError(f"{path}: line {n} holds {len(words)} values, expected {len(names)}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise PlotError(f"{path}: line {n}: '{' '.join(words)}' is not all numbers") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def figure(plt, panels=1):
    fig, axes = plt.subplots(1, panels, figsize=SIZE, dpi=DPI)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, name))
    print(f"plots: wrote doc/{name}")


def plot_gain_s11(plt):
    fig, (gain_ax, s11_ax) = figure(plt, 2)
    for corner in CORNERS:
        path = os.path.join(SPEC, "ac", corner, "ac.dat")
        data = meas.read_wrdata(path)
        f = meas.vector(data, "frequency", path) / 1e9
        vin, vout, vsrc = (meas.vector(data, n, path) for n in ("v(rfin)", "v(rfout)", "v(src)"))
        gain_ax.plot(f, meas.db20(vout / vin), label=corner)
        s11_ax.plot(f, meas.db20(2 * vin / vsrc - 1), label=corner)
    gain_ax.axhline(11, color="k", lw=0.8, ls="--")
    s11_ax.axhline(-7, color="k", lw=0.8, ls="--")
    gain_ax.set(xlabel="GHz", ylabel="dB", title="gain, RFIN pin to RFOUT")
    s11_ax.set(xlabel="GHz", ylabel="dB", title="S11")
    gain_ax.legend(fontsize=6)
    save(fig, "gain_s11.png")


def plot_wake(plt):
    path = os.path.join(SPEC, "wake", "tt", "wake.dat")
    data = meas.read_wrdata(path)
    t = meas.vector(data, "time", path)
    t_en = meas.edge_time(t, meas.vector(data, "v(en)", path), 0.9, True)
    width, _ = meas.settle_grid(t, 2.44e9, t_en)
    starts, amp = meas.settle_windows(t, meas.vector(data, "v(rfout)", path), 2.44e9, t_en)
    fig, ax = figure(plt)
    ax.plot((starts + width - t_en) * 1e9, meas.db20(np.abs(amp) / np.abs(amp[-1])),
            label="RFOUT tone, 10-cycle windows")
    ready = meas.vector(data, "v(ready)", path)
    ax.plot((t - t_en) * 1e9, ready / ready.max() * 2 - 6, label="READY (scaled)")
    ax.axhline(-1, color="k", lw=0.8, ls="--")
    ax.set(xlabel="ns after EN", ylabel="dB from final", title="wake-up at tt", ylim=(-8, 2))
    ax.legend(fontsize=7)
    save(fig, "wake_tt.png")


def plot_two_tone(plt):
    path = os.path.join(SPEC, "agree", "tt", "agree_on.dat")
    data = meas.read_wrdata(path)
    t = meas.vector(data, "time", path)
    v = meas.vector(data, "v(rfout)", path)
    t1 = t[-1]
    t0 = t1 - WINDOW
    freqs, levels = comb_spectrum(t, v, F1, F2, t0, t1)
    tones = meas.two_tone(t, v, F1, F2, t0, t1, PIN)
    fig, ax = figure(plt)
    floor = levels.min() - 10
    ax.vlines(freqs / 1e9, floor, levels, color="C0")
    ax.plot(freqs / 1e9, levels, "o", color="C0", ms=3)
    marked = [F1, F2, 2 * F1 - F2, 2 * F2 - F1]
    for f, level in zip(freqs, levels):
        if np.any(np.isclose(f, marked, rtol=0, atol=1.0)):
            ax.annotate(f"{level:.1f}", (f / 1e9, level), textcoords="offset points",
                        xytext=(0, 4), ha="center", fontsize=7)
    ax.set(xlabel="GHz", ylabel="dBV (peak)", ylim=(floor, levels.max() + 10),
           title=f"RFOUT, two {PIN:g} dBm tones at tt: IM3 {tones['im3_dbc']:.1f} dBc, "
                 f"IIP3 {tones['iip3_dbm']:+.2f} dBm")
    ax.title.set_fontsize(9)
    save(fig, "two_tone_tt.png")


def plot_trim(plt):
    path = os.path.join(ROOT, "runs", "trim.md")
    try:
        with open(path) as handle:
            trim = record.read_trim_record(handle.read())
    except OSError as err:
        raise PlotError(f"{path}: cannot read: {err.strerror}") from None
    missing = [c for c in CORNERS if c not in trim["corners"]]
    if missing:
        raise PlotError(f"runs/trim.md has no section for {', '.join(missing)}")
    fig, ax = figure(plt)
    for n, corner in enumerate(CORNERS):
        codes = trim["corners"][corner]["codes"]
        values = [codes[k]["iip3_dbm"] for k in record.CODES]
        ax.plot(record.CODES, [np.nan if x is None else x for x in values], "o-", ms=3,
                color=f"C{n}", label=corner)
        pick = trim["picks"].get(PROCESS[corner])
        if pick is None or codes[pick]["iip3_dbm"] is None:
            raise PlotError(f"runs/trim.md: no IIP3 at a recorded code for {corner}")
        ax.plot(pick, codes[pick]["iip3_dbm"], "o", ms=9, mfc="none", color=f"C{n}")
    ax.axhline(-5, color="k", lw=0.8, ls="--")
    ax.set(xlabel="trim code (TRIM2..0)", ylabel="IIP3, dBm",
           title="whole-circuit IIP3 against trim code (circled: recorded)")
    ax.title.set_fontsize(9)
    ax.legend(fontsize=6, ncol=5, loc="center", bbox_to_anchor=(0.5, 0.3))
    save(fig, "iip3_trim.png")


def plot_model(plt, folder):
    iip3 = read_columns(os.path.join(folder, "iip3_pin.txt"), ["pin_dbm", "iip3_dbm", "im3_dbc"])
    gain = read_columns(os.path.join(folder, "p1db.txt"), ["pin_dbm", "gain_db"])
    swept = read_columns(os.path.join(ROOT, "runs", "p1db_tt.txt"), ["pin_dbm", "gain_db"])
    fig, (iip3_ax, gain_ax) = figure(plt, 2)
    iip3_ax.plot(iip3["pin_dbm"], iip3["iip3_dbm"], "o-", ms=3)
    iip3_ax.axhline(-5, color="k", lw=0.8, ls="--")
    iip3_ax.set(xlabel="dBm per tone", ylabel="dBm", title="model IIP3 at tt")

    # gain against power, the model beside the transistors' record
    gain_ax.plot(gain["pin_dbm"], gain["gain_db"], "o-", ms=3, label="model")
    gain_ax.plot(swept["pin_dbm"], swept["gain_db"], "s-", ms=3, label="transistors")
    for offset in (-1, 1):
        gain_ax.axhline(swept["gain_db"][0] + offset, color="k", lw=0.8, ls="--")
    gain_ax.set(xlabel="dBm, one tone", ylabel="dB", title="gain at tt, +-1 dB")
    gain_ax.legend(fontsize=6)
    save(fig, "model_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--model-dir", default=MODEL_DIR,
                        help="the model bench's run folder at tt")
    args = parser.parse_args(argv)

    # matplotlib only here, so the tests need numpy alone
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots = [("gain and S11", lambda: plot_gain_s11(plt)), ("wake-up", lambda: plot_wake(plt)),
             ("two-tone spectrum", lambda: plot_two_tone(plt)),
             ("IIP3 against trim code", lambda: plot_trim(plt)),
             ("model against input power", lambda: plot_model(plt, args.model_dir))]
    failed = []
    for name, make in plots:
        print(f"plots: {name}", flush=True)
        try:
            make()
        except (meas.MeasError, record.RecordError, PlotError) as err:
            print(f"plots: error: {name}: {err}", file=sys.stderr)
            failed.append(name)
        finally:
            plt.close("all")
    if failed:
        print(f"plots: {len(failed)} of {len(plots)} plots not made: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
