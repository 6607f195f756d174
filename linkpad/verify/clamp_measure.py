"""Clamp figures on the Magic-extracted netlist (R and C), through the benches of
cells/clamp_sim/bench.py, at tt and ss.

The extracted subcircuit's ports are every ring net; the bench wants <rail> <gnd>, so a
wrapper ties the pass-through ring nets (no devices on them) to ground.  The clamp gate
is watched at the gate terminal of a main clamp finger, as extracted."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

from linkpad import params as P

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "cells" / "clamp_sim" / "bench.py"


def gate_node(netlist: str, rail: str, gnd: str, w: float, l: float) -> str:
    for m in re.finditer(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sg13_(?:lv|hv)_nmos .*?w=([0-9.]+)u l=([0-9.]+)u",
                         netlist, re.M):
        d, g, s = m.group(1), m.group(2), m.group(3)
        if {d.split(".")[0], s.split(".")[0]} == {rail, gnd} and abs(float(m.group(5)) - w) < 1e-6 \
                and abs(float(m.group(6)) - l) < 1e-6:
            return g
    raise RuntimeError("main clamp finger not found in the extracted netlist")


def wrapper(pex, rail, gnd) -> tuple[str, str]:
    name = pex.subckt + "_dut"
    nodes = [rail if p == rail else "gnd" if p == gnd else "gnd" for p in pex.ports]
    return name, f".include {Path(pex.netlist).resolve()}\n.subckt {name} {rail} gnd\n" \
                 f"X1 {' '.join(nodes)} {pex.subckt}\n.ends\n"


def measure(cell: str, pex, out_dir, corners=("tt", "ss"), tests="leak,esd,iforce,ramp",
            netlist_override: str | None = None) -> dict:
    p = P.load(ROOT / "tests" / "cases" / f"{cell}.toml")
    rail, gnd, hv = p["cell"]["rail"], p["cell"]["gnd"], p["cell"]["hv"]
    m = p["main"]
    text = Path(netlist_override or pex.netlist).read_text()
    g = gate_node(text, rail, gnd, m["w"], m["l"])
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    name, wrap = wrapper(pex, rail, gnd)
    if netlist_override:
        wrap = wrap.replace(str(Path(pex.netlist).resolve()), str(Path(netlist_override).resolve()))
    wf = out_dir / f"{name}.spice"
    wf.write_text(wrap)
    js = out_dir / "figures.json"
    cmd = [sys.executable, str(BENCH), str(wf), "--cell", name, "--domain", "hv" if hv else "lv",
           "--format", "spice", "--gate", f"x1.{g}", "--vth-model",
           f"sg13_{'hv' if hv else 'lv'}_nmos", "--vth-l", f"{m['l'] * 1e-6:g}",
           "--tests", tests, "--build", str(out_dir), "--json", str(js)]
    for c in corners:
        cmd += ["--corner", c]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    (out_dir / "bench.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not js.exists():
        raise RuntimeError(f"bench failed for {cell} (exit {r.returncode}); see {out_dir}/bench.log")
    return json.loads(js.read_text())
