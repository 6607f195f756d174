"""The four rail clamps: sign-off (kit DRC, LVS against the hand CDL, abutment with the
kit's IO cells), views that match the drawing, parameter-file errors, and the measured
figures of the datasheets re-measured on the extracted netlists, with the mission's faults."""
import dataclasses
import json
import math
import re
import shutil
import sys

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT, built, cached, grouped
from linkpad import cli, families, params as P, pdk, report
from linkpad.pdk import L
from linkpad.sim import clamp as S
from linkpad.verify import clamp_measure as CM
from linkpad.verify.abut import build_array
from linkpad.verify.drc import run_drc
from linkpad.verify.lvs import run_lvs
from linkpad.verify.pex import run_pex

CELLS = [c for c in families.cells() if families.cell_family(c).NAME == "clamp"]
POWER_PAD = {"lv": "sg13g2_IOPadVdd", "hv": "sg13g2_IOPadIOVdd"}
ONTIME_TARGET_NS = 620.0


def dom(cell):
    return "hv" if "_hv" in cell else "lv"


# ---- parameter files
def _damaged(tmp_path, old, new):
    src = (ROOT / "tests" / "cases" / "linkpad_clamp_cc_lv.toml").read_text()
    assert old in src
    p = tmp_path / "bad.toml"
    p.write_text(src.replace(old, new, 1))
    return p


def unknown_targets(p):
    """Target figure names that the family's benches do not measure."""
    known = {k for k, *_ in report.FAST_COLS + report.GRID_COLS} | {"leak_hot_a"}
    return sorted(set(p["targets"]) - known)


@pytest.mark.parametrize("cell", CELLS)
def test_targets_name_measured_figures(cell):
    p = P.load(ROOT / "tests" / "cases" / f"{cell}.toml")
    assert p["targets"] and unknown_targets(p) == []


def test_targets_check_catches_a_misspelt_figure(tmp_path):
    p = P.load(_damaged(tmp_path, "ontime_ns = {", "on_time_ns = {"))
    assert unknown_targets(p) == ["on_time_ns"]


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


# ---- measured figures (Magic extraction with R and C), re-measured against the datasheet
# The datasheet (make all) holds every figure on its corner grid.  The clamps of
# tests/test_committed.CLAMPS_REMEASURED are re-measured on the whole grid there (and their
# sheets compared whole); linkpad_clamp_cc_hv here at each figure's sharpest corner only:
#   pulse (on-time, dips, rail) at tt: the shorter on-time of the cc cells;
#   1.33 A and the whole HBM at ss: the slow corner's higher rail;
#   leakage, power-on return and the 1 us ramp at ff@125: the most leakage and the easiest
#   trigger -- the cold corners' "> window" returns are the same bench at another temperature.
# (its whole grid and the rc clamps: UNMET.md's table of checks not run in CI, with the reason)
REMEASURE = ((("tt",), ("pulse",)), (("ss",), ("iforce", "hbm")), (("ff@125",), S.GRID))


def pex(cell):
    """One extraction per cell, shared by every test of the session (per worker)."""
    def run():
        built(cell)
        return run_pex(cli.gds(cell), cell, BUILD / "t_clamps" / cell / "pex").__dict__
    return type("Pex", (), cached(f"pex_{cell}", run))


def figures(cell):
    from test_committed import CLAMPS_REMEASURED, clamp_grid
    if cell in CLAMPS_REMEASURED:
        return clamp_grid(cell)

    def run():
        p = P.load(ROOT / "tests" / "cases" / f"{cell}.toml")
        out = {}
        for corners, tests in REMEASURE:
            r = CM.measure(p, pex(cell), BUILD / "t_clamps" / cell / "meas", corners, tests, workers=1)
            for k, per in r.items():
                out.setdefault(k, {}).update(per)
        return out
    return cached(f"fig_{cell}", run)


def same(k, v, want) -> bool:
    """A re-measured figure equals the printed one within report.TOL (plus the printing's
    own rounding); verdicts, dip counts and '> window' must be equal."""
    if isinstance(v, bool) or isinstance(want, bool) or k == "dips" or math.inf in (v, want):
        return v == want
    rel, ab = report.TOL[k]
    return abs(v - want) <= rel * abs(want) + ab + report.rounding(k, want)


def mismatches(fig, printed):
    """(figure, corner, measured, printed) where the re-measured figure is not the datasheet's;
    a figure the datasheet lacks is a mismatch too."""
    bad = []
    for k, per in fig.items():
        if k not in report.TOL:
            continue
        for c, v in per.items():
            txt = printed.get((c, k))
            if txt is None or not same(k, v, report.parse(k, txt)):
                bad.append((k, c, v, txt))
    return bad


def printed_rows(cell):
    return report.table_rows((ROOT / "cells" / cell / "DATASHEET.md").read_text(), cell)


# Re-measured here: the cc clamps (linkpad_clamp_cc_lv on its whole grid, linkpad_clamp_cc_hv
# at the REMEASURE corners); the rc clamps' sheets stand in UNMET.md's table of checks not run
# in CI, with the reason.
REMEASURED = [c for c in CELLS if "_cc_" in c]


