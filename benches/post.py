#!/usr/bin/env python3
"""Post scripts of hualna's benches

Usage: python3 benches/post.py BENCH, from the project root after the deck ran. A missing or
garbled file, or a figure that can't be formed, prints an error and no figure, and exits 1.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import meas  # noqa: E402
from model import bench as model_bench  # noqa: E402

BAND = (2.400e9, 2.4835e9)          # the specification's band
F_NF = 2.44e9                       # NF at the band centre
STAB_BAND = (0.1e9, 10e9)           # mu from 0.1 to 10 GHz
F1, F2, PIN = 2.440e9, 2.450e9, -30.0   # two tones of -30 dBm available power each
TT_WINDOW = 100e-9                  # two-tone window: the last 10 MHz period of the run
TT_SETTLE_MIN = 45e-9               # least settling ahead of it (design notes item 38)
F_WAKE = 2.44e9
RAMP_S = 100e-6                     # benches/ramp.sp: the supply ramps 0 to vdd in 100 us
P1DB_PERIODS = 100                  # one-tone window: the last 100 periods of the run
# each device's gate and drain against its source in benches/p1db.sp
P1DB_DEVICES = {"main": ("v(xdut.g)", "v(xdut.xcore.x)", "v(xdut.s)"),
                "aux": ("v(xdut.ga)", "v(xdut.xcore.x)", "v(xdut.sa)"),
                "cas": ("v(xdut.casg)", "v(rfout)", "v(xdut.xcore.x)")}


def _path(name):
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise meas.MeasError("SIGNOFF_DIR is not set: run as a signoff post script")
    return os.path.join(d, name)


def _tran(path, *nodes):
    data = meas.read_wrdata(path)
    return [meas.vector(data, "time", path)] + [meas.vector(data, n, path) for n in nodes]


def _ac_case(name, tag):
    p = _path(f"{name}.dat")
    d = meas.read_wrdata(p)
    f = meas.vector(d, "frequency", p)
    g, gf = meas.gain_db(f, meas.vector(d, "v(rfout)", p), meas.vector(d, "v(rfin)", p), *BAND)
    s, sf = meas.s11_db(f, meas.vector(d, "v(rfin)", p), meas.vector(d, "v(src)", p), *BAND)
    p = _path(f"{name}_wide.dat")
    d = meas.read_wrdata(p)
    f = meas.vector(d, "frequency", p)
    pk, pkf = meas.gain_db(f, meas.vector(d, "v(rfout)", p), meas.vector(d, "v(rfin)", p),
                           *STAB_BAND, kind="max")
    return [(f"gain{tag}_db", g), (f"gain{tag}_hz", gf), (f"s11{tag}_db", s),
            (f"s11{tag}_hz", sf), (f"peak{tag}_db", pk), (f"peak{tag}_hz", pkf)]


def post_ac():
    return _ac_case("ac", "") + _ac_case("ac_bond", "_bond")


def post_noise():
    p = _path("noise.dat")
    d = meas.read_wrdata(p)
    temp = float(os.environ["SIGNOFF_TEMP"])
    nf = meas.nf_db(meas.vector(d, "frequency", p), meas.vector(d, "onoise_spectrum", p),
                    meas.vector(d, "onoise_rs", p), temp, F_NF,
                    inoise_total=meas.vector(d, "inoise_spectrum", p))
    return [("nf_db", nf)]


def _stab_case(name, tag):
    p1, p2 = _path(f"{name}1.dat"), _path(f"{name}2.dat")
    d1, d2 = meas.read_wrdata(p1), meas.read_wrdata(p2)
    f = meas.vector(d1, "frequency", p1)
    s = meas.s_matrix(meas.vector(d1, "v(rfin)", p1), meas.vector(d1, "v(rfout)", p1),
                      meas.vector(d2, "v(rfin)", p2), meas.vector(d2, "v(rfout)", p2))
    m, mf = meas.mu_min(f, s, *STAB_BAND)
    return [(f"mu{tag}_min", m), (f"mu{tag}_hz", mf)]


def post_stab():
    return _stab_case("stab", "") + _stab_case("stab_bond", "_bond")


def _agree_run(name, tag):
    t, vo, vi, vl, vg, vs = _tran(_path(name), "v(rfout)", "v(rfin)", "v(lmid)",
                                  "v(xdut.g)", "v(xdut.s)")
    t1 = t[-1]
    t0 = t1 - TT_WINDOW
    if t0 < TT_SETTLE_MIN - 1e-12:
        raise meas.MeasError(f"agree: {name} ends at {t1:.4g} s, too short for a "
                             f"{TT_WINDOW:.3g} s window after settling")
    r = meas.two_tone(t, vo, F1, F2, t0, t1, PIN)
    fl = meas.two_tone_floor(t, vl, F1, F2, t0, t1)
    gain, drive = meas.tone_gains(t, vi, [vo, vg - vs], F1, t0, t1)
    return [(tag + "iip3_dbm", r["iip3_dbm"]), (tag + "im3_dbc", r["im3_dbc"]),
            (tag + "fund_dbv", r["fund_dbv"]), (tag + "floor_dbc", fl["floor_dbc"]),
            (tag + "gain_db", gain), (tag + "drive_db", drive)]


def improvement(on, off):
    """IIP3 improvement of Maux, its linear part and the rest (the cancellation), from the
    figures of the aux-on run (no prefix) and the aux-off run (auxoff_)."""
    total = on["iip3_dbm"] - off["auxoff_iip3_dbm"]
    linear = meas.linear_iip3_change(on["gain_db"] - off["auxoff_gain_db"],
                                     on["drive_db"] - off["auxoff_drive_db"])
    return [("improvement_tr_db", total), ("improvement_linear_db", linear),
            ("cancellation_db", total - linear)]


def post_agree():
    on = _agree_run("agree_on.dat", "")
    off = _agree_run("agree_off.dat", "auxoff_")
    folder = os.path.dirname(_path("cells.spice"))
    model = dict(model_bench.model_figures(folder, _path("cells.spice"), p1db=False))
    return on + off + improvement(dict(on), dict(off)) + [
        ("model_iip3_dbm", model["iip3_dbm"]),
        ("delta_db", model["iip3_dbm"] - dict(on)["iip3_dbm"])]


def post_agree_on():
    return _agree_run("agree_on.dat", "")


def post_agree_off():
    return _agree_run("agree_off.dat", "auxoff_")


def post_wake():
    p = _path("wake.dat")
    d = meas.read_wrdata(p)
    t = meas.vector(d, "time", p)
    vo, vi = meas.vector(d, "v(rfout)", p), meas.vector(d, "v(rfin)", p)
    en, rdy = meas.vector(d, "v(en)", p), meas.vector(d, "v(ready)", p)
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    t_en = meas.edge_time(t, en, level, True)
    settle, final = meas.envelope_settle(t, vo, F_WAKE, t_en)
    t_rdy = meas.edge_time(t, rdy, level, True, after=t_en)
    # gain after READY: the last 100 ns, output against the pin's voltage
    t1 = t[-1]
    t0 = t1 - 244 / F_WAKE
    if t0 < t_rdy:
        raise meas.MeasError("wake: the run ends less than 100 ns after READY")
    a_out = abs(meas.tone_amplitude(t, vo, F_WAKE, t0, t1))
    a_in = abs(meas.tone_amplitude(t, vi, F_WAKE, t0, t1))
    if a_in == 0:
        raise meas.MeasError("wake: no tone at RFIN")
    return [("settle_ns", settle * 1e9), ("gain_db", float(meas.db20(a_out / a_in))),
            ("ready_ns", (t_rdy - t_en) * 1e9), ("ready_lag_ns", (t_rdy - t_en - settle) * 1e9)]


def post_ramp():
    d = os.path.dirname(_path("ramp_ready.txt"))
    try:
        names = os.listdir(d)
    except OSError as err:
        raise meas.MeasError(f"ramp: cannot list {d}: {err.strerror}") from None
    files = sorted(f for f in names if f.startswith("ramp_gain_") and f.endswith(".dat"))
    if len(files) < 2:
        raise meas.MeasError(f"ramp: {len(files)} gain files in {d}: the supply sweep did not run")
    vs, gs = [], []
    for f in files:
        data = meas.read_wrdata(os.path.join(d, f))
        vs.append(float(meas.vector(data, "vsup", f)[0]))
        gs.append(float(meas.vector(data, "gdb", f)[0]))
    v_set, g_top = meas.supply_settle(vs, gs, 1.0)
    p = _path("ramp_ready.txt")
    try:
        lines = open(p).read().splitlines()
    except OSError as err:
        raise meas.MeasError(f"{p}: cannot read: {err.strerror}") from None
    times = {}
    for line in lines:
        words = line.split()
        if len(words) != 2 or words[0] not in ("ramp_ready_s", "ramp_pok_s") or words[0] in times:
            raise meas.MeasError(f"{p}: expected 'ramp_ready_s <seconds>' and "
                                 f"'ramp_pok_s <seconds>', found {line!r}")
        times[words[0]] = float(words[1])
    if len(times) != 2:
        raise meas.MeasError(f"{p}: expected ramp_ready_s and ramp_pok_s, found {sorted(times)}")
    t_ready, t_pok = times["ramp_ready_s"], times["ramp_pok_s"]
    v_top = max(vs)
    t_set = v_set / v_top * RAMP_S
    return [("ramp_gain_db", g_top), ("ramp_settle_vdd", v_set),
            ("ramp_ready_ns", t_ready * 1e9), ("ramp_settle_ns", t_set * 1e9),
            ("ramp_ready_lag_ns", (t_ready - t_set) * 1e9),
            ("ramp_pok_ns", t_pok * 1e9), ("ramp_pok_vdd", t_pok / RAMP_S * v_top),
            ("ramp_pok_ready_ns", (t_ready - t_pok) * 1e9)]


def post_p1db():
    p = _path("p1db.dat")
    data = meas.read_wrdata(p)
    t = meas.vector(data, "time", p)
    vo, vi, vs = (meas.vector(data, n, p) for n in ("v(rfout)", "v(rfin)", "v(src)"))
    t1 = t[-1]
    t0 = t1 - P1DB_PERIODS / F1
    half = t1 - P1DB_PERIODS / 2 / F1
    if t0 < TT_SETTLE_MIN - 1e-12:
        raise meas.MeasError(f"p1db: the run ends at {t1:.4g} s, too short for "
                             f"{P1DB_PERIODS} periods after settling")

    # gain against half the source EMF, the matched input's voltage
    emf = abs(meas.tone_amplitude(t, vs, F1, t0, t1))
    if emf == 0:
        raise meas.MeasError("p1db: no tone at the source")
    gain = float(meas.db20(abs(meas.tone_amplitude(t, vo, F1, t0, t1)) / (emf / 2)))
    pin_gain = meas.tone_gains(t, vi, [vo], F1, t0, t1)[0]

    # compare the window's two halves for settling
    early, late = (abs(meas.tone_amplitude(t, vo, F1, a, b)
                       / meas.tone_amplitude(t, vs, F1, a, b)) for a, b in ((t0, half), (half, t1)))
    rows = [("pin_dbm", 10 * math.log10(emf ** 2 / (8 * 50.0) / 1e-3)), ("gain_db", gain),
            ("gain_pin_db", pin_gain), ("drift_db", float(meas.db20(late / early)))]

    # each device's extremes over the window
    keep = (t >= t0) & (t <= t1)
    for dev, (gate, drain, source) in P1DB_DEVICES.items():
        vg, vd, vsrc = (meas.vector(data, n, p)[keep] for n in (gate, drain, source))
        rows += [(f"{dev}_vgs_min", float(np.min(vg - vsrc))),
                 (f"{dev}_vgs_max", float(np.max(vg - vsrc))),
                 (f"{dev}_vds_min", float(np.min(vd - vsrc))),
                 (f"{dev}_vds_max", float(np.max(vd - vsrc)))]
    return rows


BENCHES = {"ac": post_ac, "noise": post_noise, "stab": post_stab, "agree": post_agree,
           "agree_on": post_agree_on, "agree_off": post_agree_off, "wake": post_wake,
           "ramp": post_ramp, "p1db": post_p1db}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        rows = BENCHES[argv[1]]()
        for name, val in rows:
            if not meas.math.isfinite(val):
                raise meas.MeasError(f"{name} is not a finite number")
    except (meas.MeasError, model_bench.ModelError, KeyError, ValueError, OSError) as err:
        print(f"post.py {argv[1]}: error: {err}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{n} = {v:.6g}\n" for n, v in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
