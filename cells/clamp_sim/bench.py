#!/usr/bin/env python3
"""Measurement benches for linkpad power-rail ESD clamps (ngspice + IHP SG13G2 kit models).

The device under test is any netlist defining `.subckt <cell> <rail> <gnd>` (rail first,
ground second).  It may be a hand-written CDL (converted with cdl_to_spice) or an ngspice
netlist from extraction (passed through unchanged).  Devices may use the global net sub!.

Benches (all with the ground port at 0 V):
  esd    rail driven through 50 ohm by a pulse (3 V lv / 5 V hv), 2 ns rise, 1 us flat top:
         on-time = time the clamp gate stays above the clamp threshold, max rail voltage.
  iforce 1.33 A forced into the rail for 150 ns (2 ns edges): max and settled rail voltage.
  ramp   power-on ramps 0 -> Vnom in 2 ns, 100 ns, 1 us: peak gate voltage (trigger if above
         the threshold), peak clamp current, time until the rail current stays within 2x the
         DC leakage.
  leak   DC rail current at Vnom, 27 C and 125 C.

Threshold: constant-current method, Id = 100 nA * W/L at Vds = 0.1 V, Vbs = 0, 27 C, on a
single 10 um-wide device of the main clamp's model and L (main clamp = the largest MOS whose
drain/source are the rail and the ground port).  For extracted netlists give --vth-model
and --vth-l, or --vth directly.

Only the Python standard library is used.  Environment: PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 is set
for the ngspice child process regardless of the caller's environment.
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import shutil
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT_IHP", "/opt/pdk")
PDK = "ihp-sg13g2"
NGSPICE_DIR = os.path.join(PDK_ROOT, PDK, "libs.tech", "ngspice")
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
DEFAULT_BUILD = os.path.join(REPO, "build", "clamp_sim")

DOMAINS = {
    # nominal supply, ESD-like pulse amplitude
    "lv": {"vnom": 1.2, "vesd": 3.0},
    "hv": {"vnom": 3.3, "vesd": 5.0},
}
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_typ"},
}
RAMPS = [2e-9, 100e-9, 1e-6]
# ESD-like and forced-current transients only: a 1e14 ohm shunt on every node. Some Magic
# extractions leave nodes that make the large-signal transient abort ("timestep too small");
# the shunt carries at most tens of pA, nothing beside the mA..A these benches measure (seen:
# rc_hv tt on-time 269.4 ns with it, 269 ns on an extraction that converged without it).
# Leakage and power-on benches, which measure pA..nA currents, run without it.
SHUNT = ".options rshunt=1e14"
ID_PER_SQ = 100e-9  # threshold current per W/L square

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUBCKT_DEVS = MOS_MODELS + ("cap_cmim", "rppd", "rsil", "rhigh", "dantenna", "dpantenna")
DROP_DEVS = ("ptap1", "ntap1")


# ----------------------------------------------------------------------------------------
# CDL -> ngspice
# ----------------------------------------------------------------------------------------
def _join_continuations(text):
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _spice_num(val):
    """'2.5u' -> 2.5e-6 (for reading sizes); returns float."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", val.strip())
    if not m:
        raise ValueError("bad number %r" % val)
    num = float(m.group(1))
    suf = m.group(2).lower()
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "um": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    for key in sorted(scale, key=len, reverse=True):
        if suf.startswith(key) and key:
            return num * scale[key]
    return num


def _split_device(tok):
    """An element line's tokens -> (nodes, model, params): nodes are the words before
    the model name, params every key=value."""
    nodes, model, params = [], None, {}
    for t in tok[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        elif model is None and t.lower() in SUBCKT_DEVS + DROP_DEVS:
            model = t.lower()
        elif model is None:
            nodes.append(t)
    return nodes, model, params


def parse_cdl_devices(cdl_text):
    """Return {subckt: {"ports": [...], "devs": [dict]}} for M/C/R lines of a CDL."""
    cells = {}
    cur = None
    for line in _join_continuations(cdl_text):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1]
            cells[cur] = {"ports": tok[2:], "devs": []}
            continue
        if key == ".ends":
            cur = None
            continue
        if cur is None:
            continue
        nodes, model, params = _split_device(tok)
        cells[cur]["devs"].append({"name": tok[0], "nodes": nodes, "model": model,
                                   "params": params})
    return cells


