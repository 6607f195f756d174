"""linkpad_lvds_tx: sign-off (kit DRC with antenna, kit LVS against the hand CDL), figures on
the Magic-extracted netlist against tests/cases/linkpad_lvds_tx.toml [targets], the Verilog
model against the extracted netlist, the Liberty tables against a re-simulated arc, and the
damaged twins each check must catch:
  spacing cut (DRC), a switch gate contact removed (LVS), the CMFB sense resistor cut (VOS),
  A and EN swapped (logic), an inverted Verilog model (logic), a Liberty delay halved (arc).
One build, DRC, LVS and extraction per session (conftest.cached)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT, cached, extracted, measured
from linkpad.draw.core import write_gds
from linkpad.families import lvds_tx as fam
from linkpad.pdk import L
from linkpad.sim import lvds
from linkpad.verify.drc import run_drc
from linkpad.verify.lvs import run_lvs
from linkpad.verify.pex import run_pex
from linkpad.views import liberty as lib

pytestmark = pytest.mark.xdist_group("linkpad_lvds_tx")   # the worker of the generic tests of this cell

CELL = "linkpad_lvds_tx"
OUT = BUILD / CELL
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
UNMET = ROOT / "UNMET.md"


def _gds():
    def make():
        OUT.mkdir(parents=True, exist_ok=True)
        c = fam.draw(fam.params(CELL))
        write_gds(c, OUT / f"{CELL}.gds")
        return {"gds": str(OUT / f"{CELL}.gds"), "info": c.info}
    return cached(f"{CELL}_gds", make)["gds"]


def _pex():
    """conftest's one extraction of the cell, shared with the generic tests."""
    return extracted(CELL)


def _figures():
    """The family's figures, measured once per run on every target corner (conftest); the
    targets audit (tests/test_targets.py) compares them with UNMET.md."""
    return measured(CELL)


# ------------------------------------------------------------------ DRC
def _window(src, dst, box):
    """A copy of the layout clipped to box (um): DRC on a window is seconds, not minutes."""
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    ci = ly.clip(top.cell_index(), kdb.DBox(*box))
    ly.cell(ci).name = "win"
    ly.write(str(dst), kdb.SaveLayoutOptions())
    out = kdb.Layout()
    out.read(str(dst))
    for c in list(out.each_cell()):
        if c.name != "win" and c.parent_cells() == 0:
            out.delete_cell(c.cell_index())
    out.write(str(dst))
    return "win"


# a spot where the PADP riser runs beside the iovss spine (Metal2, Mn.f apart)
def _riser_gap():
    from linkpad import lvds_tx as lay
    f = __import__("linkpad.pdk", fromlist=["frame"]).frame()
    x_spine1 = lay.EDGE + lay.SPINE_W
    x_riser0 = max(x_spine1 + lay.M2_SP, f.pad_pin[0].x0 + lay.M2_SP)
    return x_spine1, x_riser0


def test_drc_spacing_cut_damage():
    """The gap between the iovss spine and the PADP riser cut to 0.1 um: DRC must flag it
    (window DRC of the same spot, clean copy against damaged copy)."""
    x1, x0 = _riser_gap()
    y = 10.0
    box = (x1 - 4, y - 4, x0 + 6, y + 4)
    good, bad = OUT / "win_good.gds", OUT / "win_bad.gds"
    top = _window(_gds(), good, box)
    ly = kdb.Layout()
    ly.read(str(good))
    li = ly.layer(*L("Metal2"))
    ly.cell(top).shapes(li).insert(kdb.DBox(x1 + 0.1, y - 1, x0 + 0.5, y + 1))
    ly.write(str(bad))
    rg = run_drc(good, OUT / "drc_win_good", topcell=top)
    rb = run_drc(bad, OUT / "drc_win_bad", topcell=top)
    assert rb.count > rg.count, (rg.by_rule, rb.by_rule)
    assert any(k.startswith(("M2.b", "M2.f", "Mn")) for k in set(rb.by_rule) - set(rg.by_rule)) or \
        any(rb.by_rule.get(k, 0) > rg.by_rule.get(k, 0) for k in rb.by_rule if k.startswith("M2")), rb.by_rule


# ------------------------------------------------------------------ LVS


def test_lvs_switch_gate_contact_removed_damage():
    """The gate contacts of the PADP pull-up switch MP1 removed: LVS must not match."""
    ly = kdb.Layout()
    ly.read(_gds())
    cell = ly.cell(f"{CELL}_MP1")
    cont, poly, act = (ly.layer(*L(n)) for n in ("Cont", "GatPoly", "Activ"))
    acts = kdb.Region(cell.shapes(act))
    gone = 0
    for s in list(cell.shapes(cont).each()):
        if not kdb.Region(s.polygon).overlapping(acts).is_empty():
            continue                                 # S/D contacts stay
        if not kdb.Region(s.polygon).overlapping(kdb.Region(cell.shapes(poly))).is_empty():
            cell.shapes(cont).erase(s)
            gone += 1
    assert gone > 0
    bad = OUT / "lvs_gate_cut.gds"
    ly.write(str(bad))
    r = run_lvs(bad, CDL, OUT / "lvs_gate_cut")
    assert not r.match


