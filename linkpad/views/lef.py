"""LEF of a pad-ring cell: a CLASS BLOCK macro on the kit's IO site whose supply pins
are the ring buses it carries (read back from the drawn pin shapes), with the lower
metals it uses declared as obstructions."""
from __future__ import annotations

import gdstk

from linkpad.pdk import L, RING_NETS, frame

USE = {"vdd": "POWER", "iovdd": "POWER", "vss": "GROUND", "iovss": "GROUND"}


def pin_rects(gds_cell: gdstk.Cell):
    """(net, layer, x0, y0, x1, y1) of every pin shape with a net text on it."""
    f = frame()
    layers = sorted({b.layer for b in f.buses}, key=lambda n: L(n))
    out = []
    polys = gds_cell.get_polygons(depth=0)
    labels = gds_cell.get_labels(depth=0)
    for lay in layers:
        pl, pd = L(lay + ".pin")
        tl, td = L(lay + ".text")
        texts = [(lb.text, lb.origin) for lb in labels if lb.layer == tl and lb.texttype == td]
        for p in polys:
            if p.layer != pl or p.datatype != pd:
                continue
            (x0, y0), (x1, y1) = p.bounding_box()
            nets = [t for t, (x, y) in texts if x0 <= x <= x1 and y0 <= y <= y1]
            if len(nets) != 1:
                raise ValueError(f"{gds_cell.name}: {lay} pin at {x0},{y0} has texts {nets}")
            out.append((nets[0], lay, x0, y0, x1, y1))
    return out


def write_lef(gds_cell: gdstk.Cell, width: float) -> str:
    f = frame()
    pins = pin_rects(gds_cell)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {gds_cell.name}",
             "    CLASS BLOCK ;",
             "    ORIGIN 0.000 0.000 ;",
             f"    FOREIGN {gds_cell.name} 0.000 0.000 ;",
             f"    SIZE {width:.3f} BY {f.height:.3f} ;",
             "    SYMMETRY X Y R90 ;",
             f"    SITE {f.site} ;"]
    for net in RING_NETS:
        rs = [p for p in pins if p[0] == net]
        if not rs:
            continue
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {USE[net]} ;"]
        for _, lay, x0, y0, x1, y1 in sorted(rs, key=lambda r: (L(r[1]), r[3])):
            lines += ["    PORT", f"      LAYER {lay} ;",
                      f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;", "    END"]
        lines.append(f"  END {net}")
    lines += ["  OBS"]
    for lay in ("Metal1", "Metal2", "Via1"):
        lines += [f"    LAYER {lay} ;", f"      RECT 0.000 0.000 {width:.3f} {f.height:.3f} ;"]
    lines += ["  END", f"END {gds_cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_verilog(name: str, nets) -> str:
    ports = ", ".join(nets)
    body = "\n".join(f"    inout {n};" for n in nets)
    return (f"// {name}: power-rail ESD clamp. Behavioural model: supply pins only, no logic;\n"
            f"// the clamp conducts only during ESD events, which digital simulation does not model.\n"
            f"`timescale 1ns/1ps\nmodule {name} ({ports});\n{body}\nendmodule\n")
