"""Pads: the ESD diode primitive (tests/cases/diodes.toml), the bond pad and the power pads:
only what is particular to them.  The plain sign-off of each registry cell (DRC with antenna,
LVS against the committed hand CDL, views, abutment, targets) is in test_cells.py,
test_views.py, test_abutment.py and test_targets.py.

Every DRC here is ONE kit DRC run (recommended + antenna rules) over a batch: the row of the
four power pads, each with linkpad_bondpad where place_bondpad puts it, beside kit cells (as
drawn and mirrored; each pad's verdict from the markers on its own slots), the diode sign-off
structures, and the damaged copies, each of which must be caught by the same run.  Figures come from conftest's measured() (one measurement of
each clean cell per run).  Every check has a damaged copy run through the same check."""
import math

import gdstk
import pytest

from conftest import BUILD, ROOT, built, cached, grouped, load_cases, measured
from linkpad import cli, netlist
from linkpad.draw import bondpad as bpdraw
from linkpad.draw import mos
from linkpad.draw.core import Box, Cell, write_gds
from linkpad.draw.diode import model_stripe, test_structure as diode_structure
from linkpad.families import bondpad as bpfam, pad
from linkpad.pdk import L
from linkpad.rules import rule
from linkpad.sim.pad import diode_figures
from linkpad.verify.drc import run_drc_batch
from linkpad.verify.lvs import run_lvs

DIODES = load_cases("diodes")
CHECKED = [c for c in DIODES if c.get("signoff", False)]
OUT = BUILD / "pads"
PADS = list(pad.PAD_CELLS)
# the LVDS pairs: two pads each, bonded like the power pads (their Metal2 exits meet the bond
# pad for Pad.fR) and checked in the same row, beside our own pads
PAIRS = {"linkpad_lvds_tx": 2, "linkpad_lvds_rx": 2}
BONDED = PADS + list(PAIRS)
TERM = "linkpad_lvds_term"
BOND = "linkpad_bondpad"


# ---------------------------------------------------------------- damage hooks (edit a GDS copy)
def drop_layer(name):
    def hook(gds):
        lib = gdstk.read_gds(str(gds))
        ly, dt = L(name)
        for c in lib.cells:
            c.filter([(ly, dt)], remove=True)
        lib.write_gds(str(gds))
    hook.__name__ = "no_" + name.replace(".", "_")
    return hook


def _cut_band(layers, y0, y1):
    """Remove a band y0..y1 of the given layers across the whole cell."""
    def hook(gds):
        lib = gdstk.read_gds(str(gds))
        for c in lib.cells:
            for name in layers:
                ly, dt = L(name)
                polys = c.get_polygons(layer=ly, datatype=dt, depth=0)
                if not polys:
                    continue
                c.filter([(ly, dt)], remove=True)
                band = gdstk.rectangle((-10, y0), (200, y1))
                for p in gdstk.boolean(polys, band, "not", layer=ly, datatype=dt):
                    c.add(p)
        lib.write_gds(str(gds))
    hook.__name__ = "cut"
    return hook


def _add_shape(layer, box):
    def hook(gds):
        lib = gdstk.read_gds(str(gds))
        top = lib.top_level()[0]
        ly, dt = L(layer)
        top.add(gdstk.rectangle(box[:2], box[2:], layer=ly, datatype=dt))
        lib.write_gds(str(gds))
    hook.__name__ = "add_" + layer
    return hook


# ---------------------------------------------------------------- layouts of the batch
def _diode_files(case, damage=None):
    """GDS and CDL of one diode test structure (damage(gds) edits the copy)."""
    d = OUT / (case["id"] + (f"_{damage.__name__}" if damage else ""))
    d.mkdir(parents=True, exist_ok=True)
    cell, cdl, _arr = diode_structure(case["id"], case["kind"], int(case["n"]), case.get("top", "Metal2"))
    gds = d / f"{case['id']}.gds"
    write_gds(cell, gds)
    if damage:
        damage(gds)
    (d / f"{case['id']}.cdl").write_text(cdl)
    return gds, d / f"{case['id']}.cdl", cdl


def _bonded(name, tag="", hook=None, bond=None):
    """The pad cell with its bond pad (a damaged bond pad if given), hook applied: GDS, top."""
    c = pad.draw(cli.params(name))
    top = pad.with_bondpad(c, bond)
    d = OUT / (name + tag)
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{top.name}.gds"
    write_gds(top, gds)
    if hook:
        hook(gds)
    return gds, top.name


