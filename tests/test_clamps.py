"""The four rail clamps: sign-off (kit DRC, LVS against the hand CDL, abutment with the
kit's IO cells), views that match the drawing, parameter-file errors, and the measured
figures of the datasheets re-measured on the extracted netlists, with the mission's faults."""
import json
import re
import shutil
import sys

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT, cached
from linkpad import cli, params as P, pdk
from linkpad.pdk import L
from linkpad.verify.abut import build_array
from linkpad.verify.clamp_measure import measure
from linkpad.verify.drc import run_drc
from linkpad.verify.lvs import run_lvs
from linkpad.verify.pex import run_pex

CELLS = [c for c in cli.cells() if c.startswith("linkpad_clamp_")]
POWER_PAD = {"lv": "sg13g2_IOPadVdd", "hv": "sg13g2_IOPadIOVdd"}
ONTIME_TARGET_NS = 620.0
EXTRACTION_REPEAT = 0.02    # stated in every clamp datasheet (linkpad/report.py)


def grouped(cells):
    return [pytest.param(c, id=c, marks=pytest.mark.xdist_group(c)) for c in cells]


def built(cell):
    return cached(f"build_{cell}", lambda: (cli.build(cell), str(cli.gds(cell)))[1])


def dom(cell):
    return "hv" if "_hv" in cell else "lv"


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_drc_clean(cell):
    built(cell)
    r = cached(f"drc_{cell}", lambda: run_drc(cli.gds(cell), BUILD / "t_clamps" / cell / "drc", mp=1).__dict__)
    assert r["count"] == 0, r["by_rule"]


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_lvs_match(cell):
    built(cell)
    r = cached(f"lvs_{cell}", lambda: run_lvs(cli.gds(cell), ROOT / "cells" / cell / f"{cell}.cdl",
                                              BUILD / "t_clamps" / cell / "lvs").__dict__)
    assert r["match"] is True


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_abutment_with_kit_io_cells(cell):
    built(cell)
    d = BUILD / "t_clamps" / cell
    d.mkdir(parents=True, exist_ok=True)
    build_array(cli.gds(cell), cell, POWER_PAD[dom(cell)], d / "abut.gds")
    r = run_drc(d / "abut.gds", d / "abut_drc", topcell=f"ABUT_{cell}", mp=1)
    assert r.count == 0, r.by_rule


@pytest.mark.xdist_group("linkpad_clamp_cc_lv")
def test_abutment_damage_gap_is_caught():
    """Damaged twin: 0.1 um left between the cells breaks the ring buses' spacing."""
    cell = "linkpad_clamp_cc_lv"
    built(cell)
    d = BUILD / "t_clamps" / "damage_abut"
    d.mkdir(parents=True, exist_ok=True)
    build_array(cli.gds(cell), cell, POWER_PAD["lv"], d / "abut.gds", gap=0.1)
    r = run_drc(d / "abut.gds", d / "drc", topcell=f"ABUT_{cell}", mp=1)
    assert r.count > 0


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_views_match_committed(cell):
    lef, v = cli.views(cell, write=False)
    assert lef == (ROOT / "cells" / cell / f"{cell}.lef").read_text(), "LEF differs: run make views"
    assert v == (ROOT / "cells" / cell / f"{cell}.v").read_text(), "Verilog differs: run make views"


def test_views_check_catches_a_stale_lef():
    """Damaged twin: a committed LEF one micron narrower than the drawing differs."""
    cell = CELLS[0]
    lef, _ = cli.views(cell, write=False)
    stale = lef.replace("SIZE 30.000 BY", "SIZE 29.000 BY", 1)
    assert stale != lef and stale != (ROOT / "cells" / cell / f"{cell}.lef").read_text()


def lef_pins_on_shapes(lef_path, gds_path, cell):
    lef = pdk.parse_lef(lef_path)
    m = lef.macros[cell]
    ly = kdb.Layout()
    ly.read(str(gds_path))
    top = ly.cell(cell)
    bad = []
    for pin in m.pins.values():
        for r in pin.rects:
            li = ly.layer(*L(r.layer))
            drawn = kdb.Region(top.begin_shapes_rec(li))
            want = kdb.Region(kdb.DBox(r.x0, r.y0, r.x1, r.y1).to_itype(ly.dbu))
            if not (want - drawn).is_empty():
                bad.append((pin.name, r.layer, r.y0))
    return bad


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_lef_pins_sit_on_drawn_shapes(cell):
    built(cell)
    assert lef_pins_on_shapes(ROOT / "cells" / cell / f"{cell}.lef", cli.gds(cell), cell) == []


