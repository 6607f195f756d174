"""The committed Liberty files of the two timing cells (cells/linkpad_lvds_tx/*_tt.lib, *_ss.lib
and cells/linkpad_lvds_rx/*_tt.lib, *_ss.lib) against ngspice decks written in this module.

What is run, per cell and corner, on the Magic-extracted netlist (conftest.extracted, shared
with the other tests; the kit ESD diodes put back by the project's netlist wrappers
linkpad.families.lvds_tx.dut and linkpad.sim.lvds_rx.pex_dut, used here as the device under
test only).  The decks, sources, loads and the reading of the waveforms are this module's;
no characterisation bench of linkpad.sim.lvds, linkpad.sim.lvds_rx or
linkpad.families.lvds_tx is called.  From the project: the netlist wrappers, the corner
model lines (linkpad.sim.ngspice.model_lines, dio_lines), the ngspice runner (run_ngspice)
and the kit ESD model file name (linkpad.sim.lvds.ESD_LIB).
  - ONE transient, at the temperature the file states (nom_temperature) and at ONE grid
    point of the file's tables: the point where the combinational arcs' cell_rise and
    cell_fall differ most (the largest, over the grid, of the smallest relative
    |cell_rise - cell_fall| among those arcs; for the driver these are its A arcs), so that a
    rise/fall swap stays larger than the tolerance.
      driver: vdd 1.2 V, iovdd 3.3 V, 100 uA into IBIAS, each pad loaded by the grid point's
      capacitance to ground and 100 ohm across PADP-PADN; A and EN ramps whose 20-80 % time
      is the grid point's slew.  The A arcs and both EN arcs (A high, A low) in sequence, in
      the order and 12 ns spacing of the definition (linkpad/sim/lvds.py char_point): the
      driver's common mode is still ringing 12 ns after an enable, so a level read at
      another place of the sequence gives other numbers (measured once with another order,
      outside this module: an A arc read 12 ns after an enable crossed its 50 % level
      0.13 ns after the input, or before it).
      receiver: iovdd 3.3 V, vdd 1.2 V, 100 uA from iovdd into IBIAS, Y loaded by the grid
      point's capacitance; the pads at 1.2 V common mode, a switching pad 1.2 +- 0.35 V with
      the other at 1.2 V, EN arc with PADP - PADN = +0.35 V.  Three receiver instances in
      the one transient (one per arc: PADP, PADN, EN), each from its own DC operating
      point: the receiver's delay still drifts tens of ns after an edge (measured once at
      tt, outside this module: a PADN edge 4 ns after the last one is 2.5 % faster than one
      from rest, 32 ns after still 1.8 %), and the files' first edge of each arc is one from
      rest.
    Numerics: a 10 ps step, the driver with ngspice's default (trapezoidal) integration,
    the receiver with gear, as the tables were made.  Measured once at tt, outside this
    module: at a 2 ps step the 50-75 ps transitions come out 1.1-1.6 % shorter and the
    delays within 0.3 % (the step's own error, common to the tables and this check).
  - ONE deck of DC operating points: each output's logic state for every combination of
    the inputs (driver: A, EN; receiver: PADP > PADN or PADP < PADN, EN), and whether it is
    driven or floating (a +-10 uA probe current into the output: a driven pin moves a few
    hundred ohms' worth, a floating one hundreds of kilohms'); for the driver also the
    supply currents with EN low.  The driver's EN-low points without probe current (pads
    floating on pA of leakage) come from a second deck: PADP pinned by a source swept over
    0..3.3 V, the state read where that source carries no current (see tx_ops).
The waveforms are read with numpy (the wrdata file, linear interpolation between ngspice's
time points).

What is compared, by problems(lib_text, sim) (empty list = agreement):
  - the file's stated conditions (nom_temperature, 50 % delay and 20-80 % slew thresholds,
    ns and pF units, the table templates' variables: input transition, output load) against
    those the simulation ran;
  - every timing group of every output pin: cell_rise, cell_fall, rise_transition,
    fall_transition at the chosen grid point within TOL (0.25 %) of the simulation, and its
    timing_sense against the one the simulation shows (every output move with its input's:
    positive_unate, every one against it: negative_unate, both seen: non_unate; for the
    three-state arcs an output move is named as char_point names it: Z->1 and 0->Z rise,
    Z->0 and 1->Z fall); an arc the simulation measured and the file lacks is reported;
  - each output pin's function and three_state against the simulated states;
  - the driver's cell_leakage_power against the supply currents measured with EN low: the
    power the two supplies deliver (each current times its own voltage), the larger of A low
    / high (the definition its comment states), within LEAK_TOL.  (Written before as the
    summed current magnitudes times 3.3 V: 5.166 nW at tt where the supplies deliver 1.83 nW.)
Pin capacitance is not compared.

A missing Liberty file, a table or grid point the parser cannot find, or a waveform without
the expected crossing raises (the test fails; nothing is skipped).

Damaged copies (text edits of the committed file in the tests, each marked as a deliberate
test bug) that problems() must report: a cell_rise table halved, cell_rise and cell_fall of
one arc exchanged, the driver's A->PADP and A->PADN timing_sense exchanged, the driver's
PADN function written "A".  Every table, state and leakage compared is also written to
build/tests/liberty_independent/<cell>_<corner>.md."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

import numpy as np
import pytest
import sympy
from liberty.parser import parse_liberty

from conftest import BUILD, ROOT, cached, extracted

TX, RX = "linkpad_lvds_tx", "linkpad_lvds_rx"
CORNERS = ("tt", "ss")
OUT = BUILD / "liberty_independent"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TOL = 0.0025          # relative, delay and transition tables against the simulation: the
                      # worst agreement measured is 0.11 % (rx ss EN -> Y fall_transition); at
                      # 1 % a rise/fall swap of an EN arc (0.26-0.83 % apart) would pass
LEAK_TOL = 0.02       # relative, cell_leakage_power against the measured idle power

# The conditions every file must state (what the benches below measure with).
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
              "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80}

# Supplies and bias of both cells (their Liberty comments and linkpad/sim/lvds*.py state them)
VIO, VDD = 3.3, 1.2
IBIAS = 100e-6
TSTEP = 10e-12        # s, transient step (ngspice's largest internal step is then 10 ps): the
                      # tables' own step (a 2 ps step moves the short transitions by 1-1.6 %)


def lib_path(cell, corner) -> Path:
    return ROOT / "cells" / cell / f"{cell}_{corner}.lib"


# ====================================================================== Liberty reading
def _s(v) -> str:
    return str(getattr(v, "value", v)).strip('"')


def _cell(text: str, cell: str):
    lib = parse_liberty(text)
    cs = [c for c in lib.get_groups("cell") if _s(c.args[0]) == cell]
    if not cs:
        raise KeyError(f"no cell {cell} in the Liberty text")
    return lib, cs[0]


def _timings(cellg):
    """[(pin, related, timing_type, timing_sense, group)] of every timing group."""
    out = []
    for p in cellg.get_groups("pin"):
        for t in p.get_groups("timing"):
            kind = _s(t["timing_type"]) if "timing_type" in t else "combinational"
            sense = _s(t["timing_sense"]) if "timing_sense" in t else ""
            out.append((_s(p.args[0]), _s(t["related_pin"]), kind, sense, t))
    return out


def _table(tg, name):
    """(index_1, index_2, values) of table `name` of a timing group; KeyError if absent."""
    gs = tg.get_groups(name)
    if len(gs) != 1:
        raise KeyError(f"{len(gs)} {name} tables in the timing group (one expected)")
    g = gs[0]
    i1 = np.asarray(g.get_array("index_1"), float).ravel()
    i2 = np.asarray(g.get_array("index_2"), float).ravel()
    return i1, i2, np.asarray(g.get_array("values"), float).reshape(len(i1), len(i2))


def _at(tg, name, slew, load) -> float:
    """The table's value at grid point (slew ns, load pF); KeyError if not on the grid."""
    i1, i2, v = _table(tg, name)
    i = np.nonzero(np.isclose(i1, slew, rtol=1e-6))[0]
    j = np.nonzero(np.isclose(i2, load, rtol=1e-6))[0]
    if len(i) != 1 or len(j) != 1:
        raise KeyError(f"{name}: grid point ({slew} ns, {load} pF) not in index_1 {i1} / index_2 {i2}")
    return float(v[i[0], j[0]])


