"""LEF of a pad-ring cell: a macro on the kit's IO site whose pins are read back from the
drawn pin shapes (datatype .pin with a .text label on the same metal): supply pins are the
ring buses it carries, signal pins take their DIRECTION and USE from the cell's family
(`pins(cell, p)`).  The lower metals it uses are declared as obstructions.  The kit's
sg13g2_io LEF carries no ANTENNA figures, so neither do we (the kit DRC's antenna rules
check the drawn cells instead)."""
from __future__ import annotations

import gdstk

from linkpad.pdk import L, METALS, RING_NETS, frame

USE = {"vdd": "POWER", "iovdd": "POWER", "vss": "GROUND", "iovss": "GROUND"}


def pin_rects(gds_cell: gdstk.Cell):
    """(net, layer, x0, y0, x1, y1) of every pin shape with a net text on it."""
    layers = METALS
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


OBS_DEFAULT = ("Metal1", "Metal2", "Via1")


def _site(name: str) -> str:
    """A site name of the kit's sg13g2_io LEF (read there, never only typed)."""
    import re
    from linkpad.pdk import IO_LEF, kit_path
    sites = re.findall(r"^SITE\s+(\S+)", kit_path(IO_LEF).read_text(), re.M)
    if name not in sites:
        raise ValueError(f"site {name!r} is not in the kit's IO LEF (sites: {sites})")
    return name


def write_lef(gds_cell: gdstk.Cell, width: float, signals: dict | None = None,
              cls: str = "BLOCK", obs: tuple = OBS_DEFAULT, height: float | None = None,
              site: str | None = None, obs_drawn: tuple = ()) -> str:
    """signals: {pin: (DIRECTION, USE)} for every non-supply pin drawn; a drawn pin the
    family does not declare, or a declared pin that is not drawn, is an error.  height:
    the macro's height where it is not the ring's (e.g. a bond pad, CLASS COVER).  site: a
    site of the kit's IO LEF other than the ring's (the corner's), which must exist there.
    obs_drawn: layers of `obs` obstructed by their drawn shapes less the pins on them (not the
    whole cell)."""
    f = frame()
    h = f.height if height is None else height
    pins = pin_rects(gds_cell)
    signals = dict(signals or {})
    drawn = {p[0] for p in pins} - set(RING_NETS)
    if drawn != set(signals):
        raise ValueError(f"{gds_cell.name}: drawn signal pins {sorted(drawn)} but the family "
                         f"declares {sorted(signals)}")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {gds_cell.name}",
             f"    CLASS {cls} ;",
             "    ORIGIN 0.000 0.000 ;",
             f"    FOREIGN {gds_cell.name} 0.000 0.000 ;",
             f"    SIZE {width:.3f} BY {h:.3f} ;",
             "    SYMMETRY X Y R90 ;",
             f"    SITE {_site(site) if site else f.site} ;"]
    for net in RING_NETS:
        rs = [p for p in pins if p[0] == net]
        if not rs:
            continue
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {USE[net]} ;"]
        for _, lay, x0, y0, x1, y1 in sorted(rs, key=lambda r: (L(r[1]), r[3])):
            lines += ["    PORT", f"      LAYER {lay} ;",
                      f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;", "    END"]
        lines.append(f"  END {net}")
    for net in sorted(signals):
        direction, use = signals[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for _, lay, x0, y0, x1, y1 in sorted((p for p in pins if p[0] == net),
                                             key=lambda r: (L(r[1]), r[3])):
            lines += ["    PORT", f"      LAYER {lay} ;",
                      f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;", "    END"]
        lines.append(f"  END {net}")
    lines += ["  OBS"]
    # core-side pins (those reaching the cell's top edge, on an obstructed layer) must stay
    # reachable; pad-edge pins (the bond pad's side, y = 0) are joined by abutment, not routed
    m2_pins = [p for p in pins if p[0] in signals and p[1] == "Metal2" and abs(p[5] - h) < 1e-6]
    for lay in obs:
        lines += [f"    LAYER {lay} ;"]
        if lay in obs_drawn:
            # a layer whose core-edge pins are routed to from above the cell (linkpad_lvds_tap's
            # TopMetal2): its drawn shapes are the obstruction, less every pin shape on it
            lines += _obs_drawn(gds_cell, [p for p in pins if p[1] == lay], lay)
        elif lay == "Metal2" and m2_pins:
            lines += _m2_obs_below_pins(gds_cell, width, m2_pins)
        else:
            lines += [f"      RECT 0.000 0.000 {width:.3f} {h:.3f} ;"]
    lines += ["  END", f"END {gds_cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _m2_obs_below_pins(gds_cell, width, m2_pins) -> list[str]:
    """Metal2 obstruction that leaves the signal pins reachable: the whole cell below the
    lowest Metal2 signal pin, and above it every drawn Metal2 shape except the pins."""
    floor = min(p[3] for p in m2_pins)
    return ([f"      RECT 0.000 0.000 {width:.3f} {floor:.3f} ;"]
            + _drawn_less_pins(gds_cell, "Metal2", m2_pins, clip=(0, floor, width, 1e4)))


def supply_only_verilog(name: str, nets, what: str) -> str:
    """Behavioural model of a cell with supply pins only (no logic): `what` says what the
    cell is, e.g. 'power-rail ESD clamp'."""
    ports = ", ".join(nets)
    body = "\n".join(f"    inout {n};" for n in nets)
    return (f"// {name}: {what}. Behavioural model: supply pins only, no logic.\n"
            f"`timescale 1ns/1ps\nmodule {name} ({ports});\n{body}\nendmodule\n")


def _obs_drawn(gds_cell, layer_pins, layer) -> list[str]:
    """Obstruction on `layer`: every drawn shape of it less the pin shapes on it (ring buses,
    core-edge pins), as rectangles."""
    return _drawn_less_pins(gds_cell, layer, layer_pins)


def _drawn_less_pins(gds_cell, layer, pins, clip=None) -> list[str]:
    """RECT lines of the drawn shapes on `layer` (within `clip` = (x0, y0, x1, y1) um, if given)
    less the `pins` rectangles, merged and cut into rectangles, in (left, bottom) order."""
    import klayout.db as kdb
    dbu = 0.001
    lay = L(layer)
    drawn = kdb.Region()
    for poly in gds_cell.get_polygons(layer=lay[0], datatype=lay[1]):
        drawn.insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in poly.points]).to_itype(dbu))
    if clip is not None:
        drawn = drawn & kdb.Region(kdb.DBox(*clip).to_itype(dbu))
    pin_reg = kdb.Region()
    for _n, _l, x0, y0, x1, y1 in pins:
        pin_reg.insert(kdb.DBox(x0, y0, x1, y1).to_itype(dbu))
    rest = (drawn - pin_reg).merged()
    return [f"      RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"
            for b in sorted((t.bbox().to_dtype(dbu) for t in rest.decompose_trapezoids_to_region().each()),
                            key=lambda b: (b.left, b.bottom))]
