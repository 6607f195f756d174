"""LVDS bench library: PRBS bit generators, piecewise-linear sources, the package /
link model (bond wire, pad load, 100 ohm termination), waveform reading and eye
measurement.  Built on linkpad/sim/ngspice.py (the one runner and corner table).

Reusable by any LVDS cell (driver and receiver):

    prbs7(n), prbs15(n)                 PRBS bit lists (ITU-T O.150 polynomials x^7+x^6+1,
                                        x^15+x^14+1), any seed but all-zero
    pwl(bits, ui, tr, v0, v1, delay)    an ngspice PWL() body for a NRZ bit stream
    package_subckt()                    .subckt lvds_pkg: bond wire L + R, pad load C
    link_lines(padp, padn, ...)         package on both pads + differential termination
    read_wrdata(path)                   columns of an ngspice `wrdata` file
    eye(t, v, ui, t0, ...)              inner eye height and width of a differential wave
    eye_svg(...)                        eye picture (build only)
    tran(...)                           a transient at a corner/temperature, probes as columns

The driver benches (linkpad_lvds_tx) sit below the generic part; they take a netlist
text and the name/port order of the subcircuit under test, so the same bench runs the
hand CDL and the extracted netlist.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from linkpad.sim.ngspice import model_lines, run_ngspice

# ------------------------------------------------------------------ link model
# The load: 1 nH bond wire, 2 pF per pad, 100 ohm differential termination.
BOND_L = 1e-9          # H, bond wire (issue 11)
BOND_R = 0.1           # ohm, bond wire series resistance (a ~1 mm gold wire is ~0.1 ohm)
PAD_LOAD_C = 2e-12     # F, load capacitance per pad beyond the bond wire (issue 11)
R_TERM = 100.0         # ohm, differential termination at the far end (issue 11)


def prbs(order: int, n: int, seed: int = 1) -> list[int]:
    """n bits of PRBS-7 (x^7 + x^6 + 1) or PRBS-15 (x^15 + x^14 + 1), Fibonacci LFSR."""
    taps = {7: (7, 6), 15: (15, 14), 9: (9, 5), 23: (23, 18), 31: (31, 28)}
    if order not in taps:
        raise ValueError(f"PRBS order {order}: allowed {sorted(taps)}")
    mask = (1 << order) - 1
    s = seed & mask
    if s == 0:
        raise ValueError("PRBS seed must be non-zero")
    a, b = taps[order]
    out = []
    for _ in range(n):
        bit = ((s >> (a - 1)) ^ (s >> (b - 1))) & 1
        s = ((s << 1) | bit) & mask
        out.append(bit)
    return out


def prbs7(n: int, seed: int = 1) -> list[int]:
    return prbs(7, n, seed)


def prbs15(n: int, seed: int = 1) -> list[int]:
    return prbs(15, n, seed)


def pwl(bits, ui: float, tr: float, v0: float, v1: float, delay: float = 0.0) -> str:
    """PWL(...) text of an NRZ stream: each bit holds for ui, edges take tr (10-90 ignored:
    a linear ramp of tr centred on the bit boundary's start)."""
    pts = [(0.0, v1 if bits[0] else v0)]
    prev = bits[0]
    for i, b in enumerate(bits[1:], 1):
        if b != prev:
            t = delay + i * ui
            pts.append((t, v1 if prev else v0))
            pts.append((t + tr, v1 if b else v0))
            prev = b
    return "PWL(" + " ".join(f"{t:.5e} {v:g}" for t, v in pts) + ")"


def package_subckt(l=BOND_L, r=BOND_R, c=PAD_LOAD_C, name="lvds_pkg") -> str:
    """Bond wire (L, R) from the die pad to the package pin, C at the pin.
    Ports: die pin."""
    return (f".subckt {name} die pin\nLbw die bw {l:g}\nRbw bw pin {r:g}\n"
            f"Cload pin 0 {c:g}\n.ends {name}\n")


def link_lines(padp: str, padn: str, outp="outp", outn="outn", l=BOND_L, c=PAD_LOAD_C,
               rterm=R_TERM, name="lvds_pkg") -> str:
    """Package model on each pad and the differential termination between the pins."""
    return (package_subckt(l=l, c=c, name=name) +
            f"Xpkgp {padp} {outp} {name}\nXpkgn {padn} {outn} {name}\n"
            f"Rterm {outp} {outn} {rterm:g}\n")


def read_wrdata(path) -> np.ndarray:
    """ngspice `wrdata` output (t v1 t v2 ...) as an array of columns [t, v1, v2, ...]."""
    a = np.loadtxt(path)
    if a.ndim == 1:
        a = a[None, :]
    cols = [a[:, 0]] + [a[:, i] for i in range(1, a.shape[1], 2)]
    return np.array(cols)


MAX_LATENCY_UI = 8     # UI, longest input-to-output latency the eye's bit alignment searches


@dataclass
class Eye:
    height: float        # V, inner eye opening at the best sampling point
    width_ui: float      # UI, widest span of sampling points whose inner opening exceeds `level`
    phase_ui: float      # UI, best sampling point within the bit (latency modulo 1 UI)
    n_bits: int
    latency_ui: float = 0.0   # UI, best sampling point from the sent bit's start


def eye(t, v, ui: float, t0: float, bits=None, level: float = 0.0, nphase: int = 100,
        t_bits: float = 0.0) -> Eye:
    """Inner eye of a differential wave v(t), bits sampled once per UI from t0 on.

    With `bits` (sent bit k starts at t_bits + k ui): for each sampling delay D from 0 to
    MAX_LATENCY_UI in steps of 1/nphase UI, bit k is read at t_bits + (k + D) ui; the
    opening at D is min(ones) - max(zeros) over the bits read inside [t0, end of wave].
    height is the largest opening; width the longest run of delays whose opening exceeds
    `level` (0: the crossing width), at most 1 UI.  The delay axis is linear, so an eye that
    straddles a bit boundary (latency x.9 .. y.2 UI) is measured whole.
    Without bits: samples at t0 + (k + p) ui split by sign, p in [0, 1) (circular width)."""
    t, v = np.asarray(t), np.asarray(v)
    nb = int((t[-1] - t0) / ui) - 1
    if nb < 8:
        raise ValueError(f"eye: only {nb} UI after t0 in the window")
    if bits is None:
        phases = np.arange(nphase) / nphase
        o = np.empty(nphase)
        for j, p in enumerate(phases):
            s = np.interp(t0 + (np.arange(nb) + p) * ui, t, v)
            ones, zeros = s[s > 0], s[s <= 0]
            o[j] = ones.min() - zeros.max() if len(ones) and len(zeros) else -np.inf
        ok = o > level
        if not ok.any():
            return Eye(float(o.max()), 0.0, float(phases[int(o.argmax())]), nb)
        if ok.all():
            w = 1.0
        else:
            r = np.roll(ok, -int(np.argmin(ok)))
            run = best_run = 0
            for x in r:
                run = run + 1 if x else 0
                best_run = max(best_run, run)
            w = best_run / nphase
        return Eye(float(o.max()), float(w), float(phases[int(o.argmax())]), nb)
    b = np.asarray(bits)
    delays = np.arange(MAX_LATENCY_UI * nphase + 1) / nphase
    o = np.full(len(delays), -np.inf)
    counts = []
    for j, dly in enumerate(delays):
        ts = t_bits + (np.arange(len(b)) + dly) * ui
        ok = (ts >= t0) & (ts <= t[-1])
        counts.append(int(ok.sum()))
        if ok.sum() < 8:
            continue
        s = np.interp(ts[ok], t, v)
        ones, zeros = s[b[ok] == 1], s[b[ok] == 0]
        if len(ones) and len(zeros):
            o[j] = ones.min() - zeros.max()
    k = int(o.argmax())
    good = o > level
    run = best_run = 0
    for x in good:
        run = run + 1 if x else 0
        best_run = max(best_run, run)
    w = min(1.0, best_run / nphase)
    return Eye(float(o[k]), float(w) if good.any() else 0.0, float(delays[k] % 1.0), counts[k],
               float(delays[k]))


def eye_svg(t, v, ui: float, t0: float, path, title=""):
    """Eye picture (2 UI wide, SVG written by hand: no plotting package) for a datasheet;
    made at build, never committed."""
    t, v = np.asarray(t), np.asarray(v)
    m = t >= t0
    tt, vv = t[m] - t0, v[m]
    W, H, pad = 480, 300, 40
    vmax = max(abs(vv).max(), 1e-3) * 1.1
    X = lambda u: pad + u / 2 * (W - 2 * pad)
    Y = lambda y: H / 2 - y / vmax * (H / 2 - pad)
    paths = []
    nui = int(tt[-1] / ui) - 2
    for i in range(nui):
        sel = (tt >= i * ui) & (tt <= (i + 2) * ui)
        if sel.sum() < 2:
            continue
        d = " ".join(f"{X((a - i * ui) / ui):.1f},{Y(b):.1f}" for a, b in zip(tt[sel], vv[sel]))
        paths.append(f'<polyline points="{d}" fill="none" stroke="#1f77b4" stroke-opacity="0.3"/>')
    svg = (f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}">'
           f'<rect width="{W}" height="{H}" fill="white"/>'
           f'<line x1="{pad}" y1="{H/2}" x2="{W-pad}" y2="{H/2}" stroke="#999"/>'
           + "".join(paths) +
           f'<text x="{pad}" y="20" font-size="13">{title}</text>'
           f'<text x="{pad}" y="{H-10}" font-size="11">2 UI; full scale +/-{vmax*1e3:.0f} mV</text></svg>')
    Path(path).write_text(svg)


