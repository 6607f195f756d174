"""The routing rule's OpenROAD form (issue 14): blocks/lvds_demo/routing_rule.tcl draws the
pad-to-pad pair between two linkpad_lvds_tap cells, and linkpad/verify/pair_rule.py reads it
back and measures it against the rule.

Each case builds a small OpenROAD database (the platform's tech LEF, our tap's LEF, two taps
on one SOUTH-row line), runs lp_route_pair as the demonstrator's flow does, dumps the result
with lp_dump_pair and measures it.  The good route meets the rule; each damaged copy (no
shield, the shield tied at both ends, a grid strap across the run, a narrow pair, router
wiring on the pair) fails the
same measurement; a receiver-end tap that is not mirrored is refused (P would land on N).
"""
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT
from linkpad.block.orfs import PLAT, flow_env
from linkpad.verify import pair_rule as pr

sys.path.insert(0, str(ROOT / "blocks" / "lvds_demo"))

TAP = "linkpad_lvds_tap"
RULE_TCL = ROOT / "blocks" / "lvds_demo" / "routing_rule.tcl"
FAR_X_UM = 300.0           # the receiver-end tap this far from the driver-end tap (a 300 um run)

HARNESS = """read_lef {tech}
read_lef {lef}
set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] lp_pair_test]
set m [$db findMaster {tap}]
foreach {{name x o}} {{u_near 0 R0 u_far {far_x} {far_o}}} {{
  set i [odb::dbInst_create $block $m $name]
  $i setOrient $o
  $i setLocation $x 0
  $i setPlacementStatus FIRM
}}
foreach {{pin net sig}} {{PADP din_p SIGNAL PADN din_n SIGNAL vss VSS GROUND}} {{
  set n [odb::dbNet_create $block $net]
  $n setSigType $sig
  foreach i [list [$block findInst u_near] [$block findInst u_far]] {{ odb::dbITerm_connect [$i findITerm $pin] $n }}
}}
source {rule}
lp_route_pair u_near u_far {width} {space} {clear} {layer} "{route_damage}"
if {{"{damage}" eq "strap"}} {{
  # a grid strap of the ground net across the run, as pdngen's connect_to_pads drew one when
  # the pair was drawn after it (the first demonstrator run)
  set g [[ord::get_db_block] findNet VSS]
  odb::dbSBox_create [odb::dbSWire_create $g ROUTED] [[$db getTech] findLayer {layer}] 150000 150000 153300 400000 STRIPE
}}
lp_dump_pair u_near u_far {layer} {halo} {out}
"""


def rule():
    import demo
    return demo.pair_rule()


def route(tmp: Path, damage: str = "", far_o: str = "MY") -> subprocess.CompletedProcess:
    r = rule()
    lef = ROOT / "cells" / TAP / f"{TAP}.lef"
    from linkpad.pdk import parse_lef
    w = parse_lef(lef).macros[TAP].size[0]
    tcl = tmp / "route.tcl"
    tcl.write_text(HARNESS.format(tech=PLAT / "lef" / "sg13g2_tech.lef", lef=lef, tap=TAP,
                                  far_x=round((FAR_X_UM + (w if far_o in ("MY", "R180") else 0)) * 1000),
                                  far_o=far_o, rule=RULE_TCL, width=r["width"], space=r["space"],
                                  clear=r["clear"], layer=r["layer"], damage=damage,
                                  route_damage="" if damage == "strap" else damage,
                                  halo=10 * r["width"], out=tmp / "dump.txt"))
    return subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                          env=flow_env(), cwd=tmp)


def measured(tmp: Path, damage: str = "") -> dict:
    c = route(tmp, damage)
    assert c.returncode == 0 and (tmp / "dump.txt").exists(), c.stdout[-2000:] + c.stderr[-2000:]
    r = rule()
    return pr.figures(pr.read_dump(tmp / "dump.txt"), r["layer"], r["width"], r["space"])


