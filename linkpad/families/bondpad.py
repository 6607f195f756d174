"""linkpad_bondpad as a cell family (drawing: linkpad/draw/bondpad.py).

Figures: capacitance of the pad net to the substrate (the Magic extraction of the bond pad
alone, cli's pex step) and series resistance from the bond opening centre to the pad cell
edge, on the two exits a pad cell uses (Metal2 only, or every metal: the iovss pad), from the
drawing with the kit's sheet/via values (linkpad.families.pad.r_bondpad).  The datasheet step
also writes them as the SPICE subcircuits the benches include (cells/linkpad_bondpad/*.spice;
the kit's sg13g2_bondpad is empty)."""
from __future__ import annotations

import re
from pathlib import Path

from linkpad.draw import bondpad as bp
from linkpad.draw.core import Cell

NAME = "bondpad"
SCHEMA = {"cell": {"family": ("enum", ("bondpad",)), "name": ("str",)}}
VIEWS = ("lef", "verilog")
LEF_CLASS = "COVER"             # as the platform's bondpad_70x70, which place_bondpad takes
LEF_OBS = ("Metal1",) + tuple(bp.PAD_METALS)     # as bondpad_70x70: Metal1..TopMetal2
# Sign-off in place of the generic kit LVS and row abutment (tests/test_cells.py,
# tests/test_abutment.py take these): the kit LVS extracts no circuit from a layout without
# devices, so the wiring is proven by linkpad.verify.connect (every metal one net through the
# vias, the `pad` texts on it); a cover cell has no prBoundary and sits on a pad cell, not in
# the row, so its abutment is the kit DRC of the four power pads with it in place, in a row
# beside kit cells, both orientations.
LVS = "connectivity"
ABUT = "on_pad"
ABUT_CHECKED_BY = "test_pads.py::test_pads_abut_kit_cells_in_a_row"
MODEL_CORNERS = {"tt": "linkpad_bondpad.spice", "ss": "linkpad_bondpad_ss.spice"}


def lef_size(cell, p) -> tuple[float, float]:
    """The LEF SIZE: the bond pad is not a ring slice (no prBoundary, not the ring height)."""
    return bp.size()


def draw(p) -> Cell:
    return bp.draw(p["cell"]["name"])


