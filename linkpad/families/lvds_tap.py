"""linkpad_lvds_tap: brings an LVDS pad pair from the ring's pair port up to the core edge on
TopMetal2, so a block can route the pair between two pads on chip (an on-chip loopback from a
driver pad to a receiver pad across the die) by the measured routing rule of
docs/routing_rule.md: TopMetal2 lines 3 um wide at TM2.b, a grounded TopMetal2 shield of the
same width at TM2.b on each side.

A passive ring cell with no device but a substrate tie.  Floorplan (cell coordinates; the die
edge at y = 0, the core edge at y = frame height):

  - the pair port (draw/ring.pair_port) on BOTH edges: the PADN and PADP lines (Metal3..Metal5,
    between the die edge and the first buses) run the full width, so the cell passes the pair
    through: linkpad_lvds_term may abut its left edge, linkpad_lvds_rx (or linkpad_lvds_tx)
    its right edge, as they abut each other without it;
  - from each line a wide Metal2 strap (Metal1 under it, Via1-stitched over its length) runs
    up under the ring buses, PADP's on the left, PADN's on the right (mirror images), with a
    Metal2/Metal1 foot along its own line (Via2 over its length); PADN's strap crosses PADP's
    line band as a neck `layout.cross_w` wide at its outer side, so PADP's foot runs on past it;
  - in the first gap between the ring buses on Metal3..TopMetal1 whose TopMetal2 is free up
    to the core edge (LEF: y 134..140 in kit 0.3.0), a via stack Metal2 -> TopMetal2 per net,
    its landings spaced from the buses by their wide-metal rules (Mn.f, TM1.b, TM2.b);
  - from there a TopMetal2 line per net to the core edge, and two vss shields beside them:
    left to right shield, PADP, PADN, shield, each `layout.core_w` wide (the routing rule's
    width), at TM2.b, centred and mirror-symmetric about the cell's centre line except that P
    and N swap (placed mirrored, the cell presents shield, PADN, PADP, shield).  The shields
    reach the TopMetal1 vss bus through TopVia2 arrays; in the LEF they are `vss` ports.
  - a ptap1 strip under the Metal3 vss bus, stacked into it: the substrate tie that keeps the
    cell on the kit LVS (RT1 in the hand CDL).
"""
from __future__ import annotations

from linkpad import params as P
from linkpad.draw.core import Box, Cell, snap
from linkpad.draw.ring import EDGE, PAIR_LAYERS, bus_tie, pair_port, pair_port_y, pin_depth, ring_slice
from linkpad.draw.via import cut_array, stack
from linkpad.pdk import RING_LAYERS, frame
from linkpad.rules import rule

NAME = "lvds_tap"
VIEWS = ("lef", "verilog")
# the kit LVS checks the one device (the substrate tie) but purges device-less nets on both
# sides: PADP/PADN and the shields' tie to vss are proven by linkpad.verify.connect.run_named_nets
LVS = "kit+nets"
# the core-edge TopMetal2 lines (pins and shields) are routed to from above: the cell's other
# TopMetal2 (the lines below their pins, the gap landings) is obstruction (linkpad.views.lef)
LEF_OBS = ("Metal1", "Metal2", "Via1", "TopMetal2")
LEF_OBS_DRAWN = ("TopMetal2",)
NETS = ("PADP", "PADN")
SHIELD_NET = "vss"                 # the shields' ring net (its TopMetal1 bus takes their TopVia2 arrays)
STRAP_EDGE = EDGE + rule("Mn.f")   # straps (Metal1/Metal2, wider than 10 um possible) from the cell sides: M1.f/Mn.f past the edge ties' landings
STRAP_SP = rule("Mn.f")            # least gap between the two straps (wide lines: Mn.f, M1.f)
BUS_SP = rule("Mn.f")              # gap landings (Metal2..Metal5) from the ring buses above and below (wide buses: Mn.f)
TOP_EDGE = rule("TM2.b") / 2       # TopMetal1/TopMetal2 gap landings from the cell sides: two cells side by side keep TM2.b (> TM1.b)
TIE_H = 2.0                        # ptap1 strip height: holds a Cont array (Cnt.a + 2 Cnt.c), pSD.k area

