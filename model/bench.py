#!/usr/bin/env python3
"""hualna Verilog-A model bench"""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import meas  # noqa: E402
from model.fit import cubic_fit  # noqa: E402

F1, F2, PIN = 2.440e9, 2.450e9, -30.0
SETTLE, WINDOW = 45e-9, 100e-9
STEP = 4e-12
P1DB_POWERS = np.concatenate(([-40.0], np.arange(-24.0, 0.0, 2.0)))
P1DB_SETTLE, P1DB_PERIODS = 30e-9, 100
IIP3_POWERS = (-40.0, -35.0, -30.0, -25.0, -20.0)
R_SOURCE = 50.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

FIT_DECK = """hualna model fit: bias chain and DC sweeps at the corner
.include {header}
.include {netlist}
.include benches/fixture.spice
.include benches/seq_idle.spice
Vdd VDD 0 {{vdd}}
Vtone1 src 0 dc 0 ac 1
Vtone2 src2 src dc 0
Rs src2 RFIN 50
Ven ens 0 {{vdd}}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k
.include model/fit.spice
.end
"""


class ModelError(Exception):
    """The model cannot be built or simulated."""


def ngspice(deck, folder, name):
    """Run one deck in the folder; return its output, or raise on any error."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines()
           if re.search(r"error|singular|too small|aborted", line, re.I)]
    if run.returncode != 0 or bad:
        raise ModelError(f"ngspice failed on {name}: {' | '.join(bad[:3]) or run.returncode}")
    return log


def printed(path):
    """Values of an ngspice `print` to a file: {name: float}."""
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise ModelError(f"{path}: cannot read: {err.strerror}") from None
    for line in lines:
        if not line.strip():
            continue
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise ModelError(f"{path}: unparsed line '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: '{match.group(2)}' is not a number") from None
    return values


def overlaps(path):
    """cgso and cgdo from a `showmod` listing (F/m)."""
    values = {}
    for line in open(path).read().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("cgso", "cgdo"):
            values[words[0]] = float(words[1])
    if set(values) != {"cgso", "cgdo"}:
        raise ModelError(f"{path}: no cgso and cgdo")
    return values


def core_cell(netlist):
    """The lna_core subcircuit of a netlist: ports, device lines by name, other lines."""
    lines, inside, ports = [], False, None
    for raw in open(netlist).read().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "lna_core":
            inside, ports = True, words[2:]
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if ports is None:
        raise ModelError(f"{netlist}: no .subckt lna_core")
    devices = {ln.split()[0].lower(): ln for ln in lines if ln[0] in "xXmM"}
    others = [ln for ln in lines if ln[0] not in "xXmM"]
    return ports, devices, others


def width(line):
    match = re.search(r"\bw=([0-9.eE+-]+)", line, re.I)
    if not match:
        raise ModelError(f"no w= in '{line}'")
    return float(match.group(1)) * 1e-6


def units(devices, prefix):
    names = [n for n in devices if re.fullmatch(prefix + r"\d+", n)]
    if not names:
        raise ModelError(f"no {prefix}N devices in lna_core")
    return len(names), width(devices[names[0]])


def coil(name):
    """L of one of hualna's coils (XLG, XLS, XLD) from cells/hualna.spice."""
    text = open(os.path.join(ROOT, "cells", "hualna.spice")).read()
    match = re.search(r"^%s\s.*\bL=(\S+)" % name, text, re.I | re.M)
    if not match:
        raise ModelError(f"cells/hualna.spice has no {name} with L=")
    value = match.group(1).lower()
    return float(value[:-1]) * {"n": 1e-9, "p": 1e-12, "u": 1e-6}[value[-1]] \
        if value[-1] in "npu" else float(value)


def sweep(folder, name, *nodes):
    path = os.path.join(folder, name)
    data = meas.read_wrdata(path)
    return [meas.vector(data, n, path) for n in nodes]


def half_span(v, v0):
    """The widest window about v0 that the sweep covers on both sides."""
    return min(v0 - v.min(), v.max() - v0)


