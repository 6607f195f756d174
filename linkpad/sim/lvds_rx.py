"""Benches of the LVDS receiver (linkpad_lvds_rx), on the hand CDL or on an extracted netlist.

Every deck is built on linkpad.sim.ngspice (the one runner and corner table).  The receiver
is a subcircuit with ports named as the CDL's (PADP PADN Y EN IBIAS iovdd iovss vdd vss);
an extracted netlist's ports are mapped by name.

Test conditions (stated in the datasheet): iovdd 3.3 V, vdd 1.2 V, IBIAS = 100 uA sourced
into the pin by an ideal current source from iovdd (the bias cell's stated direction),
Y loaded by 20 fF (a core flip-flop input and some wire), EN at vdd unless stated.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

from linkpad.pdk import kit_path
from linkpad.sim.ngspice import dio_lines, model_lines, run_ngspice

PORTS = ["PADP", "PADN", "Y", "EN", "IBIAS", "iovdd", "iovss", "vdd", "vss"]
VIO, VDD = 3.3, 1.2
IBIAS = 100e-6
CLOAD = 20e-15


class Dut:
    """The receiver to simulate: a netlist text (ngspice), its subcircuit name and ports."""

    def __init__(self, text: str, subckt: str, ports: list[str]):
        self.text, self.subckt, self.ports = text, subckt, list(ports)

    @classmethod
    def from_cdl(cls, cdl_path, subckt="linkpad_lvds_rx"):
        from linkpad import netlist
        t = Path(cdl_path).read_text()
        sub = netlist.parse(t, str(cdl_path))[subckt]
        return cls(netlist.to_ngspice(t, str(cdl_path)), subckt, sub.ports)

    @classmethod
    def from_pex(cls, pex):
        return cls(f".include {Path(pex.netlist).resolve()}\n", pex.subckt, pex.ports)

    def inst(self, nodes: dict, name="Xdut") -> str:
        missing = [p for p in self.ports if p not in nodes]
        if missing:
            raise KeyError(f"{self.subckt}: no bench node for port(s) {missing}")
        return f"{name} {' '.join(nodes[p] for p in self.ports)} {self.subckt}"


def head(dut: Dut, corner: str, temp: float) -> list[str]:
    d = kit_path("libs.tech/ngspice/models")
    return [f"* linkpad_lvds_rx bench {corner} {temp:g} C", model_lines(corner),
            dio_lines(corner), dut.text, ".global sub!", "Vsub sub! 0 0",
            f".temp {temp:g}", ".option rshunt=1e14 method=gear klu"]


def supplies(en: str | float = VDD, cload: float = CLOAD) -> list[str]:
    s = [f"Vio iovdd 0 {VIO}", f"Vdd vdd 0 {VDD}", "Viss iovss 0 0", "Vss vss 0 0",
         f"Ib iovdd ibias {IBIAS}", f"Cy y 0 {cload:g}"]
    if isinstance(en, (int, float)):
        s.append(f"Ven en 0 {en}")
    else:
        s.append(en)
    return s


NODES = {"PADP": "padp", "PADN": "padn", "Y": "y", "EN": "en", "IBIAS": "ibias", "iovdd": "iovdd",
         "iovss": "iovss", "vdd": "vdd", "vss": "vss"}


# ------------------------------------------------------------------ the extracted receiver
ESD_MODELS = {"vss": "diodevss_2kv", "vdd": "diodevdd_2kv"}


def pex_dut(pex_netlist: str, pex_subckt: str, pex_ports: list, esd_units: int,
            short_rsil: bool = False, swap_pads: bool = False) -> Dut:
    """Wrapper around a Magic extraction with the CDL's port names.  Magic does not extract
    the kit's ESD diodes (Recog.esd): the kit model goes between the pad and rail ports, m =
    esd_units per rail, as in the hand CDL.  short_rsil replaces each rsil by 1 mohm (the
    bandwidth-cost twin); swap_pads exchanges PADP and PADN at the wrapper (a damaged twin)."""
    text = Path(pex_netlist).read_text()
    if short_rsil:
        text, n = re.subn(r"^(X\S+) (\S+) (\S+) \S+ rsil .*$", r"R\1 \2 \3 1e-3", text, flags=re.M)
        if n != 2:
            raise RuntimeError(f"{pex_netlist}: expected 2 rsil devices, found {n}")
    name = pex_subckt + ("_sr" if short_rsil else "") + ("_sw" if swap_pads else "")
    text = text.replace(f".subckt {pex_subckt} ", f".subckt {name}_x ", 1)
    m = {p: p for p in PORTS}
    if swap_pads:
        m["PADP"], m["PADN"] = "PADN", "PADP"
    lines = [text, f".subckt {name} {' '.join(PORTS)}",
             f"X1 {' '.join(m[p] for p in pex_ports)} {name}_x"]
    for pad in ("PADP", "PADN"):
        for kind, model in ESD_MODELS.items():
            lines.append(f"XE{pad}{kind} iovdd {pad} iovss {model} m={esd_units}")
    lines.append(".ends")
    return Dut("\n".join(lines) + "\n", name, PORTS)


def _deck(dut, corner, temp, body, control):
    return "\n".join(head(dut, corner, temp) + body + [dut.inst(NODES), ".control"] + control +
                     [".endc", ".end"]) + "\n"


# ------------------------------------------------------------------ DC thresholds (quasi-static)
CMS = (0.05, 1.2, 2.35)    # V, input common modes checked (TIA-644 range ends and centre)
VID_MAX = 0.06             # V, window of the threshold search: a trip outside it reads "> 60"
DC_COARSE = 0.5e-3         # V, step of the first sweep (finds the trips to within a step)
DC_FINE = 2e-6             # V, step of the second sweep: each trip within +-1 uV (step midpoint)
THR_TOL_MV = 0.01          # mV, stated repeatability of hysteresis/trip figures: two fine steps
#                            plus what a quasi-static ramp may differ by (test_lvds_rx compares)


def _thr_body():
    return supplies() + ["Vid tri 0 0", "Vcmi cmi 0 0",
                         "Bp padp 0 V = V(cmi) + V(tri)/2", "Bn padn 0 V = V(cmi) - V(tri)/2"]


def _thr_name(corner, temp, tag):
    return f"thr{tag}_{corner}_{temp:g}".replace("-", "m")


def thresholds_job(dut, corner, temp, run_dir, cms=CMS, spans=None, step=DC_COARSE, tag="c"):
    """DC sweeps of the differential input VID (PADP = CM + VID/2, PADN = CM - VID/2) up and
    then down at each common mode: ngspice's dc sweep starts each point from the previous
    point's solution, so the up sweep follows the low branch of Y and the down sweep the
    high branch until each can no longer exist: the static trip points, whatever the
    receiver's delay.  Each sweep starts outside the window where both states exist (its
    first point is solved from scratch).  spans: {cm: (lo, hi)} in V (default -+VID_MAX)."""
    spans = spans or {cm: (-VID_MAX, VID_MAX) for cm in cms}
    ctrl = ["set wr_singlescale", "option numdgt=9"]
    name = _thr_name(corner, temp, tag)
    files = []
    for k, cm in enumerate(cms):
        lo, hi = spans[cm]
        n = max(1, int(round((hi - lo) / step)))
        up, dn = f"{name}_{k}_up.dat", f"{name}_{k}_dn.dat"      # one run folder serves every corner
        ctrl += [f"alter vcmi dc={cm:.6g}",
                 f"dc vid {lo:.9g} {lo + n * step:.9g} {step:.6g}", f"wrdata {up} v(y)",
                 f"dc vid {lo + n * step:.9g} {lo:.9g} {-step:.6g}", f"wrdata {dn} v(y)"]
        files.append((cm, up, dn))
    return (_deck(dut, corner, temp, _thr_body(), ctrl), run_dir, name, None, files, step)


def _first_cross(v, y, rising):
    """(last point before, first point past) Y's crossing of vdd/2 along the sweep, or None."""
    import numpy as np
    s = (y > VDD / 2).astype(int)
    hit = np.nonzero(np.diff(s) == (1 if rising else -1))[0]
    return (float(v[hit[0]]), float(v[hit[0] + 1])) if len(hit) else None


