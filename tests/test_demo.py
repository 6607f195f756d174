"""The LVDS demonstrator (blocks/lvds_demo, issue 13).

Logic (iverilog, fast): the chip's top level with the cells' Verilog and the core RTL:
lock and zero errors on PRBS-7 and PRBS-15, injected flips counted one each, and the
damaged copy with the loop driver's P and N swapped at the cell's pins reported as a
polarity error. The PRBS generator is checked against its polynomial.

Chip: tests/test_demo_chip.py (run by `make demo`, not by `make test`: the chip's flow,
whole-chip sign-off and loops take 25-58 min on 2 cores, `make test` 27-47 min: together over
the 60-min CI budget; see blocks/lvds_demo/README.md).
(`demo.py all`, the ORFS flow and sign-off, ONE run per session): every linkpad cell
in the one ring (LVDS cells, power pads, the four clamps beside them, our bond pad), no
stand-in and no borrowed view; every supply pin joined by abutment; each linkpad cell
LVS-matched out of the merged GDS, as a cell and in place. The sign-off FIGURES (kit DRC
markers, whole-chip LVS unmatched items, STA slack and closing rate at tt/ss, the extracted
loop's maximum rate) are compared with the TARGETS of tests/cases/lvds_demo.toml through
linkpad.targets, exactly as tests/test_targets.py audits the cells: a miss must stand in
UNMET.md (cell column `lvds_demo`) with the value this run measures.

Damaged copies: a re-run with FLOW_HOME pointing nowhere must fail and leave no readable
results (results are cleared before a run starts); the target audit fails an unlisted
miss; the loop's cut-leg copy fails the termination check.
"""
import json
import os
import subprocess
import sys

import pytest

from conftest import BUILD, ROOT, cached, extracted
from linkpad import cli, targets

sys.path.insert(0, str(ROOT / "blocks" / "lvds_demo"))
import rtl_sim                                    # noqa: E402

RESULTS = ROOT / "build" / "lvds_demo" / "results.json"


# ------------------------------------------------------------------ logic
@pytest.fixture(scope="module")
def rtl():
    # once per run across workers (conftest.cached): the cases share build/lvds_demo/rtl/
    return cached("rtl", lambda: {k: rtl_sim.run(f"test_{k}", **kw) for k, kw in rtl_sim.CASES.items()})


@pytest.mark.parametrize("case", ["prbs7", "prbs15"])
def test_rtl_locks_with_zero_errors(rtl, case):
    r = rtl[case]
    assert r["lock"] == 1 and r["pol_err"] == 0 and r["err_cnt"] == 0, r
    assert r["bits"] >= (127 if case == "prbs7" else 1000)
    assert rtl_sim.verdict(r) == []


@pytest.mark.parametrize("case", ["prbs7_inject", "prbs15_inject"])
def test_rtl_counts_injected_flips(rtl, case):
    r = rtl[case]
    assert r["flips"] > 0
    assert r["err_cnt"] == r["flips"], r
    assert rtl_sim.verdict(r) == []


def test_rtl_catches_polarity_swap(rtl):
    """Damaged copy: the loop driver's PADP/PADN swapped at the cell's pins in the top level."""
    r = rtl["prbs7_swapped"]
    assert r["pol_err"] == 1 and r["lock"] == 0, r
    # the same verdict, fed the swapped run as if it were a normal one, must fail it
    assert rtl_sim.verdict(dict(r, swap_tx_data=False))


def test_rtl_flip_check_catches_miscount(rtl):
    """Damaged copy of a result: one flip more than counted must fail the verdict."""
    r = dict(rtl["prbs7_inject"], flips=rtl["prbs7_inject"]["flips"] + 1)
    assert rtl_sim.verdict(r)


GEN_TB = r"""
`timescale 1ns/1ps
module tbg; reg clk=0, rst_n=0; reg m; wire q; integer i;
lvds_prbs_gen g(.clk(clk), .rst_n(rst_n), .prbs15(m), .q(q));
always #5 clk = ~clk;
initial begin m = $test$plusargs("p15"); #12 rst_n = 1;
  for (i = 0; i < 70000; i = i + 1) begin @(posedge clk); #1 $write("%b", q); end
  $display(""); $finish; end
endmodule
"""


