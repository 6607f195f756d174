"""linkpad_lvds_term: the 100 ohm LVDS termination, two rppd legs of 50 ohm with the centre
tap brought out (pin CT), on the pad-ring frame.

Floorplan (x, left to right): edge | PADP riser over the A heads of leg P | leg P bodies |
CT riser over the B heads of leg P and the A heads of leg N | leg N bodies | PADN riser over
the B heads of leg N | edge.  Each leg is the parameter file's rppd bodies in parallel,
stacked in y, low in the cell (layout.y0), next to the die edge.  PADP and PADN leave by the
pair port (draw/ring.pair_port): two lines on Metal3..Metal5 between the die edge and the
ring's first buses, from their risers to the RIGHT edge, where the cell abuts
linkpad_lvds_rx's left edge and meets the receiver's own pair port: the termination sits at
the receiver's pads, on the pad nets, with no routed wire (ORFS routes no net that holds a
bond pad).  CT rises on Metal2 to the core edge (y = frame height), where its pin sits like
the kit IO cells' core-side pins.  A ptap1 strip under the first iovss ring bus above the
bodies ties the substrate (the rppd bulk) to iovss through via stacks into the bus, clear of
the CT riser.

Centre tap: a pin, not decoupled in the cell.  The only room for a cap_cmim in the frame is
the gaps between ring buses (MIM sits between Metal5 and TopMetal1, which carry the buses);
they hold a few hundred fF, i.e. several hundred ohm at 1 GHz against the legs' 25 ohm in
common mode: no common-mode termination worth the name.  As a pin, CT can be tied to a
real decoupling capacitor or to a common-mode reference, or sensed, by the block.
"""
from __future__ import annotations

from linkpad import params as P
from linkpad.draw import res
from linkpad.draw.core import Box, Cell, snap, snap_up
from linkpad.draw.ring import (EDGE, PAIR_SP, bus_tie, drop, pad_strip_y1, pair_port, pair_port_y, pin_depth,
                               pin_row_y0, ring_slice)
from linkpad.draw.via import V1_LANDING, cut_array
from linkpad.pdk import frame
from linkpad.rules import rule

NAME = "lvds_term"
VIEWS = ("lef", "verilog")
PIN_H = pin_depth()  # depth of the core-side pin shapes (Metal2): above the ring buses (LEF)
TIE_H = 2.0          # height of the ptap1 strip (holds a Cont array; pSD.k area)
TIE_LANE = 2.0       # the tie's via lanes at both sides of the cell (Via1 + a Metal2..Metal3 drop; >> Mn.a)
NETS = ("PADP", "CT", "PADN")

SCHEMA = {
    "cell": {"name": ("str",), "family": ("enum", (NAME,)), "sites": ("int", 10, 200)},
    "layout": {"riser_w": ("num", 1.0, 10.0), "leg_gap": ("num", 1.0, 20.0),
               "body_gap": ("num", 0.82, 5.0), "y0": ("num", 8.0, 170.0)},
}


def load(path) -> dict:
    return P.load(path, SCHEMA)


def legs(p) -> dict:
    """{'P': [device...], 'N': [device...]}: leg P joins PADP and CT, leg N joins CT and PADN."""
    out = {"P": [], "N": []}
    for name, d in p["devices"].items():
        if d["type"] != "rppd":
            raise P.ParamError(f"devices.{name}: type {d['type']!r}; the termination takes rppd only")
        pair = {d["A"], d["B"]}
        if pair == {"PADP", "CT"}:
            out["P"].append((name, d))
        elif pair == {"PADN", "CT"}:
            out["N"].append((name, d))
        else:
            raise P.ParamError(f"devices.{name}: nets {d['A']}, {d['B']}; a leg joins PADP-CT or CT-PADN")
    if not out["P"] or not out["N"]:
        raise P.ParamError("the termination needs at least one rppd in each leg")
    return out


