"""Shorts between a cell's nets that the kit LVS does not compare: it purges nets without
devices on both sides (a ring bus that only passes through a cell), and it pairs nets by
topology, not by name.  The cell LVS (linkpad.verify.connect.run_kit_lvs_and_shorts, what
`python -m linkpad.cli lvs` and tests/test_cells.py run) adds a metal check (no metal net
with two names) and the names of the kit's pairing.  Damaged copies of the built cells, each
of which must fail it:
- every cell with ring buses: a bar on each ring metal between a bus of one net and a bus of
  another, for every pair of its ring nets on that metal (the metal check, in process);
- the cells with devices: a via from a ring bus down to an inner net's Metal2 under it, for a
  bus that carries no device in the cell and one that does (the whole cell LVS);
- the case the check was written for (tests/fixtures/cases/c-bus-short: four cells through
  `python -m linkpad.cli lvs` on a clean clone)."""
import subprocess
from itertools import combinations

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT, built, cached, grouped
from linkpad import cli, families
from linkpad.pdk import L, METALS, RING_LAYERS, RING_NETS
from linkpad.verify.connect import metal_l2n, run_kit_lvs_and_shorts, run_net_shorts

D = BUILD / "t_net_shorts"
KIT = [c for c in cli.cells() if getattr(families.cell_family(c), "LVS", "kit") in ("kit", "kit+nets")]
BAR_W = 0.5        # um, the bar's width (a short needs no DRC-clean bar: the check is LVS's)


def _ring_texts(ly, top):
    """{metal: {net: [(x, y) ...]}} of the ring-net texts on each ring metal."""
    out = {}
    for m in RING_LAYERS:
        for s in top.shapes(ly.layer(*L(m + ".text"))).each():
            if s.is_text() and s.text_string in RING_NETS:
                out.setdefault(m, {}).setdefault(s.text_string, []).append(
                    (s.text.x * ly.dbu, s.text.y * ly.dbu))
    return out


def bar_cases(cell):
    """[(metal, net_a, net_b, [box ...])]: for each ring metal, each pair of ring nets drawn on
    it, a bar from a text of one net's bus to the nearest text of the other's: straight where
    the two texts share a column (the ring slices' label column), else an L (the corner)."""
    ly = kdb.Layout()
    ly.read(built(cell))
    top = ly.cell(cell)
    h = BAR_W / 2
    out = []
    for m, nets in sorted(_ring_texts(ly, top).items()):
        for a, b in combinations(sorted(nets), 2):
            pa, pb = min(((p, q) for p in nets[a] for q in nets[b]),
                         key=lambda pq: (abs(pq[0][0] - pq[1][0]) > 1e-3,
                                         abs(pq[0][0] - pq[1][0]) + abs(pq[0][1] - pq[1][1])))
            boxes = [(pb[0] - h, min(pa[1], pb[1]) - h, pb[0] + h, max(pa[1], pb[1]) + h)]
            if abs(pa[0] - pb[0]) > 1e-3:
                boxes.append((min(pa[0], pb[0]) - h, pa[1] - h, max(pa[0], pb[0]) + h, pa[1] + h))
            out.append((m, a, b, boxes))
    return out


def _with_shapes(cell, tag, shapes):
    """A copy of the built cell with shapes [(layer name, (x0, y0, x1, y1))] added."""
    D.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(built(cell))
    top = ly.cell(cell)
    for lay, box in shapes:
        top.shapes(ly.layer(*L(lay))).insert(kdb.DBox(*box))
    out = D / f"{cell}_{tag}.gds"
    ly.write(str(out))
    return out


BAR_CELLS = [c for c in cli.cells() if c != "linkpad_bondpad"]


@pytest.mark.parametrize("cell", grouped(BAR_CELLS))
def test_metal_check_catches_a_bar_between_two_ring_buses(cell):
    cases = bar_cases(cell)
    nets = {n for m, a, b, *_ in cases for n in (a, b)}
    assert nets == set(RING_NETS), f"{cell}: ring nets with texts {sorted(nets)}"
    assert {m for m, *_ in cases} == set(RING_LAYERS), cases
    assert run_net_shorts(built(cell), cell).match is True
    missed = []
    for m, a, b, boxes in cases:
        r = run_net_shorts(_with_shapes(cell, f"bar_{m}_{a}_{b}", [(m, x) for x in boxes]), cell)
        if r.match or not any({a, b} <= set(k.split("+")) for k in r.labels):
            missed.append((m, a, b, boxes, r.detail))
    assert missed == [], missed