def _pad_faults():
    """The vdd pad with its bond pad carrying three Pad faults at once: a TopVia2 inside the
    opening (Pad.kR), a Metal2 tab leaving the pad for less than Pad.fR between two strips
    (Pad.fR_M2), and an opening inset only Pas.c on the core side so the trunk ties come
    within Pad.d1R (Pad.d1R)."""
    x, y, _ = bpdraw.placement()
    op = bpdraw.opening()
    s = rule("TV2.a")
    st = pad.draw(cli.params("linkpad_pad_vdd"))._pad["strips"]
    via = _add_shape("TopVia2", (x + op.cx, y + op.cy, x + op.cx + s, y + op.cy + s))
    tab = _add_shape("Metal2", (st[0][1], 0.0, st[1][0], rule("Pad.fR") / 2))

    def hook(gds):
        via(gds)
        tab(gds)
    bond = bpdraw.draw()
    w, h = bpdraw.size()
    ly, dt = L("Passiv")
    bond.gds.filter([(ly, dt)], remove=True)
    c = rule("Pas.c")
    bond.rect("Passiv", c, c, w - c, h - c)
    return _bonded("linkpad_pad_vdd", "_padfaults", hook, bond)


def _antenna():
    """The vss pad plus a minimum lv nmos whose gate carries a long Metal1 line with no diode:
    the antenna rules (Ant.b) must report it."""
    def hook(gds):
        lib = gdstk.read_gds(str(gds))
        top = lib.top_level()[0]
        m = mos.mos(mos.MosSpec("nmos", False, 0.47, 0.13, 1, taps="left"), "ant_nmos")
        y0 = 200.0                       # above the pad cell
        g = m.p("G").box
        line = Box(g.x0, g.y0 + y0, g.x0 + 100.0, g.y0 + y0 + 0.5)
        holder = Cell("ANT")
        holder.place(m, 0, y0)
        holder.box("Metal1", line)
        holder.box("Metal1", Box(g.x0, g.y0 + y0, g.x1, line.y1))
        lib.add(holder.gds, *holder.gds.dependencies(True))
        top.add(gdstk.Reference(holder.gds))
        lib.write_gds(str(gds))
    return _bonded("linkpad_pad_vss", "_ant", hook)


def _row():
    """All four pads and the two LVDS pairs, each with its bond pads, between the kit's
    IOPadVdd and a filler, as drawn and mirrored; the termination against the receiver's
    left edge, as the ring places it (its pair port meets the receiver's)."""
    bp = bpdraw.draw()
    cells = [pad.with_bondpad(pad.draw(cli.params(n)), bp) for n in PADS]
    for n, k in PAIRS.items():
        if n == "linkpad_lvds_rx":           # the termination abuts the receiver's left edge
            cells.append(cli.family(TERM).draw(cli.params(TERM)))
        cells.append(pad.with_bondpad(cli.family(n).draw(cli.params(n)), bp, k))
    d = OUT / "row"
    d.mkdir(parents=True, exist_ok=True)
    return pad.ring_row(d / "row.gds", cells), "PAD_ROW"


TAP = "linkpad_lvds_tap"


def _tap_row():
    """The pair tap between the termination and the receiver (with its bond pads), between the
    kit's IOPadVdd and a filler, as drawn and mirrored: the tap passes the pair port through."""
    bp = bpdraw.draw()
    cells = [cli.family(n).draw(cli.params(n)) for n in (TERM, TAP)]
    cells.append(pad.with_bondpad(cli.family("linkpad_lvds_rx").draw(cli.params("linkpad_lvds_rx")), bp,
                                  PAIRS["linkpad_lvds_rx"]))
    d = OUT / "tap_row"
    d.mkdir(parents=True, exist_ok=True)
    return pad.ring_row(d / "row.gds", cells), "PAD_ROW"


