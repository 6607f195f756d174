"""lvds_demo: the chip's plan (ring instances, sides, nets), its top-level Verilog, and
stand-in views for linkpad cells that do not exist yet.

Ring (every ring cell a linkpad cell, or a kit corner/filler as itself):
  clock, reset and mode come in through LVDS receivers; the PRBS leaves through the loop
  driver's pads and crosses to the loop receiver's pads ON CHIP (issue 14): each end's
  linkpad_lvds_tap takes the pad pair from the ring's pair port to TopMetal2 at the core
  edge, and the pair between the two taps is routed by the measured rule
  (routing_rule.tcl, docs/routing_rule.md), terminated at the receiver.  The receiver's
  pads keep their bond pads (probe points on the link); the driver's have none (UNBONDED).  The checker's status
  frame leaves through a second driver, off chip.

STAND-INS: a cell of the plan that has no cells/<cell>/<cell>.lef yet is replaced, for
developing the flow only, by a stand-in generated here into build/lvds_demo/standin/:
a LEF on the kit's sg13g2_ioSite with the kit LEF's ring buses as supply pins, pad pins
on TopMetal2 at the die edge, core pins on Metal2 at the core edge; a GDS that has only
the boundary, the buses and the pins; a Verilog model from the cell's issue. A stand-in
is never product: the report names every stand-in used, and sign-off needs none.
Until linkpad_bondpad exists the platform's bondpad_70x70 stands in for it.
"""
from __future__ import annotations

from pathlib import Path

from linkpad.block import orfs
from linkpad.pdk import frame

ROOT = orfs.ROOT
HERE = Path(__file__).resolve().parent
TOP = "lvds_demo_top"
CORE = "lvds_core"
SUPPLY_PINS = ("iovdd", "iovss", "vdd", "vss")

# cell -> stand-in description: pads (pad pin names, one per 80 um pad pitch slot),
# core pins (name, direction), and the behavioural model.
CELLS = {
    "linkpad_lvds_tx": {
        "pads": ["PADP", "PADN"], "core": [("A", "INPUT"), ("EN", "INPUT"), ("IBIAS", "INOUT")],
        "model": "    assign PADP = EN ? A : 1'bz;\n    assign PADN = EN ? ~A : 1'bz;\n"},
    "linkpad_lvds_rx": {
        "pads": ["PADP", "PADN"], "core": [("Y", "OUTPUT"), ("EN", "INPUT"), ("IBIAS", "INOUT")],
        # Y = EN ? (PADP > PADN) : 0, for logic levels on the pads (1 > 0 only)
        "model": "    assign Y = EN ? (PADP === 1'b1 && PADN === 1'b0) : 1'b0;\n"},
    # PADP/PADN by abutment at the receiver's left edge (the pair port), CT at the core edge
    "linkpad_lvds_term": {"pads": [], "core": [("CT", "INOUT")], "pair": ["PADP", "PADN"], "model": ""},
    # pair port on both edges (a pass-through); PADP/PADN again on TopMetal2 at the core edge
    "linkpad_lvds_tap": {"pads": [], "core": [], "pair": ["PADP", "PADN"], "model": ""},
    "linkpad_lvds_bias": {"pads": [], "core": [(p, "OUTPUT") for p in ("IB_TX0", "IB_TX1", "IB_RX0", "IB_RX1")],
                          "model": ""},
    # power pads: the bond pad lands on the supply's own pin at the die edge
    "linkpad_pad_vdd": {"pads": [], "edge_supply": "vdd", "core": [], "model": ""},
    "linkpad_pad_vss": {"pads": [], "edge_supply": "vss", "core": [], "model": ""},
    "linkpad_pad_iovdd": {"pads": [], "edge_supply": "iovdd", "core": [], "model": ""},
    "linkpad_pad_iovss": {"pads": [], "edge_supply": "iovss", "core": [], "model": ""},
}
BONDPAD = "linkpad_bondpad"

