"""Parasitic extraction with Magic (kit magicrc): flattened, R and C, as a
subcircuit whose ports are the cell's pins.

Repeatable: the same GDS gives the same netlist, byte for byte, on every run, in every folder,
under every HOME, PATH, other variables and path to the kit that tests/test_pex.py tries (and
stack limits of 8 MiB, 64 MiB and unlimited, tried once on rc_lv and lvds_bias, 2026-12-18), on
one machine image: the Magic, Tcl and C library builds and the kernel are inputs too.  Magic's extresist walks hash tables
keyed by memory addresses, so the netlist follows where Magic's heap blocks lie: with the
kernel's address randomisation each run numbered the terminal nodes, ordered the capacitors and
even hung device terminals on other nodes of the R networks (three runs on linkpad_lvds_tx:
three netlists, 65 R lines apart).  Anything of variable length that Magic copies onto its heap
moves every later block: Tcl copies the whole environment into its env array, Magic keeps its
working folder, and the magicrc loads the tech file by its normalized path.  Measured with
ad7ad57's run_pex (randomisation off, Magic given the caller's PATH, HOME, PDK_ROOT and PDK) on
linkpad_clamp_rc_lv, 2026-12-18: HOME of 5, 8, 11 and 15 characters gave one netlist, 16, 20,
29 and 40 another; PDK_ROOT as /opt/pdk and through links of 12, 16..24, 32 and 40 characters
gave five.  The clamp's ff pulse bench stopped on one of them (tests/test_clamps.py).

So Magic runs sealed (`sealed_run`): address randomisation off (util-linux setarch -R); an
environment of fixed strings only (HOME, PATH, PDK_ROOT, PDK: `sealed_env`), nothing of the
caller's; in a scratch folder whose path always has the same length (WORK_ROOT + mkdtemp's
fixed-length name, checked, and not reached through a link); with the kit's Magic set-up (libs.tech/magic) copied into that folder, so
the tech file's normalized path has a fixed length wherever the kit lies (the rest of the kit
is reached through links there); relative file names on the command line.  Magic itself
(`magic` on the caller's PATH) and the kit's files are the inputs, and the GDS.  The results are
then moved into the caller's run_dir.  tests/test_pex.py extracts under other HOME, PATH,
PDK_ROOT, extra variables and working folders and compares byte for byte."""
from __future__ import annotations

import os
import platform
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from linkpad.pdk import PDK_NAME, kit_dir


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


WORK_ROOT = "/tmp"        # not $TMPDIR: the scratch path's length must not depend on the host
WORK_PREFIX = "linkpad_pex_"
WORK_LEN = len(WORK_ROOT) + 1 + len(WORK_PREFIX) + 8   # mkdtemp's names: 8 random characters
SEALED_PATH = "/usr/local/bin:/usr/bin:/bin"   # for the magic wrapper's bash, uname and cut
KIT_MAGIC = "libs.tech/magic"                   # the kit's Magic set-up, copied per run


def sealed_env(work: Path) -> dict:
    """Magic's whole environment: strings whose lengths depend only on the scratch folder's
    (fixed) length.  PDK_ROOT is the scratch copy of the kit (kit_tree)."""
    return {"HOME": str(work), "PATH": SEALED_PATH, "PDK_ROOT": str(work / "pdk"),
            "PDK": PDK_NAME}


def kit_tree(work: Path) -> Path:
    """work/pdk/<kit>: the kit's Magic set-up copied, every other entry of the kit a link to
    where it lies; returns the copied magicrc, relative to work."""
    src = kit_dir()
    dst = work / "pdk" / PDK_NAME
    dst.mkdir(parents=True)
    for entry in sorted(src.iterdir()):
        if entry.name != "libs.tech":
            (dst / entry.name).symlink_to(entry.resolve())
    (dst / "libs.tech").mkdir()
    for entry in sorted((src / "libs.tech").iterdir()):
        if entry.name != "magic":
            (dst / "libs.tech" / entry.name).symlink_to(entry.resolve())
    shutil.copytree(src / KIT_MAGIC, dst / KIT_MAGIC, symlinks=False)
    return (dst / KIT_MAGIC / f"{PDK_NAME}.magicrc").relative_to(work)


def magic_cmd(rc) -> list[str]:
    """Magic in batch mode, address randomisation off for it (util-linux setarch), both by
    their absolute paths (the sealed PATH need not hold them)."""
    setarch, magic = shutil.which("setarch"), shutil.which("magic")
    if not setarch or not magic:
        raise RuntimeError(f"pex: setarch ({setarch}) or magic ({magic}) not on PATH")
    return [setarch, platform.machine(), "-R", magic, "-dnull", "-noconsole", "-rcfile", str(rc)]


def sealed_run(work: Path, script: str) -> subprocess.CompletedProcess:
    """Run Magic sealed (module docstring) on work/script, in work."""
    rc = kit_tree(work)
    return subprocess.run(magic_cmd(rc) + [script], cwd=work, env=sealed_env(work),
                          capture_output=True, text=True, timeout=3600)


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


def run_pex(gds, top, run_dir, style: str | None = None, resist: bool = True) -> PexResult:
    """style: a Magic extract style of the kit's tech other than its default (e.g.
    'ngspice(hrhc)', high R and C: the ss wiring), set before the extraction.  resist=False: no
    R network (extresist off), every net one node with its capacitances as the .ext holds them
    (after extresist Magic adds each coupling capacitor to both nets' substrate C as well:
    RTimothyEdwards/magic#550, docs/routing_rule.md)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    flat = f"{top}_flat"
    out = run_dir / f"{top}_pex.spice"
    with tempfile.TemporaryDirectory(prefix=WORK_PREFIX, dir=WORK_ROOT) as work:
        work = Path(work)
        if len(str(work)) != WORK_LEN or Path(os.path.realpath(work)) != work:
            raise RuntimeError(f"pex: scratch folder {work} is not {WORK_LEN} characters long or not "
                               f"its own real path (a link in {WORK_ROOT}): Magic's heap would move")
        shutil.copyfile(gds, work / f"{top}.gds")
        tcl = (TCL if resist else TCL_LUMPED).format(top=top, flat=flat)
        if style:
            tcl = tcl.replace("select top cell\n", f"select top cell\nextract style {style}\n", 1)
        (work / "pex.tcl").write_text(tcl)
        t = time.time()
        p = sealed_run(work, "pex.tcl")
        dt = time.time() - t
        shutil.rmtree(work / "pdk")
        for f in work.iterdir():
            shutil.move(str(f), run_dir / f.name)
    (run_dir / "magic.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"Magic exited {p.returncode}; see {run_dir}/magic.log")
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
