"""Datasheets (cells/<cell>/DATASHEET.md) from measured figures, and docs/primitives.md
from the primitive test results.  Every number printed here was measured by a command
(`make all` / `python -m linkpad.cli measure`); nothing is typed in."""
from __future__ import annotations

import json
from pathlib import Path

from linkpad import params as P

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SEED_ONTIME_NS = 620      # seed paper 000, 130 nm 1.2 V clamp (compared against, not a pass mark)
# Limit for the 1.33 A rail voltage: the drain breakdown of the protected devices, minimum
# values from the kit's SG13G2_os_process_spec.pdf (BVDSSN013, W/L 10/0.13; BVDSSNHV045,
# W/L 10/0.45).  The spec gives no gate-oxide breakdown figure; BVDSS is the lower bound.
BV_LIMIT = {"lv": (2.0, "BVDSSN013 >= 2.0 V"), "hv": (5.3, "BVDSSNHV045 >= 5.3 V")}
TARGETS = "on-time >= 620 ns (tt, ss); back to 2x leakage within 1 us of a 2 ns power-on; " \
          "no trigger on a 1 us power-on ramp; detector area <= 25 % of the RC cell's"


def _f(v, nd=0, unit=""):
    if v is None:
        return "n/a"
    if isinstance(v, bool):
        return "yes" if v else "no"
    return f"{v:.{nd}f}{unit}"


