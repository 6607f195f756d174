"""linkpad_lvds_tx floorplan: the LVDS driver pair on two pad pitches (160 um) of the ring.

The devices and their sizes come from the hand CDL (cells/linkpad_lvds_tx/linkpad_lvds_tx.cdl,
the schematic of record): W, L and the finger count ng of every MOS, w and l of every rppd
segment.  The layout is checked against that same CDL by the kit LVS, so a drawing that
does not follow it fails.  Rows (bottom to top, ROWS below) are wired by draw/block.py:
Metal1 tracks, Metal2 jumpers and a Metal2 net-spine channel at the left.

x, left to right:  iovss spine | PADP riser | vss spine | vdd spine | channel | device rows |
                   A, EN, IBIAS risers | PADN riser | iovdd spine.
The supply spines climb into the ring buses of their net (draw/ring.drop); each pad leaves
for linkpad_bondpad (over the kit pad pin's span, x 5..75 and 85..155, at y = 0) on Metal2
exit fingers that run Pad.fR into the cell wherever the band is free (draw/ring.
pad_exit_fingers), joined by a Metal1 collector under them with the pad's riser and diode
stripes; A, EN, IBIAS leave at the top edge on Metal2.
"""
from __future__ import annotations

import re
from pathlib import Path

from linkpad import netlist
from linkpad.draw import block, diode, mos, res
from linkpad.draw.core import Box, Cell, snap, snap_up
from linkpad.draw.ring import EDGE, drop, pad_exit_fingers, pair_port, ring_slice
from linkpad.draw.via import cut_array
from linkpad.pdk import frame
from linkpad.rules import rule

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / "linkpad_lvds_tx" / "linkpad_lvds_tx.cdl"
NAME = "linkpad_lvds_tx"
PADS = 2                       # pads in the cell: PADP (left pitch), PADN (right pitch)

# device rows, bottom to top (names of CDL devices); nmos and pmos rows alternate (lv devices
# share the upper hv rows: their wells and ThickGateOx keep the row gap apart)
ROWS = [
    ["MN1", "MND", "MNGD", "MTN", "MN2"],          # PADP side left, PADN side right (risers)
    ["MP1", "MTPA", "MTPB", "MP2"],
    ["MGPP_N", "MGPN_N", "MGNP_N", "MGNN_N", "MNDP_N1", "MNDP_N2", "MNDN_N1", "MNDN_N2",
     "MIA_N", "MIE_N", "MGP_N", "MGN_N"],
    ["MGPP_P", "MGPN_P", "MGNP_P", "MGNN_P", "MNDP_P1", "MNDP_P2", "MNDN_P1", "MNDN_P2",
     "MIA_P", "MIE_P", "MGP_P", "MGN_P"],
    ["RLP", "MLP", "MLS", "MLN", "RLN", "MX1P_N", "MX1N_N", "MLA_N1", "MLA_N2", "MX2P_N", "MX2N_N",
     "MB1P_N", "MB1N_N"],
    ["MX1P_P", "MX1N_P", "MLH", "MLA_P1", "MLA_P2", "MX2P_P", "MX2N_P", "MB1P_P", "MB1N_P"],
    ["MEP1", "MEP2", "MEB1_P", "MEB2_P", "MPB", "MPBU", "MOL1", "MOL2", "MOM", "MOPU"],
    ["MEL1", "MEL2", "MEB1_N", "MEB2_N", "MB0", "MBS", "MBD", "MBP", "MO1", "MO2", "MOT1", "MOT2",
     "MDS"],
    ["RS1A", "RS1B", "RS2A", "RS2B", "RDG"],
    ["RD1A", "RD1B", "RD2"],
]
# supply each device's body tie lands on: hv -> iovdd/iovss, lv -> vdd/vss
ESD_EDGE = snap_up(rule("NW.b1") + 0.62)   # the diodes' NWell from the cell edge: NW.b1 to the
                             # kit pads' edge NWell, which overhangs their boundary by <= 0.62
