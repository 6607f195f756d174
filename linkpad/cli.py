"""Command line: python -m linkpad.cli <step> [cells...]

steps: build drc lvs pex views measure all report.  Every output goes to build/<cell>/;
the committed views (LEF, Verilog, Liberty where the family has timing arcs) are written
into cells/<cell>/ by `views`.  Cells and their steps come from the family registry
(linkpad/families): a cell is a parameter file tests/cases/<cell>.toml naming its family."""
from __future__ import annotations

import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


from linkpad import families
from linkpad import params as P


def cells():
    return families.cells()


def family(name):
    if name not in cells():
        raise SystemExit(f"unknown cell {name!r}; cells: {', '.join(cells())}")
    return families.cell_family(name)


def params(name):
    fam = family(name)
    return P.load(families.CASES / f"{name}.toml", fam.SCHEMA, getattr(fam, "DEV_KEYS", None))


def build(name):
    from linkpad.draw.core import write_gds
    d = BUILD / name
    d.mkdir(parents=True, exist_ok=True)
    top = family(name).draw(params(name))
    tmp = d / f"{name}.gds.{os.getpid()}.part"   # one per process: parallel builds never share it
    write_gds(top, tmp)
    tmp.replace(d / f"{name}.gds")        # never a half-written GDS under the real name
    if hasattr(top, "info"):
        lj = d / f"layout.json.{os.getpid()}.part"
        lj.write_text(json.dumps(top.info, indent=1))
        lj.replace(d / "layout.json")
    return top


def gds(name):
    g = BUILD / name / f"{name}.gds"
    if not g.exists():
        build(name)
    return g


_memo = {}        # results of this invocation's steps, so `all` runs each tool once per cell


def _once(key, fn):
    if key not in _memo:
        _memo[key] = fn()
    return _memo[key]


def drc(name):
    """Kit DRC, recommended rules on, plus the antenna rules (added, never instead)."""
    from linkpad.verify.drc import run_drc
    return _once(("drc", name), lambda: run_drc(gds(name), BUILD / name / "drc", mp=2, antenna=True))


def ports(name) -> list[str]:
    """The cell's interface: its ports in the order of its .subckt line, declared in
    tests/cases/<name>.toml ([interface] ports), the order a positional netlist relies on."""
    import tomllib
    with open(families.CASES / f"{name}.toml", "rb") as f:
        raw = tomllib.load(f)
    got = raw.get("interface", {}).get("ports")
    if not isinstance(got, list) or not got or not all(isinstance(p, str) and p for p in got):
        raise P.ParamError(f"{families.CASES / f'{name}.toml'}: [interface] ports must list the "
                           "cell's ports in order")
    return got


def lvs_of(name, gds_path, run_dir, cdl=None):
    """The cell LVS of a layout of cell `name` against its hand CDL (or `cdl`): the kit LVS
    against the CDL, with the names of the kit's net pairing and a metal check for shorts
    between named nets (the kit LVS purges nets without devices, so it never compares those),
    and the .subckt line's port order against the cell's interface; a family declaring
    LVS = "connectivity" (device-less: the kit LVS extracts no circuit) gets
    linkpad.verify.connect's connectivity check instead, and one declaring LVS = "kit+nets"
    (devices, plus nets with none) gets the stricter named-net check."""
    from linkpad.verify import connect
    from linkpad.verify.lvs import LvsResult, port_order_problems
    cdl = Path(cdl or ROOT / "cells" / name / f"{name}.cdl")
    kind = getattr(family(name), "LVS", "kit")
    if kind == "connectivity":
        r = connect.run_connectivity(gds_path, name)
        r = LvsResult(r.match, r.seconds, "", r.detail)
    elif kind == "kit+nets":
        r = connect.run_kit_lvs_and_nets(gds_path, cdl, run_dir, name)
    else:
        r = connect.run_kit_lvs_and_shorts(gds_path, cdl, run_dir, name)
    order = port_order_problems(cdl, name, ports(name))
    return LvsResult(r.match and not order, r.seconds, r.run_dir,
                     f"{r.detail}\nport order: {'pass' if not order else 'FAIL: ' + '; '.join(order)}")


def lvs(name):
    """The cell LVS (lvs_of) of the built cell against its hand CDL, once per invocation."""
    return _once(("lvs", name), lambda: lvs_of(name, gds(name), BUILD / name / "lvs"))


