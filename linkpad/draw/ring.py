"""Pad-ring slice: the sg13g2_io ring buses (read from the kit LEF) drawn across a
cell of N sites, with pin shapes and net texts, plus the prBoundary."""
from __future__ import annotations

from linkpad.draw.core import Box, Cell, snap, snap_down, snap_up
from linkpad.draw.via import V1_LANDING, cut_array, stack
from linkpad.pdk import METALS, PadFrame, frame, tie_strips
from linkpad.rules import rule


MIN_SLIVER = 2.5    # shortest drop worth stacking: > TM2.a (2.0) and TV2.a + 2 x TV2.c (1.9), on grid
EDGE = 1.0          # edge keep-out: kit IO cells overhang their edge by <= 0.62, plus M1.b 0.18, on grid
TIE_W = V1_LANDING  # edge tie bar width (Metal1), >= M1.a; and the width of the via landing beside it
# The landing (Metal1..Metal3 stack) sits one TIE_W in from the edge: a kit pad's own edge vias then
# stay >= TIE_W + V1.c1 = 0.35 away (> V1.b1 0.29, Vn.b1), its wide Metal2 >= 0.3 (> Mn.e 0.24);
# our interior starts at EDGE, 0.4 from the landing (> M1.e / Mn.e 0.24).


def pin_row_y0(f: PadFrame | None = None) -> float:
    """Bottom of the core-side pin row: the top of the highest ring bus (LEF); above it only
    the core-side pins live (the kit IO cells' core pins end at the cell's top edge)."""
    f = f or frame()
    return max(b.y1 for b in f.buses)


def pin_depth(f: PadFrame | None = None) -> float:
    """Depth of a core-side pin shape: from pin_row_y0 to the cell's top edge (LEF)."""
    f = f or frame()
    return f.height - pin_row_y0(f)


def pad_strip_y1(f: PadFrame | None = None) -> float:
    """Top of the pad pin strip at the die edge (the kit pads' `pad` pin, LEF): device rows
    start above it."""
    f = f or frame()
    return max(r.y1 for r in f.pad_pin)


def cell_width(sites: int, f: PadFrame | None = None) -> float:
    f = f or frame()
    w = sites * f.site_w
    need = max(rule("TM1.a"), rule("TM2.a"))
    if w < need - 1e-9:
        raise ValueError(f"a ring slice of {sites} sites ({w} um) is narrower than the "
                         f"TopMetal buses allow alone ({need} um, TM1.a/TM2.a)")
    return w


def ring_slice(cell: Cell, sites: int, f: PadFrame | None = None, pins: bool = True,
               ties: bool = True) -> float:
    f = f or frame()
    w = cell_width(sites, f)
    for b in f.buses:
        bx = cell.rect(b.layer, 0, b.y0, w, b.y1)
        if pins:
            cell.pin(b.layer, b.net, bx)
        cell.port(b.net, b.layer, bx)
    cell.rect("prBoundary.boundary", 0, 0, w, f.height)
    if ties:
        edge_ties(cell, w, f)
    return w


def edge_ties(cell: Cell, w: float, f: PadFrame | None = None) -> list[Box]:
    """At both side edges, a Metal1 bar over each ring net's tie strips of the kit's IO fillers
    (pdk.tie_strips), joined to that net's Metal3 bus: a kit filler or corner abutting this
    cell has its strips (ptap1 on iovss/vss, NWell ties on iovdd) tied through it, as the
    kit's own pads tie them.  Bars are TIE_W wide, inside the EDGE keep-out."""
    f = f or frame()
    lo3 = sorted({b.layer for b in f.buses}, key=METALS.index)[0]
    nets: dict[str, list] = {}
    for t in tie_strips():
        nets.setdefault(t.net, []).append(t)
    bars = []
    for net, ts in nets.items():
        y0, y1 = min(t.y0 for t in ts), max(t.y1 for t in ts)
        buses = f.buses_of(net, lo3)
        if not buses:
            raise ValueError(f"tie strips of {net} but no {lo3} bus of {net} in the LEF frame")
        for side in (0, 1):
            x0 = 0.0 if side == 0 else w - TIE_W              # the bar, on the edge
            xl = TIE_W if side == 0 else w - 2 * TIE_W        # the via landing, beside it
            bar = Box(x0, y0, x0 + TIE_W, y1)
            cell.box("Metal1", bar)
            bars.append(bar)
            over = [b for b in buses if min(b.y1, y1) - max(b.y0, y0) >= TIE_W]
            if over:                             # the bus runs over the bar: stack straight up
                b = over[0]
                stack(cell, Box(xl, max(b.y0, y0), xl + TIE_W, min(b.y1, y1)), "Metal1", lo3)
                continue
            # else a Metal2 jog from the bar's near end into the nearest bus of the net
            b = min(buses, key=lambda b: min(abs(b.y0 - y1), abs(b.y1 - y0)))
            land = 2 * TIE_W                     # Via1 / Via2 landing length, end caps inside
            if b.y0 >= y1:
                v1, v2 = Box(xl, y1 - land, xl + TIE_W, y1), Box(xl, b.y0, xl + TIE_W, b.y0 + land)
            else:
                v1, v2 = Box(xl, y0, xl + TIE_W, y0 + land), Box(xl, b.y1 - land, xl + TIE_W, b.y1)
            cell.box("Metal1", v1)
            cell.box("Metal2", Box(xl, min(v1.y0, v2.y0), xl + TIE_W, max(v1.y1, v2.y1)))
            cut_array(cell, "Via1", v1) or _no_cut(net, "Via1")
            cut_array(cell, "Via2", v2) or _no_cut(net, "Via2")
    return bars