def chosen_point(text: str, cell: str) -> dict:
    """The grid point where the combinational arcs' cell_rise and cell_fall differ most: the
    largest, over the grid, of the smallest relative difference |r - f| / min(r, f) among
    those arcs (the driver's A->PADP and A->PADN, the receiver's PADP/PADN/EN->Y)."""
    _, cg = _cell(text, cell)
    arcs = [t for t in _timings(cg) if t[2] == "combinational"]
    if not arcs:
        raise KeyError(f"{cell}: no combinational timing group")
    score, grid = None, None
    for pin, rel, _, _, tg in arcs:
        i1, i2, r = _table(tg, "cell_rise")
        j1, j2, f = _table(tg, "cell_fall")
        if grid is None:
            grid = (i1, i2)
        if not (np.allclose(grid[0], i1) and np.allclose(grid[1], i2) and np.allclose(i1, j1)
                and np.allclose(i2, j2)):
            raise KeyError(f"{cell}: the combinational tables are not on one grid")
        d = np.abs(r - f) / np.minimum(r, f)
        score = d if score is None else np.minimum(score, d)
    i, j = np.unravel_index(int(np.argmax(score)), score.shape)
    return {"slew_ns": float(grid[0][i]), "load_pf": float(grid[1][j]), "index": [int(i), int(j)],
            "rise_fall_diff": float(score[i, j])}


def conditions(text: str) -> dict:
    """The file's stated temperature, thresholds and units."""
    lib = parse_liberty(text)
    out = {k: float(_s(lib[k])) for k in THRESHOLDS}
    out["nom_temperature"] = float(_s(lib["nom_temperature"]))
    out["time_unit"] = _s(lib["time_unit"])
    cap = lib["capacitive_load_unit"]
    out["cap_unit"] = f"{_s(cap[0])}{_s(cap[1])}".lower()
    out["templates"] = {_s(g.args[0]): (_s(g["variable_1"]), _s(g["variable_2"]))
                        for g in lib.get_groups("lu_table_template")}
    return out


# ====================================================================== waveform reading
def _cross(t, v, level, t0, t1, rising: bool) -> float:
    """First time in (t0, t1) that v crosses level in the given direction (linear
    interpolation between time points).  Raises if there is none."""
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m]
    above = vv >= level if rising else vv <= level
    k = np.nonzero(above[1:] & ~above[:-1])[0]
    if not len(k):
        raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                           f"between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
        # (a waveform already past the level at t0 has no crossing either: it raises)
    i = k[0] + 1
    return float(tt[i - 1] + (level - vv[i - 1]) * (tt[i] - tt[i - 1]) / (vv[i] - vv[i - 1]))


def edge(t, v, t0, t1, frm, to):
    """(50 % time, 20-80 % transition) of v moving from level frm to level to in (t0, t1)."""
    up = to > frm
    c = {f: _cross(t, v, frm + f * (to - frm), t0, t1, up) for f in (0.2, 0.5, 0.8)}
    return c[0.5], c[0.8] - c[0.2]


def _pwl(v0, events, ramp):
    """PWL text: level v0, then at each (t, level) a linear ramp of `ramp` seconds to level."""
    pts, v = [(0.0, v0)], v0
    for t, nv in events:
        pts += [(t, v), (t + ramp, nv)]
        v = nv
    return "PWL(" + " ".join(f"{x:.6e} {y:.6g}" for x, y in pts) + ")"


def _wave(path):
    a = np.loadtxt(path, skiprows=1)
    return a.T[[0] + list(range(1, a.shape[1], 2))]     # wr_singlescale off: t v t v ...


def _sense(moves) -> str:
    """positive_unate if every output move follows its input's move, negative_unate if every
    one opposes it, non_unate if both are seen."""
    s = {a * b for a, b in moves}
    return {frozenset({1}): "positive_unate", frozenset({-1}): "negative_unate"}.get(
        frozenset(s), "non_unate")


def _ops(log: str, marker="@@") -> dict:
    """{state label: {vector: value}} from a log whose control block echoes '@@ label'
    before each operating point's print."""
    out = {}
    for block in log.split(marker)[1:]:
        lines = block.strip().splitlines()
        vals = {m.group(1).lower(): float(m.group(2)) for m in
                re.finditer(r"^\s*([vi]\([\w.!]+\))\s*=\s*([-+0-9.eE]+)", block, re.M)}
        out[lines[0].strip()] = vals
    return out


# ====================================================================== the driver bench
TX_T = 12e-9          # s between events (linkpad/sim/lvds.py CHAR_T): the disabled level is
                      # read 12 ns after EN falls, just before EN rises again
TX_T0 = 5e-9          # s, first event (char_point's is at 12 ns; both start from the DC
                      # operating point, which the pads hold until the first event)
