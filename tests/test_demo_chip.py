"""The LVDS demonstrator chip (blocks/lvds_demo): ORFS flow, whole-chip DRC/LVS, STA and the
extracted loop, audited against tests/cases/lvds_demo.toml and UNMET.md.  Run by `make demo`
(its own pytest session): 25-58 min on 2 cores (the on-chip loop's chip and its eight loop
runs: 58 min on a shared host, 2026-12-17), and `make test` 27-47 min there (docs/ci-report.md):
together over the 60-min CI budget (blocks/lvds_demo/README.md).  See tests/test_demo.py for the fast logic checks."""
import json
import shutil
import os
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT, cached, extracted
from linkpad import cli, targets

RESULTS = ROOT / "build" / "lvds_demo" / "results.json"
LOOP_STEP = 0.5      # Gb/s: the loop bench's rate grid step (linkpad/sim/demo.py RATES_GBPS)


# ------------------------------------------------------------------ chip
BLOCK = "lvds_demo"
sys.path.insert(0, str(ROOT / "blocks" / "lvds_demo"))


def run_demo(**env_over):
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2",
               TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"), **env_over)
    env.pop("LVDS_DEMO_BORROW", None)          # sign-off never borrows views
    return subprocess.run([sys.executable, str(ROOT / "blocks" / "lvds_demo" / "demo.py"), "all"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def read_results(rc, results=RESULTS):
    """This run's results: the file must exist and the run must have finished every step
    (a run writes results.json after each step; only a finished one carries its verdict)."""
    if not results.exists():
        raise AssertionError(f"demo run (exit {rc}) left no results.json; see build/tests/demo_test.log")
    res = json.loads(results.read_text())
    if "verdict" not in res or "t_total" not in res:
        raise AssertionError(f"demo run (exit {rc}) left unfinished results (steps {sorted(k for k in res if k.startswith('t_'))})")
    return res


@pytest.fixture(scope="module")
def demo_chip():
    RESULTS.unlink(missing_ok=True)
    p = run_demo()
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "demo_test.log").write_text(p.stdout + p.stderr)
    return p.returncode, read_results(p.returncode)


@pytest.mark.xdist_group("demo")
def test_demo_flow_runs_with_linkpad_cells_only(demo_chip):
    rc, res = demo_chip
    assert res.get("t_orfs"), "the flow did not run"
    assert res["standins"] == [], f"stand-ins in the ring: {res['standins']}"
    assert not res.get("borrowed"), f"views borrowed from other worktrees: {res['borrowed']}"
    assert res["bondpad"]["standin"] is False, "platform bondpad stands in for linkpad_bondpad"


@pytest.mark.xdist_group("demo")
def test_demo_places_every_linkpad_cell(demo_chip):
    """The one demonstrator chip holds every registry cell (the bond pad as place_bondpad's
    master; of the ring fillers, the widths its gaps take), and its ring holds no kit cell:
    our corner at every corner and only our fillers in the gaps."""
    import demo
    rc, res = demo_chip
    fills, corner = demo.ring_fill_cells()
    masters = [i["master"] for i in res["instances"]]
    placed = set(masters) | {res["bondpad"]["master"]}
    want = set(cli.cells()) - set(fills)
    assert want <= placed, sorted(want - placed)
    assert placed & set(fills), "no linkpad filler in the ring"
    assert masters.count(corner) == 4, masters.count(corner)
    # the whole-chip LVS netlist names every kit ring cell (filler, corner) it met
    assert res["lvs_chip"]["kit_ring_cells"] == [], res["lvs_chip"]["kit_ring_cells"]


@pytest.mark.xdist_group("demo")
def test_demo_supplies_by_abutment(demo_chip):
    """Every linkpad supply pin is on a net right after connect_by_abutment (before any
    global connect: the control shows core cells still open then), and on its own ring net
    in the final database."""
    rc, res = demo_chip
    s = res["supply"]
    assert s["control_ok"], s["after_abutment"][-3:]
    assert s["unconnected_after_abutment"] == [] and s["unconnected_final"] == [] and s["wrong_net_final"] == [], s
    assert s["missing_cells"] == [] and s["pins_checked"] > 0
    assert s["ok"] is True


@pytest.mark.xdist_group("demo")
def test_demo_terminations_against_their_receivers(demo_chip):
    """Each termination sits against its receiver's left edge (the pair port joins the pad
    nets there: no routed wire); the whole-chip LVS then sees the pad nets whole."""
    import chip
    rc, res = demo_chip
    assert [(p["term"], p["rx"]) for p in res["pairs"]] == [(t, r) for t, r, _ in chip.PAIRS]
    # a mover takes its row's orientation (R0 SOUTH, MX NORTH), mirrored when the plan says so
    import demo
    assert demo.pair_orient_problems(res["pairs"]) == [], res["pairs"]   # damaged copy: test_demo.py
    assert all(p["abut"] for p in res["pairs"]), res["pairs"]


@pytest.mark.xdist_group("demo")
def test_demo_each_linkpad_cell_lvs_in_place(demo_chip):
    """Every linkpad cell with devices matches its hand CDL out of the merged GDS, as a cell
    and in place.  A device-less cell (LVS = "connectivity": the bond pad, which the kit LVS
    extracts no circuit from) is proven by its own connectivity check and, in the chip, by the
    whole-chip LVS, where its metal is part of each pad's net."""
    from linkpad import families
    rc, res = demo_chip
    rows = {r["cell"]: r for r in res["lvs_cells"]}
    ring = {i["master"] for i in res["instances"] if i["master"].startswith("linkpad_")
            and getattr(families.cell_family(i["master"]), "LVS", "kit") != "connectivity"}
    assert ring <= set(rows), sorted(ring - set(rows))
    for c, r in rows.items():
        assert r["cell_in_merged_gds"] == "match", c
        assert r.get("in_place") and all(x["verdict"] == "match" for x in r["in_place"]), (c, r.get("in_place"))


@pytest.mark.xdist_group("demo")
def test_demo_drc_lvs_sta_figures_met_or_listed(demo_chip):
    """DRC, LVS and STA figures of this run against tests/cases/lvds_demo.toml, audited
    against UNMET.md as the cells' figures are (the loop's figure is audited with the loop)."""
    import demo
    rc, res = demo_chip
    assert res["drc"]["antenna"] is True
    assert {"linkpad_lvds_tx", "linkpad_lvds_rx"} <= set(res["sta"]["tt"]["our_liberty"]), res["sta"]["tt"]
    assert res["lvs_chip"]["no_cdl"] == [], res["lvs_chip"]["no_cdl"]
    rows = [r for r in targets.compare(BLOCK, demo.figures(res)) if not r.figure.endswith("loop_max_rate_gbps")]
    probs = targets.audit(rows, targets.read_unmet(), {BLOCK})
    probs = [p for p in probs if "loop_max_rate_gbps'" not in p]
    assert probs == [], "\n".join(probs)


# ------------------------------------------------------------------ extracted loop
@pytest.fixture(scope="module")
def loop():
    """The extracted loop's sweep (linkpad/sim/demo.py), once per session. It needs the
    driver and receiver cells in this tree: until they are, it fails (never a made-up rate)."""
    from linkpad.sim import demo as loopbench
    assert loopbench.pending() == [], f"loop bench pending: {loopbench.pending()}"
    pex = {c: extracted(c) for c in loopbench.CELLS.values()}      # conftest's one extraction per cell
    # per corner the target's rate and the grid step below it (~4 min per 127-bit extracted
    # loop run, the corners side by side): clean at the target -> '> target'; clean only
    # below -> that rate (the miss is a number); errors at both -> '< lower rate'
    rates = {c: tuple(r for r in loopbench.RATES_GBPS if t.lo - LOOP_STEP - 1e-9 <= r <= t.lo + 1e-9)
             for t in targets.load(BLOCK) if t.figure == "loop_max_rate_gbps" for c in t.at}
    return loopbench, cached("demo_loop", lambda: loopbench.measure(BUILD / "demo_loop", pex, rates))


@pytest.mark.xdist_group("demo")
def test_demo_loop_rate_met_or_listed(loop):
    loopbench, m = loop
    rows = [r for r in targets.compare(BLOCK, m["figures"]) if r.figure.endswith("loop_max_rate_gbps")]
    assert {r.figure for r in rows} == {"loop_max_rate_gbps", "board_loop_max_rate_gbps"}, rows
    probs = targets.audit(rows, targets.read_unmet(), {BLOCK})
    probs = [p for p in probs if "loop_max_rate_gbps'" in p]
    assert probs == [], "\n".join(probs)


@pytest.mark.xdist_group("demo")
def test_demo_loop_models_at_least_the_routed_pair(loop, demo_chip):
    """The on-chip loop is simulated with the rule's pair at the study's chosen length; the
    pair the chip routes must be no longer (else the loop's figure would flatter the chip)."""
    import demo
    loopbench, m = loop
    rc, res = demo_chip
    assert demo.loop_covers_pair(m["pair"], res["pair"]) == [], (res["pair"], m["pair"])   # damaged copies: test_demo.py


@pytest.mark.xdist_group("demo")
def test_demo_loop_termination_catches_cut_leg(loop):
    """At the first corner's lowest swept rate: the terminated loop's swing at the receiver's pads sits in
    the TIA-644 window with zero errors; the damaged copy (one termination leg cut) fails the
    same check."""
    loopbench, m = loop
    good, cut = m["good"], m["cut"]
    assert good["errors"] == 0, good
    assert loopbench.termination_check(good) == [], good
    assert loopbench.termination_check(cut), cut


@pytest.mark.xdist_group("demo")
def test_demo_catches_failed_rerun_without_stale_results(demo_chip):
    """Damaged re-run: the platform is missing (FLOW_HOME points nowhere). After the good
    run, the failing run must exit non-zero and the good run's results must be gone, so the
    reader the tests use fails instead of returning the earlier run's figures.
    (Runs last in the demo group: the good results are read into the fixture first.)"""
    rc, res = demo_chip
    assert RESULTS.exists() and read_results(rc)["t_orfs"]   # the good run's results are there first
    # the re-run goes to its own folder (BLOCK_BUILD), seeded with the good run's results, so
    # the chip and results of the good run stay in build/lvds_demo for the user
    base = BUILD / "demo_damaged"
    stale = base / "lvds_demo" / "results.json"
    stale.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(RESULTS, stale)
    p = run_demo(FLOW_HOME=str(BUILD / "no_such_flow"), BLOCK_BUILD=str(base))
    (BUILD / "demo_test_damaged.log").write_text(p.stdout + p.stderr)
    assert p.returncode != 0
    with pytest.raises(AssertionError, match="left no results.json|left unfinished results"):
        read_results(p.returncode, stale)
    assert not stale.exists() or "t_orfs" not in json.loads(stale.read_text())
    assert read_results(rc)["t_orfs"]           # the good run's results untouched
