"""Benches of the rail-clamp family (library code, run by `make all`, the CLI and the tests).

The device under test (Dut) is a netlist that defines a subcircuit whose ports hold the
clamp's rail and ground; every other port (the ring nets passing through) is tied to
ground.  Three sources: our hand CDL (linkpad.netlist), Magic's extracted netlist
(linkpad.verify.pex) and the kit's own supply pad with its clamp (pre-layout, for the
comparison rows).  All benches run on linkpad.sim.ngspice (THE runner, THE corner table),
two at a time at most.

Benches (ground port at 0 V; times from the start of each stimulus):
  threshold  main clamp threshold by constant current, Id = ID_PER_SQ * W/L at Vds = 0.1 V,
             on a VTH_W wide device of the main clamp's model and L, at the corner/temperature
  pulse      rail driven through PULSE_R by PULSE_V (3 V lv / 5 V hv), PULSE_EDGE edges,
             PULSE_HOLD flat top: on-time = from the gate's first rise above the threshold to
             the LAST time it leaves the threshold; dips = times it fell below and came back;
             rail maximum over the second half of the pulse
  iforce     IFORCE_A forced into the rail for IFORCE_W (PULSE_EDGE edges): the rail maximum
             (turn-on peak included) and the settled rail at the end
  hbm        2 kV human-body model (HBM_C charged to HBM_V, HBM_R, series HBM_L: the
             JS-001 network with its stated series inductance): rail maximum over the whole
             discharge, until the HBM capacitor itself sits below the limit
  poweron    rail ramped 0 -> Vnom in POWERON_EDGE: time after the ramp until the rail
             current stays within 2x the DC leakage ("> window" past POWERON_WINDOW)
  ramp       rail ramped 0 -> Vnom in RAMP_T: does the gate pass the threshold, peak current
  leak       DC rail current at Vnom
A figure that a window truncates comes back as math.inf and is printed "> window".
"""
from __future__ import annotations

import concurrent.futures as cf
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from linkpad import netlist as NL
from linkpad.pdk import kit_path
from linkpad.sim.ngspice import CORNERS, TEMPS, model_lines, run_ngspice