def by_rule(f: dict) -> list[str]:
    """What the demonstrator's targets (tests/cases/lvds_demo.toml) ask of the pair."""
    bad = []
    if f["pair_offrule_boxes"]:
        bad.append(f"{f['pair_offrule_boxes']} pair boxes off the rule")
    if f["pair_offrule_um"]:
        bad.append(f"{f['pair_offrule_um']} um without partner and shield at the rule's space")
    if f["shield_near_ties"] < 2:
        bad.append(f"shield tied {f['shield_near_ties']} times at the driver end")
    if f["shield_far_ties"]:
        bad.append(f"shield tied {f['shield_far_ties']} times at the receiver end")
    if f["pair_shorts"]:
        bad.append(f"{f['pair_shorts']} shorts to other nets")
    if f["shield_extra_ties"]:
        bad.append(f"shield tied {f['shield_extra_ties']} more times by other wires of its net")
    return bad


@pytest.fixture
def tmp(tmp_path_factory):
    BUILD.mkdir(parents=True, exist_ok=True)
    return tmp_path_factory.mktemp("pair_rule")


def test_rule_route_meets_the_rule(tmp):
    f = measured(tmp)
    assert by_rule(f) == [], f
    # the longer line runs from pin to pin along the row, plus its two stubs into the die (at
    # most clear + the four lines' pitch each)
    dump = pr.read_dump(tmp / "dump.txt")
    r = rule()
    d = dump["dbu"]
    span = max(abs((a.x0 + a.x1) - (b.x0 + b.x1)) / 2 / d for a in dump["pins"] for b in dump["pins"]
               if a.net == b.net and a.end != b.end and a.sig not in pr.SUPPLY)
    stub = r["clear"] + 4 * (r["width"] + r["space"])
    assert span < f["pair_length_um"] <= span + 2 * stub, (f, span)
    # the drawn lines are the rule's: every pair box on its layer at its width
    pair = [b for b in dump["boxes"] if b.net.startswith("din_")]
    assert pair and all(b.layer == r["layer"] and b.width == round(r["width"] * dump["dbu"]) for b in pair)


@pytest.mark.parametrize("damage,expect", [
    ("noshield", "um without partner and shield"),
    ("farTie", "tied 2 times at the receiver end"),
    ("strap", "2 shorts to other nets"),
])
def test_damaged_routes_fail_the_check(tmp, damage, expect):
    f = measured(tmp, damage)
    assert any(expect in x for x in by_rule(f)), (damage, f)


def test_narrow_pair_fails_the_check(tmp):
    """Damaged copy of the dump: the pair's lines 1 um narrower than the rule."""
    measured(tmp)
    dump = pr.read_dump(tmp / "dump.txt")
    d = dump["dbu"]
    for b in dump["boxes"]:
        if b.net.startswith("din_"):
            if b.horizontal:
                b.y1 -= d
            else:
                b.x1 -= d
    r = rule()
    f = pr.figures(dump, r["layer"], r["width"], r["space"])
    assert f["pair_offrule_boxes"] > 0 and by_rule(f), f


def test_router_wiring_on_the_pair_fails_the_check(tmp):
    """Damaged copy of the dump: a router has also wired one of the pair's nets."""
    measured(tmp)
    dump = pr.read_dump(tmp / "dump.txt")
    dump["routed"].append("din_p")
    r = rule()
    f = pr.figures(dump, r["layer"], r["width"], r["space"])
    assert f["pair_offrule_boxes"] == 1, f


def test_unmirrored_far_tap_is_refused(tmp):
    """The receiver-end tap placed like the driver-end one: the nested route would land P on N,
    so lp_route_pair stops with an error instead of drawing it."""
    c = route(tmp, far_o="R0")
    assert c.returncode != 0 or "Error" in c.stdout + c.stderr
    assert "mirror" in c.stdout + c.stderr, c.stdout[-2000:]
    assert not (tmp / "dump.txt").exists()