# (signal, new value, measured?) in order from the DC state A = 1, EN = 1.  The order and the
# 12 ns spacing are the char_point definition's: the driver's common mode still rings 12 ns
# after an enable (at tt, 0.5 pF: +-0.24 V), so an arc's levels depend on what came before.
# A arcs: the two measured A edges; the levels are the pad's just before each of them (the
#   A = 1 and A = 0 states).  EN arcs: a measured EN fall (disable) and the EN rise after it
#   (enable), A constant; the levels are the pad's just before the fall (driven) and just
#   before the rise (floating, 12 ns after the disable).
TX_START = {"A": 1, "EN": 1}
TX_EVENTS = [("A", 0, True), ("A", 1, True), ("EN", 0, True), ("EN", 1, True),
             ("A", 0, False), ("EN", 0, True), ("EN", 1, True)]
R_TERM = 100.0        # ohm across PADP-PADN (the files' cell comment)
PROBE_I = 10e-6       # A, the DC probe current of the driven/floating test
Z_OHM = 20e3          # ohm: a pin moving more than this per ampere of probe current floats
DRIVEN_OHM = 2e3      # ohm: a pin moving less than this is driven
LOGIC_V = 0.1         # V: |PADP - PADN| above this is a driven 1/0
PIN_STEP = 0.1        # V, step of the pinned-pad sweep of the floating (EN low, no probe) points:
                      # the pin current moves ~0.6 pA a step at ss and has ~0.1 pA of noise, so
                      # it changes sign once (at 0.02 V steps the noise already reverses it)
# ngspice's last resort after gmin and source stepping (on by default in ngspice 45): a 10 us
# transient whose end is taken as the operating point.  Nodes floating on pA keep there what
# the start left them (seen on the driver: a probe sweep into its floating point went on from
# such an 'operating point' with the pads at 3.0 V and 29 uA into iovdd), so here a point that
# does not converge is an error.
NO_OPTRAN = "optran 1 1 1 0 10u 0"


def _tx_head(pex, corner, temp) -> tuple:
    from linkpad.families import lvds_tx
    from linkpad.pdk import kit_path
    from linkpad.sim.lvds import ESD_LIB
    from linkpad.sim.ngspice import model_lines
    dut = lvds_tx.dut(pex)
    nets = {"a": "a", "en": "en", "ibias": "ibias", "padp": "padp", "padn": "padn",
            "iovdd": "iovdd", "iovss": "0", "vdd": "vdd", "vss": "0"}
    lines = [f"* {TX} independent Liberty check, {corner} {temp:g} C", model_lines(corner),
             f".include {kit_path(ESD_LIB)}", dut.text, ".global sub!", "Vsub sub! 0 0",
             f".temp {temp:g}", ".option rshunt=1e15 klu",
             f"Viovdd iovdd 0 {VIO}", f"Vvdd vdd 0 {VDD}", f"Ibias 0 ibias {IBIAS:g}"]
    return lines, dut.inst(nets)


def tx_transient(pex, corner, temp, slew_ns, load_pf, run_dir, events=None, start=None,
                 tag="") -> dict:
    """One transient: the events (TX_EVENTS) TX_T apart, input ramps 0-100 % = slew / 0.6,
    each pad loaded by load_pf to ground and R_TERM across; arcs read from the waveforms."""
    from linkpad.sim.ngspice import run_ngspice
    events, start = events or TX_EVENTS, start or TX_START
    ramp = slew_ns * 1e-9 / 0.6
    times = [TX_T0 + k * TX_T for k in range(len(events))]
    t_end = times[-1] + TX_T
    ev = {s: [(t, VDD * v) for t, (sig, v, _) in zip(times, events) if sig == s] for s in ("A", "EN")}
    head, inst = _tx_head(pex, corner, temp)
    name = f"tx_{corner}{tag}"
    deck = "\n".join(head + [
        f"Va a 0 {_pwl(VDD * start['A'], ev['A'], ramp)}",
        f"Ven en 0 {_pwl(VDD * start['EN'], ev['EN'], ramp)}",
        f"Cpadp padp 0 {load_pf * 1e-12:g}", f"Cpadn padn 0 {load_pf * 1e-12:g}",
        f"Rterm padp padn {R_TERM:g}", inst,
        ".control", "set wr_vecnames", "option numdgt=8",
        f"tran {TSTEP:g} {t_end:g}", f"wrdata {name}.dat v(a) v(en) v(padp) v(padn)",
        ".endc", ".end"])
    t0 = time.time()
    run_ngspice(deck, run_dir, name)
    secs = time.time() - t0
    t, va, ven, vp, vn = _wave(Path(run_dir) / f"{name}.dat")
    lvl = lambda v, tt: float(np.interp(tt, t, v))
    src = {"A": va, "EN": ven}
    nxt = lambda k: times[k + 1] if k + 1 < len(times) else t_end
    arcs: dict = {}

    def put(pin, rel, kind, d, t50, t_ref, tr, move, volt_move):
        a = arcs.setdefault(f"{pin}|{rel}|{kind}", {"tables": {}, "moves": [], "volt_moves": []})
        if f"cell_{d}" in a["tables"]:
            raise RuntimeError(f"{rel}->{pin} {kind} {d} measured twice: the event list is wrong")
        a["tables"][f"cell_{d}"] = (t50 - t_ref) * 1e9
        a["tables"][f"{d}_transition"] = tr * 1e9
        a["moves"].append(move)
        a["volt_moves"].append(volt_move)

    # the A = 1 / A = 0 levels (EN high): just before the measured A edge leaving that state
    a_meas = [k for k, (sig, _, m) in enumerate(events) if sig == "A" and m]
    if sorted(events[k][1] for k in a_meas) != [0, 1]:
        raise ValueError("the events must measure one A fall and one A rise")
    a_lvl = {1 - events[k][1]: times[k] - 0.1e-9 for k in a_meas}
    for k, (sig, val, meas) in enumerate(events):
        if not meas or (sig == "EN" and val == 1):
            continue                  # a set-up step, or an enable (read with its disable)
        tin = times[k]
        t_ref = _cross(t, src[sig], VDD / 2, tin - 1e-12, tin + ramp + 1e-12, val == 1)
        for pin, v, other in (("PADP", vp, vn), ("PADN", vn, vp)):
            if sig == "A":
                frm, to = lvl(v, a_lvl[1 - val]), lvl(v, a_lvl[val])
                t50, tr = edge(t, v, tin, nxt(k), frm, to)
                up = 1 if to > frm else -1
                put(pin, "A", "combinational", "rise" if up > 0 else "fall", t50, t_ref, tr,
                    (1 if val else -1, up), (1 if val else -1, up))
                continue
            if k + 1 >= len(events) or events[k + 1][:2] != ("EN", 1):
                raise ValueError("a measured EN fall must be followed by the EN rise")
            t_on = times[k + 1]
            von, voff = lvl(v, tin - 0.1e-9), lvl(v, t_on - 0.1e-9)
            logic = 1 if von > lvl(other, tin - 0.1e-9) else 0     # the pin's driven value
            # disable: driven -> floating; Liberty names 1->Z fall, 0->Z rise
            t50, tr = edge(t, v, tin, t_on, von, voff)
            put(pin, "EN", "three_state_disable", "fall" if logic else "rise", t50, t_ref, tr,
                (-1, -1 if logic else 1), (-1, 1 if voff > von else -1))
            # enable: floating -> the driven level read before the disable; Z->1 rise, Z->0 fall
            t_ref_on = _cross(t, ven, VDD / 2, t_on - 1e-12, t_on + ramp + 1e-12, True)
            t50, tr = edge(t, v, t_on, nxt(k + 1), voff, von)
            put(pin, "EN", "three_state_enable", "rise" if logic else "fall", t50, t_ref_on, tr,
                (1, 1 if logic else -1), (1, 1 if von > voff else -1))
    for a in arcs.values():
        a["sense"] = _sense(a["moves"])
        a["volt_sense"] = _sense(a["volt_moves"])
    return {"arcs": arcs, "seconds_tran": secs}


