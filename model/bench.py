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
from model.fit import FULL_ORDER, poly2_fit, polyn_fit  # noqa: E402

F1, F2, PIN = 2.440e9, 2.450e9, -30.0
SETTLE, WINDOW = 45e-9, 100e-9
STEP = 4e-12
# one tone from -30 dBm, coarse to -11 dBm and 1 dB steps on, until 1 dB down and one past
P1DB_COARSE = (-30.0, -20.0, -16.0, -13.0, -11.0)
P1DB_STEP = 1.0
P1DB_SETTLE, P1DB_PERIODS = 30e-9, 100
IIP3_POWERS = (-40.0, -35.0, -30.0, -25.0, -20.0)
R_SOURCE = 50.0
TWO_TONE_OPTIONS = "reltol=1e-6 abstol=1e-13 vntol=1e-8"
# The one-tone gain moved by under 0.001 dB from reltol 1e-6 to 1e-4 at tt, at a third of the
# CPU, so the compression sweep runs at the looser tolerance.
P1DB_OPTIONS = "reltol=1e-4 abstol=1e-12 vntol=1e-6"

# lna_core's ports in the order model/network.spice places them
CORE_PORTS = ("G", "GA", "S", "RFOUT", "CASG", "VB_MAIN", "VREP", "VB_AUX", "EN", "VDD", "VSS",
              "SA")
# nodes that the model network holds at their settled bias
HELD = {"VB_MAIN", "VREP", "VB_AUX", "EN", "VDD", "VSS"}
# device groups: prefix of their values in fit_op.txt, lone instance or unit prefix
GROUPS = {"main": ("im", "xmm"), "aux": ("ia", "xma"), "cas": ("ic", "xmc"),
          "rep": ("rep", "xmr"), "mir": ("mir", "xmmir"), "dummy": ("dummy", "xmd")}
# the coils' nodes in model/network.spice
COILS = {"XLG": ("A", "G"), "XLS": ("S", "SA"), "XLSA": ("SA", "VSS"), "XLD": ("VDD", "RFOUT")}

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
{full}.include model/fit.spice
.end
"""
# sets the switch that adds model/fit.spice's full sweeps
FULL_SWITCH = """.control
set full_fit
.endc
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
    # model/network.spice places the core by position
    if [p.upper() for p in ports] != list(CORE_PORTS):
        raise ModelError(f"{netlist}: lna_core's ports are {' '.join(ports)}, the model network "
                         f"expects {' '.join(CORE_PORTS)}")
    devices = {ln.split()[0].lower(): ln for ln in lines if ln[0] in "xXmM"}
    others = [ln for ln in lines if ln[0] not in "xXmM"]
    return ports, devices, others


def width(line):
    match = re.search(r"\bw=([0-9.eE+-]+)", line, re.I)
    if not match:
        raise ModelError(f"no w= in '{line}'")
    return float(match.group(1)) * 1e-6


def pins(line):
    """Drain, gate, source and bulk of a device line, upper case."""
    words = line.split()
    if len(words) < 6:
        raise ModelError(f"device line '{line}' lacks its four pins and model")
    return tuple(w.upper() for w in words[1:5])


def units(devices, prefix):
    """Count, width and pins of a device drawn as units named prefix1, prefix2, ...; every
    unit must match the first, since the fit reads one unit and multiplies."""
    names = sorted((n for n in devices if re.fullmatch(prefix + r"\d+", n)),
                   key=lambda n: int(n[len(prefix):]))
    if not names:
        raise ModelError(f"no {prefix}N devices in lna_core")
    first = devices[names[0]]
    for name in names[1:]:
        if pins(devices[name]) != pins(first) or width(devices[name]) != width(first):
            raise ModelError(f"{name} differs from {names[0]} in its pins or width")
    return len(names), width(first), pins(first)


def group(devices, name):
    """Count, width and pins of one device group: a lone instance, or units."""
    if name in devices:
        return 1, width(devices[name]), pins(devices[name])
    return units(devices, name)