def _no_cut(net, cut):
    raise ValueError(f"edge tie of {net}: no {cut} fits a {TIE_W} um bar")


def drop(cell: Cell, net: str, x0: float, x1: float, lo: str = "Metal2", f: PadFrame | None = None,
         y_margin: float = 0.0, ylim: tuple | None = None, yclip: tuple | None = None) -> list[Box]:
    """Via stacks from `lo` into the ring buses of `net` over x0..x1.

    Each stack starts under a bus of the lowest ring layer and climbs while the bus
    above, over the same rows, belongs to the same net (vdd and vss swap tracks
    between metals, so the vdd column stops at Metal3 where Metal4 carries vss).
    Returns the `lo` boxes the caller connects to."""
    f = f or frame()
    layers = sorted({b.layer for b in f.buses}, key=METALS.index)
    out = []
    for b in f.buses_of(net, layers[0]):
        if ylim and (b.y0 < ylim[0] or b.y1 > ylim[1]):
            continue
        y0, y1, top = b.y0, b.y1, b.layer
        for lay in layers[1:]:
            over = [o for o in f.buses if o.layer == lay and o.y1 > y0 and o.y0 < y1]
            if len(over) != 1 or over[0].net != net:
                break
            ny0, ny1 = max(y0, over[0].y0), min(y1, over[0].y1)
            if ny1 - ny0 < 0.5 * (y1 - y0):
                break
            y0, y1, top = ny0, ny1, lay
        box = Box(x0, y0 + y_margin, x1, y1 - y_margin)
        if yclip:
            box = Box(x0, max(box.y0, yclip[0]), x1, min(box.y1, yclip[1]))
            if box.h < MIN_SLIVER:   # too thin for the TopMetal enclosures: skip it
                continue
        stack(cell, box, lo, top)
        out.append(box)
    return out


# ---------------------------------------------------------------- pad exits
PAD_EXIT = rule("Pad.fR")     # metal leaving linkpad_bondpad runs on this far at the width it leaves with
EXIT_SP = rule("Mn.f")        # exit fingers from other Metal2 (fingers are wider than 10 um: Mn.f)
FINGER_MIN = 1.0              # narrowest exit finger: > Mn.a, holds a Via1 column with its end caps


