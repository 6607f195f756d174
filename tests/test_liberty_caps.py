"""The input pins' `capacitance` in the committed Liberty files against an independent
measurement of the same quantity by another analysis (not the bench that wrote the tables).

Definitions (the files' comments say them):
- logic inputs (the driver's A and EN, the receiver's EN): the charge of a full 0 -> vdd edge
  over vdd, the mean of both edges (a transient with the tables' fastest input edge).  The
  driver's A is checked against the small-signal capacitance averaged over its bias from 0 to
  vdd (AC at 1 MHz in 0.1 V steps, trapezoid): for a charge-storing input the two are one
  quantity, the integral of C(V) over the swing.  The EN pins against the charge of a slow
  edge (SLOW_EDGE, quasi-static) instead: with EN at 0.8 V (the driver half enabled) ngspice
  found no operating point for the AC run at tt (the AC then reused the last one), so a sweep
  of operating points is not a sound bench there.  Within CAP_TOL.
- the receiver's pads: small-signal at 1 MHz at the arcs' levels.  Checked against the charge a
  50 mV step about that level (1 ns edge, 5 ns settle) puts on the pad, within CAP_TOL.
Damaged copies through the same check: a capacitance halved, one doubled, and the driver's A
written with the small-signal value at mid-rail and 100 MHz (0.3539 pF, what its tables said
before the charge definition); a file without the pin's capacitance raises."""
import re

import numpy as np
import pytest

from conftest import BUILD, ROOT, cached, extracted
from linkpad import cli
from linkpad.sim.ngspice import run_ngspice

D = BUILD / "t_liberty_caps"
CAP_TOL = 0.20            # relative: the two definitions are one quantity; a factor of 2 is 50 %
BIASES = [round(0.1 * k, 1) for k in range(13)]      # V, 0 .. 1.2
TX, RX = "linkpad_lvds_tx", "linkpad_lvds_rx"


def lib_caps(text: str, cell: str) -> dict:
    """{pin: capacitance (pF)} of the cell's input pins in a Liberty text (liberty-parser)."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(text)
    cells = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise KeyError(f"{cell}: {len(cells)} cell groups")
    out = {}
    for pin in cells[0].get_groups("pin"):
        if pin["direction"] == "input":
            out[str(pin.args[0]).strip('"')] = float(pin["capacitance"])
    return out


def cap_problems(lib: dict, indep: dict, tol=CAP_TOL) -> list[str]:
    probs = []
    for pin, c in sorted(indep.items()):
        if pin not in lib:
            probs.append(f"{pin}: no capacitance in the Liberty file")
        elif abs(lib[pin] - c) > tol * c:
            probs.append(f"{pin}: Liberty {lib[pin]:.4g} pF, measured {c:.4g} pF")
    return probs


def _avg(cs):
    """Mean of C over the biases (trapezoid rule)."""
    x, y = np.array(BIASES), np.array(cs)
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)) / (x[-1] - x[0]))


def _ac_lines(src, pin, biases):
    out = []
    for k, v in enumerate(biases):
        out += [f"alter {src} dc={v}", "ac lin 1 1e6 1e6",
                f"let c{pin}{k} = abs(imag(i({src})))/(2*pi*1e6)", f"print c{pin}{k}"]
    return out


def _read(vals, pin, n):
    try:
        return [vals[f"c{pin}{k}"] for k in range(n)]
    except KeyError as e:
        raise RuntimeError(f"no small-signal capacitance {e} in the log") from None


SLOW_EDGE = 50e-9          # s, 0-100 % of the slow edges (600 times the tables' fastest)
SLOW_HOLD = 20e-9          # s at each level before the other edge


def _slow_lines(src):
    """ngspice control lines: a transient over a slow up and down edge of `src` (its PWL made by
    _slow_pwl) and the charge it delivers over each half."""
    half = SLOW_EDGE + SLOW_HOLD
    return [f"tran 20p {2 * half + 1e-9:.4e}",
            f"meas tran q_up integ i({src}) from=1e-9 to={1e-9 + half:.4e}",
            f"meas tran q_dn integ i({src}) from={1e-9 + half:.4e} to={1e-9 + 2 * half:.4e}"]


def _slow_pwl(vdd):
    t0, e, h = 1e-9, SLOW_EDGE, SLOW_HOLD
    return f"pwl(0 0 {t0:.4e} 0 {t0 + e:.4e} {vdd} {t0 + e + h:.4e} {vdd} {t0 + 2 * e + h:.4e} 0)"


def _slow_cap(vals, vdd):
    if "q_up" not in vals or "q_dn" not in vals:
        raise RuntimeError("no charge measured on the slow edges")
    return (-vals["q_up"] + vals["q_dn"]) / 2 / vdd


def tx_independent(corner):
    """{pin: pF}: the driver's A small-signal averaged over 0..vdd, EN by the charge of a slow
    edge (the other input at vdd, pads loaded as in the tables)."""
    def run():
        from linkpad.families import lvds_tx as fam
        from linkpad.sim import lvds
        d = fam.dut(extracted(TX))
        load = f"Cp padp 0 {fam.LOADS[0]:g}\nCn padn 0 {fam.LOADS[0]:g}\nRt padp padn {lvds.R_TERM:g}"
        head = lambda body: [f"* tx cap {corner}", lvds.model_lines(corner), ".global sub!",
                             ".option rshunt=1e15", f".option {lvds.OPTIONS}", body, ".control"]
        deck = "\n".join(head(lvds._head(d, "dc 0 ac 1", "1.2", load=load))
                         + _ac_lines("va", "a", BIASES) + [".endc", ".end"])
        vals, _ = run_ngspice(deck, D / "tx", f"acap_A_{corner}")
        out = {"A": _avg(_read(vals, "a", len(BIASES))) * 1e12}
        deck = "\n".join(head(lvds._head(d, "1.2", _slow_pwl(lvds.VDD_CORE), load=load))
                         + _slow_lines("ven") + [".endc", ".end"])
        vals, _ = run_ngspice(deck, D / "tx", f"qcap_EN_{corner}")
        out["EN"] = _slow_cap(vals, lvds.VDD_CORE) * 1e12
        return out
    return cached(f"liberty_caps_tx_{corner}", run)


def rx_independent(corner):
    """{pin: pF}: the receiver's EN by the charge of a slow edge; PADP and PADN by the charge
    of a 50 mV step about their arcs' levels."""
    def run():
        from linkpad.sim import lvds_rx as S
        px = extracted(RX)
        dut = S.pex_dut(px.netlist, px.subckt, px.ports, cli.params(RX)["input"]["esd_units"])
        temp = S.LIB_TEMP[corner]
        vp, vn = S.VCM_ARC + S.VID_ARC / 2, S.VCM_ARC - S.VID_ARC / 2
        body = S.supplies(en=f"Ven en 0 {_slow_pwl(S.VDD)}") + [f"Vp padp 0 {vp}", f"Vn padn 0 {vn}"]
        vals, _ = run_ngspice(S._deck(dut, corner, temp, body, _slow_lines("ven")), D / "rx",
                              f"qcap_en_{corner}")
        out = {"EN": _slow_cap(vals, S.VDD) * 1e12}
        dv, t0, edge, settle = 0.05, 2e-9, 1e-9, 5e-9
        for pin, src, v0 in (("PADP", "vp", vp), ("PADN", "vn", vn)):
            step = f"pwl(0 {v0 - dv / 2} {t0:.3e} {v0 - dv / 2} {t0 + edge:.3e} {v0 + dv / 2})"
            lines = [f"Vp padp 0 {step if pin == 'PADP' else vp}", f"Vn padn 0 {step if pin == 'PADN' else vn}"]
            body = S.supplies() + lines
            ctrl = [f"tran 5p {t0 + edge + settle:.3e}",
                    f"meas tran q integ i({src}) from={t0:.3e} to={t0 + edge + settle:.3e}"]
            v, _ = run_ngspice(S._deck(dut, corner, temp, body, ctrl), D / "rx", f"qcap_{pin}_{corner}")
            if "q" not in v:
                raise RuntimeError(f"{pin}: no charge measured")
            out[pin] = -v["q"] / dv * 1e12
        return out
    return cached(f"liberty_caps_rx_{corner}", run)