def _pad_slots(row_gds):
    """{pad: [(x0, y0, x1, y1), ...]} of each bonded pad's instances in the row (row frame)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(row_gds))
    top = ly.cell("PAD_ROW")
    out = {n: [] for n in BONDED}
    for inst in top.each_inst():
        name = inst.cell.name
        if name.endswith("_bonded") and name[:-len("_bonded")] in out:
            b = inst.dbbox()
            out[name[:-len("_bonded")]].append((b.left, b.bottom, b.right, b.top))
    return out, top.dbbox()


def drc_batch():
    """{tag: {rule: count}} of the one kit DRC run (recommended + antenna) over every layout.
    Each pad with its bond pad is checked where it stands in the row (both orientations):
    a marker touching a pad's slot counts for that pad (one at a shared edge, for both)."""
    from linkpad.verify.drc import lyrdb_markers

    def run():
        row = _row()
        items = [("row", *row), ("tap_row", *_tap_row())]
        items += [(c["id"], _diode_files(c)[0], c["id"]) for c in CHECKED]
        items.append(("dio_no_psd", _diode_files(CHECKED[0], drop_layer("pSD"))[0], CHECKED[0]["id"]))
        items.append(("padfaults", *_pad_faults()))
        items.append(("antenna", *_antenna()))
        by, r = run_drc_batch(items, OUT / "drc_batch", mp=2, antenna=True)
        out = {k: dict(v) for k, v in by.items()}
        slots, bb = _pad_slots(row[0])      # the row is the batch's first item, moved by -bb.p1
        for n, boxes in slots.items():
            assert len(boxes) == 2, (n, boxes)
            out[n] = {}
            for rule_name, (x0, y0, x1, y1) in lyrdb_markers(r.run_dir):
                x0, x1, y0, y1 = x0 + bb.left, x1 + bb.left, y0 + bb.bottom, y1 + bb.bottom
                if any(x1 >= a0 and x0 <= a1 and y1 >= b0 and y0 <= b1 for a0, b0, a1, b1 in boxes):
                    out[n][rule_name] = out[n].get(rule_name, 0) + 1
        return {"by_tag": out, "count": r.count, "seconds": r.seconds}
    return cached("pads_drc_batch", run)


BATCH = pytest.mark.xdist_group("pads_drc")


# ---------------------------------------------------------------- DRC verdicts (one run)
@BATCH
@pytest.mark.parametrize("name", BONDED)
def test_pad_drc_antenna_clean_with_bondpad(name):
    """Kit DRC (recommended + antenna) on the pad with linkpad_bondpad where place_bondpad puts it."""
    assert drc_batch()["by_tag"][name] == {}


@BATCH
def test_pads_abut_kit_cells_in_a_row():
    """All bonded pads and pairs between the kit's IOPadVdd and a filler, both orientations."""
    assert drc_batch()["by_tag"]["row"] == {}


@BATCH
def test_tap_between_termination_and_receiver_drc_clean():
    """term | tap | rx (bonded) between the kit's IOPadVdd and a filler, both orientations."""
    assert drc_batch()["by_tag"]["tap_row"] == {}


@BATCH
@pytest.mark.parametrize("case", CHECKED, ids=lambda c: c["id"])
def test_diode_drc_antenna_clean(case):
    assert drc_batch()["by_tag"][case["id"]] == {}


@BATCH
def test_batch_markers_all_attributed():
    """No marker outside the layouts (else one could hide between them)."""
    assert drc_batch()["by_tag"]["(none)"] == {}


@BATCH
def test_diode_damaged_no_psd_fails_drc():
    """Without pSD the P+ stripe and ties are N+: the same run must flag the copy."""
    assert sum(drc_batch()["by_tag"]["dio_no_psd"].values()) > 0


@BATCH
@pytest.mark.parametrize("rule_name", ["Pad.kR", "Pad.fR_M2", "Pad.d1R"])
def test_bondpad_damaged_copy_caught(rule_name):
    r = drc_batch()["by_tag"]["padfaults"]
    assert r.get(rule_name, 0) > 0, r


@BATCH
def test_pad_damaged_antenna_fails():
    r = drc_batch()["by_tag"]["antenna"]
    assert any(k.startswith("Ant.b") for k in r), r


# ---------------------------------------------------------------- diode primitive: LVS, figures
def diode(case):
    """LVS (sign-off cases) and the kit ESD model bench on the structure's CDL."""
    def run():
        gds, cdl_path, cdl = _diode_files(case)
        out = {"figs": diode_figures(netlist.to_ngspice(cdl), case["id"], ["VDD", "PAD", "VSS"],
                                     case["kind"], ("tt", "ss"), OUT / case["id"] / "sim")}
        if case.get("signoff", False):
            lv = run_lvs(gds, cdl_path, OUT / case["id"] / "lvs")
            out["lvs"], out["t_lvs"] = lv.match, lv.seconds
        return out
    return cached(f"pads_{case['id']}", run)