def cdl_to_spice(cdl_text, finger_w=10e-6):
    """Convert a kit-LVS style CDL into an ngspice netlist using the kit subckt models.

    M<n> d g s b <mos> W=.. L=.. [m=k]  ->  XM<n> d g s b <mos> w=.. l=.. ng=<fingers>
        (W is the total width; m folds into w; ng = ceil(W/finger_w) so that the kit's
        pre-layout junction area/perimeter estimate reflects a fingered device)
    C<n> t b cap_cmim w=.. l=..          ->  XC<n> t b cap_cmim w=.. l=..
    R<n> a b sub rppd w=.. l=..          ->  XR<n> a b sub rppd w=.. l=..
    ptap1/ntap1 lines become 1 ohm resistors between their two nets (well nets stay tied).
    """
    out = ["* converted from CDL by linkpad cells/clamp_sim/bench.py cdl_to_spice()"]
    for line in _join_continuations(cdl_text):
        s = line.strip()
        if not s:
            continue
        if s.startswith("*"):
            out.append(s)
            continue
        tok = s.split()
        key = tok[0].lower()
        if key.startswith("."):
            if key in (".subckt", ".ends", ".global", ".param", ".include", ".lib"):
                out.append(s)
            else:
                out.append("* dropped: " + s)
            continue
        nodes, model, params = _split_device(tok)
        if model in DROP_DEVS:
            # a tap joins its two nets (e.g. iovdd and a PMOS well net nw_pu): keep that
            # connection as 1 ohm, or every PMOS with its own well net floats its bulk
            out.append("* tap as 1 ohm: " + s)
            out.append("R%s %s %s 1" % (tok[0], nodes[0], nodes[1]))
            continue
        name = tok[0]
        xname = name if name[0] in "xX" else "X" + name
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise ValueError("MOS line needs 4 nodes: " + s)
            mult = _spice_num(params.pop("m", "1"))
            w = _spice_num(params.pop("w")) * mult
            l = _spice_num(params.pop("l"))
            ng = int(params.pop("ng", max(1, math.ceil(w / finger_w - 1e-9))))
            extra = " ".join("%s=%s" % kv for kv in params.items())
            out.append("%s %s %s w=%.6gu l=%.6gu ng=%d %s" % (
                xname, " ".join(nodes), model, w * 1e6, l * 1e6, ng, extra))
        elif model in ("cap_cmim",):
            out.append("%s %s cap_cmim w=%.6gu l=%.6gu" % (
                xname, " ".join(nodes[:2]), _spice_num(params["w"]) * 1e6,
                _spice_num(params["l"]) * 1e6))
        elif model in ("rppd", "rsil", "rhigh"):
            if len(nodes) == 2:
                nodes.append("sub!")
            extra = " ".join("%s=%s" % kv for kv in params.items()
                             if kv[0] not in ("w", "l"))
            out.append("%s %s %s w=%.6gu l=%.6gu %s" % (
                xname, " ".join(nodes[:3]), model, _spice_num(params["w"]) * 1e6,
                _spice_num(params["l"]) * 1e6, extra))
        elif model is None and name[0] in "xX":
            out.append(s)
        elif model is None and name[0] in "rRcCdDvViI":
            out.append(s)  # plain spice primitive
        else:
            out.append(s)
    return "\n".join(out) + "\n"


def main_clamp(cdl_text, cell):
    """Largest MOS between the two ports: (model, W, L, gate net)."""
    cells = parse_cdl_devices(cdl_text)
    c = cells[cell]
    rail, gnd = c["ports"][0], c["ports"][1]
    best = None
    for d in c["devs"]:
        if d["model"] not in MOS_MODELS or len(d["nodes"]) != 4:
            continue
        dd, g, ss, _ = d["nodes"]
        if {dd, ss} != {rail, gnd}:
            continue
        w = _spice_num(d["params"]["w"]) * _spice_num(d["params"].get("m", "1"))
        l = _spice_num(d["params"]["l"])
        if best is None or w > best[1]:
            best = (d["model"], w, l, g)
    return best


