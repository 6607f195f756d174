"""Family lvds_tx: the LVDS driver pad pair (linkpad_lvds_tx).

Parameter file tests/cases/<cell>.toml:

    [cell]   family = "lvds_tx", name = "<cell>"
    [bench]  ibias_ua    IBIAS current into the driver (uA) the benches apply
             rate_tt     PRBS-7 rate at tt (bit/s) for the eye and VOS p-p
             rate_ss     PRBS-7 rate at ss
             rate_power  rate for the power figure
             nbits       PRBS-7 bits in the measured stretch
    [targets] figure = {min, max, unit, at}

The layout is linkpad/lvds_tx.py (sizes from the hand CDL); the benches are
linkpad/sim/lvds.py; Liberty tables come from linkpad/views/liberty.py (characterise()).
"""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

from linkpad import params as P
from linkpad.sim import lvds

NAME = "lvds_tx"
ROOT = Path(__file__).resolve().parents[2]
VIEWS = ("lef", "verilog", "liberty")

SCHEMA = {
    "cell": {"family": ("enum", (NAME,)), "name": ("str",)},
    "bench": {"ibias_ua": ("num", 10.0, 500.0), "rate_tt": ("num", 1e8, 1e10),
              "rate_ss": ("num", 1e8, 1e10), "rate_power": ("num", 1e8, 1e10),
              "nbits": ("int", 31, 1023)},
}
TARGET_KEYS = {"min", "max", "unit", "at"}

# corner keys of the static grid (corner@temperature; bare corner = 27 C)
GRID = [f"{c}@-40" for c in ("tt", "ss", "ff")] + ["tt", "ss", "ff"] + \
       [f"{c}@125" for c in ("tt", "ss", "ff")]


def load(path) -> dict:
    """The parameter file, checked (file, key and allowed range named on error)."""
    path = Path(path)
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except FileNotFoundError:
        raise P.ParamError(f"{path}: parameter file not found") from None
    except tomllib.TOMLDecodeError as e:
        raise P.ParamError(f"{path}: not valid TOML: {e}") from None
    out = {}
    for sec, keys in SCHEMA.items():
        if sec not in raw:
            raise P.ParamError(f"{path}: missing section [{sec}]")
        out[sec] = {}
        for k, spec in keys.items():
            if k not in raw[sec]:
                raise P.ParamError(f"{path}: missing key {sec}.{k}")
            out[sec][k] = P._check(path, f"{sec}.{k}", raw[sec][k], spec)
        extra = set(raw[sec]) - set(keys)
        if extra:
            raise P.ParamError(f"{path}: unknown key(s) {sorted(extra)} in [{sec}]; allowed {sorted(keys)}")
    tg = raw.get("targets", {})
    if not tg:
        raise P.ParamError(f"{path}: no [targets] table")
    for k, v in tg.items():
        if not isinstance(v, dict) or set(v) - TARGET_KEYS or "at" not in v or \
                not ({"min", "max"} & set(v)):
            raise P.ParamError(f"{path}: targets.{k} = {v!r}; allowed keys {sorted(TARGET_KEYS)} "
                               f"with 'at' and a min or max")
    out["targets"] = tg
    extra = set(raw) - set(SCHEMA) - {"targets", "interface"}
    if extra:
        raise P.ParamError(f"{path}: unknown section(s) {sorted(extra)}")
    return out


def params(cell="linkpad_lvds_tx") -> dict:
    return load(ROOT / "tests" / "cases" / f"{cell}.toml")


def draw(p):
    from linkpad.lvds_tx import build
    return build(p["cell"]["name"])


def split_key(k: str) -> tuple[str, float]:
    c, _, t = k.partition("@")
    return c, float(t) if t else 27.0


def esd_devices(cdl_text: str) -> list:
    """(model, vdd, pad, vss) of the ESD diodes in the hand CDL (Magic does not extract them)."""
    return [(t[4], t[1], t[2], t[3]) for t in (l.split() for l in cdl_text.splitlines())
            if t and t[0][0] in "Dd" and len(t) >= 5 and t[4].startswith("diode")]


def dut(pex, netlist: str | None = None):
    cdl = (ROOT / "cells" / "linkpad_lvds_tx" / "linkpad_lvds_tx.cdl").read_text()
    return lvds.dut_from_pex(pex, esd_devices(cdl), netlist)


SWITCHING_CORNERS = ("tt", "ss")   # the corners the switching/idle targets name (27 C)