def coil(name, top=None):
    """L of one of hualna's coils from the top level (cells/hualna.spice), checked against
    the nodes by which model/network.spice places it."""
    top = top or os.path.join(ROOT, "cells", "hualna.spice")
    found = [ln.split() for ln in open(top).read().splitlines()
             if ln.split()[:1] and ln.split()[0].upper() == name.upper()]
    if len(found) != 1:
        raise ModelError(f"{top} has {len(found)} instances named {name}, not one")
    words = found[0]
    nodes = tuple(w.upper() for w in words[1:3])
    if nodes != COILS[name.upper()]:
        raise ModelError(f"{top}: {name} joins {' '.join(nodes)}, the model network places it "
                         f"on {' '.join(COILS[name.upper()])}")
    values = [w.split("=", 1)[1] for w in words[3:] if w.lower().startswith("l=")]
    if len(values) != 1:
        raise ModelError(f"{top}: {name} has no L=")
    value = values[0].lower()
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}.get(value[-1])
    try:
        return float(value[:-1]) * scale if scale else float(value)
    except ValueError:
        raise ModelError(f"{top}: {name}'s L={values[0]} is not a number") from None


def sweep(folder, name, *nodes):
    path = os.path.join(folder, name)
    data = meas.read_wrdata(path)
    return [meas.vector(data, n, path) for n in nodes]


def half_span(v, v0):
    """The widest window about v0 that the sweep covers on both sides."""
    return min(v0 - v.min(), v.max() - v0)


# the fit run's sweep files, one a device: model/fit.spice sweeps its gate against its drain
SWEEP_NODES = ("v(xdut.g)", "v(xdut.s)", "v(xdut.ga)", "v(xdut.sa)", "v(xdut.xls.m)",
               "v(xdut.xlsa.m)", "v(vssm)", "v(xdut.xcore.x)", "v(rfout)", "v(xdut.casg)",
               "i(vcx)")


def sweep_currents(folder, name, op):
    """Node voltages of one sweep, and the drain currents of Mmain, Maux and Mcas."""
    nodes = dict(zip(SWEEP_NODES, sweep(folder, name, *SWEEP_NODES)))
    # Mmain's current crosses XLS, and XLSA carries Maux's, Mmain's and the DC devices'
    i_main = (nodes["v(xdut.xls.m)"] - nodes["v(xdut.sa)"]) / op["r_ls"]
    i_dc = (op["vlsa0"] - op["vss0"]) / op["r_lsa"] - op["ic_id"]
    i_aux = (nodes["v(xdut.xlsa.m)"] - nodes["v(vssm)"]) / op["r_lsa"] - i_main - i_dc
    # Mcas feeds both drains and the clamp on X
    i_cas = i_main + i_aux + nodes["i(vcx)"]
    return nodes, {"main": i_main, "aux": i_aux, "cas": i_cas}


def device_voltages(dev, nodes, op):
    """Gate, drain and bulk voltages of one device about the operating point."""
    gate, source = {"main": ("v(xdut.g)", "v(xdut.s)"), "aux": ("v(xdut.ga)", "v(xdut.sa)"),
                    "cas": ("v(xdut.casg)", "v(xdut.xcore.x)")}[dev]
    drain = "v(rfout)" if dev == "cas" else "v(xdut.xcore.x)"
    at = {"v(xdut.g)": op["vg0"], "v(xdut.s)": op["vs0"], "v(xdut.ga)": op["vga0"],
          "v(xdut.sa)": op["vsa0"], "v(xdut.casg)": op["vcasg0"], "v(xdut.xcore.x)": op["vx0"],
          "v(rfout)": op["vo0"], "v(vssm)": op["vss0"]}
    rel = lambda a, b: (nodes[a] - nodes[b]) - (at[a] - at[b])  # noqa: E731
    return rel(gate, source), rel(drain, source), rel("v(vssm)", source)


def fit_devices(folder, op, full=False):
    """Polynomials of Mmain, Maux and Mcas in their gate and drain voltages: cubics over the
    two-tone swing, and with full set, polynomials of order FULL_ORDER over the swing of one
    tone past the 1 dB compression point (model/fit.spice)."""
    fits = {"tone": {}}
    for dev in ("main", "aux", "cas"):
        v, u, i = device_sweep(folder, f"fit_{dev}.dat", op, dev)
        w_v, w_u = half_span(v, 0.0), half_span(u, 0.0)
        fits["tone"][dev] = poly2_fit(v, u, i, w_v, w_u)
        fits["tone"][f"w_{dev}"] = (w_v, w_u)
    if full:
        fits["full"] = {}
        for dev in ("main", "aux", "cas"):
            v, u, i = device_sweep(folder, f"fit_{dev}_full.dat", op, dev)
            w_v, w_u = half_span(v, 0.0), half_span(u, 0.0)
            fits["full"][dev], fits["full"][f"rms_{dev}"] = polyn_fit(v, u, i, w_v, w_u,
                                                                     FULL_ORDER)
            fits["full"][f"w_{dev}"] = (w_v, w_u)
    return fits