def pex(name):
    from linkpad.verify.pex import run_pex
    return _once(("pex", name), lambda: run_pex(gds(name), name, BUILD / name / "pex"))


def corners_of(name) -> list[str]:
    """Every corner key the cell's targets name (tt, ss, ff, tt@-40 ...)."""
    from linkpad import targets
    return sorted({c for t in targets.load(name) for c in t.at}) or ["tt", "ss"]


def measure(name, corners=None):
    """Extraction, then the family's benches at each corner its targets name (or those
    given) -> build/<name>/figures.json."""
    def run():
        px = pex(name)
        r = family(name).measure(name, params(name), px, BUILD / name / "meas",
                                 corners or corners_of(name))
        (BUILD / name / "figures.json").write_text(json.dumps(
            {"figures": r, "pex": {"seconds": round(px.seconds, 1), "resistors": px.n_r,
                                   "capacitors": px.n_c}}, indent=1))
        return r
    return _once(("measure", name), run)


def abut(name):
    """The cell between the kit's IO cells (both orders, mirrored): kit DRC marker count."""
    from linkpad.verify.abut import build_array
    from linkpad.verify.drc import run_drc
    fam = family(name)
    if getattr(fam, "ABUT", None) == "on_pad":
        return None          # a cover cell: its abutment is checked on the pads it covers
    pp = fam.power_pad(name, params(name)) if hasattr(fam, "power_pad") else "sg13g2_IOPadIOVdd"
    d = BUILD / name
    build_array(gds(name), name, pp, d / "abut.gds")
    return _once(("abut", name), lambda: run_drc(d / "abut.gds", d / "abut_drc", topcell=f"ABUT_{name}", mp=2))


def liberty(name):
    """cells/<name>/<name>_tt.lib and _ss.lib characterised on the extracted netlist (families
    whose VIEWS hold 'liberty' and that give `liberty(cell, p, pex, corner, out_dir)`); the
    extraction is repeatable, so a fresh clone writes the committed tables again."""
    texts = liberty_texts(name, pex(name), BUILD / name)
    if texts is None:
        return None
    for corner, text in texts.items():
        out = ROOT / "cells" / name / f"{name}_{corner}.lib"
        tmp = out.with_suffix(".lib.part")
        tmp.write_text(text)
        tmp.replace(out)
    return True


LIB_CORNERS = ("tt", "ss")


def liberty_texts(name, px, out_dir, corners=LIB_CORNERS) -> dict | None:
    """{corner: Liberty text} characterised now on the extraction px (what `liberty` writes
    into cells/; the tests compare it with the committed files); None for a family without
    timing arcs."""
    fam = family(name)
    if "liberty" not in getattr(fam, "VIEWS", ()):
        return None
    p = params(name)
    return {c: fam.liberty(name, p, px, c, Path(out_dir) / f"lib_{c}") for c in corners}


def datasheet(name):
    """cells/<name>/DATASHEET.md from this run's sign-off and measured figures (families that
    write one: `datasheet(cell, p, figs, meta)`)."""
    from linkpad.verify.origin import equal_kit_cells
    fam = family(name)
    if not hasattr(fam, "datasheet"):
        return None
    top = build(name)
    figs = measure(name)
    px = pex(name)
    same, _ = equal_kit_cells(gds(name), name)
    text = datasheet_text(name, top, figs, meta_of(name, drc(name).count, lvs(name).match,
                                                    abut(name).count if getattr(fam, "ABUT", "row") != "on_pad"
                                                    else None, same, px))
    if hasattr(fam, "write_models"):          # the bond pad's SPICE models of the same figures
        fam.write_models(figs)
    out = ROOT / "cells" / name / "DATASHEET.md"
    tmp = out.with_suffix(".md.part")
    tmp.write_text(text)
    tmp.replace(out)
    return text


def meta_of(name, drc_count, lvs_match, abut_count, same_kit_cells, px) -> dict:
    """The sign-off facts a datasheet prints, from the runs that made them."""
    return {"toml": families.CASES / f"{name}.toml", "drc": drc_count, "lvs": lvs_match, "abut": abut_count,
            "origin": "none" if not same_kit_cells else ", ".join(same_kit_cells),
            "pex": f"{px.n_r} resistors, {px.n_c} capacitors"}