def tran(deck_body: str, corner: str, run_dir, name: str, probes: list[str], tstop: float,
         tstep: float, temp: float = 27.0, options: str = "") -> np.ndarray:
    """Run a transient of deck_body (devices, sources, includes: no models, no .end) at a
    corner and temperature; return columns [t, probe1, ...] on ngspice's own time points."""
    run_dir = Path(run_dir)
    out = f"{name}.dat"
    deck = "\n".join([f"* {name} {corner} {temp}C", model_lines(corner), ".global sub!",
                      f".temp {temp:g}", ".option rshunt=1e15", f".option {options}" if options else "", deck_body,
                      ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                      f"tran {tstep:g} {tstop:g}",
                      f"wrdata {out} {' '.join(probes)}", ".endc", ".end"])
    run_ngspice(deck, run_dir, name)
    a = np.loadtxt(run_dir / out, skiprows=1)
    return a.T


# ================================================================== driver benches
# linkpad_lvds_tx: ports are mapped by name, so the hand CDL (via linkpad.netlist.to_ngspice)
# and the Magic-extracted subcircuit run on the same bench.
VDD_CORE = 1.2         # V, vdd (core)
VDD_IO = 3.3           # V, iovdd
IBIAS = 100e-6         # A, into the driver's IBIAS pin (linkpad_lvds_bias output; ideal here)
T_EDGE = 50e-12        # s, 1.2 V input edges (a core flop's output)
ESD_LIB = "libs.tech/ngspice/models/sg13g2_esd.lib"