def draw(p) -> Cell:
    c_ = p["cell"]
    lay = p["layout"]
    f = frame()
    top = Cell(c_["name"])
    width = ring_slice(top, c_["sites"], f)
    lg = legs(p)
    rw, h = lay["riser_w"], res.head_len("rppd")
    gap_c = res.cont_gap("rppd")
    risers = {n: None for n in NETS}
    x = EDGE
    heads = {n: [] for n in NETS}
    y_top = 0.0
    for leg, (left, right) in (("P", ("PADP", "CT")), ("N", ("CT", "PADN"))):
        # A head's Metal1 grows left from its contact by riser_w: body starts right of it
        x0 = snap_up(x + rw + gap_c)
        y = lay["y0"]
        for name, d in lg[leg]:
            if d["n"] != 1:
                raise P.ParamError(f"devices.{name}.n = {d['n']}: a leg is parallel straight bodies (n = 1)")
            ha, hb = res.resistor(top, "rppd", x0, y, d["w"], d["l"], 1, a=f"{name}.A", b=f"{name}.B",
                                  head_w=rw)
            # which head carries which net (the file may write A/B either way round)
            heads[left].append(ha)
            heads[right].append(hb)
            y_top = max(y_top, y + d["w"])
            y = snap(y + d["w"] + lay["body_gap"])
        x = x0 + max(d["l"] for _, d in lg[leg]) + gap_c + rw
        if leg == "P":
            x = snap(x + lay["leg_gap"])
    if x > width - EDGE + 1e-9:
        raise P.ParamError(f"cell.sites = {c_['sites']}: the legs need {x + EDGE:.2f} um")
    if y_top > pin_row_y0(f) - rule("Mn.b"):
        raise P.ParamError(f"layout.y0 = {lay['y0']}: bodies reach y = {y_top:.2f}, into the pin row")
    if min(q.y0 for n in NETS for q in heads[n]) < max(pair_port_y(f)["PADP"]) + PAIR_SP - 1e-9:
        raise P.ParamError(f"layout.y0 = {lay['y0']}: the heads reach into the pair port band")
    # risers: Metal2 over each net's heads, Via1 in every head; PADP / PADN down to their
    # pair-port line, CT up to the core edge
    for n in NETS:
        hs = heads[n]
        x0, x1 = min(q.x0 for q in hs), max(q.x1 for q in hs)
        y0, y1 = min(q.y0 for q in hs), max(q.y1 for q in hs)
        for q in hs:
            cut_array(top, "Via1", q, rule("V1.c1"))
        if n == "CT":
            # over its heads, then as wide as the tie's lanes leave, above the PADP/PADN
            # risers' tops, up to the core edge: the CT path is part of each leg's value
            top.rect("Metal2", x0, y0, x1, f.height)
            lane = EDGE + TIE_LANE + rule("Mn.f")
            y_wide = snap(max(q.y1 for m in ("PADP", "PADN") for q in heads[m]) + rule("Mn.f"))
            wide = top.rect("Metal2", lane, y_wide, width - lane, f.height)
            ct_wide = wide                # Metal1 joins it in parallel, clear of the tie strip (below)
            b = Box(x0, y0, x1, f.height)         # the column over the heads (info: tests cut it)
            pin = Box(x0, f.height - PIN_H, x1, f.height)
            top.pin("Metal2", n, pin)
            top.port(n, "Metal2", pin)
        else:
            b = top.rect("Metal2", x0, pair_port_y(f)[n][0], x1, y1)
            line = pair_port(top, n, x0, width, f)
            cut_array(top, "Via2", Box(x0, line.y0, x1, line.y1))
            top.port(n, "Metal3", line)
        risers[n] = b
    # substrate tie under the first iovss bus above the bodies, into the bus through the two
    # lanes beside the CT riser (Metal2) that crosses it
    bus, _, m1 = bus_tie(top, "iovss", "Metal3", y_top + PAIR_SP, EDGE, width - EDGE, TIE_H, f)
    for sx0, sx1 in ((m1.x0, EDGE + TIE_LANE), (width - EDGE - TIE_LANE, m1.x1)):    # the lanes
        cut_array(top, "Via1", Box(sx0, m1.y0, sx1, m1.y1), rule("V1.c1"))
        drop(top, "iovss", sx0, sx1, f=f, ylim=(bus.y0, bus.y1))
    # the CT riser's wide part doubled in Metal1 (Via1-stitched at both ends of each piece),
    # below and above the tie strip (M1.f: both are wide): less of the CT path in each leg
    sp = rule("M1.f")
    for py0, py1 in ((ct_wide.y0, m1.y0 - sp), (m1.y1 + sp, pin_row_y0(f) - sp)):
        piece = top.rect("Metal1", ct_wide.x0, py0, ct_wide.x1, py1)
        for vy in (piece.y0, piece.y1 - 2 * V1_LANDING):
            cut_array(top, "Via1", Box(piece.x0, vy, piece.x1, vy + 2 * V1_LANDING))
    top.info = {"width_um": width, "cell_area_um2": round(width * f.height, 1),
                "risers": {n: [b.x0, b.y0, b.x1, b.y1] for n, b in risers.items()}}
    return top


