"""Substrate (ptap1) and NWell (ntap1) ties that the kit LVS extracts as devices.

ptap1: P+ Activ (pSD over it) in PWell, covered by the Substrate marker carrying a
TEXT 'sub!'; ntap1: N+ Activ in NWell, the NWell carrying a TEXT 'well'.
"""
from __future__ import annotations

from linkpad.draw.core import Box, Cell
from linkpad.draw.via import cut_array
from linkpad.rules import rule


def tap_min_width() -> float:
    return rule("Cnt.a") + 2 * rule("Cnt.c")


def tap(cell: Cell, kind: str, b: Box, hv: bool = False, nwell: bool = True, port: str = "B",
        marker: bool = True) -> Box:
    """Draw a tie on Activ box b.  kind 'p' (ptap1) or 'n' (ntap1).
    For 'n' the NWell is drawn around it when nwell=True (else the caller's NWell holds it).
    Returns the Metal1 box."""
    w = tap_min_width()
    if b.w < w - 1e-9 or b.h < w - 1e-9:
        raise ValueError(f"tap {b.w:.3f} x {b.h:.3f} below {w:.2f} (Cnt.a + 2 Cnt.c)")
    cell.box("Activ", b)
    n = cut_array(cell, "Cont", b, rule("Cnt.c"))
    if n == 0:
        raise ValueError("tap holds no contact")
    m1 = Box(b.x0, b.y0, b.x1, b.y1)
    cell.box("Metal1", m1)
    if kind == "p":
        cell.box("pSD", b.grown(rule("pSD.c1")))
        if marker:
            cell.box("Substrate", b)
            cell.label("TEXT", "sub!", b.cx, b.cy)
    elif kind == "n":
        if nwell:
            e = rule("NW.e1") if hv else rule("NW.e")
            nw = b.grown(e)
            cell.box("NWell", nw)
        if marker:
            cell.label("TEXT", "well", b.cx, b.cy)
    else:
        raise ValueError(f"tap kind {kind!r}: 'p' or 'n'")
    cell.port(port, "Metal1", m1)
    return m1


def guard_ring(cell: Cell, kind: str, inner: Box, width: float, hv: bool = False,
               port: str = "G") -> list[Box]:
    """A closed tie ring of `width` around box `inner` (Activ, contacts, Metal1 on all four
    sides).  kind 'p': ptap1 ring (pSD, Substrate marker, 'sub!' text); kind 'n': ntap1
    ring in an NWell ring carrying the 'well' text."""
    if width < tap_min_width() - 1e-9:
        raise ValueError(f"guard ring width {width} below {tap_min_width():.2f}")
    o = inner.grown(width)
    sides = [Box(o.x0, o.y0, o.x1, inner.y0), Box(o.x0, inner.y1, o.x1, o.y1),
             Box(o.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, o.x1, inner.y1)]
    for s in sides:
        cell.box("Activ", s)
        cell.box("Metal1", s)
        cut_array(cell, "Cont", s, rule("Cnt.c"))
        cell.port(port, "Metal1", s)
        if kind == "p":
            cell.box("Substrate", s)
    if kind == "p":
        e = rule("pSD.c1")
        for s in (Box(o.x0 - e, o.y0 - e, o.x1 + e, inner.y0 + e), Box(o.x0 - e, inner.y1 - e, o.x1 + e, o.y1 + e),
                  Box(o.x0 - e, inner.y0 + e, inner.x0 + e, inner.y1 - e),
                  Box(inner.x1 - e, inner.y0 + e, o.x1 + e, inner.y1 - e)):
            cell.box("pSD", s)
        cell.label("TEXT", "sub!", sides[0].cx, sides[0].cy)
    elif kind == "n":
        e = rule("NW.e1") if hv else rule("NW.e")
        oo, ii = o.grown(e), inner.grown(-e)
        for s in (Box(oo.x0, oo.y0, oo.x1, ii.y0), Box(oo.x0, ii.y1, oo.x1, oo.y1),
                  Box(oo.x0, ii.y0, ii.x0, ii.y1), Box(ii.x1, ii.y0, oo.x1, ii.y1)):
            cell.box("NWell", s)
        cell.label("TEXT", "well", sides[0].cx, sides[0].cy)
    else:
        raise ValueError(f"guard ring kind {kind!r}: 'p' or 'n'")
    return sides