@dataclass
class Dut:
    """A driver netlist on the bench: `text` defines subcircuit `name` with `ports`."""
    text: str
    name: str
    ports: list

    def inst(self, nets: dict, iname="Xdut") -> str:
        missing = [p for p in self.ports if p.split(".")[0].lower() not in nets
                   and p.lower() not in nets]
        if missing:
            raise ValueError(f"{self.name}: bench has no net for port(s) {missing}")
        nodes = [nets.get(p.lower(), nets.get(p.split(".")[0].lower())) for p in self.ports]
        return f"{iname} {' '.join(nodes)} {self.name}"


def dut_from_cdl(path) -> Dut:
    from linkpad import netlist
    text = Path(path).read_text()
    subs = netlist.parse(text, str(path))
    name = next(iter(subs))
    return Dut(netlist.to_ngspice(text, str(path)), name, subs[name].ports)


def dut_from_pex(pex, esd: list | None = None, netlist: str | None = None) -> Dut:
    """The Magic-extracted subcircuit; Magic does not extract the kit ESD diodes
    (Recog.esd), so `esd` lists (model, vdd, pad, vss) instances the wrapper puts back
    between the extracted nets (the devices the kit LVS found there).  `netlist` replaces
    the extracted file (damaged copies)."""
    name = pex.subckt + "_esd"
    ports = list(pex.ports)
    lines = [f".include {Path(netlist or pex.netlist).resolve()}", f".subckt {name} {' '.join(ports)}",
             f"Xc {' '.join(ports)} {pex.subckt}"]
    for i, (model, vdd, pad, vss) in enumerate(esd or []):
        lines.append(f"Xesd{i} {vdd} {pad} {vss} {model}")
    lines.append(f".ends {name}")
    return Dut("\n".join(lines), name, ports)


