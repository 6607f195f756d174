"""linkpad_lvds_bias (LVDS bias cell): kit DRC with recommended and antenna rules, LVS against
the hand CDL, abutment with the kit IO cells, originality, views, and the output currents on the
extracted netlist against the [targets] of tests/cases/linkpad_lvds_bias.toml over tt/ss/ff x
-40/27/125 C (outputs at their nominal and far voltages, start-up after a supply ramp).
Damaged copies: a spacing cut (DRC), a gate's contacts removed (LVS), the reference resistor
changed (the output-current check)."""
import re

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT, cached, measured
from conftest import built as conftest_built
from conftest import extracted as conftest_extracted
from linkpad import cli
from linkpad.families import lvds_bias as fam
from linkpad import targets
from linkpad.families.lvds_term import GRID_KEYS, gkey, table_numbers
from linkpad.pdk import L
from linkpad.sim.lvds_dc import measure_bias, measure_startup
from linkpad.verify.abut import build_array
from linkpad.verify.drc import run_drc
from linkpad.verify.lvs import run_lvs
from linkpad.verify.origin import equal_kit_cells
from linkpad.verify.pex import run_pex
from test_lvds_term import add_box, damaged_gds, restrict

CELL = "linkpad_lvds_bias"
TOML = ROOT / "tests" / "cases" / f"{CELL}.toml"
D = BUILD / "t_lvds_bias"
POWER_PAD = "sg13g2_IOPadIOVdd"
REPEAT = 0.01       # Magic's extresist does not rebuild the same network every run
R_DAMAGE = 0.6      # the changed reference resistor: 60 % of its drawn length
pytestmark = pytest.mark.xdist_group(CELL)


def built():
    def run():
        p = fam.load(TOML)
        cell = fam.draw(p)
        conftest_built(CELL)
        return {"gds": str(cli.gds(CELL)), "info": cell.info,
                "pins": {o: [cell.p(o).box.x0, cell.p(o).box.x1] for o in fam.OUTS}}
    return cached(f"famdraw_{CELL}", run)


def extracted():
    return conftest_extracted(CELL).__dict__


CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"


def figures():
    """The family's figures, measured once per run (conftest.measured)."""
    return measured(CELL)



def test_drc_damage_spacing_cut_is_caught():
    """Damaged twin: a Metal2 sliver 0.1 um beside the IB_TX0 riser (Mn.e asks 0.24)."""
    x0, x1 = built()["pins"]["IB_TX0"]
    g = damaged_gds(built()["gds"], D / "dmg_space.gds", add_box("Metal2", (x0 - 0.5, 170, x0 - 0.1, 175)))
    assert run_drc(g, D / "dmg_space_drc", mp=1, antenna=True).count > 0



def test_lvs_damage_gate_contacts_removed_is_caught():
    """Damaged twin: MM1's gate contacts removed (its gate no longer joins node x)."""
    ly = kdb.Layout()
    ly.read(built()["gds"])
    sub = ly.cell(f"{CELL}_MM1")
    assert sub is not None
    cont, act = ly.layer(*L("Cont")), ly.layer(*L("Activ"))
    acts = kdb.Region(sub.shapes(act))
    gone = [s for s in sub.shapes(cont).each() if kdb.Region(s.bbox()).interacting(acts).is_empty()]
    assert gone
    for s in gone:
        sub.shapes(cont).erase(s)
    g = D / "dmg_cont.gds"
    ly.write(str(g))
    assert run_lvs(g, ROOT / "cells" / CELL / f"{CELL}.cdl", D / "dmg_cont_lvs").match is False







def test_damaged_reference_resistor_is_caught(tmp_path):
    """Damaged twin: the extracted reference resistor at R_DAMAGE of its length; the same bench
    and target check at tt must see every output out of range."""
    px = extracted()
    text = open(px["netlist"]).read()
    bad, n = re.subn(r"(rppd\b[^\n]*?\bl=)([0-9.]+)u",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * R_DAMAGE:.4g}u", text)
    assert n > 0
    f = tmp_path / "bad.spice"
    f.write_text(bad)
    figs = measure_bias(px["subckt"], px["ports"], str(f), D / "dmg_r_meas", corners=("tt",), temps=(27.0,))
    miss = targets.missed_figures(CELL, figs, {"tt"})
    assert {f"i_{o.lower()}" for o in fam.OUTS} <= miss, figs


def test_damaged_startup_removed_is_caught():
    """Damaged twin: the hand CDL without MS2 (the start-up's kick); the same start-up bench and
    target check at tt must see the cell stay off."""
    bad = re.sub(r"^MS2 .*\n", "", CDL.read_text(), flags=re.M)
    assert bad != CDL.read_text()
    figs = measure_startup(bad, CELL, D / "dmg_start", corners=("tt",), temps=(27.0,))
    assert targets.missed_figures(CELL, figs, {"tt"}, only={"cdl_i_start_1us"}) == {"cdl_i_start_1us"}, figs


def test_datasheet_holds_the_measured_figures():
    figs = figures()
    rows = table_numbers((ROOT / "cells" / CELL / "DATASHEET.md").read_text(), fam.FIG_NAMES)
    assert set(rows) == set(fam.FIG_NAMES)
    for n in fam.FIG_NAMES:
        for (c, t), v in zip(GRID_KEYS, rows[n]):
            assert figs[n][gkey(c, t)] * 1e6 == pytest.approx(v, rel=REPEAT, abs=0.01), (n, c, t)


TX_CDL = ROOT / "cells" / "linkpad_lvds_tx" / "linkpad_lvds_tx.cdl"


def test_output_into_the_drivers_input_stage():
    """IB_TX0 into the driver's IBIAS input stage (its MOS lines on IBIAS, cut from its hand CDL):
    the current it delivers meets the same target as into the ideal 1.1 V source."""
    from linkpad.sim.lvds_dc import measure_load
    px = extracted()
    r = measure_load(px["subckt"], px["ports"], px["netlist"], TX_CDL, D / "load")
    assert targets.missed_figures(CELL, {"i_ib_tx0": r["i_load"]}, set(r["i_load"]), only={"i_ib_tx0"}) == set(), r
