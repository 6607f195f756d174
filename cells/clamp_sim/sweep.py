#!/usr/bin/env python3
"""Sizing sweeps for the clamp detectors (writes temporary CDLs under build/clamp_sim/sweep).

Usage: python3 cells/clamp_sim/sweep.py cc_lv|cc_hv|rc_lv|rc_hv  key=v1,v2,... [key=...]
Each point runs the esd bench and the 1 us / 2 ns power-on ramps at tt and ss and prints one
table row (markdown).  Keys are those of gen_cdl.CC / gen_cdl.RC.
"""
import concurrent.futures as cf
import copy
import itertools
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import bench  # noqa: E402
import gen_cdl  # noqa: E402


def point(kind, dom, sizes, tag, vths):
    build = os.path.join(bench.DEFAULT_BUILD, "sweep")
    os.makedirs(build, exist_ok=True)
    name = "linkpad_clamp_%s_%s" % (kind, dom)
    fn = gen_cdl.cc_cdl if kind == "cc" else gen_cdl.rc_cdl
    text = bench.cdl_to_spice(fn(name, sizes))
    dut = bench.Dut(text, name, "gate")
    row = {}
    for c in ("tt", "ss"):
        t = "%s_%s" % (tag, c)
        il = bench.bench_leak(dut, dom, c, build, t, 27)
        row[c] = {
            "esd": bench.bench_esd(dut, dom, c, vths[c], build, t),
            "r2n": bench.bench_ramp(dut, dom, c, vths[c], il, 2e-9, build, t),
            "r1u": bench.bench_ramp(dut, dom, c, vths[c], il, 1e-6, build, t),
            "leak": il,
        }
    return row


def main():
    kd = sys.argv[1]
    kind, dom = kd.split("_")
    base = (gen_cdl.CC if kind == "cc" else gen_cdl.RC)[dom]
    axes = []
    for a in sys.argv[2:]:
        k, v = a.split("=")
        axes.append((k, [float(x) for x in v.split(",")]))
    model = base["n"]
    vths = {c: bench.threshold(model, base["ml"] * 1e-6, c, bench.DEFAULT_BUILD)
            for c in ("tt", "ss")}
    pts = []
    for combo in itertools.product(*[v for _, v in axes]):
        s = copy.deepcopy(base)
        for (k, _), v in zip(axes, combo):
            s[k] = v
        tag = kd + "_" + "_".join("%s%g" % (k, v) for (k, _), v in zip(axes, combo))
        pts.append((combo, s, tag.replace(".", "p")))
    keys = [k for k, _ in axes]
    print("| " + " | ".join(keys) + " | on tt ns | on ss ns | Vg 1us-ramp tt/ss (Vth %.2f/%.2f) |"
          " ret 2ns tt/ss ns | leak tt nA |" % (vths["tt"], vths["ss"]))
    print("|" + "---|" * (len(keys) + 5))
    with cf.ThreadPoolExecutor(max_workers=4) as ex:
        futs = [(combo, ex.submit(point, kind, dom, s, tag, vths)) for combo, s, tag in pts]
        for combo, f in futs:
            try:
                r = f.result()
            except Exception as e:
                print("| " + " | ".join("%g" % v for v in combo) + " | ERROR %s |" % e)
                continue
            print("| " + " | ".join("%g" % v for v in combo) +
                  " | %.0f | %.0f | %.3f / %.3f | %.0f / %.0f | %.1f |" % (
                      r["tt"]["esd"]["ontime_ns"], r["ss"]["esd"]["ontime_ns"],
                      r["tt"]["r1u"]["vgate_max"], r["ss"]["r1u"]["vgate_max"],
                      r["tt"]["r2n"]["t_return_after_ramp_ns"],
                      r["ss"]["r2n"]["t_return_after_ramp_ns"], r["tt"]["leak"] * 1e9),
                  flush=True)


if __name__ == "__main__":
    main()
