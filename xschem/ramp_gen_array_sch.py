#!/usr/bin/env python3
"""Types out ramp_gen_array.sch and ramp_gen_array.sym from the device table below."""
import os
import sys

from sch_table import fmt, write

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))

# design values
N_BRANCH = 8                 # branch 1 always to RAMP_INT or the dump, 2-8 only in x8
N_DIODE = 2                  # diode units: IB_RAMP = 2 x the x1 current
RU_L = 54.0                  # degeneration, um of 1.41 um poly: 12.6 kohm, 0.76 V at 60 uA
M1_W, M1_L = 160.0, 2.0     # mirror unit: wide for gm R of about 5, which cuts its 1/f
M2_W, M2_L = 40.0, 0.5       # cascode
SW_W, SW_L = 20.0, 0.5       # steering switch
RLS_L = 11.0                 # level shift, um of 1.41 um poly
CUT_W = 20.0                 # bias pin cut
MR_W, MR_NF = 200.0, 10      # reset switch
CI_W, CI_L, CI_MF = 27.1, 27.1, 522

PORTS = ["VDDH", "VDDA", "VSSA", "IB_RAMP", "X8", "RAMP_EN", "RAMP_RST", "SLEEP", "SLEEP_B", "RAMP_INT"]
PORT_DIR = {"VDDH": "inout", "VDDA": "inout", "VSSA": "inout", "IB_RAMP": "inout", "X8": "in",
            "RAMP_EN": "in", "RAMP_RST": "in", "SLEEP": "in", "SLEEP_B": "in", "RAMP_INT": "out"}