def fit_devices(folder, op):
    """Cubic fits of Mmain and Maux over the two-tone swing (model/fit.spice) and over four
    times that, for P1dB."""
    vgs0 = op["vg0"] - op["vs0"]
    vga0 = op["vga0"] - op["vss0"]
    fits = {}
    i_main0 = None
    for tag, suffix in (("tone", ""), ("wide", "_wide")):
        g, s, m, vss = sweep(folder, f"fit_main{suffix}.dat",
                             "v(xdut.g)", "v(xdut.s)", "v(xdut.xls.m)", "v(vssm)")
        vgs, i_main = g - s, (m - vss) / op["r_ls"]
        if i_main0 is None:
            i_main0 = float(np.interp(vgs0, vgs, i_main))
        ga, vss, i_cx = sweep(folder, f"fit_aux{suffix}.dat", "v(xdut.ga)", "v(vssm)", "i(vcx)")
        vga = ga - vss
        # Maux's current: Mcas's less Mmain's at the bias, and the clamp on X takes the rest
        i_aux = op["ic_id"] - i_main0 - (i_cx - np.interp(vga0, vga, i_cx))
        w_main, w_aux = half_span(vgs, vgs0), half_span(vga, vga0)
        fits[tag] = {"main": cubic_fit(vgs, i_main, vgs0, w_main),
                     "aux": cubic_fit(vga, i_aux, vga0, w_aux),
                     "w_main": w_main, "w_aux": w_aux}
    return fits


def core_model(netlist, op, over):
    """lna_core_model: the polynomial devices with their capacitances, and the core's
    extracted wiring capacitors."""
    ports, devices, others = core_cell(netlist)
    n_main, w_main = units(devices, "xmm")
    n_aux, w_aux = units(devices, "xma")
    w_cas = width(devices["xmc"])
    x = devices["xmm1"].split()[1]
    c = {
        "main_gs": n_main * (-op["im_cgs"] + over["main"]["cgso"] * w_main),
        "main_gd": n_main * (-op["im_cgd"] + over["main"]["cgdo"] * w_main),
        "main_gb": n_main * -op["im_cgb"],
        "main_db": n_main * op["im_cbd"],
        "main_sb": n_main * op["im_cbs"],
        "aux_gs": n_aux * (-op["ia_cgs"] - op["ia_cgb"] + over["aux"]["cgso"] * w_aux),
        "aux_gd": n_aux * (-op["ia_cgd"] + over["aux"]["cgdo"] * w_aux),
        "aux_db": n_aux * op["ia_cbd"],
        "cas_gs": -op["ic_cgs"] + over["cas"]["cgso"] * w_cas,
        "cas_gd": -op["ic_cgd"] + over["cas"]["cgdo"] * w_cas,
        "cas_sb": op["ic_cbs"],
        "cas_db": op["ic_cbd"],
    }
    for name, value in c.items():
        if not value >= 0:
            raise ModelError(f"capacitance {name} = {value:g} F is negative")
    nodes = {"main": (x, "G", "S"), "aux": (x, "GA", "VSS"), "cas": ("RFOUT", "CASG", x)}
    caps = {"main_gs": ("G", "S"), "main_gd": ("G", x), "main_gb": ("G", "VSS"),
            "main_db": (x, "VSS"), "main_sb": ("S", "VSS"), "aux_gs": ("GA", "VSS"),
            "aux_gd": ("GA", x), "aux_db": (x, "VSS"), "cas_gs": ("CASG", x),
            "cas_gd": ("CASG", "RFOUT"), "cas_sb": (x, "VSS"), "cas_db": ("RFOUT", "VSS")}
    lines = [".subckt lna_core_model " + " ".join(ports)]
    for dev, (dn, gn, sn) in nodes.items():
        lines.append(f"N{dev} {dn} {gn} {sn} VSS {dev}")
    for name, (a, b) in caps.items():
        lines.append(f"C{name} {a} {b} {c[name]:.6g}")
    inner = set()
    for line in others:
        if line[0] not in "cC":
            raise ModelError(f"lna_core holds '{line}', neither a device nor a capacitor")
        lines.append(line)
        inner.update(line.split()[1:3])
    port_set = {p.lower() for p in ports} | {x.lower(), "0"}
    for k, net in enumerate(sorted(n for n in inner if n.lower() not in port_set)):
        lines.append(f"Rdc{k} {net} VSS 1e9")
    lines.append(".ends lna_core_model")
    return "\n".join(lines) + "\n"


