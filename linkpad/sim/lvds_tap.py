"""Benches of linkpad_lvds_tap on its Magic extraction (linkpad.verify.pex.run_pex), run by
ngspice (linkpad.sim.ngspice): the DC resistance of each pad net from the pair port to its
core-edge pin, and the capacitances of the pair.

Corners: Magic's extract styles carry the kit's wiring corners (libs.tech/magic/
ihp-sg13g2-extract.tech: sheet and via resistances, and capacitances): tt the default style,
ss 'ngspice(hrhc)' (high R, high C), ff 'ngspice(lrhc)', as linkpad/sim/pad.py maps them.
They carry no temperature coefficient, so only the nominal temperature is measured.

Resistance.  A net with pin shapes at two places is ONE port in Magic's netlist: extresist
puts a node of the port's name at the lower-left corner of each port area and ext2spice
merges them, which shorts the wire between them.  The bench splits that node again: the
resistors that leave the port at the core edge (the port node above mid-height in the
.res.ext) get a node of their own, `<net>_core`, made a port of the subcircuit.  The pair-
port end is then the line's LEFT end (x = 0); the extraction of a mirrored copy gives the
RIGHT end.  r_padp / r_padn: the larger of the two (current forced, V / I).

Capacitance.  From a second extraction without the R network (run_pex resist=False): after
extresist Magic adds every coupling capacitor to both nets' substrate capacitance as well as
keeping it (RTimothyEdwards/magic#550; docs/routing_rule.md), which would overstate the pad
nets' ground capacitance by all their couplings.  AC at F_AC, one pad net driven, every
other net at AC ground: c_<net> = the driven net's capacitance to everything but its
partner, c_pn = the coupling between PADP and PADN."""
from __future__ import annotations

import re
from pathlib import Path

from linkpad.sim.lvds_dc import bind, head
from linkpad.sim.ngspice import NOMINAL_T, parse_key, run_ngspice

MAGIC_STYLE = {"tt": None, "ss": "ngspice(hrhc)", "ff": "ngspice(lrhc)"}
NETS = ("PADP", "PADN")
I_DC = 1e-3          # A forced from the core pin to the grounded pair-port end
F_AC = 100e6         # Hz: capacitance from the imaginary admittance (the nets' RC corner is > 100 GHz)


def corners_of(keys) -> list[str]:
    """Corner keys -> process corners; a key at another temperature is refused (Magic's
    wiring values have no TC)."""
    out = []
    for k in keys:
        c, t = parse_key(k)
        if t != NOMINAL_T:
            raise ValueError(f"lvds_tap figures: corner key {k!r}: only {NOMINAL_T:g} C is modelled "
                             "(Magic's sheet and via values have no TC)")
        out.append(c)
    return out


def mirrored_gds(src, dst, cell: str) -> Path:
    """A copy of the cell mirrored about its vertical centre line (prBoundary): its left pair-
    port end is the original's right end."""
    import klayout.db as kdb
    from linkpad.pdk import L
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    top.flatten(True)
    w = top.dbbox_per_layer(ly.layer(*L("prBoundary.boundary"))).right
    top.transform(kdb.DCplxTrans(1, 180, True, w, 0))
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)


def _rnodes(res_ext: str) -> dict:
    """{name: [(x, y) um, ...]} of the .res.ext's rnode records; coordinates in the file's
    length unit (its scale line's third field, in centimicrons: 'scale 1000 1 0.5')."""
    sc = re.search(r"^scale\s+(\S+)\s+(\S+)\s+(\S+)", res_ext, re.M)
    if not sc:
        raise RuntimeError("Magic .res.ext without a scale line")
    unit = float(sc.group(3)) / 100.0
    out = {}
    for m in re.finditer(r'^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)', res_ext, re.M):
        out.setdefault(m.group(1), []).append((int(m.group(2)) * unit, int(m.group(3)) * unit))
    return out


