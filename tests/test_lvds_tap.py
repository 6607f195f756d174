"""linkpad_lvds_tap (the LVDS pair tap): kit DRC (recommended + antenna) 0 markers, LVS match
(the kit LVS for the substrate tie plus the named-net check for the device-less nets), the
core-edge TopMetal2 pins against the routing rule (width = tests/cases/shield_study.toml [point]
width, space TM2.b, order shield/PADP/PADN/shield, centred, mirror-symmetric with P and N
swapped), the shields on the vss bus, and the measured R and C against the [targets] of
tests/cases/linkpad_lvds_tap.toml.  Every check has a damaged copy run through the same check:
core pins 2 um wide (a parameter file with core_w = 2), core pins 1 um apart (DRC and the pin
check), a shield cut from the vss bus and PADP cut at its TopVia2 (LVS: the kit LVS alone
matches both, the named-net check does not), PADP's TopVia2 row thinned to one cut (its R
check), 18 um straps in a wider slice (the C check), a bad parameter file (refused, naming file, key
and range)."""
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT, cached, measured
from conftest import built as conftest_built
from linkpad import cli, params as P, targets
from linkpad.draw.core import write_gds
from linkpad.families import lvds_tap as fam
from linkpad.pdk import L, frame
from linkpad.rules import rule
from linkpad.sim.lvds_tap import capacitance, resistance
from linkpad.verify.connect import run_named_nets
from linkpad.verify.drc import run_drc
from linkpad.verify.lvs import run_lvs

CELL = "linkpad_lvds_tap"
TOML = ROOT / "tests" / "cases" / f"{CELL}.toml"
STUDY = ROOT / "tests" / "cases" / "shield_study.toml"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
D = BUILD / "t_lvds_tap"
pytestmark = pytest.mark.xdist_group(CELL)


def gds():
    return conftest_built(CELL)


def info():
    return cached(f"famdraw_{CELL}", lambda: fam.draw(fam.load(TOML)).info)


def study_width() -> float:
    with open(STUDY, "rb") as f:
        return float(tomllib.load(f)["point"]["width"])


# ---------------------------------------------------------------- damage hooks (flattened copies)
def damaged(name, edit) -> Path:
    D.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(gds()))
    top = ly.cell(CELL)
    top.flatten(True)
    edit(ly, top)
    out = D / f"{name}.gds"
    ly.write(str(out))
    return out


def delete_in(layer, box, keep=0):
    """Delete the shapes of `layer` inside box (x0, y0, x1, y1), all but the first `keep`."""
    def edit(ly, top):
        li = ly.layer(*L(layer))
        sel = kdb.DBox(*box).to_itype(ly.dbu)
        gone = sorted((s for s in top.shapes(li).each() if s.bbox().inside(sel)), key=lambda s: s.bbox().left)
        assert len(gone) > keep, f"no {layer} shape inside {box}"
        for s in gone[keep:]:
            top.shapes(li).erase(s)
    return edit


def move_right_pair(dx):
    """PADN's core line and the right shield (the TopMetal2 shapes, pins and texts that reach
    the core edge right of the centre line) moved by dx: they come dx nearer PADP's."""
    def edit(ly, top):
        w, h = info()["width_um"], frame().height
        pin_h = h - info()["core"]["PADP"][1]
        t = kdb.DTrans(dx, 0.0)
        for lay in ("TopMetal2", "TopMetal2.pin", "TopMetal2.text"):
            li = ly.layer(*L(lay))
            for s in list(top.shapes(li).each()):
                b = s.dbbox()
                if b.top >= h - pin_h - 1e-6 and b.left >= w / 2:
                    s.transform(t)
    return edit


# ---------------------------------------------------------------- the core-edge pin check
def core_pins(gds_path) -> list:
    """[(net, x0, x1)] of the TopMetal2 pin shapes at the core edge, left to right."""
    ly = kdb.Layout()
    ly.read(str(gds_path))
    top = ly.cell(CELL)
    h = frame().height
    pins = kdb.Region(top.begin_shapes_rec(ly.layer(*L("TopMetal2.pin")))).merged()
    texts = [(s.text_string, s.text_pos) for s in top.shapes(ly.layer(*L("TopMetal2.text"))).each() if s.is_text()]
    out = []
    for poly in pins.each():
        b = poly.bbox().to_dtype(ly.dbu)
        if abs(b.top - h) > 1e-6:
            continue
        names = [t for t, p in texts if poly.inside(kdb.Point(p.x, p.y))]
        out.append((names[0] if len(names) == 1 else "?", round(b.left, 4), round(b.right, 4)))
    return sorted(out, key=lambda r: r[1])


