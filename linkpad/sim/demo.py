"""The demonstrator's extracted-loop rate bench (issue 13 item 4, issue 14).

The chip's loop, on chip: driver (extracted) -> linkpad_lvds_tap -> the routed TopMetal2
pair with its shield (the routing rule's line model) -> tap -> termination (extracted) ->
receiver (extracted); and the same cells over a board: driver -> package -> 10 cm line ->
package -> termination -> receiver.  The bias cell (extracted) feeds both; the driver's A pin
is driven by the PRBS bit sequence (PRBS-7, >= 127 bits; PRBS-15, >= 1000 bits); the
receiver's Y is sampled once per bit (at the bit's centre, after the loop latency found
from the data) and compared with the sent bits. The rate is swept; the highest rate with
zero errors for both sequences is the loop's maximum, and the eye (height, width) at the
receiver's input pads is measured there.

Shared LVDS pieces (PRBS generators, PWL, package model, wrdata reader, eye measure) are
linkpad/sim/lvds.py; this module only assembles the loop. Each cell enters as its Magic
extraction (linkpad.verify.pex, the caller's: tests pass conftest's one extraction per cell)
wrapped with the kit ESD diodes its hand CDL holds (Magic does not extract them), so the
loop needs nothing of the cell families but their committed CDLs. Corners and models:
linkpad.sim.ngspice (THE corner table).

`pending()` names the cells still missing from this tree; nothing here claims a figure
until they are all present.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from linkpad.sim.ngspice import dio_lines, model_lines, run_many

ROOT = Path(__file__).resolve().parents[2]
CELLS = {"tx": "linkpad_lvds_tx", "bias": "linkpad_lvds_bias",
         "term": "linkpad_lvds_term", "rx": "linkpad_lvds_rx", "tap": "linkpad_lvds_tap"}

# Package and board per pad (issue 13 item 4): bond wire ~1 nH, pad 1 pF, board 2 pF,
# and 10 cm of 100 ohm differential line. The element values live in lvds.py's package
# model; these are the figures the loop asks it for.
BOND_L_H = 1e-9
PAD_C_F = 1e-12
BOARD_C_F = 2e-12
LINE_M = 0.10
LINE_ZDIFF_OHM = 100.0

VDD_V = 1.2      # core supply (sg13g2_stdcell nominal, the receiver's Y domain)
IOVDD_V = 3.3    # IO supply (the kit's sg13g2_io nominal)
MIN_BITS_PRBS15 = 1000
RATES_GBPS = (1.0, 1.5, 2.0, 2.5, 3.0)


def pending() -> list[str]:
    """What the bench still waits for (empty when it can run on extracted netlists)."""
    out = []
    for role, c in CELLS.items():
        if not (ROOT / "cells" / c / f"{c}.cdl").exists():
            out.append(f"{c} (cell: {role})")
    if not (ROOT / "linkpad" / "sim" / "lvds.py").exists():
        out.append("linkpad/sim/lvds.py (tx branch, 'lvds-sim:')")
    return out


def _lvds():
    if not (ROOT / "linkpad" / "sim" / "lvds.py").exists():
        raise RuntimeError("loop bench pending: linkpad/sim/lvds.py (tx branch, 'lvds-sim:')")
    from linkpad.sim import lvds
    return lvds


def cdl_path(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.cdl"


@dataclass
class Dut:
    """An extracted cell on the loop bench: `text` defines subcircuit `name` whose ports are
    the hand CDL's, in the CDL's order."""
    text: str
    name: str
    ports: list

    def inst(self, nets: dict, iname: str) -> str:
        low = {k.lower(): v for k, v in nets.items()}
        missing = [p for p in self.ports if p.lower() not in low]
        if missing:
            raise ValueError(f"{self.name}: loop has no net for port(s) {missing}")
        return f"{iname} {' '.join(low[p.lower()] for p in self.ports)} {self.name}"


ESD_PREFIX = "diodev"      # the kit's ESD diode subcircuits (diodevdd_2kv, diodevss_4kv, ...)


def wrap(cell: str, pex) -> Dut:
    """The extraction of `cell` behind the hand CDL's ports, with the CDL's kit ESD diodes
    (Magic does not extract them) put back between the same nets."""
    from linkpad import netlist
    text = cdl_path(cell).read_text()
    ports = netlist.parse(text, str(cdl_path(cell)))[cell].ports
    byname = {p.lower(): p for p in ports}
    pmap = []
    for p in pex.ports:
        if p.lower() not in byname:
            raise ValueError(f"{cell}: extracted port {p} is not a port of the hand CDL")
        pmap.append(byname[p.lower()])
    name = f"{cell}_loop"
    L = [f".include {Path(pex.netlist).resolve()}", f".subckt {name} {' '.join(ports)}",
         f"X1 {' '.join(pmap)} {pex.subckt}"]
    for line in re.sub(r"\n\+", " ", text).splitlines():
        t = line.split()
        if len(t) >= 5 and t[0][0] in "Dd" and t[4].lower().startswith(ESD_PREFIX):
            L.append(f"XE{t[0][1:]} {' '.join(t[1:4])} {t[4]} {' '.join(t[5:])}".rstrip())
    L.append(f".ends {name}")
    return Dut("\n".join(L), name, ports)


def supply_nets() -> dict:
    return {"vdd": "vdd", "vss": "0", "iovdd": "iovdd", "iovss": "0"}


# How the bias cell feeds the loop's driver and receiver (as u_bias_a does in the chip:
# IB_TX0 -> the loop driver, IB_RX1 -> the loop receiver); its other outputs are open.
BIAS_NETS = {"IB_TX0": "ib_tx", "IB_TX1": "ib_tx1_open", "IB_RX0": "ib_rx0_open", "IB_RX1": "ib_rx"}

# The 10 cm line: two uncoupled 50 ohm legs (100 ohm differential), ngspice's LTRA lossy
# line. Per metre: L and C from Z0 = 50 ohm and an effective permittivity of 4 (FR-4
# microstrip class, v = c/2), R a conductor loss of a ~0.1 mm trace (our choice, stated).
LEG_Z0_OHM = LINE_ZDIFF_OHM / 2
V_LINE_M_S = 1.5e8
LINE_R_OHM_M = 10.0
LINE_L_H_M = LEG_Z0_OHM / V_LINE_M_S
LINE_C_F_M = 1 / (LEG_Z0_OHM * V_LINE_M_S)
EDGE_FRACTION = 0.1      # input (A) edge time as a fraction of the UI
T_SETTLE_S = 20e-9       # A held at its first bit while bias and the driver's CMFB settle (< 10 ns, tx study)
T_TAIL_S = 8e-9          # after the last bit: room for the loop latency
LATENCY_MAX_S = 6e-9     # the sampler looks for the loop latency up to this (line ~0.7 ns + cells)
Y_LOAD_F = 20e-15        # receiver's Y load: a flop input and a short wire (as the rx bench)
SIM_STEPS_PER_UI = 50


def line_model() -> str:
    return (f".model lvds_line ltra r={LINE_R_OHM_M:g} l={LINE_L_H_M:g} c={LINE_C_F_M:g} "
            f"g=0 len={LINE_M:g}\n")


def channel(leg: str, die_tx: str, die_rx: str) -> str:
    """One leg: tx die pad (1 pF) -> bond wire -> board (2 pF) -> 10 cm line -> board (2 pF)
    -> bond wire -> rx die pad (1 pF). Bond wire and board C from lvds.py's package model."""
    return "\n".join([
        f"Cpad{leg}t {die_tx} 0 {PAD_C_F:g}",
        f"Xpk{leg}t {die_tx} {leg}_bt lvds_pkg",
        f"O{leg} {leg}_bt 0 {leg}_br 0 lvds_line",
        f"Xpk{leg}r {die_rx} {leg}_br lvds_pkg",
        f"Cpad{leg}r {die_rx} 0 {PAD_C_F:g}",
    ]) + "\n"