INDEP = {TX: tx_independent, RX: rx_independent}


def _lib(cell, corner):
    return (ROOT / "cells" / cell / f"{cell}_{corner}.lib").read_text()


@pytest.mark.parametrize("corner", cli.LIB_CORNERS)
@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.xdist_group(f"{c}_caps")) for c in (TX, RX)])
def test_liberty_capacitance_equals_an_independent_measurement(cell, corner):
    indep = INDEP[cell](corner)
    assert set(indep) == {"A", "EN"} if cell == TX else set(indep) == {"PADP", "PADN", "EN"}
    assert cap_problems(lib_caps(_lib(cell, corner), cell), indep) == []


def _with_cap(text, pin, value):
    """Deliberate test bug: one pin's capacitance written as value."""
    i = text.index(f"pin ({pin})")
    m = re.compile(r"capacitance : [-+0-9.eE]+;").search(text, i)
    return text[:m.start()] + f"capacitance : {value:.4g};" + text[m.end():]


@pytest.mark.xdist_group(f"{TX}_caps")
@pytest.mark.parametrize("how", ["halved", "doubled", "mid_rail_100mhz"])
def test_capacitance_check_catches_a_wrong_value(how):
    text = _lib(TX, "tt")
    c = lib_caps(text, TX)["A"]
    bad = {"halved": c / 2, "doubled": 2 * c, "mid_rail_100mhz": 0.3539}[how]
    probs = cap_problems(lib_caps(_with_cap(text, "A", bad), TX), tx_independent("tt"))
    assert probs and all(p.startswith("A:") for p in probs), probs


def test_capacitance_check_refuses_a_pin_without_capacitance():
    assert cap_problems({"A": 0.18}, {"A": 0.18, "EN": 0.16}) == ["EN: no capacitance in the Liberty file"]
    with pytest.raises(KeyError):
        lib_caps(_lib(TX, "tt"), "nokit_cell")