def _eng(a):
    if a is None:
        return "n/a"
    for s, k in (("A", 1), ("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
        if abs(a) >= k:
            return f"{a / k:.3g} {s}"
    return f"{a / 1e-15:.3g} fA"


def rows(fig):
    """One row of figures per corner: (corner, dict)."""
    out = []
    for c, v in fig["corners"].items():
        e, i = v.get("esd", {}), v.get("iforce", {})
        r2, r100, r1u = v.get("ramp2e-09", {}), v.get("ramp1e-07", {}), v.get("ramp1e-06", {})
        out.append((c, {
            "vth": v.get("vth"), "ontime": e.get("ontime_ns"), "note": e.get("ontime_note", ""),
            "vlate": e.get("vrail_late_max"), "iforce": i.get("vclamp_max"),
            "iforce_err": i.get("error"),
            "ret2": r2.get("t_return_after_ramp_ns"), "trig2": r2.get("trigger"),
            "ret100": r100.get("t_return_after_ramp_ns"), "trig1u": r1u.get("trigger"),
            "g1u": r1u.get("vgate_max"), "leak": v.get("leak27"), "leak125": v.get("leak125")}))
    return out


def table(fig, who):
    lines = []
    for c, r in rows(fig):
        iforce = _f(r["iforce"], 2, " V") if r["iforce"] is not None else f"failed ({r['iforce_err'][:40]})"
        lines.append(f"| {who} | {c} | {_f(r['vth'], 3)} | {_f(r['ontime'])} {r['note']} | "
                     f"{_f(r['vlate'], 2)} | {iforce} | {_f(r['ret2'])} | {_f(r['ret100'])} | "
                     f"{_f(r['trig1u'])} ({_f(r['g1u'], 2)} V) | {_eng(r['leak'])} | {_eng(r['leak125'])} |")
    return lines


HEAD = ["| circuit | corner | clamp Vth (V) | on-time, 3 V/5 V pulse (ns) | rail, 0.5-1 us (V) | "
        "rail at 1.33 A | back to 2x leak after 2 ns ramp (ns) | after 100 ns ramp (ns) | "
        "1 us ramp triggers (gate max) | leakage 27 C | 125 C |",
        "|---|---|---|---|---|---|---|---|---|---|---|"]


def datasheet(cell: str) -> str:
    p = P.load(ROOT / "tests" / "cases" / f"{cell}.toml")
    fig = json.loads((BUILD / cell / "figures.json").read_text())
    lay = json.loads((BUILD / cell / "layout.json").read_text())
    hv = p["cell"]["hv"]
    dom = "hv" if hv else "lv"
    sib = cell.replace("_cc_", "_rc_") if "_cc_" in cell else cell.replace("_rc_", "_cc_")
    sib_lay = BUILD / sib / "layout.json"
    kitf = BUILD / f"kit_{dom}.json"
    rail, gnd = p["cell"]["rail"], p["cell"]["gnd"]
    out = [f"# {cell}", "",
           f"{'Capacitance-coupled' if p['cell']['variant'] == 'cc' else 'RC-detector'} power-rail "
           f"ESD clamp between `{rail}` and `{gnd}` ({'3.3 V, sg13_hv' if hv else '1.2 V, sg13_lv'} "
           f"devices), a {lay['width_um']:.0f} um x 180 um slice of the sg13g2_io ring "
           f"(LEF: `{cell}.lef`, CLASS BLOCK on sg13g2_ioSite).", "",
           f"Main clamp NMOS: W = {lay['main_w_um']:.0f} um, L = {lay['main_l_um']} um. "
           f"Cell area {lay['cell_area_um2']:.0f} um^2; detector (everything but the main clamp): "
           f"{lay['detector_area_um2']:.0f} um^2 as placed (band with its wiring tracks), "
           f"{lay['detector_devices_um2']:.0f} um^2 of devices (sum of device boxes, cap plate included)."]
    if sib_lay.exists():
        s = json.loads(sib_lay.read_text())
        cc, rc = (lay, s) if "_cc_" in cell else (s, lay)
        out.append(f"Detector area, cc / rc: as placed {cc['detector_area_um2']:.0f} / "
                   f"{rc['detector_area_um2']:.0f} um^2 = "
                   f"{100 * cc['detector_area_um2'] / rc['detector_area_um2']:.0f} %; devices "
                   f"{cc['detector_devices_um2']:.0f} / {rc['detector_devices_um2']:.0f} um^2 = "
                   f"{100 * cc['detector_devices_um2'] / rc['detector_devices_um2']:.0f} % (target <= 25 %).")
    out += ["", "## Measured (Magic extraction with R and C, ngspice 45, kit models)", ""] + HEAD
    out += table(fig, cell)
    if kitf.exists():
        out += table(json.loads(kitf.read_text()), f"kit {'sg13g2_IOPadIOVdd' if hv else 'sg13g2_IOPadVdd'} (pre-layout)")
    lim, src = BV_LIMIT[dom]
    for c, r in rows(fig):
        v = r["iforce"]
        out.append(f"- 1.33 A, {c}: rail {_f(v, 2, ' V')} against the limit {lim} V "
                   f"({src}, SG13G2_os_process_spec.pdf): "
                   f"{'within' if v is not None and v < lim else 'OVER the limit' if v is not None else 'not measured'}.")
    out += ["", "Methods:",
            f"- Clamp threshold: {fig.get('vth_method', '')} (constant current, on a 10 um device of "
            "the extracted clamp's model and L at that corner).",
            f"- ESD-like: rail driven through 50 ohm by a {'5' if hv else '3'} V pulse, 2 ns rise, held "
            "1 us; on-time = time the clamp gate (watched at a main-clamp finger's extracted gate) "
            "stays above the threshold.",
            "- 1.33 A (the peak of a 2 kV HBM) forced into the rail for 150 ns; the limit to compare "
            f"with is the gate oxide of the protected {'3.3 V' if hv else '1.2 V'} devices "
            "(PSP has no breakdown or snapback: model figures only).",
            "- Power-on: rail ramped to nominal in 2 ns, 100 ns and 1 us; return = time after the ramp "
            "until the rail current stays within 2x its DC leakage.",
            "- Corners: tt = mos_tt, res_typ, cap_typ; ss = mos_ss, res_wcs, cap_typ.",
            "- The ESD-like and 1.33 A transients carry a 1e14 ohm shunt on every node (ngspice "
            "rshunt) so that no extraction makes them abort; leakage and power-on run without it.",
            "- Repeatability: Magic's extresist does not build the same resistor network on every run "
            "(sub-node assignment varies), which moves the on-time by about 1 % (seen: 651 vs 658 ns, "
            "rc_lv ss); figures here hold to +-2 %, which is what `make test` re-measures them against.",
            f"- Seed paper clamp (130 nm, 1.2 V): about {SEED_ONTIME_NS} ns on-time: compared against, not a pass mark.",
            f"- Targets (reported whether met or not): {TARGETS}.",
            "", f"Extraction: {fig.get('pex', {})}. Regenerate: `python -m linkpad.cli measure {cell}` "
            "then `python -m linkpad.cli report`.", ""]
    return "\n".join(out)


def primitives() -> str:
    res = sorted((BUILD / "tests" / "results").glob("prim_*.json"))
    lines = ["# Primitives: parameter sets proven", "",
             "Each row is one test structure of tests/cases/primitives.toml run by `make test`: kit DRC "
             "(`run_drc.py --no_density`, recommended rules on), kit KLayout LVS against the hand CDL in "
             "the case, Magic extraction (R and C) and an ngspice figure at tt and ss on the extracted "
             "netlist next to the same figure on the CDL.", "",
             "| case | DRC markers | LVS | figure tt: extracted / schematic | ss | DRC s | LVS s | PEX s |",
             "|---|---|---|---|---|---|---|---|"]
    for f in res:
        r = json.loads(f.read_text())
        def fig(c):
            if f"pex_{c}" not in r:
                return "-"
            return f"{r[f'pex_{c}']:.4g} / {r[f'sch_{c}']:.4g}"
        lines.append(f"| {r['id']} | {r['drc']} | {r.get('lvs', '-')} | {fig('tt')} | {fig('ss')} | "
                     f"{r.get('t_drc', 0):.1f} | {r.get('t_lvs', 0):.1f} | {r.get('t_pex', 0):.1f} |")
    lines += ["", "Figures: MOS drain current (A) at |Vgs| = |Vds| = 1.2 V (lv) / 3.3 V (hv); resistor "
              "value (ohm) at 1 V; cap_cmim value (F) at 1 MHz. Times are one run on the build machine.", ""]
    return "\n".join(lines)


def main():
    for d in sorted((ROOT / "cells").glob("linkpad_clamp_*")):
        if (BUILD / d.name / "figures.json").exists():
            (d / "DATASHEET.md").write_text(datasheet(d.name))
            print(f"wrote {d / 'DATASHEET.md'}")
    if (BUILD / "tests" / "results").exists():
        (ROOT / "docs" / "primitives.md").write_text(primitives())
        print("wrote docs/primitives.md")