# (instance, cell, {pin: net}). Pad nets are top-level ports. Each bias cell feeds two
# drivers and two receivers (IB_TX0/1, IB_RX0/1); the second feeds the reset and mode
# receivers and leaves its driver outputs open.
RX = {"clk": "clk", "rst": "rst_n", "mode": "mode", "data": "din"}
BIAS_OF = {"u_tx_data": ("u_bias_a", "IB_TX0"), "u_tx_stat": ("u_bias_a", "IB_TX1"),
           "u_rx_clk": ("u_bias_a", "IB_RX0"), "u_rx_data": ("u_bias_a", "IB_RX1"),
           "u_rx_rst": ("u_bias_b", "IB_RX0"), "u_rx_mode": ("u_bias_b", "IB_RX1")}


def _ib(inst):
    b, pin = BIAS_OF[inst]
    return f"ib_{inst[2:]}"


INSTANCES = [
    ("u_pad_vdd", "linkpad_pad_vdd", {}),
    ("u_pad_vss", "linkpad_pad_vss", {}),
    ("u_pad_iovdd", "linkpad_pad_iovdd", {}),
    ("u_pad_iovss", "linkpad_pad_iovss", {}),
    *((b, "linkpad_lvds_bias", {pin: _ib(i) for i, (bb, pin) in BIAS_OF.items() if bb == b})
      for b in ("u_bias_a", "u_bias_b")),
    ("u_tx_data", "linkpad_lvds_tx", {"A": "tx_a", "EN": "en", "IBIAS": _ib("u_tx_data"),
                                      "PADP": "dout_p", "PADN": "dout_n"}),
    ("u_tx_stat", "linkpad_lvds_tx", {"A": "stat_a", "EN": "en", "IBIAS": _ib("u_tx_stat"),
                                      "PADP": "stat_p", "PADN": "stat_n"}),
    *((f"u_rx_{k}", "linkpad_lvds_rx", {"Y": f"{k}_y", "EN": "en", "IBIAS": _ib(f"u_rx_{k}"),
                                         "PADP": f"{n}_p", "PADN": f"{n}_n"})
      for k, n in RX.items()),
    ("u_term_clk", "linkpad_lvds_term", {"PADP": "clk_p", "PADN": "clk_n"}),
    ("u_term_data", "linkpad_lvds_term", {"PADP": "din_p", "PADN": "din_n"}),
    # the on-chip loop (issue 14): the data driver's and receiver's pad pairs at the core edge
    *((t, "linkpad_lvds_tap", {"PADP": "din_p", "PADN": "din_n"}) for t in ("u_tap_dt", "u_tap_dr")),
]
# The loop's pad nets are one net on chip: the driver's pads, its tap, the routed pair, the
# receiver's tap, termination and pads (chip.LOOP names it by the receiver's side, din_*).
LOOP = {"dout_p": "din_p", "dout_n": "din_n"}
INSTANCES = [(i, c, {p: LOOP.get(n, n) for p, n in conn.items()}) for i, c, conn in INSTANCES]
# Ring instances without bond pads: the on-chip loop's driver.  Its pads' nets are the
# receiver's (LOOP), whose bond pads are the loop's probe points; a second pair of bond pads
# on the same nets would be a second pin on each net's terminal, which OpenROAD's detailed
# router refuses (DRT-0302).
UNBONDED = ("u_tx_data",)
# The routed pair (routing_rule.tcl's lp_route_pair): the driver-end tap (the shield's tie)
# and the receiver-end tap; the nets are the taps' (P, N and the shield's ground, VSS).
PAIR_ROUTE = {"near": "u_tap_dt", "far": "u_tap_dr"}
# (mover, anchor, mirrored): each mover is placed after place_pads against its anchor's left
# edge (cell frame), where the pair ports meet (draw/ring.pair_port), in this order (a chain:
# term -> tap -> receiver); on the NORTH (MX) and SOUTH (R0) rows that edge faces west, as
# the lists run.  mirrored: the mover takes its anchor's orientation mirrored in x (MY / R180),
# so the receiver-end tap presents its core pins in the order the routed pair arrives in.
PAIRS = [("u_term_clk", "u_rx_clk", False),
         ("u_tap_dt", "u_tx_data", False),
         ("u_tap_dr", "u_rx_data", True),
         ("u_term_data", "u_tap_dr", False)]
