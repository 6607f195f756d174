"""Target figures (data, in each cell's parameter file) against measured figures, and the ONE
list of figures not yet met (UNMET.md at the repository root).

A target, in tests/cases/<cell>.toml (or tests/cases/<block>.toml with a `[block]` table: a
chip's sign-off figures, see blocks()):

    [targets]
    ontime_ns = {min = 620, unit = "ns", at = ["tt", "ss"]}
    rail_1a33_v = {max = 2.0, unit = "V", at = ["tt", "ss"], tol = 0.02}

`at` lists corner keys ('tt', 'ss', 'ff', 'tt@-40' ...); `tol` is the relative agreement asked of
a value quoted in UNMET.md (default 0.02: a quote is rounded to three digits).  Measured
figures are {figure: {corner: value}}; a value is a number, or a bound string such as
'> 5000' when a bench window truncated it (never a made-up number).

UNMET.md holds one Markdown table; each row: | cell | figure | corner | measured | target |.
The rules the suite applies (linkpad.targets.audit):
  - a miss that is not in the list fails;
  - a row in the list whose figure is met fails;
  - a row whose quoted value disagrees with the measurement (beyond tol) fails;
  - a target whose figure was not measured at a corner it names fails.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "UNMET.md"
CASES = ROOT / "tests" / "cases"
DEFAULT_TOL = 0.02
HEADER = ["cell", "figure", "corner", "measured", "target"]
# UNMET.md's second table: what of the specification CI does not build or run (a cell, view,
# corner, check or fault), each with its reason
CHECK_HEADER = ["cell", "not run in CI", "scope", "reason"]


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    figure: str
    lo: float | None
    hi: float | None
    unit: str
    at: tuple
    tol: float

    def text(self) -> str:
        if self.lo is not None and self.hi is not None:
            return f"{self.lo:g} .. {self.hi:g} {self.unit}".strip()
        if self.lo is not None:
            return f">= {self.lo:g} {self.unit}".strip()
        return f"<= {self.hi:g} {self.unit}".strip()


@dataclass(frozen=True)
class Row:
    cell: str
    figure: str
    corner: str
    measured: object
    target: Target | None
    met: bool | None          # None: not measured


def blocks() -> list[str]:
    """Blocks with targets: tests/cases/<name>.toml holding a `[block]` table (a chip such as
    lvds_demo). A block's rows in UNMET.md carry the block name in the `cell` column."""
    out = []
    for f in sorted(CASES.glob("*.toml")):
        with open(f, "rb") as fh:
            if "block" in tomllib.load(fh):
                out.append(f.stem)
    return out


def load(cell: str, path: Path | None = None) -> list[Target]:
    """Targets of a cell or block. A figure's spec is one table, or a list of tables with
    disjoint `at` corners when the bound differs by corner, e.g.
        rate_gbps = [{min = 2.0, at = ["tt"]}, {min = 1.5, at = ["ss"]}]"""
    path = Path(path or CASES / f"{cell}.toml")
    with open(path, "rb") as f:
        raw = tomllib.load(f).get("targets", {})
    out = []
    items = []
    for fig, spec in raw.items():
        if isinstance(spec, list) and spec and all(isinstance(x, dict) for x in spec):
            items += [(fig, x) for x in spec]
        else:
            items.append((fig, spec))
    seen = set()
    for fig, spec in items:
        if not isinstance(spec, dict):
            raise TargetError(f"{path}: targets.{fig} must be a table {{min/max, unit, at}}")
        extra = set(spec) - {"min", "max", "unit", "at", "tol"}
        if extra:
            raise TargetError(f"{path}: targets.{fig}: unknown key(s) {sorted(extra)}; "
                              f"allowed min, max, unit, at, tol")
        lo, hi = spec.get("min"), spec.get("max")
        if lo is None and hi is None:
            raise TargetError(f"{path}: targets.{fig} needs min or max")
        for k, v in (("min", lo), ("max", hi)):
            if v is not None and (isinstance(v, bool) or not isinstance(v, (int, float))):
                raise TargetError(f"{path}: targets.{fig}.{k} = {v!r}; allowed a number")
        at = spec.get("at", ["tt", "ss"])
        if not isinstance(at, list) or not at or not all(isinstance(a, str) for a in at):
            raise TargetError(f"{path}: targets.{fig}.at = {at!r}; allowed a list of corner keys")
        tol = spec.get("tol", DEFAULT_TOL)
        if not isinstance(tol, (int, float)) or not (0 < tol <= 0.2):
            raise TargetError(f"{path}: targets.{fig}.tol = {tol!r}; allowed range (0, 0.2]")
        twice = {(fig, a) for a in at} & seen
        if twice:
            raise TargetError(f"{path}: targets.{fig}: corner(s) {sorted(a for _, a in twice)} given twice")
        seen |= {(fig, a) for a in at}
        out.append(Target(fig, None if lo is None else float(lo), None if hi is None else float(hi),
                          str(spec.get("unit", "")), tuple(at), float(tol)))
    return out