def thresholds_eval(run_dir, files, step) -> dict:
    """{cm: ((up_before, up_past), (dn_before, dn_past))} in V from a thresholds_job; None
    where Y did not switch on that sweep."""
    import numpy as np
    out = {}
    for cm, fu, fd in files:
        r = []
        for f, rising in ((fu, True), (fd, False)):
            a = np.loadtxt(Path(run_dir) / f).T
            if a.ndim != 2 or a.shape[1] < 3:
                raise RuntimeError(f"{run_dir}/{f}: no sweep data")
            r.append(_first_cross(a[0], a[1], rising))
        out[cm] = tuple(r)
    return out


def fine_spans(coarse: dict, step=DC_COARSE) -> dict:
    """{cm: (lo, hi)} for the fine sweeps: from a step below the coarse down-trip (only the
    low state exists there) to a step above the coarse up-trip (only the high state)."""
    out = {}
    for cm, (u, d) in coarse.items():
        if u is None or d is None:
            continue
        out[cm] = (min(d) - step, max(u) + step)
    return out


def trips(fine: dict) -> dict:
    """{cm: (trip_up, trip_dn)} in V: the midpoint of the fine step where Y switched."""
    return {cm: (sum(u) / 2, sum(d) / 2) for cm, (u, d) in fine.items()
            if u is not None and d is not None}


def threshold_figures(tr: dict, cms=CMS) -> dict:
    """The datasheet's threshold figures (mV) from the static trips {cm: (up, dn)} in V:
    sensitivity = the largest |trip| over the common modes (the input a receiver needs for
    a defined output at DC), hysteresis = the smallest (up - dn), offset = the largest
    |(up + dn) / 2|.  A common mode without both trips inside the window gives
    sensitivity '> 60' and no hysteresis or offset."""
    if any(cm not in tr for cm in cms):
        return {"sensitivity_mv": f"> {VID_MAX * 1e3:g}"}
    v = [tr[cm] for cm in cms]
    return {"sensitivity_mv": round(max(abs(x) for ud in v for x in ud) * 1e3, 3),
            "hysteresis_mv": round(min(u - d for u, d in v) * 1e3, 3),
            "offset_mv": round(max(abs(u + d) / 2 for u, d in v) * 1e3, 3)}


# ------------------------------------------------------------------ a ramp of the input (cross-check)
def ramp_job(dut, corner, temp, run_dir, spans: dict, t_ramp, tag="r"):
    """A transient triangle of VID at each common mode in turn, lo -> hi -> lo over spans
    {cm: (lo, hi)} (V), t_ramp per ramp, the time step at most t_ramp/1000: the trips a
    ramp reads, for the check that the DC figures do not depend on how fast the input moves
    (on a ramp a trip lags by the slope times the receiver's delay)."""
    T = t_ramp
    settle = T / 10
    tri, cmp_, segs = [], [], []
    for k, (cm, (lo, hi)) in enumerate(sorted(spans.items())):
        t0 = k * (2 * T + 2 * settle)
        tri += [(t0, lo), (t0 + settle, lo), (t0 + settle + T, hi), (t0 + settle + 2 * T, lo),
                (t0 + 2 * settle + 2 * T - T / 1000, lo)]
        cmp_ += [(t0 + T / 1000, cm), (t0 + 2 * settle + 2 * T - T / 1000, cm)]
        segs.append((cm, t0 + settle, T))
    pw = lambda pts: "pwl(" + " ".join(f"{t:.9e} {v:.9g}" for t, v in pts) + ")"
    # trapezoidal integration: with gear, steps of microseconds on this slow ramp ended in
    # "Timestep too small" at node ibias (ngspice 45, tt, a 2 ms ramp); trap ran it through
    body = supplies() + [f"Vtri tri 0 {pw(tri)}", f"Vcmi cmi 0 {pw(cmp_)}",
                         "Bp padp 0 V = V(cmi) + V(tri)/2", "Bn padn 0 V = V(cmi) - V(tri)/2",
                         ".option method=trap"]
    tstop = len(spans) * (2 * T + 2 * settle)
    name = f"ramp{tag}_{corner}_{temp:g}".replace("-", "m")
    out = f"{name}.dat"
    ctrl = ["set wr_singlescale", "option numdgt=9", f"tran {T / 1000:g} {tstop:g} 0 {T / 1000:g}",
            f"wrdata {out} v(y)"]
    return (_deck(dut, corner, temp, body, ctrl), run_dir, name, out, tri, segs)


def ramp_eval(path, tri, segs) -> dict:
    """{cm: (trip_up, trip_dn)} in V: VID (exact, from the source's corners) at the time Y
    crosses vdd/2 (linear between samples) on each ramp; None where Y did not switch."""
    import numpy as np
    a = np.loadtxt(path).T
    t, y = a[0], a[1]
    tt, vv = np.array([p[0] for p in tri]), np.array([p[1] for p in tri])
    out = {}
    for cm, ts, T in segs:
        r = []
        for lo, hi, rising in ((ts, ts + T, True), (ts + T, ts + 2 * T, False)):
            m = (t >= lo) & (t <= hi)
            x, yy = t[m], y[m]
            s = (yy > VDD / 2).astype(int)
            hit = np.nonzero(np.diff(s) == (1 if rising else -1))[0]
            if not len(hit):
                r.append(None)
                continue
            i = hit[0]
            tc = x[i] + (VDD / 2 - yy[i]) * (x[i + 1] - x[i]) / (yy[i + 1] - yy[i])
            r.append(float(np.interp(tc, tt, vv)))
        out[cm] = tuple(r)
    return out


def _wave(dut, corner, temp, body, tstop, tstep, probes, run_dir, name):
    import numpy as np
    out = f"{name}.dat"
    ctrl = ["set wr_singlescale", "option numdgt=7", f"tran {tstep:g} {tstop:g}",
            f"wrdata {out} {' '.join(probes)}"]
    return (_deck(dut, corner, temp, body, ctrl), run_dir, name, out)