SYM = {
    "nfet": ("sky130_fd_pr/nfet_01v8.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pfet": ("sky130_fd_pr/pfet_01v8.sym", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "nfeth": ("sky130_fd_pr/nfet_g5v0d10v5.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pfeth": ("sky130_fd_pr/pfet_g5v0d10v5.sym", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "res": ("sky130_fd_pr/res_high_po_1p41.sym", {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "mim": ("sky130_fd_pr/cap_mim_m3_1.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "capw": ("capa.sym", {"p": (0, -30), "m": (0, 30)}),
}
MODEL = {"nfet": "nfet_01v8", "pfet": "pfet_01v8", "nfeth": "nfet_g5v0d10v5", "pfeth": "pfet_g5v0d10v5"}

devices = []   # (kind, name, params, pins, reason)


def mos(kind, name, d, g, s, b, w, l, reason, nf=1):
    devices.append((kind, name, dict(W=w, L=l, nf=nf), dict(D=d, G=g, S=s, B=b), reason))


def res(name, p, m, l, reason):
    devices.append(("res", name, dict(L=l), dict(P=p, M=m, B="VSSA"), reason))


def wire(net, value):
    devices.append(("capw", "Cw_" + net, dict(value=value), dict(p=net, m="VSSA"), "estimated wire load"))


# VDDA inputs: complements of the single-ended controls
for sig, pin in (("EN", "RAMP_EN"), ("RST", "RAMP_RST"), ("X8", "X8")):
    mos("pfet", "MI%sP" % sig, sig + "_B", pin, "VDDA", "VDDA", 0.42, 1.0, "input inverter, long for low leakage at ff_hot")
    mos("nfet", "MI%sN" % sig, sig + "_B", pin, "VSSA", "VSSA", 0.42, 1.0, "input inverter, long for low leakage at ff_hot")

# level shifters to VDDH, no static current in either state
for sig, pin, pinb in (("EN", "RAMP_EN", "EN_B"), ("RST", "RAMP_RST", "RST_B"), ("X8", "X8", "X8_B"),
                       ("SL", "SLEEP", "SLEEP_B")):
    mos("nfeth", "ML%sA" % sig, sig + "B_H", pin, "VSSA", "VSSA", 4.0, 0.5,
        "pulls down against the cross-coupled pfet, 1.62 V of gate at ss_cold")
    mos("nfeth", "ML%sB" % sig, sig + "_H", pinb, "VSSA", "VSSA", 4.0, 0.5,
        "pulls down against the cross-coupled pfet, 1.62 V of gate at ss_cold")
    mos("pfeth", "ML%sC" % sig, sig + "B_H", sig + "_H", "VDDH", "VDDH", 0.5, 1.0, "cross-coupled, weak and long")
    mos("pfeth", "ML%sD" % sig, sig + "_H", sig + "B_H", "VDDH", "VDDH", 0.5, 1.0, "cross-coupled, weak and long")

# steering gates on VDDH: R?G low sends a branch to RAMP_INT, D?G low to the dump
for grp, b in (("1", "VDDH"), ("8", "X8_H")):
    why = "tied input, same delay as the x8 gate" if grp == "1" else "x8 branches only with RAMP_EN and X8"
    mos("pfeth", "MG%sA" % grp, "R%sG" % grp, "EN_H", "VDDH", "VDDH", 2.0, 0.5, "nand, " + why)
    mos("pfeth", "MG%sB" % grp, "R%sG" % grp, b, "VDDH", "VDDH", 2.0, 0.5, "nand, " + why)
    mos("nfeth", "MG%sC" % grp, "R%sG" % grp, "EN_H", "NG%s" % grp, "VSSA", 2.0, 0.5, "nand, " + why)
    mos("nfeth", "MG%sD" % grp, "NG%s" % grp, b, "VSSA", "VSSA", 2.0, 0.5, "nand, " + why)
    mos("pfeth", "MG%sE" % grp, "D%sG" % grp, "R%sG" % grp, "VDDH", "VDDH", 2.0, 0.5, "dump switch gate")
    mos("nfeth", "MG%sF" % grp, "D%sG" % grp, "R%sG" % grp, "VSSA", "VSSA", 1.0, 0.5, "dump switch gate")

# reset switch driver on VDDH
mos("pfeth", "MRD1P", "RG_B", "RST_H", "VDDH", "VDDH", 4.0, 0.5, "reset driver, first stage")
mos("nfeth", "MRD1N", "RG_B", "RST_H", "VSSA", "VSSA", 2.0, 0.5, "reset driver, first stage")
mos("pfeth", "MRD2P", "RG", "RG_B", "VDDH", "VDDH", 24.0, 0.5, "reset driver, drives about 0.6 pF of gate", nf=4)
mos("nfeth", "MRD2N", "RG", "RG_B", "VSSA", "VSSA", 12.0, 0.5, "reset driver, drives about 0.6 pF of gate", nf=2)

# reference: degenerated diode units, replica switch, replica cascode, level shift, bias pin cut
for k in range(1, N_DIODE + 1):
    res("RD%d" % k, "VDDH", "SD%d" % k, RU_L, "degeneration unit, equal to a branch's")
    mos("pfeth", "MDU%d" % k, "XD", "D", "SD%d" % k, "SD%d" % k, M1_W, M1_L,
        "diode unit %d of %d, equal to a branch's mirror device, body on source" % (k, N_DIODE))
mos("pfeth", "MDS", "XDR", "SL_H", "XD", "VDDH", N_DIODE * SW_W, SW_L,
    "replica of the steering switch at %dx the current, off in sleep" % N_DIODE)
mos("pfeth", "MD2", "D", "G2", "XDR", "XDR", N_DIODE * M2_W, M2_L,
    "cascode replica at %dx the current, body on source" % N_DIODE)
res("RLS", "D", "G2", RLS_L, "level shift: mirror Vsd 0.36 V against Vdsat 0.16 V at ss_cold, IB_RAMP pin 0.59 V")
mos("nfeth", "MC1", "G2", "SLB_H", "CUT", "VSSA", CUT_W, 0.5, "bias pin cut, first of two stacked")
mos("nfeth", "MC2", "CUT", "SLB_H", "IB_RAMP", "VSSA", CUT_W, 0.5, "bias pin cut, second of two stacked")

# sleep pull-ups
mos("pfeth", "MPD", "D", "SLB_H", "VDDH", "VDDH", 1.0, 0.5, "mirror gate to VDDH in sleep")
mos("pfeth", "MPG", "G2", "SLB_H", "VDDH", "VDDH", 1.0, 0.5, "cascode gate to VDDH in sleep")
mos("pfeth", "MPX", "G2X", "SLB_H", "VDDH", "VDDH", 1.0, 0.5, "x8 cascode gate to VDDH in sleep")

# x8 ramp-side cascode gate: G2 in x8, VDDH in x1, so idle branches leak nothing into RAMP_INT
mos("nfeth", "MXN", "G2", "X8_H", "G2X", "VSSA", 4.0, 0.5, "passes the cascode gate in x8")
mos("pfeth", "MXP", "G2X", "X8_H", "VDDH", "VDDH", 1.0, 0.5, "holds the x8 ramp cascodes off in x1")

# eight equal branches, always running; each steered at the cascode source
for k in range(1, N_BRANCH + 1):
    grp = "1" if k == 1 else "8"
    gc = "G2" if k == 1 else "G2X"
    s, xo, xr, xu = "S%d" % k, "XO%d" % k, "XR%d" % k, "XU%d" % k
    res("RU%d" % k, "VDDH", s, RU_L, "0.76 V at 60 uA: white noise near 4kT/R, 1/f of M1 cut by (1+gm R)^2")
    mos("pfeth", "M1_%d" % k, xo, "D", s, s, M1_W, M1_L, "mirror unit, body on source, equal to a diode unit")
    mos("pfeth", "MSR%d" % k, xr, "R%sG" % grp, xo, "VDDH", SW_W, SW_L, "steers to RAMP_INT, behind the cascode")
    mos("pfeth", "MSD%d" % k, xu, "D%sG" % grp, xo, "VDDH", SW_W, SW_L, "steers to the dump, source never stops")
    mos("pfeth", "M2R%d" % k, "RAMP_INT", gc, xr, xr, M2_W, M2_L, "cascode to RAMP_INT, body on source")
    mos("pfeth", "M2D%d" % k, "VSSA", "G2", xu, xu, M2_W, M2_L, "cascode to the dump, equal to the RAMP_INT side")

# reset and integrating capacitor
mos("nfeth", "MR", "RAMP_INT", "RG", "VSSA", "VSSA", MR_W, 0.5,
    "11 to 13 ohm with a VDDH gate: tau under 10 ns, a 100 mV pre-ramp settles to 30 uV in 80 ns", nf=MR_NF)
devices.append(("mim", "CI", dict(W=CI_W, L=CI_L, MF=CI_MF), dict(c0="RAMP_INT", c1="VSSA"),
                "C_int, 522 units: 776 pF, trimmed for 78.1 mV/us at tt with the 1 pF buffer load"))

# estimated wire loads
for net, v in [("D", "50f"), ("G2", "50f"), ("G2X", "30f"), ("XD", "5f"), ("XDR", "5f"), ("CUT", "2f"),
               ("R1G", "10f"), ("D1G", "10f"), ("R8G", "50f"), ("D8G", "50f"), ("RG", "50f")]:
    wire(net, v)
for k in range(1, N_BRANCH + 1):
    for n in ("XO%d", "XR%d", "XU%d"):
        wire(n % k, "5f")
wire("RAMP_INT", "2p")


def mos_attrs(kind, name, par):
    w, l, nf = par["W"], par["L"], par["nf"]
    wf = w / nf
    # drain and source areas of nf fingers, 0.29 um diffusion
    nd, ns = (nf + 1) // 2, (nf + 2) // 2
    return ("name=%s\nW=%s\nL=%s\nnf=%d\nmult=1\nad=%s\nas=%s\npd=%s\nps=%s\nnrd=%s\nnrs=%s\nsa=0 sb=0 sd=0\n"
            "model=%s\nspiceprefix=X" % (
                name, fmt(w), fmt(l), nf, fmt(round(nd * wf * 0.29, 4)), fmt(round(ns * wf * 0.29, 4)),
                fmt(round(2 * nd * (wf + 0.29), 4)), fmt(round(2 * ns * (wf + 0.29), 4)),
                fmt(round(0.29 / w, 4)), fmt(round(0.29 / w, 4)), MODEL[kind]))


def attrs(kind, name, par):
    if kind == "res":
        return "name=%s\nL=%s\nmodel=res_high_po_1p41\nspiceprefix=X\nmult=1" % (name, fmt(float(par["L"])))
    return mos_attrs(kind, name, par)


# symbol: controls on the left, RAMP_INT on the right, supplies top and bottom
POS = {"VDDH": (-40, -140, 0), "VDDA": (40, -140, 0), "VSSA": (0, 140, 0), "IB_RAMP": (-140, -80, 1),
       "X8": (-140, -40, 1), "RAMP_EN": (-140, 0, 1), "RAMP_RST": (-140, 40, 1), "SLEEP": (-140, 80, 1),
       "SLEEP_B": (-140, 100, 1), "RAMP_INT": (140, 0, 2)}

write(OUT, "ramp_gen_array", "ramp_gen_array_sch.py", PORTS, PORT_DIR, devices, SYM, attrs, POS)
