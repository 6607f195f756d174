"""Cell families: the one registry the CLI and the tests take their steps from.

A family is a module in this package that exports

    NAME      str                          family name, as written in a parameter file
    SCHEMA    dict                         parameter schema (linkpad.params format)
    draw(p)   -> linkpad.draw.core.Cell    the layout, from checked parameters
    measure(cell, p, pex, out_dir, corners) -> dict
              figures on the extracted netlist: {figure: {corner: value}}, where a corner
              key is 'tt', 'ss', 'ff' or 'tt@-40' style (corner@temperature)
    VIEWS     tuple of 'lef', 'verilog', 'liberty'
    verilog(cell, p) -> str                behavioural model
    pins(cell, p) -> dict                  {pin: (DIRECTION, USE)} for the LEF

A cell is tests/cases/<cell>.toml: `[cell] family = "<NAME>"` plus the family's sections,
and a `[targets]` table: `<figure> = {min = .., max = .., unit = "..", at = ["tt", "ss"]}`.
linkpad.targets compares measured figures with these targets; a miss is allowed only while
it stands with its value in UNMET.md.
"""
from __future__ import annotations

import importlib
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# family name -> module in this package
REGISTRY = {
    "clamp": "clamp",
    "lvds_term": "lvds_term",
    "lvds_bias": "lvds_bias",
    "pad": "pad",
    "bondpad": "bondpad",
    "lvds_tx": "lvds_tx",
    "lvds_rx": "lvds_rx",
    "fill": "fill",
    "corner": "corner",
    "lvds_tap": "lvds_tap",
}


def family(name: str):
    if name not in REGISTRY:
        raise KeyError(f"unknown family {name!r}; families: {sorted(REGISTRY)}")
    return importlib.import_module(f"linkpad.families.{REGISTRY[name]}")


def cell_family(cell: str):
    """The family module of a cell, from its parameter file."""
    path = CASES / f"{cell}.toml"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no parameter file for cell {cell!r}")
    with open(path, "rb") as f:
        raw = tomllib.load(f)
    fam = raw.get("cell", {}).get("family")
    if fam is None:
        raise KeyError(f"{path}: missing key cell.family; allowed {sorted(REGISTRY)}")
    return family(fam)


def cells() -> list[str]:
    """Every cell with a parameter file that names a family."""
    out = []
    for p in sorted(CASES.glob("linkpad_*.toml")):
        with open(p, "rb") as f:
            if "family" in tomllib.load(f).get("cell", {}):
                out.append(p.stem)
    return out