def pin_problems(gds_path, width: float) -> list[str]:
    """The rule's pin geometry: shield (vss), PADP, PADN, shield (vss), each the study's width,
    TM2.b apart, centred in the cell (hence mirror-symmetric, P and N swapped)."""
    pins = core_pins(gds_path)
    w, s = study_width(), rule("TM2.b")
    bad = []
    if [p[0] for p in pins] != ["vss", "PADP", "PADN", "vss"]:
        bad.append(f"order {[p[0] for p in pins]}")
        return bad
    for n, x0, x1 in pins:
        if abs((x1 - x0) - w) > 1e-6:
            bad.append(f"{n} at {x0}: width {x1 - x0:g}, rule {w:g}")
    for a, b in zip(pins, pins[1:]):
        if abs((b[1] - a[2]) - s) > 1e-6:
            bad.append(f"{a[0]}-{b[0]}: space {b[1] - a[2]:g}, TM2.b {s:g}")
    for a, b in zip(pins, reversed(pins)):
        if abs((a[1] + b[2]) - width) > 1e-6:
            bad.append(f"{a[0]} at {a[1]} and {b[0]} at {b[1]}: not mirror images about x = {width / 2:g}")
    return bad


# ---------------------------------------------------------------- parameters
def test_core_width_is_the_routing_rules():
    assert fam.load(TOML)["layout"]["core_w"] == study_width()


