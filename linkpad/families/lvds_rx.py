"""Family lvds_rx: the LVDS receiver pad pair (linkpad/lvds_rx.py draws it; the benches
are linkpad/sim/lvds_rx.py).

Figures (measure): each figure is measured at the corners its target names (tests/cases/
<cell>.toml [targets]) among those asked for, so the suite pays only for what it checks;
`characterise` runs the wider datasheet grid (max rate search, rsil bandwidth cost).
Corner keys: 'tt', 'ss' (27 C) or 'tt@-40' style."""
from __future__ import annotations

import json
from pathlib import Path

from linkpad import params as P
from linkpad.draw import mos, res

NAME = "lvds_rx"
VIEWS = ("lef", "verilog", "liberty")
ROOT = Path(__file__).resolve().parents[2]

DEV_KEYS = {"type": ("enum", ("nmos", "pmos")), "hv": ("bool",), "w": ("num", mos.min_w(), 20),
            "l": ("num", mos.min_l("nmos", False), 20), "nf": ("int", 1, 64), "row": ("int", 0, 11),
            "D": ("str",), "G": ("str",), "S": ("str",), "B": ("str",)}
SCHEMA = {
    "cell": {"family": ("enum", (NAME,)), "name": ("str",), "sites": ("int", 160, 400)},
    "input": {"rsil_w": ("num", res.min_w("rsil"), 10), "rsil_l": ("num", res.min_l("rsil"), 60),
              "esd_units": ("int", 1, 4)},
}
PINS = {"PADP": ("INPUT", "SIGNAL"), "PADN": ("INPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL"),
        "IBIAS": ("INPUT", "ANALOG"), "Y": ("OUTPUT", "SIGNAL")}


def params(cell="linkpad_lvds_rx") -> dict:
    return P.load(ROOT / "tests" / "cases" / f"{cell}.toml", SCHEMA, DEV_KEYS)


def draw(p):
    from linkpad.lvds_rx import build
    return build(p)


def pins(cell, p):
    return dict(PINS)


def verilog(cell, p, nets=("iovdd", "iovss", "vdd", "vss")):
    sup = "\n".join(f"    inout {n};" for n in nets)
    return (f"// {cell}: LVDS receiver pad pair.  Behavioural model: Y = EN ? (PADP > PADN) : 0.\n"
            f"// PADP/PADN carry the pair as complementary logic levels; IBIAS (100 uA from the\n"
            f"// bias cell) and the supplies have no logic function here.  No failsafe: with equal\n"
            f"// inputs (no differential voltage) the cell's output depends on its history and on\n"
            f"// common-mode steps (its static hysteresis is under 0.1 mV: DATASHEET.md), so the model gives x there.\n"
            f"`timescale 1ns/1ps\n"
            f"module {cell} (PADP, PADN, EN, IBIAS, Y{''.join(', ' + n for n in nets)});\n"
            f"    input PADP, PADN, EN, IBIAS;\n    output Y;\n{sup}\n"
            f"    assign Y = !EN ? 1'b0 : (PADP === PADN) ? 1'bx : (PADP > PADN);\n"
            f"endmodule\n")


# ------------------------------------------------------------------ figures (benches: linkpad/sim/lvds_rx.py)
def measure(cell, p, pex, out_dir, corners=("tt", "ss"), dut=None):
    from linkpad.sim import lvds_rx as S
    return S.measure(cell, p, pex, out_dir, corners, dut)


def liberty(cell, p, pex, corner, out_dir, dut=None) -> str:
    from linkpad.sim import lvds_rx as S
    return S.liberty(cell, p, pex, corner, out_dir, dut)


def datasheet(top, p, figs, meta) -> str:
    """DATASHEET.md text (cli `datasheet` step, `make all`): the characterisation grid, max
    rate, eyes and the rsil cost on the extracted netlist (linkpad/sim/lvds_rx.py)."""
    from linkpad.sim import lvds_rx as S
    S.characterise(p["cell"]["name"])
    return S.datasheet(p["cell"]["name"])
