#!/usr/bin/env python3
"""rc_lv / rc_hv detector sizing (rppd serpentine R, NMOS gate capacitor MC), tt + ss.

Usage: python3 cells/clamp_sim/sweep_rc.py lv|hv key=v1,v2 ...
Keys: rn (rppd segments, odd), rl (segment length um, w=0.5), cw, cl, cnf (MC finger w, L, nf).
Writes nothing into cells/; the CDL text comes from rc_cdl() (also used for the cell CDLs).
"""
import concurrent.futures as cf
import copy
import itertools
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import bench  # noqa: E402
from sweep_cchv import bench_soft  # noqa: E402

BASE = {
    "lv": dict(rail="vdd", gnd="vss", n="sg13_lv_nmos", p="sg13_lv_pmos", rn=19, rl=10.5,
               cw=10.0, cl=5.0, cnf=2, il=0.13, pl=0.13,
               inv=[(1.0, 1, 2.0, 1), (2.0, 2, 4.0, 2), (5.0, 2, 7.5, 8)],
               mw=2040.0, ml=0.13, mnf=204),
    "hv": dict(rail="iovdd", gnd="iovss", n="sg13_hv_nmos", p="sg13_hv_pmos", rn=19, rl=10.5,
               cw=10.0, cl=10.0, cnf=2, il=0.45, pl=0.4,
               inv=[(1.0, 1, 2.0, 1), (2.0, 2, 4.0, 2), (5.0, 2, 10.0, 10)],
               mw=1600.0, ml=0.45, mnf=160),
}


def f(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")


def ng(nf):
    return " ng=%d" % nf if nf > 1 else ""


def rc_cdl(name, s, ports=None, taps=""):
    r, g, n, p = s["rail"], s["gnd"], s["n"], s["p"]
    rn = int(s["rn"])
    L = [".SUBCKT %s %s" % (name, ports or "%s %s" % (r, g))]
    nodes = [r] + ["r%d" % i for i in range(1, rn)] + ["x"]
    for i in range(rn):
        L.append("R%d %s %s sub! rppd w=0.5u l=%su" % (i, nodes[i], nodes[i + 1], f(s["rl"])))
    L.append("MC %s x %s sub! %s W=%su L=%su%s" % (g, g, n, f(s["cw"] * s["cnf"]), f(s["cl"]),
                                                  ng(int(s["cnf"]))))
    ins = ["x", "y1", "y2", "gate"]
    for i, (nw, nnf, pw, pnf) in enumerate(s["inv"]):
        a, b = ins[i], ins[i + 1]
        L.append("MN%d %s %s %s sub! %s W=%su L=%su%s" % (i + 1, b, a, g, n, f(nw * nnf),
                                                         f(s["il"]), ng(nnf)))
        L.append("MP%d %s %s %s nw_p%d %s W=%su L=%su%s" % (i + 1, b, a, r, i + 1, p,
                                                           f(pw * pnf), f(s["pl"]), ng(pnf)))
    L.append("MCL %s gate %s sub! %s W=%su L=%su ng=%d" % (r, g, n, f(s["mw"]), f(s["ml"]),
                                                           s["mnf"]))
    L.append(taps if taps else "\n".join("RT%d %s nw_p%d ntap1 A=1p P=1u" % (i + 1, r, i + 1)
                                         for i in range(3)))
    L.append(".ENDS")
    return "\n".join(L) + "\n"


def point(dom, s, tag, vths):
    build = os.path.join(bench.DEFAULT_BUILD, "sweep_rc")
    os.makedirs(build, exist_ok=True)
    name = "dut_rc_%s" % dom
    dut = bench.Dut(bench.cdl_to_spice(rc_cdl(name, s)), name, "gate")
    row = {}
    for c in ("tt", "ss"):
        t = "%s_%s" % (tag, c)
        il = bench.bench_leak(dut, dom, c, build, t, 27)
        row[c] = {"esd": bench.bench_esd(dut, dom, c, vths[c], build, t),
                  "r2n": bench.bench_ramp(dut, dom, c, vths[c], il, 2e-9, build, t),
                  "r1u": bench.bench_ramp(dut, dom, c, vths[c], il, 1e-6, build, t),
                  "soft": bench_soft(dut, dom, c, vths[c], build, t), "leak": il}
    return row


def main():
    dom = sys.argv[1]
    base = BASE[dom]
    axes = [(a.split("=")[0], [float(x) for x in a.split("=")[1].split(",")]) for a in sys.argv[2:]]
    vths = {c: bench.threshold(base["n"], base["ml"] * 1e-6, c, bench.DEFAULT_BUILD)
            for c in ("tt", "ss")}
    keys = [k for k, _ in axes]
    print("| " + " | ".join(keys) + " | on tt | on ss | Vrail ESD tt/ss | Vg 1us tt/ss (Vth %.2f/%.2f)"
          " | soft off ns tt/ss | ret 2ns tt/ss ns | I 5us tt/ss nA | leak tt nA |" % (
              vths["tt"], vths["ss"]))
    print("|" + "---|" * (len(keys) + 8))
    pts = []
    for combo in itertools.product(*[v for _, v in axes]):
        s = copy.deepcopy(base)
        for k, v in zip(keys, combo):
            s[k] = v
        tag = ("rc" + dom + "_" + "_".join("%s%g" % kv for kv in zip(keys, combo))).replace(".", "p")
        pts.append((combo, s, tag))
    with cf.ThreadPoolExecutor(max_workers=8) as ex:
        futs = [(c, ex.submit(point, dom, s, t, vths)) for c, s, t in pts]
        for combo, fu in futs:
            try:
                r = fu.result()
            except Exception as e:
                print("| " + " | ".join("%g" % v for v in combo) + " | ERROR %s |" % e)
                continue
            T, S = r["tt"], r["ss"]
            print("| " + " | ".join("%g" % v for v in combo) +
                  " | %.0f | %.0f | %.2f / %.2f | %.3f / %.3f | %.0f / %.0f | %.0f / %.0f | %.3g / %.3g | %.2f |" % (
                      T["esd"]["ontime_ns"], S["esd"]["ontime_ns"], T["esd"]["vrail_max"],
                      S["esd"]["vrail_max"], T["r1u"]["vgate_max"], S["r1u"]["vgate_max"],
                      T["soft"]["t_off_ns"], S["soft"]["t_off_ns"],
                      T["r2n"]["t_return_after_ramp_ns"], S["r2n"]["t_return_after_ramp_ns"],
                      T["r2n"]["i_end"] * 1e9, S["r2n"]["i_end"] * 1e9, T["leak"] * 1e9),
                  flush=True)


if __name__ == "__main__":
    main()