def device_sweep(folder, name, op, dev):
    """Gate and drain voltages of one device about the operating point, and its drain current
    less the bulk's linear share, which the model adds itself."""
    nodes, currents = sweep_currents(folder, name, op)
    v, u, w = device_voltages(dev, nodes, op)
    return v, u, currents[dev] - op[f"n_{dev}"] * op[f"{GROUPS[dev][0]}_gmb"] * w


def core_model(netlist, op, over, aux_on=True):
    """lna_core_model: the polynomial devices with their capacitances, the DC devices' currents
    and capacitances, and the core's extracted wiring capacitors. With the aux off, Maux's
    capacitances are those with its gate at VSS."""
    ports, devices, others = core_cell(netlist)
    groups = {tag: group(devices, name) for tag, (_, name) in GROUPS.items()}

    # check the polynomial devices against the pins the fit reads
    x = groups["main"][2][0]
    fitted = {"main": (x, "G", "S", "VSS"), "aux": (x, "GA", "SA", "VSS"),
              "cas": ("RFOUT", "CASG", x, "VSS")}
    for tag, expect in fitted.items():
        if groups[tag][2] != expect:
            raise ModelError(f"{tag} sits on {' '.join(groups[tag][2])}, the fit reads it on "
                             f"{' '.join(expect)}")

    # write each group's capacitances, scaled by its unit count
    lines = [".subckt lna_core_model " + " ".join(ports)]
    for tag, (n, w, (d, g, s, b)) in groups.items():
        pre = GROUPS[tag][0] if aux_on or tag != "aux" else "iaoff"
        caps = {"gs": (g, s, n * (-op[f"{pre}_cgs"] + over[tag]["cgso"] * w)),
                "gd": (g, d, n * (-op[f"{pre}_cgd"] + over[tag]["cgdo"] * w)),
                "gb": (g, b, n * -op[f"{pre}_cgb"]),
                "db": (d, b, n * op[f"{pre}_cbd"]),
                "sb": (s, b, n * op[f"{pre}_cbs"])}
        for kind, (a, c, value) in caps.items():
            # skip a charge that joins a node to itself or two held nodes
            if a == c or {a, c} <= HELD:
                continue
            if not value >= 0:
                raise ModelError(f"capacitance {tag}_{kind} = {value:g} F is negative")
            lines.append(f"C{tag}_{kind} {a} {c} {value:.6g}")
        if tag in ("main", "aux", "cas"):
            lines.append(f"N{tag} {d} {g} {s} {b} {tag}")
        elif d != s:
            lines.append(f"I{tag} {d} {s} {n * op[f'{pre}_id']:.6g}")

    # copy the extracted wiring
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


POLY_TERMS = ("i0", "k1", "k2", "k3", "gds", "k11", "k02", "k21", "k12", "k03")
SECOND_ORDER = ("k2", "k11", "k02")
# the cubic's terms by their powers of v and u; higher terms are named kMN
TERM_NAMES = {(0, 0): "i0", (1, 0): "k1", (2, 0): "k2", (3, 0): "k3", (0, 1): "gds",
              (1, 1): "k11", (0, 2): "k02", (2, 1): "k21", (1, 2): "k12", (0, 3): "k03"}


def term_name(m, n):
    return TERM_NAMES.get((m, n), f"k{m}{n}")