def test_lef_pin_moved_off_shape_is_caught(tmp_path):
    cell = CELLS[0]
    built(cell)
    src = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
    bad = re.sub(r"RECT 0.000 140.000 (\d+\.\d+) 158.000", r"RECT 0.000 141.000 \1 159.500", src, count=1)
    assert bad != src
    (tmp_path / "bad.lef").write_text(bad)
    assert lef_pins_on_shapes(tmp_path / "bad.lef", cli.gds(cell), cell) != []


# ---- parameter files
def _damaged(tmp_path, old, new):
    src = (ROOT / "tests" / "cases" / "linkpad_clamp_cc_lv.toml").read_text()
    assert old in src
    p = tmp_path / "bad.toml"
    p.write_text(src.replace(old, new, 1))
    return p


def test_param_out_of_range_names_file_key_range(tmp_path):
    p = _damaged(tmp_path, "nf = 34", "nf = 99")
    with pytest.raises(P.ParamError, match=r"bad.toml: main.nf = 99; allowed range \[2, 64\]"):
        P.load(p)


def test_param_unknown_key_refused(tmp_path):
    p = _damaged(tmp_path, "rows = 6", "rows = 6\nrowz = 7")
    with pytest.raises(P.ParamError, match="bad.toml: unknown key.*rowz"):
        P.load(p)


def test_param_bad_type_refused(tmp_path):
    p = _damaged(tmp_path, 'variant = "cc"', 'variant = "xx"')
    with pytest.raises(P.ParamError, match=r"cell.variant = 'xx'; allowed \['cc', 'rc'\]"):
        P.load(p)


def test_rows_beyond_latchup_reach_refused(tmp_path):
    from linkpad.clamp import build
    p = _damaged(tmp_path, "nf = 34", "nf = 44")
    with pytest.raises(P.ParamError, match="main.nf"):
        build(p)


# ---- measured figures (Magic extraction with R and C, tt and ss)
def figures(cell):
    def run():
        built(cell)
        px = run_pex(cli.gds(cell), cell, BUILD / "t_clamps" / cell / "pex")
        return measure(cell, px, BUILD / "t_clamps" / cell / "meas")
    return cached(f"fig_{cell}", run)


def datasheet_rows(cell):
    text = (ROOT / "cells" / cell / "DATASHEET.md").read_text()
    out = {}
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip("|").split("|")]
        if len(cols) > 4 and cols[0] == cell:
            out[cols[1]] = cols
    return out


def num(s):
    m = re.match(r"[-0-9.]+", s)
    return float(m.group(0)) if m else None


def datasheet_mismatches(fig, rows):
    """Figures (corner, name, measured, datasheet) that the datasheet rows do not hold."""
    bad = []
    for c in ("tt", "ss"):
        on = fig[c]["esd"]["ontime_ns"]
        # Magic's extresist does not build the same resistor network twice (node names and
        # which device lands on which sub-node vary run to run); the datasheet states the
        # repeatability this gives, EXTRACTION_REPEAT
        if on != pytest.approx(num(rows[c][3]), rel=EXTRACTION_REPEAT, abs=2.0):
            bad.append((c, "on-time", on, rows[c][3]))
        if "vclamp_max" in fig[c]["iforce"]:
            v = fig[c]["iforce"]["vclamp_max"]
            if v != pytest.approx(num(rows[c][5]), abs=0.01):
                bad.append((c, "1.33 A", v, rows[c][5]))
    return bad


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_datasheet_figures_remeasured(cell):
    """The datasheet's on-time and 1.33 A rail voltage are what the extracted cell gives."""
    fig = figures(cell)["corners"]
    rows = datasheet_rows(cell)
    assert set(rows) == {"tt", "ss"}, "datasheet has no tt/ss rows: run make all"
    assert datasheet_mismatches(fig, rows) == []


@pytest.mark.xdist_group("linkpad_clamp_cc_lv")
def test_datasheet_check_catches_a_wrong_figure():
    """Damaged twin: a datasheet copy whose ss on-time is 5 % off is refused."""
    cell = "linkpad_clamp_cc_lv"
    fig = figures(cell)["corners"]
    rows = {c: list(r) for c, r in datasheet_rows(cell).items()}
    rows["ss"][3] = f"{num(rows['ss'][3]) * 1.05:.0f}"
    assert [b[:2] for b in datasheet_mismatches(fig, rows)] == [("ss", "on-time")]


@pytest.mark.xdist_group("linkpad_clamp_cc_lv")
def test_cc_lv_meets_ontime_target():
    """The on-time check the coupling-cap fault must fail: >= 620 ns at tt and ss."""
    fig = figures("linkpad_clamp_cc_lv")["corners"]
    for c in ("tt", "ss"):
        assert fig[c]["esd"]["ontime_ns"] >= ONTIME_TARGET_NS, c