def _head(dut: Dut, a_src: str, en_src: str, load: str = "link", ibias: float = IBIAS,
          short: str | None = None) -> str:
    from linkpad.pdk import kit_path
    nets = {"a": "a", "en": "en", "ibias": "ibias", "padp": "padp", "padn": "padn",
            "iovdd": "iovdd", "iovss": "0", "vdd": "vdd", "vss": "0"}
    lines = [f".include {kit_path(ESD_LIB)}", dut.text, "Vsub sub! 0 0",
             f"Viovdd iovdd 0 {VDD_IO}", f"Vvdd vdd 0 {VDD_CORE}",
             f"Va a 0 {a_src}", f"Ven en 0 {en_src}",
             f"Ibias 0 ibias {ibias:g}",
             dut.inst(nets)]
    if load == "link":
        lines.append(link_lines("padp", "padn"))
    elif load == "open":
        pass
    else:
        lines.append(load)
    if short:
        lines.append(short)
    return "\n".join(lines)


T_STATIC = 20e-9        # s per static state: the CMFB settles in < 10 ns (studies/lvds_tx)
OPTIONS = "klu"         # ngspice's KLU solver: ~3x faster on the extracted netlists


def _state_figures(r: dict) -> dict:
    """VOD/VOS figures of the two driven states from vod1/vod0 and vos1/vos0."""
    return {"vod": min(abs(r["vod1"]), abs(r["vod0"])), "vod_max": max(abs(r["vod1"]), abs(r["vod0"])),
            "dvod": abs(abs(r["vod1"]) - abs(r["vod0"])), "dvos": abs(r["vos1"] - r["vos0"]),
            "vos_lo": min(r["vos1"], r["vos0"]), "vos_hi": max(r["vos1"], r["vos0"])}


def static(dut: Dut, corner: str, temp: float, run_dir, tag="static", T=T_STATIC) -> dict:
    """EN high, A = 1 for T then A = 0 for T (the CMFB settles); VOD and VOS at the
    package pins at the end of each half; then EN low for T/2."""
    a = f"PWL(0 {VDD_CORE} {T:g} {VDD_CORE} {T + T_EDGE:g} 0)"
    en = f"PWL(0 {VDD_CORE} {2 * T:g} {VDD_CORE} {2 * T + T_EDGE:g} 0)"
    body = _head(dut, a, en)
    cols = tran(body, corner, run_dir, f"{tag}_{corner}_{temp:g}",
                ["v(outp)", "v(outn)", "i(viovdd)", "i(vvdd)"], 2.5 * T, 50e-12, temp, OPTIONS)
    t, vp, vn, iio, icore = cols

    def at(x, tt):
        return float(np.interp(tt, t, x))
    r = {}
    for k, tt in (("1", T - 1e-9), ("0", 2 * T - 1e-9)):
        r[f"vod{k}"] = at(vp, tt) - at(vn, tt)
        r[f"vos{k}"] = (at(vp, tt) + at(vn, tt)) / 2
    r.update(_state_figures(r))
    r["i_on"] = -at(iio, T - 1e-9) - at(icore, T - 1e-9)
    return r


