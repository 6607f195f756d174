"""Sign-off of every registry cell, the same steps for every family: kit DRC (recommended and
antenna rules on), kit LVS against the hand CDL (verdict parsed), and the originality XOR
against the kit's libraries.  (Views, LEF pins, abutment and targets have their own files;
each family's file holds its damaged copies.)"""
import pytest

from conftest import BUILD, ROOT, built, cached, grouped
from linkpad import cli, families
from linkpad.verify.drc import run_drc
from linkpad.verify.connect import run_connectivity
from linkpad.verify.origin import equal_kit_cells

CELLS = cli.cells()
# a device-less family (LVS = "connectivity") is signed off by linkpad.verify.connect: the kit
# LVS extracts no circuit from it, so a comparison proves nothing about its wiring
CONNECTIVITY = [c for c in CELLS if getattr(families.cell_family(c), "LVS", "kit") == "connectivity"]
# a family with device-less nets beside its devices (LVS = "kit+nets", linkpad_lvds_tap: wires and
# a substrate tie): the kit LVS purges such nets on both sides, so linkpad.verify.connect's
# named-net check runs with it (its damaged copies: tests/test_lvds_tap.py)
KIT_NETS = [c for c in CELLS if getattr(families.cell_family(c), "LVS", "kit") == "kit+nets"]


def drc(cell):
    return cached(f"drc_{cell}", lambda: run_drc(built(cell), BUILD / "cells" / cell / "drc", mp=1,
                                                 antenna=True).__dict__)


def lvs(cell):
    """The cell LVS (linkpad.cli.lvs_of: by family, with the name pairing, the metal short
    check and the port order) of the built cell."""
    return cached(f"lvs_{cell}", lambda: cli.lvs_of(cell, built(cell), BUILD / "cells" / cell / "lvs").__dict__)


def origin(cell):
    """(kit cells equal to the cell, kit cells compared): the originality XOR, once per run."""
    return tuple(cached(f"origin_{cell}", lambda: list(equal_kit_cells(built(cell), cell))))


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_drc_clean_recommended_and_antenna(cell):
    r = drc(cell)
    assert r["count"] == 0, r["by_rule"]


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_lvs_match(cell):
    assert lvs(cell)["match"] is True


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_not_a_kit_cell(cell):
    same, n = origin(cell)
    assert same == [] and n > 100


@pytest.mark.parametrize("cell", grouped(CONNECTIVITY))
def test_connectivity_damaged_copies_fail(cell):
    """The same check on copies of the cell without one via level each (and without any via):
    every one must come apart into more than one net."""
    import gdstk
    from linkpad.pdk import L, VIAS
    d = BUILD / "cells" / cell / "connect_damaged"
    d.mkdir(parents=True, exist_ok=True)
    lib0 = gdstk.read_gds(built(cell))
    drawn = [v for v in VIAS if any(c.get_polygons(layer=L(v)[0], datatype=L(v)[1]) for c in lib0.cells)]
    assert drawn
    for vias in [[v] for v in drawn] + [drawn]:
        lib = gdstk.read_gds(built(cell))
        for c in lib.cells:
            c.filter([L(v) for v in vias], remove=True)
        gds = d / f"no_{'_'.join(vias)}.gds"
        lib.write_gds(str(gds))
        r = run_connectivity(gds, cell)
        assert r.match is False and r.nets > 1, (vias, r.detail)


# ---------------------------------------------------------------- gates on ring nets
# In a ring the supply nets carry the whole ring's metal (Metal3..TopMetal2 around the die):
# a gate tied straight to one fails the kit's antenna rule Ant.e in the chip, though the cell
# alone passes (blocks/lvds_demo saw 20 such markers: the always-on pull-ups of the bias and
# cc clamp cells).  The hand CDLs, the schematics of record, must take such a level through a
# device (the cells use a ptap1 substrate tie).
@pytest.mark.parametrize("cell", CELLS)
def test_no_gate_on_a_ring_net(cell):
    from linkpad.netlist import gates_on_nets
    from linkpad.pdk import RING_NETS
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    assert gates_on_nets(cdl.read_text(), RING_NETS, str(cdl)) == []


def test_gate_check_catches_a_gate_on_a_ring_net():
    """Damaged copy: the bias cell's start-up PMOS with its gate back on iovss."""
    from linkpad.netlist import gates_on_nets
    from linkpad.pdk import RING_NETS
    text = (ROOT / "cells" / "linkpad_lvds_bias" / "linkpad_lvds_bias.cdl").read_text()
    bad = text.replace("MS1 st gt iovdd", "MS1 st iovss iovdd")
    assert bad != text
    assert gates_on_nets(bad, RING_NETS) == ["linkpad_lvds_bias.MS1: G = iovss"]
