"""Every registry cell between the kit's sg13g2_io cells (both orders, mirrored), all in ONE
layout checked by ONE kit DRC run; markers are attributed to each cell's band of rows.
The damaged entry (0.1 um left between the cells) sits in the same run and must be caught."""
import pytest

from conftest import BUILD, built, cached
from linkpad import cli, families
from linkpad.verify.abut import build_merged, markers_by_band
from linkpad.verify.drc import lyrdb_markers, run_drc

ALL = cli.cells()
# a family that declares ABUT = "on_pad" (a cover cell with no prBoundary: it sits on a pad,
# not in the row) names in ABUT_CHECKED_BY the test that proves its abutment; only those leave
ON_PAD = {c: families.cell_family(c) for c in ALL if getattr(families.cell_family(c), "ABUT", "row") == "on_pad"}
CELLS = [c for c in ALL if c not in ON_PAD]
DAMAGED = "damaged_gap"


def _power_pad(cell):
    fam = families.cell_family(cell)
    return fam.power_pad(cell, cli.params(cell)) if hasattr(fam, "power_pad") else "sg13g2_IOPadIOVdd"


def merged():
    def run():
        entries = [(c, c, built(c), _power_pad(c), 0.0) for c in CELLS]
        c0 = CELLS[0]
        entries.append((DAMAGED, c0, built(c0), _power_pad(c0), 0.1))
        d = BUILD / "abutment"
        d.mkdir(parents=True, exist_ok=True)
        bands = build_merged(entries, d / "abut_all.gds")
        r = run_drc(d / "abut_all.gds", d / "drc", topcell="ABUT_ALL", mp=2)
        by = markers_by_band(lyrdb_markers(r.run_dir), bands)
        return {"count": r.count, "seconds": r.seconds, "by_band": {k: dict(v) for k, v in by.items()}}
    return cached("abutment_all", run)


@pytest.mark.xdist_group("abutment")
@pytest.mark.parametrize("cell", CELLS)
def test_abutment_with_kit_io_cells(cell):
    assert merged()["by_band"][cell] == {}


@pytest.mark.xdist_group("abutment")
def test_abutment_damaged_gap_is_caught():
    assert sum(merged()["by_band"][DAMAGED].values()) > 0


@pytest.mark.xdist_group("abutment")
def test_abutment_markers_all_attributed():
    """No marker falls outside the bands (else one could hide between them)."""
    r = merged()
    assert r["by_band"]["(none)"] == {}
    assert sum(sum(v.values()) for v in r["by_band"].values()) >= r["count"]


@pytest.mark.parametrize("cell", list(ON_PAD))
def test_abutment_checked_on_pad(cell):
    """A cell left out above names the test that checks it in place, and that test exists."""
    import importlib
    where = getattr(ON_PAD[cell], "ABUT_CHECKED_BY", "")
    mod, _, fn = where.partition("::")
    assert mod.endswith(".py") and fn, where
    assert callable(getattr(importlib.import_module(mod[:-3]), fn, None)), where


# ---------------------------------------------------------------- tie strips
# The kit's IO fillers and corners carry Metal1 tie strips (ptap1 on iovss/vss, NWell ties
# on iovdd) with no via of their own: in a ring of our cells each run of fillers is tied only
# through our cells' edge ties (linkpad.draw.ring.edge_ties).  Whole-chip LVS of the
# demonstrator saw every such run as islands before.
@pytest.mark.parametrize("cell", CELLS)
def test_filler_tie_strips_tied_through_the_cell(cell):
    from linkpad.verify.abut import filler_row, untied_strips
    d = BUILD / "ties"
    d.mkdir(parents=True, exist_ok=True)
    left = getattr(families.cell_family(cell), "TIE_LEFT", True)
    top = filler_row(built(cell), cell, d / f"{cell}.gds", left=left)
    assert untied_strips(d / f"{cell}.gds", top) == []


def test_filler_tie_check_catches_a_cut_tie():
    """Damaged copy: the cell's Via1 cut (its edge ties no longer reach Metal3)."""
    from linkpad.pdk import L
    from linkpad.verify.abut import filler_row, untied_strips
    import klayout.db as kdb

    def cut(ly, c):
        c.shapes(ly.layer(*L("Via1"))).clear()
    cell = "linkpad_lvds_term"
    d = BUILD / "ties"
    d.mkdir(parents=True, exist_ok=True)
    top = filler_row(built(cell), cell, d / "damaged_cut.gds", damage=cut)
    bad = untied_strips(d / "damaged_cut.gds", top)
    assert {b.split(":")[1].split("@")[0] for b in bad} == {"iovdd", "iovss", "vss"}, bad