def _pinned_float(path, what) -> dict:
    """The state where the pin source of a pinned-pad sweep (wrdata: i(vpin) v(padn) i(viovdd)
    i(vvdd) v(ibias) over the pin voltage) carries no current, as _ops gives an operating
    point: {'v(padp)': ..., ...}.  Raises unless the pin current changes sign exactly once."""
    w = _wave(path)
    v, ipin = w[0], w[1]
    k = np.nonzero(np.diff(np.sign(ipin)) != 0)[0]
    if len(k) != 1:
        raise RuntimeError(f"{what}: the pinned pad's current changes sign {len(k)} times over "
                           f"{v[0]:g}..{v[-1]:g} V (one floating equilibrium expected); see {path}")
    j = k[0]
    f = ipin[j] / (ipin[j] - ipin[j + 1])
    x = w[:, j] + f * (w[:, j + 1] - w[:, j])
    return {"v(padp)": float(x[0]), "v(padn)": float(x[2]), "i(viovdd)": float(x[3]),
            "i(vvdd)": float(x[4]), "v(ibias)": float(x[5])}


def tx_ops(pex, corner, temp, load_pf, run_dir) -> dict:
    """DC operating points for (A, EN) in {0, 1}^2: pad voltages and supply currents, then
    the same with +PROBE_I and -PROBE_I into each pad (common mode): the pad's move per ampere
    tells driven from floating.  Logic: PADP '1' when above PADN by LOGIC_V, '0' when below,
    'z' when floating; leakage: the EN-low supply currents.

    The EN-low points without probe current are not `op`s: there the pads, with the H-bridge
    nodes, float on pA of leakage (~6 pS to the rest of the cell at ss) while their extracted
    metal joins hundreds of nodes by ohms, and ngspice's Newton on that matrix wanders by
    millivolts, more than its tolerance (1e-3 of the node voltage): whether an `op` converges
    there depends on the netlist's order (an extraction of the same layout with other node
    numbers found none at ss, A = 1), and sweeps continued into those points from a probe
    current or from EN high stopped at states that are not operating points.  So PADP is
    pinned by a source swept over 0..VIO (PADN follows through R_TERM), each point an ordinary
    operating point, and the state is read where the source carries no current (linear
    interpolation between the two sweep points around it): the pads' own equilibrium."""
    from linkpad.sim.ngspice import run_ngspice
    head, inst = _tx_head(pex, corner, temp)
    ctrl = []
    for a in (0, 1):
        for en in (0, 1):
            ctrl += [f"alter va dc={a * VDD}", f"alter ven dc={en * VDD}"]
            for tag, i in (("0", 0.0), ("p", PROBE_I), ("m", -PROBE_I)):
                if en == 0 and tag == "0":
                    continue                       # floating: the pinned sweep below
                ctrl += [f"alter iprp dc={i:g}", f"alter iprn dc={i:g}", "op",
                         f"echo @@ a{a}en{en}{tag}", "print v(padp) v(padn) i(viovdd) i(vvdd) v(ibias)"]
    load = [f"Cpadp padp 0 {load_pf * 1e-12:g}", f"Cpadn padn 0 {load_pf * 1e-12:g}",
            f"Rterm padp padn {R_TERM:g}", inst]
    deck = "\n".join(head + ["Va a 0 0", "Ven en 0 0", "Iprp 0 padp 0", "Iprn 0 padn 0"] + load +
                     [".control", "option numdgt=8", NO_OPTRAN] + ctrl + [".endc", ".end"])
    pin = [".control", "option numdgt=8", NO_OPTRAN, "set wr_vecnames", "alter ven dc=0"]
    for a in (0, 1):
        pin += [f"alter va dc={a * VDD}", f"dc vpin 0 {VIO} {PIN_STEP}",
                f"wrdata tx_pin_{corner}_a{a}.dat i(vpin) v(padn) i(viovdd) i(vvdd) v(ibias)"]
    pin_deck = "\n".join(head + ["Va a 0 0", "Ven en 0 0", "Vpin padp 0 0"] + load + pin +
                         [".endc", ".end"])
    t0 = time.time()
    _, log = run_ngspice(deck, run_dir, f"tx_ops_{corner}")
    run_ngspice(pin_deck, run_dir, f"tx_pin_{corner}")
    secs = time.time() - t0
    ops = _ops(log)
    for a in (0, 1):
        ops[f"a{a}en00"] = _pinned_float(Path(run_dir) / f"tx_pin_{corner}_a{a}.dat",
                                        f"tx {corner} A={a} EN=0")
    states, idle = [], []
    for a in (0, 1):
        for en in (0, 1):
            try:
                b, p, m = (ops[f"a{a}en{en}{x}"] for x in "0pm")
                vp, vn = b["v(padp)"], b["v(padn)"]
            except KeyError as e:
                raise RuntimeError(f"tx ops {corner}: operating point {e} missing from the log")
            st = {}
            for pin, own, oth in (("PADP", vp, vn), ("PADN", vn, vp)):
                k = f"v({pin.lower()})"
                r = abs(p[k] - m[k]) / (2 * PROBE_I)
                if r > Z_OHM:
                    st[pin] = "z"
                elif r < DRIVEN_OHM and own - oth > LOGIC_V:
                    st[pin] = "1"
                elif r < DRIVEN_OHM and oth - own > LOGIC_V:
                    st[pin] = "0"
                else:
                    st[pin] = "x"
                st[f"{pin}_ohm"] = r
            states.append({"inputs": {"A": a, "EN": en}, "outputs": {k: v for k, v in st.items()
                                                                       if "_" not in k},
                           "probe_ohm": {k: v for k, v in st.items() if "_" in k},
                           "vod": vp - vn})
            if en == 0:
                idle.append({"A": a, "i_iovdd": b["i(viovdd)"], "i_vdd": b["i(vvdd)"],
                             "v_ibias": b["v(ibias)"]})
    # the Liberty's definition: the power the supplies deliver, -(V I) summed (ngspice's I(V)
    # flows into the source's + terminal), the larger of A = 0 / 1 (IBIAS's 100 uA comes from
    # its source, here from ground)
    power = max(-(x["i_iovdd"] * VIO + x["i_vdd"] * VDD) for x in idle) * 1e9
    leak = power
    return {"states": states, "idle": idle, "leakage_nw": leak, "idle_power_nw": power,
            "seconds_ops": secs}