@pytest.mark.parametrize("order", [7, 15])
def test_prbs_generator_polynomial_catches_damage(order):
    """The generator's bits obey x^n + x^(n-1) + 1 (b[k] = b[k-n] ^ b[k-n+1]) and repeat
    with period 2^n - 1; a damaged copy (one bit flipped) fails the same check."""
    d = BUILD / "demo_gen"
    d.mkdir(parents=True, exist_ok=True)
    (d / "tbg.v").write_text(GEN_TB)
    subprocess.run(["iverilog", "-g2012", "-o", str(d / "g.vvp"), str(d / "tbg.v"), str(rtl_sim.RTL)], check=True)
    out = subprocess.run(["vvp", "-n", str(d / "g.vvp")] + (["+p15"] if order == 15 else []),
                         capture_output=True, text=True, check=True).stdout
    bits = [int(c) for c in out.strip().splitlines()[0][10:]]

    def check(b):
        n, p = order, 2 ** order - 1
        rec = all(b[k] == b[k - n] ^ b[k - n + 1] for k in range(n, len(b)))
        per = all(b[k] == b[k + p] for k in range(len(b) - p))
        return rec and per and 0 < sum(b[:p]) < p

    assert len(bits) > 2 * 2 ** order
    assert check(bits)
    # the same m-sequence as the benches' generator (linkpad/sim/lvds.py), up to its phase
    from linkpad.sim import lvds
    p = 2 ** order - 1
    ref = "".join(map(str, lvds.prbs(order, p)))
    assert "".join(map(str, bits[:p])) in ref + ref
    bad = list(bits)
    bad[len(bad) // 2] ^= 1
    assert not check(bad)


BLOCK = "lvds_demo"


def test_block_audit_catches_an_unlisted_miss():
    """Damaged list: the same audit, with the block's rows removed from UNMET.md, fails
    every miss of a figure set that misses (DRC markers > 0)."""
    figs = {"drc_markers": {"chip": 3}}
    rows = [r for r in targets.compare(BLOCK, figs) if r.figure == "drc_markers"]
    assert any("not in UNMET.md" in p for p in targets.audit(rows, {}, {BLOCK}))
    assert targets.audit(rows, {(BLOCK, "drc_markers", "chip"): "3"}, {BLOCK}) == []


def test_closing_rate_counts_the_loop_as_two_cycles():
    """The chip's closing rate (demo.fmax_ghz): a one-cycle path's slack moves one for one with
    the period, the on-chip loop's (two cycles) two for one.  With the loop the tighter of the
    two: 1 / (2.0 - 0.2 / 2) = 0.526 GHz.  Damaged copy: the loop's slack taken as one cycle's
    (what the overall worst slack alone would give) reads 0.556 GHz and is not accepted."""
    import demo
    g = {"WNS_MAX": 0.2, "REST_WNS_MAX": 0.5, "LOOP_WNS_MAX": 0.2}
    f = demo.fmax_ghz(g, 2.0)
    assert abs(f - 1 / 1.9) < 1e-9, f
    damaged = demo.fmax_ghz({"WNS_MAX": g["WNS_MAX"]}, 2.0)
    assert abs(damaged - 1 / 1.8) < 1e-9 and abs(damaged - f) > 0.02


def test_loop_pair_check_catches_a_longer_route_and_another_layer():
    """demo.loop_covers_pair, as test_demo_chip applies it to the chip's run: the loop bench's
    pair (the rule's 1000 um) covers the routed 276 um; damaged copies: a routed pair longer than
    the model, and a model on another layer, are each reported."""
    import demo
    rule = {"layer": "TopMetal2", "width": 3.0}
    loop_pair = {"layer": "TopMetal2", "width_um": 3.0, "length_um": 1000.0}
    assert demo.loop_covers_pair(loop_pair, {"rule": rule, "pair_length_um": 276.0}) == []
    assert demo.loop_covers_pair(loop_pair, {"rule": rule, "pair_length_um": 1200.0})
    assert demo.loop_covers_pair(dict(loop_pair, layer="Metal5"), {"rule": rule, "pair_length_um": 276.0})


def test_pair_orientation_check_catches_an_unmirrored_tap():
    """demo.pair_orient_problems on the placements of the a95d23f chip (the rows pairs.txt
    gives: R0 SOUTH, MX NORTH, the receiver-end tap mirrored) passes; the damaged copy with the
    receiver-end tap placed like its anchor is reported."""
    import chip
    import demo
    orient = {"u_term_clk": ["MX", "MX"], "u_tap_dt": ["R0", "R0"], "u_tap_dr": ["MY", "R0"], "u_term_data": ["R0", "MY"]}
    good = [{"term": t, "rx": r, "orient": orient[t]} for t, r, _ in chip.PAIRS]
    assert demo.pair_orient_problems(good) == []
    damaged = [dict(p, orient=["R0", "R0"]) if p["term"] == "u_tap_dr" else p for p in good]
    assert demo.pair_orient_problems(damaged) == [
        "u_tap_dr is R0, against u_rx_data (R0) it should be MY"]
