"""Is the pad-to-pad LVDS pair routed by the rule (issue 14, docs/routing_rule.md)?

Reads the dump of a routed database that blocks/lvds_demo/routing_rule.tcl's lp_dump_pair
writes (the pair's special-wire boxes on every layer, the shield net's boxes on the rule's
layer around them, the core-edge pins of the two taps) and measures, independently of how the
pair was drawn:

  pair_offrule_boxes  pair boxes off the rule's layer or width, vias on the pair's nets, and
                      pair nets that also carry router wiring (each counts one)
  pair_offrule_um     length of the pair (both nets, sampled along each box's centre line every
                      SAMPLE_UM) that does not have its partner at the rule's space on one side
                      and a shield line at the rule's space on the other, with nothing nearer;
                      the ends of each box, width + space long, are corners and are not sampled
  pair_shorts         (pair box, box of another net) pairs that overlap or touch: any special
                      wiring on the layer near the pair counts, the power grid's included
  shield_near_ties    shield pins of the driver-end tap that a shield line lands on
  shield_far_ties     shield pins of the receiver-end tap that a shield line lands on (the rule
                      ties the shield at the near end only)
  shield_extra_ties   other wires of the shield's net (the power grid's) touching a shield line:
                      ties the rule does not have

Shield lines are the shield net's special wires that name a pair net as the net they shield
(DEF's `+ SHIELD`, odb's dbSWire shield); other wires of that net are the grid's.
  pair_length_um      the longer line's length from tap to tap (its centre line)

figures(...) returns {figure: value}; the demonstrator compares them with
tests/cases/lvds_demo.toml's targets (corner "chip").
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

SAMPLE_UM = 0.5      # sampling step along a box's centre line (coarser than no feature of the rule)
SUPPLY = ("GROUND", "POWER")


@dataclass(eq=False)
class Rect:
    net: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    shields: str = "-"

    def touches(self, o: "Rect") -> bool:
        return min(self.x1, o.x1) >= max(self.x0, o.x0) and min(self.y1, o.y1) >= max(self.y0, o.y0)

    @property
    def horizontal(self) -> bool:
        return self.x1 - self.x0 >= self.y1 - self.y0

    @property
    def width(self) -> int:
        return min(self.x1 - self.x0, self.y1 - self.y0)

    @property
    def length(self) -> int:
        return max(self.x1 - self.x0, self.y1 - self.y0)


@dataclass
class Pin:
    end: str
    net: str
    sig: str
    x0: int
    x1: int
    y: int
    dir: int


def read_dump(path) -> dict:
    """{'dbu', 'pins': [Pin], 'boxes': [Rect], 'routed': [net]} from lp_dump_pair's file."""
    out = {"dbu": None, "pins": [], "boxes": [], "routed": []}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        f = line.split()
        if not f:
            continue
        if f[0] == "DBU":
            out["dbu"] = int(f[1])
        elif f[0] == "PIN":
            out["pins"].append(Pin(f[1], f[2], f[3], int(f[4]), int(f[5]), int(f[6]), int(f[7])))
        elif f[0] == "BOX":
            out["boxes"].append(Rect(f[1], f[2], *map(int, f[3:7]), *(f[7:8] or ["-"])))
        elif f[0] == "ROUTED":
            out["routed"].append(f[1])
        else:
            raise ValueError(f"{path}:{n}: unknown record {f[0]!r}")
    if not out["dbu"]:
        raise ValueError(f"{path}: no DBU line")
    return out


def _gap(a: Rect, b: Rect, side: int, t: int) -> int | None:
    """The space from a's long edge on `side` (+1: the high side) to b, if b faces that edge at
    position t along a's length; else None."""
    if a.horizontal:
        if not (b.x0 <= t <= b.x1):
            return None
        return b.y0 - a.y1 if side > 0 and b.y0 >= a.y1 else (a.y0 - b.y1 if side < 0 and b.y1 <= a.y0 else None)
    if not (b.y0 <= t <= b.y1):
        return None
    return b.x0 - a.x1 if side > 0 and b.x0 >= a.x1 else (a.x0 - b.x1 if side < 0 and b.x1 <= a.x0 else None)


def _nearest(a: Rect, others: list[Rect], side: int, t: int) -> tuple[int, Rect] | None:
    best = None
    for b in others:
        if b is a:
            continue
        g = _gap(a, b, side, t)
        if g is not None and (best is None or g < best[0]):
            best = (g, b)
    return best


def figures(dump: dict, layer: str, width_um: float, space_um: float) -> dict:
    dbu = dump["dbu"]
    w, s = round(width_um * dbu), round(space_um * dbu)
    pins = dump["pins"]
    pair_nets = sorted({p.net for p in pins if p.sig not in SUPPLY})
    shield_nets = sorted({p.net for p in pins if p.sig in SUPPLY})
    if len(pair_nets) != 2:
        raise ValueError(f"the taps' core pins carry {len(pair_nets)} signal nets ({pair_nets}), not a pair")
    pair = [b for b in dump["boxes"] if b.net in pair_nets]
    shield = [b for b in dump["boxes"] if b.net in shield_nets and b.layer == layer and b.shields in pair_nets]
    other = [b for b in dump["boxes"] if b.net not in pair_nets and b.layer == layer and b not in shield]
    off = [b for b in pair if b.layer != layer or b.width != w]
    offrule_boxes = len(off) + len(set(dump["routed"]) & set(pair_nets))
    on = [b for b in pair if b not in off]
    shorts = sum(1 for a in on for b in on + shield + other if b.net != a.net and a.touches(b))
    extra = sum(1 for b in other if b.net in shield_nets and any(b.touches(sl) for sl in shield))
    everything = on + shield + other
    step = max(1, round(SAMPLE_UM * dbu))
    bad = 0
    for a in on:
        partner = [n for n in pair_nets if n != a.net][0]
        lo, hi = (a.x0, a.x1) if a.horizontal else (a.y0, a.y1)
        for t in range(lo + w + s, hi - (w + s) + 1, step):
            sides = [_nearest(a, everything, side, t) for side in (-1, 1)]
            kinds = sorted("pair" if x and x[1].net == partner and x[0] == s else
                           "shield" if x and x[1].net in shield_nets and x[0] == s else "bad" for x in sides)
            if kinds != ["pair", "shield"]:
                bad += step
    ties = {}
    for end in ("near", "far"):
        n = 0
        for p in pins:
            if p.end != end or p.sig not in SUPPLY:
                continue
            if any(b.net == p.net and min(b.x1, p.x1) > max(b.x0, p.x0) and b.y0 <= p.y <= b.y1 for b in shield):
                n += 1
        ties[end] = n
    length = 0
    for n in pair_nets:             # the longer line's centre line: its boxes less their joints
        bs = [b for b in on if b.net == n]
        length = max(length, sum(b.length for b in bs) - max(0, len(bs) - 1) * w)
    return {"pair_offrule_boxes": offrule_boxes, "pair_offrule_um": round(bad / dbu, 1), "pair_shorts": shorts,
            "shield_near_ties": ties["near"], "shield_far_ties": ties["far"], "shield_extra_ties": extra,
            "pair_length_um": round(length / dbu, 1)}