def ids(cases):
    """One xdist group per case: its LVS and bench tests share one cached run."""
    return [pytest.param(c, id=c["id"], marks=pytest.mark.xdist_group(c["id"])) for c in cases]


@pytest.mark.parametrize("case", ids(CHECKED))
def test_diode_lvs_match(case):
    assert diode(case)["lvs"] is True


def test_diode_damaged_no_recog_fails_lvs():
    """Without Recog.esd the rings are plain ties: no ESD device, LVS must fail."""
    def run():
        gds, cdl_path, _ = _diode_files(CHECKED[0], drop_layer("Recog.esd"))
        return run_lvs(gds, cdl_path, gds.parent / "lvs").match
    assert cached("pads_dio_damage_recog", run) is False


@pytest.mark.parametrize("case", ids(DIODES))
def test_diode_figures(case):
    f = diode(case)["figs"]
    for c in ("tt", "ss"):
        # a silicon junction conducts 10 mA above 0.6 V; one unit's series rs (8.3 ohm in
        # diodevdd_mod) adds up to 0.1 V more, so more than 1.2 V would be a wrong device
        assert 0.6 < f["vf_10mA"][c] < 1.2, f
        assert f["vf_1A"][c] > f["vf_10mA"][c]
        # junction capacitance falls with reverse bias
        assert f["cj_1V65"][c] < f["cj_0V"][c], f


def test_diode_scales_with_units():
    """Six units: lower 1 A drop and about six times the capacitance of one (kit model)."""
    for kind in ("vdd", "vss"):
        one = diode(next(c for c in DIODES if c["kind"] == kind and c["n"] == 1))["figs"]
        six = diode(next(c for c in DIODES if c["kind"] == kind and c["n"] == 6))["figs"]
        assert six["vf_1A"]["tt"] < one["vf_1A"]["tt"]
        ratio = six["cj_0V"]["tt"] / one["cj_0V"]["tt"]
        assert 5.5 < ratio < 6.5, ratio


def test_diode_stripe_is_the_kit_unit():
    w, l = model_stripe()
    # DEV_A = 35 um^2, DEV_P = 58.08 um of diodevdd_2kv within the grid
    assert abs(w * l - 35) < 0.05 and abs(2 * (w + l) - 58.08) < 0.02, (w, l)


# ---------------------------------------------------------------- power pads: LVS damage, figures
@pytest.mark.xdist_group("linkpad_pad_vdd")
def test_pad_damaged_cut_trunk_fails_lvs():
    """The vdd pad with its trunk cut half way (Metal1, Metal2): the tie under the trunk and
    the bus are no longer one net; LVS against the committed CDL must say so (the clean cell
    matches it in test_cells.py)."""
    def run():
        d = OUT / "linkpad_pad_vdd_cut"
        d.mkdir(parents=True, exist_ok=True)
        gds = d / "linkpad_pad_vdd.gds"
        gds.write_bytes(open(built("linkpad_pad_vdd"), "rb").read())
        _cut_band(["Metal1", "Metal2"], 100.0, 101.0)(gds)
        return run_lvs(gds, ROOT / "cells" / "linkpad_pad_vdd" / "linkpad_pad_vdd.cdl", d / "lvs").match
    assert cached("pads_damage_cut", run) is False


@pytest.mark.parametrize("name", grouped(PADS))
def test_pad_resistance_worse_at_ss(name):
    """The ss sheets (Magic's high-R style) give a higher pad-to-bus resistance than tt.
    (Against its target: test_targets.py.)"""
    f = measured(name)
    assert f["r_pad_bus"]["ss"] > f["r_pad_bus"]["tt"] > 0
    assert math.isclose(f["r_pad_bus"]["tt"], f["r_bond"]["tt"] + f["r_trunk"]["tt"])


@pytest.mark.xdist_group("linkpad_pad_vss")
def test_vss_pad_cross_domain_diodes():
    f = measured("linkpad_pad_vss")
    for tag in ("iovss_vss", "vss_iovdd"):
        for c in ("tt", "ss"):
            assert 0.6 < f[f"vf_10mA_{tag}"][c] < 1.2
            assert f[f"cj_1V65_{tag}"][c] < f[f"cj_0V_{tag}"][c]