# ====================================================================== the receiver bench
VCM, VID = 1.2, 0.35  # V: the arcs' common mode and swing (linkpad/sim/lvds_rx.py VCM_ARC, VID_ARC)
LO, HI = VCM - VID, VCM + VID                # a switching pad's levels (the other at VCM)
P1, P0 = VCM + VID / 2, VCM - VID / 2        # a pad's logic 1 / 0 (EN arc, logic states)
# One receiver instance per arc in the one transient, each starting from its DC operating
# point: the receiver remembers its last edge for longer than a sequence could wait
# (measured once outside this module, at tt: a PADN edge 4 ns after the one before is 2.5 %
# faster than one from rest, 32 ns after still 1.8 %; an EN edge 1.9 % and 1.3 %), and the
# files' first edge of each arc is one from rest.
# The second edge of each arc comes 4 ns after the first, as in the tables' definition.
# related pin: (levels at the start {p: PADP, n: PADN, e: EN}, the node that switches, its
# level after the up edge, after the down edge)
RX_ARCS = {"PADP": ({"p": LO, "n": VCM, "e": VDD}, "p", HI, LO),
           "PADN": ({"p": VCM, "n": LO, "e": VDD}, "n", HI, LO),
           "EN": ({"p": P1, "n": P0, "e": 0.0}, "e", VDD, 0.0)}
RX_UP, RX_DOWN = 2e-9, 6e-9     # s: the related pin's up edge (from rest), its down edge
RX_EQUAL = 10e-9                # s: the PADP instance's PADP goes to VCM (PADP = PADN), Y low
RX_END = 14e-9                  # s: end; Y of the PADP instance read just before it (report only)
RX_OPTIONS = "rshunt=1e14 klu method=gear"   # the tables' integration method: at a 10 ps step
                                # trapezoidal gives Y transitions ~0.9 % shorter than gear (at
                                # 2 ps the two agree within 0.05 %)


def _rx_dut(pex):
    from linkpad import cli
    from linkpad.sim.lvds_rx import pex_dut
    return pex_dut(pex.netlist, pex.subckt, pex.ports, cli.params(RX)["input"]["esd_units"])


def _rx_head(corner, temp, dut) -> list:
    from linkpad.sim.ngspice import dio_lines, model_lines
    return [f"* {RX} independent Liberty check, {corner} {temp:g} C", model_lines(corner),
            dio_lines(corner), dut.text, ".global sub!", "Vsub sub! 0 0", f".temp {temp:g}",
            f".option {RX_OPTIONS}", f"Vio iovdd 0 {VIO}", f"Vdd vdd 0 {VDD}"]


def _rx_nodes(k: str) -> dict:
    return {"PADP": f"padp_{k}", "PADN": f"padn_{k}", "Y": f"y_{k}", "EN": f"en_{k}",
            "IBIAS": f"ibias_{k}", "iovdd": "iovdd", "iovss": "0", "vdd": "vdd", "vss": "0"}


def rx_transient(pex, corner, temp, slew_ns, load_pf, run_dir, tag="") -> dict:
    """One transient of three receiver instances (RX_ARCS), each with its own sources, Y
    load load_pf and IBIAS source: its related pin goes up at RX_UP and down at RX_DOWN, ramps
    0-100 % = slew / 0.6.  Delays from the input's 50 % point (VCM for a pad, vdd/2 for EN)
    to Y at vdd/2, transitions Y 20-80 % of vdd."""
    from linkpad.sim.ngspice import run_ngspice
    ramp = slew_ns * 1e-9 / 0.6
    dut = _rx_dut(pex)
    body, probes = [], []
    for k, (start, node, up, down) in RX_ARCS.items():
        nd = _rx_nodes(k)
        ev = {x: [] for x in "pne"}
        ev[node] = [(RX_UP, up), (RX_DOWN, down)]
        if k == "PADP":
            ev["p"].append((RX_EQUAL, VCM))
        for x, port in (("p", "PADP"), ("n", "PADN"), ("e", "EN")):
            body.append(f"V{x}_{k} {nd[port]} 0 {_pwl(start[x], ev[x], ramp)}")
        body += [f"Ib_{k} iovdd {nd['IBIAS']} {IBIAS:g}", f"Cy_{k} {nd['Y']} 0 {load_pf * 1e-12:g}",
                 dut.inst(nd, name=f"Xdut_{k}")]
        probes += [f"v({nd[{'p': 'PADP', 'n': 'PADN', 'e': 'EN'}[node]]})", f"v({nd['Y']})"]
    name = f"rx_{corner}{tag}"
    deck = "\n".join(_rx_head(corner, temp, dut) + body + [
        ".control", "set wr_vecnames", "option numdgt=8", f"tran {TSTEP:g} {RX_END:g}",
        f"wrdata {name}.dat {' '.join(probes)}", ".endc", ".end"])
    t0 = time.time()
    run_ngspice(deck, run_dir, name)
    secs = time.time() - t0
    cols = _wave(Path(run_dir) / f"{name}.dat")
    t = cols[0]
    arcs: dict = {}
    for n, (k, (start, node, up, down)) in enumerate(RX_ARCS.items()):
        v_in, vy = cols[1 + 2 * n], cols[2 + 2 * n]
        mid = VDD / 2 if node == "e" else VCM
        a = arcs.setdefault(f"Y|{k}|combinational", {"tables": {}, "moves": []})
        for tin, t_next, up_in in ((RX_UP, RX_DOWN, True), (RX_DOWN, RX_EQUAL, False)):
            t_ref = _cross(t, v_in, mid, tin - 1e-12, tin + ramp + 1e-12, up_in)
            y0, y1 = float(np.interp(tin - 0.1e-9, t, vy)), float(np.interp(t_next - 0.1e-9, t, vy))
            if abs(y1 - y0) < VDD / 2:
                raise RuntimeError(f"rx {corner}: Y did not switch on the {k} edge at {tin * 1e9:g} ns "
                                   f"({y0:.3f} -> {y1:.3f} V)")
            yup = y1 > y0       # Y's thresholds are fractions of vdd (a rail-to-rail output)
            t50 = _cross(t, vy, VDD / 2, tin, t_next, yup)
            t20 = _cross(t, vy, 0.2 * VDD if yup else 0.8 * VDD, tin, t_next, yup)
            t80 = _cross(t, vy, 0.8 * VDD if yup else 0.2 * VDD, tin, t_next, yup)
            d = "rise" if yup else "fall"
            if f"cell_{d}" in a["tables"]:
                raise RuntimeError(f"rx: Y {d} on {k} measured twice (both edges moved Y one way)")
            a["tables"][f"cell_{d}"] = (t50 - t_ref) * 1e9
            a["tables"][f"{d}_transition"] = (t80 - t20) * 1e9
            a["moves"].append((1 if up_in else -1, 1 if yup else -1))
        a["sense"] = _sense(a["moves"])
    vy = cols[2]
    equal = {"padp": VCM, "padn": VCM, "y_before": float(np.interp(RX_EQUAL - 0.1e-9, t, vy)),
             "y_after": float(np.interp(RX_END - 0.1e-9, t, vy))}
    return {"arcs": arcs, "equal_inputs": [equal], "seconds_tran": secs}


