#!/usr/bin/env python3
"""Types out ramp_gen.sch and ramp_gen.sym from the device table below."""
import os
import sys

from sch_table import fmt, write

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))

# design values
N_REF = 16                   # reference division, IB_RAMP = N_REF x 0.5 uA
M1_W, M1_L = 1.2, 8.0        # mirror unit
OUT_PARALLEL = 2             # branch 1: this many devices of this many times the unit's L, in parallel
M2_W, M2_L = 2.0, 0.3        # cascode
SW_W, SW_L = 1.0, 0.15       # steering switch
CUT_W = 2.0                  # bias pin cut
R_LS = 0.5                   # level shift, um of 0.35 um poly
R_F = 25                     # gate filter, um
CI_W, CI_L, CI_MF = 27.1, 27.1, 4

PORTS = ["VDDA", "VSSA", "IB_RAMP", "X8", "RAMP_EN", "RAMP_RST", "SLEEP", "SLEEP_B", "RAMP"]
PORT_DIR = {"VDDA": "inout", "VSSA": "inout", "IB_RAMP": "inout", "X8": "in", "RAMP_EN": "in",
            "RAMP_RST": "in", "SLEEP": "in", "SLEEP_B": "in", "RAMP": "out"}

SYM = {
    "nfet": ("sky130_fd_pr/nfet_01v8.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pfet": ("sky130_fd_pr/pfet_01v8.sym", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "res": ("sky130_fd_pr/res_high_po_0p35.sym", {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "mim": ("sky130_fd_pr/cap_mim_m3_1.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "capw": ("capa.sym", {"p": (0, -30), "m": (0, 30)}),
}

devices = []   # (kind, name, params, pins, reason)


def mos(kind, name, d, g, s, b, w, l, reason):
    devices.append((kind, name, dict(W=w, L=l), dict(D=d, G=g, S=s, B=b), reason))


def res(name, p, m, l, reason):
    devices.append(("res", name, dict(L=l), dict(P=p, M=m, B="VSSA"), reason))


def wire(net, value):
    devices.append(("capw", "Cw_" + net, dict(value=value), dict(p=net, m="VSSA"), "estimated wire load"))


# RAMP_EN complement
mos("pfet", "MIE1", "EN_PM", "RAMP_EN", "VDDA", "VDDA", 0.42, 0.3, "stacked, two off devices in either state")
mos("pfet", "MIE2", "EN_B", "RAMP_EN", "EN_PM", "VDDA", 0.42, 0.3, "stacked, two off devices in either state")
mos("nfet", "MIE3", "EN_B", "RAMP_EN", "EN_NM", "VSSA", 0.42, 0.3, "stacked, two off devices in either state")
mos("nfet", "MIE4", "EN_NM", "RAMP_EN", "VSSA", "VSSA", 0.42, 0.3, "stacked, two off devices in either state")

# reference: diode, replica switch, cascode, level shift, bias pin cut
for k in range(1, N_REF + 1):
    mos("pfet", "MD1_%d" % k, "XD", "D", "VDDA", "VDDA", M1_W, M1_L,
        "diode unit %d of %d: divides IB_RAMP and its noise by %d, equal to the mirror unit" % (k, N_REF, N_REF))
mos("pfet", "MDS", "XDR", "SLEEP", "XD", "VDDA", N_REF * SW_W, SW_L,
    "replica of the branch switch drop at %dx the current, off in sleep" % N_REF)
mos("pfet", "MD2", "D", "G2", "XDR", "XDR", N_REF * M2_W, M2_L,
    "cascode replica at %dx the current, body on source, wide for low Vgs" % N_REF)
res("RLS", "D", "G2", R_LS, "1.7 kohm level shift, 13 mV at 8 uA, small so the IB_RAMP pin stays at 0.22 V at ss_cold")
mos("nfet", "MC1", "G2", "SLEEP_B", "CUT", "VSSA", CUT_W, 0.15, "bias pin cut, first of two stacked, W 2 for a small drop at 8 uA")
mos("nfet", "MC2", "CUT", "SLEEP_B", "IB_RAMP", "VSSA", CUT_W, 0.15, "bias pin cut, second of two stacked, W 2 for a small drop at 8 uA")
res("RF", "D", "DF", R_F, "25 kohm gate filter, short for wake-up of the eight long output units")

# sleep pull-ups on the PMOS gates
mos("pfet", "MPD", "D", "SLEEP_B", "VDDA", "VDDA", 0.42, 0.15, "pulls the diode gate to VDDA in sleep")
mos("pfet", "MPF", "DF", "SLEEP_B", "VDDA", "VDDA", 0.42, 0.15, "pulls the mirror gate to VDDA in sleep")
mos("pfet", "MPF8", "DF8", "SLEEP_B", "VDDA", "VDDA", 0.42, 0.15, "pulls the x8 mirror gate to VDDA in sleep")
mos("pfet", "MPG", "G2", "SLEEP_B", "VDDA", "VDDA", 0.42, 0.15, "pulls the cascode gate to VDDA in sleep")

# x8 gate select for the seven extra branches
mos("nfet", "MXN", "DF", "X8", "DF8", "VSSA", 1.5, 0.15, "passes the mirror gate in x8, no DC current")
mos("pfet", "MXP", "DF8", "X8", "VDDA", "VDDA", 0.42, 0.15, "holds the extra mirror gates off in x1")
mos("nfet", "MXN2", "G2", "X8", "G2X", "VSSA", 1.5, 0.15, "passes the cascode gate in x8, no DC current")
mos("pfet", "MXP2", "G2X", "X8", "VDDA", "VDDA", 0.42, 0.15, "holds the extra cascodes off in x1")
mos("pfet", "MPG8", "G2X", "SLEEP_B", "VDDA", "VDDA", 0.42, 0.15, "pulls the x8 cascode gate to VDDA in sleep")

# eight branches of one unit's current, each steered at the cascode source
for k in range(1, 9):
    g = "DF" if k == 1 else "DF8"
    gc = "G2" if k == 1 else "G2X"
    xo, xr, xu = "XO%d" % k, "XR%d" % k, "XU%d" % k
    if k == 1:
        # Branch 1 keeps the unit's W: one W 2.4 L 16 device gives 19% less current than a unit
        # (narrow-width threshold), two W 1.2 L 16 devices match it within 0.4% at every corner.
        for p in range(1, OUT_PARALLEL + 1):
            mos("pfet", "M1_1%s" % "AB"[p - 1], xo, g, "VDDA", "VDDA", M1_W, OUT_PARALLEL * M1_L,
                "%d of %d: together a unit's current on %dx its gate area, for 1/f noise" % (p, OUT_PARALLEL, OUT_PARALLEL ** 2))
    else:
        mos("pfet", "M1_%d" % k, xo, g, "VDDA", "VDDA", M1_W, M1_L, "mirror unit, Vov 0.31 V at tt, L 8 for low 1/f noise")
    mos("pfet", "MSR%d" % k, xr, "EN_B", xo, "VDDA", SW_W, SW_L, "steers to RAMP, behind the cascode")
    mos("pfet", "MSD%d" % k, xu, "RAMP_EN", xo, "VDDA", SW_W, SW_L, "steers to the dump, source never stops")
    mos("pfet", "M2R%d" % k, "RAMP", gc, xr, xr, M2_W, M2_L, "cascode to RAMP, body on source, W 2 keeps mirror Vds 0.35 V")
    mos("pfet", "M2D%d" % k, "VSSA", gc, xu, xu, M2_W, M2_L, "cascode to the dump, body on source, equal to the RAMP side")

# reset and integrating capacitor
mos("nfet", "MR", "RAMP", "RAMP_RST", "VSSA", "VSSA", 3.0, 0.15, "about 320 ohm at ss_cold, 6.4 pF settles in 80 ns")
devices.append(("mim", "CI", dict(W=CI_W, L=CI_L, MF=CI_MF), dict(c0="RAMP", c1="VSSA"),
                "C_int, trimmed for 78.1 mV/us at tt with the comparator load"))

# estimated wire loads
for net, v in [("D", "3f"), ("DF", "5f"), ("DF8", "5f"), ("G2", "5f"), ("G2X", "5f"), ("EN_B", "5f"), ("XD", "1f"),
               ("XDR", "1f"), ("CUT", "1f"), ("EN_PM", "0.5f"), ("EN_NM", "0.5f")]:
    wire(net, v)
for k in range(1, 9):
    for n in ("XO%d", "XR%d", "XU%d"):
        wire(n % k, "1f")
wire("RAMP", "10f")


def attrs(kind, name, par):
    if kind == "res":
        return "name=%s\nL=%s\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1" % (name, fmt(float(par["L"])))
    w, l = par["W"], par["L"]
    return ("name=%s\nW=%s\nL=%s\nnf=1\nmult=1\nad=%s\nas=%s\npd=%s\nps=%s\nnrd=%s\nnrs=%s\nsa=0 sb=0 sd=0\n"
            "model=%s_01v8\nspiceprefix=X" % (
                name, fmt(w), fmt(l), fmt(round(w * 0.29, 4)), fmt(round(w * 0.29, 4)),
                fmt(round(2 * (w + 0.29), 4)), fmt(round(2 * (w + 0.29), 4)),
                fmt(round(0.29 / w, 4)), fmt(round(0.29 / w, 4)), kind))


# symbol: left side inputs, right side RAMP, supplies top and bottom
POS = {"VDDA": (0, -140, 0), "VSSA": (0, 140, 0), "IB_RAMP": (-140, -80, 1), "X8": (-140, -40, 1),
       "RAMP_EN": (-140, 0, 1), "RAMP_RST": (-140, 40, 1), "SLEEP": (-140, 80, 1), "SLEEP_B": (-140, 100, 1),
       "RAMP": (140, 0, 2)}

write(OUT, "ramp_gen", "ramp_gen_sch.py", PORTS, PORT_DIR, devices, SYM, attrs, POS)
