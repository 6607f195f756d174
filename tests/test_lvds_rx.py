"""linkpad_lvds_rx: kit DRC (recommended + antenna) and LVS, the extracted netlist against the
Verilog model on the same vectors (tt and ss), the Liberty (OpenSTA reads it; its tables
against a fresh characterisation are tests/test_committed.py's), the static thresholds against
slow ramps, with the damaged twins each check must catch: a spacing cut, a preamp input
contact removed, PADP/PADN swapped, an inverted model, a halved-delay Liberty, a fast ramp.
One build, one extraction and one DRC run (clean cell and spacing-cut twin together) are
shared by the tests."""
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT, built, cached, extracted
from linkpad import cli
from linkpad.pdk import L
from linkpad.sim import lvds_rx as S
from linkpad.verify.drc import run_drc_batch
from linkpad.verify.lvs import run_lvs

CELL = "linkpad_lvds_rx"
D = BUILD / "t_lvds_rx"
GROUP = pytest.mark.xdist_group(CELL)
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
SPACING_CUT = 0.1       # um: the damaged twin's added Metal2 sits this far from a drawn one (< Mn.b)


def _damaged(tag, fn):
    """A copy of the built GDS changed by fn(layout, top cell)."""
    def make():
        D.mkdir(parents=True, exist_ok=True)
        ly = kdb.Layout()
        ly.read(built(CELL))
        fn(ly, ly.cell(CELL))
        out = D / f"{tag}.gds"
        ly.write(str(out))
        return str(out)
    return cached(f"lvds_rx_{tag}", make)


def _spacing_cut(ly, top):
    """A Metal2 strip SPACING_CUT from the left edge of the PADP pin's Metal2 (Mn.b 0.21)."""
    li = ly.layer(*L("Metal2"))
    pin = kdb.Region(top.begin_shapes_rec(ly.layer(*L("Metal2.pin"))))
    b = min((p.bbox() for p in pin.each()), key=lambda bb: bb.left)
    d = int(round(SPACING_CUT / ly.dbu))
    w = int(round(1.0 / ly.dbu))
    top.shapes(li).insert(kdb.Box(b.left - d - w, b.bottom, b.left - d, b.top))


def _no_input_contact(ly, top):
    """The gate contacts of the PMOS input pair's PADP side (MP1) removed."""
    c = ly.cell(f"{CELL}_MP1")
    act = kdb.Region(c.shapes(ly.layer(*L("Activ")))).bbox()
    cont = c.shapes(ly.layer(*L("Cont")))
    gone = [s for s in cont.each() if s.bbox().bottom > act.top]
    assert gone, "no gate contact found above MP1's Activ"
    for s in gone:
        cont.erase(s)


def _pads_swapped(ly, top):
    """PADP and PADN labels exchanged on every pin layer."""
    for lay in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        sh = top.shapes(ly.layer(*L(lay + ".text")))
        for s in list(sh.each()):
            if s.is_text() and s.text_string in ("PADP", "PADN"):
                t = s.text
                t.string = "PADN" if s.text_string == "PADP" else "PADP"
                s.text = t


def drc():
    def run():
        # the clean cell's own DRC is tests/test_cells.py's; here only the damaged copy
        items = [("spacing_cut", _damaged("spacing_cut", _spacing_cut), CELL)]
        by, r = run_drc_batch(items, D / "drc", mp=2, antenna=True)
        return {k: dict(v) for k, v in by.items()} | {"_seconds": r.seconds}
    return cached("lvds_rx_drc", run)


def lvs(tag, gds):
    return cached(f"lvds_rx_lvs_{tag}", lambda: run_lvs(gds, CDL, D / f"lvs_{tag}").match)



@GROUP
def test_drc_catches_a_spacing_cut():
    assert drc()["spacing_cut"].get("M2.b", 0) > 0, drc()["spacing_cut"]


@GROUP
def test_drc_markers_all_attributed():
    assert drc()["(none)"] == {}



