"""DATASHEET.md of linkpad_lvds_tx from the family's figures (cli `datasheet` step, run by
`make all`), with a PRBS-7 data-rate scan on the same extraction.  Eye pictures go to build/."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

from linkpad.families import lvds_tx as fam
from linkpad.sim import lvds
from linkpad.sim.ngspice import corner_text

NAME = "linkpad_lvds_tx"
B = ROOT / "build" / NAME
# rates up to the targets (2 / 1.5 Gb/s) and beyond them, to find the extracted maximum
SCAN = {"tt": (1.0e9, 1.5e9, 2.0e9, 2.5e9, 3.0e9, 3.5e9), "ss": (1.0e9, 1.5e9, 2.0e9, 2.5e9, 3.0e9)}


def max_rate(d, corner, rates, out):
    """Highest rate of the list whose PRBS-7 eye meets the targets (>= 100 mV, >= 0.5 UI),
    scanning up from the lowest and stopping at the first that does not."""
    best, rows = None, []
    for r in rates:
        e = lvds.prbs_run(d, corner, 27.0, r, out / "scan", svg=out / f"eye_{corner}_{r / 1e9:g}G.svg")
        rows.append((r, e))
        if e["eye_h"] >= 0.1 and e["eye_w"] >= 0.5:
            best = r
        else:
            break
    return best, rows


def scan(pex, out) -> dict:
    """The rate scan at tt and ss on the extraction pex, runs under out: the figures the sheet
    adds to the family's (max_rate, _scan)."""
    d = fam.dut(pex)
    sc = {k: max_rate(d, k, SCAN[k], Path(out)) for k in ("tt", "ss")}
    return {"max_rate": {k: v[0] for k, v in sc.items()},
            "_scan": {k: [(r, e) for r, e in v[1]] for k, v in sc.items()}}


def fmt(v, unit):
    if v is None:
        return "n/a"
    k = {"V": (1e3, "mV"), "A": (1e3, "mA"), "W": (1e3, "mW"), "F": (1e12, "pF"), "UI": (1, "UI")}.get(unit)
    if k is None:                      # a count (logic_mismatches: samples) or another plain unit
        return f"{v:g} {unit}".strip()
    return f"{v * k[0]:.3g} {k[1]}"


def text(fig, p, c) -> str:
    rows = fam.compare(fig, p["targets"])
    L = [f"# {NAME}", "",
         "LVDS driver pad pair: two pads (PADP, PADN) on 160 x 180 um (two 80 um pad pitches of the",
         "sg13g2_io ring), 3.3 V current-steering H-bridge (sg13_hv), fixed 3.5 mA top tail, CMFB-steered",
         "bottom tail (VOS 1.25 V), resistively loaded 1.2 -> 3.3 V level shifter with a realignment latch,",
         "predriver, kit 2 kV ESD diodes (diodevdd_2kv / diodevss_2kv) on each pad.  EN low: high-Z.",
         "Bias: IBIAS, 100 uA into the pin (an ideal source here until linkpad_lvds_bias drives it).", "",
         "All figures: Magic-extracted netlist (R and C) plus the kit ESD diode models, ngspice,",
         "1 nH bond wire + 2 pF per pad, 100 ohm differential termination (linkpad/sim/lvds.py).",
         f"Corners: {corner_text()}.  'tt@-40' = tt at -40 C; bare corner = 27 C.", "",
         "| figure | corner | measured | target | met |", "|---|---|---|---|---|"]
    for name, k, v, lo, hi, ok in rows:
        unit = p["targets"][name]["unit"]
        tgt = (f">= {fmt(lo, unit)}" if lo is not None else "") + (" " if lo is not None and hi is not None else "") + \
              (f"<= {fmt(hi, unit)}" if hi is not None else "")
        L.append(f"| {name} | {k} | {fmt(v, unit)} | {tgt} | {'yes' if ok else '**no**'} |")
    L += ["", "| other | tt | ss |", "|---|---|---|"]
    mr = fig.get("max_rate", {})
    sc = fig.get("_scan", {})
    L.append(f"| highest PRBS-7 rate of the scan with an open eye (>= 100 mV, >= 0.5 UI) | "
             f"{(mr.get('tt') or 0) / 1e9:g} Gb/s | {(mr.get('ss') or 0) / 1e9:g} Gb/s |")
    for cn in ("tt", "ss"):
        for r, e in sc.get(cn, []):
            L.append(f"| PRBS-7 {r / 1e9:g} Gb/s, {cn}: eye height / width / VOS p-p / power | "
                     f"{e['eye_h'] * 1e3:.0f} mV / {e['eye_w']:.2f} UI / {e['vos_pp'] * 1e3:.0f} mV / "
                     f"{e['power'] * 1e3:.1f} mW | |")
    for name, unit, label in (("power_rate", "W", "supply power at rate_tt / rate_ss"),
                              ("i_on", "A", "supply current, static (iovdd + vdd)"),
                              ("isc_pn", "A", "PADP shorted to PADN"), ("c_pad", "F", "PADP capacitance, EN low")):
        v = fig.get(name, {})
        L.append(f"| {label} | {fmt(v.get('tt'), unit)} | {fmt(v.get('ss'), unit)} |")
    L += ["", f"Area {c.info['cell_area_um2']:.0f} um^2 (160 x 180 um).  Tail currents: 3.5 mA top (MBP mirrors 4 x IBIAS into the diode MPB, MTPA/B 8.75 x that),",
          "bottom steered by the CMFB (0 .. 7 mA).  Liberty (tt, ss): cells/linkpad_lvds_tx/*.lib; the A -> PAD",
          "delays there are the latency (level shifter, latch, predriver).",
          "n/a: not measured in the run that wrote this sheet.", ""]
    return "\n".join(L)


# the rows of the sheet's 'other' table that the rate scan makes (the rest comes from measure)
SCAN_ROWS = ("| highest PRBS-7 rate of the scan", "| PRBS-7 ")


def sheet(top, p, figs, pex, out=None) -> str:
    """The datasheet text: the family's figures plus the rate scan (max_rate) at tt and ss."""
    return text({**figs, **scan(pex, out or B / "meas")}, p, top)
