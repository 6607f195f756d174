"""What the cell LVS (linkpad.cli.lvs_of, the `lvs` step) must fail on its own, on real cells,
with the layout untouched (so DRC is unchanged):
- one device's W or L one grid step (5 nm) past the LVS setup's tolerance: the kit deck
  compares MOS W/L and rppd w/l exactly, so one step is just past it (an rppd's w in
  linkpad_lvds_term, a MOS L in linkpad_clamp_cc_lv);
- two ports swapped in the hand CDL's .subckt line: the kit deck pairs top-level pins by
  name, so the line's order is checked against the cell's interface (tests/cases/<cell>.toml
  [interface] ports) by linkpad.verify.lvs.port_order_problems; every cell, and the case the
  check was written for (tests/fixtures/cases/c-lvs-port-swap: three cells through
  `python -m linkpad.cli lvs` on a clone of the committed tree)."""
import re
import subprocess

import pytest

from conftest import BUILD, ROOT, built, cached, grouped
from linkpad import cli
from linkpad.rules import rule
from linkpad.verify.lvs import port_order_problems

D = BUILD / "t_lvs_setup"
STEP = rule("grid")          # um: one drawing grid step, the least change a layout can carry


def _cdl(cell):
    return (ROOT / "cells" / cell / f"{cell}.cdl").read_text()


def _copy(cell, tag, text):
    d = D / f"{cell}_{tag}"
    d.mkdir(parents=True, exist_ok=True)
    f = d / f"{cell}.cdl"
    f.write_text(text)
    return f


def stepped(text, line_re, key, step):
    """The CDL text with `key`=<value>u on the one device line matching line_re moved by
    `step` um (a deliberate test bug for a damaged copy)."""
    lines = text.split("\n")
    hits = [i for i, l in enumerate(lines) if re.match(line_re, l)]
    assert len(hits) == 1, (line_re, hits)
    i = hits[0]
    m = re.search(rf"\b{key}=([0-9.]+)u\b", lines[i])
    assert m, lines[i]
    v = round(float(m.group(1)) + step, 6)
    lines[i] = lines[i][:m.start(1)] + f"{v:g}" + lines[i][m.end(1):]
    return "\n".join(lines), float(m.group(1)), v


# (cell, device line, key): an rppd width and a MOS length, each one step past exact
STEPS = [("linkpad_lvds_term", r"^R1 PADP CT sub! rppd ", "w"),
         ("linkpad_clamp_cc_lv", r"^MS b a vss sub! sg13_lv_nmos ", "L")]


@pytest.mark.parametrize("cell,line,key", [pytest.param(c, l, k, id=f"{c}-{k}",
                                                        marks=pytest.mark.xdist_group(c))
                                           for c, l, k in STEPS])
def test_lvs_catches_one_grid_step_past_the_tolerance(cell, line, key):
    text, was, now = stepped(_cdl(cell), line, key, STEP)
    assert abs(now - was - STEP) < 1e-9
    cdl = _copy(cell, f"{key}_step", text)
    r = cached(f"lvs_setup_{cell}_{key}", lambda: cli.lvs_of(cell, built(cell), D / f"lvs_{cell}_{key}",
                                                               cdl=cdl).__dict__)
    assert r["match"] is False, r["detail"]
    assert "port order: pass" in r["detail"]       # the device, not the port line, failed it


def _swapped(text, cell, a, b):
    lines = text.split("\n")
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) > 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            ia, ib = t.index(a), t.index(b)
            t[ia], t[ib] = t[ib], t[ia]
            lines[i] = " ".join(t)
            return "\n".join(lines)
    raise AssertionError(f"no .SUBCKT {cell}")


MULTI = [c for c in cli.cells() if len(cli.ports(c)) > 1]


@pytest.mark.parametrize("cell", MULTI)
def test_port_order_catches_each_neighbouring_pair_swapped(cell, tmp_path):
    ports = cli.ports(cell)
    assert port_order_problems(ROOT / "cells" / cell / f"{cell}.cdl", cell, ports) == []
    for a, b in zip(ports, ports[1:]):
        f = tmp_path / f"{a}_{b}.cdl"
        f.write_text(_swapped(_cdl(cell), cell, a, b))
        assert port_order_problems(f, cell, ports), (a, b)


def test_port_order_catches_a_missing_or_extra_port(tmp_path):
    cell = "linkpad_lvds_term"
    ports = cli.ports(cell)
    f = tmp_path / "x.cdl"
    f.write_text(_cdl(cell).replace(" CT iovdd", " iovdd", 1))
    assert port_order_problems(f, cell, ports)
    f.write_text(_cdl(cell).replace(" CT iovdd", " CT X iovdd", 1))
    assert port_order_problems(f, cell, ports)
    assert port_order_problems(f, "nokit_cell", ports)


def test_interface_refused_when_missing_or_garbled(tmp_path, monkeypatch):
    from linkpad import families, params
    for body in ("", "[interface]\nports = []\n", "[interface]\nports = \"PADP PADN\"\n"):
        (tmp_path / "linkpad_lvds_term.toml").write_text(body)
        monkeypatch.setattr(families, "CASES", tmp_path)
        with pytest.raises(params.ParamError):
            cli.ports("linkpad_lvds_term")


@pytest.mark.xdist_group("linkpad_lvds_term")
def test_cell_lvs_catches_padp_padn_swapped_in_the_subckt_line():
    cell = "linkpad_lvds_term"
    cdl = _copy(cell, "swap", _swapped(_cdl(cell), cell, "PADP", "PADN"))
    r = cli.lvs_of(cell, built(cell), D / "lvs_swap", cdl=cdl)
    assert r.match is False and "port order: FAIL" in r.detail, r.detail


def test_case_c_lvs_port_swap_caught():
    r = subprocess.run(["bash", str(ROOT / "tests" / "fixtures" / "cases" / "c-lvs-port-swap" / "run.sh")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
