"""Test structures for the primitives: one top cell per parameter case, each port
brought to a pin, so the kit DRC, LVS and Magic extraction see a complete circuit."""
from __future__ import annotations

from linkpad.draw import cap, mos, res
from linkpad.draw.core import Box, Cell
from linkpad.draw.ring import ring_slice
from linkpad.draw.via import stack
from linkpad.rules import rule

KINDS = ("mos", "cmim", "res", "guard", "ring")


def build(case: dict) -> Cell:
    kind = case["kind"]
    top = Cell(case["id"])
    if kind == "mos":
        spec = mos.MosSpec(case["type"], bool(case.get("hv", False)), case["w"], case["l"],
                           int(case.get("nf", 1)), taps="left")
        top.place(mos.mos(spec))
        for n in "GSDB":
            p = top.p(n)
            top.pin(p.layer, n, p.box)
    elif kind == "cmim":
        # nx devices in a row; Metal5 and TopMetal1 straps join the plates
        nx = int(case.get("nx", 1))
        w, l = case["w"], case["l"]
        pitch = w + 2 * rule("MIM.c") + rule("Mn.b")
        tops, bots = [], []
        for i in range(nx):
            t, b = cap.cmim(top, i * pitch, 0, w, l)
            tops.append(t)
            bots.append(b)
        if nx > 1:
            top.box("Metal5", Box(bots[0].x0, bots[0].y0, bots[-1].x1, bots[-1].y1))
            top.box("TopMetal1", Box(tops[0].x0, tops[0].y0, tops[-1].x1, tops[-1].y1))
        top.pin("TopMetal1", "PLUS", tops[0])
        top.pin("Metal5", "MINUS", bots[0])
    elif kind == "res":
        a, b = res.resistor(top, case["type"], 0, 0, case["w"], case["l"], int(case.get("n", 1)))
        if case.get("stack"):      # bring both ends up to TopMetal2 through every via
            s = max(rule("TM2.a"), 2.0)
            pads = []
            for i, hb in enumerate((a, b)):
                left = hb.cx < case["l"] / 2          # pad on the side its head is on
                x0 = hb.x0 - 4 - s if left else hb.x1 + 4
                bx = Box(x0, hb.cy - s / 2, x0 + s, hb.cy + s / 2)
                stack(top, bx, "Metal1", "TopMetal2")
                xa, xb = (bx.x1 - 0.5, hb.x1) if left else (hb.x0, bx.x0 + 0.5)
                top.rect("Metal1", xa, hb.y0, xb, hb.y1)
                pads.append(bx)
            top.pin("TopMetal2", "A", pads[0])
            top.pin("TopMetal2", "B", pads[1])
        else:
            top.pin("Metal1", "A", a)
            top.pin("Metal1", "B", b)
    elif kind == "guard":
        from linkpad.draw.tap import guard_ring
        sides = guard_ring(top, case["type"], Box(0, 0, case["w"], case["l"]), case["width"],
                           hv=bool(case.get("hv", False)))
        top.pin("Metal1", "G", sides[0])
    elif kind == "ring":
        ring_slice(top, int(case["sites"]))
    else:
        raise ValueError(f"case {case['id']}: kind {kind!r} not in {KINDS}")
    return top