@pytest.mark.parametrize("cell", grouped(REMEASURED))
def test_datasheet_figures_remeasured(cell):
    """Every figure re-measured (the whole grid, or the REMEASURE corners) is the
    datasheet's, at its stated tolerance (report.TOL)."""
    fig = figures(cell)
    printed = printed_rows(cell)
    assert printed, "datasheet has no rows for the cell: run make all"
    assert {k for k in fig if k in report.TOL} <= {k for _, k in printed}
    assert mismatches(fig, printed) == []


@pytest.mark.parametrize("cell", grouped(REMEASURED))
def test_datasheet_check_catches_a_wrong_figure(cell):
    """Damaged twin, one per figure: each re-measured figure of the datasheet copy moved
    beyond its tolerance (a time 10 %, a voltage 0.1 V, a current 20 %, a verdict flipped,
    a '> window' made a number) is refused."""
    fig = figures(cell)
    printed = printed_rows(cell)
    missed = []
    for k in {k for k in fig if k in report.TOL}:
        c = sorted(fig[k])[0]
        bad = dict(printed)
        bad[(c, k)] = report.damaged(k, printed[(c, k)])
        if not any(b[:2] == (k, c) for b in mismatches({k: {c: fig[k][c]}}, bad)):
            missed.append((k, c, printed[(c, k)], bad[(c, k)]))
    assert missed == []


@pytest.mark.xdist_group("linkpad_clamp_cc_lv")
def test_fault_coupling_cap_deleted_fails_ontime():
    """The on-time check the coupling-cap fault must fail (cc_lv meets >= 620 ns intact)."""
    cell = "linkpad_clamp_cc_lv"
    assert all(v >= ONTIME_TARGET_NS for v in figures(cell)["ontime_ns"].values())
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
    p = P.load(ROOT / "tests" / "cases" / f"{cell}.toml")
    r = CM.measure(p, px, d / "meas", corners=("tt",), tests=("pulse",), workers=1)
    assert r["ontime_ns"]["tt"] < ONTIME_TARGET_NS


def test_bench_refuses_a_singular_dc_point(tmp_path, monkeypatch):
    """The DC-path fix and its damaged twin: an extracted-style netlist whose node only
    capacitors reach gets a shunt and a determinate DC point; the same netlist without the
    shunt is refused by the bench (singular matrix), never measured."""
    net = (".subckt fl rail gnd\nX1 rail rail gnd gnd sg13_lv_nmos w=1u l=0.13u\n"
           "C1 rail flt 1f\nC2 flt gnd 1f $ **FLOATING\n.ends\n")
    px = type("Pex", (), {"netlist": str(_w(tmp_path / "fl.spice", net)), "subckt": "fl",
                          "ports": ["rail", "gnd"]})
    fixed = S.dut_from_pex(px, "rail", "gnd", "sg13_lv_nmos", 1e-6, 0.13e-6, "lv")
    assert "Rdcpath0 flt gnd" in fixed.text
    assert S.leak(fixed, "tt", 27.0, tmp_path / "ok", "ok") > 0
    broken = S.Dut(net, "fl", ["rail", "gnd"], "rail", "gnd", "rail", "sg13_lv_nmos", 0.13e-6, "lv")
    monkeypatch.setattr(S, "DC_SHUNT", "")      # no tie, no shunt: the node floats
    with pytest.raises(S.BenchError, match="singular"):
        S.leak(broken, "tt", 27.0, tmp_path / "bad", "bad")


def test_leakage_reached_by_the_transient_op_is_marked(tmp_path):
    """linkpad_clamp_cc_hv at tt@-40: ngspice finds no DC point and takes its transient-op
    fallback; the bench says so (leak_tran_op) and the datasheet's cell carries the mark.  At
    tt, 27 C the DC point converges and carries none."""
    cell = "linkpad_clamp_cc_hv"
    d = CM.dut(P.load(ROOT / "tests" / "cases" / f"{cell}.toml"), pex(cell))
    cold = S.leak_figures(d, "tt", -40.0, tmp_path, "cold")
    warm = S.leak_figures(d, "tt", 27.0, tmp_path, "warm")
    assert cold.get("leak_tran_op") is True and "leak_tran_op" not in warm, (cold, warm)
    figs = {"leak_a": {"tt@-40": cold["leak_a"], "tt": warm["leak_a"]},
            "poweron_return_ns": {"tt@-40": 800.0, "tt": 800.0}, "leak_tran_op": {"tt@-40": True}}
    rows = report.table_rows("\n".join(report._table(report.GRID_COLS, [(cell, c, figs) for c in ("tt@-40", "tt")])), cell)
    assert "not a leakage" in rows[("tt@-40", "leak_a")] and "against that current" in rows[("tt@-40", "poweron_return_ns")]
    assert "not a leakage" not in rows[("tt", "leak_a")]


def _w(path, text):
    path.write_text(text)
    return path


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