def model_cards(op, fits, aux_on=True, k2_on=True):
    """.model lines of the three devices about the operating point."""
    main, aux = fits["main"], fits["aux"]
    if not k2_on:
        main, aux = main._replace(k2=0.0), aux._replace(k2=0.0)
    n = lambda v: f"{v:.9g}"  # noqa: E731
    vgs0, vga0 = op["vg0"] - op["vs0"], op["vga0"] - op["vss0"]
    k_aux = (aux.k1, aux.k2, aux.k3) if aux_on else (0.0, 0.0, 0.0)
    cards = [
        f".model main hualna_gm i0={n(main.i0)} k1={n(main.k1)} k2={n(main.k2)} "
        f"k3={n(main.k3)} gds={n(op['n_main'] * op['im_gds'])} "
        f"gmb={n(op['n_main'] * op['im_gmb'])} vgs0={n(vgs0)} "
        f"vds0={n(op['vx0'] - op['vs0'])} vbs0={n(op['vss0'] - op['vs0'])}",
        f".model aux hualna_gm i0={n(aux.i0)} k1={n(k_aux[0])} k2={n(k_aux[1])} "
        f"k3={n(k_aux[2])} gds={n(op['n_aux'] * op['ia_gds'])} vgs0={n(vga0)} "
        f"vds0={n(op['vx0'] - op['vss0'])}",
        f".model cas hualna_gm i0={n(op['ic_id'])} k1={n(op['ic_gm'] + op['ic_gmb'])} "
        f"gds={n(op['ic_gds'])} vgs0={n(op['vcasg0'] - op['vx0'])} "
        f"vds0={n(op['vo0'] - op['vx0'])}",
    ]
    return "\n".join(cards) + "\n"


def network_params(op):
    r_load = 1.0 / sum(1.0 / op[f"r_l{k}"] for k in range(1, 5))
    values = {"c_in": op["c_in"], "r_in": op["r_in"], "c_gsx": op["c_gsx"],
              "c_aux": op["c_aux"], "r_bm": op["r_bm"], "r_ba": op["r_ba"], "r_load": r_load,
              "v_bm": op["vbm0"] - op["vss0"], "v_ba": op["vba0"] - op["vss0"],
              "v_casg": op["vcasg0"] - op["vss0"], "l_g": coil("XLG"), "l_s": coil("XLS"),
              "l_d": coil("XLD"), "vdd": op["vdd0"] - op["vss0"]}
    return "".join(f".param {k} = {v:.9g}\n" for k, v in values.items())


def model_deck(title, osdi, op, fits, core, source, analysis, aux_on=True, k2_on=True):
    return f"""{title}
.include {ROOT}/cells/ind_q10.spice
.include {ROOT}/model/network.spice
{network_params(op)}{model_cards(op, fits, aux_on, k2_on)}{core}
Vdd VDD 0 {{vdd}}
{source}
Rs src2 RFIN {R_SOURCE:g}
Cload RFOUT 0 150f
XDUT RFIN RFOUT VDD 0 hualna_model
.control
pre_osdi {osdi}
option reltol=1e-6 abstol=1e-13 vntol=1e-8
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


TWO_TONE = """Vtone1 src 0 dc 0 sin(0 {emf:.9g} {f1:.6g} 0 0 0)
Vtone2 src2 src dc 0 sin(0 {emf:.9g} {f2:.6g} 0 0 0)
Vl1 lsrc 0 dc 0 sin(0 {emf:.9g} {f1:.6g} 0 0 0)
Vl2 lsrc2 lsrc dc 0 sin(0 {emf:.9g} {f2:.6g} 0 0 0)
Rl1 lsrc2 lin 50
XLl lin lmid ind_q10 L=11.5n
Cl1 lmid 0 0.35p
Rl2 lmid 0 50"""


def emf_of(p_dbm):
    """Source EMF (peak volts) of a tone of p_dbm available power from R_SOURCE."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def two_tone(folder, osdi, op, fits, core, aux_on, name, pin=PIN, k2_on=True):
    tstop = SETTLE + WINDOW
    source = TWO_TONE.format(emf=emf_of(pin), f1=F1, f2=F2)
    analysis = (f"tran {STEP:g} {tstop:g} 0 {STEP:g}\n"
                f"wrdata {name}.dat v(rfout) v(rfin) v(lmid)")
    ngspice(model_deck(f"hualna model two-tone ({name})", osdi, op, fits, core, source,
                       analysis, aux_on, k2_on), folder, name + ".sp")
    path = os.path.join(folder, name + ".dat")
    data = meas.read_wrdata(path)
    t = meas.vector(data, "time", path)
    t1 = t[-1]
    t0 = t1 - WINDOW
    r = meas.two_tone(t, meas.vector(data, "v(rfout)", path), F1, F2, t0, t1, pin)
    r["floor_dbc"] = meas.two_tone_floor(t, meas.vector(data, "v(lmid)", path),
                                         F1, F2, t0, t1)["floor_dbc"]
    r["gain_db"] = meas.tone_gains(t, meas.vector(data, "v(rfin)", path),
                                   [meas.vector(data, "v(rfout)", path)], F1, t0, t1)[0]
    return r