def rx_ops(pex, corner, temp, load_pf, run_dir) -> dict:
    """DC operating points for (PADP > PADN or PADP < PADN, EN 0 / 1): Y, then Y with
    +PROBE_I and -PROBE_I into it (driven or floating); supply currents recorded."""
    from linkpad.sim.ngspice import run_ngspice
    dut = _rx_dut(pex)
    nd = _rx_nodes("s")
    ctrl = []
    for p in (0, 1):
        for en in (0, 1):
            ctrl += [f"alter vp dc={P1 if p else P0}", f"alter vn dc={P0 if p else P1}",
                     f"alter ven dc={en * VDD}"]
            for tag, i in (("0", 0.0), ("p", PROBE_I), ("m", -PROBE_I)):
                ctrl += [f"alter iprb dc={i:g}", "op", f"echo @@ p{p}en{en}{tag}",
                         f"print v({nd['Y']}) i(vio) i(vdd)"]
    deck = "\n".join(_rx_head(corner, temp, dut) + [
        f"Vp {nd['PADP']} 0 0", f"Vn {nd['PADN']} 0 0", f"Ven {nd['EN']} 0 0",
        f"Ib iovdd {nd['IBIAS']} {IBIAS:g}", f"Iprb 0 {nd['Y']} 0", f"Cy {nd['Y']} 0 {load_pf * 1e-12:g}",
        dut.inst(nd), ".control", "option numdgt=8"] + ctrl + [".endc", ".end"])
    t0 = time.time()
    _, log = run_ngspice(deck, run_dir, f"rx_ops_{corner}")
    secs = time.time() - t0
    ops = _ops(log)
    states = []
    for p in (0, 1):
        for en in (0, 1):
            try:
                b, pp, mm = (ops[f"p{p}en{en}{x}"] for x in "0pm")
                yk = f"v({nd['Y']})"
                vy = b[yk]
            except KeyError as e:
                raise RuntimeError(f"rx ops {corner}: operating point {e} missing from the log")
            r = abs(pp[yk] - mm[yk]) / (2 * PROBE_I)
            y = ("z" if r > Z_OHM else "x" if r > DRIVEN_OHM else
                 "1" if vy > 0.8 * VDD else "0" if vy < 0.2 * VDD else "x")
            states.append({"inputs": {"PADP": p, "PADN": 1 - p, "EN": en}, "outputs": {"Y": y},
                           "probe_ohm": {"Y_ohm": r}, "v_y": vy,
                           "i_iovdd": b["i(vio)"], "i_vdd": b["i(vdd)"]})
    return {"states": states, "seconds_ops": secs}


# ====================================================================== one simulation per file
def simulate(cell: str, corner: str) -> dict:
    """The independent simulation of one committed file's conditions at its chosen point."""
    text = lib_path(cell, corner).read_text()          # a missing file raises here
    cond = conditions(text)
    pt = chosen_point(text, cell)
    pex = extracted(cell)
    run_dir = OUT / cell / corner
    temp = cond["nom_temperature"]
    tr_fn, op_fn = (tx_transient, tx_ops) if cell == TX else (rx_transient, rx_ops)
    sim = {"cell": cell, "corner": corner, "temp": temp, **pt,
           "conditions": {**THRESHOLDS, "time_unit": "1ns", "cap_unit": "1pf"}}
    sim.update(tr_fn(pex, corner, temp, pt["slew_ns"], pt["load_pf"], run_dir))
    sim.update(op_fn(pex, corner, temp, pt["load_pf"], run_dir))
    return sim


def sim_of(cell, corner) -> dict:
    return cached(f"liberty_independent_{cell}_{corner}", lambda: simulate(cell, corner))


# ====================================================================== the check
def _eval(expr, inputs) -> bool:
    syms = {s.name for s in expr.free_symbols}
    if syms - set(inputs):
        raise KeyError(f"function {expr} names pins {sorted(syms - set(inputs))} the simulation did not set")
    return bool(expr.subs({sympy.Symbol(k): bool(v) for k, v in inputs.items() if k in syms}))


def rows(lib_text: str, sim: dict) -> list:
    """(pin, related, timing_type, table, committed ns, simulated ns, relative error) of every
    table entry of every timing group at the simulated grid point.  Raises if a table or the
    grid point is missing."""
    _, cg = _cell(lib_text, sim["cell"])
    out = []
    for pin, rel, kind, _, tg in _timings(cg):
        key = f"{pin}|{rel}|{kind}"
        for tab in TABLES:
            lib_v = _at(tg, tab, sim["slew_ns"], sim["load_pf"])
            s = sim["arcs"].get(key, {}).get("tables", {}).get(tab)
            err = None if s is None else abs(lib_v - s) / abs(s) if s else float("inf")
            out.append((pin, rel, kind, tab, lib_v, s, err))
    return out