# ------------------------------------------------------------------ the kit's clamp rows
def kit_rail_problems(dut, run_dir):
    """The kit comparison rows' bench must drive the kit pad's own rail: at 1.33 A its clamp
    holds the rail within a few times the domain's limit (a rail on the wrong port floats, and
    the 1e14 ohm shunt then reads about 1.33e14 V)."""
    v = S.iforce(dut, "tt", 27.0, run_dir, "kit")["iforce_rail_v"]
    lim = S.DOMAINS[dut.domain]["limit"]
    return [] if v < 3 * lim else [f"{dut.name}: rail {v:.3g} V at {S.IFORCE_A} A (open rail?)"]


@pytest.mark.xdist_group("kit_rows")
def test_kit_rows_drive_the_kit_rail():
    assert kit_rail_problems(S.dut_kit("hv"), BUILD / "kit_rows" / "ok") == []


@pytest.mark.xdist_group("kit_rows")
def test_kit_rows_check_catches_a_wrong_port_order():
    """Damaged copy: the typed port order the kit rows once used (rail on the kit's vdd port)."""
    bad = dataclasses.replace(S.dut_kit("hv"), ports=["iovss", "iovdd", "vss", "vdd"])
    assert kit_rail_problems(bad, BUILD / "kit_rows" / "bad")


# ---- power-on return: judged on the window, not on the solver's final point
def _poweron_trace(step_at):
    """A synthetic rail current: 1 mA until 800 ns after the edge, then 1 pA, with a 100 pA
    step at `step_at` (the solver's final-point artefact, seen on cc_hv ss)."""
    t = [S.POWERON_EDGE + k * 5e-9 for k in range(round((S.POWERON_WINDOW + S.POWERON_PAST) / 5e-9) + 1)]
    iv = [1e-3 if tt < S.POWERON_EDGE + 800e-9 else 1e-12 for tt in t]
    iv[min(range(len(t)), key=lambda k: abs(t[k] - step_at))] = 1e-10
    return t, iv


def test_poweron_return_ignores_a_step_past_the_window():
    end = S.POWERON_EDGE + S.POWERON_WINDOW
    t, iv = _poweron_trace(end + S.POWERON_PAST)
    assert t[-1] > end and iv[-1] == 1e-10
    assert abs(S.return_time(t, iv, 2e-11, end) - 800e-9) <= 5e-9


def test_poweron_return_check_catches_judging_the_final_point():
    """Damaged copy: the window taken as the whole transient, final point included."""
    t, iv = _poweron_trace(S.POWERON_EDGE + S.POWERON_WINDOW + S.POWERON_PAST)
    assert S.return_time(t, iv, 2e-11, t[-1]) == math.inf


# linkpad_clamp_rc_lv extracted by Magic before it ran sealed, with a 16-character HOME (the case
# c-pex-home): the same R and C, device terminals on other nodes of the R networks.  The ff
# pulse bench stopped there ("Timestep too small") and `make all` failed.
RC_LV_HOME16 = ROOT / "tests" / "fixtures" / "cases" / "c-pex-home" / "linkpad_clamp_rc_lv_pex_home16.spice"


def _rc_lv_home16_pulse(out_dir):
    cell = "linkpad_clamp_rc_lv"
    text = RC_LV_HOME16.read_text()
    m = re.search(r"^\.subckt (\S+)((?:[^\n]*\n\+)*[^\n]*)", text, re.M)
    assert m and m.group(1) == f"{cell}_flat", f"{RC_LV_HOME16}: no .subckt {cell}_flat"
    px = type("Pex", (), {"netlist": str(RC_LV_HOME16), "subckt": m.group(1),
                          "ports": m.group(2).replace("\n+", " ").split()})
    p = P.load(ROOT / "tests" / "cases" / f"{cell}.toml")
    return CM.measure(p, px, out_dir, ("ff",), ("pulse",), workers=1)


def test_rc_lv_pulse_on_another_extraction(tmp_path):
    """The ff 27 C pulse bench on that netlist finishes and gives the datasheet's threshold,
    on-time, dips and rail at their stated tolerance (report.TOL); its first two runs (the
    runs the bench made before LARGE_RUNS) stopped, so the later ones were needed."""
    fig = _rc_lv_home16_pulse(tmp_path / "meas")
    assert set(fig) >= {"vth_v", "ontime_ns", "dips", "pulse_rail_v"}, sorted(fig)
    assert all(set(per) == {"ff"} for per in fig.values()), fig
    assert mismatches(fig, printed_rows("linkpad_clamp_rc_lv")) == []
    stops = sorted(x.name for x in (tmp_path / "meas").glob("ff_27_pulse.stop*.log"))
    assert stops[:2] == ["ff_27_pulse.stop0.log", "ff_27_pulse.stop1.log"], stops


def test_rc_lv_pulse_on_another_extraction_fails_with_the_first_two_runs_only(tmp_path, monkeypatch):
    """Deliberate test bug (a patch of the loaded module, not of the product's files): the bench
    with LARGE_RUNS cut to its first two runs, as it was before, stops on that netlist."""
    monkeypatch.setattr(S, "LARGE_RUNS", S.LARGE_RUNS[:2])
    with pytest.raises(RuntimeError, match="ngspice"):
        _rc_lv_home16_pulse(tmp_path / "meas")
