"""Per-cell parameter files (tests/cases/<cell>.toml) with checked keys and ranges.

A bad file is refused with its path, the key and the allowed range or values."""
from __future__ import annotations

import tomllib
from pathlib import Path


class ParamError(ValueError):
    pass


def _check(path, key, v, spec):
    kind = spec[0]
    if kind == "enum":
        if v not in spec[1]:
            raise ParamError(f"{path}: {key} = {v!r}; allowed {list(spec[1])}")
        return v
    if kind == "bool":
        if not isinstance(v, bool):
            raise ParamError(f"{path}: {key} = {v!r}; allowed true or false")
        return v
    if kind == "str":
        if not isinstance(v, str) or not v:
            raise ParamError(f"{path}: {key} = {v!r}; allowed a non-empty string")
        return v
    lo, hi = spec[1], spec[2]
    if kind == "int":
        if not isinstance(v, int) or isinstance(v, bool):
            raise ParamError(f"{path}: {key} = {v!r}; allowed an integer in [{lo}, {hi}]")
    else:
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ParamError(f"{path}: {key} = {v!r}; allowed a number in [{lo}, {hi}]")
        v = float(v)
    if not (lo <= v <= hi):
        raise ParamError(f"{path}: {key} = {v}; allowed range [{lo}, {hi}]")
    return v


MOS_KEYS = {"type": ("enum", ("nmos", "pmos")), "w": ("num", 0.47, 20.0), "l": ("num", 0.13, 20.0),
            "nf": ("int", 1, 64), "row": ("int", 0, 7), "D": ("str",), "G": ("str",), "S": ("str",),
            "B": ("str",)}
RES_KEYS = {"type": ("enum", ("rppd", "rsil", "rhigh")), "w": ("num", 0.5, 10.0),
            "l": ("num", 0.5, 100.0), "n": ("int", 1, 40), "row": ("int", 0, 7), "A": ("str",),
            "B": ("str",)}
# a substrate tie (ptap1) as a device of its own: a gate that must sit at ground takes its
# level from the substrate through it, not from the ring's ground bus, whose metal the kit's
# antenna rules (Ant.b/Ant.e) would count against the gate
TIE_KEYS = {"type": ("enum", ("ptap",)), "w": ("num", 0.3, 5.0), "l": ("num", 0.3, 5.0),
            "row": ("int", 0, 7), "A": ("str",)}

CLAMP_SCHEMA = {
    "cell": {"name": ("str",), "family": ("enum", ("clamp",)), "variant": ("enum", ("cc", "rc")), "hv": ("bool",),
             "sites": ("int", 10, 200), "rail": ("enum", ("vdd", "iovdd")),
             "gnd": ("enum", ("vss", "iovss"))},
    "main": {"w": ("num", 1.0, 20.0), "l": ("num", 0.13, 2.0), "nf": ("int", 2, 64),
             "rows": ("int", 1, 20), "sbar": ("num", 0.32, 2.0),
             "taps": ("enum", ("left", "both"))},
    "spines": {"gnd_w": ("num", 1.0, 10.0), "rail_w": ("num", 1.0, 10.0), "gate_w": ("num", 0.5, 5.0)},
    "cap": {"w": ("num", 2.4, 40.0), "l": ("num", 2.4, 3.4), "plus": ("str",), "minus": ("str",)},
}


# keys a parameter file may leave out, with their value
OPTIONAL = {("main", "sbar"): 0.6, ("main", "taps"): "left", ("cell", "family"): "clamp"}
# sections a parameter file may carry beside its schema's: the cell's target figures and its
# interface (the .subckt port order; read by linkpad.families, the target check and the cell
# LVS, not by the drawing)
FREE_SECTIONS = {"devices", "targets", "interface"}


def load(path, schema=CLAMP_SCHEMA, dev_keys=None) -> dict:
    """dev_keys (optional): a family's own [devices.*] key schema instead of MOS_KEYS/RES_KEYS."""
    path = Path(path)
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except FileNotFoundError:
        raise ParamError(f"{path}: parameter file not found") from None
    except tomllib.TOMLDecodeError as e:
        raise ParamError(f"{path}: not valid TOML: {e}") from None
    out = {}
    for sec, keys in schema.items():
        if sec not in raw:
            if sec == "cap":
                continue
            raise ParamError(f"{path}: missing section [{sec}]")
        out[sec] = {}
        for k, spec in keys.items():
            if k not in raw[sec]:
                if (sec, k) in OPTIONAL:
                    out[sec][k] = OPTIONAL[(sec, k)]
                    continue
                raise ParamError(f"{path}: missing key {sec}.{k}")
            out[sec][k] = _check(path, f"{sec}.{k}", raw[sec][k], spec)
        extra = set(raw[sec]) - set(keys) - ({"family"} if sec == "cell" else set())
        if extra:
            raise ParamError(f"{path}: unknown key(s) {sorted(extra)} in [{sec}]; allowed {sorted(keys)}")
    devs = raw.get("devices", {})
    if not devs and schema is not CLAMP_SCHEMA:
        pass
    elif not devs:
        raise ParamError(f"{path}: no [devices.*] tables")
    out["devices"] = {}
    for name, d in devs.items():
        kind = d.get("type")
        keys = dev_keys or (RES_KEYS if kind in RES_KEYS["type"][1] else
                            TIE_KEYS if kind in TIE_KEYS["type"][1] else MOS_KEYS)
        dd = {}
        for k, spec in keys.items():
            if k not in d:
                if k in ("nf", "n"):
                    dd[k] = 1
                    continue
                if k == "row":
                    dd[k] = 0
                    continue
                raise ParamError(f"{path}: missing key devices.{name}.{k}")
            dd[k] = _check(path, f"devices.{name}.{k}", d[k], spec)
        extra = set(d) - set(keys)
        if extra:
            raise ParamError(f"{path}: unknown key(s) {sorted(extra)} in [devices.{name}]; "
                             f"allowed {sorted(keys)}")
        out["devices"][name] = dd
    out["targets"] = raw.get("targets", {})
    extra = set(raw) - set(schema) - FREE_SECTIONS
    if extra:
        raise ParamError(f"{path}: unknown section(s) {sorted(extra)}")
    out["_path"] = str(path)
    return out