def pins(cell, p) -> dict:
    return {"PADP": ("INOUT", "ANALOG"), "PADN": ("INOUT", "ANALOG"), "CT": ("INOUT", "ANALOG")}


def verilog(cell, p) -> str:
    n = p["cell"]["name"]
    return (f"// {n}: 100 ohm LVDS termination (two 50 ohm rppd legs, centre tap CT).\n"
            f"// Behavioural model: a passive load has no logic; the pins only connect.\n"
            f"`timescale 1ns/1ps\nmodule {n} (PADP, PADN, CT, iovdd, iovss, vdd, vss);\n"
            f"    inout PADP;\n    inout PADN;\n    inout CT;\n"
            f"    inout iovdd;\n    inout iovss;\n    inout vdd;\n    inout vss;\nendmodule\n")


def measure(cell, p, pex, out_dir, corners=("tt", "ss", "ff")) -> dict:
    from linkpad.sim.lvds_dc import measure_term
    from linkpad.sim.ngspice import split_keys
    return measure_term(pex.subckt, pex.ports, pex.netlist, out_dir, *split_keys(corners))






# ------------------------------------------------------------------ shared by both LVDS support cells
GRID_KEYS = [(c, t) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 125.0)]


def gkey(c, t):
    return c if t == 27.0 else f"{c}@{t:g}"


def misses(cell: str, figs: dict) -> list:
    """(figure, corner, value) of every target point not met (linkpad.targets)."""
    from linkpad import targets
    return [(r.figure, r.corner, r.measured) for r in targets.compare(cell, figs) if r.met is not True]


def grid_table(figs: dict, names: list, scale: float, unit: str, nd: int = 2) -> list[str]:
    """Markdown rows: one per figure, columns corner@temperature."""
    head = "| figure (" + unit + ") | " + " | ".join(f"{c} {t:g} C" for c, t in GRID_KEYS) + " |"
    out = [head, "|---" * (len(GRID_KEYS) + 1) + "|"]
    for n in names:
        vals = [figs[n].get(gkey(c, t)) for c, t in GRID_KEYS]
        out.append(f"| {n} | " + " | ".join("n/a" if v is None else f"{v * scale:.{nd}f}" for v in vals) + " |")
    return out


def table_numbers(md: str, names: list) -> dict:
    """Read back the grid rows of a datasheet: {figure: [values...]} in GRID_KEYS order."""
    out = {}
    for line in md.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols and cols[0] in names and len(cols) == len(GRID_KEYS) + 1:
            out[cols[0]] = [None if c == "n/a" else float(c) for c in cols[1:]]
    return out