DOMAINS = {
    # nominal supply (V), ESD-like pulse amplitude (V), rail limit at 1.33 A (V) and its source:
    # drain breakdown minimum of the protected devices, SG13G2_os_process_spec.pdf (BVDSSN013,
    # W/L 10/0.13; BVDSSNHV045, W/L 10/0.45); the spec gives no oxide breakdown figure.
    "lv": {"vnom": 1.2, "vpulse": 3.0, "limit": 2.0, "limit_src": "BVDSSN013 >= 2.0 V"},
    "hv": {"vnom": 3.3, "vpulse": 5.0, "limit": 5.3, "limit_src": "BVDSSNHV045 >= 5.3 V"},
}
ID_PER_SQ = 100e-9          # threshold current per W/L square (A)
VTH_W = 10e-6               # width of the threshold device (m)
VTH_VDS = 0.1               # drain voltage of the threshold sweep (V)
PULSE_R = 50.0              # source resistance of the ESD-like pulse (ohm)
PULSE_DELAY = 10e-9
PULSE_EDGE = 2e-9
PULSE_HOLD = 1e-6
PULSE_WINDOW = 1.3e-6       # on-time past this is "> window"
IFORCE_A = 1.33             # peak current of a 2 kV HBM (2 kV / 1.5 kohm)
IFORCE_W = 100e-9           # long enough for the rail to settle (seen: flat after ~20 ns)
HBM_V, HBM_C, HBM_R = 2000.0, 100e-12, 1500.0
HBM_L = 7.5e-6              # series inductance of the JS-001 tester network, stated
HBM_WINDOW = 2e-6           # 13 time constants of 100 pF x 1.5 kohm
POWERON_EDGE = 2e-9
POWERON_WINDOW = 2e-6       # the return target is 1 us; past 2 us: "> window"
POWERON_PAST = 50e-9        # simulated beyond the window, never judged (see poweron)
RAMP_T = 1e-6               # the slow power-on ramp that must not trigger the clamp
RAMP_WINDOW = 0.3e-6        # after the ramp: the gate's peak is on the ramp
SHUNT_OHM = 1e15            # DC path for capacitor-only (floating) extracted nodes
OPTIONS = ".options gmin=1e-15 abstol=1e-14 reltol=1e-4 method=gear"   # pA-level benches
# large-signal benches (mA..A, volts): ngspice's default accuracy; the pA-level tolerances
# above made an oscillating detector's transient crawl (tens of minutes) for no visible change
OPTIONS_LARGE = ".options gmin=1e-12 abstol=1e-12 reltol=1e-3 method=gear"
# Large-signal transients (shunt): the runs tried in turn, each only when ngspice stopped the one
# before with "Timestep too small": (options, divisor of the bench's step limit tmax), each as
# accurate as the one before or more.  The default accuracy first; then the strict accuracy of
# the pA benches (seen: rc_lv ss pulse at 308 ns); then the strict accuracy with tmax halved,
# then quartered.  Why a run stops: the rc detector's relaxation oscillation (rc_lv ff pulse:
# rail held near 0.52 V, spikes to 1.6 V every 5-10 ns) has regenerative edges; a Newton step
# across one fails, the retries at 1/8 of the step fail too (iterates far off: the r3_cmc "vmax"
# warning) down to 2.5e-21 s, and ngspice stops ("trouble with node" = the clamp gate).  Which
# edge, if any, depends on the round-off, so on the netlist's node names and order: two
# extractions of one layout that differ only there (rc_lv, HOME of 11 and 16 characters) gave
# a pass and a stop with the same options.  The later runs give the same figures within the
# stated tolerance (rc_lv ff on-time: 1003.16 ns on the HOME-16 netlist, 1003.20 on the HOME-11
# one, 1003.17 on the sealed one; rail 1.910 V on all three).
LARGE_RUNS = ((OPTIONS_LARGE, 1), (OPTIONS, 1), (OPTIONS, 2), (OPTIONS, 4))
# pA-level benches: 1e16 ohm from every node to ground.  Some extracted nodes (the rppd
# serpentine's sub-nodes at ss) leave the first DC matrix singular and ngspice falls back to
# gmin stepping; with the shunt the DC point is solved directly (same leakage to 1e-5,
# rc_lv ss 29.44 nA) and a singular matrix is refused.  It carries < 1 fA per node.
DC_SHUNT = ".options rshunt=1e16"
WORKERS = 2                 # at most two ngspice jobs at a time (the CI host has two cores)

KIT_SPI = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_PADS = {"lv": ("sg13g2_IOPadVdd", "vdd", "vss", "sg13_hv_nmos", 0.6e-6),
            "hv": ("sg13g2_IOPadIOVdd", "iovdd", "iovss", "sg13_hv_nmos", 0.6e-6)}


class BenchError(RuntimeError):
    pass


@dataclass
class Dut:
    text: str               # netlist text that defines `subckt`
    subckt: str
    ports: list
    rail: str
    gnd: str
    gate: str               # clamp gate node inside the subcircuit
    model: str              # main clamp model and L, for the threshold
    l: float
    domain: str
    extra: str = ""         # model lines the netlist needs beside the corner table
    name: str = ""

    def instance(self) -> str:
        nodes = ["rail" if p == self.rail else "0" for p in self.ports]
        return f"Xdut {' '.join(nodes)} {self.subckt}"

    @property
    def gnode(self) -> str:
        return f"v(xdut.{self.gate})"