@pytest.mark.xdist_group("linkpad_pad_vss")
def test_vss_pad_diode_netlist_is_the_committed_cdl():
    """The diode bench takes its devices from the committed hand CDL (two arrays of
    diodes.n units); a CDL without its diode lines is refused by the same reader."""
    dio = pad.diode_netlists("linkpad_pad_vss")
    n = cli.params("linkpad_pad_vss")["diodes"]["n"]
    assert sorted(dio) == ["iovss_vss", "vss_iovdd"]
    for text, kind in dio.values():
        model = "diodevss_2kv" if kind == "vss" else "diodevdd_2kv"
        assert text.count(model) == n, text
    assert pad.diode_netlists("linkpad_pad_vdd") == {}


# ---------------------------------------------------------------- bond pad
def test_bondpad_opening_rules():
    op = bpdraw.opening()
    assert op.w >= rule("Pad.aR") and op.h >= rule("Pad.aR")
    assert bpdraw.size()[1] - op.y1 >= rule("Pad.d1R")


@pytest.mark.xdist_group(BOND)
def test_bondpad_model_matches_measurement():
    """The committed SPICE models hold this run's figures (written by the datasheet step);
    a model 10 % off is refused by the same comparison."""
    f = measured(BOND)
    for corner, fn in bpfam.MODEL_CORNERS.items():
        assert (ROOT / "cells" / BOND / fn).read_text() == bpfam.model(f, corner), fn
    g = {k: {c: v * 1.1 for c, v in d.items()} for k, d in f.items()}
    assert (ROOT / "cells" / BOND / "linkpad_bondpad.spice").read_text() != bpfam.model(g, "tt")


@pytest.mark.xdist_group(BOND)
def test_bondpad_model_runs_in_ngspice():
    """The committed model in a bench: a 1 MHz AC source on the bond node sees the model's
    capacitance (the figure measured now); a deck without the include fails to run."""
    from linkpad.sim.ngspice import run_ngspice
    from linkpad.sim.pad import bondpad_model
    f = measured(BOND)
    deck = "\n".join(["* bond pad model", bondpad_model("tt"), "Xb bond pad 0 linkpad_bondpad",
                      "Vb bond 0 dc 0 ac 1", "Rl pad 0 1e12", ".control", "ac lin 1 1e6 1e6",
                      "let cb = imag(-i(Vb))/(2*pi*1e6)", "print cb", ".endc", ".end", ""])
    v, _ = run_ngspice(deck, OUT / "bondpad_sim", "model")
    assert v["cb"] == pytest.approx(f["c_sub"]["tt"], rel=0.01)
    with pytest.raises(RuntimeError):
        run_ngspice(deck.replace(bondpad_model("tt"), ""), OUT / "bondpad_sim", "model_missing")


@pytest.mark.parametrize("net", sorted(pad.CLAMP))
def test_pad_datasheet_reads_its_clamps_rail(net, tmp_path, monkeypatch):
    """The pad datasheet's HBM table takes the clamp's rail at 1.33 A from the clamp's
    committed datasheet, found by its column key `iforce_rail_v`; the figure read must be the
    one the clamp's own table prints.  Damaged copy: the key dropped from the header -> no
    figure (the pad table would print n/a, as it did before the key was read)."""
    from linkpad import report
    clamp = pad.CLAMP[net]
    text = (ROOT / "cells" / clamp / "DATASHEET.md").read_text()
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in text.splitlines()]
    head = next(r for r in rows if any(c.endswith("`iforce_rail_v`") for c in r))
    col = next(i for i, c in enumerate(head) if c.endswith("`iforce_rail_v`"))
    for corner in ("tt", "ss"):
        row = next(r for r in rows if r[:2] == [clamp, corner])
        assert pad.clamp_rail(clamp, corner) == report.parse("iforce_rail_v", row[col])
    fake = tmp_path / "cells" / clamp
    fake.mkdir(parents=True)
    (fake / "DATASHEET.md").write_text(text.replace("`iforce_rail_v`", "`rail`"))
    import linkpad.families as fams
    monkeypatch.setattr(fams, "ROOT", tmp_path)
    assert pad.clamp_rail(clamp, "tt") is None