SCHEMA = {
    "cell": {"name": ("str",), "family": ("enum", (NAME,)), "sites": ("int", 10, 200)},
    # core_w: width of the four core-edge TopMetal2 lines (the routing rule's width: equals
    # tests/cases/shield_study.toml [point] width, tests/test_lvds_tap.py); strap_w: width of
    # each Metal2 strap (Metal1 under it) from the pair port to the gap; cross_w: the strap's
    # width where it crosses the other net's pair-port line band (PADN's, over PADP's line)
    "layout": {"core_w": ("num", 2.0, 5.0), "strap_w": ("num", 1.0, 20.0), "cross_w": ("num", 1.0, 20.0)},
}


def load(path) -> dict:
    return P.load(path, SCHEMA)


def _err(p, key, msg):
    raise P.ParamError(f"{p.get('_path', '<parameters>')}: {key} = {_val(p, key)}; {msg}")


def _val(p, key):
    sec, k = key.split(".")
    return p[sec][k]


def gap(f=None) -> tuple[float, float]:
    """(y0, y1): the first interval free of ring buses on every layer below TopMetal2 that holds
    a TopMetal1 landing with a TopVia2 row and lies above every TopMetal2 bus (TopMetal2 free
    from there to the core edge), from the LEF."""
    f = f or frame()
    low = RING_LAYERS[:-1]
    tm2_top = max(b.y1 for b in f.buses if b.layer == RING_LAYERS[-1])
    edges = sorted({0.0, f.height} | {y for b in f.buses if b.layer in low for y in (b.y0, b.y1)})
    need = 2 * rule("TM1.b") + rule("TV2.a") + 2 * rule("TV2.c")   # a TopVia2 row in a TopMetal1 landing
    for a, b in zip(edges, edges[1:]):
        free = not any(bb.y0 < b and bb.y1 > a for bb in f.buses if bb.layer in low)
        # the TopMetal2 over its TopMetal1 landing (TM1.b above a) keeps TM2.b from the TopMetal2 buses
        if free and b - a >= need - 1e-9 and a + rule("TM1.b") >= tm2_top + rule("TM2.b") - 1e-9 \
                and a > max(pair_port_y(f)["PADP"]):
            return a, b
    raise ValueError(f"{f.lef_path}: no gap between the ring buses below TopMetal2 for the tap's via stack")


def core_lines(width: float, w: float) -> dict:
    """{'shield_l', 'PADP', 'PADN', 'shield_r'}: (x0, x1) of the core-edge TopMetal2 lines,
    w wide at TM2.b, centred in the cell."""
    s = rule("TM2.b")
    x0 = snap((width - (4 * w + 3 * s)) / 2)
    names = ("shield_l", "PADP", "PADN", "shield_r")
    return {n: (snap(x0 + i * (w + s)), snap(x0 + i * (w + s) + w)) for i, n in enumerate(names)}