# ------------------------------------------------------------------ figures


STATIC = ("vod", "vod_max", "vos_lo", "vos_hi", "dvod", "dvos", "isc", "i_off")


def test_pad_capacitance_measured():
    fig = _figures()
    for c in ("tt", "ss"):
        v = fig["c_pad"][c]
        assert 0.1e-12 < v < 10e-12, v       # a pad with ESD diodes: a physical range, not a target


def test_vos_sense_resistor_cut_damage():
    """RS1A (PADP to the CMFB sense) opened in the extracted netlist: the VOS check fails."""
    px = _pex()
    text = Path(px.netlist).read_text()
    lines = text.splitlines()
    hit = [i for i, l in enumerate(lines) if re.search(r"\brppd\b", l) and " PADP" in " " + l
           and "l=10u" in l and "w=0.5u" in l]
    assert len(hit) == 1, hit
    t = lines[hit[0]].split()
    lines[hit[0]] = f"R_cut {t[1]} {t[2]} 1e12"
    bad = OUT / "pex_rs_cut.spice"
    bad.write_text("\n".join(lines) + "\n")
    p = fam.params(CELL)
    d = fam.dut(px, str(bad))
    r = lvds.static_op(d, "tt", 27.0, OUT / "meas_rs_cut")
    tg = p["targets"]
    ok = tg["vos_lo"]["min"] <= r["vos_lo"] and r["vos_hi"] <= tg["vos_hi"]["max"] and \
        tg["vod"]["min"] <= r["vod"] <= tg["vod"]["max"]
    assert not ok, r


# ------------------------------------------------------------------ logic vs Verilog
# The figure logic_mismatches (target 0) is measured by the family (fam.measure, one place) and
# audited with every figure by tests/test_targets.py; here: the damaged twins of that check.
def _logic(corner, swap=False):
    return fam.logic_states(fam.dut(_pex()), corner, OUT / "logic", swap=swap)


def _model(vtext):
    return "".join(fam.verilog_states(vtext, CELL, lvds.vectors(), OUT / "vsim"))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_logic_figure_is_the_recount(corner):
    """The audited figure equals a recount of the same states against the model."""
    n = fam.mismatches(_logic(corner), _model(fam.verilog(None, fam.params(CELL))))
    assert _figures()["logic_mismatches"][corner] == n


def test_inverted_model_damage():
    got = _logic("tt")
    v = fam.verilog(None, fam.params(CELL))
    bad = v.replace("assign PADP = EN ? A : 1'bz;", "assign PADP = EN ? ~A : 1'bz;") \
           .replace("assign PADN = EN ? ~A : 1'bz;", "assign PADN = EN ? A : 1'bz;")
    assert bad != v
    assert fam.mismatches(got, _model(bad)) > fam.mismatches(got, _model(v)), got


def test_a_en_swapped_damage():
    """A and EN exchanged at the cell's pins: the comparison with the model must fail."""
    got = _logic("tt", swap=True)
    want = _model(fam.verilog(None, fam.params(CELL)))
    assert fam.mismatches(got, want) > fam.mismatches(_logic("tt"), want), (got, want)


# ------------------------------------------------------------------ views


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_reads_in_opensta(corner):
    f = ROOT / "cells" / CELL / f"{CELL}_{corner}.lib"
    tcl = OUT / f"sta_{corner}.tcl"
    OUT.mkdir(parents=True, exist_ok=True)
    tcl.write_text(f"read_liberty {f}\nreport_lib_cell {CELL}_{corner}/{CELL}\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "Error" not in log and "A -> PADP" in log, log


def test_liberty_halved_delay_damage():
    """A copy of the tt Liberty with A -> PADP cell_rise halved differs from a fresh
    characterisation (tests/test_committed.py: every table of both corners is compared there;
    the independent bench of tests/test_liberty_independent.py checks each entry type)."""
    from test_committed import fresh_lib
    from linkpad.views.textdiff import differences
    text = (ROOT / "cells" / CELL / f"{CELL}_tt.lib").read_text()
    bad = lib.scale_table(text, CELL, "PADP", "A", "cell_rise", 0.5, "combinational")
    assert differences(bad, fresh_lib(CELL, "tt"))


# ------------------------------------------------------------------ ring fit


# ------------------------------------------------------------------ switching (target rates)