def model_cards(op, fits, aux_on=True, k2_on=True):
    """.model lines of the three devices about the operating point, from cubic fits
    (Poly2Fit) or full ones ({(m, n): k}). With the aux off, Maux carries no current at all,
    as with VB_AUX at VSS in the transistors' run; with k2_on false, every device's
    second-order terms are zero."""
    n = lambda v: f"{v:.9g}"  # noqa: E731
    bias = {"main": (op["vg0"] - op["vs0"], op["vx0"] - op["vs0"], op["vss0"] - op["vs0"]),
            "aux": (op["vga0"] - op["vsa0"], op["vx0"] - op["vsa0"], op["vss0"] - op["vsa0"]),
            "cas": (op["vcasg0"] - op["vx0"], op["vo0"] - op["vx0"], op["vss0"] - op["vx0"])}
    cards = []
    for dev in ("main", "aux", "cas"):
        fit = fits[dev]
        if isinstance(fit, dict):
            terms = {term_name(m, k): value for (m, k), value in fit.items()}
        else:
            terms = {k: getattr(fit, k) for k in POLY_TERMS}
        gmb = op[f"n_{dev}"] * op[f"{GROUPS[dev][0]}_gmb"]
        if not k2_on:
            terms.update({k: 0.0 for k in SECOND_ORDER})
        if dev == "aux" and not aux_on:
            terms, gmb = {k: 0.0 for k in terms}, 0.0
        vgs0, vds0, vbs0 = bias[dev]
        poly = " ".join(f"{k}={n(value)}" for k, value in terms.items())
        cards.append(f".model {dev} hualna_gm {poly} gmb={n(gmb)} vgs0={n(vgs0)} "
                     f"vds0={n(vds0)} vbs0={n(vbs0)}")
    return "\n".join(cards) + "\n"


def network_params(op):
    r_load = 1.0 / sum(1.0 / op[f"r_l{k}"] for k in range(1, 5))
    values = {"c_in": op["c_in"], "r_in": op["r_in"], "c_gsx": op["c_gsx"],
              "c_aux": op["c_aux"], "r_bm": op["r_bm"], "r_ba": op["r_ba"], "r_load": r_load,
              "c_casg": op["c_casg"], "r_casg": op["r_casg"],
              "v_bm": op["vbm0"] - op["vss0"], "v_ba": op["vba0"] - op["vss0"],
              "v_casg": op["vcasg0"] - op["vss0"], "l_g": coil("XLG"), "l_s": coil("XLS"),
              "l_sa": coil("XLSA"), "l_d": coil("XLD"), "vdd": op["vdd0"] - op["vss0"]}
    return "".join(f".param {k} = {v:.9g}\n" for k, v in values.items())


def nodesets(op):
    """Start the model's operating point at the transistors' own, because a polynomial far
    outside its fit has other roots (X near VDD, for one)."""
    nodes = {"xdut.g": "vg0", "xdut.s": "vs0", "xdut.ga": "vga0", "xdut.sa": "vsa0",
             "xdut.xcore.x": "vx0", "rfout": "vo0"}
    return "".join(f".nodeset v({node})={op[key] - op['vss0']:.9g}\n"
                   for node, key in nodes.items())