# cells with the pair port on both edges: an anchor of any orientation
PASS_THROUGH = ("linkpad_lvds_tap",)
SIDES = {
    "NORTH": ["u_pad_vdd", "u_term_clk", "u_rx_clk", "u_rx_rst"],
    "EAST": ["u_bias_a", "u_pad_iovdd", "u_rx_mode"],
    "SOUTH": ["u_tap_dt", "u_tx_data", "u_term_data", "u_tap_dr", "u_rx_data", "u_bias_b"],
    "WEST": ["u_tx_stat", "u_pad_vss", "u_pad_iovss"],
}
# Top-level ports: the pad nets that leave the chip.  The on-chip loop's nets (LOOP) are
# internal: the receiver's bond pads on them are probe points, not ports.
PORTS = list(dict.fromkeys(n for _, c, conn in INSTANCES if CELLS[c]["pads"]
                           for p, n in conn.items() if p in CELLS[c]["pads"] and n not in LOOP.values()))


def real(cell: str) -> bool:
    """A cell is real once it has its own committed LEF."""
    return (ROOT / "cells" / cell / f"{cell}.lef").exists()


def plan_cells() -> list[str]:
    return sorted({c for _, c, _ in INSTANCES})


# ------------------------------------------------------------------ stand-ins
STANDIN = ROOT / "build" / "lvds_demo" / "standin"
PIN_DEPTH = 3.0      # um: depth of a pad pin from the die-side edge, as the kit's `pad` pin (y 0..3)
PAD_INSET = 5.0      # um: the kit's `pad` pin starts 5 um into its 80 um slot (x 5..75)
CORE_PIN_W = 1.0     # um: core-side pin square on Metal2 at the core edge
CORE_PIN_STEP = 10.0  # um between core-side pins


def standin_width(cell: str) -> float:
    return frame().pad_pitch * max(1, len(CELLS[cell]["pads"]))


def standin_lef(cell: str) -> str:
    f = frame()
    w, h = standin_width(cell), f.height
    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"# STAND-IN for {cell}, generated by blocks/lvds_demo/chip.py: not a product view",
         f"MACRO {cell}", "    CLASS BLOCK ;", "    ORIGIN 0.000 0.000 ;", f"    FOREIGN {cell} 0.000 0.000 ;",
         f"    SIZE {w:.3f} BY {h:.3f} ;", "    SYMMETRY X Y R90 ;", f"    SITE {f.site} ;"]
    for net in SUPPLY_PINS:
        use = "GROUND" if net.endswith("ss") else "POWER"
        L += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
        for b in f.buses_of(net):
            L += ["    PORT", f"      LAYER {b.layer} ;", f"        RECT 0.000 {b.y0:.3f} {w:.3f} {b.y1:.3f} ;", "    END"]
        if CELLS[cell].get("edge_supply") == net:      # the bond pad's landing at the die edge
            L += ["    PORT", "      LAYER TopMetal2 ;",
                  f"        RECT {PAD_INSET:.3f} 0.000 {w - PAD_INSET:.3f} {PIN_DEPTH:.3f} ;", "    END"]
        L.append(f"  END {net}")
    for k, p in enumerate(CELLS[cell]["pads"]):
        x0 = k * f.pad_pitch + PAD_INSET
        L += [f"  PIN {p}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER TopMetal2 ;",
              f"        RECT {x0:.3f} 0.000 {x0 + f.pad_pitch - 2 * PAD_INSET:.3f} {PIN_DEPTH:.3f} ;", "    END"]
        L.append(f"  END {p}")
    for k, (p, d) in enumerate(CELLS[cell]["core"]):
        x0 = PAD_INSET + k * CORE_PIN_STEP
        L += [f"  PIN {p}", f"    DIRECTION {d} ;", "    USE SIGNAL ;", "    PORT", f"      LAYER {f.core_pin_layer} ;",
              f"        RECT {x0:.3f} {h - CORE_PIN_W:.3f} {x0 + CORE_PIN_W:.3f} {h:.3f} ;", "    END", f"  END {p}"]
    L += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(L)


