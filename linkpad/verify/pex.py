"""Parasitic extraction with Magic (kit magicrc): flattened, R and C, as a
subcircuit whose ports are the cell's pins."""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from linkpad.pdk import kit_env, kit_path


@dataclass
class PexResult:
    netlist: str      # path of the extracted SPICE
    subckt: str       # its subcircuit name
    ports: list
    seconds: float
    n_r: int
    n_c: int


TCL = """gds read {gds}
load {top}
flatten {flat}
load {flat}
select top cell
extract do resistance
extract all
ext2spice lvs
extresist tolerance 10
extresist all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


def run_pex(gds, top, run_dir) -> PexResult:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    flat = f"{top}_flat"
    out = run_dir / f"{top}_pex.spice"
    (run_dir / "pex.tcl").write_text(TCL.format(gds=Path(gds).resolve(), top=top, flat=flat,
                                                out=out.resolve()))
    rc = kit_path("libs.tech/magic/ihp-sg13g2.magicrc")
    t = time.time()
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "pex.tcl"],
                       cwd=run_dir, env=kit_env(), capture_output=True, text=True, timeout=3600)
    dt = time.time() - t
    (run_dir / "magic.log").write_text(p.stdout + p.stderr)
    if not out.exists():
        raise RuntimeError(f"Magic wrote no netlist (exit {p.returncode}); see {run_dir}/magic.log")
    text = out.read_text()
    m = re.search(rf"^\.subckt {re.escape(flat)}((?:[^\n]*\n\+)*[^\n]*)", text, re.M)
    if not m:
        raise RuntimeError(f"{out}: no .subckt {flat}")
    ports = m.group(1).replace("\n+", " ").split()
    n_r = len(re.findall(r"^R\d+ ", text, re.M))
    n_c = len(re.findall(r"^C\d+ ", text, re.M))
    return PexResult(str(out), flat, ports, dt, n_r, n_c)