def draw(p) -> Cell:
    c_ = p["cell"]
    lay = p["layout"]
    f = frame()
    top = Cell(c_["name"])
    width = ring_slice(top, c_["sites"], f)
    w, sw = lay["core_w"], lay["strap_w"]
    if w < rule("TM2.a") - 1e-9:
        _err(p, "layout.core_w", f"allowed >= {rule('TM2.a')} (TM2.a)")
    xs = core_lines(width, w)
    if xs["shield_l"][0] < rule("TM2.b") - 1e-9:
        _err(p, "layout.core_w", f"the four lines at TM2.b need {4 * w + 3 * rule('TM2.b') + 2 * rule('TM2.b'):g} um "
             f"with TM2.b to the cell edges; cell.sites = {c_['sites']} gives {width:g} um")
    if abs((xs["shield_l"][0] + xs["shield_r"][1]) - width) > 1e-9:
        _err(p, "layout.core_w", "the lines are not centred on the grid (width - 4 core_w - 3 TM2.b must "
             "be an even number of grid steps)")
    # gap landings (LEF buses): Metal2..Metal5 BUS_SP from the buses, TopMetal1 TM1.b
    g0, g1 = gap(f)
    land_m = (snap(g0 + BUS_SP), snap(g1 - BUS_SP))
    land_t = (snap(g0 + rule("TM1.b")), snap(g1 - rule("TM1.b")))
    tm2_top = max(b.y1 for b in f.buses if b.layer == "TopMetal2")
    # straps: PADP's at the left edge, PADN's mirrored at the right
    strap = {"PADP": (STRAP_EDGE, snap(STRAP_EDGE + sw)), "PADN": (snap(width - STRAP_EDGE - sw), snap(width - STRAP_EDGE))}
    if strap["PADN"][0] - strap["PADP"][1] < STRAP_SP - 1e-9:
        _err(p, "layout.strap_w", f"allowed <= {(width - 2 * STRAP_EDGE - STRAP_SP) / 2:g} in a {width:g} um cell "
             "(the two straps Mn.f apart)")
    # the gap stack of each net: Metal2..Metal5 over its strap and its core line, from EDGE
    # (the two nets' Mn.f apart); Metal5..TopMetal2 from TOP_EDGE to its core line (the two
    # nets' TopMetal2 TM2.b apart, as the lines)
    stackm = {"PADP": (EDGE, max(strap["PADP"][1], xs["PADP"][1])),
              "PADN": (min(strap["PADN"][0], xs["PADN"][0]), snap(width - EDGE))}
    stackt = {"PADP": (TOP_EDGE, xs["PADP"][1]), "PADN": (xs["PADN"][0], snap(width - TOP_EDGE))}
    if stackm["PADN"][0] - stackm["PADP"][1] < BUS_SP - 1e-9:
        _err(p, "layout.strap_w", f"the gap landings come closer than Mn.f; allowed <= "
             f"{(width - 2 * STRAP_EDGE - STRAP_SP) / 2:g}")
    ports = pair_port_y(f)
    # the bands each strap crosses (the lines above its own) and its neck there, at its outer side
    above = {n: [ports[o] for o in NETS if o != n and ports[o][0] > ports[n][0]] for n in NETS}
    cw = lay["cross_w"]
    if cw > sw + 1e-9:
        _err(p, "layout.cross_w", f"allowed <= layout.strap_w ({sw:g})")
    cross = {"PADP": (strap["PADP"][0], snap(strap["PADP"][0] + cw)),
             "PADN": (snap(strap["PADN"][1] - cw), strap["PADN"][1])}
    # shields: vss, from the bottom of the TopMetal1 vss bus (their TopVia2 arrays' landing)
    # to the core edge
    vb = f.buses_of(SHIELD_NET, "TopMetal1")
    if not vb:
        raise ValueError(f"{f.lef_path}: no TopMetal1 {SHIELD_NET} bus for the shields")
    vb = max(vb, key=lambda b: b.y1)
    ys0 = vb.y0
    if ys0 - rule("TM2.b") - land_t[1] < rule("TM2.a") - 1e-9:
        raise ValueError(f"TopMetal1 {SHIELD_NET} bus at y {vb.y0}: no room for the lines' TopMetal2 below it")
    info = {"width_um": width, "gap": [g0, g1], "core": {}, "strap": {}, "stack": {}, "pair_port": {}}
    pin_h = pin_depth(f)
    for n in NETS:
        line = pair_port(top, n, 0.0, width, f)
        top.port(n, PAIR_LAYERS[0], line)
        x0, x1 = strap[n]
        y0 = line.y0
        # Metal2 strap from its pair-port line up into the gap, Metal1 under it; across the
        # bands of the lines above its own (nearer the buses) only a neck of layout.cross_w at
        # the strap's outer side, so their feet run on past it (below)
        nx0, nx1 = cross[n]
        y2 = snap(max(b[1] for b in above[n]) + STRAP_SP) if above[n] else line.y1
        for lay_ in ("Metal2", "Metal1"):
            top.rect(lay_, x0, y2, x1, land_m[1])
            if above[n]:
                top.rect(lay_, nx0, line.y1, nx1, y2)
        # a foot along the line (Metal2 and Metal1, Via1-stitched): Via2 over its length into
        # the line, which it doubles, except where another net's neck crosses the line's band
        # (Mn.f / M1.f from it)
        fx0, fx1 = STRAP_EDGE, snap(width - STRAP_EDGE)
        for o in NETS:
            if o != n and line.y0 in [b[0] for b in above[o]]:     # o's neck crosses this band
                if cross[o][0] > x1:
                    fx1 = snap(cross[o][0] - STRAP_SP)
                else:
                    fx0 = snap(cross[o][1] + STRAP_SP)
        foot = top.rect("Metal2", fx0, line.y0, fx1, line.y1)
        top.box("Metal1", foot)
        cut_array(top, "Via2", foot)
        cut_array(top, "Via1", foot)
        # the strap's Metal1 stitched to its Metal2 over its length, V1.b1 clear of the foot's cuts
        cut_array(top, "Via1", Box(x0, snap(max(line.y1 + rule("V1.b1"), y2)), x1, land_m[1]))
        # the gap stack: Metal2..Metal5 on the wide landing, Metal5..TopMetal2 on TopMetal1's
        bm = Box(stackm[n][0], land_m[0], stackm[n][1], land_m[1])
        bt = Box(stackt[n][0], land_t[0], stackt[n][1], land_t[1])
        if bt.y0 - tm2_top < rule("TM2.b") - 1e-9:
            raise ValueError(f"gap landing at y {bt.y0} within TM2.b of the TopMetal2 bus (y {tm2_top})")
        stack(top, bm, "Metal2", "Metal5")
        stack(top, bt, "Metal5", "TopMetal2")
        # TopMetal2 at the landing's width up to TM2.b below the shields (which start at the
        # TopMetal1 vss bus they reach down to), then the core line to the core edge
        cx0, cx1 = xs[n]
        top.rect("TopMetal2", bt.x0, bt.y0, bt.x1, ys0 - rule("TM2.b"))
        top.rect("TopMetal2", cx0, bt.y0, cx1, f.height)
        pin = Box(cx0, f.height - pin_h, cx1, f.height)
        top.pin("TopMetal2", n, pin)
        top.port(n, "TopMetal2", pin)
        info["core"][n] = [cx0, f.height - pin_h, cx1, f.height]
        info["strap"][n] = [x0, y0, x1, land_m[1]]
        info["stack"][n] = [bt.x0, bt.y0, bt.x1, bt.y1]
        info["pair_port"][n] = [line.x0, line.y0, line.x1, line.y1]
    for k in ("shield_l", "shield_r"):
        sx0, sx1 = xs[k]
        top.rect("TopMetal2", sx0, ys0, sx1, f.height)
        if not cut_array(top, "TopVia2", Box(sx0, vb.y0, sx1, vb.y1)):
            raise ValueError(f"no TopVia2 fits a {w} um shield")
        pin = Box(sx0, f.height - pin_h, sx1, f.height)
        top.pin("TopMetal2", SHIELD_NET, pin)
        info["core"][k] = [sx0, f.height - pin_h, sx1, f.height]
    # substrate tie: ptap1 across the straps' span, centred in the Metal3 vss bus above the gap
    _, tb, m1 = bus_tie(top, SHIELD_NET, PAIR_LAYERS[0], g1, STRAP_EDGE, width - STRAP_EDGE, TIE_H, f)
    stack(top, m1, "Metal1", PAIR_LAYERS[0])
    info["tie"] = [tb.x0, tb.y0, tb.x1, tb.y1]
    top.info = info
    return top