def measure(cell, p, pex, out_dir, corners=("tt", "ss"), netlist: str | None = None,
            grid=GRID, transients=True) -> dict:
    """Figures on the extracted netlist.  Static figures over `grid` (operating points);
    switching figures (PRBS-7 eye, VOS p-p, power) and the EN-low current at `corners`."""
    out_dir = Path(out_dir)
    d = dut(pex, netlist)
    b = p["bench"]
    ib = b["ibias_ua"] * 1e-6
    fig: dict = {}

    def put(name, key, v):
        fig.setdefault(name, {})[key] = v

    for key in grid:
        c, t = split_key(key)
        r = lvds.static_op(d, c, t, out_dir / "op", ibias=ib)
        for k in ("vod", "vod_max", "dvod", "dvos", "vos_lo", "vos_hi", "i_on"):
            put(k, key, r[k])
    # the switching and idle benches run at the plain corners (27 C) the targets name;
    # corner@temperature keys are the static grid's
    for c in sorted({k for k in corners if "@" not in k} & set(SWITCHING_CORNERS)):
        put("i_off", c, lvds.idle_current(d, c, 27.0, out_dir / "idle", ibias=ib))
        put("i_off", f"{c}@125", lvds.idle_current(d, c, 125.0, out_dir / "idle", ibias=ib))
        s = lvds.short_current(d, c, 27.0, out_dir / "short", ibias=ib)
        put("isc", c, s["isc"])
        put("isc_pn", c, s["p_to_n"])
        put("c_pad", c, lvds.pad_capacitance(d, c, 27.0, out_dir / "cpad", ibias=ib))
        if not transients:
            continue
        rate = b["rate_tt"] if c != "ss" else b["rate_ss"]
        e = lvds.prbs_run(d, c, 27.0, rate, out_dir / "prbs", nbits=b["nbits"], ibias=ib,
                          svg=out_dir / f"eye_{c}.svg")
        put("eye_h", c, e["eye_h"])
        put("eye_w", c, e["eye_w"])
        put("vos_pp", c, e["vos_pp"])
        put("power_rate", c, e["power"])
        got = logic_states(d, c, out_dir / "logic")
        want = verilog_states(verilog(None, p), p["cell"]["name"], lvds.vectors(), out_dir / "vsim")
        put("logic_mismatches", c, float(mismatches(got, want)))
        if abs(b["rate_power"] - rate) > 1.0:
            e1 = lvds.prbs_run(d, c, 27.0, b["rate_power"], out_dir / "prbs", nbits=b["nbits"], ibias=ib)
            put("power_1g", c, e1["power"])
        else:
            put("power_1g", c, e["power"])
    return fig


_LOGIC: dict = {}      # (netlist, corner, swapped) -> states: one transient per process


def logic_states(d, corner: str, run_dir, swap: bool = False) -> str:
    """Pad states of the driver netlist `d` over lvds.vectors() (EN/A steps, then PRBS-7),
    one character per step (lvds.logic_run); memoised per process for the tests' damaged twins."""
    key = (d.text, corner, swap)
    if key not in _LOGIC:
        _LOGIC[key] = "".join(lvds.logic_run(d, corner, lvds.vectors(), run_dir,
                                             tag=f"logic{'_swap' * swap}", swap_pins=swap))
    return _LOGIC[key]


def mismatches(got, want) -> int:
    """Steps where the netlist's pad state differs from the Verilog model's (length too)."""
    return sum(a != b for a, b in zip(got, want)) + abs(len(got) - len(want))


def compare(fig: dict, targets: dict) -> list:
    """[(figure, corner, value, min, max, ok)] for every target entry."""
    rows = []
    for name, t in targets.items():
        for k in t["at"]:
            v = fig.get(name, {}).get(k)
            lo, hi = t.get("min"), t.get("max")
            ok = v is not None and (lo is None or v >= lo) and (hi is None or v <= hi)
            rows.append((name, k, v, lo, hi, ok))
    return rows