def split_core_ports(spice: str, res_ext: str, subckt: str, height: float, nets=NETS) -> tuple[str, list]:
    """The extracted subcircuit with each net's port node split: the resistors that leave it
    at the core-edge end (rnode of the net's name above mid-height) now end on `<net>_core`,
    a port added to the subcircuit.  Returns (netlist text, the new port list)."""
    nodes = _rnodes(res_ext)
    lines = spice.splitlines()
    hdr = next(i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {subckt.lower()}"))
    end = hdr + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    ports = " ".join([lines[hdr]] + [l[1:] for l in lines[hdr + 1:end]]).split()[2:]
    for net in nets:
        at = nodes.get(net, [])
        core = [p for p in at if p[1] > height / 2]
        pad = [p for p in at if p[1] <= height / 2]
        if len(core) != 1 or not pad:
            raise RuntimeError(f"{subckt}: port {net} at {at}: want one node at the core edge and the "
                               "pair-port end below it")
        cx, cy = core[0]
        moved = 0
        for i, l in enumerate(lines):
            t = l.split()
            if len(t) < 4 or t[0][:1].upper() != "R" or net not in t[1:3]:
                continue
            other = t[2] if t[1] == net else t[1]
            if other == net or other not in nodes:
                continue
            ox, oy = nodes[other][0]
            d_core = (ox - cx) ** 2 + (oy - cy) ** 2
            d_pad = min(((ox - x) ** 2 + (oy - y) ** 2) for x, y in pad)
            if d_core < d_pad:
                t[1 if t[1] == net else 2] = f"{net}_core"
                lines[i] = " ".join(t)
                moved += 1
        if not moved:
            raise RuntimeError(f"{subckt}: no resistor leaves port {net} at its core-edge node")
        ports.append(f"{net}_core")
    lines[hdr:end] = [f".subckt {subckt} " + " ".join(ports)]
    return "\n".join(lines) + "\n", ports


def r_deck(sub, ports, netlist_text, corner) -> str:
    """I_DC forced into each core pin, the pair-port end grounded: R = V / I."""
    lines = head(corner, NOMINAL_T, netlist_text)
    conn = {n: "0" for n in NETS}
    conn.update({f"{n}_core": f"core_{n.lower()}" for n in NETS})
    lines.append(f"Xr {bind(ports, conn, 'r')} {sub}")
    lets = []
    for n in NETS:
        lines.append(f"I{n.lower()} 0 core_{n.lower()} {I_DC:g}")
        lets += [f"let r_{n.lower()} = v(core_{n.lower()})/{I_DC:g}", f"print r_{n.lower()}"]
    lines += [".control", "op"] + lets + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def c_deck(sub, ports, netlist_text, corner) -> str:
    """Two copies: PADP driven (AC 1 V), PADN at AC ground through a 0 V source; and the
    reverse.  Every other net: its ring supply (AC ground)."""
    lines = head(corner, NOMINAL_T, netlist_text)
    lets = []
    for drv, oth in (("PADP", "PADN"), ("PADN", "PADP")):
        d, o = drv.lower(), oth.lower()
        lines.append(f"Xc{d} {bind(ports, {drv: f'{d}_d', oth: f'{d}_o'}, 'c' + d)} {sub}")
        lines += [f"Vd{d} {d}_d 0 dc 0 ac 1", f"Vo{d} {d}_o 0 dc 0 ac 0"]
        lets += [f"let ctot_{d} = imag(-i(vd{d}))/(2*pi*{F_AC:g})",
                 f"let cx_{d} = imag(i(vo{d}))/(2*pi*{F_AC:g})",
                 f"print ctot_{d} cx_{d}"]
    lines += [".control", f"ac lin 1 {F_AC:g} {F_AC:g}"] + lets + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistance(gds, cell, height, out_dir, corner) -> dict:
    """{'r_padp_left', 'r_padp_right', 'r_padn_left', 'r_padn_right'}: ohm, pair-port end at
    each side edge to the core pin (as drawn: left end; mirrored copy: right end)."""
    from linkpad.verify.pex import run_pex
    out_dir = Path(out_dir)
    figs = {}
    for side, g in (("left", Path(gds)), ("right", mirrored_gds(gds, out_dir / f"mirror_{corner}.gds", cell))):
        px = run_pex(g, cell, out_dir / f"pex_r_{corner}_{side}", style=MAGIC_STYLE[corner])
        res_ext = (Path(px.netlist).parent / f"{px.subckt}.res.ext").read_text()
        text, ports = split_core_ports(Path(px.netlist).read_text(), res_ext, px.subckt, height)
        v, _ = run_ngspice(r_deck(px.subckt, ports, text, corner), out_dir, f"r_{corner}_{side}")
        for n in NETS:
            k = f"r_{n.lower()}"
            if k not in v:
                raise RuntimeError(f"tap R bench {corner} {side}: no {k} (see {out_dir})")
            figs[f"{k}_{side}"] = v[k]
    return figs


def capacitance(gds, cell, out_dir, corner) -> dict:
    """{'c_padp', 'c_padn', 'c_pn'} in F (lumped extraction, see the module text)."""
    from linkpad.verify.pex import run_pex
    out_dir = Path(out_dir)
    px = run_pex(gds, cell, out_dir / f"pex_c_{corner}", style=MAGIC_STYLE[corner], resist=False)
    v, _ = run_ngspice(c_deck(px.subckt, px.ports, f".include {Path(px.netlist).resolve()}", corner),
                       out_dir, f"c_{corner}")
    need = ["ctot_padp", "cx_padp", "ctot_padn", "cx_padn"]
    if any(k not in v for k in need):
        raise RuntimeError(f"tap C bench {corner}: no {[k for k in need if k not in v]} (see {out_dir})")
    return {"c_padp": v["ctot_padp"] - v["cx_padp"], "c_padn": v["ctot_padn"] - v["cx_padn"],
            "c_pn": 0.5 * (v["cx_padp"] + v["cx_padn"]), "c_pn_asym": abs(v["cx_padp"] - v["cx_padn"])}


def measure_tap(cell, p, pex, out_dir, corners=("tt", "ss"), gds=None) -> dict:
    """{figure: {corner key: value}}: r_padp, r_padn (ohm, the worse pair-port end), their
    per-end values, c_padp, c_padn, c_pn (F).  gds: the layout (default: the cell's build)."""
    from linkpad import cli
    from linkpad.pdk import frame
    gds = gds or cli.gds(cell)
    keys = list(corners)
    figs = {}
    for k, c in zip(keys, corners_of(keys)):
        r = resistance(gds, cell, frame().height, Path(out_dir) / c, c)
        for n in ("padp", "padn"):
            figs.setdefault(f"r_{n}", {})[k] = max(r[f"r_{n}_left"], r[f"r_{n}_right"])
            for side in ("left", "right"):
                figs.setdefault(f"r_{n}_{side}", {})[k] = r[f"r_{n}_{side}"]
        for f_, v in capacitance(gds, cell, Path(out_dir) / c, c).items():
            figs.setdefault(f_, {})[k] = v
    return figs
