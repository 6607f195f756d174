"""Committed views (LEF, Verilog) equal what the drawing gives, for every registry cell;
LEF pins sit on drawn pin shapes.  The damaged copies go through the same checks."""
import re
import shutil

import klayout.db as kdb
import pytest

from conftest import ROOT, built, grouped
from linkpad import cli, pdk
from linkpad.pdk import L

CELLS = cli.cells()


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_views_match_committed(cell):
    assert cli.views_differ(cell) == [], "committed views differ from the drawing: run make views"


@pytest.mark.xdist_group(CELLS[0])
def test_views_check_catches_a_stale_lef(tmp_path):
    """Damaged twin: a committed LEF one micron narrower than the drawing."""
    cell = CELLS[0]
    for f in (ROOT / "cells" / cell).glob(f"{cell}.*"):
        shutil.copy(f, tmp_path / f.name)
    lef = tmp_path / f"{cell}.lef"
    src = lef.read_text()
    bad = re.sub(r"SIZE (\d+)\.000 BY", lambda m: f"SIZE {int(m.group(1)) - 1}.000 BY", src, count=1)
    assert bad != src
    lef.write_text(bad)
    assert cli.views_differ(cell, tmp_path) == [f"{cell}.lef"]


def lef_pins_on_shapes(lef_path, gds_path, cell):
    lef = pdk.parse_lef(lef_path)
    m = lef.macros[cell]
    ly = kdb.Layout()
    ly.read(str(gds_path))
    top = ly.cell(cell)
    bad = []
    for pin in m.pins.values():
        for r in pin.rects:
            li = ly.layer(*L(r.layer + ".pin"))
            drawn = kdb.Region(top.begin_shapes_rec(li))
            want = kdb.Region(kdb.DBox(r.x0, r.y0, r.x1, r.y1).to_itype(ly.dbu))
            if not (want - drawn).is_empty():
                bad.append((pin.name, r.layer, r.y0))
    return bad


@pytest.mark.parametrize("cell", grouped(CELLS))
def test_lef_pins_sit_on_drawn_pin_shapes(cell):
    assert lef_pins_on_shapes(ROOT / "cells" / cell / f"{cell}.lef", built(cell), cell) == []


@pytest.mark.xdist_group(CELLS[0])
def test_lef_pin_moved_off_shape_is_caught(tmp_path):
    cell = CELLS[0]
    src = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
    bad = re.sub(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;",
                 lambda m: f"RECT {m.group(1)} {float(m.group(2)) + 1:.3f} {m.group(3)} "
                           f"{float(m.group(4)) + 1.5:.3f} ;", src, count=1)
    assert bad != src
    (tmp_path / "bad.lef").write_text(bad)
    assert lef_pins_on_shapes(tmp_path / "bad.lef", built(cell), cell) != []
