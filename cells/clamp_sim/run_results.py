#!/usr/bin/env python3
"""Run bench.py on the four linkpad clamp CDLs and the kit's two clamp pads, at tt and ss, and
print the markdown result tables used in RESULTS.md (JSON per run in build/clamp_sim/)."""
import concurrent.futures as cf
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.abspath(os.path.join(HERE, ".."))
BUILD = os.path.abspath(os.path.join(HERE, "..", "..", "build", "clamp_sim"))

RUNS = [
    ("linkpad_clamp_cc_lv", "lv", None),
    ("linkpad_clamp_rc_lv", "lv", None),
    ("kit sg13g2_IOPadVdd", "lv", "vdd"),
    ("linkpad_clamp_cc_hv", "hv", None),
    ("linkpad_clamp_rc_hv", "hv", None),
    ("kit sg13g2_IOPadIOVdd", "hv", "iovdd"),
]


def run(name, dom, kit):
    js = os.path.join(BUILD, "res_%s.json" % (kit or name))
    cmd = [sys.executable, os.path.join(HERE, "bench.py"), "--domain", dom, "--json", js]
    if kit:
        cmd += ["--kit", kit]
    else:
        cmd += [os.path.join(CELLS, name, name + ".cdl"), "--cell", name]
    if "--reuse" not in sys.argv or not os.path.exists(js):
        subprocess.run(cmd, check=True, stdout=subprocess.DEVNULL)
    return json.load(open(js))


def fmt_t(r):
    if "error" in r:
        return "ERR"
    s = "%.0f" % r["t_return_after_ramp_ns"]
    if not r["returned"]:
        s = ">%s (I=%.3g A at end)" % (s, r["i_end"])
    return s


def main():
    os.makedirs(BUILD, exist_ok=True)
    with cf.ThreadPoolExecutor(max_workers=3) as ex:
        futs = [(n, d, ex.submit(run, n, d, k)) for n, d, k in RUNS]
        res = [(n, d, f.result()) for n, d, f in futs]
    print("| cell | corner | Vth V | ESD on-time ns | Vrail max V (1 us) | Vrail max 0.5-1 us V |"
          " 1.33 A Vmax / V@150ns | leak 27C | leak 125C |")
    print("|---|---|---|---|---|---|---|---|---|")
    for n, d, r in res:
        for c, x in r["corners"].items():
            e = x["esd"]
            i = x["iforce"]
            itxt = ("ngspice abort" if "error" in i else
                    "%.2f / %.2f" % (i["vclamp_max"], i["vclamp_end"]))
            print("| %s | %s | %.3f | %.0f%s | %.2f | %.2f | %s | %.3g A | %.3g A |" % (
                n, c, x["vth"], e["ontime_ns"], (" (" + e["ontime_note"] + ")")
                if e["ontime_note"] else "", e["vrail_max"], e["vrail_late_max"],
                itxt, x["leak27"], x["leak125"]))
    print()
    print("| cell | corner | ramp | gate max V | triggers | peak I A | back to 2x leak after ramp end ns |")
    print("|---|---|---|---|---|---|---|")
    for n, d, r in res:
        for c, x in r["corners"].items():
            for key, lab in (("ramp2e-09", "2 ns"), ("ramp1e-07", "100 ns"),
                             ("ramp1e-06", "1 us")):
                q = x[key]
                if "error" in q:
                    print("| %s | %s | %s | ERROR %s |" % (n, c, lab, q["error"]))
                    continue
                print("| %s | %s | %s | %.3f | %s | %.3g | %s |" % (
                    n, c, lab, q["vgate_max"], "yes" if q["trigger"] else "no", q["ipeak"],
                    fmt_t(q)))


if __name__ == "__main__":
    main()