def loop_deck(ex: dict, bits: list[int], rate_gbps: float, corner: str, cut_leg: bool = False,
              rx_line=None, board: bool = True) -> str:
    """The ngspice deck of one loop run (ex = {role: Dut}). cut_leg: the damaged copy (the
    termination's PADN leg open) for the catch check. rx_line: an on-chip pair between the
    receiver's pads and the termination + receiver (the routing study, linkpad/sim/shield.py):
    a callable (pad_p, pad_n, far_p, far_n, ui, t_bits) -> netlist lines; None: the pads are
    the receiver's inputs.  board=False: the demonstrator's ON-CHIP loop (issue 14): no
    package and no board; the driver's pads -> its linkpad_lvds_tap -> rx_line (the routed
    pair, required) -> the receiver's tap -> termination and receiver."""
    if not board and rx_line is None:
        raise ValueError("the on-chip loop needs its pair (rx_line)")
    lvds = _lvds()
    ui = 1e-9 / rate_gbps
    sup = supply_nets()
    L = [f"* lvds_demo loop: {len(bits)} bits at {rate_gbps} Gb/s, corner {corner}", model_lines(corner),
         dio_lines(corner), ".global sub!", ".option rshunt=1e14 method=gear klu"]
    L += [d.text for d in ex.values()]
    L += [lvds.package_subckt(l=BOND_L_H, c=BOARD_C_F), line_model(), "Vsub sub! 0 0",
          f"Vvdd vdd 0 {VDD_V}", f"Viovdd iovdd 0 {IOVDD_V}", f"Ven en 0 {VDD_V}",
          f"Va a 0 {lvds.pwl(bits, ui, EDGE_FRACTION * ui, 0.0, VDD_V, delay=T_SETTLE_S)}",
          f"Cy y 0 {Y_LOAD_F:g}"]
    L.append(ex["bias"].inst({**sup, **BIAS_NETS}, "Xbias"))
    L.append(ex["tx"].inst({**sup, "A": "a", "EN": "en", "IBIAS": BIAS_NETS["IB_TX0"],
                            "PADP": "txp", "PADN": "txn"}, "Xtx"))
    if not board:
        L.append(ex["tap"].inst({**sup, "PADP": "txp", "PADN": "txn"}, "Xtapt"))
        L.append(ex["tap"].inst({**sup, "PADP": "rxp", "PADN": "rxn"}, "Xtapr"))
        L += rx_line("txp", "txn", "rxp", "rxn", ui, T_SETTLE_S)
    elif rx_line is None:
        L += [channel("p", "txp", "rxp"), channel("n", "txn", "rxn")]
    else:
        L += [channel("p", "txp", "rxp_pad"), channel("n", "txn", "rxn_pad")]
        L += rx_line("rxp_pad", "rxn_pad", "rxp", "rxn", ui, T_SETTLE_S)
    L.append(ex["term"].inst({**sup, "PADP": "rxp", "PADN": "rxn_cut" if cut_leg else "rxn", "CT": "ct"}, "Xterm"))
    if cut_leg:
        L.append("Rcut rxn_cut rxn 1e12")   # one leg open: 1 Tohm in its place
    L.append(ex["rx"].inst({**sup, "PADP": "rxp", "PADN": "rxn", "EN": "en", "IBIAS": BIAS_NETS["IB_RX1"],
                            "Y": "y"}, "Xrx"))
    tstop = T_SETTLE_S + len(bits) * ui + T_TAIL_S
    L += [f".tran {ui / SIM_STEPS_PER_UI:.4g} {tstop:.4g}", ".control", "run",
          "wrdata loop.txt v(a) v(rxp) v(rxn) v(y)", ".endc", ".end"]
    return "\n".join(L)