def problems(lib_text: str, sim: dict) -> list[str]:
    """Every disagreement of a Liberty text with the independent simulation `sim` of its cell
    and corner; empty when they agree.  Raises (KeyError) if the cell, a timing group's
    table or the simulated grid point is missing from the text."""
    bad = []
    cond = conditions(lib_text)
    if cond["nom_temperature"] != sim["temp"]:
        bad.append(f"nom_temperature {cond['nom_temperature']:g} C, simulated at {sim['temp']:g} C")
    for k, v in sim["conditions"].items():
        if k in ("time_unit", "cap_unit"):
            if cond[k].lower() != v:
                bad.append(f"{k} {cond[k]}, the simulation reads {v}")
        elif cond[k] != v:
            bad.append(f"{k} {cond[k]:g}, the simulation measures at {v:g}")
    for name, var in cond["templates"].items():
        if var != ("input_net_transition", "total_output_net_capacitance"):
            bad.append(f"lu_table_template {name}: variables {var}, the simulation's index_1 is the "
                       f"input transition and index_2 the output load")
    _, cg = _cell(lib_text, sim["cell"])
    seen = set()
    for pin, rel, kind, tab, lib_v, s, err in rows(lib_text, sim):
        seen.add(f"{pin}|{rel}|{kind}")
        if s is None:
            bad.append(f"{rel}->{pin} {kind} {tab}: not measured by the simulation")
        elif err > TOL:
            bad.append(f"{rel}->{pin} {kind} {tab}: {lib_v:.4g} ns in the file, {s:.4g} ns simulated "
                       f"({err * 100:.2f} % > {TOL * 100:g} %)")
    for pin, rel, kind, sense, _ in _timings(cg):
        a = sim["arcs"].get(f"{pin}|{rel}|{kind}")
        if a and sense != a["sense"]:
            bad.append(f"{rel}->{pin} {kind}: timing_sense {sense or '(none)'}, the simulation shows {a['sense']}")
    for key in sorted(set(sim["arcs"]) - seen):
        bad.append(f"arc {key} measured by the simulation is missing from the file")
    pins = {_s(p.args[0]): p for p in cg.get_groups("pin")}
    for st in sim["states"]:
        for pin, got in st["outputs"].items():
            if pin not in pins:
                bad.append(f"output pin {pin} missing from the file")
                continue
            f = pins[pin].get_boolean_function("function")
            ts = pins[pin].get_boolean_function("three_state")
            if f is None:
                bad.append(f"pin {pin}: no function")
                continue
            if ts is not None and _eval(ts, st["inputs"]):
                want = "z"
            else:
                want = "1" if _eval(f, st["inputs"]) else "0"
            if got != want:
                ins = " ".join(f"{k}={v}" for k, v in st["inputs"].items())
                bad.append(f"pin {pin} at {ins}: the file's function/three_state give {want}, "
                           f"the simulation {got}")
    if "leakage_nw" in sim:
        lk = float(_s(cg["cell_leakage_power"]))
        if abs(lk - sim["leakage_nw"]) > LEAK_TOL * sim["leakage_nw"]:
            bad.append(f"cell_leakage_power {lk:.4g} nW, measured {sim['leakage_nw']:.4g} nW "
                       f"(> {LEAK_TOL * 100:g} %)")
    return bad


def _report(cell, corner, text, sim):
    """build/tests/liberty_independent/<cell>_<corner>.md: every compared entry."""
    L = [f"# {cell} {corner} ({sim['temp']:g} C): slew {sim['slew_ns']} ns, load {sim['load_pf']} pF",
         f"transient {sim['seconds_tran']:.1f} s, operating points {sim['seconds_ops']:.1f} s", "",
         "| arc | table | committed ns | simulated ns | error % |", "|---|---|---|---|---|"]
    for pin, rel, kind, tab, lv, s, err in rows(text, sim):
        L.append(f"| {rel}->{pin} {kind} | {tab} | {lv:.4g} | "
                 + ("- | - |" if s is None else f"{s:.4g} | {err * 100:.2f} |"))
    _, cg = _cell(text, cell)
    for pin, rel, kind, sense, _ in _timings(cg):
        a = sim["arcs"].get(f"{pin}|{rel}|{kind}", {"sense": "(not measured)"})
        L.append(f"- {rel}->{pin} {kind}: file {sense}, simulated {a['sense']}"
                 + (f" (pad voltage moves: {a['volt_sense']})" if "volt_sense" in a else ""))
    for st in sim["states"]:
        L.append(f"- state {st['inputs']}: {st['outputs']} probe {st['probe_ohm']}")
    if "leakage_nw" in sim:
        L.append(f"- leakage: file {_s(cg['cell_leakage_power'])} nW, measured {sim['leakage_nw']:.4g} nW "
                 f"(the power the supplies deliver with EN low, the larger of A = 0 / 1); {sim['idle']}")
    for o in sim.get("equal_inputs", []):
        L.append(f"- equal inputs: {o}")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{cell}_{corner}.md").write_text("\n".join(L) + "\n")
    (OUT / f"{cell}_{corner}.json").write_text(json.dumps(sim, indent=1, default=str))


# ====================================================================== tests
def _params(cells=(TX, RX)):
    return [pytest.param(c, k, id=f"{c}-{k}", marks=pytest.mark.xdist_group(c))
            for c in cells for k in CORNERS]


@pytest.mark.parametrize("cell,corner", _params())
def test_committed_liberty_agrees_with_independent_simulation(cell, corner):
    sim = sim_of(cell, corner)
    text = lib_path(cell, corner).read_text()
    _report(cell, corner, text, sim)
    bad = problems(text, sim)
    assert not bad, "\n".join(bad)


def _group_span(text, cell, pin, related, kind="combinational"):
    """(start, end) character span of one timing group in the Liberty text."""
    p = re.search(rf"\n\s*pin \({pin}\) \{{", text)
    if not p:
        raise KeyError(f"no pin {pin}")
    pos = p.end()
    while True:
        m = re.compile(r"\n(\s*)timing \(\) \{").search(text, pos)
        if not m:
            raise KeyError(f"no timing group {related}->{pin} {kind}")
        end = text.index(f"\n{m.group(1)}}}", m.end())
        body = text[m.start():end]
        tt = re.search(r"timing_type : (\w+);", body)
        if f'related_pin : "{related}";' in body and (tt.group(1) if tt else "combinational") == kind:
            return m.start(), end
        pos = end


def _values_span(text, span, table):
    s, e = span
    m = re.compile(rf"{table} \(\w+\) \{{.*?values \((.*?)\);", re.S).search(text, s, e)
    if not m:
        raise KeyError(f"no {table} in the group")
    return m.start(1), m.end(1)


DATA_ARC = {TX: ("PADP", "A"), RX: ("Y", "PADP")}


@pytest.mark.parametrize("cell,corner", _params())
def test_independent_check_catches_a_halved_delay(cell, corner):
    text = lib_path(cell, corner).read_text()
    pin, rel = DATA_ARC[cell]
    a, b = _values_span(text, _group_span(text, cell, pin, rel), "cell_rise")
    # deliberate test bug: the data arc's cell_rise table halved
    bad = text[:a] + re.sub(r"[0-9.]+(?:e[-+]?\d+)?", lambda m: f"{float(m.group()) / 2:.4g}",
                            text[a:b]) + text[b:]
    assert bad != text
    got = problems(bad, sim_of(cell, corner))
    assert any(f"{rel}->{pin} combinational cell_rise" in g for g in got), got