@GROUP
def test_lvs_catches_a_removed_preamp_input_contact():
    assert lvs("no_contact", _damaged("no_contact", _no_input_contact)) is False


@GROUP
def test_lvs_catches_padp_padn_swapped():
    assert lvs("swapped", _damaged("swapped", _pads_swapped)) is False


# ------------------------------------------------------------------ extracted netlist vs Verilog
def _dut(**kw):
    px = extracted(CELL)
    return S.pex_dut(px.netlist, px.subckt, px.ports, cli.params(CELL)["input"]["esd_units"], **kw)


def analog_states(corner, tag="", **kw):
    def run():
        j = S.vector_job(_dut(**kw), corner, 27.0, D / f"vec{tag}")
        S.run_jobs([j])
        return S.vector_states(f"{j[1]}/{j[3]}", j[4])
    return cached(f"lvds_rx_vec_{corner}{tag}", run)


def model_states(vtext, tag):
    return S.verilog_states(CELL, vtext, D / f"iverilog_{tag}")


def _model():
    return (ROOT / "cells" / CELL / f"{CELL}.v").read_text()


def model_problems(a, m):
    """The check of the extracted cell's states (a) against the model's (m, -1 = x): the model
    leaves undefined exactly the steps with EN high and equal inputs (no failsafe), and every
    step it defines matches the extracted cell."""
    probs, vecs = [], S.vectors()
    und, want = [i for i, y in enumerate(m) if y == -1], S.undefined_steps(vecs)
    if len(a) != len(m) or len(m) != len(vecs):
        probs.append(f"{len(a)} extracted / {len(m)} model states for {len(vecs)} vectors")
    if und != want:
        probs.append(f"model undefined at {und}, the cell at {want}")
    bad = [i for i, (x, y) in enumerate(zip(a, m)) if y != -1 and x != y]
    if bad:
        probs.append(f"extracted differs from the model at steps {bad}")
    return probs


@GROUP
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_matches_verilog_model(corner):
    assert model_problems(analog_states(corner), model_states(_model(), "ok")) == []


@GROUP
def test_inverted_model_is_caught():
    bad = _model().replace("(PADP > PADN)", "!(PADP > PADN)")
    assert bad != _model()
    assert model_problems(analog_states("tt"), model_states(bad, "inverted"))


@GROUP
def test_model_check_catches_an_all_x_model():
    """Damaged copy: a model that gives x whenever EN is high fails the same check."""
    bad = _model().replace("(PADP === PADN) ? 1'bx", "1'b1 ? 1'bx")
    assert bad != _model()
    assert model_problems(analog_states("tt"), model_states(bad, "all_x"))


@GROUP
def test_swapped_pads_fail_the_model_check():
    """The polarity twin through the same vector check: PADP/PADN exchanged at the receiver."""
    assert model_problems(analog_states("tt", "_swapped", swap_pads=True), model_states(_model(), "ok"))


# ------------------------------------------------------------------ Liberty
def _lib(corner):
    return (ROOT / "cells" / CELL / f"{CELL}_{corner}.lib").read_text()