def sample_errors(t, y, bits, ui, vth) -> tuple[int, float]:
    """Errors between the sent bits and Y sampled once per UI; the loop latency (searched in
    steps of UI/8 up to LATENCY_MAX_S) is the one with the fewest errors over all bits.
    Every bit counts; a bit the run's end cuts off counts as an error."""
    import numpy as np
    t, y = np.asarray(t), np.asarray(y)
    bits = np.asarray(bits)
    best = None
    for lat in np.arange(ui / 2, LATENCY_MAX_S, ui / 8):
        ts = T_SETTLE_S + (np.arange(len(bits)) + 0.5) * ui + lat
        ok = ts <= t[-1]
        got = (np.interp(ts[ok], t, y) > vth).astype(int)
        err = int(np.sum(got != bits[ok])) + int(np.sum(~ok))
        if best is None or err < best[0]:
            best = (err, float(lat))
    return best


def run_loop(ex, bits, rate_gbps, corner, run_dir, cut_leg=False, rx_line=None, board=True) -> dict:
    """One loop run; the eye is taken at the receiver's inputs (with rx_line: the far end of
    the on-chip pair)."""
    import numpy as np
    lvds = _lvds()
    run_dir = Path(run_dir)
    run_many([(loop_deck(ex, bits, rate_gbps, corner, cut_leg, rx_line, board), run_dir, "loop")], 1)
    t, a, rxp, rxn, y = lvds.read_wrdata(run_dir / "loop.txt")
    ui = 1e-9 / rate_gbps
    errors, latency = sample_errors(t, y, bits, ui, VDD_V / 2)
    keep = t >= T_SETTLE_S
    e = lvds.eye(t[keep], (rxp - rxn)[keep], ui, T_SETTLE_S, bits=bits, t_bits=T_SETTLE_S)   # at the receiver's pads
    return {"rate_gbps": rate_gbps, "corner": corner, "bits": len(bits), "errors": errors,
            "latency_s": latency, "eye_height_v": float(e.height), "eye_width_ui": float(e.width_ui),
            "swing_v": float(np.max(np.abs((rxp - rxn)[keep]))),
            "steady_swing_v": steady_swing(t, rxp - rxn, bits, ui, e.latency_ui), "cut_leg": cut_leg}