# ----------------------------------------------------------------------------------------
# ngspice running
# ----------------------------------------------------------------------------------------
def lib_lines(corner):
    c = CORNERS[corner]
    return "\n".join([
        ".lib cornerMOSlv.lib %s" % c["mos"],
        ".lib cornerMOShv.lib %s" % c["mos"],
        ".lib cornerCAP.lib %s" % c["cap"],
        ".lib cornerRES.lib %s" % c["res"],
        ".lib cornerDIO.lib dio_tt",
    ])


def run_ngspice(deck_text, name, build):
    os.makedirs(build, exist_ok=True)
    init = os.path.join(build, ".spiceinit")
    if not os.path.exists(init):
        shutil.copy(os.path.join(NGSPICE_DIR, ".spiceinit"), init)
    path = os.path.join(build, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=build, env=env,
                       capture_output=True, text=True, timeout=3600)
    log = p.stdout + "\n" + p.stderr
    with open(os.path.join(build, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or "Error" in p.stdout and "simulation(s) aborted" in log:
        raise RuntimeError("ngspice failed for %s (rc=%d), see %s.log" % (name, p.returncode,
                                                                         path[:-3]))
    return log


def read_wrdata(path):
    """ngspice wrdata: columns t v1 t v2 ... -> (t list, [series...])."""
    t, cols = [], None
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                continue
            if cols is None:
                cols = [[] for _ in range(len(vals) // 2)]
            t.append(vals[0])
            for i in range(len(cols)):
                cols[i].append(vals[2 * i + 1])
    return t, cols


def parse_prints(log):
    vals = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


# ----------------------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------------------
class Dut:
    def __init__(self, netlist_text, cell, gate, extra=""):
        self.netlist = netlist_text
        self.cell = cell
        self.gate = gate  # hierarchical path inside the cell, e.g. "gate" or "xpad.ngate"
        self.extra = extra

    def extra_ports(self):
        """Ports after <rail> <gnd> (e.g. pass-through ring buses) get private floating nets."""
        m = re.search(r"^\s*\.subckt\s+%s\s+([^\n]*)$" % re.escape(self.cell), self.netlist,
                      re.I | re.M)
        n = len(m.group(1).split()) if m else 2
        return ["xport_nc%d" % i for i in range(n - 2)]

    def header(self, corner, title):
        return "\n".join([
            "* %s" % title,
            lib_lines(corner),
            ".global sub!",
            "Vsub sub! 0 0",
            self.extra,
            self.netlist,
            "Xdut rail 0 %s%s %s" % (" ".join([""] + self.extra_ports()), "", self.cell),
            ".options gmin=1e-15 abstol=1e-14 reltol=1e-4 method=gear",
        ]) + "\n"

    @property
    def gnode(self):
        return "v(xdut.%s)" % self.gate


def threshold(model, l, corner, build, temp=27):
    w = 10e-6
    target = ID_PER_SQ * w / l
    pol = -1 if "pmos" in model else 1
    deck = "\n".join([
        "* threshold %s L=%g" % (model, l),
        lib_lines(corner),
        ".temp %g" % temp,
        "Vd d 0 %g" % (0.1 * pol),
        "Vg g 0 0",
        "X1 d g 0 0 %s w=%gu l=%gu ng=1" % (model, w * 1e6, l * 1e6),
        ".control",
        "dc Vg 0 %g 0.002" % (2.0 * pol),
        "let id = %s-i(Vd)" % ("" if pol > 0 else "-"),
        "meas dc vth when id=%g cross=1" % target,
        "print vth",
        ".endc",
        ".end",
    ])
    name = "vth_%s_%s_L%s" % (model, corner, ("%g" % (l * 1e6)).replace(".", "p"))
    log = run_ngspice(deck, name, build)
    v = parse_prints(log).get("vth")
    if v is None:
        raise RuntimeError("threshold extraction failed, see %s" % name)
    return abs(v)


def bench_esd(dut, dom, corner, vth, build, tag):
    v = DOMAINS[dom]["vesd"]
    def deck(tmax):
        return dut.header(corner, "ESD-like pulse %g V" % v) + "\n".join([
            SHUNT,
            "Vp src 0 PULSE(0 %g 10n 2n 2n 1u 10u)" % v,
            "Rs src rail 50",
            ".control",
            "tran 0.2n 1.3u 0 %s" % tmax,
            "wrdata %s_esd.dat v(rail) %s i(Vp)" % (tag, dut.gnode),
            ".endc",
            ".end",
        ])
    try:
        run_ngspice(deck("2n"), tag + "_esd", build)
    except RuntimeError:
        # convergence fallback: some Magic extractions make this transient abort
        # ("timestep too small") at a 2 ns step ceiling; rerun once with a 0.5 ns ceiling
        run_ngspice(deck("0.5n"), tag + "_esd", build)
    t, (vr, vg, ip) = read_wrdata(os.path.join(build, tag + "_esd.dat"))
    # on-time: from first rising crossing of vth to the first falling crossing after it
    t_on = t_off = None
    for i in range(1, len(t)):
        if t_on is None and vg[i - 1] < vth <= vg[i]:
            t_on = _interp(t[i - 1], t[i], vg[i - 1], vg[i], vth)
        elif t_on is not None and vg[i - 1] >= vth > vg[i]:
            t_off = _interp(t[i - 1], t[i], vg[i - 1], vg[i], vth)
            break
    pulse_end = 10e-9 + 2e-9 + 1e-6
    if t_on is None:
        ontime = 0.0
        note = "never on"
    elif t_off is None:
        ontime = t[-1] - t_on
        note = "still on at end of sim"
    else:
        ontime = t_off - t_on
        note = "off after pulse end" if t_off > pulse_end else ""
    win = [x for tt_, x in zip(t, vr) if 10e-9 <= tt_ <= pulse_end]
    late = [x for tt_, x in zip(t, vr) if 500e-9 <= tt_ <= pulse_end]
    return {"ontime_ns": ontime * 1e9, "ontime_note": note,
            "vrail_max": max(win), "vrail_late_max": max(late),
            "vgate_max": max(vg), "vth": vth}


def _interp(t0, t1, y0, y1, y):
    if y1 == y0:
        return t1
    return t0 + (t1 - t0) * (y - y0) / (y1 - y0)


def bench_iforce(dut, dom, corner, build, tag, amps=1.33, width=150e-9):
    deck = dut.header(corner, "forced current %g A" % amps) + "\n".join([
        SHUNT,
        "Ip 0 rail PULSE(0 %g 10n 2n 2n %g 10u)" % (amps, width),
        ".control",
        "tran 0.1n 250n 0 1n",
        "wrdata %s_if.dat v(rail) %s" % (tag, dut.gnode),
        ".endc",
        ".end",
    ])
    run_ngspice(deck, tag + "_if", build)
    t, (vr, vg) = read_wrdata(os.path.join(build, tag + "_if.dat"))
    end = 10e-9 + 2e-9 + width
    vmax = max(x for tt_, x in zip(t, vr) if tt_ <= end)
    vend = max(x for tt_, x in zip(t, vr) if end - 10e-9 <= tt_ <= end)
    return {"vclamp_max": vmax, "vclamp_end": vend}


def bench_leak(dut, dom, corner, build, tag, temp):
    vnom = DOMAINS[dom]["vnom"]
    deck = dut.header(corner, "DC leakage") + "\n".join([
        ".temp %g" % temp,
        "Vdd rail 0 %g" % vnom,
        ".control",
        "op",
        "let ileak = -i(Vdd)",
        "print ileak",
        "print %s" % dut.gnode,
        ".endc",
        ".end",
    ])
    log = run_ngspice(deck, "%s_leak%g" % (tag, temp), build)
    vals = parse_prints(log)
    return vals["ileak"]


def bench_ramp(dut, dom, corner, vth, ileak, tr, build, tag):
    vnom = DOMAINS[dom]["vnom"]
    tstop = tr + max(5e-6, 5 * tr)
    name = "%s_ramp%gns" % (tag, tr * 1e9)
    deck = dut.header(corner, "power-on ramp %g s" % tr) + "\n".join([
        # ideal source straight on the rail: its branch current is solved directly (a small
        # series resistor would turn the voltage tolerance into a uA-level current error)
        "Vdd rail 0 PWL(0 0 %g %g)" % (tr, vnom),
        ".control",
        "tran %g %g 0 %g" % (tr / 50, tstop, min(tr / 10, 20e-9) if tr < 1e-6 else 20e-9),
        "wrdata %s.dat v(rail) %s i(Vdd)" % (name, dut.gnode),
        ".endc",
        ".end",
    ])
    run_ngspice(deck, name, build)
    t, (vr, vg, iv) = read_wrdata(os.path.join(build, name + ".dat"))
    cur = [-x for x in iv]
    limit = 2 * abs(ileak)
    t_ret = 0.0
    for tt_, c in zip(t, cur):
        if abs(c) > limit:
            t_ret = tt_
    ipeak = max(cur)
    gmax = max(vg)
    # current at end of the ramp-off window, for latch detection
    return {"tr_ns": tr * 1e9, "vgate_max": gmax, "trigger": gmax > vth,
            "ipeak": ipeak, "t_return_ns": t_ret * 1e9,
            "t_return_after_ramp_ns": max(0.0, t_ret - tr) * 1e9,
            "i_end": cur[-1], "returned": abs(cur[-1]) <= limit}


def run_all(dut, dom, corner, vth, build, tag, tests):
    res = {"corner": corner, "vth": vth}
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=8) as ex:
        if "leak" in tests or "ramp" in tests:
            jobs["leak27"] = ex.submit(bench_leak, dut, dom, corner, build, tag, 27)
            jobs["leak125"] = ex.submit(bench_leak, dut, dom, corner, build, tag, 125)
        if "esd" in tests:
            jobs["esd"] = ex.submit(bench_esd, dut, dom, corner, vth, build, tag)
        if "iforce" in tests:
            jobs["iforce"] = ex.submit(bench_iforce, dut, dom, corner, build, tag)
        if "ramp" in tests:
            il = jobs["leak27"].result()
            for tr in RAMPS:
                jobs["ramp%g" % tr] = ex.submit(bench_ramp, dut, dom, corner, vth, il, tr,
                                                build, tag)
        for k, j in jobs.items():
            try:
                res[k] = j.result()
            except Exception as e:  # report, don't hide
                res[k] = {"error": str(e)}
    return res


KIT_SPI = os.path.join(PDK_ROOT, PDK, "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
KIT_WRAPPERS = {
    # name: (wrapper subckt text, gate path inside the wrapper, clamp model, clamp L)
    "iovdd": (".subckt kit_iopadiovdd iovdd iovss\n"
              "Xpad iovss iovdd iovss iovdd sg13g2_IOPadIOVdd\n.ends kit_iopadiovdd\n",
              "kit_iopadiovdd", "xpad.ngate", "sg13_hv_nmos", 0.6e-6),
    "vdd": (".subckt kit_iopadvdd vdd vss\n"
            "Xpad vss vdd vss vdd sg13g2_IOPadVdd\n.ends kit_iopadvdd\n",
            "kit_iopadvdd", "xpad.ngate", "sg13_hv_nmos", 0.6e-6),
}


def kit_io_netlist():
    """The kit's sg13g2_io.spi with every gate dantenna/dpantenna subckt call replaced by a
    plain junction diode (area = l*w um^2, is/cj0/rs/bv of the kit's darea/dparea models).
    The kit dantenna stalls ngspice 45 transients (TOOLCHAIN.md); the dropped perimeter and
    corner components are ~0.3 fF.  Made in memory / build dir only, never in the repo."""
    out = [".model dant_plain D (is=2.315e-19 n=1.009 cj0=9.371e-16 m=0.3036 vj=0.696 "
           "rs=2.193e5 bv=11.64 ibv=3.458e-7)",
           ".model dpant_plain D (is=8.569e-20 n=1.003 cj0=8.252e-16 m=0.3171 vj=0.6628 "
           "rs=1.728e5 bv=12.14 ibv=1e-6)"]
    pat = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(dantenna|dpantenna)\s+l=([0-9.]+)um\s+"
                     r"w=([0-9.]+)um\s*$", re.I)
    n = 0
    for line in open(KIT_SPI).read().splitlines():
        m = pat.match(line.strip())
        if m:
            n += 1
            mod = "dant_plain" if m.group(4).lower() == "dantenna" else "dpant_plain"
            out.append("D%s %s %s %s area=%.6g" % (re.sub(r"[\[\]]", "_", m.group(1)),
                                                   m.group(2), m.group(3), mod,
                                                   float(m.group(5)) * float(m.group(6))))
        else:
            out.append(line)
    if n == 0:
        raise RuntimeError("no dantenna lines found in kit spi")
    return "\n".join(out) + "\n"


def make_dut(args):
    if args.kit:
        wrap, cell, gate, model, l = KIT_WRAPPERS[args.kit]
        args.cell = cell
        return (Dut(kit_io_netlist() + wrap, cell, gate),
                args.vth_model or model, args.vth_l or l)
    text = open(args.netlist).read()
    gate = args.gate
    model = args.vth_model
    l = args.vth_l
    if args.format == "cdl" or (args.format == "auto" and args.netlist.endswith(".cdl")):
        mc = main_clamp(text, args.cell)
        if mc:
            model = model or mc[0]
            l = l or mc[2]
            gate = gate or mc[3]
        text = cdl_to_spice(text, finger_w=args.finger_w)
    extra = ""
    if args.include:
        for inc in args.include:
            extra += open(inc).read() + "\n"
    return Dut(text, args.cell, gate or "gate", extra), model, l


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", nargs="?")
    ap.add_argument("--cell")
    ap.add_argument("--kit", choices=KIT_WRAPPERS,
                    help="simulate the kit's sg13g2_IOPadIOVdd (iovdd) / sg13g2_IOPadVdd (vdd)")
    ap.add_argument("--domain", choices=DOMAINS, required=True)
    ap.add_argument("--corner", choices=CORNERS, action="append")
    ap.add_argument("--format", choices=("auto", "cdl", "spice"), default="auto")
    ap.add_argument("--gate", help="clamp gate net path inside the cell (default: from CDL)")
    ap.add_argument("--vth", type=float, help="clamp threshold [V] (overrides extraction)")
    ap.add_argument("--vth-model")
    ap.add_argument("--vth-l", type=float, help="main clamp L in metres")
    ap.add_argument("--include", action="append", help="extra netlist text (e.g. wrappers)")
    ap.add_argument("--finger-w", type=float, default=10e-6,
                    help="finger width used to set ng in cdl_to_spice (1 => ng=1 everywhere; "
                         "ng=200 hv main clamps abort the 1.33 A transient in ngspice 45)")
    ap.add_argument("--tests", default="leak,esd,iforce,ramp")
    ap.add_argument("--build", default=DEFAULT_BUILD)
    ap.add_argument("--tag")
    ap.add_argument("--json")
    args = ap.parse_args(argv)
    corners = args.corner or ["tt", "ss"]
    if not args.kit and not (args.netlist and args.cell):
        ap.error("netlist and --cell are required unless --kit is given")
    dut, model, l = make_dut(args)
    tests = args.tests.split(",")
    tag = args.tag or args.cell
    out = {"cell": args.cell, "domain": args.domain, "netlist": args.netlist or KIT_SPI,
           "vth_method": "Id = %g A * W/L at |Vds| = 0.1 V, 27 C, %s L=%g um" % (
               ID_PER_SQ, model, (l or 0) * 1e6), "corners": {}}
    for c in corners:
        vth = args.vth if args.vth is not None else threshold(model, l, c, args.build)
        out["corners"][c] = run_all(dut, args.domain, c, vth, args.build,
                                    "%s_%s" % (tag, c), tests)
    txt = json.dumps(out, indent=1)
    if args.json:
        with open(args.json, "w") as f:
            f.write(txt)
    print(txt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
