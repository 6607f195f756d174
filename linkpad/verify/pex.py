"""Parasitic extraction with Magic (kit magicrc): flattened, R and C, as a
subcircuit whose ports are the cell's pins.

Repeatable: the same GDS gives the same netlist, byte for byte, on every run and in every
folder.  Magic's extresist walks hash tables keyed by memory addresses, so with the kernel's
address randomisation each run numbered the terminal nodes, ordered the capacitors and even
reduced some R networks differently (three runs on linkpad_lvds_tx: three netlists, 65 R lines
apart); ngspice then solved a reordered matrix and an oscillating detector turned the round-off
into different datasheet figures.  Magic therefore runs with randomisation off (setarch -R),
with a fixed environment (ENV_KEEP) and relative file names, in a scratch folder whose path
always has the same length (WORK_ROOT + mkdtemp's fixed-length name): Magic keeps its working
folder on the heap, so the checkout's path length shifted every later address (lvds_bias, same
GDS: one netlist from folders of 8..15 characters, another from 43..61).  The results are then
moved into the caller's run_dir."""
from __future__ import annotations

import platform
import re
import shutil
import subprocess
import tempfile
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


TCL = """gds read {top}.gds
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
ext2spice -o {top}_pex.spice
quit -noprompt
"""


ENV_KEEP = ("PATH", "HOME", "PDK_ROOT", "PDK")   # Magic's whole environment (see above)
WORK_ROOT = "/tmp"        # not $TMPDIR: the scratch path's length must not depend on the host


def magic_cmd(rc, repeatable=True) -> list[str]:
    """Magic in batch mode; repeatable: address randomisation off for it (util-linux setarch)."""
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc)]
    return ["setarch", platform.machine(), "-R"] + cmd if repeatable else cmd


TCL_LUMPED = """gds read {top}.gds
load {top}
flatten {flat}
load {flat}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {top}_pex.spice
quit -noprompt
"""


def run_pex(gds, top, run_dir, repeatable=True, style: str | None = None, resist: bool = True) -> PexResult:
    """repeatable=False runs Magic as before (randomised addresses, the caller's environment):
    the damaged copy of the repeatability test, nothing else.  style: a Magic extract style of
    the kit's tech other than its default (e.g. 'ngspice(hrhc)', high R and C: the ss wiring),
    set before the extraction.  resist=False: no R network (extresist off), every net one node
    with its capacitances as the .ext holds them (after extresist Magic adds each coupling
    capacitor to both nets' substrate C as well: RTimothyEdwards/magic#550, docs/routing_rule.md)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    flat = f"{top}_flat"
    out = run_dir / f"{top}_pex.spice"
    rc = kit_path("libs.tech/magic/ihp-sg13g2.magicrc")
    env = kit_env()
    if repeatable:
        env = {k: env[k] for k in ENV_KEEP if k in env}
    cmd = magic_cmd(rc, repeatable)
    with tempfile.TemporaryDirectory(prefix="linkpad_pex_", dir=WORK_ROOT) as work:
        work = Path(work)
        shutil.copyfile(gds, work / f"{top}.gds")
        tcl = (TCL if resist else TCL_LUMPED).format(top=top, flat=flat)
        if style:
            tcl = tcl.replace("select top cell\n", f"select top cell\nextract style {style}\n", 1)
        (work / "pex.tcl").write_text(tcl)
        t = time.time()
        p = subprocess.run(cmd + ["pex.tcl"], cwd=work, env=env,
                           capture_output=True, text=True, timeout=3600)
        dt = time.time() - t
        for f in work.iterdir():
            shutil.move(str(f), run_dir / f.name)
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
