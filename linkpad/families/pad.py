"""Power pads linkpad_pad_vdd / _vss / _iovdd / _iovss: one pad pitch (80 um, from the kit
LEF through linkpad.pdk.frame()), the full ring height, the ring buses across, and the
bond pad's current taken to the pad's own ring bus.

Floorplan (y = 0 is the die edge where linkpad_bondpad meets the cell, see
linkpad/draw/bondpad.py):
  * trunk: `trunk.strips` parallel strips over the kit pad pin's x span, each no wider than
    Slt.c and kept Slt.a apart (no slits needed), from y = 0 to the pad's own bus.
    iovss: the strips run on Metal2..TopMetal2 straight into the first iovss buses (the
    metals leave the bond pad at full width for Pad.fR).  Other nets: the iovss buses sit
    across every upper metal just above the pad, so the strips run on Metal2 only (Metal3..
    TopMetal2 of the bond pad end at y = 0 and are not touched) under the buses to the
    pad's own, then via stacks climb into it (linkpad.draw.ring.drop).
  * stitches: vdd and vss swap tracks between Metal3/Metal4 and the ring's buses of one
    net do not overlap on neighbouring metals; the upper bus is widened into the free gap
    until it overlaps the lower one and a via array joins them, so every metal of the
    pad's net takes the current.
  * linkpad_pad_vss only: the cross-domain diodes the kit's sg13g2_IOPadVss carries
    (sg13g2_io.spi: DCNDiode iovss -> vss, DCPDiode vss -> iovdd, two 1.26 x 27.78 stripes
    each), drawn here as diodevss_2kv / diodevdd_2kv units (linkpad/draw/diode.py) in a
    column at the cell's right: `diodes.n` units each.
The rail clamp is not inside: the ring places linkpad_clamp_cc_lv (vdd) or _cc_hv (iovdd)
beside the pad (they share the buses by abutment); the datasheet gives the HBM rail with
the pad's wiring in the path.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from linkpad.draw import bondpad
from linkpad.draw.core import Box, Cell, snap, snap_down
from linkpad.draw.diode import COLL_W, DiodeArray, diode_array, unit_size, pitch as diode_pitch
from linkpad.draw.ring import EDGE, drop, ring_slice   # EDGE: keep-out from the cell's sides
from linkpad.draw.tap import tap
from linkpad.draw.via import cut_array
from linkpad.params import ParamError
from linkpad.pdk import L, METALS, VIAS, frame
from linkpad.rules import rule
from linkpad.sim.pad import HBM_PEAK

NAME = "pad"
NETS = ("vdd", "vss", "iovdd", "iovss")
SCHEMA = {
    "cell": {"family": ("enum", ("pad",)), "name": ("str",), "net": ("enum", NETS)},
    "trunk": {"strips": ("int", 1, 8)},
    "diodes": {"n": ("int", 0, 4)},
}
VIEWS = ("lef", "verilog")
LEF_CLASS = "PAD POWER"         # as the kit's supply pads (sg13g2_io.lef)
LEF_OBS = tuple(METALS) + ("Via1", "Via2")   # no routing over a pad cell
BAR = 2.0           # height of the Metal2 comb bars joining diode stripes (>= Mn.a, holds Via1)
VIA_FIELD = 4.0     # height of each via field (>= Vn.a + 2 Vn.c1; a drawing choice: a strip's field holds > 300 cuts
                    # per level, < 0.03 ohm at 9 ohm per cut; fewer shapes for DRC/LVS time)
TAP_H = 1.0         # height of the tie under each trunk strip (>= tap_min_width(), LU.d: Cont all along)


def pad_span() -> tuple[float, float]:
    pins = frame().pad_pin
    return min(r.x0 for r in pins), max(r.x1 for r in pins)


def strips(x0: float, x1: float, n: int) -> list[tuple[float, float]]:
    gap = rule("Slt.a")
    w = snap_down((x1 - x0 - (n - 1) * gap) / n)
    if w > rule("Slt.c") + 1e-9:
        raise ParamError(f"trunk.strips = {n}: strips {w} um wide exceed Slt.c {rule('Slt.c')}; raise trunk.strips")
    if w < rule("Pad.eR") - 1e-9:
        raise ParamError(f"trunk.strips = {n}: strips {w} um narrower than Pad.eR {rule('Pad.eR')}")
    return [(snap(x0 + i * (w + gap)), snap(x0 + i * (w + gap) + w)) for i in range(n)]


def _free(f, layer, y0, y1):
    """Is y0..y1 on `layer` clear of every ring bus by Mn.f?"""
    sp = rule("Mn.f")
    return all(b.y1 + sp <= y0 or b.y0 >= y1 + sp for b in f.buses if b.layer == layer)


def stitch(cell: Cell, net: str, x0: float, x1: float):
    """Join the net's buses on neighbouring ring metals over x0..x1 (for vdd and vss, whose
    Metal2 stacks stop at Metal3): via arrays where they overlap; where they do not, widen
    the upper bus into the gap (keeping Mn.f from other buses) until it overlaps the lower."""
    f = frame()
    layers = sorted({b.layer for b in f.buses}, key=METALS.index)
    sp = rule("Mn.f")
    for lo, hi in zip(layers, layers[1:]):
        for a in f.buses_of(net, lo):
            for b in f.buses_of(net, hi):
                if min(a.y1, b.y1) > max(a.y0, b.y0):      # overlapping: vias in the overlap
                    ext = None
                    ov = Box(x0, max(a.y0, b.y0), x1, min(a.y1, b.y1))
                elif any(min(a.y1, o.y1) > max(a.y0, o.y0) for o in f.buses_of(net, hi)):
                    continue
                elif b.y1 <= a.y0:          # upper bus below: grow it upward
                    top = min([o.y0 for o in f.buses if o.layer == hi and o.y0 >= b.y1] + [f.height]) - sp
                    ext = Box(x0, b.y1, x1, min(top, a.y1))
                    ov = Box(x0, max(a.y0, ext.y0), x1, ext.y1)
                elif b.y0 >= a.y1:        # upper bus above: grow it downward
                    bot = max([o.y1 for o in f.buses if o.layer == hi and o.y1 <= b.y0] + [0.0]) + sp
                    ext = Box(x0, max(bot, a.y0), x1, b.y0)
                    ov = Box(x0, ext.y0, x1, min(a.y1, ext.y1))
                else:
                    continue
                if ov.h <= 2 * rule("Vn.c1") + rule("Vn.a"):
                    continue
                if ext is not None:
                    cell.box(hi, ext)
                k = METALS.index(lo)
                if cut_array(cell, VIAS[k], ov) == 0:
                    raise ValueError(f"stitch {net} {lo}->{hi}: no via fits {ov}")


def _vias_into_bus(cell: Cell, boxes, net: str, layer_lo: str = "Metal2", ylo: float | None = None):
    """Via2 from Metal2 boxes into the Metal3 buses of `net` they lie under (at or above ylo
    if given)."""
    f = frame()
    k = METALS.index(layer_lo)
    for b in boxes:
        for bus in f.buses_of(net, METALS[k + 1]):
            if ylo is not None and bus.y0 < ylo:
                continue
            ov = Box(b.x0, max(b.y0, bus.y0), b.x1, min(b.y1, bus.y1))
            if ov.h > 2 * rule("Vn.c1") + rule("Vn.a"):
                cut_array(cell, VIAS[k], ov)


def _collector_straps(cell: Cell, a: DiodeArray, y1: float | None = None) -> list[Box]:
    """Metal2 over the left/right sides of every collector ring (neighbours' sides merged),
    joined to the ring's Metal1 by Via1; run up to y1 if given.  Returns the Metal2 boxes."""
    cw = COLL_W
    xs = []
    for u in a.tie:
        xs += [(u.x0, u.x0 + cw), (u.x1 - cw, u.x1)]
    merged = [list(xs[0])]
    for x0, x1 in xs[1:]:
        if x0 - merged[-1][1] <= rule("Act.b") + 1e-9:
            merged[-1][1] = x1
        else:
            merged.append([x0, x1])
    out = []
    for x0, x1 in merged:
        b = Box(x0, a.bbox.y0, x1, a.bbox.y1)
        cut_array(cell, "Via1", b)
        out.append(cell.rect("Metal2", x0, b.y0, x1, y1 if y1 else b.y1))
    return out


@lru_cache(maxsize=None)
def kit_well_overhang() -> float:
    """How far the NWell of the kit's sg13g2_io cells reaches past their prBoundary (um),
    the most over every cell with a boundary, read from the kit GDS (0.62 in kit 0.3.0).
    Those wells sit on a floating net of their own (the kit cells' guard band)."""
    import klayout.db as kdb
    from linkpad.pdk import IO_GDS, kit_path
    ly = kdb.Layout()
    ly.read(str(kit_path(IO_GDS)))
    bl, nl = ly.layer(*L("prBoundary.boundary")), ly.layer(*L("NWell"))
    out = 0.0
    for c in ly.each_cell():
        b, w = c.bbox_per_layer(bl), c.bbox_per_layer(nl)
        if not b.empty() and not w.empty():
            out = max(out, (b.left - w.left) * ly.dbu, (w.right - b.right) * ly.dbu)
    return snap(out)


def well_keep() -> float:
    """Least distance of our NWell from a cell side next to a kit cell: the kit's overhang plus
    the PWell a well of a different net needs (NW.b1 NWell/NWell, NBL.d nBuLay/NWell, NBL.c
    nBuLay/nBuLay: the deck generates nBuLay inside every wide NWell, ours and the kit's, so
    the widest of the three taken NWell to NWell covers all)."""
    return snap(kit_well_overhang() + max(rule("NW.b1"), rule("NBL.c"), rule("NBL.d")))


def diode_column(cell: Cell, n: int, x1: float) -> tuple[list[DiodeArray], list[Box], float]:
    """The vss pad's cross-domain diodes, side by side, right-aligned at x1, under the first
    iovss buses: a_s (iovss -> vss, diodevss_2kv) and a_d (vss -> iovdd, diodevdd_2kv).
      a_s: base rails (iovss) Via2 into the iovss bus above; collectors (iovdd) strapped on
           Metal2 up into the first iovdd bus.
      a_d: collectors (iovss) strapped on Metal2, Via2 into the iovss bus above; base rails
           (iovdd) run up on Metal2 into the first iovdd bus.
      both: emitters (vss) run down on Metal2 to one bar below the arrays (the trunk's).
    Returns the arrays, the vss bar and the column's left edge."""
    f = frame()
    uw, uh = unit_size()
    aw = (n - 1) * diode_pitch() + uw
    gap = snap(rule("NW.e") + rule("NW.f") + rule("Mn.e"))   # a_s NWell ring to a_d P+ ring
    iovss = f.buses_of("iovss", "Metal3")
    iovdd = f.buses_of("iovdd", "Metal3")
    band = (iovss[0].y0, max(b.y1 for b in iovss if b.y1 < iovdd[0].y0))
    y = snap((sum(band) - uh) / 2)
    xd = snap(x1 - aw)
    xs = snap(xd - gap - rule("NW.e") - aw)
    a_s = diode_array(cell, "vss", xs, y, n)
    a_d = diode_array(cell, "vdd", xd, y, n)
    up = iovdd[0]
    y_up = snap(up.y0 + (up.y1 - up.y0) / 2)       # straps end half way into the iovdd bus
    _vias_into_bus(cell, a_s.rail, "iovss")
    s_st = _collector_straps(cell, a_s, y_up)
    _vias_into_bus(cell, s_st, "iovdd", ylo=up.y0)
    d_st = _collector_straps(cell, a_d)
    _vias_into_bus(cell, d_st, "iovss")
    rails = [cell.rect("Metal2", r.x0, r.y0, r.x1, y_up) for r in a_d.rail]
    _vias_into_bus(cell, rails, "iovdd", ylo=up.y0)
    sp = rule("Mn.f")
    bar = Box(a_s.bbox.x0, snap(y - sp - BAR), a_d.bbox.x1, snap(y - sp))
    for e in a_s.pad + a_d.pad:
        cell.rect("Metal2", e.x0, bar.y1 - BAR / 2, e.x1, e.y0)
    cell.box("Metal2", bar)
    return [a_s, a_d], [bar], snap(xs - rule("NW.e"))


def draw(p) -> Cell:
    f = frame()
    name, net = p["cell"]["name"], p["cell"]["net"]
    if net != "vss" and p["diodes"]["n"]:
        raise ParamError(f"{p.get('_path', name)}: diodes.n = {p['diodes']['n']}: only the vss pad "
                         "carries diodes")
    top = Cell(name)
    width = ring_slice(top, int(round(f.pad_pitch / f.site_w)), f)
    px0, px1 = pad_span()
    arrays, bars = [], []
    tx1 = px1
    if p["diodes"]["n"]:
        # the column's NWell keeps well_keep() from the cell sides (a scratch draw finds its
        # reach past the Activ): the kit neighbours' wells are another net
        probe = Cell(f"{name}_probe")
        diode_column(probe, p["diodes"]["n"], width - EDGE)
        reach = probe.bbox(["NWell"]).x1 - (width - EDGE)
        arrays, bars, cx0 = diode_column(top, p["diodes"]["n"],
                                         snap_down(min(width - EDGE, width - well_keep() - reach)))
        tx1 = snap(cx0 - rule("Slt.a"))
    # trunk end: the top of the pad's own highest Metal3 bus
    own = f.buses_of(net, "Metal3")
    if net == "iovss":
        y_end = own[0].y1
    else:
        y_end = max(b.y1 for b in own)
    st = strips(px0, tx1, p["trunk"]["strips"])
    boxes = []
    for x0, x1 in st:
        b = top.rect("Metal2", x0, 0, x1, y_end)
        boxes.append(b)
        # Metal1 under each strip, in parallel: Via1 bands at both ends (Pad.fR long)
        top.rect("Metal1", x0, 0, x1, y_end)
        cut_array(top, "Via1", Box(x0, 0, x1, VIA_FIELD))
        cut_array(top, "Via1", Box(x0, y_end - VIA_FIELD, x1, y_end))
        if net == "iovss":       # every metal straight from the bond pad into the first buses
            for lay in METALS[2:]:
                first = f.buses_of("iovss", lay)[0]
                top.rect(lay, x0, 0, x1, first.y0 + rule("Pad.fR"))
        own_h = min(b.y1 - b.y0 for b in f.buses_of(net) if b.y1 <= y_end)
        drop(top, net, x0, x1, lo="Metal2", f=f, ylim=(0.0, y_end),
             y_margin=snap(max(0.0, (own_h - VIA_FIELD) / 2)))
        top.pin("Metal2", net, Box(x0, 0, x1, rule("Pad.fR")))
        if net == "iovss":
            for lay in METALS[2:]:
                top.pin(lay, net, Box(x0, 0, x1, f.buses_of("iovss", lay)[0].y0))
    for bar in bars:         # the diodes' vss bar reaches the trunk on Metal2
        top.rect("Metal2", st[-1][0], bar.y0, bar.x0 + BAR, bar.y1)
    if net in ("vdd", "vss"):
        stitch(top, net, px0, px1)
    # a tie under each strip, on the trunk's Metal1: ntap1 (NWell on the pad's net) for vdd
    # and iovdd, ptap1 for iovss; a latch-up/ESD guard and the device through which the kit
    # LVS sees the trunk joined to its bus (a trunk cut off would leave a second net)
    ties = []
    kind = {"vdd": "n", "iovdd": "n", "iovss": "p"}.get(net)
    if kind:
        y_t = f.buses_of("iovss", "Metal3")[0].y0          # under the first iovss bus
        e = rule("NW.e")
        for x0, x1 in st:
            b = Box(snap(x0 + e), y_t, snap(x1 - e), snap(y_t + TAP_H))
            tap(top, kind, b, port="_tie")
            ties.append((round(b.w * b.h, 6), round(2 * (b.w + b.h), 6)))
    top._pad = dict(arrays=arrays, strips=st, y_end=y_end, ties=ties, tie_kind=kind)
    return top


def pins(cell, p) -> dict:
    """No signal pins: every pin is a ring net (the LEF writer takes those, the pad-edge
    shapes of the pad's own net included)."""
    return {}


def verilog(cell, p) -> str:
    name = p["cell"]["name"]
    body = "\n".join(f"    inout {n};" for n in NETS)
    return (f"// {name}: power pad ({p['cell']['net']}), supply pins only; the bond pad is the\n"
            f"// {p['cell']['net']} pin itself (its LEF pin carries the pad shape).\n"
            f"`timescale 1ns/1ps\nmodule {name} ({', '.join(NETS)});\n{body}\nendmodule\n")


# ---------------------------------------------------------------- figures
CLAMP = {"vdd": "linkpad_clamp_cc_lv", "iovdd": "linkpad_clamp_cc_hv"}
GROUND = {"vdd": "vss", "iovdd": "iovss"}


def r_bondpad(corner: str, all_layers: bool) -> float:
    """Bond opening centre to the bond pad's core-side edge (ohm), from the drawn geometry
    and the kit's sheet/via values (linkpad.sim.pad.wiring_ohms).  all_layers: the current
    leaves on every metal (iovss pad: TopMetal2 alone taken, an upper bound); else it must
    come down the via band to Metal2, the only metal the pad cell takes it on."""
    from linkpad.sim.pad import count_cuts, wiring_ohms
    ohm = wiring_ohms(corner)
    w, h = bondpad.size()
    op = bondpad.opening()
    if all_layers:
        return ohm["TopMetal2"] * (h - op.cy) / w
    band_y0 = op.y1 + rule("Pad.gR")
    bp = bondpad.draw()
    r = ohm["TopMetal2"] * (band_y0 - op.cy) / w
    for v in VIAS[1:]:
        r += ohm[v] / count_cuts(bp.gds, v, (0, band_y0, w, h))
    return r + ohm["Metal2"] * (h - band_y0) / 2 / w


def r_trunk(cell: Cell, p, corner: str) -> float:
    """Pad cell edge (y = 0) to the pad's Metal3 bus (ohm): the strips in parallel, each
    Metal2 with the Metal1 under it as parallel sheets over the length to the via field
    (near edge plus a third of the field: a uniformly distributed sink), then the Via2
    field into the bus.  iovss: every metal runs straight into its first bus."""
    from linkpad.sim.pad import cut_ys, par, wiring_ohms
    ohm = wiring_ohms(corner)
    f = frame()
    net = p["cell"]["net"]
    st = cell._pad["strips"]
    rs = []
    for x0, x1 in st:
        w = x1 - x0
        own = [b for b in f.buses_of(net, "Metal3") if b.y1 <= cell._pad["y_end"] + 1e-9]
        ys = cut_ys(cell.gds, "Via2", (x0, min(b.y0 for b in own), x1, max(b.y1 for b in own)))
        y_near, y_far = min(ys), max(ys)
        l_eff = y_near + (y_far - y_near) / 3
        n_v2 = len(ys)
        low = par(ohm["Metal2"], ohm["Metal1"]) * l_eff / w + ohm["Via2"] / n_v2
        if net == "iovss":      # the upper metals in parallel, each to its first bus
            low = par(low, *[ohm[m] * f.buses_of("iovss", m)[0].y0 / w for m in METALS[2:]])
        rs.append(low)
    return par(*rs)


def clamp_rail(clamp: str, corner: str) -> float | None:
    """The clamp's rail at 1.33 A (column keyed `iforce_rail_v`) from its datasheet (measured
    on its Magic extraction by the clamp benches), or None if the table has no such row."""
    from linkpad.families import ROOT
    ds = ROOT / "cells" / clamp / "DATASHEET.md"
    if not ds.exists():
        return None
    head = None
    for line in ds.read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        keyed = [i for i, c in enumerate(cols) if c.endswith("`iforce_rail_v`")]
        if keyed:
            head, col = cols, keyed[0]
        elif head and len(cols) == len(head) and cols[0] == clamp and cols[1] == corner:
            return float(cols[col].split()[0])
    return None


def c_pad(cell: Cell, out_dir) -> tuple[float, float]:
    """Magic extraction (R and C) of the pad with its bond pad, flattened, the pad's own net
    named only by the pad cell's labels (the bond pad's `pad` texts dropped: Magic's extresist
    crashes on two port names on one net).  Returns (F to substrate = iovss, F to the other
    rails)."""
    import re
    import gdstk
    from linkpad.draw.core import write_gds
    from linkpad.verify.pex import run_pex
    net = next(n for n in NETS if cell.name.endswith("_" + n))
    top = with_bondpad(cell)
    flat = top.gds.copy(f"{cell.name}_flat_pex")
    flat.flatten()
    flat.remove(*[lb for lb in flat.labels if lb.text == "pad"])
    d = Path(out_dir)
    d.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(flat)
    lib.write_gds(str(d / "flat.gds"))
    px = run_pex(d / "flat.gds", flat.name, d / "magic")
    unit = {"p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
    sub = oth = 0.0
    for m in re.finditer(r"^C\d+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([pfa]?)", Path(px.netlist).read_text(), re.M):
        a, b = (x.split(".")[0] for x in m.groups()[:2])
        v = float(m.group(3)) * unit[m.group(4)]
        if net not in (a, b) or a == b:
            continue
        other = b if a == net else a
        # the substrate is iovss's (ptap1 ties): Magic names it iovss where a ptap sits in
        # the cell and w_.. where none does; both count as the pad's capacitance to substrate
        if other.startswith("w_") or other in ("0", "VSUBS", "sub!", "iovss"):
            sub += v
        elif other in NETS:
            oth += v
    return sub, oth


def _corners(keys) -> list[str]:
    """Corner keys -> process corners.  The wiring figures use Magic's per-corner sheet and via
    values, which carry no temperature: a key at another temperature is refused, not guessed."""
    from linkpad.sim.ngspice import NOMINAL_T, parse_key
    out = []
    for k in keys:
        c, t = parse_key(k)
        if t != NOMINAL_T:
            raise ValueError(f"pad figures: corner key {k!r}: only the nominal temperature "
                             f"({NOMINAL_T:g} C) is modelled (Magic's sheet values have no TC)")
        out.append(c)
    return out


def diode_netlists(cell: str) -> dict:
    """{tag: (subckt text, kind)} of the vss pad's cross-domain diodes, cut from the committed
    hand CDL (the schematic of record): the DS* lines (iovss -> vss, diodevss_2kv) and the DD*
    lines (vss -> iovdd, diodevdd_2kv) with their ties, ports in the bench's order VDD PAD VSS
    = iovdd vss iovss.  Empty for a pad without diodes."""
    import re
    from linkpad.families import ROOT
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    out = {}
    for pre, tag, kind in (("DS", "iovss_vss", "vss"), ("DD", "vss_iovdd", "vdd")):
        body = [ln for ln in text.splitlines() if re.match(rf"R?{pre}[PN]?\d+\s", ln)]
        if body:
            sub = f"dio_{tag}"
            out[tag] = (f".SUBCKT {sub} iovdd vss iovss\n" + "\n".join(body) + "\n.ENDS\n", kind)
    return out


def measure(cell: str, p, pex, out_dir, corners) -> dict:
    """Figures of a pad cell: {figure: {corner key: value}}.  pex (the pad alone) is unused:
    the wiring is computed from the drawing (see r_trunk) and the capacitance is extracted
    with the bond pad in place (c_pad); the vss pad's diodes run the kit ESD model on the
    committed CDL's diode devices."""
    from linkpad import netlist
    from linkpad.sim.pad import diode_figures
    top = draw(p)
    net = p["cell"]["net"]
    keys = list(corners)
    procs = _corners(keys)
    figs = {}
    for k, c in zip(keys, procs):
        rb = r_bondpad(c, net == "iovss")
        rt = r_trunk(top, p, c)
        figs.setdefault("r_bond", {})[k] = rb
        figs.setdefault("r_trunk", {})[k] = rt
        figs.setdefault("r_pad_bus", {})[k] = rb + rt
    csub, coth = c_pad(top, Path(out_dir) / "pex")
    figs["c_pad_sub"] = {k: csub for k in keys}
    figs["c_pad_rails"] = {k: coth for k in keys}
    dio = diode_netlists(cell)
    if bool(dio) != bool(top._pad["arrays"]):
        raise ValueError(f"{cell}: the drawing has {len(top._pad['arrays'])} diode arrays, the "
                         f"committed CDL {len(dio)}")
    for tag, (text, kind) in dio.items():
        sub = f"dio_{tag}"
        d = diode_figures(netlist.to_ngspice(text), sub, ["VDD", "PAD", "VSS"], kind,
                          sorted(set(procs)), Path(out_dir) / sub)
        for name, v in d.items():
            figs[f"{name}_{tag}"] = {k: v[c] for k, c in zip(keys, procs)}
    return figs


# ---------------------------------------------------------------- ring rows
PAD_CELLS = tuple(f"linkpad_pad_{n}" for n in NETS)


def with_bondpad(cell: Cell, bond: Cell | None = None, slots: int = 1) -> Cell:
    """The pad cell with linkpad_bondpad where ORFS's place_bondpad puts it: one per pad
    pitch for a cell of `slots` pads (the LVDS pairs have two)."""
    w = Cell(f"{cell.name}_bonded")
    w.place(cell)
    x, y, _ = bondpad.placement()
    bond = bond or bondpad.draw()
    for i in range(slots):
        w.place(bond, x + i * frame().pad_pitch, y)
    return w


def ring_row(out_gds, cells: list[Cell], kit_left=("sg13g2_IOPadVdd",),
             kit_right=("sg13g2_Filler1000",), gap_y: float = 40.0) -> Path:
    """Kit cells and our bonded pads side by side at their widths (abutting), once as drawn
    and once mirrored in x, rows gap_y apart: the abutment check for the kit DRC."""
    import klayout.db as kdb
    from linkpad.draw.core import write_gds
    from linkpad.pdk import IO_GDS, kit_path
    out_gds = Path(out_gds)
    tmp = out_gds.with_suffix(".ours.gds")
    holder = Cell("OURS")
    for c in cells:
        holder.place(c, 0, 0)
    write_gds(holder, tmp)
    ly = kdb.Layout()
    ly.read(str(kit_path(IO_GDS)))
    ly.read(str(tmp))
    f = frame()
    top = ly.create_cell("PAD_ROW")
    seq = list(kit_left) + [c.name for c in cells] + list(kit_right)
    bl = ly.layer(*L("prBoundary.boundary"))
    for r, mirror in enumerate((False, True)):
        x, y = 0.0, r * (f.height + gap_y + bondpad.size()[1])
        for name in seq:
            c = ly.cell(name)
            w = c.bbox_per_layer(bl).width() * ly.dbu
            t = kdb.DCplxTrans(1, 180, True, x + w, y) if mirror else kdb.DCplxTrans(1, 0, False, x, y)
            top.insert(kdb.DCellInstArray(c.cell_index(), t))
            x += w
    ly.cell("OURS").delete() if ly.cell("OURS") else None
    ly.write(str(out_gds), kdb.SaveLayoutOptions())
    return out_gds


# ---------------------------------------------------------------- datasheets
def fmt(v, unit):
    scale = {"mohm": 1e3, "ohm": 1, "V": 1, "fF": 1e15, "pF": 1e12}[unit]
    return f"{v * scale:.3g}"


def datasheet(top: Cell, p, figs: dict, meta: dict) -> str:
    """One page: what the cell is, the measured figures at each corner and the methods.  The
    HBM table takes the ground pad's figures from this run (linkpad.cli.measure, memoised)."""
    from linkpad import cli, targets
    from linkpad.sim.ngspice import corner_text
    name = p["cell"]["name"]
    corners = [c for c in ("tt", "ss", "ff") if c in figs["r_pad_bus"]]
    net = p["cell"]["net"]
    f = frame()
    lines = [f"# {name}", "",
             f"Power pad for the ring's `{net}` bus: {f.pad_pitch:g} um x {f.height:g} um on "
             f"{f.site} (LEF `{name}.lef`, CLASS PAD POWER), pitch and height from the kit LEF. "
             f"The bond pad is `linkpad_bondpad`, placed by ORFS's place_bondpad at "
             f"({bondpad.placement()[0]:g}, {bondpad.placement()[1]:g}) in the pad's frame; the "
             f"pad's own LEF pin `{net}` carries the pad-edge shapes.", ""]
    if net in CLAMP:
        lines += [f"Rail clamp: place `{CLAMP[net]}` beside this pad (it abuts the same buses); "
                  "this cell holds none.", ""]
    if net == "vss":
        n = p["diodes"]["n"]
        lines += [f"Cross-domain protection (as the kit's sg13g2_IOPadVss: DCNDiode iovss->vss and "
                  f"DCPDiode vss->iovdd, two stripes each): {n} diodevss_2kv units iovss->vss and "
                  f"{n} diodevdd_2kv units vss->iovdd (linkpad/draw/diode.py), kit ESD models.", ""]
    lines += ["## Measured", "", "| figure | " + " | ".join(corners) + " | unit |",
              "|---|" + "---|" * len(corners) + "---|"]
    rows = [("c_pad_sub", "pad net (with bond pad) to substrate and iovss, Magic", "pF"),
            ("c_pad_rails", "pad net to vdd / vss / iovdd (those not its own), Magic", "pF"),
            ("r_bond", "bond opening centre to pad cell edge", "mohm"),
            ("r_trunk", "pad cell edge to its Metal3 bus", "mohm"),
            ("r_pad_bus", "pad-to-bus resistance (sum)", "mohm")]
    if net == "vss":
        for tag, what in (("iovss_vss", "iovss->vss"), ("vss_iovdd", "vss->iovdd")):
            rows += [(f"vf_10mA_{tag}", f"diode {what} forward at 10 mA", "V"),
                     (f"vf_1A_{tag}", f"diode {what} forward at 1 A", "V"),
                     (f"cj_0V_{tag}", f"diode {what} capacitance at 0 V", "fF"),
                     (f"cj_1V65_{tag}", f"diode {what} capacitance at 1.65 V reverse", "fF")]
    for key, what, unit in rows:
        if key == "c_pad_sub" and net == "iovss":
            lines.append(f"| {what} | " + " | ".join("tie" for _ in corners) + " | the pad net is the "
                         "substrate tie (ptap1): Magic merges them |")
            continue
        if key in figs:
            lines.append(f"| {what} | " + " | ".join(fmt(figs[key][c], unit) for c in corners) + f" | {unit} |")
    if net in CLAMP:
        gnd = f"linkpad_pad_{GROUND[net]}"
        lines += ["", f"HBM rail with the pads' wiring in the path (2 kV peak {HBM_PEAK} A into this pad, "
                  f"out of `{gnd}`, clamp `{CLAMP[net]}` on the buses between them):", "",
                  "| corner | at the clamp = on the buses, what the core sees (V) | drop in both pads' wiring (V) "
                  "| at the bond pads (V) |", "|---|---|---|---|"]
        gfigs = meta.get("ground_figs") or cli.measure(gnd)     # the tests pass their own run's
        for c in corners:
            vc = clamp_rail(CLAMP[net], c)
            dv = HBM_PEAK * (figs["r_pad_bus"][c] + gfigs["r_pad_bus"][c])
            lines.append(f"| {c} | {vc if vc is not None else 'n/a'} | {dv:.3f} | "
                         f"{(vc + dv) if vc is not None else float('nan'):.3f} |")
        lines += ["", "The clamp datasheet compares its rail with the 2.0 V the protected core devices "
                  "stand (BVDSSN013); those devices hang on the buses, on the clamp's side of the pad "
                  "wiring, so the bond-pad figure is the stress on the package pins, not on the core."]
    lines += ["", "## Methods", "",
              "- Resistances: computed from the drawn geometry (strip squares, cut counts) with the kit's "
              "sheet and via resistances of Magic's ihp-sg13g2 extraction styles (tt: typical, ss: "
              "the high-R style); Magic's own extresist crashes on a device-less net with two ports, "
              "so it could not be used. Metal2 strips with Metal1 under them as parallel sheets up to "
              "the via field (near edge plus a third of it), then the Via2 field; the spreading in the "
              "ring bus itself is not included.",
              "- Diodes: the kit ESD models (cornerDIO.lib, the same in every section) on the diode "
              "devices of the committed hand CDL (the LVS-matched schematic); forward current forced, "
              "capacitance from the admittance at 1 MHz.",
              "- Clamp rail at 1.33 A: from the clamp's DATASHEET.md (its Magic extraction, ngspice).",
              f"- Corners: {corner_text()}.",
              f"- Sign-off: kit DRC (recommended rules and --antenna) {meta['drc']} markers on the pad "
              f"alone; LVS against the hand CDL: {'match' if meta['lvs'] else 'MISMATCH'}; abutment "
              f"with sg13g2_io cells: {meta['abut']} markers; equal to a kit cell: {meta['origin']}. "
              "tests/test_pads.py adds the kit DRC with linkpad_bondpad in place and in a row beside "
              "the kit's IOPadVdd and a filler, both orientations.",
              f"- Extraction (the pad alone): {meta['pex']}.", ""]
    lines += targets.datasheet_section(name, figs)
    lines += [f"Regenerate: `make all` (or `python -m linkpad.cli all {name}`).", ""]
    return "\n".join(lines)