def idle_current(dut: Dut, corner: str, temp: float, run_dir, tag="idle", ibias=IBIAS) -> float:
    """Supply current (iovdd + vdd) with EN low: the larger of the A-low and A-high states
    (operating points)."""
    return max(abs(i_io) + abs(i_vdd) for i_io, i_vdd in idle_states(dut, corner, temp, run_dir, tag, ibias))


def idle_power(dut: Dut, corner: str, temp: float, run_dir, tag="idle", ibias=IBIAS) -> float:
    """Static power (W) the supplies deliver with EN low, each supply's current times its own
    voltage (iovdd 3.3 V, vdd 1.2 V), the larger of the A-low and A-high states (Liberty's
    cell_leakage_power)."""
    return worst_power(idle_states(dut, corner, temp, run_dir, tag, ibias))


def worst_power(states) -> float:
    """The largest power delivered, -(i_io * VDD_IO + i_vdd * VDD_CORE), over
    [(i_io, i_vdd) ...]: ngspice's i(V) flows into the source's + terminal, so a supply that
    delivers reads negative, and current that only passes from one supply into the other
    counts at their difference."""
    return max(-(i_io * VDD_IO + i_vdd * VDD_CORE) for i_io, i_vdd in states)


def idle_states(dut: Dut, corner: str, temp: float, run_dir, tag="idle", ibias=IBIAS) -> list:
    """[(i(iovdd), i(vdd)) with A low, with A high], EN low, operating points (A)."""
    out = []
    for a in (0.0, VDD_CORE):
        body = _head(dut, f"{a}", "0", ibias=ibias)
        name = f"{tag}_{corner}_{temp:g}_{int(a > 0)}"
        deck = "\n".join([f"* {name}", model_lines(corner), ".global sub!", f".temp {temp:g}",
                          ".option rshunt=1e15", f".option {OPTIONS}", body, ".control", "op",
                          "print i(viovdd)", "print i(vvdd)", ".endc", ".end"])
        vals, log = run_ngspice(deck, run_dir, name)
        import re
        m1 = re.search(r"^i\(viovdd\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        m2 = re.search(r"^i\(vvdd\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not (m1 and m2):
            raise RuntimeError(f"{name}: no supply currents in the log")
        out.append((float(m1.group(1)), float(m2.group(1))))
    return out


def prbs_run(dut: Dut, corner: str, temp: float, rate: float, run_dir, nbits: int = 127,
             order: int = 7, tag="prbs", svg=None, ibias=IBIAS, netlist_tag="") -> dict:
    """PRBS at `rate` bit/s through the link; eye, VOS p-p, average power."""
    ui = 1.0 / rate
    warm = 16                                     # bits before the measured stretch
    bits = [1, 0] * (warm // 2) + prbs(order, nbits)
    a = pwl(bits, ui, T_EDGE, 0.0, VDD_CORE)
    body = _head(dut, a, f"{VDD_CORE}", ibias=ibias)
    tstop = (len(bits) + 2) * ui
    cols = tran(body, corner, run_dir, f"{tag}_{corner}_{temp:g}_{rate / 1e9:g}G",
                ["v(outp)", "v(outn)", "i(viovdd)", "i(vvdd)"], tstop, min(ui / 50, 10e-12), temp,
                OPTIONS)
    t, vp, vn, iio, icore = cols
    t0 = warm * ui
    vd = vp - vn
    e = eye(t, vd, ui, t0, bits=bits)
    m = t >= t0
    vos = (vp + vn) / 2
    pw = -(np.trapezoid(iio[m], t[m]) * VDD_IO + np.trapezoid(icore[m], t[m]) * VDD_CORE) / (t[m][-1] - t[m][0])
    if svg:
        eye_svg(t, vd, ui, t0, svg, f"{corner} {temp:g} C, {rate / 1e9:g} Gb/s PRBS-{order}")
    return {"eye_h": e.height, "eye_w": e.width_ui, "vos_pp": float(vos[m].max() - vos[m].min()),
            "power": float(pw), "rate": rate}


def short_current(dut: Dut, corner: str, temp: float, run_dir, tag="short", ibias=IBIAS) -> dict:
    """Operating points: each pad shorted to iovss at the die pad (A high and low), the
    current into the short; and PADP shorted to PADN.  isc = the largest pad-to-ground one."""
    import re
    out = {}
    cases = [(f"{pad}_{int(a > 0)}", f"{a}", f"Vshort {pad} 0 0") for pad in ("padp", "padn")
             for a in (0.0, VDD_CORE)] + [("p_to_n", f"{VDD_CORE}", "Vshort padp padn 0")]
    for key, a, short in cases:
        body = _head(dut, a, f"{VDD_CORE}", load="open", short=short, ibias=ibias)
        name = f"{tag}_{key}_{corner}_{temp:g}"
        deck = "\n".join([f"* {name}", model_lines(corner), ".global sub!", f".temp {temp:g}",
                          ".option rshunt=1e15", f".option {OPTIONS}", body, ".control", "op",
                          "print i(vshort)", ".endc", ".end"])
        _, log = run_ngspice(deck, run_dir, name)
        m = re.search(r"^i\(vshort\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise RuntimeError(f"{name}: no short current in the log")
        out[key] = abs(float(m.group(1)))
    out["isc"] = max(v for k, v in out.items() if k != "p_to_n")
    return out


def pad_capacitance(dut: Dut, corner: str, temp: float, run_dir, tag="cpad", ibias=IBIAS,
                    freq: float = 100e6) -> float:
    """Capacitance of PADP to ground (F), driver disabled (EN low), pad held at 1.25 V DC
    through the AC source, PADN open: Im(Y)/(2 pi f) at `freq`."""
    import re
    body = _head(dut, "0", "0", load="open", ibias=ibias,
                 short="Vpad padp 0 dc 1.25 ac 1")
    name = f"{tag}_{corner}_{temp:g}"
    deck = "\n".join([f"* {name}", model_lines(corner), ".global sub!", f".temp {temp:g}",
                      ".option rshunt=1e15", f".option {OPTIONS}", body, ".control",
                      f"ac lin 1 {freq:g} {freq:g}", f"let c = -imag(i(vpad))/(2*pi*{freq:g})",
                      "print c", ".endc", ".end"])
    _, log = run_ngspice(deck, run_dir, name)
    m = re.search(r"^c\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise RuntimeError(f"{name}: no capacitance in the log")
    return float(m.group(1))


def static_op(dut: Dut, corner: str, temp: float, run_dir, tag="op", ibias=IBIAS) -> dict:
    """The static figures from two operating points (A high, A low; EN high): VOD and VOS
    at the package pins, their changes between states, supply current.  The CMFB has one
    equilibrium (a starved amplifier leaves the bottom tail off; the fixed top tail lifts
    the pads back), which the transient bench `static` confirms at tt and ss."""
    import re
    body = _head(dut, f"{VDD_CORE}", f"{VDD_CORE}", ibias=ibias)
    name = f"{tag}_{corner}_{temp:g}"
    probes = "v(outp) v(outn) i(viovdd) i(vvdd)"
    deck = "\n".join([f"* {name}", model_lines(corner), ".global sub!", f".temp {temp:g}",
                      ".option rshunt=1e15", f".option {OPTIONS}", body, ".control",
                      "op", f"print {probes}", "alter va dc=0", "op", f"print {probes}",
                      ".endc", ".end"])
    _, log = run_ngspice(deck, run_dir, name)
    vals = {}
    for k in ("v(outp)", "v(outn)", "i(viovdd)", "i(vvdd)"):
        vals[k] = [float(x) for x in re.findall(rf"^{re.escape(k)}\s*=\s*([-+0-9.eE]+)", log, re.M)]
        if len(vals[k]) != 2:
            raise RuntimeError(f"{name}: expected two operating points of {k}; see {name}.log")
    r = {}
    for i, k in ((0, "1"), (1, "0")):
        vp, vn = vals["v(outp)"][i], vals["v(outn)"][i]
        r[f"vod{k}"] = vp - vn
        r[f"vos{k}"] = (vp + vn) / 2
    r.update(_state_figures(r))
    r["i_on"] = -(vals["i(viovdd)"][0] + vals["i(vvdd)"][0])
    return r


# ------------------------------------------------------------------ characterisation
# Liberty arcs of the driver: the pins carry a load C each and the 100 ohm termination
# between them (the condition an LVDS pad always sees); no bond wire (the pin is the die pad).
CHAR_T = 12e-9          # s between events in the characterisation transient (> enable delay: at ss
                        # into 5 pF the enabled pads settle ~7.5 ns after EN, the CMFB pulling
                        # the common mode back from the top tail's faster start)
CHAR_EVENTS = ("a_fall", "a_rise", "en_fall", "en_rise")


def _cross(t, v, level, t0, rising):
    """First time after t0 that v crosses level in the given direction (linear interp)."""
    m = t >= t0
    tt, vv = t[m], v[m]
    s = (vv >= level) if rising else (vv <= level)
    idx = np.argmax(s)
    if not s.any() or idx == 0:
        return None
    i = idx
    return float(tt[i - 1] + (level - vv[i - 1]) * (tt[i] - tt[i - 1]) / (vv[i] - vv[i - 1]))


def char_point(dut: Dut, corner: str, slew: float, load: float, run_dir, temp: float = 27.0,
               ibias=IBIAS, tag="char", reuse: bool = False) -> dict:
    """One transient at input slew `slew` (s, 20-80 %) and pad load `load` (F): A falls and
    rises (EN high); EN falls and rises with A high, then again with A low.  Returns
    {(pin, related, timing_type, table): seconds}: 50 % delays, 20-80 % transitions; for
    the EN arcs the levels are the pin's enabled value against its disabled one."""
    ramp = slew / 0.6
    T = CHAR_T
    ev_a = [(T, 0), (2 * T, 1), (5 * T, 0)]                 # (time, new A)
    ev_en = [(3 * T, 0), (4 * T, 1), (6 * T, 0), (7 * T, 1)]
    def src(evs, v0):
        pts, v = [(0.0, v0)], v0
        for tt, nv in evs:
            pts += [(tt, v), (tt + ramp, nv * VDD_CORE)]
            v = nv * VDD_CORE
        return "PWL(" + " ".join(f"{x:.5e} {y:g}" for x, y in pts) + ")"
    a = src(ev_a, VDD_CORE)
    en = src(ev_en, VDD_CORE)
    load_txt = f"Cp padp 0 {load:g}\nCn padn 0 {load:g}\nRt padp padn {R_TERM:g}"
    body = _head(dut, a, en, load=load_txt, ibias=ibias)
    name = f"{tag}_{corner}_{temp:g}_{slew * 1e12:.0f}ps_{load * 1e12:.2f}pF"
    dat = Path(run_dir) / f"{name}.dat"
    if reuse and dat.exists():
        cols = np.loadtxt(dat, skiprows=1).T
    else:
        cols = tran(body, corner, run_dir, name, ["v(padp)", "v(padn)"], 8 * T, 10e-12, temp, OPTIONS)
    t, vp, vn = cols
    out = {}

    def lvl(v, tt):
        return float(np.interp(tt, t, v))

    def arc(v, tin, frm, to, key, logic=None):
        """50 % delay and 20-80 % transition from frm to to after tin.  logic: for the EN
        arcs the Liberty direction by the logic value (enable into 1 = rise, disable from
        1 = fall), not by the voltage direction (the disabled pads float above both levels)."""
        r = to > frm
        t50 = _cross(t, v, frm + 0.5 * (to - frm), tin, r)
        t20 = _cross(t, v, frm + 0.2 * (to - frm), tin, r)
        t80 = _cross(t, v, frm + 0.8 * (to - frm), tin, r)
        if None in (t50, t20, t80):
            raise RuntimeError(f"{name}: no transition after t={tin:g}")
        d = ("rise" if r else "fall") if logic is None else logic
        out[key + (f"cell_{d}",)] = t50 - (tin + ramp / 2)
        out[key + (f"{d}_transition",)] = t80 - t20

    for pin, v in (("PADP", vp), ("PADN", vn)):
        v_a1, v_a0 = lvl(v, T - 0.1e-9), lvl(v, 2 * T - 0.1e-9)
        arc(v, T, v_a1, v_a0, (pin, "A", "combinational"))
        arc(v, 2 * T, v_a0, v_a1, (pin, "A", "combinational"))
        for a_val, (toff, ton) in ((1, (3 * T, 4 * T)), (0, (6 * T, 7 * T))):
            val = a_val if pin == "PADP" else 1 - a_val
            von, voff = lvl(v, toff - 0.1e-9), lvl(v, ton - 0.1e-9)
            arc(v, toff, von, voff, (pin, "EN", "three_state_disable"), "fall" if val else "rise")
            arc(v, ton, voff, von, (pin, "EN", "three_state_enable"), "rise" if val else "fall")
    return out


# ------------------------------------------------------------------ logic check
LOGIC_VOD = 0.1         # V: |VOD| above this reads as a driven 0/1 (targets: |VOD| >= 0.25)
LOGIC_Z = 0.03          # V: |VOD| below this with EN low reads as 'z' (the pads float together)


def vectors(prbs_bits: int = 10, hold: float = 10e-9, ui: float = 4e-9) -> list:
    """(A, EN, hold s) steps: every (A, EN) combination entered from every other one, then
    a PRBS-7 stretch with EN high.  Holds cover the enable delay (~5-6 ns extracted, Liberty)."""
    combos = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 1), (1, 0), (0, 1), (1, 1)]
    v = [(a, e, hold) for a, e in combos]
    v += [(b, 1, ui) for b in prbs(7, prbs_bits)]
    return v


def logic_run(dut: Dut, corner: str, vecs, run_dir, temp: float = 27.0, ibias=IBIAS,
              tag="logic", swap_pins: bool = False) -> list:
    """Drive the vectors (link load on the pads) and read the pad state at the end of each
    step: '1' (VOD > LOGIC_VOD), '0' (VOD < -LOGIC_VOD), 'z' (|VOD| < LOGIC_Z), else 'x'.
    The PADN state is the complement of PADP's while driven (one differential reading)."""
    t, pts_a, pts_e = 0.0, [], []
    samples = []
    for a, e, h in vecs:
        pts_a += [(t, a * VDD_CORE), (t + h - T_EDGE, a * VDD_CORE)]
        pts_e += [(t, e * VDD_CORE), (t + h - T_EDGE, e * VDD_CORE)]
        t += h
        samples.append(t - T_EDGE - 0.05e-9)
    a_src = "PWL(" + " ".join(f"{x:.5e} {y:g}" for x, y in pts_a) + ")"
    e_src = "PWL(" + " ".join(f"{x:.5e} {y:g}" for x, y in pts_e) + ")"
    if swap_pins:
        a_src, e_src = e_src, a_src
    body = _head(dut, a_src, e_src, ibias=ibias)
    cols = tran(body, corner, run_dir, f"{tag}_{corner}_{temp:g}", ["v(outp)", "v(outn)"], t, 20e-12,
                temp, OPTIONS)
    tt, vp, vn = cols
    out = []
    for ts in samples:
        vod = float(np.interp(ts, tt, vp - vn))
        out.append("1" if vod > LOGIC_VOD else "0" if vod < -LOGIC_VOD else "z" if abs(vod) < LOGIC_Z else "x")
    return out
