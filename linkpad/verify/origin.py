"""Originality: no linkpad cell may equal a kit cell.  A KLayout XOR of Activ, GatPoly
and Metal1 (each cell moved to its lower-left corner) between a linkpad cell and every
cell of the kit libraries; cells whose bounding boxes differ cannot be equal and are
counted as compared without an XOR."""
from __future__ import annotations

import klayout.db as kdb

from linkpad.pdk import L, kit_path

KIT_LIBS = ("libs.ref/sg13g2_io/gds/sg13g2_io.gds", "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
            "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
LAYERS = ("Activ", "GatPoly", "Metal1")


def _sig(ly, cell):
    regs = []
    for n in LAYERS:
        li = ly.find_layer(*L(n))
        regs.append(kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
    box = kdb.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return None, regs
    t = kdb.Trans(-box.left, -box.bottom)
    return (box.width(), box.height()), [r.transformed(t) for r in regs]


def equal_kit_cells(gds, top: str, libs=KIT_LIBS) -> tuple[list[str], int]:
    """Names of kit cells equal to `top` on Activ/GatPoly/Metal1, and how many were compared."""
    ly = kdb.Layout()
    ly.read(str(gds))
    size, mine = _sig(ly, ly.cell(top))
    same, n = [], 0
    for lib in libs:
        kl = kdb.Layout()
        kl.read(str(kit_path(lib)) if not str(lib).startswith("/") else str(lib))
        for c in kl.each_cell():
            n += 1
            ksize, kregs = _sig(kl, c)
            if ksize != size or ksize is None:
                continue
            if all((a ^ b).is_empty() for a, b in zip(mine, kregs)):
                same.append(c.name)
    return same, n
