"""Datasheets (cells/<cell>/DATASHEET.md) from measured figures, and docs/primitives.md
from the primitive test results.  Every number printed here was measured by a command
(`make all` / `python -m linkpad.cli measure`); nothing is typed in."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from linkpad import params as P

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SEED_ONTIME_NS = 620      # seed paper 000, 130 nm 1.2 V clamp (compared against, not a pass mark)

# The datasheet's figures, in table order: (key, column head, unit, printed decimals).
# TOL is the tolerance each figure is stated to (and re-measured to by tests/test_clamps.py):
# Magic's extresist does not build the same resistor network twice (sub-node assignment
# varies), which moves time figures by about 1 %; voltages by a few mV.
FAST_COLS = [("vth_v", "clamp Vth (V)", "V", 3), ("ontime_ns", "on-time, 3 V/5 V pulse (ns)", "ns", 0),
             ("dips", "gate dips", "", 0), ("pulse_rail_v", "rail, 0.5-1 us of the pulse (V)", "V", 2),
             ("iforce_rail_v", "rail at 1.33 A, peak (V)", "V", 2),
             ("iforce_settled_v", "settled (V)", "V", 2),
             ("hbm_rail_v", "2 kV HBM, rail max over the discharge (V)", "V", 2),
             ("hbm_rail_late_v", "after 200 ns (V)", "V", 2)]
GRID_COLS = [("vth_v", "clamp Vth (V)", "V", 3), ("leak_a", "leakage", "A", 3), ("poweron_return_ns", "back to 2x leakage after a 2 ns power-on (ns)", "ns", 0),
             ("ramp_gate_v", "1 us ramp: gate max (V)", "V", 2), ("ramp_trigger", "triggers", "", 0),
             ("ramp_ipeak_a", "peak current", "A", 3)]
TOL = {"vth_v": (0.0, 0.002), "ontime_ns": (0.02, 2.0), "dips": (0.0, 0.0), "pulse_rail_v": (0.0, 0.02),
       "iforce_rail_v": (0.0, 0.02), "iforce_settled_v": (0.0, 0.02), "hbm_rail_v": (0.0, 0.02),
       "hbm_rail_late_v": (0.0, 0.02), "leak_a": (0.03, 0.0), "poweron_return_ns": (0.02, 5.0),
       "ramp_gate_v": (0.0, 0.02), "ramp_trigger": (0.0, 0.0), "ramp_ipeak_a": (0.05, 1e-9)}
DECIMALS = {k: d for k, _, _, d in FAST_COLS + GRID_COLS}


def rounding(key, v) -> float:
    """Half a unit of the last printed digit of a figure printed as `v`."""
    if key.endswith("_a"):                      # three significant digits
        return abs(v) * 0.005 if v else 0.0
    return 0.5 * 10 ** -DECIMALS.get(key, 2)


def damaged(key, text) -> str:
    """A printed figure moved beyond its tolerance (for the tests' damaged twins)."""
    v = parse(key, text)
    if isinstance(v, bool):
        return "no" if v else "yes"
    if v == math.inf:
        return "100"
    if key == "dips":
        return str(int(v) + 1)
    if key.endswith("_a"):
        return fmt(key, v * 1.2 if v else 1e-9)
    if key.endswith("_ns"):
        return fmt(key, v * 1.1 + 20)
    return fmt(key, v + 0.1)


KIT_NAME = {"lv": "sg13g2_IOPadVdd", "hv": "sg13g2_IOPadIOVdd"}


def _eng(a):
    for s, k in (("A", 1), ("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
        if abs(a) >= k:
            return f"{a / k:.3g} {s}"
    return f"{a / 1e-15:.3g} fA"


def fmt(key, v) -> str:
    """One figure as printed; math.inf is a figure its bench window truncated."""
    from linkpad.sim import clamp as S
    if v is None:
        return "n/a"
    if isinstance(v, bool):
        return "yes" if v else "no"
    if v == math.inf:
        win = {"ontime_ns": S.PULSE_WINDOW * 1e9, "poweron_return_ns": S.POWERON_WINDOW * 1e9}
        return f"> window ({win[key]:.0f})" if key in win else "> window (HBM capacitor still above the limit)"
    unit = dict((k, u) for k, _, u, _ in FAST_COLS + GRID_COLS).get(key, "A" if key.endswith("_a") else "")
    nd = dict((k, d) for k, _, _, d in FAST_COLS + GRID_COLS).get(key, 2)
    if unit == "A":
        return _eng(v)
    return f"{v:.{nd}f}"


def parse(key, text):
    """The printed figure back to a value (for the tests' re-measure)."""
    text = text.strip()
    if text.startswith("> window"):
        return math.inf
    if text in ("yes", "no"):
        return text == "yes"
    if text == "n/a":
        return None
    m = re.match(r"([-+0-9.eE]+)(?: (A|mA|uA|nA|pA|fA)\b)?", text)
    scale = {None: 1, "A": 1, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9, "pA": 1e-12, "fA": 1e-15}[m.group(2)]
    return float(m.group(1)) * scale


def _table(cols, rows):
    out = ["| circuit | corner | " + " | ".join(f"{h} `{k}`" for k, h, _, _ in cols) + " |",
           "|---|---|" + "---|" * len(cols)]
    for who, corner, figs in rows:
        cells = []
        for k, *_ in cols:
            txt = fmt(k, figs.get(k, {}).get(corner))
            stop = figs.get("hbm_solver_stop_ns", {}).get(corner)
            if k == "hbm_rail_v" and stop is not None:
                txt += f" at least (the solver stopped at {stop:.0f} ns: maximum up to there)"
            if k in ("leak_a", "poweron_return_ns") and figs.get("leak_tran_op", {}).get(corner):
                txt += (" (no DC point: ngspice's transient-op fallback, not a leakage)" if k == "leak_a"
                        else " (against that current)")
            cells.append(txt)
        out.append(f"| {who} | {corner} | " + " | ".join(cells) + " |")
    return out


def table_rows(text: str, cell: str) -> dict:
    """{(corner, figure key): printed text} of a datasheet's rows for `cell`."""
    out, keys = {}, None
    for line in text.splitlines():
        if line.startswith("| circuit |"):
            keys = [c.strip().split("`")[1] if "`" in c else None for c in line.strip("|").split("|")]
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if keys and len(cols) == len(keys) and cols[0] == cell:
            for k, c in zip(keys[2:], cols[2:]):
                out[(cols[1], k)] = c
    return out


def _order(keys):
    from linkpad.sim.ngspice import CORNERS, TEMPS

    def rank(k):
        c, _, t = k.partition("@")
        return (list(CORNERS).index(c), list(TEMPS).index(float(t) if t else 27.0))
    return sorted(keys, key=rank)


def _targets(p, figs):
    out = ["| figure | target | at | measured | verdict |", "|---|---|---|---|---|"]
    for k, t in p["targets"].items():
        lo, hi = t.get("min"), t.get("max")
        want = " and ".join(x for x in (f">= {lo}" if lo is not None else "", f"<= {hi}" if hi is not None else "") if x)
        meas, ok = [], True
        for c in t["at"]:
            v = figs.get(k, {}).get(c)
            if v is None:
                meas.append(f"{c}: not measured")
                ok = False
                continue
            fv = float(v)
            good = (lo is None or fv >= lo) and (hi is None or fv <= hi)
            ok &= good
            mark = ""
            if k in ("leak_a", "poweron_return_ns") and figs.get("leak_tran_op", {}).get(c):
                mark = (" (not a DC leakage: transient-op fallback)" if k == "leak_a"
                        else " (judged against a current that is not a DC leakage)")
            meas.append(f"{c}: {fmt(k, v)}{mark}{'' if good else ' (MISS)'}")
        out.append(f"| `{k}` | {want} {t.get('unit', '')} | {', '.join(t['at'])} | {'; '.join(meas)} | "
                   f"{'met' if ok else '**MISSED**'} |")
    return out


def _pex_counts(figs: dict) -> str:
    """'<n> resistors, <n> capacitors' of the extraction a figures.json records (its wall-clock
    seconds stay out: a committed sheet holds only what a rebuild writes again)."""
    px = figs.get("pex")
    if not px or "resistors" not in px or "capacitors" not in px:
        raise ValueError("figures.json records no extraction (resistors, capacitors)")
    return f"{px['resistors']} resistors, {px['capacitors']} capacitors"


def sibling(cell: str) -> str:
    """The clamp of the other detector at the same voltage (cc <-> rc)."""
    return cell.replace("_cc_", "_rc_") if "_cc_" in cell else cell.replace("_rc_", "_cc_")


def datasheet(cell: str) -> str:
    """The clamp's DATASHEET.md text from this build's files: build/<cell>/figures.json and
    layout.json, the sibling's layout.json, build/kit_<domain>.json (`make all`)."""
    p = P.load(ROOT / "tests" / "cases" / f"{cell}.toml")
    dom = "hv" if p["cell"]["hv"] else "lv"
    sib_f, kit_f = BUILD / sibling(cell) / "layout.json", BUILD / f"kit_{dom}.json"
    return datasheet_text(cell, json.loads((BUILD / cell / "figures.json").read_text()),
                          json.loads((BUILD / cell / "layout.json").read_text()),
                          json.loads(sib_f.read_text()) if sib_f.exists() else None,
                          json.loads(kit_f.read_text())["figures"] if kit_f.exists() else None)


def datasheet_text(cell: str, figs: dict, lay: dict, sib_lay: dict | None, kit: dict | None) -> str:
    """The text from figs ({"figures": ..., "pex": {resistors, capacitors}}), the cell's and its
    sibling's layout facts (the drawing's info) and the kit clamp's figures (None: no rows)."""
    from linkpad.sim import clamp as S
    from linkpad.sim.ngspice import corner_text
    p = P.load(ROOT / "tests" / "cases" / f"{cell}.toml")
    fig = figs["figures"]
    hv = p["cell"]["hv"]
    dom = "hv" if hv else "lv"
    rail, gnd = p["cell"]["rail"], p["cell"]["gnd"]
    lim, src = S.DOMAINS[dom]["limit"], S.DOMAINS[dom]["limit_src"]
    out = [f"# {cell}", "",
           f"{'Capacitance-coupled' if p['cell']['variant'] == 'cc' else 'RC-detector'} power-rail "
           f"ESD clamp between `{rail}` and `{gnd}` ({'3.3 V, sg13_hv' if hv else '1.2 V, sg13_lv'} "
           f"devices), a {lay['width_um']:.0f} um x 180 um slice of the sg13g2_io ring "
           f"(LEF: `{cell}.lef`, CLASS BLOCK on sg13g2_ioSite).", "",
           f"Main clamp NMOS: W = {lay['main_w_um']:.0f} um, L = {lay['main_l_um']} um. "
           f"Cell area {lay['cell_area_um2']:.0f} um^2; detector (everything but the main clamp): "
           f"{lay['detector_area_um2']:.0f} um^2 as placed (band with its wiring tracks), "
           f"{lay['detector_devices_um2']:.0f} um^2 of devices (sum of device boxes, cap plate included)."]
    if sib_lay is not None:
        s = sib_lay
        cc, rc = (lay, s) if "_cc_" in cell else (s, lay)
        out.append(f"Detector area, cc / rc: as placed {cc['detector_area_um2']:.0f} / "
                   f"{rc['detector_area_um2']:.0f} um^2 = "
                   f"{100 * cc['detector_area_um2'] / rc['detector_area_um2']:.0f} %; devices "
                   f"{cc['detector_devices_um2']:.0f} / {rc['detector_devices_um2']:.0f} um^2 = "
                   f"{100 * cc['detector_devices_um2'] / rc['detector_devices_um2']:.0f} % (target <= 25 %).")
    kname = f"kit {KIT_NAME[dom]} (pre-layout)"
    fast = [c for c in _order(fig.get("ontime_ns", {}))]
    grid = _order(fig.get("leak_a", {}))
    out += ["", "## Measured: large signal, 27 C (Magic extraction with R and C, ngspice, kit models)", ""]
    rows = [(cell, c, fig) for c in fast] + ([(kname, c, kit) for c in fast] if kit else [])
    out += _table(FAST_COLS, rows)
    out += ["", "## Measured: power-on and leakage, corner x temperature", ""]
    rows = [(cell, c, fig) for c in grid] + ([(kname, c, kit) for c in grid] if kit else [])
    out += _table(GRID_COLS, rows)
    out += ["", f"## Targets (from tests/cases/{cell}.toml; a miss stands in UNMET.md)", ""]
    out += _targets(p, fig)
    out += ["", "Methods:",
            f"- Corners: {corner_text()}; `ss@-40` = the ss corner at -40 C. Large-signal benches at 27 C.",
            f"- Clamp threshold: Id = {S.ID_PER_SQ:g} A * W/L at Vds = {S.VTH_VDS} V on a "
            f"{S.VTH_W * 1e6:g} um device of the main clamp's model and L, at each corner and temperature.",
            f"- ESD-like pulse: rail driven through {S.PULSE_R:g} ohm by {S.DOMAINS[dom]['vpulse']:g} V, "
            f"{S.PULSE_EDGE * 1e9:g} ns edges, {S.PULSE_HOLD * 1e9:g} ns flat top. On-time = from the clamp gate's "
            "first rise above the threshold to the LAST time it falls below it (watched at a main-clamp "
            "finger's extracted gate); dips = how often it fell below and came back (0 is the target).",
            f"- 1.33 A (the peak of a 2 kV HBM) forced into the rail, {S.PULSE_EDGE * 1e9:g} ns edges, "
            f"{S.IFORCE_W * 1e9:g} ns: rail maximum (turn-on peak included) and settled value. Limit {lim} V "
            f"({src}, SG13G2_os_process_spec.pdf; PSP has no breakdown or snapback: model figures only).",
            f"- 2 kV HBM: {S.HBM_C * 1e12:g} pF charged to {S.HBM_V:g} V, {S.HBM_R:g} ohm, series "
            f"{S.HBM_L * 1e6:g} uH (the JS-001 network's stated inductance), other supply grounded, "
            f"{S.HBM_WINDOW * 1e9:g} ns: rail maximum over the whole discharge. If the HBM capacitor still holds "
            "more than the limit at the end (the clamp let go and the charge stays on the rail), the figure is "
            "'> window'.",
            f"- Power-on: rail ramped to nominal in {S.POWERON_EDGE * 1e9:g} ns by an ideal source; return = time "
            f"after the ramp until the rail current stays within 2x the DC leakage at that corner and temperature; "
            f"window {S.POWERON_WINDOW * 1e9:g} ns. 1 us ramp: triggers = the gate passes the threshold.",
            "- Leakage: DC rail current at nominal supply. Extracted nodes that only capacitors reach (Magic "
            f"'**FLOATING') get {S.SHUNT_OHM:g} ohm to ground, and every run is checked for a singular matrix, "
            "so the DC matrix is not singular.  Where ngspice's Newton, gmin and source stepping still find no DC "
            "point it takes its last resort, a 10 us transient from rest whose end stands for the operating point: "
            "such a figure is marked in the tables; it is not a DC leakage and differs between extractions of the "
            "same layout (nodes that float on fA keep what 10 us left them).",
            "- The ESD-like, 1.33 A and HBM transients carry a 1e14 ohm shunt on every node (ngspice rshunt).",
            "- Stated tolerance (what `make test` re-measures against; printed rounding added): " + ", ".join(
                f"{k} " + (" + ".join(x for x in ((f"{r * 100:g} %" if r else ""), (f"{a:g}" if a else "")) if x)
                           and "+-(" + " + ".join(x for x in ((f"{r * 100:g} %" if r else ""), (f"{a:g}" if a else "")) if x) + ")"
                           or "exact") for k, (r, a) in TOL.items()) + ".",
            f"- Seed paper clamp (130 nm, 1.2 V): about {SEED_ONTIME_NS} ns on-time.",
            "", f"Extraction: Magic, R and C, {_pex_counts(figs)}. Regenerate: `make all` (kit rows: "
                "`python -m linkpad.cli kit`).", ""]
    return "\n".join(out)


def primitives() -> str:
    res = sorted((BUILD / "tests" / "results").glob("prim_*.json"))
    lines = ["# Primitives: parameter sets proven", "",
             "Each row is one test structure of tests/cases/primitives.toml run by `make test`: kit DRC "
             "(`run_drc.py --no_density`, recommended rules on), kit KLayout LVS against the hand CDL in "
             "the case, Magic extraction (R and C) and an ngspice figure at tt and ss on the extracted "
             "netlist next to the same figure on the CDL.", "",
             "| case | DRC markers | LVS | figure tt: extracted / schematic | ss |",
             "|---|---|---|---|---|"]
    for f in res:
        r = json.loads(f.read_text())
        def fig(c):
            if f"pex_{c}" not in r:
                return "-"
            return f"{r[f'pex_{c}']:.4g} / {r[f'sch_{c}']:.4g}"
        lines.append(f"| {r['id']} | {r['drc']} | {r.get('lvs', '-')} | {fig('tt')} | {fig('ss')} |")
    lines += ["", "Figures: MOS drain current (A) at |Vgs| = |Vds| = 1.2 V (lv) / 3.3 V (hv); resistor "
              "value (ohm) at 1 V; cap_cmim value (F) at 1 MHz. (Run times are not written here: a "
              "committed file holds only what a rebuild writes again.)", ""]
    return "\n".join(lines)


def main():
    for d in sorted((ROOT / "cells").glob("linkpad_clamp_*")):
        if (BUILD / d.name / "figures.json").exists():
            (d / "DATASHEET.md").write_text(datasheet(d.name))
            print(f"wrote {d / 'DATASHEET.md'}")
    if (BUILD / "tests" / "results").exists():
        (ROOT / "docs" / "primitives.md").write_text(primitives())
        print("wrote docs/primitives.md")
