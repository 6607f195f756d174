"""Connectivity sign-off for a device-less cell (linkpad_bondpad): the kit LVS extracts no
circuit from a layout without devices, so its comparison cannot pass or fail on the
wiring.  This check proves what such a cell's schematic says instead: every metal shape
is on ONE net, joined through the drawn vias (the via stack of the kit LVS deck:
Metal1-Via1-Metal2 ... TopMetal1-TopVia2-TopMetal2), and every net text on a metal
(`<metal>.text`, the labels the kit LVS names nets from) lies on that net and names the
same net.

KLayout's LayoutToNetlist does the extraction (in process, no deck).  The result has
`match` and `seconds` like linkpad.verify.lvs.LvsResult, so the CLI and the tests can
take it in the place of the kit LVS for a family that declares LVS = "connectivity"."""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from linkpad.pdk import METALS, VIAS, L


@dataclass
class ConnectResult:
    match: bool                 # one net over every metal, all texts on it with one name
    seconds: float
    nets: int                   # nets with a metal shape
    metals: list                # metal layers holding shapes
    labels: dict = field(default_factory=dict)    # text -> number of nets it lands on
    detail: str = ""


def _text_layer(name: str):
    try:
        return L(name + ".text")
    except KeyError:
        return None


def metal_l2n(ly, top, metals: int = len(METALS)):
    """KLayout LayoutToNetlist of `top` over the first `metals` of Metal1..TopMetal2, joined
    through the drawn vias between them: (l2n, [metal region ...]), not yet extracted."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    mets = [l2n.make_polygon_layer(ly.layer(*L(m)), m) for m in METALS[:metals]]
    vias = [l2n.make_polygon_layer(ly.layer(*L(v)), v) for v in VIAS[:metals - 1]]
    for i, v in enumerate(vias):
        l2n.connect(mets[i], v)
        l2n.connect(v, mets[i + 1])
    for reg in mets:
        l2n.connect(reg)
    return l2n, mets


def _read_top(gds, topcell):
    ly = kdb.Layout()
    ly.read(str(Path(gds)))
    top = ly.cell(topcell) if topcell else ly.top_cells()[0]
    if top is None:
        raise KeyError(f"{gds}: no cell {topcell}")
    return ly, top


def run_connectivity(gds, topcell: str | None = None) -> ConnectResult:
    t = time.time()
    ly, top = _read_top(gds, topcell)
    l2n, mets = metal_l2n(ly, top)
    texts = {}
    for m, reg in zip(METALS, mets):
        tl = _text_layer(m)
        if tl is not None:
            texts[m] = l2n.make_text_layer(ly.layer(*tl), m + "_text")
            l2n.connect(reg, texts[m])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    present = [m for m, reg in zip(METALS, mets) if not reg.is_empty()]
    nets = []
    for net in (circ.each_net() if circ else []):
        if any(not l2n.shapes_of_net(net, reg, True).is_empty() for reg in mets):
            nets.append(net)
    # each text: on which of the nets does it land (a text off every metal lands on none)
    labels = {}
    for m in texts:
        it = kdb.RecursiveShapeIterator(ly, top, ly.layer(*_text_layer(m)))
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                pos = sh.text_pos                 # a vector: a point moves with the instance
                n = l2n.probe_net(mets[METALS.index(m)], it.trans() * kdb.Point(pos.x, pos.y))
                labels.setdefault(sh.text_string, set()).update([n.cluster_id] if n is not None else [])
            it.next()
    lab = {s: len(v) for s, v in labels.items()}
    ok = (len(nets) == 1 and bool(present) and all(v == 1 for v in lab.values())
          and len(lab) <= 1)
    detail = (f"{len(nets)} net(s) over {', '.join(present) or 'no metal'}; texts "
              f"{ {s: v for s, v in lab.items()} }")
    return ConnectResult(ok, time.time() - t, len(nets), present, lab, detail)


# ---------------------------------------------------------------- named nets
def run_named_nets(gds, topcell: str | None = None) -> ConnectResult:
    """Connectivity of a cell whose nets carry no device (wires between pins, e.g.
    linkpad_lvds_tap's PADP/PADN): the kit LVS purges device-less nets on both sides, so a
    wire cut in two, or a pin shape off its net, still 'matches'.  Here every metal net
    (Metal1..TopMetal2 through the drawn vias, as above) must carry exactly one net name and
    every signal name must land on exactly one net: a cut net (its texts on two nets), a short
    (two names on one net) and a floating piece (a net with no name) all fail.  A ring net
    (pdk.RING_NETS) is several pieces in a ring slice (each bus a LEF port, joined by abutment
    in the ring): each of its texts must land on a piece that holds one of its ring buses
    (pdk.frame(), probed at the middle of the cell's prBoundary)."""
    t = time.time()
    ly, top = _read_top(gds, topcell)
    l2n, mets = metal_l2n(ly, top)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    nets = [n for n in (circ.each_net() if circ else [])
            if any(not l2n.shapes_of_net(n, reg, True).is_empty() for reg in mets)]
    present = [m for m, reg in zip(METALS, mets) if not reg.is_empty()]
    on = {}                                   # name -> {cluster ids}
    for name, n in _texts_on_metal(ly, top, l2n, mets):
        on.setdefault(name, set()).add(n.cluster_id if n is not None else None)
    # ring nets: the pieces that hold a bus of the net (LEF frame)
    from linkpad.pdk import RING_NETS, frame
    bnd = top.dbbox_per_layer(ly.layer(*L("prBoundary.boundary")))
    xm = bnd.center().x if not bnd.empty() else top.dbbox().center().x
    bus_ids = {}
    for b in frame().buses:
        n = l2n.probe_net(mets[METALS.index(b.layer)], kdb.DPoint(xm, (b.y0 + b.y1) / 2))
        if n is not None:
            bus_ids.setdefault(b.net, set()).add(n.cluster_id)
    off_bus = sorted(s for s, ids in on.items() if s in RING_NETS and not ids <= bus_ids.get(s, set()))
    names_of = {}
    for s, ids in on.items():
        for i in ids:
            names_of.setdefault(i, set()).add(s)
    split = sorted(s for s, ids in on.items() if s not in RING_NETS and (len(ids) != 1 or None in ids))
    shorts = sorted("+".join(sorted(v)) for k, v in names_of.items() if k is not None and len(v) > 1)
    unnamed = [n.cluster_id for n in nets if n.cluster_id not in names_of]
    ok = bool(present) and not split and not shorts and not unnamed and not off_bus
    detail = (f"{len(nets)} net(s); names on more than one net (or off metal): {split or 'none'}; "
              f"ring-net texts off their buses: {off_bus or 'none'}; "
              f"shorts: {shorts or 'none'}; nets without a name: {len(unnamed)}")
    return ConnectResult(ok, time.time() - t, len(nets), present, {s: len(v) for s, v in on.items()}, detail)


def _texts_on_metal(ly, top, l2n, mets):
    """(text, net or None) for every net text on a metal (`<metal>.text`, the labels the kit
    LVS names nets from), probed on that metal's net."""
    for m, reg in zip(METALS, mets):
        tl = _text_layer(m)
        if tl is None:
            continue
        it = kdb.RecursiveShapeIterator(ly, top, ly.layer(*tl))
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                pos = sh.text_pos
                yield sh.text_string, l2n.probe_net(reg, it.trans() * kdb.Point(pos.x, pos.y))
            it.next()


def _names_on_metal(ly, top, l2n, mets) -> dict:
    """{cluster id: {names}}: the net texts on each metal net (case folded); every ring-bus
    piece of every linkpad cell carries one."""
    out = {}
    for name, n in _texts_on_metal(ly, top, l2n, mets):
        if n is not None:
            out.setdefault(n.cluster_id, set()).add(name.lower())
    return out


def run_net_shorts(gds, topcell: str | None = None) -> ConnectResult:
    """Shorts between named nets on metal, for every cell: the kit LVS purges nets that carry
    no device (in linkpad_lvds_term iovdd, vdd and vss touch none), so a metal bar from such a
    ring bus to another bus still 'matches'.  Here the metal nets (Metal1..TopMetal2 through
    the drawn vias) are extracted in process and no net may carry two names (a name: a net
    text on a metal).  match: no net with two names."""
    t = time.time()
    ly, top = _read_top(gds, topcell)
    l2n, mets = metal_l2n(ly, top)
    l2n.extract_netlist()
    names = _names_on_metal(ly, top, l2n, mets)
    shorts = sorted("+".join(sorted(v)) for v in names.values() if len(v) > 1)
    present = [m for m, reg in zip(METALS, mets) if not reg.is_empty()]
    ok = bool(present) and bool(names) and not shorts
    detail = f"{len(names)} named net(s); shorts: {shorts or 'none'}"
    return ConnectResult(ok, time.time() - t, len(names), present,
                         {"+".join(sorted(v)): 1 for v in names.values()}, detail)


def _with_names(r, gds, topcell, extra):
    """The kit LVS result r, joined with the name pairing of its .lvsdb (lvs.pin_name_problems)
    and the metal check `extra` (a ConnectResult): a match only when all three pass."""
    from linkpad.verify.lvs import LvsResult, pin_name_problems
    names = pin_name_problems(r.run_dir, topcell)
    ok = r.match and extra.match and not names
    return LvsResult(ok, r.seconds + extra.seconds, r.run_dir,
                     f"{r.detail}\nnames in the kit's pairing: {'pass' if not names else 'FAIL'}: "
                     f"{names or ''}\nmetal nets: {'pass' if extra.match else 'FAIL'}: {extra.detail}")


def run_kit_lvs_and_shorts(gds, cdl, run_dir, topcell: str | None = None):
    """The LVS of a cell with devices: the kit LVS against the hand CDL, the names of its
    pairing (every pin net pairs with the schematic net of its name) and the metal short
    check above; one LvsResult."""
    from linkpad.verify.lvs import run_lvs
    return _with_names(run_lvs(gds, cdl, run_dir, topcell), gds, topcell, run_net_shorts(gds, topcell))


def run_kit_lvs_and_nets(gds, cdl, run_dir, topcell: str | None = None):
    """The kit LVS against the hand CDL (its devices: e.g. a substrate tie) AND the named-net
    check above (its device-less nets, shorts included) AND the names of the kit's pairing:
    one LvsResult, a match only when all pass."""
    from linkpad.verify.lvs import run_lvs
    return _with_names(run_lvs(gds, cdl, run_dir, topcell), gds, topcell, run_named_nets(gds, topcell))
