"""Kit LVS (KLayout deck run_lvs.py) against a hand-written CDL.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from
its log and from the .lvsdb cross-reference: a pass needs both 'netlists match'
in the log and no mismatch in the database."""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from linkpad.pdk import kit_env, kit_path, kit_python


@dataclass
class LvsResult:
    match: bool
    seconds: float
    run_dir: str
    detail: str = ""


def run_lvs(gds, cdl, run_dir, topcell=None, mode="flat") -> LvsResult:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(kit_path("libs.tech/klayout/tech/lvs/run_lvs.py")),
           f"--layout={Path(gds).resolve()}", f"--netlist={Path(cdl).resolve()}",
           f"--run_dir={run_dir.resolve()}", f"--run_mode={mode}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    t = time.time()
    p = subprocess.run(cmd, env=kit_env(), capture_output=True, text=True)
    dt = time.time() - t
    log = p.stdout + p.stderr
    (run_dir / "lvs.log").write_text(log)
    said_match = "Congratulations! Netlists match." in log
    said_nomatch = "Netlists don't match" in log
    if said_match == said_nomatch:
        raise RuntimeError(f"LVS gave no single verdict (exit {p.returncode}); see {run_dir}/lvs.log")
    # second witness: the cross-reference of the top circuit in the .lvsdb
    db_ok = None
    for f in run_dir.glob("*.lvsdb"):
        text = f.read_text()
        if "\nZ(" in text:
            xs = re.findall(r"^ X\((\S+) (\S+) (\S+)", text.split("\nZ(", 1)[1], re.M)
            if xs:
                errors = re.findall(r"M\(E ", text.split("\nZ(", 1)[1])
                db_ok = all(x[2] == "1" for x in xs) and not errors
    if db_ok is None and said_nomatch and not re.search(r"^\s*\.SUBCKT", _extracted(run_dir), re.M | re.I):
        # the deck extracted no circuit at all (e.g. a cell without devices, which the kit
        # LVS does not extract): a failed comparison, never a pass
        return LvsResult(False, dt, str(run_dir), "no circuit extracted from the layout")
    if db_ok is None:
        raise RuntimeError(f"LVS left no cross-reference in {run_dir}")
    if db_ok != said_match:
        raise RuntimeError(f"LVS log and .lvsdb disagree in {run_dir}")
    detail = "\n".join(l for l in log.splitlines() if re.search(r"[Mm]atch|ERROR", l))
    return LvsResult(said_match, dt, str(run_dir), detail)


def _extracted(run_dir) -> str:
    """Text of the deck's extracted layout netlist ('' if it wrote none)."""
    fs = sorted(Path(run_dir).glob("*_extracted.cir"))
    return fs[0].read_text() if fs else ""


def unmatched(run_dir, circuit) -> dict:
    """What the .lvsdb cross-reference of one circuit leaves unmatched: {'nets', 'devices',
    'pins', 'subcircuits'} counts of its N/D/P/X entries whose status is neither match (1)
    nor a warned match (W), e.g. `N(25 () 0)` (a layout net with no schematic partner).
    A circuit missing from the cross-reference is a RuntimeError, never zero."""
    kinds = {"N": "nets", "D": "devices", "P": "pins", "X": "subcircuits"}
    for f in sorted(Path(run_dir).glob("*.lvsdb")):
        text = f.read_text()
        if "\nZ(" not in text:
            continue
        z = text.split("\nZ(", 1)[1]
        m = re.search(rf"^ X\({re.escape(circuit)} \S+ \S+$", z, re.M | re.I)
        if not m:
            continue
        block = z[m.end():]
        nxt = re.search(r"^ X\(", block, re.M)
        block = block[:nxt.start()] if nxt else block
        out = {v: 0 for v in kinds.values()}
        for k, status in re.findall(r"^\s+([NDPX])\(\S+ \S+ (\S+?)\)\s*$", block, re.M):
            if status not in ("1", "W"):
                out[kinds[k]] += 1
        return out
    raise RuntimeError(f"no cross-reference of {circuit} in {run_dir}")


# ---------------------------------------------------------------- named nets in the kit's pairing
def pin_name_problems(run_dir, circuit: str | None = None) -> list[str]:
    """What the kit deck's comparison leaves unchecked about names, read from its .lvsdb
    (klayout.db.LayoutVsSchematic): the comparer pairs nets by topology only, so a layout net
    that carries a pin name (a ring bus, a pad) may pair with an inner schematic net (seen:
    linkpad_clamp_cc_lv's iovdd bus joined to the clamp's gate net matched, the schematic's
    iovdd carrying no device and so purged).  Here every pair of the top circuit in which
    either net is a pin, or the layout net carries a name from a text, must carry the same
    name on both sides (case aside).  An .lvsdb that cannot be read is an error, never a pass."""
    import klayout.db as kdb
    fs = sorted(Path(run_dir).glob("*.lvsdb"))
    if len(fs) != 1:
        raise RuntimeError(f"{run_dir}: {len(fs)} .lvsdb files (want one)")
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(fs[0]))
    xr = lvs.xref()
    pairs = [cp for cp in xr.each_circuit_pair()
             if cp.first() is not None and cp.second() is not None and
             (circuit is None or cp.first().name.upper() == circuit.upper())]
    if circuit is None:
        tops = [c.name for c in lvs.netlist().each_circuit_top_down()][:1]
        pairs = [cp for cp in pairs if cp.first().name in tops]
    if len(pairs) != 1:
        raise RuntimeError(f"{fs[0]}: {len(pairs)} paired top circuits")
    probs = []
    named = lambda n: n is not None and n.name and not n.name.startswith("$")
    for np_ in xr.each_net_pair(pairs[0]):
        a, b = np_.first(), np_.second()
        pin = (a is not None and a.pin_count() > 0) or (b is not None and b.pin_count() > 0)
        if not (pin or named(a)):
            continue
        na = a.name if named(a) else None
        nb = b.name if named(b) else None
        if na is None or nb is None or na.upper() != nb.upper():
            probs.append(f"layout net {a.expanded_name() if a else '-'} pairs with schematic net "
                         f"{b.expanded_name() if b else '-'}")
    return probs


# ---------------------------------------------------------------- the .subckt line's port order
def port_order_problems(cdl, cell: str, declared: list[str]) -> list[str]:
    """The kit LVS pairs a top cell's pins by name, so the order of the hand CDL's .subckt
    line is never compared; a netlist that places the cell by position (a user's CDL or SPICE
    top level) then joins the wrong nets.  Here the line must list exactly `declared` (the
    cell's interface, tests/cases/<cell>.toml [interface] ports) in that order."""
    from linkpad import netlist
    subs = netlist.parse(Path(cdl).read_text(), str(cdl))
    if cell not in subs:
        return [f"{cdl}: no .SUBCKT {cell}"]
    got = list(subs[cell].ports)
    if [p.upper() for p in got] == [p.upper() for p in declared]:
        return []
    return [f"{cdl}: .SUBCKT {cell} ports {' '.join(got)}; the interface is {' '.join(declared)}"]