def pad_exit_fingers(cell: Cell, net: str, x0: float, x1: float, collect: tuple[float, float],
                     own: list[Box] = ()) -> list[Box]:
    """Metal2 fingers of a signal pad under linkpad_bondpad (x0..x1, the pad pin's span), each
    from the die edge (y 0) PAD_EXIT into the cell, wherever the band 0..PAD_EXIT + EXIT_SP is
    free of the cell's other Metal2: every segment of the bond pad's edge that our metal
    touches is backed by PAD_EXIT of metal at its width (Pad.fR).  The bond pad's upper metals
    end at y = 0 untouched: the ring's first buses sit at y = 7 on Metal3..TopMetal2, less
    than Pad.fR from the die edge.  A Metal1 collector over `collect` (y0, y1) joins the fingers
    and the net's `own` Metal2 that crosses it (risers, diode stripes) through Via1 arrays.
    Returns the fingers (also drawn as pin shapes of `net`)."""
    from linkpad.pdk import L
    ly, dt = L("Metal2")
    # x spans of the cell's Metal2 within EXIT_SP of the band: a finger's column must be free
    # from the die edge to PAD_EXIT + EXIT_SP, so each such shape blocks its whole x span
    blocked = []
    for p in cell.gds.get_polygons(layer=ly, datatype=dt):
        (px0, py0), (px1, py1) = p.bounding_box()
        if py0 < PAD_EXIT + EXIT_SP and px1 > x0 - EXIT_SP and px0 < x1 + EXIT_SP:
            blocked.append((px0 - EXIT_SP, px1 + EXIT_SP))
    fingers, x = [], x0
    for bx0, bx1 in sorted(blocked) + [(x1, x1)]:
        if bx0 - x >= FINGER_MIN - 1e-9:
            fingers.append(Box(snap_up(x), 0.0, snap(min(bx0, x1)), PAD_EXIT))
        x = max(x, bx1)
    # no finger wider than Slt.c (metal wider needs slits): a wider span is split, Slt.a apart
    split = []
    for b in fingers:
        n = max(1, -int(-(b.w + rule("Slt.a")) // (rule("Slt.c") + rule("Slt.a"))))
        w = snap_down((b.w - (n - 1) * rule("Slt.a")) / n)
        for i in range(n):
            fx = snap(b.x0 + i * (w + rule("Slt.a")))
            split.append(Box(fx, 0.0, b.x1 if i == n - 1 else snap(fx + w), PAD_EXIT))
    fingers = [b for b in split if b.w >= FINGER_MIN - 1e-9]
    if not fingers:
        raise ValueError(f"{cell.name}: no room for a {net} exit finger over x {x0}..{x1}")
    y0, y1 = collect
    cell.rect("Metal1", x0, y0, x1, y1)
    for b in fingers:
        cell.box("Metal2", b)
        cell.pin("Metal2", net, b)
    for b in fingers + list(own):
        land = Box(max(b.x0, x0), y0, min(b.x1, x1), y1)
        if land.w > 0 and not cut_array(cell, "Via1", land):
            raise ValueError(f"{cell.name}: no Via1 fits {net}'s exit at x {b.x0}..{b.x1}")
    return fingers


# ---------------------------------------------------------------- pair port
# linkpad_lvds_term takes the receiver's pad nets by abutment: it sits against the receiver's
# left edge (cell frame) and both carry the two nets on these lines, between the die edge and
# the ring's first buses, where only the pad exits live (Metal2) and Metal3..Metal5 are free.
PAIR_LAYERS = ("Metal3", "Metal4", "Metal5")   # stacked lines: a third of one layer's resistance
PAIR_SP = rule("Mn.f")        # from the bond pad's upper metals (end at y 0, wide), between the
                              # two lines, and below the first bus (all wider than 10 um: Mn.f)


def pair_port_y(f: PadFrame | None = None) -> dict[str, tuple[float, float]]:
    """{'PADN': (y0, y1), 'PADP': (y0, y1)}: the two lines of the pair port, PADN nearer the die
    edge; the band ends PAIR_SP below the lowest ring bus on PAIR_LAYERS (LEF)."""
    f = f or frame()
    top = min(b.y0 for b in f.buses if b.layer in PAIR_LAYERS) - PAIR_SP
    h = snap_down((top - 2 * PAIR_SP) / 2)
    lo = Box(0, PAIR_SP, 1, snap(PAIR_SP + h))
    hi = Box(0, snap(top - h), 1, snap(top))
    if hi.y0 - lo.y1 < PAIR_SP - 1e-9 or h < rule("Mn.a"):
        raise ValueError(f"pair port band {PAIR_SP}..{top} too small for two lines")
    return {"PADN": (lo.y0, lo.y1), "PADP": (hi.y0, hi.y1)}


def pair_port(cell: Cell, net: str, x0: float, x1: float, f: PadFrame | None = None) -> Box:
    """The net's pair-port line from x0 to x1 on every PAIR_LAYERS metal, joined by via arrays
    over its length, with the net's pin shape on each (the LEF pins of the port)."""
    y0, y1 = pair_port_y(f)[net]
    b = Box(snap(x0), y0, snap(x1), y1)
    stack(cell, b, PAIR_LAYERS[0], PAIR_LAYERS[-1])
    for lay in PAIR_LAYERS:
        cell.pin(lay, net, b)
    return b


# ---------------------------------------------------------------- substrate tie under a bus
def bus_tie(cell: Cell, net: str, layer: str, above: float, x0: float, x1: float, h: float,
            f: PadFrame | None = None) -> tuple:
    """A ptap1 strip h high from x0 to x1, centred in the first `layer` ring bus of `net` whose
    lower edge is at or above y `above` (LEF frame); returns (the bus, the strip, its Metal1:
    the caller joins it to the bus)."""
    from linkpad.draw.tap import tap, tap_min_width
    f = f or frame()
    bus = [b for b in f.buses_of(net, layer) if b.y0 >= above - 1e-9]
    if not bus:
        raise ValueError(f"{f.lef_path}: no {layer} {net} bus at or above y {above:.2f} for the substrate tie")
    bus = min(bus, key=lambda b: b.y0)
    yc = snap((bus.y0 + bus.y1) / 2)
    tb = Box(snap(x0), snap(yc - h / 2), snap(x1), snap(yc + h / 2))
    if tb.h < tap_min_width():
        raise ValueError(f"substrate tie {tb.h} um high, under the ptap1 minimum {tap_min_width()}")
    return bus, tb, tap(cell, "p", tb)
