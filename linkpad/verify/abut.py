"""Abutment arrays: a linkpad cell between the kit's sg13g2_io cells, in both orders and
mirrored, for the kit DRC to prove that nothing breaks where they meet."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from linkpad.pdk import IO_GDS, frame, kit_path
from linkpad.verify.connect import metal_l2n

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


def build_merged(entries, out_gds, top="ABUT_ALL") -> dict:
    """Every arrangement of every entry in ONE layout, so one kit DRC run checks them all.

    entries: [(tag, cell, cell_gds, power_pad, gap)]; gap > 0 makes a damaged entry.
    Returns {tag: (y0, y1)}: the band of rows that entry occupies, to attribute markers
    (rows are GAP_Y apart, which no rule reaches across).  Sub-cells of different linkpad
    cells that share a name are kept apart (renamed on load), never merged."""
    ly = kdb.Layout()
    ly.read(str(kit_path(IO_GDS)))
    opt = kdb.LoadLayoutOptions()
    opt.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.RenameCell
    f = frame()
    topc = ly.create_cell(top)
    bands = {}
    row = 0
    loaded = {}
    for tag, cell, cell_gds, power_pad, gap in entries:
        if cell_gds not in loaded:
            before = {c.cell_index() for c in ly.each_cell()}
            ly.read(str(cell_gds), opt)
            new = [c for c in ly.each_cell() if c.cell_index() not in before]
            tops = [c for c in new if c.name.startswith(cell) and c.is_top()]
            if len(tops) != 1:
                raise KeyError(f"{cell_gds}: expected one top cell named {cell}*, found "
                               f"{[c.name for c in tops]}")
            loaded[cell_gds] = tops[0]
        cc = loaded[cell_gds]
        y_start = row * (f.height + GAP_Y)
        for _t, seq, mirror in arrangements(cell, power_pad):
            x = 0.0
            y = row * (f.height + GAP_Y)
            for name in seq:
                c = cc if name == cell else ly.cell(name)
                if c is None:
                    raise KeyError(f"cell {name} not found in the kit's sg13g2_io")
                w = c.bbox_per_layer(ly.layer(189, 4)).width() * ly.dbu
                t = kdb.DCplxTrans(1, 180, True, x + w, y) if mirror else kdb.DCplxTrans(1, 0, False, x, y)
                topc.insert(kdb.DCellInstArray(c.cell_index(), t))
                x += w + gap
            row += 1
        bands[tag] = (y_start - GAP_Y / 2, row * (f.height + GAP_Y) - GAP_Y / 2)
    ly.write(str(out_gds))
    return bands


def markers_by_band(markers, bands) -> dict:
    """{tag: Counter(rule)} for markers (rule, box) of a DRC run over build_merged's layout;
    a marker outside every band is filed under '(none)'."""
    import collections
    out = {t: collections.Counter() for t in bands}
    out["(none)"] = collections.Counter()
    for rule, (x0, y0, x1, y1) in markers:
        hit = [t for t, (b0, b1) in bands.items() if y1 >= b0 and y0 <= b1]
        for t in hit or ["(none)"]:
            out[t][rule] += 1
    return out


# ---------------------------------------------------------------- tie strips
TIE_FILLER = "sg13g2_Filler1000"    # the kit filler of the tie check: it carries every tie strip


def filler_row(cell_gds, cell: str, out_gds, damage=None, left: bool = True) -> str:
    """`TIE_FILLER | cell | TIE_FILLER`, abutting: with no kit pad in the row, each filler's
    Metal1 tie strips can reach their ring bus only through the cell's edge ties.  damage(ly,
    cell) may alter the loaded cell first (a damaged copy for the check).  left=False: no
    filler on the left (the ring corner, whose left edge is the die's)."""
    ly = kdb.Layout()
    ly.read(str(kit_path(IO_GDS)))
    opt = kdb.LoadLayoutOptions()
    opt.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.RenameCell
    ly.read(str(cell_gds), opt)
    c = ly.cell(cell)
    if damage:
        damage(ly, c)
    top = ly.create_cell(f"TIES_{cell}")
    bl = ly.layer(189, 4)
    x = 0.0
    for name in ((TIE_FILLER, cell, TIE_FILLER) if left else (cell, TIE_FILLER)):
        k = ly.cell(name)
        top.insert(kdb.DCellInstArray(k.cell_index(), kdb.DCplxTrans(1, 0, False, x, 0)))
        x += k.bbox_per_layer(bl).width() * ly.dbu
    ly.write(str(out_gds))
    return top.name


def untied_strips(gds, topcell: str) -> list[str]:
    """Every labelled Metal1 tie strip of a kit filler in the row (pdk.tie_strips' texts) that
    is on no Metal3 ring bus of its net (the LEF frame's buses, probed inside the same
    filler): ['<filler inst x>:<net>@<y>', ...]; empty when all are tied.
    Connectivity by KLayout's LayoutToNetlist over Metal1..Metal3 and Via1..Via2."""
    from linkpad.pdk import METALS, L, RING_NETS
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    insts = [(i.cell.name, i.dcplx_trans, i.cell.dbbox().center().x) for i in top.each_inst()]
    texts = [(n, t, xc, [(s.text_string, s.text_pos) for s in ly.cell(n).shapes(ly.layer(*L("Metal1.text"))).each()
                         if s.is_text()]) for n, t, xc in insts if n == TIE_FILLER]
    top.flatten(True)             # one circuit: probed nets compare by identity
    l2n, mets = metal_l2n(ly, top, 3)
    l2n.extract_netlist()
    f = frame()
    out, seen = [], 0
    for _, t, xc, labels in texts:
        for net, pos in labels:
            if net not in RING_NETS:
                continue
            seen += 1
            strip = l2n.probe_net(mets[0], t * kdb.DPoint(pos.x * ly.dbu, pos.y * ly.dbu))
            rings = [l2n.probe_net(mets[2], t * kdb.DPoint(xc, (b.y0 + b.y1) / 2))
                     for b in f.buses_of(net, METALS[2])]
            if strip is None or strip.cluster_id not in {r.cluster_id for r in rings if r is not None}:
                out.append(f"x={t.disp.x:.1f}:{net}@{pos.y * ly.dbu:.2f}")
    if seen == 0:
        raise ValueError(f"{gds}: no labelled tie strip of {TIE_FILLER} in {topcell}")
    return out


# ---------------------------------------------------------------- pair port
def pair_row(left_gds, left: str, right_gds, right: str, out_gds, gap: float = 0.0) -> str:
    """`left | right`, abutting (gap > 0: a damaged copy), in one layout: PAIR_<right>."""
    ly = kdb.Layout()
    opt = kdb.LoadLayoutOptions()
    opt.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.RenameCell
    ly.read(str(left_gds))
    ly.read(str(right_gds), opt)
    top = ly.create_cell(f"PAIR_{right}")
    bl = ly.layer(189, 4)
    lc = ly.cell(left)
    w = lc.bbox_per_layer(bl).width() * ly.dbu
    top.insert(kdb.DCellInstArray(lc.cell_index(), kdb.DCplxTrans(1, 0, False, 0, 0)))
    top.insert(kdb.DCellInstArray(ly.cell(right).cell_index(), kdb.DCplxTrans(1, 0, False, w + gap, 0)))
    ly.write(str(out_gds))
    return top.name


def pair_nets(gds, topcell: str, nets=("PADP", "PADN")) -> dict:
    """{net: number of separate nets its pin texts land on} over Metal1..Metal5 and their vias
    (KLayout LayoutToNetlist): 1 each when the pair port joins the two cells, 2 when it does
    not; plus 'shorted': True if two of the nets are one.  Metal1 counts: the driver's pad
    exit fingers (Metal2, each with its pin text) are joined by a Metal1 collector."""
    from linkpad.pdk import METALS, L
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    top.flatten(True)             # one circuit: probed nets compare by identity
    l2n, regs = metal_l2n(ly, top, 5)
    mets = dict(zip(METALS, regs))
    l2n.extract_netlist()
    found = {n: set() for n in nets}
    for m, reg in mets.items():
        it = kdb.RecursiveShapeIterator(ly, top, ly.layer(*L(m + ".text")))
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string in found:
                pos = sh.text_pos                    # a vector: make it a point to move it
                net = l2n.probe_net(reg, it.trans() * kdb.Point(pos.x, pos.y))
                if net is not None:
                    found[sh.text_string].add(net.cluster_id)
            it.next()
    out = {n: len(v) for n, v in found.items()}
    out["shorted"] = any(found[a] & found[b] for a in nets for b in nets if a < b)
    return out