# ------------------------------------------------------------------ views
PINS = {"A": ("INPUT", "SIGNAL"), "EN": ("INPUT", "SIGNAL"), "IBIAS": ("INPUT", "ANALOG"),
        "PADP": ("OUTPUT TRISTATE", "SIGNAL"), "PADN": ("OUTPUT TRISTATE", "SIGNAL"),
        "iovdd": ("INOUT", "POWER"), "iovss": ("INOUT", "GROUND"),
        "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}


def pins(cell=None, p=None) -> dict:
    """Signal pins (the ring supplies are the LEF writer's own)."""
    return {k: v for k, v in PINS.items() if v[1] not in ("POWER", "GROUND")}


def verilog(cell=None, p=None) -> str:
    name = p["cell"]["name"] if p else "linkpad_lvds_tx"
    return f"""// {name}: LVDS driver pad pair (3.3 V current-steering H-bridge, CMFB to 1.25 V).
// Behavioural model: PADP follows A and PADN its complement while EN is high; both pads
// are high-impedance while EN is low.  IBIAS (bias current input) and the ring supplies
// carry no logic.
`timescale 1ns/1ps
module {name} (A, EN, IBIAS, PADP, PADN, iovdd, iovss, vdd, vss);
    input A;
    input EN;
    input IBIAS;
    output PADP;
    output PADN;
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
    assign PADP = EN ? A : 1'bz;
    assign PADN = EN ? ~A : 1'bz;
endmodule
"""




# ------------------------------------------------------------------ Liberty
SLEWS = (0.05e-9, 0.3e-9)             # s, A / EN input transition (20-80 %)
LOADS = (0.5e-12, 5e-12)               # F per pad (issue 11: 0.5-5 pF), plus 100 ohm across


def characterise(d, corner: str, out_dir, slews=SLEWS, loads=LOADS, reuse=False) -> dict:
    """{(pin, related, type, table): 2-D list [slew][load] in ns} over the grid."""
    pts = {}
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            for k, v in lvds.char_point(d, corner, s, c, Path(out_dir) / "char", reuse=reuse).items():
                pts.setdefault(k, {})[(i, j)] = v
    return {k: [[v[(i, j)] * 1e9 for j in range(len(loads))] for i in range(len(slews))]
            for k, v in pts.items()}


def input_caps(d, corner: str, out_dir) -> dict:
    """Input capacitance of A and EN (pF) as Liberty's `capacitance` is used (the load the
    pin puts on the net that drives it): the charge the pin's source delivers over a full
    0 -> vdd edge and back (the edge of the tables' first input transition, 20-80 % = 0.6 of
    its 0-100 %; summed over 5 ns past each edge), divided by vdd, the mean of the rising and
    the falling edge; the other input held at vdd, pads loaded as in the tables (first load,
    100 ohm across).  A small-signal capacitance at mid-rail would count the input stage's
    Miller gain at its switching point (0.35 pF for A at 100 MHz)."""
    out = {}
    CAP_SETTLE = 5e-9                  # s after an edge over which the pin's charge is summed
    t0, ramp, vdd = 2e-9, SLEWS[0] / 0.6, lvds.VDD_CORE
    pwl = (f"PWL(0 0 {t0:.4e} 0 {t0 + ramp:.4e} {vdd} {t0 + ramp + CAP_SETTLE:.4e} {vdd} "
           f"{t0 + 2 * ramp + CAP_SETTLE:.4e} 0)")
    t_end = t0 + 2 * (ramp + CAP_SETTLE)
    load = f"Cp padp 0 {LOADS[0]:g}\nCn padn 0 {LOADS[0]:g}\nRt padp padn {lvds.R_TERM:g}"
    for pin in ("A", "EN"):
        srcs = {pin: pwl, ("EN" if pin == "A" else "A"): f"{vdd}"}
        body = lvds._head(d, srcs["A"], srcs["EN"], load=load)
        name = f"cin_{pin}_{corner}"
        v = pin.lower()
        deck = "\n".join([f"* {name}", lvds.model_lines(corner), ".global sub!", ".option rshunt=1e15",
                          f".option {lvds.OPTIONS}", body, ".control", f"tran 2p {t_end:.4e}",
                          f"meas tran q_rise integ i(v{v}) from={t0:.4e} to={t0 + ramp + CAP_SETTLE:.4e}",
                          f"meas tran q_fall integ i(v{v}) from={t0 + ramp + CAP_SETTLE:.4e} to={t_end:.4e}",
                          ".endc", ".end"])
        vals, _ = lvds.run_ngspice(deck, Path(out_dir) / "cin", name)
        if "q_rise" not in vals or "q_fall" not in vals:
            raise RuntimeError(f"{name}: no charge measured")
        # a source's current flows out of its + node into the circuit as -i: charging the pin
        # on the rising edge is a negative i(v); the falling edge gives it back
        c_rise, c_fall = -vals["q_rise"] / vdd, vals["q_fall"] / vdd
        if c_rise <= 0 or c_fall <= 0:
            raise RuntimeError(f"{name}: charge of the wrong sign ({c_rise:g}, {c_fall:g} F)")
        out[pin] = (c_rise + c_fall) / 2 * 1e12
    return out


def liberty_text(cell_name: str, corner: str, tables: dict, caps: dict, leak_w: float,
                 area: float, slews=SLEWS, loads=LOADS) -> str:
    from linkpad.views import liberty as L
    s_ns = tuple(x * 1e9 for x in slews)
    l_pf = tuple(x * 1e12 for x in loads)
    pins = [L.LibPin("A", "input", caps["A"]), L.LibPin("EN", "input", caps["EN"]),
            L.LibPin("IBIAS", "input", 0.0)]
    for pin, func, sense in (("PADP", "A", "positive_unate"), ("PADN", "!A", "negative_unate")):
        arcs = []
        for rel, kind, sn in (("A", "combinational", sense), ("EN", "three_state_enable", "non_unate"),
                              ("EN", "three_state_disable", "non_unate")):
            tb = {t: tables[(pin, rel, kind, t)] for t in L.TABLES if (pin, rel, kind, t) in tables}
            arcs.append(L.Arc(rel, sn, kind, s_ns, l_pf, tb))
        pins.append(L.LibPin(pin, "output", function=func, three_state="!EN", is_pad=True,
                             max_capacitance=l_pf[-1], arcs=arcs))
    from linkpad.sim.ngspice import corner_text
    cell = L.LibCell(cell_name, area, pins, leakage=leak_w * 1e9, pad_cell=True,
                     comment="characterised on the Magic-extracted netlist (kit ESD models added); "
                             "each pad loaded by its pin capacitance plus 100 ohm across PADP-PADN; "
                             "A and EN capacitance: the charge of a full 0 -> vdd edge over vdd, mean "
                             "of both edges (input_caps); leakage: EN low, the power the supplies deliver "
                             "(each current times its voltage), the larger of the A states (IBIAS's "
                             "100 uA from its source)")
    return L.library(f"{cell_name}_{corner}", [cell], lvds.VDD_CORE, 27.0, corner,
                     comment=f"{cell_name} {corner} 27 C; corners: {corner_text()}")


# ------------------------------------------------------------------ Verilog model run
def verilog_states(vtext: str, module: str, vecs, run_dir) -> list:
    """Simulate the Verilog model (Icarus) on the same (A, EN, hold) steps; the state at the
    end of each step: '1' (PADP=1, PADN=0), '0' (PADP=0, PADN=1), 'z' (both Z), else 'x'."""
    from linkpad.sim import verilog as vsim
    steps = []
    for a, e, h in vecs:
        ps = max(1, int(round(h * 1e12)))
        steps.append(f"    A = 1'b{a}; EN = 1'b{e}; #{ps - 1}; $display(\"%b%b\", PADP, PADN); #1;")
    tb = "\n".join(["`timescale 1ps/1ps", "module tb;", "  reg A, EN;", "  wire PADP, PADN;",
                    f"  {module} dut (.A(A), .EN(EN), .IBIAS(1'b0), .PADP(PADP), .PADN(PADN),",
                    "    .iovdd(), .iovss(), .vdd(), .vss());", "  initial begin"] + steps +
                   ["    $finish;", "  end", "endmodule", ""])
    stdout = vsim.run(run_dir, tb, vtext.replace("`timescale 1ns/1ps", ""))
    out = []
    for line in stdout.split():
        if len(line) == 2 and set(line) <= set("01zx"):
            out.append({"10": "1", "01": "0", "zz": "z"}.get(line, "x"))
    if len(out) != len(vecs):
        raise RuntimeError(f"vvp gave {len(out)} states for {len(vecs)} steps: {stdout}")
    return out


def datasheet(top, p, figs, meta) -> str:
    """DATASHEET.md text (cli `datasheet` step): the measured figures against the targets and
    a PRBS-7 rate scan on the same extraction (linkpad/sim/lvds_tx_sheet.py)."""
    from linkpad import cli
    from linkpad.sim import lvds_tx_sheet
    return lvds_tx_sheet.sheet(top, p, figs, cli.pex(p["cell"]["name"]))


def liberty(cell, p, pex, corner, out_dir) -> str:
    """Liberty text of one corner, characterised on the extracted netlist (cli `liberty`)."""
    from pathlib import Path
    out_dir = Path(out_dir)
    d = dut(pex)
    tables = characterise(d, corner, out_dir / "lib")
    caps = input_caps(d, corner, out_dir / "lib")
    leak = lvds.idle_power(d, corner, 27.0, out_dir / "lib")
    return liberty_text(cell, corner, tables, caps, leak, draw(p).info["cell_area_um2"])
