"""Abutment arrays: a linkpad cell between the kit's sg13g2_io cells, in both orders and
mirrored, for the kit DRC to prove that nothing breaks where they meet."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from linkpad.pdk import IO_GDS, frame, kit_path

GAP_Y = 40.0     # between arrangement rows (um): rows do not interact


def arrangements(cell: str, power_pad: str, filler="sg13g2_Filler1000"):
    a = [power_pad, cell, "sg13g2_IOPadIn", cell, filler]
    return [("forward", a, False), ("reverse", list(reversed(a)), False),
            ("forward_mirrored", a, True), ("reverse_mirrored", list(reversed(a)), True)]


def build_array(cell_gds, cell: str, power_pad: str, out_gds, gap: float = 0.0) -> list[str]:
    """gap > 0 leaves that much space after each cell: a damaged copy for the check."""
    ly = kdb.Layout()
    ly.read(str(kit_path(IO_GDS)))
    ly.read(str(cell_gds))
    f = frame()
    top = ly.create_cell(f"ABUT_{cell}")
    names = []
    for r, (tag, seq, mirror) in enumerate(arrangements(cell, power_pad)):
        x = 0.0
        y = r * (f.height + GAP_Y)
        for name in seq:
            c = ly.cell(name)
            if c is None:
                raise KeyError(f"cell {name} not found in the kit or {cell_gds}")
            w = c.bbox_per_layer(ly.layer(189, 4)).width() * ly.dbu
            if mirror:   # mirror about the cell's vertical axis, origin kept at its left edge
                t = kdb.DCplxTrans(1, 180, True, x + w, y)   # flip in x
            else:
                t = kdb.DCplxTrans(1, 0, False, x, y)
            top.insert(kdb.DCellInstArray(c.cell_index(), t))
            x += w + gap
        names.append(tag)
    ly.write(str(out_gds))
    return names