def inner_via(cell, bus_net):
    """A Via2 (0.19 um square) from a Metal3 bus of bus_net down to a Metal2 shape under it
    on a net without a text (an inner net of the cell); None where the cell has none."""
    ly = kdb.Layout()
    ly.read(built(cell))
    top = ly.cell(cell)
    l2n, mets = metal_l2n(ly, top)
    l2n.extract_netlist()
    named, bus = set(), kdb.Region()
    for m, reg in zip(METALS, mets):
        for s in top.shapes(ly.layer(*L(m + ".text"))).each():
            if s.is_text():
                n = l2n.probe_net(reg, s.text.trans.disp.to_p())
                if n is not None:
                    named.add(n.cluster_id)
                    if m == "Metal3" and s.text_string == bus_net:
                        bus += l2n.shapes_of_net(n, reg, True)
    half = int(round(0.095 / ly.dbu))
    for net in l2n.netlist().circuit_by_name(cell).each_net():
        if net.cluster_id in named:
            continue
        for p in (l2n.shapes_of_net(net, mets[1], True) & bus).merged().each():
            bb = p.bbox()
            if bb.width() >= 4 * half and bb.height() >= 4 * half:
                c = bb.center()
                return tuple(v * ly.dbu for v in (c.x - half, c.y - half, c.x + half, c.y + half))
    return None


# (cell, ring net): buses that carry no device in the cell (the clamp_cc_lv's iovdd and iovss)
# and buses that carry devices; each over an inner Metal2 net of the built cell (inner_via).
# inner_via sees metal only: a Metal2 piece joined to the bus through a diffusion is the bus's
# own net in LVS (linkpad_lvds_tx's first Metal2 piece under iovdd is one: a via there is no
# short, and LVS rightly matched it), so each pair here was chosen as a real inner net.
INNER = [("linkpad_clamp_cc_lv", "iovdd"), ("linkpad_clamp_cc_lv", "iovss"),
         ("linkpad_clamp_cc_hv", "iovdd"), ("linkpad_lvds_rx", "iovss"),
         ("linkpad_lvds_tx", "iovss"), ("linkpad_lvds_tx", "vss")]


@pytest.mark.parametrize("cell,net", [pytest.param(c, n, id=f"{c}-{n}", marks=pytest.mark.xdist_group(c))
                                      for c, n in INNER])
def test_lvs_catches_a_via_from_a_bus_to_an_inner_net(cell, net):
    box = inner_via(cell, net)
    assert box is not None, f"{cell}: no inner Metal2 net under a Metal3 {net} bus"
    g = _with_shapes(cell, f"inner_{net}", [("Via2", box)])
    r = cached(f"net_shorts_inner_{cell}_{net}", lambda: run_kit_lvs_and_shorts(
        g, ROOT / "cells" / cell / f"{cell}.cdl", D / f"lvs_{cell}_{net}", cell).__dict__)
    assert r["match"] is False, r["detail"]


def test_name_pairing_catches_a_bus_paired_with_an_inner_net():
    """The kit LVS alone matches the iovdd bus of linkpad_clamp_cc_lv joined to an inner net
    (why the name pairing exists): the name check is what fails it."""
    from linkpad.verify.lvs import pin_name_problems, run_lvs
    cell = "linkpad_clamp_cc_lv"
    g = _with_shapes(cell, "inner_kit_only", [("Via2", inner_via(cell, "iovdd"))])
    r = run_lvs(g, ROOT / "cells" / cell / f"{cell}.cdl", D / "lvs_kit_only")
    assert r.match is True
    assert pin_name_problems(r.run_dir, cell)


def test_name_pairing_refused_on_a_missing_or_garbled_lvsdb(tmp_path):
    from linkpad.verify.lvs import pin_name_problems
    with pytest.raises(RuntimeError):
        pin_name_problems(tmp_path, "x")
    (tmp_path / "x.lvsdb").write_text("garbled\n")
    with pytest.raises(Exception):
        pin_name_problems(tmp_path, "x")


def test_metal_check_refused_on_a_cell_without_metal(tmp_path):
    ly = kdb.Layout()
    ly.create_cell("empty")
    ly.write(str(tmp_path / "empty.gds"))
    assert run_net_shorts(tmp_path / "empty.gds", "empty").match is False


def test_case_c_bus_short_catches_four_bars():
    """tests/fixtures/cases/c-bus-short/run.sh: four cells with a Metal3 bar between two ring
    buses, each through `python -m linkpad.cli lvs` on a clone of the committed tree."""
    r = subprocess.run(["bash", str(ROOT / "tests" / "fixtures" / "cases" / "c-bus-short" / "run.sh")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