# ------------------------------------------------------------------ netlists
def main_clamp(cdl_text: str, cell: str):
    """(model, W, L, gate net) of the widest MOS between the cell's rail and ground ports."""
    s = NL.parse(cdl_text)[cell]
    rail, gnd = s.ports[0], s.ports[1]
    best = None
    for kind, _, nodes, model, p in s.lines:
        if kind != "M" or {nodes[0], nodes[2]} != {rail, gnd}:
            continue
        w = NL.value(p["w"]) * NL.value(p.get("m", "1"))
        if best is None or w > best[1]:
            best = (model, w, NL.value(p["l"]), nodes[1])
    if best is None:
        raise BenchError(f"{cell}: no MOS between {rail} and {gnd}")
    return best


def dut_from_cdl(cdl_path, domain: str) -> Dut:
    text = Path(cdl_path).read_text()
    subs = NL.parse(text, str(cdl_path))
    cell = next(iter(subs))
    model, _, l, g = main_clamp(text, cell)
    s = subs[cell]
    return Dut(NL.to_ngspice(text, str(cdl_path)), cell, s.ports, s.ports[0], s.ports[1], g,
               model, l, domain, name=cell)


def floating_nodes(text: str) -> list[str]:
    """Nodes Magic marks '**FLOATING': only capacitors reach them, the DC point is singular."""
    out = []
    for m in re.finditer(r"^C\S+\s+(\S+)\s+(\S+)\s+\S+\s*\$\s*\*\*FLOATING", text, re.M):
        out.append(m.group(1))
    return sorted(set(out))


def dut_from_pex(pex, rail: str, gnd: str, model: str, w: float, l: float, domain: str) -> Dut:
    """The extracted netlist, its floating nodes given SHUNT_OHM to ground, the gate watched at
    a main clamp finger (model, finger width w, L, drain/source on rail and ground)."""
    text = Path(pex.netlist).read_text()
    gate = None
    for m in re.finditer(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_\w+) .*?w=([0-9.]+)u l=([0-9.]+)u",
                         text, re.M):
        d, g, s = m.group(1), m.group(2), m.group(3)
        if m.group(5) == model and {d.split(".")[0], s.split(".")[0]} == {rail, gnd} and \
                abs(float(m.group(6)) * 1e-6 - w) < 1e-12 and abs(float(m.group(7)) * 1e-6 - l) < 1e-12:
            gate = g
            break
    if gate is None:
        raise BenchError(f"{pex.netlist}: no main clamp finger ({model} w={w} l={l}) between {rail}, {gnd}")
    fl = floating_nodes(text)
    if fl:
        ties = "\n".join(f"Rdcpath{i} {n} {gnd} {SHUNT_OHM:g}" for i, n in enumerate(fl))
        text = re.sub(rf"^\.ends\b", ties + "\n.ends", text, count=1, flags=re.M | re.I)
    return Dut(text, pex.subckt, pex.ports, rail, gnd, gate, model, l, domain, name=pex.subckt)


def kit_netlist() -> str:
    """The kit's sg13g2_io.spi with every dantenna/dpantenna call replaced by a plain junction
    diode (area = l*w; is/n/cj0/m/vj/rs/bv of the kit's dantenna/dpantenna models): the kit
    dantenna stalls ngspice 45 transients (TOOLCHAIN.md).  Made in memory, never in the repo."""
    out = [".model dant_plain D (is=2.315e-19 n=1.009 cj0=9.371e-16 m=0.3036 vj=0.696 "
           "rs=2.193e5 bv=11.64 ibv=3.458e-7)",
           ".model dpant_plain D (is=8.569e-20 n=1.003 cj0=8.252e-16 m=0.3171 vj=0.6628 "
           "rs=1.728e5 bv=12.14 ibv=1e-6)"]
    pat = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(dantenna|dpantenna)\s+l=([0-9.]+)um\s+"
                     r"w=([0-9.]+)um\s*$", re.I)
    n = 0
    for line in kit_path(KIT_SPI).read_text().splitlines():
        m = pat.match(line.strip())
        if m:
            n += 1
            mod = "dant_plain" if m.group(4).lower() == "dantenna" else "dpant_plain"
            out.append(f"D{re.sub(r'[][]', '_', m.group(1))} {m.group(2)} {m.group(3)} {mod} "
                       f"area={float(m.group(5)) * float(m.group(6)):.6g}")
        else:
            out.append(line)
    if n == 0:
        raise BenchError("no dantenna lines found in the kit's sg13g2_io.spi")
    return "\n".join(out) + "\n"