def compression(folder, osdi, op, fits, core, top_dbm):
    """Gain at 2.44 GHz against the available input power, up to top_dbm, the edge of the
    wide fit; the 1 dB point within that range."""
    period = 1 / F1
    tstop = P1DB_SETTLE + P1DB_PERIODS * period
    powers = [p for p in P1DB_POWERS if p < top_dbm] + [top_dbm]
    gains = []
    for k, p_dbm in enumerate(powers):
        emf = emf_of(p_dbm)
        source = f"Vtone1 src 0 dc 0 sin(0 {emf:.9g} {F1:.6g} 0 0 0)\nVtone2 src2 src dc 0"
        analysis = (f"tran {STEP:g} {tstop:g} 0 {STEP:g}\n"
                    f"wrdata p1db_{k}.dat v(rfout) v(rfin)")
        ngspice(model_deck(f"hualna model compression at {p_dbm:g} dBm", osdi, op, fits,
                           core, source, analysis), folder, f"p1db_{k}.sp")
        path = os.path.join(folder, f"p1db_{k}.dat")
        data = meas.read_wrdata(path)
        t = meas.vector(data, "time", path)
        t1 = t[-1]
        t0 = t1 - P1DB_PERIODS * period
        out = abs(meas.tone_amplitude(t, meas.vector(data, "v(rfout)", path), F1, t0, t1))
        gains.append(float(meas.db20(out / (emf / 2))))
        if abs(gains[-1] - gains[0]) >= 1.0:
            break
    with open(os.path.join(folder, "p1db.txt"), "w") as handle:
        handle.write("pin_dbm gain_db\n")
        handle.writelines(f"{p:g} {g:.6g}\n" for p, g in zip(powers, gains))
    return one_db_point(powers[:len(gains)], gains), gains[-1] - gains[0]


def one_db_point(powers, gains):
    """Input power at which the gain first lies 1 dB from its value at the lowest power,
    interpolated in dB, and the sign of that change (-1 compression, +1 expansion);
    (None, 0) if it never does."""
    powers, gains = np.asarray(powers, dtype=float), np.asarray(gains, dtype=float)
    if powers.size != gains.size or powers.size < 2 or np.any(np.diff(powers) <= 0):
        raise ModelError("one_db_point: powers must rise and match the gains")
    change = np.abs(gains - gains[0])
    over = np.nonzero(change >= 1.0)[0]
    if over.size == 0:
        return None, 0
    k = over[0]
    point = float(np.interp(1.0, change[k - 1:k + 1], powers[k - 1:k + 1]))
    return point, int(np.sign(gains[k] - gains[0]))


