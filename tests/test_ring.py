"""The pad-ring test chip (blocks/ring_clamps): every linkpad cell placed by OpenROAD's pad
commands beside sg13g2_io cells; supplies by abutment, DRC and LVS in place."""
import json
import os
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT
from linkpad import cli


@pytest.fixture(scope="module")
def ring():
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2",
               TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))
    p = subprocess.run([sys.executable, str(ROOT / "blocks" / "ring_clamps" / "ring.py"), "all"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    (BUILD / "ring_test.log").write_text(p.stdout + p.stderr)
    res = json.loads((ROOT / "build" / "ring_clamps" / "results.json").read_text())
    return p.returncode, res


@pytest.mark.xdist_group("ring")
def test_ring_places_every_cell(ring):
    rc, res = ring
    placed = {c if isinstance(c, str) else c.get("name") for c in res["cells"]}
    assert set(cli.cells()) <= placed, (sorted(placed), cli.cells())


@pytest.mark.xdist_group("ring")
def test_ring_supplies_by_abutment(ring):
    rc, res = ring
    assert res["supply"]["ok"] is True


@pytest.mark.xdist_group("ring")
def test_ring_drc_zero_on_linkpad_cells(ring):
    rc, res = ring
    assert res["drc"]["linkpad_markers"] == [], res["drc"]["linkpad_markers"][:5]
    assert res["drc"]["count"] > 0     # the run did find the platform bondpad markers: DRC really ran


@pytest.mark.xdist_group("ring")
def test_ring_lvs_in_place(ring):
    rc, res = ring
    assert res["lvs"], "no LVS results"
    for r in res["lvs"]:
        assert r["cell_in_merged_gds"] == "match", r["cell"]
        assert all(x["verdict"] == "match" for x in r.get("in_place", [])), r["cell"]
    assert rc == 0
