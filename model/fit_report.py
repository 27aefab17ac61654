#!/usr/bin/env python3
"""Fit report of Mmain and Maux"""
import argparse
import datetime
import os
import re
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import bench as model_bench  # noqa: E402
from model.fit import cubic_fit  # noqa: E402

CORNERS = [  # name, process, vdd, temp, res/cap, corner_id  (the locked corners)
    ("tt", "tt", 1.8, 27, "nom", 0), ("ss_cold", "ss", 1.62, -20, "high", 1),
    ("ss_hot", "ss", 1.62, 85, "high", 2), ("ff_cold", "ff", 1.98, -20, "low", 3),
    ("ff_hot", "ff", 1.98, 85, "low", 4)]
WINDOW = 0.080          # V, peak gate swing of two -30 dBm tones at Q_in ~2
AUX_STEPS = [-0.06, -0.04, -0.02, 0.0, 0.02, 0.04]   # V about the aux's own bias
KIT = "{pdk}/sky130A/libs.tech/combined"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(proc, rc, temp, vdd, corner_id):
    """The kit's continuous model set for one corner (process, res and cap, temperature)."""
    k = KIT.format(pdk=os.environ["PDK_ROOT"])
    rcn = RESCAP[rc]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {k}/continuous/parameters_fet_{proc}.spice",
             f".include {k}/continuous/parameters_res_{rc}.spice",
             f".include {k}/continuous/parameters_cap_{rc}.spice"]
    lines += [f".include {k}/continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {k}/corners/{proc}.spice",
              f".include {k}/corners/{proc}/specialized_cells.spice",
              f".include {k}/rescap/res_{rcn}__cap_{rcn}.spice",
              f".include {k}/rescap/res_{rcn}__cap_{rcn}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}", f".param corner_id={corner_id}"]
    return "\n".join(lines) + "\n"


OP_DECK = """fit report: operating point {corner}
{hdr}
.include cells/lna_core.spice
.include cells/lna_network.spice
.include cells/bias_beta.spice
.include cells/bias_aux.spice
.include build/logic/wake_seq_tr.spice
.include benches/fixture.spice
Vdd VDD 0 {{vdd}}
Vs src 0 dc 0 ac 1
Rs src RFIN 50
Ven EN 0 {{vdd}}
Vclk CLK 0 0
.control
set num_threads=1
op
print v(xdut.vb_main) v(xdut.vb_aux) v(xdut.xcore.x) v(xdut.s) v(xdut.sa)
ac lin 1 2.44e9 2.44e9
let a_aux = mag((v(xdut.ga) - v(xdut.sa))/v(xdut.g))
let a_main = mag((v(xdut.g) - v(xdut.s))/v(xdut.g))
print a_aux a_main
.endc
.end
"""

SWEEP_DECK = """fit report: DC sweeps {corner}
{hdr}
.options reltol=1e-7 vntol=1e-12 abstol=1e-15
* one unit of each, on its source, with its drain and bulk where the macro holds them
XMm dm gm 0 bm {main}
XMa da ga 0 ba {aux}
Vdm dm 0 {vdm}
Vbm bm 0 {vbm}
Vda da 0 {vda}
Vba ba 0 {vba}
Vgm gm 0 0.8
Vga ga 0 0.6
.control
set num_threads=1
set wr_singlescale
dc Vgm 0.40 1.20 0.002
wrdata {d}/main.dat -i(Vdm)
dc Vga 0.40 1.00 0.002
wrdata {d}/aux.dat -i(Vda)
.endc
.end
"""


def ngspice(deck_text, work, name):
    """One ngspice run in the scratch folder, set up as the model bench's."""
    try:
        return model_bench.ngspice(deck_text, work, name)
    except model_bench.ModelError as err:
        sys.exit(f"fit_report: {err}")


def operating_point(c, work):
    name, proc, vdd, temp, rc, cid = c
    out = ngspice(OP_DECK.format(corner=name, hdr=header(proc, rc, temp, vdd, cid)), work,
                  "op.sp")
    vals = {}
    for key in ("vb_main", "vb_aux", "xcore.x", "s", "sa"):
        m = re.search(r"v\(xdut\.%s\) = ([-+0-9.eE]+)" % re.escape(key), out)
        if not m:
            sys.exit(f"fit_report: no v(xdut.{key}) in the operating point at {name}")
        vals[key] = float(m.group(1))
    for key in ("a_aux", "a_main"):
        m = re.search(r"^%s = ([-+0-9.eE]+)" % key, out, re.M)
        if not m:
            sys.exit(f"fit_report: no {key} in the AC run at {name}")
        vals[key] = float(m.group(1))
    return vals


def unit_devices():
    """Unit count, and the unit's model name and sizes, of Mmain and Maux from
    cells/lna_core.spice."""
    netlist = os.path.join(ROOT, "cells", "lna_core.spice")
    try:
        _, devices, _ = model_bench.core_cell(netlist)
        out = {}
        for dev in ("main", "aux"):
            prefix = model_bench.GROUPS[dev][1]
            count = model_bench.units(devices, prefix)[0]
            # every unit matches the first, as units() checks
            line = next(devices[n] for n in devices if re.fullmatch(prefix + r"\d+", n))
            out[dev] = (count, " ".join(line.split()[5:]))
    except model_bench.ModelError as err:
        sys.exit(f"fit_report: {err}")
    return out