def pins(cell, p) -> dict:
    return {"PADP": ("INOUT", "ANALOG"), "PADN": ("INOUT", "ANALOG")}


def verilog(cell, p) -> str:
    n = p["cell"]["name"]
    return (f"// {n}: LVDS pair tap: the pair port (PADP, PADN) brought up to the core edge on TopMetal2,\n"
            f"// between two vss shields.  Behavioural model: wires only; the pins only connect.\n"
            f"`timescale 1ns/1ps\nmodule {n} (PADP, PADN, iovdd, iovss, vdd, vss);\n"
            f"    inout PADP;\n    inout PADN;\n"
            f"    inout iovdd;\n    inout iovss;\n    inout vdd;\n    inout vss;\nendmodule\n")


def measure(cell, p, pex, out_dir, corners=("tt", "ss")) -> dict:
    from linkpad.sim.lvds_tap import measure_tap
    return measure_tap(cell, p, pex, out_dir, corners)


# ------------------------------------------------------------------ datasheet
FIGS = (("r_padp", "PADP, pair port (worse end) to core pin", "ohm"),
        ("r_padn", "PADN, pair port (worse end) to core pin", "ohm"),
        ("r_padp_left", "PADP from the left-edge end", "ohm"), ("r_padp_right", "PADP from the right-edge end", "ohm"),
        ("r_padn_left", "PADN from the left-edge end", "ohm"), ("r_padn_right", "PADN from the right-edge end", "ohm"),
        ("c_padp", "PADP to ground (all but PADN)", "fF"), ("c_padn", "PADN to ground (all but PADP)", "fF"),
        ("c_pn", "PADP to PADN", "fF"))