STEADY_RUN = 4     # bits: a run of at least this many equal bits has settled by its last bit


def steady_swing(t, v, bits, ui, latency_ui) -> float:
    """The settled differential level at the receiver's pads (what TIA-644 calls |VOD|, seen at
    the far end): |v| at the sampling point (the eye's latency) of the last bit of every run of
    at least STEADY_RUN equal bits, the median over those runs.  Unlike the peak |v|, it
    leaves out the package's overshoot after an edge."""
    import numpy as np
    b = list(bits)
    ends, k = [], 0
    while k < len(b):
        j = k
        while j + 1 < len(b) and b[j + 1] == b[k]:
            j += 1
        if j - k + 1 >= STEADY_RUN:
            ends.append(j)
        k = j + 1
    ts = T_SETTLE_S + (np.asarray(ends, dtype=float) + latency_ui) * ui
    ts = ts[ts <= t[-1]]
    if not len(ts):
        raise ValueError(f"no run of {STEADY_RUN} equal bits inside the wave")
    return float(np.median(np.abs(np.interp(ts, t, v))))


def sweep(ex, corner, out_dir, rates=RATES_GBPS, prbs15: bool = True, rx_line=None, board=True) -> dict:
    """Highest swept rate with zero errors for PRBS-7 (one period, 127 bits) and >= 1000 bits
    of PRBS-15. PRBS-7 runs up the rates until the first error; PRBS-15 runs at the highest
    clean rate and steps down until it is clean too (prbs15=False: PRBS-7 only). A clean top
    rate is reported as '> top' (the window bounds it), no clean rate as '< bottom'."""
    lvds = _lvds()
    p7, p15 = lvds.prbs7(127), lvds.prbs15(MIN_BITS_PRBS15)
    rows = []
    clean7 = []
    for r in rates:
        x = run_loop(ex, p7, r, corner, Path(out_dir) / f"{corner}_prbs7_{r:g}", rx_line=rx_line, board=board)
        rows.append({"seq": "prbs7", **x})
        if x["errors"]:
            break
        clean7.append(r)
    best = None
    if not prbs15:
        best = next((x for x in reversed(rows) if x["errors"] == 0), None)
    for r in (reversed(clean7) if prbs15 else ()):
        x = run_loop(ex, p15, r, corner, Path(out_dir) / f"{corner}_prbs15_{r:g}", rx_line=rx_line, board=board)
        rows.append({"seq": "prbs15", **x})
        if x["errors"] == 0:
            best = x
            break
    if best is None:
        fig = f"< {rates[0]:g}"
    elif best["rate_gbps"] == rates[-1]:
        fig = f"> {rates[-1]:g}"
    else:
        fig = best["rate_gbps"]
    return {"corner": corner, "rows": rows, "max_rate_gbps": fig,
            "eye_at_max": ({k: best[k] for k in ("eye_height_v", "eye_width_ui", "swing_v")} if best else None),
            "window": f"rates {rates[0]:g}..{rates[-1]:g} Gb/s", "prbs15": prbs15}


def extract(out_dir: Path, pex: dict | None = None) -> dict:
    """{role: Dut}. pex = {cell: PexResult} (a caller's extraction, e.g. conftest's one per
    cell); a cell missing from it is built and extracted here."""
    if pending():
        raise RuntimeError("loop bench pending: " + "; ".join(pending()))
    from linkpad import cli
    from linkpad.verify.pex import run_pex
    out = {}
    for role, c in CELLS.items():
        px = (pex or {}).get(c)
        if px is None:
            cli.build(c)
            px = run_pex(cli.gds(c), c, Path(out_dir) / c)
        out[role] = wrap(c, px)
    return out