def dut_kit(domain: str) -> Dut:
    """The kit's supply pad with its clamp, its ports in the kit netlist's own order (the kit
    writes `vss vdd iovss iovdd`; a typed order put the rail on the wrong port)."""
    pad, rail, gnd, model, l = KIT_PADS[domain]
    text = kit_netlist()
    ports = NL.subckt_ports(text).get(pad)
    if not ports:
        raise BenchError(f"{KIT_SPI}: no .subckt {pad}")
    return Dut(text, pad, ports, rail, gnd, "ngate", model, l, domain,
               extra="diodes", name=f"kit {pad}")


# ------------------------------------------------------------------ decks
def _diode_lines(corner):
    # the kit's IO pads carry ESD diodes (cornerDIO.lib); its sections follow the MOS corner
    sec = CORNERS[corner][0].replace("mos_", "dio_")
    return f".lib {kit_path('libs.tech/ngspice/models')}/cornerDIO.lib {sec}"


def header(dut: Dut, corner: str, temp: float, title: str, shunt=False) -> str:
    lines = [f"* {title}", model_lines(corner)]
    if dut.extra == "diodes":
        lines.append(_diode_lines(corner))
    lines += [f".temp {temp:g}", ".global sub!", "Vsub sub! 0 0", dut.text, dut.instance(),
              OPTIONS_LARGE if shunt else OPTIONS]
    if not shunt:
        lines.append(DC_SHUNT)
    if shunt:
        # large-signal transients only: 1e14 ohm on every node keeps the solver from aborting
        # on extraction artefacts ("timestep too small"); it carries tens of pA against mA..A
        lines.append(".options rshunt=1e14")
    return "\n".join(lines) + "\n"


def _run(deck, run_dir, name):
    vals, log = run_ngspice(deck, run_dir, name)
    if re.search(r"singular matrix", log, re.I):
        raise BenchError(f"{run_dir}/{name}.log: singular matrix (a node without a DC path)")
    return vals, log