def standin_verilog(cell: str) -> str:
    pads = CELLS[cell]["pads"] + CELLS[cell].get("pair", [])
    pins = pads + [p for p, _ in CELLS[cell]["core"]]
    decl = []
    for p in pads:
        decl.append(f"    inout {p};")
    for p, d in CELLS[cell]["core"]:
        decl.append(f"    {'input' if d == 'INPUT' else 'output' if d == 'OUTPUT' else 'inout'} {p};")
    decl += [f"    inout {s};" for s in SUPPLY_PINS]
    return (f"// STAND-IN model of {cell} (the cell's issue), generated by blocks/lvds_demo/chip.py\n"
            f"`timescale 1ns/1ps\nmodule {cell} ({', '.join(pins + list(SUPPLY_PINS))});\n"
            + "\n".join(decl) + "\n" + CELLS[cell]["model"] + "endmodule\n")


def standin_gds(cell: str, path: Path) -> None:
    import gdstk
    from linkpad.pdk import L
    f = frame()
    w, h = standin_width(cell), f.height
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(cell)
    c.add(gdstk.rectangle((0, 0), (w, h), **_ld(L("prBoundary.boundary"))))
    for b in f.buses:
        c.add(gdstk.rectangle((0, b.y0), (w, b.y1), **_ld(L(b.layer))))
    lib.write_gds(str(path))


def _ld(t):
    return {"layer": t[0], "datatype": t[1]}


def write_standins(cells) -> dict:
    """cell -> {lef, gds, v} for every cell without its own LEF."""
    STANDIN.mkdir(parents=True, exist_ok=True)
    out = {}
    for c in cells:
        if real(c):
            continue
        lef, gds, v = STANDIN / f"{c}.lef", STANDIN / f"{c}.gds", STANDIN / f"{c}.v"
        lef.write_text(standin_lef(c))
        v.write_text(standin_verilog(c))
        standin_gds(c, gds)
        out[c] = {"lef": lef, "gds": gds, "v": v}
    return out


# ------------------------------------------------------------------ top level
def top_verilog(swap_tx_data: bool = False, pins: dict | None = None) -> str:
    """The chip's top Verilog. swap_tx_data: the damaged copy with the loop driver's
    outputs P and N swapped at the cell's pins. pins: {cell: set of pin names} (from the
    LEFs); a planned connection to a pin the cell does not have is an error."""
    nets = sorted({n for _, _, conn in INSTANCES for n in conn.values()} - set(PORTS))
    core_nets = ["tx_a", "stat_a", "en", "clk_y", "rst_y", "mode_y", "data_y"]
    v = ["// generated by blocks/lvds_demo/chip.py: do not edit" + (" (DAMAGED COPY: tx P/N swapped)" if swap_tx_data else ""),
         f"module {TOP} ({', '.join(PORTS)});"]
    v += [f"    inout {p};" for p in PORTS]
    v += [f"    wire {n};" for n in sorted(set(nets) | set(core_nets))]
    v += ["    wire lock, pol_err;", "    wire [15:0] err_cnt;"]
    for inst, cell, conn in INSTANCES:
        conn = dict(conn)
        if swap_tx_data and inst == "u_tx_data":
            conn["PADP"], conn["PADN"] = conn["PADN"], conn["PADP"]
        if pins is not None:
            missing = sorted(set(conn) - pins[cell])
            if missing:
                raise SystemExit(f"{cell} has no pin(s) {missing}; its LEF has {sorted(pins[cell])}")
        body = ", ".join(f".{p}({n})" for p, n in conn.items())
        keep = "(* keep *) " if not conn or all(n in PORTS or n.startswith("ib") for n in conn.values()) else ""
        v.append(f"    {keep}{cell} {inst} ({body});")
    v += [f"    {CORE} u_core (.clk(clk_y), .rst_n_in(rst_y), .prbs15(mode_y), .rx_y(data_y),",
          "        .tx_a(tx_a), .stat_a(stat_a), .tx_en(en), .lock(lock), .pol_err(pol_err), .err_cnt(err_cnt));",
          "endmodule", ""]
    return "\n".join(v)