# ------------------------------------------------------------------ input current
def input_current(dut: Dut, corner: str, temp: float, run_dir, cms=(0.05, 1.2, 2.35),
                  vid=0.35) -> float:
    """Largest |current| into PADP or PADN (A) over the common modes, both polarities,
    DC operating points (EN high)."""
    body = supplies() + ["Vp padp 0 0", "Vn padn 0 0"]
    ctrl = []
    k = 0
    for cm in cms:
        for s in (1, -1):
            ctrl += [f"alter vp dc={cm + s * vid / 2}", f"alter vn dc={cm - s * vid / 2}", "op",
                     f"print i(vp) i(vn)"]
            k += 1
    _, log = run_ngspice(_deck(dut, corner, temp, body, ctrl), run_dir,
                         f"iin_{corner}_{temp:g}".replace("-", "m"))
    vals = [abs(float(x)) for x in re.findall(r"^i\(v[pn]\)\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if len(vals) != 2 * k:
        raise RuntimeError(f"input_current: {len(vals)} of {2 * k} currents printed ({run_dir})")
    return max(vals)


# ------------------------------------------------------------------ link: PRBS through the package
I_LVDS = 3.5e-3        # A, LVDS driver loop current: 350 mV across the 100 ohm termination
EDGE = 100e-12         # s, 0-100 % edge of the ideal driver's current (realistic LVDS edges)
C_PAD = 1e-12          # F, die pad (brief: 1 pF pad + 2 pF board)
C_BOARD = 2e-12        # F, board/package pin
R_CM = 10e3            # ohm, pin to the common-mode source: sets the DC common mode only


def link_body(bits, ui, cm=1.2, edge=EDGE, i_lvds=I_LVDS, rterm=100.0, delay=1e-9,
              package=True) -> list[str]:
    """Ideal current-mode LVDS driver (+-i_lvds, linear edges) at the board pins, the
    package (1 nH bond wire + 0.1 ohm per pad, 2 pF at the pin: linkpad.sim.lvds), 1 pF at
    each die pad and the 100 ohm termination across the die pads."""
    from linkpad.sim.lvds import package_subckt, pwl
    src = pwl(bits, ui, edge, -i_lvds, i_lvds, delay)
    srcn = pwl(bits, ui, edge, i_lvds, -i_lvds, delay)
    L = [f"Ip 0 bp {src}", f"In 0 bn {srcn}", f"Vcm vcm 0 {cm}",
         f"Rcp bp vcm {R_CM:g}", f"Rcn bn vcm {R_CM:g}"]
    if package:
        L += [package_subckt(c=C_BOARD).strip(), "Xpkp padp bp lvds_pkg", "Xpkn padn bn lvds_pkg"]
    else:
        L += ["Rpkp padp bp 1e-3", "Rpkn padn bn 1e-3"]
    L += [f"Cpadp padp 0 {C_PAD:g}", f"Cpadn padn 0 {C_PAD:g}", f"Rterm padp padn {rterm:g}"]
    return L


def errors(t, y, bits, ui, delay, thr=VDD / 2, nphase=40, max_lat=6):
    """Receive the bits from y(t): for each sampling offset (latency + phase, 1/nphase UI
    steps up to max_lat UI) the number of wrong samples over the stream after its first
    8 bits.  Returns (min errors, eye width at Y in UI = longest run of zero-error offsets,
    best offset in UI = centre of that run, or of the least-error offset)."""
    import numpy as np
    t, y = np.asarray(t), np.asarray(y)
    bits = np.asarray(bits)
    k = np.arange(8, len(bits))
    errs = []
    for j in range(max_lat * nphase):
        ts = delay + (k + j / nphase) * ui
        ok = ts < t[-1]
        s = np.interp(ts[ok], t, y) > thr
        errs.append(int((s != (bits[k[ok]] == 1)).sum()) + int((~ok).sum() > len(k) // 2) * len(k))
    errs = np.array(errs)
    best_run, run, end = 0, 0, int(errs.argmin())
    for j, e in enumerate(errs):
        run = run + 1 if e == 0 else 0
        if run > best_run:
            best_run, end = run, j
    centre = (end - best_run / 2) / nphase if best_run else end / nphase
    return int(errs.min()), best_run / nphase, float(centre)


def prbs_job(dut: Dut, corner: str, temp: float, rate: float, run_dir, nbits=127 + 16,
             cm=1.2, package=True, probes=("v(y)",), edge=EDGE, i_lvds=I_LVDS, name=None):
    """PRBS-7 at `rate` (bit/s) through the link: (deck, run_dir, name, datafile, bits, ui)."""
    from linkpad.sim.lvds import prbs7
    ui = 1.0 / rate
    bits = prbs7(nbits)
    body = supplies() + link_body(bits, ui, cm, edge, i_lvds, package=package)
    name = name or f"prbs_{corner}_{temp:g}_{rate / 1e9:g}".replace("-", "m").replace(".", "p")
    return _wave(dut, corner, temp, body, 1e-9 + (nbits + 2) * ui, ui / 50, list(probes),
                 run_dir, name) + (bits, ui)


def prbs_eval(path, bits, ui, delay=1e-9) -> dict:
    import numpy as np
    a = np.loadtxt(path).T
    e, w, off = errors(a[0], a[1], bits, ui, delay)
    return {"errors": e, "eye_ui": w, "offset_ui": off}


def run_jobs(jobs):
    """Run (deck, run_dir, name, datafile, ...) jobs in parallel (linkpad.sim.ngspice.run_many);
    returns the data file paths in order."""
    from linkpad.sim.ngspice import run_many
    run_many([(j[0], j[1], j[2]) for j in jobs])
    return [Path(j[1]) / j[3] if j[3] else None for j in jobs]


# ------------------------------------------------------------------ clock pattern: DCD, power
def clock_job(dut, corner, temp, rate, run_dir, nbits=24, cm=1.2):
    """1010... at `rate` through the link (the highest-activity pattern); probes Y, the die
    pads and the supply currents."""
    bits = [(i + 1) % 2 for i in range(nbits)]
    ui = 1.0 / rate
    body = supplies() + link_body(bits, ui, cm)
    name = f"clk_{corner}_{temp:g}_{rate / 1e9:g}".replace("-", "m").replace(".", "p")
    return _wave(dut, corner, temp, body, 1e-9 + nbits * ui, ui / 100,
                 ["v(y)", "v(padp)", "v(padn)", "i(vdd)", "i(vio)"], run_dir, name) + (ui,)


def clock_eval(path, ui, skip_ui=6) -> dict:
    """tPLH / tPHL (die-pad differential crossing -> Y at vdd/2), DCD = |tPHL - tPLH|, Y duty
    cycle, and the supply power averaged over whole periods after skip_ui."""
    import numpy as np
    a = np.loadtxt(path).T
    t, y, vp, vn, idd, iio = a
    vid = vp - vn
    t_end = t[-1]
    t0 = 1e-9 + skip_ui * ui

    def cross(v, lvl, sgn):
        s = (v > lvl).astype(int)
        i = np.nonzero(np.diff(s) == sgn)[0]
        return np.array([t[k] + (lvl - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) for k in i])

    out = {}
    for key, sgn in (("tplh", 1), ("tphl", -1)):
        ci, co = cross(vid, 0.0, sgn), cross(y, VDD / 2, sgn)
        ci = ci[(ci > t0) & (ci < t_end - 2 * ui)]
        d = [co[co > c][0] - c for c in ci if (co > c).any()]
        out[key] = float(np.mean(d)) if d else None
    if out["tplh"] is not None and out["tphl"] is not None:
        out["dcd"] = abs(out["tphl"] - out["tplh"])
    ups, dns = cross(y, VDD / 2, 1), cross(y, VDD / 2, -1)
    ups, dns = ups[ups > t0], dns[dns > t0]
    if len(ups) >= 2:
        per = np.diff(ups).mean()
        hi = [dns[dns > u][0] - u for u in ups[:-1] if (dns > u).any()]
        out["duty"] = float(np.mean(hi) / per) if hi else None
    n_per = int((t_end - t0) / (2 * ui))
    m = (t >= t0) & (t <= t0 + n_per * 2 * ui)
    tt = t[m]
    avg = lambda v: float(np.trapezoid(v[m], tt) / (tt[-1] - tt[0]))
    out["p_core"] = -avg(idd) * VDD
    out["p_io"] = -avg(iio) * VIO
    return out


# ------------------------------------------------------------------ Liberty characterisation
VCM_ARC = 1.2          # V, common mode of the timing arcs
VID_ARC = 0.35         # V, differential swing of the timing arcs (the LVDS nominal)
ARCS = {               # arc -> (related pin, timing sense)
    "PADP": ("PADP", "positive_unate"), "PADN": ("PADN", "negative_unate"),
    "EN": ("EN", "positive_unate")}


def arc_job(dut, corner, temp, arc, slew, load, run_dir):
    """One timing arc at one (input slew 20-80 %, load) point: the related pin switches up
    at 2 ns and down at 6 ns (0-100 % ramp = slew / 0.6); the other inputs hold Y sensitive
    (PADN at VCM for PADP, PADP at VCM for PADN, PADP > PADN for EN)."""
    ramp = slew / 0.6
    lo, hi = VCM_ARC - VID_ARC, VCM_ARC + VID_ARC
    pul = lambda a, b: f"pulse({a} {b} 2n {ramp:g} {ramp:g} {4e-9 - ramp:g} 20n)"
    if arc == "PADP":
        src = [f"Vp padp 0 {pul(lo, hi)}", f"Vn padn 0 {VCM_ARC}"]
        en, mid = VDD, VCM_ARC
    elif arc == "PADN":
        src = [f"Vp padp 0 {VCM_ARC}", f"Vn padn 0 {pul(lo, hi)}"]
        en, mid = VDD, VCM_ARC
    else:
        src = [f"Vp padp 0 {VCM_ARC + VID_ARC / 2}", f"Vn padn 0 {VCM_ARC - VID_ARC / 2}"]
        en, mid = f"Ven en 0 {pul(0, VDD)}", VDD / 2
    body = supplies(en, cload=load) + src
    name = f"arc_{arc}_{corner}_{temp:g}_{slew * 1e12:.0f}_{load * 1e15:.0f}".replace("-", "m")
    return _wave(dut, corner, temp, body, 8.5e-9, 10e-12, [f"v({arc.lower()})", "v(y)"],
                 run_dir, name) + (arc, mid)


def arc_eval(path, arc, mid) -> dict:
    """delay (input at its 50 % -> Y at 50 %) and Y's 20-80 % transition, for the input's up
    and down edges, as Y rise/fall per the arc's sense (s)."""
    import numpy as np
    a = np.loadtxt(path).T
    t, x, y = a

    def cross(v, lvl, sgn, after=0.0):
        s = (v > lvl).astype(int)
        for k in np.nonzero(np.diff(s) == sgn)[0]:
            tc = t[k] + (lvl - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
            if tc > after:
                return tc
        return None

    out = {}
    for edge, sgn in (("up", 1), ("down", -1)):
        ti = cross(x, mid, sgn, 1e-9)
        ysg = sgn if ARCS[arc][1] == "positive_unate" else -sgn
        to = cross(y, VDD / 2, ysg, ti)
        t20 = cross(y, 0.2 * VDD if ysg > 0 else 0.8 * VDD, ysg, ti - 1e-9)
        t80 = cross(y, 0.8 * VDD if ysg > 0 else 0.2 * VDD, ysg, ti - 1e-9)
        kind = "rise" if ysg > 0 else "fall"
        if None in (ti, to, t20, t80):
            raise RuntimeError(f"{path}: arc {arc} {edge}: Y did not switch")
        out[f"cell_{kind}"] = to - ti
        out[f"{kind}_transition"] = t80 - t20
    return out


def pin_cap_job(dut, corner, temp, run_dir, f=1e6):
    """Small-signal capacitance of the pads (AC at f, the pads at the arcs' levels: PADP at
    VCM + VID/2, PADN at VCM - VID/2, EN high): what a pad puts on its net about its
    operating point."""
    body = supplies() + [f"Vp padp 0 {VCM_ARC + VID_ARC / 2} ac 0", f"Vn padn 0 {VCM_ARC - VID_ARC / 2} ac 0"]
    ctrl = []
    for pin, src in (("PADP", "vp"), ("PADN", "vn")):
        ctrl += [f"alter {src} ac=1", f"ac lin 1 {f:g} {f:g}",
                 f"let c_{pin.lower()} = abs(imag(i({src})))/(2*pi*{f:g})", f"print c_{pin.lower()}",
                 f"alter {src} ac=0"]
    name = f"cap_{corner}_{temp:g}".replace("-", "m")
    return (_deck(dut, corner, temp, body, ctrl), run_dir, name, None)


CAP_EDGE = 0.05e-9 / 0.6     # s, 0-100 % of EN's edge: the tables' first input transition
CAP_SETTLE = 5e-9            # s after an edge over which EN's charge is summed


def en_cap_job(dut, corner, temp, run_dir):
    """EN's capacitance as Liberty uses it (the load on the net that drives it): the charge
    EN's source delivers over a full 0 -> vdd edge and back (CAP_EDGE, summed CAP_SETTLE past
    each edge) over vdd, the mean of both edges; pads at the arcs' levels (PADP > PADN)."""
    t0, r = 2e-9, CAP_EDGE
    pwl = (f"pwl(0 0 {t0:.4e} 0 {t0 + r:.4e} {VDD} {t0 + r + CAP_SETTLE:.4e} {VDD} "
           f"{t0 + 2 * r + CAP_SETTLE:.4e} 0)")
    t_end = t0 + 2 * (r + CAP_SETTLE)
    body = supplies(en=f"Ven en 0 {pwl}") + [f"Vp padp 0 {VCM_ARC + VID_ARC / 2}",
                                              f"Vn padn 0 {VCM_ARC - VID_ARC / 2}"]
    ctrl = [f"tran 2p {t_end:.4e}",
            f"meas tran q_rise integ i(ven) from={t0:.4e} to={t0 + r + CAP_SETTLE:.4e}",
            f"meas tran q_fall integ i(ven) from={t0 + r + CAP_SETTLE:.4e} to={t_end:.4e}"]
    name = f"cap_en_{corner}_{temp:g}".replace("-", "m")
    return (_deck(dut, corner, temp, body, ctrl), run_dir, name, None)


def en_cap(vals: dict) -> float:
    """EN's capacitance (F) from en_cap_job's measures: a source's current into the circuit
    is -i(v), so charging EN on the rising edge reads negative."""
    if "q_rise" not in vals or "q_fall" not in vals:
        raise RuntimeError("EN capacitance: no charge measured")
    c_rise, c_fall = -vals["q_rise"] / VDD, vals["q_fall"] / VDD
    if c_rise <= 0 or c_fall <= 0:
        raise RuntimeError(f"EN capacitance: charge of the wrong sign ({c_rise:g}, {c_fall:g} F)")
    return (c_rise + c_fall) / 2


# ================================================================== family figures, Liberty, vectors
# (what linkpad/families/lvds_rx.py calls: the drawing-free half of the family)

# ------------------------------------------------------------------ figures
def split_corner(key: str):
    c, _, t = key.partition("@")
    return c, float(t) if t else 27.0


def dut_of(cell, p, pex, **kw):
    from linkpad.sim.lvds_rx import pex_dut
    return pex_dut(pex.netlist, pex.subckt, pex.ports, p["input"]["esd_units"], **kw)


def _target_corners(cell):
    from linkpad import targets
    return {t.figure: list(t.at) for t in targets.load(cell)}


FIGS_THR = ("sensitivity_mv", "hysteresis_mv")
PRBS_FIGS = {"prbs7_errors_2g": 2.0e9, "prbs7_errors_1g5": 1.5e9}
FIGS_CLK = ("dcd_ps", "power_core_1g_mw", "power_io_1g_mw", "tpd_ps")


def measure(cell, p, pex, out_dir, corners=("tt", "ss"), dut=None):
    """{figure: {corner: value}} on the extracted netlist (dut: another Dut, e.g. a damaged
    twin, measured by the same benches)."""
    S = sys.modules[__name__]
    out_dir = Path(out_dir)
    dut = dut or dut_of(cell, p, pex)
    want = _target_corners(cell)
    corners = list(corners)
    at = lambda fig, default=("tt", "ss"): [c for c in corners if c in want.get(fig, default)]
    jobs, evals = [], []
    for key in sorted(set(sum((at(f) for f in FIGS_THR + ("input_current_ua",)), []))):
        c, t = split_corner(key)
        j = S.thresholds_job(dut, c, t, out_dir)
        jobs.append(j)
        evals.append(("thr", key, j))
    for fig, rate in PRBS_FIGS.items():
        for key in at(fig, ()):
            c, t = split_corner(key)
            j = S.prbs_job(dut, c, t, rate, out_dir, probes=("v(y)", "v(padp)", "v(padn)"))
            jobs.append(j)
            evals.append((fig, key, j))
    for key in sorted(set(sum((at(f) for f in FIGS_CLK), []))):
        c, t = split_corner(key)
        j = S.clock_job(dut, c, t, 1e9, out_dir)
        jobs.append(j)
        evals.append(("clk", key, j))
    S.run_jobs(jobs)
    # the thresholds' second pass: fine DC sweeps across the trips the first pass found
    fine = []
    for kind, key, j in evals:
        if kind == "thr":
            c, t = split_corner(key)
            spans = S.fine_spans(S.thresholds_eval(j[1], j[4], j[5]))
            fine.append((key, spans, S.thresholds_job(dut, c, t, out_dir, cms=sorted(spans), spans=spans,
                                                      step=S.DC_FINE, tag="f") if spans else None))
    S.run_jobs([f[2] for f in fine if f[2]])
    res = {}
    put = lambda fig, key, v: res.setdefault(fig, {}).__setitem__(key, v)
    for key, spans, j in fine:
        tr = S.trips(S.thresholds_eval(j[1], j[4], j[5])) if j else {}
        for fig, v in S.threshold_figures(tr).items():
            put(fig, key, v)
    for kind, key, j in evals:
        if kind == "thr":
            continue
        elif kind in PRBS_FIGS:
            r = S.prbs_eval(Path(j[1]) / j[3], j[4], j[5])
            put(kind, key, r["errors"])
            put(kind.replace("errors", "eye_ui"), key, round(r["eye_ui"], 3))
        else:
            r = S.clock_eval(Path(j[1]) / j[3], j[4])
            put("dcd_ps", key, round(r["dcd"] * 1e12, 1) if r.get("dcd") is not None else "no output")
            put("tpd_ps", key, round(max(r["tplh"], r["tphl"]) * 1e12, 1) if r.get("dcd") is not None
                else "no output")
            put("power_core_1g_mw", key, round(r["p_core"] * 1e3, 4))
            put("power_io_1g_mw", key, round(r["p_io"] * 1e3, 4))
    iin = [(key, S.input_current(dut, *split_corner(key), out_dir)) for key in at("input_current_ua")]
    for key, v in iin:
        put("input_current_ua", key, round(v * 1e6, 4))
    (out_dir / "figures.json").write_text(json.dumps(res, indent=1))
    return res


# ------------------------------------------------------------------ Liberty (extracted netlist)
LIB_SLEWS = (0.05, 0.2)        # ns, input transition (20-80 %) index
LIB_LOADS = (0.005, 0.05)      # pF, Y load index
LIB_TEMP = {"tt": 27.0, "ss": 125.0}   # the Liberty corners: typical, and slow at its hot end


def characterise_arcs(dut, corner, temp, out_dir, slews=LIB_SLEWS, loads=LIB_LOADS,
                      arcs=("PADP", "PADN", "EN")) -> dict:
    """{arc: {table: [[ns per load] per slew]}} from arc_job/arc_eval."""
    S = sys.modules[__name__]
    jobs = [(a, i, k, S.arc_job(dut, corner, temp, a, s * 1e-9, c * 1e-12, out_dir))
            for a in arcs for i, s in enumerate(slews) for k, c in enumerate(loads)]
    S.run_jobs([j[3] for j in jobs])
    out = {}
    for a, i, k, j in jobs:
        r = S.arc_eval(Path(j[1]) / j[3], j[4], j[5])
        for tab, v in r.items():
            out.setdefault(a, {}).setdefault(tab, [[0.0] * len(loads) for _ in slews])[i][k] = v * 1e9
    return out


def pin_caps(dut, corner, temp, out_dir) -> dict:
    """{pin: pF}: the pads small-signal at their operating point (pin_cap_job), EN by the
    charge of a full edge (en_cap_job)."""
    S = sys.modules[__name__]
    from linkpad.sim.ngspice import run_many
    jobs = [S.pin_cap_job(dut, corner, temp, out_dir), S.en_cap_job(dut, corner, temp, out_dir)]
    (v, _), (e, _) = run_many([j[:3] for j in jobs])
    out = {p: v[f"c_{p.lower()}"] * 1e12 for p in ("PADP", "PADN")}
    out["EN"] = S.en_cap(e) * 1e12
    return out


def liberty(cell, p, pex, corner, out_dir, dut=None) -> str:
    """Liberty text of the cell at `corner` ('tt' at 27 C, 'ss' at 125 C), characterised on
    the extracted netlist with the tx's Liberty writer (linkpad.views.liberty)."""
    S = sys.modules[__name__]
    from linkpad.views.liberty import Arc, LibCell, LibPin, library
    dut = dut or dut_of(cell, p, pex)
    temp = LIB_TEMP[corner]
    tabs = characterise_arcs(dut, corner, temp, out_dir)
    caps = pin_caps(dut, corner, temp, out_dir)
    arcs = [Arc(a, S.ARCS[a][1], slews=LIB_SLEWS, loads=LIB_LOADS, tables=tabs[a])
            for a in ("PADP", "PADN", "EN")]
    pins_ = [LibPin("PADP", "input", caps["PADP"], is_pad=True),
             LibPin("PADN", "input", caps["PADN"], is_pad=True),
             LibPin("EN", "input", caps["EN"]),
             # the bias current input: a pin of the cell (LEF, CDL, Verilog), no logic arc;
             # without it a netlist that connects IBIAS does not link (yosys, OpenSTA)
             LibPin("IBIAS", "input", 0.0),
             LibPin("Y", "output", function="EN & PADP & !PADN", max_capacitance=LIB_LOADS[-1],
                    arcs=arcs)]
    from linkpad.pdk import frame
    f = frame()
    c = LibCell(cell, p["cell"]["sites"] * f.site_w * f.height, pins_, pad_cell=True,
                comment="LVDS receiver; PADP/PADN a differential pair (arcs: one pin switches, "
                        f"the other at {S.VCM_ARC} V, swing +-{S.VID_ARC} V); IBIAS and "
                        "supplies not modelled; PADP/PADN capacitance small-signal at 1 MHz at the "
                        "arcs' levels, EN's the charge of a full 0 -> vdd edge over vdd, mean of both edges")
    return library(f"{cell}_{corner}", [c], S.VDD, temp, corner,
                   comment=f"{cell} at {corner} {temp:g} C, iovdd {S.VIO} V, vdd {S.VDD} V; "
                           "characterised on the Magic-extracted netlist")


# ------------------------------------------------------------------ extracted netlist vs Verilog
VEC_T = 2e-9          # s, one combination vector
PRBS_T = 1e-9         # s, one bit of the PRBS stretch
PRBS_BITS = 24


def vectors():
    """(PADP, PADN, EN) per step: every combination, then a PRBS stretch with EN high. With
    EN high and equal inputs the model gives x (no failsafe: the cell's output then depends
    on its history and on the common-mode step); undefined_steps() lists those steps."""
    from linkpad.sim.lvds import prbs7
    combos = [(0, 1, 1), (1, 1, 1), (0, 0, 1), (1, 0, 1), (0, 1, 0), (1, 0, 0), (1, 1, 0), (0, 0, 0),
              (1, 0, 1), (0, 1, 1)]
    return [(v, VEC_T) for v in combos] + [((b, 1 - b, 1), PRBS_T) for b in prbs7(PRBS_BITS, seed=5)]


def undefined_steps(vecs=None) -> list[int]:
    """Indices of the vectors whose output the receiver does not define: EN high, PADP = PADN."""
    return [i for i, ((a, b, e), _) in enumerate(vecs or vectors()) if e and a == b]


def vector_job(dut, corner, temp, out_dir, vecs=None):
    """Drive the vectors into the receiver: logic 1 on a pad = VCM + VID/2, 0 = VCM - VID/2
    (pads) and vdd / 0 (EN), 100 ps ramps; Y sampled at the end of each step."""
    S = sys.modules[__name__]
    vecs = vecs or vectors()
    lv = {"p": (S.VCM_ARC - S.VID_ARC / 2, S.VCM_ARC + S.VID_ARC / 2),
          "n": (S.VCM_ARC - S.VID_ARC / 2, S.VCM_ARC + S.VID_ARC / 2), "e": (0.0, S.VDD)}
    ramp = 100e-12
    pts = {"p": [], "n": [], "e": []}
    t, samples = 0.0, []
    for (a, b, e), T in vecs:
        for k, bit in zip("pne", (a, b, e)):
            pts[k] += [(t, lv[k][bit]), (t + T - ramp, lv[k][bit])]
        t += T
        samples.append(t - ramp * 2)
    pw = lambda k: "pwl(" + " ".join(f"{x:.6e} {y:g}" for x, y in pts[k]) + ")"
    body = S.supplies(f"Ven en 0 {pw('e')}") + [f"Vp padp 0 {pw('p')}", f"Vn padn 0 {pw('n')}"]
    name = f"vec_{corner}_{temp:g}".replace("-", "m")
    return S._wave(dut, corner, temp, body, t, 5e-12, ["v(y)"], out_dir, name) + (samples,)


def vector_states(path, samples) -> list[int]:
    import numpy as np
    from linkpad.sim.lvds_rx import VDD
    a = np.loadtxt(path).T
    return [int(v > VDD / 2) for v in np.interp(samples, a[0], a[1])]


def verilog_states(cell, vtext, out_dir, vecs=None) -> list[int]:
    """Run the Verilog model (iverilog) on the same vectors, sampled at the same points."""
    vecs = vecs or vectors()
    lines = ["`timescale 1ps/1ps", "module tb;", "reg PADP, PADN, EN, IBIAS; wire Y;",
             "wire iovdd, iovss, vdd, vss;",
             f"{cell} dut (.PADP(PADP), .PADN(PADN), .EN(EN), .IBIAS(IBIAS), .Y(Y), .iovdd(iovdd),"
             " .iovss(iovss), .vdd(vdd), .vss(vss));", "initial begin", "IBIAS = 0;"]
    for (a, b, e), T in vecs:
        ps = int(round(T * 1e12))
        lines += [f"PADP = {a}; PADN = {b}; EN = {e};", f"#{ps - 200};", '$display("%b", Y);',
                  "#200;"]
    lines += ["$finish;", "end", "endmodule"]
    from linkpad.sim import verilog as vsim
    stdout = vsim.run(out_dir, "\n".join(lines) + "\n", vtext)
    return [int(x) if x in "01" else -1 for x in stdout.split() if x in ("0", "1", "x", "z")]


# ------------------------------------------------------------------ the rsil low-pass: what it costs
def input_nodes(pex_netlist) -> dict:
    """{'INP': node, 'INN': node} inside the extracted subcircuit: the rsil terminal that is
    not the pad (Magic names internal nets by position)."""
    text = Path(pex_netlist).read_text()
    out = {}
    for m in re.finditer(r"^X\S+ (\S+) (\S+) \S+ rsil ", text, re.M):
        a, b = m.group(1), m.group(2)
        pad = "PADP" if "PADP" in (a.split(".")[0], b.split(".")[0]) else "PADN"
        out["INP" if pad == "PADP" else "INN"] = b if a.split(".")[0] == pad else a
    if set(out) != {"INP", "INN"}:
        raise RuntimeError(f"{pex_netlist}: rsil input nodes not found ({out})")
    return out


def ac_job(dut, corner, temp, run_dir, nodes, package=True, tag=""):
    """Small-signal differential transfer from the driver current (through the package
    and termination) to the die pads and to the preamp gates (INP - INN), 10 MHz .. 50 GHz."""
    inp, inn = (f"v(xdut.x1.{nodes['INP']})", f"v(xdut.x1.{nodes['INN']})")
    body = supplies() + [f"Vcm vcm 0 1.2", f"Rcp bp vcm {R_CM:g}", f"Rcn bn vcm {R_CM:g}",
                         "Ip 0 bp dc 0 ac 0.5", "In bn 0 dc 0 ac 0.5"]
    if package:
        from linkpad.sim.lvds import package_subckt
        body += [package_subckt(c=C_BOARD).strip(), "Xpkp padp bp lvds_pkg", "Xpkn padn bn lvds_pkg"]
    else:
        body += ["Rpkp padp bp 1e-3", "Rpkn padn bn 1e-3"]
    body += [f"Cpadp padp 0 {C_PAD:g}", f"Cpadn padn 0 {C_PAD:g}", "Rterm padp padn 100"]
    name = f"ac_{corner}_{temp:g}{tag}".replace("-", "m")
    out = f"{name}.dat"
    ctrl = ["set wr_singlescale", "option numdgt=7", "ac dec 40 1e7 5e10",
            f"let hin = mag({inp} - {inn})", "let hpad = mag(v(padp) - v(padn))",
            f"wrdata {out} hpad hin"]
    return (_deck(dut, corner, temp, body, ctrl), run_dir, name, out)


def ac_eval(path) -> dict:
    """-3 dB frequencies (from the 10 MHz value) of the pad and the preamp-input responses,
    and the peaking of each above its low-frequency value (dB)."""
    import numpy as np
    a = np.loadtxt(path).T
    f, hp, hi = a[0], a[1], a[2]
    out = {}
    for k, h in (("pad", hp), ("in", hi)):
        h0 = h[0]
        below = np.nonzero(h < h0 / math.sqrt(2))[0]
        out[f"f3db_{k}_ghz"] = float(f[below[0]] / 1e9) if len(below) else None
        out[f"peak_{k}_db"] = float(20 * math.log10(h.max() / h0))
    return out


def step_job(dut, corner, temp, run_dir, nodes, tag=""):
    """One driver edge through the package: the ringing at the pads and at the preamp gates."""
    inp, inn = (f"v(xdut.x1.{nodes['INP']})", f"v(xdut.x1.{nodes['INN']})")
    bits = [0] * 4 + [1] * 16
    body = supplies() + link_body(bits, 1e-9, 1.2, delay=0.0)
    name = f"step_{corner}_{temp:g}{tag}".replace("-", "m")
    out = f"{name}.dat"
    ctrl = ["set wr_singlescale", "option numdgt=7", "tran 2p 12n",
            f"let vin = {inp} - {inn}", "let vpad = v(padp) - v(padn)", f"wrdata {out} vpad vin"]
    return (_deck(dut, corner, temp, body, ctrl), run_dir, name, out)


def step_eval(path, t_edge=4e-9) -> dict:
    """Overshoot (% of the settled step) and peak-to-peak ringing after the first peak, at
    the pads and at the preamp gates."""
    import numpy as np
    a = np.loadtxt(path).T
    t = a[0]
    out = {}
    for k, v in (("pad", a[1]), ("in", a[2])):
        v0 = np.interp(t_edge - 0.5e-9, t, v)
        v1 = float(np.mean(v[t > t[-1] - 2e-9]))
        m = t > t_edge
        vv, tt = v[m], t[m]
        step = v1 - v0
        ipk = int(np.argmax(vv))
        out[f"overshoot_{k}_pct"] = float((vv.max() - v1) / step * 100)
        after = vv[(tt > tt[ipk]) & (tt < tt[ipk] + 2e-9)]
        out[f"ring_{k}_mv"] = float((after.max() - after.min()) * 1e3) if len(after) else 0.0
    return out


def max_rate(dut, corner, temp, run_dir, rates, tag=""):
    """The highest rate of `rates` (bit/s, ascending, tried two at a time) received with zero
    PRBS-7 errors, every lower rate also error-free: (rate or None, {rate: (errors, eye_ui)})."""
    res, best = {}, None
    rates = sorted(rates)
    for i in range(0, len(rates), 2):
        chunk = rates[i:i + 2]
        jobs = [prbs_job(dut, corner, temp, r, run_dir, name=f"mr_{corner}_{temp:g}_{r / 1e9:g}{tag}"
                         .replace("-", "m").replace(".", "p")) for r in chunk]
        run_jobs(jobs)
        for r, j in zip(chunk, jobs):
            e = prbs_eval(Path(j[1]) / j[3], j[4], j[5])
            res[r] = (e["errors"], e["eye_ui"])
        for r in chunk:
            if res[r][0] != 0:
                return best, res
            best = r
    return best, res


# ------------------------------------------------------------------ datasheet grid and views
RATES = {"tt": (2.0e9, 2.5e9, 3.0e9, 3.5e9), "ss": (1.5e9, 2.0e9, 2.5e9, 3.0e9)}   # max-rate search


def characterise(cell="linkpad_lvds_rx", corners=("tt", "ss"), temps=(-40.0, 27.0, 125.0)):
    """The datasheet grid on the extracted netlist -> build/<cell>/characterise.json: the
    target figures at every corner x temperature (measure), the max PRBS-7 rate at tt and ss
    (27 C), eyes at the receiver's input (die pads) and output (Y) at the target rates, and
    the rsil low-pass's cost (the same receiver with each rsil shorted: max rate, AC -3 dB
    at the preamp gates, ringing of a driver edge through the package)."""
    from linkpad import cli
    from linkpad.verify.pex import run_pex
    p = cli.params(cell)
    b = cli.BUILD / cell
    px = run_pex(cli.gds(cell), cell, b / "pex")
    keys = [f"{c}@{t:g}" if t != 27.0 else c for c in corners for t in temps]
    figures = measure(cell, p, px, b / "ch", keys)
    out = sheet_data(cell, p, px, figures, b / "ch", b / "ch", b, corners)
    (b / "characterise.json").write_text(json.dumps(out, indent=1, default=str))
    return out


def sheet_data(cell, p, px, figures, meas_dir, run_dir, pic_dir, corners=("tt", "ss")) -> dict:
    """Everything the datasheet prints beside `figures` (measure's, whose PRBS runs lie in
    meas_dir): the rsil section (sheet_rsil: max-rate search with the rsil and with it
    shorted, AC and step runs) and sheet_base's parts; runs into run_dir, eye pictures into
    pic_dir."""
    out = sheet_base(cell, px, figures, meas_dir, pic_dir)
    out.update(sheet_rsil(cell, p, px, run_dir, corners))
    return json.loads(json.dumps(out, default=str))      # as the datasheet reads it back


def sheet_base(cell, px, figures, meas_dir, pic_dir) -> dict:
    """The figures, the extraction's counts, the eyes of measure's PRBS runs and the targets."""
    from linkpad import targets
    out = {"figures": figures, "pex": {"resistors": px.n_r, "capacitors": px.n_c}}
    out["eye"] = eyes(cell, figures, meas_dir, pic_dir)
    out["targets"] = [(r.figure, r.corner, r.measured, r.target.text() if r.target else "", r.met)
                      for r in targets.compare(cell, figures)]
    return json.loads(json.dumps(out, default=str))


def sheet_rsil(cell, p, px, run_dir, corners=("tt", "ss")) -> dict:
    """The max-rate search with the rsil and with it shorted (PRBS-7 runs on RATES), and the AC
    and step runs of both: the sheet's section on the rsil low-pass."""
    dut = dut_of(cell, p, px)
    dsr = dut_of(cell, p, px, short_rsil=True)
    out = {}
    for c in corners:
        for name, d in (("rsil", dut), ("shorted", dsr)):
            best, res = max_rate(d, c, 27.0, run_dir, RATES[c], tag=f"_{name}")
            out.setdefault("max_rate_gbps", {}).setdefault(name, {})[c] = best / 1e9 if best else None
            out.setdefault("rate_sweep", {}).setdefault(name, {})[c] = {f"{r / 1e9:g}": v for r, v in res.items()}
    nodes = input_nodes(px.netlist)
    for c in corners:
        jobs = [f(d, c, 27.0, run_dir, nodes, tag=f"_{name}") for name, d in (("rsil", dut), ("shorted", dsr))
                for f in (ac_job, step_job)]
        run_jobs(jobs)
        for k, (name, kind) in enumerate([(n, f) for n in ("rsil", "shorted") for f in ("ac", "step")]):
            ev = ac_eval if kind == "ac" else step_eval
            out.setdefault(kind, {}).setdefault(name, {})[c] = ev(Path(jobs[k][1]) / jobs[k][3])
    return out


# the rows of the sheet's rsil table that sheet_rsil's runs make (the rest of the sheet comes
# from measure and sheet_base)
RSIL_ROWS = ("| max rate, zero errors", "| -3 dB at the preamp gates", "| ringing p-p at the",
             "| overshoot at the preamp gates")


def eyes(cell, figures, ch_dir, pic_dir) -> dict:
    """Eyes at the target rates from measure's PRBS runs: at the receiver's input (die pads,
    linkpad.sim.lvds.eye: inner height and width) and at Y (errors(): zero-error width)."""
    import numpy as np
    from linkpad.sim.lvds import eye, eye_svg, prbs7
    out = {}
    bits = prbs7(127 + 16)
    Path(pic_dir).mkdir(parents=True, exist_ok=True)
    for fig, rate in PRBS_FIGS.items():
        for key in figures.get(fig, {}):
            c, t = split_corner(key)
            name = f"prbs_{c}_{t:g}_{rate / 1e9:g}".replace("-", "m").replace(".", "p")
            a = np.loadtxt(Path(ch_dir) / f"{name}.dat").T
            ui, delay = 1.0 / rate, 1e-9
            tt = a[0] - delay                    # bit k of the source starts at k * ui
            e_in = eye(tt, a[2] - a[3], ui, 8 * ui, bits=bits)
            e_out = errors(a[0], a[1], bits, ui, delay)
            eye_svg(tt, a[2] - a[3], ui, 8 * ui, Path(pic_dir) / f"eye_in_{name}.svg",
                    f"{cell} die pads, {key}, {rate / 1e9:g} Gb/s PRBS-7")
            eye_svg(tt, a[1] - VDD / 2, ui, 8 * ui, Path(pic_dir) / f"eye_out_{name}.svg",
                    f"{cell} Y - vdd/2, {key}, {rate / 1e9:g} Gb/s PRBS-7")
            out[key] = {"rate_gbps": rate / 1e9, "in_height_mv": e_in.height * 1e3,
                        "in_width_ui": e_in.width_ui, "out_width_ui": e_out[1], "out_errors": e_out[0]}
    return out


def write_liberty(cell="linkpad_lvds_rx", corners=("tt", "ss")):
    from linkpad import cli
    from linkpad.verify.pex import run_pex
    p = cli.params(cell)
    px = run_pex(cli.gds(cell), cell, cli.BUILD / cell / "pex")
    for c in corners:
        text = liberty(cell, p, px, c, cli.BUILD / cell / "lib")
        (cli.ROOT / "cells" / cell / f"{cell}_{c}.lib").write_text(text)


def datasheet(cell="linkpad_lvds_rx") -> str:
    """cells/<cell>/DATASHEET.md from build/<cell>/characterise.json (one page)."""
    from linkpad import cli
    ch = json.loads((cli.BUILD / cell / "characterise.json").read_text())
    text = datasheet_text(cell, ch)
    (cli.ROOT / "cells" / cell / "DATASHEET.md").write_text(text)
    return text


def datasheet_text(cell, ch: dict) -> str:
    """The datasheet's text from a characterise() result (as read back from its JSON)."""
    from linkpad.sim.ngspice import corner_text
    fg = ch["figures"]
    keys = ["tt@-40", "tt", "tt@125", "ss@-40", "ss", "ss@125"]
    fmt = lambda v: "-" if v is None else (f"{v:g}" if isinstance(v, (int, float)) else str(v))
    L = [f"# {cell}: LVDS receiver pad pair", "",
         "Two pad pitches (160 x 180 um, 160 sg13g2_ioSite sites): PADP at the left pad pin, PADN at the",
         "right, each with two kit 2 kV ESD stripes to iovss and two to iovdd (linkpad/draw/diode.py) and a",
         "200 ohm rsil (w 1, l 28 um) into a complementary hv input stage (NMOS and PMOS pairs, 3.3 V) whose",
         "currents are decided in 1.2 V lv devices (diode loads beside a smaller cross-coupled pair), then",
         "inverter / NAND(EN) / inverter to Y.  Y = EN & (PADP > PADN); no failsafe: with PADP = PADN",
         "(shorted or open inputs) Y is not defined (the Verilog model gives x).  IBIAS: 100 uA sourced into the pin by",
         "the bias cell (linkpad_lvds_bias).  Schematic of record: linkpad_lvds_rx.cdl.", "",
         f"Corners: {corner_text()}; temperatures -40 / 27 / 125 C.  Supplies iovdd 3.3 V, vdd 1.2 V.",
         "All figures on the Magic-extracted netlist (R and C; "
         f"{ch['pex']['resistors']} R, {ch['pex']['capacitors']} C) with the kit ESD diode model at the pads.",
         "Link: ideal current-mode LVDS driver (+-3.5 mA, 100 ps edges) -> 2 pF board -> 1 nH bond wire ->",
         "1 pF die pad -> 100 ohm across the die pads; Y loaded by 20 fF.", "",
         "| figure | " + " | ".join(keys) + " | target |", "|---|" + "---|" * (len(keys) + 1)]
    tgt = {f: t for f, c, m, t, met in ch.get("targets", [])}
    for f in sorted(fg):
        L.append(f"| {f} | " + " | ".join(fmt(fg[f].get(k)) for k in keys) + f" | {tgt.get(f, '')} |")
    L += ["", "Thresholds are static: DC sweeps of VID (PADP = CM + VID/2, PADN = CM - VID/2) up and then",
          "down, each point solved from the one before, at the common modes 0.05, 1.2 and 2.35 V; 0.5 mV",
          "steps over +-60 mV find each trip, 2 uV steps across it place it (the midpoint of the step where",
          "Y crosses vdd/2).  Sensitivity = the largest |trip| over the common modes: the least |VID| that",
          "gives a defined Y at DC (it says nothing of speed: tpd_ps and the PRBS figures do).  Hysteresis =",
          "trip_up - trip_dn, the smallest over the common modes; offset = the largest |(trip_up + trip_dn)/2|.",
          f"Repeatability +-{THR_TOL_MV:g} mV: at tt a triangle of VID at 20 us and at 2 ms per ramp reads the same",
          "trips within it (tests/test_lvds_rx.py); a fast ramp reads more, by its slope times the delay.",
          "DCD = |tPHL - tPLH| with a 1 Gb/s 1010 pattern through the link;",
          "power at 1 Gb/s over that pattern (core = vdd 1.2 V; io = iovdd 3.3 V including the 100 uA bias).", ""]
    mr = ch.get("max_rate_gbps", {})
    L += ["## Max PRBS-7 rate, eyes, and the cost of the rsil low-pass", "",
          "| | tt | ss |", "|---|---|---|"]
    for name in ("rsil", "shorted"):
        L.append(f"| max rate, zero errors ({'rsil 200 ohm' if name == 'rsil' else 'rsil shorted'}), Gb/s | "
                 + " | ".join(fmt(mr.get(name, {}).get(c)) for c in ("tt", "ss")) + " |")
    for name in ("rsil", "shorted"):
        ac = ch.get("ac", {}).get(name, {})
        st = ch.get("step", {}).get(name, {})
        L.append(f"| -3 dB at the preamp gates ({name}), GHz | " + " | ".join(
            fmt(round(ac.get(c, {}).get("f3db_in_ghz") or 0, 2)) for c in ("tt", "ss")) + " |")
        L.append(f"| ringing p-p at the preamp gates after an edge ({name}), mV | " + " | ".join(
            fmt(round(st.get(c, {}).get("ring_in_mv", 0), 1)) for c in ("tt", "ss")) + " |")
        L.append(f"| overshoot at the preamp gates ({name}), % | " + " | ".join(
            fmt(round(st.get(c, {}).get("overshoot_in_pct", 0), 1)) for c in ("tt", "ss")) + " |")
    st = ch.get("step", {}).get("rsil", {})
    L.append("| ringing p-p at the die pads, mV | " + " | ".join(
        fmt(round(st.get(c, {}).get("ring_pad_mv", 0), 1)) for c in ("tt", "ss")) + " |")
    L += ["", "Ringing: in this link model (ideal current-mode driver, board and pad capacitance, 100 ohm",
          "across the die pads) a driver edge arrives overdamped at the die pads (overshoot and ringing",
          "read 0 above), so the rsil has no package ringing to remove here; what it costs is a delay of",
          "the preamp-gate edge (about 40 ps at mid-swing, tt) and no zero-error rate on the 0.5 Gb/s grid.",
          "Y width = the share of sampling offsets (1/40 UI steps) with zero errors; input = die pads.",
          "", "| eye (PRBS-7) | rate Gb/s | input height mV | input width UI | Y width UI | errors |",
          "|---|---|---|---|---|---|"]
    for k, e in ch.get("eye", {}).items():
        L.append(f"| {k} | {e['rate_gbps']:g} | {e['in_height_mv']:.0f} | {e['in_width_ui']:.2f} | "
                 f"{e['out_width_ui']:.2f} | {e['out_errors']} |")
    L += ["", "Eye pictures: build/linkpad_lvds_rx/eye_in_*.svg, eye_out_*.svg (made by "
          "`python -m linkpad.sim.lvds_rx characterise`).", ""]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    step = sys.argv[1] if len(sys.argv) > 1 else ""
    if step == "liberty":
        write_liberty()
    elif step == "characterise":
        print(json.dumps(characterise(), indent=1, default=str))
        datasheet()
    elif step == "datasheet":
        datasheet()
    elif step == "eyes":        # recompute the eyes from the characterise run's PRBS data
        from linkpad import cli
        b = cli.BUILD / "linkpad_lvds_rx"
        ch = json.loads((b / "characterise.json").read_text())
        ch["eye"] = eyes("linkpad_lvds_rx", ch["figures"], b / "ch", b)
        (b / "characterise.json").write_text(json.dumps(ch, indent=1, default=str))
        datasheet()
    else:
        raise SystemExit("usage: python -m linkpad.sim.lvds_rx liberty|characterise")