SPINE_W = 2.5                # supply spine width (Metal2, >> Mn.a); carries the driver's ~4 mA
RISER_W = 2.0                # pad riser width (Metal2, >> Mn.a)
PIN_W = 0.6                  # A / EN / IBIAS riser width (Metal2, > Mn.a)
M2_SP = rule("Mn.f")         # space next to the wide Metal2 spines (Mn.f)
ROW_Y0 = 4.0                 # first track: 1 um above the pad pins (y 0..3; Mn.f 0.6 to them)
TOP_KEEP = 1.0               # devices stay this far below the top edge (pin stubs; > Mn.b)
PIN_H = 1.0                  # height of the core-side pin shapes at the top edge (> Mn.a)
GLEAD = 0.8                  # gate Metal1 lead for the track jumper: V1_LANDING + M1.b, on grid
P_ROW_EXTRA = 0.6            # a PMOS row's gap beyond NW.b1: NWell to the neighbours' Activ (NW.d1)
N_ROW_GAP = 1.0              # between NMOS rows: Act.b with ThickGateOx TGO.b and the ties' pSD.c1
STRIPE_OVERLAP = 1.0         # Metal2 overlap joining riser stripes (> Mn.a, lands a Via1 array)
WIDE_NETS = ("PADP", "PADN", "TT", "TB", "iovdd", "iovss")   # the 3.5 mA paths (rows 0, 1)
SHIFTER_ROW = 4              # ROWS index of the level shifter pair and its tail switch
SHIFTER_WIDE = ("ls", "iovss")   # its ~1 mA path: wide too (the 1.2 V gate drive leaves
                                 # little Vgs to lose in wiring)
WIDE_W = 1.2                 # their track width (Metal1, M1.e spacing holds at TRACK_SP)
PINS_OF_CELL = ("A", "EN", "IBIAS", "PADP", "PADN")
NAME_NETS = False
TRACK_END = 0.5              # a track runs this far past its last jumper (V1.c1 end cap + margin)
ESD_Y = (4.0, 45.0)          # ESD rows placed against the LEF ring buses: the lower rails
                             # sit under the iovss buses, the upper rails reach the iovdd bus
                             # (y >= 66) and its collector ring the iovss bus (y <= 60)
BAR_H = 2.8                  # Metal3 bar, PADP diodes to its exit fingers (BAR_Y0 .. bus - Mn.f)
BAR_Y0 = 3.6                 # Metal3 bar bottom: clear of the bond pad's Metal3 (ends at y 0) by > Mn.f
PORT_LAND = 5.0              # Via2 array room (Vn.a, Vn.b1, Vn.c1): a pair-port line's run over its
                             # pad's first exit finger, as the receiver's PORT_LAND
COLLECT = (M2_SP, ROW_Y0 - M2_SP)   # Metal1 collector under the exit fingers: Mn.f-class margin
                             # from the die edge and from the first tracks (ROW_Y0)


def devices(cdl=CDL) -> dict:
    """{name: (kind, nodes, model, params)} of the cell's subcircuit in the CDL."""
    subs = netlist.parse(Path(cdl).read_text(), str(cdl))
    s = subs[NAME]
    return {name: (kind, nodes, model, p) for kind, name, nodes, model, p in s.lines}


