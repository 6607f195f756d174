"""cap_cmim: MIM between Metal5 (bottom, MINUS) and TopMetal1 (top, PLUS).

MIM box w x l; Metal5 encloses it by MIM.c; Vmim cuts (TopVia1 size) sit MIM.d
inside the MIM at a pitch of twice the TopVia1 space; TopMetal1 encloses the cuts
by TV1.d.  Arrays: nx x ny devices at MIM.b-respecting pitch, plates joined."""
from __future__ import annotations

import math

from linkpad.draw.core import Box, Cell, snap, snap_up
from linkpad.rules import rule

VMIM_SPACE_FACTOR = 2   # Vmim space = 2 x TV1.b (drawing choice; kit PCells use the same pitch)


def cmim_min_side() -> float:
    """Smallest MIM side whose TopMetal1 (two Vmim + enclosure) meets TM1.a."""
    a, sp, d = rule("TV1.a"), VMIM_SPACE_FACTOR * rule("TV1.b"), rule("TV1.d")
    n = 1
    while n * a + (n - 1) * sp + 2 * d < rule("TM1.a"):
        n += 1
    return snap_up(n * a + (n - 1) * sp + 2 * rule("MIM.d"))


def cmim(cell: Cell, x0: float, y0: float, w: float, l: float, plus="PLUS", minus="MINUS") -> tuple[Box, Box]:
    m = cmim_min_side()
    if w < m - 1e-9 or l < m - 1e-9:
        raise ValueError(f"cap_cmim {w} x {l}: each side must be >= {m} um")
    if w * l > rule("MIM.g"):
        raise ValueError(f"cap_cmim {w} x {l}: area above MIM.g {rule('MIM.g')} um^2")
    mim = cell.rect("MIM", x0, y0, x0 + w, y0 + l)
    bot = cell.box("Metal5", mim.grown(rule("MIM.c")))
    a, sp = rule("TV1.a"), VMIM_SPACE_FACTOR * rule("TV1.b")
    inner = mim.grown(-rule("MIM.d"))
    nx = int(math.floor((inner.w + sp) / (a + sp) + 1e-9))
    ny = int(math.floor((inner.h + sp) / (a + sp) + 1e-9))
    ox = snap((inner.w - (nx * a + (nx - 1) * sp)) / 2)
    oy = snap((inner.h - (ny * a + (ny - 1) * sp)) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = inner.x0 + ox + i * (a + sp), inner.y0 + oy + j * (a + sp)
            cell.rect("Vmim", x, y, x + a, y + a)
    vx0, vy0 = inner.x0 + ox, inner.y0 + oy
    vx1, vy1 = vx0 + nx * a + (nx - 1) * sp, vy0 + ny * a + (ny - 1) * sp
    top = cell.rect("TopMetal1", vx0 - rule("TV1.d"), vy0 - rule("TV1.d"),
                    vx1 + rule("TV1.d"), vy1 + rule("TV1.d"))
    cell.port(plus, "TopMetal1", top)
    cell.port(minus, "Metal5", bot)
    return top, bot