def scale(unit: str) -> float:
    """Datasheet unit of a figure (the figures are SI)."""
    return {"ohm": 1.0, "fF": 1e15}[unit]


def table_numbers(md: str) -> dict:
    """Read back the datasheet's figure rows: {figure: {corner: value in its unit}}."""
    out = {}
    head = None
    for line in md.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols and cols[0] == "figure":
            head = cols
            continue
        if head and len(cols) == len(head) and cols[0].startswith("`") and cols[0].endswith("`"):
            out[cols[0].strip("`")] = {c: float(v) for c, v in zip(head[2:-1], cols[2:-1])}
    return out


def datasheet(cell, p, figs, meta) -> str:
    from linkpad import targets
    from linkpad.sim.lvds_tap import MAGIC_STYLE
    n = p["cell"]["name"]
    f = frame()
    info = cell.info
    corners = [c for c in ("tt", "ss", "ff") if c in figs["r_padp"]]
    core = info["core"]

    def rect(k):
        x0, y0, x1, y1 = core[k]
        return f"{x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}"
    pp = info["pair_port"]
    lines = [f"# {n}", "",
             f"LVDS pair tap: {info['width_um']:g} um x {f.height:g} um slice of the sg13g2_io ring "
             f"({int(p['cell']['sites'])} sg13g2_ioSite sites; LEF `{n}.lef`, CLASS BLOCK) that brings the pad "
             "pair PADP/PADN from the ring's pair port up to the core edge on TopMetal2, so that a block can "
             "route the pair between two pads on chip: an on-chip loopback from a driver pad to a receiver "
             "pad across the die, by the routing rule of docs/routing_rule.md (TopMetal2 lines "
             f"{p['layout']['core_w']:g} um wide at TM2.b, a grounded TopMetal2 shield of the same width at "
             "TM2.b on each side, the shield tied to ground at the driver end only).", "",
             "## What it is for, and how it is placed", "",
             "- The pair port (Metal3..Metal5 lines between the die edge and the first ring buses, "
             "draw/ring.pair_port) runs through the cell from edge to edge: the cell abuts "
             "linkpad_lvds_rx's left edge (or linkpad_lvds_tx's, same port) on its right, and "
             "linkpad_lvds_term's right edge on its left, and passes the pair on, so the termination "
             "still sits on the pad nets. No wire is routed to the pads themselves (ORFS routes no net "
             "that holds a bond pad); the block routes from this cell's core-edge pins instead.",
             "- At the core edge (y = {0:g}), TopMetal2, left to right: shield (vss), PADP, PADN, shield "
             "(vss), each {1:g} um wide at TM2.b = {2:g} um, centred and mirror-symmetric except that P "
             "and N swap: placed mirrored about its vertical axis, the cell "
             "presents shield, PADN, PADP, shield. Route the pair and its two shields straight on from "
             "these four pins, at the same widths and spaces.".format(f.height, p["layout"]["core_w"], rule("TM2.b")),
             "- The shields are tied to the ring's vss here (TopVia2 onto the TopMetal1 vss bus). The "
             "rule ties a shield at the driver (near) end only: at the far (receiver) end, stop the "
             "routed shields short of that tap's two vss pins and leave them unconnected, or the shield "
             "is tied at both ends (docs/routing_rule.md: worse for short runs on the top metals).",
             "", "## Pins (LEF)", "",
             f"- PADP: pair-port line, Metal3, Metal4, Metal5, RECT {pp['PADP'][0]:.3f} {pp['PADP'][1]:.3f} "
             f"{pp['PADP'][2]:.3f} {pp['PADP'][3]:.3f}; core edge, TopMetal2, RECT {rect('PADP')}.",
             f"- PADN: pair-port line, Metal3, Metal4, Metal5, RECT {pp['PADN'][0]:.3f} {pp['PADN'][1]:.3f} "
             f"{pp['PADN'][2]:.3f} {pp['PADN'][3]:.3f}; core edge, TopMetal2, RECT {rect('PADN')}.",
             f"- vss: the ring buses, plus the shields at the core edge, TopMetal2, RECT {rect('shield_l')} "
             f"and RECT {rect('shield_r')}.",
             "- iovdd, iovss, vdd: the ring buses (from the kit LEF). TopMetal2 below the core-edge pins is "
             "obstruction (the lines and their landings); Metal1, Metal2 and Via1 are obstructed over the cell.",
             "", "## Inside", "",
             f"Each pair-port line takes a Metal2 strap {p['layout']['strap_w']:g} um wide (Metal1 under it, "
             "Via1-stitched, and a Metal2/Metal1 foot along the line with Via2 over its length; PADN's narrows to "
             f"{p['layout']['cross_w']:g} um at its outer side where it crosses PADP's line band, so PADP's foot "
             "runs on past it) up under the "
             f"ring buses to the gap between them at y {info['gap'][0]:g}..{info['gap'][1]:g} (the LEF buses: "
             "the first gap on Metal3..TopMetal1 with TopMetal2 free above it), where a via stack Metal2 -> "
             "TopMetal2 sits (landings Mn.f from the buses on Metal2..Metal5, TM1.b on TopMetal1; one row "
             "of TopVia2, all a 6 um gap holds). PADP's strap is on the left, PADN's on the right. A ptap1 "
             "strip under the Metal3 vss bus (RT1 in the hand CDL) ties the substrate: the one device.", "",
             "## Measured (Magic extraction, ngspice)", "",
             "| figure | what | " + " | ".join(corners) + " | unit |", "|---|---|" + "---|" * len(corners) + "---|"]
    for k, what, unit in FIGS:
        if k in figs:
            lines.append(f"| `{k}` | {what} | " + " | ".join(f"{figs[k][c] * scale(unit):.4g}" for c in corners)
                         + f" | {unit} |")
    lines += ["",
              "- Corners: Magic's extraction styles carry the kit's wiring corners: tt the default, ss "
              f"`{MAGIC_STYLE['ss']}` (high R, high C). No temperature: Magic's sheet and via values have no TC.",
              "- Resistance: I = 1 mA forced from the core pin to the pair-port end (V / I). Magic makes the "
              "two pin places of a net one port node; the bench splits it again (linkpad/sim/lvds_tap.py). "
              "The pair-port end is the line's end at the left edge, and, from a mirrored copy, at the right "
              "edge; r_padp / r_padn is the worse one. The receiver or driver abuts on the right.",
              "- Capacitance: AC at 100 MHz on an extraction without the R network (Magic's extresist adds "
              "every coupling capacitor to both nets' substrate C as well: RTimothyEdwards/magic#550), one "
              "pad net driven, every other net at AC ground.",
              "- Where the resistance goes: node voltages of the extracted network, PADP from the right-edge "
              "end at ss (2.37 ohm when this drawing was measured): 0.50 ohm in the pair-port line (Metal3..Metal5 "
              "alone over PADN's neck) and into the strap, 0.78 in the strap under the buses (Metal2 and Metal1, "
              "10.1 um), 0.13 in the gap's Via2..Via4, 0.96 in TopVia1 + TopVia2 + TopMetal2 (the 6 um gap holds "
              "one row of five TopVia2 a net, 2.2 ohm a cut in the hrhc style). The 2 ohm target is met at tt and "
              "not at ss in a 24 um slice (UNMET.md). PADN's neck where it crosses PADP's line band (layout.cross_w) "
              "trades the two nets at ss (PADP right end / PADN left end, ohm): full 10.1 um 2.51 / 2.28, 8 um "
              "2.45 / 2.29, 6 um 2.40 / 2.34, 4 um 2.35 / 2.39; 5 um is drawn. The full-width version of this "
              "drawing 32 sites wide measured 2.05 ohm at ss (PADP, worse end), 40 sites 1.83 ohm. Tried and not "
              "kept: PADN crossing PADP's band on Metal1 alone: PADP 2.29 but PADN 2.57 ohm at ss.",
              "",
              f"Sign-off: kit DRC (recommended and --antenna rules) {meta['drc']} markers; LVS: the kit LVS "
              f"against the hand CDL (the tie) and the named-net check (linkpad.verify.connect.run_named_nets: "
              f"PADP, PADN each one net, the shields on the vss bus): {'match' if meta['lvs'] else 'MISMATCH'}; "
              f"abutment with sg13g2_io cells: {meta.get('abut', 'n/a')} markers; equal to a kit cell: "
              f"{meta.get('origin', 'n/a')}. Extraction: {meta['pex']}.", ""]
    lines += targets.datasheet_section(n, figs)
    lines += [f"Regenerate: `python -m linkpad.cli datasheet {n}` (or `make all`).", ""]
    return "\n".join(lines)