def on_chip_pair(out_dir: Path) -> dict:
    """The demonstrator's routed pair as the loop models it: the routing rule's chosen point
    (tests/cases/shield_study.toml [point]: layer, width, shield tied at the near end, its
    length, its P/G noise on the shield) with the study's Magic line model of that geometry
    (linkpad.sim.shield).  The length is the point's, at least the routed one (the chip's
    pair_length_um is checked against it)."""
    from linkpad.sim import shield
    s = shield.load_study()
    p, pt = s["study"], s["point"]
    m = shield.line_models(pt["layer"], pt["width"], p["fit_lengths"], Path(out_dir) / "lines")["shield"]
    lines = shield.pair_insert(m, pt["length"], p, pt["noise"], s["eye"]["aggressor_phase_ui"])
    bad = shield.insert_problems(lines("pp", "pn", "fp", "fn", 1e-9, 0.0), ("pp", "pn"), ("fp", "fn"), p["nseg"])
    if bad:
        raise RuntimeError(f"on-chip loop: the pair is miswired: {bad}")
    return {"rx_line": lines, "length_um": pt["length"], "layer": pt["layer"], "width_um": pt["width"],
            "noise": pt["noise"]}


def measure(out_dir, pex: dict | None = None, rates: dict | None = None, prbs15: bool = False,
            loops: tuple = ("chip", "board")) -> dict:
    """The loops' figures {'loop_max_rate_gbps': {corner: value}} (the chip's loop, ON CHIP:
    driver -> tap -> routed pair -> tap -> termination -> receiver; on_chip_pair) and
    {'board_loop_max_rate_gbps': ...} (the same cells over package, bond wires and 10 cm of
    board line), every run's row, and the catch check's pair (the chip loop's first corner,
    PRBS-7, its rate): the good run and the cut-leg copy.

    rates = {corner: (rate, ...)}: the window swept per corner (default RATES_GBPS at tt and
    ss). CI passes one rate per corner, the target's: one extracted 127-bit PRBS-7 loop run
    takes ~4 min on one core, a 1000-bit PRBS-15 run ~30 min, so CI runs PRBS-7 only
    (prbs15=False) and the figure then says so in the rows ('seq'). A clean top rate is
    reported '> top', a failing bottom rate '< bottom' (bounds, never a made-up rate).
    The runs go side by side, one ngspice job each."""
    from concurrent.futures import ThreadPoolExecutor
    rates = rates or {"tt": RATES_GBPS, "ss": RATES_GBPS}
    corners = list(rates)
    ex = extract(Path(out_dir) / "pex", pex)
    pair = on_chip_pair(Path(out_dir))
    kw = {"chip": {"rx_line": pair["rx_line"], "board": False}, "board": {}}
    fig = {"chip": "loop_max_rate_gbps", "board": "board_loop_max_rate_gbps"}
    jobs = [(k, c) for k in loops for c in corners]
    with ThreadPoolExecutor(len(jobs)) as pool:
        done = list(pool.map(lambda j: sweep(ex, j[1], Path(out_dir) / j[0], tuple(rates[j[1]]), prbs15, **kw[j[0]]), jobs))
    sw = {k: {} for k in loops}
    for (k, c), r in zip(jobs, done):
        sw[k][c] = r
    k0, c0 = loops[0], corners[0]
    good = next(r for r in sw[k0][c0]["rows"] if r["seq"] == "prbs7")
    cut = run_loop(ex, _lvds().prbs7(127), good["rate_gbps"], c0, Path(out_dir) / "cut", cut_leg=True, **kw[k0])
    return {"figures": {fig[k]: {c: sw[k][c]["max_rate_gbps"] for c in corners} for k in loops},
            "sweeps": sw, "good": good, "cut": cut, "loop": k0,
            "pair": {k: v for k, v in pair.items() if k != "rx_line"}}


# TIA-644 driver output |VOD| 247..454 mV into 100 ohm: at the receiver's pads the steady
# differential swing (steady_swing: settled, overshoot left out) of a terminated loop sits in this window; with one termination leg
# cut the far end is unterminated and the swing roughly doubles.
VOD_MIN_V = 0.247
VOD_MAX_V = 0.454


def termination_check(run: dict) -> list[str]:
    """Failures of the terminated-loop swing check on the settled level (steady_swing; the
    cut-leg copy must fail it)."""
    v = run["steady_swing_v"]
    return [] if VOD_MIN_V <= v <= VOD_MAX_V else [f"swing {v * 1e3:.0f} mV outside {VOD_MIN_V * 1e3:.0f}..{VOD_MAX_V * 1e3:.0f} mV"]