def c_substrate(netlist) -> float:
    """Pad net to substrate (F) in a Magic extraction of the bond pad alone."""
    total = 0.0
    for m in re.finditer(r"^C\d+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([pfa]?)", Path(netlist).read_text(), re.M):
        a, b, v, u = m.groups()
        if {a, b} & {"pad"} and any(x.startswith("w_") or x in ("0", "sub!", "VSUBS") for x in (a, b)):
            total += float(v) * {"p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}[u]
    if total == 0:
        raise RuntimeError(f"{netlist}: no capacitance from pad to the substrate")
    return total


def measure(cell: str, p, pex, out_dir, corners) -> dict:
    """pex: cli's Magic extraction of the bond pad alone (linkpad.verify.pex.PexResult)."""
    from linkpad.families.pad import _corners, r_bondpad
    keys = list(corners)
    c = c_substrate(pex.netlist)
    figs = {"c_sub": {k: c for k in keys}}
    for k, pc in zip(keys, _corners(keys)):
        figs.setdefault("r_series_m2", {})[k] = r_bondpad(pc, False)
        figs.setdefault("r_series_all", {})[k] = r_bondpad(pc, True)
    return figs


def model(figs: dict, corner: str) -> str:
    """SPICE subcircuits: bond node -> pad cell edge, capacitance at the bond node."""
    c = figs["c_sub"][corner]
    out = [f"* linkpad_bondpad model ({corner}): C to substrate from Magic extraction, series R",
           "* from the drawing with the kit's sheet and via values (linkpad/families/bondpad.py).",
           "* bond: wire landing (opening centre); pad: the pad cell edge; sub: substrate."]
    for name, key in (("linkpad_bondpad", "r_series_m2"), ("linkpad_bondpad_all", "r_series_all")):
        out += [f".subckt {name} bond pad sub", f"R0 bond pad {figs[key][corner]:.4g}",
                f"C0 bond sub {c:.4g}", ".ends"]
    return "\n".join(out) + "\n"


def pins(cell, p) -> dict:
    return {"pad": ("INOUT", "SIGNAL")}


def verilog(cell, p) -> str:
    name = p["cell"]["name"]
    return (f"// {name}: wire-bond pad (cover cell placed by ORFS place_bondpad); no logic.\n"
            f"`timescale 1ns/1ps\nmodule {name} (pad);\n    inout pad;\nendmodule\n")


def write_models(figs: dict, d: Path | None = None) -> dict:
    """The committed SPICE models (cells/linkpad_bondpad/*.spice) from this run's figures."""
    from linkpad.families import ROOT
    d = Path(d or ROOT / "cells" / "linkpad_bondpad")
    out = {}
    for corner, fn in MODEL_CORNERS.items():
        text = model(figs, corner)
        tmp = d / f"{fn}.part"
        tmp.write_text(text)
        tmp.replace(d / fn)
        out[fn] = text
    return out


def datasheet(top: Cell, p, figs: dict, meta: dict) -> str:
    """One page (the cli `datasheet` step writes the SPICE models of the same figures beside
    it: write_models)."""
    from linkpad import targets
    from linkpad.rules import rule
    from linkpad.sim.ngspice import corner_text
    corners = [c for c in ("tt", "ss", "ff") if c in figs["r_series_m2"]]
    w, h = bp.size()
    op = bp.opening()
    x, y, _ = bp.placement()
    rows = [("c_sub", "capacitance to substrate (Magic)", 1e15, "fF"),
            ("r_series_m2", "bond opening centre to pad edge, leaving on Metal2", 1e3, "mohm"),
            ("r_series_all", "same, leaving on every metal (TopMetal2 alone)", 1e3, "mohm")]
    lines = ["# linkpad_bondpad", "",
             f"Wire-bond pad, {w:g} x {h:g} um (width of the kit pad pin, size of the platform's "
             f"IO_BONDPAD_SIZE), CLASS COVER like the platform's bondpad_70x70; ORFS's place_bondpad "
             f"puts it at ({x:g}, {y:g}) in a pad cell's frame (`-bond linkpad_bondpad`).", "",
             f"Passiv opening {op.w:g} x {op.h:g} um (Pad.aR >= {rule('Pad.aR'):g}): inset Pas.c "
             f"({rule('Pas.c'):g}) on three sides and Pad.d1R ({rule('Pad.d1R'):g}) on the core side, so no "
             "Activ of a pad cell (all at y >= 0) comes within Pad.d1R. Metal2..TopMetal2 and dfpad over "
             "the whole pad; every via only in the core-side band, none under the opening (Pad.kR), "
             f"TopVia2 {rule('Pad.gR'):g} um inside the metal edges (Pad.gR). The pad cell's metals must "
             f"leave the top edge at least Pad.eR wide and run on for Pad.fR ({rule('Pad.fR'):g} um).", "",
             "## Measured", "", "| figure | " + " | ".join(corners) + " | unit |",
             "|---|" + "---|" * len(corners) + "---|"]
    for k, what, sc, unit in rows:
        lines.append(f"| {what} | " + " | ".join(f"{figs[k][c] * sc:.3g}" for c in corners) + f" | {unit} |")
    lines += ["", "SPICE model for benches: `linkpad_bondpad.spice` (tt) and `linkpad_bondpad_ss.spice`: "
              "`X.. bond pad sub linkpad_bondpad` (Metal2 exit) or `linkpad_bondpad_all`.", "",
              "## Methods", "",
              "- Capacitance: Magic extraction (kit magicrc) of the bond pad alone, pad net to substrate; "
              "the same at every corner (the extraction has one capacitance table).",
              "- Series resistance: from the drawing (squares of TopMetal2 to the via band, the via "
              "counts of each level, Metal2 to the edge) with the sheet and via resistances of Magic's "
              "typical (tt) and high-R (ss) styles.",
              f"- Corners: {corner_text()}.",
              f"- Sign-off: kit DRC (recommended rules, --antenna) {meta['drc']} markers alone; "
              f"connectivity in place of the kit LVS (which extracts no circuit from a cell without "
              f"devices; linkpad.verify.connect: every metal one net through the vias, the `pad` "
              f"texts on it): {'one net' if meta['lvs'] else 'BROKEN'}; equal to a "
              f"kit cell: {meta['origin']}. Abutment: tests/test_pads.py runs the kit DRC on each "
              "linkpad power pad with the bond pad where place_bondpad puts it, in a row beside kit "
              "cells, both orientations (a cover cell has no prBoundary of its own).",
              f"- Extraction: {meta['pex']}.", ""]
    lines += targets.datasheet_section(p["cell"]["name"], figs)
    lines += ["Regenerate (datasheet and SPICE models): `make all` (or "
              "`python -m linkpad.cli all linkpad_bondpad`).", ""]
    return "\n".join(lines)