def compile_model(folder):
    osdi = os.path.join(folder, "hualna.osdi")
    run = subprocess.run(["openvaf", os.path.join(ROOT, "model", "hualna.va"), "-o", osdi],
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(osdi):
        raise ModelError(f"openvaf failed: {run.stdout[-500:]}{run.stderr[-500:]}")
    return osdi


def operating_point(folder, netlist):
    op = printed(os.path.join(folder, "fit_op.txt"))
    need = ("vg0", "vs0", "vga0", "vx0", "vo0", "vss0", "vdd0", "vbm0", "vba0", "vcasg0",
            "ic_id", "c_in", "r_l4", "r_ls")
    missing = [k for k in need if k not in op]
    if missing:
        raise ModelError(f"fit_op.txt lacks {', '.join(missing)}")
    _, devices, _ = core_cell(netlist)
    op["n_main"], _ = units(devices, "xmm")
    op["n_aux"], _ = units(devices, "xma")
    return op


def model_figures(folder, netlist, p1db=True):
    """Fits from the fit run's files in the folder, then the model's runs; the figures."""
    op = operating_point(folder, netlist)
    drive = printed(os.path.join(folder, "fit_ac.txt"))
    if not {"a_main", "a_aux", "a_gain"} <= set(drive):
        raise ModelError("fit_ac.txt lacks the gate drives")
    over = {dev: overlaps(os.path.join(folder, f"fit_overlap_{dev}.txt"))
            for dev in ("main", "aux", "cas")}
    fits = fit_devices(folder, op)
    core = core_model(netlist, op, over)
    osdi = compile_model(folder)
    on = two_tone(folder, osdi, op, fits["tone"], core, True, "model_on")
    off = two_tone(folder, osdi, op, fits["tone"], core, False, "model_off")
    no_k2 = two_tone(folder, osdi, op, fits["tone"], core, True, "model_k2_zero", k2_on=False)
    tone = fits["tone"]
    rows = [("iip3_dbm", on["iip3_dbm"]), ("im3_dbc", on["im3_dbc"]),
            ("floor_dbc", on["floor_dbc"]), ("gain_db", on["gain_db"]),
            ("auxoff_iip3_dbm", off["iip3_dbm"]),
            ("improvement_db", on["iip3_dbm"] - off["iip3_dbm"]),
            ("k2_zero_iip3_dbm", no_k2["iip3_dbm"]),
            ("tr_gain_db", float(meas.db20(drive["a_gain"]))),
            ("window_main_mv", tone["w_main"] * 1e3), ("window_aux_mv", tone["w_aux"] * 1e3)]
    for dev in ("main", "aux"):
        f = tone[dev]
        rows += [(f"{dev}_k1_ms", f.k1 * 1e3), (f"{dev}_k2_ma_v2", f.k2 * 1e3),
                 (f"{dev}_k3_ma_v3", f.k3 * 1e3)]
    if p1db:
        # IIP3 against the tones' power, for the datasheet
        with open(os.path.join(folder, "iip3_pin.txt"), "w") as handle:
            handle.write("pin_dbm iip3_dbm im3_dbc\n")
            for pin in IIP3_POWERS:
                r = on if pin == PIN else two_tone(folder, osdi, op, fits["tone"], core, True,
                                                    f"model_pin{pin:+.0f}", pin)
                handle.write(f"{pin:g} {r['iip3_dbm']:.6g} {r['im3_dbc']:.6g}\n")

        # The polynomial holds only over its fit, so the sweep ends at the fit's edge. With
        # no 1 dB compression below it, no p1db_dbm is printed; the gain's change at the
        # edge is.
        top = PIN + meas.db20(fits["wide"]["w_main"] / tone["w_main"]) + meas.db20(2.0)
        (point, sign), change = compression(folder, osdi, op, fits["wide"], core, top)
        if point is not None and sign < 0:
            rows.append(("p1db_dbm", point))
        elif point is not None:
            rows.append(("expansion_1db_dbm", point))
        rows += [("p1db_fit_dbm", top), ("gain_change_db", change)]
    return rows


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("bench.py: run as a signoff command bench (SIGNOFF_DIR, SIGNOFF_HEADER and "
              "SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        print("model: fit run (bias chain and DC sweeps)", file=sys.stderr)
        ngspice(FIT_DECK.format(header=header, netlist=netlist), folder, "fit.sp")
        print("model: fits and the model's runs", file=sys.stderr)
        rows = model_figures(folder, netlist)
        for name, value in rows:
            if not math.isfinite(value):
                raise ModelError(f"{name} is not a finite number")
    except (ModelError, meas.MeasError, OSError, KeyError) as err:
        print(f"bench.py: error: {err}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    rows.append(("cpu_s", sum(u.ru_utime + u.ru_stime for u in cpu)))
    sys.stdout.write("".join(f"{n} = {v:.6g}\n" for n, v in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