@pytest.mark.parametrize("cell,corner", _params())
def test_independent_check_catches_rise_and_fall_exchanged(cell, corner):
    text = lib_path(cell, corner).read_text()
    pin, rel = DATA_ARC[cell]
    span = _group_span(text, cell, pin, rel)
    r, f = _values_span(text, span, "cell_rise"), _values_span(text, span, "cell_fall")
    # deliberate test bug: cell_rise and cell_fall values of the data arc exchanged
    bad = text[:r[0]] + text[f[0]:f[1]] + text[r[1]:f[0]] + text[r[0]:r[1]] + text[f[1]:]
    assert bad != text
    got = problems(bad, sim_of(cell, corner))
    assert any(f"{rel}->{pin} combinational cell_rise" in g for g in got), got
    assert any(f"{rel}->{pin} combinational cell_fall" in g for g in got), got


@pytest.mark.parametrize("cell,corner", _params((TX,)))
def test_independent_check_catches_exchanged_timing_sense(cell, corner):
    text = lib_path(cell, corner).read_text()
    sp, sn = _group_span(text, cell, "PADP", "A"), _group_span(text, cell, "PADN", "A")
    # deliberate test bug: timing_sense of A->PADP and A->PADN exchanged
    bad = (text[:sp[0]] + text[sp[0]:sp[1]].replace("positive_unate", "negative_unate") +
           text[sp[1]:sn[0]] + text[sn[0]:sn[1]].replace("negative_unate", "positive_unate") +
           text[sn[1]:])
    assert bad.count("negative_unate") == text.count("negative_unate")
    got = problems(bad, sim_of(cell, corner))
    assert any("A->PADP combinational: timing_sense negative_unate" in g for g in got), got
    assert any("A->PADN combinational: timing_sense positive_unate" in g for g in got), got


@pytest.mark.parametrize("cell,corner", _params((TX,)))
def test_independent_check_catches_padn_function_a(cell, corner):
    text = lib_path(cell, corner).read_text()
    p = re.search(r"pin \(PADN\) \{", text).end()
    # deliberate test bug: PADN's function written "A" (it is "!A")
    bad = text[:p] + text[p:].replace('function : "!A";', 'function : "A";', 1)
    assert bad != text
    got = problems(bad, sim_of(cell, corner))
    assert any(g.startswith("pin PADN at") for g in got), got


# ---- what must fail rather than pass: a missing file, a missing table, no crossing
def test_independent_check_raises_on_a_missing_file():
    with pytest.raises(FileNotFoundError):
        simulate(TX, "missing_corner")


@pytest.mark.parametrize("cell,corner", _params())
def test_independent_check_raises_on_a_missing_table(cell, corner):
    text = lib_path(cell, corner).read_text()
    pin, rel = DATA_ARC[cell]
    s, e = _group_span(text, cell, pin, rel)
    m = re.compile(r"\n\s*fall_transition \(\w+\) \{.*?\n\s*\}", re.S).search(text, s, e)
    bad = text[:m.start()] + text[m.end():]          # the data arc's fall_transition removed
    with pytest.raises(KeyError):
        problems(bad, sim_of(cell, corner))


def test_independent_check_raises_without_a_crossing():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(RuntimeError):
        edge(t, np.full_like(t, 0.3), 1e-9, 9e-9, 0.3, 1.2)


# ====================================================================== another extraction
# The driver extracted from the same GDS by Magic before it ran sealed (linkpad.verify.pex at
# ad7ad57, HOME of 24 characters): the same 6564 R and 1920 C, other node numbers.  There the
# plain `op` of the EN-low points without probe current found no solution at ss (ngspice: gmin
# and source stepping, then its transient op, failed at A = 1), and with it the whole bench.
ANOTHER_TX = ROOT / "tests" / "fixtures" / "extractions" / "linkpad_lvds_tx_pex_home24.spice.gz"


def another_tx(tmp: Path):
    """That extraction, unpacked into tmp, as a PexResult."""
    import gzip
    from linkpad.verify.pex import PexResult
    text = gzip.decompress(ANOTHER_TX.read_bytes()).decode()
    net = tmp / "linkpad_lvds_tx_pex.spice"
    net.write_text(text)
    flat = f"{TX}_flat"
    m = re.search(rf"^\.subckt {flat}((?:[^\n]*\n\+)*[^\n]*)", text, re.M)
    assert m, f"{ANOTHER_TX}: no .subckt {flat}"
    return PexResult(str(net), flat, m.group(1).replace("\n+", " ").split(), 0.0, 0, 0)


@pytest.mark.xdist_group(TX)
def test_driver_operating_points_on_another_extraction(tmp_path):
    """The ss operating points on that extraction: the same four logic states as on this run's
    extraction, the idle power within LEAK_TOL of it."""
    text = lib_path(TX, "ss").read_text()
    pt = chosen_point(text, TX)
    r = tx_ops(another_tx(tmp_path), "ss", conditions(text)["nom_temperature"], pt["load_pf"],
               tmp_path / "ops")
    ref = sim_of(TX, "ss")
    assert [s["outputs"] for s in r["states"]] == [s["outputs"] for s in ref["states"]]
    assert abs(r["leakage_nw"] / ref["leakage_nw"] - 1) <= LEAK_TOL, (r["leakage_nw"], ref["leakage_nw"])


def test_plain_op_of_a_floating_point_fails_on_that_extraction(tmp_path):
    """What tx_ops no longer does: a plain `op` at A = 1, EN = 0 without probe current (ngspice's
    defaults after it, its transient op included) on that extraction at ss must fail, so the
    test above runs the case the pinned sweep was made for."""
    from linkpad.sim.ngspice import run_ngspice
    text = lib_path(TX, "ss").read_text()
    head, inst = _tx_head(another_tx(tmp_path), "ss", conditions(text)["nom_temperature"])
    load_pf = chosen_point(text, TX)["load_pf"]
    # the deck tx_ops wrote before (the same elements in the same order: ngspice's matrix
    # order, and with it whether this op converges, follows the netlist's order)
    deck = "\n".join(head + [
        "Va a 0 0", "Ven en 0 0", "Iprp 0 padp 0", "Iprn 0 padn 0",
        f"Cpadp padp 0 {load_pf * 1e-12:g}", f"Cpadn padn 0 {load_pf * 1e-12:g}",
        f"Rterm padp padn {R_TERM:g}", inst, ".control", "option numdgt=8",
        f"alter va dc={VDD}", "alter ven dc=0", "op", "echo @@ a1en00",
        "print v(padp) v(padn) i(viovdd) i(vvdd) v(ibias)", ".endc", ".end"])
    try:
        _, log = run_ngspice(deck, tmp_path, "plain_op_ss")
    except RuntimeError:
        log = (tmp_path / "plain_op_ss.log").read_text()
    assert not _ops(log).get("a1en00"), "the plain op converged on that extraction"
    # it must fail for want of a DC point, not for a deck ngspice could not read
    assert "source stepping failed" in log and "operating point could not be simulated" in log, log[-2000:]