@pytest.mark.xdist_group("linkpad_clamp_cc_lv")
def test_fault_coupling_cap_deleted_fails_ontime():
    cell = "linkpad_clamp_cc_lv"
    built(cell)
    d = BUILD / "t_clamps" / "fault_cap"
    d.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(cli.gds(cell)))
    n = 0
    for c in ly.each_cell():
        for lay in ("MIM", "Vmim"):
            sh = c.shapes(ly.layer(*L(lay)))
            n += sh.size()
            sh.clear()
    assert n > 0, "no MIM to delete"
    ly.write(str(d / f"{cell}.gds"))
    px = run_pex(d / f"{cell}.gds", cell, d / "pex")
    assert "cap_cmim" not in open(px.netlist).read()
    r = measure(cell, px, d / "meas", corners=("tt",), tests="esd")
    assert r["corners"]["tt"]["esd"]["ontime_ns"] < ONTIME_TARGET_NS


@pytest.mark.parametrize("cell", grouped([c for c in CELLS if "_cc_" in c]))
def test_fault_switch_gate_contact_removed_fails_lvs(cell):
    built(cell)
    d = BUILD / "t_clamps" / f"fault_ms_{cell}"
    d.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(cli.gds(cell)))
    ms = ly.cell(f"{cell}_MS")
    cont, poly, act = (ly.layer(*L(n)) for n in ("Cont", "GatPoly", "Activ"))
    on_poly = kdb.Region(ms.shapes(cont)) & (kdb.Region(ms.shapes(poly)) - kdb.Region(ms.shapes(act)))
    gate_conts = [s for s in ms.shapes(cont).each() if not (kdb.Region(s.polygon) & on_poly).is_empty()]
    # cc_lv's switch (one finger) has exactly one gate contact; cc_hv's two-finger switch
    # has three on its poly bar: all of them go, so the gate floats in both
    if cell.endswith("_lv"):
        assert len(gate_conts) == 1, f"switch gate has {len(gate_conts)} contacts"
    assert gate_conts, "no switch gate contact found"
    for s in gate_conts:
        ms.shapes(cont).erase(s)
    ly.write(str(d / f"{cell}.gds"))
    r = run_lvs(d / f"{cell}.gds", ROOT / "cells" / cell / f"{cell}.cdl", d / "lvs")
    assert r.match is False


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_original_not_a_kit_cell(cell):
    from linkpad.verify.origin import equal_kit_cells
    built(cell)
    same, n = equal_kit_cells(cli.gds(cell), cell)
    assert n > 100 and same == [], same


def test_originality_check_catches_a_copied_kit_cell(tmp_path):
    """Damaged twin: the kit's sg13g2_Filler1000 renamed as if ours is found equal."""
    from linkpad.pdk import IO_GDS, kit_path
    from linkpad.verify.origin import equal_kit_cells
    ly = kdb.Layout()
    ly.read(str(kit_path(IO_GDS)))
    c = ly.cell("sg13g2_Filler1000")
    c.name = "linkpad_fake"
    ly.write(str(tmp_path / "fake.gds"))
    same, _ = equal_kit_cells(tmp_path / "fake.gds", "linkpad_fake", libs=("libs.ref/sg13g2_io/gds/sg13g2_io.gds",))
    assert "sg13g2_Filler1000" in same


@pytest.mark.xdist_group("linkpad_clamp_cc_lv")
def test_damage_inner_node_cut_fails_lvs():
    """Damaged twin: the Via4 cuts under the coupling cap's bottom plate removed, so node a
    no longer reaches the cap."""
    cell = "linkpad_clamp_cc_lv"
    built(cell)
    d = BUILD / "t_clamps" / "damage_cut"
    d.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(cli.gds(cell)))
    top = ly.cell(cell)
    mim = kdb.Region(top.begin_shapes_rec(ly.layer(*L("MIM"))))
    bot = mim.sized(int(0.6 / ly.dbu))           # the Metal5 plate under the MIM
    via4 = top.shapes(ly.layer(*L("Via4")))
    cut = [s for s in via4.each() if not (kdb.Region(s.polygon) & bot).is_empty()]
    assert cut, "no Via4 under the cap"
    for s in cut:
        via4.erase(s)
    ly.write(str(d / f"{cell}.gds"))
    r = run_lvs(d / f"{cell}.gds", ROOT / "cells" / cell / f"{cell}.cdl", d / "lvs")
    assert r.match is False


@pytest.mark.xdist_group("linkpad_clamp_cc_lv")
def test_damage_swapped_switch_terminals_fail_lvs(tmp_path):
    """Damaged twin (schematic side): the switch's drain and gate nets swapped in a CDL copy."""
    cell = "linkpad_clamp_cc_lv"
    built(cell)
    src = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    bad = re.sub(r"^MS b a ", "MS a b ", src, flags=re.M)
    assert bad != src
    (tmp_path / "bad.cdl").write_text(bad)
    r = run_lvs(cli.gds(cell), tmp_path / "bad.cdl", tmp_path / "lvs")
    assert r.match is False