# ---------------------------------------------------------------- pair port
# linkpad_lvds_term takes the receiver's pad nets by abutment at the receiver's left edge
# (draw/ring.pair_port): the ring places it there (blocks/lvds_demo).  Its DRC beside the
# receiver is in test_pads.py's row.
def _pair(gap, tag):
    from linkpad.verify.abut import pair_nets, pair_row
    d = BUILD / "pair"
    d.mkdir(parents=True, exist_ok=True)
    top = pair_row(built("linkpad_lvds_term"), "linkpad_lvds_term", built("linkpad_lvds_rx"),
                   "linkpad_lvds_rx", d / f"{tag}.gds", gap)
    return pair_nets(d / f"{tag}.gds", top)


def test_termination_joins_the_receiver_pads_by_abutment():
    assert _pair(0.0, "pair") == {"PADP": 1, "PADN": 1, "shorted": False}


def test_pair_check_catches_a_gap():
    """Damaged copy: the termination 0.5 um away from the receiver (each net in two pieces)."""
    assert _pair(0.5, "damaged_gap") == {"PADP": 2, "PADN": 2, "shorted": False}


# linkpad_lvds_tap passes the pair port through (draw/ring.pair_port on both edges): it abuts
# the receiver's left edge (or the driver's) on its right and the termination's right edge on
# its left.  Its DRC in that row (term | tap | rx with its bond pads, beside kit cells) is in
# test_pads.py's tap row.
TAP = "linkpad_lvds_tap"


def _pair_cells(left, right, tag, gap=0.0):
    from linkpad.verify.abut import pair_nets, pair_row
    d = BUILD / "pair"
    d.mkdir(parents=True, exist_ok=True)
    top = pair_row(built(left), left, built(right), right, d / f"{tag}.gds", gap)
    return pair_nets(d / f"{tag}.gds", top)


def _term_tap_rx(tag, gap=0.0):
    """term | tap | rx in one row (gap > 0 after the tap: a damaged copy)."""
    from linkpad.verify.abut import pair_nets, pair_row
    d = BUILD / "pair"
    d.mkdir(parents=True, exist_ok=True)
    left = pair_row(built("linkpad_lvds_term"), "linkpad_lvds_term", built(TAP), TAP, d / f"{tag}_lt.gds")
    top = pair_row(d / f"{tag}_lt.gds", left, built("linkpad_lvds_rx"), "linkpad_lvds_rx", d / f"{tag}.gds", gap)
    return pair_nets(d / f"{tag}.gds", top)


def test_tap_joins_the_receiver_pads_by_abutment():
    assert _pair_cells(TAP, "linkpad_lvds_rx", "tap_rx") == {"PADP": 1, "PADN": 1, "shorted": False}


def test_termination_joins_the_tap_by_abutment():
    assert _pair_cells("linkpad_lvds_term", TAP, "term_tap") == {"PADP": 1, "PADN": 1, "shorted": False}


def test_term_tap_rx_row_is_one_pair():
    assert _term_tap_rx("term_tap_rx") == {"PADP": 1, "PADN": 1, "shorted": False}


def test_tap_pair_check_catches_a_gap():
    """Damaged copies: the tap 0.5 um away from the receiver, and the receiver 0.5 um away from
    term | tap: each net in two pieces."""
    assert _pair_cells(TAP, "linkpad_lvds_rx", "tap_rx_gap", 0.5) == {"PADP": 2, "PADN": 2, "shorted": False}
    assert _term_tap_rx("term_tap_rx_gap", 0.5) == {"PADP": 2, "PADN": 2, "shorted": False}


# The driver's pair port (linkpad_lvds_tx's left edge, as the receiver's) takes the tap on its
# left: the demonstrator's on-chip loop starts there (blocks/lvds_demo, u_tap_dt | u_tx_data).
def test_tap_joins_the_driver_pads_by_abutment():
    assert _pair_cells(TAP, "linkpad_lvds_tx", "tap_tx") == {"PADP": 1, "PADN": 1, "shorted": False}


def test_tap_driver_check_catches_a_gap():
    """Damaged copy: the tap 0.5 um away from the driver (each net in two pieces)."""
    assert _pair_cells(TAP, "linkpad_lvds_tx", "tap_tx_gap", 0.5) == {"PADP": 2, "PADN": 2, "shorted": False}