def datasheet_text(name, top, figs, meta) -> str:
    """DATASHEET.md's text of a family that renders one from its figures and sign-off facts
    (what the `datasheet` step writes; the tests render it from their own runs)."""
    return family(name).datasheet(top, params(name), figs, meta)


def kit(domain):
    """The kit's own clamp (pre-layout) on the same benches -> build/kit_<domain>.json
    (made by `make all` for the datasheets' comparison rows)."""
    from linkpad.verify.clamp_measure import measure_kit
    out = BUILD / f"kit_{domain}.json"
    r = {"figures": measure_kit(domain, BUILD / f"kit_{domain}")}
    part = Path(str(out) + ".part")
    part.write_text(json.dumps(r, indent=1))
    part.replace(out)
    return r


def views(name, write=True):
    """LEF and Verilog text regenerated from the drawn cell; written into cells/<name>/.
    (Liberty is characterised on the extracted netlist: the family's `liberty` step.)"""
    from linkpad.pdk import RING_NETS
    from linkpad.views.lef import pin_rects, write_lef
    fam, p = family(name), params(name)
    top = build(name)
    from linkpad.views.lef import OBS_DEFAULT
    if hasattr(fam, "lef_size"):        # a cell that is not a ring slice (e.g. the bond pad)
        w, h = fam.lef_size(name, p)
    else:
        w, h = top.bbox(["prBoundary.boundary"]).x1, None
    lef = write_lef(top.gds, w, fam.pins(name, p), getattr(fam, "LEF_CLASS", "BLOCK"),
                    getattr(fam, "LEF_OBS", OBS_DEFAULT), height=h, site=getattr(fam, "LEF_SITE", None),
                    obs_drawn=getattr(fam, "LEF_OBS_DRAWN", ()))
    v = fam.verilog(name, p)
    if write:
        d = ROOT / "cells" / name
        d.mkdir(exist_ok=True)
        for ext, text in ((".lef", lef), (".v", v)):
            tmp = d / f"{name}{ext}.part"
            tmp.write_text(text)
            tmp.replace(d / f"{name}{ext}")
    return lef, v


def views_differ(name, committed_dir=None) -> list[str]:
    """The committed views (cells/<name>/ or a copy of them) that differ from what the
    drawing gives now: ['<name>.lef', ...]; empty when they agree."""
    d = Path(committed_dir or ROOT / "cells" / name)
    lef, v = views(name, write=False)
    out = []
    for fn, text in ((f"{name}.lef", lef), (f"{name}.v", v)):
        f = d / fn
        if not f.exists() or f.read_text() != text:
            out.append(fn)
    return out


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    step, names = argv[0], argv[1:] or ([] if argv[0] == 'kit' else cells())
    steps = {"build": build, "drc": drc, "lvs": lvs, "pex": pex, "views": views, "measure": measure,
             "abut": abut, "liberty": liberty, "datasheet": datasheet}
    out = {}
    if step == "all":
        todo = ["build", "views", "drc", "lvs", "abut", "measure", "liberty", "datasheet"]
    elif step in steps:
        todo = [step]
    elif step == "kit":
        for dom in (names or ["lv", "hv"]):
            kit(dom)
            print(f"kit clamp {dom}: build/kit_{dom}.json")
        return 0
    elif step == "report":
        from linkpad import report
        report.main()
        return 0
    else:
        raise SystemExit(f"unknown step {step!r}; steps: {', '.join(list(steps) + ['all', 'report'])}")
    bad = 0
    for n in names:
        for s in todo:
            t = time.time()
            r = steps[s](n)
            dt = time.time() - t
            verdict = ""
            if s == "drc":
                verdict = "clean" if r.clean else f"{r.count} markers {r.by_rule}"
                bad += not r.clean
            elif s == "lvs":
                verdict = "match" if r.match else "MISMATCH"
                bad += not r.match
            elif s == "abut" and r is not None:
                verdict = "clean" if r.clean else f"{r.count} markers"
                bad += not r.clean
            elif s == "abut":
                verdict = f"checked on the pads ({family(n).ABUT_CHECKED_BY})"
            print(f"{n:28s} {s:6s} {dt:6.1f} s  {verdict}", flush=True)
            out.setdefault(n, {})[s] = {"seconds": round(dt, 1), "verdict": verdict}
    BUILD.mkdir(exist_ok=True)
    (BUILD / f"cli_{step}.json").write_text(json.dumps(out, indent=1))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