def sta_reads(path):
    tcl = D / "sta_read.tcl"
    D.mkdir(parents=True, exist_ok=True)
    tcl.write_text(f"read_liberty {path}\nputs \"cells: [llength [get_lib_cells */*]]\"\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=120)
    return r.returncode == 0 and "cells: 1" in r.stdout and "Error" not in r.stdout + r.stderr


@GROUP
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_read_by_opensta(corner):
    assert sta_reads(ROOT / "cells" / CELL / f"{CELL}_{corner}.lib")


@GROUP
def test_liberty_halved_delay_is_caught():
    """A copy of the tt Liberty with PADP -> Y cell_rise halved differs from a fresh
    characterisation (tests/test_committed.py compares every table of both corners; the
    independent bench of tests/test_liberty_independent.py checks each entry type)."""
    from test_committed import fresh_lib
    from linkpad.views.liberty import scale_table
    from linkpad.views.textdiff import differences
    bad = scale_table(_lib("tt"), CELL, "Y", "PADP", "cell_rise", 0.5)
    assert differences(bad, fresh_lib(CELL, "tt"))


# ------------------------------------------------------------------ thresholds: static, not a ramp's lag
RAMP_T = 20e-6          # s per ramp of the cross-check's triangle (0.1 mV/us over a 2 mV span)
RAMP_SLOWER = 100       # the same triangle this many times slower
FAST_RAMP = (50e-9, S.VID_MAX)   # 50 ns per ramp over +-60 mV: a ramp whose lag is milli-volts


def dc_trips(corner="tt"):
    """The stated figures' static trips {cm: (up, dn)} (V), by the datasheet's bench
    (coarse then fine DC sweeps, linkpad.sim.lvds_rx.thresholds_job)."""
    def run():
        c, t = S.split_corner(corner)
        j = S.thresholds_job(_dut(), c, t, D / "thr")
        S.run_jobs([j])
        sp = S.fine_spans(S.thresholds_eval(j[1], j[4], j[5]))
        j = S.thresholds_job(_dut(), c, t, D / "thr", cms=sorted(sp), spans=sp, step=S.DC_FINE, tag="f")
        S.run_jobs([j])
        return S.trips(S.thresholds_eval(j[1], j[4], j[5]))
    return cached(f"lvds_rx_dc_trips_{corner}", run)


def ramp_trips(t_ramp, spans, tag):
    """Trips a transient triangle of VID reads (linkpad.sim.lvds_rx.ramp_job: another
    analysis than the DC sweeps), {cm: (up, dn)} in V."""
    def run():
        j = S.ramp_job(_dut(), "tt", 27.0, D / "ramp", spans, t_ramp, tag=tag)
        S.run_jobs([j])
        return S.ramp_eval(f"{j[1]}/{j[3]}", j[4], j[5])
    return cached(f"lvds_rx_ramp_{tag}", run)


def rate_problems(stated: dict, read: dict, tol_mv=S.THR_TOL_MV) -> list[str]:
    """The stated static trips {cm: (up, dn)} against those a ramp read: every common mode
    present, each trip and each hysteresis (up - dn) within tol_mv."""
    probs = []
    for cm, (u, d) in stated.items():
        if cm not in read or None in read[cm]:
            probs.append(f"cm {cm}: the ramp read no trip ({read.get(cm)})")
            continue
        ru, rd = read[cm]
        for name, a, b in (("trip_up", u, ru), ("trip_dn", d, rd), ("hysteresis", u - d, ru - rd)):
            if abs(a - b) * 1e3 > tol_mv:
                probs.append(f"cm {cm}: {name} stated {a * 1e3:.4f} mV, ramp {b * 1e3:.4f} mV")
    return probs


def _spans(tr, margin=1e-3):
    return {cm: (d - margin, u + margin) for cm, (u, d) in tr.items()}


@GROUP
@pytest.mark.parametrize("slower", [1, RAMP_SLOWER], ids=["ramp_20us", "ramp_2ms"])
def test_stated_thresholds_hold_on_a_slow_ramp(slower):
    """The trips (and so the hysteresis, sensitivity and offset) the datasheet states equal
    those of a triangle at 20 us per ramp and of one 100 times slower, at every common mode."""
    tr = dc_trips()
    assert set(tr) == set(S.CMS), tr
    assert rate_problems(tr, ramp_trips(RAMP_T * slower, _spans(tr), f"x{slower}")) == []


@GROUP
def test_rate_check_catches_a_fast_ramps_reading():
    """Damaged method: a triangle of +-60 mV at 50 ns per ramp (its reading is the delay
    times the slope) fails the same comparison with the slow ramp."""
    tr = dc_trips()
    fast = ramp_trips(FAST_RAMP[0], {cm: (-FAST_RAMP[1], FAST_RAMP[1]) for cm in tr}, "fast")
    slow = ramp_trips(RAMP_T * RAMP_SLOWER, _spans(tr), f"x{RAMP_SLOWER}")
    assert rate_problems(fast, slow), (fast, slow)


@pytest.mark.parametrize("cm", S.CMS)
@pytest.mark.parametrize("which,sign", [("up", 1), ("up", -1), ("dn", 1), ("dn", -1)])
def test_rate_check_catches_one_trip_just_past_its_tolerance(cm, which, sign):
    """Planted: one common mode's one trip moved just past the tolerance either way, the
    others equal: the check names that common mode."""
    base = {0.05: (2.281e-3, 2.191e-3), 1.2: (-1.759e-3, -1.813e-3), 2.35: (-0.103e-3, -0.159e-3)}
    moved = dict(base)
    u, d = base[cm]
    dv = sign * (S.THR_TOL_MV + 0.001) * 1e-3
    moved[cm] = (u + dv, d) if which == "up" else (u, d + dv)
    assert rate_problems(base, base) == []
    probs = rate_problems(base, moved)
    assert probs and all(p.startswith(f"cm {cm}:") for p in probs), probs
    inside = dict(base)
    inside[cm] = (u + sign * 0.9 * S.THR_TOL_MV * 1e-3 / 2, d)
    assert rate_problems(base, inside) == []


def test_rate_check_fails_on_a_missing_trip():
    base = {0.05: (2e-3, 1.9e-3), 1.2: (-1e-3, -1.1e-3)}
    assert rate_problems(base, {0.05: (2e-3, 1.9e-3)})
    assert rate_problems(base, {0.05: (2e-3, 1.9e-3), 1.2: (None, -1.1e-3)})


@pytest.mark.parametrize("order", [(0.05, 1.2, 2.35), (2.35, 1.2, 0.05)])
def test_threshold_figures_take_least_and_greatest_right(order):
    """Unequal common modes in both orders: hysteresis is the least (up - dn), sensitivity
    the greatest |trip|, offset the greatest |midpoint|; min and max swapped fail here."""
    tr = {0.05: (4e-3, 1e-3), 1.2: (-1e-3, -1.2e-3), 2.35: (0.5e-3, -0.1e-3)}
    tr = {cm: tr[cm] for cm in order}
    f = S.threshold_figures(tr, order)
    assert f["hysteresis_mv"] == 0.2          # 1.2 V: 0.2; others 3.0 and 0.6
    assert f["sensitivity_mv"] == 4.0         # 0.05 V's up trip
    assert f["offset_mv"] == 2.5              # 0.05 V: (4 + 1) / 2


def test_threshold_figures_without_a_trip_give_the_window():
    f = S.threshold_figures({0.05: (1e-3, 0.9e-3), 1.2: (1e-3, 0.9e-3)})
    assert f == {"sensitivity_mv": f"> {S.VID_MAX * 1e3:g}"}


def test_first_crossing_reads_the_switching_step():
    import numpy as np
    v = np.array([-2e-6, 0.0, 2e-6, 4e-6])
    assert S._first_cross(v, np.array([0.0, 0.1, 1.1, 1.2]), True) == (0.0, 2e-6)
    assert S._first_cross(v, np.array([1.2, 1.1, 0.1, 0.0]), False) == (0.0, 2e-6)
    assert S._first_cross(v, np.array([0.0, 0.0, 0.0, 0.0]), True) is None


def test_threshold_jobs_of_two_corners_write_apart():
    """Every corner's sweeps share one run folder (measure): their data files must differ
    (a shared name let the six corners overwrite each other's sweeps)."""
    dut = S.Dut("", "x", S.PORTS)
    a = S.thresholds_job(dut, "tt", 27.0, D)
    b = S.thresholds_job(dut, "ss", 125.0, D)
    fa = {f for _, u, d in a[4] for f in (u, d)}
    fb = {f for _, u, d in b[4] for f in (u, d)}
    assert len(fa) == 2 * len(S.CMS) and not fa & fb