def read_wrdata(path):
    t, cols = [], None
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        try:
            v = [float(x) for x in parts]
        except ValueError:
            continue
        if not v:
            continue
        if cols is None:
            cols = [[] for _ in range(len(v) // 2)]
        t.append(v[0])
        for i, c in enumerate(cols):
            c.append(v[2 * i + 1])
    if not t:
        raise BenchError(f"{path}: no waveform data")
    return t, cols


def _cross(t0, t1, y0, y1, y):
    return t1 if y1 == y0 else t0 + (t1 - t0) * (y - y0) / (y1 - y0)


def _tran(dut, corner, temp, title, body, run_dir, name, probes, tstop, tmax, shunt=False, uic=False,
          partial_ok=False):
    """Run a transient; returns (t, [probe series]).  partial_ok: a run the solver stopped
    ('Timestep too small') returns what it computed, its last time below tstop.  Otherwise a
    large-signal run (shunt) the solver stopped is run again as LARGE_RUNS says (each stopped
    run's log kept as <name>.stop<i>.log); the last one's stop is an error."""
    run_dir = Path(run_dir)
    dat = run_dir / f"{name}.dat"
    for old in run_dir.glob(f"{name}.stop*.log"):
        old.unlink()
    runs = LARGE_RUNS if shunt and not partial_ok else ((None, 1),)
    for i, (opts, div) in enumerate(runs):
        step = tmax / div
        deck = header(dut, corner, temp, title, shunt) + body + "\n.control\n" + \
            f"tran {step / 4:.3g} {tstop:.4g} 0 {step:.3g}{' uic' if uic else ''}\n" + \
            f"wrdata {name}.dat {' '.join(probes)}\n.endc\n.end\n"
        if opts is not None:
            deck = deck.replace(OPTIONS_LARGE, opts)
        if dat.exists():
            dat.unlink()
        try:
            _run(deck, run_dir, name)
        except RuntimeError:
            log = (run_dir / f"{name}.log").read_text()
            stopped = "Timestep too small" in log
            if partial_ok and stopped and dat.exists():
                break
            if not stopped or i == len(runs) - 1:
                raise
            (run_dir / f"{name}.log").replace(run_dir / f"{name}.stop{i}.log")
            continue
        break
    return read_wrdata(dat)


# ------------------------------------------------------------------ benches
def threshold(model, l, corner, temp, run_dir):
    pol = -1 if "pmos" in model else 1
    name = f"vth_{model}_{l * 1e6:g}_{corner}_{temp:g}".replace(".", "p").replace("-", "m")
    deck = "\n".join([f"* threshold {model} L={l}", model_lines(corner), f".temp {temp:g}",
                      f"Vd d 0 {VTH_VDS * pol:g}", "Vg g 0 0",
                      f"X1 d g 0 0 {model} w={VTH_W * 1e6:g}u l={l * 1e6:g}u ng=1",
                      ".control", f"dc Vg 0 {2.0 * pol:g} 0.002",
                      f"let id = {'' if pol > 0 else '-'}-i(Vd)",
                      f"meas dc vth when id={ID_PER_SQ * VTH_W / l:g} cross=1", ".endc", ".end"])
    vals, _ = _run(deck, run_dir, name)
    if "vth" not in vals:
        raise BenchError(f"{run_dir}/{name}.log: no threshold crossing")
    return abs(vals["vth"])


def gate_times(t, vg, vth, t_from=0.0):
    """(on-time, dips): from the gate's first rise above vth to the last time it leaves vth;
    math.inf when it is still above at the end of the window; dips = falls below vth that
    came back above."""
    t_on, falls, t_off = None, 0, None
    for i in range(1, len(t)):
        if t[i] < t_from:
            continue
        if vg[i - 1] < vth <= vg[i]:
            if t_on is None:
                t_on = _cross(t[i - 1], t[i], vg[i - 1], vg[i], vth)
            elif t_off is not None:
                falls += 1          # it had left and came back: a dip
                t_off = None
        elif t_on is not None and vg[i - 1] >= vth > vg[i]:
            t_off = _cross(t[i - 1], t[i], vg[i - 1], vg[i], vth)
    if t_on is None:
        return 0.0, 0
    if t_off is None:
        return math.inf, falls
    return t_off - t_on, falls


def pulse(dut, corner, temp, vth, run_dir, tag):
    v = DOMAINS[dut.domain]["vpulse"]
    body = "\n".join([f"Vp src 0 PULSE(0 {v:g} {PULSE_DELAY:g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
                      f"{PULSE_HOLD:g} 10u)", f"Rs src rail {PULSE_R:g}"])
    t, (vr, vg) = _tran(dut, corner, temp, f"ESD-like pulse {v} V", body, run_dir, f"{tag}_pulse",
                        ["v(rail)", dut.gnode], PULSE_WINDOW, 2e-9, shunt=True)
    on, dips = gate_times(t, vg, vth)
    end = PULSE_DELAY + PULSE_EDGE + PULSE_HOLD
    half = [x for tt, x in zip(t, vr) if end - PULSE_HOLD / 2 <= tt <= end]
    return {"ontime_ns": on * 1e9, "dips": dips, "pulse_rail_v": max(half)}


def iforce(dut, corner, temp, run_dir, tag):
    body = f"Ip 0 rail PULSE(0 {IFORCE_A:g} 10n 2n 2n {IFORCE_W:g} 10u)"
    t, (vr,) = _tran(dut, corner, temp, f"forced {IFORCE_A} A", body, run_dir, f"{tag}_iforce",
                     ["v(rail)"], 10e-9 + 2e-9 + IFORCE_W, 1e-9, shunt=True)
    end = t[-1]
    return {"iforce_rail_v": max(vr),
            "iforce_settled_v": max(x for tt, x in zip(t, vr) if tt >= end - 10e-9)}


def hbm(dut, corner, temp, run_dir, tag):
    """Whole 2 kV HBM discharge.  Past the window the HBM capacitor (the only source) must sit
    below the rail limit, or the figure is "> window"."""
    lim = DOMAINS[dut.domain]["limit"]
    body = "\n".join([f"Chbm hbm 0 {HBM_C:g} ic={HBM_V:g}", f"Rhbm hbm hl {HBM_R:g}",
                      f"Lhbm hl rail {HBM_L:g} ic=0"])
    t, (vr, vh, vg) = _tran(dut, corner, temp, "2 kV HBM", body, run_dir, f"{tag}_hbm",
                            ["v(rail)", "v(hbm)", dut.gnode], HBM_WINDOW, 2e-9, shunt=True, uic=True,
                            partial_ok=True)
    vmax = max(vr)
    stopped = t[-1] < HBM_WINDOW * (1 - 1e-6)
    if vh[-1] > lim and vmax <= lim:
        vmax = math.inf             # the event is not over when the window (or the solver) ends
    late = [x for tt, x in zip(t, vr) if tt >= 200e-9] or [math.nan]
    out = {"hbm_rail_v": vmax, "hbm_rail_late_v": max(late), "hbm_cap_end_v": vh[-1]}
    if stopped:
        # the rail ran away (the clamp let go with the HBM capacitor still charged) and the
        # solver stopped: the maximum so far is a lower bound, over the limit
        out["hbm_solver_stop_ns"] = t[-1] * 1e9
    return out


# ngspice's last resort when Newton, gmin and source stepping find no DC point (on by default in
# ngspice 45): a 10 us transient from rest whose end it takes as the operating point.  Nodes
# that float on fA keep there what 10 us left them, so such a "DC" current is not a leakage:
# linkpad_clamp_cc_hv at tt@-40 (its detector node a is held only by subthreshold diodes) gave
# 53.8 pA on one extraction and 127 pA on another of the same layout, and 12.5 / 53.5 pA on
# the second with more iterations or the KLU solver, each of those converged.
TRAN_OP = "Transient op started"


def leak_figures(dut, corner, temp, run_dir, tag) -> dict:
    """{'leak_a': the rail current at nominal supply}, and 'leak_tran_op': True when ngspice
    found no DC point and took its transient-op fallback (the figure is then not a DC leakage;
    the datasheet says so)."""
    deck = header(dut, corner, temp, "DC leakage") + "\n".join([
        f"Vdd rail 0 {DOMAINS[dut.domain]['vnom']:g}", ".control", "op", "let ileak = -i(Vdd)",
        "print ileak", ".endc", ".end"])
    vals, log = _run(deck, run_dir, f"{tag}_leak")
    if "ileak" not in vals:
        raise BenchError(f"{run_dir}/{tag}_leak.log: no leakage printed")
    out = {"leak_a": vals["ileak"]}
    if TRAN_OP in log:
        out["leak_tran_op"] = True
    return out


def leak(dut, corner, temp, run_dir, tag):
    return leak_figures(dut, corner, temp, run_dir, tag)["leak_a"]


def return_time(t, iv, lim, end):
    """Seconds after the power-on edge until |i| stays within lim, judged on samples up to
    `end` only; math.inf when it is still above at the window's last sample."""
    last, t_end = 0.0, 0.0
    for tt, i in zip(t, iv):
        if tt > end:
            break
        t_end = tt
        if abs(i) > lim:
            last = tt
    return math.inf if last >= t_end - 1e-12 else max(0.0, last - POWERON_EDGE)


def poweron(dut, corner, temp, ileak, run_dir, tag):
    """Judged on the window only; the transient runs POWERON_PAST beyond it, because the
    solver's final time point can carry a current step of its own (seen by the hv clamp work on
    cc_hv ss: -1.3e-10 A after -9e-12 A the point before), which read a ~870 ns return as
    "> window"."""
    vnom = DOMAINS[dut.domain]["vnom"]
    body = f"Vdd rail 0 PWL(0 0 {POWERON_EDGE:g} {vnom:g})"
    end = POWERON_EDGE + POWERON_WINDOW
    t, (iv,) = _tran(dut, corner, temp, "2 ns power-on", body, run_dir, f"{tag}_poweron",
                     ["i(Vdd)"], end + POWERON_PAST, 5e-9)
    ret = return_time(t, iv, 2 * abs(ileak), end)
    return {"poweron_return_ns": ret * 1e9}


def ramp(dut, corner, temp, vth, run_dir, tag):
    vnom = DOMAINS[dut.domain]["vnom"]
    body = f"Vdd rail 0 PWL(0 0 {RAMP_T:g} {vnom:g})"
    t, (vg, iv) = _tran(dut, corner, temp, "1 us power-on ramp", body, run_dir, f"{tag}_ramp",
                        [dut.gnode, "i(Vdd)"], RAMP_T + RAMP_WINDOW, 10e-9)
    return {"ramp_gate_v": max(vg), "ramp_trigger": max(vg) > vth, "ramp_ipeak_a": max(-i for i in iv)}


# ------------------------------------------------------------------ sets of benches
FAST = ("pulse", "iforce", "hbm")       # large-signal, 27 C
GRID = ("leak", "poweron", "ramp")      # corner x temperature grid


def key(corner, temp):
    return corner if temp == 27.0 else f"{corner}@{temp:g}"


def run(dut: Dut, out_dir, fast=(("tt", 27.0), ("ss", 27.0)), grid=(), tests=FAST + GRID,
        workers=WORKERS) -> dict:
    """Run the benches; returns {figure: {corner key: value}} with 'vth' per point measured.
    fast: (corner, temp) points for pulse/iforce/hbm; grid: points for leak/poweron/ramp."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    pts = sorted(set(fast) | set(grid), key=lambda p: (p[0], p[1]))
    figs: dict = {}

    def put(res, k):
        for f, v in res.items():
            figs.setdefault(f, {})[k] = v

    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        vth = {p: ex.submit(threshold, dut.model, dut.l, p[0], p[1], out_dir / "vth") for p in pts}
        vth = {p: f.result() for p, f in vth.items()}
        for p in pts:
            put({"vth_v": vth[p]}, key(*p))
        jobs = []
        for c, tmp in fast:
            tag = f"{c}_{tmp:g}".replace("-", "m")
            if "pulse" in tests:
                jobs.append((key(c, tmp), ex.submit(pulse, dut, c, tmp, vth[(c, tmp)], out_dir, tag)))
            if "iforce" in tests:
                jobs.append((key(c, tmp), ex.submit(iforce, dut, c, tmp, out_dir, tag)))
            if "hbm" in tests:
                jobs.append((key(c, tmp), ex.submit(hbm, dut, c, tmp, out_dir, tag)))
        leaks = {}
        for c, tmp in grid:
            tag = f"{c}_{tmp:g}".replace("-", "m")
            if "leak" in tests or "poweron" in tests:
                leaks[(c, tmp)] = ex.submit(leak_figures, dut, c, tmp, out_dir, tag)
            if "ramp" in tests:
                jobs.append((key(c, tmp), ex.submit(ramp, dut, c, tmp, vth[(c, tmp)], out_dir, tag)))
        for (c, tmp), f in leaks.items():
            lf = f.result()
            put(lf, key(c, tmp))
            il = lf["leak_a"]
            if "poweron" in tests:
                tag = f"{c}_{tmp:g}".replace("-", "m")
                jobs.append((key(c, tmp), ex.submit(poweron, dut, c, tmp, il, out_dir, tag)))
        for k, f in jobs:
            put(f.result(), k)
    return figs


def grid_points(corners=tuple(CORNERS), temps=TEMPS):
    return tuple((c, float(t)) for c in corners for t in temps)