def datasheet(cell, p, figs, meta) -> str:
    from linkpad.sim.ngspice import corner_text
    from linkpad.sim.lvds_dc import TERM_V
    n = p["cell"]["name"]
    lg = legs(p)
    body = ", ".join(f"{nm} w {d['w']:g} x l {d['l']:g} um" for nm, d in lg["P"] + lg["N"])
    f = frame()
    miss = misses(n, figs)
    lines = [f"# {n}", "",
             f"100 ohm LVDS termination: two rppd legs of 50 ohm between PADP and PADN with the centre tap "
             f"CT brought out. {cell.info['width_um']:g} um x {f.height:g} um slice of the sg13g2_io ring "
             f"({int(p['cell']['sites'])} sg13g2_ioSite sites; LEF `{n}.lef`, CLASS BLOCK). PADP and PADN: the "
             "pair port at the cell's right edge (Metal3..Metal5 lines between the die edge and the ring's "
             "first buses), which meets linkpad_lvds_rx's own at the receiver's left edge when the two abut: "
             "the termination sits at the receiver's pads with no routed wire. CT: Metal2 at the core edge "
             f"(y = {f.height:g}), like the kit IO cells' core-side pins.", "",
             f"Legs: {body}; P leg = PADP-CT, N leg = CT-PADN, bodies of a leg in parallel. "
             "Short, wide bodies keep the contact resistance (fixed, negative TC in the kit model) at "
             "about 12 % of each body: it damps both the res-corner spread and the temperature drift.", "",
             "## Measured (Magic extraction with R and C, ngspice, kit models)", "",
             f"DC: {TERM_V:g} V forced across PADP-PADN (CT open), PADP-CT and PADN-CT (the third pin open); "
             "R = V / I. The substrate (rppd bulk) is tied to iovss by the cell's ptap1.", ""]
    lines += grid_table(figs, ["r_diff", "r_leg_p", "r_leg_n"], 1.0, "ohm")
    lines += ["", f"At tt: r_diff {figs['r_diff']['tt']:.2f} ohm, legs {figs['r_leg_p']['tt']:.2f} / "
                  f"{figs['r_leg_n']['tt']:.2f} ohm; at ss: r_diff {figs['r_diff']['ss']:.2f} ohm, legs "
                  f"{figs['r_leg_p']['ss']:.2f} / {figs['r_leg_n']['ss']:.2f} ohm.",
              "",
              "Targets (tests/cases, every corner and temperature above): r_diff 90-110 ohm (100 ohm +-10 %), "
              "each leg 45-55 ohm. " + ("All met." if not miss else "Missed: " + "; ".join(
                  f"{a} {b} = {c}" for a, b, c in miss)),
              "",
              "Corners: " + corner_text() + ". Temperatures -40, 27, 125 C.",
              "",
              "Centre tap: left as a pin, not decoupled inside the cell. A cap_cmim can sit only in the "
              "gaps between the ring buses (MIM lies between Metal5 and TopMetal1, which carry them); at the "
              "~1.5 fF/um^2 class of the MIM (estimate, not measured here) the gaps of this slice hold a few "
              "hundred fF, several hundred ohm at 1 GHz against the legs' 25 ohm in common mode, so no "
              "common-mode termination worth the area. As a pin, CT can go to a real decoupling capacitor, "
              "a common-mode reference, or a monitor.",
              "",
              "Placement: against linkpad_lvds_rx's left edge (cell frame), same orientation; the ring "
              "of blocks/lvds_demo does so after place_pads. r_diff above is measured at this cell's port; "
              "the receiver's PADN line to its far pad (about 85 um on three metals) adds a few ohm.",
              "",
              "Leg-cut fault: a copy with one leg's Via1 into the CT riser removed reads that leg open and "
              "fails its resistance check (tests/test_lvds_term.py).",
              "",
              f"Sign-off: kit DRC (recommended and --antenna rules) {meta['drc']} markers; LVS against the hand "
              f"CDL: {'match' if meta['lvs'] else 'MISMATCH'}; abutment with sg13g2_io cells: "
              f"{meta.get('abut', 'n/a')} markers; equal to a kit cell: {meta.get('origin', 'n/a')}.",
              f"Extraction: {meta['pex']}. Regenerate: `make all` (or `python -m linkpad.cli datasheet linkpad_lvds_term`).", ""]
    return "\n".join(lines)