def test_param_out_of_range_is_refused(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(TOML.read_text().replace("core_w = 3.0", "core_w = 9.0"))
    with pytest.raises(P.ParamError, match=r"bad\.toml: layout\.core_w = 9\.0; allowed range \[2\.0, 5\.0\]"):
        fam.load(bad)


def test_param_that_does_not_fit_is_refused(tmp_path):
    """strap_w within the schema's range but wider than the cell holds: refused by the drawing,
    naming file, key and the largest value that fits."""
    bad = tmp_path / "wide.toml"
    bad.write_text(TOML.read_text().replace("strap_w = 10.1", "strap_w = 12.0"))
    with pytest.raises(P.ParamError, match=r"wide\.toml: layout\.strap_w = 12\.0; allowed <= 10\.1"):
        fam.draw(fam.load(bad))


# ---------------------------------------------------------------- DRC, LVS (shared with test_cells)
def test_drc_clean():
    from test_cells import drc
    r = drc(CELL)
    assert r["count"] == 0, r["by_rule"]


def test_lvs_match():
    from test_cells import lvs
    assert lvs(CELL)["match"] is True


def test_damage_core_pins_1um_apart_fails_drc_and_the_pin_check():
    g = damaged("pins_1um", move_right_pair(-(rule("TM2.b") - 1.0)))
    assert any("PADP-PADN: space 1" in b for b in pin_problems(g, info()["width_um"]))
    r = run_drc(g, D / "pins_1um_drc", mp=1, antenna=True)
    assert r.by_rule.get("TM2.b", 0) > 0, r.by_rule


def test_damage_shield_off_vss_fails_lvs():
    """The left shield's TopVia2 array removed: the kit LVS alone still matches (device-less
    nets are purged), the named-net check does not."""
    x0, _, x1, _ = info()["core"]["shield_l"]
    g = damaged("shield_off", delete_in("TopVia2", (x0, info()["gap"][1], x1, frame().height)))
    assert run_lvs(g, CDL, D / "shield_off_lvs").match is True       # why the named-net check exists
    r = run_named_nets(g, CELL)
    assert r.match is False and "['vss']" in r.detail, r.detail


def test_damage_padp_cut_fails_lvs():
    """PADP's TopVia2 row removed: its core pin and its pair port are two nets."""
    x0, y0, x1, y1 = info()["stack"]["PADP"]
    r = run_named_nets(damaged("padp_cut", delete_in("TopVia2", (x0, y0, x1, y1))), CELL)
    assert r.match is False and "['PADP']" in r.detail, r.detail


# ---------------------------------------------------------------- core-edge pins
def test_core_pins_follow_the_rule():
    assert pin_problems(gds(), info()["width_um"]) == []


def test_core_pins_in_the_lef_equal_the_drawing():
    lef = (ROOT / "cells" / CELL / f"{CELL}.lef").read_text()
    core = info()["core"]
    for key, net in (("shield_l", "vss"), ("PADP", "PADP"), ("PADN", "PADN"), ("shield_r", "vss")):
        rect = "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*core[key])
        block = re.search(rf"PIN {net}\n(.*?)END {net}", lef, re.S).group(1)
        assert f"LAYER TopMetal2 ;\n        {rect}" in block, (net, rect)


def test_damage_core_pins_2um_wide_fails_the_pin_check():
    p = fam.load(TOML)
    p["layout"]["core_w"] = 2.0
    D.mkdir(parents=True, exist_ok=True)
    g = D / "pins_2um.gds"
    write_gds(fam.draw(p), g)
    bad = pin_problems(g, info()["width_um"])
    assert bad and all("width 2, rule 3" in b for b in bad), bad


def test_damage_pins_1um_apart_fails_the_pin_check_alone():
    g = damaged("pins_1um_only", move_right_pair(-(rule("TM2.b") - 1.0)))
    bad = pin_problems(g, info()["width_um"])
    assert "PADP-PADN: space 1, TM2.b 2" in bad and any("mirror" in b for b in bad), bad


# ---------------------------------------------------------------- figures
def figs():
    return measured(CELL)


def test_figures_measured_at_tt_and_ss():
    f = figs()
    for k in ("r_padp", "r_padn", "c_padp", "c_padn", "c_pn"):
        assert set(f[k]) == {"tt", "ss"}, k
    # ss wiring is the high-R, high-C style: never below tt
    for k in ("r_padp", "r_padn", "c_padp", "c_padn", "c_pn"):
        assert f[k]["ss"] > f[k]["tt"], k


def test_tt_resistance_and_all_capacitance_meet_their_targets():
    """r at ss misses the 2 ohm target in a 24 um slice (UNMET.md, audited by test_targets)."""
    miss = targets.missed_figures(CELL, figs(), {"tt"}) | targets.missed_figures(
        CELL, figs(), {"ss"}, only={"c_padp", "c_padn", "c_pn"})
    assert miss == set(), {k: figs()[k] for k in miss}


def test_capacitance_ceilings_come_from_the_routing_rule():
    """The targets' ceilings are 2 mm of the rule's TopMetal2 3 um line (docs/routing_rule.md):
    to ground Cg + Cc (to its shield), P to N Cc."""
    text = (ROOT / "docs" / "routing_rule.md").read_text()
    w = study_width()
    row = re.search(rf"^\| TopMetal2 \| {w:g}\.0 \| \S+ \| \S+ \| (\S+) \| (\S+) \|", text, re.M)
    cg, cc = float(row.group(1)) * 1e-15, float(row.group(2)) * 1e-15   # fF/mm
    t = {x.figure: x for x in targets.load(CELL)}
    assert t["c_padp"].hi == pytest.approx(2 * (cg + cc)) and t["c_padn"].hi == pytest.approx(2 * (cg + cc))
    assert t["c_pn"].hi == pytest.approx(2 * cc)


def test_damage_padp_one_topvia2_fails_its_resistance_check():
    """PADP's TopVia2 row thinned to one cut: the same bench and target check at tt must report
    r_padp out of range, r_padn in."""
    x0, y0, x1, y1 = info()["stack"]["PADP"]
    g = damaged("padp_1tv2", delete_in("TopVia2", (x0, y0, x1, y1), keep=1))
    r = resistance(g, CELL, frame().height, D / "padp_1tv2_meas", "tt")
    f = {"r_padp": {"tt": max(r["r_padp_left"], r["r_padp_right"])},
         "r_padn": {"tt": max(r["r_padn_left"], r["r_padn_right"])}}
    miss = targets.missed_figures(CELL, f, {"tt"}, only={"r_padp", "r_padn"})
    assert miss == {"r_padp"}, f


def test_damage_wider_straps_fail_the_capacitance_check():
    """A copy drawn with 18 um straps (in a 40-site slice, where they fit): the same bench and
    ceiling check at tt must report c_padp and c_padn over the rule's 2 mm ceiling."""
    p = fam.load(TOML)
    p["cell"]["sites"], p["layout"]["strap_w"] = 40, 18.0
    D.mkdir(parents=True, exist_ok=True)
    g = D / "wide_straps.gds"
    write_gds(fam.draw(p), g)
    c = {k: {"tt": v} for k, v in capacitance(g, CELL, D / "wide_straps_meas", "tt").items()}
    miss = targets.missed_figures(CELL, c, {"tt"}, only={"c_padp", "c_padn", "c_pn"})
    assert {"c_padp", "c_padn"} <= miss, c


# ---------------------------------------------------------------- datasheet
def test_datasheet_holds_the_measured_figures():
    rows = fam.table_numbers((ROOT / "cells" / CELL / "DATASHEET.md").read_text())
    f = figs()
    for k, _, unit in fam.FIGS:
        for c in ("tt", "ss"):
            assert f[k][c] * fam.scale(unit) == pytest.approx(rows[k][c], rel=1e-3), (k, c)


def test_datasheet_check_catches_a_changed_figure():
    rows = fam.table_numbers((ROOT / "cells" / CELL / "DATASHEET.md").read_text())
    assert figs()["r_padp"]["tt"] != pytest.approx(rows["r_padp"]["tt"] * 1.05, rel=1e-3)
