"""Poly resistors rppd, rsil, rhigh: straight bodies and serpentines.

A body is GatPoly w (across) x l (along x) with contact heads at both ends.
A serpentine is n bodies side by side joined head to head in Metal1, so LVS
sees n resistors in series (the CDL writes them so)."""
from __future__ import annotations

from linkpad.draw.core import Box, Cell, fit, snap, snap_up
from linkpad.rules import rule

KINDS = ("rppd", "rsil", "rhigh")


def min_w(kind):
    return rule({"rppd": "Rppd.a", "rsil": "Rsil.a", "rhigh": "Rhi.a"}[kind])


def min_l(kind):
    return rule({"rppd": "Rppd.e", "rsil": "Rsil.f", "rhigh": "Rhi.f"}[kind])


def cont_gap(kind):
    """Distance from the body end (PolyRes edge) to the first contact."""
    return rule({"rppd": "Rppd.c", "rsil": "Rsil.b", "rhigh": "Rhi.d"}[kind])


def head_len(kind):
    return cont_gap(kind) + rule("Cnt.a") + rule("Cnt.d")


def implant_enc(kind):
    return rule({"rppd": "Rppd.b", "rsil": "Rsil.e", "rhigh": "Rhi.c"}[kind])


def extb_enc(kind):
    return rule({"rppd": "Rppd.d", "rsil": "Rsil.e", "rhigh": "Rhi.e"}[kind])


def body(cell: Cell, kind: str, x0: float, y0: float, w: float, l: float,
         head_w: float = 0.0) -> tuple[Box, Box]:
    """One resistor body, lower-left of its PolyRes at (x0, y0). Returns (A, B) Metal1 heads."""
    if kind not in KINDS:
        raise ValueError(f"resistor kind {kind!r}: allowed {KINDS}")
    if w < min_w(kind) - 1e-9:
        raise ValueError(f"{kind}: w={w} below {min_w(kind)}")
    if l < min_l(kind) - 1e-9:
        raise ValueError(f"{kind}: l={l} below {min_l(kind)}")
    h = head_len(kind)
    poly = cell.rect("GatPoly", x0 - h, y0, x0 + l + h, y0 + w)
    res = Box(x0, y0, x0 + l, y0 + w)
    cell.box("PolyRes", res)
    if kind == "rsil":
        cell.box("RES", res)
    if kind in ("rppd", "rhigh"):
        cell.box("SalBlock", Box(res.x0, res.y0 - rule("Sal.c"), res.x1, res.y1 + rule("Sal.c")))
    heads = []
    for side in (0, 1):
        cx0 = x0 - cont_gap(kind) - rule("Cnt.a") if side == 0 else x0 + l + cont_gap(kind)
        n, oy = fit(w, rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.d"))
        for j in range(n):
            y = y0 + oy + j * (rule("Cnt.a") + rule("Cnt.b"))
            cell.rect("Cont", cx0, y, cx0 + rule("Cnt.a"), y + rule("Cnt.a"))
        yc0 = y0 + oy
        yc1 = yc0 + n * rule("Cnt.a") + (n - 1) * rule("Cnt.b")
        my0, my1 = min(yc0 - rule("M1.c1"), y0), max(yc1 + rule("M1.c1"), y0 + w)
        mw = max(rule("Cnt.a"), snap_up(rule("M1.d") / (my1 - my0)), head_w)   # M1.d area
        mx0 = cx0 if side == 1 else cx0 + rule("Cnt.a") - mw             # grow away from the body
        m = cell.rect("Metal1", mx0, my0, mx0 + mw, my1)
        heads.append(m)
    return heads[0], heads[1]


def resistor(cell: Cell, kind: str, x0: float, y0: float, w: float, l: float, n: int = 1,
             a="A", b="B", head_w: float = 0.0) -> list[Box]:
    """n bodies in series (serpentine), stacked in y at the minimum pitch. Ports a, b."""
    if n < 1:
        raise ValueError("resistor segments n must be >= 1")
    h = head_len(kind)
    pitch = snap(w + max(rule("Gat.b"), 2 * rule("Sal.c") + rule("Sal.b") if kind != "rsil" else 0,
                         rule("M1.b")))
    heads = []
    for i in range(n):
        heads.append(body(cell, kind, x0, y0 + i * pitch, w, l, head_w))
    # Metal1 links: alternate ends
    for i in range(n - 1):
        side = 1 if i % 2 == 0 else 0
        ha, hb = heads[i][side], heads[i + 1][side]
        cell.rect("Metal1", ha.x0, ha.y0, ha.x1, hb.y1)
    outer = Box(x0 - h, y0, x0 + l + h, y0 + (n - 1) * pitch + w)
    enc = implant_enc(kind)
    if kind in ("rppd", "rhigh"):
        cell.box("pSD", outer.grown(enc))
    if kind == "rhigh":
        cell.box("nSD", outer.grown(enc))
    cell.box("EXTBlock", outer.grown(extb_enc(kind)))
    pa = heads[0][0]
    last = heads[-1][1] if n % 2 == 1 else heads[-1][0]
    cell.port(a, "Metal1", pa)
    cell.port(b, "Metal1", last)
    return [pa, last]