def _bound(v):
    """(kind, number): kind '=' for a plain number, '>' or '<' for a bound string."""
    if isinstance(v, bool) or v is None:
        return None
    if isinstance(v, (int, float)):
        return "=", float(v)
    if str(v).strip().startswith("> window"):
        return ">", float("inf")
    if str(v).strip().startswith("not measured"):
        return None
    m = re.fullmatch(r"\s*([<>])\s*([-+0-9.eE]+)\s*\S*\s*", str(v))
    if m:
        return m.group(1), float(m.group(2))
    try:
        return "=", float(v)
    except ValueError:
        return None


def is_met(t: Target, v) -> bool | None:
    b = _bound(v)
    if b is None:
        return None
    kind, x = b
    ok = True
    if t.lo is not None:
        ok &= x >= t.lo if kind in "=>" else False
    if t.hi is not None:
        ok &= x <= t.hi if kind in "=<" else False
    return bool(ok)


def compare(cell: str, figures: dict, targets: list[Target] | None = None) -> list[Row]:
    targets = load(cell) if targets is None else targets
    rows = []
    for t in targets:
        got = figures.get(t.figure, {})
        for c in t.at:
            v = got.get(c)
            rows.append(Row(cell, t.figure, c, v, t, is_met(t, v)))
    return rows


def fmt(v) -> str:
    if v is None:
        return "not measured"
    if isinstance(v, float) and v == float("inf"):
        return "> window"
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


# ------------------------------------------------------------------ the one list
def read_unmet(path: Path | None = None) -> dict:
    """{(cell, figure, corner): measured text} from UNMET.md."""
    path = Path(path or UNMET)
    out = {}
    if not path.exists():
        return out
    in_table = False
    for i, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|"):
            in_table = False
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols == HEADER:
            in_table = True
            continue
        if not in_table or set("".join(cols)) <= set("-: "):
            continue
        if len(cols) != len(HEADER):
            raise TargetError(f"{path}:{i}: row needs {len(HEADER)} columns {HEADER}")
        key = tuple(cols[:3])
        if key in out:
            raise TargetError(f"{path}:{i}: duplicate row {key}")
        out[key] = cols[3]
    return out


def _agrees(quoted: str, v, tol: float) -> bool:
    a, b = _bound(quoted), _bound(v)
    if a is None or b is None or a[0] != b[0]:
        return False
    if a == b:
        return True
    return abs(a[1] - b[1]) <= tol * max(abs(b[1]), 1e-30)


def audit(rows: list[Row], listed: dict, cells: set | None = None) -> list[str]:
    """Problems with the rows of the given cells against the list (empty = pass)."""
    cells = {r.cell for r in rows} if cells is None else cells
    probs = []
    seen = set()
    for r in rows:
        key = (r.cell, r.figure, r.corner)
        seen.add(key)
        if r.met is None and not str(listed.get(key, "")).startswith("not measured"):
            probs.append(f"{key}: target {r.target.text()} but the figure was not measured")
        elif r.met is None:
            continue
        elif not r.met and key not in listed:
            probs.append(f"{key}: measured {fmt(r.measured)} misses {r.target.text()} "
                         f"and is not in UNMET.md")
        elif r.met and key in listed:
            probs.append(f"{key}: listed in UNMET.md but met (measured {fmt(r.measured)}, "
                         f"target {r.target.text()})")
        elif not r.met and not _agrees(listed[key], r.measured, r.target.tol):
            probs.append(f"{key}: UNMET.md quotes {listed[key]} but measured {fmt(r.measured)}")
    for key in listed:
        if key[0] in cells and key not in seen:
            probs.append(f"{key}: listed in UNMET.md but no such target")
    return probs


def render(rows: list[Row]) -> str:
    """UNMET.md text for the misses among rows (used to write the list after a build)."""
    lines = ["# Figures not yet met", "",
             "The one list (see linkpad/targets.py). `.ci/run` prints it; the suite fails on a miss",
             "not listed here, or on a listed row that is met. No release is tagged while it holds a row.",
             "", "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for r in rows:
        if r.met is not True:
            lines.append(f"| {r.cell} | {r.figure} | {r.corner} | {fmt(r.measured)} | "
                         f"{r.target.text()} |")
    return "\n".join(lines) + "\n"


def missed_figures(cell: str, figures: dict, corners=None, only=None) -> set:
    """Names of the cell's target figures missed (or not measured) at the given corners
    (all the target's corners when None); `only` limits the figures looked at."""
    out = set()
    for r in compare(cell, figures):
        if corners is not None and r.corner not in corners:
            continue
        if only is not None and r.figure not in only:
            continue
        if r.met is not True:
            out.add(r.figure)
    return out


def datasheet_section(cell: str, figures: dict) -> list[str]:
    """A datasheet's '## Targets' lines: each target of the cell, then 'All met.' or the
    misses (which stand in UNMET.md)."""
    miss = [r for r in compare(cell, figures) if r.met is not True]
    return (["## Targets", ""] + [f"- {t.figure} {t.text()} at {', '.join(t.at)}" for t in load(cell)]
            + ["", "All met." if not miss else "Missed (UNMET.md): " + "; ".join(
                f"{r.figure} {r.corner} = {r.measured}" for r in miss), ""])
