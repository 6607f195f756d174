#!/usr/bin/env python3
"""Write the four clamp CDLs from the size tables below (python3 stdlib only).

The CDL files in cells/<cell>/<cell>.cdl are the single source for simulation (bench.py
converts them); this script only exists so the sizing sweeps and the final files come from
one table.  Run: python3 cells/clamp_sim/gen_cdl.py  (writes the four cells/<cell>/<cell>.cdl).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.abspath(os.path.join(HERE, ".."))

# ---- chosen sizes (um) -------------------------------------------------------------------
CC = {
    "lv": dict(rail="vdd", gnd="vss", n="sg13_lv_nmos", p="sg13_lv_pmos",
               cw=2.4, cl=2.4,              # cap_cmim detector cap (kit minimum)
               dw=1.0, dl=2.0,              # each diode-connected cascode NMOS
               sw=3.0, sl=0.13,             # switch NMOS (gate = A)
               puw=0.3, pul=6.0,            # pull-up PMOS (gate tied to gnd)
               ipw=60.0, ipl=0.13, inw=10.0, inl=0.13,   # inverter
               mw=2000.0, ml=0.13),         # main clamp
    "hv": dict(rail="iovdd", gnd="iovss", n="sg13_hv_nmos", p="sg13_hv_pmos",
               cw=2.4, cl=2.4,
               dw=2.0, dl=2.0,
               sw=1.0, sl=0.45,
               puw=3.0, pul=1.0,            # NOT converged: see RESULTS.md (hv trade-off)
               ipw=100.0, ipl=0.4, inw=10.0, inl=0.45,
               mw=2000.0, ml=0.45),
}
RC = {
    "lv": dict(rail="vdd", gnd="vss", n="sg13_lv_nmos", p="sg13_lv_pmos",
               rw=0.5, rl=200.0,            # rppd (one straight body; layout may meander)
               cw=40.0, cl=40.0,            # cap_cmim
               i1p=2.0, i1n=1.0, i2p=8.0, i2n=4.0, i3p=60.0, i3n=10.0, il=0.13,
               mw=2000.0, ml=0.13),
    "hv": dict(rail="iovdd", gnd="iovss", n="sg13_hv_nmos", p="sg13_hv_pmos",
               rw=0.5, rl=200.0,
               cw=40.0, cl=40.0,
               i1p=2.0, i1n=1.0, i2p=8.0, i2n=4.0, i3p=100.0, i3n=10.0, il=0.45,
               mw=2000.0, ml=0.45),
}


def f(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")


def cc_cdl(name, s):
    r, g, n, p = s["rail"], s["gnd"], s["n"], s["p"]
    pl = max(s["ipl"], 0.4) if "hv" in p else s["ipl"]
    return "\n".join([
        "* %s: capacitance-coupled power-rail ESD clamp (%s to %s)" % (name, r, g),
        "* detector: C0 couples %s onto node a; MD1/MD2 diode-connected cascode discharge a;" % r,
        "* MS pulls b low while a is high; MPU is the weak pull-up of b; MIP/MIN invert b onto gate.",
        ".SUBCKT %s %s %s" % (name, r, g),
        "C0 %s a cap_cmim w=%su l=%su" % (r, f(s["cw"]), f(s["cl"])),
        "MD1 a a d1 sub! %s W=%su L=%su" % (n, f(s["dw"]), f(s["dl"])),
        "MD2 d1 d1 %s sub! %s W=%su L=%su" % (g, n, f(s["dw"]), f(s["dl"])),
        "MS b a %s sub! %s W=%su L=%su" % (g, n, f(s["sw"]), f(s["sl"])),
        "MPU b %s %s %s %s W=%su L=%su" % (g, r, r, p, f(s["puw"]), f(s["pul"])),
        "MIP gate b %s %s %s W=%su L=%su" % (r, r, p, f(s["ipw"]), f(pl)),
        "MIN gate b %s sub! %s W=%su L=%su" % (g, n, f(s["inw"]), f(s["inl"])),
        "MCL %s gate %s sub! %s W=%su L=%su" % (r, g, n, f(s["mw"]), f(s["ml"])),
        ".ENDS %s" % name,
    ]) + "\n"


def rc_cdl(name, s):
    r, g, n, p = s["rail"], s["gnd"], s["n"], s["p"]
    il = s["il"]
    pl = max(il, 0.4) if "hv" in p else il
    return "\n".join([
        "* %s: RC-triggered power-rail ESD clamp (%s to %s)" % (name, r, g),
        "* detector: R0 (rppd) from %s to x, C0 (cap_cmim) from x to %s; 3 inverters to gate." % (r, g),
        ".SUBCKT %s %s %s" % (name, r, g),
        "R0 %s x sub! rppd w=%su l=%su" % (r, f(s["rw"]), f(s["rl"])),
        "C0 x %s cap_cmim w=%su l=%su" % (g, f(s["cw"]), f(s["cl"])),
        "MP1 y1 x %s %s %s W=%su L=%su" % (r, r, p, f(s["i1p"]), f(pl)),
        "MN1 y1 x %s sub! %s W=%su L=%su" % (g, n, f(s["i1n"]), f(il)),
        "MP2 y2 y1 %s %s %s W=%su L=%su" % (r, r, p, f(s["i2p"]), f(pl)),
        "MN2 y2 y1 %s sub! %s W=%su L=%su" % (g, n, f(s["i2n"]), f(il)),
        "MP3 gate y2 %s %s %s W=%su L=%su" % (r, r, p, f(s["i3p"]), f(pl)),
        "MN3 gate y2 %s sub! %s W=%su L=%su" % (g, n, f(s["i3n"]), f(il)),
        "MCL %s gate %s sub! %s W=%su L=%su" % (r, g, n, f(s["mw"]), f(s["ml"])),
        ".ENDS %s" % name,
    ]) + "\n"


def write_all(cc=CC, rc=RC, outdir=CELLS):
    paths = []
    for dom in ("lv", "hv"):
        for kind, tab, fn in (("cc", cc, cc_cdl), ("rc", rc, rc_cdl)):
            name = "linkpad_clamp_%s_%s" % (kind, dom)
            d = os.path.join(outdir, name)
            os.makedirs(d, exist_ok=True)
            pth = os.path.join(d, name + ".cdl")
            with open(pth, "w") as fh:
                fh.write(fn(name, tab[dom]))
            paths.append(pth)
    return paths


if __name__ == "__main__":
    # Default: write into build/clamp_sim/gen_cdl (the cells/ CDLs are now maintained by the
    # layout flow, with taps and pass-through ports; never overwrite them by accident).
    dest = os.path.join(CELLS, "..", "build", "clamp_sim", "gen_cdl")
    if "--write-cells" in sys.argv:
        dest = CELLS
    for p_ in write_all(outdir=os.path.abspath(dest)):
        print(p_)
    sys.exit(0)