def _um(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(u?)", v)
    if not m:
        raise ValueError(f"size {v!r}: expected a number in um (e.g. 2u)")
    return float(m.group(1))


def _dev_cell(name: str, d, prefix: str) -> block.Dev:
    kind, nodes, model, p = d
    if kind == "M":
        dr, g, s, b = nodes
        hv = "_hv_" in model
        nmos = model.endswith("nmos")
        W, L = _um(p["w"]), _um(p["l"])
        nf = int(p.get("ng", "1"))
        w = snap(W / nf)
        if abs(w * nf - W) > 1e-6:
            raise ValueError(f"{name}: W={W} is not {nf} fingers on the grid")
        spec = mos.MosSpec("nmos" if nmos else "pmos", hv, w, L, nf, taps="left", glead=GLEAD)
        cell = mos.mos(spec, f"{prefix}_{name}")
        tie = ("iovss" if hv else "vss") if nmos else ("iovdd" if hv else "vdd")
        return block.Dev(name, cell, {"D": dr, "G": g, "S": s, "B": tie})
    if kind == "R":
        a, b_, _ = nodes
        cell = Cell(f"{prefix}_{name}")
        res.resistor(cell, model, 0, 0, _um(p["w"]), _um(p["l"]), 1, head_w=block.JW)
        return block.Dev(name, cell, {"A": a, "B": b_})
    raise ValueError(f"{name}: device kind {kind} is not drawn by linkpad/lvds_tx.py")


def build(name: str = NAME, cdl=CDL, rows=ROWS) -> Cell:
    f = frame()
    top = Cell(name)
    sites = int(round(PADS * f.pad_pitch / f.site_w))
    width = ring_slice(top, sites, f)
    devs = devices(cdl)
    drawn = [n for r in rows for n in r]
    missing = [n for n, d in devs.items() if d[0] in "MR" and n not in drawn]
    if missing:
        raise ValueError(f"{cdl}: device(s) {missing} have no row in linkpad/lvds_tx.py ROWS")

    # ---- x plan: every spine and riser at the left but the PADN riser, which sits left of
    # the ESD diodes at the right edge
    x = EDGE
    iovss_x = (x, x + SPINE_W); x += SPINE_W + M2_SP
    x = max(x, f.pad_pin[0].x0 + M2_SP)
    padp_x = (x, x + RISER_W); x += RISER_W + M2_SP
    vss_x = (x, x + SPINE_W); x += SPINE_W + M2_SP
    vdd_x = (x, x + SPINE_W); x += SPINE_W + M2_SP
    iovdd_x = (x, x + SPINE_W); x += SPINE_W + M2_SP
    pin_x = {}
    for n in ("A", "EN", "IBIAS"):
        pin_x[n] = (snap(x), snap(x + PIN_W)); x += PIN_W + M2_SP
    chan_x0 = snap_up(x)
    uw, uh = diode.unit_size()
    esd_x = snap(width - ESD_EDGE - rule("NW.e") - (diode.pitch() + uw))     # two columns
    padn_x = (snap(esd_x - rule("NW.e") - M2_SP - RISER_W), snap(esd_x - rule("NW.e") - M2_SP))
    esd_y1 = ESD_Y[1] + uh + rule("NW.e")

    def dev_x1(y):
        """Devices stay left of the PADN riser and the ESD rows; above them, of the edge."""
        return padn_x[0] - M2_SP if y < esd_y1 + M2_SP else width - EDGE - M2_SP
    if padn_x[0] < f.pad_pitch + f.pad_pin[0].x0:
        raise ValueError("PADN riser falls outside the PADN pin")

    # ---- rows
    brows = [[_dev_cell(n, devs[n], name) for n in r] for r in rows]
    nets = set()
    for r in brows:
        for d in r:
            nets |= set(d.nets.values())
    power = {"iovdd", "iovss", "vdd", "vss"}
    chan = sorted(nets - power)
    # NWells of separate pmos keep NW.b1 apart; nmos rows pack tighter
    gaps = [rule("NW.b1") + P_ROW_EXTRA if any(_has(d.cell, "NWell") for d in r) else N_ROW_GAP for r in brows]
    esd_top = ESD_Y[0] + uh

    def reach(net, t):
        """Tracks that must run right: iovdd to the lower ESD row's collector ring, PADN
        to its riser (both only beside the lower ESD row)."""
        if t.y1 < esd_top:
            if net == "iovdd":
                return esd_x + diode.COLL_W
            if net == "PADN":
                return padn_x[1]
        return EDGE

    def widths(net, ri):
        if ri < 2 and net in WIDE_NETS or ri == SHIFTER_ROW and net in SHIFTER_WIDE:
            return WIDE_W
        return block.JW

    blk = block.device_rows(top, brows, EDGE, width - EDGE, ROW_Y0, chan_x0, chan, dev_x1, gaps,
                            widths=widths, trim=_trim(reach, power | set(PINS_OF_CELL) - {"PADN"}))
    if blk.y1 > f.height - TOP_KEEP - PIN_H:
        raise ValueError(f"rows reach y={blk.y1:.2f}, above {f.height - TOP_KEEP - PIN_H}")

    # ---- internal nets named by a Metal1 text on one of their tracks (the CDL's names), so
    # the extracted netlist can be probed (LVS takes them as name hints only)
    for n in chan:
        if n in PINS_OF_CELL or not NAME_NETS:
            continue
        t = blk.tracks[n][0]
        top.label("Metal1.text", n, snap(t.x1 - block.JW), snap(t.cy))

    # ---- supply spines: Metal2 over their tracks, down/up into the ring buses
    spines = {"iovss": iovss_x, "iovdd": iovdd_x, "vss": vss_x, "vdd": vdd_x}
    for n, (x0, x1) in spines.items():
        ts = blk.tracks.get(n, [])
        for t in ts:
            cut_array(top, "Via1", Box(x0, t.y0, x1, t.y1), rule("Mn.c1"))
        buses = f.buses_of(n, "Metal3")
        ys = [t.y0 for t in ts] + [b.y0 for b in buses]
        ye = [t.y1 for t in ts] + [b.y1 for b in buses]
        top.rect("Metal2", x0, max(min(ys), ROW_Y0 - STRIPE_OVERLAP), x1, max(ye))
        drop(top, n, x0, x1, f=f)

    # ---- pad risers (Metal2 from the die edge up to the pad's tracks); the exit fingers
    # that meet linkpad_bondpad are drawn last, in the band the rest leaves free
    pads = {"PADP": (padp_x, 0), "PADN": (padn_x, 1)}
    pp = f.pad_pin[0]
    own = {}
    for n, ((x0, x1), k) in pads.items():
        ts = [t for t in blk.tracks[n] if t.y1 < esd_top]  # the channel spine joins the rest
        for t in ts:
            cut_array(top, "Via1", Box(x0, t.y0, x1, t.y1), rule("Mn.c1"))
        own[n] = [top.rect("Metal2", x0, pp.y0, x1, max(t.y1 for t in ts))]

    # ---- ESD: a diodevss_2kv row (PADN, PADP units) under the iovss bus and a
    # diodevdd_2kv row above it; each pad's two emitter stripes are joined in Metal2
    lo = diode.diode_array(top, "vss", esd_x, ESD_Y[0], 2)
    hi = diode.diode_array(top, "vdd", esd_x, ESD_Y[1], 2)
    if lo.outline.y1 + rule("Act.b") > hi.outline.y0:
        raise ValueError("ESD rows overlap")
    iovss_m3 = [bb for bb in f.buses_of("iovss", "Metal3")]
    iovdd_m3 = [bb for bb in f.buses_of("iovdd", "Metal3")]
    enc = rule("Vn.c1")
    for r in lo.rail:                       # lower rails (iovss) into the iovss bus
        for bb in iovss_m3:
            ov = Box(r.x0, max(r.y0, bb.y0), r.x1, min(r.y1, bb.y1))
            if ov.h > 2 * enc + rule("Vn.a"):
                cut_array(top, "Via2", ov)
    for r in hi.rail:                       # upper rails (iovdd) into the iovdd bus
        for bb in iovdd_m3:
            ov = Box(r.x0, max(r.y0, bb.y0), r.x1, min(r.y1, bb.y1))
            if ov.h > 2 * enc + rule("Vn.a"):
                cut_array(top, "Via2", ov)
    for u in hi.tie:                        # upper collector rings (iovss): both long sides
        for sx in (u.x0, u.x1 - diode.COLL_W):
            for bb in iovss_m3:
                ov = Box(sx, max(u.y0 + diode.COLL_W, bb.y0), sx + diode.COLL_W,
                         min(u.y1 - diode.COLL_W, bb.y1))
                if ov.h > 2 * enc + rule("Vn.a"):
                    top.box("Metal2", ov)
                    cut_array(top, "Via1", ov)
                    cut_array(top, "Via2", ov)
    for k, n in enumerate(("PADN", "PADP")):
        ls, us = lo.pad[k], hi.pad[k]
        top.rect("Metal2", ls.x0, ls.y1 - STRIPE_OVERLAP, ls.x1, us.y0 + STRIPE_OVERLAP)        # upper stripe to lower
        if n == "PADN":                      # straight down to the die edge: an exit of PADN
            own[n].append(top.rect("Metal2", ls.x0, pp.y0, ls.x1, ls.y0 + STRIPE_OVERLAP))
        else:                                # down to the Metal3 bar (joined to PADP's fingers below)
            padp_stripe = top.rect("Metal2", ls.x0, BAR_Y0, ls.x1, ls.y0 + STRIPE_OVERLAP)
    # ---- exits into linkpad_bondpad, and the PADP bar from its diodes to its nearest finger
    fingers = {n: pad_exit_fingers(top, n, pp.x0 + k * f.pad_pitch, pp.x1 + k * f.pad_pitch,
                                   COLLECT, own[n]) for n, (_, k) in pads.items()}
    near = max(fingers["PADP"], key=lambda b: b.x1)
    bar = Box(near.x0, BAR_Y0, padp_stripe.x1, BAR_Y0 + BAR_H)
    top.box("Metal3", bar)
    for b in (near, padp_stripe):
        cut_array(top, "Via2", Box(b.x0, bar.y0, b.x1, bar.y1))
    # ---- the pair port at the left edge (draw/ring.pair_port), as the receiver's: where
    # linkpad_lvds_tap abuts to take the pad pair to the core side.  Each line runs from the
    # edge over its pad's first exit finger (Via2 arrays onto every finger it crosses of its
    # own net); PADN's passes over PADP's fingers (no via there).  PADP's line lies in the
    # band of the PADP bar (Metal3, same net) and stops short of it.
    for n in ("PADP", "PADN"):
        first = min(fingers[n], key=lambda b: b.x0)
        line = pair_port(top, n, 0.0, first.x0 + PORT_LAND, f)
        if n == "PADP" and line.x1 > bar.x0 - rule("Mn.f"):
            raise ValueError(f"PADP pair-port line ends at x {line.x1}, into the PADP bar's space (x {bar.x0})")
        for fb in fingers[n]:
            ov = Box(max(fb.x0, line.x0), line.y0, min(fb.x1, line.x1), line.y1)
            if ov.w > 0:
                cut_array(top, "Via2", ov)
    top.esd = (lo, hi)

    # ---- core-side pins (top edge, Metal2)
    for n, (x0, x1) in pin_x.items():
        ts = blk.tracks[n]
        for t in ts:
            cut_array(top, "Via1", Box(x0, t.y0, x1, t.y1), rule("Mn.c1"))
        y0 = min(t.y0 for t in ts)
        top.rect("Metal2", x0, y0, x1, f.height)
        top.pin("Metal2", n, Box(x0, f.height - PIN_H, x1, f.height))

    top.info = {"width_um": width, "height_um": f.height, "rows_top_um": blk.y1,
                "cell_area_um2": round(width * f.height, 1)}
    return top


def _trim(reach, left_nets):
    """The driver's track extent for block.device_rows: tracks only as long as their net needs,
    from x0 (the spines, risers and channel at the left) to the last jumper on the track plus
    TRACK_END, or to reach(net, track) when the net must go further right (a riser, the ESD
    diodes); x1 is the limit no track passes.  A track starts at x0 only for left_nets (their
    spines and risers are at the left); others start at their channel spine (nets with tracks
    in several rows) or their first jumper."""
    left_nets = set(left_nets)

    def trim(n, b, span, spine, x0, x1):
        end = max(x0, span[1]) if span else x0
        xe = min(x1, max(end + TRACK_END, reach(n, b)))
        xs = x0
        if n not in left_nets:
            xs = (min(x1, span[0]) if span else x1) - TRACK_END
            if spine is not None:
                xs = min(xs, spine)
            xs = max(x0, snap(xs))
        return Box(xs, b.y0, snap_up(xe), b.y1)
    return trim


def _has(cell: Cell, layer: str) -> bool:
    try:
        cell.bbox([layer])
        return True
    except ValueError:
        return False