def model_deck(title, osdi, op, fits, core, source, analysis, aux_on=True, k2_on=True,
               options=TWO_TONE_OPTIONS):
    return f"""{title}
.include {ROOT}/cells/ind_q10.spice
.include {ROOT}/model/network.spice
{network_params(op)}{model_cards(op, fits, aux_on, k2_on)}{core}
Vdd VDD 0 {{vdd}}
{source}
Rs src2 RFIN {R_SOURCE:g}
Cload RFOUT 0 150f
XDUT RFIN RFOUT VDD 0 hualna_model
{nodesets(op)}.control
pre_osdi {osdi}
option {options}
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
    """Gain at 2.44 GHz against one tone's available power, from -30 dBm until the gain is
    1 dB down and one step past, up to top_dbm, the edge of the full fit."""
    period = 1 / F1
    tstop = P1DB_SETTLE + P1DB_PERIODS * period
    steps = list(P1DB_COARSE)
    powers, gains = [], []
    while True:
        p_dbm = steps.pop(0) if steps else powers[-1] + P1DB_STEP
        if p_dbm > top_dbm + 1e-9:
            break
        k = len(powers)
        emf = emf_of(p_dbm)
        source = f"Vtone1 src 0 dc 0 sin(0 {emf:.9g} {F1:.6g} 0 0 0)\nVtone2 src2 src dc 0"
        analysis = (f"tran {STEP:g} {tstop:g} 0 {STEP:g}\n"
                    f"wrdata p1db_{k}.dat v(rfout) v(rfin)")
        ngspice(model_deck(f"hualna model compression at {p_dbm:g} dBm", osdi, op, fits,
                           core, source, analysis, options=P1DB_OPTIONS), folder, f"p1db_{k}.sp")
        path = os.path.join(folder, f"p1db_{k}.dat")
        data = meas.read_wrdata(path)
        t = meas.vector(data, "time", path)
        t1 = t[-1]
        t0 = t1 - P1DB_PERIODS * period
        out = abs(meas.tone_amplitude(t, meas.vector(data, "v(rfout)", path), F1, t0, t1))
        powers.append(p_dbm)
        gains.append(float(meas.db20(out / (emf / 2))))

        # stop one step past the 1 dB drop
        if len(gains) > 2 and gains[0] - gains[-2] >= 1.0:
            break
    if len(powers) < 2:
        raise ModelError(f"compression: the full fit ends at {top_dbm:.2f} dBm, below the "
                         "sweep's second power")
    with open(os.path.join(folder, "p1db.txt"), "w") as handle:
        handle.write("pin_dbm gain_db\n")
        handle.writelines(f"{p:g} {g:.6g}\n" for p, g in zip(powers, gains))
    return powers, gains


def compression_point(powers, gains):
    """Input power at which the gain first lies 1 dB below its value at the lowest power,
    interpolated in dB (None if it never does), and the largest gain less that value up to
    there with its power (the peak expansion, 0 dB if the gain never rises)."""
    powers, gains = np.asarray(powers, dtype=float), np.asarray(gains, dtype=float)
    if powers.size != gains.size or powers.size < 2 or np.any(np.diff(powers) <= 0):
        raise ModelError("compression_point: powers must rise and match the gains")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise ModelError("compression_point: NaN or infinite power or gain")
    drop = gains[0] - gains
    over = np.nonzero(drop >= 1.0)[0]
    end = over[0] if over.size else powers.size
    k = int(np.argmax(gains[:end]))
    peak = (float(gains[k] - gains[0]), float(powers[k]))
    if not over.size:
        return (None,) + peak
    j = over[0]
    point = float(np.interp(1.0, drop[j - 1:j + 1], powers[j - 1:j + 1]))
    return (point,) + peak


def compile_model(folder):
    osdi = os.path.join(folder, "hualna.osdi")
    run = subprocess.run(["openvaf", os.path.join(ROOT, "model", "hualna.va"), "-o", osdi],
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(osdi):
        raise ModelError(f"openvaf failed: {run.stdout[-500:]}{run.stderr[-500:]}")
    return osdi


def operating_point(folder, netlist):
    op = printed(os.path.join(folder, "fit_op.txt"))
    need = ["vg0", "vs0", "vga0", "vsa0", "vx0", "vo0", "vss0", "vdd0", "vbm0", "vba0",
            "vcasg0", "vlsa0", "im_gmb", "ia_gmb", "ic_id", "ic_gmb", "rep_id", "mir_id",
            "c_in", "c_gsx", "c_aux", "c_casg", "r_in", "r_bm", "r_ba", "r_l1", "r_l2", "r_l3",
            "r_l4", "r_ls", "r_lsa", "r_casg"]
    # Maux's charges come twice: at its bias, and with its gate at VSS for the aux-off run
    prefixes = [pre for pre, _ in GROUPS.values()] + ["iaoff"]
    need += [f"{pre}_{cap}" for pre in prefixes for cap in ("cgs", "cgd", "cgb", "cbd", "cbs")]
    missing = [k for k in need if k not in op]
    if missing:
        raise ModelError(f"fit_op.txt lacks {', '.join(missing)}")
    _, devices, _ = core_cell(netlist)
    op["n_main"] = units(devices, GROUPS["main"][1])[0]
    op["n_aux"] = units(devices, GROUPS["aux"][1])[0]
    op["n_cas"] = group(devices, GROUPS["cas"][1])[0]
    return op


def model_figures(folder, netlist, p1db=True):
    """Fits from the fit run's files in the folder, then the model's runs; the figures."""
    op = operating_point(folder, netlist)
    drive = printed(os.path.join(folder, "fit_ac.txt"))
    if "a_gain" not in drive:
        raise ModelError("fit_ac.txt lacks the gain")
    over = {dev: overlaps(os.path.join(folder, f"fit_overlap_{dev}.txt"))
            for dev in GROUPS}
    fits = fit_devices(folder, op, full=p1db)
    core = core_model(netlist, op, over)
    osdi = compile_model(folder)
    on = two_tone(folder, osdi, op, fits["tone"], core, True, "model_on")
    off = two_tone(folder, osdi, op, fits["tone"], core_model(netlist, op, over, aux_on=False),
                   False, "model_off")
    no_k2 = two_tone(folder, osdi, op, fits["tone"], core, True, "model_k2_zero", k2_on=False)
    tone = fits["tone"]
    rows = [("iip3_dbm", on["iip3_dbm"]), ("im3_dbc", on["im3_dbc"]),
            ("floor_dbc", on["floor_dbc"]), ("gain_db", on["gain_db"]),
            ("auxoff_iip3_dbm", off["iip3_dbm"]),
            ("improvement_db", on["iip3_dbm"] - off["iip3_dbm"]),
            ("k2_zero_iip3_dbm", no_k2["iip3_dbm"]),
            ("tr_gain_db", float(meas.db20(drive["a_gain"])))]
    for dev in ("main", "aux", "cas"):
        w_v, w_u = tone[f"w_{dev}"]
        f = tone[dev]
        rows += [(f"window_{dev}_mv", w_v * 1e3), (f"window_{dev}_drain_mv", w_u * 1e3),
                 (f"{dev}_k1_ms", f.k1 * 1e3), (f"{dev}_k2_ma_v2", f.k2 * 1e3),
                 (f"{dev}_k3_ma_v3", f.k3 * 1e3),
                 (f"{dev}_k21_ma_v3", f.k21 * 1e3), (f"{dev}_k12_ma_v3", f.k12 * 1e3)]
    if p1db:
        # A power sweep that the polynomial cannot follow (a bias fault drives Maux hard) is
        # reported as power_sweep_failed with its error in power_sweep.txt, and the two-tone
        # figures above still stand.
        try:
            rows += power_sweeps(folder, osdi, op, fits, core, on)
        except ModelError as err:
            with open(os.path.join(folder, "power_sweep.txt"), "w") as handle:
                handle.write(f"{err}\n")
            rows.append(("power_sweep_failed", 1.0))
    return rows


def power_sweeps(folder, osdi, op, fits, core, on):
    """IIP3 against the tones' power and the gain's compression; their figures."""
    tone = fits["tone"]
    rows = []
    # IIP3 against the tones' power, for the datasheet
    with open(os.path.join(folder, "iip3_pin.txt"), "w") as handle:
        handle.write("pin_dbm iip3_dbm im3_dbc\n")
        for pin in IIP3_POWERS:
            r = on if pin == PIN else two_tone(folder, osdi, op, fits["tone"], core, True,
                                                f"model_pin{pin:+.0f}", pin)
            handle.write(f"{pin:g} {r['iip3_dbm']:.6g} {r['im3_dbc']:.6g}\n")

    # The full polynomial holds only over its fit, so the sweep ends at the fit's edge. With
    # no 1 dB compression below it, no p1db_dbm is printed; the gain's change at the edge is.
    full = fits["full"]
    top = PIN + meas.db20(full["w_main"][0] / tone["w_main"][0]) + meas.db20(2.0)
    powers, gains = compression(folder, osdi, op, full, core, top)
    point, peak, peak_at = compression_point(powers, gains)
    if point is not None:
        rows.append(("p1db_dbm", point))
    rows += [("expansion_db", peak), ("expansion_at_dbm", peak_at), ("p1db_fit_dbm", top),
             ("gain_change_db", gains[-1] - gains[0])]
    for dev in ("main", "aux", "cas"):
        w_v, w_u = full[f"w_{dev}"]
        rows += [(f"full_{dev}_mv", w_v * 1e3), (f"full_{dev}_drain_mv", w_u * 1e3),
                 (f"full_{dev}_rms_ua", full[f"rms_{dev}"] * 1e6)]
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
        # A mismatch sample (SIGNOFF_SEED set) serves the IIP3 rows only, so it skips the
        # full sweeps and the power sweeps.
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        deck = FIT_DECK.format(header=header, netlist=netlist,
                               full="" if sample else FULL_SWITCH)
        ngspice(deck, folder, "fit.sp")
        print("model: fits and the model's runs", file=sys.stderr)
        rows = model_figures(folder, netlist, p1db=not sample)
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