def sweep(c, op, unit, work):
    """Each device's drain current against its Vgs, one unit's scaled by the unit count."""
    name, proc, vdd, temp, rc, cid = c
    ngspice(SWEEP_DECK.format(corner=name, hdr=header(proc, rc, temp, vdd, cid),
                              main=unit["main"][1], aux=unit["aux"][1],
                              vdm=op["xcore.x"] - op["s"], vbm=-op["s"],
                              vda=op["xcore.x"] - op["sa"], vba=-op["sa"], d=work),
            work, "sweep.sp")
    out = {}
    for dev in ("main", "aux"):
        p = os.path.join(work, dev + ".dat")
        if not os.path.exists(p):
            sys.exit(f"fit_report: ngspice wrote no {dev}.dat at {name}")
        d = np.loadtxt(p)
        out[dev] = (d[:, 0], unit[dev][0] * d[:, 1])
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="doc/fit-report.md")
    a = ap.parse_args()
    if not os.path.exists(os.path.join(ROOT, "build/logic/wake_seq_tr.spice")):
        sys.exit("fit_report: build/logic/wake_seq_tr.spice is missing: run `make logic`")
    unit = unit_devices()
    rows_m, rows_a = [], []
    for c in CORNERS:
        print(f"fit_report: {c[0]}", file=sys.stderr)
        with tempfile.TemporaryDirectory() as work:
            op = operating_point(c, work)
            s = sweep(c, op, unit, work)
        vgs_m = op["vb_main"] - op["s"]
        v, i = s["main"]
        fm = cubic_fit(v, i, vgs_m, WINDOW)
        rows_m.append((c[0], op, vgs_m, fm))
        vgs_a = op["vb_aux"] - op["sa"]
        for dv in AUX_STEPS:
            v, i = s["aux"]
            fa = cubic_fit(v, i, vgs_a + dv, WINDOW)
            rows_a.append((c[0], vgs_a + dv, dv, fa, fm, op))
    today = datetime.date.today().isoformat()
    L = ["# Fit report: Mmain and Maux cubic coefficients", "",
         f"GENERATED by `make fit` (python3 model/fit_report.py) on {today}; do not edit by "
         "hand.", "",
         f"Least-squares cubic fits of Ids against Vgs over |Vgs - Vgs0| <= {WINDOW*1e3:.0f} mV "
         "(the two-tone gate swing), Ids = I0 + K1 v + K2 v^2 + K3 v^3, nfet_01v8 L = 0.15 um, "
         "the kit's models at each locked corner (process, res and cap, temperature). The bias "
         "of each corner is the whole macro's operating point there (the recorded trim code, "
         f"EN high): Mmain ({unit['main'][0]} units) at VB_MAIN less V(S) and Vds = V(X) - V(S), "
         f"Maux ({unit['aux'][0]} units, source on the tap SA of Ls) at VB_AUX less V(SA) and "
         "Vds = V(X) - V(SA), each with its bulk on VSS. One unit is swept and its current "
         "multiplied by the unit count. Tolerances reltol 1e-7, vntol 1e-12, abstol 1e-15 "
         "(default ones put K3 off by about 2%).", "",
         "Each device's gate swing is a fraction of the swing at the main gate G: Maux sees "
         "V(GA) - V(SA) = a_aux V(G) through the Caux divider and the tap, Mmain sees "
         "V(G) - V(S) = a_main V(G) through its source degeneration (magnitudes at 2.44 GHz "
         "from an AC run of the whole "
         "macro at the same bias). Referred to V(G), a cubic coefficient scales by a^3, so the "
         "cancellation ratio is K3_aux a_aux^3 / (-K3_main a_main^3); the ratio at each "
         "device's own gate is listed beside it.", "",
         "## Mmain at its bias", "",
         "| corner | Vgs0 (V) | Vds (V) | I0 (mA) | K1 (mS) | K2 (mA/V^2) | K3 (mA/V^3) | "
         "rms residual (uA) | a_main | a_aux |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, op, vgs, f in rows_m:
        L.append(f"| {name} | {vgs:.4f} | {op['xcore.x']:.3f} | {f.i0*1e3:.3f} | "
                 f"{f.k1*1e3:.2f} | {f.k2*1e3:.2f} | {f.k3*1e3:.1f} | {f.rms*1e6:.3f} | "
                 f"{op['a_main']:.3f} | {op['a_aux']:.3f} |")
    L += ["", "## Maux about its bias (dV = 0 is the recorded code's VB_AUX less V(SA))", "",
          "| corner | Vgs0 (V) | dV (mV) | I0 (uA) | K1 (mS) | K2 (mA/V^2) | K3 (mA/V^3) | "
          "own gates: K3_aux / -K3_main | referred to V(G) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for name, vb, dv, f, fm, op in rows_a:
        ref = f.k3 * op["a_aux"] ** 3 / (-fm.k3 * op["a_main"] ** 3)
        L.append(f"| {name} | {vb:.4f} | {dv*1e3:+.0f} | {f.i0*1e6:.1f} | {f.k1*1e3:.2f} | "
                 f"{f.k2*1e3:.2f} | {f.k3*1e3:.1f} | {f.k3/-fm.k3:.2f} | {ref:.2f} |")
    with open(a.out, "w") as fo:
        fo.write("\n".join(L) + "\n")
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
